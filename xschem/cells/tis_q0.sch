v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Q0 pair of the TIS: QA* drive CP from INP, QB* drive CN from INN, emitters joined at VCM.
One npn13G2 instance per drawn device, in the layout's row order (dummy, ABBA, dummy),
so that LVS matches device for device. Substrate pins on VSS.} -340 160 0 0 0.3 0.3 {}
C {opin.sym} -320 -100 0 0 {name=p1 lab=CP}
C {opin.sym} -320 -60 0 0 {name=p2 lab=CN}
C {ipin.sym} -320 -20 0 0 {name=p3 lab=INP}
C {ipin.sym} -320 20 0 0 {name=p4 lab=INN}
C {iopin.sym} -320 60 0 0 {name=p5 lab=VCM}
C {iopin.sym} -320 100 0 0 {name=p6 lab=VSS}
N 20 -30 20 -70 {lab=VSS}
C {lab_pin.sym} 20 -70 1 0 {name=l1 sig_type=std_logic lab=VSS}
N -20 0 -60 0 {lab=VSS}
C {lab_pin.sym} -60 0 0 0 {name=l2 sig_type=std_logic lab=VSS}
N 20 0 60 0 {lab=VSS}
C {lab_pin.sym} 60 0 2 0 {name=l3 sig_type=std_logic lab=VSS}
N 20 30 20 70 {lab=VSS}
C {lab_pin.sym} 20 70 3 0 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=QD1
model=npn13G2
spiceprefix=X
Nx=4
}
N 220 -30 220 -70 {lab=CP}
C {lab_pin.sym} 220 -70 1 0 {name=l5 sig_type=std_logic lab=CP}
N 180 0 140 0 {lab=INP}
C {lab_pin.sym} 140 0 0 0 {name=l6 sig_type=std_logic lab=INP}
N 220 0 260 0 {lab=VSS}
C {lab_pin.sym} 260 0 2 0 {name=l7 sig_type=std_logic lab=VSS}
N 220 30 220 70 {lab=VCM}
C {lab_pin.sym} 220 70 3 0 {name=l8 sig_type=std_logic lab=VCM}
C {sg13g2_pr/npn13G2.sym} 200 0 0 0 {name=QA1
model=npn13G2
spiceprefix=X
Nx=4
}
N 420 -30 420 -70 {lab=CN}
C {lab_pin.sym} 420 -70 1 0 {name=l9 sig_type=std_logic lab=CN}
N 380 0 340 0 {lab=INN}
C {lab_pin.sym} 340 0 0 0 {name=l10 sig_type=std_logic lab=INN}
N 420 0 460 0 {lab=VSS}
C {lab_pin.sym} 460 0 2 0 {name=l11 sig_type=std_logic lab=VSS}
N 420 30 420 70 {lab=VCM}
C {lab_pin.sym} 420 70 3 0 {name=l12 sig_type=std_logic lab=VCM}
C {sg13g2_pr/npn13G2.sym} 400 0 0 0 {name=QB1
model=npn13G2
spiceprefix=X
Nx=4
}
N 620 -30 620 -70 {lab=CN}
C {lab_pin.sym} 620 -70 1 0 {name=l13 sig_type=std_logic lab=CN}
N 580 0 540 0 {lab=INN}
C {lab_pin.sym} 540 0 0 0 {name=l14 sig_type=std_logic lab=INN}
N 620 0 660 0 {lab=VSS}
C {lab_pin.sym} 660 0 2 0 {name=l15 sig_type=std_logic lab=VSS}
N 620 30 620 70 {lab=VCM}
C {lab_pin.sym} 620 70 3 0 {name=l16 sig_type=std_logic lab=VCM}
C {sg13g2_pr/npn13G2.sym} 600 0 0 0 {name=QB2
model=npn13G2
spiceprefix=X
Nx=4
}
N 820 -30 820 -70 {lab=CP}
C {lab_pin.sym} 820 -70 1 0 {name=l17 sig_type=std_logic lab=CP}
N 780 0 740 0 {lab=INP}
C {lab_pin.sym} 740 0 0 0 {name=l18 sig_type=std_logic lab=INP}
N 820 0 860 0 {lab=VSS}
C {lab_pin.sym} 860 0 2 0 {name=l19 sig_type=std_logic lab=VSS}
N 820 30 820 70 {lab=VCM}
C {lab_pin.sym} 820 70 3 0 {name=l20 sig_type=std_logic lab=VCM}
C {sg13g2_pr/npn13G2.sym} 800 0 0 0 {name=QA2
model=npn13G2
spiceprefix=X
Nx=4
}
N 1020 -30 1020 -70 {lab=VSS}
C {lab_pin.sym} 1020 -70 1 0 {name=l21 sig_type=std_logic lab=VSS}
N 980 0 940 0 {lab=VSS}
C {lab_pin.sym} 940 0 0 0 {name=l22 sig_type=std_logic lab=VSS}
N 1020 0 1060 0 {lab=VSS}
C {lab_pin.sym} 1060 0 2 0 {name=l23 sig_type=std_logic lab=VSS}
N 1020 30 1020 70 {lab=VSS}
C {lab_pin.sym} 1020 70 3 0 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1000 0 0 0 {name=QD2
model=npn13G2
spiceprefix=X
Nx=4
}
