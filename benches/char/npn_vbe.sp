npn13G2 Vbe at the TIS bias points: Q0 units at VCE 0.8 V, Q2 at VCE 1.4 V, the Vref leg's diodes
* Run at every corner (corner.inc). Self-heating on (kit default): Vbe is read at the junction
* temperature that the bias gives, as in the TIS.
* Q0 per emitter 1.0/1.5/2.25/3.0 mA = 4.5 mA a side over 4.5, 3, 2, 1.5 emitters.
* Q2 (output follower) sits at VCE = V_RC1 + Vbe,Q2, about 1.4 V, with 1 mA.
* The Vref leg's diodes (base tied to collector) carry 0.5 mA each.
.include corner.inc

vb b 0 dc 0.85
* Q0 unit, Nx=1, VCE 0.8 V
vc1 c1 0 0.8
xq1 c1 b 0 0 npn13G2 Nx=1
* Q0 unit, Nx=2, VCE 0.8 V
vc2 c2 0 0.8
xq2 c2 b 0 0 npn13G2 Nx=2
* Q2 follower, Nx=1, VCE 1.4 V
vcf cf 0 1.4
xqf cf b 0 0 npn13G2 Nx=1
* Vref-leg diodes, Nx=1, 0.5 mA
id1 0 d1 0.5m
xqd1 d1 d1 0 0 npn13G2 Nx=1
id2 0 d2 1m
xqd2 d2 d2 0 0 npn13G2 Nx=1

.control
set num_threads=1
dc vb 0.6 1.2 0.1m
let ic1 = -i(vc1)
let ic2 = -i(vc2)
let icf = -i(vcf)
meas dc vbe_nx1_1p00 find v(b) when ic1=1.0m
meas dc vbe_nx1_1p50 find v(b) when ic1=1.5m
meas dc vbe_nx1_2p25 find v(b) when ic1=2.25m
meas dc vbe_nx1_3p00 find v(b) when ic1=3.0m
meas dc vbe_nx2_2p25 find v(b) when ic2=2.25m
meas dc vbe_nx2_4p50 find v(b) when ic2=4.5m
meas dc vbe_q2_1p00 find v(b) when icf=1.0m
let vd1 = v(d1)[0]
let vd2 = v(d2)[0]
echo "vbe_v.q0_nx1_ic_1.00ma = $&vbe_nx1_1p00"
echo "vbe_v.q0_nx1_ic_1.50ma = $&vbe_nx1_1p50"
echo "vbe_v.q0_nx1_ic_2.25ma = $&vbe_nx1_2p25"
echo "vbe_v.q0_nx1_ic_3.00ma = $&vbe_nx1_3p00"
echo "vbe_v.q0_nx2_ic_2.25ma = $&vbe_nx2_2p25"
echo "vbe_v.q0_nx2_ic_4.50ma = $&vbe_nx2_4p50"
echo "vbe_v.q2_nx1_ic_1.00ma_vce_1.4 = $&vbe_q2_1p00"
echo "vbe_v.diode_nx1_0.50ma = $&vd1"
echo "vbe_v.diode_nx1_1.00ma = $&vd2"
.endc
.end
