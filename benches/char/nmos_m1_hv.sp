IDCC sink M1 (sg13_hv_nmos, L 0.45 um): VGS and gm over width, dark and lit
* M1 carries I_D,M1 (dark, 150 to 450 uA over the corners) and I_D,M1 + 2 mA with the PD lit. Its gate range
* is the IDCC amplifier's output range; its gm in the dark sets its share of the noise.
* VDS 1.2 V: the drain sits at INP.
.include corner.inc

vg g 0 0.6
vd15 d15 0 1.2
xm15 d15 g 0 0 sg13_hv_nmos w=15u l=0.45u ng=3
vd20 d20 0 1.2
xm20 d20 g 0 0 sg13_hv_nmos w=20u l=0.45u ng=4
vd24 d24 0 1.2
xm24 d24 g 0 0 sg13_hv_nmos w=24u l=0.45u ng=4
vd40 d40 0 1.2
xm40 d40 g 0 0 sg13_hv_nmos w=40u l=0.45u ng=8

.control
set num_threads=1
dc vg 0 2.6 1m
foreach w 15 20 24 40
  let id = -i(vd{$w})
  let gmv = deriv(id) * 1e3
  meas dc v200 find v(g) when id=200u
  meas dc v400 find v(g) when id=400u
  meas dc v2250 find v(g) when id=2250u
  meas dc g200 find gmv when id=200u
  echo "vgs_v.w{$w}_id_ua_200 = $&v200"
  echo "vgs_v.w{$w}_id_ua_400 = $&v400"
  echo "vgs_v.w{$w}_id_ua_2250 = $&v2250"
  echo "gm_ms.w{$w}_id_ua_200 = $&g200"
end
.endc
.end
