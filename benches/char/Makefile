# Device characterisation behind "clump: TIS design": runs each deck at its corners in build/runs/char/<corner>/.
# Usage: make -C benches/char -j3          (at most 3 ngspice runs at once; each deck sets num_threads=1)
#        make -C benches/char ../../build/runs/char/tt/npn_ft.log   (one deck at one corner)
# A deck includes corner.inc, which this file writes from the corner table of tis.limits.toml.

PDK_ROOT ?= /opt/pdk
override PDK := ihp-sg13g2
NGSPICE  ?= ngspice
export PDK_ROOT PDK

RUN     := ../../build/runs/char
CORNERS := tt slow_hot fast_cold slow_cold fast_hot

# corner: process hbt/res/cap vdd temp
tt_def        := mos_tt hbt_typ res_typ cap_typ 2.5   27
slow_hot_def  := mos_ss hbt_wcs res_wcs cap_wcs 2.375 125
fast_cold_def := mos_ff hbt_bcs res_bcs cap_bcs 2.625 -40
slow_cold_def := mos_ss hbt_wcs res_wcs cap_wcs 2.375 -40
fast_hot_def  := mos_ff hbt_bcs res_bcs cap_bcs 2.625 125

# decks run at every corner, and decks run at tt only
ALL_DECKS := npn_vbe npn_q0_units rppd_seg vref_eq1 nmos_tail nmos_m1_gm nmos_m1_hv tis_sketch_ac tis_sketch_spread
TT_DECKS  := npn_ft

LOGS := $(foreach c,$(CORNERS),$(foreach d,$(ALL_DECKS),$(RUN)/$(c)/$(d).log)) \
        $(foreach d,$(TT_DECKS),$(RUN)/tt/$(d).log)

all: $(LOGS)
	@grep -H '^[a-z0-9_.]* = ' $(LOGS) | sed 's|$(RUN)/||' > $(RUN)/figures.txt
	@echo "figures: $(RUN)/figures.txt"

$(RUN)/%/corner.inc:
	@mkdir -p $(@D)
	@cp $(PDK_ROOT)/$(PDK)/libs.tech/ngspice/.spiceinit $(@D)/.spiceinit
	@set -- $($(notdir $(@D))_def); { \
	  echo "* corner $(notdir $(@D))"; \
	  echo ".lib cornerMOSlv.lib $$1"; \
	  echo ".lib cornerMOShv.lib $$1"; \
	  echo ".lib cornerHBT.lib $$2"; \
	  echo ".lib cornerRES.lib $$3"; \
	  echo ".lib cornerCAP.lib $$4"; \
	  echo ".param vdd=$$5"; \
	  echo ".temp $$6"; \
	  echo ".param corner_temp_c=$$6"; \
	  echo ".csparam corner_vdd=$$5"; \
	  echo ".csparam corner_temp=$$6"; \
	} > $@

.SECONDARY:
.SECONDEXPANSION:
$(RUN)/%.log: $$(notdir $$*).sp $(RUN)/$$(dir $$*)corner.inc
	cp $< $(RUN)/$(dir $*)
	cd $(RUN)/$(dir $*) && $(NGSPICE) -b $(notdir $<) > $(notdir $@) 2>&1 || { tail -20 $(notdir $@); exit 1; }
	@! grep -qi '^error\|fatal' $@ || { grep -i '^error\|fatal' $@; exit 1; }

clean:
	rm -rf $(RUN)

.PHONY: all clean
