# ------------------------------------------------------------------------------
# pga_stage1.py    drawn stage 1 of the PGA channel
# ------------------------------------------------------------------------------

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import primitives
from primitives import METAL, POLY, layout, pad, rect, fill, stack, joint, pcell, riser, snap, label

# ------------------------------------------------------------------------------
# Devices, sizes as in design/pga_stage1.spice
# ------------------------------------------------------------------------------

DEVICE_TABLE = """
xrlp    rppd   5u     5.31u   -
xrln    rppd   5u     5.31u   -
pair    nmos   50u    0.13u   25
tail    nmos   70u    0.26u   35
dummy   nmos   4u     0.13u   2
xrbp    rhigh  1u     50u     -
xrbn    rhigh  1u     50u     -
xrd0    rppd   5u     4.08u   -
xrd1    rppd   4u     5.80u   -
xs1     nmos   24u    0.13u   12
xrd2    rppd   5u     4.58u   -
xs2     nmos   38u    0.13u   19
xrd3    rppd   8u     4.23u   -
xs3     nmos   66u    0.13u   33
xrd4    rppd   10u    2.48u   -
xs4     nmos   138u   0.13u   69
xrd5    rppd   20u    1.24u   -
xs5     nmos   210u   0.13u   105
"""

DEVICES = {}
for line in DEVICE_TABLE.strip().splitlines():
    name, kind, width, length, fingers = line.split()
    DEVICES[name] = (kind, width, length, fingers)

# ------------------------------------------------------------------------------
# Layout and the stage's local steps
# ------------------------------------------------------------------------------

# Wires that carry a side's 2 mA are 1.2 um or wider on Metal4 and Metal5 and
# meet at six vias or more. Each transistor unit passes 0.5 mA through a
# 0.8 um Metal3 riser with two vias a level.
top = layout.create_cell("pga_stage1")


def Unit(name, dummy=False):
    return primitives.Unit(name, *DEVICES[name], dummy=dummy)


def Placed(unit, x, y, flip=False, turn=False):
    return primitives.Placed(top, unit, x, y, flip=flip, turn=turn)


def resistor(name, x, y):
    kind, width, length, _ = DEVICES[name]
    return primitives.resistor(top, kind, width, length, x, y)


def track(y1, y2, x1, x2):
    return rect(top, METAL[4], x1, y1, x2, y2)


# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

PAIR = Unit("pair")
TAIL = Unit("tail")
DUMMY = Unit("dummy", dummy=True)
SWITCH = {k: Unit(f"xs{k}") for k in range(1, 6)}

GAP = 1.0           # between units in a row
PAIR_Y = 3.90       # origin of each pair row, drains 0.8 um apart
TAIL_Y = 5.94       # origin of each tail row
LOAD_Y = 12.80      # loads, above the upper substrate strip
STRIP_Y = 10.60     # substrate strips at +-STRIP_Y, 1 um wide, outside the tails
RESISTOR_GAP = 1.2  # degeneration resistor to its switch
ROW_GAP = 0.8       # between degeneration rows

# Metal5 trunks, x from and to
TRUNK = {
    "sp":   (-12.2, -10.5),
    "sn":   (10.5, 12.2),
    "outp": (-4.0, -2.8),
    "outn": (2.8, 4.0),
    "vbn":  (-0.3, 0.3),
}

# switch gate lines, x of each
GATE_X = {1: -1.8, 2: -0.9, 3: 0.0, 4: 0.9, 5: 1.8}

pair_left = -(4 * PAIR.width + 3 * GAP) / 2
pair_right = -pair_left
tail_left = -(4 * TAIL.width + 3 * GAP) / 2
tail_right = -tail_left
dummy_x = pair_right + GAP
tie_x = dummy_x + DUMMY.width + 1.15
widest_row = SWITCH[5].width / 2 + RESISTOR_GAP + float(DEVICES["xrd5"][1][:-1])
rhigh_x = snap(max(tail_right, widest_row) + 1.4)

# ------------------------------------------------------------------------------
# Input pair: ABBA over BAAB, dummies at the ends, drains face each other
# ------------------------------------------------------------------------------

