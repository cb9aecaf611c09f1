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
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 4 -100 -20 -80 -20 {}
L 4 80 -20 100 -20 {}
L 4 -100 20 -80 20 {}
L 4 80 20 100 20 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=OUTP dir=inout sim_pinnumber=1}
B 5 97.5 -22.5 102.5 -17.5 {name=INP dir=inout sim_pinnumber=2}
B 5 -102.5 17.5 -97.5 22.5 {name=OUTN dir=inout sim_pinnumber=3}
B 5 97.5 17.5 102.5 22.5 {name=INN dir=inout sim_pinnumber=4}
T {OUTP} -75 -27.5 0 0 0.2 0.2 {}
T {INP} 75 -27.5 0 1 0.2 0.2 {}
T {OUTN} -75 12.5 0 0 0.2 0.2 {}
T {INN} 75 12.5 0 1 0.2 0.2 {}
T {@symname} 0 -50 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 -80 0 0 0.2 0.2 {hcenter=true}
