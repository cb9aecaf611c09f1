* tis_rf without wiring plus capacitors of known size (a case written here): 10 fF from side P's first
* link to side N's, 2 fF from side P's second link to VSS, and a floating net (as Magic writes an rppd
* body) on 1 fF to side P's third link and 1 fF to VSS
.subckt tis_rf OUTP INP OUTN INN VSS
XRA1 OUTP a1 VSS rppd w=4u l=0.85u m=1 b=0
XRA2 a1 a2 VSS rppd w=4u l=0.85u m=1 b=0
XRA3 a2 a3 VSS rppd w=4u l=0.85u m=1 b=0
XRA4 a3 INP VSS rppd w=4u l=0.85u m=1 b=0
XRB1 OUTN b1 VSS rppd w=4u l=0.85u m=1 b=0
XRB2 b1 b2 VSS rppd w=4u l=0.85u m=1 b=0
XRB3 b2 b3 VSS rppd w=4u l=0.85u m=1 b=0
XRB4 b3 INN VSS rppd w=4u l=0.85u m=1 b=0
Cw0 a1 b1 10f
Cw1 a2 VSS 2f
Cw2 a3 body 1f
Cw3 body VSS 1f
Rfloat0 body 0 1e15
.ends
