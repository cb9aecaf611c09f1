* The TIS's design netlist of its sizing runs ("clump: TIS design", section "The TIS at schematic level"), written for the end-to-end
* tests of benches/dc.py: the circuit of xschem/tis/tis.sch without the layout's dummies, the R_F trims inside tis_rf
* ---------------- PTAT core ----------------
.subckt tis_ptat VDD VSS PB
xmpa na PB VDD VDD sg13_lv_pmos w=10u l=2u ng=2
xmpb PB PB VDD VDD sg13_lv_pmos w=10u l=2u ng=2
xrsa na NB VSS rppd w=1u l=57.7u b=0
xrsb PB nc8 VSS rppd w=1u l=77u b=0
xq1 NB NB VSS VSS npn13G2 Nx=1
xq8a nc8 NB ne8 VSS npn13G2 Nx=1
xq8b nc8 NB ne8 VSS npn13G2 Nx=1
xq8c nc8 NB ne8 VSS npn13G2 Nx=1
xq8d nc8 NB ne8 VSS npn13G2 Nx=1
xq8e nc8 NB ne8 VSS npn13G2 Nx=1
xq8f nc8 NB ne8 VSS npn13G2 Nx=1
xq8g nc8 NB ne8 VSS npn13G2 Nx=1
xq8h nc8 NB ne8 VSS npn13G2 Nx=1
xrptat ne8 VSS VSS rppd w=2u l=10.64u b=0
* start-up: four long hv PMOS in series as a pull-up (each with its body on its source), an NMOS clamp, an injector from nc8 with its source on NB
xms1 s1 VSS VDD VDD sg13_hv_pmos w=0.3u l=10u ng=1
xms2 s2 VSS s1 s1 sg13_hv_pmos w=0.3u l=10u ng=1
xms6 s3 VSS s2 s2 sg13_hv_pmos w=0.3u l=10u ng=1
xms5 ss VSS s3 s3 sg13_hv_pmos w=0.3u l=10u ng=1
xms4 ss ss VSS VSS sg13_lv_nmos w=0.5u l=2u ng=1
xms3 nc8 ss NB VSS sg13_lv_nmos w=1u l=1u ng=1
.ends

* ---------------- bias ----------------
.subckt tis_bias VDD VSS PB VN2 DR VCM VG
* NMOS reference VN2 (small high-overdrive devices: Q2 sinks, Q1 bias sink, IDCC cascodes)
xmpn2 pn2 PB VDD VDD sg13_lv_pmos w=10u l=2u ng=2
xrln2 pn2 VN2 VSS rppd w=1u l=60u b=0
xmnr2 VN2 VN2 VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1
* tail gate VG: a diode MD fed by 1.15 units, trimmed by MTRIM (a copy of the trim amplifier's DR-side
* current) so that the replica MR in tis_tail, whose drain DR is held at VCM, carries one unit
xmpd pd PB VDD VDD sg13_lv_pmos w=11.5u l=2u ng=2
xrld pd VG VSS rppd w=1u l=90u b=0
xmd VG VG VSS VSS sg13_lv_nmos w=10u l=0.5u ng=2
xmtrim VG tg VSS VSS sg13_lv_nmos w=10u l=0.5u ng=2
* replica current into DR; DR's capacitor is the regulation loop's dominant pole
xmpr pr PB VDD VDD sg13_lv_pmos w=10u l=2u ng=2
xrlr pr DR VSS rppd w=1u l=100u b=0
xcdr VDD DR VDD VDD sg13_hv_pmos w=20u l=20u ng=1
* trim amplifier: PMOS pair (bodies on their source) comparing DR with VCM, diode loads
xmpt st PB VDD VDD sg13_lv_pmos w=2.5u l=2u ng=1
xlst s3 s3 st st sg13_lv_pmos w=4u l=2u ng=1
xmp1 dl VCM s3 s3 sg13_lv_pmos w=8u l=1u ng=2
xmp2 tg DR s3 s3 sg13_lv_pmos w=8u l=1u ng=2
xmn1 dl dl VSS VSS sg13_lv_nmos w=10u l=0.5u ng=2
xmn2 tg tg VSS VSS sg13_lv_nmos w=10u l=0.5u ng=2
.ends

* ---------------- tail: tail units, one reference unit, Vref sink units ----------------
.subckt tis_tail VCM DR VREF VG VSS
xmt VCM VG VSS VSS sg13_lv_nmos w=10u l=0.5u ng=2 m=160
xmr DR VG VSS VSS sg13_lv_nmos w=10u l=0.5u ng=2 m=1
xms VREF VG VSS VSS sg13_lv_nmos w=10u l=0.5u ng=2 m=8
.ends

