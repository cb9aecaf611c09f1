* The small TIS of tis_small.spice as extraction writes it, written for the tests of benches/tisnet.py
* and dc.py (design review R1): one flat .subckt, devices renumbered X0 to X25, inner nets NET__*, INP
* split into INP and INP__label1xt0 and VSS into VSS and VSS__label2xt0 by wiring resistors, parasitic
* capacitors. M1's INP sink is X17, its drain on INP__label1xt0 and its source on VSS__label2xt0.
.subckt tis VDD VSS INP INN OUTP OUTN RFT0 RFT1 RFT2 RFT3 RFT4
X0 NET__1 NET__0 VDD VDD sg13_lv_pmos w=10u l=2u ng=2
X1 NET__0 NET__0 VDD VDD sg13_lv_pmos w=10u l=2u ng=2
X2 NET__1 NET__2 VSS rppd w=1u l=57.7u b=0
X3 NET__2 NET__2 VSS__label2xt0 VSS npn13G2 Nx=1
X4 NET__3 NET__2 NET__4 VSS npn13G2 Nx=8
X5 NET__0 NET__3 VSS rppd w=1u l=77u b=0
X6 NET__4 VSS__label2xt0 VSS rppd w=2u l=10.64u b=0
X7 VDD VDD NET__5 VSS npn13G2 Nx=1
X8 NET__5 NET__5 NET__6 VSS npn13G2 Nx=1
X9 NET__7 INP NET__8 VSS npn13G2 Nx=2
X10 NET__9 INN NET__8 VSS npn13G2 Nx=2
X11 NET__8 NET__6 VSS VSS sg13_lv_nmos w=10u l=0.5u ng=2 m=160
X12 VDD NET__7 VSS rppd w=8u l=2.9u b=0
X13 VDD NET__9 VSS rppd w=8u l=2.9u b=0
X14 VDD NET__7 OUTP VSS npn13G2 Nx=1
X15 VDD NET__9 OUTN VSS npn13G2 Nx=1
X16 OUTP NET__6 VSS VSS sg13_lv_nmos w=8u l=0.5u ng=2
X17 INP__label1xt0 NET__10 VSS__label2xt0 VSS sg13_hv_nmos w=40u l=0.45u ng=8
X18 OUTN NET__6 VSS VSS sg13_lv_nmos w=8u l=0.5u ng=2
X19 OUTP INP VSS rppd w=4u l=3.4u b=0
X20 OUTN INN VSS rppd w=4u l=3.4u b=0
X21 OUTP RFT0 INP__label1xt0 VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
X22 OUTN RFT0 INN VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
X23 INN NET__11 VSS VSS sg13_hv_nmos w=40u l=0.45u ng=8
X24 NET__10 VDD cap_cmim w=26u l=26u
X25 NET__11 VDD cap_cmim w=26u l=26u
Rw1 INP INP__label1xt0 1.98
Rw2 VSS VSS__label2xt0 0.52
C0 INP VSS 1.2f
C1 NET__8 VSS 3.4f
.ends
