* Ideal TIS of Fig. 3 ("A 160 Gb/s PAM-4 optical receiver ...", section III-A), for equations (7) to (12)
* The amplifier is -A / (1 + s tau): a VCVS of gain -A into a 1 Ohm / tau RC, buffered by a second VCVS,
* so its output is an ideal voltage source. The PD's AC current enters node pd; analysis/compare.py
* instantiates one subcircuit and sets its parameters.

* L_bw = 0 and R_s = 0: C_pd sits on the input node beside C_pi, C_T = C_pd + C_pi (equation (7))
.subckt ideal_tis_zbw0 pd out params: a=7 tau=3p rf=300 cpi=60f cpd=38f
eamp x 0 0 pd {a}
rpole x y 1
cpole y 0 {tau}
ebuf out 0 y 0 1
rf out pd {rf}
cpi pd 0 {cpi}
cpd pd 0 {cpd}
.ends ideal_tis_zbw0

* the PD, R_s and L_bw in series into the input node (equations (8) to (12))
.subckt ideal_tis pd out params: a=7 tau=3p rf=300 cpi=60f cpd=38f rs=30 lbw=150p
cpd pd 0 {cpd}
rs pd bw {rs}
lbw bw in {lbw}
cpi in 0 {cpi}
eamp x 0 0 in {a}
rpole x y 1
cpole y 0 {tau}
ebuf out 0 y 0 1
rf out in {rf}
.ends ideal_tis
