# ------------------------------------------------------------------------------
# model/model.mk    Verilog-A model, corner sweep and HD3 curve
# ------------------------------------------------------------------------------

MODEL_MK      := model/model.mk
MODEL_VA      := model/pga_channel.va
MODEL_OSDI    := build/model/pga_channel.osdi
MODEL_CONFIG  := signoff/pga.toml
MODEL_BUILD   := build/model
MODEL_DOC     := doc/model_sweep.rst
MODEL_CORNERS := tt ss_hot ss_cold ff_cold
MODEL_JOBS    ?= 4

# Bandwidth mismatch is drawn where the 200-sample gain record was made
MODEL_MISMATCH_CORNERS := tt ff_cold
MODEL_SAMPLES          ?= 30

# Gain sigma of the 200-sample record (Gain Mismatch over Seeded Samples, table 1)
MODEL_GAIN_SIGMA := tt=0.1088,ff_cold=0.1357

# HD3 curve: the model card fitted in one named run
MODEL_RUN     ?= $(RUN)
MODEL_HD3     ?= $(MODEL_BUILD)/hd3_sweep.csv

OPENVAF ?= openvaf
SIGNOFF ?= signoff
PYTHON3 ?= python3

comma := ,
empty :=
space := $(empty) $(empty)

model_saved_goal := $(.DEFAULT_GOAL)

.PHONY: model model-sweep model-hd3 model-clean

# ------------------------------------------------------------------------------
# Compiled model
# ------------------------------------------------------------------------------

model: $(MODEL_OSDI)

$(MODEL_OSDI): $(MODEL_VA) $(MODEL_MK)
	@mkdir -p $(@D)
	$(OPENVAF) $< -o $@

# ------------------------------------------------------------------------------
# Corner sweep and image rejection
# ------------------------------------------------------------------------------

model_sweep_command = $(SIGNOFF) sim $(MODEL_CONFIG) model \
  --corner $(subst $(space),$(comma),$(MODEL_CORNERS)) -j $(MODEL_JOBS) --out $(MODEL_BUILD)/sweep
model_mismatch_command = $(SIGNOFF) sim $(MODEL_CONFIG) ac --corner $(1) --samples $(MODEL_SAMPLES) \
  --schematic -j $(MODEL_JOBS) --out $(MODEL_BUILD)/mismatch/$(1)

# signoff sim exits 1 when a row misses; the generator reads every figure
# it needs and fails on a missing one, so the status is not judged here.
model-sweep: $(MODEL_OSDI) $(DECODER_SPICE) $(LAYOUT_GDS) \
             $(foreach corner,$(MODEL_MISMATCH_CORNERS),$(MODEL_BUILD)/mismatch/$(corner)/command.txt)
	-$(model_sweep_command)
	echo '$(model_sweep_command)' > $(MODEL_BUILD)/sweep/command.txt
	$(PYTHON3) -m measure.model_sweep --sweep $(MODEL_BUILD)/sweep \
	  $(foreach corner,$(MODEL_MISMATCH_CORNERS),--mismatch $(MODEL_BUILD)/mismatch/$(corner)) \
	  --corners "$(MODEL_CORNERS)" --gain-sigma $(MODEL_GAIN_SIGMA) \
	  --made-by "make model-sweep" --output $(MODEL_DOC) \
	  --revision $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- . ':!doc' || echo -modified)

# The mismatch samples take most of the time, so they are kept until
# model-clean and the sweep reuses them.
$(MODEL_BUILD)/mismatch/%/command.txt: | $(DECODER_SPICE) $(LAYOUT_GDS)
	-$(call model_mismatch_command,$*)
	echo '$(call model_mismatch_command,$*)' > $@

# ------------------------------------------------------------------------------
# HD3 against output level, from the model fitted at tt
# ------------------------------------------------------------------------------

model-hd3: $(MODEL_OSDI)
	$(PYTHON3) -m measure.model_hd3 --card $(MODEL_RUN)/spec/model_hd3/tt/model_card.spice \
	  --header $(MODEL_RUN)/spec/model_hd3/tt/header.spice --osdi $(MODEL_OSDI) \
	  --folder $(MODEL_BUILD)/hd3 --output $(MODEL_HD3)

model-clean:
	rm -rf $(MODEL_BUILD)

ifneq ($(words $(MAKEFILE_LIST)),1)
.DEFAULT_GOAL := $(model_saved_goal)
endif
