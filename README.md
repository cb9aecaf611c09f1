# clump

clump (Common Layout Units for Matched Pairs) is a Python library of layout primitives for the IHP SG13G2
process, drawn with klayout.db, each with an xschem schematic. Its first customer is the TIS: the fully
differential shunt-feedback TIA input stage with input DC current cancellation (IDCC) of the paper "A 160
Gb/s PAM-4 optical receiver using a fully differential transimpedance amplifier in SiGe BiCMOS", section
III-A, drawn whole from clump cells. Its specification is `signoff/tis.limits.toml`.

## Set-up and the two commands

On a machine with the tools below, two commands do all the set-up and work:

    make tis      # every layout and netlist from source, then `signoff run signoff/tis.toml`
    make ci       # what CI runs: unit tests, builds, `clump check` on the built cells, `signoff run`,
                  # the tests that read its results, then the pending list (signoff/pending)

`bash .ci/run` installs the Python packages (klayout in the kit's 0.30 series, sympy, pytest, clump itself) into
build/venv, checks the tools, and calls `make ci`.

## Tools the project needs

- `signoff`, the project's sign-off command (DRC, LVS, PEX, LEF, spec, faults, lock). Only its last line
  `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means every failing item is on signoff/pending.
- The IHP SG13G2 0.3.0 kit under `$PDK_ROOT/ihp-sg13g2`: its KLayout PCell library (npn13G2), its xschem
  symbols and xschemrc, its ngspice models.
- KLayout (the `klayout` Python module, 0.30 series), xschem, ngspice 45, Magic and Netgen (run by signoff).

## Using the library

    clump pair --dev npn13G2 --units 4 --pattern ABBA --dummies 1 --ring ptap
    clump res --dev rppd --segments 6 --pattern ABBAAB --dummies 2
    clump mirror --dev sg13_lv_nmos --ratio 1:4 --centroid
    clump cap --dev cap_cmim --array 2x2 --shield metal1
    clump check build/pair_npn13G2_ABBA_u4_d1_ptap_nx1_shvss_ends_ic1.gds

The first four each write a GDS under build/ named after its cell (here
build/pair_npn13G2_ABBA_u4_d1_ptap_nx1_shvss_ends_ic1.gds, build/res_rppd_ABBAAB_s6_d2_ptap_w2_l1_room0.gds,
build/mirror_sg13_lv_nmos_1x4_cc_w2_l0p5_ng2_d1_ptap.gds and build/cap_cap_cmim_2x2_1x1_w5_l5_d0_metal1_VSS.gds;
`-o FILE.gds` writes elsewhere) and, beside it, the SPICE subcircuit as drawn, whose net names differ even
when case is ignored. The default name of the cell, the file and the subcircuit holds every parameter that
changes the drawing, so two different drawings never share a name (cells of one name read from two files
would merge into one): for a pair dev, pattern, `u` units, `d` dummies, ring, `nx` and `sh` shield; for
res dev, pattern, `s` segments, `d` dummies, ring, `w`, `l` and `room`; for a mirror dev, ratio, `cc` or
`row`, `w`, `l`, `ng`, `d` dummies and ring; for a cap dev, array, ratio, `w`, `l`, `d` dummies, shield and
shield net. Lengths are in um with `p` for the point (`--l 0.96` is `l0p96`). `--nets` renames the pins,
so it adds `_n` and a digest of the renaming (eight hex digits) at the end. `--cell NAME` names the cell
(and the default file) as given instead. The unit cells inside are named by their own parameters too
(npn13G2_nx4, rppd_w2p0_l1p0), so files of different primitives read into one layout share no cell that
differs.
`python -m clump` runs the same command. These commands are cells of `signoff run` too (DRC, LVS against
the subcircuit they write, PEX), and every primitive added later joins them in the form this section shows.

Bad input gets one line on stderr naming the parameter, exit status 2, and no file. A numeric flag outside
its range below, or one that is not a number (nan and inf included), is bad input:

| flag | command | range |
| --- | --- | --- |
| `--units` | pair | 2 to 256 |
| `--nx` | pair | 1 to 10, as the kit's npn13G2 takes it |
| `--ic` | pair | 0.01 to 50 mA |
| `--segments` | res | 1 to 256 |
| `--dummies` | pair, res, mirror | 0 to 16 at each end of a row |
| `--w`, `--l` | res | 0.5 to 1000 um, on the 5 nm grid |
| `--room` | res | 0 to 100 um, on the 5 nm grid |
| `--ratio` | mirror | two or more positive whole numbers, 256 units at most in all |
| `--w` | mirror | fingers (`--w` / `--ng`) from 0.15 um (hv 0.3 um) to 100 um, on the 5 nm grid |
| `--l` | mirror | from 0.13 um (sg13_hv_nmos 0.45 um, sg13_hv_pmos 0.4 um) to 100 um, on the 5 nm grid |
| `--ng` | mirror | 1 to 100 |
| `--array` | cap | rows `x` columns, 2 to 256 units in all |
| `--ratio` | cap | two or more positive whole numbers whose sum divides the array's unit count |
| `--w`, `--l` | cap | as the cap_cmim unit takes them (below), and with a shield `--l` at most 24.8 um |
| `--dummies` | cap | 0 to 16 rings of dummy units around the array |

The least rppd width and length are the layout rules' Rppd.a and Rppd.e. The rules set no greatest, so we
use the kit's own limit for its rppd PCell (1 mm). The MOS limits are the kit's PCell minimums and ten times
its 10 um maximum, because the TIS has longer devices. The cap_cmim unit (`clump.devices.cmim.Cmim`) takes
w and l from 1.14 um (MIM.a) to the kit's 1 mm, and a plate of 1.3 to 5625 um² (MIM.f and MIM.g), so
1.14 um x 1.14 um is refused on `--l`. In Python the same checks raise `clump.pattern.ParamError`, whose
`param` names the flag:

    import klayout.db as db
    from clump.primitives.pair import Pair
    layout = db.Layout()
    top = layout.create_cell("top")
    placed = Pair(dev="npn13G2", units=4, pattern="ABBA").place(layout, at=(0, 0))
    placed.pins      # {"CA": ("metal3", Box), ..., "VSS": ("metal1", Box)}

A pattern is a string of device letters (D for a dummy, / between rows); `--dummies N` adds N dummies at
each end of every row. A pair's dummies stand only at the row's ends; a D inside a `clump res` pattern is
a dummy whose heads are tied straight up and down to the ring, so it also screens the resistors on either
side of it (the TIS's R_F is `AAAADBBBB`). A pair with a ring draws a Metal3 track on the ring's net between
its two base tracks (`--shield none` leaves it out), and `clump res --room H` leaves an empty band H um
high inside the ring above the top pins for parts drawn later.

A pair brings each device's base and collector out at its own end of the row: A's pins sit at the left
end, B's at the right end, and the emitter pin in the middle of the emitter strap. A block drawn as a
mirror image about the pair's centre then reaches each device from its own side (`--pins left` puts every
pin at the left end instead). `--ic` is the collector current of one device in mA. The collector tracks,
stubs, pad metal and Via1 cuts and the emitter strap are drawn wide enough for it at the kit's maximum
current densities, and never narrower than the defaults (2 um tracks, 1 um stubs, a 1.2 um strap). The
TIS's Q0 is drawn for 5.5 mA a side with `--nx 4 --ic 5.5` (the Makefile's tis_q0). `clump.pattern.Pattern(...).offset()` gives
a pattern's own centroid offset in pitches: 0 for ABBA, a third of a pitch for ABBAAB.

### Current mirrors

`clump mirror` draws MOS devices of one unit size that share one gate and one source, in the ratio of
their unit counts. `--ratio 1:4` makes device A of one unit and device B of four, and `1:160:8` makes three
devices on one gate, as the TIS's tail needs. Every unit is the same transistor: `--w` is its width over all
of its `--ng` fingers, and `--l` its length (by default 2 um in two fingers, and 0.5 um). `--dev` takes any of
sg13_lv_nmos, sg13_lv_pmos, sg13_hv_nmos and sg13_hv_pmos.

With `--centroid` the units fill the most nearly square grid whose rows they fill exactly, and each device's
units stand in pairs mirrored through the grid's centre, so every device has its centroid there. Where that
grid would be a single row (a prime count of five or more), the units take the smallest grid of two rows or
more instead, and dummies fill its slots farthest from the centre, also in mirrored pairs. A device
with an odd count takes the centre slot, so at most one count may be odd. Without `--centroid` the units
are interleaved in one row in the same way. `--dummies N` places N dummies at each end of every row and,
with `--centroid`, N whole rows of dummies above and below.

| net | what it joins |
| --- | --- |
| `G` | the gates of every unit |
| `S` | the sources of every unit |
| `DA`, `DB`, `DC`, `DE`, ... | the drains of device A, B, C, E, ... (D is the dummy's letter) |
| `VSS` or `VDD` | the ring: the bulk of every unit, and all four terminals of every dummy |

Device A is the reference, but its drain is not tied to the gate. A plain diode-connected mirror joins DA
and G outside the cell; the TIS's tail keeps its replica's drain on a net of its own. An NMOS array gets a
ptap ring on VSS. A PMOS array gets an ntap ring on VDD and one NWell over the array and the ring, and a
ring that does not fit the device is refused. The hv devices get one ThickGateOx over the array and the
ring. S is kept apart from the ring's net (`--nets S=VSS` is refused), so a mirror whose sources sit on
ground must join S to the ring at the level above.

The array is built of row bands, all of one height. Each band holds, from the bottom, a tie strip that runs
into the ring on both sides and keeps every unit within the 20 um latch-up distance ("SG13G2 Layout Rules",
section 7.2), then the row's Metal2 tracks (S nearest the units, then DA, DB, ...), the units, and the row's
gate track above them. Source and drain strips drop to their tracks on Metal1 and the gate pads rise to
theirs, each through one Via1 array, so every unit of a device has the same metals and cuts. Metal3 columns
at the left of the array join the rows of each net and carry the pins. A dummy has its strips and gate pad
joined on Metal1 and taken down to its band's tie strip.

The `clump mirror` command above draws its five units in a 3 x 3 grid, DBD/BAB/DBD: A in the centre, B
on the four sides, dummies in the corners. With one dummy at each end of every row and a row of five dummies
above and below, the array holds 25 slots, 20 of them dummies, in a cell of 744.3 um2. In Python:

    import klayout.db as db
    from clump.primitives.mirror import Mirror
    layout = db.Layout()
    top = layout.create_cell("top")
    placed = Mirror(dev="sg13_lv_nmos", ratio="1:4", centroid=True).place(layout, at=(0, 0))
    placed.pins      # {"G": ("metal3", Box), "S": ..., "DA": ..., "DB": ..., "VSS": ("metal1", Box)}

### Capacitor arrays

`clump cap` draws two or more MIM capacitors from equal cap_cmim units in a grid of `--array ROWSxCOLUMNS`.
`--ratio` gives the capacitors A, B, C, E, ... in units, and the grid holds a whole multiple of it:
`--array 2x4 --ratio 1:3` makes A of two units and B of six, and `--array 2x2 --ratio 1:2` is refused. By
default there are two capacitors of equal size. `--w` and `--l` give each unit's MIM plate, 5 um x 5 um
unless set.

The units form a common centroid. Pairs of slots that mirror each other through the grid's centre go to
one capacitor each, from the centre outward, so every capacitor has its centroid at the centre. A
capacitor with an odd count takes the centre slot, so at most one count may be odd and the grid must have a
centre slot (`--array 2x2 --ratio 1:3` is refused). For example, `--array 3x3 --ratio 1:8` gives
BBB/BAB/BBB.

Every unit's top plate runs on a TopMetal1 stub to a TopMetal2 track through one TopVia2, and its bottom
plate on a Metal5 stub to a TopMetal1 track through four TopVia1, whatever the unit's size. So every unit
of every capacitor has the same metals and cuts. The rows alternate in direction, so the channel between
two rows carries either top-plate tracks or bottom-plate tracks, never both: one track per capacitor for
each of its two rows. The track nearest a row turns from capacitor to capacitor from one row to the next,
so that over the rows each capacitor's track lies next to the units about as often as the others'. Metal5 columns at the left
join the bottom-plate tracks and TopMetal1 columns at the right join the top-plate tracks, and the pins sit
at their lower ends. Every track runs over all the columns of its kind, so each capacitor's wiring crosses
the others' alike.

`--shield metal1` (up to metal4) draws a plate on that metal under the array, on the net `--shield-net`
(VSS by default). It is one strip under each row of units, 2 um wider than the units' Metal5 on every side,
and a spine at the left joins the strips. The channels between the strips stay open. The layout rules ask
for slits in any metal wider than 30 um (Slt.c, "SG13G2 Layout Rules" section 7.3) and allow none under
MIM, so with a shield a unit's plate may be at most 24.8 um long. Metal5 and the metals above it carry
the plates and their wiring, so they can't be the shield.

`--dummies N` places N rings of dummy units around the array. Each dummy has its top plate tied to its
bottom plate through TopVia1 and a via stack from its Metal5 down to the shield, so dummies need a
shield. Nothing but the shield and these stacks is drawn below Metal5.

| net | what it joins |
| --- | --- |
| `AT`, `BT`, `CT`, `ET`, ... | the top plates of capacitor A, B, C, E, ... (pin on TopMetal1) |
| `AB`, `BB`, `CB`, `EB`, ... | the bottom plates of the same capacitors (pin on Metal5) |
| `VSS` or the `--shield-net` | the shield and both plates of every dummy (pin on the shield's metal) |

The subcircuit lists the top plate first on every unit, as the kit's cap_cmim does. The `clump cap`
command above draws A and B of two 5 um x 5 um units each as BA/AB, with no dummies and a Metal1 shield on
VSS, in a cell of 36.3 um x 47.2 um. In signoff's extraction each capacitor's wiring adds 1.49 fF between
its own plates, the same for A and B. In Python:

    import klayout.db as db
    from clump.primitives.cap import Cap
    layout = db.Layout()
    top = layout.create_cell("top")
    placed = Cap(dev="cap_cmim", array="2x2", shield="metal1").place(layout, at=(0, 0))
    placed.pins      # {"AT": ("topmetal1", Box), "AB": ("metal5", Box), ..., "VSS": ("metal1", Box)}

### Checking a layout

Extraction and LVS can't see a ring with a gap or a pattern that is wired right but placed off-centre, so
`clump check FILE.gds` audits what each primitive declares. Every unit instance that a primitive places
carries its group's declaration as GDS properties, because GDS keeps properties on elements and drops
those of a cell:

| key | value | example |
| --- | --- | --- |
| 1 | the unit's letter, D for a dummy | `A` |
| 2 | the whole pattern as placed, dummies included, rows from the top with `/` between them | `DABBAD` |
| 3 | the ring | `ptap`, `ntap` or `none` |
| 4 | the shield: its metal and its form | `metal3 track`, `metal1 plate` or `none` |

The audit takes none of this on trust. It recognises the units by their layers (the npn13G2 emitter
window, a MOS gate over Activ, an rppd body under PolyRes, a MIM plate) and finds their terminal nets with
its own connectivity of the SG13G2 stack (klayout.db's LayoutToNetlist, diffusion split by pSD, the
npn13G2 terminals as the kit's LVS deck derives them, poly outside rppd bodies, the metals and vias up to
TopMetal2, MIM to TopMetal1 through Vmim). A device is the set of units that share its nets (for rppd, the
segments chained through nets other than the ring's). Then each group is held to:

- ring: the Activ outside the units is one closed rectangular annulus with its implant (pSD for ptap,
  NWell and no pSD for ntap) around every unit, the Metal1 strap covers its middle third all the way
  round, and no stretch of it lies more than 0.5 um from a contact;
- shield: a plate is one piece of its metal under every unit, and a track is one piece on the ring's net
  that runs past every unit;
- centroids: each device's drawn centroid lies within one grid step (5 nm) on each axis of the centroid
  that its declared slots give on the grid fitted through all the units. ABBAAB passes as declared, with
  A and B a third of a pitch apart, and so does tis_rf's AAAADBBBB;
- dummies: every D of the pattern holds a unit, and every terminal of it is on the ring's net (or, with no
  ring, the shield's).

A clean file exits 0 with one line. Faults exit 1 with one line each, naming the cell and the place in um,
and a last line with the count and the worst centroid error, for example:

    tis_q0: ptap ring Activ open at (32.925, 9.710) um, a gap of 1.000 um
    tis_q0: centroid of A at (14.835, 0.000) um, where DABBAD puts it at (32.925, 0.000) um: off by -18.090 um in x and 0.000 um in y, 1 unit on its nets where 2 are declared

A file that is not a GDS, is cut short, holds no clump group or carries a declaration that does not parse
exits 2 with one line on stderr. `make check` runs the audit on tis_q0, tis_rf, tis_cd1 and the four
README cells. tis_m1 and tis_cf are drawn by scripts without a primitive and declare nothing, so they are
not audited.

### Currents: the electromigration check

RC extraction and LVS can't see a wire too narrow for its current either, so `make em` (clump/em.py) holds
every wire and via on a current path of each drawn cell to the maximum current densities of the kit's
process specification (section 2.15, 11 years at 105 C: Metal1 1 mA/um with 0.36 mA up to 0.36 um, Metal2
to Metal5 2 mA/um with 0.6 mA up to 0.3 um, TopMetal1 15 and TopMetal2 16 mA/um; a contact 0.3 mA, Via1 to
Via4 0.4 mA, TopVia1 1.4 mA, TopVia2 10 mA a cut), rppd and rhigh bodies to 1.2 and 0.6 mA per um of width
and each npn13G2 unit to 3.5 mA an emitter:

    python -m clump.em --decl signoff/em.toml --run build/signoff/tis [--pending signoff/pending] build/gds/tis_q0.gds ...

The currents are the dc bench's: benches/dc.py writes currents.json in each of its run folders, the
branch currents of the operating point by role (Q0's ic, ib and ie a side, the tail, M1, R_F and the trim
switches a side, and Q1, Q2 and RC1 where the netlist has them), found by nets. The check takes each role's
greatest value over the five corners at ipdp = ipdn = 2 mA and prints the corner. signoff/em.toml gives each
pin-labelled net of a cell its current (roles summed, times a factor) and the terminal kind it leaves
through (npn_c, npn_b, npn_e: the npn13G2 PCell's pads, whose own shapes are not judged; mos: contact
clusters onto source and drain; rppd: contacts onto resistor heads). The current enters at the pin and
splits equally over those terminals (a MOS strip by the gates it serves), and a via cluster carries the sum
of the terminals beyond it. Each piece of metal is split into rectangles that touch along their edges, and
every tap (each cut with its share of its cluster, the pin, an npn13G2 pad, a resistor head's contacts) is
placed on the rectangle it lands on. A rectangle is held to the largest current along its long axis between
its taps over its short side, to the current that crosses it from one long side to the other over the
length across which it flows, and to the current through an edge it shares with a neighbour over that
edge's length. Rectangles in a loop that carries current are held at all the current that enters the loop
(a note says so), while a closed ring that no current leaves carries none. A piece in a loop of via
clusters keeps the net's whole current at its least width. Nets between the segments of a resistor chain
are followed from head to head. A contact bar counts as the contacts that fit in it at the minimum pitch.

It prints one line per net and layer with its tightest piece, one per via kind with its tightest cluster,
the tightest wire and via of each cell, and a `FAIL` line with cell, net, layer and place for each
violation. Exit 0 when everything holds, 1 on a violation, 2 when it can't run (a missing GDS, a missing,
garbled or incomplete currents file or corner, a declared net not drawn, a labelled net or a cell without a
declaration). With `--pending`, a failing cell listed as `em:CELL` on signoff/pending leaves the run open
(`EM OPEN`), and a listed cell that passes fails it. The hot corners (125 C) stand above the figures' 105 C:
the project claims no lifetime there.

## The TIS and its benches

The whole TIS exists as a schematic: one xschem cell per part (`xschem/cells/`) and the block
`xschem/tis/tis.sch` with its symbol `tis.sym` (pins VDD, VSS, INP, INN, OUTP, OUTN, RFT0..RFT4). `make
netlists` writes `build/netlists/tis.spice` and every cell's netlist. Five cells are drawn so far: tis_q0
by a `clump` command in the Makefile, tis_rf (R_F with its trim switches), tis_m1, tis_cf and tis_cd1 by the
scripts in `layout/`.
The block is not drawn yet, so `signoff run` holds its schematic to every row of the specification as the
items ROW/schematic.

The benches are commands that `signoff run` starts at every corner, PD point and mismatch sample
(`benches/dc.py`, `ac.py`, `noise.py`, `loop.py`, `tran_settle.py`, `startup.py`, on `benches/tisrun.py`
and `benches/tisnet.py`; the loop bench cuts its copy of the netlist with `benches/netcut.py`; the PD
fixture is `benches/fixture.sp`). They find the block's devices by their nets, never by name, and reach the
operating point by continuation in PD current ("clump: TIS design", section "Operating points in ngspice"). While
designing, one bench at one corner:

    signoff sim signoff/tis.toml dc --corner slow_cold --at ipdp=2m

Two design runs stand beside `signoff run`; neither is a sign-off or part of `make ci`. `make alloc` runs
a copy of the block's netlist with every parasitic that the layout may add (`benches/alloc.py`), and `make
drawn` one with the extraction of the drawn cells (the Makefile's CELLS) in place of their schematics and
Q0's wiring resistance summed by hand (`benches/drawn.py`). Each runs `signoff sim ... ac noise dc loop
--schematic` in its own copy of the project (build/alloc, build/drawn).

`make analysis` holds the paper's equations (1) and (7) to (12), written in sympy in
`analysis/tis_equations.py`, to ngspice: to an ideal circuit of the paper's Fig. 3, and to the block at its
operating point on the last `signoff run` (build/signoff/tis, or `ANALYSIS_RUN=...`). It writes
build/analysis/analysis.md and takes about 16 s ("clump: TIS design", section "The paper's equations against
ngspice").

## The proof of the own devices

clump draws some devices itself instead of placing the kit's PCells: rppd, the four MOS kinds
(sg13_lv_nmos, sg13_lv_pmos, sg13_hv_nmos, sg13_hv_pmos) and the cap_cmim unit. `make proof` holds each of
them to the kit. For one kind, every size in `tests/cases/proof_sizes.csv` is drawn as a row of one top
cell, with our own device on the left and the kit's PCell of the same parameters on the right. The kit's
KLayout LVS deck then extracts that cell once, in deep mode and netlist only. We run it without
simplification, so every finger stays a device of its own and the fingers can be counted. Every piece of
terminal metal (Metal1, or Metal5 and TopMetal1 for cap_cmim) carries a label naming its row and side (for
example `r3_own_0`), so each extracted device is matched to its row by position and never by the order of
the netlist. Both devices of a row must have the same device class, W, L and number of fingers (w, l and b
for rppd, w and l for cap_cmim). A size on which they differ stays in the table, with its reason in the
`miss` column. One kind at a time:

    python -m clump.proof rppd        # results in build/proof/rppd/pairs.txt

| exit | meaning |
| --- | --- |
| 0 | every pair agrees, or differs only on a row listed as a miss |
| 1 | a pair differs (one line on stderr for each difference) |
| 2 | the proof could not run: no klayout on PATH, a deck failure, a netlist line it can't read, or a device of an unlisted row missing from the extraction |

The deck takes 6 to 11 s per kind, so `make proof` runs in about a minute. The tests that run the deck are
marked `deck`, so `make test` leaves them out and `make test-deck` runs them. Both are part of `make ci`,
as is `make proof`.

## Layout of the repository

    clump/        tech.py (layers, rules), devices/ (npn13G2 from the kit, own rppd, MOS and cap_cmim), pattern.py,
                  ring.py, route.py, primitives/ (Pair, Res, Mirror, Cap), audit.py (`clump check`), cli.py
                  and __main__.py (`clump`, `python -m clump`), proof.py (own devices against the kit's PCells)
    xschem/cells/ one schematic per TIS cell; build/netlists/CELL.spice is netlisted from it by xschem
    xschem/tis/   the block's schematic and symbol; build/netlists/tis.spice holds it and every cell
    layout/       tis_m1.py, tis_cf.py, tis_cd1.py: TIS cells drawn by a script of their own from clump
                  devices and primitives
    benches/      dc.py, ac.py, noise.py, loop.py, tran_settle.py, startup.py (signoff's command benches),
                  tisrun.py, tisnet.py, netcut.py, fixture.sp, rf_dc.py, rf_cap.py, cap_value.py, alloc.py,
                  drawn.py; char/: characterisation decks behind doc/design.md
    analysis/     the paper's equations in sympy (tis_equations.py), the ideal circuit of its Fig. 3
                  (ideal_tis.sp), and `make analysis` (study.py) that holds them to ngspice
    signoff/      tis.toml (the configuration), tis.limits.toml (the locked specification), pending
    doc/          design.md (hand calculations, sizing, the schematic's figures), design_review.rst (the
                  design review's table)
    tests/        pytest; cases/ (inputs written here), fixtures/ (files from elsewhere), faults/ (patches)

What is not built yet stands in signoff/pending, one row each, with its reason.
