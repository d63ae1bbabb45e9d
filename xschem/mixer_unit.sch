v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input pair, one emitter each, 115 uA} -60 -160 0 0 0.3 0.3 {}
T {400 ohm degeneration
sets gm and the 1 dB point} -300 100 0 0 0.3 0.3 {}
T {unit tail, 230 uA, about 0.1 V
on its 400 ohm emitter resistor} -300 300 0 0 0.3 0.3 {}
T {wire loads} 520 -160 0 0 0.3 0.3 {}
N 20 -50 20 -30 {}
N 280 -50 280 -30 {}
N -40 0 -20 0 {}
N 320 0 340 0 {}
N 20 0 100 0 {}
N 200 0 280 0 {}
N 20 30 20 90 {}
N 280 30 280 90 {}
N 20 150 20 190 {}
N 20 190 150 190 {}
N 150 190 280 190 {}
N 280 150 280 190 {}
N 150 190 150 230 {}
N 90 260 110 260 {}
N 150 260 230 260 {}
N 150 290 150 350 {}
N 150 410 150 430 {}
N 540 -90 540 -70 {}
N 540 -10 540 10 {}
N 660 -90 660 -70 {}
N 660 -10 660 10 {}
N 780 -90 780 -70 {}
N 780 -10 780 10 {}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1
model=npn13G2
spiceprefix=X
Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {sg13g2_pr/npn13G2.sym} 300 0 0 1 {name=Q2
model=npn13G2
spiceprefix=X
Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 20 -50 0 1 {name=l1
sig_type=std_logic
lab=CP}
C {lab_pin.sym} 280 -50 0 0 {name=l2
sig_type=std_logic
lab=CN}
C {lab_pin.sym} -40 0 0 0 {name=l3
sig_type=std_logic
lab=RFP}
C {lab_pin.sym} 340 0 0 1 {name=l4
sig_type=std_logic
lab=RFN}
C {lab_pin.sym} 100 0 0 1 {name=l5
sig_type=std_logic
lab=VSS}
C {lab_pin.sym} 200 0 0 0 {name=l6
sig_type=std_logic
lab=VSS}
C {sg13g2_pr/rsil.sym} 20 120 0 0 {name=R1
w=0.5u
l=28.4u
model=rsil
body=VSS
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/rsil.sym} 280 120 0 0 {name=R2
w=0.5u
l=28.4u
model=rsil
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 20 60 0 0 {name=l7
sig_type=std_logic
lab=E1}
C {lab_pin.sym} 280 60 0 1 {name=l8
sig_type=std_logic
lab=E2}
C {sg13g2_pr/npn13G2.sym} 130 260 0 0 {name=Q3
model=npn13G2
spiceprefix=X
Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 150 190 0 0 {name=l9
sig_type=std_logic
lab=TAIL}
C {lab_pin.sym} 90 260 0 0 {name=l10
sig_type=std_logic
lab=VBT}
C {lab_pin.sym} 230 260 0 1 {name=l11
sig_type=std_logic
lab=VSS}
C {sg13g2_pr/rppd.sym} 150 380 0 0 {name=R3
w=1u
l=1.3u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 150 320 0 0 {name=l12
sig_type=std_logic
lab=ET}
C {lab_pin.sym} 150 430 0 0 {name=l13
sig_type=std_logic
lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 540 -40 0 0 {name=CWIRE_CP
model=cparasitic
C=2f
spiceprefix=X}
C {lab_pin.sym} 540 -90 0 0 {name=l14
sig_type=std_logic
lab=CP}
C {lab_pin.sym} 540 10 0 0 {name=l15
sig_type=std_logic
lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 660 -40 0 0 {name=CWIRE_CN
model=cparasitic
C=2f
spiceprefix=X}
C {lab_pin.sym} 660 -90 0 0 {name=l16
sig_type=std_logic
lab=CN}
C {lab_pin.sym} 660 10 0 0 {name=l17
sig_type=std_logic
lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 780 -40 0 0 {name=CWIRE_TAIL
model=cparasitic
C=2f
spiceprefix=X}
C {lab_pin.sym} 780 -90 0 0 {name=l18
sig_type=std_logic
lab=TAIL}
C {lab_pin.sym} 780 10 0 0 {name=l19
sig_type=std_logic
lab=VSS}
C {ipin.sym} -360 -120 0 0 {name=p1
lab=RFP}
C {ipin.sym} -360 -90 0 0 {name=p2
lab=RFN}
C {opin.sym} -360 -60 0 0 {name=p3
lab=CP}
C {opin.sym} -360 -30 0 0 {name=p4
lab=CN}
C {iopin.sym} -360 0 0 0 {name=p5
lab=TAIL}
C {ipin.sym} -360 30 0 0 {name=p6
lab=VBT}
C {iopin.sym} -360 60 0 0 {name=p7
lab=VSS}
