# ------------------------------------------------------------------------------
# pga_stage1_view.py    picture of the drawn stage 1
# ------------------------------------------------------------------------------

import os

import klayout.lay as lay

source = os.environ.get("PGA_STAGE1_GDS", "build/layout/pga_stage1.gds")
target = os.environ.get("PGA_STAGE1_PNG", "doc/pga_stage1_layout.png")
colours = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = lay.LayoutView()
view.load_layout(source, "sg13g2")
view.load_layer_props(colours)
view.max_hier()
view.zoom_fit()
view.save_image(target, 1000, 760)
print(f"pga_stage1_view.py: wrote {target}")
