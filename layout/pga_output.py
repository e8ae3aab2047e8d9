# ------------------------------------------------------------------------------
# pga_output.py    drawn output stage of the PGA channel
# ------------------------------------------------------------------------------

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import primitives
from primitives import METAL, layout, pad, rect, fill, stack, joint, riser, snap, label

# ------------------------------------------------------------------------------
# Devices, sizes as in design/pga_output.spice
# ------------------------------------------------------------------------------

DEVICE_TABLE = """
xrbp    rppd   24u    4.35u   -
xrbn    rppd   24u    4.35u   -
pair    nmos   80u    0.13u   8
tail    nmos   160u   0.26u   16
dummy   nmos   20u    0.13u   2
xrbip   rhigh  1u     50u     -
xrbin   rhigh  1u     50u     -
xrd0a   rppd   44u    0.5u    -
xrd0b   rppd   44u    0.5u    -
"""

DEVICES = {}
for line in DEVICE_TABLE.strip().splitlines():
    name, kind, width, length, fingers = line.split()
    DEVICES[name] = (kind, width, length, fingers)

# ------------------------------------------------------------------------------
# Current density
# ------------------------------------------------------------------------------

# Each side carries 8 mA, 2 mA a pair unit and 1 mA a tail unit. A pair
# strip carries 0.4 mA, more than its 0.16 um of Metal1 holds, so every strip
# is strapped on Metal2 (0.22 um) with 20 Via1 along it, over 29 contacts.
PAIR_RISER = 2.0    # Metal3, 8 Via2 on a bar and 20 or more Via3, for 2 mA
TAIL_RISER = 1.2    # Metal3, 4 Via2 on a bar and 10 or more Via3, for 1 mA
GATE_RISER = 0.8
BAR        = 1.2    # Metal2, 2.4 mA
TIE        = 1.0    # substrate tie width
TIE_SPACE  = 0.4    # unit's outer edge to its row's tie, M1.b with margin
WIDE       = 4.4    # tracks that gather 8 mA
MEDIUM     = 2.4    # tracks that gather 4 mA
THIN       = 0.8
SPACE      = 0.4    # between tracks

top = layout.create_cell("pga_output")


class Strapped:
    """Transistor with Metal2 on every strip, drains out the top, sources out the bottom"""

    def __init__(self, name):
        self.cell, strips, gates, activ = primitives.transistor(name, *DEVICES[name])
        cell = self.cell
        self.width = activ.width()
        top_edge = activ.top

        # gate strap run out to a pad beside the device
        source_top = -0.92
        gate_pad = db.DBox(snap(self.width + 0.25), snap(source_top - BAR), snap(self.width + 1.05), -0.24)
        rect(cell, METAL[1], gates[0].center().x - 0.13, -0.62, gate_pad.right, -0.24)
        stack(cell, gate_pad, 1, 2)

        # straps on every strip
        even, odd = strips[0::2], strips[1::2]
        drain_bar = db.DBox(snap(even[0].center().x - 0.11), snap(top_edge + 0.30),
                            snap(even[-1].center().x + 0.11), snap(top_edge + 0.30 + BAR))
        source_bar = db.DBox(snap(odd[0].center().x - 0.11), snap(source_top - BAR),
                             snap(odd[-1].center().x + 0.11), source_top)
        for strip in strips:
            x = strip.center().x
            rect(cell, METAL[1], x - 0.105, strip.bottom, x + 0.105, strip.top)
            fill(cell, 1, db.DBox(x - 0.1, strip.bottom + 0.15, x + 0.1, strip.top - 0.15))
        for strip in even:
            x = strip.center().x
            rect(cell, METAL[2], x - 0.11, strip.bottom + 0.10, x + 0.11, drain_bar.bottom)
        for strip in odd:
            x = strip.center().x
            rect(cell, METAL[2], x - 0.11, source_bar.top, x + 0.11, strip.top - 0.10)
        for bar in (drain_bar, source_bar):
            rect(cell, METAL[2], bar.left, bar.bottom, bar.right, bar.top)

        self.bars = {"g": gate_pad, "s": source_bar, "d": drain_bar}


def Placed(unit, x, y, flip=False, turn=False):
    return primitives.Placed(top, unit, x, y, flip=flip, turn=turn)


def resistor(name, x, y):
    kind, width, length, _ = DEVICES[name]
    return primitives.resistor(top, kind, width, length, x, y)