columns = [pair_left + k * (PAIR.width + GAP) for k in range(4)]
upper_row = list(zip([Placed(PAIR, x, PAIR_Y, flip=True) for x in columns], "ABBA"))
lower_row = list(zip([Placed(PAIR, x, -PAIR_Y) for x in columns], "BAAB"))
dummies = [Placed(DUMMY, dummy_x, PAIR_Y, flip=True), Placed(DUMMY, dummy_x, -PAIR_Y),
           Placed(DUMMY, -dummy_x, PAIR_Y, flip=True, turn=True), Placed(DUMMY, -dummy_x, -PAIR_Y, turn=True)]

pair_tracks = {
    "inp":  track(-4.55, -3.85, -rhigh_x - 1.0, pair_right),
    "sp":   track(-3.55, -2.35, pair_left, pair_right),
    "outp": track(-2.05, -0.45, pair_left, pair_right),
    "outn": track(0.45, 2.05, pair_left, pair_right),
    "sn":   track(2.35, 3.55, pair_left, pair_right),
    "inn":  track(3.85, 4.55, pair_left, rhigh_x + 1.0),
}

for row, offsets in ((lower_row, (1.0, 2.8, 4.6)), (upper_row, (7.0, 8.8, 10.6))):
    for placed, side in row:
        nets = ("inp", "sp", "outp") if side == "A" else ("inn", "sn", "outn")
        for bar, net, offset in zip("gsd", nets, offsets):
            riser(top, placed.left() + offset, placed.bar(bar), pair_tracks[net])

# substrate ties at the row ends, which the dummies are strapped to
ties = []
for x in (tie_x, -tie_x - 1.0):
    tie = pcell("ptap1", w="1u", l="9u")
    top.insert(db.DCellInstArray(tie.cell_index(), db.DTrans(db.DVector(x, -4.5))))
    ties.append(db.DBox(x, -4.5, x + 1.0, 4.5))
for placed in dummies:
    strap = placed.box(DUMMY.strap)
    tie = min(ties, key=lambda t: abs(t.center().x - strap.center().x))
    rect(top, METAL[1], min(strap.left, tie.left + 0.1), strap.bottom,
         max(strap.right, tie.right - 0.1), strap.bottom + 0.5)

# ------------------------------------------------------------------------------
# Tails: four a row above and below, each side's centroid on the pair's
# ------------------------------------------------------------------------------

tail_columns = [tail_left + k * (TAIL.width + GAP) for k in range(4)]
tail_tracks = {}
for sign, sides in ((1, "ABBA"), (-1, "BAAB")):

    def band(a, b):
        return track(*sorted((sign * a, sign * b)), tail_left, tail_right)

    tracks = {"vbn": band(5.20, 5.70), "vss": band(6.00, 7.20), "sp": band(7.70, 8.50), "sn": band(9.00, 9.80)}
    for x, side in zip(tail_columns, sides):
        placed = Placed(TAIL, x, sign * TAIL_Y, flip=sign < 0)
        riser(top, placed.left() + 2.0, placed.bar("g"), tracks["vbn"])
        riser(top, placed.left() + 8.0, placed.bar("s"), tracks["vss"])
        riser(top, placed.left() + 15.0, placed.bar("d"), tracks["sp" if side == "A" else "sn"])
    tail_tracks[sign] = tracks

# ------------------------------------------------------------------------------
# Loads side by side, vdd above
# ------------------------------------------------------------------------------

vdd = track(17.6, 19.8, -8.0, 8.0)
load_plates = {}
for name, net, x in (("xrlp", "outp", -0.6 - float(DEVICES["xrlp"][1][:-1])), ("xrln", "outn", 0.6)):
    heads = resistor(name, x, LOAD_Y)
    stack(top, pad(heads[1], 1), 1, 4)
    lower = pad(heads[0], -1)
    stack(top, lower, 1, 5)
    # The plate carries the load current sideways to the trunk.
    load_plates[net] = rect(top, METAL[5], lower.left, STRIP_Y + 0.6, lower.right, lower.top)

# ------------------------------------------------------------------------------
# Degeneration: R/2, switch, R/2 a row, halves mirrored about the switch
# ------------------------------------------------------------------------------

