v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -320 -100 0 0 {name=p1 lab=VDD}
C {iopin.sym} -320 -60 0 0 {name=p2 lab=VSS}
C {opin.sym} -320 -20 0 0 {name=p3 lab=PB}
N 20 30 20 70 {lab=na}
C {lab_pin.sym} 20 70 3 0 {name=l1 sig_type=std_logic lab=na}
N -20 0 -60 0 {lab=PB}
C {lab_pin.sym} -60 0 0 0 {name=l2 sig_type=std_logic lab=PB}
N 20 -30 20 -70 {lab=VDD}
C {lab_pin.sym} 20 -70 1 0 {name=l3 sig_type=std_logic lab=VDD}
N 20 0 60 0 {lab=VDD}
C {lab_pin.sym} 60 0 2 0 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPA
l=2u
w=10u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 280 30 280 70 {lab=PB}
C {lab_pin.sym} 280 70 3 0 {name=l5 sig_type=std_logic lab=PB}
N 240 0 200 0 {lab=PB}
C {lab_pin.sym} 200 0 0 0 {name=l6 sig_type=std_logic lab=PB}
N 280 -30 280 -70 {lab=VDD}
C {lab_pin.sym} 280 -70 1 0 {name=l7 sig_type=std_logic lab=VDD}
N 280 0 320 0 {lab=VDD}
C {lab_pin.sym} 320 0 2 0 {name=l8 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 0 0 0 {name=MPB
l=2u
w=10u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 520 -30 520 -70 {lab=na}
C {lab_pin.sym} 520 -70 1 0 {name=l9 sig_type=std_logic lab=na}
N 520 30 520 70 {lab=NB}
C {lab_pin.sym} 520 70 3 0 {name=l10 sig_type=std_logic lab=NB}
C {sg13g2_pr/rppd.sym} 520 0 0 0 {name=RSA
w=1u
l=57.7u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 780 -30 780 -70 {lab=PB}
C {lab_pin.sym} 780 -70 1 0 {name=l11 sig_type=std_logic lab=PB}
N 780 30 780 70 {lab=nc8}
C {lab_pin.sym} 780 70 3 0 {name=l12 sig_type=std_logic lab=nc8}
C {sg13g2_pr/rppd.sym} 780 0 0 0 {name=RSB
w=1u
l=77u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 1060 -30 1060 -70 {lab=NB}
C {lab_pin.sym} 1060 -70 1 0 {name=l13 sig_type=std_logic lab=NB}
N 1020 0 980 0 {lab=NB}
C {lab_pin.sym} 980 0 0 0 {name=l14 sig_type=std_logic lab=NB}
N 1060 30 1060 70 {lab=VSS}
C {lab_pin.sym} 1060 70 3 0 {name=l15 sig_type=std_logic lab=VSS}
N 1060 0 1100 0 {lab=VSS}
C {lab_pin.sym} 1100 0 2 0 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1040 0 0 0 {name=Q1
model=npn13G2
spiceprefix=X
Nx=1
}
N 1320 -30 1320 -70 {lab=nc8}
C {lab_pin.sym} 1320 -70 1 0 {name=l17 sig_type=std_logic lab=nc8}
N 1280 0 1240 0 {lab=NB}
C {lab_pin.sym} 1240 0 0 0 {name=l18 sig_type=std_logic lab=NB}
N 1320 30 1320 70 {lab=ne8}
C {lab_pin.sym} 1320 70 3 0 {name=l19 sig_type=std_logic lab=ne8}
N 1320 0 1360 0 {lab=VSS}
C {lab_pin.sym} 1360 0 2 0 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1300 0 0 0 {name=Q8A
model=npn13G2
spiceprefix=X
Nx=1
}
N 20 210 20 170 {lab=nc8}
C {lab_pin.sym} 20 170 1 0 {name=l21 sig_type=std_logic lab=nc8}
N -20 240 -60 240 {lab=NB}
C {lab_pin.sym} -60 240 0 0 {name=l22 sig_type=std_logic lab=NB}
N 20 270 20 310 {lab=ne8}
C {lab_pin.sym} 20 310 3 0 {name=l23 sig_type=std_logic lab=ne8}
N 20 240 60 240 {lab=VSS}
C {lab_pin.sym} 60 240 2 0 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 0 240 0 0 {name=Q8B
model=npn13G2
spiceprefix=X
Nx=1
}
N 280 210 280 170 {lab=nc8}
C {lab_pin.sym} 280 170 1 0 {name=l25 sig_type=std_logic lab=nc8}
N 240 240 200 240 {lab=NB}
C {lab_pin.sym} 200 240 0 0 {name=l26 sig_type=std_logic lab=NB}
N 280 270 280 310 {lab=ne8}
C {lab_pin.sym} 280 310 3 0 {name=l27 sig_type=std_logic lab=ne8}
N 280 240 320 240 {lab=VSS}
C {lab_pin.sym} 320 240 2 0 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 260 240 0 0 {name=Q8C
model=npn13G2
spiceprefix=X
Nx=1
}
N 540 210 540 170 {lab=nc8}
C {lab_pin.sym} 540 170 1 0 {name=l29 sig_type=std_logic lab=nc8}
N 500 240 460 240 {lab=NB}
C {lab_pin.sym} 460 240 0 0 {name=l30 sig_type=std_logic lab=NB}
N 540 270 540 310 {lab=ne8}
C {lab_pin.sym} 540 310 3 0 {name=l31 sig_type=std_logic lab=ne8}
N 540 240 580 240 {lab=VSS}
C {lab_pin.sym} 580 240 2 0 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 520 240 0 0 {name=Q8D
model=npn13G2
spiceprefix=X
Nx=1
}
N 800 210 800 170 {lab=nc8}
C {lab_pin.sym} 800 170 1 0 {name=l33 sig_type=std_logic lab=nc8}
N 760 240 720 240 {lab=NB}
C {lab_pin.sym} 720 240 0 0 {name=l34 sig_type=std_logic lab=NB}
N 800 270 800 310 {lab=ne8}
C {lab_pin.sym} 800 310 3 0 {name=l35 sig_type=std_logic lab=ne8}
N 800 240 840 240 {lab=VSS}
C {lab_pin.sym} 840 240 2 0 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 780 240 0 0 {name=Q8E
model=npn13G2
spiceprefix=X
Nx=1
}
N 1060 210 1060 170 {lab=nc8}
C {lab_pin.sym} 1060 170 1 0 {name=l37 sig_type=std_logic lab=nc8}
N 1020 240 980 240 {lab=NB}
C {lab_pin.sym} 980 240 0 0 {name=l38 sig_type=std_logic lab=NB}
N 1060 270 1060 310 {lab=ne8}
C {lab_pin.sym} 1060 310 3 0 {name=l39 sig_type=std_logic lab=ne8}
N 1060 240 1100 240 {lab=VSS}
C {lab_pin.sym} 1100 240 2 0 {name=l40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1040 240 0 0 {name=Q8F
model=npn13G2
spiceprefix=X
Nx=1
}
N 1320 210 1320 170 {lab=nc8}
C {lab_pin.sym} 1320 170 1 0 {name=l41 sig_type=std_logic lab=nc8}
N 1280 240 1240 240 {lab=NB}
C {lab_pin.sym} 1240 240 0 0 {name=l42 sig_type=std_logic lab=NB}
N 1320 270 1320 310 {lab=ne8}
C {lab_pin.sym} 1320 310 3 0 {name=l43 sig_type=std_logic lab=ne8}
N 1320 240 1360 240 {lab=VSS}
C {lab_pin.sym} 1360 240 2 0 {name=l44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1300 240 0 0 {name=Q8G
model=npn13G2
spiceprefix=X
Nx=1
}
N 20 450 20 410 {lab=nc8}
C {lab_pin.sym} 20 410 1 0 {name=l45 sig_type=std_logic lab=nc8}
N -20 480 -60 480 {lab=NB}
C {lab_pin.sym} -60 480 0 0 {name=l46 sig_type=std_logic lab=NB}
N 20 510 20 550 {lab=ne8}
C {lab_pin.sym} 20 550 3 0 {name=l47 sig_type=std_logic lab=ne8}
N 20 480 60 480 {lab=VSS}
C {lab_pin.sym} 60 480 2 0 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 0 480 0 0 {name=Q8H
model=npn13G2
spiceprefix=X
Nx=1
}
N 260 450 260 410 {lab=ne8}
C {lab_pin.sym} 260 410 1 0 {name=l49 sig_type=std_logic lab=ne8}
N 260 510 260 550 {lab=VSS}
C {lab_pin.sym} 260 550 3 0 {name=l50 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 260 480 0 0 {name=RPTAT
w=2u
l=10.64u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 540 510 540 550 {lab=s1}
C {lab_pin.sym} 540 550 3 0 {name=l51 sig_type=std_logic lab=s1}
N 500 480 460 480 {lab=VSS}
C {lab_pin.sym} 460 480 0 0 {name=l52 sig_type=std_logic lab=VSS}
N 540 450 540 410 {lab=VDD}
C {lab_pin.sym} 540 410 1 0 {name=l53 sig_type=std_logic lab=VDD}
N 540 480 580 480 {lab=VDD}
C {lab_pin.sym} 580 480 2 0 {name=l54 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 480 0 0 {name=MS1
l=10u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 800 510 800 550 {lab=s2}
C {lab_pin.sym} 800 550 3 0 {name=l55 sig_type=std_logic lab=s2}
N 760 480 720 480 {lab=VSS}
C {lab_pin.sym} 720 480 0 0 {name=l56 sig_type=std_logic lab=VSS}
N 800 450 800 410 {lab=s1}
C {lab_pin.sym} 800 410 1 0 {name=l57 sig_type=std_logic lab=s1}
N 800 480 840 480 {lab=s1}
C {lab_pin.sym} 840 480 2 0 {name=l58 sig_type=std_logic lab=s1}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 480 0 0 {name=MS2
l=10u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1060 510 1060 550 {lab=s3}
C {lab_pin.sym} 1060 550 3 0 {name=l59 sig_type=std_logic lab=s3}
N 1020 480 980 480 {lab=VSS}
C {lab_pin.sym} 980 480 0 0 {name=l60 sig_type=std_logic lab=VSS}
N 1060 450 1060 410 {lab=s2}
C {lab_pin.sym} 1060 410 1 0 {name=l61 sig_type=std_logic lab=s2}
N 1060 480 1100 480 {lab=s2}
C {lab_pin.sym} 1100 480 2 0 {name=l62 sig_type=std_logic lab=s2}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 480 0 0 {name=MS6
l=10u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1320 510 1320 550 {lab=ss}
C {lab_pin.sym} 1320 550 3 0 {name=l63 sig_type=std_logic lab=ss}
N 1280 480 1240 480 {lab=VSS}
C {lab_pin.sym} 1240 480 0 0 {name=l64 sig_type=std_logic lab=VSS}
N 1320 450 1320 410 {lab=s3}
C {lab_pin.sym} 1320 410 1 0 {name=l65 sig_type=std_logic lab=s3}
N 1320 480 1360 480 {lab=s3}
C {lab_pin.sym} 1360 480 2 0 {name=l66 sig_type=std_logic lab=s3}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 480 0 0 {name=MS5
l=10u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 20 690 20 650 {lab=ss}
C {lab_pin.sym} 20 650 1 0 {name=l67 sig_type=std_logic lab=ss}
N -20 720 -60 720 {lab=ss}
C {lab_pin.sym} -60 720 0 0 {name=l68 sig_type=std_logic lab=ss}
N 20 750 20 790 {lab=VSS}
C {lab_pin.sym} 20 790 3 0 {name=l69 sig_type=std_logic lab=VSS}
N 20 720 60 720 {lab=VSS}
C {lab_pin.sym} 60 720 2 0 {name=l70 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 720 0 0 {name=MS4
l=2u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 280 690 280 650 {lab=nc8}
C {lab_pin.sym} 280 650 1 0 {name=l71 sig_type=std_logic lab=nc8}
N 240 720 200 720 {lab=ss}
C {lab_pin.sym} 200 720 0 0 {name=l72 sig_type=std_logic lab=ss}
N 280 750 280 790 {lab=NB}
C {lab_pin.sym} 280 790 3 0 {name=l73 sig_type=std_logic lab=NB}
N 280 720 320 720 {lab=VSS}
C {lab_pin.sym} 320 720 2 0 {name=l74 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 720 0 0 {name=MS3
l=1u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {PTAT core of the TIS: PMOS mirror MPA/MPB on PB, Q1 (one npn13G2) against Q8A-Q8H (eight),
loads RSA/RSB, emitter resistor RPTAT. Start-up: MS1, MS2, MS6, MS5, four long hv PMOS in series
as a pull-up (each with its body on its source), MS4 an NMOS clamp, MS3 an injector from nc8
with its source on NB.} -340 1000 0 0 0.3 0.3 {}
