v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -320 -100 0 0 {name=p1 lab=VDD}
C {iopin.sym} -320 -60 0 0 {name=p2 lab=VSS}
C {opin.sym} -320 -20 0 0 {name=p3 lab=VREF}
N 20 -30 20 -70 {lab=VDD}
C {lab_pin.sym} 20 -70 1 0 {name=l1 sig_type=std_logic lab=VDD}
N -20 0 -60 0 {lab=VDD}
C {lab_pin.sym} -60 0 0 0 {name=l2 sig_type=std_logic lab=VDD}
N 20 30 20 70 {lab=n1}
C {lab_pin.sym} 20 70 3 0 {name=l3 sig_type=std_logic lab=n1}
N 20 0 60 0 {lab=VSS}
C {lab_pin.sym} 60 0 2 0 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=D1
model=npn13G2
spiceprefix=X
Nx=1
}
N 280 -30 280 -70 {lab=n1}
C {lab_pin.sym} 280 -70 1 0 {name=l5 sig_type=std_logic lab=n1}
N 240 0 200 0 {lab=n1}
C {lab_pin.sym} 200 0 0 0 {name=l6 sig_type=std_logic lab=n1}
N 280 30 280 70 {lab=n2}
C {lab_pin.sym} 280 70 3 0 {name=l7 sig_type=std_logic lab=n2}
N 280 0 320 0 {lab=VSS}
C {lab_pin.sym} 320 0 2 0 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 260 0 0 0 {name=D2
model=npn13G2
spiceprefix=X
Nx=2
}
N 520 -30 520 -70 {lab=n2}
C {lab_pin.sym} 520 -70 1 0 {name=l9 sig_type=std_logic lab=n2}
N 520 30 520 70 {lab=r1}
C {lab_pin.sym} 520 70 3 0 {name=l10 sig_type=std_logic lab=r1}
C {sg13g2_pr/rppd.sym} 520 0 0 0 {name=R1_1
w=4u
l=0.85u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 780 -30 780 -70 {lab=r1}
C {lab_pin.sym} 780 -70 1 0 {name=l11 sig_type=std_logic lab=r1}
N 780 30 780 70 {lab=r2}
C {lab_pin.sym} 780 70 3 0 {name=l12 sig_type=std_logic lab=r2}
C {sg13g2_pr/rppd.sym} 780 0 0 0 {name=R1_2
w=4u
l=0.85u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 1040 -30 1040 -70 {lab=r2}
C {lab_pin.sym} 1040 -70 1 0 {name=l13 sig_type=std_logic lab=r2}
N 1040 30 1040 70 {lab=r3}
C {lab_pin.sym} 1040 70 3 0 {name=l14 sig_type=std_logic lab=r3}
C {sg13g2_pr/rppd.sym} 1040 0 0 0 {name=R1_3
w=4u
l=0.85u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 1300 -30 1300 -70 {lab=r3}
C {lab_pin.sym} 1300 -70 1 0 {name=l15 sig_type=std_logic lab=r3}
N 1300 30 1300 70 {lab=r4}
C {lab_pin.sym} 1300 70 3 0 {name=l16 sig_type=std_logic lab=r4}
C {sg13g2_pr/rppd.sym} 1300 0 0 0 {name=R1_4
w=4u
l=0.85u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 0 210 0 170 {lab=r4}
C {lab_pin.sym} 0 170 1 0 {name=l17 sig_type=std_logic lab=r4}
N 0 270 0 310 {lab=r5}
C {lab_pin.sym} 0 310 3 0 {name=l18 sig_type=std_logic lab=r5}
C {sg13g2_pr/rppd.sym} 0 240 0 0 {name=R1_5
w=4u
l=0.85u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 260 210 260 170 {lab=r5}
C {lab_pin.sym} 260 170 1 0 {name=l19 sig_type=std_logic lab=r5}
N 260 270 260 310 {lab=r6}
C {lab_pin.sym} 260 310 3 0 {name=l20 sig_type=std_logic lab=r6}
C {sg13g2_pr/rppd.sym} 260 240 0 0 {name=R1_6
w=4u
l=0.85u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 520 210 520 170 {lab=r6}
C {lab_pin.sym} 520 170 1 0 {name=l21 sig_type=std_logic lab=r6}
N 520 270 520 310 {lab=r7}
C {lab_pin.sym} 520 310 3 0 {name=l22 sig_type=std_logic lab=r7}
C {sg13g2_pr/rppd.sym} 520 240 0 0 {name=R1_7
w=4u
l=0.85u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 780 210 780 170 {lab=r7}
C {lab_pin.sym} 780 170 1 0 {name=l23 sig_type=std_logic lab=r7}
N 780 270 780 310 {lab=r8}
C {lab_pin.sym} 780 310 3 0 {name=l24 sig_type=std_logic lab=r8}
C {sg13g2_pr/rppd.sym} 780 240 0 0 {name=R1_8
w=4u
l=0.85u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 1040 210 1040 170 {lab=r8}
C {lab_pin.sym} 1040 170 1 0 {name=l25 sig_type=std_logic lab=r8}
N 1040 270 1040 310 {lab=r9}
C {lab_pin.sym} 1040 310 3 0 {name=l26 sig_type=std_logic lab=r9}
C {sg13g2_pr/rppd.sym} 1040 240 0 0 {name=R1_9
w=4u
l=0.85u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 1300 210 1300 170 {lab=r9}
C {lab_pin.sym} 1300 170 1 0 {name=l27 sig_type=std_logic lab=r9}
N 1300 270 1300 310 {lab=r10}
C {lab_pin.sym} 1300 310 3 0 {name=l28 sig_type=std_logic lab=r10}
C {sg13g2_pr/rppd.sym} 1300 240 0 0 {name=R1_10
w=4u
l=0.85u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 0 450 0 410 {lab=r10}
C {lab_pin.sym} 0 410 1 0 {name=l29 sig_type=std_logic lab=r10}
N 0 510 0 550 {lab=r11}
C {lab_pin.sym} 0 550 3 0 {name=l30 sig_type=std_logic lab=r11}
C {sg13g2_pr/rppd.sym} 0 480 0 0 {name=R1_11
w=4u
l=0.85u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 260 450 260 410 {lab=r11}
C {lab_pin.sym} 260 410 1 0 {name=l31 sig_type=std_logic lab=r11}
N 260 510 260 550 {lab=r12}
C {lab_pin.sym} 260 550 3 0 {name=l32 sig_type=std_logic lab=r12}
C {sg13g2_pr/rppd.sym} 260 480 0 0 {name=R1_12
w=4u
l=0.85u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 520 450 520 410 {lab=r12}
C {lab_pin.sym} 520 410 1 0 {name=l33 sig_type=std_logic lab=r12}
N 520 510 520 550 {lab=r13}
C {lab_pin.sym} 520 550 3 0 {name=l34 sig_type=std_logic lab=r13}
C {sg13g2_pr/rppd.sym} 520 480 0 0 {name=R1_13
w=4u
l=0.85u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 780 450 780 410 {lab=r13}
C {lab_pin.sym} 780 410 1 0 {name=l35 sig_type=std_logic lab=r13}
N 780 510 780 550 {lab=r14}
C {lab_pin.sym} 780 550 3 0 {name=l36 sig_type=std_logic lab=r14}
C {sg13g2_pr/rppd.sym} 780 480 0 0 {name=R1_14
w=4u
l=0.85u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 1040 450 1040 410 {lab=r14}
C {lab_pin.sym} 1040 410 1 0 {name=l37 sig_type=std_logic lab=r14}
N 1040 510 1040 550 {lab=r15}
C {lab_pin.sym} 1040 550 3 0 {name=l38 sig_type=std_logic lab=r15}
C {sg13g2_pr/rppd.sym} 1040 480 0 0 {name=R1_15
w=4u
l=0.85u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 1300 450 1300 410 {lab=r15}
C {lab_pin.sym} 1300 410 1 0 {name=l39 sig_type=std_logic lab=r15}
N 1300 510 1300 550 {lab=r16}
C {lab_pin.sym} 1300 550 3 0 {name=l40 sig_type=std_logic lab=r16}
C {sg13g2_pr/rppd.sym} 1300 480 0 0 {name=R1_16
w=4u
l=0.85u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 0 690 0 650 {lab=r16}
C {lab_pin.sym} 0 650 1 0 {name=l41 sig_type=std_logic lab=r16}
N 0 750 0 790 {lab=r17}
C {lab_pin.sym} 0 790 3 0 {name=l42 sig_type=std_logic lab=r17}
C {sg13g2_pr/rppd.sym} 0 720 0 0 {name=R1_17
w=4u
l=0.85u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 260 690 260 650 {lab=r17}
C {lab_pin.sym} 260 650 1 0 {name=l43 sig_type=std_logic lab=r17}
N 260 750 260 790 {lab=r18}
C {lab_pin.sym} 260 790 3 0 {name=l44 sig_type=std_logic lab=r18}
C {sg13g2_pr/rppd.sym} 260 720 0 0 {name=R1_18
w=4u
l=0.85u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 520 690 520 650 {lab=r18}
C {lab_pin.sym} 520 650 1 0 {name=l45 sig_type=std_logic lab=r18}
N 520 750 520 790 {lab=r19}
C {lab_pin.sym} 520 790 3 0 {name=l46 sig_type=std_logic lab=r19}
C {sg13g2_pr/rppd.sym} 520 720 0 0 {name=R1_19
w=4u
l=0.85u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 780 690 780 650 {lab=r19}
C {lab_pin.sym} 780 650 1 0 {name=l47 sig_type=std_logic lab=r19}
N 780 750 780 790 {lab=VREF}
C {lab_pin.sym} 780 790 3 0 {name=l48 sig_type=std_logic lab=VREF}
C {sg13g2_pr/rppd.sym} 780 720 0 0 {name=R1_20
w=4u
l=0.85u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
T {Vref of the TIS: diodes D1 (Nx = 1) and D2 (Nx = 2, Q2's density) from VDD, then R1: 20 rppd segments
R1_1-R1_20 (w = 4 um, l = 0.85 um); VREF is the last segment's end.} -340 1000 0 0 0.3 0.3 {}
