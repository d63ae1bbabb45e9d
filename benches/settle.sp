settle: switch emitter nets and tail bias of one slice from the start of the LO, no RF

.include ../spice/leaf.spice
.include fixtures/slice_fixture.spice
.param rfon=0

.save v(xslice.vbt) v(xslice.vlob) v(xslice.xm1.xcore.cpa) v(xslice.xm1.xcore.cpb) v(xslice.xm1.xcore.cpc)
+ v(xslice.xm1.ta) v(xslice.xm1.tb) v(xslice.xm1.tc)

.control
set num_threads=1
set wr_vecnames
tran 10p 15n 0 10p
wrdata settle.txt v(xslice.vbt) v(xslice.vlob) v(xslice.xm1.xcore.cpa) v(xslice.xm1.xcore.cpb) v(xslice.xm1.xcore.cpc) v(xslice.xm1.ta) v(xslice.xm1.tb) v(xslice.xm1.tc)
.endc
