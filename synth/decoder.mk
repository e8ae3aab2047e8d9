# ------------------------------------------------------------------------------
# synth/decoder.mk    gain decoder RTL to standard-cell netlists
# ------------------------------------------------------------------------------

# Sources and outputs
DECODER_TOP       := pga_decoder
DECODER_RTL       := rtl/pga_decoder.sv
DECODER_SCRIPT    := synth/pga_decoder.tcl
DECODER_GEN       := synth/json2spice.py
DECODER_MK        := synth/decoder.mk
DECODER_JSON      := build/pga_decoder.json
DECODER_VERILOG   := build/pga_decoder.v
DECODER_STAT      := build/pga_decoder.stat
DECODER_LOG       := build/pga_decoder.yosys.log
DECODER_SPICE     := build/pga_decoder.spice
DECODER_KIT_SPICE  = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

# Tools
YOSYS   ?= yosys
PYTHON3 ?= python3

# The first rule below would become the default goal of an including
# Makefile, so the includer's goal is saved here and restored at the end.
decoder_saved_goal := $(.DEFAULT_GOAL)

.PHONY: decoder decoder-clean

decoder: $(DECODER_SPICE) $(DECODER_VERILOG)

# TMPDIR and TERM are pinned because abc hangs with a long TMPDIR or with
# TERM unset or dumb.
$(DECODER_JSON) $(DECODER_VERILOG) &: $(DECODER_RTL) $(DECODER_SCRIPT) $(DECODER_MK)
	@test -n "$(PDK_ROOT)" || { echo "$(DECODER_MK): PDK_ROOT is not set" >&2; exit 1; }
	@mkdir -p $(@D)
	TMPDIR=/tmp TERM=xterm DECODER_RTL=$(DECODER_RTL) DECODER_JSON=$(DECODER_JSON).tmp \
	  DECODER_VERILOG=$(DECODER_VERILOG).tmp DECODER_STAT=$(DECODER_STAT) \
	  $(YOSYS) -q -l $(DECODER_LOG) -c $(DECODER_SCRIPT)
	@mv -f $(DECODER_VERILOG).tmp $(DECODER_VERILOG)
	@mv -f $(DECODER_JSON).tmp $(DECODER_JSON)

# SPICE netlist
$(DECODER_SPICE): $(DECODER_JSON) $(DECODER_GEN)
	@test -n "$(PDK_ROOT)" || { echo "$(DECODER_MK): PDK_ROOT is not set" >&2; exit 1; }
	$(PYTHON3) $(DECODER_GEN) --top $(DECODER_TOP) --json $< \
	  --kit-spice $(DECODER_KIT_SPICE) --source $(DECODER_RTL) \
	  --made-by "make -f $(DECODER_MK) decoder" -o $@

decoder-clean:
	rm -f $(DECODER_JSON) $(DECODER_JSON).tmp $(DECODER_VERILOG) $(DECODER_VERILOG).tmp \
	  $(DECODER_STAT) $(DECODER_LOG) $(DECODER_SPICE) $(DECODER_SPICE).tmp

# Restore the includer's goal
ifneq ($(words $(MAKEFILE_LIST)),1)
.DEFAULT_GOAL := $(decoder_saved_goal)
endif
