Q0 side options for 4.5 mA a side: fT, Cbe+Cbc of the side, Vbe and Icmax use per emitter, VCE 0.8 V
* Options (ABBA needs 2 units a side; the 3-unit row is for reference only):
*   a: 2 units Nx=1, 2.25 mA per emitter
*   b: 2 units Nx=2, 1.125 mA per emitter
*   c: 3 units Nx=1, 1.5 mA per emitter
* One unit of each is simulated; the side's Cin is the unit's times the unit count.
* fT = f*|h21| at 20 GHz; Cin = Im(y11)/(2 pi 1 GHz), collector AC-shorted.
* Icmax is the kit's model range, 3 mA per emitter (ic < 0.003*Nx). The worst case is the whole
* 9 mA tail on one side (a start-up or overload state), printed as icmax_use_pct.full_tail.
.include corner.inc

vca ca 0 0.8
vba ba 0 dc 0.9 ac 1
xqa ca ba 0 0 npn13G2 Nx=1
vcb cb 0 0.8
vbb bb 0 dc 0.9 ac 1
xqb cb bb 0 0 npn13G2 Nx=2
vcc cc 0 0.8
vbc bc 0 dc 0.9 ac 1
xqc cc bc 0 0 npn13G2 Nx=1

.control
set num_threads=1
* a: Nx=1 at 2.25 mA
dc vba 0.6 1.2 0.25m
let ic = -i(vca)
meas dc vbe_a find v(ba) when ic=2.25m
alter vba dc = vbe_a
* b: Nx=2 at 2.25 mA
dc vbb 0.6 1.2 0.25m
let ic = -i(vcb)
meas dc vbe_b find v(bb) when ic=2.25m
alter vbb dc = vbe_b
* c: Nx=1 at 1.5 mA
dc vbc 0.6 1.2 0.25m
let ic = -i(vcc)
meas dc vbe_c find v(bc) when ic=1.5m
alter vbc dc = vbe_c
echo "vbe_v.a_2x_nx1 = $&dc1.vbe_a"
echo "vbe_v.b_2x_nx2 = $&dc2.vbe_b"
echo "vbe_v.c_3x_nx1 = $&dc3.vbe_c"
op
let ic_a = -i(vca) * 1e3
let ic_b = -i(vcb) * 1e3
let ic_c = -i(vcc) * 1e3
echo "ic_ma.a_unit_at_op = $&ic_a"
echo "ic_ma.b_unit_at_op = $&ic_b"
echo "ic_ma.c_unit_at_op = $&ic_c"
ac lin 20 1g 20g
let fta = mag(i(vca)/i(vba))[19] * 20
let ftb = mag(i(vcb)/i(vbb))[19] * 20
let ftc = mag(i(vcc)/i(vbc))[19] * 20
let w1 = 2 * 3.14159265 * 1e9
let cina = 2 * imag(-i(vba)[0]) / w1 * 1e15
let cinb = 2 * imag(-i(vbb)[0]) / w1 * 1e15
let cinc = 3 * imag(-i(vbc)[0]) / w1 * 1e15
echo "ft_ghz.a_2x_nx1 = $&fta"
echo "ft_ghz.b_2x_nx2 = $&ftb"
echo "ft_ghz.c_3x_nx1 = $&ftc"
echo "cin_side_ff.a_2x_nx1 = $&cina"
echo "cin_side_ff.b_2x_nx2 = $&cinb"
echo "cin_side_ff.c_3x_nx1 = $&cinc"
* per emitter, balanced (4.5 mA a side) and with the whole 9 mA tail on one side
let ua = 2.25m / 3m * 100
let ub = 1.125m / 3m * 100
let uc = 1.5m / 3m * 100
let fa = 4.5m / 3m * 100
let fb = 2.25m / 3m * 100
let fc = 3m / 3m * 100
echo "icmax_use_pct.a_2x_nx1 = $&ua"
echo "icmax_use_pct.b_2x_nx2 = $&ub"
echo "icmax_use_pct.c_3x_nx1 = $&uc"
echo "icmax_use_pct.full_tail.a_2x_nx1 = $&fa"
echo "icmax_use_pct.full_tail.b_2x_nx2 = $&fb"
echo "icmax_use_pct.full_tail.c_3x_nx1 = $&fc"
.endc
.end