* ---------------- Vref ----------------
.subckt tis_vref VDD VSS VREF
xd1 VDD VDD n1 VSS npn13G2 Nx=1
xd2 n1 n1 n2 VSS npn13G2 Nx=1
* R1: 20 segments of R_F's rppd (w = 4 um, l = 0.85 um); VREF is the last segment's end
xr1_1 n2 r1 VSS rppd w=4u l=0.85u b=0
xr1_2 r1 r2 VSS rppd w=4u l=0.85u b=0
xr1_3 r2 r3 VSS rppd w=4u l=0.85u b=0
xr1_4 r3 r4 VSS rppd w=4u l=0.85u b=0
xr1_5 r4 r5 VSS rppd w=4u l=0.85u b=0
xr1_6 r5 r6 VSS rppd w=4u l=0.85u b=0
xr1_7 r6 r7 VSS rppd w=4u l=0.85u b=0
xr1_8 r7 r8 VSS rppd w=4u l=0.85u b=0
xr1_9 r8 r9 VSS rppd w=4u l=0.85u b=0
xr1_10 r9 r10 VSS rppd w=4u l=0.85u b=0
xr1_11 r10 r11 VSS rppd w=4u l=0.85u b=0
xr1_12 r11 r12 VSS rppd w=4u l=0.85u b=0
xr1_13 r12 r13 VSS rppd w=4u l=0.85u b=0
xr1_14 r13 r14 VSS rppd w=4u l=0.85u b=0
xr1_15 r14 r15 VSS rppd w=4u l=0.85u b=0
xr1_16 r15 r16 VSS rppd w=4u l=0.85u b=0
xr1_17 r16 r17 VSS rppd w=4u l=0.85u b=0
xr1_18 r17 r18 VSS rppd w=4u l=0.85u b=0
xr1_19 r18 r19 VSS rppd w=4u l=0.85u b=0
xr1_20 r19 VREF VSS rppd w=4u l=0.85u b=0
.ends

* ---------------- Q0 pair ----------------
.subckt tis_q0 CP CN INP INN VCM VSS
xqa1 CP INP VCM VSS npn13G2 Nx=2
xqa2 CP INP VCM VSS npn13G2 Nx=2
xqb1 CN INN VCM VSS npn13G2 Nx=2
xqb2 CN INN VCM VSS npn13G2 Nx=2
.ends

* ---------------- Q1 cascodes and base bias ----------------
.subckt tis_q1 XP XN CP CN VDD VSS VN2
xqa1 XP vb1 CP VSS npn13G2 Nx=2
xqa2 XP vb1 CP VSS npn13G2 Nx=2
xqb1 XN vb1 CN VSS npn13G2 Nx=2
xqb2 XN vb1 CN VSS npn13G2 Nx=2
xrb VDD vb1 VSS rppd w=2u l=14.8u b=0
xdb vb1 vb1 nb3 VSS npn13G2 Nx=1
xrb2 nb3 nb2 VSS rppd w=2u l=10u b=0
xmb nb2 VN2 VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1
xcb vb1 VSS cap_cmim w=20u l=20u
.ends

* ---------------- RC1 ----------------
.subckt tis_rc1 XP XN VDD VSS
xrp VDD XP VSS rppd w=8u l=2.9u b=0
xrn VDD XN VSS rppd w=8u l=2.9u b=0
.ends

* ---------------- Q2 followers and sinks ----------------
.subckt tis_q2 XP XN OUTP OUTN VDD VSS VN2
xqp VDD XP OUTP VSS npn13G2 Nx=1
xqn VDD XN OUTN VSS npn13G2 Nx=1
xmp OUTP VN2 VSS VSS sg13_lv_nmos w=8u l=0.5u ng=2
xmn OUTN VN2 VSS VSS sg13_lv_nmos w=8u l=0.5u ng=2
.ends

