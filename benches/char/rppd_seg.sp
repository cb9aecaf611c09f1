rppd straight segment (b=0) resistance for widths 1 to 4 um near 75 Ohm, and R_F as 4 segments in series
* Run at every corner (corner.inc sets res_typ/res_wcs/res_bcs and the corner temperature).
* The kit model is R = rsh*l/(w + 6 nm) + 2*35 Ohm*um/w (two heads): a 75 Ohm segment needs w >= 3 um
* because at w = 1 and 2 um the head resistance alone leaves less than l = 0.5 um for the body.
* Read at 1 uA (small signal) and at 2.5 mA (the largest DC the R_F array is checked for).
* Imax: the kit PCell allows 0.6 mA per 0.5 um of width.
.include corner.inc

* one segment per width; w = 1 and 2 um at the least length 0.5 um
ia1 0 a1 1u
xa1 a1 0 0 rppd w=1u l=0.5u b=0
ia2 0 a2 1u
xa2 a2 0 0 rppd w=2u l=0.5u b=0
ia3 0 a3 1u
xa3 a3 0 0 rppd w=3u l=0.595u b=0
ia4 0 a4 1u
xa4 a4 0 0 rppd w=4u l=0.885u b=0
* R_F: 4 segments of w=4 um, l=0.885 um in series, at 1 uA and at 2.5 mA
if1 0 f1 1u
xf1a f1 f1b 0 rppd w=4u l=0.885u b=0
xf1b f1b f1c 0 rppd w=4u l=0.885u b=0
xf1c f1c f1d 0 rppd w=4u l=0.885u b=0
xf1d f1d 0 0 rppd w=4u l=0.885u b=0
if2 0 f2 2.5m
xf2a f2 f2b 0 rppd w=4u l=0.885u b=0
xf2b f2b f2c 0 rppd w=4u l=0.885u b=0
xf2c f2c f2d 0 rppd w=4u l=0.885u b=0
xf2d f2d 0 0 rppd w=4u l=0.885u b=0
* the same R_F with w=3 um, l=0.595 um segments
if3 0 f3 1u
xf3a f3 f3b 0 rppd w=3u l=0.595u b=0
xf3b f3b f3c 0 rppd w=3u l=0.595u b=0
xf3c f3c f3d 0 rppd w=3u l=0.595u b=0
xf3d f3d 0 0 rppd w=3u l=0.595u b=0
* RC1 check: one rppd of 100 Ohm at tt (w=4 um, l=1.27 um)
ic1 0 c1 1u
xc1 c1 0 0 rppd w=4u l=1.27u b=0

.control
set num_threads=1
op
let r_w1 = v(a1)/1u
let r_w2 = v(a2)/1u
let r_w3 = v(a3)/1u
let r_w4 = v(a4)/1u
let rf_w4 = v(f1)/1u
let rf_w4_2p5ma = v(f2)/2.5m
let rf_w3 = v(f3)/1u
let rc1 = v(c1)/1u
echo "r_ohm.seg_w1_l0.5 = $&r_w1"
echo "r_ohm.seg_w2_l0.5 = $&r_w2"
echo "r_ohm.seg_w3_l0.595 = $&r_w3"
echo "r_ohm.seg_w4_l0.885 = $&r_w4"
echo "r_ohm.rf_4x_w4_l0.885 = $&rf_w4"
echo "r_ohm.rf_4x_w4_l0.885_at_2.5ma = $&rf_w4_2p5ma"
echo "r_ohm.rf_4x_w3_l0.595 = $&rf_w3"
echo "r_ohm.rc1_w4_l1.27 = $&rc1"
* 2.5 mA against Imax = 1.2 mA per um of width
let j_w3 = 2.5m / (1.2m * 3) * 100
let j_w4 = 2.5m / (1.2m * 4) * 100
echo "imax_use_pct.w3_at_2.5ma = $&j_w3"
echo "imax_use_pct.w4_at_2.5ma = $&j_w4"
.endc
.end
