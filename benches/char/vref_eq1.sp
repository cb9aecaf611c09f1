Headroom stack and I_D,M1 by equation (1) at one corner, for a plain Vref divider and Vbe-tracking ones
* Equation (1) of the paper with Vcm = Vref:
*   I_D,M1 = (VDD - RC1*(Ib1/2 - Ib0) - Vbe,Q2 - Vref - Vbe,Q0) / R_F
* The headroom stack at an I_D,M1: Vcm = VDD - V_RC1 - Vbe,Q2 - I_D,M1*R_F - Vbe,Q0.
* Devices are the kit's at the corner (corner.inc); currents are ideal (the IREF mirrors exact),
* so the figures show what the devices and the Vref circuit do, not the mirrors.
* Bias: Ib1/2 = 4.5 mA, Ib0 = 0; Q0 VCE 0.8 V; Q2 at 1 mA, VCE 1.4 V.
* Q0 options: a = 2 units Nx=1 (2.25 mA per emitter), b = 2 units Nx=2 (1.125 mA per emitter).
* RC1: plan 100 Ohm (rppd w=4 l=1.27); proposal 45 Ohm (rppd w=8 l=1.115).
* R_F: 4 segments rppd w=4 l=0.885 (benches/char/rppd_seg.sp).
* Vref circuits, all designed at tt so that (1) gives 150 uA with Q0 b and RC1 = 45 Ohm:
*   plain:  k*VDD, k = rtop/(rtop+rbot) of two rppd of the same segment (ratio fixed over corners)
*   vbe_div: VDD - 2 diodes - R1 - Vref - R2 - VSS (a resistive lower leg), about 0.5 mA
*   vbe_isink: VDD - 2 diodes - R1 - Vref, with a constant 0.521 mA sink (from IREF) as the lower leg;
*              R1 = 8 R_F segments
*   vbe_isink_1ma: the same at 1.075 mA (diodes near Q0 b's and Q2's densities), R1 = 3 R_F segments
*   vbe_isink_1ma_mos: the same with real sg13_lv_nmos mirrors: the Vref sink is a scaled copy
*              (L 0.5 um, 5 um fingers) of the tail device W=1600 um, and the tail's drain sits at
*              Vref (the CMFB holds Vcm = Vref), so V_RC1 and Vbe,Q0 use the tail current that the
*              mirror gives (Q2's 1 mA stays ideal).
*   ptat: RC1 = 70 Ohm and a tail proportional to absolute temperature (9 mA at 125 C; see
*              benches/char/tis_sketch_ac.sp, variant j), with the Vref sink from the same PTAT
*              reference: VDD - 2 diodes - 3 R_F segments - Vref, sink ileg_p*T/300.15 K (1.135 mA at 27 C);
*              ptat_q2_ptat: Q2's 1 mA from the same PTAT reference too
* Diodes are npn13G2 Nx=1, base tied to collector.
.include corner.inc

* the design values (tt)
.param k_plain = 0.19808
.param r1_div_l = 9.445u
.param r2_div_l = 14.988u
.param ileg = 0.5207m
.param ileg1 = 1.0752m
.csparam k_plain_c = {k_plain}

vdd vdd 0 {vdd}

* Q0 and Q2 replicas: Vbe read where each collector current crosses its bias
vb b 0 0.85
vqa ca 0 0.8
xqa ca b 0 0 npn13G2 Nx=1
vqb cb 0 0.8
xqb cb b 0 0 npn13G2 Nx=2
vq2 c2 0 1.4
xq2 c2 b 0 0 npn13G2 Nx=1

* RC1 at Ib1/2 = 4.5 mA
xrc1p vdd xp 0 rppd w=4u l=1.27u b=0
irc1p xp 0 4.5m
xrc1n vdd xn 0 rppd w=8u l=1.115u b=0
irc1n xn 0 4.5m

* R_F, read at 1 uA
irf 0 f1 1u
xf1 f1 f2 0 rppd w=4u l=0.885u b=0
xf2 f2 f3 0 rppd w=4u l=0.885u b=0
xf3 f3 f4 0 rppd w=4u l=0.885u b=0
xf4 f4 0 0 rppd w=4u l=0.885u b=0

* vbe_div
xd1 vdd vdd m1 0 npn13G2 Nx=1
xd2 m1 m1 m2 0 npn13G2 Nx=1
vdivm m2 m2x 0
xr1 m2x vref_div 0 rppd w=4u l={r1_div_l} b=0
xr2 vref_div 0 0 rppd w=4u l={r2_div_l} b=0

* vbe_isink, 0.521 mA
xs1 vdd vdd s1 0 npn13G2 Nx=1
xs2 s1 s1 s2 0 npn13G2 Nx=1
xsr1 s2 s3 0 rppd w=4u l=0.885u b=0
xsr2 s3 s4 0 rppd w=4u l=0.885u b=0
xsr3 s4 s5 0 rppd w=4u l=0.885u b=0
xsr4 s5 s6 0 rppd w=4u l=0.885u b=0
xsr5 s6 s7 0 rppd w=4u l=0.885u b=0
xsr6 s7 s8 0 rppd w=4u l=0.885u b=0
xsr7 s8 s9 0 rppd w=4u l=0.885u b=0
xsr8 s9 vref_is 0 rppd w=4u l=0.885u b=0
isink vref_is 0 {ileg}

* vbe_isink_1ma, 1.075 mA
xt1 vdd vdd t1 0 npn13G2 Nx=1
xt2 t1 t1 t2 0 npn13G2 Nx=1
xtr1 t2 t3 0 rppd w=4u l=0.885u b=0
xtr2 t3 t4 0 rppd w=4u l=0.885u b=0
xtr3 t4 vref_is1 0 rppd w=4u l=0.885u b=0
isink1 vref_is1 0 {ileg1}

* vbe_isink_1ma_mos: reference diode 40 um (1/40 of the tail), Vref sink 190 um, tail 1600 um, all 5 um fingers
.param iref_d = 0.2119m
iref 0 gref {iref_d}
xmref gref gref 0 0 sg13_lv_nmos w=40u l=0.5u ng=8
xu1 vdd vdd u1 0 npn13G2 Nx=1
xu2 u1 u1 u2 0 npn13G2 Nx=1
xur1 u2 u3 0 rppd w=4u l=0.885u b=0
xur2 u3 u4 0 rppd w=4u l=0.885u b=0
xur3 u4 vref_mos 0 rppd w=4u l=0.885u b=0
vsinkm vref_mos vsd 0
xmsink vsd gref 0 0 sg13_lv_nmos w=190u l=0.5u ng=38
etail tdx 0 vref_mos 0 1
vtailm tdx td 0
xmtail td gref 0 0 sg13_lv_nmos w=1600u l=0.5u ng=320
xrc1m vdd xm 0 rppd w=8u l=1.115u b=0
frc1m xm 0 vtailm 0.5
* Q0 b unit (Nx=2) at a quarter of that tail, VCE 0.8 V: its Vbe follows the tail current
vneg vneg 0 -2
bq0m cq0m 0 v = v(eq0m) + 0.8
xq0m cq0m 0 eq0m 0 npn13G2 Nx=2
fq0m eq0m vneg vtailm 0.25

* ptat: tail and Vref sink proportional to T
.param itail_ptat = {9m * (corner_temp_c + 273.15) / 398.15}
.param ileg_p = 1.135m
.param ileg_ptat = {ileg_p * (corner_temp_c + 273.15) / 300.15}
xq0pt cq0pt 0 eq0pt 0 npn13G2 Nx=2
bq0pt cq0pt 0 v = v(eq0pt) + 0.8
iq0pt eq0pt vneg {itail_ptat / 4}
xrc1pt vdd xpt 0 rppd w=8u l=1.886u b=0
irc1pt xpt 0 {itail_ptat / 2}
xp1 vdd vdd p1 0 npn13G2 Nx=1
xp2 p1 p1 p2 0 npn13G2 Nx=1
xpr1 p2 p3 0 rppd w=4u l=0.885u b=0
xpr2 p3 p4 0 rppd w=4u l=0.885u b=0
xpr3 p4 vref_pt 0 rppd w=4u l=0.885u b=0
isinkpt vref_pt 0 {ileg_ptat}
* Q2 from the same PTAT reference, 1 mA at 27 C, VCE 1.4 V
xq2pt cq2pt 0 eq2pt 0 npn13G2 Nx=1
bq2pt cq2pt 0 v = v(eq2pt) + 1.4
iq2pt eq2pt vneg {1m * (corner_temp_c + 273.15) / 300.15}

.control
set num_threads=1
dc vb 0.6 1.2 0.1m
let icqa = -i(vqa)
let icqb = -i(vqb)
let icq2 = -i(vq2)
meas dc vbe_q0a find v(b) when icqa=2.25m
meas dc vbe_q0b find v(b) when icqb=2.25m
meas dc vbe_q2 find v(b) when icq2=1m
op
let vddv = v(vdd)
let rf = v(f1) / 1u
let vrc1_plan = v(vdd) - v(xp)
let vrc1_prop = v(vdd) - v(xn)
let rc1_prop = vrc1_prop / 4.5m
let vbe0a = dc1.vbe_q0a
let vbe0b = dc1.vbe_q0b
let vbe2 = dc1.vbe_q2
echo "vdd_v = $&vddv"
echo "vbe_v.q0a_2x_nx1_2.25ma = $&vbe0a"
echo "vbe_v.q0b_2x_nx2_2.25ma = $&vbe0b"
echo "vbe_v.q2_nx1_1ma = $&vbe2"
echo "r_ohm.rf = $&rf"
echo "r_ohm.rc1_proposal = $&rc1_prop"
echo "v_rc1_v.plan_100ohm = $&vrc1_plan"
echo "v_rc1_v.proposal_45ohm = $&vrc1_prop"

* headroom stack (Vcm left for the tail)
let room_a = vddv - vbe0a - vbe2
let room_b = vddv - vbe0b - vbe2
echo "stack_room_v.q0a = $&room_a"
echo "stack_room_v.q0b = $&room_b"
let vcm_plan = room_a - vrc1_plan - 250u * rf
let vcm_plan_b = room_b - vrc1_plan - 250u * rf
let vcm_prop = room_b - vrc1_prop - 150u * rf
let vcm_prop_250 = room_b - vrc1_prop - 250u * rf
echo "vcm_v.plan_q0a_rc1_100_idm1_250ua = $&vcm_plan"
echo "vcm_v.q0b_rc1_100_idm1_250ua = $&vcm_plan_b"
echo "vcm_v.proposal_q0b_rc1_45_idm1_150ua = $&vcm_prop"
echo "vcm_v.q0b_rc1_45_idm1_250ua = $&vcm_prop_250"
* node voltages of the proposal at 150 uA: OUT (Q2 emitter) and INP (M1 drain)
let vout_prop = vddv - vrc1_prop - vbe2
let vinp_prop = vout_prop - 150u * rf
echo "vout_v.proposal = $&vout_prop"
echo "vinp_v.proposal = $&vinp_prop"

* Vref circuits and I_D,M1 by (1), with the proposal's Q0 b and RC1
let top = vddv - vrc1_prop - vbe2 - vbe0b
let vref_plain = k_plain_c * vddv
let vref_div = v(vref_div)
let vref_is = v(vref_is)
let vref_is1 = v(vref_is1)
let id_plain = (top - vref_plain) / rf * 1e6
let id_div = (top - vref_div) / rf * 1e6
let id_is = (top - vref_is) / rf * 1e6
let id_is1 = (top - vref_is1) / rf * 1e6
let ileg_div = i(vdivm) * 1e3
echo "ileg_ma.vbe_div = $&ileg_div"
let vd_div = (vddv - v(m2)) / 2
let vd_is = (vddv - v(s2)) / 2
let vd_is1 = (vddv - v(t2)) / 2
echo "vref_v.plain = $&vref_plain"
echo "vref_v.vbe_div = $&vref_div"
echo "vref_v.vbe_isink = $&vref_is"
echo "vref_v.vbe_isink_1ma = $&vref_is1"
echo "vdiode_v.vbe_div = $&vd_div"
echo "vdiode_v.vbe_isink = $&vd_is"
echo "vdiode_v.vbe_isink_1ma = $&vd_is1"
echo "idm1_ua.plain = $&id_plain"
echo "idm1_ua.vbe_div = $&id_div"
echo "idm1_ua.vbe_isink = $&id_is"
echo "idm1_ua.vbe_isink_1ma = $&id_is1"
let itail = i(vtailm) * 1e3
let isink_mos = i(vsinkm) * 1e3
echo "ileg_ma.vbe_isink_1ma_mos = $&isink_mos"
let vrc1_mos = v(vdd) - v(xm)
let vref_mos = v(vref_mos)
let vbe0_mos = -v(eq0m)
let id_mos = (vddv - vrc1_mos - vbe2 - vbe0_mos - vref_mos) / rf * 1e6
echo "vbe_v.q0b_at_mos_tail = $&vbe0_mos"
echo "itail_ma.mos_mirror = $&itail"
echo "v_rc1_v.mos_mirror = $&vrc1_mos"
echo "vref_v.vbe_isink_1ma_mos = $&vref_mos"
echo "idm1_ua.vbe_isink_1ma_mos = $&id_mos"
let vbe0_pt = -v(eq0pt)
let vrc1_pt = v(vdd) - v(xpt)
let vref_pt = v(vref_pt)
let id_pt = (vddv - vrc1_pt - vbe2 - vbe0_pt - vref_pt) / rf * 1e6
let vbe2_pt = -v(eq2pt)
let id_pt2 = (vddv - vrc1_pt - vbe2_pt - vbe0_pt - vref_pt) / rf * 1e6
echo "vbe_v.q2_ptat = $&vbe2_pt"
echo "idm1_ua.ptat_q2_ptat = $&id_pt2"
let vcm_pt = vref_pt
echo "vbe_v.q0b_ptat_tail = $&vbe0_pt"
echo "v_rc1_v.ptat_70ohm = $&vrc1_pt"
echo "vref_v.ptat = $&vref_pt"
echo "idm1_ua.ptat = $&id_pt"
let mg_pt = id_pt * 1e-6 * rf * 1e3
echo "idm1_margin_mv.ptat = $&mg_pt"
* margin against a Vcm-to-Vref error: I_D,M1 * R_F
let mg_is = id_is * 1e-6 * rf * 1e3
let mg_is1 = id_is1 * 1e-6 * rf * 1e3
echo "idm1_margin_mv.vbe_isink = $&mg_is"
echo "idm1_margin_mv.vbe_isink_1ma = $&mg_is1"
let d20 = 20m / rf * 1e6
echo "idm1_shift_ua.per_20mv = $&d20"
.endc
.end
