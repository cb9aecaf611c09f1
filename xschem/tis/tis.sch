v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -500 -100 0 0 {name=p1 lab=VDD}
C {iopin.sym} -500 -60 0 0 {name=p2 lab=VSS}
C {iopin.sym} -500 -20 0 0 {name=p3 lab=INP}
C {iopin.sym} -500 20 0 0 {name=p4 lab=INN}
C {opin.sym} -500 60 0 0 {name=p5 lab=OUTP}
C {opin.sym} -500 100 0 0 {name=p6 lab=OUTN}
C {ipin.sym} -500 140 0 0 {name=p7 lab=RFT0}
C {ipin.sym} -500 180 0 0 {name=p8 lab=RFT1}
C {ipin.sym} -500 220 0 0 {name=p9 lab=RFT2}
C {ipin.sym} -500 260 0 0 {name=p10 lab=RFT3}
C {ipin.sym} -500 300 0 0 {name=p11 lab=RFT4}
N -100 -20 -140 -20 {lab=VDD}
C {lab_pin.sym} -140 -20 0 0 {name=l1 sig_type=std_logic lab=VDD}
N -100 20 -140 20 {lab=VSS}
C {lab_pin.sym} -140 20 0 0 {name=l2 sig_type=std_logic lab=VSS}
N 100 0 140 0 {lab=pb}
C {lab_pin.sym} 140 0 2 0 {name=l3 sig_type=std_logic lab=pb}
C {cells/tis_ptat.sym} 0 0 0 0 {name=XPTAT}
N 500 -60 460 -60 {lab=VDD}
C {lab_pin.sym} 460 -60 0 0 {name=l4 sig_type=std_logic lab=VDD}
N 500 -20 460 -20 {lab=VSS}
C {lab_pin.sym} 460 -20 0 0 {name=l5 sig_type=std_logic lab=VSS}
N 500 20 460 20 {lab=pb}
C {lab_pin.sym} 460 20 0 0 {name=l6 sig_type=std_logic lab=pb}
N 500 60 460 60 {lab=vn2}
C {lab_pin.sym} 460 60 0 0 {name=l7 sig_type=std_logic lab=vn2}
N 700 -40 740 -40 {lab=dr}
C {lab_pin.sym} 740 -40 2 0 {name=l8 sig_type=std_logic lab=dr}
N 700 0 740 0 {lab=vcm}
C {lab_pin.sym} 740 0 2 0 {name=l9 sig_type=std_logic lab=vcm}
N 700 40 740 40 {lab=vg}
C {lab_pin.sym} 740 40 2 0 {name=l10 sig_type=std_logic lab=vg}
C {cells/tis_bias.sym} 600 0 0 0 {name=XBIAS}
N 1100 -40 1060 -40 {lab=vcm}
C {lab_pin.sym} 1060 -40 0 0 {name=l11 sig_type=std_logic lab=vcm}
N 1100 0 1060 0 {lab=dr}
C {lab_pin.sym} 1060 0 0 0 {name=l12 sig_type=std_logic lab=dr}
N 1100 40 1060 40 {lab=vref}
C {lab_pin.sym} 1060 40 0 0 {name=l13 sig_type=std_logic lab=vref}
N 1300 -20 1340 -20 {lab=vg}
C {lab_pin.sym} 1340 -20 2 0 {name=l14 sig_type=std_logic lab=vg}
N 1300 20 1340 20 {lab=VSS}
C {lab_pin.sym} 1340 20 2 0 {name=l15 sig_type=std_logic lab=VSS}
C {cells/tis_tail.sym} 1200 0 0 0 {name=XTAIL}
N 1700 -20 1660 -20 {lab=VDD}
C {lab_pin.sym} 1660 -20 0 0 {name=l16 sig_type=std_logic lab=VDD}
N 1700 20 1660 20 {lab=VSS}
C {lab_pin.sym} 1660 20 0 0 {name=l17 sig_type=std_logic lab=VSS}
N 1900 0 1940 0 {lab=vref}
C {lab_pin.sym} 1940 0 2 0 {name=l18 sig_type=std_logic lab=vref}
C {cells/tis_vref.sym} 1800 0 0 0 {name=XVREF}
N 100 480 140 480 {lab=cp}
C {lab_pin.sym} 140 480 2 0 {name=l19 sig_type=std_logic lab=cp}
N 100 520 140 520 {lab=cn}
C {lab_pin.sym} 140 520 2 0 {name=l20 sig_type=std_logic lab=cn}
N -100 480 -140 480 {lab=INP}
C {lab_pin.sym} -140 480 0 0 {name=l21 sig_type=std_logic lab=INP}
N -100 520 -140 520 {lab=INN}
C {lab_pin.sym} -140 520 0 0 {name=l22 sig_type=std_logic lab=INN}
N -20 580 -20 620 {lab=vcm}
C {lab_pin.sym} -20 620 3 0 {name=l23 sig_type=std_logic lab=vcm}
N 20 580 20 620 {lab=VSS}
C {lab_pin.sym} 20 620 3 0 {name=l24 sig_type=std_logic lab=VSS}
C {cells/tis_q0.sym} 0 500 0 0 {name=XQ0}
N 500 440 460 440 {lab=xp}
C {lab_pin.sym} 460 440 0 0 {name=l25 sig_type=std_logic lab=xp}
N 500 480 460 480 {lab=xn}
C {lab_pin.sym} 460 480 0 0 {name=l26 sig_type=std_logic lab=xn}
N 500 520 460 520 {lab=cp}
C {lab_pin.sym} 460 520 0 0 {name=l27 sig_type=std_logic lab=cp}
N 500 560 460 560 {lab=cn}
C {lab_pin.sym} 460 560 0 0 {name=l28 sig_type=std_logic lab=cn}
N 700 460 740 460 {lab=VDD}
C {lab_pin.sym} 740 460 2 0 {name=l29 sig_type=std_logic lab=VDD}
N 700 500 740 500 {lab=VSS}
C {lab_pin.sym} 740 500 2 0 {name=l30 sig_type=std_logic lab=VSS}
N 700 540 740 540 {lab=vn2}
C {lab_pin.sym} 740 540 2 0 {name=l31 sig_type=std_logic lab=vn2}
C {cells/tis_q1.sym} 600 500 0 0 {name=XQ1}
N 1100 480 1060 480 {lab=xp}
C {lab_pin.sym} 1060 480 0 0 {name=l32 sig_type=std_logic lab=xp}
N 1100 520 1060 520 {lab=xn}
C {lab_pin.sym} 1060 520 0 0 {name=l33 sig_type=std_logic lab=xn}
N 1300 480 1340 480 {lab=VDD}
C {lab_pin.sym} 1340 480 2 0 {name=l34 sig_type=std_logic lab=VDD}
N 1300 520 1340 520 {lab=VSS}
C {lab_pin.sym} 1340 520 2 0 {name=l35 sig_type=std_logic lab=VSS}
C {cells/tis_rc1.sym} 1200 500 0 0 {name=XRC1}
N 1700 440 1660 440 {lab=xp}
C {lab_pin.sym} 1660 440 0 0 {name=l36 sig_type=std_logic lab=xp}
N 1700 480 1660 480 {lab=xn}
C {lab_pin.sym} 1660 480 0 0 {name=l37 sig_type=std_logic lab=xn}
N 1700 520 1660 520 {lab=OUTP}
C {lab_pin.sym} 1660 520 0 0 {name=l38 sig_type=std_logic lab=OUTP}
N 1700 560 1660 560 {lab=OUTN}
C {lab_pin.sym} 1660 560 0 0 {name=l39 sig_type=std_logic lab=OUTN}
N 1900 460 1940 460 {lab=VDD}
C {lab_pin.sym} 1940 460 2 0 {name=l40 sig_type=std_logic lab=VDD}
N 1900 500 1940 500 {lab=VSS}
C {lab_pin.sym} 1940 500 2 0 {name=l41 sig_type=std_logic lab=VSS}
N 1900 540 1940 540 {lab=vn2}
C {lab_pin.sym} 1940 540 2 0 {name=l42 sig_type=std_logic lab=vn2}
C {cells/tis_q2.sym} 1800 500 0 0 {name=XQ2}
N 500 960 460 960 {lab=INP}
C {lab_pin.sym} 460 960 0 0 {name=l53 sig_type=std_logic lab=INP}
N 500 1000 460 1000 {lab=INN}
C {lab_pin.sym} 460 1000 0 0 {name=l54 sig_type=std_logic lab=INN}
N 500 1040 460 1040 {lab=gp}
C {lab_pin.sym} 460 1040 0 0 {name=l55 sig_type=std_logic lab=gp}
N 700 980 740 980 {lab=gn}
C {lab_pin.sym} 740 980 2 0 {name=l56 sig_type=std_logic lab=gn}
N 700 1020 740 1020 {lab=VSS}
C {lab_pin.sym} 740 1020 2 0 {name=l57 sig_type=std_logic lab=VSS}
C {cells/tis_m1.sym} 600 1000 0 0 {name=XM1}
N 1100 960 1060 960 {lab=OUTP}
C {lab_pin.sym} 1060 960 0 0 {name=l58 sig_type=std_logic lab=OUTP}
N 1100 1000 1060 1000 {lab=OUTN}
C {lab_pin.sym} 1060 1000 0 0 {name=l59 sig_type=std_logic lab=OUTN}
N 1100 1040 1060 1040 {lab=sp}
C {lab_pin.sym} 1060 1040 0 0 {name=l60 sig_type=std_logic lab=sp}
N 1300 980 1340 980 {lab=sn}
C {lab_pin.sym} 1340 980 2 0 {name=l61 sig_type=std_logic lab=sn}
N 1300 1020 1340 1020 {lab=VSS}
C {lab_pin.sym} 1340 1020 2 0 {name=l62 sig_type=std_logic lab=VSS}
C {cells/tis_rd1.sym} 1200 1000 0 0 {name=XRD1}
N 1700 980 1660 980 {lab=gp}
C {lab_pin.sym} 1660 980 0 0 {name=l63 sig_type=std_logic lab=gp}
N 1700 1020 1660 1020 {lab=gn}
C {lab_pin.sym} 1660 1020 0 0 {name=l64 sig_type=std_logic lab=gn}
N 1900 1000 1940 1000 {lab=VDD}
C {lab_pin.sym} 1940 1000 2 0 {name=l65 sig_type=std_logic lab=VDD}
C {cells/tis_cd1.sym} 1800 1000 0 0 {name=XCD1}
N -100 1420 -140 1420 {lab=sp}
C {lab_pin.sym} -140 1420 0 0 {name=l66 sig_type=std_logic lab=sp}
N -100 1460 -140 1460 {lab=sn}
C {lab_pin.sym} -140 1460 0 0 {name=l67 sig_type=std_logic lab=sn}
N -100 1500 -140 1500 {lab=vcm}
C {lab_pin.sym} -140 1500 0 0 {name=l68 sig_type=std_logic lab=vcm}
N -100 1540 -140 1540 {lab=vref}
C {lab_pin.sym} -140 1540 0 0 {name=l69 sig_type=std_logic lab=vref}
N -100 1580 -140 1580 {lab=gp}
C {lab_pin.sym} -140 1580 0 0 {name=l70 sig_type=std_logic lab=gp}
N 100 1420 140 1420 {lab=gn}
C {lab_pin.sym} 140 1420 2 0 {name=l71 sig_type=std_logic lab=gn}
N 100 1460 140 1460 {lab=pb}
C {lab_pin.sym} 140 1460 2 0 {name=l72 sig_type=std_logic lab=pb}
N 100 1500 140 1500 {lab=vn2}
C {lab_pin.sym} 140 1500 2 0 {name=l73 sig_type=std_logic lab=vn2}
N 100 1540 140 1540 {lab=VDD}
C {lab_pin.sym} 140 1540 2 0 {name=l74 sig_type=std_logic lab=VDD}
N 100 1580 140 1580 {lab=VSS}
C {lab_pin.sym} 140 1580 2 0 {name=l75 sig_type=std_logic lab=VSS}
C {cells/tis_idcc_amp.sym} 0 1500 0 0 {name=XAMP}
T {The TIS block: one instance per cell, nets as in .subckt tis of the frozen design netlist.
Cell symbols are referenced as cells/CELL.sym (xschem/netlists.mk puts xschem/ on XSCHEM_LIBRARY_PATH).} -520 2000 0 0 0.3 0.3 {}
N 2900 1380 2860 1380 {lab=OUTP}
C {lab_pin.sym} 2860 1380 0 0 {name=l76 sig_type=std_logic lab=OUTP}
N 3100 1380 3140 1380 {lab=INP}
C {lab_pin.sym} 3140 1380 2 0 {name=l77 sig_type=std_logic lab=INP}
N 2900 1420 2860 1420 {lab=OUTN}
C {lab_pin.sym} 2860 1420 0 0 {name=l78 sig_type=std_logic lab=OUTN}
N 3100 1420 3140 1420 {lab=INN}
C {lab_pin.sym} 3140 1420 2 0 {name=l79 sig_type=std_logic lab=INN}
N 3000 1480 3000 1520 {lab=VSS}
C {lab_pin.sym} 3000 1520 3 0 {name=l80 sig_type=std_logic lab=VSS}
N 2940 1320 2940 1280 {lab=RFT0}
C {lab_pin.sym} 2940 1280 1 0 {name=l48 sig_type=std_logic lab=RFT0}
N 2970 1320 2970 1280 {lab=RFT1}
C {lab_pin.sym} 2970 1280 1 0 {name=l49 sig_type=std_logic lab=RFT1}
N 3000 1320 3000 1280 {lab=RFT2}
C {lab_pin.sym} 3000 1280 1 0 {name=l50 sig_type=std_logic lab=RFT2}
N 3030 1320 3030 1280 {lab=RFT3}
C {lab_pin.sym} 3030 1280 1 0 {name=l51 sig_type=std_logic lab=RFT3}
N 3060 1320 3060 1280 {lab=RFT4}
C {lab_pin.sym} 3060 1280 1 0 {name=l52 sig_type=std_logic lab=RFT4}
C {cells/tis_rf.sym} 3000 1400 0 0 {name=XRF}
N 2900 1680 2860 1680 {lab=OUTP}
C {lab_pin.sym} 2860 1680 0 0 {name=l81 sig_type=std_logic lab=OUTP}
N 3100 1680 3140 1680 {lab=INP}
C {lab_pin.sym} 3140 1680 2 0 {name=l82 sig_type=std_logic lab=INP}
N 2900 1720 2860 1720 {lab=OUTN}
C {lab_pin.sym} 2860 1720 0 0 {name=l83 sig_type=std_logic lab=OUTN}
N 3100 1720 3140 1720 {lab=INN}
C {lab_pin.sym} 3140 1720 2 0 {name=l84 sig_type=std_logic lab=INN}
C {cells/tis_cf.sym} 3000 1700 0 0 {name=XCF}
