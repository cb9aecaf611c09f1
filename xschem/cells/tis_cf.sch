v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -320 -100 0 0 {name=p1 lab=OUTP}
C {iopin.sym} -320 -60 0 0 {name=p2 lab=INP}
C {iopin.sym} -320 -20 0 0 {name=p3 lab=OUTN}
C {iopin.sym} -320 20 0 0 {name=p4 lab=INN}
N 0 -30 0 -70 {lab=INP}
C {lab_pin.sym} 0 -70 1 0 {name=l1 sig_type=std_logic lab=INP}
N 0 30 0 70 {lab=OUTP}
C {lab_pin.sym} 0 70 3 0 {name=l2 sig_type=std_logic lab=OUTP}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CFP
model=cap_cmim
w=1.2u
l=1.2u
m=1
spiceprefix=X
}
N 260 -30 260 -70 {lab=INN}
C {lab_pin.sym} 260 -70 1 0 {name=l3 sig_type=std_logic lab=INN}
N 260 30 260 70 {lab=OUTN}
C {lab_pin.sym} 260 70 3 0 {name=l4 sig_type=std_logic lab=OUTN}
C {sg13g2_pr/cap_cmim.sym} 260 0 0 0 {name=CFN
model=cap_cmim
w=1.2u
l=1.2u
m=1
spiceprefix=X
}
T {C_F of the TIS: CFP across R_F from INP (top plate) to OUTP (bottom plate), CFN from INN to OUTN (cap_cmim, 1.2 um square, the
least MIM that the kit's rules allow above 1.3 um2). It damps the TIS loop's peaking, which Q0's Nx=3
raised to 2.43 dB at fast_hot ("clump: TIS design", section "Noise at slow_hot").} -340 280 0 0 0.3 0.3 {}
