==========================
clump: design review table
==========================

Every finding of "clump: design review of the plan" (R1 to R11, F1 to F3 from the review of the bias
decisions and L1 to L4 from the review of the layout decision) and the two cases of the second review of the
plan (C1 and C2) are held here with the test or run that covers each and its state on the TIS today. A finding
is closed only when that test or run has passed, and "open" means that the part it guards is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 26 12 22 16 20

   * - id
     - failing case
     - severity
     - fix or the reason for none
     - test or run that covers it
     - state today
   * - R1
     - The first ``signoff run`` on the extracted TIS at tt has the dc deck probe ``@m.xdut.xm1[id]``, which
       extraction renumbered. Any ngspice error voids a run, so offset, idd and vce are lost at every corner,
       though the same deck passed on the schematic.
     - high: offset, idd and vce lost after extraction
     - No bench names a device inside the block. A command bench (cell "tis") or a post script finds M1, every
       npn13G2 and every MOS in the run's netlist by their nets and sums split pieces.
     - The dc command bench's own tests, in which a netlist with M1 renumbered passes and one with no MOS on
       INP fails. The first post-layout ``signoff run``.
     - Partly closed. benches/dc.py finds M1, Q0's tail, the PTAT core and every npn13G2 and MOS by their
       nets. tests/test_dc_bench.py passes a flat copy with M1 renumbered X17 on a split INP net (same figures
       within 0.1%) and fails a netlist with no NMOS on INP. The first design run with tis_m1 extracted
       (issue 18) printed I_D,M1 near 0 uA: Magic writes half of M1's fingers with drain and source swapped,
       and the kit's PSP model keeps the sign of [ids] for such a piece, so the bench's sign by terminal
       name cancelled the halves. The sense now comes from the terminal voltages, with two unit cases and an
       end-to-end case of M1 split in two with one half reversed (the same currents within 0.1%). The
       post-layout run waits for the block's layout (todo:cell/tis).
   * - R2
     - Both loops (R_F and IDCC) close inside the block. A plain deck only instantiates tis and no ideal probe
       may stay in the schematic, so pm_tis_deg and pm_idcc_deg are never printed.
     - high: pm_tis_deg and pm_idcc_deg never printed
     - The loop bench is a command bench. It copies the run's netlist, cuts it at the Q0 bases and the M1
       gates and inserts Tian's probes in differential and common mode.
     - The loop bench on the schematic and on the extracted netlist at every corner. A netlist without the cut
       net must fail.
     - Closed on the schematic. benches/loop.py cuts a copy of the netlist at the Q0 bases and the M1 gates,
       found by their nets in a hierarchical or a flat netlist (tests/test_loop_bench.py, where a netlist
       without Q0 or M1 on an input fails). The own rows pm_tis (least 64.49 deg, fast_hot) and pm_idcc
       (least 56.33 deg, fast_cold) come from the ``signoff run`` of the run that closes the issue "Win back the noise margin". Open after extraction
       (todo:cell/tis).
   * - R3
     - ``clump res --dev rppd --segments 6 --pattern ABBAAB --dummies 2`` puts A at 2.33 and B at 2.67
       pitches. A ``clump check`` that demands equal centroids fails the user's own command and the clean TIS,
       so the audit faults catch nothing.
     - high: the audit fails clean layouts and catches no fault
     - The audit holds drawn centroids to those that the declared pattern implies, and pattern.py reports each
       pattern's own offset. Matched groups of the TIS use exactly centred patterns. R_F no longer
       interleaves its sides since issue 17 (AAAADBBBB, decision 4 of "clump: architecture"), and the
       audit holds it to that declared pattern.
     - tests/test_pattern.py holds ABBA at 0 and ABBAAB at a third of a pitch, each against a hand
       calculation, and ABBABAAB and its half ABBA centred. The audit cases of ``clump check`` are ABBA
       (offset 0), ABBAAB (a third of a pitch, passes as declared) and ABBA with one unit mis-wired (fails),
       in tests/test_audit.py. The faults abba_miswired and q0_ring_opened in ``signoff run``.
     - Closed. ``clump check`` (clump/audit.py) finds each device by its nets and holds its drawn centroid to
       the one that its declared slots give on the grid fitted through all the units, within one grid step
       on each axis. tests/test_audit.py passes ABBA, ABBAAB of 6 and of 12 segments as declared, and
       fails ABBA with one unit's collector on the other net and 12 segments of ABBAAB declared as ABBA
       repeated (A and B each 0.363 um off). Both A units moved by 5 nm pass and by 10 nm fail. Every cell
       that ``make check`` audits passes, tis_rf's AAAADBBBB (its sides apart by design) among them. In
       ``signoff run --only faults``, LVS of tis_q0 catches abba_miswired, and ``clump check`` catches
       abba_miswired_centroid (A's centroid 18.090 um off) and q0_ring_opened.
   * - R4
     - Kit VBIC figures give Vbe,Q0 + Vbe,Q2 of 1.90 V at slow_cold and 1.58 V at fast_hot. With a plain
       divider, equation (1) gives about 0.2 mA a side at slow_cold and 2.4 mA at fast_hot, which puts about
       16 mA on VDD against the 14 mA row and about 3 uArms of M1 noise. The fallback "biased higher" breaks
       idd.
     - high: idd broken at fast_hot and M1 noise raised
     - The fallback "biased higher" is struck. Vref tracks VDD and both Vbe terms (for example
       VDD - 2 Vbe - I R with diode-connected npn13G2 at Q0's and Q2's densities). Own rows idm1_min_ua
       >= 50 uA and idm1_max_ua <= 500 uA are added.
     - The dc bench at all five corners. The table of I_D,M1 and IDD at slow_cold and fast_hot in
       "clump: TIS design", section "Figures of the schematic".
     - Closed on the schematic. In the ``signoff run`` of the run that closes the issue "Win back the noise margin", I_D,M1 runs
       from 203.1 uA (slow_cold) to 403.2 uA (fast_hot) and IDD from 6.46 mA (slow_cold) to 13.63 mA
       (fast_hot) ("clump: TIS design", section "Figures of the schematic"). The issue-11 closing run gave
       120.3 to 396.4 uA and 6.28 to 13.53 mA. Open after extraction (todo:cell/tis).
   * - R5
     - At slow_cold (2.375 V, -40 C, wcs), VDD less V_RC1 (0.45 V at RC1 = 100 Ohm, 4.5 mA), Vbe,Q2 (0.91 V)
       and Vbe,Q0 (0.94 V) leaves about 0.08 V for I_D,M1 R_F and a 9 mA tail.
     - high: no voltage left for the tail at slow_cold
     - The plan states the stack and requires its budget in "clump: TIS design" before layout. The tail keeps
       its saturation voltage there, or a resistor tail keeps the current that the rows need.
     - The dc bench at slow_cold with the tail device's operating region printed. All rows at slow_cold.
     - Closed on the schematic. The dc bench prints tail_sat_mv, the tail's VDS - VDSAT. Its own row
       tail_saturation reads least 124.1 mV (slow_hot) and 162.4 mV at slow_cold in the run that closes the issue "Win back the noise margin",
       where every binding row is met at slow_cold. The own row startup_inmos_margin (F2) and the stretch rows
       bw_40 and m1_noise are missed at slow_cold in that run ("clump: TIS design", section
       "Figures of the schematic"). Open after extraction.
   * - R6
     - With the tap moved so that equation (1) gives -0.3 mA, the dark side's sink cuts off and Vcm rises
       until (1) gives zero. The lit side's sink alone can still null the output within 5 mV, so the fault
       catches nothing, and weakening the IDCC to catch it is forbidden.
     - high: the Vref fault catches nothing
     - A second [[fault]] entry fails the own row idm1_min_ua. The spec:offset entry stays and is listed as a
       miss if it does not catch.
     - The faults check of ``signoff run`` with both entries.
     - Closed. The faults vref_tap_moved_offset (spec:offset/schematic) and vref_tap_moved_idm1
       (spec:idm1_min/schematic) are both caught, with faults 4 of 4 in the same run. The offset entry
       catches too, at the PD pairs where the cut-off sink on the dark side cannot be replaced.
   * - R7
     - With Rs 30 Ohm, Cpd 38 fF, Lbw 150 pH and C_pi 60 fF, the exact ideal circuit differs from (3) with
       (8)-(12) by up to 0.37 dB below the -3 dB frequency. A 0.1 dB bound fails correct code.
     - medium: the analysis tests fail correct code
     - Equation (7) is held within 0.1 dB. Equations (8)-(12) are held within the bound that the dropped term
       s Rs (Cpd - Ceq) + s^2 Lbw (Cpd - Ceq) gives, about 1 dB, which still catches a factor of 2 and Lbw
       swapped with Cpd.
     - The analysis tests, with a planted factor of 2 and a swap that must fail.
     - Closed. analysis/tis_equations.py holds (1) and (3) to (12) in sympy, and tests/test_analysis.py
       shows that the exact loop differs from (10) by that term and no other. Against the ideal circuit of
       analysis/ideal_tis.sp, (7) agrees within 1.4e-14 dB and (8)-(12) within 0.418 dB of a bound of
       0.634 dB in the review's case (and within 0.031 of 0.075 dB and 0.016 of 0.042 dB with the tt and
       slow_hot operating points). The planted cases miss: A doubled by 5.36 dB (of 0.1) and 5.19 dB (of
       0.634), C_pd in place of C_eq in (12) by 4.38 dB, and Lbw swapped with Cpd in Q_0 by 61.7 dB ("clump:
       TIS design", section "The paper's equations against ngspice").
   * - R8
     - PAM-4 at 80 GBd on the pulses needs 1 ps steps over 4 us, which is 4 million points a corner, hours
       each and tens of GB of vectors. Each run is stopped by signoff at 30 minutes.
     - high: the transient cannot finish within signoff's 30 minutes
     - tran_settle carries only the pulses (100 ps edges, ``.tran 0.5n 4u``, outputs saved), about 8,000
       points, at all corners. The PAM-4 window is ``make tran-pam4``, outside CI.
     - tran_settle at about 8,000 points. The CI time written in each closing note.
     - Closed for tran_settle. It runs 8,001 points over 80 us with 100 ps edges in 23 s of wall time at tt in
       the issue-11 closing run (8 runs at once on 8 cores). The PAM-4 window stays outside CI
       (todo:make/tran-pam4). The CI time is written in each closing note.
   * - R9
     - On a clean clone the Verilog-A hold test and the comparison with equation (1) need the extracted
       netlist and the dc results before they exist, or simulate them a second time.
     - medium: tests run before what they read exists
     - Unit tests run first, then the builds, ``signoff run``, and then the tests that read
       build/signoff/tis/report.json and its netlists.
     - ``.ci/run`` green on a clean clone with an empty HOME. The Makefile's ``ci`` target runs unit tests,
       builds, ``signoff run``, the tests that read its report, and then the pending list.
     - Closed for what exists. The result stands in the closing note of the run that made it.
   * - R10
     - Six sizes each of four device kinds, with one or two kit LVS deck runs per size at 20-40 s, take 8 to
       32 minutes on top of a 10-30 minute ``signoff run``.
     - medium: CI overrun by 8 to 32 minutes of LVS runs
     - Every size of one kind, own and PCell side by side, is placed under one top cell. One deck run is made
       per kind, and devices are matched by position.
     - The proof tests' run time, one deck run per kind, written in the closing note.
     - Closed. ``make proof`` holds 6 or 7 sizes of rppd and of each MOS kind in one deck run, 7.4 to 10.5 s
       a kind over two runs and 45 to 56 s for all five on one core. cap_cmim, drawn since issue 19, adds 8
       sizes in one run of 7.6 to 9.9 s, and all six kinds took 49 s.
   * - R11
     - The lv card limits every terminal pair to 1.6 V. An R_F trim switch whose channel sits near 1.4 V needs
       a gate near 2.2 V (VGB 2.2 V), and an off switch sees VGD of -1.68 V at fast_hot. Signoff does not
       check voltages across devices.
     - high: MOS terminal voltages over the card's limit, unchecked
     - mos.py also draws sg13_hv_nmos and sg13_hv_pmos. The dc bench prints mos_margin_mv, the least margin of
       any MOS terminal pair to its card's limit, with an own row of at least 0.
     - The dc bench at all corners printing mos_margin_mv. A planted lv trim switch must fail it.
     - Closed on the schematic. The own rows are mos_margin (least 75.0 mV, fast_cold) and mos_margin_trim
       (trim code 11111, VDD on the switches' gates; least 106.9 mV, fast_hot) in the run that closes the issue "Win back the noise margin",
       and the fault lv_trim_switch is caught by mos_margin_trim in the same run. The cards' VDB and VSB limit of 1.6 V holds for hv too
       and is held at the operating point ("clump: TIS design", section "The circuit"), though not at start-up
       (F2), nor while a fast PD current step overloads the block (todo:design/step_overload). mos.py draws sg13_hv_nmos and sg13_hv_pmos since issue 18, proved against the kit's PCells by
       ``make proof``; tis_m1 is drawn with them.
   * - F1
     - Every current is VT ln(N) / R_PTAT, and at 125 C fast_hot (bcs) and slow_hot (wcs) differ by
       286 / 234 = 1.22. A 9 mA tail at fast_hot leaves 7.36 mA at slow_hot, where
       gm RC1 = 3.68 mA x 76.7 Ohm / 34.3 mV = 8.2, under the sketch's 10 that gave 28 GHz (variant e, gain
       8.6, gave 23.4 GHz). A 9 mA tail at slow_hot instead puts IDD at fast_hot near 15.7 mA against 14 mA.
     - high: bw at slow_hot or idd at fast_hot
     - The block is sized with the spread. The gain set by RC1 / R_PTAT stays near 10 at every corner
       (V_RC1 = gain x VT, about 0.20 V at slow_cold, RC1 near 85 Ohm) and IDD is held at fast_hot. The
       ideal-bias sketch is re-run at slow_hot with the spread current before tis_tail is drawn, and the
       paper's tunable Ib1 waits for that analysis.
     - The dc and ac benches at all five corners on the TIS schematic. The sizing table in "clump: TIS
       design", section "Sizing by hand against decision 1's budgets". The ideal-bias sketch re-run at
       slow_hot with the spread current.
     - Closed on the schematic. benches/char/tis_sketch_spread.sp gives units 1.217 apart between fast_hot
       and slow_hot and 34.8 GHz at slow_hot. The schematic meets idd (13.63 mA at fast_hot) and bw
       (33.28 GHz at slow_hot) in the ``signoff run`` of the run that closes the issue "Win back the noise margin". Open after extraction.
   * - F2
     - VDD is 0 V at t = 0 with 2 mA into INP and INN. Q0's junctions, Q2, M1 and every drain junction are off
       or reversed, the VBIC model has no base-emitter breakdown, and a 50 fF stand-in gives INP no DC path.
       There is no operating point, and every start-up run fails.
     - high: every start-up run fails
     - The ESD stand-in keeps its 50 fF and gains a clamp diode (no capacitance of its own) to VDD and to VSS
       on each input. The start-up bench prints the highest V(INP) and V(INN) of the ramp, held to
       VDD + 0.8 V and to the device limits on those nets.
     - The start-up bench at all five corners with both ramps.
     - Partly closed. The core starts and the IDCC settles at every corner and ramp (startup_ptat,
       startup_offset), and V(INP) stays within 0.79 V of VDD (startup_vin). The device limits on INP and INN
       are not held while VDD is under about 1.2 V (startup_inmos_margin, worst -524.8 mV at slow_cold in
       the run that closes the issue "Win back the noise margin", -350.5 mV in the issue-11 closing run). That row is unmet and listed on signoff/pending ("clump: TIS design", section
       "Start-up with the PD current on").
   * - F3
     - offset_mc is run at ipdp of 0 and 2 mA, so 40 x 2 x 5 corners make 400 runs, not 200. At about 3 s
       each on 2 cores that adds about 5 minutes, and ``make tis`` within 15 minutes on 2 cores cannot hold
       with the run at 15 to 35 minutes.
     - medium: the time budget of ``make tis`` on 2 cores
     - 400 runs are counted. ``make tis`` is held within 15 minutes on the 8-core machine and CI within the
       specification's 60 minutes on 2 cores, both measured in each closing note.
     - The closing notes' timings with core counts.
     - Closed. The 400 mismatch runs of offset_mc and offset_mc_corners (and idm1_min_mc's dark samples,
       which share them) run in every ``signoff run``. The whole run took 254 s on 8 cores in the issue-11
       closing run and 497 s on 8 cores in the run that closes the issue "Win back the noise margin", which
       shared the cores with a design run; each closing note gives ``.ci/run``.
   * - L1
     - tis_q0 as drawn, with its INP and INN base tracks side by side along the 63 um ABBA row, puts 3.0 fF
       on INP and 4.5 fF on INN and 3.85 fF between them. With those alone the schematic reads 4.06 uArms at
       slow_hot, and with tis_rf's extraction added 4.24 uArms and 27.8 GHz (short ``signoff sim`` runs on
       copies of the block netlist). The plan started from tis_rf only, and its "sides apart" rule cannot
       hold for an ABBA row.
     - high: noise row
     - Decision 4 starts with a circuit change that brings the schematic to at most 3.5 uArms at slow_hot
       (the IDCC amplifier's gate drive for a smaller M1 of lower gm, Q0, R_F). Q0 is then redrawn with its
       base tracks apart and its own INP-INN line.
     - The schematic's ``signoff run`` after the change. The design run with the redrawn tis_q0 and tis_rf
       extracted, at slow_hot and at every corner.
     - Closed. The circuit change brings the schematic to 3.481 uArms at slow_hot with every binding
       and own row held but startup_inmos_margin, which was unmet before ("clump: TIS design", sections
       "Winning back the noise margin" and "Figures of the schematic"). Issue 17 redrew Q0 with a VSS track
       between its base tracks (0.76 fF from INP to INN, 4.50 fF before) and R_F with its sides apart
       (0.020 fF between them, 10.64 fF before). Its design run (``make drawn``) with both cells extracted
       and Q0's wiring resistance by hand meets every binding row and the own rows of the ac, noise, dc and
       loop benches at every corner, with 3.694 uArms and 30.44 GHz at slow_hot and 1.50 dB of peaking at
       fast_hot ("clump: TIS design", section "Q0 and R_F drawn for the input node").
   * - L2
     - Limits set net by net add up. With 5 fF on each input, 2 Ohm in each base path and 1 Ohm in each
       emitter path, each inside its own limit, they give 4.034 uArms together.
     - high: noise row
     - The room is allocated once, in one table, and one run with every allocated parasitic in place at once
       meets every row at every corner.
     - That run, in "clump: TIS design".
     - Closed on the schematic. The table gives each budgeted net its share; ``make alloc`` puts every share
       in place at once and meets every binding row and the own rows of the ac, noise, dc and loop benches at
       every corner (3.692 uArms and 27.84 GHz at slow_hot); the stretch row peaking is missed (2.54 dB at
       fast_hot) ("clump: TIS design", section "The layout allocation"). The drawn cells are held to it as
       they are drawn. tis_q0 and tis_rf as redrawn in issue 17 meet every line of it but INP and INN to
       VSS, where the two cells alone take more than the 10 fF of the whole input node
       (todo:design/input_node_share).
   * - L3
     - The planned own check for npn13G2 wire resistance only printed a change. An extracted block at
       3.949 uArms passes while its true figure with the base and emitter wiring is 4.034 uArms. Signoff's own
       ``extracted`` option can carry the resistances.
     - high: a row counted met when it is not
     - The block is signed off on signoff's extraction plus the npn13G2 wiring resistors summed from the
       drawing, named as the cell's ``extracted``. A 'tool:' row is written only if signoff refuses it.
     - The script's test against a second hand sum. ``signoff run`` on that netlist.
     - Open. The script that adds the npn13G2 wiring resistors does not exist, and the block is not drawn.
   * - L4
     - Every [[fault]] names a ROW/schematic item, and three patches touch only schematics. Once the block is
       drawn those items are gone, the rows run on the unpatched layout, and the Vref fault catches nothing.
     - high: the faults check fails
     - Each fault is planted in the drawn source, its build rebuilds the block, and it names the spec item
       without /schematic. The change lands in the commit that lays out the block.
     - The faults check of ``signoff run`` on the first laid-out block.
     - Open. The faults still name ROW/schematic items, and the block is not drawn.
   * - C1
     - Second review, case 1, found by reading the plan and the specification. The IDCC loop's stability was
       planned at one PD current, but M1's gm, and with it the IDCC loop gain, rises with the current M1
       absorbs (from I_D,M1 alone to I_D,M1 + 2 mA). The case holds, and more than it said. An sg13_lv_nmos
       sink (W 40 um, L 0.5 um) has 9.7 times the gm at 2.05 mA as at 50 uA (tt), against the square law's
       6.4, and at 150 uA bias the lit side's loop gain rises 4.7 times ("clump: TIS design", section "IDCC
       loop gain over PD current (review case 1)", benches/char/nmos_m1_gm.sp).
     - high: phase margin not checked where the loop gain is highest
     - The loop bench runs 0, 1 and 2 mA at every corner, in both modes.
     - The loop bench at every corner (own rows pm_tis and pm_idcc) and tran_settle's 2 mA step, in
       ``signoff run``.
     - Closed on the schematic. In the run that closes the issue "Win back the noise margin" the least margins are pm_tis 64.49 deg
       (fast_hot, the TIS loop at 0 mA) and pm_idcc 56.33 deg (fast_cold, the IDCC's differential loop at
       2 mA); in the issue-11 closing run they were 51.04 and 49.71 deg, common mode at 2 mA. tran_settle's
       2 mA step on INP alone leaves 1.33 mV at worst (residual, slow_hot) but overloads the block on its way (todo:design/step_overload,
       and "clump: TIS design", section "The IDCC in the time domain"). The rows pm_tis and pm_idcc stand
       on signoff/pending until the block is drawn.
   * - C2
     - Second review, case 2, found by reading the plan and the specification. The locked row offset_mc runs
       its 40 samples at tt only, while M1's bias margin of equation (1) is least at another corner. The case
       holds. The plan's dividers cut M1 off at slow_cold with no mismatch at all. With a constant-sink Vref
       the least margin is still at slow_cold (28.3 mV against 43.0 mV at tt), where 20 mV leaves 26 uA, under
       idm1_min ("clump: TIS design", section "I_D,M1 margin at the corners (review case 2)",
       benches/char/vref_eq1.sp, equation (1) with ideal currents, not the TIS).
     - high: no mismatch run at the corner of least I_D,M1 margin
     - The own row offset_mc_corners runs the same 40 samples at the other four corners with the same
       limits, and the stretch row idm1_min_mc prints I_D,M1 under the same samples.
     - The rows offset_mc_corners and idm1_min_mc in ``signoff run``.
     - Closed on the schematic. offset_mc_corners reads at worst 7.23 mV (fast_cold, dark) and idm1_min_mc
       a mean - 3 sigma of 135.7 uA at slow_cold in the run that closes the issue "Win back the noise margin"
       ("clump: TIS design", section "Mismatch at every corner"); the issue-11 closing run gave -5.61 mV and
       48.6 uA, 1.4 uA under 50 uA. offset_mc_corners stands on signoff/pending until the
       block is drawn.
   * - N1
     - Review of the plan for the rest of the block. The stretch rows bw_40 (33.28 GHz at slow_hot, 35.77 at
       slow_cold) and m1_noise (12.7 to 23.9 %, every corner) are printed by signoff as missed and listed
       nowhere.
     - medium: a figure not met and not on the list
     - Every unmet row, stretch rows too, has its ``tis:spec:ROW`` row with its worst figure and corner.
       signoff judges no item for a stretch row, so a pending row over one would fail signoff as covering
       nothing; those rows give 'tool:' reasons, and benches/unmet.py holds them instead.
     - tests/test_unmet.py (a report with one more unmet stretch row, one more failed item, a met stretch row
       left on the list and a row naming another corner must fail; missing and garbled reports exit 2), and
       tests/test_after_signoff.py on the run's own report.
     - Closed. tis:spec:bw_40 and tis:spec:m1_noise stand on signoff/pending with their worst corners.
   * - N2
     - Review of the plan for the rest of the block. ``clump res ... --w 1`` and ``--w 2`` both write
       res_rppd_ABBA_s4_d1, and ``clump pair ... --nx 2`` writes the Nx = 1 cell's name, so two such files
       read into one layout merge into one wrong cell without a word. The kit's npn13G2 unit cell had one
       name for every Nx as well.
     - high for a user who places two sizes in one block
     - A primitive's default name encodes every parameter that changes its drawing (``base.default_name``
       fed by each primitive's NAME list, a digest of ``--nets``), and each Nx gets its own unit cell
       (npn13G2_nx4).
     - tests/test_names.py: for each primitive, two cells that differ in one parameter at a time get
       different names, equal parameters equal names, and files read into one layout keep every cell.
     - Closed.
   * - N3
     - Found while using the command line. An unknown option is reported as "clump: ..." rather than
       "clump pair: ...", and the kit's PCell library prints "Python package 'psutil' not found!" on
       clump's standard output.
     - low: a user's scripts read clump's output
     - The command's own prefix for every error; the kit's output goes to stderr while it loads.
     - tests/test_cli.py: ``clump pair --bogus 1`` prints exactly one line under "clump pair:", and with
       psutil hidden the standard output is clump's one line.
     - Closed.
   * - B2
     - Review of the plan for the rest of the block. tis_q0's Metal3 VCM strap of 1.2 um (2.4 mA allowed)
       carries the whole tail next to its pin, and each 2 um collector track about 4.4 mA against 4.0.
     - high: a drawn cell fails the kit's current limits
     - The electromigration check (``make em``, clump/em.py) holds every drawn cell to the kit's maximum
       current densities at the dc bench's greatest branch currents over the corners, 2 mA on each input.
       tis_q0 is redrawn for 5.5 mA a side with VCM taken out at the strap's middle.
     - tests/test_em.py (a wire one grid step narrow and a via cluster one cut short fail, one step or cut
       more pass; bodies and npn13G2 units just past their limits; the greatest current either order;
       missing and garbled inputs exit 2). ``make em`` in ``make ci`` on every drawn cell.
     - Closed for tis_q0 (VCM strap 4.868 of 5.5 mA at fast_hot) and tis_rf. tis_m1 fails on its 0.21 um
       source strips (up to 1.199 mA against 0.36 mA) and is on signoff/pending (em:tis_m1) until it is
       redrawn.
   * - B3
     - Review of the plan for the rest of the block. No reflection of an ABBA row maps A onto B, and both of
       tis_q0's bases leave at the row's left end, so the core can't be a mirror image about Q0's centre.
     - high: the core's mirror test and the input node's route
     - Each device brings its base and collector out at its own end of the row (``clump pair --pins
       ends``, the default), VCM at the middle; the core is held to the mirror in its own shapes, the
       groups inside by ``clump check``.
     - tests/test_pair_pins.py (A's pins at the left end, B's at the right, VCM in the middle, A and B with
       equal via counts); the core's mirror test when tis_core is drawn.
     - Partly closed. tis_q0 is drawn so; the mirror test waits for tis_core.
   * - V1
     - RD1 read 35.9 kOhm at tt, not 30: the kit's rhigh card narrows the body and adds its heads.
     - low
     - l = 9.165 um.
     - tests/test_netlists.py, an ngspice operating point at tt.
     - Closed.
