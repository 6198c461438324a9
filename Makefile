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

# signoff 1.6c stops the macro's spec check at the locked out_of_reach
# sentences, so the stand-in judges the rows and faults that it left.
signoff: build layout
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done
	$(PYTHON) signoff/standin.py $(CONFIG) build/signoff/nutgbandamp

# stock OpenROAD flow of the sequencer, in build/seq_flow
seq_flow:
	flow/seq_flow.sh

#-------------------------------------------------------------------------------
# design sweeps outside CI
#-------------------------------------------------------------------------------

density:
	$(PYTHON) density/chain.py
	$(PYTHON) density/density.py
	$(PYTHON) density/junction.py

networks:
	$(PYTHON) density/chain.py --search

# crossed corners, one run of each bench at each
CROSSED_CORNERS := slow_cold_high fast_hot_low hbt_slow_res_fast hbt_fast_res_slow \
                   hbt_slow_res_slow_cap_fast mos_sf_cold mos_fs_hot
CROSSED_BENCHES := sparam noise bias power kick selftest tone loop pd model
CROSSED_RUNS    := $(foreach corner,$(CROSSED_CORNERS),\
                     $(foreach bench,$(CROSSED_BENCHES),build/crossed/$(bench).$(corner).log))

crossed: $(CROSSED_RUNS)
	@grep -h -E "^(row|[a-z]+ [a-z_]+:)" $(CROSSED_RUNS) > build/crossed/summary.txt || true
	@grep -c "missed\|not measured" build/crossed/summary.txt || true
	@echo "crossed corners: build/crossed/summary.txt"

# A bench that fails at a crossed corner is recorded, not fatal: the log holds
# why. Each run has a folder of its own, so make -j can run them side by side.
build/crossed/%.log: build/rtl/seq_cosim.vvp build/layout/ncore.gds crossed/crossed.toml
	@mkdir -p build/crossed
	-$(SIGNOFF) sim crossed/crossed.toml $(word 1,$(subst ., ,$*)) \
	  --corner $(word 2,$(subst ., ,$*)) --samples 0 -j 1 --out build/crossed/$* > $@ 2>&1

#-------------------------------------------------------------------------------
# datasheet: plots, tables and Touchstone files
#-------------------------------------------------------------------------------

# Run without -j: runs of one bench must not overlap, and the tone sweep takes
# two cores itself.
DATASHEET_VALUES  ?= build/signoff/nutgbandamp/spec/values.csv
DATASHEET_SIM     := build/datasheet/sim
DATASHEET_CORNERS := tt slow_cold slow_hot fast_cold
DATASHEET_NOISE   := tt slow_hot
DATASHEET_RUNS    := $(foreach corner,$(DATASHEET_CORNERS),sparam_$(corner)) \
                     $(foreach corner,$(DATASHEET_NOISE),noise_$(corner)) power_tt
DATASHEET_OWN_VALUES = $(foreach run,$(DATASHEET_RUNS),$(DATASHEET_SIM)/$(run)/spec/values.csv)
# EMFs behind 50 ohm for -45, -40, -35, -30 and -25 dBm available; 11.25 mV is
# the tone bench's own
DATASHEET_VTONE   := 0.0035566,0.0063246,0.01125,0.02,0.035566
DATASHEET_INPUTS  := $(wildcard blocks/*.spice benches/*.sp benches/post_*.py nutmeas/*.py) \
                     build/layout/ncore.gds $(CONFIG) signoff/nutgbandamp.limits.toml
DATASHEET_PLOTS   := doc/datasheet_sparam.png doc/datasheet_noise.png doc/datasheet_detector.png
DATASHEET_S2P     := $(foreach corner,$(DATASHEET_CORNERS),build/datasheet/nutgbandamp_$(corner).s2p)

datasheet_bench  = $(firstword $(subst _, ,$(1)))
datasheet_corner = $(patsubst $(call datasheet_bench,$(1))_%,%,$(1))

.PHONY: datasheet

datasheet: $(DATASHEET_PLOTS) $(DATASHEET_S2P) $(DATASHEET_SIM)/power_tt/command.txt
	$(PYTHON) datasheet/tables.py --out doc/datasheet_tables.rst $(DATASHEET_VALUES)

# A bench that misses a row still exits non-zero, so the run's own files are
# checked instead, and the readers below refuse anything missing or garbled.
$(DATASHEET_SIM)/%/command.txt: $(DATASHEET_INPUTS)
	@mkdir -p $(DATASHEET_SIM)
	-$(SIGNOFF) sim $(CONFIG) $(call datasheet_bench,$*) --corner $(call datasheet_corner,$*) \
	  --samples 0 -j 1 --out $(DATASHEET_SIM)/$* > $(DATASHEET_SIM)/$*.log 2>&1
	@grep -E "^(row |$(call datasheet_bench,$*) )" $(DATASHEET_SIM)/$*.log || true
	@test -s $(DATASHEET_SIM)/$*/spec/values.csv || { tail -20 $(DATASHEET_SIM)/$*.log; exit 1; }
	echo "signoff sim $(CONFIG) $(call datasheet_bench,$*) --corner $(call datasheet_corner,$*) --samples 0" > $@

$(DATASHEET_SIM)/tone_sweep/command.txt: $(DATASHEET_INPUTS)
	@mkdir -p $(DATASHEET_SIM)
	-$(SIGNOFF) sim $(CONFIG) tone --corner tt --samples 0 --at vtone=$(DATASHEET_VTONE) \
	  -j 2 --out $(DATASHEET_SIM)/tone_sweep > $(DATASHEET_SIM)/tone_sweep.log 2>&1
	@grep -E "^(row |tone )" $(DATASHEET_SIM)/tone_sweep.log || true
	@test -s $(DATASHEET_SIM)/tone_sweep/spec/values.csv || { tail -20 $(DATASHEET_SIM)/tone_sweep.log; exit 1; }
	echo "signoff sim $(CONFIG) tone --corner tt --samples 0 --at vtone=$(DATASHEET_VTONE)" > $@

doc/datasheet_sparam.png: $(foreach corner,$(DATASHEET_CORNERS),$(DATASHEET_SIM)/sparam_$(corner)/command.txt) datasheet/plots.py
	$(PYTHON) datasheet/plots.py sparam --out $@ \
	  $(foreach corner,$(DATASHEET_CORNERS),--run $(corner)=$(DATASHEET_SIM)/sparam_$(corner)/spec/sparam/$(corner))

doc/datasheet_noise.png: $(foreach corner,$(DATASHEET_NOISE),$(DATASHEET_SIM)/noise_$(corner)/command.txt) datasheet/plots.py
	$(PYTHON) datasheet/plots.py noise --out $@ \
	  $(foreach corner,$(DATASHEET_NOISE),--run $(corner)=$(DATASHEET_SIM)/noise_$(corner)/spec/noise/$(corner))

doc/datasheet_detector.png: $(DATASHEET_SIM)/tone_sweep/command.txt datasheet/plots.py
	$(PYTHON) datasheet/plots.py detector $(DATASHEET_SIM)/tone_sweep/spec/values.csv \
	  --amplitudes $(DATASHEET_VTONE) --out $@

build/datasheet/nutgbandamp_%.s2p: $(DATASHEET_SIM)/sparam_%/command.txt datasheet/touchstone.py
	$(PYTHON) datasheet/touchstone.py $(DATASHEET_SIM)/sparam_$* $* $@

clean:
	rm -rf build
