# ------------------------------------------------------------------------------
# gain_stage.py    floorplan shared by the gain-stage scripts
# ------------------------------------------------------------------------------

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import primitives
from primitives import METAL, layout, pad, rect, stack, joint, riser, snap, label, um

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODELS = {"nmos": "sg13_lv_nmos", "rppd": "rppd", "rhigh": "rhigh", "cmim": "cap_cmim"}

# ------------------------------------------------------------------------------
# Floorplan constants, um
# ------------------------------------------------------------------------------

GAP = 1.0            # between units in a row
CENTRE_GAP = 2.0     # between the drain combs of the two pair rows
TAIL_OFFSET = 2.1    # pair row origin to tail row origin
STRIP_GAP = 0.6      # tail row to its substrate strip
COLUMN_GAP = 1.2     # between degeneration columns
TIER_GAP = 0.6       # bus to strip, strip to bus
BUS = 0.8            # degeneration bus height
TRUNK = 1.2          # width of the source trunks
DRAIN_TRUNK = 1.0    # width of the drain trunks
JOINER = 1.0         # width of the Metal5 lines joining the two gate tracks
GATE_LINE = 0.5      # width of a switch gate line

# Each side's 1.75 mA runs on a 1.0 um Metal5 drain trunk and a 1.2 um source
# trunk, which each half's 0.8 um track meets through four vias (0.875 mA). A
# pair or tail unit passes 0.44 mA through a 0.8 um Metal3 riser with two vias
# at its bar and four at its track. A pair unit's drain comb carries it on
# 0.6 um of Metal1, and each source strip takes at most 90 uA through its two
# vias. The upper tails' 1.75 mA reaches the vss pin through two 0.9 um Metal5
# trunks with six vias at each vss track. A tail's 0.16 um drain strips carry
# at most 125 uA at their upper ends.

# pair tracks in the upper half, from the centre out: net of side A or B,
# height, gap to the next; the lower half mirrors them with the sides swapped
# Each drain track is kept 1 um from the other drain and 0.9 um from the
# other side's source, and each gate track lies beside its own source, to
# keep wiring off the outputs and the inputs. The former order, with every
# gap 0.4 um, added about 6 fF to each output.
PAIR_TRACKS = [("d", "A", 0.8, 1.0), ("d", "B", 0.8, 0.9), ("s", "A", 0.8, 0.25), ("g", "A", 0.5, 0.5),
               ("s", "B", 0.8, 0.25), ("g", "B", 0.5, 0.0)]

# tail tracks of the upper row from its origin; the lower row mirrors them
TAIL_TRACKS = {"vbn": (-0.75, -0.15), "vss": (7.6, 8.9), "s_inner": (9.3, 10.2), "s_outer": (10.6, 11.5)}

# riser x within a unit
PAIR_RISERS = {"g": 0.3, "s": 2.3, "d": 3.9}
TAIL_RISERS = {"g": 0.4, "s": 2.0, "d": 3.1}

# degeneration columns by segment, each tier left to right
TIERS = [[4, 2, 1, 3], [5, 0]]

NETS = {"A": {"g": "inp", "s": "sp", "d": "outp"}, "B": {"g": "inn", "s": "sn", "d": "outn"}}

# Rows that every gain stage draws alike; a script's own table overrides them.
SHARED_TABLE = """
xrlp    rppd   5u     5.31u   -
xrln    rppd   5u     5.31u   -
pair    nmos   50u    0.13u   10
tail    nmos   70u    0.26u   7
dummy   nmos   10u    0.13u   2
xrbp    rhigh  1u     50u     -
xrbn    rhigh  1u     50u     -
xrd0    rppd   5u     4.08u   -
"""


# ------------------------------------------------------------------------------
# Device table, checked against the block's netlist
# ------------------------------------------------------------------------------

def parse(table):
    devices = {}
    for line in table.strip().splitlines():
        name, kind, width, length, fingers = line.split()
        devices[name] = (kind, width, length, fingers)
    return devices


