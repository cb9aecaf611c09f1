v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -320 -100 0 0 {name=p1 lab=INP}
C {iopin.sym} -320 -60 0 0 {name=p2 lab=INN}
C {ipin.sym} -320 -20 0 0 {name=p3 lab=GP}
C {ipin.sym} -320 20 0 0 {name=p4 lab=GN}
C {iopin.sym} -320 60 0 0 {name=p5 lab=VSS}
N 20 -30 20 -70 {lab=INP}
C {lab_pin.sym} 20 -70 1 0 {name=l1 sig_type=std_logic lab=INP}
N -20 0 -60 0 {lab=GP}
C {lab_pin.sym} -60 0 0 0 {name=l2 sig_type=std_logic lab=GP}
N 20 30 20 70 {lab=VSS}
C {lab_pin.sym} 20 70 3 0 {name=l3 sig_type=std_logic lab=VSS}
N 20 0 60 0 {lab=VSS}
C {lab_pin.sym} 60 0 2 0 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MP
l=0.45u
w=24u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 280 -30 280 -70 {lab=INN}
C {lab_pin.sym} 280 -70 1 0 {name=l5 sig_type=std_logic lab=INN}
N 240 0 200 0 {lab=GN}
C {lab_pin.sym} 200 0 0 0 {name=l6 sig_type=std_logic lab=GN}
N 280 30 280 70 {lab=VSS}
C {lab_pin.sym} 280 70 3 0 {name=l7 sig_type=std_logic lab=VSS}
N 280 0 320 0 {lab=VSS}
C {lab_pin.sym} 320 0 2 0 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 0 0 0 {name=MN
l=0.45u
w=24u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {M1 of the TIS: MP from INP to VSS under GP, MN from INN to VSS under GN.
MD1 and MD2: one-finger dummies at the row's ends, every terminal on VSS.} -340 280 0 0 0.3 0.3 {}
N 540 -30 540 -70 {lab=VSS}
C {lab_pin.sym} 540 -70 1 0 {name=l9 sig_type=std_logic lab=VSS}
N 500 0 460 0 {lab=VSS}
C {lab_pin.sym} 460 0 0 0 {name=l10 sig_type=std_logic lab=VSS}
N 540 30 540 70 {lab=VSS}
C {lab_pin.sym} 540 70 3 0 {name=l11 sig_type=std_logic lab=VSS}
N 540 0 580 0 {lab=VSS}
C {lab_pin.sym} 580 0 2 0 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 0 0 0 {name=MD1
l=0.45u
w=6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 800 -30 800 -70 {lab=VSS}
C {lab_pin.sym} 800 -70 1 0 {name=l13 sig_type=std_logic lab=VSS}
N 760 0 720 0 {lab=VSS}
C {lab_pin.sym} 720 0 0 0 {name=l14 sig_type=std_logic lab=VSS}
N 800 30 800 70 {lab=VSS}
C {lab_pin.sym} 800 70 3 0 {name=l15 sig_type=std_logic lab=VSS}
N 800 0 840 0 {lab=VSS}
C {lab_pin.sym} 840 0 2 0 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 0 0 0 {name=MD2
l=0.45u
w=6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
