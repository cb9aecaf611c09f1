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
change them together: sed -i 's/^w=.*/w=NEW/; s/^l=.*/l=NEW/' xschem/cells/tis_rf.sch.
Trim: TPk from OUTP to INP and TNk from OUTN to INN, sg13_hv_nmos under RFTk (k = 0..4; w = 0.3, 0.6, 1.2,
2.4, 4.8 um; ng = 1, 1, 1, 2, 4; l = 0.45 um), bodies on VSS. Each switch that is on lowers R_F by its
channel conductance; the benches hold the code at 00000, every switch off.} -340 1360 0 0 0.3 0.3 {}
C {iopin.sym} -320 -100 0 0 {name=p1 lab=OUTP}
C {iopin.sym} -320 -60 0 0 {name=p2 lab=INP}
C {iopin.sym} -320 -20 0 0 {name=p3 lab=OUTN}
C {iopin.sym} -320 20 0 0 {name=p4 lab=INN}
C {iopin.sym} -320 60 0 0 {name=p5 lab=VSS}
C {ipin.sym} -320 100 0 0 {name=p6 lab=RFT0}
C {ipin.sym} -320 140 0 0 {name=p7 lab=RFT1}
C {ipin.sym} -320 180 0 0 {name=p8 lab=RFT2}
C {ipin.sym} -320 220 0 0 {name=p9 lab=RFT3}
C {ipin.sym} -320 260 0 0 {name=p10 lab=RFT4}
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
N 20 990 20 950 {lab=OUTP}
C {lab_pin.sym} 20 950 1 0 {name=l100 sig_type=std_logic lab=OUTP}
N -20 1020 -60 1020 {lab=RFT0}
C {lab_pin.sym} -60 1020 0 0 {name=l101 sig_type=std_logic lab=RFT0}
N 20 1020 60 1020 {lab=VSS}
C {lab_pin.sym} 60 1020 2 0 {name=l102 sig_type=std_logic lab=VSS}
N 20 1050 20 1090 {lab=INP}
C {lab_pin.sym} 20 1090 3 0 {name=l103 sig_type=std_logic lab=INP}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1020 0 0 {name=TP0 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 220 990 220 950 {lab=OUTP}
C {lab_pin.sym} 220 950 1 0 {name=l104 sig_type=std_logic lab=OUTP}
N 180 1020 140 1020 {lab=RFT1}
C {lab_pin.sym} 140 1020 0 0 {name=l105 sig_type=std_logic lab=RFT1}
N 220 1020 260 1020 {lab=VSS}
C {lab_pin.sym} 260 1020 2 0 {name=l106 sig_type=std_logic lab=VSS}
N 220 1050 220 1090 {lab=INP}
C {lab_pin.sym} 220 1090 3 0 {name=l107 sig_type=std_logic lab=INP}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1020 0 0 {name=TP1 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 420 990 420 950 {lab=OUTP}
C {lab_pin.sym} 420 950 1 0 {name=l108 sig_type=std_logic lab=OUTP}
N 380 1020 340 1020 {lab=RFT2}
C {lab_pin.sym} 340 1020 0 0 {name=l109 sig_type=std_logic lab=RFT2}
N 420 1020 460 1020 {lab=VSS}
C {lab_pin.sym} 460 1020 2 0 {name=l110 sig_type=std_logic lab=VSS}
N 420 1050 420 1090 {lab=INP}
C {lab_pin.sym} 420 1090 3 0 {name=l111 sig_type=std_logic lab=INP}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1020 0 0 {name=TP2 l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 620 990 620 950 {lab=OUTP}
C {lab_pin.sym} 620 950 1 0 {name=l112 sig_type=std_logic lab=OUTP}
N 580 1020 540 1020 {lab=RFT3}
C {lab_pin.sym} 540 1020 0 0 {name=l113 sig_type=std_logic lab=RFT3}
N 620 1020 660 1020 {lab=VSS}
C {lab_pin.sym} 660 1020 2 0 {name=l114 sig_type=std_logic lab=VSS}
N 620 1050 620 1090 {lab=INP}
C {lab_pin.sym} 620 1090 3 0 {name=l115 sig_type=std_logic lab=INP}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1020 0 0 {name=TP3 l=0.45u w=2.4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 820 990 820 950 {lab=OUTP}
C {lab_pin.sym} 820 950 1 0 {name=l116 sig_type=std_logic lab=OUTP}
N 780 1020 740 1020 {lab=RFT4}
C {lab_pin.sym} 740 1020 0 0 {name=l117 sig_type=std_logic lab=RFT4}
N 820 1020 860 1020 {lab=VSS}
C {lab_pin.sym} 860 1020 2 0 {name=l118 sig_type=std_logic lab=VSS}
N 820 1050 820 1090 {lab=INP}
C {lab_pin.sym} 820 1090 3 0 {name=l119 sig_type=std_logic lab=INP}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1020 0 0 {name=TP4 l=0.45u w=4.8u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
N 20 1210 20 1170 {lab=OUTN}
C {lab_pin.sym} 20 1170 1 0 {name=l120 sig_type=std_logic lab=OUTN}
N -20 1240 -60 1240 {lab=RFT0}
C {lab_pin.sym} -60 1240 0 0 {name=l121 sig_type=std_logic lab=RFT0}
N 20 1240 60 1240 {lab=VSS}
C {lab_pin.sym} 60 1240 2 0 {name=l122 sig_type=std_logic lab=VSS}
N 20 1270 20 1310 {lab=INN}
C {lab_pin.sym} 20 1310 3 0 {name=l123 sig_type=std_logic lab=INN}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1240 0 0 {name=TN0 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 220 1210 220 1170 {lab=OUTN}
C {lab_pin.sym} 220 1170 1 0 {name=l124 sig_type=std_logic lab=OUTN}
N 180 1240 140 1240 {lab=RFT1}
C {lab_pin.sym} 140 1240 0 0 {name=l125 sig_type=std_logic lab=RFT1}
N 220 1240 260 1240 {lab=VSS}
C {lab_pin.sym} 260 1240 2 0 {name=l126 sig_type=std_logic lab=VSS}
N 220 1270 220 1310 {lab=INN}
C {lab_pin.sym} 220 1310 3 0 {name=l127 sig_type=std_logic lab=INN}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1240 0 0 {name=TN1 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 420 1210 420 1170 {lab=OUTN}
C {lab_pin.sym} 420 1170 1 0 {name=l128 sig_type=std_logic lab=OUTN}
N 380 1240 340 1240 {lab=RFT2}
C {lab_pin.sym} 340 1240 0 0 {name=l129 sig_type=std_logic lab=RFT2}
N 420 1240 460 1240 {lab=VSS}
C {lab_pin.sym} 460 1240 2 0 {name=l130 sig_type=std_logic lab=VSS}
N 420 1270 420 1310 {lab=INN}
C {lab_pin.sym} 420 1310 3 0 {name=l131 sig_type=std_logic lab=INN}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1240 0 0 {name=TN2 l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 620 1210 620 1170 {lab=OUTN}
C {lab_pin.sym} 620 1170 1 0 {name=l132 sig_type=std_logic lab=OUTN}
N 580 1240 540 1240 {lab=RFT3}
C {lab_pin.sym} 540 1240 0 0 {name=l133 sig_type=std_logic lab=RFT3}
N 620 1240 660 1240 {lab=VSS}
C {lab_pin.sym} 660 1240 2 0 {name=l134 sig_type=std_logic lab=VSS}
N 620 1270 620 1310 {lab=INN}
C {lab_pin.sym} 620 1310 3 0 {name=l135 sig_type=std_logic lab=INN}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1240 0 0 {name=TN3 l=0.45u w=2.4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 820 1210 820 1170 {lab=OUTN}
C {lab_pin.sym} 820 1170 1 0 {name=l136 sig_type=std_logic lab=OUTN}
N 780 1240 740 1240 {lab=RFT4}
C {lab_pin.sym} 740 1240 0 0 {name=l137 sig_type=std_logic lab=RFT4}
N 820 1240 860 1240 {lab=VSS}
C {lab_pin.sym} 860 1240 2 0 {name=l138 sig_type=std_logic lab=VSS}
N 820 1270 820 1310 {lab=INN}
C {lab_pin.sym} 820 1310 3 0 {name=l139 sig_type=std_logic lab=INN}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1240 0 0 {name=TN4 l=0.45u w=4.8u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
