# ------------------------------------------------------------------------------
# pga_stage.py    drawn gain stage for S2 and S3
# ------------------------------------------------------------------------------

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import gain_stage
from primitives import METAL, layout, pcell, rect, snap, um

TOP_VIA1 = (125, 0)
TOP_METAL1 = (126, 0)

# ------------------------------------------------------------------------------
# Segments and switches, sizes as in design/pga_stage.spice
# ------------------------------------------------------------------------------

DEVICE_TABLE = """
xrd1    rppd   4u     5.76u   -
xs1     nmos   24u    0.13u   2
xrd2    rppd   5u     4.54u   -
xs2     nmos   40u    0.13u   4
xrd3    rppd   8u     4.15u   -
xs3     nmos   68u    0.13u   8
xrd4    rppd   10u    2.39u   -
xs4     nmos   140u   0.13u   14
xrd5    rppd   20u    1.6u    -
xs5     nmos   220u   0.13u   22
xcn     cmim   11u    11u     -
"""

stage = gain_stage.Stage("pga_stage", DEVICE_TABLE)
top = stage.top

# ------------------------------------------------------------------------------
# Neutralisation: each drain's plate over the upper tail row, top plate down
# to the opposite gate joiner
# ------------------------------------------------------------------------------

_, width, length, _ = stage.devices["xcn"]
capacitor = pcell("cmim", w=width, l=length)
side = um(width)
enclosure = 0.6     # Metal5 around the MIM, the PCell's own

# The plates lie over the tails, between their vbn and source tracks, where
# little but vss is below. Over the pair they coupled about 3.5 fF from
# each drain to the other drain and to the sources.
y = snap(stage.tail_tracks[1]["vbn"].top + 0.25 + enclosure)
for drain, gate, sign in (("outp", "inn", -1), ("outn", "inp", 1)):
    trunk = stage.trunks[drain]
    if sign > 0:
        x = snap(trunk.left + enclosure)
    else:
        x = snap(trunk.right - enclosure - side)
    top.insert(db.DCellInstArray(capacitor.cell_index(), db.DTrans(db.DVector(x, y))))

    # The top plate needs 1.64 um of TopMetal1 and 0.42 um around its via.
    joiner = stage.trunks[f"{gate}_joiner"]
    centre = joiner.center().x
    via_y = snap(joiner.top - 0.5)
    rect(top, TOP_VIA1, centre - 0.21, via_y - 0.21, centre + 0.21, via_y + 0.21)
    if not x + 1.0 < centre < x + side - 1.0:
        raise RuntimeError(f"the {gate} joiner at x = {centre} misses the plate of {drain}")
    rect(top, TOP_METAL1, centre - 0.82, via_y - 0.82, centre + 0.82, y + 2.0)

stage.finish()