def check(name, devices):
    """Stop when a size differs from design/NAME.spice"""
    path = os.path.join(ROOT, "design", f"{name}.spice")
    for line in open(path):
        words = line.split("$")[0].split()
        if not words or not words[0].startswith("x"):
            continue
        values = dict(word.split("=") for word in words if "=" in word)
        model = [word for word in words if "=" not in word][-1]
        instance = words[0]
        entry = {"xm": "pair", "xt": "tail"}.get(instance[:2], instance)
        if entry not in devices and instance[:-1] in devices:
            entry = instance[:-1]
        if entry not in devices:
            raise RuntimeError(f"{path}: {instance} has no row in the device table")
        kind, width, length, fingers = devices[entry]
        drawn = (MODELS[kind], um(width), um(length), fingers)
        wanted = (model, um(values["w"]), um(values["l"]), values.get("ng", "-"))
        if drawn != wanted:
            raise RuntimeError(f"{path}: {instance} is {wanted}, the device table draws {drawn}")


# ------------------------------------------------------------------------------
# Stage
# ------------------------------------------------------------------------------

class Stage:
    """Pair, split tails, loads, degeneration columns and gate bias of one stage"""

    def __init__(self, name, table):
        self.name = name
        self.devices = {**parse(SHARED_TABLE), **parse(table)}
        check(name, self.devices)
        self.top = layout.create_cell(name)

        self.pair = self.unit("pair", drain_riser=PAIR_RISERS["d"])
        self.tail = self.unit("tail")
        self.dummy = self.unit("dummy", dummy=True)

        self.pair_y = snap(CENTRE_GAP / 2 + self.pair.bars["d"].top)
        self.tail_y = snap(self.pair_y + TAIL_OFFSET)
        self.strip_y = snap(self.tail_y + self.tail.bars["d"].top + STRIP_GAP)

        self.pair_right = (4 * self.pair.width + 3 * GAP) / 2
        self.tail_right = (4 * self.tail.width + 3 * GAP) / 2
        self.dummy_x = self.pair_right + GAP
        self.tie_x = snap(self.dummy_x + self.dummy.width + 1.15)
        self.vss_x = (snap(self.tie_x + 0.05), snap(self.tie_x + 0.95))
        self.side_x = (snap(self.tie_x + 1.45), snap(self.tie_x + 1.45 + TRUNK))
        self.rhigh_x = snap(self.side_x[1] + 1.0)

        self.switches = {}
        self.trunks = {}
        self.tracks = {}
        self.strips = []
        self.draw_pair()
        self.draw_tails()
        self.draw_loads()
        self.draw_degeneration()
        self.draw_gate_bias()
        self.draw_trunks()

    def unit(self, name, dummy=False, drain_riser=None):
        return primitives.Unit(name, *self.devices[name], dummy=dummy, drain_riser=drain_riser)

    def place(self, unit, x, y, flip=False, turn=False):
        return primitives.Placed(self.top, unit, x, y, flip=flip, turn=turn)

    def resistor(self, name, x, y):
        kind, width, length, _ = self.devices[name]
        return primitives.resistor(self.top, kind, width, length, x, y)

    def track(self, y1, y2, x1, x2):
        return rect(self.top, METAL[4], x1, y1, x2, y2)

    # --------------------------------------------------------------------------
    # Input pair: ABBA over BAAB, dummies at the row ends, drains face each other
    # --------------------------------------------------------------------------

    def draw_pair(self):
        left, right = -self.pair_right, self.pair_right

        # The two halves carry their own six tracks, so the risers of one row
        # never cross those of the other and a unit needs only three.
        y = CENTRE_GAP / 2
        for terminal, side, height, gap in PAIR_TRACKS:
            for half in (1, -1):
                net = NETS[side if half > 0 else "AB".replace(side, "")][terminal]
                x1, x2 = left, right
                if net == "sp":
                    x1 = -self.side_x[1]
                if net == "sn":
                    x2 = self.side_x[1]
                if half > 0 and net == "inp":
                    x2 = self.rhigh_x + 1.0
                if half > 0 and net == "inn":
                    x1 = -self.rhigh_x - 1.0
                y1, y2 = sorted((half * y, half * (y + height)))
                self.tracks[net, half] = self.track(snap(y1), snap(y2), x1, x2)
            y += height + gap

        columns = [left + k * (self.pair.width + GAP) for k in range(4)]
        for half, sides in ((1, "ABBA"), (-1, "BAAB")):
            for x, side in zip(columns, sides):
                placed = self.place(self.pair, x, half * self.pair_y, flip=half > 0)
                for terminal, offset in PAIR_RISERS.items():
                    net = NETS[side][terminal]
                    riser(self.top, x + offset, placed.bar(terminal), self.tracks[net, half])

        # dummies strapped to substrate ties at the row ends
        dummies = [self.place(self.dummy, self.dummy_x, self.pair_y, flip=True),
                   self.place(self.dummy, self.dummy_x, -self.pair_y),
                   self.place(self.dummy, -self.dummy_x, self.pair_y, flip=True, turn=True),
                   self.place(self.dummy, -self.dummy_x, -self.pair_y, turn=True)]
        reach = snap(self.pair_y + 0.6)
        self.ties = [primitives.tap(self.top, x, -reach, x + 1.0, reach) for x in (self.tie_x, -self.tie_x - 1.0)]
        for placed in dummies:
            strap = placed.box(self.dummy.strap)
            tie = min(self.ties, key=lambda t: abs(t.center().x - strap.center().x))
            rect(self.top, METAL[1], min(strap.left, tie.left + 0.1), strap.bottom,
                 max(strap.right, tie.right - 0.1), strap.bottom + 0.5)

    # --------------------------------------------------------------------------
    # Tails: four a row, each side's centroid on the pair's
    # --------------------------------------------------------------------------

    def draw_tails(self):
        left, right = -self.tail_right, self.tail_right
        columns = [left + k * (self.tail.width + GAP) for k in range(4)]
        self.tail_tracks = {}
        for half, sides, inner in ((1, "ABBA", "sp"), (-1, "BAAB", "sn")):
            outer = "sn" if inner == "sp" else "sp"

            def band(offsets, x1=left, x2=right):
                y1, y2 = sorted((half * (self.tail_y + offsets[0]), half * (self.tail_y + offsets[1])))
                return self.track(snap(y1), snap(y2), x1, x2)

            tracks = {"vbn": band(TAIL_TRACKS["vbn"]),
                      "vss": band(TAIL_TRACKS["vss"], -self.vss_x[1], self.vss_x[1])}
            for net, key in ((inner, "s_inner"), (outer, "s_outer")):
                x1, x2 = (-self.side_x[1], right) if net == "sp" else (left, self.side_x[1])
                tracks[net] = band(TAIL_TRACKS[key], x1, x2)

            for x, side in zip(columns, sides):
                placed = self.place(self.tail, x, half * self.tail_y, flip=half < 0)
                riser(self.top, x + TAIL_RISERS["g"], placed.bar("g"), tracks["vbn"])
                riser(self.top, x + TAIL_RISERS["s"], placed.bar("s"), tracks["vss"])
                riser(self.top, x + TAIL_RISERS["d"], placed.bar("d"), tracks[NETS[side]["s"]])
            self.tail_tracks[half] = tracks

    # --------------------------------------------------------------------------
    # Loads side by side above the upper strip, vdd over their heads
    # --------------------------------------------------------------------------

    def draw_loads(self):
        base = snap(self.strip_y + 1.0 + 1.5)
        width = um(self.devices["xrlp"][1])
        self.load_plates = {}
        for name, net, x in (("xrlp", "outp", -0.6 - width), ("xrln", "outn", 0.6)):
            heads = self.resistor(name, x, base)
            upper = pad(heads[1], 1)
            stack(self.top, upper, 1, 4)
            lower = pad(heads[0], -1)
            stack(self.top, lower, 1, 5)
            # The plate carries the load current down to the trunk.
            self.load_plates[net] = rect(self.top, METAL[5], lower.left, self.strip_y + 0.5, lower.right, lower.top)
        self.vdd = self.track(snap(upper.bottom - 0.3), snap(upper.bottom + 1.9), -8.0, 8.0)

    # --------------------------------------------------------------------------
    # Degeneration: a column a segment, R/2 above and below its switch
    # --------------------------------------------------------------------------

    def draw_degeneration(self):
        self.buses = {"sp": [], "sn": []}
        self.gate_lines = {}
        taken = []
        top_edge = -self.strip_y - 1.0 - TIER_GAP
        for tier in TIERS:
            widths = [um(self.devices[f"xrd{k}"][1]) + 0.4 for k in tier]
            x = -(sum(widths) + COLUMN_GAP * (len(tier) - 1)) / 2
            centres = []
            for width in widths:
                centres.append(x + width / 2)
                x += width + COLUMN_GAP
            span = (snap(centres[0] - widths[0] / 2), snap(centres[-1] + widths[-1] / 2))

            # switch bottoms on one line, set by the tallest upper half
            half = max([self.switch(k).bars["d"].top for k in tier if k] + [0.0]) / 2
            upper = [self.column_rise(k, half) for k in tier]
            switch_y = snap(top_edge - BUS - TIER_GAP - max(upper))
            middle = snap(switch_y + half)
            heads = [self.draw_column(k, centre, switch_y, middle, taken) for k, centre in zip(tier, centres)]

            sp_bus = self.track(snap(top_edge - BUS), top_edge, -self.side_x[1], span[1])
            lowest = min(bottom.bottom for _, bottom in heads)
            sn_bus = self.track(snap(lowest - TIER_GAP - BUS), snap(lowest - TIER_GAP), span[0], self.side_x[1])
            for upper, lower in heads:
                x = upper.center().x
                rect(self.top, METAL[4], x - 0.5, upper.bottom, x + 0.5, sp_bus.top)
                rect(self.top, METAL[4], x - 0.5, sn_bus.bottom, x + 0.5, lower.top)
            self.buses["sp"].append(sp_bus)
            self.buses["sn"].append(sn_bus)

            strip_top = snap(sn_bus.bottom - TIER_GAP)
            if tier is not TIERS[-1]:
                self.strips.append((strip_top - 1.0, strip_top))
            top_edge = snap(strip_top - 1.0 - TIER_GAP)
        self.array_bottom = min(bus.bottom for bus in self.buses["sn"])

    def column_rise(self, k, half):
        """Switch bottom to the top of the upper resistor's outer head"""
        length = um(self.devices[f"xrd{k}"][2])
        height = self.switch(k).bars["d"].top if k else half
        return height + 0.5 + 0.55 + length + 0.55

    def switch(self, k):
        if k not in self.switches:
            self.switches[k] = self.unit(f"xs{k}")
        return self.switches[k]

    def draw_column(self, k, centre, switch_y, middle, taken):
        _, width, length, _ = self.devices[f"xrd{k}"]
        width, length = um(width), um(length)
        left = centre - width / 2

        if k == 0:
            # always-in segment, halves joined at m0 halfway up the switches
            upper_y = snap(middle + 0.5 + 0.55)
            lower_y = snap(middle - 0.5 - 0.55 - length)
            upper = self.resistor("xrd0", left, upper_y)
            lower = self.resistor("xrd0", left, lower_y)
            inner_top, inner_bottom = pad(upper[0], -1), pad(lower[1], 1)
            stack(self.top, inner_top, 1, 2)
            stack(self.top, inner_bottom, 1, 2)
            rect(self.top, METAL[2], centre - 0.3, inner_bottom.bottom, centre + 0.3, inner_top.top)
        else:
            unit = self.switch(k)
            switch = self.place(unit, snap(centre - unit.width / 2), switch_y)
            right = switch.x + unit.width
            if right + 0.9 > left + width - 0.02:
                raise RuntimeError(f"xs{k} leaves no room beside it for the b terminal")
            upper_y = snap(switch.bar("d").top + 0.5 + 0.55)
            lower_y = snap(switch.bar("g").bottom - 0.5 - 0.55 - length)
            upper = self.resistor(f"xrd{k}", left, upper_y)
            lower = self.resistor(f"xrd{k}", left, lower_y)

            # a: drain bar straight up to the upper half
            inner_top = pad(upper[0], -1)
            stack(self.top, inner_top, 1, 2)
            drain = switch.bar("d")
            rect(self.top, METAL[2], max(drain.left, inner_top.left), drain.bottom,
                 min(drain.right, inner_top.right), inner_top.top)

            # b: source bar out to the right and down to the lower half
            inner_bottom = pad(lower[1], 1)
            stack(self.top, inner_bottom, 1, 2)
            source = switch.bar("s")
            rect(self.top, METAL[2], source.right - 0.1, source.bottom, right + 0.9, source.top)
            rect(self.top, METAL[2], right + 0.4, inner_bottom.bottom, right + 0.9, source.top)

            # gate to a Metal5 line down to the bottom edge, clear of the lines above
            gate = switch.bar("g")
            x = self.free_x(gate, taken)
            box = db.DBox(snap(x - GATE_LINE / 2), gate.bottom, snap(x + GATE_LINE / 2), gate.top)
            stack(self.top, box, 2, 5)
            self.gate_lines[k] = box
            taken.append(x)

        outer_top, outer_bottom = pad(upper[1], 1), pad(lower[0], -1)
        stack(self.top, outer_top, 1, 4)
        stack(self.top, outer_bottom, 1, 4)
        return outer_top, outer_bottom

    def free_x(self, gate, taken):
        """Gate line position on the bar, 0.8 um or more from the lines above"""
        centre = gate.center().x
        room = (gate.width() - GATE_LINE) / 2 - 0.05
        steps = int(room / 0.1)
        for step in sorted(range(-steps, steps + 1), key=abs):
            x = snap(centre + 0.1 * step)
            if all(abs(x - other) >= GATE_LINE + 0.3 for other in taken):
                return x
        raise RuntimeError(f"no room for a gate line on {gate}")

    # --------------------------------------------------------------------------
    # Gate bias resistors beside the core, vcm around the array
    # --------------------------------------------------------------------------

    def draw_gate_bias(self):
        length = self.devices["xrbp"][2]
        head_top = snap(self.tracks["inp", 1].bottom - 0.3)
        y = snap(head_top - um(length) - 0.55)
        self.vcm_heads = []
        for name, x, net in (("xrbp", self.rhigh_x, "inp"), ("xrbn", -self.rhigh_x - 1.0, "inn")):
            heads = self.resistor(name, x, y)
            head = pad(heads[1], 1)
            stack(self.top, head, 1, 4)
            line = self.tracks[net, 1]
            rect(self.top, METAL[4], head.left, head.bottom, head.right, max(head.top, line.top))
            self.vcm_heads.append(pad(heads[0], -1))
            stack(self.top, self.vcm_heads[-1], 1, 4)

        # The line runs below the array, clear of its buses.
        bottom = snap(self.array_bottom - 1.6)
        for head in self.vcm_heads:
            rect(self.top, METAL[4], head.left, bottom, head.right, head.top)
        self.vcm = rect(self.top, METAL[4], -self.rhigh_x - 1.0, bottom, self.rhigh_x + 1.0, bottom + 0.8)

    # --------------------------------------------------------------------------
    # Trunks on Metal5
    # --------------------------------------------------------------------------

    def trunk(self, net, x1, x2, y1, y2, joins):
        wire = rect(self.top, METAL[5], x1, y1, x2, y2)
        for other in joins:
            joint(self.top, 4, other, wire)
        self.trunks[net] = wire
        return wire

    def draw_trunks(self):
        tails = self.tail_tracks

        # outputs either side of vbn, up to the load plates
        for net, sign in (("outp", -1), ("outn", 1)):
            x1, x2 = sorted((sign * 1.3, sign * (1.3 + DRAIN_TRUNK)))
            lower, upper = self.tracks[net, -1], self.tracks[net, 1]
            self.trunk(net, x1, x2, lower.bottom, self.load_plates[net].top, [lower, upper])
        self.trunk("vbn", -0.3, 0.3, tails[-1]["vbn"].bottom, tails[1]["vbn"].top, [tails[-1]["vbn"], tails[1]["vbn"]])

        # each side's gate tracks joined near the row end
        for net, sign in (("inp", 1), ("inn", -1)):
            lower, upper = self.tracks[net, -1], self.tracks[net, 1]
            x1, x2 = sorted((sign * (self.pair_right - 1.9), sign * (self.pair_right - 1.9 + JOINER)))
            self.trunk(f"{net}_joiner", x1, x2, min(lower.bottom, upper.bottom), max(lower.top, upper.top),
                       [lower, upper])

        # sources down the sides, from the upper tails to the lowest bus
        for net, sign in (("sp", -1), ("sn", 1)):
            x1, x2 = sorted((sign * self.side_x[0], sign * self.side_x[1]))
            joins = [tails[1][net], tails[-1][net], self.tracks[net, 1], self.tracks[net, -1]] + self.buses[net]
            self.trunk(net, x1, x2, min(bus.bottom for bus in self.buses[net]), tails[1][net].top, joins)

    # --------------------------------------------------------------------------
    # Substrate ring, strips, vss and labels
    # --------------------------------------------------------------------------

    def finish(self):
        top = self.top
        extent = top.dbbox()
        inner = db.DBox(snap(extent.left - 1.0), snap(extent.bottom - 1.0),
                        snap(extent.right + 1.0), snap(extent.top + 1.0))
        primitives.ring(top, inner, corner_gap=0.0, inset=0.08)

        # Strips above and below the tails reach the vss trunks; the upper one
        # and those between the tiers are also bridged to the ring.
        reach = self.vss_x[1] + 0.05
        upper = primitives.tap(top, -reach, self.strip_y, reach, self.strip_y + 1.0)
        lower = primitives.tap(top, -reach, -self.strip_y - 1.0, reach, -self.strip_y)
        bridged = [upper] + [primitives.tap(top, -reach, y1, reach, y2) for y1, y2 in self.strips]
        for strip in bridged:
            y = strip.center().y
            rect(top, METAL[1], inner.left - 0.1, y - 0.3, strip.left + 0.2, y + 0.3)
            rect(top, METAL[1], strip.right - 0.2, y - 0.3, inner.right + 0.1, y + 0.3)

        # vss trunks over the row-end ties
        for sign in (1, -1):
            x1, x2 = sorted((sign * self.vss_x[0], sign * self.vss_x[1]))
            wire = rect(top, METAL[5], x1, lower.bottom + 0.1, x2, upper.top - 0.1)
            for piece in (upper, lower):
                stack(top, db.DBox(x1, piece.bottom + 0.1, x2, piece.top - 0.1), 1, 5)
            stack(top, db.DBox(x1, -2.6, x2, 2.6), 1, 5)
            for half in (1, -1):
                joint(top, 4, self.tail_tracks[half]["vss"], wire)

        label(top, "vdd", 4, self.vdd)
        label(top, "vss", 4, self.tail_tracks[-1]["vss"])
        label(top, "vcm", 4, self.vcm)
        for net in ("inp", "inn", "sp", "sn"):
            label(top, net, 4, self.tracks[net, 1])
        for net in ("outp", "outn", "vbn"):
            label(top, net, 5, self.trunks[net])

        # gate lines down to the edge of the ring, named there
        for k, box in self.gate_lines.items():
            wire = rect(top, METAL[5], box.left, inner.bottom + 0.2, box.right, box.top)
            label(top, f"g{k}", 5, db.DBox(wire.left, wire.bottom, wire.right, wire.bottom + 0.5))

        primitives.write(self.name, extent)
