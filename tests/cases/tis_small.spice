* A small TIS in xschem's hierarchical form, written for the tests of benches/tisnet.py, dc.py and
* startup.py: M1 (one NMOS sink on each input), the PTAT core (diode xq1 driving the degenerated xq8), a
* diode stack whose emitters are off VSS, the Q0 pair and its tail, R_F with one trim switch a side, the
* Q2 followers and their NMOS sinks. It is parsed only, never simulated.
.subckt tis_ptat VDD VSS PB
xmpa na PB VDD VDD sg13_lv_pmos w=10u l=2u ng=2
xmpb PB PB VDD VDD sg13_lv_pmos w=10u l=2u ng=2
xrsa na NB VSS rppd w=1u l=57.7u b=0
xq1 NB NB VSS VSS npn13G2 Nx=1
xq8 nc8 NB ne8 VSS npn13G2 Nx=8
xrsb PB nc8 VSS rppd w=1u l=77u b=0
xrptat ne8 VSS VSS rppd w=2u l=10.64u b=0
.ends

.subckt tis_vref VDD VSS VREF
* diodes with their emitters off VSS are no PTAT core
xd1 VDD VDD n1 VSS npn13G2 Nx=1
xd2 n1 n1 VREF VSS npn13G2 Nx=1
.ends

.subckt tis_q0 CP CN INP INN VCM VSS
xqa CP INP VCM VSS npn13G2 Nx=2
xqb CN INN VCM VSS npn13G2 Nx=2
.ends

.subckt tis_tail VCM VG VSS
xmt VCM VG VSS VSS sg13_lv_nmos w=10u l=0.5u ng=2 m=160
.ends

.subckt tis_rf OUTP INP OUTN INN VSS RFT0
xra OUTP INP VSS rppd w=4u l=3.4u b=0
xrb OUTN INN VSS rppd w=4u l=3.4u b=0
* the trim switches sit on the inputs with their sources: MOS on INP and INN that are no M1
xtp OUTP RFT0 INP VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
xtn OUTN RFT0 INN VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
.ends

.subckt tis_m1 INP INN GP GN VSS
xmp INP GP VSS VSS sg13_hv_nmos w=40u l=0.45u ng=8
xmn INN GN VSS VSS sg13_hv_nmos
+ w=40u l=0.45u ng=8 ; a continued line with a trailing comment
.ends

.subckt tis VDD VSS INP INN OUTP OUTN RFT0 RFT1 RFT2 RFT3 RFT4
xptat VDD VSS pb tis_ptat
xvref VDD VSS vref tis_vref
xq0 xp xn INP INN vcm VSS tis_q0
xtail vcm vref VSS tis_tail
xrcp VDD xp VSS rppd w=8u l=2.9u b=0
xrcn VDD xn VSS rppd w=8u l=2.9u b=0
xq2p VDD xp OUTP VSS npn13G2 Nx=1
xq2n VDD xn OUTN VSS npn13G2 Nx=1
* the followers' sinks are NMOS on VSS that are no M1: their drains are on the outputs
xsp OUTP vref VSS VSS sg13_lv_nmos w=8u l=0.5u ng=2
xsn OUTN vref VSS VSS sg13_lv_nmos w=8u l=0.5u ng=2
xrf OUTP INP OUTN INN VSS RFT0 tis_rf
xm1 INP INN gp gn VSS tis_m1
xcdp gp VDD cap_cmim w=26u l=26u
xcdn gn VDD cap_cmim w=26u l=26u
.ends
