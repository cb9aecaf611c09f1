v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -320 -100 0 0 {name=p1 lab=XP}
C {iopin.sym} -320 -60 0 0 {name=p2 lab=XN}
C {iopin.sym} -320 -20 0 0 {name=p3 lab=VDD}
C {iopin.sym} -320 20 0 0 {name=p4 lab=VSS}
N 0 -30 0 -70 {lab=VDD}
C {lab_pin.sym} 0 -70 1 0 {name=l1 sig_type=std_logic lab=VDD}
N 0 30 0 70 {lab=XP}
C {lab_pin.sym} 0 70 3 0 {name=l2 sig_type=std_logic lab=XP}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RP
w=8u
l=2.9u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 260 -30 260 -70 {lab=VDD}
C {lab_pin.sym} 260 -70 1 0 {name=l3 sig_type=std_logic lab=VDD}
N 260 30 260 70 {lab=XN}
C {lab_pin.sym} 260 70 3 0 {name=l4 sig_type=std_logic lab=XN}
C {sg13g2_pr/rppd.sym} 260 0 0 0 {name=RN
w=8u
l=2.9u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
T {RC1 of the TIS: collector loads RP (VDD to XP) and RN (VDD to XN).} -340 280 0 0 0.3 0.3 {}
