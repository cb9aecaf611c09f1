v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -320 -100 0 0 {name=p1 lab=VDD}
C {iopin.sym} -320 -60 0 0 {name=p2 lab=VSS}
C {ipin.sym} -320 -20 0 0 {name=p3 lab=PB}
C {opin.sym} -320 20 0 0 {name=p4 lab=VN2}
C {iopin.sym} -320 60 0 0 {name=p5 lab=DR}
C {ipin.sym} -320 100 0 0 {name=p6 lab=VCM}
C {opin.sym} -320 140 0 0 {name=p7 lab=VG}
N 20 30 20 70 {lab=pn2}
C {lab_pin.sym} 20 70 3 0 {name=l1 sig_type=std_logic lab=pn2}
N -20 0 -60 0 {lab=PB}
C {lab_pin.sym} -60 0 0 0 {name=l2 sig_type=std_logic lab=PB}
N 20 -30 20 -70 {lab=VDD}
C {lab_pin.sym} 20 -70 1 0 {name=l3 sig_type=std_logic lab=VDD}
N 20 0 60 0 {lab=VDD}
C {lab_pin.sym} 60 0 2 0 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPN2
l=2u
w=10u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 260 -30 260 -70 {lab=pn2}
C {lab_pin.sym} 260 -70 1 0 {name=l5 sig_type=std_logic lab=pn2}
N 260 30 260 70 {lab=VN2}
C {lab_pin.sym} 260 70 3 0 {name=l6 sig_type=std_logic lab=VN2}
C {sg13g2_pr/rppd.sym} 260 0 0 0 {name=RLN2
w=1u
l=60u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 540 -30 540 -70 {lab=VN2}
C {lab_pin.sym} 540 -70 1 0 {name=l7 sig_type=std_logic lab=VN2}
N 500 0 460 0 {lab=VN2}
C {lab_pin.sym} 460 0 0 0 {name=l8 sig_type=std_logic lab=VN2}
N 540 30 540 70 {lab=VSS}
C {lab_pin.sym} 540 70 3 0 {name=l9 sig_type=std_logic lab=VSS}
N 540 0 580 0 {lab=VSS}
C {lab_pin.sym} 580 0 2 0 {name=l10 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=MNR2
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 800 30 800 70 {lab=pd}
C {lab_pin.sym} 800 70 3 0 {name=l11 sig_type=std_logic lab=pd}
N 760 0 720 0 {lab=PB}
C {lab_pin.sym} 720 0 0 0 {name=l12 sig_type=std_logic lab=PB}
N 800 -30 800 -70 {lab=VDD}
C {lab_pin.sym} 800 -70 1 0 {name=l13 sig_type=std_logic lab=VDD}
N 800 0 840 0 {lab=VDD}
C {lab_pin.sym} 840 0 2 0 {name=l14 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 0 0 0 {name=MPD
l=2u
w=11.5u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1040 -30 1040 -70 {lab=pd}
C {lab_pin.sym} 1040 -70 1 0 {name=l15 sig_type=std_logic lab=pd}
N 1040 30 1040 70 {lab=VG}
C {lab_pin.sym} 1040 70 3 0 {name=l16 sig_type=std_logic lab=VG}
C {sg13g2_pr/rppd.sym} 1040 0 0 0 {name=RLD
w=1u
l=90u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 1320 -30 1320 -70 {lab=VG}
C {lab_pin.sym} 1320 -70 1 0 {name=l17 sig_type=std_logic lab=VG}
N 1280 0 1240 0 {lab=VG}
C {lab_pin.sym} 1240 0 0 0 {name=l18 sig_type=std_logic lab=VG}
N 1320 30 1320 70 {lab=VSS}
C {lab_pin.sym} 1320 70 3 0 {name=l19 sig_type=std_logic lab=VSS}
N 1320 0 1360 0 {lab=VSS}
C {lab_pin.sym} 1360 0 2 0 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 0 {name=MD
l=0.5u
w=10u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 20 210 20 170 {lab=VG}
C {lab_pin.sym} 20 170 1 0 {name=l21 sig_type=std_logic lab=VG}
N -20 240 -60 240 {lab=tg}
C {lab_pin.sym} -60 240 0 0 {name=l22 sig_type=std_logic lab=tg}
N 20 270 20 310 {lab=VSS}
C {lab_pin.sym} 20 310 3 0 {name=l23 sig_type=std_logic lab=VSS}
N 20 240 60 240 {lab=VSS}
C {lab_pin.sym} 60 240 2 0 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 240 0 0 {name=MTRIM
l=0.5u
w=10u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 280 270 280 310 {lab=pr}
C {lab_pin.sym} 280 310 3 0 {name=l25 sig_type=std_logic lab=pr}
N 240 240 200 240 {lab=PB}
C {lab_pin.sym} 200 240 0 0 {name=l26 sig_type=std_logic lab=PB}
N 280 210 280 170 {lab=VDD}
C {lab_pin.sym} 280 170 1 0 {name=l27 sig_type=std_logic lab=VDD}
N 280 240 320 240 {lab=VDD}
C {lab_pin.sym} 320 240 2 0 {name=l28 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 240 0 0 {name=MPR
l=2u
w=10u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 520 210 520 170 {lab=pr}
C {lab_pin.sym} 520 170 1 0 {name=l29 sig_type=std_logic lab=pr}
N 520 270 520 310 {lab=DR}
C {lab_pin.sym} 520 310 3 0 {name=l30 sig_type=std_logic lab=DR}
C {sg13g2_pr/rppd.sym} 520 240 0 0 {name=RLR
w=1u
l=100u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 800 270 800 310 {lab=VDD}
C {lab_pin.sym} 800 310 3 0 {name=l31 sig_type=std_logic lab=VDD}
N 760 240 720 240 {lab=DR}
C {lab_pin.sym} 720 240 0 0 {name=l32 sig_type=std_logic lab=DR}
N 800 210 800 170 {lab=VDD}
C {lab_pin.sym} 800 170 1 0 {name=l33 sig_type=std_logic lab=VDD}
N 800 240 840 240 {lab=VDD}
C {lab_pin.sym} 840 240 2 0 {name=l34 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 240 0 0 {name=CDR
l=20u
w=20u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1060 270 1060 310 {lab=st}
C {lab_pin.sym} 1060 310 3 0 {name=l35 sig_type=std_logic lab=st}
N 1020 240 980 240 {lab=PB}
C {lab_pin.sym} 980 240 0 0 {name=l36 sig_type=std_logic lab=PB}
N 1060 210 1060 170 {lab=VDD}
C {lab_pin.sym} 1060 170 1 0 {name=l37 sig_type=std_logic lab=VDD}
N 1060 240 1100 240 {lab=VDD}
C {lab_pin.sym} 1100 240 2 0 {name=l38 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 240 0 0 {name=MPT
l=2u
w=2.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1320 270 1320 310 {lab=s3}
C {lab_pin.sym} 1320 310 3 0 {name=l39 sig_type=std_logic lab=s3}
N 1280 240 1240 240 {lab=s3}
C {lab_pin.sym} 1240 240 0 0 {name=l40 sig_type=std_logic lab=s3}
N 1320 210 1320 170 {lab=st}
C {lab_pin.sym} 1320 170 1 0 {name=l41 sig_type=std_logic lab=st}
N 1320 240 1360 240 {lab=st}
C {lab_pin.sym} 1360 240 2 0 {name=l42 sig_type=std_logic lab=st}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 240 0 0 {name=LST
l=2u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 20 510 20 550 {lab=dl}
C {lab_pin.sym} 20 550 3 0 {name=l43 sig_type=std_logic lab=dl}
N -20 480 -60 480 {lab=VCM}
C {lab_pin.sym} -60 480 0 0 {name=l44 sig_type=std_logic lab=VCM}
N 20 450 20 410 {lab=s3}
C {lab_pin.sym} 20 410 1 0 {name=l45 sig_type=std_logic lab=s3}
N 20 480 60 480 {lab=s3}
C {lab_pin.sym} 60 480 2 0 {name=l46 sig_type=std_logic lab=s3}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 480 0 0 {name=MP1
l=1u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 280 510 280 550 {lab=tg}
C {lab_pin.sym} 280 550 3 0 {name=l47 sig_type=std_logic lab=tg}
N 240 480 200 480 {lab=DR}
C {lab_pin.sym} 200 480 0 0 {name=l48 sig_type=std_logic lab=DR}
N 280 450 280 410 {lab=s3}
C {lab_pin.sym} 280 410 1 0 {name=l49 sig_type=std_logic lab=s3}
N 280 480 320 480 {lab=s3}
C {lab_pin.sym} 320 480 2 0 {name=l50 sig_type=std_logic lab=s3}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 480 0 0 {name=MP2
l=1u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 540 450 540 410 {lab=dl}
C {lab_pin.sym} 540 410 1 0 {name=l51 sig_type=std_logic lab=dl}
N 500 480 460 480 {lab=dl}
C {lab_pin.sym} 460 480 0 0 {name=l52 sig_type=std_logic lab=dl}
N 540 510 540 550 {lab=VSS}
C {lab_pin.sym} 540 550 3 0 {name=l53 sig_type=std_logic lab=VSS}
N 540 480 580 480 {lab=VSS}
C {lab_pin.sym} 580 480 2 0 {name=l54 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 480 0 0 {name=MN1
l=0.5u
w=10u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 800 450 800 410 {lab=tg}
C {lab_pin.sym} 800 410 1 0 {name=l55 sig_type=std_logic lab=tg}
N 760 480 720 480 {lab=tg}
C {lab_pin.sym} 720 480 0 0 {name=l56 sig_type=std_logic lab=tg}
N 800 510 800 550 {lab=VSS}
C {lab_pin.sym} 800 550 3 0 {name=l57 sig_type=std_logic lab=VSS}
N 800 480 840 480 {lab=VSS}
C {lab_pin.sym} 840 480 2 0 {name=l58 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 480 0 0 {name=MN2
l=0.5u
w=10u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {Bias of the TIS. NMOS reference VN2 (MPN2, RLN2, MNR2): small high-overdrive devices
(Q2 sinks, Q1 bias sink, IDCC cascodes). Tail gate VG: a diode MD fed by 1.15 units (MPD, RLD),
trimmed by MTRIM (a copy of the trim amplifier's DR-side current) so that the replica MR in
tis_tail, whose drain DR is held at VCM, carries one unit. Replica current into DR (MPR, RLR);
CDR is DR's capacitor, the regulation loop's dominant pole. Trim amplifier: PMOS pair MP1/MP2
(bodies on their source) comparing DR with VCM, tail MPT and LST, diode loads MN1/MN2.} -340 760 0 0 0.3 0.3 {}
