# ------------------------------------------------------------------------------
# primitives.py    layers, rules and drawing steps of the block scripts
# ------------------------------------------------------------------------------

import os

import klayout.db as db

# ------------------------------------------------------------------------------
# Layers and rules
# ------------------------------------------------------------------------------

ACTIV, POLY, CONT = (1, 0), (5, 0), (6, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
VIA = {0: CONT, 1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0)}
VIA_SIZE = {0: 0.16, 1: 0.19, 2: 0.19, 3: 0.19, 4: 0.19}
VIA_PITCH = {0: 0.36, 1: 0.48, 2: 0.48, 3: 0.48, 4: 0.48}
LABEL = 25
GRID = 0.005

# Current density, SG13G2 Process Specification Rev. 1.2, section 2.15
# Maximum Current Densities: Metal1 1 mA/um, Metal2 to Metal5 2 mA/um,
# Via1 to Via4 0.4 mA a via, Cont 0.3 mA.
RISER = 0.8

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
library = db.Library.library_by_name("SG13_dev", "sg13g2")


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def um(text):
    """PCell parameter such as '5.31u' as a number"""
    return float(text[:-1])


def rect(cell, layer, x1, y1, x2, y2):
    box = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    cell.shapes(layout.layer(*layer)).insert(box)
    return box