stubs = {"sp": [], "sn": []}


def source_stub(net, head):
    """Metal4 from a resistor head to its trunk"""
    grown = pad(head, -1)
    stack(top, grown, 1, 4)
    x1, x2 = TRUNK[net]
    stubs[net].append(rect(top, METAL[4], min(grown.left, x1), grown.bottom, max(grown.right, x2), grown.top))


cursor = -STRIP_Y - 1.0 - 0.8 - ROW_GAP
gate_pads = {}
strip_tops = [-STRIP_Y]
for k in range(6):
    _, width, length, _ = DEVICES[f"xrd{k}"]
    width, length = float(width[:-1]), float(length[:-1])

    if k == 0:
        # always-in segment, halves joined at m0
        y = cursor - length - 0.61
        left_heads = resistor("xrd0", -1.0 - width, y)
        right_heads = resistor("xrd0", 1.0, y)
        rect(top, METAL[1], left_heads[1].right - 0.1, left_heads[1].bottom,
             right_heads[1].left + 0.1, left_heads[1].top)
        source_stub("sp", left_heads[0])
        source_stub("sn", right_heads[0])
        cursor = y - 0.61 - ROW_GAP
        continue

    unit = SWITCH[k]
    switch_y = cursor - unit.bars["d"].top
    switch = Placed(unit, -unit.width / 2, switch_y)
    band = (switch.bar("s").bottom, switch.bar("d").top)
    y = band[0] + 0.07 - length - 0.13
    left_heads = resistor(f"xrd{k}", -unit.width / 2 - RESISTOR_GAP - width, y)
    right_heads = resistor(f"xrd{k}", unit.width / 2 + RESISTOR_GAP, y)

    # switch terminals a and b, one Metal3 block each side
    inner = pad(left_heads[1], 1)
    stack(top, inner, 1, 3)
    block = rect(top, METAL[3], inner.left, band[0], -unit.width / 2 + 1.5, band[1])
    joint(top, 2, switch.bar("d"), block)
    inner = pad(right_heads[1], 1)
    stack(top, inner, 1, 3)
    block = rect(top, METAL[3], unit.width / 2 - 1.5, band[0], inner.right, band[1])
    joint(top, 2, switch.bar("s"), block)

    source_stub("sp", left_heads[0])
    source_stub("sn", right_heads[0])

    # gate to a Metal5 line down to the bottom edge
    gate = switch.bar("g")
    x = GATE_X[k]
    stack(top, db.DBox(x - 0.25, gate.bottom, x + 0.25, gate.top), 2, 5)
    gate_pads[k] = db.DBox(x - 0.25, gate.bottom, x + 0.25, gate.top)

    cursor = min(gate.bottom, y - 0.61) - ROW_GAP
    if k == 2:
        strip_tops.append(cursor - 1.0)
        cursor -= 1.0 + 0.8 + ROW_GAP

# ------------------------------------------------------------------------------
# Gate bias resistors along the sides, inputs at the top, vcm at the bottom
# ------------------------------------------------------------------------------

rhigh_length = float(DEVICES["xrbp"][2][:-1])
rhigh_y = -4.20 - rhigh_length - 0.28
vcm_heads = []
for name, x, net in (("xrbp", -rhigh_x - 1.0, "inp"), ("xrbn", rhigh_x, "inn")):
    heads = resistor(name, x, rhigh_y)
    head = pad(heads[1], 1)
    stack(top, head, 1, 4)
    line = pair_tracks[net]
    rect(top, METAL[4], head.left, min(head.bottom, line.bottom), head.right, max(head.top, line.top))
    vcm_heads.append(pad(heads[0], -1))
    stack(top, vcm_heads[-1], 1, 4)
vcm = rect(top, METAL[4], vcm_heads[0].left, vcm_heads[0].bottom, vcm_heads[1].right, vcm_heads[0].top)
if cursor + ROW_GAP < vcm.top + 0.4:
    raise RuntimeError(f"the degeneration rows reach y = {cursor:.2f}, below the vcm line at {vcm.top:.2f}")

# ------------------------------------------------------------------------------
# Trunks on Metal5
# ------------------------------------------------------------------------------


