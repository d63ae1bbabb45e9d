noise: DSB noise figure of beam 1 on four slices, estimated from .noise in the eight frozen LO states

.include ../spice/leaf.spice
.include fixtures/array_fixture.spice
.include ../build/slices/frozen_lo.spice

.param pin=-200 acin=1

* the termination alone from a 290 K source, 3.06 dB at 27 C (50.6 ohm at 300 K)
xterm tp tn vcc 0 rf_term
vterm sp sn dc 0 ac 1
rtermp sp tp 25 temp=-10.15
rtermn sn tn 25 temp=-10.15

.control
set num_threads=1
noise v(tp,tn) vterm lin 1 40e6 40e6 1
print onoise_spectrum onoise_rtermp onoise_rtermn
let term_total = onoise_spectrum^2
let term_source = onoise_rtermp^2 + onoise_rtermn^2
let term_nf_db = 10*log10(term_total/term_source)
print term_nf_db

foreach s 0 1 2 3 4 5 6 7
  alterparam state=$s
  reset
  noise v(b1p,b1n) vant0 lin 1 40e6 40e6 1
  echo noise_state $s $&onoise_spectrum $&onoise_rant0p $&onoise_rant0n $&onoise_rant1p $&onoise_rant1n $&onoise_rant2p $&onoise_rant2n $&onoise_rant3p $&onoise_rant3n
end
.endc
