v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {five bits drawn flat. bit k copies the LSB
cell 2^k times (Nx, and m for the MSB), so
every bit runs at one current density and
the bits stay binary at every corner} -620 -170 0 0 0.3 0.3 {}
T {VCC is unused inside. it stays a port
so the mixer's wiring does not change} -620 -40 0 0 0.3 0.3 {}
T {switch at the emitter: an off bit sinks
nothing and takes no base current from
VBT, and its floating emitter node stays
small, so VBT sees little of its base} -620 40 0 0 0.3 0.3 {}
T {w 1u, l 2u: 6.8 kohm, about 40 % of the
bit's emitter resistance. its on-resistance
rises with temperature and cancels the
PTAT part of the drop (a bit runs at 1/21
of a unit tail's density), so the full scale
follows the unit tails within 1.2 %
from -40 to 85 C} -620 120 0 0 0.3 0.3 {}
T {rppd sets the LSB to 11 uA at tt (full
scale 340 uA), which leaves 3 % of reach
above 1/sqrt(2) at slow_cold} -620 260 0 0 0.3 0.3 {}
T {bit 0, LSB, 11 uA} 100 -170 0 0 0.3 0.3 {}
N 260 -120 260 -30 {}
C {lab_pin.sym} 260 -120 0 1 {name=l1
sig_type=std_logic
lab=OUT}
N 160 0 220 0 {}
C {lab_pin.sym} 160 0 0 0 {name=l2
sig_type=std_logic
lab=VBT}
N 260 0 320 0 {}
C {lab_pin.sym} 320 0 0 1 {name=l3
sig_type=std_logic
lab=VSS}
C {sg13g2_pr/npn13G2.sym} 240 0 0 0 {name=Q0
model=npn13G2
spiceprefix=X
Nx=1
m=1
format="@spiceprefix@name @pinlist @model Nx=@Nx m=@m selft=0"}
N 260 30 260 90 {}
C {lab_pin.sym} 260 60 0 0 {name=l4
sig_type=std_logic
lab=E0}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 120 0 0 {name=M0
l=2u
w=1u
ng=1
m=1
as=0.34p
ad=0.34p
ps=2.68u
pd=2.68u
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 160 120 220 120 {}
C {lab_pin.sym} 160 120 0 0 {name=l5
sig_type=std_logic
lab=D0}
N 260 120 320 120 {}
C {lab_pin.sym} 320 120 0 1 {name=l6
sig_type=std_logic
lab=VSS}
N 260 150 260 210 {}
C {lab_pin.sym} 260 180 0 0 {name=l7
sig_type=std_logic
lab=S0}
C {sg13g2_pr/rppd.sym} 260 240 0 0 {name=R0
w=0.5u
l=18.93u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
N 260 270 260 320 {}
C {lab_pin.sym} 260 320 0 1 {name=l8
sig_type=std_logic
lab=VSS}
T {bit 1} 520 -170 0 0 0.3 0.3 {}
N 680 -120 680 -30 {}
C {lab_pin.sym} 680 -120 0 1 {name=l9
sig_type=std_logic
lab=OUT}
N 580 0 640 0 {}
C {lab_pin.sym} 580 0 0 0 {name=l10
sig_type=std_logic
lab=VBT}
N 680 0 740 0 {}
C {lab_pin.sym} 740 0 0 1 {name=l11
sig_type=std_logic
lab=VSS}
C {sg13g2_pr/npn13G2.sym} 660 0 0 0 {name=Q1
model=npn13G2
spiceprefix=X
Nx=2
m=1
format="@spiceprefix@name @pinlist @model Nx=@Nx m=@m selft=0"}
N 680 30 680 90 {}
C {lab_pin.sym} 680 60 0 0 {name=l12
sig_type=std_logic
lab=E1}
C {sg13g2_pr/sg13_hv_nmos.sym} 660 120 0 0 {name=M1
l=2u
w=1u
ng=1
m=2
as=0.34p
ad=0.34p
ps=2.68u
pd=2.68u
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 580 120 640 120 {}
C {lab_pin.sym} 580 120 0 0 {name=l13
sig_type=std_logic
lab=D1}
N 680 120 740 120 {}
C {lab_pin.sym} 740 120 0 1 {name=l14
sig_type=std_logic
lab=VSS}
N 680 150 680 210 {}
C {lab_pin.sym} 680 180 0 0 {name=l15
sig_type=std_logic
lab=S1}
C {sg13g2_pr/rppd.sym} 680 240 0 0 {name=R1
w=0.5u
l=18.93u
model=rppd
body=VSS
spiceprefix=X
b=0
m=2}
N 680 270 680 320 {}
C {lab_pin.sym} 680 320 0 1 {name=l16
sig_type=std_logic
lab=VSS}
T {bit 2} 940 -170 0 0 0.3 0.3 {}
N 1100 -120 1100 -30 {}
C {lab_pin.sym} 1100 -120 0 1 {name=l17
sig_type=std_logic
lab=OUT}
N 1000 0 1060 0 {}
C {lab_pin.sym} 1000 0 0 0 {name=l18
sig_type=std_logic
lab=VBT}
N 1100 0 1160 0 {}
C {lab_pin.sym} 1160 0 0 1 {name=l19
sig_type=std_logic
lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1080 0 0 0 {name=Q2
model=npn13G2
spiceprefix=X
Nx=4
m=1
format="@spiceprefix@name @pinlist @model Nx=@Nx m=@m selft=0"}
N 1100 30 1100 90 {}
C {lab_pin.sym} 1100 60 0 0 {name=l20
sig_type=std_logic
lab=E2}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 120 0 0 {name=M2
l=2u
w=1u
ng=1
m=4
as=0.34p
ad=0.34p
ps=2.68u
pd=2.68u
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1000 120 1060 120 {}
C {lab_pin.sym} 1000 120 0 0 {name=l21
sig_type=std_logic
lab=D2}
N 1100 120 1160 120 {}
C {lab_pin.sym} 1160 120 0 1 {name=l22
sig_type=std_logic
lab=VSS}
N 1100 150 1100 210 {}
C {lab_pin.sym} 1100 180 0 0 {name=l23
sig_type=std_logic
lab=S2}
C {sg13g2_pr/rppd.sym} 1100 240 0 0 {name=R2
w=0.5u
l=18.93u
model=rppd
body=VSS
spiceprefix=X
b=0
m=4}
N 1100 270 1100 320 {}
C {lab_pin.sym} 1100 320 0 1 {name=l24
sig_type=std_logic
lab=VSS}
T {bit 3} 1360 -170 0 0 0.3 0.3 {}
N 1520 -120 1520 -30 {}
C {lab_pin.sym} 1520 -120 0 1 {name=l25
sig_type=std_logic
lab=OUT}
N 1420 0 1480 0 {}
C {lab_pin.sym} 1420 0 0 0 {name=l26
sig_type=std_logic
lab=VBT}
N 1520 0 1580 0 {}
C {lab_pin.sym} 1580 0 0 1 {name=l27
sig_type=std_logic
lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1500 0 0 0 {name=Q3
model=npn13G2
spiceprefix=X
Nx=8
m=1
format="@spiceprefix@name @pinlist @model Nx=@Nx m=@m selft=0"}
N 1520 30 1520 90 {}
C {lab_pin.sym} 1520 60 0 0 {name=l28
sig_type=std_logic
lab=E3}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 120 0 0 {name=M3
l=2u
w=1u
ng=1
m=8
as=0.34p
ad=0.34p
ps=2.68u
pd=2.68u
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1420 120 1480 120 {}
C {lab_pin.sym} 1420 120 0 0 {name=l29
sig_type=std_logic
lab=D3}
N 1520 120 1580 120 {}
C {lab_pin.sym} 1580 120 0 1 {name=l30
sig_type=std_logic
lab=VSS}
N 1520 150 1520 210 {}
C {lab_pin.sym} 1520 180 0 0 {name=l31
sig_type=std_logic
lab=S3}
C {sg13g2_pr/rppd.sym} 1520 240 0 0 {name=R3
w=0.5u
l=18.93u
model=rppd
body=VSS
spiceprefix=X
b=0
m=8}
N 1520 270 1520 320 {}
C {lab_pin.sym} 1520 320 0 1 {name=l32
sig_type=std_logic
lab=VSS}
T {bit 4, MSB, two Nx=8 devices} 1780 -170 0 0 0.3 0.3 {}
N 1940 -120 1940 -30 {}
C {lab_pin.sym} 1940 -120 0 1 {name=l33
sig_type=std_logic
lab=OUT}
N 1840 0 1900 0 {}
C {lab_pin.sym} 1840 0 0 0 {name=l34
sig_type=std_logic
lab=VBT}
N 1940 0 2000 0 {}
C {lab_pin.sym} 2000 0 0 1 {name=l35
sig_type=std_logic
lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1920 0 0 0 {name=Q4
model=npn13G2
spiceprefix=X
Nx=8
m=2
format="@spiceprefix@name @pinlist @model Nx=@Nx m=@m selft=0"}
N 1940 30 1940 90 {}
C {lab_pin.sym} 1940 60 0 0 {name=l36
sig_type=std_logic
lab=E4}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 120 0 0 {name=M4
l=2u
w=1u
ng=1
m=16
as=0.34p
ad=0.34p
ps=2.68u
pd=2.68u
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1840 120 1900 120 {}
C {lab_pin.sym} 1840 120 0 0 {name=l37
sig_type=std_logic
lab=D4}
N 1940 120 2000 120 {}
C {lab_pin.sym} 2000 120 0 1 {name=l38
sig_type=std_logic
lab=VSS}
N 1940 150 1940 210 {}
C {lab_pin.sym} 1940 180 0 0 {name=l39
sig_type=std_logic
lab=S4}
C {sg13g2_pr/rppd.sym} 1940 240 0 0 {name=R4
w=0.5u
l=18.93u
model=rppd
body=VSS
spiceprefix=X
b=0
m=16}
N 1940 270 1940 320 {}
C {lab_pin.sym} 1940 320 0 1 {name=l40
sig_type=std_logic
lab=VSS}
C {opin.sym} -840 -120 0 0 {name=p1
lab=OUT}
C {ipin.sym} -840 -90 0 0 {name=p2
lab=D0}
C {ipin.sym} -840 -60 0 0 {name=p3
lab=D1}
C {ipin.sym} -840 -30 0 0 {name=p4
lab=D2}
C {ipin.sym} -840 0 0 0 {name=p5
lab=D3}
C {ipin.sym} -840 30 0 0 {name=p6
lab=D4}
C {ipin.sym} -840 60 0 0 {name=p7
lab=VBT}
C {iopin.sym} -840 90 0 0 {name=p8
lab=VCC}
C {iopin.sym} -840 120 0 0 {name=p9
lab=VSS}
