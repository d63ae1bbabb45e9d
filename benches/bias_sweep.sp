bias_sweep: operating point of slice0 at the corner, and the helper's Vce and one unit tail current against VCC

.include ../spice/leaf.spice
.include fixtures/slice_fixture.spice
.param rfon=0
.save all @q.xslice.xm1.xcore.xa1.xq3.qnpn13g2[ic] @q.xslice.xbias.xq2.qnpn13g2[ic]

.control
set num_threads=1
op
let vbt = v(xslice.vbt)
let vlob = v(xslice.vlob)
let tail_ua_op = 1e6 * @q.xslice.xm1.xcore.xa1.xq3.qnpn13g2[ic]
let helper_vce_op = v(xslice.xbias.hc) - v(xslice.vbt)
let pair_vce = v(xslice.xm1.xcore.cpa) - v(xslice.xm1.xcore.xa1.e1)
let quad_vce = v(if1p) - v(xslice.xm1.xcore.cpa)
let reference_vce = v(xslice.xbias.cr) - v(xslice.xbias.er)
let helper_ua_op = 1e6 * @q.xslice.xbias.xq2.qnpn13g2[ic]
print vbt vlob tail_ua_op helper_vce_op helper_ua_op pair_vce quad_vce reference_vce

dc vcc 3.0 3.6 0.1
let helper_vce = v(xslice.xbias.hc) - v(xslice.vbt)
print v(vcc) helper_vce v(xslice.vbt) v(xslice.vlob)
print @q.xslice.xm1.xcore.xa1.xq3.qnpn13g2[ic]
let tail_ua = 1e6 * @q.xslice.xm1.xcore.xa1.xq3.qnpn13g2[ic]
let helper_vce_min = vecmin(helper_vce)
let helper_vce_max = vecmax(helper_vce)
let tail_ua_min = vecmin(tail_ua)
let tail_ua_max = vecmax(tail_ua)
print helper_vce_min helper_vce_max tail_ua_min tail_ua_max
.endc