def band(start, direction, nets, spans):
    """Metal4 tracks stacked away from start, first net nearest, None for a gap"""
    tracks = {}
    y = start
    for net, height in nets:
        far = y + direction * height
        if net:
            x1, x2 = spans[net]
            tracks[net] = rect(top, METAL[4], x1, min(y, far), x2, max(y, far))
        y = far + direction * SPACE
    return tracks


# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

PAIR = Strapped("pair")
TAIL = Strapped("tail")
DUMMY = primitives.Unit("out_dummy", *DEVICES["dummy"], dummy=True)

GAP         = 1.6                           # between units in a row, room for the gate pad
UNIT_TOP    = PAIR.bars["d"].top
UNIT_BOTTOM = PAIR.bars["s"].bottom
CENTRE      = WIDE + SPACE / 2                # outer edge of the output tracks
PAIR_Y      = CENTRE + 0.6 + UNIT_TOP         # origin of each pair row, drain bars inward

# Metal5 trunks, x from and to. Each sp and sn trunk passes a band's 4 mA
# from its pair units to its tails, with 25 Via4 at each track.
TRUNK = {
    "inp":  (-12.2, -11.4),
    "sp":   (-10.6, -8.2),
    "outp": (-6.6, -2.2),
    "vbn":  (-0.4, 0.4),
    "outn": (2.2, 6.6),
    "sn":   (8.2, 10.6),
    "inn":  (11.4, 12.2),
}

pair_left = -(4 * PAIR.width + 3 * GAP) / 2
pair_right = -pair_left
tail_left = -(8 * TAIL.width + 7 * GAP) / 2
tail_right = -tail_left
dummy_x = pair_right + GAP
tie_x = snap(dummy_x + DUMMY.width + 1.15)
rhigh_x = snap(tie_x + 2.6)
vss_x = snap(rhigh_x + 2.0)

# Metal4 tracks, x from and to
SPANS = {
    "inp":  (-rhigh_x - 1.0, pair_right + GAP),
    "inn":  (-pair_right - GAP, rhigh_x + 1.0),
    "vcm":  (-rhigh_x - 1.0, rhigh_x + 1.0),
    "sp":   (pair_left, pair_right),
    "sn":   (pair_left, pair_right),
    "tail": (tail_left, tail_right),
    "vss":  (tail_left, tail_right + GAP),
    "vbn":  (tail_left, tail_right + GAP),
}

# ------------------------------------------------------------------------------
# Pair: ABBA over BAAB, dummies at the row ends, drains face each other
# ------------------------------------------------------------------------------

columns = [pair_left + k * (PAIR.width + GAP) for k in range(4)]
upper_row = list(zip([Placed(PAIR, x, PAIR_Y, flip=True) for x in columns], "ABBA"))
lower_row = list(zip([Placed(PAIR, x, -PAIR_Y) for x in columns], "BAAB"))
dummies = [Placed(DUMMY, dummy_x, PAIR_Y, flip=True), Placed(DUMMY, dummy_x, -PAIR_Y),
           Placed(DUMMY, -dummy_x, PAIR_Y, flip=True, turn=True), Placed(DUMMY, -dummy_x, -PAIR_Y, turn=True)]

output_tracks = {
    "outp": rect(top, METAL[4], pair_left, -CENTRE, pair_right, -SPACE / 2),
    "outn": rect(top, METAL[4], pair_left, SPACE / 2, pair_right, CENTRE),
}

# The risers of both rows cross the middle band, so the rows use different
# offsets to keep them apart. The source tracks lie between inp and inn,
# whose coupling would count twice on the differential input, with a gap
# on each side to keep them off the inputs.
pair_bands = {}
for sign, row, offset in ((1, upper_row, 3.0), (-1, lower_row, 0.4)):
    start = sign * (PAIR_Y - UNIT_BOTTOM + 0.6)
    nets = [("inp", THIN), (None, THIN), ("sp", MEDIUM), ("sn", MEDIUM), (None, THIN), ("inn", THIN)]
    if sign < 0:
        nets.append(("vcm", THIN))
    tracks = band(start, sign, nets, SPANS)
    pair_bands[sign] = tracks

    for placed, side in row:
        gate, source, drain = ("inp", "sp", "outp") if side == "A" else ("inn", "sn", "outn")
        riser(top, placed.left() + offset, placed.bar("d"), output_tracks[drain], PAIR_RISER)
        riser(top, placed.left() + 1.5, placed.bar("s"), tracks[source], PAIR_RISER)
        riser(top, placed.bar("g").left, placed.bar("g"), tracks[gate], GATE_RISER)

