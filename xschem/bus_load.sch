v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {100 ohm a side
four mixers of about 4.4 mA drop about 0.9 V} -60 -110 0 0 0.3 0.3 {}
T {2.4 pF a side, 0.24 ns with 100 ohm
LO ripple filtered, 40 MHz untouched} -60 270 0 0 0.3 0.3 {}
T {wire loads, the bus runs past four slices} 860 -110 0 0 0.3 0.3 {}
N 0 -10 0 10 {}
N 0 70 0 150 {}
N 0 210 0 230 {}
N 460 -10 460 10 {}
N 460 70 460 150 {}
N 460 210 460 230 {}
N 880 -10 880 10 {}
N 880 70 880 90 {}
N 1000 -10 1000 10 {}
N 1000 70 1000 90 {}
C {sg13g2_pr/rppd.sym} 0 40 0 0 {name=R1
w=4u
l=1.3u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/cap_cmim.sym} 0 180 0 1 {name=C1
model=cap_cmim
w=40u
l=40u
m=1
spiceprefix=X}
C {lab_pin.sym} 0 -10 0 0 {name=l1
sig_type=std_logic
lab=VCC}
C {lab_pin.sym} 0 110 0 0 {name=l2
sig_type=std_logic
lab=IFP}
C {lab_pin.sym} 0 230 0 0 {name=l3
sig_type=std_logic
lab=VSS}
C {sg13g2_pr/rppd.sym} 460 40 0 0 {name=R2
w=4u
l=1.3u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/cap_cmim.sym} 460 180 0 1 {name=C2
model=cap_cmim
w=40u
l=40u
m=1
spiceprefix=X}
C {lab_pin.sym} 460 -10 0 0 {name=l4
sig_type=std_logic
lab=VCC}
C {lab_pin.sym} 460 110 0 0 {name=l5
sig_type=std_logic
lab=IFN}
C {lab_pin.sym} 460 230 0 0 {name=l6
sig_type=std_logic
lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 880 40 0 0 {name=CWIRE_IFP
model=cparasitic
C=150f
spiceprefix=X}
C {lab_pin.sym} 880 -10 0 0 {name=l7
sig_type=std_logic
lab=IFP}
C {lab_pin.sym} 880 90 0 0 {name=l8
sig_type=std_logic
lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1000 40 0 0 {name=CWIRE_IFN
model=cparasitic
C=150f
spiceprefix=X}
C {lab_pin.sym} 1000 -10 0 0 {name=l9
sig_type=std_logic
lab=IFN}
C {lab_pin.sym} 1000 90 0 0 {name=l10
sig_type=std_logic
lab=VSS}
C {iopin.sym} -360 -120 0 0 {name=p1
lab=IFP}
C {iopin.sym} -360 -90 0 0 {name=p2
lab=IFN}
C {iopin.sym} -360 -60 0 0 {name=p3
lab=VCC}
C {iopin.sym} -360 -30 0 0 {name=p4
lab=VSS}