def trunk(net, y1, y2, joins):
    x1, x2 = TRUNK[net]
    wire = rect(top, METAL[5], x1, y1, x2, y2)
    for other in joins:
        joint(top, 4, other, wire)
    return wire


trunks = {}
for net in ("outp", "outn"):
    trunks[net] = trunk(net, pair_tracks[net].bottom, load_plates[net].top, [pair_tracks[net]])
trunks["vbn"] = trunk("vbn", tail_tracks[-1]["vbn"].bottom, tail_tracks[1]["vbn"].top,
                      [tail_tracks[-1]["vbn"], tail_tracks[1]["vbn"]])
for net in ("sp", "sn"):
    lower = tail_tracks[-1][net]
    joins = [tail_tracks[1][net], pair_tracks[net], lower]
    trunks[net] = trunk(net, lower.bottom, tail_tracks[1][net].top, joins)

    # The degeneration array carries no dc, so its part of the trunk is narrow.
    middle = sum(TRUNK[net]) / 2
    lowest = min(stub.bottom for stub in stubs[net])
    wire = rect(top, METAL[5], middle - 0.3, lowest, middle + 0.3, lower.bottom)
    for stub in stubs[net]:
        joint(top, 4, stub, wire)

for k, gate in gate_pads.items():
    rect(top, METAL[5], gate.left, vcm.bottom, gate.right, gate.top)

# ------------------------------------------------------------------------------
# Substrate ring, strips and vss
# ------------------------------------------------------------------------------

extent = top.dbbox()
inner = db.DBox(snap(extent.left - 1.0), snap(vcm.bottom - 1.6), snap(extent.right + 1.0), snap(extent.top + 1.0))
outer = inner.enlarged(1.0, 1.0)


def tap(x1, y1, x2, y2):
    return primitives.tap(top, x1, y1, x2, y2)


ring = [tap(outer.left, outer.bottom, outer.right, inner.bottom),
        tap(outer.left, inner.top, outer.right, outer.top),
        tap(outer.left, inner.bottom, inner.left, inner.top),
        tap(inner.right, inner.bottom, outer.right, inner.top)]
for x1, y1, x2, y2 in ((outer.left, outer.bottom, outer.right, inner.bottom),
                       (outer.left, inner.top, outer.right, outer.top),
                       (outer.left, outer.bottom, inner.left, outer.top),
                       (inner.right, outer.bottom, outer.right, outer.top)):
    rect(top, METAL[1], x1 + 0.1, y1 + 0.1, x2 - 0.1, y2 - 0.1)

# strips across the block, short of the gate bias resistors
strips = [tap(tail_left - 1.0, STRIP_Y, tail_right + 1.0, STRIP_Y + 1.0)]
for y in strip_tops:
    strips.append(tap(-rhigh_x + 1.2, y - 1.0, rhigh_x - 1.2, y))

# vss trunks: ring, strips, row-end ties and both tail vss tracks
for tie in ties:
    stack(top, db.DBox(tie.left + 0.05, -3.0, tie.right - 0.05, 3.0), 1, 5)
    wire = rect(top, METAL[5], tie.left + 0.05, ring[0].bottom + 0.1, tie.right - 0.05, strips[0].top - 0.1)
    for piece in [ring[0]] + strips:
        stack(top, db.DBox(wire.left, piece.bottom + 0.1, wire.right, piece.top - 0.1), 1, 5)
    for sign in (1, -1):
        joint(top, 4, tail_tracks[sign]["vss"], wire)

# ------------------------------------------------------------------------------
# Labels
# ------------------------------------------------------------------------------

label(top, "vdd", 4, vdd)
label(top, "vss", 4, tail_tracks[-1]["vss"])
label(top, "vcm", 4, vcm)
for net in ("inp", "inn", "sp", "sn"):
    label(top, net, 4, pair_tracks[net])
for net in ("outp", "outn", "vbn"):
    label(top, net, 5, trunks[net])
for k, gate in gate_pads.items():
    label(top, f"g{k}", 5, db.DBox(gate.left, vcm.bottom, gate.right, vcm.bottom + 0.5))

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

primitives.write("pga_stage1", extent)
