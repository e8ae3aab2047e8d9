# ------------------------------------------------------------------------------
# benches/logic/logic.mk    Icarus benches of the gain decoder
# ------------------------------------------------------------------------------

# Sources and outputs
LOGIC_MK      := benches/logic/logic.mk
LOGIC_BENCH   := benches/logic/pga_decoder_tb.sv
LOGIC_BUILD   := build/logic
LOGIC_CELLS    = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
LOGIC_MODELS   = $(LOGIC_CELLS)/sg13g2_stdcell.v $(LOGIC_CELLS)/sg13g2_udp.v
LOGIC_SECONDS ?= 120

# Tools
IVERILOG ?= iverilog
VVP      ?= vvp
PYTHON3  ?= python3

logic_saved_goal := $(.DEFAULT_GOAL)

ifndef DECODER_MK
include synth/decoder.mk
endif

# Logs are indented when shown on error, because an unindented line could be
# read as a figure.
logic_show = sed 's/^/  | /' $(1) >&2

# The compile log is shown only on error. The cell models of the kit draw a
# 'sorry' for every edge-sensitive ifnone path, whose delays are all zero.
logic_compile = $(IVERILOG) -g2012 -Wall -Wno-timescale -o $(1).tmp $(2) > $(1).log 2>&1 \
  || { echo "$(LOGIC_MK): $(1) did not compile" >&2; $(call logic_show,$(1).log); \
  rm -f $(1).tmp; exit 1; }; mv -f $(1).tmp $(1)

logic_simulate = timeout $(LOGIC_SECONDS) $(VVP) -n $(LOGIC_BUILD)/$(1).vvp \
  > $(LOGIC_BUILD)/$(1).log 2>&1 || { echo "$(LOGIC_MK): $(1) simulation failed or timed out" >&2; \
  $(call logic_show,$(LOGIC_BUILD)/$(1).log); exit 1; }

.PHONY: logic logic-tools logic-clean

# ------------------------------------------------------------------------------
# Figures of the RTL and the gates
# ------------------------------------------------------------------------------

# Both simulations are rerun on every call to avoid figures from an earlier run.
logic: logic-tools $(LOGIC_BUILD)/rtl.vvp $(LOGIC_BUILD)/gates.vvp
	@rm -f $(LOGIC_BUILD)/rtl.log $(LOGIC_BUILD)/gates.log
	@$(call logic_simulate,rtl)
	@$(call logic_simulate,gates)
	@$(PYTHON3) -m measure.logic rtl=$(LOGIC_BUILD)/rtl.log gates=$(LOGIC_BUILD)/gates.log

# Tools and cell models
logic-tools:
	@for tool in $(IVERILOG) $(VVP) timeout; do \
	  command -v $$tool >/dev/null || { echo "$(LOGIC_MK): $$tool is not installed" >&2; exit 1; }; \
	done
	@for model in $(LOGIC_MODELS); do \
	  test -f $$model || { echo "$(LOGIC_MK): kit cell model $$model not found" >&2; exit 1; }; \
	done

# ------------------------------------------------------------------------------
# Compiled benches
# ------------------------------------------------------------------------------

$(LOGIC_BUILD)/rtl.vvp: $(LOGIC_BENCH) $(DECODER_RTL) $(LOGIC_MK) | logic-tools
	@mkdir -p $(@D)
	@$(call logic_compile,$@,$(LOGIC_BENCH) $(DECODER_RTL))

$(LOGIC_BUILD)/gates.vvp: $(LOGIC_BENCH) $(DECODER_VERILOG) $(LOGIC_MK) | logic-tools
	@mkdir -p $(@D)
	@$(call logic_compile,$@,$(LOGIC_BENCH) $(DECODER_VERILOG) $(LOGIC_MODELS))

# Clean
logic-clean:
	rm -rf $(LOGIC_BUILD)

# Restore the includer's goal
ifneq ($(logic_saved_goal),)
.DEFAULT_GOAL := $(logic_saved_goal)
endif
