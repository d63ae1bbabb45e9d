core_lo: LO at the switch bases of the drawn core, no RF

.include ../spice/leaf.spice
.include ../spice/mixer_core.spice
.include fixtures/lo_driver.spice

.param code=16

vcc vcc 0 {vdd}
xiref iref vcc iref_source
xterm rfp rfn vcc 0 rf_term
xbias iref iref vbt vlob vcc 0 bias
xlo lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 vcc lo_driver

* the core at the top level, so that its inner nets can be probed in either view
xcore rfp rfn lo7 lo3 lo0 lo4 lo1 lo5 ifp ifn ta tb tc vbt vlob 0 mixer_core
xtrima ta ta0 ta1 ta2 ta3 ta4 vbt vcc 0 trim_dac
xtrimc tc tc0 tc1 tc2 tc3 tc4 vbt vcc 0 trim_dac
xoffset tb vbt 0 offset_sink
xpinsa ta0 ta1 ta2 ta3 ta4 0 trim_pins code={code}
xpinsc tc0 tc1 tc2 tc3 tc4 0 trim_pins code={code}

xloadp vcc ifp 0 rppd w=1u l=1.3u b=0 m=1
xloadn vcc ifn 0 rppd w=1u l=1.3u b=0 m=1
xcapp ifp 0 cap_cmim w=20u l=20u m=1
xcapn ifn 0 cap_cmim w=20u l=20u m=1

.save v(xcore.xqa.bp) v(xcore.xqa.bn) v(xcore.xqb.bp) v(xcore.xqb.bn) v(xcore.xqc.bp) v(xcore.xqc.bn)

.control
echo view: the quad devices of mixer_core each simulate as one instance, with m set to N in the merged extracted view and Nx set to N in the schematic, so with the kit mismatch a quad device carries sqrt(N) times the mismatch of its drawn units
set num_threads=1
set wr_vecnames
tran 2p 20n 0 4p
wrdata core_lo.txt v(xcore.xqa.bp) v(xcore.xqa.bn) v(xcore.xqb.bp) v(xcore.xqb.bn) v(xcore.xqc.bp) v(xcore.xqc.bn)
.endc
