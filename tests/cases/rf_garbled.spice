* a garbled netlist (a case written here)
.subckt tis_rf OUTP INP OUTN INN VSS
XRA1 OUTP INP VSS rppd w=4u l=
