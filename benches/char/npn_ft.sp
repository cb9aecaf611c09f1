npn13G2 (Nx=1, one 0.07 x 0.9 um emitter): fT and Cbe+Cbc versus collector current at VCE 0.8 V
* fT is f*|h21| at 20 GHz, inside the -20 dB/decade region: at higher frequencies Cbc feedthrough
* flattens |h21| and a direct unity crossing reads about 25% high.
* h21 = ic/ib with the collector AC-shorted by vc and the base driven by vb (y21/y11).
* Cin = Im(y11)/(2 pi 1 GHz) is Cbe + Cbc at the bias (diffusion and junction parts, collector shorted).
* Self-heating stays on (the kit's default selft=1): it is part of the device at its bias.
.include corner.inc

vc c 0 0.8
vb b 0 dc 0.85 ac 1
xq c b 0 0 npn13G2 Nx=1

.control
set num_threads=1
dc vb 0.6 1.15 0.25m
let ic = -i(vc)
set ftmax = 0
set icpk = 0
foreach ima 0.10 0.15 0.20 0.30 0.40 0.50 0.60 0.70 0.80 0.90 1.00 1.20 1.40 1.60 1.80 2.00 2.125 2.25 2.375 2.50 2.625 2.75 3.00 3.25 3.50 3.75 4.00 4.50 5.00
  setplot dc1
  let ict = $ima * 1e-3
  meas dc vbx find v(b) when ic=ict
  echo "vbe_v.ic_ma_$ima = $&vbx"
  alter vb dc = vbx
  ac lin 20 1g 20g
  let h21 = mag(i(vc)/i(vb))
  let ftg = h21[19] * 20
  let cinf = imag(-i(vb)[0]) / (2 * 3.14159265 * 1e9) * 1e15
  echo "ft_ghz.ic_ma_$ima = $&ftg"
  echo "cin_ff.ic_ma_$ima = $&cinf"
  if ftg > $ftmax
    set ftmax = "$&ftg"
    set icpk = $ima
  end
  destroy
end
echo "ft_peak_ghz = $ftmax"
echo "ic_at_ft_peak_ma = $icpk"
.endc
.end
