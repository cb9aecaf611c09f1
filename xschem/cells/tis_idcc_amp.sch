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
N 20 30 20 70 {lab=ptail1}
C {lab_pin.sym} 20 70 3 0 {name=l1 sig_type=std_logic lab=ptail1}
N -20 0 -60 0 {lab=PB}
C {lab_pin.sym} -60 0 0 0 {name=l2 sig_type=std_logic lab=PB}
N 20 -30 20 -70 {lab=VDD}
C {lab_pin.sym} 20 -70 1 0 {name=l3 sig_type=std_logic lab=VDD}
N 20 0 60 0 {lab=VDD}
C {lab_pin.sym} 60 0 2 0 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MT1
l=8u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 280 30 280 70 {lab=pt2}
C {lab_pin.sym} 280 70 3 0 {name=l5 sig_type=std_logic lab=pt2}
N 240 0 200 0 {lab=PB}
C {lab_pin.sym} 200 0 0 0 {name=l6 sig_type=std_logic lab=PB}
N 280 -30 280 -70 {lab=VDD}
C {lab_pin.sym} 280 -70 1 0 {name=l7 sig_type=std_logic lab=VDD}
N 280 0 320 0 {lab=VDD}
C {lab_pin.sym} 320 0 2 0 {name=l8 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 0 0 0 {name=MT2
l=8u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 540 30 540 70 {lab=ptail2}
C {lab_pin.sym} 540 70 3 0 {name=l9 sig_type=std_logic lab=ptail2}
N 500 0 460 0 {lab=ptail2}
C {lab_pin.sym} 460 0 0 0 {name=l10 sig_type=std_logic lab=ptail2}
N 540 -30 540 -70 {lab=pt2}
C {lab_pin.sym} 540 -70 1 0 {name=l11 sig_type=std_logic lab=pt2}
N 540 0 580 0 {lab=pt2}
C {lab_pin.sym} 580 0 2 0 {name=l12 sig_type=std_logic lab=pt2}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 0 {name=LS2
l=4u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 800 30 800 70 {lab=GP}
C {lab_pin.sym} 800 70 3 0 {name=l13 sig_type=std_logic lab=GP}
N 760 0 720 0 {lab=SP}
C {lab_pin.sym} 720 0 0 0 {name=l14 sig_type=std_logic lab=SP}
N 800 -30 800 -70 {lab=ptail1}
C {lab_pin.sym} 800 -70 1 0 {name=l15 sig_type=std_logic lab=ptail1}
N 800 0 840 0 {lab=ptail1}
C {lab_pin.sym} 840 0 2 0 {name=l16 sig_type=std_logic lab=ptail1}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 0 0 0 {name=M1
l=10u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1060 30 1060 70 {lab=GN}
C {lab_pin.sym} 1060 70 3 0 {name=l17 sig_type=std_logic lab=GN}
N 1020 0 980 0 {lab=SN}
C {lab_pin.sym} 980 0 0 0 {name=l18 sig_type=std_logic lab=SN}
N 1060 -30 1060 -70 {lab=ptail1}
C {lab_pin.sym} 1060 -70 1 0 {name=l19 sig_type=std_logic lab=ptail1}
N 1060 0 1100 0 {lab=ptail1}
C {lab_pin.sym} 1100 0 2 0 {name=l20 sig_type=std_logic lab=ptail1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 0 0 0 {name=M2
l=10u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1320 -30 1320 -70 {lab=GP}
C {lab_pin.sym} 1320 -70 1 0 {name=l21 sig_type=std_logic lab=GP}
N 1280 0 1240 0 {lab=VN2}
C {lab_pin.sym} 1240 0 0 0 {name=l22 sig_type=std_logic lab=VN2}
N 1320 30 1320 70 {lab=c3}
C {lab_pin.sym} 1320 70 3 0 {name=l23 sig_type=std_logic lab=c3}
N 1320 0 1360 0 {lab=VSS}
C {lab_pin.sym} 1360 0 2 0 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 0 {name=M3C
l=2u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 20 210 20 170 {lab=GN}
C {lab_pin.sym} 20 170 1 0 {name=l25 sig_type=std_logic lab=GN}
N -20 240 -60 240 {lab=VN2}
C {lab_pin.sym} -60 240 0 0 {name=l26 sig_type=std_logic lab=VN2}
N 20 270 20 310 {lab=c4}
C {lab_pin.sym} 20 310 3 0 {name=l27 sig_type=std_logic lab=c4}
N 20 240 60 240 {lab=VSS}
C {lab_pin.sym} 60 240 2 0 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 240 0 0 {name=M4C
l=2u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 280 210 280 170 {lab=c3}
C {lab_pin.sym} 280 170 1 0 {name=l29 sig_type=std_logic lab=c3}
N 240 240 200 240 {lab=vcmfb}
C {lab_pin.sym} 200 240 0 0 {name=l30 sig_type=std_logic lab=vcmfb}
N 280 270 280 310 {lab=VSS}
C {lab_pin.sym} 280 310 3 0 {name=l31 sig_type=std_logic lab=VSS}
N 280 240 320 240 {lab=VSS}
C {lab_pin.sym} 320 240 2 0 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 240 0 0 {name=M3
l=20u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 540 210 540 170 {lab=c4}
C {lab_pin.sym} 540 170 1 0 {name=l33 sig_type=std_logic lab=c4}
N 500 240 460 240 {lab=vcmfb}
C {lab_pin.sym} 460 240 0 0 {name=l34 sig_type=std_logic lab=vcmfb}
N 540 270 540 310 {lab=VSS}
C {lab_pin.sym} 540 310 3 0 {name=l35 sig_type=std_logic lab=VSS}
N 540 240 580 240 {lab=VSS}
C {lab_pin.sym} 580 240 2 0 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 240 0 0 {name=M4
l=20u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 800 270 800 310 {lab=vcmfb}
C {lab_pin.sym} 800 310 3 0 {name=l37 sig_type=std_logic lab=vcmfb}
N 760 240 720 240 {lab=VCM}
C {lab_pin.sym} 720 240 0 0 {name=l38 sig_type=std_logic lab=VCM}
N 800 210 800 170 {lab=ptail2}
C {lab_pin.sym} 800 170 1 0 {name=l39 sig_type=std_logic lab=ptail2}
N 800 240 840 240 {lab=ptail2}
C {lab_pin.sym} 840 240 2 0 {name=l40 sig_type=std_logic lab=ptail2}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 240 0 0 {name=M5
l=4u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1060 270 1060 310 {lab=dmp}
C {lab_pin.sym} 1060 310 3 0 {name=l41 sig_type=std_logic lab=dmp}
N 1020 240 980 240 {lab=VREF}
C {lab_pin.sym} 980 240 0 0 {name=l42 sig_type=std_logic lab=VREF}
N 1060 210 1060 170 {lab=ptail2}
C {lab_pin.sym} 1060 170 1 0 {name=l43 sig_type=std_logic lab=ptail2}
N 1060 240 1100 240 {lab=ptail2}
C {lab_pin.sym} 1100 240 2 0 {name=l44 sig_type=std_logic lab=ptail2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 240 0 0 {name=M6
l=4u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1320 210 1320 170 {lab=vcmfb}
C {lab_pin.sym} 1320 170 1 0 {name=l45 sig_type=std_logic lab=vcmfb}
N 1280 240 1240 240 {lab=VN2}
C {lab_pin.sym} 1240 240 0 0 {name=l46 sig_type=std_logic lab=VN2}
N 1320 270 1320 310 {lab=c7}
C {lab_pin.sym} 1320 310 3 0 {name=l47 sig_type=std_logic lab=c7}
N 1320 240 1360 240 {lab=VSS}
C {lab_pin.sym} 1360 240 2 0 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 240 0 0 {name=M7C
l=2u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 20 450 20 410 {lab=c7}
C {lab_pin.sym} 20 410 1 0 {name=l49 sig_type=std_logic lab=c7}
N -20 480 -60 480 {lab=vcmfb}
C {lab_pin.sym} -60 480 0 0 {name=l50 sig_type=std_logic lab=vcmfb}
N 20 510 20 550 {lab=VSS}
C {lab_pin.sym} 20 550 3 0 {name=l51 sig_type=std_logic lab=VSS}
N 20 480 60 480 {lab=VSS}
C {lab_pin.sym} 60 480 2 0 {name=l52 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 480 0 0 {name=M7
l=20u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 280 450 280 410 {lab=dmp}
C {lab_pin.sym} 280 410 1 0 {name=l53 sig_type=std_logic lab=dmp}
N 240 480 200 480 {lab=dmp}
C {lab_pin.sym} 200 480 0 0 {name=l54 sig_type=std_logic lab=dmp}
N 280 510 280 550 {lab=VSS}
C {lab_pin.sym} 280 550 3 0 {name=l55 sig_type=std_logic lab=VSS}
N 280 480 320 480 {lab=VSS}
C {lab_pin.sym} 320 480 2 0 {name=l56 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 480 0 0 {name=M8
l=20u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {IDCC amplifier of the TIS. PMOS tails from the core's mirror (PB): MT1 for the main pair,
MT2 for the CMFB pair behind the PMOS level shift LS2. Main pair M1/M2: SP (from OUTP) drives GP.
Cascoded NMOS loads M3C/M3 and M4C/M4, set by the CMFB. CMFB pair M5/M6 (VCM against VREF):
the VCM side drives the loads' diode M7C/M7; M8 the other side's diode.} -340 760 0 0 0.3 0.3 {}
