Ideal-bias sketch of the TIS core: Zt at 1 GHz, -3 dB bandwidth and Vcm for RC1 45 to 100 Ohm, Ib0, a PTAT tail
* Not the TIS: the tail, the Q2 sinks and M1 are ideal current sources, Q1's base follows Vcm by an
* ideal 1.7 V (Q0 VCE near 0.8 V), and there is no IDCC (M1 carries only its DC). It answers one
* question: what the drop on RC1 that the slow_cold stack allows costs in Zt and bandwidth, with the
* kit's devices at the corner and the fixture of architecture section 6.
* Variants:  a: Q0 2 units Nx=1, RC1 100 Ohm, I_D,M1 250 uA   (the plan)
*            b: Q0 2 units Nx=2, RC1 100 Ohm, I_D,M1 150 uA
*            c: Q0 2 units Nx=2, RC1 45 Ohm,  I_D,M1 150 uA   (what the slow_cold stack allows)
*            d: Q0 2 units Nx=1, RC1 45 Ohm,  I_D,M1 150 uA
*            e, f, g: Q0 2 units Nx=2, RC1 60, 70, 80 Ohm, I_D,M1 150 uA
*            h: Q0 2 units Nx=2, RC1 100 Ohm, Ib0 2.5 mA from a sg13_lv_pmos mirror (W=400 um,
*               L=0.3 um, reference 1/10), I_D,M1 150 uA: V_RC1 near 0.2 V as in c, at RC1's gain
*            i: as h with an ideal Ib0 of 2.5 mA (no PMOS capacitance at the RC1 node)
*            j, k: Q0 2 units Nx=2, RC1 70, 80 Ohm, I_D,M1 150 uA, with a tail proportional to
*               absolute temperature, 9 mA at 125 C (6.78 mA at 27 C, 5.27 mA at -40 C): gm and so
*               RC1's gain stay flat over temperature, and the drop on RC1 is least at -40 C
* RC1 is rppd w=4 l=1.27 (100 Ohm) in a, else w=8 um with l = (R - 8.75 Ohm) * 8.006 um / 260 Ohm.
* Q1 has the same units as Q0; Q2 is Nx=1 at 1 mA; R_F is 4 rppd segments w=4 l=0.885.
.include corner.inc

.subckt tis_sketch inp inn outp outn vdd q0nx=1 rc1w=4u rc1l=1.27u idm1=250u ib0=0 pmos=0 itail=9m
* Q0 pair, 2 units a side, and its ideal tail
xq0pa cp inp vcm 0 npn13G2 Nx={q0nx}
xq0pb cp inp vcm 0 npn13G2 Nx={q0nx}
xq0na cn inn vcm 0 npn13G2 Nx={q0nx}
xq0nb cn inn vcm 0 npn13G2 Nx={q0nx}
itail vcm 0 {itail}
* cascodes Q1, base 1.7 V above Vcm
bvb1 vb1 0 v = v(vcm) + 1.7
xq1pa xp vb1 cp 0 npn13G2 Nx={q0nx}
xq1pb xp vb1 cp 0 npn13G2 Nx={q0nx}
xq1na xn vb1 cn 0 npn13G2 Nx={q0nx}
xq1nb xn vb1 cn 0 npn13G2 Nx={q0nx}
* loads RC1 (Ib0 = 0)
xrcp vdd xp 0 rppd w={rc1w} l={rc1l} b=0
xrcn vdd xn 0 rppd w={rc1w} l={rc1l} b=0
* Ib0 into each Q1 collector: a PMOS mirror (pmos=1), else an ideal source (0 A when ib0=0)
.if (pmos == 1)
irefp gpb 0 {ib0/10}
xmrefp gpb gpb vdd vdd sg13_lv_pmos w=40u l=0.3u ng=8
xmib0p xp gpb vdd vdd sg13_lv_pmos w=400u l=0.3u ng=80
xmib0n xn gpb vdd vdd sg13_lv_pmos w=400u l=0.3u ng=80
.else
iib0p vdd xp {ib0}
iib0n vdd xn {ib0}
.endif
* followers Q2 at 1 mA
xq2p vdd xp outp 0 npn13G2 Nx=1
xq2n vdd xn outn 0 npn13G2 Nx=1
iq2p outp 0 1m
iq2n outn 0 1m
* R_F, 4 segments a side
xfp1 outp fp1 0 rppd w=4u l=0.885u b=0
xfp2 fp1 fp2 0 rppd w=4u l=0.885u b=0
xfp3 fp2 fp3 0 rppd w=4u l=0.885u b=0
xfp4 fp3 inp 0 rppd w=4u l=0.885u b=0
xfn1 outn fn1 0 rppd w=4u l=0.885u b=0
xfn2 fn1 fn2 0 rppd w=4u l=0.885u b=0
xfn3 fn2 fn3 0 rppd w=4u l=0.885u b=0
xfn4 fn3 inn 0 rppd w=4u l=0.885u b=0
* M1 as ideal DC sinks
im1p inp 0 {idm1}
im1n inn 0 {idm1}
.ends