# substrate ties at the row ends, which the dummies are strapped to
ties = []
for x in (tie_x, -tie_x - 1.0):
    ties.append(primitives.tap(top, x, -PAIR_Y - 1.0, x + 1.0, PAIR_Y + 1.0))
for placed in dummies:
    strap = placed.box(DUMMY.strap)
    tie = min(ties, key=lambda t: abs(t.center().x - strap.center().x))
    rect(top, METAL[1], min(strap.left, tie.left + 0.1), strap.bottom,
         max(strap.right, tie.right - 0.1), strap.bottom + 0.5)

# ------------------------------------------------------------------------------
# Tails: ABBAABBA above, BAABBAAB below, each side's centroid on the pair's
# ------------------------------------------------------------------------------

tail_columns = [tail_left + k * (TAIL.width + GAP) for k in range(8)]
source_bands = {}
vss_bands = {}
tie_rows = []
for sign, sides in ((1, "ABBAABBA"), (-1, "BAABBAAB")):
    edge = max(abs(b.top if sign > 0 else b.bottom) for b in pair_bands[sign].values())
    tracks = band(sign * (edge + SPACE), sign, [("sn", MEDIUM), ("sp", MEDIUM)],
                  {"sn": SPANS["tail"], "sp": SPANS["tail"]})
    source_bands[sign] = tracks

    far = max(abs(b.top if sign > 0 else b.bottom) for b in tracks.values())
    tail_y = sign * (far + 0.6 + UNIT_TOP)

    # A substrate tie along the row's outer side, on the vss side of the
    # units. Without it, parts of the row would lie up to 28.5 um from a tie,
    # past the 20 um that LU.b allows for any part of N+Activ; with it, none
    # in the block lies more than 14.4 um from one.
    tie_near = tail_y + sign * (TIE_SPACE - UNIT_BOTTOM)
    tie_rows.append(tuple(sorted((snap(tie_near), snap(tie_near + sign * TIE)))))
    supply = band(tail_y + sign * (TIE_SPACE + TIE + 0.6 - UNIT_BOTTOM), sign,
                  [("vss", WIDE), ("vbn", THIN)], SPANS)
    vss_bands[sign] = supply

    for x, side in zip(tail_columns, sides):
        placed = Placed(TAIL, x, tail_y, flip=sign > 0)
        riser(top, placed.left() + 7.0, placed.bar("d"), tracks["sp" if side == "A" else "sn"], TAIL_RISER)
        riser(top, placed.left() + 2.0, placed.bar("s"), supply["vss"], TAIL_RISER)
        riser(top, placed.bar("g").left, placed.bar("g"), supply["vbn"], GATE_RISER)

# ------------------------------------------------------------------------------
# Back-termination side by side, vdd above
# ------------------------------------------------------------------------------

# Each head has one contact bar 23.9 um long, the length of 66 contacts at
# their pitch (0.12 mA each), and 50 vias a level (0.16 mA each). The plate
# below, 4.8 um of Metal5, takes the 8 mA sideways to the trunk.
resistor_y = vss_bands[1]["vbn"].top + 0.6 + WIDE + 0.55
width = float(DEVICES["xrbp"][1][:-1])
plates = {}
upper_heads = []
for name, net, x in (("xrbp", "outp", -1.0 - width), ("xrbn", "outn", 1.0)):
    heads = resistor(name, x, resistor_y)
    lower = pad(heads[0], -1)
    stack(top, lower, 1, 5)
    plates[net] = rect(top, METAL[5], lower.left, lower.top - 0.42 - WIDE, lower.right, lower.top)
    upper_heads.append(pad(heads[1], 1))
    stack(top, upper_heads[-1], 1, 5)

# 16 mA for both sides, on Metal4 and Metal5
head = upper_heads[0]
vdd = db.DBox(head.left, head.bottom, upper_heads[1].right, snap(head.bottom + WIDE))
for level in (4, 5):
    rect(top, METAL[level], vdd.left, vdd.bottom, vdd.right, vdd.top)

# ------------------------------------------------------------------------------
# Degeneration: halves side by side, joined at m0 below
# ------------------------------------------------------------------------------

