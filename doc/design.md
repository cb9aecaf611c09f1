# clump: TIS design

The figures behind the TIS of "clump: architecture", section 5, and the budgets that "clump: design review of
the plan", R4 and R5, ask for. Every figure comes from a deck in `benches/char/`, run with ngspice 45 and the
kit's models at the corners of `signoff/tis.limits.toml` (tt 2.5 V 27 C; slow_hot ss/wcs 2.375 V 125 C;
fast_cold ff/bcs 2.625 V -40 C; slow_cold ss/wcs 2.375 V -40 C; fast_hot ff/bcs 2.625 V 125 C). `make -C
benches/char -j3` writes `corner.inc` (mos, hbt, res and cap sections, VDD, temperature) into
`build/runs/char/<corner>/`, runs each deck there with one thread, and collects every `name = number` into
`build/runs/char/figures.txt` (36 runs). Nothing here is random. npn13G2 self-heating is on (kit default).

These are device figures and hand calculations with ideal currents, not the TIS: no figure here is a sign-off
figure. `tis_sketch_ac.sp` is an ideal-bias sketch of the core (ideal tail, Q2 sinks and M1, no IDCC, no
layout) and is marked as such wherever it is used.

## Q0 pair

fT = f |h21| at 20 GHz and Cin = Cbe + Cbc (Im(y11)/omega at 1 GHz, collector shorted) of one npn13G2, Nx=1,
VCE 0.8 V, tt (`npn_ft.sp`):

| Ic (mA) | 0.1 | 0.3 | 0.5 | 1.0 | 1.5 | 2.0 | 2.25 | 2.375 | 2.5 | 3.0 | 4.0 | 4.5 | 5.0 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| fT (GHz) | 96 | 191 | 241 | 299 | 324 | 335 | 337 | 337 | 337 | 331 | 303 | 263 | 145 |
| Cin (fF) | 5.5 | 6.6 | 7.3 | 8.4 | 9.2 | 9.9 | 10.2 | 10.3 | 10.5 | 11.3 | 13.2 | 15.5 | 26.2 |

Peak fT 337 GHz at 2.375 mA (tt); fT stays within 1% of it from 2.0 to 2.75 mA.

Vbe (V) of one Nx=1 emitter at VCE 0.8 V (`npn_vbe.sp`):

| Ic per emitter | tt | slow_hot | fast_cold | slow_cold | fast_hot |
|---|---|---|---|---|---|
| 1.0 mA | 0.878 | 0.817 | 0.915 | 0.943 | 0.783 |
| 1.5 mA | 0.904 | 0.849 | 0.934 | 0.971 | 0.808 |
| 2.25 mA | 0.936 | 0.890 | 0.959 | 1.008 | 0.838 |
| 3.0 mA | 0.964 | 0.925 | 0.980 | 1.042 | 0.863 |
| Nx=2 at 2.25 mA (1.125 mA per emitter) | 0.885 | 0.825 | 0.920 | 0.950 | 0.790 |
| Q2: Nx=1 at 1.0 mA, VCE 1.4 V | 0.873 | 0.811 | 0.910 | 0.938 | 0.777 |
| diode, Nx=1, 0.5 mA | 0.845 | 0.773 | 0.889 | 0.909 | 0.747 |
| diode, Nx=1, 1.0 mA | 0.878 | 0.816 | 0.914 | 0.942 | 0.783 |

Options for 4.5 mA a side (`npn_q0_units.sp`; Icmax is the model's 3 mA per emitter; "full tail" is the whole
9 mA on one side, a start-up or overload state):

| a side | per emitter | fT tt / slow_hot / slow_cold (GHz) | Cin of the side tt / slow_hot (fF) | Vbe tt / slow_cold (V) | Icmax use, balanced / full tail |
|---|---|---|---|---|---|
| 2 units Nx=1 | 2.25 mA | 337 / 223 / 320 | 20.4 / 24.8 | 0.936 / 1.008 | 75% / 150% |
| 2 units Nx=2 | 1.125 mA | 308 / 215 / 299 | 34.5 / 39.5 | 0.885 / 0.950 | 37.5% / 75% |
| 3 units Nx=1 (no ABBA) | 1.5 mA | 324 / 224 / 311 | 27.6 / 32.0 | 0.904 / 0.971 | 50% / 100% |

Proposal: **Q0 as 2 units of Nx=2 a side** (ABBA, 4 emitters a side, 1.125 mA per emitter). It costs 9% of fT
(308 against 337 GHz, tt) and 14 fF of Cin a side (tt), and gives: 58 mV less Vbe,Q0 at slow_cold, which the
stack below needs; 37.5% of Icmax at the bias and 75% with the whole tail on one side (Nx=1 units reach 150%);
and in the ideal-bias sketch a wider bandwidth at the same RC1 (52.0 against 42.3 GHz at tt, 37.7 against 31.7
GHz at slow_hot; `tis_sketch_ac.sp` variants b and a, which also differ in I_D,M1, 150 against 250 uA); in the
model, Nx=2 has about half the base resistance (rbx and rbi scale with (4/Nx)^0.95). Its peaking there at RC1
= 100 Ohm is 2.0 to 3.1 dB (the stretch row asks 2 dB).

## R_F array

rppd, b=0 (`rppd_seg.sp`). The kit model is R = 260 Ohm/sq * l/(w + 6 nm) + 2 * 35 Ohm um / w at tt: the two
heads alone are 70 Ohm at w = 1 um and 35 Ohm at w = 2 um.

| segment | tt | slow_hot | fast_cold | slow_cold | fast_hot |
|---|---|---|---|---|---|
| w=1 um, l=0.5 um (least l) | 198.5 | 207.7 | 189.0 | 214.4 | 181.5 |
| w=2 um, l=0.5 um (least l) | 99.6 | 104.3 | 94.8 | 107.6 | 91.1 |
| w=3 um, l=0.595 um | 74.69 | 78.82 | 70.60 | 80.77 | 68.33 |
| w=4 um, l=0.885 um | 74.85 | 80.25 | 69.74 | 81.10 | 68.55 |
| R_F = 4 x (w=4, l=0.885), 1 uA | 299.4 | 321.0 | 278.9 | 324.4 | 274.2 |
| the same at 2.5 mA | 299.4 | 321.0 | 279.0 | 324.4 | 274.2 |

(Ohm.) Widths 1 and 2 um cannot make 75 Ohm at l >= 0.5 um.

Proposal: **segment w = 4 um, l = 0.885 um**: 74.85 Ohm, R_F 299.4 Ohm at tt, -8.4% to +8.3% over the corners.
Imax (PCell: 0.6 mA per 0.5 um of width) is 4.8 mA; 2.5 mA DC is 52% of it (w = 3 um: 69%; w = 2 um allows 2.4
mA, less than 2.5 mA). The heads are 23% of a segment and carry TC1 -950 ppm/K against the body's +170 ppm/K.
RC1 is rppd too: at 4.5 mA (9 mA with the whole tail on one side) it needs w >= 3.75 um (7.5 um); the decks
use w = 8 um.

## Headroom at slow_cold

Vcm = VDD - V_RC1 - Vbe,Q2 - I_D,M1 R_F - Vbe,Q0, devices at the corner, ideal currents, Ib1/2 = 4.5 mA, Ib0 =
0, Q2 Nx=1 at 1 mA (`vref_eq1.sp`; V):

| | tt | slow_hot | fast_cold | slow_cold | fast_hot |
|---|---|---|---|---|---|
| VDD | 2.500 | 2.375 | 2.625 | 2.375 | 2.625 |
| V_RC1, RC1 = 100 Ohm | 0.449 | 0.487 | 0.414 | 0.487 | 0.412 |
| Vbe,Q2 | 0.873 | 0.811 | 0.910 | 0.938 | 0.777 |
| Vbe,Q0, 2 units Nx=1 / Nx=2 | 0.936 / 0.885 | 0.890 / 0.825 | 0.959 / 0.920 | 1.008 / 0.950 | 0.838 / 0.790 |
| Vcm, plan: Nx=1, RC1 100 Ohm, I_D,M1 250 uA | 0.167 | 0.107 | 0.273 | **-0.140** | 0.529 |
| Vcm, Nx=2, RC1 100 Ohm, 250 uA | 0.219 | 0.172 | 0.312 | **-0.082** | 0.578 |
| Vcm, Nx=2, RC1 45 Ohm, 150 uA | 0.495 | 0.472 | 0.567 | 0.219 | 0.832 |

The plan leaves the tail -0.14 V at slow_cold (design review R5 estimated +0.08 V with lower Vbe figures; the
kit gives Vbe,Q0 1.008 V and Vbe,Q2 0.938 V there, and RC1 108 Ohm at res_wcs, -40 C).

RC1 check. RC1 carries Ib1/2 - Ib0; Q1's collector carries Ib1/2 (Ib0 joins at their node). With Ib0 = 0 the
gain gm RC1 equals V_RC1/Vt, so the drop that the stack allows fixes the gain. Ideal-bias sketch, Q0 2 units
Nx=2, I_D,M1 150 uA (`tis_sketch_ac.sp`; bw in GHz; Vcm with an ideal tail):

| variant | bw tt | slow_hot | fast_cold | slow_cold | fast_hot | Zt_1g least (dBOhm) | Vcm slow_cold (V) |
|---|---|---|---|---|---|---|---|
| a: plan (Nx=1, 100 Ohm, 250 uA) | 42.3 | 31.7 | 75.6 | 35.8 | 45.1 | 46.4 | -0.155 |
| c: RC1 45 Ohm | 20.8 | **15.9** | 28.9 | 19.4 | 20.1 | 45.2 | 0.206 |
| e: RC1 60 Ohm | 31.3 | **23.4** | 45.2 | 28.9 | 30.0 | 46.0 | 0.133 |
| f: RC1 70 Ohm | 38.1 | 28.3 | 57.7 | 34.9 | 36.8 | 46.4 | 0.085 |
| g: RC1 80 Ohm | 43.7 | 32.3 | 75.9 | 39.8 | 42.8 | 46.6 | 0.037 |
| h: RC1 100 Ohm, Ib0 2.2 mA from a PMOS mirror (W=400 um, L=0.3 um) | 16.9 | **13.8** | 20.6 | 16.4 | 16.4 | 46.7 | 0.178 |
| i: RC1 100 Ohm, ideal Ib0 2.5 mA | 52.1 | 37.8 | 82.5 | 46.6 | 52.2 | 47.0 | 0.209 |
| j: RC1 70 Ohm, PTAT tail (9 mA at 125 C) | 33.5 | 28.3 | 41.1 | 28.8 | 36.8 | 46.4 | 0.255 |
| k: RC1 80 Ohm, PTAT tail | 39.0 | 32.3 | 49.5 | 33.6 | 42.8 | 46.6 | 0.227 |

slow_hot is the bandwidth corner (Vt is largest there). With a constant 9 mA tail the 25 GHz row needs RC1
above about 64 Ohm (interpolated), which leaves the tail about 0.11 V at slow_cold. An Ib0 PMOS that sees only
V_RC1 (0.23 V) is at its saturation edge (VDSAT 0.22 V, tt) and loads the RC1 node so that the bandwidth falls
to 14 to 21 GHz with 4.3 to 5.9 dB of peaking (variant h).

Tail device, diode-connected reference at the same density (VDS = VGS), slow_cold (`nmos_tail.sp`):

| sg13_lv_nmos, 5 um fingers | I | VGS (V) | VDSAT at VDS 0.2 V (V) | Iout/Iref at VDS 0.15 / 0.2 / 0.25 / 0.3 V |
|---|---|---|---|---|
| W=800 um, L=0.5 um | 9 mA | 0.516 | 0.160 | 0.80 / 0.84 / 0.87 / 0.90 |
| W=1600 um, L=0.5 um | 9 mA | 0.464 | 0.131 | 0.79 / 0.83 / 0.87 / 0.90 |
| W=800 um, L=1 um | 9 mA | 0.539 | 0.196 | 0.82 / 0.88 / 0.90 / 0.92 |
| W=1600 um, L=0.5 um | 5.27 mA | 0.432 | 0.115 | 0.78 / 0.82 / 0.86 / 0.90 |

A 9 mA tail needs W/L = 3200 (W = 1600 um, L = 0.5 um) for VDSAT 0.13 V at slow_cold: Vcm >= 0.2 V gives it 70
mV of margin. L = 1 um does not help at these VDS (VDSAT 0.20 V). At VDS 0.2 to 0.3 V it gives 0.83 to 0.90 of
its reference (DIBL and CLM), so its reference's drain belongs at Vcm (Vref), not at VGS.

Budget, then: the constant-tail stack has no RC1 that meets both the tail's saturation at slow_cold and 25 GHz
at slow_hot. A tail proportional to absolute temperature (9 mA at 125 C, 6.78 mA at 27 C, 5.27 mA at -40 C)
keeps gm RC1 flat and shrinks V_RC1 where Vbe is largest: variant j (RC1 70 Ohm) keeps 28.3 GHz at slow_hot in
the sketch and leaves 0.255 V at slow_cold (VDSAT 0.115 V at 5.27 mA). It needs a PTAT IREF or a PTAT source
in the block, which "clump: architecture", section 5 ("every current comes from the pin IREF") does not
provide: a decision for the plan, not taken here. IDD at 125 C by hand (tail 9 mA, Q2 2 x 1.33 mA, M1 2 x 0.2
mA, Vref leg 1.5 mA): 13.6 mA before the IDCC amplifier and the mirrors' reference branches, against the 14 mA
row; with Q2 held at 1 mA, 12.9 mA.

Node voltages against the lv card's 1.6 V (`vref_eq1.sp`, RC1 45 Ohm, 150 uA): at fast_hot OUT is 1.66 V and
INP 1.62 V, so an lv Q2 sink or an lv M1 exceeds VDS 1.6 V there. With variant j and the ptat_q2_ptat Vref
below, INP is 1.52 V and OUT 1.56 V at fast_cold (hand, from Vref + Vbe,Q0).

## Vref and I_D,M1 over the corners

Equation (1) of the paper with Vcm = Vref, Q0 2 units Nx=2, each circuit set at tt for 150 uA (`vref_eq1.sp`;
uA; currents ideal except in the _mos row):

| Vref circuit | tt | slow_hot | fast_cold | slow_cold | fast_hot |
|---|---|---|---|---|---|
| plain divider k VDD, RC1 45 Ohm | 151 | 156 | 317 | **-626** | 1287 |
| VDD - 2 Vbe - I R with a resistor lower leg (0.5 mA), RC1 45 Ohm | 151 | 28 | 349 | **-281** | 749 |
| VDD - 2 Vbe - I R1, constant 0.521 mA sink, R1 = 8 segments, RC1 45 Ohm | 150 | 97 | 198 | 158 | 117 |
| the same at 1.075 mA (diodes near Q0's and Q2's densities), R1 = 3 segments | 150 | 147 | 153 | 144 | 160 |
| the same with lv NMOS mirrors (L 0.5 um; sink a copy of the tail; tail at Vcm) | 144 | 135 | 160 | 87 | 204 |
| ptat: RC1 70 Ohm, PTAT tail and sink (1.135 mA at 27 C), Q2 1 mA | 151 | 244 | 93 | 78 | 258 |
| ptat_q2_ptat: the same with Q2's current PTAT too | 151 | 182 | 125 | 118 | 202 |

Vbe,Q0 + Vbe,Q2 is 1.888 V at slow_cold and 1.567 V at fast_hot with Nx=2 units (1.946 and 1.616 V with Nx=1;
design review R4 quotes 1.90 and 1.58 V). It falls by 0.321 V from slow_cold to fast_hot and (1 - k) VDD rises
by 0.200 V: the plain divider moves I_D,M1 by 1.91 mA a side, as the architecture says. The architecture's
"resistive divider" form VDD - 2 Vbe - I R tracks only with the divider ratio (here 0.61), because I then
follows Vref: it still moves I_D,M1 by 1.03 mA. With a constant-current lower leg the tracking is of slope 1
and only the diodes' density and self-heating differences remain: 144 to 160 uA at 1.075 mA. Real mirrors move
the tail from 7.54 mA (slow_cold) to 10.44 mA (fast_hot) and I_D,M1 to 87 to 204 uA; the sink being a copy of
the tail at the same VDS cancels part of it. All rows keep 50 to 500 uA except the first two. The lower leg's
sink sits at VDS = Vref: 0.22 V at slow_cold.

