# clump: builds the TIS cells from source and signs them off.
#   make tis   every layout and netlist, then signoff run
#   make ci    unit tests, builds, clump check on the built cells, the proof of the own devices, signoff
#              run, the electromigration check (make em), the tests that read its report, then the pending
#              list
#   make analysis   the paper's equations against ngspice, on the last signoff run

PYTHON ?= python3
CLUMP  ?= $(PYTHON) -m clump
SIGNOFF ?= signoff
CELLS  := tis_q0 tis_rf tis_m1 tis_cf tis_cd1
# Every cell of the TIS has a schematic (TIS_CELLS, listed in xschem/netlists.mk); CELLS above are those
# with a layout generator.
NETLIST_CELLS = $(TIS_CELLS)
GDS    := $(CELLS:%=build/gds/%.gds)
# The primitives as the README shows them ("Using the library"), signed off in the same `signoff run`: each
# command writes build/CELL.gds and, as its schematic, the subcircuit build/CELL.spice. tests/test_readme.py
# holds these commands equal to the README's.
README_PAIR := pair --dev npn13G2 --units 4 --pattern ABBA --dummies 1 --ring ptap
README_RES  := res --dev rppd --segments 6 --pattern ABBAAB --dummies 2
README_MIRROR := mirror --dev sg13_lv_nmos --ratio 1:4 --centroid
README_CAP  := cap --dev cap_cmim --array 2x2 --shield metal1
README_GDS  := build/pair_npn13G2_ABBA_u4_d1_ptap_nx1_shvss_ends_ic1.gds build/res_rppd_ABBAAB_s6_d2_ptap_w2_l1_room0.gds build/mirror_sg13_lv_nmos_1x4_cc_w2_l0p5_ng2_d1_ptap.gds build/cap_cap_cmim_2x2_1x1_w5_l5_d0_metal1_VSS.gds
SRC    := $(wildcard clump/*.py clump/*/*.py)

.PHONY: all cells netlists tis test test-deck test-after-signoff signoff pending ci clean alloc drawn proof analysis check em
all: tis

cells: $(GDS) $(README_GDS)

build/pair_npn13G2_ABBA_u4_d1_ptap_nx1_shvss_ends_ic1.gds: $(SRC) Makefile
	$(CLUMP) $(README_PAIR)

build/res_rppd_ABBAAB_s6_d2_ptap_w2_l1_room0.gds: $(SRC) Makefile
	$(CLUMP) $(README_RES)

build/mirror_sg13_lv_nmos_1x4_cc_w2_l0p5_ng2_d1_ptap.gds: $(SRC) Makefile
	$(CLUMP) $(README_MIRROR)

build/cap_cap_cmim_2x2_1x1_w5_l5_d0_metal1_VSS.gds: $(SRC) Makefile
	$(CLUMP) $(README_CAP)

# Q0: ABBA with one dummy a side, a ptap ring and the VSS shield between the base tracks; two npn13G2 units
# of Nx=4 a side, each side's pins at its own end of the row and VCM in the middle, the collector wiring
# and emitter strap sized for 5.5 mA a side (4.87 mA at fast_hot with 2 mA on each input) ("clump: TIS
# design", sections "Q0 pair", "Winning back the noise margin" and "Q0 redrawn to its currents")
Q0_IC ?= 5.5
build/gds/tis_q0.gds: $(SRC) Makefile
	$(CLUMP) pair --dev npn13G2 --units 4 --pattern ABBA --dummies 1 --ring ptap --nx 4 --ic $(Q0_IC) \
	    --cell tis_q0 --nets CA=CP,CB=CN,BA=INP,BB=INN,E=VCM -o $@

# R_F of both sides: four rppd segments a side, the sides apart with a dummy on VSS between them, two
# dummies at each end and a ptap ring; the inputs sit at the row's ends and the outputs either side of the
# middle dummy. The five trim switches a side stand in the band above each side's pins ("clump: TIS
# design", sections "R_F array" and "Q0 and R_F drawn for the input node").
build/gds/tis_rf.gds: layout/tis_rf.py $(SRC) Makefile
	$(PYTHON) layout/tis_rf.py $@

# M1: the two IDCC sinks, sg13_hv_nmos W 24 um, L 0.45 um, 4 fingers each, with one-finger dummies and a
# ptap ring, each side's drain strips joined on Metal2 just below the Activ ("clump: TIS design", section
# "M1 drawn for the input node")
build/gds/tis_m1.gds: layout/tis_m1.py $(SRC) Makefile
	$(PYTHON) layout/tis_m1.py $@

# C_F: one cap_cmim of 1.2 um x 1.2 um a side, top plate on the input, bottom plate on the output ("clump:
# TIS design", section "C_F and CD1 drawn")
build/gds/tis_cf.gds: layout/tis_cf.py $(SRC) Makefile
	$(PYTHON) layout/tis_cf.py $@

# CD1: two cap_cmim units of 25.455 um a side, BA/AB, bottom plates on VDD ("clump: TIS design", section
# "C_F and CD1 drawn")
build/gds/tis_cd1.gds: layout/tis_cd1.py $(SRC) Makefile
	$(PYTHON) layout/tis_cd1.py $@

