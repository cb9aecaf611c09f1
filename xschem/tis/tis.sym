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
L 4 -80 -160 80 -160 {}
L 4 80 -160 80 160 {}
L 4 80 160 -80 160 {}
L 4 -80 160 -80 -160 {}
L 4 -80 -120 -100 -120 {}
L 4 -80 -80 -100 -80 {}
L 4 -80 -40 -100 -40 {}
L 4 -80 0 -100 0 {}
L 4 -80 40 -100 40 {}
L 4 -80 80 -100 80 {}
L 4 -80 120 -100 120 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
L 4 0 -160 0 -180 {}
L 4 0 160 0 180 {}
B 5 -2.5 -182.5 2.5 -177.5 {name=VDD dir=inout sim_pinnumber=1}
B 5 -2.5 177.5 2.5 182.5 {name=VSS dir=inout sim_pinnumber=2}
B 5 -102.5 -122.5 -97.5 -117.5 {name=INP dir=inout sim_pinnumber=3}
B 5 -102.5 -82.5 -97.5 -77.5 {name=INN dir=inout sim_pinnumber=4}
B 5 97.5 -22.5 102.5 -17.5 {name=OUTP dir=out sim_pinnumber=5}
B 5 97.5 17.5 102.5 22.5 {name=OUTN dir=out sim_pinnumber=6}
B 5 -102.5 -42.5 -97.5 -37.5 {name=RFT0 dir=in sim_pinnumber=7}
B 5 -102.5 -2.5 -97.5 2.5 {name=RFT1 dir=in sim_pinnumber=8}
B 5 -102.5 37.5 -97.5 42.5 {name=RFT2 dir=in sim_pinnumber=9}
B 5 -102.5 77.5 -97.5 82.5 {name=RFT3 dir=in sim_pinnumber=10}
B 5 -102.5 117.5 -97.5 122.5 {name=RFT4 dir=in sim_pinnumber=11}
T {INP} -75 -127.5 0 0 0.2 0.2 {}
T {INN} -75 -87.5 0 0 0.2 0.2 {}
T {RFT0} -75 -47.5 0 0 0.2 0.2 {}
T {RFT1} -75 -7.5 0 0 0.2 0.2 {}
T {RFT2} -75 32.5 0 0 0.2 0.2 {}
T {RFT3} -75 72.5 0 0 0.2 0.2 {}
T {RFT4} -75 112.5 0 0 0.2 0.2 {}
T {OUTP} 75 -27.5 0 1 0.2 0.2 {}
T {OUTN} 75 12.5 0 1 0.2 0.2 {}
T {VDD} -5 -155 1 0 0.2 0.2 {}
T {VSS} -5 155 1 1 0.2 0.2 {}
T {@symname} 0 -10 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 -210 0 0 0.2 0.2 {hcenter=true}
