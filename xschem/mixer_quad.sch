v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {switches scale with the subcell
Nx = N keeps the unit current density} -60 -170 0 0 0.3 0.3 {}
T {LO coupling 73.5 fF a unit, N copies
every subcell sees the same
LO divider and edge} -420 250 0 0 0.3 0.3 {}
T {base bias to VLOB, 10.3 kohm a unit
N in parallel, 0.76 ns
with the coupling} -420 380 0 0 0.3 0.3 {}
T {wire loads per unit: 2 fF on each IF lead,
0.6 fF on each switch base, so no quad
sees more load per unit than another} 960 -230 0 0 0.3 0.3 {}
T {N comes from the instance, 5 by default} -420 520 0 0 0.3 0.3 {}
N 20 -50 20 -30 {}
N -40 0 -20 0 {}
N 20 0 100 0 {}
N 280 -50 280 -30 {}
N 320 0 340 0 {}
N 200 0 280 0 {}
N 520 -50 520 -30 {}
N 460 0 480 0 {}
N 520 0 600 0 {}
N 780 -50 780 -30 {}
N 820 0 840 0 {}
N 700 0 780 0 {}
N 20 30 20 70 {}
N 20 70 150 70 {}
N 150 70 280 70 {}
N 280 30 280 70 {}
N 150 70 150 90 {}
N 520 30 520 70 {}
N 520 70 650 70 {}
N 650 70 780 70 {}
N 780 30 780 70 {}
N 650 70 650 90 {}
N 0 240 0 260 {}
N 0 320 0 390 {}
N 0 450 0 470 {}
N 480 240 480 260 {}
N 480 320 480 390 {}
N 480 450 480 470 {}
N 980 -100 980 -80 {}
N 980 -20 980 0 {}
N 1100 -100 1100 -80 {}
N 1100 -20 1100 0 {}
N 1220 -100 1220 -80 {}
N 1220 -20 1220 0 {}
N 1340 -100 1340 -80 {}
N 1340 -20 1340 0 {}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1
model=npn13G2
spiceprefix=X
Nx=\{N\}
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 20 -50 0 1 {name=l1
sig_type=std_logic
lab=IFP}
C {lab_pin.sym} -40 0 0 0 {name=l2
sig_type=std_logic
lab=BP}
C {lab_pin.sym} 100 0 0 1 {name=l3
sig_type=std_logic
lab=VSS}
C {sg13g2_pr/npn13G2.sym} 300 0 0 1 {name=Q2
model=npn13G2
spiceprefix=X
Nx=\{N\}
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 280 -50 0 0 {name=l4
sig_type=std_logic
lab=IFN}
C {lab_pin.sym} 340 0 0 1 {name=l5
sig_type=std_logic
lab=BN}
C {lab_pin.sym} 200 0 0 0 {name=l6
sig_type=std_logic
lab=VSS}
C {sg13g2_pr/npn13G2.sym} 500 0 0 0 {name=Q3
model=npn13G2
spiceprefix=X
Nx=\{N\}
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 520 -50 0 1 {name=l7
sig_type=std_logic
lab=IFN}
C {lab_pin.sym} 460 0 0 0 {name=l8
sig_type=std_logic
lab=BP}
C {lab_pin.sym} 600 0 0 1 {name=l9
sig_type=std_logic
lab=VSS}
C {sg13g2_pr/npn13G2.sym} 800 0 0 1 {name=Q4
model=npn13G2
spiceprefix=X
Nx=\{N\}
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 780 -50 0 0 {name=l10
sig_type=std_logic
lab=IFP}
C {lab_pin.sym} 840 0 0 1 {name=l11
sig_type=std_logic
lab=BN}
C {lab_pin.sym} 700 0 0 0 {name=l12
sig_type=std_logic
lab=VSS}
C {lab_pin.sym} 150 90 0 0 {name=l13
sig_type=std_logic
lab=CP}
C {lab_pin.sym} 650 90 0 0 {name=l14
sig_type=std_logic
lab=CN}
C {sg13g2_pr/cap_cmim.sym} 0 290 0 1 {name=C1
model=cap_cmim
w=7u
l=7u
m=\{N\}
spiceprefix=X}
C {sg13g2_pr/rppd.sym} 0 420 0 0 {name=R1
w=0.5u
l=20u
model=rppd
body=VSS
spiceprefix=X
b=0
m=\{N\}}
C {lab_pin.sym} 0 240 0 0 {name=l15
sig_type=std_logic
lab=LOP}
C {lab_pin.sym} 0 355 0 0 {name=l16
sig_type=std_logic
lab=BP}
C {lab_pin.sym} 0 470 0 0 {name=l17
sig_type=std_logic
lab=VLOB}
C {sg13g2_pr/cap_cmim.sym} 480 290 0 1 {name=C2
model=cap_cmim
w=7u
l=7u
m=\{N\}
spiceprefix=X}
C {sg13g2_pr/rppd.sym} 480 420 0 0 {name=R2
w=0.5u
l=20u
model=rppd
body=VSS
spiceprefix=X
b=0
m=\{N\}}
C {lab_pin.sym} 480 240 0 0 {name=l18
sig_type=std_logic
lab=LON}
C {lab_pin.sym} 480 355 0 0 {name=l19
sig_type=std_logic
lab=BN}
C {lab_pin.sym} 480 470 0 0 {name=l20
sig_type=std_logic
lab=VLOB}
C {sg13g2_pr/cap_cpara.sym} 980 -50 0 0 {name=CWIRE_IFP
model=cparasitic
C=\{N*2f\}
spiceprefix=X}
C {lab_pin.sym} 980 -100 0 0 {name=l21
sig_type=std_logic
lab=IFP}
C {lab_pin.sym} 980 0 0 0 {name=l22
sig_type=std_logic
lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1100 -50 0 0 {name=CWIRE_IFN
model=cparasitic
C=\{N*2f\}
spiceprefix=X}
C {lab_pin.sym} 1100 -100 0 0 {name=l23
sig_type=std_logic
lab=IFN}
C {lab_pin.sym} 1100 0 0 0 {name=l24
sig_type=std_logic
lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1220 -50 0 0 {name=CWIRE_BP
model=cparasitic
C=\{N*0.6f\}
spiceprefix=X}
C {lab_pin.sym} 1220 -100 0 0 {name=l25
sig_type=std_logic
lab=BP}
C {lab_pin.sym} 1220 0 0 0 {name=l26
sig_type=std_logic
lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1340 -50 0 0 {name=CWIRE_BN
model=cparasitic
C=\{N*0.6f\}
spiceprefix=X}
C {lab_pin.sym} 1340 -100 0 0 {name=l27
sig_type=std_logic
lab=BN}
C {lab_pin.sym} 1340 0 0 0 {name=l28
sig_type=std_logic
lab=VSS}
C {ipin.sym} -360 -120 0 0 {name=p1
lab=CP}
C {ipin.sym} -360 -90 0 0 {name=p2
lab=CN}
C {ipin.sym} -360 -60 0 0 {name=p3
lab=LOP}
C {ipin.sym} -360 -30 0 0 {name=p4
lab=LON}
C {opin.sym} -360 0 0 0 {name=p5
lab=IFP}
C {opin.sym} -360 30 0 0 {name=p6
lab=IFN}
C {ipin.sym} -360 60 0 0 {name=p7
lab=VLOB}
C {iopin.sym} -360 90 0 0 {name=p8
lab=VSS}
