# ------------------------------------------------------------------------------
# Makefile    build, benches and tests of the PGA channel
# ------------------------------------------------------------------------------

PYTHON3 ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/pga.toml

.PHONY: all typical unit test clean

all: decoder

include synth/decoder.mk
include devices.mk
include mismatch.mk
include crossings.mk
include layout/layout.mk
include model/model.mk
include plots/plots.mk
include benches/logic/logic.mk

# ------------------------------------------------------------------------------
# Main job: every bench at the typical corner, then the results table
# ------------------------------------------------------------------------------

typical: decoder layout model
	$(SIGNOFF) sim $(CONFIG) ac noise hd3 powerup mismatch reference startup dcoc --corner tt
	cat build/signoff/pga.sim.ac+noise+hd3+powerup+mismatch+reference+startup+dcoc/spec/table.md

# ------------------------------------------------------------------------------
# Tests: unit tests, the latch-up check of the drawn blocks, then the whole
# sign-off of the channel and each drawn block
# ------------------------------------------------------------------------------

unit: decoder
	$(PYTHON3) -m pytest -q tests

test: unit layout model
	status=0; \
	$(MAKE) --no-print-directory layout-latchup || status=1; \
	for config in $(CONFIG) $(LAYOUT_BLOCKS:%=signoff/%.toml); do \
	  $(SIGNOFF) run $$config || status=1; \
	done; \
	exit $$status

clean: decoder-clean layout-clean logic-clean model-clean
	rm -rf build
