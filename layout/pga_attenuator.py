# ------------------------------------------------------------------------------
# pga_attenuator.py    drawn switched input attenuator of the PGA channel
# ------------------------------------------------------------------------------

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import primitives
from primitives import METAL, layout, pad, pcell, rect, stack, joint, riser, snap, label, um

# ------------------------------------------------------------------------------
# Devices, sizes as in design/pga_attenuator.spice
# ------------------------------------------------------------------------------

DEVICE_TABLE = """
unit    rppd   2u     4.35u   -
bypass  pmos   320u   0.13u   32
switch  pmos   360u   0.13u   36
"""

DEVICES = {}
for line in DEVICE_TABLE.strip().splitlines():
    name, kind, width, length, fingers = line.split()
    DEVICES[name] = (kind, width, length, fingers)

# ------------------------------------------------------------------------------
# Floorplan constants, um
# ------------------------------------------------------------------------------

# With att high, 1 Vppd at the pins drives about 1 mA peak through each
# side's Rs, shunt half and switch. Signal tracks of 1.0 um (2 mA) meet 1.2 um
# risers through four vias (1.6 mA), and a series unit carries a third of it.
PITCH        = 2.85    # resistor units in a row, SalBlock 0.45 apart
ROW_STEP     = 5.97    # lower to upper shunt row, 0.4 um between their EXTBlock
HEAD         = 0.55    # head pad beyond a resistor body
BLOCK_EDGE   = 0.2     # EXTBlock beside a resistor body
GATE_BAR     = 0.62    # gate bar below a unit's Activ
SIGNAL       = 1.0
THIN         = 0.6
SPACE        = 0.4     # between tracks
CLEAR        = 0.6     # track to a device's terminal bar
SIGNAL_RISER = 1.2
GATE_RISER   = 0.8
WELL_RISER   = 0.6
TIE          = 1.0     # ntap and ptap width
TIE_GAP      = 0.5     # pmos Activ to its ntap Activ
STRIP_GAP    = 0.5     # vss strip Activ to a well or an EXTBlock
PMOS_WELL    = 0.31    # NWell beyond a pmos Activ
TIE_WELL     = 0.24    # NWell beyond an ntap Activ
NWELL        = (31, 0)

top = layout.create_cell("pga_attenuator")

unit_width = um(DEVICES["unit"][1])
unit_length = um(DEVICES["unit"][2])


def resistor(x, y):
    kind, width, length, _ = DEVICES["unit"]
    return primitives.resistor(top, kind, width, length, x, y)


def track(x1, x2, y1, y2):
    return rect(top, METAL[4], x1, y1, x2, y2)


def trunk(x1, x2, pieces):
    wire = rect(top, METAL[5], x1, min(p.bottom for p in pieces), x2, max(p.top for p in pieces))
    for piece in pieces:
        joint(top, 4, piece, wire)
    return wire


def head_riser(head, outward, target):
    grown = pad(head, outward)
    stack(top, grown, 1, 2)
    riser(top, snap(grown.center().x - SIGNAL_RISER / 2), grown, target, SIGNAL_RISER)


def ntap(x, y, height):
    tie = pcell("ntap1", w=f"{TIE}u", l=f"{snap(height)}u")
    top.insert(db.DCellInstArray(tie.cell_index(), db.DTrans(db.DVector(snap(x), snap(y)))))
    return db.DBox(snap(x + 0.08), snap(y + 0.16), snap(x + TIE - 0.08), snap(y + height - 0.16))


def dummy_tie(x, y, far):
    """Both heads of a dummy unit onto the vss strip at x = far"""
    near = x + 0.8 if far < x else x + unit_width - 0.8
    rect(top, METAL[1], far, y - 0.43, near, y + unit_length + 0.43)


# ------------------------------------------------------------------------------
# Units
# ------------------------------------------------------------------------------

BYPASS = primitives.Unit("bypass", *DEVICES["bypass"])
SWITCH = primitives.Unit("switch", *DEVICES["switch"])

# x of the columns, mirrored about x = 0
switch_x = -SWITCH.width / 2
switch_tie_x = snap(switch_x - TIE_GAP - TIE)
series_x = -(7 * PITCH + unit_width) / 2
column_x = snap(switch_tie_x - TIE_WELL - STRIP_GAP - TIE)
bypass_x = snap(column_x - STRIP_GAP - PMOS_WELL - BYPASS.width)
bypass_tie_x = snap(bypass_x - TIE_GAP - TIE)
shunt_right = snap(column_x - STRIP_GAP - BLOCK_EDGE)
shunt_x = snap(shunt_right - 6 * PITCH - unit_width)

