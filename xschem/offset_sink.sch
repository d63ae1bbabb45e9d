v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {fixed sink on the subcell B tail, 309 uA, about 19 % of
seven units, so that mid-code nulls HR3 in switching operation} -300 140 0 0 0.3 0.3 {}
T {a unit tail's device on a shorter emitter resistor} -300 330 0 0 0.3 0.3 {}
N 150 190 150 230 {}
N 90 260 110 260 {}
N 150 260 230 260 {}
N 150 290 150 350 {}
N 150 410 150 430 {}
C {sg13g2_pr/npn13G2.sym} 130 260 0 0 {name=Q1
model=npn13G2
spiceprefix=X
Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 150 190 0 0 {name=l1
sig_type=std_logic
lab=OUT}
C {lab_pin.sym} 90 260 0 0 {name=l2
sig_type=std_logic
lab=VBT}
C {lab_pin.sym} 230 260 0 1 {name=l3
sig_type=std_logic
lab=VSS}
C {sg13g2_pr/rppd.sym} 150 380 0 0 {name=R1
w=1u
l=0.8u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 150 320 0 0 {name=l4
sig_type=std_logic
lab=E}
C {lab_pin.sym} 150 430 0 0 {name=l5
sig_type=std_logic
lab=VSS}
T {tail balance, 110 fF: a unit of B sees on its tail
what the trim DAC's 31 collectors (81 fF) put on a
unit of A. a tail lighter per unit than A's lets B
switch early} 360 60 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 450 260 0 0 {name=C1
model=cap_cmim
w=8.5u
l=8.5u
m=1
spiceprefix=X}
C {lab_pin.sym} 450 230 0 0 {name=l6
sig_type=std_logic
lab=OUT}
C {lab_pin.sym} 450 290 0 0 {name=l7
sig_type=std_logic
lab=VSS}
C {iopin.sym} -260 -40 0 0 {name=p1
lab=OUT}
C {ipin.sym} -260 -10 0 0 {name=p2
lab=VBT}
C {iopin.sym} -260 20 0 0 {name=p3
lab=VSS}
