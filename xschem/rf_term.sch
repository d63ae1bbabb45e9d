v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {25 ohm halves, 50 ohm differential match
wide to keep the heads and mismatch small} -60 -110 0 0 0.3 0.3 {}
T {centre tap at 0.55 VCC, about 1 kohm thevenin
base-current drop under 50 mV} 340 -110 0 0 0.3 0.3 {}
T {1 pF holds the centre tap
1 ns with the divider} 600 260 0 0 0.3 0.3 {}
N 0 -10 0 10 {}
N 160 -10 160 10 {}
N 0 70 0 110 {}
N 0 110 160 110 {}
N 160 110 320 110 {}
N 320 110 640 110 {}
N 160 70 160 110 {}
N 320 -10 320 10 {}
N 320 70 320 110 {}
N 320 110 320 150 {}
N 320 210 320 230 {}
N 640 110 640 150 {}
N 640 210 640 230 {}
C {sg13g2_pr/rppd.sym} 0 40 0 0 {name=R1
w=12u
l=0.9u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/rppd.sym} 160 40 0 0 {name=R2
w=12u
l=0.9u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 0 -10 0 0 {name=l1
sig_type=std_logic
lab=RFP}
C {lab_pin.sym} 160 -10 0 0 {name=l2
sig_type=std_logic
lab=RFN}
C {lab_pin.sym} 0 110 0 0 {name=l3
sig_type=std_logic
lab=CTAP}
C {sg13g2_pr/rppd.sym} 320 40 0 0 {name=R3
w=1u
l=6.88u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/rppd.sym} 320 180 0 0 {name=R4
w=1u
l=8.47u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 320 -10 0 0 {name=l4
sig_type=std_logic
lab=VCC}
C {lab_pin.sym} 320 230 0 0 {name=l5
sig_type=std_logic
lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 640 180 0 1 {name=C1
model=cap_cmim
w=26u
l=26u
m=1
spiceprefix=X}
C {lab_pin.sym} 640 230 0 0 {name=l6
sig_type=std_logic
lab=VSS}
C {iopin.sym} -360 -120 0 0 {name=p1
lab=RFP}
C {iopin.sym} -360 -90 0 0 {name=p2
lab=RFN}
C {iopin.sym} -360 -60 0 0 {name=p3
lab=VCC}
C {iopin.sym} -360 -30 0 0 {name=p4
lab=VSS}
