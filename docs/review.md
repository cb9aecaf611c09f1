# Review table

One row per finding of the plan's design review ("clump: design review of the plan"), with the test or run
that closes it and its state today. A finding is closed only by the named test or run, passed; "open"
means that the part it guards is not built yet, and its row on signoff/pending says so.

| id | finding | closed by | state |
|---|---|---|---|
| R1 | M1 and other inner devices read by name after extraction | the dc command bench's own tests (a netlist with M1 renumbered passes, one with no MOS on INP fails); the first post-layout `signoff run` | partly: benches/dc.py finds M1, Q0's tail, the PTAT core and every npn13G2 and MOS by their nets; tests/test_dc_bench.py passes a flat copy with M1 renumbered X17 on a split INP net (same figures within 0.1%) and fails a netlist with no NMOS on INP; the post-layout run waits for the block's layout (todo:cell/tis) |
| R2 | the loop bench has nowhere to insert its probe | the loop bench on the schematic and the extracted netlist at every corner; a netlist without the cut net fails | closed on the schematic: benches/loop.py cuts a copy of the netlist at the Q0 bases and the M1 gates, found by their nets, hierarchical or flat (tests/test_loop_bench.py; a netlist without Q0 or M1 on an input fails); own rows pm_tis (least 51.04 deg) and pm_idcc (least 49.71 deg), both fast_cold, in the issue-11 closing `signoff run`; open after extraction (todo:cell/tis) |
| R3 | the centroid rule fails ABBAAB and any odd count per device | pattern.py reports each pattern's own offset: tests/test_pattern.py (ABBA 0, ABBAAB a third of a pitch, each against a hand calculation; ABBABAAB and its half ABBA centred); the audit cases of `clump check` | partly: the pattern half is built and its tests pass; the audit is open (todo:audit) |
| R4 | equation (1) spreads I_D,M1 over the corners | dc bench at all five corners; docs/design.md's table of I_D,M1 and IDD at slow_cold and fast_hot | closed on the schematic: `signoff run` of the issue-11 closing commit (Q0 of Nx=3), I_D,M1 120.3 uA (slow_cold) to 396.4 uA (fast_hot), IDD 6.28 to 13.53 mA (docs/design.md, "Figures of the schematic"; issue 10's Nx=2 run: 79.7 to 321.4 uA, 6.2 to 13.38 mA); open after extraction (todo:cell/tis) |
| R5 | headroom at slow_cold leaves the tail no voltage | dc bench at slow_cold with the tail device's region printed; all rows at slow_cold | closed on the schematic: the dc bench prints tail_sat_mv, the tail's VDS - VDSAT; own row tail_saturation, least 96.1 mV (slow_hot), 161.5 mV at slow_cold, every other row met at slow_cold (issue-11 closing run); open after extraction |
| R6 | vref_tap_moved can leave every item of spec:offset passing | `signoff run`'s faults check with both entries | closed: faults vref_tap_moved_offset (spec:offset/schematic) and vref_tap_moved_idm1 (spec:idm1_min/schematic) both caught, faults 4 of 4 in the same run; the offset entry catches too, at the PD pairs where the cut-off sink on the dark side cannot be replaced |
| R7 | equations (8)-(12) cannot match an ideal circuit within 0.1 dB | the analysis tests with a planted factor of 2 and a swap | open: todo:analysis/equations |
| R8 | the paper's transient at picosecond steps cannot finish in CI | CI time written in each closing note; tran_settle at about 8,000 points | closed for tran_settle: 8,001 points over 80 us with 100 ps edges, 23 s of wall time at tt in the issue-11 closing run (8 runs at once on 8 cores); the PAM-4 window stays outside CI (todo:make/tran-pam4); CI time is written in each closing note |
| R9 | make ci runs tests before what they read exists | `.ci/run` green on a clean clone with an empty HOME; the Makefile's `ci` runs unit tests, builds, `signoff run`, the tests that read its report, then the pending list | closed for what exists: see the closing note of the run that made it |
| R10 | one kit LVS deck run per device size overruns CI | the proof tests' run time, one deck run per kind | open: todo:proof/devices |
| R11 | thin-oxide MOS alone does not fit the 2.5 V rail | dc bench at all corners printing mos_margin_mv; a planted lv trim switch fails it | closed on the schematic: own rows mos_margin (least 134.2 mV, fast_cold) and mos_margin_trim (trim code 11111, VDD on the switches' gates); fault lv_trim_switch caught by mos_margin_trim (same run); the cards' VDB and VSB limit of 1.6 V holds for hv too, and is held (docs/design.md, "The circuit") |

## Findings of the review of the bias decisions

| id | finding | closed by | state |
|---|---|---|---|
| F1 | the PTAT core's resistor spread splits the hot corners | the dc and ac benches at all five corners on the TIS schematic; the sizing table in docs/design.md; the ideal-bias sketch re-run at slow_hot with the spread current | closed on the schematic: benches/char/tis_sketch_spread.sp gives units 1.217 apart between fast_hot and slow_hot and 34.8 GHz at slow_hot; the schematic meets idd (13.53 mA at fast_hot) and bw (31.22 GHz at slow_hot) in the `signoff run` of the issue-11 closing commit; open after extraction |
| F2 | start-up with light on has no current path | the start-up bench at all five corners, both ramps | partly: the core starts and the IDCC settles at every corner and ramp (startup_ptat, startup_offset), V(INP) stays within 0.79 V of VDD (startup_vin); the device limits on INP and INN are not held while VDD is under about 1.2 V (startup_inmos_margin, worst -350 mV at slow_cold), unmet and listed on signoff/pending (docs/design.md, "Start-up with the PD current on") |
| F3 | mismatch runs were counted once per sample, not per PD point | the closing notes' timings with core counts | closed: the 400 mismatch runs of offset_mc and offset_mc_corners (and idm1_min_mc's dark samples, which share them) run in every `signoff run`; the whole run took 254 s on 8 cores in the issue-11 closing run, and the closing note gives `.ci/run` on 2 cores |

