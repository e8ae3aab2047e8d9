# ------------------------------------------------------------------------------
# mismatch.mk    seeded gain mismatch record outside CI
# ------------------------------------------------------------------------------
#
# From the project root, on its own or included by the top Makefile:
#   make mismatch-200

MISMATCH_MK      := mismatch.mk
MISMATCH_MODULE  := measure.mismatch200
MISMATCH_CONFIG  := signoff/pga.toml
MISMATCH_ROW     := gain_mismatch
MISMATCH_BUILD   := build/mismatch200
MISMATCH_DOC     := doc/mismatch_200.rst
MISMATCH_WORST   ?= ff_cold
MISMATCH_SAMPLES ?= 200
MISMATCH_JOBS    ?= 2
MISMATCH_FLAGS   ?=
MISMATCH_CORNERS  = tt $(MISMATCH_WORST)

SIGNOFF ?= signoff
PYTHON3 ?= python3

mismatch_saved_goal := $(.DEFAULT_GOAL)

ifndef DECODER_MK
include synth/decoder.mk
endif

mismatch_command = $(SIGNOFF) sim $(MISMATCH_CONFIG) mismatch --corner $(1) \
  --samples $(MISMATCH_SAMPLES) -j $(MISMATCH_JOBS) $(MISMATCH_FLAGS) --out $(MISMATCH_BUILD)/$(1)

mismatch_made_by = $(strip make mismatch-200 \
  $(if $(filter-out ff_cold,$(MISMATCH_WORST)),MISMATCH_WORST=$(MISMATCH_WORST)) \
  $(if $(filter-out 200,$(MISMATCH_SAMPLES)),MISMATCH_SAMPLES=$(MISMATCH_SAMPLES)) \
  $(if $(MISMATCH_FLAGS),MISMATCH_FLAGS=$(MISMATCH_FLAGS)))

.PHONY: mismatch-200 mismatch-200-clean mismatch-force

# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------

mismatch-200: $(foreach corner,$(MISMATCH_CORNERS),$(MISMATCH_BUILD)/$(corner).status)
	$(PYTHON3) -m $(MISMATCH_MODULE) --config $(MISMATCH_CONFIG) --row $(MISMATCH_ROW) \
	  --samples $(MISMATCH_SAMPLES) --made-by "$(mismatch_made_by)" -o $(MISMATCH_DOC) \
	  $(foreach corner,$(MISMATCH_CORNERS),$(MISMATCH_BUILD)/$(corner))

# signoff sim exits 1 when the row is missed, so its status is kept for the
# generator to judge instead of stopping make here.
$(MISMATCH_BUILD)/%.status: $(DECODER_SPICE) mismatch-force
	@mkdir -p $(@D)
	@rm -f $@ $@.tmp
	@echo '$(call mismatch_command,$*)' > $(MISMATCH_BUILD)/$*.cmd
	( $(call mismatch_command,$*); echo $$? > $@.tmp ) 2>&1 | tee $(MISMATCH_BUILD)/$*.log
	@mv $@.tmp $@

mismatch-force:

# The page itself is committed by whoever records the final design.
mismatch-200-clean:
	rm -rf $(MISMATCH_BUILD)

ifneq ($(mismatch_saved_goal),)
.DEFAULT_GOAL := $(mismatch_saved_goal)
endif
