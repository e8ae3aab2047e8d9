# ------------------------------------------------------------------------------
# crossings.mk    crossed-corner runs and their record outside CI
# ------------------------------------------------------------------------------
#
# From the project root, on its own or included by the top Makefile:
#   make crossings

CROSSINGS_MK     := crossings.mk
CROSSINGS_MODULE := measure.crossings
CROSSINGS_LIST   := benches/crossings.toml
CROSSINGS_BUILD  := build/crossings
CROSSINGS_DOC    := doc/crossings.rst
CROSSING_CONFIGS ?= signoff/pga.toml
CROSSING_BENCHES ?= ac hd3
CROSSING_NAMES   ?=
CROSSING_MODES   ?=
CROSSING_JOBS    ?= 2
CROSSING_FLAGS   ?=

# The revision names every file that the runs read and that differs from it,
# untracked ones included, so a run on an edited tree never looks clean.
CROSSING_SOURCES  := Makefile crossings.mk design layout rtl synth signoff benches/*.sp \
                     benches/crossings.toml measure
crossing_changes   = $(sort $(shell git status --porcelain --no-renames -- $(CROSSING_SOURCES) \
                     2>/dev/null | cut -c4-))
CROSSING_REVISION ?= $(shell git rev-parse --short HEAD 2>/dev/null || echo unknown)$(if \
  $(crossing_changes), with uncommitted changes in $(crossing_changes))

SIGNOFF ?= signoff
PYTHON3 ?= python3

crossings_saved_goal := $(.DEFAULT_GOAL)

ifndef DECODER_MK
include synth/decoder.mk
endif

crossings_made_by = $(strip make crossings \
  $(if $(filter-out ac hd3,$(CROSSING_BENCHES))$(filter-out $(CROSSING_BENCHES),ac hd3),CROSSING_BENCHES="$(CROSSING_BENCHES)") \
  $(if $(filter-out signoff/pga.toml,$(CROSSING_CONFIGS))$(filter-out $(CROSSING_CONFIGS),signoff/pga.toml),CROSSING_CONFIGS="$(CROSSING_CONFIGS)") \
  $(if $(CROSSING_NAMES),CROSSING_NAMES="$(CROSSING_NAMES)") \
  $(if $(CROSSING_MODES),CROSSING_MODES="$(CROSSING_MODES)") \
  $(if $(CROSSING_FLAGS),CROSSING_FLAGS="$(CROSSING_FLAGS)"))

crossings_plan = $(PYTHON3) -m $(CROSSINGS_MODULE) $(1) --list $(CROSSINGS_LIST) \
  --build $(CROSSINGS_BUILD) --benches "$(CROSSING_BENCHES)" --names "$(CROSSING_NAMES)" \
  --modes "$(CROSSING_MODES)" --made-by '$(crossings_made_by)' --revision '$(CROSSING_REVISION)' \
  $(CROSSING_CONFIGS)

# A run is CONFIG_STEM/CROSSING, or CONFIG_STEM/MODE/CROSSING for the benches
# held to one mode, under $(CROSSINGS_BUILD). Where an earlier run of other
# benches is kept in that place, the run goes to CONFIG_STEM/BENCHES/CROSSING,
# with the mode after the bench names where there is one.
crossing_command = $(strip $(SIGNOFF) sim \
  $(CROSSINGS_BUILD)/$(firstword $(subst /, ,$(1)))/crossings.toml \
  $(file < $(CROSSINGS_BUILD)/$(dir $(1))benches) $(file < $(CROSSINGS_BUILD)/$(dir $(1))at) \
  --corner $(notdir $(1)) -j 1 $(CROSSING_FLAGS) --out $(CROSSINGS_BUILD)/$(1))

.PHONY: crossings crossing-runs crossings-clean crossings-force

# ------------------------------------------------------------------------------
# Configurations, runs, record
# ------------------------------------------------------------------------------

crossings: $(DECODER_SPICE)
	$(call crossings_plan,configure)
	for config in $$(cat $(CROSSINGS_BUILD)/configs); do $(SIGNOFF) validate $$config || exit 1; done
	$(MAKE) --no-print-directory -f $(CROSSINGS_MK) -j $(CROSSING_JOBS) crossing-runs \
	  CROSSING_RUNS="$$(cat $(CROSSINGS_BUILD)/runs)"
	$(call crossings_plan,page) -o $(CROSSINGS_DOC)

crossing-runs: $(foreach run,$(CROSSING_RUNS),$(CROSSINGS_BUILD)/$(run).status)

# signoff sim exits 1 when a row is missed or a run fails, so its status is
# kept for the page to report instead of stopping the other runs.
$(CROSSINGS_BUILD)/%.status: crossings-force
	@rm -f $@ $@.tmp
	@echo '$(call crossing_command,$*)' > $(CROSSINGS_BUILD)/$*.cmd
	@echo '$(call crossing_command,$*)'
	@( $(call crossing_command,$*); echo $$? > $@.tmp ) > $(CROSSINGS_BUILD)/$*.log 2>&1
	@mv $@.tmp $@
	@echo "$*: signoff exited with $$(cat $@), log in $(CROSSINGS_BUILD)/$*.log"

crossings-force:

# Earlier runs are kept for the page until this removes them. The page itself
# is committed by whoever records the final design.
crossings-clean:
	rm -rf $(CROSSINGS_BUILD)

ifneq ($(crossings_saved_goal),)
.DEFAULT_GOAL := $(crossings_saved_goal)
endif
