IDCC sink M1 (sg13_lv_nmos): gm versus drain current at VDS 0.9 V, and gm ratios over 2 mA of PD current
* M1 carries its bias I_D,M1 plus the PD's DC current (up to 2 mA); the IDCC loop gain through
* M1 is proportional to gm. The review case says the square law gives gm(2.05 mA)/gm(50 uA) of about
* 6.4 (sqrt(41)); this deck reads the kit's PSP model instead.
* m1a: W=40 um, L=0.5 um, 8 fingers (the proposal)
* m1b: W=20 um, L=0.5 um, 4 fingers (a smaller alternative)
* VDS 0.9 V: the drain sits at INP = Vcm + Vbe,Q0, 1.0 to 1.3 V over the corners.
* gm = d(id)/d(vgs) of a 0.5 mV sweep, read where id crosses each current.
* loop_gain_rise: one_side = gm(I+2mA)/gm(I), the lit half-circuit; differential = the mean of
* the lit and dark sides' gm over gm(I), the differential IDCC loop with ipdp = 2 mA, ipdn = 0.
.include corner.inc

vg g 0 0.6
vda da 0 0.9
xm1a da g 0 0 sg13_lv_nmos w=40u l=0.5u ng=8
vdb db 0 0.9
xm1b db g 0 0 sg13_lv_nmos w=20u l=0.5u ng=4

