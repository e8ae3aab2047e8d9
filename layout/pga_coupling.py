# ------------------------------------------------------------------------------
# pga_coupling.py    drawn interstage coupling of the PGA channel
# ------------------------------------------------------------------------------

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import primitives
from primitives import METAL, layout, pcell, shapes, snap, label

# ------------------------------------------------------------------------------
# Devices, sizes as in design/pga_coupling.spice
# ------------------------------------------------------------------------------

DEVICE_TABLE = """
xcp     cmim   57.7u  57.7u
xcn     cmim   57.7u  57.7u
"""

DEVICES = {}
for line in DEVICE_TABLE.strip().splitlines():
    name, kind, width, length = line.split()
    DEVICES[name] = (kind, width, length)

TOP_METAL = (126, 0)
TOP_LABEL = (126, 25)
GAP       = 3.0         # between the bottom plates

top = layout.create_cell("pga_coupling")

# ------------------------------------------------------------------------------
# Capacitors side by side, same orientation
# ------------------------------------------------------------------------------

# The bottom plate (Metal5) is the minus pin and takes the driving drain.
plates = {}
x = 0.0
for name, bottom_net, top_net in (("xcp", "inp", "outp"), ("xcn", "inn", "outn")):
    kind, width, length = DEVICES[name]
    device = pcell(kind, w=width, l=length)
    bottom_plate = shapes(device, METAL[5])[0]
    shift = snap(x - bottom_plate.left)
    top.insert(db.DCellInstArray(device.cell_index(), db.DTrans(db.DVector(shift, 0))))
    plates[bottom_net] = bottom_plate.moved(shift, 0)
    plates[top_net] = shapes(device, TOP_METAL)[0].moved(shift, 0)
    x = plates[bottom_net].right + GAP

# ------------------------------------------------------------------------------
# Substrate ring
# ------------------------------------------------------------------------------

extent = top.dbbox()
inner = extent.enlarged(2.0, 2.0)
inner = db.DBox(snap(inner.left), snap(inner.bottom), snap(inner.right), snap(inner.top))
ring = primitives.ring(top, inner)

# ------------------------------------------------------------------------------
# Labels
# ------------------------------------------------------------------------------

label(top, "vss", 1, db.DBox(ring[0].left + 0.1, ring[0].bottom + 0.1, ring[0].right - 0.1, ring[0].top - 0.1))
for net in ("inp", "inn"):
    # beside the top plate, which covers the bottom plate's middle
    plate = plates[net]
    label(top, net, 5, db.DBox(plate.left, plate.bottom, plate.left + 1.0, plate.top))
for net in ("outp", "outn"):
    point = plates[net].center()
    top.shapes(layout.layer(*TOP_LABEL)).insert(db.DText(net, snap(point.x), snap(point.y)))

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

primitives.write("pga_coupling", extent)