## Cases of the second review of the plan

Two cases were found by reading the plan and the specification. Each was checked with the shortest run that
shows it (docs/design.md names the deck and figures); the parts they guard are not built yet, so each rule
is written into the part's row on signoff/pending.

| case | what | held for the plan? | rule, and where it stands |
|---|---|---|---|
| 1 | The IDCC loop's stability was planned at one PD current, but M1's gm, and with it the IDCC loop gain, rises with the current M1 absorbs (from I_D,M1 alone to I_D,M1 + 2 mA). | holds, and more than the case said: an sg13_lv_nmos sink (W 40 um, L 0.5 um) has 9.7 times the gm at 2.05 mA as at 50 uA (tt), against the square law's 6.4; at 150 uA bias the lit side's loop gain rises 4.7 times (docs/design.md, "IDCC loop gain over PD current (review case 1)", benches/char/nmos_m1_gm.sp) | closed on the schematic: the loop bench runs 0, 1 and 2 mA at every corner, both modes; the least margins are all at 2 mA, common mode (pm_tis 51.04, pm_idcc 49.71 deg, fast_cold); tran_settle's 2 mA step on INP alone leaves 1.71 mV at worst (residual, slow_hot) but overloads the block on its way (todo:design/step_overload; docs/design.md, "The IDCC in the time domain") |
| 2 | The locked row offset_mc runs its 40 samples at tt only, while M1's bias margin of equation (1) is least at another corner. | holds: the plan's dividers cut M1 off at slow_cold with no mismatch at all; with a constant-sink Vref the least margin is still at slow_cold (28.3 mV against 43.0 mV at tt), where 20 mV leaves 26 uA, under idm1_min (docs/design.md, "I_D,M1 margin at the corners (review case 2)", benches/char/vref_eq1.sp; equation (1) with ideal currents, not the TIS) | closed on the schematic: own row offset_mc_corners (40 samples, the other four corners, same limits) least -5.61 mV (slow_hot, 2 mA); the stretch row idm1_min_mc prints I_D,M1 under the same samples, mean - 3 sigma 48.6 uA at slow_cold, 1.4 uA under 50 uA (issue-11 closing run; docs/design.md, "Mismatch at every corner") |
