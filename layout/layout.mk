# ------------------------------------------------------------------------------
# layout/layout.mk    stage 1 layout and its picture
# ------------------------------------------------------------------------------

# The picture doc/pga_stage1_layout.png is committed and made by `make layout`.

LAYOUT_MK     := layout/layout.mk
LAYOUT_SCRIPT := layout/pga_stage1.py
LAYOUT_VIEW   := layout/pga_stage1_view.py
LAYOUT_GDS    := build/layout/pga_stage1.gds
LAYOUT_PNG    := doc/pga_stage1_layout.png

KLAYOUT ?= klayout

# Keep the includer's default goal: this fragment must not take it over.
layout_saved_goal := $(.DEFAULT_GOAL)

.PHONY: layout layout-clean

layout: $(LAYOUT_GDS) $(LAYOUT_PNG)

# KLayout finds the kit's PCells (library SG13_dev) through KLAYOUT_PATH.
$(LAYOUT_GDS): $(LAYOUT_SCRIPT) $(LAYOUT_MK)
	@test -n "$(PDK_ROOT)" || { echo "$(LAYOUT_MK): PDK_ROOT is not set" >&2; exit 1; }
	@mkdir -p $(@D)
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout PGA_STAGE1_GDS=$@ \
	  $(KLAYOUT) -zz -r $(LAYOUT_SCRIPT)

$(LAYOUT_PNG): $(LAYOUT_GDS) $(LAYOUT_VIEW)
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout PGA_STAGE1_GDS=$< PGA_STAGE1_PNG=$@ \
	  $(KLAYOUT) -zz -r $(LAYOUT_VIEW)

# The picture itself is committed and stays.
layout-clean:
	rm -f $(LAYOUT_GDS)

ifneq ($(words $(MAKEFILE_LIST)),1)
.DEFAULT_GOAL := $(layout_saved_goal)
endif
