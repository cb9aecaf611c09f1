v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -320 -100 0 0 {name=p1 lab=XP}
C {ipin.sym} -320 -60 0 0 {name=p2 lab=XN}
C {opin.sym} -320 -20 0 0 {name=p3 lab=OUTP}
C {opin.sym} -320 20 0 0 {name=p4 lab=OUTN}
C {iopin.sym} -320 60 0 0 {name=p5 lab=VDD}
C {iopin.sym} -320 100 0 0 {name=p6 lab=VSS}
C {ipin.sym} -320 140 0 0 {name=p7 lab=VN2}
N 20 -30 20 -70 {lab=VDD}
C {lab_pin.sym} 20 -70 1 0 {name=l1 sig_type=std_logic lab=VDD}
N -20 0 -60 0 {lab=XP}
C {lab_pin.sym} -60 0 0 0 {name=l2 sig_type=std_logic lab=XP}
N 20 30 20 70 {lab=OUTP}
C {lab_pin.sym} 20 70 3 0 {name=l3 sig_type=std_logic lab=OUTP}
N 20 0 60 0 {lab=VSS}
C {lab_pin.sym} 60 0 2 0 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=QP
model=npn13G2
spiceprefix=X
Nx=2
}
N 280 -30 280 -70 {lab=VDD}
C {lab_pin.sym} 280 -70 1 0 {name=l5 sig_type=std_logic lab=VDD}
N 240 0 200 0 {lab=XN}
C {lab_pin.sym} 200 0 0 0 {name=l6 sig_type=std_logic lab=XN}
N 280 30 280 70 {lab=OUTN}
C {lab_pin.sym} 280 70 3 0 {name=l7 sig_type=std_logic lab=OUTN}
N 280 0 320 0 {lab=VSS}
C {lab_pin.sym} 320 0 2 0 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 260 0 0 0 {name=QN
model=npn13G2
spiceprefix=X
Nx=2
}
N 540 -30 540 -70 {lab=OUTP}
C {lab_pin.sym} 540 -70 1 0 {name=l9 sig_type=std_logic lab=OUTP}
N 500 0 460 0 {lab=VN2}
C {lab_pin.sym} 460 0 0 0 {name=l10 sig_type=std_logic lab=VN2}
N 540 30 540 70 {lab=VSS}
C {lab_pin.sym} 540 70 3 0 {name=l11 sig_type=std_logic lab=VSS}
N 540 0 580 0 {lab=VSS}
C {lab_pin.sym} 580 0 2 0 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=MP
l=0.5u
w=8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 800 -30 800 -70 {lab=OUTN}
C {lab_pin.sym} 800 -70 1 0 {name=l13 sig_type=std_logic lab=OUTN}
N 760 0 720 0 {lab=VN2}
C {lab_pin.sym} 720 0 0 0 {name=l14 sig_type=std_logic lab=VN2}
N 800 30 800 70 {lab=VSS}
C {lab_pin.sym} 800 70 3 0 {name=l15 sig_type=std_logic lab=VSS}
N 800 0 840 0 {lab=VSS}
C {lab_pin.sym} 840 0 2 0 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 0 0 0 {name=MN
l=0.5u
w=8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {Q2 followers of the TIS, QP (XP to OUTP) and QN (XN to OUTN), and their sinks MP, MN on VN2.} -340 300 0 0 0.3 0.3 {}
