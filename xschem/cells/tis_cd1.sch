v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -320 -100 0 0 {name=p1 lab=GP}
C {iopin.sym} -320 -60 0 0 {name=p2 lab=GN}
C {iopin.sym} -320 -20 0 0 {name=p3 lab=VDD}
N 0 -30 0 -70 {lab=GP}
C {lab_pin.sym} 0 -70 1 0 {name=l1 sig_type=std_logic lab=GP}
N 0 30 0 70 {lab=VDD}
C {lab_pin.sym} 0 70 3 0 {name=l2 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CP
model=cap_cmim
w=25.455u
l=25.455u
m=2
spiceprefix=X
}
N 260 -30 260 -70 {lab=GN}
C {lab_pin.sym} 260 -70 1 0 {name=l3 sig_type=std_logic lab=GN}
N 260 30 260 70 {lab=VDD}
C {lab_pin.sym} 260 70 3 0 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 260 0 0 0 {name=CN
model=cap_cmim
w=25.455u
l=25.455u
m=2
spiceprefix=X
}
T {CD1 of the TIS: CP from GP to VDD, CN from GN to VDD (cap_cmim), each two units of 25.455 um square
(1296 um2 of plate, as one 36 um square), drawn as a 2 x 2 common-centroid array.} -340 280 0 0 0.3 0.3 {}
