idle: supply current of one slice, LO running, no RF, every DAC at full code

.include ../spice/leaf.spice
.include fixtures/slice_fixture.spice
.param rfon=0 code=31

.save i(vcc)

.control
echo view: the quad devices of mixer_core each simulate as one instance, with m set to N in the merged extracted view and Nx set to N in the schematic, so with the kit mismatch a quad device carries sqrt(N) times the mismatch of its drawn units
set num_threads=1
tran 5p 10n 0 5p
meas tran icc avg i(vcc) from=5n to=10n
let icc_ma = -1000*icc
print icc_ma
.endc
