v {xschem version=3.4.7 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
L 4 -80 -40 -100 -40 {}
L 4 -80 0 -100 0 {}
L 4 -80 40 -100 40 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=VCM dir=inout sim_pinnumber=1}
B 5 -102.5 -2.5 -97.5 2.5 {name=DR dir=inout sim_pinnumber=2}
B 5 -102.5 37.5 -97.5 42.5 {name=VREF dir=inout sim_pinnumber=3}
B 5 97.5 -22.5 102.5 -17.5 {name=VG dir=in sim_pinnumber=4}
B 5 97.5 17.5 102.5 22.5 {name=VSS dir=inout sim_pinnumber=5}
T {VCM} -75 -47.5 0 0 0.2 0.2 {}
T {DR} -75 -7.5 0 0 0.2 0.2 {}
T {VREF} -75 32.5 0 0 0.2 0.2 {}
T {VG} 75 -27.5 0 1 0.2 0.2 {}
T {VSS} 75 12.5 0 1 0.2 0.2 {}
T {@symname} 0 -70 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 -100 0 0 0.2 0.2 {hcenter=true}
