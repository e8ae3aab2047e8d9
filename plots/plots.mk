# ------------------------------------------------------------------------------
# plots/plots.mk    datasheet figures and tables from a run
# ------------------------------------------------------------------------------

PLOTS_MK      := plots/plots.mk
PLOTS_CONFIG  := signoff/pga.toml
PLOTS_FIGURES := doc/figures
PLOTS_TABLES  := doc/datasheet_tables.rst
RUN           ?= build/signoff/pga
RUN_NAME      ?=
NOISE_RUN     ?= $(RUN)
MODEL_HD3     ?= build/model/hd3_sweep.csv

PYTHON3 ?= python3

plots_saved_goal := $(.DEFAULT_GOAL)

ifndef LAYOUT_MK
include layout/layout.mk
endif

plots_made_by = $(strip make plots \
  $(if $(filter-out build/signoff/pga,$(RUN)),RUN=$(RUN)) \
  $(if $(RUN_NAME),RUN_NAME="$(RUN_NAME)") \
  $(if $(filter-out $(RUN),$(NOISE_RUN)),NOISE_RUN=$(NOISE_RUN)) \
  $(if $(filter-out build/model/hd3_sweep.csv,$(MODEL_HD3)),MODEL_HD3=$(MODEL_HD3)))

.PHONY: plots

# ------------------------------------------------------------------------------
# Tables, then figures
# ------------------------------------------------------------------------------

# The stage-1 picture is drawn by the layout rules, not here.
plots: $(LAYOUT_PNG) model-hd3
	$(PYTHON3) -m plots.tables --config $(PLOTS_CONFIG) --run $(RUN) --run-name "$(RUN_NAME)" \
	  --made-by '$(plots_made_by)' -o $(PLOTS_TABLES)
	$(PYTHON3) -m pip install --quiet matplotlib
	$(PYTHON3) -m plots.figures --config $(PLOTS_CONFIG) --run $(RUN) --run-name "$(RUN_NAME)" \
	  --noise-run $(NOISE_RUN) --model-hd3 $(MODEL_HD3) -o $(PLOTS_FIGURES)

ifneq ($(plots_saved_goal),)
.DEFAULT_GOAL := $(plots_saved_goal)
endif
