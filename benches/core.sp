core: one mixer with its drawn core, referred to a loaded beam bus

.include ../spice/leaf.spice
.include ../spice/mixer.spice
.include fixtures/lo_driver.spice

.param pin=-30 frf=2.4e9 code=16
.param vs={sqrt(8*50*1e-3*pow(10, pin/10))}

vcc vcc 0 {vdd}
xiref iref vcc iref_source

* the slice's termination and bias
xterm rfp rfn vcc 0 rf_term
xbias iref iref vbt vlob vcc 0 bias

* mixer 1 of slice 0 with both trim DACs at mid-code
xlo lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 vcc lo_driver
xmixer rfp rfn lo7 lo3 lo0 lo4 lo1 lo5 ifp ifn ta0 ta1 ta2 ta3 ta4 tc0 tc1 tc2 tc3 tc4 vbt vlob vcc 0 mixer
xtrima ta0 ta1 ta2 ta3 ta4 0 trim_pins code={code}
xtrimc tc0 tc1 tc2 tc3 tc4 0 trim_pins code={code}

* antenna, 50 ohm differential
vant ap an dc 0 sin(0 {vs} {frf} 0 0 0)
rantp ap rfp 25
rantn an rfn 25

* its share of the bus load, 4 R_L and a quarter of the bus capacitance a side
xloadp vcc ifp 0 rppd w=1u l=1.3u b=0 m=1
xloadn vcc ifn 0 rppd w=1u l=1.3u b=0 m=1
xcapp ifp 0 cap_cmim w=20u l=20u m=1
xcapn ifn 0 cap_cmim w=20u l=20u m=1

.save v(ifp) v(ifn) v(rfp) v(rfn)

.control
echo view: the quad devices of mixer_core each simulate as one instance, with m set to N in the merged extracted view and Nx set to N in the schematic, so with the kit mismatch a quad device carries sqrt(N) times the mismatch of its drawn units
set num_threads=1
set wr_vecnames
tran 5p 30n 0 5p
wrdata core.txt v(ifp) v(ifn) v(rfp) v(rfn)
.endc
