v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {R_F trim of the TIS: TPk from OUTP to INP and TNk from OUTN to INN, sg13_hv_nmos switches under RFTk
(k = 0..4; w = 0.3, 0.6, 1.2, 2.4, 4.8 um; ng = 1, 1, 1, 2, 4; l = 0.45 um), bodies on VSS. Each switch on
lowers R_F (tis_rf) by its channel conductance; the benches hold the code at 00000, every switch off.
Drawn into tis_rf with the own MOS devices (clump: architecture, section 5); a cell of its own until then.} -340 900 0 0 0.3 0.3 {}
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
N 20 490 20 450 {lab=OUTP}
C {lab_pin.sym} 20 450 1 0 {name=l19 sig_type=std_logic lab=OUTP}
N -20 520 -60 520 {lab=RFT0}
C {lab_pin.sym} -60 520 0 0 {name=l20 sig_type=std_logic lab=RFT0}
N 20 520 60 520 {lab=VSS}
C {lab_pin.sym} 60 520 2 0 {name=l21 sig_type=std_logic lab=VSS}
N 20 550 20 590 {lab=INP}
C {lab_pin.sym} 20 590 3 0 {name=l22 sig_type=std_logic lab=INP}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 520 0 0 {name=TP0 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 220 490 220 450 {lab=OUTP}
C {lab_pin.sym} 220 450 1 0 {name=l23 sig_type=std_logic lab=OUTP}
N 180 520 140 520 {lab=RFT1}
C {lab_pin.sym} 140 520 0 0 {name=l24 sig_type=std_logic lab=RFT1}
N 220 520 260 520 {lab=VSS}
C {lab_pin.sym} 260 520 2 0 {name=l25 sig_type=std_logic lab=VSS}
N 220 550 220 590 {lab=INP}
C {lab_pin.sym} 220 590 3 0 {name=l26 sig_type=std_logic lab=INP}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 520 0 0 {name=TP1 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 420 490 420 450 {lab=OUTP}
C {lab_pin.sym} 420 450 1 0 {name=l27 sig_type=std_logic lab=OUTP}
N 380 520 340 520 {lab=RFT2}
C {lab_pin.sym} 340 520 0 0 {name=l28 sig_type=std_logic lab=RFT2}
N 420 520 460 520 {lab=VSS}
C {lab_pin.sym} 460 520 2 0 {name=l29 sig_type=std_logic lab=VSS}
N 420 550 420 590 {lab=INP}
C {lab_pin.sym} 420 590 3 0 {name=l30 sig_type=std_logic lab=INP}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 520 0 0 {name=TP2 l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 620 490 620 450 {lab=OUTP}
C {lab_pin.sym} 620 450 1 0 {name=l31 sig_type=std_logic lab=OUTP}
N 580 520 540 520 {lab=RFT3}
C {lab_pin.sym} 540 520 0 0 {name=l32 sig_type=std_logic lab=RFT3}
N 620 520 660 520 {lab=VSS}
C {lab_pin.sym} 660 520 2 0 {name=l33 sig_type=std_logic lab=VSS}
N 620 550 620 590 {lab=INP}
C {lab_pin.sym} 620 590 3 0 {name=l34 sig_type=std_logic lab=INP}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 520 0 0 {name=TP3 l=0.45u w=2.4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 820 490 820 450 {lab=OUTP}
C {lab_pin.sym} 820 450 1 0 {name=l35 sig_type=std_logic lab=OUTP}
N 780 520 740 520 {lab=RFT4}
C {lab_pin.sym} 740 520 0 0 {name=l36 sig_type=std_logic lab=RFT4}
N 820 520 860 520 {lab=VSS}
C {lab_pin.sym} 860 520 2 0 {name=l37 sig_type=std_logic lab=VSS}
N 820 550 820 590 {lab=INP}
C {lab_pin.sym} 820 590 3 0 {name=l38 sig_type=std_logic lab=INP}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 520 0 0 {name=TP4 l=0.45u w=4.8u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
N 20 710 20 670 {lab=OUTN}
C {lab_pin.sym} 20 670 1 0 {name=l39 sig_type=std_logic lab=OUTN}
N -20 740 -60 740 {lab=RFT0}
C {lab_pin.sym} -60 740 0 0 {name=l40 sig_type=std_logic lab=RFT0}
N 20 740 60 740 {lab=VSS}
C {lab_pin.sym} 60 740 2 0 {name=l41 sig_type=std_logic lab=VSS}
N 20 770 20 810 {lab=INN}
C {lab_pin.sym} 20 810 3 0 {name=l42 sig_type=std_logic lab=INN}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 740 0 0 {name=TN0 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 220 710 220 670 {lab=OUTN}
C {lab_pin.sym} 220 670 1 0 {name=l43 sig_type=std_logic lab=OUTN}
N 180 740 140 740 {lab=RFT1}
C {lab_pin.sym} 140 740 0 0 {name=l44 sig_type=std_logic lab=RFT1}
N 220 740 260 740 {lab=VSS}
C {lab_pin.sym} 260 740 2 0 {name=l45 sig_type=std_logic lab=VSS}
N 220 770 220 810 {lab=INN}
C {lab_pin.sym} 220 810 3 0 {name=l46 sig_type=std_logic lab=INN}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 740 0 0 {name=TN1 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 420 710 420 670 {lab=OUTN}
C {lab_pin.sym} 420 670 1 0 {name=l47 sig_type=std_logic lab=OUTN}
N 380 740 340 740 {lab=RFT2}
C {lab_pin.sym} 340 740 0 0 {name=l48 sig_type=std_logic lab=RFT2}
N 420 740 460 740 {lab=VSS}
C {lab_pin.sym} 460 740 2 0 {name=l49 sig_type=std_logic lab=VSS}
N 420 770 420 810 {lab=INN}
C {lab_pin.sym} 420 810 3 0 {name=l50 sig_type=std_logic lab=INN}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 740 0 0 {name=TN2 l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 620 710 620 670 {lab=OUTN}
C {lab_pin.sym} 620 670 1 0 {name=l51 sig_type=std_logic lab=OUTN}
N 580 740 540 740 {lab=RFT3}
C {lab_pin.sym} 540 740 0 0 {name=l52 sig_type=std_logic lab=RFT3}
N 620 740 660 740 {lab=VSS}
C {lab_pin.sym} 660 740 2 0 {name=l53 sig_type=std_logic lab=VSS}
N 620 770 620 810 {lab=INN}
C {lab_pin.sym} 620 810 3 0 {name=l54 sig_type=std_logic lab=INN}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 740 0 0 {name=TN3 l=0.45u w=2.4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 820 710 820 670 {lab=OUTN}
C {lab_pin.sym} 820 670 1 0 {name=l55 sig_type=std_logic lab=OUTN}
N 780 740 740 740 {lab=RFT4}
C {lab_pin.sym} 740 740 0 0 {name=l56 sig_type=std_logic lab=RFT4}
N 820 740 860 740 {lab=VSS}
C {lab_pin.sym} 860 740 2 0 {name=l57 sig_type=std_logic lab=VSS}
N 820 770 820 810 {lab=INN}
C {lab_pin.sym} 820 810 3 0 {name=l58 sig_type=std_logic lab=INN}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 740 0 0 {name=TN4 l=0.45u w=4.8u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
