v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {five bits drawn flat} -420 -170 0 0 0.3 0.3 {}
T {inverter} -420 -10 0 0 0.3 0.3 {}
T {passes VBT to the base
when the bit is high} -420 200 0 0 0.3 0.3 {}
T {pulls an off bit base to VSS
so no collector saturates} -420 300 0 0 0.3 0.3 {}
T {current sink, binary by its emitter
resistor: each resistor is sized for the
lower Vbe of the smaller bits, so the
bits stay binary within 1 % at tt} -420 420 0 0 0.3 0.3 {}
T {bit 0, LSB, 10 uA} -40 -170 0 0 0.3 0.3 {}
T {bit 1} 480 -170 0 0 0.3 0.3 {}
T {bit 2} 1000 -170 0 0 0.3 0.3 {}
T {bit 3} 1520 -170 0 0 0.3 0.3 {}
T {bit 4, MSB, 161 uA} 2040 -170 0 0 0.3 0.3 {}
N 20 -110 20 -90 {}
N 20 -60 100 -60 {}
N -40 -60 -20 -60 {}
N 20 -30 20 30 {}
N -40 60 -20 60 {}
N 20 60 100 60 {}
N 20 90 20 110 {}
N 20 170 20 190 {}
N -40 220 -20 220 {}
N 20 220 100 220 {}
N 20 250 20 280 {}
N 20 280 20 310 {}
N -40 340 -20 340 {}
N 20 340 100 340 {}
N 20 370 20 390 {}
N 20 280 220 280 {}
N 260 230 260 250 {}
N 260 280 340 280 {}
N 260 310 260 370 {}
N 260 430 260 450 {}
N 540 -110 540 -90 {}
N 540 -60 620 -60 {}
N 480 -60 500 -60 {}
N 540 -30 540 30 {}
N 480 60 500 60 {}
N 540 60 620 60 {}
N 540 90 540 110 {}
N 540 170 540 190 {}
N 480 220 500 220 {}
N 540 220 620 220 {}
N 540 250 540 280 {}
N 540 280 540 310 {}
N 480 340 500 340 {}
N 540 340 620 340 {}
N 540 370 540 390 {}
N 540 280 740 280 {}
N 780 230 780 250 {}
N 780 280 860 280 {}
N 780 310 780 370 {}
N 780 430 780 450 {}
N 1060 -110 1060 -90 {}
N 1060 -60 1140 -60 {}
N 1000 -60 1020 -60 {}
N 1060 -30 1060 30 {}
N 1000 60 1020 60 {}
N 1060 60 1140 60 {}
N 1060 90 1060 110 {}
N 1060 170 1060 190 {}
N 1000 220 1020 220 {}
N 1060 220 1140 220 {}
N 1060 250 1060 280 {}
N 1060 280 1060 310 {}
N 1000 340 1020 340 {}
N 1060 340 1140 340 {}
N 1060 370 1060 390 {}
N 1060 280 1260 280 {}
N 1300 230 1300 250 {}
N 1300 280 1380 280 {}
N 1300 310 1300 370 {}
N 1300 430 1300 450 {}
N 1580 -110 1580 -90 {}
N 1580 -60 1660 -60 {}
N 1520 -60 1540 -60 {}
N 1580 -30 1580 30 {}
N 1520 60 1540 60 {}
N 1580 60 1660 60 {}
N 1580 90 1580 110 {}
N 1580 170 1580 190 {}
N 1520 220 1540 220 {}
N 1580 220 1660 220 {}
N 1580 250 1580 280 {}
N 1580 280 1580 310 {}
N 1520 340 1540 340 {}
N 1580 340 1660 340 {}
N 1580 370 1580 390 {}
N 1580 280 1780 280 {}
N 1820 230 1820 250 {}
N 1820 280 1900 280 {}
N 1820 310 1820 370 {}
N 1820 430 1820 450 {}
N 2100 -110 2100 -90 {}
N 2100 -60 2180 -60 {}
N 2040 -60 2060 -60 {}
N 2100 -30 2100 30 {}
N 2040 60 2060 60 {}
N 2100 60 2180 60 {}
N 2100 90 2100 110 {}
N 2100 170 2100 190 {}
N 2040 220 2060 220 {}
N 2100 220 2180 220 {}
N 2100 250 2100 280 {}
N 2100 280 2100 310 {}
N 2040 340 2060 340 {}
N 2100 340 2180 340 {}
N 2100 370 2100 390 {}
N 2100 280 2300 280 {}
N 2340 230 2340 250 {}
N 2340 280 2420 280 {}
N 2340 310 2340 370 {}
N 2340 430 2340 450 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -60 0 0 {name=MI0
l=0.45u
w=1u
ng=1
m=1
as=0.34p
ad=0.34p
ps=2.68u
pd=2.68u
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 60 0 0 {name=MJ0
l=0.45u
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
C {lab_pin.sym} 20 -110 0 1 {name=l1
sig_type=std_logic
lab=VCC}
C {lab_pin.sym} 100 -60 0 1 {name=l2
sig_type=std_logic
lab=VCC}
C {lab_pin.sym} -40 -60 0 0 {name=l3
sig_type=std_logic
lab=D0}
C {lab_pin.sym} 20 0 0 0 {name=l4
sig_type=std_logic
lab=DB0}
C {lab_pin.sym} -40 60 0 0 {name=l5
sig_type=std_logic
lab=D0}
C {lab_pin.sym} 100 60 0 1 {name=l6
sig_type=std_logic
lab=VSS}
C {lab_pin.sym} 20 110 0 1 {name=l7
sig_type=std_logic
lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 220 0 0 {name=MP0
l=0.45u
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
C {sg13g2_pr/sg13_hv_nmos.sym} 0 340 0 0 {name=MD0
l=0.45u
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
C {lab_pin.sym} 20 170 0 1 {name=l8
sig_type=std_logic
lab=VBT}
C {lab_pin.sym} -40 220 0 0 {name=l9
sig_type=std_logic
lab=D0}
C {lab_pin.sym} 100 220 0 1 {name=l10
sig_type=std_logic
lab=VSS}
C {lab_pin.sym} -40 340 0 0 {name=l11
sig_type=std_logic
lab=DB0}
C {lab_pin.sym} 100 340 0 1 {name=l12
sig_type=std_logic
lab=VSS}
C {lab_pin.sym} 20 390 0 1 {name=l13
sig_type=std_logic
lab=VSS}
C {sg13g2_pr/npn13G2.sym} 240 280 0 0 {name=Q0
model=npn13G2
spiceprefix=X
Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 20 280 0 0 {name=l14
sig_type=std_logic
lab=B0}
C {lab_pin.sym} 260 230 0 1 {name=l15
sig_type=std_logic
lab=OUT}
C {lab_pin.sym} 340 280 0 1 {name=l16
sig_type=std_logic
lab=VSS}
C {sg13g2_pr/rppd.sym} 260 400 0 0 {name=R0
w=0.5u
l=36.33u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 260 340 0 0 {name=l17
sig_type=std_logic
lab=E0}
C {lab_pin.sym} 260 450 0 0 {name=l18
sig_type=std_logic
lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 -60 0 0 {name=MI1
l=0.45u
w=1u
ng=1
m=1
as=0.34p
ad=0.34p
ps=2.68u
pd=2.68u
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 60 0 0 {name=MJ1
l=0.45u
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
C {lab_pin.sym} 540 -110 0 1 {name=l19
sig_type=std_logic
lab=VCC}
C {lab_pin.sym} 620 -60 0 1 {name=l20
sig_type=std_logic
lab=VCC}
C {lab_pin.sym} 480 -60 0 0 {name=l21
sig_type=std_logic
lab=D1}
C {lab_pin.sym} 540 0 0 0 {name=l22
sig_type=std_logic
lab=DB1}
C {lab_pin.sym} 480 60 0 0 {name=l23
sig_type=std_logic
lab=D1}
C {lab_pin.sym} 620 60 0 1 {name=l24
sig_type=std_logic
lab=VSS}
C {lab_pin.sym} 540 110 0 1 {name=l25
sig_type=std_logic
lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 220 0 0 {name=MP1
l=0.45u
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
C {sg13g2_pr/sg13_hv_nmos.sym} 520 340 0 0 {name=MD1
l=0.45u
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
C {lab_pin.sym} 540 170 0 1 {name=l26
sig_type=std_logic
lab=VBT}
C {lab_pin.sym} 480 220 0 0 {name=l27
sig_type=std_logic
lab=D1}
C {lab_pin.sym} 620 220 0 1 {name=l28
sig_type=std_logic
lab=VSS}
C {lab_pin.sym} 480 340 0 0 {name=l29
sig_type=std_logic
lab=DB1}
C {lab_pin.sym} 620 340 0 1 {name=l30
sig_type=std_logic
lab=VSS}
C {lab_pin.sym} 540 390 0 1 {name=l31
sig_type=std_logic
lab=VSS}
C {sg13g2_pr/npn13G2.sym} 760 280 0 0 {name=Q1
model=npn13G2
spiceprefix=X
Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 540 280 0 0 {name=l32
sig_type=std_logic
lab=B1}
C {lab_pin.sym} 780 230 0 1 {name=l33
sig_type=std_logic
lab=OUT}
C {lab_pin.sym} 860 280 0 1 {name=l34
sig_type=std_logic
lab=VSS}
C {sg13g2_pr/rppd.sym} 780 400 0 0 {name=R1
w=0.5u
l=16.09u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 780 340 0 0 {name=l35
sig_type=std_logic
lab=E1}
C {lab_pin.sym} 780 450 0 0 {name=l36
sig_type=std_logic
lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 -60 0 0 {name=MI2
l=0.45u
w=1u
ng=1
m=1
as=0.34p
ad=0.34p
ps=2.68u
pd=2.68u
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 60 0 0 {name=MJ2
l=0.45u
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
C {lab_pin.sym} 1060 -110 0 1 {name=l37
sig_type=std_logic
lab=VCC}
C {lab_pin.sym} 1140 -60 0 1 {name=l38
sig_type=std_logic
lab=VCC}
C {lab_pin.sym} 1000 -60 0 0 {name=l39
sig_type=std_logic
lab=D2}
C {lab_pin.sym} 1060 0 0 0 {name=l40
sig_type=std_logic
lab=DB2}
C {lab_pin.sym} 1000 60 0 0 {name=l41
sig_type=std_logic
lab=D2}
C {lab_pin.sym} 1140 60 0 1 {name=l42
sig_type=std_logic
lab=VSS}
C {lab_pin.sym} 1060 110 0 1 {name=l43
sig_type=std_logic
lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 220 0 0 {name=MP2
l=0.45u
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
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 340 0 0 {name=MD2
l=0.45u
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
C {lab_pin.sym} 1060 170 0 1 {name=l44
sig_type=std_logic
lab=VBT}
C {lab_pin.sym} 1000 220 0 0 {name=l45
sig_type=std_logic
lab=D2}
C {lab_pin.sym} 1140 220 0 1 {name=l46
sig_type=std_logic
lab=VSS}
C {lab_pin.sym} 1000 340 0 0 {name=l47
sig_type=std_logic
lab=DB2}
C {lab_pin.sym} 1140 340 0 1 {name=l48
sig_type=std_logic
lab=VSS}
C {lab_pin.sym} 1060 390 0 1 {name=l49
sig_type=std_logic
lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1280 280 0 0 {name=Q2
model=npn13G2
spiceprefix=X
Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 1060 280 0 0 {name=l50
sig_type=std_logic
lab=B2}
C {lab_pin.sym} 1300 230 0 1 {name=l51
sig_type=std_logic
lab=OUT}
C {lab_pin.sym} 1380 280 0 1 {name=l52
sig_type=std_logic
lab=VSS}
C {sg13g2_pr/rppd.sym} 1300 400 0 0 {name=R2
w=0.5u
l=6.935u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1300 340 0 0 {name=l53
sig_type=std_logic
lab=E2}
C {lab_pin.sym} 1300 450 0 0 {name=l54
sig_type=std_logic
lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 -60 0 0 {name=MI3
l=0.45u
w=1u
ng=1
m=1
as=0.34p
ad=0.34p
ps=2.68u
pd=2.68u
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 60 0 0 {name=MJ3
l=0.45u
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
C {lab_pin.sym} 1580 -110 0 1 {name=l55
sig_type=std_logic
lab=VCC}
C {lab_pin.sym} 1660 -60 0 1 {name=l56
sig_type=std_logic
lab=VCC}
C {lab_pin.sym} 1520 -60 0 0 {name=l57
sig_type=std_logic
lab=D3}
C {lab_pin.sym} 1580 0 0 0 {name=l58
sig_type=std_logic
lab=DB3}
C {lab_pin.sym} 1520 60 0 0 {name=l59
sig_type=std_logic
lab=D3}
C {lab_pin.sym} 1660 60 0 1 {name=l60
sig_type=std_logic
lab=VSS}
C {lab_pin.sym} 1580 110 0 1 {name=l61
sig_type=std_logic
lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 220 0 0 {name=MP3
l=0.45u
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
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 340 0 0 {name=MD3
l=0.45u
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
C {lab_pin.sym} 1580 170 0 1 {name=l62
sig_type=std_logic
lab=VBT}
C {lab_pin.sym} 1520 220 0 0 {name=l63
sig_type=std_logic
lab=D3}
C {lab_pin.sym} 1660 220 0 1 {name=l64
sig_type=std_logic
lab=VSS}
C {lab_pin.sym} 1520 340 0 0 {name=l65
sig_type=std_logic
lab=DB3}
C {lab_pin.sym} 1660 340 0 1 {name=l66
sig_type=std_logic
lab=VSS}
C {lab_pin.sym} 1580 390 0 1 {name=l67
sig_type=std_logic
lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1800 280 0 0 {name=Q3
model=npn13G2
spiceprefix=X
Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 1580 280 0 0 {name=l68
sig_type=std_logic
lab=B3}
C {lab_pin.sym} 1820 230 0 1 {name=l69
sig_type=std_logic
lab=OUT}
C {lab_pin.sym} 1900 280 0 1 {name=l70
sig_type=std_logic
lab=VSS}
C {sg13g2_pr/rppd.sym} 1820 400 0 0 {name=R3
w=0.5u
l=2.845u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1820 340 0 0 {name=l71
sig_type=std_logic
lab=E3}
C {lab_pin.sym} 1820 450 0 0 {name=l72
sig_type=std_logic
lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 -60 0 0 {name=MI4
l=0.45u
w=1u
ng=1
m=1
as=0.34p
ad=0.34p
ps=2.68u
pd=2.68u
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 60 0 0 {name=MJ4
l=0.45u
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
C {lab_pin.sym} 2100 -110 0 1 {name=l73
sig_type=std_logic
lab=VCC}
C {lab_pin.sym} 2180 -60 0 1 {name=l74
sig_type=std_logic
lab=VCC}
C {lab_pin.sym} 2040 -60 0 0 {name=l75
sig_type=std_logic
lab=D4}
C {lab_pin.sym} 2100 0 0 0 {name=l76
sig_type=std_logic
lab=DB4}
C {lab_pin.sym} 2040 60 0 0 {name=l77
sig_type=std_logic
lab=D4}
C {lab_pin.sym} 2180 60 0 1 {name=l78
sig_type=std_logic
lab=VSS}
C {lab_pin.sym} 2100 110 0 1 {name=l79
sig_type=std_logic
lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 220 0 0 {name=MP4
l=0.45u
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
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 340 0 0 {name=MD4
l=0.45u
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
C {lab_pin.sym} 2100 170 0 1 {name=l80
sig_type=std_logic
lab=VBT}
C {lab_pin.sym} 2040 220 0 0 {name=l81
sig_type=std_logic
lab=D4}
C {lab_pin.sym} 2180 220 0 1 {name=l82
sig_type=std_logic
lab=VSS}
C {lab_pin.sym} 2040 340 0 0 {name=l83
sig_type=std_logic
lab=DB4}
C {lab_pin.sym} 2180 340 0 1 {name=l84
sig_type=std_logic
lab=VSS}
C {lab_pin.sym} 2100 390 0 1 {name=l85
sig_type=std_logic
lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2320 280 0 0 {name=Q4
model=npn13G2
spiceprefix=X
Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 2100 280 0 0 {name=l86
sig_type=std_logic
lab=B4}
C {lab_pin.sym} 2340 230 0 1 {name=l87
sig_type=std_logic
lab=OUT}
C {lab_pin.sym} 2420 280 0 1 {name=l88
sig_type=std_logic
lab=VSS}
C {sg13g2_pr/rppd.sym} 2340 400 0 0 {name=R4
w=0.5u
l=1.043u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 2340 340 0 0 {name=l89
sig_type=std_logic
lab=E4}
C {lab_pin.sym} 2340 450 0 0 {name=l90
sig_type=std_logic
lab=VSS}
C {opin.sym} -700 -120 0 0 {name=p1
lab=OUT}
C {ipin.sym} -700 -90 0 0 {name=p2
lab=D0}
C {ipin.sym} -700 -60 0 0 {name=p3
lab=D1}
C {ipin.sym} -700 -30 0 0 {name=p4
lab=D2}
C {ipin.sym} -700 0 0 0 {name=p5
lab=D3}
C {ipin.sym} -700 30 0 0 {name=p6
lab=D4}
C {ipin.sym} -700 60 0 0 {name=p7
lab=VBT}
C {iopin.sym} -700 90 0 0 {name=p8
lab=VCC}
C {iopin.sym} -700 120 0 0 {name=p9
lab=VSS}