Proposal: I_D,M1 = 150 uA at tt, Vref = VDD - 2 Vbe - I R1 with two npn13G2 diodes (Nx=1) and a constant sink
of about 1.1 mA from the IREF mirror that feeds the tail, R1 of R_F's segments. The rows are at RC1 45 Ohm
(the ptat rows at 70 Ohm); other RC1 values were not run.

## IDCC loop gain over PD current (review case 1)

M1 = sg13_lv_nmos W = 40 um, L = 0.5 um, 8 fingers (VGS - VTH 0.39 V, VDSAT 0.32 V at 2.05 mA, tt), VDS 0.9 V
(`nmos_m1_gm.sp`; gm from the model's id(vgs) at 0.5 mV steps):

| | tt | slow_hot | fast_cold | slow_cold | fast_hot |
|---|---|---|---|---|---|
| gm at 50 / 150 / 250 uA (mS) | 1.03 / 2.15 / 2.98 | 0.78 / 1.63 / 2.27 | 1.28 / 2.65 / 3.64 | 1.27 / 2.58 / 3.54 | 0.79 / 1.67 / 2.33 |
| gm at 2.05 / 2.15 mA (mS) | 9.96 / 10.20 | 7.53 / 7.70 | 12.21 / 12.51 | 11.44 / 11.69 | 7.82 / 8.00 |
| gm(2.05 mA)/gm(50 uA) | **9.70** | 9.70 | 9.54 | 9.03 | 9.94 |
| gm(2.05 mA)/gm(250 uA) | **3.34** | 3.32 | 3.35 | 3.23 | 3.36 |
| lit side, gm(2.15 mA)/gm(150 uA) | 4.74 | 4.73 | 4.72 | 4.53 | 4.79 |
| differential, (gm(2.15 mA) + gm(150 uA))/(2 gm(150 uA)) | 2.87 | 2.86 | 2.86 | 2.76 | 2.90 |

The smaller W = 20 um, L = 0.5 um gives 8.21 and 2.96 (tt). VGS runs from 0.21 V (100 uA, fast_hot) to 0.78 V
(2.25 mA, slow_hot): the range the IDCC amplifier's outputs must cover.

Verdict: **holds**, and the square law understates it: the gain rises 9.7 times from 50 uA, not 6.4 (at 50 uA
M1 is in moderate inversion, where gm/Id stops growing). At the proposed 150 uA, 2 mA of PD current on INP
raises the lit half's loop gain 4.7 times and the differential loop gain 2.9 times (tt). If the high-pass
corner follows the loop gain, 1 MHz becomes about 2.9 MHz against the 2 MHz stretch row (hand estimate): the
ac bench's hpf and the loop bench's pm_idcc_deg belong at ipdp = 2 mA as well as at 0.

## I_D,M1 margin at the corners (review case 2)

Margin = I_D,M1 R_F (mV); a 20 mV Vcm-to-Vref error moves I_D,M1 by 20 mV / R_F = 62 to 73 uA (`vref_eq1.sp`).
With ipdp = 2 mA and ipdn = 0, the dark side's M1 carries I_D,M1 alone (the IDCC holds the outputs equal, so
equation (1) does not change; reasoned, not simulated); it is the one that can cut off.

| Vref circuit | tt | slow_hot | fast_cold | slow_cold | fast_hot |
|---|---|---|---|---|---|
| plain divider | 45.2 | 50.1 | 88.5 | **-203.0** (off) | 352.8 |
| resistor lower leg | 45.2 | **9.0** | 97.4 | **-91.1** (off) | 205.5 |
| 1.075 mA constant sink, ideal currents | 44.9 | 47.1 | 42.7 | 46.8 | 43.7 |
| the same with lv NMOS mirrors | 43.0 | 43.3 | 44.7 | **28.3** | 56.1 |
| ptat_q2_ptat | 45.2 | 58.6 | 34.9 | 38.2 | 55.4 |

Verdict: **holds** for the plan as written, whose dividers cut M1 off at slow_cold with no mismatch at all
and, for the resistor lower leg, leave 9 mV at slow_hot. With the proposed constant-sink Vref, 20 mV cuts M1
off at no corner, but the least margin is at slow_cold (28.3 mV with real mirrors, against 43.0 mV at tt),
where 20 mV leaves 26 uA, under the 50 uA idm1_min row. Mismatch samples at tt alone do not cover the worst
corner.

## Decisions taken for the first cells

- Q0: **2 units of Nx=2 a side**, ABBA, one dummy at each end, a ptap ring (the proposal above). Drawn by
  `clump pair --dev npn13G2 --units 4 --pattern ABBA --dummies 1 --ring ptap --nx 2` (Makefile, tis_q0).
  Issue 11 moved it to **Nx=3** (`--nx 3`) for the noise row at slow_hot (section "Noise", below); the
  figures of this section and the next are of the Nx=2 drawing unless a row says otherwise.
- R_F: **4 segments a side of w = 4 um, l = 0.85 um**, in ABBABAAB (its half ABBA is centred too), two dummies
  at each end, a ptap ring (`clump res ... --segments 8 --pattern ABBABAAB --dummies 2`, Makefile, tis_rf).
  l is 0.035 um shorter than the proposal above so that R_F with the cell's own wiring is 300 Ohm at tt.
  R_F is now l = 0.96 um and its sides no longer interleave (section "Q0 and R_F drawn for the input node").
- The stack (tail, RC1, Ib0, Vref, M1) is not decided: the budget above has no constant-tail RC1 that meets
  both the tail's saturation at slow_cold and 25 GHz at slow_hot. It stays open on signoff/pending with the
  cells it concerns (todo:cell/tis_tail, tis_rc1, tis_vref, tis_m1).

## The cells as drawn and extracted

Figures from `signoff run signoff/tis.toml` on the cells that `make cells netlists` builds (Magic's
extraction, "c" for tis_q0 and "rc" for tis_rf), and from `benches/rf_dc.py` on signoff's extracted netlist
(tt, 27 C):

