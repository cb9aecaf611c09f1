* A TIS netlist whose .subckt has no .ends, written for the tests of benches/tisnet.py.
.subckt tis VDD VSS INP INN OUTP OUTN RFT0 RFT1 RFT2 RFT3 RFT4
xmp INP gp VSS VSS sg13_hv_nmos w=40u l=0.45u ng=8
xmn INN gn VSS VSS sg13_hv_nmos w=40u l=0.45u ng=8
