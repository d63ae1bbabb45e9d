dac_reach: subcell weights of mixer 1 in slice0 against the outer DAC code, switches frozen

.include ../spice/leaf.spice
.include fixtures/slice_fixture.spice
.param rfon=0 fa=1 fb=0

* quad A steered by fa, quad B by fb, quad C balanced: the IF then carries one subcell alone
vfap xslice.xm1.xcore.xqa.bp xslice.vlob dc {0.25*fa}
vfan xslice.xm1.xcore.xqa.bn xslice.vlob dc {-0.25*fa}
vfbp xslice.xm1.xcore.xqb.bp xslice.vlob dc {0.25*fb}
vfbn xslice.xm1.xcore.xqb.bn xslice.vlob dc {-0.25*fb}
vfcp xslice.xm1.xcore.xqc.bp xslice.vlob dc 0
vfcn xslice.xm1.xcore.xqc.bn xslice.vlob dc 0
vrfac rfac 0 dc 0 ac 1
rrfacp rfac rfp 1meg

.control
alterparam fa=0
alterparam fb=1
alterparam code=16
reset
ac lin 1 40e6 40e6
let weight_b = abs(v(if1p) - v(if1n))

alterparam fa=1
alterparam fb=0
alterparam code=0
reset
ac lin 1 40e6 40e6
let ratio_code0 = abs(v(if1p) - v(if1n)) / ac1.weight_b

alterparam code=16
reset
ac lin 1 40e6 40e6
let ratio_code16 = abs(v(if1p) - v(if1n)) / ac1.weight_b

alterparam code=31
reset
ac lin 1 40e6 40e6
let ratio_code31 = abs(v(if1p) - v(if1n)) / ac1.weight_b

let reach_pct = 100 * (ratio_code31 - ac2.ratio_code0) / ac3.ratio_code16
print ac2.ratio_code0 ac3.ratio_code16 ratio_code31 reach_pct
.endc