def fill(cell, level, box):
    """Via array centred in box"""
    size, pitch = VIA_SIZE[level], VIA_PITCH[level]
    columns = int((box.width() - size) / pitch + 1e-6) + 1
    rows = int((box.height() - size) / pitch + 1e-6) + 1
    if box.width() < size - 1e-6 or box.height() < size - 1e-6:
        raise ValueError(f"no room for a via {level} in {box}")
    x0 = box.center().x - (columns - 1) * pitch / 2
    y0 = box.center().y - (rows - 1) * pitch / 2
    for column in range(columns):
        for row in range(rows):
            x, y = x0 + column * pitch, y0 + row * pitch
            rect(cell, VIA[level], x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def stack(cell, box, low, high):
    """Metal and vias from level low to high on box"""
    for level in range(low, high + 1):
        rect(cell, METAL[level], box.left, box.bottom, box.right, box.top)
    for level in range(low, high):
        fill(cell, level, box.enlarged(-0.05, -0.05))


def joint(cell, level, lower, upper):
    """Vias where two boxes overlap"""
    fill(cell, level, (lower & upper).enlarged(-0.05, -0.05))


def pcell(name, **parameters):
    variant = layout.add_pcell_variant(library, library.layout().pcell_id(name), parameters)
    return layout.cell(variant)


def shapes(cell, layer):
    region = db.Region(cell.begin_shapes_rec(layout.layer(*layer)))
    return sorted((shape.bbox().to_dtype(layout.dbu) for shape in region.merged().each()), key=lambda b: (b.left, b.bottom))


def label(cell, text, level, box):
    point = box.center()
    cell.shapes(layout.layer(METAL[level][0], LABEL)).insert(db.DText(text, snap(point.x), snap(point.y)))


def pad(head, outward):
    """Terminal bar grown away from the body"""
    if outward < 0:
        return db.DBox(head.left, snap(head.bottom - 0.12), head.right, head.top)
    return db.DBox(head.left, head.bottom, head.right, snap(head.top + 0.12))


def resistor(cell, kind, width, length, x, y):
    """Resistor PCell, terminal bars bottom first"""
    device = pcell(kind, w=width, l=length)
    cell.insert(db.DCellInstArray(device.cell_index(), db.DTrans(db.DVector(x, y))))
    return sorted((b.moved(x, y) for b in shapes(device, METAL[1])), key=lambda b: b.bottom)


def tap(cell, x1, y1, x2, y2):
    """Substrate tie over a box"""
    tie = pcell("ptap1", w=f"{snap(x2 - x1)}u", l=f"{snap(y2 - y1)}u")
    cell.insert(db.DCellInstArray(tie.cell_index(), db.DTrans(db.DVector(snap(x1), snap(y1)))))
    return db.DBox(snap(x1), snap(y1), snap(x2), snap(y2))


def ring(cell, inner, width=1.0, corner_gap=0.4, inset=0.05):
    """Substrate ring around inner, Metal1 over it, pieces bottom, top, left, right"""
    # The side pieces stop short of the corners, because the contact rows of
    # two abutting ties can fall closer than Cnt.b allows.
    outer = inner.enlarged(width, width)
    pieces = [tap(cell, outer.left, outer.bottom, outer.right, inner.bottom),
              tap(cell, outer.left, inner.top, outer.right, outer.top),
              tap(cell, outer.left, inner.bottom + corner_gap, inner.left, inner.top - corner_gap),
              tap(cell, inner.right, inner.bottom + corner_gap, outer.right, inner.top - corner_gap)]
    for x1, y1, x2, y2 in ((outer.left, outer.bottom, outer.right, inner.bottom),
                           (outer.left, inner.top, outer.right, outer.top),
                           (outer.left, outer.bottom, inner.left, outer.top),
                           (inner.right, outer.bottom, outer.right, outer.top)):
        rect(cell, METAL[1], x1 + inset, y1 + inset, x2 - inset, y2 - inset)
    return pieces


def riser(cell, x, bar, track, width=RISER):
    """Metal3 from a Metal2 bar to a Metal4 track"""
    wire = rect(cell, METAL[3], x, min(bar.bottom, track.bottom), x + width, max(bar.top, track.top))
    joint(cell, 2, bar, wire)
    joint(cell, 3, wire, track)


# ------------------------------------------------------------------------------
# MOS unit: PCell, gate strap below, drain comb and source fingers above
# ------------------------------------------------------------------------------

def transistor(name, kind, width, length, fingers):
    """MOS PCell in a unit cell of its own, with a poly gate strap below

    Returns the cell, the device's Metal1 strips and poly gates, and its active
    area.
    """
    device = pcell(kind, w=width, l=length, ng=fingers)
    cell = layout.create_cell(f"unit_{name}")
    cell.insert(db.DCellInstArray(device.cell_index(), db.DTrans()))
    strips = shapes(device, METAL[1])
    gates = shapes(device, POLY)
    activ = shapes(device, ACTIV)[0]
    rect(cell, POLY, gates[0].left - 0.16, -0.50, gates[-1].right + 0.16, -0.18)
    for gate in gates:
        x = gate.center().x
        rect(cell, CONT, x - 0.08, -0.42, x + 0.08, -0.26)
    return cell, strips, gates, activ


class Unit:
    """Transistor with its local wiring"""

    def __init__(self, name, kind, width, length, fingers, dummy=False, drain_riser=None):
        self.cell, strips, gates, activ = transistor(name, kind, width, length, fingers)
        cell = self.cell
        self.width = activ.width()
        self.height = activ.height()
        top_edge = activ.top

        # gate bar
        first, last = gates[0].center().x, gates[-1].center().x
        gate_bar = db.DBox(snap(first - 0.13), -0.62, snap(last + 0.13), -0.24)
        rect(cell, METAL[1], gate_bar.left, gate_bar.bottom, gate_bar.right, gate_bar.top)

        even, odd = strips[0::2], strips[1::2]
        if dummy:
            # Every strip and the gate go to one strap beside the device.
            strap = db.DBox(snap(self.width + 0.25), -0.62, snap(self.width + 0.75), top_edge + 1.50)
            for strip in strips:
                rect(cell, METAL[1], strip.left, top_edge, strip.right, top_edge + 0.40)
            rect(cell, METAL[1], strips[0].left, top_edge + 0.40, strap.right, top_edge + 1.50)
            rect(cell, METAL[1], gate_bar.left, gate_bar.bottom, strap.right, gate_bar.top)
            rect(cell, METAL[1], strap.left, strap.bottom, strap.right, strap.top)
            self.strap = strap
            return

        rect(cell, METAL[2], gate_bar.left, gate_bar.bottom, gate_bar.right, gate_bar.top)
        fill(cell, 1, gate_bar.enlarged(-0.05, -0.05))
        self.gate_bar = gate_bar

        if drain_riser is not None:
            self.lean(odd, even, top_edge, drain_riser)
            return

        # drain comb: even strips up to a Metal1 bar, then Via1 to a Metal2 bar
        for strip in even:
            rect(cell, METAL[1], strip.left, top_edge, strip.right, top_edge + 0.40)
        comb = rect(cell, METAL[1], even[0].left, top_edge + 0.40, even[-1].right, top_edge + 1.50)
        upper = db.DBox(comb.left, snap(top_edge + 1.10), comb.right, comb.top)
        rect(cell, METAL[2], upper.left, upper.bottom, upper.right, upper.top)
        fill(cell, 1, upper.enlarged(-0.05, -0.05))

        # source fingers: Via1 on the odd strips, Metal2 up to a bar under the drain bar
        for strip in odd:
            x = strip.center().x
            rect(cell, METAL[1], x - 0.105, strip.bottom, x + 0.105, strip.top)
            fill(cell, 1, db.DBox(x - 0.1, strip.bottom + 0.15, x + 0.1, strip.top - 0.15))
            rect(cell, METAL[2], x - 0.11, strip.bottom + 0.10, x + 0.11, top_edge + 0.85)
        lower = rect(cell, METAL[2], odd[0].center().x - 0.11, top_edge + 0.40,
                     odd[-1].center().x + 0.11, top_edge + 0.85)

        self.bars = {"g": gate_bar, "s": lower, "d": upper}

    def lean(self, drains, sources, top_edge, drain_riser):
        """Drain on the inner strips and kept apart from the source wiring"""
        cell = self.cell

        # The drain takes the inner strips, as the kit's model assumes for an
        # even finger count, so the outer junctions and unit edges are source.
        # Its comb is held above the source bar, with Metal2 only under the
        # riser. A full Metal2 bar beside the source bar and source fingers of
        # Metal2 down the strips added about 5 fF from each drain to its source.
        for strip in drains:
            rect(cell, METAL[1], strip.left, top_edge, strip.right, top_edge + 0.90)
        rect(cell, METAL[1], drains[0].left, top_edge + 0.90, drains[-1].right, top_edge + 1.50)
        upper = db.DBox(drain_riser, snap(top_edge + 1.10), snap(drain_riser + RISER), snap(top_edge + 1.50))
        rect(cell, METAL[2], upper.left, upper.bottom, upper.right, upper.top)
        fill(cell, 1, upper.enlarged(-0.05, -0.05))

        # source fingers: Via1 near the top of each strip only
        for strip in sources:
            x = strip.center().x
            rect(cell, METAL[1], x - 0.105, strip.top - 0.90, x + 0.105, strip.top)
            fill(cell, 1, db.DBox(x - 0.1, strip.top - 0.85, x + 0.1, strip.top - 0.15))
            rect(cell, METAL[2], x - 0.11, strip.top - 0.90, x + 0.11, top_edge + 0.85)
        lower = rect(cell, METAL[2], sources[0].center().x - 0.11, top_edge + 0.40,
                     sources[-1].center().x + 0.11, top_edge + 0.85)

        self.bars = {"g": self.gate_bar, "s": lower, "d": upper}


class Placed:
    """Unit instance in a cell, mirrored in y (flip) or in x (turn)"""

    def __init__(self, cell, unit, x, y, flip=False, turn=False):
        self.unit, self.x, self.y = unit, x, y
        self.sx, self.sy = (-1 if turn else 1), (-1 if flip else 1)
        code = {(False, False): db.DTrans.R0, (True, False): db.DTrans.M0,
                (False, True): db.DTrans.M90, (True, True): db.DTrans.R180}[(flip, turn)]
        cell.insert(db.DCellInstArray(unit.cell.cell_index(), db.DTrans(code, db.DVector(x, y))))

    def box(self, local):
        x1, x2 = sorted((self.x + self.sx * local.left, self.x + self.sx * local.right))
        y1, y2 = sorted((self.y + self.sy * local.bottom, self.y + self.sy * local.top))
        return db.DBox(snap(x1), snap(y1), snap(x2), snap(y2))

    def bar(self, name):
        return self.box(self.unit.bars[name])

    def left(self):
        return min(self.x, self.x + self.sx * self.unit.width)


# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

def write(name, extent):
    """Layout to the GDS that LAYOUT_GDS names"""
    target = os.environ.get("LAYOUT_GDS", f"build/layout/{name}.gds")
    os.makedirs(os.path.dirname(target), exist_ok=True)
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    layout.write(target, options)
    print(f"{name}.py: wrote {target}, {extent.width():.1f} x {extent.height():.1f} um inside the ring")