* ---------------- R_F with trims ----------------
.subckt tis_rf OUTP INP OUTN INN VSS RFT0 RFT1 RFT2 RFT3 RFT4
xra1 OUTP rfp1 VSS rppd w=4u l=0.85u b=0
xra2 rfp1 rfp2 VSS rppd w=4u l=0.85u b=0
xra3 rfp2 rfp3 VSS rppd w=4u l=0.85u b=0
xra4 rfp3 INP VSS rppd w=4u l=0.85u b=0
xrb1 OUTN rfn1 VSS rppd w=4u l=0.85u b=0
xrb2 rfn1 rfn2 VSS rppd w=4u l=0.85u b=0
xrb3 rfn2 rfn3 VSS rppd w=4u l=0.85u b=0
xrb4 rfn3 INN VSS rppd w=4u l=0.85u b=0
xtp0 OUTP RFT0 INP VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
xtp1 OUTP RFT1 INP VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
xtp2 OUTP RFT2 INP VSS sg13_hv_nmos w=1.2u l=0.45u ng=1
xtp3 OUTP RFT3 INP VSS sg13_hv_nmos w=2.4u l=0.45u ng=2
xtp4 OUTP RFT4 INP VSS sg13_hv_nmos w=4.8u l=0.45u ng=4
xtn0 OUTN RFT0 INN VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
xtn1 OUTN RFT1 INN VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
xtn2 OUTN RFT2 INN VSS sg13_hv_nmos w=1.2u l=0.45u ng=1
xtn3 OUTN RFT3 INN VSS sg13_hv_nmos w=2.4u l=0.45u ng=2
xtn4 OUTN RFT4 INN VSS sg13_hv_nmos w=4.8u l=0.45u ng=4
.ends

* ---------------- M1 ----------------
.subckt tis_m1 INP INN GP GN VSS
xmp INP GP VSS VSS sg13_hv_nmos w=40u l=0.45u ng=8
xmn INN GN VSS VSS sg13_hv_nmos w=40u l=0.45u ng=8
.ends

* ---------------- RD1 ----------------
.subckt tis_rd1 OUTP OUTN SP SN VSS
xrp OUTP SP VSS rhigh w=0.5u l=11u b=0
xrn OUTN SN VSS rhigh w=0.5u l=11u b=0
.ends

* ---------------- CD1 ----------------
.subckt tis_cd1 GP GN VDD
xcp GP VDD cap_cmim w=26u l=26u
xcn GN VDD cap_cmim w=26u l=26u
.ends

* ---------------- IDCC amplifier ----------------
.subckt tis_idcc_amp SP SN VCM VREF GP GN PB VN2 VDD VSS
* PMOS tails from the core's mirror: main pair, and the CMFB pair behind a PMOS level shift
xmt1 ptail1 PB VDD VDD sg13_lv_pmos w=1u l=8u ng=1
xmt2 pt2 PB VDD VDD sg13_lv_pmos w=1u l=8u ng=1
xls2 ptail2 ptail2 pt2 pt2 sg13_lv_pmos w=1u l=4u ng=1
* main pair: SP (from OUTP) drives GP
xm1 GP SP ptail1 ptail1 sg13_lv_pmos w=4u l=10u ng=1
xm2 GN SN ptail1 ptail1 sg13_lv_pmos w=4u l=10u ng=1
* cascoded NMOS loads, set by the CMFB
xm3c GP VN2 c3 VSS sg13_lv_nmos w=1u l=2u ng=1
xm4c GN VN2 c4 VSS sg13_lv_nmos w=1u l=2u ng=1
xm3 c3 vcmfb VSS VSS sg13_lv_nmos w=1u l=20u ng=1
xm4 c4 vcmfb VSS VSS sg13_lv_nmos w=1u l=20u ng=1
* CMFB: the VCM side drives the loads' diode
xm5 vcmfb VCM ptail2 ptail2 sg13_lv_pmos w=4u l=4u ng=1
xm6 dmp VREF ptail2 ptail2 sg13_lv_pmos w=4u l=4u ng=1
xm7c vcmfb VN2 c7 VSS sg13_lv_nmos w=1u l=2u ng=1
xm7 c7 vcmfb VSS VSS sg13_lv_nmos w=1u l=20u ng=1
xm8 dmp dmp VSS VSS sg13_lv_nmos w=1u l=20u ng=1
.ends

* ---------------- the block ----------------
.subckt tis VDD VSS INP INN OUTP OUTN RFT0 RFT1 RFT2 RFT3 RFT4
xptat VDD VSS pb tis_ptat
xbias VDD VSS pb vn2 dr vcm vg tis_bias
xtail vcm dr vref vg VSS tis_tail
xvref VDD VSS vref tis_vref
xq0 cp cn INP INN vcm VSS tis_q0
xq1 xp xn cp cn VDD VSS vn2 tis_q1
xrc1 xp xn VDD VSS tis_rc1
xq2 xp xn OUTP OUTN VDD VSS vn2 tis_q2
xrf OUTP INP OUTN INN VSS RFT0 RFT1 RFT2 RFT3 RFT4 tis_rf
xm1 INP INN gp gn VSS tis_m1
xrd1 OUTP OUTN sp sn VSS tis_rd1
xcd1 gp gn VDD tis_cd1
xamp sp sn vcm vref gp gn pb vn2 VDD VSS tis_idcc_amp
.ends
