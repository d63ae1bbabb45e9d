idle: supply current of one slice, LO running, no RF, every DAC at full code

.include ../spice/leaf.spice
.include fixtures/slice_fixture.spice
.options klu
.param rfon=0 code=31

.save i(vcc)

.control
set num_threads=1
tran 5p 10n 0 5p
meas tran icc avg i(vcc) from=5n to=10n
let icc_ma = -1000*icc
print icc_ma
.endc
