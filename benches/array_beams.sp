array_beams: four slices lit from one beam's direction, the beam given by --at beam=1,2,3,4

.include ../spice/leaf.spice
.include fixtures/array_fixture.spice
.param direction={beam}
.param u={-1.25 + 0.5*direction}

.save v(b1p) v(b1n) v(b2p) v(b2n) v(b3p) v(b3n) v(b4p) v(b4n)
+ v(rf0p) v(rf0n) v(rf1p) v(rf1n) v(rf2p) v(rf2n) v(rf3p) v(rf3n)

.control
set num_threads=1
set wr_vecnames
tran 5p 30n 0 5p
wrdata direction.txt v(b1p) v(b1n) v(b2p) v(b2n) v(b3p) v(b3n) v(b4p) v(b4n) v(rf0p) v(rf0n) v(rf1p) v(rf1n) v(rf2p) v(rf2n) v(rf3p) v(rf3n)
.endc
