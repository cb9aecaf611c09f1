# Netlists of the clump cells and of the TIS block from their xschem schematics (never from the layout
# generator).
#
#   make -f xschem/netlists.mk                      every cell into build/netlists/CELL.spice, the block into
#                                                   build/netlists/tis.spice
#   make -f xschem/netlists.mk CELLS=tis_q0 BLOCKS= NETLIST_DIR=/tmp/n
#
# The top Makefile includes this file; include it after its own first rule, or this file's
# `netlists` becomes the default goal. Each cell's netlist is a plain `.subckt CELL PINS ... .ends` with
# the pins in the order of xschem/cells/CELL.sym and the kit's device lines (X... npn13G2, X... rppd),
# for ngspice with the kit's model libraries and for LVS; it includes no models and names no
# absolute path. The block's netlist (xschem/tis/tis.sch, pins in the order of tis.sym) is xschem's
# hierarchical one: `.subckt tis` with one X line per cell, then the `.subckt` of every cell it uses.
# A failed run leaves no netlist behind.

NETLISTS_MK := $(lastword $(MAKEFILE_LIST))

# The cells of the TIS, each with a schematic and a symbol in xschem/cells.
TIS_CELLS := tis_ptat tis_bias tis_tail tis_vref tis_q0 tis_q1 tis_rc1 tis_q2 tis_rf tis_m1 tis_rd1 \
	tis_cd1 tis_idcc_amp tis_cf
# NETLIST_CELLS: the cells netlisted; CELLS when set (as on this file's command line), else TIS_CELLS.
# The top Makefile sets NETLIST_CELLS to TIS_CELLS, since its CELLS are the cells with a layout.
CELLS ?= $(TIS_CELLS)
NETLIST_CELLS ?= $(CELLS)
BLOCKS ?= tis
XSCHEM ?= xschem
# The project's xschem folder goes on XSCHEM_LIBRARY_PATH, so that a block names its cells'
# symbols as cells/CELL.sym, with no absolute path in the schematic.
XSCHEM_DIR ?= $(patsubst %/,%,$(dir $(NETLISTS_MK)))
XSCHEM_CELL_DIR ?= $(XSCHEM_DIR)/cells
XSCHEM_BLOCK_DIR ?= $(XSCHEM_DIR)/tis
NETLIST_DIR ?= build/netlists
XSCHEMRC ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

# top_is_subckt: the top level becomes a .subckt whose pins follow CELL.sym (xschem reads the
# symbol beside the schematic). undo_type memory: runs that start together then share no undo
# files under ~/.xschem. lvs_netlist 0 and spiceprefix 1: the kit symbols' simulation format
# (X lines), which ngspice and signoff's LVS read; the kit's lvs_format Q/R lines do not simulate.
# PDK=ihp-sg13g2: the kit's xschemrc reads $PDK, and any other value breaks its start-up.
# The --tcl runs after the kit's xschemrc, which sets XSCHEM_LIBRARY_PATH afresh: append, after it.
XSCHEM_TCL := set undo_type memory; set top_is_subckt 1; set lvs_netlist 0; set spiceprefix 1; \
	append XSCHEM_LIBRARY_PATH :$(abspath $(XSCHEM_DIR))

