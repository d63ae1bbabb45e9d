bias_loop: loop gain of the bias mirror, broken at the helper base, at DAC codes 0 and 31

.include ../spice/leaf.spice
.include ../spice/mixer.spice
.include fixtures/lo_driver.spice

.param code=0 vac=1 iac=0 step=0

vcc vcc 0 {vdd}
xiref x vcc iref_source
istep vcc x dc 0 pulse(0 {step} 2n 20p 20p 20n 40n)

* x is the reference collector side, y the helper base
xbias x y vbt vlob vcc 0 bias
vinj y x dc 0 ac {vac}
iinj 0 x dc 0 ac {iac}

* full load: the termination and four mixers with their DACs, LO at rest
xterm rfp rfn vcc 0 rf_term
xlo lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 vcc lo_driver
xm1 rfp rfn lo7 lo3 lo0 lo4 lo1 lo5 if1p if1n t1a0 t1a1 t1a2 t1a3 t1a4 t1c0 t1c1 t1c2 t1c3 t1c4 vbt vlob vcc 0 mixer
xm2 rfp rfn lo0 lo4 lo1 lo5 lo2 lo6 if2p if2n t2a0 t2a1 t2a2 t2a3 t2a4 t2c0 t2c1 t2c2 t2c3 t2c4 vbt vlob vcc 0 mixer
xm3 rfp rfn lo1 lo5 lo2 lo6 lo3 lo7 if3p if3n t3a0 t3a1 t3a2 t3a3 t3a4 t3c0 t3c1 t3c2 t3c3 t3c4 vbt vlob vcc 0 mixer
xm4 rfp rfn lo2 lo6 lo3 lo7 lo4 lo0 if4p if4n t4a0 t4a1 t4a2 t4a3 t4a4 t4c0 t4c1 t4c2 t4c3 t4c4 vbt vlob vcc 0 mixer
xload1p vcc if1p 0 rppd w=1u l=1.3u b=0 m=1
xload1n vcc if1n 0 rppd w=1u l=1.3u b=0 m=1
xload2p vcc if2p 0 rppd w=1u l=1.3u b=0 m=1
xload2n vcc if2n 0 rppd w=1u l=1.3u b=0 m=1
xload3p vcc if3p 0 rppd w=1u l=1.3u b=0 m=1
xload3n vcc if3n 0 rppd w=1u l=1.3u b=0 m=1
xload4p vcc if4p 0 rppd w=1u l=1.3u b=0 m=1
xload4n vcc if4n 0 rppd w=1u l=1.3u b=0 m=1
xtrim1a t1a0 t1a1 t1a2 t1a3 t1a4 0 trim_pins code={code}
xtrim1c t1c0 t1c1 t1c2 t1c3 t1c4 0 trim_pins code={code}
xtrim2a t2a0 t2a1 t2a2 t2a3 t2a4 0 trim_pins code={code}
xtrim2c t2c0 t2c1 t2c2 t2c3 t2c4 0 trim_pins code={code}
xtrim3a t3a0 t3a1 t3a2 t3a3 t3a4 0 trim_pins code={code}
xtrim3c t3c0 t3c1 t3c2 t3c3 t3c4 0 trim_pins code={code}
xtrim4a t4a0 t4a1 t4a2 t4a3 t4a4 0 trim_pins code={code}
xtrim4c t4c0 t4c1 t4c2 t4c3 t4c4 0 trim_pins code={code}

.control
set num_threads=1
set wr_vecnames

* double injection, voltage then current, at each code
alterparam code=0
alterparam vac=1
alterparam iac=0
reset
ac dec 20 1e4 1e11
let xre = real(v(x))
let xim = imag(v(x))
let yre = real(v(y))
let yim = imag(v(y))
let ire = -real(i(vinj))
let iim = -imag(i(vinj))
wrdata loop0_voltage.txt xre xim yre yim ire iim

alterparam code=0
alterparam vac=0
alterparam iac=1
reset
ac dec 20 1e4 1e11
let xre = real(v(x))
let xim = imag(v(x))
let yre = real(v(y))
let yim = imag(v(y))
let ire = -real(i(vinj))
let iim = -imag(i(vinj))
wrdata loop0_current.txt xre xim yre yim ire iim

alterparam code=31
alterparam vac=1
alterparam iac=0
reset
ac dec 20 1e4 1e11
let xre = real(v(x))
let xim = imag(v(x))
let yre = real(v(y))
let yim = imag(v(y))
let ire = -real(i(vinj))
let iim = -imag(i(vinj))
wrdata loop31_voltage.txt xre xim yre yim ire iim

alterparam code=31
alterparam vac=0
alterparam iac=1
reset
ac dec 20 1e4 1e11
let xre = real(v(x))
let xim = imag(v(x))
let yre = real(v(y))
let yim = imag(v(y))
let ire = -real(i(vinj))
let iim = -imag(i(vinj))
wrdata loop31_current.txt xre xim yre yim ire iim

* 10 % IREF step at typical code
alterparam code=16
alterparam vac=0
alterparam iac=0
alterparam step=10u
reset
tran 5p 16n 0 10p
wrdata step.txt v(vbt)
.endc
