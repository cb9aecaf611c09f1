Q0 tail mirror (sg13_lv_nmos, 9 mA): VGS, saturation voltage and output current versus VDS = Vcm
* The tail's drain is Vcm, which the slow_cold stack leaves near 0.2 V. The reference device is
* diode-connected (VDS = VGS) at the same current density, so iout_ratio is the mirror's
* output current over its reference at each VDS: CLM, DIBL and the triode edge together.
* ta: W=800 um, L=0.5 um, 160 fingers of 5 um
* tb: W=1600 um, L=0.5 um, 320 fingers of 5 um
* tc: W=800 um, L=1 um, 160 fingers of 5 um
* td: W=1600 um, L=0.5 um at 5.27 mA (a PTAT tail of 9 mA at 125 C, read at -40 C; other corners
*     print it at 5.27 mA too, which is the slow_cold and fast_cold figure only)
.include corner.inc

ira 0 ga 9m
xra ga ga 0 0 sg13_lv_nmos w=800u l=0.5u ng=160
vda da 0 0.2
xta da ga 0 0 sg13_lv_nmos w=800u l=0.5u ng=160
irb 0 gb 9m
xrb gb gb 0 0 sg13_lv_nmos w=1600u l=0.5u ng=320
vdb db 0 0.2
xtb db gb 0 0 sg13_lv_nmos w=1600u l=0.5u ng=320
irc 0 gc 9m
xrc gc gc 0 0 sg13_lv_nmos w=800u l=1u ng=160
vdc dc 0 0.2
xtc dc gc 0 0 sg13_lv_nmos w=800u l=1u ng=160

ird 0 gd 5.27m
xrd gd gd 0 0 sg13_lv_nmos w=1600u l=0.5u ng=320
vdtd dd 0 0.2
xtd dd gd 0 0 sg13_lv_nmos w=1600u l=0.5u ng=320

.control
set num_threads=1
op
let vgs_a = v(ga)
let vgs_b = v(gb)
let vgs_c = v(gc)
let vdsat_a = @n.xta.nsg13_lv_nmos[vdss]
let vdsat_b = @n.xtb.nsg13_lv_nmos[vdss]
let vdsat_c = @n.xtc.nsg13_lv_nmos[vdss]
echo "vgs_v.ta_w800_l0.5 = $&vgs_a"
echo "vgs_v.tb_w1600_l0.5 = $&vgs_b"
echo "vgs_v.tc_w800_l1 = $&vgs_c"
let vgs_d = v(gd)
let vdsat_d = @n.xtd.nsg13_lv_nmos[vdss]
echo "vgs_v.td_w1600_l0.5_5.27ma = $&vgs_d"
echo "vdsat_v.td_w1600_l0.5_5.27ma_at_vds_0.2 = $&vdsat_d"
echo "vdsat_v.ta_w800_l0.5_at_vds_0.2 = $&vdsat_a"
echo "vdsat_v.tb_w1600_l0.5_at_vds_0.2 = $&vdsat_b"
echo "vdsat_v.tc_w800_l1_at_vds_0.2 = $&vdsat_c"
dc vda 0 0.8 2.5m
let ra = -i(vda) / 9m
meas dc ra10 find ra at=0.10
meas dc ra15 find ra at=0.15
meas dc ra20 find ra at=0.20
meas dc ra25 find ra at=0.25
meas dc ra30 find ra at=0.30
meas dc ra40 find ra at=0.40
echo "iout_ratio.ta_w800_l0.5_vds_0.10 = $&ra10"
echo "iout_ratio.ta_w800_l0.5_vds_0.15 = $&ra15"
echo "iout_ratio.ta_w800_l0.5_vds_0.20 = $&ra20"
echo "iout_ratio.ta_w800_l0.5_vds_0.25 = $&ra25"
echo "iout_ratio.ta_w800_l0.5_vds_0.30 = $&ra30"
echo "iout_ratio.ta_w800_l0.5_vds_0.40 = $&ra40"
dc vdb 0 0.8 2.5m
let rb = -i(vdb) / 9m
meas dc rb10 find rb at=0.10
meas dc rb15 find rb at=0.15
meas dc rb20 find rb at=0.20
meas dc rb25 find rb at=0.25
meas dc rb30 find rb at=0.30
meas dc rb40 find rb at=0.40
echo "iout_ratio.tb_w1600_l0.5_vds_0.10 = $&rb10"
echo "iout_ratio.tb_w1600_l0.5_vds_0.15 = $&rb15"
echo "iout_ratio.tb_w1600_l0.5_vds_0.20 = $&rb20"
echo "iout_ratio.tb_w1600_l0.5_vds_0.25 = $&rb25"
echo "iout_ratio.tb_w1600_l0.5_vds_0.30 = $&rb30"
echo "iout_ratio.tb_w1600_l0.5_vds_0.40 = $&rb40"
dc vdc 0 0.8 2.5m
let rc = -i(vdc) / 9m
meas dc rc10 find rc at=0.10
meas dc rc15 find rc at=0.15
meas dc rc20 find rc at=0.20
meas dc rc25 find rc at=0.25
meas dc rc30 find rc at=0.30
meas dc rc40 find rc at=0.40
echo "iout_ratio.tc_w800_l1_vds_0.10 = $&rc10"
echo "iout_ratio.tc_w800_l1_vds_0.15 = $&rc15"
echo "iout_ratio.tc_w800_l1_vds_0.20 = $&rc20"
echo "iout_ratio.tc_w800_l1_vds_0.25 = $&rc25"
echo "iout_ratio.tc_w800_l1_vds_0.30 = $&rc30"
echo "iout_ratio.tc_w800_l1_vds_0.40 = $&rc40"
dc vdtd 0 0.8 2.5m
let rd = -i(vdtd) / 5.27m
meas dc rd15 find rd at=0.15
meas dc rd20 find rd at=0.20
meas dc rd25 find rd at=0.25
meas dc rd30 find rd at=0.30
echo "iout_ratio.td_w1600_l0.5_5.27ma_vds_0.15 = $&rd15"
echo "iout_ratio.td_w1600_l0.5_5.27ma_vds_0.20 = $&rd20"
echo "iout_ratio.td_w1600_l0.5_5.27ma_vds_0.25 = $&rd25"
echo "iout_ratio.td_w1600_l0.5_5.27ma_vds_0.30 = $&rd30"
.endc
.end
