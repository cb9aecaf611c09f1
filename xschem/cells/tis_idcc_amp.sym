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
L 4 -80 -120 80 -120 {}
L 4 80 -120 80 120 {}
L 4 80 120 -80 120 {}
L 4 -80 120 -80 -120 {}
L 4 -80 -80 -100 -80 {}
L 4 -80 -40 -100 -40 {}
L 4 -80 0 -100 0 {}
L 4 -80 40 -100 40 {}
L 4 -80 80 -100 80 {}
L 4 80 -80 100 -80 {}
L 4 80 -40 100 -40 {}
L 4 80 0 100 0 {}
L 4 80 40 100 40 {}
L 4 80 80 100 80 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=SP dir=in sim_pinnumber=1}
B 5 -102.5 -42.5 -97.5 -37.5 {name=SN dir=in sim_pinnumber=2}
B 5 -102.5 -2.5 -97.5 2.5 {name=VCM dir=in sim_pinnumber=3}
B 5 -102.5 37.5 -97.5 42.5 {name=VREF dir=in sim_pinnumber=4}
B 5 -102.5 77.5 -97.5 82.5 {name=GP dir=out sim_pinnumber=5}
B 5 97.5 -82.5 102.5 -77.5 {name=GN dir=out sim_pinnumber=6}
B 5 97.5 -42.5 102.5 -37.5 {name=PB dir=in sim_pinnumber=7}
B 5 97.5 -2.5 102.5 2.5 {name=VN2 dir=in sim_pinnumber=8}
B 5 97.5 37.5 102.5 42.5 {name=VDD dir=inout sim_pinnumber=9}
B 5 97.5 77.5 102.5 82.5 {name=VSS dir=inout sim_pinnumber=10}
T {SP} -75 -87.5 0 0 0.2 0.2 {}
T {SN} -75 -47.5 0 0 0.2 0.2 {}
T {VCM} -75 -7.5 0 0 0.2 0.2 {}
T {VREF} -75 32.5 0 0 0.2 0.2 {}
T {GP} -75 72.5 0 0 0.2 0.2 {}
T {GN} 75 -87.5 0 1 0.2 0.2 {}
T {PB} 75 -47.5 0 1 0.2 0.2 {}
T {VN2} 75 -7.5 0 1 0.2 0.2 {}
T {VDD} 75 32.5 0 1 0.2 0.2 {}
T {VSS} 75 72.5 0 1 0.2 0.2 {}
T {@symname} 0 -110 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 -140 0 0 0.2 0.2 {hcenter=true}