width = float(DEVICES["xrd0a"][1][:-1])
length = float(DEVICES["xrd0a"][2][:-1])
degeneration_y = vss_bands[-1]["vbn"].bottom - 0.6 - length - 0.55
left_heads = resistor("xrd0a", -1.0 - width, degeneration_y)
right_heads = resistor("xrd0b", 1.0, degeneration_y)
rect(top, METAL[1], left_heads[0].right - 0.1, left_heads[0].bottom,
     right_heads[0].left + 0.1, left_heads[0].top)
degeneration_heads = {"sp": pad(left_heads[1], 1), "sn": pad(right_heads[1], 1)}
for head in degeneration_heads.values():
    stack(top, head, 1, 5)

# ------------------------------------------------------------------------------
# Gate bias resistors beside the pair, inputs at the top, vcm at the bottom
# ------------------------------------------------------------------------------

length = float(DEVICES["xrbip"][2][:-1])
for name, x, net in (("xrbip", -rhigh_x - 1.0, "inp"), ("xrbin", rhigh_x, "inn")):
    heads = resistor(name, x, -length / 2)
    ends = ((heads[1], 1, pair_bands[1][net]), (heads[0], -1, pair_bands[-1]["vcm"]))
    for head, outward, track in ends:
        grown = pad(head, outward)
        stack(top, grown, 1, 2)
        riser(top, grown.left + 0.08, grown, track, GATE_RISER)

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
    trunks[net] = trunk(net, output_tracks[net].bottom, plates[net].top, [output_tracks[net]])
for net in ("inp", "inn"):
    trunks[net] = trunk(net, pair_bands[-1][net].bottom, pair_bands[1][net].top,
                        [pair_bands[-1][net], pair_bands[1][net]])
for net in ("sp", "sn"):
    joins = [pair_bands[1][net], pair_bands[-1][net], source_bands[1][net], source_bands[-1][net]]
    trunks[net] = trunk(net, degeneration_heads[net].bottom, source_bands[1][net].top, joins)
trunks["vbn"] = trunk("vbn", vss_bands[-1]["vbn"].bottom, vss_bands[1]["vbn"].top,
                      [vss_bands[-1]["vbn"], vss_bands[1]["vbn"]])

# ------------------------------------------------------------------------------
# Substrate ring and vss
# ------------------------------------------------------------------------------

extent = top.dbbox()
inner = db.DBox(snap(extent.left - 1.0), snap(extent.bottom - 1.0), snap(extent.right + 1.0), snap(extent.top + 1.0))
ring = primitives.ring(top, inner)

# The tail rows' ties run 0.4 um short of the ring's sides, whose Metal1
# they join, as the ring's own pieces do at its corners.
left_side, right_side = ring[2], ring[3]
for y1, y2 in tie_rows:
    primitives.tap(top, left_side.right + 0.4, y1, right_side.left - 0.4, y2)
    rect(top, METAL[1], left_side.left + 0.05, y1 + 0.05, right_side.right - 0.05, y2 - 0.05)

# Two trunks of 4.4 um beside the pair join the vss tracks with 81 Via4
# each, and together hold both sides' 16 mA.
for sign in (1, -1):
    x1, x2 = sorted((sign * vss_x, sign * (vss_x + WIDE)))
    rect(top, METAL[5], x1, vss_bands[-1]["vss"].bottom, x2, vss_bands[1]["vss"].top)
    for supply in vss_bands.values():
        joint(top, 4, supply["vss"], db.DBox(x1, supply["vss"].bottom, x2, supply["vss"].top))

# vss tracks out to the ring's sides
for supply in vss_bands.values():
    track = supply["vss"]
    for side in ring[2:]:
        rect(top, METAL[4], min(side.left + 0.1, track.left), track.bottom, max(side.right - 0.1, track.right), track.top)
        stack(top, db.DBox(side.left + 0.1, track.bottom, side.right - 0.1, track.top), 1, 4)

# ------------------------------------------------------------------------------
# Labels
# ------------------------------------------------------------------------------

label(top, "vdd", 5, vdd)
label(top, "vss", 4, vss_bands[-1]["vss"])
label(top, "vcm", 4, pair_bands[-1]["vcm"])
for net in ("inp", "inn", "sp", "sn"):
    label(top, net, 4, pair_bands[1][net])
for net in ("outp", "outn", "vbn"):
    label(top, net, 5, trunks[net])

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

primitives.write("pga_output", extent)