.control
set num_threads=1
* threshold at the 2.05 mA point, from the model's operating-point output
* ---- m1a
dc vg 0 1.3 0.5m
let id = -i(vda)
let gmv = deriv(id) * 1e3
meas dc vgs_50 find v(g) when id=50u
meas dc gm_50 find gmv when id=50u
meas dc vgs_100 find v(g) when id=100u
meas dc gm_100 find gmv when id=100u
meas dc vgs_150 find v(g) when id=150u
meas dc gm_150 find gmv when id=150u
meas dc vgs_200 find v(g) when id=200u
meas dc gm_200 find gmv when id=200u
meas dc vgs_250 find v(g) when id=250u
meas dc gm_250 find gmv when id=250u
meas dc vgs_2050 find v(g) when id=2050u
meas dc gm_2050 find gmv when id=2050u
meas dc vgs_2100 find v(g) when id=2100u
meas dc gm_2100 find gmv when id=2100u
meas dc vgs_2150 find v(g) when id=2150u
meas dc gm_2150 find gmv when id=2150u
meas dc vgs_2200 find v(g) when id=2200u
meas dc gm_2200 find gmv when id=2200u
meas dc vgs_2250 find v(g) when id=2250u
meas dc gm_2250 find gmv when id=2250u
echo "vgs_v.m1a_id_ua_50 = $&vgs_50"
echo "gm_ms.m1a_id_ua_50 = $&gm_50"
echo "vgs_v.m1a_id_ua_100 = $&vgs_100"
echo "gm_ms.m1a_id_ua_100 = $&gm_100"
echo "vgs_v.m1a_id_ua_150 = $&vgs_150"
echo "gm_ms.m1a_id_ua_150 = $&gm_150"
echo "vgs_v.m1a_id_ua_200 = $&vgs_200"
echo "gm_ms.m1a_id_ua_200 = $&gm_200"
echo "vgs_v.m1a_id_ua_250 = $&vgs_250"
echo "gm_ms.m1a_id_ua_250 = $&gm_250"
echo "vgs_v.m1a_id_ua_2050 = $&vgs_2050"
echo "gm_ms.m1a_id_ua_2050 = $&gm_2050"
echo "vgs_v.m1a_id_ua_2100 = $&vgs_2100"
echo "gm_ms.m1a_id_ua_2100 = $&gm_2100"
echo "vgs_v.m1a_id_ua_2150 = $&vgs_2150"
echo "gm_ms.m1a_id_ua_2150 = $&gm_2150"
echo "vgs_v.m1a_id_ua_2200 = $&vgs_2200"
echo "gm_ms.m1a_id_ua_2200 = $&gm_2200"
echo "vgs_v.m1a_id_ua_2250 = $&vgs_2250"
echo "gm_ms.m1a_id_ua_2250 = $&gm_2250"
let r1 = gm_2050 / gm_50
echo "gm_ratio.m1a_2050ua_over_50ua = $&r1"
let r2 = gm_2050 / gm_250
echo "gm_ratio.m1a_2050ua_over_250ua = $&r2"
let ro = gm_2050 / gm_50
let rd = (gm_2050 + gm_50) / (2 * gm_50)
echo "loop_gain_rise.m1a_one_side_bias_ua_50 = $&ro"
echo "loop_gain_rise.m1a_differential_bias_ua_50 = $&rd"
let ro = gm_2100 / gm_100
let rd = (gm_2100 + gm_100) / (2 * gm_100)
echo "loop_gain_rise.m1a_one_side_bias_ua_100 = $&ro"
echo "loop_gain_rise.m1a_differential_bias_ua_100 = $&rd"
let ro = gm_2150 / gm_150
let rd = (gm_2150 + gm_150) / (2 * gm_150)
echo "loop_gain_rise.m1a_one_side_bias_ua_150 = $&ro"
echo "loop_gain_rise.m1a_differential_bias_ua_150 = $&rd"
let ro = gm_2200 / gm_200
let rd = (gm_2200 + gm_200) / (2 * gm_200)
echo "loop_gain_rise.m1a_one_side_bias_ua_200 = $&ro"
echo "loop_gain_rise.m1a_differential_bias_ua_200 = $&rd"
let ro = gm_2250 / gm_250
let rd = (gm_2250 + gm_250) / (2 * gm_250)
echo "loop_gain_rise.m1a_one_side_bias_ua_250 = $&ro"
echo "loop_gain_rise.m1a_differential_bias_ua_250 = $&rd"
alter vg dc = vgs_2050
op
let vth = @n.xm1a.nsg13_lv_nmos[vth]
let vdsat = @n.xm1a.nsg13_lv_nmos[vdss]
echo "vth_v.m1a_id_ua_2050 = $&vth"
echo "vdsat_v.m1a_id_ua_2050 = $&vdsat"
* ---- m1b
dc vg 0 1.3 0.5m
let id = -i(vdb)
let gmv = deriv(id) * 1e3
meas dc vgs_50 find v(g) when id=50u
meas dc gm_50 find gmv when id=50u
meas dc vgs_100 find v(g) when id=100u
meas dc gm_100 find gmv when id=100u
meas dc vgs_150 find v(g) when id=150u
meas dc gm_150 find gmv when id=150u
meas dc vgs_200 find v(g) when id=200u
meas dc gm_200 find gmv when id=200u
meas dc vgs_250 find v(g) when id=250u
meas dc gm_250 find gmv when id=250u
meas dc vgs_2050 find v(g) when id=2050u
meas dc gm_2050 find gmv when id=2050u
meas dc vgs_2100 find v(g) when id=2100u
meas dc gm_2100 find gmv when id=2100u
meas dc vgs_2150 find v(g) when id=2150u
meas dc gm_2150 find gmv when id=2150u
meas dc vgs_2200 find v(g) when id=2200u
meas dc gm_2200 find gmv when id=2200u
meas dc vgs_2250 find v(g) when id=2250u
meas dc gm_2250 find gmv when id=2250u
echo "vgs_v.m1b_id_ua_50 = $&vgs_50"
echo "gm_ms.m1b_id_ua_50 = $&gm_50"
echo "vgs_v.m1b_id_ua_100 = $&vgs_100"
echo "gm_ms.m1b_id_ua_100 = $&gm_100"
echo "vgs_v.m1b_id_ua_150 = $&vgs_150"
echo "gm_ms.m1b_id_ua_150 = $&gm_150"
echo "vgs_v.m1b_id_ua_200 = $&vgs_200"
echo "gm_ms.m1b_id_ua_200 = $&gm_200"
echo "vgs_v.m1b_id_ua_250 = $&vgs_250"
echo "gm_ms.m1b_id_ua_250 = $&gm_250"
echo "vgs_v.m1b_id_ua_2050 = $&vgs_2050"
echo "gm_ms.m1b_id_ua_2050 = $&gm_2050"
echo "vgs_v.m1b_id_ua_2100 = $&vgs_2100"
echo "gm_ms.m1b_id_ua_2100 = $&gm_2100"
echo "vgs_v.m1b_id_ua_2150 = $&vgs_2150"
echo "gm_ms.m1b_id_ua_2150 = $&gm_2150"
echo "vgs_v.m1b_id_ua_2200 = $&vgs_2200"
echo "gm_ms.m1b_id_ua_2200 = $&gm_2200"
echo "vgs_v.m1b_id_ua_2250 = $&vgs_2250"
echo "gm_ms.m1b_id_ua_2250 = $&gm_2250"
let r1 = gm_2050 / gm_50
echo "gm_ratio.m1b_2050ua_over_50ua = $&r1"
let r2 = gm_2050 / gm_250
echo "gm_ratio.m1b_2050ua_over_250ua = $&r2"
let ro = gm_2050 / gm_50
let rd = (gm_2050 + gm_50) / (2 * gm_50)
echo "loop_gain_rise.m1b_one_side_bias_ua_50 = $&ro"
echo "loop_gain_rise.m1b_differential_bias_ua_50 = $&rd"
let ro = gm_2100 / gm_100
let rd = (gm_2100 + gm_100) / (2 * gm_100)
echo "loop_gain_rise.m1b_one_side_bias_ua_100 = $&ro"
echo "loop_gain_rise.m1b_differential_bias_ua_100 = $&rd"
let ro = gm_2150 / gm_150
let rd = (gm_2150 + gm_150) / (2 * gm_150)
echo "loop_gain_rise.m1b_one_side_bias_ua_150 = $&ro"
echo "loop_gain_rise.m1b_differential_bias_ua_150 = $&rd"
let ro = gm_2200 / gm_200
let rd = (gm_2200 + gm_200) / (2 * gm_200)
echo "loop_gain_rise.m1b_one_side_bias_ua_200 = $&ro"
echo "loop_gain_rise.m1b_differential_bias_ua_200 = $&rd"
let ro = gm_2250 / gm_250
let rd = (gm_2250 + gm_250) / (2 * gm_250)
echo "loop_gain_rise.m1b_one_side_bias_ua_250 = $&ro"
echo "loop_gain_rise.m1b_differential_bias_ua_250 = $&rd"
alter vg dc = vgs_2050
op
let vth = @n.xm1b.nsg13_lv_nmos[vth]
let vdsat = @n.xm1b.nsg13_lv_nmos[vdss]
echo "vth_v.m1b_id_ua_2050 = $&vth"
echo "vdsat_v.m1b_id_ua_2050 = $&vdsat"
.endc
.end
