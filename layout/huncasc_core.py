#!/usr/bin/env python3
"""Draws huncasc_core (final inverters, switches and cascodes) as plain polygons."""

import argparse
import json
import pathlib

import gdstk

# layers
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
M1 = (68, 20)
VIA1 = (68, 44)
M2 = (69, 20)
VIA2 = (69, 44)
M3 = (70, 20)
VIA3 = (70, 44)
M4 = (71, 20)
VIA4 = (71, 44)
M5 = (72, 20)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
HVI = (75, 20)
HVNTM = (125, 20)
LABEL = {M1: (68, 5), M2: (69, 5), M3: (70, 5), M4: (71, 5), M5: (72, 5)}

GRID = 0.005
STRIPE = 0.29
# two licon and mcon columns between gates
WIDE_STRIPE = 0.63
CUT = 0.17
BUS_HEIGHT = 2.4

# cut size, spacing and the metal-below and metal-above enclosures of each via
VIAS = {
    VIA1: (0.15, 0.17, 0.085, 0.085, M1, M2),
    VIA2: (0.20, 0.20, 0.085, 0.065, M2, M3),
    VIA3: (0.20, 0.20, 0.09, 0.065, M3, M4),
    VIA4: (0.80, 0.80, 0.19, 0.31, M4, M5),
}

# longest block of a via array between missing cuts
SEGMENT = {VIA1: 2.0, VIA2: 2.0, VIA3: 2.0, VIA4: 5.0}


def snap(value):
    return round(round(value / GRID) * GRID, 3)


class Drawing:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)
        self.sections = []

    def section(self, name, path, current, kind, layers, where, avg_share=1.0, rms_share=1.0):
        """A place on a current path for the current-density check: a strap's cut line or a via box."""
        key = "line" if kind == "strap" else "box"
        self.sections.append({"name": name, "path": path, "kind": kind, "layers": list(layers),
                              key: [snap(v) for v in where], "current": current,
                              "avg_share": round(avg_share, 6), "rms_share": round(rms_share, 6)})

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def label(self, layer, text, x, y):
        number, texttype = LABEL[layer]
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=texttype))

    def cuts(self, layer, x0, y0, x1, y1, size, space):
        """An array of square cuts centred in a box."""
        pitch = size + space
        columns = max(1, int((x1 - x0 - size) / pitch + 1e-6) + 1)
        rows = max(1, int((y1 - y0 - size) / pitch + 1e-6) + 1)
        left = snap((x0 + x1 - (columns - 1) * pitch - size) / 2)
        bottom = snap((y0 + y1 - (rows - 1) * pitch - size) / 2)
        for i in range(columns):
            for j in range(rows):
                x = snap(left + i * pitch)
                y = snap(bottom + j * pitch)
                self.rect(layer, x, y, x + size, y + size)

    def via(self, layer, x0, y0, x1, y1):
        """Cuts of one via layer in a box, with both metals grown around them.

        A long array is drawn as blocks of at most SEGMENT with a missing cut between them, since
        the extraction joins touching cuts into one contact and takes its current at one point.
        """
        size, space, below, above, lower, upper = VIAS[layer]
        margin = max(below, above)
        x0c, y0c, x1c, y1c = x0 + margin, y0 + margin, x1 - margin, y1 - margin
        length = SEGMENT[layer]
        gap = size + space
        nx = max(1, round((x1c - x0c + gap) / (length + gap)))
        ny = max(1, round((y1c - y0c + gap) / (length + gap)))
        wx = (x1c - x0c - (nx - 1) * gap) / nx
        wy = (y1c - y0c - (ny - 1) * gap) / ny
        for i in range(nx):
            for j in range(ny):
                bx = x0c + i * (wx + gap)
                by = y0c + j * (wy + gap)
                self.cuts(layer, bx, by, bx + wx, by + wy, size, space)
        self.rect(lower, x0, y0, x1, y1)
        self.rect(upper, x0, y0, x1, y1)

    def stack(self, x0, y0, x1, y1, bottom, top):
        """Vias from one metal up to another over the same box."""
        order = [M1, M2, M3, M4, M5]
        cut = {M1: VIA1, M2: VIA2, M3: VIA3, M4: VIA4}
        for metal in order[order.index(bottom):order.index(top)]:
            self.via(cut[metal], x0, y0, x1, y1)

    def poly_contact(self, x0, y0, x1, y1, metal=True):
        """Poly pad with its licons, li1 and, if asked, mcons and met1."""
        self.rect(POLY, x0, y0, x1, y1)
        self.rect(NPC, x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1)
        self.cuts(LICON, x0 + 0.08, y0 + 0.08, x1 - 0.08, y1 - 0.08, CUT, CUT)
        self.rect(LI, x0, y0, x1, y1)
        if metal:
            self.cuts(MCON, x0 + 0.06, y0 + 0.06, x1 - 0.06, y1 - 0.06, CUT, 0.19)
            self.rect(M1, x0, y0, x1, y1)


