v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -320 -100 0 0 {name=p1 lab=VCM}
C {iopin.sym} -320 -60 0 0 {name=p2 lab=DR}
C {iopin.sym} -320 -20 0 0 {name=p3 lab=VREF}
C {ipin.sym} -320 20 0 0 {name=p4 lab=VG}
C {iopin.sym} -320 60 0 0 {name=p5 lab=VSS}
N 20 -30 20 -70 {lab=VCM}
C {lab_pin.sym} 20 -70 1 0 {name=l1 sig_type=std_logic lab=VCM}
N -20 0 -60 0 {lab=VG}
C {lab_pin.sym} -60 0 0 0 {name=l2 sig_type=std_logic lab=VG}
N 20 30 20 70 {lab=VSS}
C {lab_pin.sym} 20 70 3 0 {name=l3 sig_type=std_logic lab=VSS}
N 20 0 60 0 {lab=VSS}
C {lab_pin.sym} 60 0 2 0 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MT
l=0.5u
w=10u
ng=2
m=160
model=sg13_lv_nmos
spiceprefix=X
}
N 280 -30 280 -70 {lab=DR}
C {lab_pin.sym} 280 -70 1 0 {name=l5 sig_type=std_logic lab=DR}
N 240 0 200 0 {lab=VG}
C {lab_pin.sym} 200 0 0 0 {name=l6 sig_type=std_logic lab=VG}
N 280 30 280 70 {lab=VSS}
C {lab_pin.sym} 280 70 3 0 {name=l7 sig_type=std_logic lab=VSS}
N 280 0 320 0 {lab=VSS}
C {lab_pin.sym} 320 0 2 0 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 0 0 0 {name=MR
l=0.5u
w=10u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 540 -30 540 -70 {lab=VREF}
C {lab_pin.sym} 540 -70 1 0 {name=l9 sig_type=std_logic lab=VREF}
N 500 0 460 0 {lab=VG}
C {lab_pin.sym} 460 0 0 0 {name=l10 sig_type=std_logic lab=VG}
N 540 30 540 70 {lab=VSS}
C {lab_pin.sym} 540 70 3 0 {name=l11 sig_type=std_logic lab=VSS}
N 540 0 580 0 {lab=VSS}
C {lab_pin.sym} 580 0 2 0 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=MS
l=0.5u
w=10u
ng=2
m=8
model=sg13_lv_nmos
spiceprefix=X
}
T {Tail of the TIS: MT the tail units (m=160) on VCM, MR the one reference unit on DR,
MS the Vref sink units (m=8) on VREF; all gates on VG.} -340 280 0 0 0.3 0.3 {}
