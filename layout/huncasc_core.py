#!/usr/bin/env python3
"""Draws huncasc_core (final inverters, switches and cascodes) as plain polygons."""

import argparse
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
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
HVI = (75, 20)
HVNTM = (125, 20)
LABEL = {M1: (68, 5), M2: (69, 5), M3: (70, 5), M4: (71, 5)}

GRID = 0.005
STRIPE = 0.29
CUT = 0.17
BUS_HEIGHT = 2.4

# cut size, spacing and the metal-below and metal-above enclosures of each via
VIAS = {
    VIA1: (0.15, 0.17, 0.085, 0.085, M1, M2),
    VIA2: (0.20, 0.20, 0.085, 0.065, M2, M3),
    VIA3: (0.20, 0.20, 0.09, 0.065, M3, M4),
}


def snap(value):
    return round(round(value / GRID) * GRID, 3)


class Drawing:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)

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
        """Cuts of one via layer in a box, with both metals grown around them."""
        size, space, below, above, lower, upper = VIAS[layer]
        margin = max(below, above)
        self.cuts(layer, x0 + margin, y0 + margin, x1 - margin, y1 - margin, size, space)
        self.rect(lower, x0, y0, x1, y1)
        self.rect(upper, x0, y0, x1, y1)

    def stack(self, x0, y0, x1, y1, bottom, top):
        """Vias from one metal up to another over the same box."""
        order = [M1, M2, M3, M4]
        cut = {M1: VIA1, M2: VIA2, M3: VIA3}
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


class Unit:
    """An even number of fingers with the source at both ends and the drains inside.

    Every stripe carries licon, li1, mcon and met1. A met2 bus along the top joins the drains
    and one along the bottom the sources, unless buses is off; the gates are joined by a poly
    bar below.
    """

    def __init__(self, draw, x0, y0, fingers, width, length, buses=True):
        assert fingers % 2 == 0
        self.x0, self.y0 = x0, y0
        self.fingers, self.width, self.length = fingers, width, length
        pitch = length + STRIPE
        self.x1 = snap(x0 + fingers * pitch + STRIPE)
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
        for i in range(fingers + 1):
            left = snap(x0 + i * pitch)
            centre = left + STRIPE / 2
            draw.cuts(LICON, centre - CUT / 2, y0 + 0.04, centre + CUT / 2, self.y1 - 0.04, CUT, CUT)
            draw.rect(LI, centre - CUT / 2, y0 - 0.04, centre + CUT / 2, self.y1 + 0.04)
            draw.cuts(MCON, centre - CUT / 2, y0 + 0.06, centre + CUT / 2, self.y1 - 0.06, CUT, 0.19)
            draw.rect(M1, centre - 0.13, y0 - 0.04, centre + 0.13, self.y1 + 0.04)
            if buses:
                bus = self.drain_bus if i % 2 else self.source_bus
                draw.cuts(VIA1, centre - 0.075, bus[1] + 0.1, centre + 0.075, bus[3] - 0.1, 0.15, 0.17)

        # gates joined by a contacted poly bar
        gate_left = snap(x0 + STRIPE)
        gate_right = snap(self.x1 - STRIPE)
        bar_top = snap(y0 - 0.3)
        bar_bottom = snap(bar_top - 0.41)
        for i in range(fingers):
            left = snap(gate_left + i * pitch)
            draw.rect(POLY, left, bar_top, left + length, self.y1 + 0.13)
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

    def __init__(self, draw, y0, fingers, width, length, gap, kind):
        pitch = length + STRIPE
        unit_width = fingers * pitch + STRIPE
        starts = [-2 * unit_width - 1.5 * gap, -unit_width - 0.5 * gap, 0.5 * gap, unit_width + 1.5 * gap]
        self.units = [Unit(draw, snap(x), y0, fingers, width, length) for x in starts]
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

# ring bottom below a row's diffusion: poly bar gap and height, the ring margin and width
RING_BELOW = 0.3 + 0.41 + 1.6 + 0.41
ROW_SPACING = {"p": 0.0, "n": 1.6, "hv": 2.0}

# met4 risers: |x| and width of each net's pair
RISERS = {
    "DN": (1.4, 1.0),
    "GN": (4.5, 1.0),
    "DP": (8.2, 1.0),
    "SDN": (11.5, 2.0),
    "GP": (14.85, 1.0),
    "SDP": (17.5, 2.0),
    "VDD": (32.5, 1.0),
}