* fixture (architecture section 6): lit PD on INP, dummy PD on INN, ESD 50 fF, 50 fF loads
.subckt fixture inp inn outp outn
ipd 0 pdp dc 0 ac 1
cpdp pdp 0 38f
rsp pdp bwp 30
lbwp bwp inp 150p
cesdp inp 0 50f
ipdn 0 pdn dc 0
cpdn pdn 0 38f
rsn pdn bwn 30
lbwn bwn inn 150p
cesdn inn 0 50f
clp outp 0 50f
cln outn 0 50f
.ends

vdd vdd 0 {vdd}
xa ina inna oa ona vdd tis_sketch q0nx=1 rc1w=4u rc1l=1.27u idm1=250u
xfa ina inna oa ona fixture
xb inb innb ob onb vdd tis_sketch q0nx=2 rc1w=8u rc1l=2.81u idm1=150u
xfb inb innb ob onb fixture
xc inc innc oc onc vdd tis_sketch q0nx=2 rc1w=8u rc1l=1.115u idm1=150u
xfc inc innc oc onc fixture
xd ind innd od ond vdd tis_sketch q0nx=1 rc1w=8u rc1l=1.115u idm1=150u
xfd ind innd od ond fixture
xe ine inne oe one vdd tis_sketch q0nx=2 rc1w=8u rc1l=1.578u idm1=150u
xfe ine inne oe one fixture
xf inf innf of onf vdd tis_sketch q0nx=2 rc1w=8u rc1l=1.886u idm1=150u
xff inf innf of onf fixture
xg ing inng og ong vdd tis_sketch q0nx=2 rc1w=8u rc1l=2.194u idm1=150u
xfg ing inng og ong fixture
xh inh innh oh onh vdd tis_sketch q0nx=2 rc1w=8u rc1l=2.81u idm1=150u ib0=2.5m pmos=1
xfh inh innh oh onh fixture
xi ini inni oi oni vdd tis_sketch q0nx=2 rc1w=8u rc1l=2.81u idm1=150u ib0=2.5m pmos=0
xfi ini inni oi oni fixture
.param itail_ptat = {9m * (corner_temp_c + 273.15) / 398.15}
xj inj innj oj onj vdd tis_sketch q0nx=2 rc1w=8u rc1l=1.886u idm1=150u itail={itail_ptat}
xfj inj innj oj onj fixture
xk ink innk ok onk vdd tis_sketch q0nx=2 rc1w=8u rc1l=2.194u idm1=150u itail={itail_ptat}
xfk ink innk ok onk fixture

.control
set num_threads=1
op
let vcm_a = v(xa.vcm)
let vcm_b = v(xb.vcm)
let vcm_c = v(xc.vcm)
let vcm_d = v(xd.vcm)
let vcm_e = v(xe.vcm)
let vcm_f = v(xf.vcm)
let vcm_g = v(xg.vcm)
let vcm_h = v(xh.vcm)
let vcm_i = v(xi.vcm)
let vcm_j = v(xj.vcm)
let vcm_k = v(xk.vcm)
let vx_h = v(vdd) - v(xh.xp)
let vx_i = v(vdd) - v(xi.xp)
let ib0_h = @n.xh.xmib0p.nsg13_lv_pmos[ids] * 1e3
let vdsat_h = @n.xh.xmib0p.nsg13_lv_pmos[vdss]
echo "vcm_v.a = $&vcm_a"
echo "vcm_v.b = $&vcm_b"
echo "vcm_v.c = $&vcm_c"
echo "vcm_v.d = $&vcm_d"
echo "vcm_v.e = $&vcm_e"
echo "vcm_v.f = $&vcm_f"
echo "vcm_v.g = $&vcm_g"
echo "vcm_v.h = $&vcm_h"
echo "vcm_v.i = $&vcm_i"
echo "vcm_v.j = $&vcm_j"
echo "vcm_v.k = $&vcm_k"
echo "v_rc1_v.h = $&vx_h"
echo "v_rc1_v.i = $&vx_i"
echo "ib0_ma.h = $&ib0_h"
echo "ib0_vdsat_v.h = $&vdsat_h"
ac dec 40 100meg 300g
foreach v a b c d e f g h i j k
  let zt = mag(v(o$v) - v(on$v))
  let ztdb = db(zt)
  meas ac zt1 find ztdb at=1g
  let lim = zt1 - 3
  meas ac bw when ztdb=lim fall=last from=1g
  meas ac zpk max ztdb from=1g
  let bwg = bw / 1e9
  let pk = zpk - zt1
  echo "zt_1g_dbohm.$v = $&zt1"
  echo "bw_ghz.$v = $&bwg"
  echo "peaking_db.$v = $&pk"
end
.endc
.end