| cell | figure | value | from |
|---|---|---|---|
| tis_q0 | area | 1013.1 um^2 (Nx=2); 1227.6 um^2 (Nx=3, the issue-11 sign-off run); 1442.2 um^2 (Nx=4, the run of section "Figures of the schematic") | signoff run, drawn check |
| tis_q0 | Via1 / Via2 cuts on each unit's collector and base; Via2 on each emitter | 8 / 10; 24 (Nx=2), 36 (Nx=3), equal for A and B | `Pair.vias` of the drawn cell |
| tis_rf | area | 616.17 um^2 at l = 0.85 um (618.0 um^2 was this table's figure from a run before the ring's strap was last changed); 621.94 um^2 at l = 0.96 um | signoff run, drawn check (issue-9 run; run of section "Figures of the schematic") |
| tis_rf | R_F side P / side N, schematic (no wiring) | 290.34 / 290.34 Ohm | rf_dc on build/netlists/tis_rf.spice |
| tis_rf | R_F side P / side N, extracted | 299.11 / 299.02 Ohm (sides 0.027% apart) at l = 0.85 um; 327.62 / 327.54 Ohm (0.025%) at l = 0.96 um | rf_dc on build/signoff/tis/netlists/tis_rf.spice (issue-9 run; run of section "Figures of the schematic") |
| tis_rf | R_F by hand, 4 x (260 Ohm/sq x l/w + 2 x 35 Ohm um / w) | 291.0 Ohm | the kit's rppd figures (Rspec, Rzspec of its PCell) |
| pair_npn13G2_ABBA_u4_d1 (the README's `clump pair`) | area; wiring capacitance ("c") | 798.52 um^2; 19.66 fF | issue-9 run of `signoff run signoff/tis.toml --only drc,lvs,pex`: drc, lvs (6 devices, 6 ports) and pex pass |
| res_rppd_ABBAAB_s6_d2 (the README's `clump res`) | area; wiring capacitance ("rc") | 321.71 um^2; 19.27 fF, 115 wiring resistors | the same run: drc, lvs (10 devices, 5 ports) and pex pass |

The extracted R_F exceeds the schematic's by 8.8 Ohm a side: three links of two Via1 arrays, Metal1 stubs
and a Metal2 track each, and the two ends. Magic counts 9 Ohm for each Via1 or Via2 cut (the kit's Magic
technology, extract section), so each head carries a full row of cuts; a single cut a head had put 12 Ohm at
each pin. `tests/test_after_signoff.py` holds the extracted R_F to 300 Ohm +- 2% and the sides to 0.1% (330 Ohm since R_F grew 10 %, section "Winning back the noise margin").

Q0's wiring resistance is not in its extracted netlist: Magic's resistance extraction writes no resistor for
this cell, and signoff gives npn13G2 wiring no resistance in any case ('signoff help drawn'), so tis_q0 is
extracted with capacitance only. By hand from the same table (Via1 and Via2 9 Ohm a cut, Metal2 and Metal3
0.088 Ohm/sq): each unit's base has 8 Via1 (1.1 Ohm), a Metal2 stub 1 um wide of about 4 squares (0.35 Ohm)
and 10 Via2 (0.9 Ohm), about 2.4 Ohm; the two units of a side in parallel about 1.2 Ohm, plus up to 1.5 Ohm
along the 2 um Metal3 track to the unit farthest from the pin. A and B see the same sum of distances along
their tracks (slots 1 and 4 against 2 and 3). Not simulated. This hand sum is of the Nx=2 drawing; the Nx=3
unit keeps the same base cuts, and its longer base stub was not summed again. The redrawn tis_q0 (Nx=4, a shield
between the base tracks) is summed again in section "Q0 and R_F drawn for the input node".

### R_F's capacitance to VSS: the rppd model's postsim=1 against Magic's extraction (issue 9)

The kit's rppd subcircuit puts a segment's whole capacitance between its terminals and its body node (VSS
in tis_rf), half at each terminal: cax a + cpx p a terminal, cax = 90 aF/um^2, cpx = 25 aF/um,
a = (l + 0.86 um) w / 2, p = l + 0.86 um + w. With postsim=1 (Magic writes it on every rppd) a loses
w x 1.09 um and p loses 4.6 um, floored at 0: at w = 4 um, l = 0.85 um, a goes from 3.42 um^2 to 0 and p
from 5.71 um to 1.11 um. By hand, a side of 4 segments: 4 x 2 x (90 aF x 3.42 + 25 aF x 5.71) = 3.604 fF
with postsim=0, 4 x 2 x 25 aF x 1.11 = 0.222 fF with postsim=1; the kit leaves 3.382 fF a side to
extraction (2.462 fF of area, of which the four bodies' l w is 1.224 fF, and 0.920 fF of perimeter).

Run: `python3 benches/rf_cap.py build/netlists/tis_rf.spice build/extracted/tis_rf.spice` (after `make
cells netlists` and `signoff extract signoff/tis.toml tis_rf`; the extracted file is byte for byte the
tis_rf netlist, build/signoff/tis/netlists/tis_rf.spice, of the last `signoff run` before this section). One ac point at
10 GHz, tt, 27 C; a side's OUTP and INP on one 1 V source, VSS at ground, C = Im(Y) / (2 pi 10 GHz).
"To VSS" is with the other side driven in phase by a source of its own, so that the coupling between the
sides sees no voltage; "other side held" has the other side's ports at AC ground and includes that coupling.

| run | side P to VSS | side N to VSS | side P, other side held | coupling P-N |
|---|---|---|---|---|
| hand sum, postsim=0 / postsim=1 | 3.604 / 0.2220 fF | the same | | |
| (a) schematic, kit model alone (postsim=0) | 3.604 fF | 3.604 fF | 3.604 fF | 0 |
| (b) extracted as written: postsim=1 plus Magic's C | 11.08 fF | 10.22 fF | 21.72 fF | 10.64 fF |
| (c) extracted with postsim forced to 0 (double-counted) | 14.46 fF | 13.60 fF | 25.07 fF | 10.62 fF |
| (d) extracted without the floating body nets' C | 10.55 fF | 9.660 fF | 21.11 fF | 10.56 fF |

(b) / (a): 3.07 (P), 2.84 (N). Extraction plus model does not give less than the model alone, so there is no
pending row; `tests/test_rf_cap_after_signoff.py` holds (b) >= 0.8 x (a) on each side on the `signoff run`
netlist. (c) - (b) = 3.376 fF (P) equals the 3.382 fF that postsim=1 takes off within 0.2%, and (a) equals
the hand sum within 0.01%.

What (b) holds: Magic writes each rppd body (the 4.0 um x 0.85 um under the resistor marker) as a net of its
own tied to nothing, 0.312 fF to VSS each (1.248 fF on side P's four), reaching the side only in series with
its 0.10 to 0.12 fF to each of its two heads: (b) - (d) = 0.53 fF (P). The rest is on the side's own five
nets: 10.34 fF from OUTP, INP and the three links to VSS (the heads' poly, the Metal1 straps 4 um wide, the
Metal2 links), plus the model's 0.222 fF. So the bodies' area capacitance is short by about 0.7 fF a side
(1.224 fF at the model's rate against 0.53 fF), while the heads and wiring give 10.34 fF where postsim=1
takes 2.158 fF (the heads' area and all perimeters) off. The coupling between the sides, 10.64 fF a side,
is mostly Magic's 2.50 fF between each of side P's three links and a link of side N (each pair of Metal2
links runs 0.46 um apart over 8.1 um, and one of the pair crosses the other's Metal1 straps) and 1.10 fF
each between OUTP and OUTN and between INP and INN; these are Magic's figures, not summed by hand. With the
sides in antiphase a side would see 11.08 + 2 x 10.64 = 32.36 fF (arithmetic on the figures, not run). The
TIS's figures (section "The TIS at schematic level") use the schematic's tis_rf, so none of this wiring
capacitance is in them. The four runs take 0.45 s on one core.

#### The TIS with R_F as extracted (issue-9 probe, not a sign-off)

One probe of what that wiring does to the block: build/netlists/tis.spice with its `.subckt tis_rf` replaced
by the signoff run's extracted tis_rf (rppd postsim=1, Magic's 97 Rw and 78 Cw, signoff's Rfloat on the
floating body nets), everything else the schematic, run by `signoff sim signoff/tis.toml ac --corner C
--schematic` in a scratch copy of the project (dark block; the ipdp = 2 mA point in brackets).

| corner | peaking, schematic | peaking, R_F extracted | bw, schematic | bw, R_F extracted |
|---|---|---|---|---|
| tt | | 2.248 (2.236) dB | | 35.45 GHz |
| slow_hot | | 2.043 (2.067) dB | 31.22 GHz (issue-11 closing run) | 27.90 GHz |
| slow_cold | | 1.667 (1.650) dB | | 28.82 GHz |
| fast_cold | 1.351 (1.348) dB | 2.589 (2.569) dB | 56.57 GHz | 47.02 GHz |
| fast_hot | 1.692 (1.709) dB | 2.857 dB (the 2 mA point's operating point failed: "Transient op failed, timestep too small") | 51.26 GHz | 43.31 GHz |

The peaking row (at most 2 dB) is missed at four corners once R_F's wiring is in; zt_1g and bw still meet
their rows. At fast_cold, keeping only Magic's capacitances to VSS gives 1.481 dB, keeping only its
couplings between nets gives 2.150 dB: the coupling, chiefly between the two sides' Metal2 links, is what
raises the peaking (a capacitance from one side's R_F to the other side's acts as a negative C_F in
differential mode). Blank cells were not run. This is the layout of tis_rf as issue 9 left it (the issue
keeps behaviour). The redrawn R_F, whose sides no longer couple, brings the peaking back under 2 dB at
every corner (section "Q0 and R_F drawn for the input node").

## The TIS at schematic level

The block of "clump: architecture", section 5, with decisions 1 to 3: a PTAT bias made in the block, Vref
with a constant (PTAT) lower leg, hv devices where lv can't hold. One xschem schematic per cell
(`xschem/cells/`), the block in `xschem/tis/tis.sch`; `make netlists` writes `build/netlists/tis.spice`.
Kit devices only; no ideal element. No Ib0: variant h above showed that a PMOS Ib0 on the RC1 node costs
more bandwidth than it gives, and the PTAT tail makes the headroom without it (decision 1), so the budget
leaves it out.

### Sizing by hand against decision 1's budgets

Every bias current is a multiple of one unit, I_u = VT ln(8) / R_PTAT. R_PTAT is rppd w = 2 um, l = 10.64 um:
260 Ohm/sq x 10.64 / 2.006 + 35 Ohm = 1414 Ohm at tt, so I_u = 25.87 mV x 2.079 / 1414 Ohm = 38.0 uA by hand
(the core gives 40.0 uA: its 1:8 pair's base currents and emitter resistance add about 1 mV to Delta-Vbe).

| branch | units | at tt (I_u = 40 uA) |
|---|---|---|
| tail Ib1 (tis_tail) | 160 | 6.40 mA |
| Vref sink I_S (8 tail units, drain on VREF) | 8 | 0.32 mA |
| tail replica MR, tail gate diode MD | 1 + 1.15 | 86 uA |
| trim amplifier, VN2 reference, PTAT core | 0.25 + 1 + 2 | 130 uA |
| Q2 sinks, Q1 base bias, IDCC amplifier | 2 x 16 + 4 + 0.375 | 1.46 mA |
| sum | 209.775 | 8.39 mA, plus 2 I_D,M1 through Q2 |

- Spread (design review F1): the hot corners' units differ by R_PTAT's section. `tis_sketch_spread.sp`
  (below) gives 45.3 uA at slow_hot and 55.1 uA at fast_hot, 1.217 apart (F1: 1.22).
- IDD at fast_hot by hand: 209.775 x 55.1 uA + 2 x 0.3 mA = 12.2 mA, under the 14 mA row. The IDCC
  amplifier's 0.375 units are those of the amplifier of section "Winning back the noise margin" (it was
  0.05 units before).
- Gain: gm RC1 = (Ib1/2) RC1 / VT = 80 ln(8) RC1 / R_PTAT = 80 x 2.079 x 102.9 / 1414 = 12.1 (12.7 with the
  core's 40 uA), the same at every corner because RC1 (rppd w = 8 um, l = 2.9 um, 102.9 Ohm at tt) and R_PTAT
  are one resistor type. V_RC1 = gain x VT: 0.33 V at 27 C, 0.25 V at -40 C, 0.43 V at 125 C.
- Bandwidth at slow_hot with the wcs current: the ideal-bias sketch with the spread current
  (`benches/char/tis_sketch_spread.sp`, `make -C benches/char`; tail 160 units of the corner's own unit,
  ideal M1 and Q1 base) gives 34.8 GHz and 1.95 dB of peaking at slow_hot with 7.25 mA of tail; 35.8 GHz at
  slow_cold, 43.0 at tt, 57.4 at fast_cold, 52.1 at fast_hot; Zt 46.8 to 48.0 dBOhm.
- Headroom at slow_cold: the sketch's Vcm is 0.257 V; the tail (W/L = 3200, 4.4 mA) has VDSAT 0.11 V there
  (`nmos_tail.sp` above), about 0.15 V of margin.
- I_D,M1 (equation (1) with Vref = VDD - Vbe,D1 - Vbe,D2 - I_S R1): I_D,M1 R_F = (Vbe,D1 + Vbe,D2 - Vbe,Q0
  - Vbe,Q2) + I_S R1 - V_RC1. I_S R1 = 8 I_u x 20 x 72.7 Ohm = 0.465 V, V_RC1 = 0.33 V; the diodes (0.32 mA
  each, Nx = 1) run at 2.5 and 2.6 times lower density than Q0 and Q2, -VT ln(6.5) = -48 mV, and the Q's
  emitter resistance adds about -25 mV: I_D,M1 R_F = 62 mV, 210 uA by hand at tt. Both terms scale with
  VT, so I_D,M1 is about PTAT, least at slow_cold.

### The circuit

| cell | what | sizes |
|---|---|---|
| tis_ptat | Delta-Vbe / R core: Q1 (1 unit) and Q8 (8 units) npn13G2 Nx = 1, R_PTAT, PMOS mirror MPA/MPB (lv, W 10 um, L 2 um), 15 and 20 kOhm level shifts; start-up: four hv PMOS in series (W 0.3 um, L 10 um, gates on VSS) into an NMOS clamp, and an injector from Q8's collectors with its source on the base node, which turns it off once the core runs | PB is the gate of every PMOS unit |
| tis_bias | VN2 reference (1 unit into W 0.5 um, L 0.5 um); the tail gate VG: diode MD fed 1.15 units, trimmed by MTRIM, a copy of the trim amplifier's DR-side current; replica current into DR with an hv PMOS capacitor; trim amplifier: PMOS pair on DR and VCM | holds MR's drain DR near Vcm (decision 1) |
| tis_tail | 169 units lv NMOS W 10 um, L 0.5 um: 160 tail (drain Vcm), 1 replica MR (drain DR), 8 Vref sink (drain VREF), one gate VG | W/L 3200 for the tail |
| tis_vref | D1 (Nx = 1) and D2 (Nx = 2, Q2's density) diode-connected npn13G2 from VDD, R1 = 20 rppd segments of w = 4 um, l = 0.85 um | I_S = 8 units; D2 of Nx = 2 since this issue |
| tis_q0 | as drawn: 2 units Nx = 4 a side, ABBA, dummies, a VSS shield between the base tracks | Nx = 4 since this issue (section "Winning back the noise margin"), Nx = 3 in issue 11; the shield since issue 17 |
| tis_q1 | cascodes, 2 units Nx = 2 a side; base VB1 = VDD - I R_B (rppd 1.95 kOhm), sink through a diode and 1.3 kOhm (VN2, 4 units), 0.6 pF MIM to VSS | |
| tis_rc1 | rppd w = 8 um, l = 2.9 um, 102.9 Ohm | |
| tis_q2 | followers npn13G2 Nx = 2, sinks lv NMOS W 8 um, L 0.5 um (16 units from VN2) | Nx = 2 since this issue |
| tis_rf | as drawn: 4 segments a side (w = 4 um, l = 0.96 um), AAAADBBBB, 326 Ohm with wiring; five sg13_hv_nmos trim switches a side across R_F, W 0.3 x 2^k um, L 0.45 um, gates on RFT0..RFT4; code 00000 (all off) is nominal | l = 0.96 um (R_F 10 % longer) since this issue; the sides apart since issue 17 (ABBABAAB before); the switches drawn in and tis_rf_trim merged into it since section "R_F's trim switches drawn" |
| tis_cf | C_F: cap_cmim 1.2 um x 1.2 um from INP (top plate) to OUTP and from INN to OUTN | the least MIM that the kit's rules allow (width 1.14 um, area 1.3 um^2); damps the peaking of Q0's Nx = 3 (section "Noise") |
| tis_m1 | IDCC sinks sg13_hv_nmos W 24 um, L 0.45 um, ng 4 | VGS 0.82 V (dark, fast_cold) to 1.67 V (2.25 mA, slow_hot); W 40 um before this issue |
| tis_rd1 | rhigh w = 0.5 um, l = 9.165 um: 30.0 kOhm at tt by the kit's card, whose body is 0.08 um narrower than drawn with 160 Ohm at each head (1360 Ohm/sq x 9.165 / 0.42 + 320) | held to 30 kOhm within 5 % by an ngspice operating point at tt (tests/test_netlists.py) |
| tis_cd1 | cap_cmim 36 um x 36 um each, from GP and GN to VDD; drawn as two 25.455 um units a side (section "C_F and CD1 drawn") | about 2 pF; 26 um before this issue |
| tis_idcc_amp | folded OTA: PMOS pair (W 8 um, L 10 um, 1.1 uA a side) into lv NMOS diodes, each output sinking a copy of the far side's diode current and a CMFB share through a cascode and a 20 um rhigh drop, fed by lv PMOS sources (W 19.2 um, L 16 um) through own-well PMOS cascodes; wide-swing cascode biases, npn diode level shifts in the bias branches; CMFB pair on VCM and VREF (section "Winning back the noise margin") | GP and GN from 0.7 V to 1.8 V within every card's limits |

Choices that the plan did not name, each from a measured need:
- Terminal-voltage limits. The cards allow every lv terminal pair 1.6 V, and every hv pair's VDB and VSB
  1.6 V too (`sg13g2_moshv_parm.lib`, SWSOA block). So at the operating point every NMOS drain stays under
  1.6 V, every PMOS drain above VDD - 1.6 V: the PMOS mirror outputs reach their low loads through rppd
  level shifts, the PMOS pairs sit on their own sources' wells, and the start-up pull-up is four hv PMOS in
  series. The dc bench prints the least margin there, mos_margin_mv. The limits hold at the operating point
  only: the VDD ramp (section "Start-up with the PD current on") and a PD current step that overloads the
  block (signoff/pending, todo:design/step_overload) take devices past them.
- Q2 sinks small and at high overdrive: a 200 um wide sink put enough capacitance on OUTP to cost 7 GHz at
  slow_hot in the sizing runs (ngspice on the design netlist, not kept); W 8 um at about 0.5 V of
  overdrive from its own reference VN2.
- The tail gate. A diode reference at VDS = VGS gives the tail 9% less than its ratio at slow_cold and 13% and
  11% more at fast_cold and fast_hot (weak inversion, drain-induced barrier lowering; sizing runs), which
  puts IDD at fast_hot at 15.6 mA. Decision 1's reference drain at Vcm is held by a trim loop: a diode MD fed 1.15 units
  sets VG, and the trim amplifier takes current off it until the replica MR, fed one unit, has its drain DR
  at Vcm. Its amplifier has diode loads and little gain, so DR sits 4 to 80 mV off Vcm and the tail within
  0.945 (slow_cold) to 1.041 (fast_cold) of its ratio to MR (sizing runs on the final netlist; the diode
  reference alone: 0.91 to 1.13); an amplifier with a high-impedance output on VG did not find its operating point in ngspice at
  most PD points and slewed the 6 pF gate too slowly at start-up (sizing runs).
- The Vref sink on the tail's gate. An NMOS mirror from a diode reference at VDS = VGS gave I_S 4.6% off its
  ratio between the slow and fast corners (sizing runs), 35 mV of I_S R1. Eight tail units with their
  drains on VREF carry the tail's own error, so I_S R1 - V_RC1 scales as one.
- The start-up path. Its injector (from Q8's collectors, source on the base node) is off once the core runs:
  VGS -0.38 to -0.49 V, under 0.03 nA at the five corners (sizing runs on the final netlist). The chain that
  biases its gate (four hv PMOS into an NMOS clamp) draws 0.31 to 0.79 uA at all times: "draws nothing" holds
  for the path into the core, not for its bias.
- CD1 to VDD, not to VSS: at power-up the M1 gates follow VDD, M1 takes the PD current at once, and Q0 never
  saturates with 2 mA on its base (which stopped ngspice's transient in VBIC's quasi-saturation).

### Figures of the schematic

`signoff run signoff/tis.toml` (8 cores, 497 s) on the commit that closes the issue "Win back the noise
margin" (the amplifier, M1, Q0, Q2, R_F, D2 and CD1 of section "Winning back the noise margin"), items
ROW/schematic (the block is not drawn yet), spec/values.csv; the worst value of each row at each corner over
its PD points, ramps or mismatch statistics:

| row | limit | tt | slow_hot | fast_cold | slow_cold | fast_hot |
|---|---|---|---|---|---|---|
| zt_1g (dBOhm) | >= 45 | 48.82 | 49.26 | 48.32 | 49.42 | 48.13 |
| bw (GHz) | >= 25 | 44.45 | 33.28 | 67.43 | 35.77 | 55.42 |
| noise (uArms) | <= 4.0 | 2.865 | 3.481 | 2.448 | 2.648 | 3.219 |
| offset (mV, 9 PD pairs) | <= 5 | 0.88 | 1.33 | 0.63 | 0.69 | 1.11 |
| offset_mc (mV, mean -+ 3 sigma of 40 samples) | +-15 | 6.82 | | | | |
| offset_mc_corners (mV), own | +-15 | | -6.81 | 7.23 | 7.09 | -6.63 |
| idd (mA) | <= 14 | 9.29 | 10.44 | 8.46 | 6.46 | 13.63 |
| vce (V) | <= 1.5 | 1.18 | 1.19 | 1.29 | 1.14 | 1.22 |
| peaking (dB), stretch | <= 2 | 1.10 | 1.03 | 1.31 | 0.63 | 1.62 |
| bw_40 (GHz), stretch | >= 40 | 44.45 | **33.28** | 67.43 | **35.77** | 55.42 |
| hpf (MHz), stretch | <= 2 | 0.43 | 0.28 | 0.59 | 0.36 | 0.47 |
| hpf_2m (MHz), own stretch, 2 mA on INP | <= 2 | 0.77 | 0.54 | 1.02 | 0.70 | 0.78 |
| m1_noise (%), stretch | <= 5 | **18.2** | **12.7** | **23.9** | **15.2** | **19.9** |
| idm1_min (uA), own | >= 50 | 287.6 | 249.8 | 314.2 | 203.1 | 403.2 |
| idm1_max (uA), own | <= 500 | 287.6 | 249.8 | 314.2 | 203.1 | 403.2 |
| idm1_min_mc (uA, mean - 3 sigma), own stretch | >= 50 | 202.0 | 164.5 | 226.9 | 135.7 | 289.1 |
| mos_margin (mV), own | >= 0 | 250.6 | 156.6 | 75.0 | 334.3 | 106.9 |
| mos_margin_trim (mV), own | >= 0 | 250.6 | 139.8 | 134.2 | 319.9 | 106.9 |
| ptat_running (uA), own | >= 20 | 40.01 | 47.36 | 34.72 | 28.37 | 58.54 |
| tail_saturation (mV), own | >= 0 | 247.0 | 124.1 | 376.8 | 162.4 | 326.0 |
| pm_tis (deg), own | >= 45 | 66.31 | 66.29 | 67.02 | 68.55 | 64.49 |
| pm_idcc (deg), own | >= 45 | 62.87 | 70.57 | 56.33 | 61.19 | 66.60 |
| residual (mV), own | +-5 | -0.88 | -1.33 | -0.63 | -0.69 | -1.11 |
| startup_ptat (uA), own, 10 ns and 10 us ramps | >= 20 | 40.01 | 47.36 | 34.72 | 28.37 | 58.54 |
| startup_offset (mV), own | +-5 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | 0.0000 |
| startup_vin (V above VDD), own | <= 0.8 | 0.675 | 0.503 | 0.788 | 0.788 | 0.503 |
| startup_inmos_margin (mV), own | >= 0 | **-360.1** | **-145.6** | **-336.8** | **-524.8** | **-191.0** |

Missed: the stretch rows bw_40 (slow_hot, slow_cold) and m1_noise (every corner), and the own row
startup_inmos_margin (below, and signoff/pending), which is worse than in the issue-11 closing run (-350.5 mV
at slow_cold there). idm1_min_mc, 1.4 uA short at slow_cold in issue 11, is met. The same run's settling
figure tran_settle.settle_us, which no row holds: 2.97 us (tt), 1.72 (slow_hot), 3.33 (fast_cold), 5.19
(slow_cold), 0.94 (fast_hot), each after the 2 mA step on INP (section "The IDCC in the time domain").
The issue-11 closing run gave 3.876 uArms of noise and 31.22 GHz at slow_hot, offset_mc -3.96 mV at tt and
pm_idcc 49.71 deg at fast_cold; the issue-10 schematic (Q0 of Nx=2, no C_F) had 4.083 uArms of noise at
slow_hot.

### Figures against hand calculations

`tests/test_hand_figures.py` holds each kind of figure that signoff does not re-simulate to a hand value,
from the same run (the dc and ac benches at tt, dark); figures of the run of section "Figures of the
schematic" (Q0 of Nx=4, Q2 of Nx=2, R_F 10 % longer):

| figure | hand | run | tolerance |
|---|---|---|---|
| ptat_ua at tt, 27 C | VT ln(8) / R_PTAT = 25.87 mV x 2.079 / 1414 Ohm = 38.04 uA | 40.01 uA (+5.2%) | 8% |
| ptat_ua at tt, 125 C | 34.31 mV x 2.079 / 1439 Ohm = 49.58 uA | the test's own dc run, within 8% | 8%; the 125 C / 27 C ratio 2% |
| idd_ma at tt | 209.775 units x 40.01 uA + 2 x 287.6 uA = 8.97 mA | 9.29 mA (+3.6%: the Q2 sinks at VDS 1.3 V against their reference's 0.9 V) | 6% |
| vce_max_v at tt | Q2: V_RC1 + Vbe,Q2 = 80 x 40.01 uA x 102.9 Ohm + (0.873 V - VT ln(2 x 1 mA / 0.928 mA)) = 0.329 + 0.853 = 1.183 V; and VDD - V(OUTP) from the run's node voltages | 1.1761 V | 3%; 1 mV |
| zt_1g_dbohm at tt | R_F A/(A+1), A = RC1 / (1/gm + re/4) x R_F / (R_F + 1/gm,Q2 + re,Q2/2), R_F = 4 segments of w = 4 um, l = 0.96 um: 49.04 dBOhm | 48.82 dBOhm (C_F and the loop's second pole take the rest) | 1 dB |

### Operating points in ngspice

ngspice's operating point from zero fails on this block at some corners and PD points: in the sizing runs,
the first complete netlist found its operating point at 40 of the 45 corner and PD pairs, and the failing
runs stop with "The temperature limiting function received NaN" or "Timestep too small ... trouble with"
an npn13G2 (VBIC with self-heating, the kit's default); with self-heating off some runs still failed, and
with the high-impedance tail regulation removed most converged. The benches therefore reach the point by
continuation (`benches/tisrun.py`): the dark block's operating point, then the PD currents swept to their
values in 20 steps, each from the last; an analysis that needs ngspice's own operating point (ac) starts
from stage 1's point and must land on it within 1 mV on every port, trying a fixed list of starts in turn.
The startup bench integrates with Gear: with the trapezoidal rule the transient stopped in VBIC while the
PTAT core turned on at 3 of the 10 corner and ramp pairs (sizing runs). The fixture's clamp diodes carry
1 Ohm: ideal ones (0 Ohm) left Newton's steps unbounded on them.

### Start-up with the PD current on (design review F2)

The startup bench ramps VDD from 0 in 10 ns and in 10 us with 2 mA on each input from t = 0. In
`signoff run signoff/tis.toml --only spec` on the schematic with tis_rd1 at 30 kOhm (4 cores), the core
starts at every corner and ramp and ends at its dc current (startup_ptat); the IDCC settles to within
1 nV (startup_offset); V(INP) stays within 0.50 to 0.79 V of VDD (startup_vin, the fixture's clamp). The
device limits on INP and INN are not held: while VDD is under about 1.2 V nothing in the block is biased,
the 2 mA flows through the fixture's clamp to VDD, and INP sits at VDD + 0.5 to 0.8 V, up to 2.12 V
(vin_max_v, slow_cold, 10 us ramp). M1's drain and the trim switches' terminals on INP then see up to
2.12 V to their bodies on VSS, over the cards' 1.6 V VDB and VSB limit (both lv and hv cards), by 0.15 to
0.52 V at eight of the ten corner and ramp pairs. No MOS can hold INP under 1.6 V before VDD reaches about
0.9 V, since nothing conducts the PD current but the clamp; the row stays unmet and on signoff/pending.

The miss is not the input devices' alone, nor the PD current's alone. Transients that the project does not
hold (the schematic with the five drawn cells extracted, the benches' PD fixture, the five corners) show that
the ramp also takes devices away from the inputs past their cards' limits (Q2's sinks, the IDCC amplifier's
lv cascodes) and the VCE of Q0 and of the PTAT core's transistors past 1.5 V, and that the input devices
pass their limits with no PD current as well. The start-up bench holds none of these: startup_inmos_margin
judges the MOS terminals on INP and INN only, with 2 mA on each input.

### Noise at slow_hot: Q0 of Nx=3 and C_F (issue 11)

The noise bench (`benches/noise.py`: ngspice's noise analysis of v(outp,outn) with the lit PD's source as
input, 10 MHz to 25 GHz at 88 points a decade, 300 points) put the issue-10 schematic at 4.083 uArms at
slow_hot, over the locked 4.0 (3.313 tt, 2.781 fast_cold, 3.123 slow_cold, 3.677 fast_hot; `signoff sim
signoff/tis.toml noise --corner C --schematic` on that netlist). Of the output noise power at slow_hot, Q0
gave 52% (its base resistances rbi, rbp and rb together 31%, its collector shot noise 12%), R_F 19%, Q2 11%,
M1 8.4%, RC1 5.5%, the fixture's PD series resistors about 3%. Base resistance noise reaches the output
through the input node's capacitance, so it grows with frequency; more emitters lower it.

Sizing runs (the noise, ac and dc benches on edited copies of the schematic netlist, one change each;
runs not kept):

| change | noise at slow_hot (uArms) | bw at slow_hot (GHz) | what else |
|---|---|---|---|
| none (issue 10) | 4.083 | 30.31 | peaking 1.85 dB at fast_hot |
| M1 W 20 um (ng 4), was 40 um | 3.890 | 31.37 | offset -117.5 mV at slow_hot with 2 mA on INP: the IDCC amplifier's lv NMOS loads cannot take M1's gate high enough (mos_margin -78 mV) |
| M1 W 25 um | 3.955 | 31.01 | offset -39.3 mV, the same cause |
| M1 W 30 um | 3.990 | 30.83 | offset -8.4 mV |
| R_F segments l 1.07 um (R_F +20%) | 3.936 | 26.31 | 1.3 GHz of bw margin left before extraction |
| Q0 Nx=3 | 3.847 | 32.08 | peaking 2.43 dB at fast_hot, 2.10 at fast_cold (stretch row 2 dB); I_D,M1 +40 to +76 uA (Vbe,Q0 falls by VT ln 1.5) |
| Q0 Nx=3 and C_F, cap_cmim 1.2 um square | 3.876 | 31.22 | peaking 1.69 dB at fast_hot |
| Q0 Nx=3 and C_F 1.4, 1.6, 2.0, 2.5 um square | 3.886, 3.898, 3.926, 3.969 | 30.89, 30.51, 29.48, 27.56 | peaking at fast_hot 1.46, 1.21, 0.65, 0.03 dB |

M1 cannot shrink without a new IDCC amplifier (its gate drive at slow_hot), and a longer R_F eats the
bandwidth. The block takes Q0 of Nx=3 (lower base resistance, 6.7 against 5.6 of loop gain A at tt) with the
least C_F that the kit's MIM rules allow (1.2 um square, width 1.14 um and area 1.3 um^2 at least), which
brings the peaking under the issue-10 figure. In the closing run: 3.876 uArms at slow_hot (0.124 uArms, 3.1%,
under the row), Q0 47% of the output noise there (collector shot noise 14%, rbi 12%, rbp 8%, rb 6%, re 6%),
R_F 20%, M1 11.8%, Q2 10.5%, RC1 5.4%. Q0's wiring resistance, which signoff's extraction does not give
(section "The cells as drawn and extracted"), adds to rb once the block is drawn; by hand about 1.2 to 2.7
Ohm a side against the model's rb, not simulated.

M1's share (the stretch row m1_noise, 5%) is 11.8% (slow_hot) to 23.3% (fast_cold): M1 (W 40 um, L 0.45
um, hv) sits near weak inversion at its 120 to 396 uA (gamma 0.79 at tt), so its gm is high for its
current. The paper's 1.3% at 250 uA needs a sink of far lower gm per ampere, which needs a higher gate
drive than the IDCC amplifier's lv loads allow at slow_hot (the M1 rows above).

### Winning back the noise margin

The issue-11 schematic met the noise row at slow_hot with 0.124 uArms to spare, and the drawn tis_q0 and
tis_rf already took more than that ("clump: architecture", section 5, decision 4). The design target was
3.5 uArms at slow_hot on the schematic, every other row held. It is reached with a narrower M1 (which needed
a new IDCC amplifier), a larger Q0 and Q2, R_F 10 % longer and D2 at Q2's density: 3.481 uArms at slow_hot
in the run of section "Figures of the schematic".

#### The levers

Each line is `signoff sim signoff/tis.toml noise ac --corner slow_hot --schematic` (dark block) on an edited
copy of the schematic netlist; the copies are not kept. I_D,M1 is the dc bench's at slow_hot where it was run.
The first block keeps the issue-11 amplifier, which cannot drive a narrow M1 with 2 mA on the input, so those
lines hold in the dark only.

| change | noise (uArms) | bw (GHz) | note |
|---|---|---|---|
| none (issue-11 closing run) | 3.876 | 31.22 | I_D,M1 198.8 uA |
| M1 W 30 um (ng 6) | 3.788 | 31.71 | |
| M1 W 25 um (ng 5) | 3.753 | 31.88 | |
| M1 W 20 um (ng 4) | 3.691 | 32.21 | M1 still 8.9 % of the output noise |
| M1 W 15 um (ng 3) | 3.650 | 32.38 | needs 2.02 V on its gate for 2.25 mA at slow_hot (table below) |
| M1 W 20, Q0 Nx=4 | 3.604 | 32.42 | |
| M1 W 20, Q0 Nx=4, Q2 Nx=2 | 3.544 | 36.73 | Q2's lower base resistance also widens the bandwidth |
| M1 W 20, Q0 Nx=4, Q2 Nx=2, R_F segments l 0.962 um (R_F +10 %) | 3.472 | 33.93 | I_D,M1 329 uA: Q0's and Q2's lower Vbe raise equation (1) by 34 mV |
| the same with D2 of Nx=2 | 3.438 | 33.50 | I_D,M1 253 uA; IDD 13.65 mA at fast_hot |

Nine more lines of that session changed tis_vref's R1 segments together with R_F's, by a wrong edit (I_D,M1
470 uA at slow_hot); they are left out. With the sixth version of the new amplifier (below; Q0 Nx=4, Q2 Nx=2,
R_F +10 %, D2 Nx=2), and in the last line the amplifier as signed off:

| M1 | other change | noise (uArms) | bw (GHz) |
|---|---|---|---|
| W 20 um (ng 4) | | 3.447 | 33.62 |
| W 24 um (ng 4) | | 3.492 | 33.41 |
| W 25 um (ng 5) | | 3.512 | 33.33 |
| W 25 um | Q0 Nx=5 | 3.488 | 32.83 |
| W 25 um | Q2 Nx=3 | 3.497 | 34.39 |
| W 25 um | R_F +20 % (l 1.02 um) | 3.481 | 32.01 |
| W 24 um | CD1 36 um (the block as signed off) | 3.481 | 33.28 |

The block takes M1 W 24 um: W 20 um needs 1.80 V on the gate at slow_hot with 2.26 mA, which left the
amplifier's PMOS cascode 0.11 V (dc bench, slow_hot, 2 mA on INP), and W 24 um takes 1.67 V in the signed-off
run. VGS and gm of the hv sink, L 0.45 um, VDS 1.2 V (`benches/char/nmos_m1_hv.sp`, `make -C benches/char`):

| W | VGS at 2.25 mA, slow_hot | VGS at 200 uA, fast_cold | gm at 200 uA, slow_hot |
|---|---|---|---|
| 15 um | 2.021 V | 0.820 V | 1.022 mS |
| 20 um | 1.786 V | 0.786 V | 1.167 mS |
| 24 um | 1.665 V | 0.773 V | 1.263 mS |
| 40 um | 1.399 V | 0.718 V | 1.564 mS |
 M1 is still 12.7 to
23.9 % of the output noise (m1_noise), because its gm per ampere is set by the gate range: a sink that
carries I_D,M1 dark and 11 times that lit cannot have a much larger overdrive in the dark.

#### The IDCC amplifier

M1 W 24 um takes its gate from 0.82 V (dark, fast_cold) to 1.67 V (2.25 mA, slow_hot) in the signed-off run. The issue-11
amplifier drove the gates straight from its PMOS pair, whose sources sit one |VGS| above the outputs' 1.1
to 1.6 V, with lv NMOS loads whose drains must stay under the cards' VDB limit of 1.6 V (hv cards too). The
new amplifier folds the signal: the PMOS pair (W 8 um, L 10 um) works into lv NMOS diodes, and each output
sinks a copy of the far side's diode current and a share of the CMFB's through an NMOS cascode and a 20 um
rhigh drop (RSP, RSN), which keeps that cascode's drain under 1.6 V while GP reaches 1.8 V. The outputs are
fed by lv PMOS sources (W 19.2 um, L 16 um, strong inversion for matching) through PMOS cascodes in their own
wells, so a cascode sees at most its source to its drain. The cascodes take wide-swing biases from MKB and
MPB, and npn13G2 diodes (QB1 to QB3) drop the bias branches' NMOS drains below 1.6 V. CD1 stays on the
outputs as the loop's integrator, to VDD, and grows to 36 um x 36 um.

Attempts, each judged by the dc bench at the five corners (9 PD pairs; mismatch where named) and then by
the loop, tran_settle and start-up benches (`signoff sim signoff/tis.toml ... --schematic` on copies of the
netlist, not kept; M1 W 20 um in the first six, W 24 um after):

| attempt | result |
|---|---|
| folded OTA, hv mirrors W 1 um, L 2 um, hv cascodes on VN2 | the CM loop lost at fast_cold (VN2 0.68 V put the sinks at 0.03 V; I_D,M1 4.5 mA) |
| replica bias for the cascodes | offsets 0.31 to 1.33 mV; the bias branch's NMOS drain at 1.92 V |
| level shift in that branch | 40 mismatch samples: mean -+ 3 sigma up to 44 mV (weak-inversion mirrors of 2 um^2) |
| hv mirrors in strong inversion (L 10 um) | sinks in triode at 0.28 V: offset 5.9 mV at fast_hot |
| lv mirrors degenerated by rhigh, sources from PB | the PB-density sources (VDSAT 0.5 V) in triode; CM range lost at the hot corners |
| hv sources from their own weak-inversion reference | CM regulates; offsets 0.3 to 2.2 mV; dark I_D,M1 as with the old amplifier |
| M1 W 24 um, smaller drops | every dc row met, noise 3.488 uArms; after tran_settle's 2 mA step the block stayed overloaded (306 mV at tt, 498 mV at fast_cold) |
| sources larger than the tail, so the CMFB can lift both outputs | the overload recovers (residual 1.66 mV at most); 3 sigma 18.7 mV at tt (weak-inversion sources) |
| sources degenerated by rhigh | 3 sigma 22.8 mV: the kit's rhigh mismatch (smm_w 0.01 um on a 0.46 um body, about 2 %) defeats degeneration |
| lv sources in strong inversion, wide-swing biases | sigma 2.8 mV at tt |
| input pair W 8 um, sources L 16 um | sigma 2.07 mV; pm_idcc 31.2 deg at fast_cold, differential loop at 2 mA |
| mirrors W 1 um, L 7 um / input pair back to W 4 um | 38.8 deg / 62.6 deg with sigma 4.0 mV |
| input pair W 8 um, mirrors W 1.4 um, L 10 um, CD1 36 um (the block) | pm_idcc 56.3 deg, offset_mc 6.82 mV, every row met but startup_inmos_margin |

The differential IDCC loop at 2 mA has its second poles in the mirror nodes (about 6 MHz) and in RD1's
30 kOhm with the input pair's gate: 7.99 MHz at tt, 5.62 (slow_cold) to 13.08 MHz (fast_hot), which is 0.66
pF of gate at tt. That pole is the -3 dB frequency of (v(SP) - v(SN)) / (v(OUTP) - v(OUTN)), from the ac
bench's dark deck of each corner of `signoff run signoff/tis.toml --only spec` on the schematic (4 cores),
rerun with that ratio written in place of Zt (8.39 MHz slow_hot, 8.74 MHz fast_cold; the same within 0.01
MHz in the decks with 2 mA on INP at tt and fast_cold). Matching wants larger mirrors and pair, phase wants
smaller, so the loop's crossover came down instead: CD1 36 um puts hpf at 0.29 to 0.59 MHz dark and hpf_2m
at 1.03 MHz at most, with pm_idcc 58.13 deg at least (fast_cold), in the same run.

### The layout allocation

The schematic leaves 0.52 uArms of noise and 8.3 GHz of bandwidth at slow_hot to layout (section "Figures
of the schematic"). The allocation gives that room out once, each side alike, to the nets that layout
loads; a cell is drawn to its line. The sensitivities are those of "clump: architecture", section 5,
decision 4 (the issue-11 schematic, one parasitic at a time).

| budgeted net, each side | share | tis_q0 as drawn (issue 17) | tis_rf as drawn (issue 17) | sensitivity at slow_hot |
|---|---|---|---|---|
| INP, INN to VSS | 10 fF | 7.33 fF (INP), 4.78 fF (INN) | 1.42 fF at each input pin, 6.66 fF along each side (10.44 fF extracted against the model's 3.78 fF) | +0.015 uArms/fF, -0.125 GHz/fF |
| INP to INN | 1 fF | 0.76 fF | none written | +0.030 uArms/fF, -0.26 GHz/fF |
| OUTP to INN, OUTN to INP | 0.5 fF | | none written (0.020 fF between the sides in all) | +0.018 uArms/fF, -0.22 GHz/fF, peaking +0.35 dB/fF |
| RC1 nodes (XP, XN) to VSS | 10 fF | | | -0.175 GHz/fF, peaking +0.08 dB/fF |
| OUTP, OUTN to VSS | 15 fF | | 1.86 fF at each output pin | -0.13 GHz/fF, peaking +0.03 dB/fF |
| Q0 base wiring, INP pin to the side's bases | 2 Ohm | 1.856 Ohm (INP), 1.931 Ohm (INN) by hand | | +0.017 uArms/Ohm |
| Q0 emitter wiring, the side's emitters to VCM | 0.5 Ohm | 0.309 Ohm by hand | | +0.049 uArms/Ohm, -0.9 GHz/Ohm |

The cells' figures are those of section "Q0 and R_F drawn for the input node", which also gives the
hand sums and the design run with both cells extracted. Before that issue, tis_q0 put 4.50 fF between INP
and INN (its base tracks side by side) and tis_rf 10.62 fF between its sides, the two lines that the first
drawings broke. The redrawn cells meet every line but INP and INN to VSS, where the two cells alone take
more than the share of the whole input node.

The design run puts every share in place at once: `make alloc` copies the project to build/alloc, adds the
capacitors to `.subckt tis` and the two resistors a side to `.subckt tis_q0` (`benches/alloc.py`), and runs
`signoff sim signoff/tis.toml ac noise dc loop --schematic` there. It is a design run, not a sign-off.

| row | limit | tt | slow_hot | fast_cold | slow_cold | fast_hot |
|---|---|---|---|---|---|---|
| zt_1g (dBOhm) | >= 45 | 48.78 | 49.22 | 48.27 | 49.38 | 48.08 |
| bw (GHz) | >= 25 | 35.43 | 27.84 | 46.22 | 29.69 | 41.59 |
| noise (uArms) | <= 4.0 | 3.021 | 3.692 | 2.564 | 2.811 | 3.377 |
| offset (mV) | <= 5 | 0.88 | 1.33 | 0.63 | 0.70 | 1.12 |
| offset_mc, offset_mc_corners (mV) | +-15 | 6.82 | -6.82 | 7.23 | 7.09 | -6.64 |
| idd (mA) | <= 14 | 9.28 | 10.43 | 8.45 | 6.46 | 13.61 |
| vce (V) | <= 1.5 | 1.18 | 1.19 | 1.29 | 1.14 | 1.22 |
| peaking (dB), stretch | <= 2 | **2.02** | 1.90 | **2.22** | 1.48 | **2.54** |
| pm_tis (deg), own | >= 45 | 59.80 | 60.55 | 59.66 | 62.44 | 57.74 |
| pm_idcc (deg), own | >= 45 | 63.02 | 70.67 | 56.51 | 61.34 | 66.76 |

Every binding row and every own row of these benches is met at every corner, with 0.31 uArms and 2.8 GHz
left at slow_hot. The stretch row peaking is missed at three corners: the RC1 and output capacitance raise
it as the sensitivities say. A C_F of 1.4 um x 1.4 um in the same run brings fast_hot to 2.26 dB (3.702
uArms, 27.67 GHz at slow_hot; ac and noise at slow_hot, fast_hot and fast_cold only); C_F is chosen again when
tis_cf and the core are drawn.

### Q0 and R_F drawn for the input node

Both cells were redrawn to decision 4, item 3, of "clump: architecture", section 5. Q0 keeps its ABBA row
of Nx = 4 units, but its two base tracks no longer run side by side. A Metal3 track on VSS, 1 um wide and
1.5 um from each, runs between them and is tied to the ring at both ends through Via1 and Via2, and the
outer base track keeps 1.5 um more from the ring. B's base track (INN) is the inner one. Its units stand in
the middle of the row, and its shorter stubs make up for the longer run along the track from the pin at
the track's left end. A and B keep equal metals, via counts and track lengths, and the drawn centroids of
A and B still equal the pattern's (`tests/test_shield_and_split.py`).

R_F no longer interleaves its sides, since the IDCC loop nulls the output offset whatever R_F's mismatch.
The pattern is AAAADBBBB with two dummies at each end. Each side's four segments stand on their own half of
the row, INP and INN at the row's ends and OUTP and OUTN either side of the middle dummy, whose heads are
tied straight up and down to the ring on Metal1. That dummy screens the two outputs from each other, and no
link of one side runs beside or across the other's. A band 6 um high is left empty inside the ring above
each side's pins (`clump res --room 6`) for the side's five trim switches, which are drawn there now
(section "R_F's trim switches drawn", 5.4 um of room).

| cell | figure | value | from |
|---|---|---|---|
| tis_q0 | area | 1816.8 um^2 (1442.2 um^2 with the base tracks side by side) | `signoff run --only drc,lvs,pex` of this issue, drawn check |
| tis_rf | area | 845.9 um^2 (621.9 um^2 before; 6 um of room and one dummy more) | the same run |
| tis_rf | R_F side P / side N, extracted | 326.27 / 326.27 Ohm (sides 0.000% apart) | `benches/rf_dc.py` on that run's extracted tis_rf |
| tis_rf | C of a side to VSS / coupling between the sides, extracted | 10.44 fF / 0.020 fF (11.08 and 10.22 fF / 10.64 fF before) | `benches/rf_cap.py` on the same netlist |

DRC, LVS and PEX pass on tis_q0, tis_rf and the README's two commands in that run.

#### Q0's wiring resistance by hand

The extraction writes no resistance for npn13G2 wiring, so Q0's base and emitter paths are summed from the
drawing with the kit's Magic extraction figures (Via1 and Via2 9 Ohm a cut, Metal1 0.110 Ohm/sq, Metal2
and Metal3 0.088 Ohm/sq). The geometry is that of the Makefile's tis_q0 (unit pitch 12.06 um, the four
units' stubs at x = 14.835, 26.895, 38.955 and 51.015 um, each track's pin centred at x = 12.265 um).

Each unit's base reaches its track through 8 Via1 cuts (1.125 Ohm), Metal1 of 0.46 squares from the Via1
rows to the kit's base pad (0.05 Ohm), a Metal2 stub 1 um wide and 10 Via2 cuts (0.900 Ohm). The stub is
2.965 squares to the inner (INN) track and 8.965 squares to the outer (INP) track, so a unit is 2.336 Ohm
on INN and 2.864 Ohm on INP. The Metal3 track, 2 um wide, is 0.044 Ohm/um. A side's two units share the
track, so its resistance from the pin is the track to the nearer unit in series with that unit in parallel
with the rest:

| side | track to the nearer unit | nearer unit in parallel with the link and the farther unit | total |
|---|---|---|---|
| INP (A, units 1 and 4) | 2.57 um, 0.113 Ohm | 2.864 // (36.18 um, 1.592 Ohm, + 2.864) = 1.743 Ohm | 1.856 Ohm |
| INN (B, units 2 and 3) | 14.63 um, 0.644 Ohm | 2.336 // (12.06 um, 0.531 Ohm, + 2.336) = 1.287 Ohm | 1.931 Ohm |

The emitters join on one Metal3 strap 1.2 um wide, each unit through 51 Via2 cuts (0.176 Ohm). The
differential current of each A unit crosses one pitch of the strap to its B neighbour (0.884 Ohm), so the
loop through one A and one B unit is 1.237 Ohm and each side sees a quarter of it, 0.309 Ohm, against VCM.
The kit's own Metal1 inside the PCell (the base strip and the emitter stack under its Metal2) is not
counted. `tests/test_drawn.py` sums the same paths again from the drawn shapes (stubs, via counts and
tracks read from the layout) and holds the three figures within 3%.

#### The allocation's lines for the two cells

Magic's extraction of each cell (tis_q0 "c", tis_rf "rc", `make drawn`), summed net by net:

| budgeted net, each side | share | tis_q0 | tis_rf |
|---|---|---|---|
| INP, INN to VSS | 10 fF | 7.33 fF (INP, outer track), 4.78 fF (INN); to VCM 1.46 and 2.02 fF | 1.42 fF at each input pin, and 6.66 fF along each side (10.44 fF against the model's 3.78 fF) |
| INP to INN | 1 fF | 0.76 fF, where the INP stubs cross the INN track | none written |
| OUTP to INN, OUTN to INP | 0.5 fF | | none written; the two sides couple by 0.020 fF in all |
| OUTP, OUTN to VSS | 15 fF | | 1.86 fF at each output pin |
| Q0 base wiring, pin to the side's bases | 2 Ohm | 1.856 Ohm (INP), 1.931 Ohm (INN) by hand | |
| Q0 emitter wiring, the side's emitters to VCM | 0.5 Ohm | 0.309 Ohm by hand | |

Every line is met but INP and INN to VSS. Q0 and R_F together put 8.75 fF (INP) and 6.20 fF (INN) at the
input pins and 6.66 fF more along R_F, against 10 fF for the whole input node. So the rest of the input
node (M1's drain wiring, C_F, the pin) has no capacitance share left. The run below shows what that costs.

#### The design run with both cells extracted

`make drawn` extracts tis_q0 and tis_rf (`signoff extract`), puts both in place of their schematics in a
copy of the block's netlist with Q0's three resistances of the table above (`benches/drawn.py`), and runs
`signoff sim signoff/tis.toml ac noise dc loop --schematic` in build/drawn (8 cores, 208 s). Everything
else is the schematic, so none of the allocation's other shares is in it. The worst value of each row at
each corner over its PD points or mismatch statistics:

| row | limit | tt | slow_hot | fast_cold | slow_cold | fast_hot |
|---|---|---|---|---|---|---|
| zt_1g (dBOhm) | >= 45 | 48.99 | 49.44 | 48.49 | 49.56 | 48.34 |
| bw (GHz) | >= 25 | 39.85 | 30.44 | 56.37 | 32.52 | 48.24 |
| noise (uArms) | <= 4.0 | 3.018 | 3.694 | 2.558 | 2.813 | 3.366 |
| offset (mV, 9 PD pairs) | <= 5 | 0.89 | 1.34 | 0.64 | 0.70 | 1.13 |
| offset_mc, offset_mc_corners (mV) | +-15 | 6.82 | -6.80 | 7.23 | 7.09 | -6.62 |
| idd (mA) | <= 14 | 9.27 | 10.43 | 8.44 | 6.45 | 13.60 |
| vce (V) | <= 1.5 | 1.18 | 1.19 | 1.29 | 1.14 | 1.22 |
| peaking (dB), stretch | <= 2 | 1.05 | 1.00 | 1.22 | 0.63 | 1.50 |
| bw_40 (GHz), stretch | >= 40 | **39.85** | **30.44** | 56.37 | **32.52** | 48.24 |
| hpf (MHz), stretch | <= 2 | 0.43 | 0.28 | 0.59 | 0.36 | 0.47 |
| hpf_2m (MHz), own stretch | <= 2 | 0.78 | 0.55 | 1.03 | 0.71 | 0.79 |
| m1_noise (%), stretch | <= 5 | **16.3** | **11.3** | **21.6** | **13.6** | **17.9** |
| idm1_min, idm1_max (uA, dark), own | 50 to 500 | 278.9 | 241.5 | 305.1 | 197.9 | 388.6 |
| idm1_min_mc (uA), own stretch | >= 50 | | | | 130.2 | |
| mos_margin (mV), own | >= 0 | 250.6 | 159.0 | 71.2 | 335.4 | 106.9 |
| mos_margin_trim (mV), own | >= 0 | | | | | 106.9 |
| ptat_running (uA), own | >= 20 | 40.01 | 47.36 | 34.72 | 28.37 | 58.54 |
| tail_saturation (mV), own | >= 0 | 247.0 | 124.1 | 376.8 | 162.4 | 326.0 |
| pm_tis (deg), own | >= 45 | 65.78 | 66.01 | 66.22 | 67.92 | 64.22 |
| pm_idcc (deg), own | >= 45 | 62.37 | 70.20 | 55.77 | 60.70 | 66.05 |

Every binding row and every own row of these benches is met at every corner. Against the schematic
(section "Figures of the schematic") the two cells cost 0.21 uArms and 2.8 GHz at slow_hot, and the
peaking at fast_hot falls from 1.62 to 1.50 dB. With the old R_F alone the peaking was 2.86 dB at fast_hot
(section "The TIS with R_F as extracted"), so the coupling between R_F's sides was its cause, and
todo:design/rf_wiring_peaking is closed by this run. The two cells alone give 3.694 uArms at slow_hot,
where the allocation run with every share in place gave 3.692 uArms, so the input node has used its share
and more. What is left for the rest of the signal path at slow_hot is 0.31 uArms and 5.4 GHz, and the
capacitance at the input node is the first thing to win back (each of R_F's three links, Metal1 straps as
wide as the heads and a Metal2 track, has 1.8 to 2.4 fF to VSS in the extraction). bw_40 is now also missed at tt (39.85 GHz). Blank cells were not printed
by the run (idm1_min_mc and mos_margin_trim give their least value only). The start-up and tran_settle
benches were not run on this netlist.

### M1 drawn for the input node

tis_m1 holds both IDCC sinks, MP (drain INP, gate GP) and MN (drain INN, gate GN), each sg13_hv_nmos of
W 24 um, L 0.45 um in 4 fingers of the own MOS device, side by side in one row with a one-finger dummy of
the same finger at each end and a ptap ring (`layout/tis_m1.py`). With 4 fingers the diffusions run S, D,
S, D, S, so each side's two drain strips are inner ones and its outer strips are sources. A Metal2 strap
1 um wide over each drain strip joins the two on a Metal2 bar 2.4 um high just below the Activ, and that
bar is the INP (INN) pin. The straps and the bar are sized for the 2.4 mA that a side sinks with the PD lit.
The sources run down on Metal1 to the ring's bottom strap, so MP's and MN's drains face each other only
across both devices' outer sources. The cell is 177.5 um^2 and passes DRC, LVS and PEX in `signoff run`.

Magic's extraction ("rc"), summed net by net:

| net, each side | tis_m1 | the allocation's share for the net |
|---|---|---|
| INP, INN to VSS (wiring, beside the drain junctions of the device model) | 2.745 fF | 10 fF for the whole input node, taken already by tis_q0 and tis_rf (section "Q0 and R_F drawn for the input node") |
| INP to GP, INN to GN | 0.865 fF | (GP and GN sit on CD1, so this loads the input much like a capacitance to VSS) |
| INP to INN | 0.178 fF | 1 fF; with tis_q0's 0.76 fF the input node is at 0.94 fF |
| GP, GN to VSS | 2.156 fF | not budgeted (GP and GN carry the IDCC's slow signal) |

The drain path from the pin to each drain strip is 2.23 Ohm; the sources reach the ring through a few Ohm
of Magic's resistor mesh, which degenerates M1 slightly. Both are in the run below.

`make drawn` with tis_m1 added to CELLS (tis_q0, tis_rf and tis_m1 extracted, Q0's wiring by hand) runs
ac, noise, dc and loop at every corner (8 cores shared with two other jobs, 285 s):

| row | limit | tt | slow_hot | fast_cold | slow_cold | fast_hot |
|---|---|---|---|---|---|---|
| zt_1g (dBOhm) | >= 45 | 48.99 | 49.44 | 48.49 | 49.56 | 48.34 |
| bw (GHz) | >= 25 | 39.43 | 30.16 | 55.60 | 32.19 | 47.70 |
| noise (uArms) | <= 4.0 | 3.007 | 3.699 | 2.533 | 2.812 | 3.348 |
| peaking (dB), stretch | <= 2 | 1.03 | 0.98 | 1.19 | 0.62 | 1.47 |
| offset (mV, 9 PD pairs) | <= 5 | | 1.34 | | | |
| offset_mc, offset_mc_corners (mV) | +-15 | -8.15 | -7.94 | -8.50 | -8.42 | -7.73 |
| idd (mA) | <= 14 | 9.27 | 10.43 | 8.44 | 6.45 | 13.60 |
| idm1_min, idm1_max (uA, dark), own | 50 to 500 | 278.9 | 241.4 | 305.1 | 197.8 | 388.6 |
| idm1_min_mc (uA), own stretch | >= 50 | | | | 121.7 | |
| mos_margin (mV), own | >= 0 | 250.6 | 149.8 | 72.6 | 326.5 | 106.9 |
| m1_noise (%), stretch | <= 5 | **14.3** | **10.0** | **18.9** | **11.9** | **15.7** |
| pm_tis (deg), own | >= 45 | 65.77 | 66.05 | 66.16 | 67.91 | 64.21 |
| pm_idcc (deg), own | >= 45 | 62.67 | 70.40 | 56.16 | 61.04 | 66.31 |

Every binding row and own row of these benches is met at every corner; vce (1.29 V), ptat_running,
tail_saturation and hpf are within 1% of the run with tis_q0 and tis_rf alone. Against that run M1 costs
0.006 uArms and 0.28 GHz at slow_hot and lowers m1_noise by 1.3 to 2.7 points, which we take to be the
sources' wiring degenerating M1 (not run apart). offset_mc is 1.2 to 1.6 mV larger in magnitude at every corner (-8.15 mV at tt
against 6.82 mV). Each of M1's fingers is now a device of its own with its own mismatch draw, so the
samples are not those of the earlier run; whether the change is the draw or a real effect of the split
devices was not run apart. Blank cells were not printed by the run. The first run of this netlist printed
I_D,M1 near 0 uA because the dc bench read the sign of a reversed finger's current from its terminal
names; the bench now takes it from the terminal voltages ("clump: design review table", R1), and the
figures above are from the run after that change.

### C_F and CD1 drawn

Both are own cap_cmim units (MIM over a Metal5 bottom plate, TopMetal1 top plate on Vmim), proved against
the kit's PCell by `make proof`. The kit's cap_cmim is 1.5 fF/um^2 of plate and 40 aF/um of its edge at tt,
and its top plate is the PLUS terminal.

tis_cf (`layout/tis_cf.py`, 23.5 um^2) holds one 1.2 um x 1.2 um unit a side, 5 um apart. The top plate is
the input (INP, INN) and the bottom plate the output (OUTP, OUTN), so the bottom plate's larger capacitance
to the substrate hangs on the low-impedance output. The schematic was turned to match (its CFP was from
OUTP on PLUS to INP).

tis_cd1 (`layout/tis_cd1.py`, 6803 um^2) is a clump cap array: two units of 25.455 um x 25.455 um a side
(1295.9 um^2 of plate, as one 36 um square) in BA/AB, top plates on GP and GN, bottom plates joined on
VDD. It has no shield, since the VDD bottom plates already stand between GP (GN) and the substrate. The
schematic now holds two units a side (m = 2) in place of one 36 um unit. The 26 um plates that the issue
names were CD1's size before the noise issue moved it to 36 um, and the schematic governs.

The capacitors against their drawn plates (`benches/cap_value.py` on the extraction of `signoff run`;
`tests/test_caps_after_signoff.py` holds each within 10%):

| capacitor | plate area | plate edge | wiring between its plates | by hand | extracted |
|---|---|---|---|---|---|
| C_F, INP to OUTP (INN to OUTN alike) | 2.160 fF | 0.192 fF | 0.140 fF | 2.352 fF | 2.492 fF (+5.9%) |
| CD1, GP to VDD (GN alike) | 1943.9 fF | 8.1 fF | 6.65 fF | 1952.0 fF | 1958.7 fF (+0.34%) |

The wiring is 6% of C_F, where the fringe of the small plates counts, and a third of a percent of CD1.
tis_cf's lines of the allocation: INP (INN) to the substrate 0.199 fF, OUTP (OUTN) to the substrate 0.265
fF, INP to INN 0.044 fF (the input node is then at 0.98 fF of its 1 fF share with tis_q0 and tis_m1), OUTP
to OUTN 0.025 fF, no coupling from an output to the other side's input.

`make drawn` with all five drawn cells (tis_q0, tis_rf, tis_m1, tis_cf, tis_cd1) extracted and Q0's wiring
by hand runs ac, noise, dc and loop at every corner (8 cores, 228 s):

| row | limit | tt | slow_hot | fast_cold | slow_cold | fast_hot |
|---|---|---|---|---|---|---|
| zt_1g (dBOhm) | >= 45 | 48.99 | 49.44 | 48.49 | 49.56 | 48.34 |
| bw (GHz) | >= 25 | 39.26 | 30.05 | 55.23 | 32.05 | 47.48 |
| noise (uArms) | <= 4.0 | 3.013 | 3.706 | 2.538 | 2.817 | 3.354 |
| peaking (dB), stretch | <= 2 | 0.99 | 0.94 | 1.14 | 0.59 | 1.42 |
| hpf (MHz), stretch | <= 2 | 0.42 | 0.28 | 0.57 | 0.35 | 0.46 |
| offset_mc, offset_mc_corners (mV) | +-15 | -8.95 | -8.87 | -9.21 | -9.10 | -8.72 |
| idd (mA) | <= 14 | 9.27 | 10.43 | 8.44 | 6.45 | 13.60 |
| idm1_min, idm1_max (uA, dark), own | 50 to 500 | 278.9 | 241.4 | 305.1 | 197.8 | 388.6 |
| mos_margin (mV), own | >= 0 | 250.6 | 149.8 | 72.6 | 326.5 | 106.9 |
| pm_tis (deg), own | >= 45 | 66.00 | 66.24 | 66.42 | 68.12 | 64.44 |
| pm_idcc (deg), own | >= 45 | 63.26 | 70.77 | 56.90 | 61.64 | 66.90 |

Every binding row and own row of these benches is met at every corner (offset 1.34 mV, vce 1.29 V,
idm1_min_mc 131.7 uA at slow_cold). A run with tis_cf but not yet tis_cd1 gave 3.705 uArms, 30.05 GHz and
1.42 dB (ac and noise at slow_hot and fast_hot as the issue asks, in a run of all four benches at every
corner), so C_F as drawn costs 0.005 uArms and 0.10 GHz at slow_hot against the run of section "M1 drawn
for the input node" and lowers the peaking at fast_hot by 0.05 dB. offset_mc has moved with each of these
runs (6.82, 8.15, 8.15 and 8.95 mV at tt): every run that adds or removes devices draws its 40 samples
anew, and CD1's capacitors do not set a DC offset, so we read the moves as the draw. They were not run
apart, and the row holds with 6 mV to spare.

### Electromigration

RC extraction and LVS don't see a wire that is too narrow for its current, so `make em` (`clump/em.py`)
holds every drawn cell to the kit's maximum current densities ("SG13G2 Process Specification", section
"Maximum Current Densities", 11 years at 105 C): Metal1 1 mA/um (0.36 mA up to 0.36 um), Metal2 to Metal5
2 mA/um, TopMetal1 15 and TopMetal2 16 mA/um, 0.3 mA a contact, 0.4 mA a Via1 to Via4 cut, 1.4 mA a TopVia1
cut, the rppd body 1.2 mA/um of width and each npn13G2 unit NPN13G2_ICMAX, 3.5 mA an emitter. The hot
corners run at 125 C, above the figures' 105 C, and we claim no lifetime there.

The currents come from the dc bench, which writes each branch found by its nets (Q0's collector, base and
emitter a side, the tail, M1, R_F and the trim switches) to currents.json at every corner and PD point.
The check takes each branch at its greatest over the five corners with 2 mA on each input, which is
fast_hot for every branch of the drawn cells. signoff/em.toml gives each pin of a cell its branch and the
terminals the current leaves through (matched units share it equally). The check follows the current from
the pin through each piece of metal and each via cluster. A contact bar counts as the 0.16 um contacts that
fit in it at their pitch. A cell that fails must have an `em:CELL` row on signoff/pending.

Inside a piece of metal (the merged shapes of one net on one layer) the check works on rectangles. It
decomposes the piece into boxes, merges neighbours that share a whole side, and joins rectangles that touch
along an edge. Every via cut, contact, pad overlap and the pin label is placed on the rectangle it lands on,
and the current is then followed through the rectangles as through a small tree. Each rectangle is judged
three ways, and the worst one is reported:

| the current | over |
|---|---|
| that runs along its long axis, the largest between two of its taps | its short side |
| that enters on one long side and leaves on the other | the length of the long sides across which it flows |
| through an edge it shares with a neighbour | the length of that edge |

Take INP's Metal1 in tis_rf as an example. It is one polygon of R_F's head pad, a 0.3 um stub up to the
0.3 um switch bus and the 0.21 um source strips of the five trim switches. The chain's 0.403 mA comes down
the Via1 cluster onto the head pad and leaves through the head's contact bar in the same rectangle, so the
check follows 0.179 mA along the 3.56 um pad and nothing through the stub, the bus or the strips (the
switches' own branch, trimp, is about 0 mA). Before this rule the whole polygon was held at 0.403 mA over
its 0.21 um strips and failed.

Where the rectangles close a loop, we can't tell how the current splits around it. If current enters or
leaves the loop at more than one place, every rectangle of the loop is held at all the current that enters
it, over its own short side, and the report prints a note. A closed ring that only hangs off the net (a
guard ring on a net whose terminals lie elsewhere) carries nothing. Two kinds of piece still take the old
rule, the largest current over the piece's least width: a piece in a loop of via clusters, and a piece with
an edge at 45 degrees.

| cell | tightest wire | tightest via or contact cluster | state |
|---|---|---|---|
| tis_q0 | VCM strap, Metal3 2.75 um: 4.868 of 5.5 mA | a collector's Via2, 21 cuts: 2.431 of 8.4 mA | passes |
| tis_rf | an R_F link, Metal2 1.0 um: 0.403 of 2 mA | a link's contact bar (11 cuts): 0.403 of 3.3 mA | passes |
| tis_m1 | the VSS ring, Metal1 0.26 um: 4.794 of 0.36 mA (a loop); a middle source strip, Metal1 0.21 um: 1.199 of 0.36 mA | INN's contacts, 17 cuts: 1.199 of 5.1 mA | fails (em:tis_m1) |
| tis_cf, tis_cd1 | no DC current | | pass |

The VCM strap by hand: the tail is 9.735 mA at fast_hot (q0p.ie + q0n.ie). The pin sits in the middle of
the strap, so each half carries one side's emitters, 4.868 mA, and 2.75 um of Metal3 allows 5.5 mA. The
check prints 4.868 mA on 2.750 um against 5.5 mA. Before the redraw the same strap (1.2 um, pin at the left
end) carried 9.449 mA next to its pin against 2.4 mA, and the check printed exactly that.

tis_m1 fails for real. Each source strip of MP and MN is 0.21 um of Metal1 and carries 0.599 mA, or 1.199 mA
for a middle strip that serves two fingers, down to the ring. The strips hang off the bottom rail of the ptap
ring, and the VSS pin sits at the ring's corner, so the whole 4.794 mA runs along the 0.26 um bottom rail and,
in parallel, round the rest of the closed ring. The check holds all four rails at 4.794 mA by the loop rule.
The bottom rail next to the pin carries most of it in any case, because the way round the ring to a strip is
about 40 um against at most 11 um along the bottom rail. The sources need Metal2 straps and a VSS exit of
their own. The drain straps, 1.3 um of Metal2, carry 1.199 mA each from the drain bar below them and pass.

### Q0 redrawn to its currents

With 2 mA on each input, each Q0 unit carries 2.431 mA at fast_hot, 4.861 mA a side, and the tail
9.735 mA. `clump pair` now sizes the collector wiring and the emitter strap for `--ic`, one device's
collector current, and tis_q0 is drawn for 5.5 mA a side, 13% above fast_hot:

| piece | width | carries at fast_hot | allowed |
|---|---|---|---|
| collector track (Metal3) | 2.75 um | 4.861 mA | 5.5 mA |
| collector stub and Via1 landing (Metal2) | 1.38 um | 2.431 mA | 2.76 mA |
| collector pad metal (Metal1) | 2.75 um, 21 Via1 | 2.431 mA | 2.75 mA, 8.4 mA |
| emitter strap (Metal3), fed in its middle | 2.75 um | 4.868 mA each way | 5.5 mA |
| base tracks and stubs | 2 um, 1 um (unchanged) | 0.015 mA | 4 mA |

Each device now brings its base and collector out at its own end of the row. CP and INP have their pins at
the left end, CN and INN at the right end, and VCM at the middle of the emitter strap, so the core can be
drawn as a mirror image about Q0's centre. The ABBA row, its dummies, the ring and the VSS track between
the base tracks stay as they were. DRC, LVS and PEX pass (`signoff run --only drc,lvs,pex`), and
`clump check` finds the group clean. The cell grew from 1816.8 to 1910.8 um^2.

The wiring resistance, summed by hand as in section "Q0's wiring resistance by hand" and again from the
drawn shapes by `tests/test_drawn.py`:

| path | before | redrawn |
|---|---|---|
| INP pin to the A bases | 1.856 Ohm | 1.857 Ohm (unchanged, pin at the left end) |
| INN pin to the B bases | 1.931 Ohm | 1.931 Ohm (pin at the right end, the mirror of before) |
| a side's emitters to VCM | 0.309 Ohm | 0.185 Ohm |

The emitter figure is the loop through one A and one B unit, two Via2 clusters of 51 cuts (0.353 Ohm) and
one 12.06 um pitch of the 2.75 um strap (0.386 Ohm), a quarter of it on each side.

Magic's extraction of the redrawn tis_q0 (`signoff extract`), summed net by net:

| budgeted net, each side | share | before | redrawn |
|---|---|---|---|
| INP, INN to VSS | 10 fF | 7.33 fF, 4.78 fF | 7.33 fF, 4.71 fF |
| INP to INN | 1 fF | 0.76 fF | 0.75 fF |
| INP, INN to VCM | | 1.46 fF, 2.02 fF | 1.67 fF, 2.38 fF |
| CP to CN | | | 9.36 fF (the collector tracks side by side, on Q1's low-impedance emitters) |

The wider emitter strap adds 0.2 to 0.4 fF from each base to VCM. Everything else on the input node is
unchanged.

### R_F's trim switches drawn

tis_rf is now drawn by `layout/tis_rf.py`. It places the same Res primitive as the old `clump res` command
(AAAADBBBB, two dummies at each end, ptap ring) in a cell of its own, tis_rf_segments, and draws the five
trim switches of each side into the band above that side's pins, so the schematic cell tis_rf_trim is gone
and its ten switches now stand in tis_rf's schematic. The switches are our own sg13_hv_nmos (L 0.45 um; W
0.3, 0.6, 1.2, 2.4 and 4.8 um; 1, 1, 1, 2 and 4 fingers) in one row per side, smallest at the input end,
their thick-oxide markers abutting.

The wiring of side P, which side N mirrors about the middle dummy:

| net | path |
|---|---|
| INP | the inner diffusion strips down on Metal1 to a Metal1 bus 0.3 um wide, 0.22 um above the pins, which drops onto the INP pin |
| OUTP | the outer strips up on Metal2 risers to a Metal2 bus 0.3 um wide above the row, with a leg down onto the OUTP pin |
| RFT0..RFT4 | each gate up on a Metal1 riser 0.2 um wide to a via stack on its Metal4 line; the five lines run across the whole cell, so each line joins both sides' switch of its bit, and carry the pins at the cell's left edge |
| VSS | the body is the substrate, tied by the ring; the middle dummy's Metal1 tie crosses the band, so a VSS track stands between the two sides' switches |

The inner strips go to INP because a switch of 2 or 4 fingers has one strip fewer there, and the input
node is the costlier place for capacitance. LVS matches, since drain and source of a MOS are interchangeable
there. The band shrank from 6 um to 5.4 um, the least that holds the five RFT lines clear of the ring.
Nothing of one side runs beside or across a net of the other side, and only the RFT lines cross the middle.

Figures of the extraction (`signoff run signoff/tis.toml --only drc,lvs,pex -j 2`, which passes DRC, LVS and
PEX on every cell, and `benches/rf_dc.py` and `benches/rf_cap.py` on its tis_rf):

| figure | before the switches | with the switches |
|---|---|---|
| area | 845.9 um^2 | 811.93 um^2 |
| R_F side P / side N, code 00000, 1 mA, input at 0 V | 326.27 / 326.27 Ohm | 326.27 / 326.27 Ohm (0.000% apart) |
| C at INP / OUTP, the other pins held, block operating point | 3.92 / 4.45 fF | 9.39 / 11.73 fF |
| C at INP / OUTP, the same with every pin at 0 V | 3.92 / 4.45 fF | 10.13 / 12.68 fF |
| C of a side to VSS, both ends driven, 0 V | 10.44 fF | 22.40 fF |
| coupling between the sides | 0.020 fF | 0.020 fF |

Side N is within 0.04 fF of side P at every pin. Of the 5.47 fF that the switches add at INP, the device
model accounts for about 4.9 fF (the schematic's own figure, with the model's default diffusion areas);
Magic's extraction adds 1.08 fF from INP to OUTP, which lies across R_F beside C_F's 2.49 fF, and 0.64 fF
from INP to the RFT lines, which are at AC ground.

At code 11111 the switches are measured at the block's operating point at tt, dark, with the code at 11111
(V(INP) 1.231 V, V(OUTP) 1.320 V, gates at VDD 2.5 V, from the dc bench on the schematic, `signoff sim
signoff/tis.toml dc --corner tt --schematic`). Each switch's on-resistance there comes from an ngspice op
of that switch alone, and the hand figure is R_F at code 00000 at the same point in parallel with all five:

| switch | TP0 | TP1 | TP2 | TP3 | TP4 |
|---|---|---|---|---|---|
| on-resistance (Ohm) | 25335 | 12635 | 5986 | 2993 | 1496 |

| R_F a side at code 11111 | value |
|---|---|
| by hand, 326.27 Ohm with the five switches in parallel | 229.73 Ohm |
| extracted, side P / side N | 230.47 / 230.47 Ohm (+0.32%) |
| extracted with TP0 removed, side P | 232.56 Ohm (+1.23%) |

TP0 carries 0.9% of the current, so the tests hold the extraction to the hand figure within 0.6%. The
0.32% left is the switches' wiring in series with them.

A design run with all five drawn cells extracted (as `make drawn`, but ac and noise only, at slow_hot and
fast_hot, on 2 cores) gave 3.709 uArms and 29.60 GHz at slow_hot and 1.10 dB of peaking at fast_hot,
against 3.706 uArms, 30.05 GHz and 1.42 dB in section "C_F and CD1 drawn" (not run again here). So the
switches cost 0.003 uArms and 0.45 GHz at slow_hot and lower the peaking by 0.32 dB, where the input
sensitivity alone would have predicted 0.08 uArms. The capacitance from INP to OUTP acts as part of C_F,
which we read as the reason, but we have not run it apart.

### The design run with Q0 and R_F redrawn

The allocation's lines for the two redrawn cells, from Magic's extraction (`signoff extract`, each side;
tis_rf's trim switches as the model and the extraction give them, section "R_F's trim switches drawn"):

| budgeted net, each side | share | tis_q0 redrawn | tis_rf with its switches |
|---|---|---|---|
| INP, INN to VSS | 10 fF | 7.33 fF (INP), 4.71 fF (INN) | 1.74 fF of wiring at each input pin; 9.39 fF at INP in all with the switches' junctions (3.92 fF before), 22.40 fF along a side (10.44 fF before) |
| INP to INN | 1 fF | 0.75 fF | none written |
| OUTP to INN, OUTN to INP | 0.5 fF | | none written; the sides couple by 0.020 fF in all |
| OUTP, OUTN to VSS | 15 fF | | 2.97 fF of wiring at each output pin |
| INP to OUTP (beside C_F) | | | 1.08 fF |
| Q0 base wiring, pin to the side's bases | 2 Ohm | 1.857 Ohm (INP), 1.931 Ohm (INN) | |
| Q0 emitter wiring, the side's emitters to VCM | 0.5 Ohm | 0.185 Ohm | |

The switches' junctions were in the schematic before (tis_rf_trim), so only their wiring is new to the
block: 1.74 fF to VSS and 0.64 fF to the RFT lines at each input, and 1.08 fF across R_F.

`make drawn` extracts tis_q0, tis_rf, tis_m1, tis_cf and tis_cd1, puts them in a copy of the block's
netlist with Q0's wiring resistances of section "Q0 redrawn to its currents" (`benches/drawn.py`), and runs
`signoff sim signoff/tis.toml ac noise dc loop --schematic` in build/drawn (8 cores shared with other
work, 354 s). The worst value of each row at each corner over its PD points or mismatch statistics:

| row | limit | tt | slow_hot | fast_cold | slow_cold | fast_hot |
|---|---|---|---|---|---|---|
| zt_1g (dBOhm) | >= 45 | 49.00 | 49.45 | 48.50 | 49.57 | 48.35 |
| bw (GHz) | >= 25 | 38.83 | 29.80 | 54.06 | 31.72 | 46.92 |
| noise (uArms) | <= 4.0 | 3.020 | 3.717 | 2.542 | 2.827 | 3.359 |
| offset (mV, 9 PD pairs) | <= 5 | 0.89 | 1.34 | 0.64 | 0.70 | 1.13 |
| offset_mc, offset_mc_corners (mV) | +-15 | -8.38 | -8.40 | -8.59 | -8.50 | -8.23 |
| idd (mA) | <= 14 | 9.28 | 10.43 | 8.44 | 6.45 | 13.60 |
| vce (V) | <= 1.5 | 1.18 | 1.19 | 1.29 | 1.14 | 1.22 |
| peaking (dB), stretch | <= 2 | 0.90 | 0.89 | 1.00 | 0.53 | 1.31 |
| bw_40 (GHz), stretch | >= 40 | **38.83** | **29.80** | 54.06 | **31.72** | 46.92 |
| hpf (MHz), stretch | <= 2 | 0.42 | 0.28 | 0.58 | 0.35 | 0.46 |
| hpf_2m (MHz), own stretch | <= 2 | 0.77 | 0.54 | 1.01 | 0.70 | 0.78 |
| m1_noise (%), stretch | <= 5 | **14.3** | **10.0** | **18.9** | **11.9** | **15.8** |
| idm1_min, idm1_max (uA, dark), own | 50 to 500 | 280.0 | 242.6 | 306.2 | 198.5 | 390.4 |
| idm1_min_mc (uA), own stretch | >= 50 | 185.3 | 149.3 | 210.1 | 122.6 | 268.4 |
| mos_margin (mV), own | >= 0 | 250.6 | 149.4 | 73.0 | 326.4 | 106.9 |
| mos_margin_trim (mV), own | >= 0 | 250.6 | 134.7 | 133.6 | 314.2 | 106.9 |
| ptat_running (uA), own | >= 20 | 40.01 | 47.36 | 34.72 | 28.37 | 58.54 |
| tail_saturation (mV), own | >= 0 | 247.0 | 124.1 | 376.8 | 162.4 | 326.0 |
| pm_tis (deg), own | >= 45 | 66.16 | 66.21 | 66.84 | 68.16 | 64.72 |
| pm_idcc (deg), own | >= 45 | 63.22 | 70.75 | 56.85 | 61.60 | 66.86 |

Every binding row and every own row of these benches is met at every corner. Against the run of section "C_F
and CD1 drawn" the redrawn cells cost 0.011 uArms and 0.25 GHz at slow_hot (3.717 uArms, 29.80 GHz), and
the peaking at fast_hot falls from 1.42 to 1.31 dB. Of that, the switches' wiring gave 0.003 uArms and
0.45 GHz in the ac and noise run of section "R_F's trim switches drawn", and the redrawn Q0 (its wider
emitter strap nearer the bases, its smaller emitter resistance) the rest, which we have not run apart.
What is left at slow_hot for Q1, RC1, Q2 and the core's wiring is 0.283 uArms and 4.80 GHz. offset_mc drew
its 40 samples anew once more (-8.38 mV at tt against -8.95 mV). The start-up and tran_settle benches were
not run on all corners of this netlist; tran_settle ran at tt for its timing below (residual -0.89 mV).

Each kind of run, timed on one core at tt (`signoff sim ... --corner tt --schematic -j 1`, in build/drawn for
the drawn netlist and in a clone of the project for the schematic; about 1 s of each command is signoff's
own start):

| run | count in a `signoff run` | schematic | drawn cells extracted |
|---|---|---|---|
| dc point | 60 | 1.4 s | 2.5 s |
| mismatch sample (a dc point) | 400 | 1.5 s | 1.6 s |
| tran_settle | 5 | 24.7 s | 40.4 s |
| ac | 10 | | 3.7 s |
| noise | 5 | 5.3 s | 8.5 s |
| loop (three PD points, both modes) | 5 | 13.6 s | 16.7 s |
| start-up | 10 | | 10 s |

Summed over the counts (the two blank schematic cells taken at the drawn figure), the spec check's
simulations take about 1050 CPU-seconds on the schematic and 1260 on this netlist, 1.2 times as much, and
its two spec faults about 175 more. On two cores that adds about 2 minutes to CI once the block's rows run
on a netlist like this one. The block's full
extraction will add Q1, RC1, Q2, the bias cells and the wiring, so each piece of work that adds to the
netlist times it again.

### Loop stability (design review R2; second review, case 1)

The loop bench (`benches/loop.py`, `benches/netcut.py`) cuts a copy of the netlist at the Q0 bases and at
the M1 gates, devices found by their nets, and inserts Tian's probe on each side: a series voltage source and
a shunt current source, driven in differential (+1, -1) and common mode (+1, +1), two AC analyses each,
10 kHz to 300 GHz at 10 points a decade. It runs ipdp = ipdn = 0, 1 and 2 mA itself and prints the least
margin over them and both modes. Phase margin is 180 deg - |phase| at each crossing of |T| = 1, the phase
unwrapped from 10 kHz.

In the issue-11 closing run pm_tis_deg was least 51.04 deg and pm_idcc_deg 49.71 deg, both at fast_cold and
both the common-mode loop at 2 mA, crossing near 0.6 to 1.2 MHz: the IDCC's common-mode feedback (Vcm to
Vref through M1), seen from both cuts, whose crossover rises with M1's gm as its current rises (review case
1). With the amplifier of section "Winning back the noise margin" (run of section "Figures of the
schematic"), the least margins are the differential loops: pm_tis_deg 64.49 deg (fast_hot), the TIS's own
loop at 0 mA crossing at 13.9 to 22.0 GHz over the corners; pm_idcc_deg 56.33 deg (fast_cold), the IDCC's
differential loop at 2 mA on both inputs, crossing at 1.59 MHz (0.77 to 1.16 MHz at the other corners),
where the amplifier's mirror nodes and RD1 with the input pair's gate add their phase.
Opened at the Q0 bases, the differential loop
starts near T = -20 at 10 kHz: with Q0's bases held, the IDCC's path through R_F is of positive sense, a
right-half-plane pole of the opened loop; the closed block is stable (the dc, ac and start-up benches
settle), and 180 deg - |phase| reads the margin either way, but the bench counts no encirclements.

Not measured: the tail current's regulation loop in tis_bias (the trim amplifier on VCM and DR, MTRIM on the
tail's gate) lies inside both cuts' common-mode loops and is cut by neither. A trial cut at MTRIM's gate in
the first version of the loop bench (Nx=2 design, not kept) gave |T| 0.82 to 1.00 at 10 kHz and a gain margin
of 13 to 15 dB at tt, fast_cold and slow_cold; the hot corners were not run (signoff/pending,
todo:bench/loop_tail).

### The IDCC in the time domain (tran_settle)

`benches/tran_settle.py` starts from the dark block and drives the PD currents through the fixture's PD
models (PWL sources beside the DC ones in a copy of the fixture): the paper's test, 1 mA on INP and 0.5 mA on
INN together (its section III-A and Fig. 6, which give no timing), from 2 to 22 us; then 2 mA on INP alone
from 32 to 62 us; every edge 100 ps; 80 us at 8,001 points, Gear integration, outputs saved only.
residual_mv is the worst v(outp) - v(outn) at the end of a phase; settle_us the longest time from an edge
until the difference stays within 5 mV (the offset row) of the phase's end value.

Run of section "Figures of the schematic": residual -0.63 mV (fast_cold) to -1.33 mV (slow_hot), each the
2 mA phase, equal to the dc bench's offset at ipdp = 2 mA, ipdn = 0 (-0.8776 mV at tt in both). Settling
after the 2 mA step on INP: 2.97 us (tt), 1.72 (slow_hot), 3.33 (fast_cold), 5.19 (slow_cold), 0.94
(fast_hot); after it falls, 0.59 to 1.39 us; after the paper's pulse 0.52 to 1.46 us. The small-signal IDCC
at tt settles a 2 mA step's 542 mV (2 mA x |Zt(1 GHz)|) into 5 mV in tau ln(108) = 0.97 to 1.74 us, tau =
1/(2 pi hpf) with hpf at 2 mA (0.77 MHz) and dark (0.43 MHz). The falling edge's 0.88 us lies under that
bracket, and its test is a listed miss (todo:design/settle_bracket): the one-pole bracket does not hold a
loop of 56 to 71 deg of margin, whose step response rises faster than a single pole's. The rising edge's
2.97 us lies over it: the rising step overloads the block. 2 mA into OUTP through R_F is more than Q2's
emitter current, so Q2 cuts off for a while; the excursion keeps its sign at four corners (-398 to -548 mV)
and takes the wrong sign at slow_cold (+447 mV). In the issue-11 closing run the rising edge took 1.44 to
9.07 us, with the wrong sign at tt and slow_cold (+406 and +586 mV, a diagnostic transient of the first
version of the bench, saving device currents, not kept). The seventh attempt of the new amplifier stayed in
that overload for the rest of the phase (section "Winning back the noise margin"); the sources larger than
the tail let the CMFB lift both outputs out of it. Raising the Q2 sinks above 2 mA would take about 3 mA
more, over the 14 mA row at fast_hot. The row is met; the overload is listed on signoff/pending
(todo:design/step_overload), and its settling test is a listed miss.

### Mismatch at every corner (second review, case 2)

The locked row offset_mc runs 40 fixed-seed samples at tt; the own row offset_mc_corners runs the same 40
samples and PD points (ipdp 0 and 2 mA, ipdn 0) at the other four corners with the same limits. Run of
section "Figures of the schematic": mean -+ 3 sigma within 6.82 mV at tt and 7.23 mV (fast_cold, dark)
elsewhere, against 15 mV; the issue-11 closing run gave -3.96 mV at tt and -5.61 mV (slow_hot). The output
offset is the IDCC amplifier's own input offset, and the new amplifier's is larger: its mirrors and sources
add to the input pair's, and the attempts of section "Winning back the noise margin" trade it against the
IDCC loop's phase. The own stretch row idm1_min_mc prints the dark block's smaller I_D,M1 over the same
samples, mean - 3 sigma: 135.7 uA at slow_cold, 164.5 to 289.1 uA elsewhere (48.6 uA at slow_cold in issue
11). Equation (1) divides every mismatch of its voltage terms (the Vbe of D1, D2, Q0 and Q2, I_S R1, V_RC1)
and the IDCC amplifier's offset by R_F; which term dominates was not run.

### The issue-11 figures against second simulations and hand calculations

Tests marked `signoff` read the closing run's folders at tt and simulate only what signoff did not:

| figure | against | closing run | tolerance, and why |
|---|---|---|---|
| in_rms_ua (tt) | a second noise and ac run: the output noise over \|Zt\| point by point, integrated by power-law segments (`tests/test_noise_after_signoff.py`) | 3.16736 against 3.16735 uArms | 1%: V against V^2 or a wrong band is a factor of 2 or more |
| m1_share_pct (tt) | at 197 MHz, the hand sum of M1's channel noise (sid), gate resistance and flicker noise from its operating point, times \|Zt\|^2, over the output noise | 1.086 of the hand value (the hand leaves out the bulk network's noise) | 0.9 to 1.3: one side left out gives about 0.55, both counted twice about 2.2 |
| pm_tis_deg (tt, 0 mA, differential) | a break of the loop at the Q0 bases by a 1 kH inductor and a 1 F capacitor (`tests/test_loop_after_signoff.py`) | the LC break reads \|T\| 1.466 and 4.0 deg more at 16.7 GHz; the opened side's loading 1 + Y22/Y11 is 1.466 at 4.0 deg; corrected for it, 0.03% | phase within the loading's angle + 3 deg, magnitude within 10% of it, corrected within 2%: a swapped sense is 180 deg, a doubled loop gain 100% |
| pm_idcc_deg (tt, 0 mA, differential) | the same at the M1 gates | loading 1.065 at 0.01 deg; corrected 0.006% | the same |
| residual_mv (tt) | the dc bench's offset_mv at ipdp = 2 mA, ipdn = 0 (`tests/test_tran_settle_after_signoff.py`) | -0.6237 against -0.6236 mV | 0.05 mV: the wrong phase is 0.6 mV away, a swapped sign 1.2 mV |
| settle_us (tt) | tau ln(E / 5 mV), tau from the ac bench's hpf at 2 mA and dark | falling edge 1.03 us in 0.84 to 1.76 us; rising edge 5.11 us outside (a listed miss, the overload above) | the bracket: half or twice the figure falls outside |

### The paper's equations against ngspice

`analysis/tis_equations.py` holds equation (1) and equations (3) to (12) of "A 160 Gb/s PAM-4 optical
receiver using a fully differential transimpedance amplifier in SiGe BiCMOS", section III-A, in sympy with
the paper's symbols, each with the number it has there. `make analysis` holds them to ngspice in three ways
and writes build/analysis/analysis.md. It reads the last `signoff run` (build/signoff/tis) and runs only
its own decks: one op run per corner, three at a time, the ideal circuit and R_F's segments. It takes 16 s.
The figures below are from `make analysis` on the `signoff run` of section "Figures of the schematic". The
schematic changes since then (the dummies in tis_m1 and tis_rf, C_F's plates turned, CD1 as two units) do
not move the figures used here: `signoff sim signoff/tis.toml ac dc --corner tt --schematic` on this commit
gives the same 48.821 dBOhm, 44.447 GHz and 287.59 uA.

We read the paper as follows where it leaves a symbol or a sign open:
- H is a magnitude. The amplifier inverts, so the transimpedance of a real circuit carries a minus sign
  that the paper drops, and every comparison is made on |H| in dB.
- The ac bench drives INP alone. The differential output over the whole PD current equals the
  transimpedance of the differential half circuit, which is Fig. 3 with Q0's emitters on a virtual ground.
- A is the gain of Q0, Q1, R_C1 and Q2 as one pole: gm of Q0 from the op, degenerated by the model card's
  r_e at the device's own temperature (ambient plus self-heating), times alpha of Q1, R_C1, and Q2's
  follower gain into R_F. tau is R_C1 times the capacitance at Q1's collector (Q1's junctions, Q2's
  base-collector and its bootstrapped base-emitter), since the paper puts the loop's second pole there.
- C_pi is everything on INP to AC ground: the fixture's 50 fF ESD stand-in, Q0's base-emitter, Q0's
  base-collector times its Miller gain onto Q1's emitter, M1's drain and the off trim switches. The bench
  has no bond pad.
- C_pd, R_s and L_bw are the fixture's 38 fF, 30 Ohm and 150 pH. The paper's L_bw counts the anode and
  cathode bondwires; the fixture has one bondwire, which we take as L_bw.
- In (1), I_b0 is 0 (the block has no Ib0), V_cm is the op's own Vcm rather than Vref, and the product
  R_c1 (I_b1/2 - I_b0) is read as one term, the voltage across R_C1 at the op.

#### An ideal circuit

`analysis/ideal_tis.sp` builds Fig. 3 from ideal elements: a VCVS of gain -A into a 1 Ohm, tau RC, an ideal
buffer, R_F, C_pi, and the PD with C_pd, R_s and L_bw. (7) is exact for its variant without R_s and L_bw,
so it must agree within 0.1 dB up to the circuit's -3 dB frequency. For the full circuit, (10) drops
s (R_s + s L_bw)(C_pd - C_eq) from the loop's denominator (design review R7). The paper's H over the exact
one is then 1 + x, and |x| = r follows from the same parameters, so the difference can't exceed
-20 log10(1 - r) dB at any frequency. That is the bound, held point by point up to the -3 dB frequency, and
the table gives its largest value. The -3 dB frequency is the ac bench's: the last point above 1 GHz at
which |Zt| is within 3 dB of its 1 GHz value.

| case | A | tau (ps) | C_pi (fF) | (7): f_3dB (GHz), largest difference | (8) to (12): f_3dB (GHz) | largest difference (dB) | bound (dB) | model's f_3dB (GHz) |
|---|---|---|---|---|---|---|---|---|
| design review R7 (R_F 300 Ohm) | 7.00 | 3.00 | 60.0 | 54.3, 1.4e-14 dB | 69.5 | 0.418 at 69.2 GHz | 0.634 | 78.1 |
| tt operating point | 6.92 | 1.30 | 132.7 | 27.3, 1.4e-14 dB | 37.5 | 0.031 | 0.075 | 38.0 |
| slow_hot operating point | 6.34 | 1.70 | 145.6 | 22.0, 1.4e-14 dB | 25.6 | 0.016 | 0.042 | 25.7 |

Every case holds both bounds. The review's case gives 0.42 dB against a bound of 0.63 dB, where the review
found 0.37 dB and about 1 dB with its own A and tau. Note that the dB bound says little about the
bandwidth: in the review's case the model's -3 dB point lies 12% above the circuit's, because |H| is flat
near that point. The planted cases of `tests/test_analysis.py` miss as they must: A doubled in the
equations gives 5.36 dB against (7)'s 0.1 dB and 5.19 dB against 0.634 dB, and C_pd in place of C_eq in
(12) gives 4.38 dB against 0.634 dB.

#### The TIS schematic at its operating point

A, tau and C_pi come from our own op run at each corner: stage 1 of `benches/tisrun.py` by continuation in
PD current, then ngspice's `op` from it, which is the point the ac bench linearizes about. It lands within
1 uV of the dc bench's node voltages. Devices are found by their nets, on the INP side.

| figure | tt | slow_hot |
|---|---|---|
| gm of Q0, degenerated (mS) | 76.97 | 65.40 |
| R_C1 (Ohm), Q2's follower gain | 102.9, 0.876 | 113.6, 0.858 |
| A | 6.919 | 6.339 |
| C at Q1's collector (fF), tau (ps) | 12.64, 1.300 | 14.98, 1.702 |
| C_pi (fF): ESD, Q0 B-E, Q0 B-C with its Miller gain, M1, trim switches | 132.7: 50.0, 43.7, 23.9, 10.2, 4.9 | 145.6: 50.0, 50.5, 29.4, 10.5, 5.2 |
| C_T (fF), R_F (Ohm) | 170.7, 318.9 | 183.6, 342.8 |
| Q2's output node: r_out C_out (ps); C_F (fF) | 2.637; 2.35 | 3.302; 2.57 |

Against the ac bench's Zt of the same run (48.821 dBOhm at 1 GHz, 44.45 GHz and 1.10 dB of peaking at tt;
49.259 dBOhm, 33.28 GHz and 1.03 dB at slow_hot). The differences are the model's figure less the bench's.
The last two rows add what the TIS has and Fig. 3 has not, to explain the difference; they take the input
network exactly rather than through (10).

| form | corner | at 1 GHz (dB) | at the bench's -3 dB frequency (dB) | bandwidth (GHz) | peaking (dB) |
|---|---|---|---|---|---|
| (7) | tt | +0.073 | -2.891 | 27.26 (-38.7%) | 0 |
| (3) with (8) to (12) | tt | +0.074 | -0.276 | 37.99 (-14.5%) | 0 |
| the same with Q2's output pole | tt | +0.080 | -0.157 | 42.97 (-3.3%) | 0.13 |
| the same with Q2's output pole and C_F | tt | +0.078 | -0.934 | 37.89 (-14.8%) | 0 |
| (7) | slow_hot | +0.162 | -2.300 | 21.95 (-34.0%) | 0 |
| (3) with (8) to (12) | slow_hot | +0.163 | -0.870 | 25.72 (-22.7%) | 0 |
| the same with Q2's output pole | slow_hot | +0.172 | -0.378 | 31.24 (-6.1%) | 0.06 |
| the same with Q2's output pole and C_F | slow_hot | +0.169 | -1.160 | 27.98 (-15.9%) | 0 |

At 1 GHz the equations read 0.07 dB (tt) and 0.16 dB (slow_hot) high. Most of it is Q0's input resistance,
which Fig. 3 leaves out: r_pi + (beta + 1) r_e is 8.9 kOhm at tt and 3.3 kOhm at slow_hot (beta 686 and
215), and it takes R_F / (r_in (1 + A)) of the current, 0.04 dB and 0.12 dB by hand. The same base current
is the difference in (1) below.

The bandwidth is a different matter. (7) has no bondwire, so it misses the peaking that L_bw gives and
reads 34% to 39% low, as expected. (3) with (8) to (12) reads 14.5% low at tt and 22.7% low at slow_hot,
with no peaking against the bench's 1.1 dB. The largest omission is the one-pole amplifier: Q2 drives 59 fF
(VGA1's 50 fF, its sink and the trim switches' drains) from 44 to 55 Ohm, a time constant twice tau. With it
as a second pole the equations come within 3.3% and 6.1% of the bench. C_F is also missing from Fig. 3, but
put in exactly it lowers the model's bandwidth again, to 14.8% and 15.9% under the bench, and removes its
peaking. So with everything we put in, the model still reads 15% to 16% low and shows no peaking. We have
not traced the rest device by device. The candidates are Q2's output impedance, which rises with frequency
as its beta falls and so acts as an inductor on the 59 fF, Q0's base resistance, and R_F's distributed
capacitance. This is a study, and no bound is set on the bandwidth.

#### Equation (1) at every corner

The terms of (1) are the node voltages of the dc bench's dark operating point of the same run
(spec/dc/CORNER_ipdn_0_ipdp_0/stage1.raw). R_F is its four segments run alone at the corner, each held at
the node voltages it has there. I_D,M1 is the bench's idm1_min_ua and idm1_max_ua, paired with the smaller
and the larger side of (1). Both sides are equal in the dark block, so the table gives INP. Voltages are in
V.

| corner | V_DD | V_c1 | V_be,Q2 | V_cm | V_be,Q0 | R_F (Ohm) | (1) (uA) | I_D,M1 (uA) | difference (uA) | Q0's base current (uA) | (1) with R_c1 I_b1/2 (uA) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 2.5000 | 0.3313 | 0.8448 | 0.3953 | 0.8355 | 318.85 | 291.92 | 287.59 | +4.33 (+1.50%) | 4.33 | 289.42 |
| slow_hot | 2.3750 | 0.4170 | 0.7768 | 0.3215 | 0.7689 | 342.83 | 265.07 | 249.79 | +15.28 (+6.12%) | 15.28 | 255.77 |
| fast_cold | 2.6250 | 0.2703 | 0.8877 | 0.4944 | 0.8791 | 296.28 | 315.34 | 314.24 | +1.10 (+0.35%) | 1.10 | 314.74 |
| slow_cold | 2.3750 | 0.2409 | 0.8999 | 0.2762 | 0.8870 | 345.57 | 205.70 | 203.09 | +2.61 (+1.29%) | 2.61 | 204.27 |
| fast_hot | 2.6250 | 0.4581 | 0.7609 | 0.5308 | 0.7556 | 292.04 | 409.52 | 403.16 | +6.36 (+1.58%) | 6.36 | 405.63 |

(1) is the current through R_F, and Q0's base takes its share at INP before M1 does. Q0's base current from
our op run accounts for the difference to within 0.4 nA at every corner, the rounding of values.csv (the off trim
switches carry less than 1 fA). It is largest at slow_hot, where Q0's beta is lowest. The bound is therefore one-sided: (1) must
exceed I_D,M1, by at most 10%, which a factor of 2 or a swapped sign can't meet. Every corner holds it. The
last column evaluates (1) as the paper writes it, with R_C1 from the op and I_b1 the tail's current.
R_C1 carries alpha_Q0 alpha_Q1 I_b1/2 plus Q2's base current, which drops 0.8 mV less than R_c1 I_b1/2 at
tt. That error has the opposite sign to the base current, so the literal form lands nearer I_D,M1.

The tests: `tests/test_analysis.py` (`make test`) holds the sympy forms to one another ((7) from (3) to
(5), the dropped term of (10), (8) to (12) becoming (7) without the bondwire), the ideal circuit to a node
equation by hand at two frequencies and to both bounds, the planted cases, the bound by hand at 50 GHz, and
missing or garbled rawfiles and op output. `tests/test_analysis_after_signoff.py` (`make
test-after-signoff`) holds (1) at every corner, our op against the dc bench's node voltages with the split
of the difference, R_F A/(A + 1) against zt_1g within 0.2 dB (A doubled is +0.6 dB, inverted +1.4 dB), and
Q0's capacitances and tau against the model card's junction values within 30%.

## Not run

- No figure above the section "The cells as drawn and extracted" is from the TIS schematic or its extraction; the sketch has ideal bias and no IDCC, no
  parasitics, no L1. The section "The TIS at schematic level" is the schematic, with no layout parasitics.
- On the TIS schematic (issue 11): noise, the phase margins of the TIS and IDCC loops, the paper's pulses
  and a 2 mA step, and mismatch at all five corners are run. Not run: the margin of the tail current's
  regulation loop (todo:bench/loop_tail); the paper's PAM-4 transient (todo:make/tran-pam4); the trapezoidal
  rule in tran_settle; more than 40 mismatch samples; any of it after extraction (the block is not drawn).
- The tail, the Q2 sinks, Ib0 and M1 as real devices in an operating circuit (the _mos row puts real tail
  and sink mirrors into equation (1) only; variant h has a real Ib0 in the ideal-bias sketch), the IDCC
  amplifier, the Q1 bias, the trim switches, and IDD; the IDD figures above are hand sums of bias currents.
- Equation (1) with real PTAT mirrors; any PTAT source; M1 and the Q2 sinks as sg13_hv_nmos.
- gm of M1 at the VDS the stack gives it (1.2 to 1.6 V); the deck holds 0.9 V.
- In the characterisation decks above: mismatch (no _mismatch or _stat library sections used); noise,
  including M1's share; the high-pass corner and the IDCC phase margin over PD current (the 2.9 MHz above is
  a hand scaling). The TIS schematic's figures of these are in the sections of issue 11.
- The layout allocation's design run (section "The layout allocation") runs ac, noise, dc and loop; the
  start-up and tran_settle benches were not run with the allocated parasitics, and neither was the whole
  schematic with C_F of 1.4 um (three corners of ac and noise only).
- The IDCC amplifier's own figures (open-loop gain, output swing, offset contributions device by device) were
  not run apart from the block: its attempts were judged by the block's benches only.
- The wrong-signed overload after the 2 mA step at slow_cold was not examined device by device in this run.
- The rest of the bandwidth difference between equations (8) to (12) and the ac bench (15% to 16% with Q2's
  output pole and C_F put in, section "The paper's equations against ngspice") was not traced device by device.
- Some operating points converge only by gmin stepping (singular-matrix notes in the logs of `vref_eq1.sp`,
  `npn_vbe.sp` and `npn_q0_units.sp`), and the hot-corner logs of `tis_sketch_ac.sp` carry r3_cmc "vmax"
  debug warnings from the iterations; each run ends with a converged point.
