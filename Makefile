#-------------------------------------------------------------------------------
# Makefile  builds, runs and signs off the macro
#-------------------------------------------------------------------------------

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/nutgbandamp.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RTL     := rtl/seq.sv rtl/seq_cosim.sv

.PHONY: all build tone test pytest signoff density networks clean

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
# tests and sign-off
#-------------------------------------------------------------------------------

test: build pytest signoff

pytest:
	$(PYTHON) -m pytest -q

signoff: build
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

#-------------------------------------------------------------------------------
# design sweeps outside CI
#-------------------------------------------------------------------------------

density:
	$(PYTHON) density/chain.py
	$(PYTHON) density/density.py

networks:
	$(PYTHON) density/chain.py --search

clean:
	rm -rf build
