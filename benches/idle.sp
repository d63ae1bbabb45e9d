idle: supply current of one slice, LO running, no RF, every DAC at full code

.include ../spice/leaf.spice
.include fixtures/slice_fixture.spice
.options klu
.param rfon=0 code=31

.save i(vcc)
.tran 5p 10n 0 5p
.meas tran icc avg i(vcc) from=5n to=10n
.meas tran icc_ma param='-1000*icc'
