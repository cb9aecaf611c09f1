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
L 4 0 60 0 80 {}
L 4 -60 -60 -60 -80 {}
L 4 -30 -60 -30 -80 {}
L 4 0 -60 0 -80 {}
L 4 30 -60 30 -80 {}
L 4 60 -60 60 -80 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=OUTP dir=inout sim_pinnumber=1}
B 5 97.5 -22.5 102.5 -17.5 {name=INP dir=inout sim_pinnumber=2}
B 5 -102.5 17.5 -97.5 22.5 {name=OUTN dir=inout sim_pinnumber=3}
B 5 97.5 17.5 102.5 22.5 {name=INN dir=inout sim_pinnumber=4}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout sim_pinnumber=5}
B 5 -62.5 -82.5 -57.5 -77.5 {name=RFT0 dir=in sim_pinnumber=6}
B 5 -32.5 -82.5 -27.5 -77.5 {name=RFT1 dir=in sim_pinnumber=7}
B 5 -2.5 -82.5 2.5 -77.5 {name=RFT2 dir=in sim_pinnumber=8}
B 5 27.5 -82.5 32.5 -77.5 {name=RFT3 dir=in sim_pinnumber=9}
B 5 57.5 -82.5 62.5 -77.5 {name=RFT4 dir=in sim_pinnumber=10}
T {OUTP} -75 -27.5 0 0 0.2 0.2 {}
T {INP} 75 -27.5 0 1 0.2 0.2 {}
T {OUTN} -75 12.5 0 0 0.2 0.2 {}
T {INN} 75 12.5 0 1 0.2 0.2 {}
T {VSS} -5 55 1 1 0.2 0.2 {}
T {RFT0} -65 -55 1 0 0.15 0.15 {}
T {RFT1} -35 -55 1 0 0.15 0.15 {}
T {RFT2} -5 -55 1 0 0.15 0.15 {}
T {RFT3} 25 -55 1 0 0.15 0.15 {}
T {RFT4} 55 -55 1 0 0.15 0.15 {}
T {@symname} 0 10 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 -110 0 0 0.2 0.2 {hcenter=true}
