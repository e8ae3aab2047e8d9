# ------------------------------------------------------------------------------
# view.py    picture of a drawn block
# ------------------------------------------------------------------------------

import os

import klayout.lay as lay

source = os.environ["LAYOUT_GDS"]
target = os.environ["LAYOUT_PNG"]
colours = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = lay.LayoutView()
view.load_layout(source, "sg13g2")
view.load_layer_props(colours)
view.max_hier()
view.zoom_fit()
view.save_image(target, 1000, 760)
print(f"view.py: wrote {target}")
