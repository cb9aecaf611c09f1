v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {opin.sym} -320 -100 0 0 {name=p1 lab=XP}
C {opin.sym} -320 -60 0 0 {name=p2 lab=XN}
C {iopin.sym} -320 -20 0 0 {name=p3 lab=CP}
C {iopin.sym} -320 20 0 0 {name=p4 lab=CN}
C {iopin.sym} -320 60 0 0 {name=p5 lab=VDD}
C {iopin.sym} -320 100 0 0 {name=p6 lab=VSS}
C {ipin.sym} -320 140 0 0 {name=p7 lab=VN2}
N 20 -30 20 -70 {lab=XP}
C {lab_pin.sym} 20 -70 1 0 {name=l1 sig_type=std_logic lab=XP}
N -20 0 -60 0 {lab=vb1}
C {lab_pin.sym} -60 0 0 0 {name=l2 sig_type=std_logic lab=vb1}
N 20 30 20 70 {lab=CP}
C {lab_pin.sym} 20 70 3 0 {name=l3 sig_type=std_logic lab=CP}
N 20 0 60 0 {lab=VSS}
C {lab_pin.sym} 60 0 2 0 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=QA1
model=npn13G2
spiceprefix=X
Nx=2
}
N 280 -30 280 -70 {lab=XP}
C {lab_pin.sym} 280 -70 1 0 {name=l5 sig_type=std_logic lab=XP}
N 240 0 200 0 {lab=vb1}
C {lab_pin.sym} 200 0 0 0 {name=l6 sig_type=std_logic lab=vb1}
N 280 30 280 70 {lab=CP}
C {lab_pin.sym} 280 70 3 0 {name=l7 sig_type=std_logic lab=CP}
N 280 0 320 0 {lab=VSS}
C {lab_pin.sym} 320 0 2 0 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 260 0 0 0 {name=QA2
model=npn13G2
spiceprefix=X
Nx=2
}
N 540 -30 540 -70 {lab=XN}
C {lab_pin.sym} 540 -70 1 0 {name=l9 sig_type=std_logic lab=XN}
N 500 0 460 0 {lab=vb1}
C {lab_pin.sym} 460 0 0 0 {name=l10 sig_type=std_logic lab=vb1}
N 540 30 540 70 {lab=CN}
C {lab_pin.sym} 540 70 3 0 {name=l11 sig_type=std_logic lab=CN}
N 540 0 580 0 {lab=VSS}
C {lab_pin.sym} 580 0 2 0 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 520 0 0 0 {name=QB1
model=npn13G2
spiceprefix=X
Nx=2
}
N 800 -30 800 -70 {lab=XN}
C {lab_pin.sym} 800 -70 1 0 {name=l13 sig_type=std_logic lab=XN}
N 760 0 720 0 {lab=vb1}
C {lab_pin.sym} 720 0 0 0 {name=l14 sig_type=std_logic lab=vb1}
N 800 30 800 70 {lab=CN}
C {lab_pin.sym} 800 70 3 0 {name=l15 sig_type=std_logic lab=CN}
N 800 0 840 0 {lab=VSS}
C {lab_pin.sym} 840 0 2 0 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 780 0 0 0 {name=QB2
model=npn13G2
spiceprefix=X
Nx=2
}
N 1040 -30 1040 -70 {lab=VDD}
C {lab_pin.sym} 1040 -70 1 0 {name=l17 sig_type=std_logic lab=VDD}
N 1040 30 1040 70 {lab=vb1}
C {lab_pin.sym} 1040 70 3 0 {name=l18 sig_type=std_logic lab=vb1}
C {sg13g2_pr/rppd.sym} 1040 0 0 0 {name=RB
w=2u
l=14.8u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 1320 -30 1320 -70 {lab=vb1}
C {lab_pin.sym} 1320 -70 1 0 {name=l19 sig_type=std_logic lab=vb1}
N 1280 0 1240 0 {lab=vb1}
C {lab_pin.sym} 1240 0 0 0 {name=l20 sig_type=std_logic lab=vb1}
N 1320 30 1320 70 {lab=nb3}
C {lab_pin.sym} 1320 70 3 0 {name=l21 sig_type=std_logic lab=nb3}
N 1320 0 1360 0 {lab=VSS}
C {lab_pin.sym} 1360 0 2 0 {name=l22 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1300 0 0 0 {name=DB
model=npn13G2
spiceprefix=X
Nx=1
}
N 0 210 0 170 {lab=nb3}
C {lab_pin.sym} 0 170 1 0 {name=l23 sig_type=std_logic lab=nb3}
N 0 270 0 310 {lab=nb2}
C {lab_pin.sym} 0 310 3 0 {name=l24 sig_type=std_logic lab=nb2}
C {sg13g2_pr/rppd.sym} 0 240 0 0 {name=RB2
w=2u
l=10u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 280 210 280 170 {lab=nb2}
C {lab_pin.sym} 280 170 1 0 {name=l25 sig_type=std_logic lab=nb2}
N 240 240 200 240 {lab=VN2}
C {lab_pin.sym} 200 240 0 0 {name=l26 sig_type=std_logic lab=VN2}
N 280 270 280 310 {lab=VSS}
C {lab_pin.sym} 280 310 3 0 {name=l27 sig_type=std_logic lab=VSS}
N 280 240 320 240 {lab=VSS}
C {lab_pin.sym} 320 240 2 0 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 240 0 0 {name=MB
l=0.5u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 520 210 520 170 {lab=vb1}
C {lab_pin.sym} 520 170 1 0 {name=l29 sig_type=std_logic lab=vb1}
N 520 270 520 310 {lab=VSS}
C {lab_pin.sym} 520 310 3 0 {name=l30 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 520 240 0 0 {name=CB
model=cap_cmim
w=20u
l=20u
m=1
spiceprefix=X
}
T {Q1 cascodes of the TIS and their base bias: QA1/QA2 from CP to XP, QB1/QB2 from CN to XN,
bases on vb1; vb1 set by RB from VDD, the diode DB, RB2 and the sink MB on VN2; CB on vb1.} -340 520 0 0 0.3 0.3 {}
