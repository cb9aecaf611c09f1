* tis_rf as xschem writes it from xschem/cells/tis_rf.sch: R_F of both sides with five trim switches a side
.subckt tis_rf OUTP INP OUTN INN VSS RFT0 RFT1 RFT2 RFT3 RFT4
XRA1 OUTP RFP1 VSS rppd w=4u l=0.96u m=1 b=0
XRA2 RFP1 RFP2 VSS rppd w=4u l=0.96u m=1 b=0
XRA3 RFP2 RFP3 VSS rppd w=4u l=0.96u m=1 b=0
XRA4 RFP3 INP VSS rppd w=4u l=0.96u m=1 b=0
XRB1 OUTN RFN1 VSS rppd w=4u l=0.96u m=1 b=0
XRB2 RFN1 RFN2 VSS rppd w=4u l=0.96u m=1 b=0
XRB3 RFN2 RFN3 VSS rppd w=4u l=0.96u m=1 b=0
XRB4 RFN3 INN VSS rppd w=4u l=0.96u m=1 b=0
XRD1 VSS VSS VSS rppd w=4u l=0.96u m=1 b=0
XRD2 VSS VSS VSS rppd w=4u l=0.96u m=1 b=0
XRD3 VSS VSS VSS rppd w=4u l=0.96u m=1 b=0
XRD4 VSS VSS VSS rppd w=4u l=0.96u m=1 b=0
XRD5 VSS VSS VSS rppd w=4u l=0.96u m=1 b=0
XTP0 OUTP RFT0 INP VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XTP1 OUTP RFT1 INP VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
XTP2 OUTP RFT2 INP VSS sg13_hv_nmos w=1.2u l=0.45u ng=1 m=1
XTP3 OUTP RFT3 INP VSS sg13_hv_nmos w=2.4u l=0.45u ng=2 m=1
XTP4 OUTP RFT4 INP VSS sg13_hv_nmos w=4.8u l=0.45u ng=4 m=1
XTN0 OUTN RFT0 INN VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XTN1 OUTN RFT1 INN VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
XTN2 OUTN RFT2 INN VSS sg13_hv_nmos w=1.2u l=0.45u ng=1 m=1
XTN3 OUTN RFT3 INN VSS sg13_hv_nmos w=2.4u l=0.45u ng=2 m=1
XTN4 OUTN RFT4 INN VSS sg13_hv_nmos w=4.8u l=0.45u ng=4 m=1
.ends
