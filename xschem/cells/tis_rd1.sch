v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -320 -100 0 0 {name=p1 lab=OUTP}
C {iopin.sym} -320 -60 0 0 {name=p2 lab=OUTN}
C {iopin.sym} -320 -20 0 0 {name=p3 lab=SP}
C {iopin.sym} -320 20 0 0 {name=p4 lab=SN}
C {iopin.sym} -320 60 0 0 {name=p5 lab=VSS}
N 0 -30 0 -70 {lab=OUTP}
C {lab_pin.sym} 0 -70 1 0 {name=l1 sig_type=std_logic lab=OUTP}
N 0 30 0 70 {lab=SP}
C {lab_pin.sym} 0 70 3 0 {name=l2 sig_type=std_logic lab=SP}
C {sg13g2_pr/rhigh.sym} 0 0 0 0 {name=RP
w=0.5u
l=9.165u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
N 260 -30 260 -70 {lab=OUTN}
C {lab_pin.sym} 260 -70 1 0 {name=l3 sig_type=std_logic lab=OUTN}
N 260 30 260 70 {lab=SN}
C {lab_pin.sym} 260 70 3 0 {name=l4 sig_type=std_logic lab=SN}
C {sg13g2_pr/rhigh.sym} 260 0 0 0 {name=RN
w=0.5u
l=9.165u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
T {RD1 of the TIS: RP from OUTP to SP, RN from OUTN to SN (rhigh).} -340 280 0 0 0.3 0.3 {}
