* tis_rf without wiring, every rppd at postsim=1 as Magic writes them: four segments a side, w=4 um,
* l=0.85 um (a case written here)
.subckt tis_rf OUTP INP OUTN INN VSS
XRA1 OUTP a1 VSS rppd w=4u l=0.85u m=1 b=0 postsim=1
XRA2 a1 a2 VSS rppd w=4u l=0.85u m=1 b=0 postsim=1
XRA3 a2 a3 VSS rppd w=4u l=0.85u m=1 b=0 postsim=1
XRA4 a3 INP VSS rppd w=4u l=0.85u m=1 b=0 postsim=1
XRB1 OUTN b1 VSS rppd w=4u l=0.85u m=1 b=0 postsim=1
XRB2 b1 b2 VSS rppd w=4u l=0.85u m=1 b=0 postsim=1
XRB3 b2 b3 VSS rppd w=4u l=0.85u m=1 b=0 postsim=1
XRB4 b3 INN VSS rppd w=4u l=0.85u m=1 b=0 postsim=1
.ends
