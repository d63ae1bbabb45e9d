p1db: in-beam compression of one slice, three input levels

.include ../spice/leaf.spice
.include fixtures/slice_fixture.spice

.save v(if1p) v(if1n) v(if2p) v(if2n) v(if3p) v(if3n) v(if4p) v(if4n) v(rfp) v(rfn)

.control
echo view: the quad devices of mixer_core each simulate as one instance, with m set to N in the merged extracted view and Nx set to N in the schematic, so with the kit mismatch a quad device carries sqrt(N) times the mismatch of its drawn units
set num_threads=1
set wr_vecnames

* small-signal reference
alterparam pin=-30
reset
tran 5p 30n 0 5p
wrdata level0.txt v(if1p) v(if1n) v(if2p) v(if2n) v(if3p) v(if3n) v(if4p) v(if4n) v(rfp) v(rfn)

* two levels that bracket the 1 dB point
alterparam pin=-9
reset
tran 5p 30n 0 5p
wrdata level1.txt v(if1p) v(if1n) v(if2p) v(if2n) v(if3p) v(if3n) v(if4p) v(if4n) v(rfp) v(rfn)

alterparam pin=-3
reset
tran 5p 30n 0 5p
wrdata level2.txt v(if1p) v(if1n) v(if2p) v(if2n) v(if3p) v(if3n) v(if4p) v(if4n) v(rfp) v(rfn)
.endc
