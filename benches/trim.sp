trim: harmonic rejection of the four mixers of one slice at mid-code, one tone a run

.include ../spice/leaf.spice
.include fixtures/slice_fixture.spice
.options klu
.param code=16 pin=-30

.save v(if1p) v(if1n) v(if2p) v(if2n) v(if3p) v(if3n) v(if4p) v(if4n) v(rfp) v(rfn)

.control
set num_threads=1
set wr_vecnames

* wanted tone, 2.40 GHz
alterparam frf=2.40e9
reset
tran 2p 30n 0 4p
wrdata tone1.txt v(if1p) v(if1n) v(if2p) v(if2n) v(if3p) v(if3n) v(if4p) v(if4n) v(rfp) v(rfn)

* third-harmonic tone, 3 LO + 40 MHz
alterparam frf=7.12e9
reset
tran 2p 30n 0 4p
wrdata tone3.txt v(if1p) v(if1n) v(if2p) v(if2n) v(if3p) v(if3n) v(if4p) v(if4n) v(rfp) v(rfn)

* fifth-harmonic tone, 5 LO + 40 MHz
alterparam frf=11.84e9
reset
tran 2p 30n 0 4p
wrdata tone5.txt v(if1p) v(if1n) v(if2p) v(if2n) v(if3p) v(if3n) v(if4p) v(if4n) v(rfp) v(rfn)
.endc
