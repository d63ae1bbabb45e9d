v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {reference, 100 uA, emitter resistor
sized for 230 uA unit tails} -260 -190 0 0 0.3 0.3 {}
T {3.5 kohm keeps the reference
Vce near 1 V at 3.6 V, 85 C} -340 -30 0 0 0.3 0.3 {}
T {0.5 pF at the helper base makes the
reference collector the dominant pole:
60 deg or more, settles in about 3 ns} -300 330 0 0 0.3 0.3 {}
T {cascode holds the helper Vce
between 0.31 V (slow, 3.0 V, -40 C)
and 1.04 V (fast, 3.6 V, 85 C)} 200 -190 0 0 0.3 0.3 {}
T {beta helper drives every tail and DAC base
R3 is its pull-down, about 45 uA} 200 330 0 0 0.3 0.3 {}
T {cascode gate at 0.83 VCC, about 66 uA:
a ratio near 0.8 keeps the helper inside
its window at both extreme corners} 480 -190 0 0 0.3 0.3 {}
T {VLOB = 0.967 VCC - Vbe: the divider
drops 0.10 to 0.12 V over the supply range,
and no current sink sits near VCC} 720 -190 0 0 0.3 0.3 {}
T {follower pull-down, 170 uA;
a resistor, because a sink would
see 2.6 V at 3.6 V} 940 330 0 0 0.3 0.3 {}
T {VLOB decoupling
1.4 pF} 1360 -60 0 0 0.3 0.3 {}
T {wire loads, VBT and VLOB
run to every mixer} 1560 -190 0 0 0.3 0.3 {}
N 0 -50 0 -30 {}
N 0 30 0 90 {}
N -60 120 -40 120 {}
N 0 120 80 120 {}
N 0 150 0 210 {}
N 0 270 0 290 {}
N -160 190 -160 210 {}
N -160 270 -160 290 {}
N 280 -50 280 -30 {}
N 220 0 240 0 {}
N 280 0 360 0 {}
N 280 30 280 90 {}
N 220 120 240 120 {}
N 280 120 360 120 {}
N 280 150 280 210 {}
N 280 270 280 290 {}
N 540 -50 540 -30 {}
N 540 30 540 110 {}
N 540 170 540 190 {}
N 760 -50 760 -30 {}
N 760 30 760 210 {}
N 760 270 760 290 {}
N 1020 -50 1020 -30 {}
N 960 0 980 0 {}
N 1020 0 1100 0 {}
N 1020 30 1020 210 {}
N 1020 270 1020 290 {}
N 1400 70 1400 90 {}
N 1400 150 1400 170 {}
N 1580 -50 1580 -30 {}
N 1580 30 1580 50 {}
N 1700 -50 1700 -30 {}
N 1700 30 1700 50 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1
w=0.5u
l=6.6u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/npn13G2.sym} -20 120 0 0 {name=Q1
model=npn13G2
spiceprefix=X
Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {sg13g2_pr/rppd.sym} 0 240 0 0 {name=R2
w=0.5u
l=2.1u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 0 -50 0 0 {name=l1
sig_type=std_logic
lab=IREF}
C {lab_pin.sym} 0 60 0 0 {name=l2
sig_type=std_logic
lab=CR}
C {lab_pin.sym} -60 120 0 0 {name=l3
sig_type=std_logic
lab=VBT}
C {lab_pin.sym} 80 120 0 1 {name=l4
sig_type=std_logic
lab=VSS}
C {lab_pin.sym} 0 180 0 0 {name=l5
sig_type=std_logic
lab=ER}
C {lab_pin.sym} 0 290 0 0 {name=l6
sig_type=std_logic
lab=VSS}
C {sg13g2_pr/cap_cmim.sym} -160 240 0 0 {name=C1
model=cap_cmim
w=18.3u
l=18.3u
m=1
spiceprefix=X}
C {lab_pin.sym} -160 190 0 0 {name=l7
sig_type=std_logic
lab=IREF}
C {lab_pin.sym} -160 290 0 0 {name=l8
sig_type=std_logic
lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 0 0 0 {name=M1
l=0.5u
w=8u
ng=1
m=1
as=2.72p
ad=2.72p
ps=16.68u
pd=16.68u
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {helper base on a port of its own:
the slice ties it to IREF, the loop
bench opens the loop there} 380 90 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 260 120 0 0 {name=Q2
model=npn13G2
spiceprefix=X
Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {sg13g2_pr/rppd.sym} 280 240 0 0 {name=R3
w=0.5u
l=40u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 280 -50 0 1 {name=l9
sig_type=std_logic
lab=VCC}
C {lab_pin.sym} 220 0 0 0 {name=l10
sig_type=std_logic
lab=VG}
C {lab_pin.sym} 360 0 0 1 {name=l11
sig_type=std_logic
lab=VSS}
C {lab_pin.sym} 280 60 0 0 {name=l12
sig_type=std_logic
lab=HC}
C {lab_pin.sym} 220 120 0 0 {name=l13
sig_type=std_logic
lab=HB}
C {lab_pin.sym} 360 120 0 1 {name=l14
sig_type=std_logic
lab=VSS}
C {lab_pin.sym} 280 180 0 0 {name=l15
sig_type=std_logic
lab=VBT}
C {lab_pin.sym} 280 290 0 0 {name=l16
sig_type=std_logic
lab=VSS}
C {sg13g2_pr/rppd.sym} 540 0 0 0 {name=R4
w=0.5u
l=16.46u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/rppd.sym} 540 140 0 0 {name=R5
w=0.5u
l=81.4u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 540 -50 0 0 {name=l17
sig_type=std_logic
lab=VCC}
C {lab_pin.sym} 540 70 0 0 {name=l18
sig_type=std_logic
lab=VG}
C {lab_pin.sym} 540 190 0 0 {name=l19
sig_type=std_logic
lab=VSS}
C {sg13g2_pr/rppd.sym} 760 0 0 0 {name=R6
w=1u
l=3.66u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/rppd.sym} 760 240 0 0 {name=R7
w=0.5u
l=56.8u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 760 -50 0 0 {name=l20
sig_type=std_logic
lab=VCC}
C {lab_pin.sym} 760 60 0 0 {name=l21
sig_type=std_logic
lab=Y}
C {lab_pin.sym} 760 290 0 0 {name=l25
sig_type=std_logic
lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1000 0 0 0 {name=Q4
model=npn13G2
spiceprefix=X
Nx=2
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {sg13g2_pr/rppd.sym} 1020 240 0 0 {name=R8
w=0.5u
l=27.3u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1020 -50 0 1 {name=l26
sig_type=std_logic
lab=VCC}
C {lab_pin.sym} 960 0 0 0 {name=l27
sig_type=std_logic
lab=Y}
C {lab_pin.sym} 1100 0 0 1 {name=l28
sig_type=std_logic
lab=VSS}
C {lab_pin.sym} 1020 60 0 0 {name=l29
sig_type=std_logic
lab=VLOB}
C {lab_pin.sym} 1020 290 0 0 {name=l33
sig_type=std_logic
lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1400 120 0 0 {name=C2
model=cap_cmim
w=30u
l=30u
m=1
spiceprefix=X}
C {lab_pin.sym} 1400 70 0 0 {name=l34
sig_type=std_logic
lab=VLOB}
C {lab_pin.sym} 1400 170 0 0 {name=l35
sig_type=std_logic
lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1580 0 0 0 {name=CWIRE_VBT
model=cparasitic
C=50f
spiceprefix=X}
C {lab_pin.sym} 1580 -50 0 0 {name=l36
sig_type=std_logic
lab=VBT}
C {lab_pin.sym} 1580 50 0 0 {name=l37
sig_type=std_logic
lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1700 0 0 0 {name=CWIRE_VLOB
model=cparasitic
C=50f
spiceprefix=X}
C {lab_pin.sym} 1700 -50 0 0 {name=l38
sig_type=std_logic
lab=VLOB}
C {lab_pin.sym} 1700 50 0 0 {name=l39
sig_type=std_logic
lab=VSS}
C {ipin.sym} -560 -120 0 0 {name=p1
lab=IREF}
C {ipin.sym} -560 -150 0 0 {name=p6
lab=HB}
C {opin.sym} -560 -90 0 0 {name=p2
lab=VBT}
C {opin.sym} -560 -60 0 0 {name=p3
lab=VLOB}
C {iopin.sym} -560 -30 0 0 {name=p4
lab=VCC}
C {iopin.sym} -560 0 0 0 {name=p5
lab=VSS}