# y of the rows, lower shunt row at 0, switch centred on the shunt rows
upper_y = ROW_STEP
switch_y = snap((upper_y + unit_length - SWITCH.height) / 2)
high_y = snap(max(upper_y + unit_length + HEAD, switch_y + SWITCH.bars["d"].top) + CLEAR)
low_y = snap(switch_y - GATE_BAR - CLEAR)
bypass_y = snap(high_y + 2 * THIN + SPACE + CLEAR + GATE_BAR)
series_y = snap(bypass_y + 2 * SIGNAL + SPACE + CLEAR + HEAD)
edge = snap(shunt_x - BLOCK_EDGE - CLEAR)
inner = db.DBox(edge, snap(low_y - SIGNAL - CLEAR), -edge, snap(bypass_y + BYPASS.bars["d"].top + CLEAR))

# ------------------------------------------------------------------------------
# Tracks
# ------------------------------------------------------------------------------

# Inputs and outputs cross the bypass switches on Metal4, above and below the
# series row. The two shunt nets run over the upper shunt row.
reach = series_x + 5 * PITCH + unit_width
below = series_y - HEAD - CLEAR
above = series_y + unit_length + HEAD + CLEAR
over = upper_y + 1.2

tracks = {
    "outp":     track(bypass_x, reach, below - SIGNAL, below),
    "outn":     track(-reach, -bypass_x, below - 2 * SIGNAL - SPACE, below - SIGNAL - SPACE),
    "inn":      track(-reach, -bypass_x, above, above + SIGNAL),
    "inp":      track(bypass_x, reach, above + SIGNAL + SPACE, above + 2 * SIGNAL + SPACE),
    "mn":       track(switch_x, -shunt_x - PITCH, over, over + SIGNAL),
    "mp":       track(shunt_x + PITCH, -switch_x, over + SIGNAL + SPACE, over + 2 * SIGNAL + SPACE),
    "vcm":      track(bypass_tie_x, -bypass_tie_x, high_y, high_y + THIN),
    "bypass_n": track(bypass_x, -bypass_x, high_y + THIN + SPACE, high_y + 2 * THIN + SPACE),
    "shunt_n":  track(switch_x, -switch_x, low_y - THIN, low_y),
}
lower_tracks = {
    "mp": track(shunt_x + PITCH, shunt_right, low_y - SIGNAL, low_y),
    "mn": track(-shunt_right, -shunt_x - PITCH, low_y - SIGNAL, low_y),
}

# ------------------------------------------------------------------------------
# Series row: P and N units interleaved, dummies at the ends
# ------------------------------------------------------------------------------

for k, side in enumerate(" PNPNPN "):
    x = snap(series_x + k * PITCH)
    heads = resistor(x, series_y)
    if side == " ":
        dummy_tie(x, series_y, column_x + TIE - 0.1 if k == 0 else -column_x - TIE + 0.1)
        continue
    pin, out = ("inp", "outp") if side == "P" else ("inn", "outn")
    head_riser(heads[1], 1, tracks[pin])
    head_riser(heads[0], -1, tracks[out])

# ------------------------------------------------------------------------------
# Bypass switches, mirrored, each in its own well tied to vcm
# ------------------------------------------------------------------------------

# The outer strips take the input, so the inner ones load the stage-1 gate
# less. Risers alternate along the bars.
for sign, pin, out in ((1, "inp", "outp"), (-1, "inn", "outn")):
    placed = primitives.Placed(top, BYPASS, sign * bypass_x, bypass_y, turn=sign < 0)
    for k in range(4):
        for offset, bar, net in ((0.5, "d", pin), (2.55, "s", out)):
            local = db.DBox(offset + 4.1 * k, 0, offset + 4.1 * k + SIGNAL_RISER, 1)
            x = placed.box(local).left
            riser(top, x, placed.bar(bar), tracks[net], SIGNAL_RISER)
    for offset in (4.0, 12.0):
        x = placed.box(db.DBox(offset, 0, offset + GATE_RISER, 1)).left
        riser(top, x, placed.bar("g"), tracks["bypass_n"], GATE_RISER)

    tie_x = bypass_tie_x if sign > 0 else -bypass_tie_x - TIE
    strip = ntap(tie_x, bypass_y, BYPASS.height)
    lug = db.DBox(strip.left, strip.bottom, strip.right, strip.bottom + 1.0)
    stack(top, lug, 1, 2)
    riser(top, snap(lug.center().x - WELL_RISER / 2), lug, tracks["vcm"], WELL_RISER)
    well = placed.box(db.DBox(0, 0, BYPASS.width, BYPASS.height).enlarged(PMOS_WELL, PMOS_WELL))
    rect(top, NWELL, min(well.left, tie_x - TIE_WELL), well.bottom,
         max(well.right, tie_x + TIE + TIE_WELL), well.top)