NETLISTS := $(NETLIST_CELLS:%=$(NETLIST_DIR)/%.spice)
BLOCK_NETLISTS := $(BLOCKS:%=$(NETLIST_DIR)/%.spice)
# A block's netlist holds every cell's: it is remade when any cell's schematic or symbol changes.
BLOCK_CELL_SOURCES := $(wildcard $(XSCHEM_DIR)/cells/*.sch $(XSCHEM_DIR)/cells/*.sym)

# Checks on the written netlist: one `.subckt CELL` (the file's first) with pins, as many .ends as
# .subckt, at least one device, no missing symbol, no model include and no absolute path. In a block's
# netlist, the X lines of its own .subckt name cells: each must be a .subckt of the file, defined once;
# a device's model (an X line of a cell) need not be.
define NETLIST_CHECK_AWK
{ n++ }
/(^|[ \t=])\// { err = err sprintf("  line %d names an absolute path: %s\n", n, $$0) }
/IS MISSING/ { err = err sprintf("  line %d: %s\n", n, $$0) }
/^[ \t]*(\*|$$)/ { next }
{ d = tolower($$1) }
d == ".subckt" { subckts++; if (subckts == 1) first = $$2; if (++defined[$$2] > 1) err = err "  .subckt " $$2 " is defined twice\n"
  if ($$2 == cell) { top++; if (NF < 3) err = err "  .subckt " cell " has no pins\n" }
  inside = $$2; next }
d == ".ends" { ends++; inside = ""; next }
d == ".include" || d == ".inc" || d == ".lib" { err = err sprintf("  line %d includes models: %s\n", n, $$0); next }
d ~ /^[a-z]/ { devices++ }
d ~ /^x/ && inside == cell && block { last = $$NF; if (last !~ /=/) used[last] = n }
END {
  if (top != 1 || first != cell) err = err "  no single .subckt " cell " first in the file\n"
  if (ends != subckts) err = err "  .subckt and .ends do not pair\n"
  if (devices < 1) err = err "  no device line\n"
  for (s in used) if (!(s in defined)) err = err sprintf("  line %d: the block uses %s, which the file does not define\n", used[s], s)
  if (err != "") { printf "%s", err > "/dev/stderr"; exit 1 }
}
endef
export NETLIST_CHECK_AWK

.PHONY: netlists
netlists: $(NETLISTS) $(BLOCK_NETLISTS)

# A missing schematic or symbol gets one line that names it, not make's generic message. Only
# missing files get this rule, so that `make -B` does not try to remake a source.
NETLIST_SOURCES := $(foreach c,$(NETLIST_CELLS),$(XSCHEM_CELL_DIR)/$(c).sch $(XSCHEM_CELL_DIR)/$(c).sym)
NETLIST_SOURCES += $(foreach b,$(BLOCKS),$(XSCHEM_BLOCK_DIR)/$(b).sch $(XSCHEM_BLOCK_DIR)/$(b).sym)
NETLIST_MISSING := $(filter-out $(wildcard $(NETLIST_SOURCES)),$(NETLIST_SOURCES))
ifneq ($(NETLIST_MISSING),)
$(NETLIST_MISSING):
	@echo "netlists: $@ is missing: $(if $(filter $(XSCHEM_BLOCK_DIR)/%,$@),block,cell) $(basename $(notdir $@)) has no $(if $(filter %.sch,$@),schematic,symbol (its pins set the .subckt's order))" >&2; exit 1
endif

# xschem writes into a fresh folder beside the netlist; the netlist replaces the old one only once it
# passes the checks. $< is the schematic, $* the cell or block. The sch_path and sym_path comments
# (a block's netlist has one of each per cell) lose the absolute part of their path.
define NETLIST_RECIPE
	@rm -f '$@'
	@test -f '$(XSCHEMRC)' || { echo "netlists: no kit xschemrc at '$(XSCHEMRC)' (set PDK_ROOT)" >&2; exit 1; }
	@mkdir -p '$(NETLIST_DIR)' "$$HOME/.xschem"  # xschem keeps its state in ~/.xschem, under any HOME
	@tmp=$$(mktemp -d '$(abspath $(NETLIST_DIR))/.$*.XXXXXX') || exit 1; \
	trap 'rm -rf "$$tmp"' EXIT; trap 'exit 1' HUP INT TERM; \
	echo "PDK=ihp-sg13g2 $(XSCHEM) -n -s -q -x -r --rcfile $(XSCHEMRC) --tcl '$(XSCHEM_TCL)' -o $$tmp -N $*.spice $(abspath $<)"; \
	PDK=ihp-sg13g2 $(XSCHEM) -n -s -q -x -r --rcfile '$(XSCHEMRC)' --tcl '$(XSCHEM_TCL)' \
	  -o "$$tmp" -N '$*.spice' '$(abspath $<)' </dev/null >"$$tmp/xschem.log" 2>&1; \
	rc=$$?; \
	if [ $$rc -ne 0 ] || grep -q -e 'Tcl_AppInit() error' -e 'Symbol not found' -e 'unable to open' "$$tmp/xschem.log"; then \
	  sed 's/^/  xschem: /' "$$tmp/xschem.log" >&2; \
	  echo "netlists: xschem failed on $< (exit status $$rc); no netlist written" >&2; exit 1; \
	fi; \
	if [ ! -s "$$tmp/$*.spice" ]; then echo "netlists: xschem wrote no netlist for $<" >&2; exit 1; fi; \
	sed -e 's|^\(\*\* s[cy][hm]_path: \)$(CURDIR)/|\1|' -e 's|^\(\*\* s[cy][hm]_path: \)/.*/|\1|' \
	  "$$tmp/$*.spice" >"$$tmp/clean" || exit 1; \
	awk -v cell='$*' -v block='$(if $(filter $@,$(BLOCK_NETLISTS)),1)' "$$NETLIST_CHECK_AWK" "$$tmp/clean" || { echo "netlists: $< gave no usable .subckt $*; no netlist written" >&2; exit 1; }; \
	mv "$$tmp/clean" '$@'
endef

$(NETLISTS): $(NETLIST_DIR)/%.spice: $(XSCHEM_CELL_DIR)/%.sch $(XSCHEM_CELL_DIR)/%.sym $(NETLISTS_MK)
	$(NETLIST_RECIPE)

$(BLOCK_NETLISTS): $(NETLIST_DIR)/%.spice: $(XSCHEM_BLOCK_DIR)/%.sch $(XSCHEM_BLOCK_DIR)/%.sym $(BLOCK_CELL_SOURCES) $(NETLISTS_MK)
	$(NETLIST_RECIPE)
