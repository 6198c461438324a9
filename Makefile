#-------------------------------------------------------------------------------
# Makefile  builds, runs and signs off the macro
#-------------------------------------------------------------------------------

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/nutgbandamp.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RTL     := rtl/seq.sv rtl/seq_cosim.sv

.PHONY: all build layout tone test pytest signoff seq_flow density networks crossed clean

#-------------------------------------------------------------------------------
# main job at tt
#-------------------------------------------------------------------------------

all: tone

tone: build
	$(SIGNOFF) sim $(CONFIG) tone --corner tt

#-------------------------------------------------------------------------------
# sources
#-------------------------------------------------------------------------------

build: build/rtl/seq_cosim.vvp

build/rtl/seq_cosim.vvp: $(RTL)
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $(RTL)

#-------------------------------------------------------------------------------
# layout of the noise core
#-------------------------------------------------------------------------------

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: build/layout/ncore.gds

build/layout/ncore.gds: layout/ncore.tcl layout/pcell.py blocks/ncore.spice
	rm -rf build/layout
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/ncore.tcl > build/layout.log 2>&1; \
	  test -s $@ || { tail -20 build/layout.log; exit 1; }

doc/ncore_layout.png: build/layout/ncore.gds layout/png.py
	klayout -zz -rd gds=$< -rd png=$@ -r layout/png.py

#-------------------------------------------------------------------------------
# tests and sign-off
#-------------------------------------------------------------------------------

test: build layout pytest signoff

pytest:
	$(PYTHON) -m pytest -q

signoff: build layout
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

# stock OpenROAD flow of the sequencer, in build/seq_flow
seq_flow:
	flow/seq_flow.sh

#-------------------------------------------------------------------------------
# design sweeps outside CI
#-------------------------------------------------------------------------------

density:
	$(PYTHON) density/chain.py
	$(PYTHON) density/density.py

networks:
	$(PYTHON) density/chain.py --search

# crossed corners, one run of each bench at each
CROSSED_CORNERS := slow_cold_high fast_hot_low hbt_slow_res_fast hbt_fast_res_slow \
                   hbt_slow_res_slow_cap_fast mos_sf_cold mos_fs_hot
CROSSED_BENCHES := sparam noise bias power kick selftest tone
CROSSED_RUNS    := $(foreach corner,$(CROSSED_CORNERS),\
                     $(foreach bench,$(CROSSED_BENCHES),build/crossed/$(bench).$(corner).log))

crossed: $(CROSSED_RUNS)
	@grep -h -E "^(row|[a-z]+ [a-z_]+:)" $(CROSSED_RUNS) > build/crossed/summary.txt || true
	@grep -c "missed\|not measured" build/crossed/summary.txt || true
	@echo "crossed corners: build/crossed/summary.txt"

# A bench that fails at a crossed corner is recorded, not fatal: the log holds
# why. Run without -j, because runs of one bench share their signoff folder.
build/crossed/%.log: build/rtl/seq_cosim.vvp build/layout/ncore.gds crossed/crossed.toml
	@mkdir -p build/crossed
	-$(SIGNOFF) sim crossed/crossed.toml $(word 1,$(subst ., ,$*)) \
	  --corner $(word 2,$(subst ., ,$*)) --samples 0 > $@ 2>&1

clean:
	rm -rf build
