# Netlists of the clump cells from their xschem schematics (never from the layout generator).
#
#   make -f xschem/netlists.mk                      every cell in CELLS into build/netlists/CELL.spice
#   make -f xschem/netlists.mk CELLS=tis_q0 NETLIST_DIR=/tmp/n
#
# The top Makefile includes this file; include it after its own first rule, or this file's
# `netlists` becomes the default goal. Each netlist is a plain `.subckt CELL PINS ... .ends` with
# the pins in the order of xschem/cells/CELL.sym and the kit's device lines (X... npn13G2, X... rppd),
# for ngspice with the kit's model libraries and for LVS; it includes no models and names no
# absolute path. A failed run leaves no netlist behind.

NETLISTS_MK := $(lastword $(MAKEFILE_LIST))

CELLS ?= tis_q0 tis_rf
XSCHEM ?= xschem
XSCHEM_CELL_DIR ?= xschem/cells
NETLIST_DIR ?= build/netlists
XSCHEMRC ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

# top_is_subckt: the top level becomes a .subckt whose pins follow CELL.sym (xschem reads the
# symbol beside the schematic). undo_type memory: runs that start together then share no undo
# files under ~/.xschem. lvs_netlist 0 and spiceprefix 1: the kit symbols' simulation format
# (X lines), which ngspice and signoff's LVS read; the kit's lvs_format Q/R lines do not simulate.
# PDK=ihp-sg13g2: the kit's xschemrc reads $PDK, and any other value breaks its start-up.
XSCHEM_TCL := set undo_type memory; set top_is_subckt 1; set lvs_netlist 0; set spiceprefix 1

NETLISTS := $(CELLS:%=$(NETLIST_DIR)/%.spice)

# Checks on the written netlist: one `.subckt CELL` with pins, as many .ends as .subckt, at least
# one device, no missing symbol, no model include and no absolute path.
define NETLIST_CHECK_AWK
{ n++ }
/(^|[ \t=])\// { err = err sprintf("  line %d names an absolute path: %s\n", n, $$0) }
/IS MISSING/ { err = err sprintf("  line %d: %s\n", n, $$0) }
/^[ \t]*(\*|$$)/ { next }
{ d = tolower($$1) }
d == ".subckt" { subckts++; if ($$2 == cell) { top++; if (NF < 3) err = err "  .subckt " cell " has no pins\n" } ; next }
d == ".ends" { ends++; next }
d == ".include" || d == ".inc" || d == ".lib" { err = err sprintf("  line %d includes models: %s\n", n, $$0); next }
d ~ /^[a-z]/ { devices++ }
END {
  if (top != 1) err = err "  no single .subckt " cell "\n"
  if (ends != subckts) err = err "  .subckt and .ends do not pair\n"
  if (devices < 1) err = err "  no device line\n"
  if (err != "") { printf "%s", err > "/dev/stderr"; exit 1 }
}
endef
export NETLIST_CHECK_AWK

.PHONY: netlists
netlists: $(NETLISTS)

# A missing schematic or symbol gets one line that names it, not make's generic message. Only
# missing files get this rule, so that `make -B` does not try to remake a source.
NETLIST_SOURCES := $(foreach c,$(CELLS),$(XSCHEM_CELL_DIR)/$(c).sch $(XSCHEM_CELL_DIR)/$(c).sym)
NETLIST_MISSING := $(filter-out $(wildcard $(NETLIST_SOURCES)),$(NETLIST_SOURCES))
ifneq ($(NETLIST_MISSING),)
$(NETLIST_MISSING):
	@echo "netlists: $@ is missing: cell $(basename $(notdir $@)) has no $(if $(filter %.sch,$@),schematic,symbol (its pins set the .subckt's order))" >&2; exit 1
endif

$(NETLISTS): $(NETLIST_DIR)/%.spice: $(XSCHEM_CELL_DIR)/%.sch $(XSCHEM_CELL_DIR)/%.sym $(NETLISTS_MK)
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
	sed -e 's|^\(\*\* sch_path: \)$(CURDIR)/|\1|' -e 's|^\(\*\* sch_path: \)/.*/|\1|' \
	  "$$tmp/$*.spice" >"$$tmp/clean" || exit 1; \
	awk -v cell='$*' "$$NETLIST_CHECK_AWK" "$$tmp/clean" || { echo "netlists: $< gave no usable .subckt $*; no netlist written" >&2; exit 1; }; \
	mv "$$tmp/clean" '$@'