# ------------------------------------------------------------------------------
# Shunt switch in its own well, ties on both sides
# ------------------------------------------------------------------------------

# The drain bar (outer strips) is mp and the source bar mn, with their risers
# alternating, so the two nets see the switch alike.
placed = primitives.Placed(top, SWITCH, switch_x, switch_y)
for k in range(10):
    x = snap(switch_x + 0.33 + k * (SWITCH.width - 0.66 - SIGNAL_RISER) / 9)
    bar, net = ("d", "mp") if k % 2 == 0 else ("s", "mn")
    riser(top, x, placed.bar(bar), tracks[net], SIGNAL_RISER)
for offset in (4.5, SWITCH.width - 4.5 - GATE_RISER):
    riser(top, snap(switch_x + offset), placed.bar("g"), tracks["shunt_n"], GATE_RISER)

for tie_x in (switch_tie_x, -switch_tie_x - TIE):
    strip = ntap(tie_x, switch_y, SWITCH.height)
    lug = db.DBox(strip.left, strip.top - 1.0, strip.right, strip.top)
    stack(top, lug, 1, 2)
    riser(top, snap(lug.center().x - WELL_RISER / 2), lug, tracks["vcm"], WELL_RISER)
rect(top, NWELL, switch_tie_x - TIE_WELL, switch_y - PMOS_WELL, -switch_tie_x + TIE_WELL,
     switch_y + SWITCH.height + PMOS_WELL)

# ------------------------------------------------------------------------------
# Shunt halves, mirrored about the switch, two rows each
# ------------------------------------------------------------------------------

# The rows face each other with the output heads, joined by one plate, and
# each row's outer heads are the switch node.
plates = {}
for sign, out, node in ((1, "outp", "mp"), (-1, "outn", "mn")):
    for k in range(7):
        x = snap(shunt_x + k * PITCH) if sign > 0 else snap(-shunt_x - k * PITCH - unit_width)
        lower = resistor(x, 0.0)
        upper = resistor(x, upper_y)
        if k in (0, 6):
            if k == 0:
                strip = inner.left - 0.1 if sign > 0 else inner.right + 0.1
            else:
                strip = column_x + 0.1 if sign > 0 else -column_x - 0.1
            dummy_tie(x, 0.0, strip)
            dummy_tie(x, upper_y, strip)
            continue
        head_riser(lower[0], -1, lower_tracks[node])
        head_riser(upper[1], 1, tracks[node])

    x1, x2 = sorted((sign * (shunt_x + PITCH + 0.02), sign * (shunt_x + 5 * PITCH + unit_width - 0.02)))
    plates[out] = db.DBox(snap(x1), snap(unit_length + 0.13), snap(x2), snap(upper_y - 0.13))
    stack(top, plates[out], 1, 4)

# ------------------------------------------------------------------------------
# Trunks on Metal5
# ------------------------------------------------------------------------------

# Each output trunk stands on the last unit of its shunt half, each node
# trunk on the inner dummy.
for sign, out, node in ((1, "outp", "mp"), (-1, "outn", "mn")):
    last = shunt_x + 5 * PITCH
    x1, x2 = sorted((sign * (last + 0.2), sign * (last + unit_width - 0.2)))
    trunk(snap(x1), snap(x2), [plates[out], tracks[out]])
    x1, x2 = sorted((sign * shunt_right, sign * (shunt_right - unit_width)))
    trunk(snap(x1), snap(x2), [lower_tracks[node], tracks[node]])

# ------------------------------------------------------------------------------
# Substrate ring and vss strips between the columns
# ------------------------------------------------------------------------------

ring = primitives.ring(top, inner)
for x in (column_x, -column_x - TIE):
    primitives.tap(top, x, inner.bottom + 0.6, x + TIE, inner.top - 0.6)
    rect(top, METAL[1], x + 0.1, inner.bottom - 0.1, x + TIE - 0.1, inner.bottom + 0.9)
    rect(top, METAL[1], x + 0.1, inner.top - 0.9, x + TIE - 0.1, inner.top + 0.1)

# ------------------------------------------------------------------------------
# Labels
# ------------------------------------------------------------------------------

for net in ("inp", "inn", "outp", "outn", "vcm", "bypass_n", "shunt_n"):
    label(top, net, 4, tracks[net])
label(top, "vss", 1, ring[0])

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

primitives.write("pga_attenuator", inner)