def unit_width(fingers, length, stripes=(STRIPE, STRIPE)):
    """Diffusion width of a unit: the fingers and, between and around them, source and drain stripes."""
    source, drain = stripes
    return fingers * length + (fingers // 2 + 1) * source + fingers // 2 * drain


class Unit:
    """An even number of fingers with the source at both ends and the drains inside.

    Every stripe carries licon, li1, mcon and met1. A met2 bus along the top joins the drains
    and one along the bottom the sources, unless buses is off; the gates are joined by a poly
    bar below. With double on, every stripe is doubled on met2 between the buses.
    """

    def __init__(self, draw, x0, y0, fingers, width, length, buses=True, double=False, stripes=(STRIPE, STRIPE)):
        assert fingers % 2 == 0
        self.x0, self.y0 = x0, y0
        self.fingers, self.width, self.length = fingers, width, length
        self.widths = [stripes[i % 2] for i in range(fingers + 1)]
        self.lefts = [snap(x0 + sum(self.widths[:i]) + i * length) for i in range(fingers + 1)]
        self.x1 = snap(self.lefts[-1] + self.widths[-1])
        self.y1 = snap(y0 + width)
        draw.rect(DIFF, x0, y0, self.x1, self.y1)

        # buses no taller than needed, to keep drain-to-source wiring capacitance down
        if buses:
            height = snap(min(width / 2 - 0.15, BUS_HEIGHT))
            self.drain_bus = (x0, snap(self.y1 - height), self.x1, self.y1)
            self.source_bus = (x0, y0, self.x1, snap(y0 + height))
            for m in (self.drain_bus, self.source_bus):
                draw.rect(M2, *m)

        # stripes
        for i, (left, stripe) in enumerate(zip(self.lefts, self.widths)):
            centre = left + stripe / 2
            # licons keep 0.06 from the gates; two mcon columns need li1 a little wider
            half = stripe / 2 - 0.06
            wide = stripe > STRIPE
            li = half + 0.01 if wide else half
            metal = li + 0.03 if wide else 0.13
            draw.cuts(LICON, centre - half, y0 + 0.04, centre + half, self.y1 - 0.04, CUT, CUT)
            draw.rect(LI, centre - li, y0 - 0.04, centre + li, self.y1 + 0.04)
            draw.cuts(MCON, centre - li - 0.01, y0 + 0.06, centre + li + 0.01, self.y1 - 0.06, CUT, 0.19)
            draw.rect(M1, centre - metal, y0 - 0.04, centre + metal, self.y1 + 0.04)
            if buses:
                bus = self.drain_bus if i % 2 else self.source_bus
                draw.cuts(VIA1, centre - metal + 0.055, bus[1] + 0.1, centre + metal - 0.055, bus[3] - 0.1, 0.15, 0.17)
            if double:
                # met1 alone is over its limit where a stripe meets its bus
                low = self.source_bus[3] + (0.14 if i % 2 else 0.0)
                high = self.drain_bus[1] - (0.0 if i % 2 else 0.14)
                draw.rect(M2, centre - metal, low, centre + metal, high)
                draw.cuts(VIA1, centre - metal + 0.055, low + 0.1, centre + metal - 0.055, high - 0.1, 0.15, 0.17)

        # gates joined by a contacted poly bar
        gate_left = snap(x0 + self.widths[0])
        gate_right = snap(self.x1 - self.widths[-1])
        bar_top = snap(y0 - 0.3)
        bar_bottom = snap(bar_top - 0.41)
        for left, stripe in zip(self.lefts, self.widths[:-1]):
            gate = snap(left + stripe)
            draw.rect(POLY, gate, bar_top, gate + length, self.y1 + 0.13)
        self.gate_bar = (gate_left, bar_bottom, gate_right, bar_top)
        draw.poly_contact(*self.gate_bar)


def tap_ring(draw, inner, implant, ring=0.41):
    """A contacted tap ring around a box, returning its outer edge."""
    x0, y0, x1, y1 = inner
    for box in ((x0 - ring, y0 - ring, x1 + ring, y0), (x0 - ring, y1, x1 + ring, y1 + ring),
                (x0 - ring, y0, x0, y1), (x1, y0, x1 + ring, y1)):
        draw.rect(TAP, *box)
        draw.rect(LI, *box)
        draw.rect(M1, *box)
        bx0, by0, bx1, by1 = box
        draw.cuts(LICON, bx0 + 0.12, by0 + 0.12, bx1 - 0.12, by1 - 0.12, CUT, CUT)
        draw.cuts(MCON, bx0 + 0.12, by0 + 0.12, bx1 - 0.12, by1 - 0.12, CUT, 0.19)
        draw.rect(implant, bx0 - 0.13, by0 - 0.13, bx1 + 0.13, by1 + 0.13)
    return (x0 - ring, y0 - ring, x1 + ring, y1 + ring)


class Row:
    """Four units A B B A about x = 0, a field-poly dummy at each end, and a tap ring."""

    def __init__(self, draw, y0, fingers, width, length, gap, kind, double=False, stripes=(STRIPE, STRIPE)):
        extent = unit_width(fingers, length, stripes)
        starts = [-2 * extent - 1.5 * gap, -extent - 0.5 * gap, 0.5 * gap, extent + 1.5 * gap]
        self.double = double
        self.units = [Unit(draw, snap(x), y0, fingers, width, length, double=double, stripes=stripes)
                      for x in starts]
        self.halves = {"P": [self.units[0], self.units[3]], "N": [self.units[1], self.units[2]]}
        self.x0 = self.units[0].x0
        self.x1 = self.units[3].x1
        self.y0, self.y1 = y0, snap(y0 + width)

        # implants
        hv = kind == "hv"
        implant = NSDM if kind in ("n", "hv") else PSDM
        draw.rect(implant, self.x0 - 0.13, y0 - 0.13, self.x1 + 0.13, self.y1 + 0.13)
        if hv:
            draw.rect(HVNTM, self.x0 - 0.185, y0 - 0.185, self.x1 + 0.185, self.y1 + 0.185)

        # dummies at both ends, tied to the ring
        self.dummies = []
        for side in (-1, 1):
            edge = self.x0 - 0.3 - length if side < 0 else self.x1 + 0.3
            draw.rect(POLY, edge, y0 - 0.13, edge + length, self.y1 + 0.45)
            pad = (edge + length / 2 - 0.2, self.y1 + 0.45, edge + length / 2 + 0.2, self.y1 + 0.86)
            draw.poly_contact(*pad, metal=False)
            self.dummies.append(pad)

        # tap ring
        margin = 1.2
        self.ring_inner = (self.x0 - margin, self.units[0].gate_bar[1] - 1.6, self.x1 + margin, self.y1 + 1.6)
        self.outer = tap_ring(draw, self.ring_inner, NSDM if kind == "p" else PSDM)

        # dummy ties to the ring top
        for pad in self.dummies:
            draw.rect(LI, pad[0], pad[1], pad[2], self.ring_inner[3] + 0.1)

        if kind == "p":
            draw.rect(NWELL, self.outer[0] - 0.2, self.outer[1] - 0.2, self.outer[2] + 0.2, self.outer[3] + 0.2)
        if hv:
            draw.rect(HVI, self.outer[0] - 0.4, self.outer[1] - 0.4, self.outer[2] + 0.4, self.outer[3] + 0.4)

    def trunks(self, draw, region, nets, gap=0.4):
        """met3 trunks over a bus region, one a net, each joined to its own units."""
        first = self.units[0].drain_bus if region == "drain" else self.units[0].source_bus
        bottom, top = first[1] + 0.1, first[3] - 0.1
        share = (top - bottom - gap * (len(nets) - 1)) / len(nets)
        result = {}
        for k, (half, net) in enumerate(nets):
            y0 = snap(bottom + k * (share + gap))
            y1 = snap(y0 + share)
            units = self.units if half is None else self.halves[half]
            x0 = min(u.x0 for u in units)
            x1 = max(u.x1 for u in units)
            draw.rect(M3, x0, y0, x1, y1)
            for unit in units:
                draw.via(VIA2, unit.x0 + 0.2, y0, unit.x1 - 0.2, y1)
            result[net] = (x0, y0, x1, y1)
        return result

    def pads(self, draw, region):
        """A met3 pad over each unit's bus, joined to it by via2."""
        result = []
        for unit in self.units:
            bus = unit.drain_bus if region == "drain" else unit.source_bus
            box = (unit.x0, snap(bus[1] + 0.1), unit.x1, snap(bus[3] - 0.1))
            draw.rect(M3, *box)
            draw.via(VIA2, unit.x0 + 0.2, box[1], unit.x1 - 0.2, box[3])
            result.append(box)
        return result

    def gate_straps(self, draw):
        """met2 over the gate bars, the two middle units joined."""
        a1, b1, b2, a2 = (u.gate_bar for u in self.units)
        straps = {"P": [a1, a2], "N": [(b1[0], b1[1], b2[2], b2[3])]}
        for half in straps:
            for box in straps[half]:
                draw.via(VIA1, *box)
        draw.rect(M1, b1[2], b1[1], b2[0], b1[3])
        return straps


class Bleeder:
    """An idle bleeder of two fingers in its own p-tap ring, the drain brought up to met3."""

    def __init__(self, draw, x0, y0, fingers, width, length):
        assert fingers == 2
        unit = Unit(draw, x0, y0, fingers, width, length, buses=False)
        self.gate_bar = unit.gate_bar
        draw.rect(NSDM, unit.x0 - 0.13, y0 - 0.13, unit.x1 + 0.13, unit.y1 + 0.13)
        self.ring_inner = (unit.x0 - 1.2, unit.gate_bar[1] - 1.6, unit.x1 + 1.2, unit.y1 + 1.6)
        self.outer = tap_ring(draw, self.ring_inner, PSDM)

        # sources up into the ring, drains up to a met3 pad
        pitch = length + STRIPE
        for i in range(fingers + 1):
            centre = snap(x0 + i * pitch + STRIPE / 2)
            if i % 2 == 0:
                draw.rect(M1, centre - 0.13, unit.y1, centre + 0.13, self.ring_inner[3] + 0.2)
            else:
                self.drain = (centre - 0.25, unit.y1 + 0.4, centre + 0.25, unit.y1 + 1.2)
                draw.rect(M1, centre - 0.13, unit.y1, centre + 0.13, self.drain[1])
                draw.stack(*self.drain, M1, M3)


def riser(draw, x, width, y0, y1):
    draw.rect(M4, x - width / 2, y0, x + width / 2, y1)


def land(draw, x, width, box, bottom):
    """A riser's via stack onto a box from the given metal."""
    draw.stack(x - width / 2, box[1], x + width / 2, box[3], bottom, M4)


# idle bleeders: fingers, finger width, length
BLEEDER = (2, 0.42, 8.0)

# rows from the bottom: name, fingers a unit, finger width, length, unit gap, kind
PLAN = [
    ("inv_p", 10, 6.5, 0.15, 0.8, "p"),
    ("inv_n", 4, 6.5, 0.15, 0.8, "n"),
    ("switch", 20, 5.0, 0.15, 0.8, "n"),
    ("cascode", 20, 10.25, 0.5, 1.0, "hv"),
]
DOUBLED = ("cascode",)
# Source and drain stripes of two contact columns, since the licons' resistance degenerates the
# switch and the cascode. The cascode's drains stay narrow for their capacitance at XP.
STRIPES = {"switch": (WIDE_STRIPE, WIDE_STRIPE), "cascode": (WIDE_STRIPE, STRIPE)}

# ring bottom below a row's diffusion: poly bar gap and height, the ring margin and width
RING_BELOW = 0.3 + 0.41 + 1.6 + 0.41
ROW_SPACING = {"p": 0.0, "n": 1.6, "hv": 2.0}

# met4 risers of the gate drive: |x| and width of each net's pair
RISERS = {
    "DN": (1.4, 1.0),
    "GN": (4.5, 1.0),
    "DP": (8.2, 1.0),
    "GP": (25.5, 1.0),
    "VDD": (32.5, 1.0),
}

# cell edges: the supply and VG pins sit on the sides, XP and XN on the top
EDGE = 44.0
TOP_MARGIN = 2.2

# met5 supply straps, the met5 XP bus and the met4 XN neck, each a current path to its pin
SUPPLY_STRAP = 5.0
VSS_STRAP = 12.0
XP_BUS = 4.0
XN_NECK = 6.0
# VG's met3 strap, the gate bar included
VG_STRAP = 2.4
# the switch gate straps' met2 reaches this far below the poly bar
GATE_STRAP_BELOW = 1.0
# met3 and met4 kept this far from another net
SPACE = 0.4
# met3 tracks of the bleeders and the SDP link
TRACK = 0.6


def draw_core():
    draw = Drawing("huncasc_core")
    rows = {}
    top = 0.0
    for name, fingers, width, length, gap, kind in PLAN:
        y0 = snap(top + ROW_SPACING[kind] + RING_BELOW)
        rows[name] = Row(draw, y0, fingers, width, length, gap, kind, double=name in DOUBLED,
                         stripes=STRIPES.get(name, (STRIPE, STRIPE)))
        top = rows[name].outer[3]

    # bleeders in the free corners under the switch row, P mirrored to the left
    fingers, width, length = BLEEDER
    x1 = rows["cascode"].x1
    y1 = snap(rows["switch"].outer[1] - ROW_SPACING["n"] - 0.41 - 1.6)
    bleeders = {half: Bleeder(draw, snap(x), snap(y1 - width), fingers, width, length)
                for half, x in (("P", -x1), ("N", x1 - unit_width(fingers, length)))}
    route(draw, rows, bleeders)
    return draw


def span(box, nets):
    """A box widened in x to reach the risers of the given nets."""
    reach = max([RISERS[n][0] + RISERS[n][1] / 2 for n in nets if n in RISERS] + [0])
    x0, y0, x1, y1 = box
    if x0 < 0:
        x0 = min(x0, -reach)
    if x1 > 0:
        x1 = max(x1, reach)
    return (x0, y0, x1, y1)


def widen(draw, box, layer, nets):
    wide = span(box, nets)
    draw.rect(layer, *wide)
    return wide


def mirror(box):
    x0, y0, x1, y1 = box
    return (-x1, y0, -x0, y1)


def stripe_share(row, region):
    """Part of a half's current that one inner stripe carries where it meets its bus."""
    unit = row.units[0]
    bus = unit.drain_bus if region == "drain" else unit.source_bus
    beyond = (unit.width - (bus[3] - bus[1])) / unit.width
    return 2.0 / (2 * unit.fingers) * beyond


def stripe_layers(row):
    return ["met1", "met2"] if row.double else ["met1"]


def stripe_line(row, region):
    """A cut line across the first inner stripe of the right B unit, just off its bus."""
    unit = row.units[2]
    index = 1 if region == "drain" else 2
    centre = unit.lefts[index] + unit.widths[index] / 2
    y = unit.drain_bus[1] - 0.07 if region == "drain" else unit.source_bus[3] + 0.07
    return (centre - 0.2, y, centre + 0.2, y)


def route(draw, rows, bleeders):
    cascode, switch = rows["cascode"], rows["switch"]
    inv_n, inv_p = rows["inv_n"], rows["inv_p"]
    top = snap(cascode.outer[3] + TOP_MARGIN)

    # inverter trunks on met3
    trunks = {}
    trunks["inv_n"] = {**inv_n.trunks(draw, "drain", [("P", "GP"), ("N", "GN")]),
                       **inv_n.trunks(draw, "source", [(None, "VSS")])}
    trunks["inv_p"] = {**inv_p.trunks(draw, "drain", [("P", "GP"), ("N", "GN")]),
                       **inv_p.trunks(draw, "source", [(None, "VDD")])}
    for name, nets in trunks.items():
        for net, box in nets.items():
            nets[net] = widen(draw, box, M3, [net])

    # gate straps on met2
    straps = {}
    for name, nets in (("switch", ("GP", "GN")), ("inv_n", ("DP", "DN")), ("inv_p", ("DP", "DN"))):
        halves = rows[name].gate_straps(draw)
        if name == "switch":
            # met2 below the bar too, for the switch gates' charging current
            halves = {half: [(box[0], snap(box[1] - GATE_STRAP_BELOW), box[2], box[3]) for box in boxes]
                      for half, boxes in halves.items()}
            for boxes in halves.values():
                for box in boxes:
                    draw.rect(M2, *box)
        straps[name] = {nets[0]: [widen(draw, box, M2, [nets[0]]) for box in halves["P"]],
                        nets[1]: halves["N"]}

    # gate drive risers
    def pair(net, low, high, landings):
        x, width = RISERS[net]
        for side in (-1, 1):
            riser(draw, side * x, width, low, high)
            for box, metal in landings:
                land(draw, side * x, width, box, metal)

    for net in ("GP", "GN"):
        strap = straps["switch"][net][0]
        landings = [(strap, M2), (trunks["inv_n"][net], M3), (trunks["inv_p"][net], M3)]
        pair(net, trunks["inv_p"][net][1], strap[3], landings)

    # bleeder gates from the p row's source trunk
    supply, bar = trunks["inv_p"]["VDD"], bleeders["N"].gate_bar
    pair("VDD", supply[1], bar[3], [(supply, M3), (bar, M1)])

    # inputs tied below the p row on met3
    below = inv_p.outer[1]
    ties = {"DN": below - 1.5, "DP": below - 3.0}
    for net, y in ties.items():
        x, width = RISERS[net]
        tie = (-x - width / 2, y - 0.5, x + width / 2, y + 0.5)
        draw.rect(M3, *tie)
        draw.label(M3, net, 0.0, y)
        landings = [(straps["inv_n"][net][0], M2), (straps["inv_p"][net][0], M2), (tie, M3)]
        pair(net, tie[1], straps["inv_n"][net][0][3], landings)

    vss = route_vss(draw, rows, trunks)
    route_vdd(draw, rows, trunks)
    route_sd(draw, rows, bleeders)
    route_vg(draw, cascode)
    route_drains(draw, cascode, top)
    route_rings(draw, rows, bleeders, vss)
    gate_sections(draw, switch, straps)


def route_vss(draw, rows, trunks):
    """Switch sources up through met3 and met4 to the met5 strap, whose ends are the VSS pins."""
    switch = rows["switch"]
    source = switch.trunks(draw, "source", [(None, "VSS")])["VSS"]
    draw.via(VIA3, *source)
    draw.via(VIA4, *source)
    middle = (source[1] + source[3]) / 2
    strap = (-EDGE, snap(middle - VSS_STRAP / 2), EDGE, snap(middle + VSS_STRAP / 2))
    draw.rect(M5, *strap)
    for side in (-1, 1):
        draw.label(M5, "VSS", side * (EDGE - 0.8), middle)

    # the n inverters' sources up a met4 column between the GN risers
    low = trunks["inv_n"]["VSS"]
    reach = snap(RISERS["GN"][0] - RISERS["GN"][1] / 2 - 1.0)
    draw.via(VIA3, -reach, low[1], reach, low[3])
    draw.rect(M4, -reach, low[1], reach, source[3])

    # each VSS pin takes half of the return current
    right = (0.0, source[1], source[2], source[3])
    unit = switch.units[2]
    draw.section("vss_pin_right", "vss_pin", "vss", "strap", ["met5"],
                 (EDGE - 2.0, strap[1] - 0.5, EDGE - 2.0, strap[3] + 0.5), 0.5, 0.5)
    draw.section("vss_strap_row_end", "vss_strap", "vss", "strap", ["met5"],
                 (source[2] + 0.5, strap[1] - 0.5, source[2] + 0.5, strap[3] + 0.5), 0.5, 0.5)
    draw.section("vss_via4_right", "vss_via", "vss", "via", ["via4"], right, 0.5, 0.5)
    draw.section("vss_via3_right", "vss_via", "vss", "via", ["via3"], right, 0.5, 0.5)
    draw.section("switch_source_via2_unit", "switch_source", "x", "via", ["via2"],
                 (unit.x0, source[1], unit.x1, source[3]), 0.5, 0.5)
    draw.section("switch_source_via1_unit", "switch_source", "x", "via", ["via"],
                 unit.source_bus, 0.5, 0.5)
    share = stripe_share(switch, "source")
    draw.section("switch_source_stripe", "stripes", "x", "strap", stripe_layers(switch),
                 stripe_line(switch, "source"), share, share)
    draw.section("inv_n_source_via3", "vss_via", "vdd", "via", ["via3"],
                 (-reach, low[1], reach, low[3]), 1.0, 1.0)
    return strap


def route_vdd(draw, rows, trunks):
    """The p inverters' sources up through met4 islands to the met5 strap, whose ends are the VDD pins."""
    inv_p = rows["inv_p"]
    supply = trunks["inv_p"]["VDD"]

    # islands between the DP and DN risers that cross the source trunk
    blocked = sorted((RISERS[net][0] - RISERS[net][1] / 2 - SPACE, RISERS[net][0] + RISERS[net][1] / 2 + SPACE)
                     for net in ("DN", "DP"))
    riser = RISERS["VDD"][0] - RISERS["VDD"][1] / 2 - SPACE
    edges = [blocked[0][1], blocked[1][0]], [blocked[1][1], riser]
    islands = []
    for x0, x1 in edges:
        for box in ((x0, supply[1], x1, supply[3]), mirror((x0, supply[1], x1, supply[3]))):
            draw.via(VIA3, *box)
            draw.via(VIA4, *box)
            islands.append(box)
    middle = (supply[1] + supply[3]) / 2
    strap = (-EDGE, snap(middle - SUPPLY_STRAP / 2), EDGE, snap(middle + SUPPLY_STRAP / 2))
    draw.rect(M5, *strap)
    for side in (-1, 1):
        draw.label(M5, "VDD", side * (EDGE - 0.8), middle)

    # the n-well ring tied at its sides
    ring = inv_p.outer
    for x0 in (ring[0], ring[2] - 0.41):
        draw.stack(x0, supply[1], x0 + 0.41, supply[3], M1, M3)

    right = (0.0, supply[1], supply[2], supply[3])
    draw.section("vdd_pin_right", "vdd_pin", "vdd", "strap", ["met5"],
                 (EDGE - 2.0, strap[1] - 0.5, EDGE - 2.0, strap[3] + 0.5), 0.5, 0.5)
    draw.section("vdd_via4_right", "vdd_via", "vdd", "via", ["via4"], right, 0.5, 0.5)
    draw.section("vdd_via3_right", "vdd_via", "vdd", "via", ["via3"], right, 0.5, 0.5)
    unit = inv_p.units[2]
    draw.section("inv_p_source_via2_unit", "vdd_via", "vdd", "via", ["via2"],
                 (unit.x0, supply[1], unit.x1, supply[3]), 0.5, 0.5)


def route_sd(draw, rows, bleeders):
    """Switch drains to cascode sources on met4 plates, SDN in the middle and SDP outside it."""
    switch, cascode = rows["switch"], rows["cascode"]
    drains = switch.pads(draw, "drain")
    sources = cascode.pads(draw, "source")
    b_switch, a_switch = drains[2], drains[3]
    b_cascode, a_cascode = sources[2], sources[3]

    # SDN: a column over both switch B units, a band over both cascode B units
    column_edge = snap(b_switch[2] - 0.05)
    column = (-column_edge, b_switch[1], column_edge, b_cascode[3])
    band = (-b_cascode[2], snap(b_cascode[1] - 0.2), b_cascode[2], b_cascode[3])
    draw.rect(M4, *column)
    draw.rect(M4, *band)
    for box in (drains[1], drains[2]):
        draw.via(VIA3, max(box[0], -column_edge), box[1], min(box[2], column_edge), box[3])
    for box in (sources[1], sources[2]):
        draw.via(VIA3, *box)

    # SDP: up from each switch A unit, then out over its cascode A unit
    lower = (snap(column_edge + SPACE), a_switch[1], a_switch[2], snap(band[1] - SPACE))
    upper = (snap(band[2] + SPACE), snap(cascode.outer[1] - 0.5), a_cascode[2], a_cascode[3])
    for box in (lower, upper, mirror(lower), mirror(upper)):
        draw.rect(M4, *box)
    for box in (drains[0], drains[3], sources[0], sources[3]):
        draw.via(VIA3, *box)

    # the two SDP plates joined on met3 under SDN, for LVS; no current to speak of
    link_y = snap(a_switch[3] + 0.6)
    link = (-a_switch[2] + 0.2, link_y, a_switch[2] - 0.2, link_y + TRACK)
    draw.rect(M3, *link)
    joint = (a_switch[2] - 1.8, link[1], a_switch[2] - 0.2, link[3])
    draw.via(VIA3, *joint)
    draw.via(VIA3, *mirror(joint))

    # bleeder drains: up the sides on met3, then in under their plates
    track_x = snap(switch.outer[2] + 0.45)
    track_y = snap(switch.outer[3] + 0.1)
    for half, target in (("P", lower), ("N", column)):
        pad = bleeders[half].drain
        landing = (target[2] - 1.8, track_y, target[2] - 0.2, track_y + TRACK)
        track = (track_x, pad[1], track_x + TRACK, track_y + TRACK)
        run = (landing[0], track_y, track_x + TRACK, track_y + TRACK)
        if pad[0] < 0:
            landing, track, run = mirror(landing), mirror(track), mirror(run)
        draw.rect(M3, min(pad[0], track[0]), pad[1], max(pad[2], track[2]), pad[3])
        draw.rect(M3, *track)
        draw.rect(M3, *run)
        draw.via(VIA3, *landing)

    # sections, on the right: each A or B unit carries half of its half's current
    share = 0.5
    draw.section("sd_switch_via1_unit", "sd", "sd", "via", ["via"], switch.units[3].drain_bus, share, share)
    draw.section("sd_switch_via2_unit", "sd", "sd", "via", ["via2"], a_switch, share, share)
    draw.section("sd_switch_via3_unit", "sd", "sd", "via", ["via3"], a_switch, share, share)
    draw.section("sd_cascode_via3_unit", "sd", "sd", "via", ["via3"], a_cascode, share, share)
    draw.section("sd_cascode_via2_unit", "sd", "sd", "via", ["via2"], a_cascode, share, share)
    draw.section("sd_cascode_via1_unit", "sd", "sd", "via", ["via"], cascode.units[3].source_bus, share, share)
    draw.section("sdp_plate_step", "sd", "sd", "strap", ["met4"],
                 (a_switch[2] + 0.2, upper[1] - 0.3, a_switch[2] + 0.2, upper[3] + 0.3), share, share)
    middle = snap((lower[1] + lower[3]) / 2)
    draw.section("sdn_column", "sd", "sd", "strap", ["met4"],
                 (-column_edge - 0.1, middle, column_edge + 0.1, middle), 1.0, 1.0)
    draw.section("sdp_lower", "sd", "sd", "strap", ["met4"],
                 (lower[0] - 0.1, middle, lower[2] + 0.1, middle), share, share)
    stripe = stripe_share(switch, "drain")
    draw.section("switch_drain_stripe", "stripes", "sd", "strap", stripe_layers(switch),
                 stripe_line(switch, "drain"), stripe, stripe)
    stripe = stripe_share(cascode, "source")
    draw.section("cascode_source_stripe", "stripes", "sd", "strap", stripe_layers(cascode),
                 stripe_line(cascode, "source"), stripe, stripe)


def route_vg(draw, cascode):
    """The cascode gate bar up to met3, strapped on met3 to both cell sides."""
    bars = [u.gate_bar for u in cascode.units]
    vg = (bars[0][0], bars[0][1], bars[-1][2], bars[0][3])
    draw.rect(M1, *vg)
    draw.via(VIA1, *vg)
    draw.via(VIA2, *vg)
    strap = (-EDGE, snap(vg[3] - VG_STRAP), EDGE, vg[3])
    draw.rect(M3, *strap)
    middle = (strap[1] + strap[3]) / 2
    draw.label(M3, "VG", -EDGE + 0.5, middle)

    # the pin on the left takes both halves' gate current
    draw.section("vg_strap_pin", "vg", "vg", "strap", ["met3"],
                 (-EDGE + 1.5, strap[1] - 0.3, -EDGE + 1.5, strap[3] + 0.3), 1.0, 1.0)
    draw.section("vg_strap_middle", "vg", "vg", "strap", ["met3"],
                 (0.0, strap[1] - 0.3, 0.0, strap[3] + 0.3), 1.0, 1.0)
    unit = cascode.units[0]
    draw.section("vg_via2_unit", "vg", "vg", "via", ["via2"], (unit.x0, vg[1], unit.x1, vg[3]), 0.5, 0.5)
    draw.section("vg_via1_unit", "vg", "vg", "via", ["via"], (unit.x0, vg[1], unit.x1, vg[3]), 0.5, 0.5)


def route_drains(draw, cascode, top):
    """XN on a met4 plate and neck, XP up into a met5 bus, both out at the top edge."""
    pads = cascode.pads(draw, "drain")
    b_left, b_right = pads[1], pads[2]
    plate = (b_left[0], b_left[1], b_right[2], b_left[3])
    draw.rect(M4, *plate)
    for pad in (b_left, b_right):
        draw.via(VIA3, *pad)
    neck = (-XN_NECK / 2, plate[1], XN_NECK / 2, top)
    draw.rect(M4, *neck)
    draw.label(M4, "XN", 0.0, top - 0.3)

    bus = (pads[0][0], snap(top - XP_BUS), pads[3][2], top)
    for pad in (pads[0], pads[3]):
        draw.via(VIA3, *pad)
        draw.rect(M4, pad[0], pad[1], pad[2], top)
        draw.via(VIA4, pad[0], bus[1], pad[2], bus[3])
    draw.rect(M5, *bus)
    draw.label(M5, "XP", snap((pads[0][0] + pads[0][2]) / 2), top - 0.3)

    a_unit, a_pad = cascode.units[3], pads[3]
    draw.section("x_drain_via1_unit", "x", "x", "via", ["via"], a_unit.drain_bus, 0.5, 0.5)
    draw.section("x_drain_via2_unit", "x", "x", "via", ["via2"], a_pad, 0.5, 0.5)
    draw.section("xp_via3_unit", "x", "x", "via", ["via3"], a_pad, 0.5, 0.5)
    draw.section("xp_via4_unit", "x", "x", "via", ["via4"], (a_pad[0], bus[1], a_pad[2], bus[3]), 0.5, 0.5)
    draw.section("xp_bus", "x", "x", "strap", ["met5"], (0.0, bus[1] - 0.3, 0.0, bus[3] + 0.3), 0.5, 0.5)
    draw.section("xn_via3_unit", "x", "x", "via", ["via3"], b_right, 0.5, 0.5)
    draw.section("xn_neck", "x", "x", "strap", ["met4"],
                 (-XN_NECK / 2 - 0.3, top - 1.0, XN_NECK / 2 + 0.3, top - 1.0), 1.0, 1.0)
    share = stripe_share(cascode, "drain")
    draw.section("cascode_drain_stripe", "stripes", "x", "strap", stripe_layers(cascode),
                 stripe_line(cascode, "drain"), share, share)


def route_rings(draw, rows, bleeders, vss):
    """Tap rings joined on met1 and tied to the VSS straps at their sides; they carry body current only."""
    switch, cascode = rows["switch"], rows["cascode"]

    # rings of the p-substrate rows joined at both ends
    order = [rows["inv_n"], switch, cascode]
    for lower, upper in zip(order, order[1:]):
        for side in (0, 2):
            x = lower.outer[side]
            x0, x1 = (x, x + 0.41) if side == 0 else (x - 0.41, x)
            draw.rect(M1, x0, lower.outer[3] - 0.41, x1, upper.outer[1] + 0.41)

    # bleeder rings up to the switch ring
    for bleeder in bleeders.values():
        side = 2 if bleeder.outer[0] > 0 else 0
        x = switch.outer[side]
        x0, x1 = (x, x + 0.41) if side == 0 else (x - 0.41, x)
        draw.rect(M1, x0, bleeder.outer[3] - 0.41, x1, switch.outer[1] + 0.41)

    # switch ring sides up to the VSS strap over them
    source = switch.units[0].source_bus
    low, high = snap(source[1] + 0.1), snap(source[3] - 0.1)
    box = (switch.outer[2] - 0.41, low, switch.outer[2], high)
    pad = (box[0], low, snap(box[0] + 1.6), high)
    for b, p in ((box, pad), (mirror(box), mirror(pad))):
        draw.stack(*b, M1, M3)
        draw.via(VIA3, *b)
        draw.rect(M4, *p)
        draw.via(VIA4, *p)

    # cascode ring sides to a met5 bar up each side of the cell
    ring = cascode.outer
    low, high = snap(ring[1] + 3.5), snap(ring[1] + 8.5)
    box = (ring[2] - 0.41, low, ring[2], high)
    pad = (ring[2] - 0.41, low, EDGE, high)
    bar = (ring[2] - 0.41, vss[1], EDGE, high)
    for b, p, r in ((box, pad, bar), (mirror(box), mirror(pad), mirror(bar))):
        draw.stack(*b, M1, M3)
        draw.via(VIA3, *b)
        draw.rect(M4, *p)
        draw.via(VIA4, *p)
        draw.rect(M5, *r)

    # the cascode drain junctions' current reaches the ring's bottom and top sides alike
    draw.section("cascode_ring_bottom", "rings", "body", "strap", ["met1"],
                 (ring[2] - 6.0, ring[1] - 0.1, ring[2] - 6.0, ring[1] + 0.5), 0.5, 0.5)
    draw.section("cascode_ring_tie_via1", "rings", "body", "via", ["via"], box, 1.0, 1.0)
    draw.section("cascode_ring_tie_via2", "rings", "body", "via", ["via2"], box, 1.0, 1.0)


def gate_sections(draw, switch, straps):
    """The switch gate straps carry each unit's gate charge, the risers each half's."""
    strap = straps["switch"]["GP"][1]
    x = snap(RISERS["GP"][0] + RISERS["GP"][1] / 2 + 0.5)
    draw.section("switch_gate_strap", "gate", "gate", "strap", ["met1", "met2"],
                 (x, strap[1] - 0.2, x, strap[3] + 0.2), 0.5, 0.5)
    draw.section("switch_gate_via1", "gate", "gate", "via", ["via"],
                 (switch.units[3].x0, strap[1], switch.units[3].x1, strap[3]), 0.5, 0.5)
    draw.section("gate_riser", "gate", "gate", "strap", ["met4"],
                 (RISERS["GP"][0] - 1.0, strap[1] - 3.0, RISERS["GP"][0] + 1.0, strap[1] - 3.0), 0.5, 0.5)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/gds/huncasc_core.gds")
    parser.add_argument("--paths", help="sections file of the current-density check (default: beside the GDS)")
    args = parser.parse_args()
    draw = draw_core()
    out = pathlib.Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    library = gdstk.Library("huncasc", unit=1e-6, precision=1e-9)
    library.add(draw.cell)
    library.write_gds(out)
    paths = pathlib.Path(args.paths) if args.paths else out.with_name(out.stem + "_paths.json")
    paths.write_text(json.dumps({"cell": draw.cell.name, "sections": draw.sections}, indent=1) + "\n")


if __name__ == "__main__":
    main()
