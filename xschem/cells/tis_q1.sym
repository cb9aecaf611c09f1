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
L 4 -80 -100 80 -100 {}
L 4 80 -100 80 100 {}
L 4 80 100 -80 100 {}
L 4 -80 100 -80 -100 {}
L 4 -80 -60 -100 -60 {}
L 4 -80 -20 -100 -20 {}
L 4 -80 20 -100 20 {}
L 4 -80 60 -100 60 {}
L 4 80 -40 100 -40 {}
L 4 80 0 100 0 {}
L 4 80 40 100 40 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=XP dir=out sim_pinnumber=1}
B 5 -102.5 -22.5 -97.5 -17.5 {name=XN dir=out sim_pinnumber=2}
B 5 -102.5 17.5 -97.5 22.5 {name=CP dir=inout sim_pinnumber=3}
B 5 -102.5 57.5 -97.5 62.5 {name=CN dir=inout sim_pinnumber=4}
B 5 97.5 -42.5 102.5 -37.5 {name=VDD dir=inout sim_pinnumber=5}
B 5 97.5 -2.5 102.5 2.5 {name=VSS dir=inout sim_pinnumber=6}
B 5 97.5 37.5 102.5 42.5 {name=VN2 dir=in sim_pinnumber=7}
T {XP} -75 -67.5 0 0 0.2 0.2 {}
T {XN} -75 -27.5 0 0 0.2 0.2 {}
T {CP} -75 12.5 0 0 0.2 0.2 {}
T {CN} -75 52.5 0 0 0.2 0.2 {}
T {VDD} 75 -47.5 0 1 0.2 0.2 {}
T {VSS} 75 -7.5 0 1 0.2 0.2 {}
T {VN2} 75 32.5 0 1 0.2 0.2 {}
T {@symname} 0 -90 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 -120 0 0 0.2 0.2 {hcenter=true}
