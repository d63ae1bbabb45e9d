array_beams: the four beam directions on four slices, one run each, for the cross-talk matrix

.include ../spice/leaf.spice
.include fixtures/array_fixture.spice
.options klu

.save v(b1p) v(b1n) v(b2p) v(b2n) v(b3p) v(b3n) v(b4p) v(b4n)
+ v(rf0p) v(rf0n) v(rf1p) v(rf1n) v(rf2p) v(rf2n) v(rf3p) v(rf3n)

.control
set wr_vecnames

* one wave from each beam's direction in turn
foreach beam 1 2 3 4
  alterparam u={-1.25 + 0.5*$beam}
  reset
  tran 5p 30n 0 5p
  wrdata direction$beam.txt v(b1p) v(b1n) v(b2p) v(b2n) v(b3p) v(b3n) v(b4p) v(b4n) v(rf0p) v(rf0n) v(rf1p) v(rf1n) v(rf2p) v(rf2n) v(rf3p) v(rf3n)
end
.endc