def draw_core():
    draw = Drawing("huncasc_core")
    rows = {}
    top = 0.0
    for name, fingers, width, length, gap, kind in PLAN:
        y0 = snap(top + ROW_SPACING[kind] + RING_BELOW)
        rows[name] = Row(draw, y0, fingers, width, length, gap, kind)
        top = rows[name].outer[3]

    # bleeders in the free corners under the switch row, P mirrored to the left
    fingers, width, length = BLEEDER
    unit_width = fingers * (length + STRIPE) + STRIPE
    x1 = rows["cascode"].x1
    y1 = snap(rows["switch"].outer[1] - ROW_SPACING["n"] - 0.41 - 1.6)
    bleeders = {half: Bleeder(draw, snap(x), snap(y1 - width), fingers, width, length)
                for half, x in (("P", -x1), ("N", x1 - unit_width))}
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


def route(draw, rows, bleeders):
    cascode, switch = rows["cascode"], rows["switch"]
    inv_n, inv_p = rows["inv_n"], rows["inv_p"]

    # met3 trunks
    trunks = {}
    trunks["cascode"] = {**cascode.trunks(draw, "drain", [("N", "XN"), ("P", "XP")], gap=0.6),
                         **cascode.trunks(draw, "source", [("P", "SDP"), ("N", "SDN")])}
    trunks["switch"] = {**switch.trunks(draw, "drain", [("P", "SDP"), ("N", "SDN")]),
                        **switch.trunks(draw, "source", [(None, "VSS")])}
    trunks["inv_n"] = {**inv_n.trunks(draw, "drain", [("P", "GP"), ("N", "GN")]),
                       **inv_n.trunks(draw, "source", [(None, "VSS")])}
    trunks["inv_p"] = {**inv_p.trunks(draw, "drain", [("P", "GP"), ("N", "GN")]),
                       **inv_p.trunks(draw, "source", [(None, "VDD")])}
    for name, nets in trunks.items():
        for net, box in nets.items():
            nets[net] = widen(draw, box, M3, [net])

    for net in ("XP", "XN"):
        box = trunks["cascode"][net]
        draw.label(M3, net, 0.0, (box[1] + box[3]) / 2)

    # cascode gate bar along the row, up to met3
    bars = [u.gate_bar for u in cascode.units]
    vg = (bars[0][0], bars[0][1], bars[-1][2], bars[0][3])
    draw.rect(M1, *vg)
    draw.via(VIA1, *vg)
    draw.via(VIA2, *vg)
    draw.label(M3, "VG", 0.0, (vg[1] + vg[3]) / 2)

    # gate straps on met2
    straps = {}
    for name, nets in (("switch", ("GP", "GN")), ("inv_n", ("DP", "DN")), ("inv_p", ("DP", "DN"))):
        halves = rows[name].gate_straps(draw)
        straps[name] = {nets[0]: [widen(draw, box, M2, [nets[0]]) for box in halves["P"]],
                        nets[1]: halves["N"]}

    # risers
    def pair(net, low, high, landings):
        x, width = RISERS[net]
        for side in (-1, 1):
            riser(draw, side * x, width, low, high)
            for box, metal in landings:
                land(draw, side * x, width, box, metal)

    # bleeder drains on met3, each reaching under both switch-drain risers of its side
    inner = RISERS["SDN"][0] - RISERS["SDN"][1] / 2
    drains = {}
    for half, net in (("P", "SDP"), ("N", "SDN")):
        pad = bleeders[half].drain
        side = 1 if pad[0] > 0 else -1
        drains[net] = (side * inner, pad[1], (pad[0] + pad[2]) / 2, pad[3])
        draw.rect(M3, *drains[net])
        land(draw, side * RISERS[net][0], RISERS[net][1], drains[net], M3)

    for net in ("SDP", "SDN"):
        low, high = trunks["switch"][net], trunks["cascode"][net]
        pair(net, drains[net][1], high[3], [(low, M3), (high, M3)])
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

    # sources to their rings
    for name, net in (("switch", "VSS"), ("inv_n", "VSS"), ("inv_p", "VDD")):
        row, box = rows[name], trunks[name][net]
        ring = row.outer
        for x0 in (ring[0], ring[2] - 0.41):
            draw.stack(x0, box[1], x0 + 0.41, box[3], M1, M3)
        draw.rect(M3, min(box[0], ring[0]), box[1], max(box[2], ring[2]), box[3])

    # rings of the p-substrate rows joined at both ends
    order = [rows["inv_n"], rows["switch"], rows["cascode"]]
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
    draw.label(M1, "VSS", 0.0, cascode.outer[3] - 0.2)
    draw.label(M1, "VDD", 0.0, inv_p.outer[1] + 0.2)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/gds/huncasc_core.gds")
    args = parser.parse_args()
    draw = draw_core()
    out = pathlib.Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    library = gdstk.Library("huncasc", unit=1e-6, precision=1e-9)
    library.add(draw.cell)
    library.write_gds(out)


if __name__ == "__main__":
    main()
