# ------------------------------------------------------------------------------
# layout/layout.mk    drawn blocks and their pictures
# ------------------------------------------------------------------------------

# The pictures doc/BLOCK_layout.png are committed and made by `make layout`.

LAYOUT_MK      := layout/layout.mk
LAYOUT_BLOCKS  := pga_stage1 pga_stage pga_output pga_coupling pga_attenuator
LAYOUT_STAGES  := pga_stage1 pga_stage
LAYOUT_COMMON  := layout/primitives.py
LAYOUT_VIEW    := layout/view.py
LAYOUT_GDS     := $(LAYOUT_BLOCKS:%=build/layout/%.gds)
LAYOUT_PNG     := $(LAYOUT_BLOCKS:%=doc/%_layout.png)

KLAYOUT ?= klayout
KLAYOUT_KIT = KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

# Keep the includer's default goal: this fragment must not take it over.
layout_saved_goal := $(.DEFAULT_GOAL)

.PHONY: layout layout-clean layout-latchup

layout: $(LAYOUT_GDS) $(LAYOUT_PNG)

# KLayout finds the kit's PCells (library SG13_dev) through KLAYOUT_PATH.
build/layout/%.gds: layout/%.py $(LAYOUT_COMMON) $(LAYOUT_MK)
	@test -n "$(PDK_ROOT)" || { echo "$(LAYOUT_MK): PDK_ROOT is not set" >&2; exit 1; }
	@mkdir -p $(@D)
	$(KLAYOUT_KIT) LAYOUT_GDS=$@ $(KLAYOUT) -zz -r $<

# The gain-stage scripts share one floorplan and check their sizes against
# their netlists.
$(LAYOUT_STAGES:%=build/layout/%.gds): build/layout/%.gds: layout/gain_stage.py design/%.spice

doc/%_layout.png: build/layout/%.gds $(LAYOUT_VIEW)
	$(KLAYOUT_KIT) LAYOUT_GDS=$< LAYOUT_PNG=$@ $(KLAYOUT) -zz -r $(LAYOUT_VIEW)

# LU.b for every part of N+Activ in every block; the kit's deck, which the
# sign-off runs, takes each N+Activ shape as a whole.
layout-latchup: $(LAYOUT_GDS)
	$(PYTHON3) layout/latchup.py $(LAYOUT_GDS)

# The pictures themselves are committed and stay.
layout-clean:
	rm -f $(LAYOUT_GDS)

ifneq ($(words $(MAKEFILE_LIST)),1)
.DEFAULT_GOAL := $(layout_saved_goal)
endif
