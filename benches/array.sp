array: beam 1 on four slices, main lobe and null direction in separate runs

.include ../spice/leaf.spice
.include fixtures/array_fixture.spice
.options klu

.save v(b1p) v(b1n) v(b2p) v(b2n) v(b3p) v(b3n) v(b4p) v(b4n)
+ v(rf0p) v(rf0n) v(rf1p) v(rf1n) v(rf2p) v(rf2n) v(rf3p) v(rf3n)

.control
set wr_vecnames

* beam 1 main lobe
alterparam u=-0.75
reset
tran 5p 30n 0 5p
wrdata main.txt v(b1p) v(b1n) v(b2p) v(b2n) v(b3p) v(b3n) v(b4p) v(b4n) v(rf0p) v(rf0n) v(rf1p) v(rf1n) v(rf2p) v(rf2n) v(rf3p) v(rf3n)

* null of beam 1, the peak of beam 2
alterparam u=-0.25
reset
tran 5p 30n 0 5p
wrdata null.txt v(b1p) v(b1n) v(b2p) v(b2n) v(b3p) v(b3n) v(b4p) v(b4n) v(rf0p) v(rf0n) v(rf1p) v(rf1n) v(rf2p) v(rf2n) v(rf3p) v(rf3n)
.endc
