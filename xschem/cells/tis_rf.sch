v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {R_F of both sides: RA1-RA4 in series from OUTP to INP, RB1-RB4 from OUTN to INN,
RD1-RD5 dummies with both ends on VSS (two at each end of the row, one between the sides).
Every segment's body is on VSS. All thirteen carry the same w, l, b and m on the instance (LVS compares numbers, not parameters):
change them together: sed -i 's/^w=.*/w=NEW/; s/^l=.*/l=NEW/' xschem/cells/tis_rf.sch.} -340 460 0 0 0.3 0.3 {}
C {iopin.sym} -320 -100 0 0 {name=p1 lab=OUTP}
C {iopin.sym} -320 -60 0 0 {name=p2 lab=INP}
C {iopin.sym} -320 -20 0 0 {name=p3 lab=OUTN}
C {iopin.sym} -320 20 0 0 {name=p4 lab=INN}
C {iopin.sym} -320 60 0 0 {name=p5 lab=VSS}
N 0 -30 0 -70 {lab=OUTP}
C {lab_pin.sym} 0 -70 1 0 {name=l1 sig_type=std_logic lab=OUTP}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RA1
w=4u
l=0.96u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 0 30 0 70 {lab=RFP1}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=RFP1}
C {sg13g2_pr/rppd.sym} 0 100 0 0 {name=RA2
w=4u
l=0.96u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 0 130 0 170 {lab=RFP2}
C {lab_pin.sym} 0 130 0 0 {name=l3 sig_type=std_logic lab=RFP2}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=RA3
w=4u
l=0.96u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 0 230 0 270 {lab=RFP3}
C {lab_pin.sym} 0 230 0 0 {name=l4 sig_type=std_logic lab=RFP3}
C {sg13g2_pr/rppd.sym} 0 300 0 0 {name=RA4
w=4u
l=0.96u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 0 330 0 370 {lab=INP}
C {lab_pin.sym} 0 370 3 0 {name=l5 sig_type=std_logic lab=INP}
N 200 -30 200 -70 {lab=OUTN}
C {lab_pin.sym} 200 -70 1 0 {name=l6 sig_type=std_logic lab=OUTN}
C {sg13g2_pr/rppd.sym} 200 0 0 0 {name=RB1
w=4u
l=0.96u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 200 30 200 70 {lab=RFN1}
C {lab_pin.sym} 200 30 0 0 {name=l7 sig_type=std_logic lab=RFN1}
C {sg13g2_pr/rppd.sym} 200 100 0 0 {name=RB2
w=4u
l=0.96u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 200 130 200 170 {lab=RFN2}
C {lab_pin.sym} 200 130 0 0 {name=l8 sig_type=std_logic lab=RFN2}
C {sg13g2_pr/rppd.sym} 200 200 0 0 {name=RB3
w=4u
l=0.96u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 200 230 200 270 {lab=RFN3}
C {lab_pin.sym} 200 230 0 0 {name=l9 sig_type=std_logic lab=RFN3}
C {sg13g2_pr/rppd.sym} 200 300 0 0 {name=RB4
w=4u
l=0.96u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 200 330 200 370 {lab=INN}
C {lab_pin.sym} 200 370 3 0 {name=l10 sig_type=std_logic lab=INN}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=RD1
w=4u
l=0.96u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 400 -30 400 -70 {lab=VSS}
C {lab_pin.sym} 400 -70 1 0 {name=l11 sig_type=std_logic lab=VSS}
N 400 30 400 70 {lab=VSS}
C {lab_pin.sym} 400 70 3 0 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 500 0 0 0 {name=RD2
w=4u
l=0.96u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 500 -30 500 -70 {lab=VSS}
C {lab_pin.sym} 500 -70 1 0 {name=l13 sig_type=std_logic lab=VSS}
N 500 30 500 70 {lab=VSS}
C {lab_pin.sym} 500 70 3 0 {name=l14 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=RD3
w=4u
l=0.96u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 600 -30 600 -70 {lab=VSS}
C {lab_pin.sym} 600 -70 1 0 {name=l15 sig_type=std_logic lab=VSS}
N 600 30 600 70 {lab=VSS}
C {lab_pin.sym} 600 70 3 0 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 700 0 0 0 {name=RD4
w=4u
l=0.96u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 700 -30 700 -70 {lab=VSS}
C {lab_pin.sym} 700 -70 1 0 {name=l17 sig_type=std_logic lab=VSS}
N 700 30 700 70 {lab=VSS}
C {lab_pin.sym} 700 70 3 0 {name=l18 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=RD5
w=4u
l=0.96u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 800 -30 800 -70 {lab=VSS}
C {lab_pin.sym} 800 -70 1 0 {name=l19 sig_type=std_logic lab=VSS}
N 800 30 800 70 {lab=VSS}
C {lab_pin.sym} 800 70 3 0 {name=l20 sig_type=std_logic lab=VSS}