include xschem/netlists.mk

# `clump check` on every built cell that a primitive declares: its ring, shield, centroids and dummies.
# tis_m1 and tis_cf are left out. Their scripts place devices from clump/devices without a primitive, so
# they declare no group for the audit to hold them to, and `clump check` would stop on them with exit 2.
# tis_cf holds one capacitor a side and nothing to match. tis_m1's ring and dummies go unaudited until it
# is drawn with a declaration (todo:audit/tis_m1 on the pending list).
CHECKED := build/gds/tis_q0.gds build/gds/tis_rf.gds build/gds/tis_cd1.gds $(README_GDS)
check: $(CHECKED)
	@status=0; for gds in $(CHECKED); do $(CLUMP) check $$gds || status=1; done; exit $$status

tis: cells netlists signoff

signoff: cells netlists
	$(SIGNOFF) run signoff/tis.toml

test:
	$(PYTHON) -m pytest -q -m "not signoff and not deck" tests

test-deck:
	$(PYTHON) -m pytest -q -m deck tests

test-after-signoff:
	$(PYTHON) -m pytest -q -m signoff tests

# Design run of the layout allocation ("clump: TIS design", section "The layout allocation"): the block's
# schematic netlist with every allocated parasitic in place, simulated in a scratch copy of the project.
# Not a sign-off, and not part of `make ci`.
ALLOC_BENCHES ?= ac noise dc loop
alloc: netlists
	rm -rf build/alloc
	mkdir -p build/alloc/build/netlists
	cp -r signoff benches build/alloc/
	cp build/netlists/*.spice build/alloc/build/netlists/
	$(PYTHON) benches/alloc.py build/netlists/tis.spice build/alloc/build/netlists/tis.spice
	cd build/alloc && $(SIGNOFF) sim signoff/tis.toml $(ALLOC_BENCHES) --schematic

# Design run of the drawn cells ("clump: TIS design", section "Q0 and R_F drawn for the input node"): the
# block's schematic netlist with the extraction of every cell in CELLS in place of its schematic, and Q0's
# wiring resistance by hand (`benches/drawn.py`), simulated in a scratch copy of the project. Not a
# sign-off, and not part of `make ci`.
DRAWN_BENCHES ?= ac noise dc loop
drawn: cells netlists
	rm -rf build/drawn
	mkdir -p build/drawn/build/netlists
	cp -r signoff benches build/drawn/
	cp build/netlists/*.spice build/drawn/build/netlists/
	$(SIGNOFF) extract signoff/tis.toml $(CELLS) --out build/drawn/extract --to build/drawn/extracted
	$(PYTHON) benches/drawn.py build/netlists/tis.spice build/drawn/build/netlists/tis.spice \
	    $(CELLS:%=build/drawn/extracted/%.spice)
	cd build/drawn && $(SIGNOFF) sim signoff/tis.toml $(DRAWN_BENCHES) --schematic

# The paper's equations (1) and (7) to (12) against ngspice ("clump: TIS design", section "The paper's
# equations against ngspice"): reads the last `signoff run` (ANALYSIS_RUN) and runs its own decks in
# build/analysis. Not part of `signoff run` or `make ci`; the tests of analysis/ are.
ANALYSIS_RUN ?= build/signoff/tis
analysis:
	$(PYTHON) analysis/study.py --run $(ANALYSIS_RUN) --out build/analysis

# The proof of the own devices: each kind's sizes (tests/cases/proof_sizes.csv) drawn beside the kit's
# PCells and extracted in one run of the kit's KLayout LVS deck; results in build/proof/KIND/pairs.txt.
PROOF_KINDS := rppd sg13_lv_nmos sg13_lv_pmos sg13_hv_nmos sg13_hv_pmos cap_cmim
proof: $(PROOF_KINDS:%=proof-%)

proof-%:
	$(PYTHON) -m clump.proof $* --table tests/cases/proof_sizes.csv --run-dir build/proof/$*

# The electromigration check (clump: architecture, decision 5; clump/em.py): every drawn cell's wires, vias,
# resistor bodies and npn13G2 units against the kit's current limits, at the greatest current of each branch
# over the five corners of the last signoff run's dc folders (EM_RUN) at ipdp = ipdn = 2 mA. Each cell's nets
# are declared in signoff/em.toml. A failing cell fails this target unless signoff/pending holds a row
# em:CELL, and such a row for a cell that passes fails it too.
EM_RUN ?= build/signoff/tis
em: $(GDS)
	$(PYTHON) -m clump.em --decl signoff/em.toml --run $(EM_RUN) --pending signoff/pending $(GDS)

pending:
	@echo "signoff/pending: what is not met or not built yet"
	@cat signoff/pending

ci:
	$(MAKE) test
	$(MAKE) cells netlists
	$(MAKE) check
	$(MAKE) proof
	$(MAKE) test-deck
	$(MAKE) signoff
	$(MAKE) em
	$(MAKE) test-after-signoff
	$(MAKE) pending

clean:
	rm -rf build/gds build/netlists build/signoff build/alloc build/drawn build/proof build/analysis $(README_GDS) $(README_GDS:.gds=.spice)
