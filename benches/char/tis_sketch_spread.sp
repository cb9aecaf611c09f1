Ideal-bias sketch of the TIS core with a PTAT tail that carries R_PTAT's spread: Zt at 1 GHz, -3 dB bandwidth, peaking, Vcm
* Design review F1: every bias current of the block is VT ln(8) / R_PTAT, so the hot corners' currents
* differ by the rppd corner spread, and the bandwidth must hold at slow_hot with the smaller current.
* The unit current here is VT ln(8) across the rppd of R_PTAT (w = 2 um, l = 10.64 um: 40 uA at tt), at
* the corner's temperature and resistor section; the tail is 160 units, each Q2 sink 16 units. Not the
* TIS: the tail, the Q2 sinks and M1 (150 uA) are ideal sources, Q1's base follows Vcm by an ideal 1.7 V,
* and there is no IDCC and no layout. Q0 and Q1 are 2 units of Nx=2 a side, RC1 is rppd w = 8 um,
* l = 2.9 um, R_F 4 segments of w = 4 um, l = 0.85 um (as drawn in tis_rf).
.include corner.inc

* the PTAT unit current: VT ln(8) across R_PTAT, read in vunit
.param kq = 8.617333e-5
bvt ref 0 v = {kq * (corner_temp_c + 273.15) * ln(8)}
xrptat ref refr 0 rppd w=2u l=10.64u b=0
vunit refr 0 0

* Q0 pair and its tail
xq0pa cp inp vcm 0 npn13G2 Nx=2
xq0pb cp inp vcm 0 npn13G2 Nx=2
xq0na cn inn vcm 0 npn13G2 Nx=2
xq0nb cn inn vcm 0 npn13G2 Nx=2
ftail vcm 0 vunit 160
* cascodes Q1, base 1.7 V above Vcm
bvb1 vb1 0 v = v(vcm) + 1.7
xq1pa xp vb1 cp 0 npn13G2 Nx=2
xq1pb xp vb1 cp 0 npn13G2 Nx=2
xq1na xn vb1 cn 0 npn13G2 Nx=2
xq1nb xn vb1 cn 0 npn13G2 Nx=2
* loads RC1
xrcp vdd xp 0 rppd w=8u l=2.9u b=0
xrcn vdd xn 0 rppd w=8u l=2.9u b=0
* followers Q2 and their sinks
xq2p vdd xp outp 0 npn13G2 Nx=1
xq2n vdd xn outn 0 npn13G2 Nx=1
fq2p outp 0 vunit 16
fq2n outn 0 vunit 16
* R_F
xfp1 outp fp1 0 rppd w=4u l=0.85u b=0
xfp2 fp1 fp2 0 rppd w=4u l=0.85u b=0
xfp3 fp2 fp3 0 rppd w=4u l=0.85u b=0
xfp4 fp3 inp 0 rppd w=4u l=0.85u b=0
xfn1 outn fn1 0 rppd w=4u l=0.85u b=0
xfn2 fn1 fn2 0 rppd w=4u l=0.85u b=0
xfn3 fn2 fn3 0 rppd w=4u l=0.85u b=0
xfn4 fn3 inn 0 rppd w=4u l=0.85u b=0
* M1 as ideal DC sinks
im1p inp 0 150u
im1n inn 0 150u

* fixture (architecture section 6): lit PD on INP, dummy PD on INN, ESD 50 fF, 50 fF loads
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
vdd vdd 0 {vdd}

.control
set num_threads=1
op
let iunit = i(vunit) * 1e6
let itail = i(vunit) * 160 * 1e3
let vcmv = v(vcm)
let vrc1 = v(vdd) - v(xp)
echo "unit_ua.spread = $&iunit"
echo "tail_ma.spread = $&itail"
echo "vcm_v.spread = $&vcmv"
echo "v_rc1_v.spread = $&vrc1"
ac dec 40 100meg 300g
let zt = mag(v(outp) - v(outn))
let ztdb = db(zt)
meas ac zt1 find ztdb at=1g
let lim = zt1 - 3
meas ac bw when ztdb=lim fall=last from=1g
meas ac zpk max ztdb from=1g
let bwg = bw / 1e9
let pk = zpk - zt1
echo "zt_1g_dbohm.spread = $&zt1"
echo "bw_ghz.spread = $&bwg"
echo "peaking_db.spread = $&pk"
.endc
.end
