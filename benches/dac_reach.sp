dac_reach: subcell weights of mixer 1 in slice0 and the outer DAC's sink current at every code, switches frozen

.include ../spice/leaf.spice
.include fixtures/slice_fixture.spice
.param rfon=0 fa=1 fb=0

.include ../build/slices/reach_forcing.spice
vrfac rfac 0 dc 0 ac 1
rrfacp rfac rfp 1meg

.control
set num_threads=1
* subcell B alone
alterparam fa=0
alterparam fb=1
alterparam code=16
reset
ac lin 1 40e6 40e6
let weight_b = abs(v(if1p) - v(if1n))
setplot const
let weight_b = ac1.weight_b

* subcell A alone at each code, with the collector current of every bit of its DAC
alterparam fa=1
alterparam fb=0
let code = 0
while code < 32
  alterparam code = $&code
  reset
  ac lin 1 40e6 40e6
  let ratio = abs(v(if1p) - v(if1n)) / const.weight_b
  let sink = @q.xslice.xm1.xtrima.xq0.qnpn13g2[ic] + @q.xslice.xm1.xtrima.xq1.qnpn13g2[ic] + @q.xslice.xm1.xtrima.xq2.qnpn13g2[ic] + @q.xslice.xm1.xtrima.xq3.qnpn13g2[ic] + @q.xslice.xm1.xtrima.xq4.qnpn13g2[ic]
  echo dac_code $&const.code $&ratio $&sink
  setplot const
  let code = code + 1
end
.endc
