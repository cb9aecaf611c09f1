* A garbled TIS netlist, written for the tests of benches/tisnet.py: the M1 line is cut off after its gate.
.subckt tis VDD VSS INP INN OUTP OUTN RFT0 RFT1 RFT2 RFT3 RFT4
xq1 nb nb VSS VSS npn13G2 Nx=1
xmp INP gp
.ends
