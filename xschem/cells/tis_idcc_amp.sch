v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -320 -100 0 0 {name=p1 lab=SP}
C {ipin.sym} -320 -60 0 0 {name=p2 lab=SN}
C {ipin.sym} -320 -20 0 0 {name=p3 lab=VCM}
C {ipin.sym} -320 20 0 0 {name=p4 lab=VREF}
C {opin.sym} -320 60 0 0 {name=p5 lab=GP}
C {opin.sym} -320 100 0 0 {name=p6 lab=GN}
C {ipin.sym} -320 140 0 0 {name=p7 lab=PB}
C {ipin.sym} -320 180 0 0 {name=p8 lab=VN2}
C {iopin.sym} -320 220 0 0 {name=p9 lab=VDD}
C {iopin.sym} -320 260 0 0 {name=p10 lab=VSS}
N 20 -30 20 -70 {lab=VDD}
C {lab_pin.sym} 20 -70 1 0 {name=l1 sig_type=std_logic lab=VDD}
N -20 0 -60 0 {lab=vtp}
C {lab_pin.sym} -60 0 0 0 {name=l2 sig_type=std_logic lab=vtp}
N 20 30 20 70 {lab=vtp}
C {lab_pin.sym} 20 70 3 0 {name=l3 sig_type=std_logic lab=vtp}
N 20 0 60 0 {lab=VDD}
C {lab_pin.sym} 60 0 2 0 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MTD
l=16u
w=11u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 280 -30 280 -70 {lab=VDD}
C {lab_pin.sym} 280 -70 1 0 {name=l5 sig_type=std_logic lab=VDD}
N 240 0 200 0 {lab=vtp}
C {lab_pin.sym} 200 0 0 0 {name=l6 sig_type=std_logic lab=vtp}
N 280 30 280 70 {lab=ptail1}
C {lab_pin.sym} 280 70 3 0 {name=l7 sig_type=std_logic lab=ptail1}
N 280 0 320 0 {lab=VDD}
C {lab_pin.sym} 320 0 2 0 {name=l8 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 0 0 0 {name=MT1
l=16u
w=16.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 540 -30 540 -70 {lab=VDD}
C {lab_pin.sym} 540 -70 1 0 {name=l9 sig_type=std_logic lab=VDD}
N 500 0 460 0 {lab=vtp}
C {lab_pin.sym} 460 0 0 0 {name=l10 sig_type=std_logic lab=vtp}
N 540 30 540 70 {lab=s2p}
C {lab_pin.sym} 540 70 3 0 {name=l11 sig_type=std_logic lab=s2p}
N 540 0 580 0 {lab=VDD}
C {lab_pin.sym} 580 0 2 0 {name=l12 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 0 {name=MPP
l=16u
w=19.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 800 -30 800 -70 {lab=VDD}
C {lab_pin.sym} 800 -70 1 0 {name=l13 sig_type=std_logic lab=VDD}
N 760 0 720 0 {lab=vtp}
C {lab_pin.sym} 720 0 0 0 {name=l14 sig_type=std_logic lab=vtp}
N 800 30 800 70 {lab=s2n}
C {lab_pin.sym} 800 70 3 0 {name=l15 sig_type=std_logic lab=s2n}
N 800 0 840 0 {lab=VDD}
C {lab_pin.sym} 840 0 2 0 {name=l16 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 0 0 0 {name=MPN
l=16u
w=19.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1060 -30 1060 -70 {lab=VDD}
C {lab_pin.sym} 1060 -70 1 0 {name=l17 sig_type=std_logic lab=VDD}
N 1020 0 980 0 {lab=vtp}
C {lab_pin.sym} 980 0 0 0 {name=l18 sig_type=std_logic lab=vtp}
N 1060 30 1060 70 {lab=pt2}
C {lab_pin.sym} 1060 70 3 0 {name=l19 sig_type=std_logic lab=pt2}
N 1060 0 1100 0 {lab=VDD}
C {lab_pin.sym} 1100 0 2 0 {name=l20 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 0 0 0 {name=MT2
l=16u
w=22u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1320 -30 1320 -70 {lab=ptail1}
C {lab_pin.sym} 1320 -70 1 0 {name=l21 sig_type=std_logic lab=ptail1}
N 1280 0 1240 0 {lab=SP}
C {lab_pin.sym} 1240 0 0 0 {name=l22 sig_type=std_logic lab=SP}
N 1320 30 1320 70 {lab=da}
C {lab_pin.sym} 1320 70 3 0 {name=l23 sig_type=std_logic lab=da}
N 1320 0 1360 0 {lab=ptail1}
C {lab_pin.sym} 1360 0 2 0 {name=l24 sig_type=std_logic lab=ptail1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=MA
l=10u
w=8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 20 210 20 170 {lab=ptail1}
C {lab_pin.sym} 20 170 1 0 {name=l25 sig_type=std_logic lab=ptail1}
N -20 240 -60 240 {lab=SN}
C {lab_pin.sym} -60 240 0 0 {name=l26 sig_type=std_logic lab=SN}
N 20 270 20 310 {lab=db}
C {lab_pin.sym} 20 310 3 0 {name=l27 sig_type=std_logic lab=db}
N 20 240 60 240 {lab=ptail1}
C {lab_pin.sym} 60 240 2 0 {name=l28 sig_type=std_logic lab=ptail1}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 240 0 0 {name=MB
l=10u
w=8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 260 210 260 170 {lab=da}
C {lab_pin.sym} 260 170 1 0 {name=l29 sig_type=std_logic lab=da}
N 260 270 260 310 {lab=da2}
C {lab_pin.sym} 260 310 3 0 {name=l30 sig_type=std_logic lab=da2}
C {sg13g2_pr/rhigh.sym} 260 240 0 0 {name=RLA
w=0.5u
l=55u
model=rhigh
body=VSS
b=0
m=1
spiceprefix=X
}
N 540 210 540 170 {lab=da2}
C {lab_pin.sym} 540 170 1 0 {name=l31 sig_type=std_logic lab=da2}
N 500 240 460 240 {lab=da2}
C {lab_pin.sym} 460 240 0 0 {name=l32 sig_type=std_logic lab=da2}
N 540 270 540 310 {lab=VSS}
C {lab_pin.sym} 540 310 3 0 {name=l33 sig_type=std_logic lab=VSS}
N 540 240 580 240 {lab=VSS}
C {lab_pin.sym} 580 240 2 0 {name=l34 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 240 0 0 {name=MDA
l=10u
w=1.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 780 210 780 170 {lab=db}
C {lab_pin.sym} 780 170 1 0 {name=l35 sig_type=std_logic lab=db}
N 780 270 780 310 {lab=db2}
C {lab_pin.sym} 780 310 3 0 {name=l36 sig_type=std_logic lab=db2}
C {sg13g2_pr/rhigh.sym} 780 240 0 0 {name=RLB
w=0.5u
l=55u
model=rhigh
body=VSS
b=0
m=1
spiceprefix=X
}
N 1060 210 1060 170 {lab=db2}
C {lab_pin.sym} 1060 170 1 0 {name=l37 sig_type=std_logic lab=db2}
N 1020 240 980 240 {lab=db2}
C {lab_pin.sym} 980 240 0 0 {name=l38 sig_type=std_logic lab=db2}
N 1060 270 1060 310 {lab=VSS}
C {lab_pin.sym} 1060 310 3 0 {name=l39 sig_type=std_logic lab=VSS}
N 1060 240 1100 240 {lab=VSS}
C {lab_pin.sym} 1100 240 2 0 {name=l40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 240 0 0 {name=MDB
l=10u
w=1.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1320 210 1320 170 {lab=zp}
C {lab_pin.sym} 1320 170 1 0 {name=l41 sig_type=std_logic lab=zp}
N 1280 240 1240 240 {lab=db2}
C {lab_pin.sym} 1240 240 0 0 {name=l42 sig_type=std_logic lab=db2}
N 1320 270 1320 310 {lab=VSS}
C {lab_pin.sym} 1320 310 3 0 {name=l43 sig_type=std_logic lab=VSS}
N 1320 240 1360 240 {lab=VSS}
C {lab_pin.sym} 1360 240 2 0 {name=l44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 240 0 0 {name=MOP
l=10u
w=1.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 20 450 20 410 {lab=zn}
C {lab_pin.sym} 20 410 1 0 {name=l45 sig_type=std_logic lab=zn}
N -20 480 -60 480 {lab=da2}
C {lab_pin.sym} -60 480 0 0 {name=l46 sig_type=std_logic lab=da2}
N 20 510 20 550 {lab=VSS}
C {lab_pin.sym} 20 550 3 0 {name=l47 sig_type=std_logic lab=VSS}
N 20 480 60 480 {lab=VSS}
C {lab_pin.sym} 60 480 2 0 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 480 0 0 {name=MON
l=10u
w=1.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 280 450 280 410 {lab=zp}
C {lab_pin.sym} 280 410 1 0 {name=l49 sig_type=std_logic lab=zp}
N 240 480 200 480 {lab=vcmfb}
C {lab_pin.sym} 200 480 0 0 {name=l50 sig_type=std_logic lab=vcmfb}
N 280 510 280 550 {lab=VSS}
C {lab_pin.sym} 280 550 3 0 {name=l51 sig_type=std_logic lab=VSS}
N 280 480 320 480 {lab=VSS}
C {lab_pin.sym} 320 480 2 0 {name=l52 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 480 0 0 {name=MCP
l=10u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 540 450 540 410 {lab=zn}
C {lab_pin.sym} 540 410 1 0 {name=l53 sig_type=std_logic lab=zn}
N 500 480 460 480 {lab=vcmfb}
C {lab_pin.sym} 460 480 0 0 {name=l54 sig_type=std_logic lab=vcmfb}
N 540 510 540 550 {lab=VSS}
C {lab_pin.sym} 540 550 3 0 {name=l55 sig_type=std_logic lab=VSS}
N 540 480 580 480 {lab=VSS}
C {lab_pin.sym} 580 480 2 0 {name=l56 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 480 0 0 {name=MCN
l=10u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 800 450 800 410 {lab=yp}
C {lab_pin.sym} 800 410 1 0 {name=l57 sig_type=std_logic lab=yp}
N 760 480 720 480 {lab=vcn}
C {lab_pin.sym} 720 480 0 0 {name=l58 sig_type=std_logic lab=vcn}
N 800 510 800 550 {lab=zp}
C {lab_pin.sym} 800 550 3 0 {name=l59 sig_type=std_logic lab=zp}
N 800 480 840 480 {lab=VSS}
C {lab_pin.sym} 840 480 2 0 {name=l60 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 480 0 0 {name=MKP
l=1u
w=7u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1060 450 1060 410 {lab=yn}
C {lab_pin.sym} 1060 410 1 0 {name=l61 sig_type=std_logic lab=yn}
N 1020 480 980 480 {lab=vcn}
C {lab_pin.sym} 980 480 0 0 {name=l62 sig_type=std_logic lab=vcn}
N 1060 510 1060 550 {lab=zn}
C {lab_pin.sym} 1060 550 3 0 {name=l63 sig_type=std_logic lab=zn}
N 1060 480 1100 480 {lab=VSS}
C {lab_pin.sym} 1100 480 2 0 {name=l64 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 480 0 0 {name=MKN
l=1u
w=7u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1300 450 1300 410 {lab=yp}
C {lab_pin.sym} 1300 410 1 0 {name=l65 sig_type=std_logic lab=yp}
N 1300 510 1300 550 {lab=GP}
C {lab_pin.sym} 1300 550 3 0 {name=l66 sig_type=std_logic lab=GP}
C {sg13g2_pr/rhigh.sym} 1300 480 0 0 {name=RSP
w=0.5u
l=20u
model=rhigh
body=VSS
b=0
m=1
spiceprefix=X
}
N 0 690 0 650 {lab=yn}
C {lab_pin.sym} 0 650 1 0 {name=l67 sig_type=std_logic lab=yn}
N 0 750 0 790 {lab=GN}
C {lab_pin.sym} 0 790 3 0 {name=l68 sig_type=std_logic lab=GN}
C {sg13g2_pr/rhigh.sym} 0 720 0 0 {name=RSN
w=0.5u
l=20u
model=rhigh
body=VSS
b=0
m=1
spiceprefix=X
}
N 280 690 280 650 {lab=s2p}
C {lab_pin.sym} 280 650 1 0 {name=l69 sig_type=std_logic lab=s2p}
N 240 720 200 720 {lab=vpc}
C {lab_pin.sym} 200 720 0 0 {name=l70 sig_type=std_logic lab=vpc}
N 280 750 280 790 {lab=GP}
C {lab_pin.sym} 280 790 3 0 {name=l71 sig_type=std_logic lab=GP}
N 280 720 320 720 {lab=s2p}
C {lab_pin.sym} 320 720 2 0 {name=l72 sig_type=std_logic lab=s2p}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 720 0 0 {name=MPCP
l=1u
w=7u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 540 690 540 650 {lab=s2n}
C {lab_pin.sym} 540 650 1 0 {name=l73 sig_type=std_logic lab=s2n}
N 500 720 460 720 {lab=vpc}
C {lab_pin.sym} 460 720 0 0 {name=l74 sig_type=std_logic lab=vpc}
N 540 750 540 790 {lab=GN}
C {lab_pin.sym} 540 790 3 0 {name=l75 sig_type=std_logic lab=GN}
N 540 720 580 720 {lab=s2n}
C {lab_pin.sym} 580 720 2 0 {name=l76 sig_type=std_logic lab=s2n}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 720 0 0 {name=MPCN
l=1u
w=7u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 800 690 800 650 {lab=VDD}
C {lab_pin.sym} 800 650 1 0 {name=l77 sig_type=std_logic lab=VDD}
N 760 720 720 720 {lab=PB}
C {lab_pin.sym} 720 720 0 0 {name=l78 sig_type=std_logic lab=PB}
N 800 750 800 790 {lab=pbn}
C {lab_pin.sym} 800 790 3 0 {name=l79 sig_type=std_logic lab=pbn}
N 800 720 840 720 {lab=VDD}
C {lab_pin.sym} 840 720 2 0 {name=l80 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 720 0 0 {name=MPBN
l=4u
w=0.75u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1060 690 1060 650 {lab=pbn}
C {lab_pin.sym} 1060 650 1 0 {name=l81 sig_type=std_logic lab=pbn}
N 1020 720 980 720 {lab=pbn}
C {lab_pin.sym} 980 720 0 0 {name=l82 sig_type=std_logic lab=pbn}
N 1060 750 1060 790 {lab=vcn}
C {lab_pin.sym} 1060 790 3 0 {name=l83 sig_type=std_logic lab=vcn}
N 1060 720 1100 720 {lab=VSS}
C {lab_pin.sym} 1100 720 2 0 {name=l84 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1040 720 0 0 {name=QB1
model=npn13G2
Nx=1
spiceprefix=X
}
N 1320 690 1320 650 {lab=vcn}
C {lab_pin.sym} 1320 650 1 0 {name=l85 sig_type=std_logic lab=vcn}
N 1280 720 1240 720 {lab=vcn}
C {lab_pin.sym} 1240 720 0 0 {name=l86 sig_type=std_logic lab=vcn}
N 1320 750 1320 790 {lab=VSS}
C {lab_pin.sym} 1320 790 3 0 {name=l87 sig_type=std_logic lab=VSS}
N 1320 720 1360 720 {lab=VSS}
C {lab_pin.sym} 1360 720 2 0 {name=l88 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 720 0 0 {name=MKB
l=16u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 20 930 20 890 {lab=vtp}
C {lab_pin.sym} 20 890 1 0 {name=l89 sig_type=std_logic lab=vtp}
N -20 960 -60 960 {lab=vtp}
C {lab_pin.sym} -60 960 0 0 {name=l90 sig_type=std_logic lab=vtp}
N 20 990 20 1030 {lab=ntb}
C {lab_pin.sym} 20 1030 3 0 {name=l91 sig_type=std_logic lab=ntb}
N 20 960 60 960 {lab=VSS}
C {lab_pin.sym} 60 960 2 0 {name=l92 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 0 960 0 0 {name=QB2
model=npn13G2
Nx=1
spiceprefix=X
}
N 280 930 280 890 {lab=ntb}
C {lab_pin.sym} 280 890 1 0 {name=l93 sig_type=std_logic lab=ntb}
N 240 960 200 960 {lab=vcn}
C {lab_pin.sym} 200 960 0 0 {name=l94 sig_type=std_logic lab=vcn}
N 280 990 280 1030 {lab=VSS}
C {lab_pin.sym} 280 1030 3 0 {name=l95 sig_type=std_logic lab=VSS}
N 280 960 320 960 {lab=VSS}
C {lab_pin.sym} 320 960 2 0 {name=l96 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 960 0 0 {name=MKB3
l=16u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 540 930 540 890 {lab=VDD}
C {lab_pin.sym} 540 890 1 0 {name=l97 sig_type=std_logic lab=VDD}
N 500 960 460 960 {lab=vpc}
C {lab_pin.sym} 460 960 0 0 {name=l98 sig_type=std_logic lab=vpc}
N 540 990 540 1030 {lab=vpc}
C {lab_pin.sym} 540 1030 3 0 {name=l99 sig_type=std_logic lab=vpc}
N 540 960 580 960 {lab=VDD}
C {lab_pin.sym} 580 960 2 0 {name=l100 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 960 0 0 {name=MPB
l=8u
w=1.83u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 800 930 800 890 {lab=vpc}
C {lab_pin.sym} 800 890 1 0 {name=l101 sig_type=std_logic lab=vpc}
N 760 960 720 960 {lab=vpc}
C {lab_pin.sym} 720 960 0 0 {name=l102 sig_type=std_logic lab=vpc}
N 800 990 800 1030 {lab=ypb}
C {lab_pin.sym} 800 1030 3 0 {name=l103 sig_type=std_logic lab=ypb}
N 800 960 840 960 {lab=VSS}
C {lab_pin.sym} 840 960 2 0 {name=l104 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 780 960 0 0 {name=QB3
model=npn13G2
Nx=1
spiceprefix=X
}
N 1060 930 1060 890 {lab=ypb}
C {lab_pin.sym} 1060 890 1 0 {name=l105 sig_type=std_logic lab=ypb}
N 1020 960 980 960 {lab=vcn}
C {lab_pin.sym} 980 960 0 0 {name=l106 sig_type=std_logic lab=vcn}
N 1060 990 1060 1030 {lab=VSS}
C {lab_pin.sym} 1060 1030 3 0 {name=l107 sig_type=std_logic lab=VSS}
N 1060 960 1100 960 {lab=VSS}
C {lab_pin.sym} 1100 960 2 0 {name=l108 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 960 0 0 {name=MKB2
l=16u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1320 930 1320 890 {lab=pt2}
C {lab_pin.sym} 1320 890 1 0 {name=l109 sig_type=std_logic lab=pt2}
N 1280 960 1240 960 {lab=ptail2}
C {lab_pin.sym} 1240 960 0 0 {name=l110 sig_type=std_logic lab=ptail2}
N 1320 990 1320 1030 {lab=ptail2}
C {lab_pin.sym} 1320 1030 3 0 {name=l111 sig_type=std_logic lab=ptail2}
N 1320 960 1360 960 {lab=pt2}
C {lab_pin.sym} 1360 960 2 0 {name=l112 sig_type=std_logic lab=pt2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 960 0 0 {name=LS2
l=4u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 20 1170 20 1130 {lab=ptail2}
C {lab_pin.sym} 20 1130 1 0 {name=l113 sig_type=std_logic lab=ptail2}
N -20 1200 -60 1200 {lab=VCM}
C {lab_pin.sym} -60 1200 0 0 {name=l114 sig_type=std_logic lab=VCM}
N 20 1230 20 1270 {lab=vcmfb}
C {lab_pin.sym} 20 1270 3 0 {name=l115 sig_type=std_logic lab=vcmfb}
N 20 1200 60 1200 {lab=ptail2}
C {lab_pin.sym} 60 1200 2 0 {name=l116 sig_type=std_logic lab=ptail2}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=M5
l=4u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 280 1170 280 1130 {lab=ptail2}
C {lab_pin.sym} 280 1130 1 0 {name=l117 sig_type=std_logic lab=ptail2}
N 240 1200 200 1200 {lab=VREF}
C {lab_pin.sym} 200 1200 0 0 {name=l118 sig_type=std_logic lab=VREF}
N 280 1230 280 1270 {lab=dmp}
C {lab_pin.sym} 280 1270 3 0 {name=l119 sig_type=std_logic lab=dmp}
N 280 1200 320 1200 {lab=ptail2}
C {lab_pin.sym} 320 1200 2 0 {name=l120 sig_type=std_logic lab=ptail2}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1200 0 0 {name=M6
l=4u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 540 1170 540 1130 {lab=vcmfb}
C {lab_pin.sym} 540 1130 1 0 {name=l121 sig_type=std_logic lab=vcmfb}
N 500 1200 460 1200 {lab=VN2}
C {lab_pin.sym} 460 1200 0 0 {name=l122 sig_type=std_logic lab=VN2}
N 540 1230 540 1270 {lab=c7}
C {lab_pin.sym} 540 1270 3 0 {name=l123 sig_type=std_logic lab=c7}
N 540 1200 580 1200 {lab=VSS}
C {lab_pin.sym} 580 1200 2 0 {name=l124 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1200 0 0 {name=M7C
l=2u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 800 1170 800 1130 {lab=c7}
C {lab_pin.sym} 800 1130 1 0 {name=l125 sig_type=std_logic lab=c7}
N 760 1200 720 1200 {lab=vcmfb}
C {lab_pin.sym} 720 1200 0 0 {name=l126 sig_type=std_logic lab=vcmfb}
N 800 1230 800 1270 {lab=VSS}
C {lab_pin.sym} 800 1270 3 0 {name=l127 sig_type=std_logic lab=VSS}
N 800 1200 840 1200 {lab=VSS}
C {lab_pin.sym} 840 1200 2 0 {name=l128 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1200 0 0 {name=M7
l=10u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1060 1170 1060 1130 {lab=dmp}
C {lab_pin.sym} 1060 1130 1 0 {name=l129 sig_type=std_logic lab=dmp}
N 1020 1200 980 1200 {lab=dmp}
C {lab_pin.sym} 980 1200 0 0 {name=l130 sig_type=std_logic lab=dmp}
N 1060 1230 1060 1270 {lab=VSS}
C {lab_pin.sym} 1060 1270 3 0 {name=l131 sig_type=std_logic lab=VSS}
N 1060 1200 1100 1200 {lab=VSS}
C {lab_pin.sym} 1100 1200 2 0 {name=l132 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1200 0 0 {name=M8
l=10u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {IDCC amplifier of the TIS, a folded OTA whose outputs GP/GN reach 1.8 V for a narrow M1.
PMOS pair MA/MB into diodes MDA/MDB. Each output sinks a copy of the far side's diode current (MOP, MON) and
a CMFB share (MCP, MCN) through cascode MKP/MKN and RSP/RSN, and is fed by MPP/MPN through own-well cascodes
MPCP/MPCN. RSP/RSN keep every NMOS drain under the cards' 1.6 V VDB. The sources carry more than the tail, so
the CMFB (M5 on VCM, M6 on VREF) can always lift both outputs: with less, a 2 mA step latched the block.
Bias: vtp from MTD, vcn (wide-swing) from MKB, vpc (wide-swing) from MPB; npn diodes QB1-QB3 keep the bias
branches' NMOS drains low.} -340 1500 0 0 0.3 0.3 {}
