import argparse
import math
import sys
from pathlib import Path

import gdstk

# SIZES
# These mirror spice/nauta.sp, spice/capbank.sp and spice/biquad2.sp, and must be kept equal to them.
# Nauta sizes are units per half and fingers per half, for the subcircuit named; header and footer are um
# per unit.
UNIT = {                    # (nMOS W, L), (pMOS W, L) of one unit
    "nauta": ((2.0, 0.35), (4.0, 0.5)),
    "nauta_long": ((2.6, 0.5), (7.2, 0.7)),
}
NAUTA = {
    "gm1": {"subckt": "nauta", "main": (18, 18), "diode": (6.6, 4), "cross": (7.2, 4)},
    "gm3": {"subckt": "nauta", "main": (18, 18), "diode": (6.6, 4), "cross": (6.95, 4)},
    "gm4": {"subckt": "nauta", "main": (18, 18), "diode": (6.6, 4), "cross": (7.45, 4)},
    "gm2": {"subckt": "nauta_long", "main": (0.43, 1), "diode": (0.306, 1), "cross": (0.36, 1)},
}
HEADER_PER_UNIT = 50.0
FOOTER_PER_UNIT = 24.0
# The fixed MIMs are the schematic's sizes for the wiring of b7e5903's drawing (135.6 and 353.1 um2) less the
# wiring that this drawing adds, at 4 fF a side per um2: 57.4 and 60.4 fF more on n1p and n1n, 20.4 and 25.3 fF
# more on outp and outn (Cw elements of signoff extract, the couplings to a node's own bottom plates left out and
# p to n counted twice), most of it the vss strap over the nMOS rows, the MOS capacitors' gates contacted at both
# ends and the wider drops.
# Unit and fixed MIM areas in um2, switch width per unit in um, narrow-mode gate W in um over its fingers, which
# are the schematic's nf.
BANKS = {
    "c1": {"unit": 37.8, "fixed": 120.9, "sw": 12.65, "narrow_width": 152.0, "narrow_fingers": 16},
    "c2": {"unit": 37.8, "fixed": 347.4, "sw": 12.65, "narrow_width": 118.0, "narrow_fingers": 12},
}
NARROW_LENGTH = 0.5         # narrow-mode gate L in um, short so that its channel's loss stays near 0.15%
DAMPING = {"width": 0.69, "length": 6.99, "switch": 18.0}    # res_high_po pair, switched on in wide mode
DRIFT = {"width": 1.8, "length": 17.5, "switch": 72.0}       # res_generic_nd pairs, the second switched
V2I = {"width": 200.0, "length": 0.15, "fingers": 20}        # replica of the V2I gate on n1, W in um over all fingers

GRID = 0.005

# GDS LAYERS
LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "via4": (71, 44),
    "met5": (72, 20), "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
    "lvtn": (125, 44), "rpm": (86, 20), "polyres": (66, 13), "diffres": (65, 13), "boundary": (235, 4),
}
LABEL = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5), "met5": (72, 5)}

# CUTS BETWEEN METALS
# cut layer, size, space, enclosure by the lower metal, enclosure by the upper metal (the larger,
# adjacent-edge value is used on every side)
CUT = {
    ("li", "met1"): ("mcon", 0.17, 0.19, 0.0, 0.06),
    ("met1", "met2"): ("via", 0.15, 0.17, 0.085, 0.085),
    ("met2", "met3"): ("via2", 0.20, 0.20, 0.085, 0.065),
    ("met3", "met4"): ("via3", 0.20, 0.20, 0.09, 0.065),
    ("met4", "met5"): ("via4", 0.80, 0.80, 0.19, 0.31),
}
METALS = ["li", "met1", "met2", "met3", "met4", "met5"]


def snap(value):
    return round(value / GRID) * GRID


class Canvas:
    """One gdstk cell with rectangle, cut and label helpers."""

    def __init__(self, cell):
        self.cell = cell

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        if x1 - x0 < GRID / 2 or y1 - y0 < GRID / 2:
            raise ValueError(f"empty {layer} rectangle at {x0}, {y0}")
        number, datatype = LAYER[layer]
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))

    def cuts(self, layer, x0, y0, x1, y1, size, space):
        """Centred array of square cuts inside a box; returns the count."""
        columns = int(math.floor((x1 - x0 + space) / (size + space) + 1e-9))
        rows = int(math.floor((y1 - y0 + space) / (size + space) + 1e-9))
        if columns < 1 or rows < 1:
            raise ValueError(f"no room for a {layer} cut in {x1 - x0:.3f} x {y1 - y0:.3f}")
        pitch = size + space
        left = snap((x0 + x1 - columns * pitch + space) / 2)
        bottom = snap((y0 + y1 - rows * pitch + space) / 2)
        for column in range(columns):
            for row in range(rows):
                cx = left + column * pitch
                cy = bottom + row * pitch
                self.rect(layer, cx, cy, cx + size, cy + size)
        return columns * rows

    def stack(self, low, high, x0, y0, x1, y1):
        """Metal on every layer from low to high over one box, with cut arrays between; returns cut counts."""
        first, last = METALS.index(low), METALS.index(high)
        counts = {}
        for index in range(first, last + 1):
            self.rect(METALS[index], x0, y0, x1, y1)
        for index in range(first, last):
            pair = (METALS[index], METALS[index + 1])
            layer, size, space, lower, upper = CUT[pair]
            margin = max(lower, upper)
            counts[layer] = self.cuts(layer, x0 + margin, y0 + margin, x1 - margin, y1 - margin, size, space)
        return counts

    def label(self, metal, text, x, y):
        number, texttype = LABEL[metal]
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=texttype))


# MOS STRIP
# Fingers of one device type share one gate bar above the diffusion. Every diffusion column is
# strapped in met1 down to met2 tracks below the strip, one track a net.
CONTACT = 0.17
GATE_SPACE = 0.06          # licon to gate
DIFF_END = 0.06            # diffusion beyond the last licon
STUB = 0.26                # met1 stub width, so a via fits with 0.055 at the sides
TRACK_SPACE = 0.3
BAR_GAP = 0.35             # diffusion top to gate bar
BAR = 0.35                 # gate bar height
GATE_JOIN = 0.6            # a MOS capacitor's two gate bars join in met1 this far beside its diffusion


def strip_width(fingers, length):
    return 2 * DIFF_END + (fingers + 1) * CONTACT + fingers * (length + 2 * GATE_SPACE)


def contact_span(y0, width):
    """li extent of a diffusion column's licon stack, bottom and top."""
    rows = int(math.floor((width - 2 * 0.06 + 0.17) / 0.34 + 1e-9))
    bottom = snap(y0 + (width - (rows * 0.34 - 0.17)) / 2)
    return bottom - 0.08, bottom + rows * 0.34 - 0.17 + 0.08


def contact_column(canvas, cx, y0, width):
    """licon stack, li and mcon of one diffusion column at cx."""
    rows = int(math.floor((width - 2 * 0.06 + 0.17) / 0.34 + 1e-9))
    bottom = snap(y0 + (width - (rows * 0.34 - 0.17)) / 2)
    li_bottom, li_top = contact_span(y0, width)
    for row in range(rows):
        cy = bottom + row * 0.34
        canvas.rect("licon", cx, cy, cx + CONTACT, cy + CONTACT)
    canvas.rect("li", cx, li_bottom, cx + CONTACT, li_top)
    canvas.cuts("mcon", cx, li_bottom, cx + CONTACT, li_top, 0.17, 0.19)


def draw_strip(canvas, x0, y0, kind, width, length, nets, gate, tracks, track_height, lvt=True, dummies=False,
               track_top=None, first_space=TRACK_SPACE):
    """Draw fingers at (x0, y0), diffusion bottom-left. nets has one entry a diffusion column.

    With dummies, the outer finger at each end has its gate tied to its diffusion, whose two
    columns must then carry the same net, so that LVS drops it as a shorted device.

    tracks is the order of the met2 tracks below the strip, top first, each track_height tall, or as
    tall as track_height gives for its net where that is a dict. Returns the geometry that the caller
    routes to: track boxes by net, the gate wire box and the strip's extent.
    """
    fingers = len(nets) - 1
    pitch = CONTACT + 2 * GATE_SPACE + length
    total = strip_width(fingers, length)
    x1 = x0 + total
    canvas.rect("diff", x0, y0, x1, y0 + width)
    implant = "nsdm" if kind == "n" else "psdm"
    canvas.rect(implant, x0 - 0.125, y0 - 0.125, x1 + 0.125, y0 + width + 0.125)
    if lvt:
        canvas.rect("lvtn", x0 - 0.18, y0 - 0.18, x1 + 0.18, y0 + width + 0.18)

    # tracks below the strip
    track_box = {}
    top = y0 - 0.13 - 0.25 if track_top is None else min(track_top, y0 - 0.38)
    for index, net in enumerate(tracks):
        height = track_height[net] if isinstance(track_height, dict) else track_height
        track_box[net] = (top - height, top)
        top -= height + (first_space if index == 0 else TRACK_SPACE)
    bottom = top + TRACK_SPACE

    # diffusion columns
    li_bottom, li_top = contact_span(y0, width)
    via_count = {}
    for index, net in enumerate(nets):
        cx = x0 + DIFF_END + index * pitch
        contact_column(canvas, cx, y0, width)
        stub_left = cx + CONTACT / 2 - STUB / 2
        track_low, track_high = track_box[net]
        canvas.rect("met1", stub_left, track_low, stub_left + STUB, li_top + 0.06)
        via_count[net] = via_count.get(net, 0) + canvas.cuts(
            "via", stub_left + 0.055, track_low + 0.085, stub_left + STUB - 0.055, track_high - 0.085, 0.15, 0.17)

    # gates and bar
    bar_low = y0 + width + BAR_GAP
    bar_high = bar_low + BAR
    first_gate = x0 + DIFF_END + CONTACT + GATE_SPACE
    ends = (0, fingers - 1) if dummies else ()
    for finger in range(fingers):
        gx = first_gate + finger * pitch
        if finger in ends:
            column = finger if finger == 0 else finger + 1
            draw_dummy_tie(canvas, gx, length, y0, width, x0 + DIFF_END + column * pitch)
        else:
            canvas.rect("poly", gx, y0 - 0.13, gx + length, bar_high)
    first_gate += pitch if dummies else 0
    fingers -= 2 if dummies else 0
    last_gate = first_gate + (fingers - 1) * pitch + length
    gate_box, _, (bar_left, bar_right) = gate_bar(canvas, first_gate, last_gate, bar_low, math.inf, -math.inf)

    return {
        "x0": min(x0, bar_left), "x1": max(x1, bar_right), "tracks": track_box, "gate": gate_box, "gate_net": gate,
        "bottom": bottom, "top": bar_high + 0.01, "vias": via_count,
    }


def gate_bar(canvas, first_gate, last_gate, bar_low, left, right):
    """Poly bar across the gates' ends with licon, li, mcon and a met1 bar from left to right."""
    bar_high = bar_low + BAR
    contact_left = first_gate + 0.08
    contact_right = last_gate - 0.08
    if contact_right - contact_left < CONTACT:
        contact_left = (first_gate + last_gate) / 2 - CONTACT / 2
        contact_right = contact_left + CONTACT
    bar_left = min(first_gate, contact_left - 0.08)
    bar_right = max(last_gate, contact_right + 0.08)
    canvas.rect("poly", bar_left, bar_low, bar_right, bar_high)
    contacts = canvas.cuts("licon", contact_left, bar_low + 0.09, contact_right, bar_high - 0.09, 0.17, 0.17)
    canvas.rect("npc", bar_left - 0.02, bar_low - 0.01, bar_right + 0.02, bar_high + 0.01)
    canvas.rect("li", bar_left, bar_low + 0.01, bar_right, bar_high - 0.01)
    canvas.cuts("mcon", bar_left, bar_low + 0.09, bar_right, bar_high - 0.09, 0.17, 0.19)
    box = (bar_low + 0.03, bar_high - 0.03)
    canvas.rect("met1", min(left, bar_left), box[0], max(right, bar_right), box[1])
    return box, contacts, (bar_left, bar_right)


def draw_gate_cap(canvas, x0, y0, width, length, fingers, track_net, lvt=True):
    """MOS capacitor of fingers at (x0, y0), diffusion bottom-left, source and drain all on one net.

    Every finger's gate is contacted at both ends, by a bar above and a bar below the diffusion, which
    cuts the poly's resistance to a quarter of a bar at one end. The bars join in met1 beside the strip.
    The diffusion columns join in a met2 bus across the middle of the strip, which runs down over the
    first column to a met2 track below the lower bar. Returns the bars' met1 boxes, the track and the extent.
    """
    pitch = CONTACT + 2 * GATE_SPACE + length
    x1 = x0 + strip_width(fingers, length)
    canvas.rect("diff", x0, y0, x1, y0 + width)
    canvas.rect("nsdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y0 + width + 0.125)
    if lvt:
        canvas.rect("lvtn", x0 - 0.18, y0 - 0.18, x1 + 0.18, y0 + width + 0.18)
    li_bottom, li_top = contact_span(y0, width)
    bus = (snap(y0 + width / 2 - 0.5), snap(y0 + width / 2 + 0.5))
    lower_low = y0 - BAR_GAP - BAR
    track = (lower_low - TRACK_SPACE - TRACK, lower_low - TRACK_SPACE)
    for index in range(fingers + 1):
        cx = x0 + DIFF_END + index * pitch
        contact_column(canvas, cx, y0, width)
        stub_left = cx + CONTACT / 2 - STUB / 2
        canvas.rect("met1", stub_left, li_bottom - 0.06, stub_left + STUB, li_top + 0.06)
        canvas.cuts("via", stub_left + 0.055, bus[0] + 0.085, stub_left + STUB - 0.055, bus[1] - 0.085, 0.15, 0.17)
        if index == 0:
            # the bus down to the track over the first column's stub
            canvas.rect("met2", stub_left, track[0], stub_left + STUB, bus[1])
    canvas.rect("met2", x0, bus[0], x1, bus[1])
    first_gate = x0 + DIFF_END + CONTACT + GATE_SPACE
    last_gate = first_gate + (fingers - 1) * pitch + length
    for finger in range(fingers):
        gx = first_gate + finger * pitch
        canvas.rect("poly", gx, lower_low, gx + length, y0 + width + BAR_GAP + BAR)
    left, right = x0 - GATE_JOIN, x1 + GATE_JOIN
    upper, upper_contacts, _ = gate_bar(canvas, first_gate, last_gate, y0 + width + BAR_GAP, left, right)
    lower, lower_contacts, _ = gate_bar(canvas, first_gate, last_gate, lower_low, left, right)
    for jx0, jx1 in ((left, x0 - 0.14), (x1 + 0.14, right)):
        canvas.rect("met1", jx0, lower[0], jx1, upper[1])
    return {"x0": left, "x1": right, "gate": upper, "lower": lower, "track": track, "bus": bus,
            "bottom": track[0], "top": upper[1] + 0.04, "gate_contacts": upper_contacts + lower_contacts}


def draw_dummy_tie(canvas, gx, length, y0, width, column_x):
    """Dummy gate tied down to the outer diffusion column in li, below the diffusion."""
    centre = gx + length / 2
    pad_left = min(gx, centre - 0.135)
    pad_right = max(gx + length, centre + 0.135)
    canvas.rect("poly", gx, y0 - 0.43, gx + length, y0 + width + 0.13)
    canvas.rect("poly", pad_left, y0 - 0.75, pad_right, y0 - 0.43)
    canvas.rect("licon", centre - 0.085, y0 - 0.675, centre + 0.085, y0 - 0.505)
    canvas.rect("npc", pad_left - 0.05, y0 - 0.8, pad_right + 0.05, y0 - 0.38)
    left = min(column_x, centre - 0.085)
    right = max(column_x + CONTACT, centre + 0.085)
    canvas.rect("li", column_x, y0 - 0.755, column_x + CONTACT, y0 + 0.2)
    canvas.rect("li", left, y0 - 0.755, right, y0 - 0.425)


def draw_tap(canvas, kind, x0, y0, x1, y1):
    """Substrate (kind "p") or well (kind "n") tap strapped up to met1 over its whole box."""
    canvas.rect("tap", x0, y0, x1, y1)
    implant = "psdm" if kind == "p" else "nsdm"
    canvas.rect(implant, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    canvas.cuts("licon", x0 + 0.12, y0 + 0.12, x1 - 0.12, y1 - 0.12, 0.17, 0.17)
    canvas.rect("li", x0 + 0.04, y0 + 0.04, x1 - 0.04, y1 - 0.04)
    canvas.cuts("mcon", x0 + 0.1, y0 + 0.1, x1 - 0.1, y1 - 0.1, 0.17, 0.19)
    canvas.rect("met1", x0 + 0.04, y0 + 0.04, x1 - 0.04, y1 - 0.04)


# NAUTA CELL
# Left of the spine sit the outn side's strips, right of it the mirror image for outp. Every inverter
# strip holds both halves, interdigitated, with a dummy at each end. Headers and footers are one row
# each, half A's device left of half B's.
BUS = 1.0
BUS_SPACE = 0.4
TRACK = 0.8
ROW_GAP = 0.75
SUPPLY_FINGER = 20.0       # header and footer fingers, tall to keep the extracted netlist small
SUPPLY_TRACK = 1.6
SOURCE_TRACK = 2.4          # header's and footer's source track, tall for the via2 under its rail bus
INPUT_SPACE = 4.0
DRAIN_SPACE = 1.3           # output track to the first source track, against their coupling
HOLE = 1.5                  # vss strap's met4 kept this far from a node bus below it
SIGNAL_PORTS = ("outn", "outp", "inp", "inn")


def interleave(count, drain, source_a, source_b):
    """Diffusion nets of one device's two halves, count fingers each, with end dummies."""
    sources = [source_a if index % 2 == 0 else source_b for index in range(count + 1)]
    nets = []
    for index in range(count):
        nets += [sources[index], drain]
    nets.append(sources[-1])
    return [sources[0]] + nets + [sources[-1]]


def alternate(count, first, second):
    return [first if index % 2 == 0 else second for index in range(count + 1)]


def draw_nauta(lib, name, size):
    cell = lib.new_cell(name)
    canvas = Canvas(cell)

    # spine and outer buses, left to right
    spine = ["outn", "inp", "vssa", "vdda", "vss", "vddf", "en", "en_b", "vddb", "vssb", "inn", "outp"]
    wide = {"vss": 3.0, "vddf": 3.0}
    widths = [wide.get(net, BUS) for net in spine]
    # gm3 and gm4 sense one integrating node and drive the other, so each input bus is kept away from the
    # buses beside it
    spaces = [BUS_SPACE] + [INPUT_SPACE if {"inp", "inn"} & set(pair) else BUS_SPACE
                            for pair in zip(spine, spine[1:])] + [BUS_SPACE]
    spine_width = sum(widths) + sum(spaces)
    buses = []
    x = -spine_width / 2 + spaces[0]
    for net, width, space in zip(spine, widths, spaces[1:]):
        buses.append((net, x, x + width))
        x += width + space

    # inverter strips
    devices = []
    for side, kind, source_a, source_b in ((0, "n", "vssa", "vssb"), (1, "p", "vdda", "vddb")):
        for role, gate_left, gate_right, drain_left, drain_right in (
                ("main", "inp", "inn", "outn", "outp"),
                ("diode", "outn", "outp", "outn", "outp"),
                ("cross", "outp", "outn", "outn", "outp")):
            units, fingers = size[role]
            width_per_unit, length = UNIT[size["subckt"]][side]
            # a row is as tall as the widest finger of this role in any cell of the same subcircuit, so gm1,
            # gm3 and gm4 share one outline
            widest = max(other[role][0] / other[role][1] for other in NAUTA.values()
                         if other["subckt"] == size["subckt"])
            devices.append({
                "kind": kind, "role": role, "width": snap(width_per_unit * units / fingers), "length": length,
                "reserve": snap(width_per_unit * widest),
                "fingers": fingers, "source": (source_a, source_b), "gate": (gate_left, gate_right),
                "drain": (drain_left, drain_right)})
    half = max(strip_width(device["fingers"] * 2 + 2, device["length"]) for device in devices)
    left_edge = -spine_width / 2 - half - 2 * BUS_SPACE - BUS
    right_edge = -left_edge
    outer = {"outp": (left_edge, left_edge + BUS), "outn": (right_edge - BUS, right_edge)}

    tops = {}

    def tracks_height(count):
        return 0.38 + count * (TRACK + TRACK_SPACE)

    def pick_bus(net, side):
        """The leftmost bus of a net for the left strips, the rightmost for the right ones."""
        boxes = [(bx0, bx1) for bus_net, bx0, bx1 in buses if bus_net == net]
        if net in outer:
            boxes.append(outer[net])
        return max(boxes) if side == "right" else min(boxes)

    def stack_to_bus(net, low_layer, y0, y1, side=None):
        bx0, bx1 = pick_bus(net, side)
        tops[(net, bx0)] = max(tops.get((net, bx0), 0.0), y1)
        return canvas.stack(low_layer, "met3", bx0, y0, bx1, y1)

    def bus_reach(net, side):
        """x of the far edge of a net's bus, seen from the left or right strip."""
        bx0, bx1 = pick_bus(net, side)
        return bx1 if side == "left" else bx0

    def route(strip, side):
        for net, (ty0, ty1) in strip["tracks"].items():
            reach = bus_reach(net, side)
            canvas.rect("met2", min(strip["x0"], reach), ty0, max(strip["x1"], reach), ty1)
            stack_to_bus(net, "met2", ty0, ty1, side)
        gy0, gy1 = strip["gate"]
        net = strip["gate_net"]
        reach = bus_reach(net, side)
        canvas.rect("met1", min(strip["x0"], reach), gy0, max(strip["x1"], reach), gy1)
        stack_to_bus(net, "met1", gy0 - 0.1, gy1 + 0.1, side)

    def tap_row(kind, y, net):
        draw_tap(canvas, kind, left_edge, y, right_edge, y + 0.71)
        stack_to_bus(net, "met1", y, y + 0.71)
        return y + 0.71

    def supply_row(y, kind, total, source, half_a, half_b):
        """Header or footer: half A's device left of half B's, both on tall fingers."""
        fingers = math.ceil(total / SUPPLY_FINGER - 1e-9)
        width = snap(total / fingers)
        y0 = y + ROW_GAP + 0.38 + SOURCE_TRACK + 2 * SUPPLY_TRACK + 3 * TRACK_SPACE
        tracks = [source, half_a[1], half_b[1]]
        split = (pick_bus(half_a[0], None)[1] + pick_bus(half_b[0], None)[0]) / 2
        span = strip_width(fingers, 0.15)
        strips = []
        for (gate, drain), x0, side in ((half_a, split - 0.5 - span, "left"), (half_b, split + 0.5, "right")):
            nets = alternate(fingers, source, drain)
            heights = {source: SOURCE_TRACK, half_a[1]: SUPPLY_TRACK, half_b[1]: SUPPLY_TRACK}
            strip = draw_strip(canvas, x0, y0, kind, width, 0.15, nets, gate, tracks, heights, lvt=False)
            gy0, gy1 = strip["gate"]
            reach = bus_reach(gate, side)
            canvas.rect("met1", min(strip["x0"], reach), gy0, max(strip["x1"], reach), gy1)
            stack_to_bus(gate, "met1", gy0 - 0.1, gy1 + 0.1, side)
            ty0, ty1 = strip["tracks"][drain]
            reach = bus_reach(drain, side)
            canvas.rect("met2", min(strip["x0"], reach), ty0, max(strip["x1"], reach), ty1)
            stack_to_bus(drain, "met2", ty0, ty1, side)
            strips.append(strip)
        ty0, ty1 = strips[0]["tracks"][source]
        canvas.rect("met2", left_edge, ty0, right_edge, ty1)
        counts = stack_to_bus(source, "met2", ty0, ty1)
        return {"bottom": strips[0]["bottom"], "top": strips[0]["top"], "strips": strips, "source": (ty0, ty1),
                "source_via2": counts["via2"]}

    y = 0.0
    top = tap_row("p", y, "vss")
    rows = {}

    def inverter_row(y, device):
        count = device["fingers"]
        y0 = y + ROW_GAP + tracks_height(3) + DRAIN_SPACE - TRACK_SPACE
        width = strip_width(count * 2 + 2, device["length"])
        sides = {}
        for side, index in (("left", 0), ("right", 1)):
            nets = interleave(count, device["drain"][index], *device["source"])
            x0 = -spine_width / 2 - width - BUS_SPACE if side == "left" else spine_width / 2 + BUS_SPACE
            if side == "right":
                nets = nets[::-1]
            strip = draw_strip(canvas, x0, y0, device["kind"], device["width"], device["length"], nets,
                               device["gate"][index],
                               [device["drain"][index], device["source"][0], device["source"][1]], TRACK,
                               dummies=True, first_space=DRAIN_SPACE)
            route(strip, side)
            sides[side] = strip
        return sides

    for device in devices[:3]:
        rows["n_" + device["role"]] = inverter_row(top, device)
        spare = device["reserve"] - device["width"]
        top = tap_row("p", rows["n_" + device["role"]]["left"]["top"] + spare + 0.6, "vss")
    # the footers sit last, under the block's vss strap
    rows["footer"] = supply_row(top, "n", size["footer"], "vss", ("vddf", "vssa"), ("en", "vssb"))
    spare = size["footer_reserve"] - supply_finger(size["footer"])
    top = tap_row("p", rows["footer"]["top"] + spare + 0.6, "vss")

    # nwell from here up
    well_bottom = top + 0.6
    top = tap_row("n", well_bottom + 0.3, "vddf")
    for device in devices[3:]:
        rows["p_" + device["role"]] = inverter_row(top, device)
        spare = device["reserve"] - device["width"]
        top = tap_row("n", rows["p_" + device["role"]]["left"]["top"] + spare + 0.6, "vddf")
    rows["header"] = supply_row(top, "p", size["header"], "vddf", ("vss", "vdda"), ("en_b", "vddb"))
    spare = size["header_reserve"] - supply_finger(size["header"])
    top = tap_row("n", rows["header"]["top"] + spare + 0.6, "vddf")
    canvas.rect("nwell", left_edge - 0.3, well_bottom, right_edge + 0.3, top + 0.3)
    height = top + 0.6

    # signal buses stop at their last tap, clear of the rails' straps above
    bus_list = buses + [(net, bx0, bx1) for net, (bx0, bx1) in outer.items()]
    reach = {}
    for net, bx0, bx1 in bus_list:
        reach[(net, bx0)] = tops[(net, bx0)] if net in SIGNAL_PORTS else height
        canvas.rect("met3", bx0, 0, bx1, reach[(net, bx0)])
    return {"cell": cell, "buses": bus_list, "reach": reach, "width": right_edge - left_edge + 0.6,
            "height": height, "left": left_edge - 0.3, "rows": rows}


# CAPACITOR BANK
# Unit MIMs of both sides sit in two mirrored 8 x 8 grids, p left and n right. Each unit's bottom plate
# has a tab that drops a via2 on its bit's met2 track under the row, and the tracks run to met3 buses in
# the centre column, which carry on down to the switch rows. The top plates share one met4 plane a side.
MARGIN = 0.2               # met3 bottom plate beyond capm
TAB = 0.8                  # bottom-plate tab for the via2
PLATE_SPACE = 1.2          # between bottom plates, and from them to other met3
GRID_SIZE = 8
SWITCH_FINGER = 10.0       # widest switch finger
BANK_BUS = 0.5             # bottom-plate buses, narrow and 1.7 um apart against their coupling
BANK_BUS_SPACE = 1.7
LSB_BUS_SPACE = 2.5         # added on each side of the LSB buses' pair
PLATE_INSET = 0.5          # met5 plate inside its met4 plane's edges
NARROW_BASE = 2.7          # narrow-mode gate's diffusion above the extra row's bottom, its track and lower bar below
FIXED_TAB = 3.2            # the fixed MIM's bottom-plate tab, two via4 columns wide
BRIDGE_LAND = 10.0         # width of the fixed MIM's met5 bridge where it joins the n plate


def centroid_map(bits):
    """Bit of every grid slot, (column, row) -> bit or None for the dummy.

    Bits 5 and 4 fill whole rows, symmetric about the centre. The two middle rows hold the rest and are
    each other's mirror image through the centre, so every bit but the LSB has its centroid there. The
    LSB sits next to the buses, so that its track is one unit long, and the dummy takes its mirror slot.
    """
    if len(bits) != 6 or GRID_SIZE != 8:
        raise ValueError("the grid is laid out for six bits on 8 x 8")
    rows = {0: 5, 1: 5, 2: 4, 5: 4, 6: 5, 7: 5}
    middle = [3, 3, 3, 3, 2, 2, 1, 0]
    slots = {}
    for row in range(GRID_SIZE):
        for column in range(GRID_SIZE):
            slots[(column, row)] = rows[row] if row in rows else None
    for column, bit in enumerate(middle):
        slots[(column, 3)] = bit
        slots[(GRID_SIZE - 1 - column, 4)] = bit
    slots[(0, 4)] = None
    return slots


def draw_mim(canvas, x, y, side, tab_side):
    """Square MIM with capm at (x, y); returns the via3 count and the bottom plate's tab box."""
    canvas.rect("capm", x, y, x + side, y + side)
    vias = canvas.cuts("via3", x + 0.14, y + 0.14, x + side - 0.14, y + side - 0.14, 0.2, 0.2)
    canvas.rect("met4", x, y, x + side, y + side)
    if tab_side == "left":
        tab = (x - MARGIN - TAB, y - MARGIN, x - MARGIN, y + side + MARGIN)
        canvas.rect("met3", tab[0], y - MARGIN, x + side + MARGIN, y + side + MARGIN)
    else:
        tab = (x + side + MARGIN, y - MARGIN, x + side + MARGIN + TAB, y + side + MARGIN)
        canvas.rect("met3", x - MARGIN, y - MARGIN, tab[2], y + side + MARGIN)
    return vias, tab


def split_fingers(width):
    fingers = max(1, math.ceil(width / SWITCH_FINGER - 1e-9))
    return fingers, snap(width / fingers)


def draw_capbank(lib, name, bank):
    """bank: as in BANKS, with row_height, the height of the row of extra devices under the grid."""
    cell = lib.new_cell(name)
    canvas = Canvas(cell)
    bits = [32, 16, 8, 4, 2, 1]
    side = snap(math.sqrt(bank["unit"]) - 0.15)
    pitch_x = side + 2 * MARGIN + TAB + PLATE_SPACE
    pitch_y = side + 2 * MARGIN + PLATE_SPACE

    # centre column buses, each only as long as its own connections
    p_nets = [f"mp{index}" for index in range(5, -1, -1)]
    n_nets = [f"mn{index}" for index in range(6)]
    column = p_nets + ["vss", "en"] + n_nets
    wide_gaps = {"mp0", "mn1"}         # the LSB's bus kept further from bit 1's, since the LSB feels it most
    column_width = len(column) * (BANK_BUS + BANK_BUS_SPACE) + BANK_BUS_SPACE + 2 * LSB_BUS_SPACE
    buses = {}
    x = -column_width / 2 + BANK_BUS_SPACE
    for net in column:
        x += LSB_BUS_SPACE if net in wide_gaps else 0.0
        buses[net] = (x, x + BANK_BUS)
        x += BANK_BUS + BANK_BUS_SPACE
    reach = {net: [] for net in column}
    array_width = GRID_SIZE * pitch_x - PLATE_SPACE
    p_right = -column_width / 2 - PLATE_SPACE
    p_left = p_right - array_width
    n_left = -p_right
    n_right = -p_left

    # A floating bit's bottom plate couples to whatever lies beside it, so a row carries the tracks of its
    # own units only, and each bus stops at its topmost track.
    slots = centroid_map(bits)
    grid_top = 0.0
    counts = {"p": 0, "n": 0}          # MIM contacts under each side's plane
    for row in range(GRID_SIZE):
        plate_bottom = grid_top - (row + 1) * pitch_y + PLATE_SPACE
        y = plate_bottom + MARGIN
        present = sorted({slots[(column, row)] for column in range(GRID_SIZE)} - {None}, reverse=True)
        # tracks spread over the plate's height, so that every via2 still lands on its tab
        pitch = (side + 2 * MARGIN - 0.6) / max(1, len(present) - 1)
        track_y = {bit: plate_bottom + 0.1 + index * pitch for index, bit in enumerate(present)}
        for side_name, tab_side in (("p", "left"), ("n", "right")):
            for bit in present:
                columns = [column for column in range(GRID_SIZE) if slots[(column, row)] == bit]
                net = f"m{side_name}{bit}"
                ty = track_y[bit]
                bx0, bx1 = buses[net]
                far = min(columns) * pitch_x - MARGIN
                if side_name == "p":
                    canvas.rect("met2", p_left + far, ty, bx1, ty + 0.4)
                else:
                    canvas.rect("met2", bx0, ty, n_right - far, ty + 0.4)
                canvas.stack("met2", "met3", bx0, ty, bx1, ty + 0.4)
                reach[net].append(ty + 0.4)
            for column_index in range(GRID_SIZE):
                if side_name == "p":
                    x = p_left + TAB + MARGIN + column_index * pitch_x
                else:
                    x = n_right - TAB - MARGIN - side - column_index * pitch_x
                vias, tab = draw_mim(canvas, x, y, side, tab_side)
                counts[side_name] += vias
                bit = slots[(column_index, row)]
                centre_x = (tab[0] + tab[2]) / 2
                if bit is None:
                    # dummy: bottom plate tied to the top plate's met4 plane
                    canvas.stack("met3", "met4", tab[0], tab[1] + 0.5, tab[2], tab[3] - 0.5)
                    continue
                ty = track_y[bit]
                canvas.rect("via2", centre_x - 0.1, ty + 0.1, centre_x + 0.1, ty + 0.3)
    grid_bottom = grid_top - GRID_SIZE * pitch_y + PLATE_SPACE

    # extra row: narrow-mode gate on each side, and the fixed MIM from p to n below the p grid, next to the
    # centre column, so that its bottom plate reaches the n plane over the shortest met5 bridge
    extra_top = grid_bottom - PLATE_SPACE
    extra_bottom = extra_top - bank["row_height"]
    narrow = narrow_shape(bank["narrow_width"], bank["narrow_fingers"])
    fixed_side = snap(math.sqrt(bank["fixed"]) - 0.15)
    tab_right = p_right - 1.0
    tab_left = tab_right - FIXED_TAB
    fixed_x = tab_left - 0.7 - fixed_side
    fixed_y = extra_top - MARGIN - fixed_side
    gate_info = {}
    for side_name in ("p", "n"):
        if side_name == "p":
            x0 = fixed_x - MARGIN - PLATE_SPACE - GATE_JOIN - narrow["span"]
        else:
            x0 = n_left + TAB + MARGIN + GATE_JOIN
        y0 = extra_bottom + NARROW_BASE
        strip = draw_gate_cap(canvas, x0, y0, narrow["finger"], NARROW_LENGTH, bank["narrow_fingers"], "en")
        # gate up to the plane in a met1 tongue, clear of the diffusion's stubs
        gy0, gy1 = strip["gate"]
        canvas.rect("met1", strip["x0"], gy0, strip["x1"], gy1 + 2.0)
        stack = canvas.stack("met1", "met4", strip["x0"], gy1 + 0.2, strip["x1"], gy1 + 2.0)
        canvas.rect("met4", strip["x0"], gy1 + 0.2, strip["x1"], extra_top)
        gate_info[side_name] = {"stack": stack, "width": strip["x1"] - strip["x0"],
                                "tongue": extra_top - (gy1 + 1.1), "tongue_bottom": gy1 + 0.2,
                                "gate_contacts": strip["gate_contacts"]}
        # en from the track to its bus
        ty0, ty1 = strip["track"]
        bx0, bx1 = buses["en"]
        canvas.rect("met2", min(strip["x0"], bx0), ty0, max(strip["x1"], bx1), ty1)
        canvas.stack("met2", "met3", bx0, ty0, bx1, ty1)
        reach["en"].append(ty1)
        # substrate tap beside the gate, to vss
        tap_x = strip["x0"] - 1.5 if side_name == "p" else strip["x1"] + 0.8
        tap_low = strip["bottom"]
        draw_tap(canvas, "p", tap_x, tap_low, tap_x + 0.71, y0 + narrow["finger"])
        canvas.rect("met2", min(tap_x, buses["vss"][0]), tap_low - 1.2, max(tap_x + 0.71, buses["vss"][1]),
                    tap_low - 0.4)
        canvas.stack("met1", "met2", tap_x, tap_low - 1.2, tap_x + 0.71, tap_low + 0.71)
        canvas.stack("met2", "met3", buses["vss"][0], tap_low - 1.2, buses["vss"][1], tap_low - 0.4)
        reach["vss"].append(tap_low - 0.4)
    if fixed_y - MARGIN < strip["track"][1] + 1.5:
        raise ValueError("the fixed MIM runs down onto the narrow-mode gates' tracks")

    # fixed MIM: top plate up into the p plane, bottom plate's tab up to a met4 pad and by via4 to the bridge
    canvas.rect("capm", fixed_x, fixed_y, fixed_x + fixed_side, fixed_y + fixed_side)
    fixed_contacts = canvas.cuts("via3", fixed_x + 0.14, fixed_y + 0.14, fixed_x + fixed_side - 0.14,
                                 fixed_y + fixed_side - 0.14, 0.2, 0.2)
    counts["p"] += fixed_contacts
    canvas.rect("met4", fixed_x, fixed_y, fixed_x + fixed_side, extra_top)
    canvas.rect("met3", fixed_x - MARGIN, fixed_y - MARGIN, tab_right, fixed_y + fixed_side + MARGIN)
    pad = (tab_left, fixed_y - MARGIN, tab_right, extra_top - 0.5)
    tab_via3 = canvas.stack("met3", "met4", *pad)["via3"]

    # met4 planes, each down over its side's gap below the grid, and a met5 plate over each, joined to it by
    # via4 rows in the channels between unit rows (via4 may not sit over the units' MIM contacts)
    plane = {"p": (p_left, extra_top, p_right, grid_top), "n": (n_left, extra_top, n_right, grid_top)}
    plate = {name: (x0 + PLATE_INSET, y0 + PLATE_INSET, x1 - PLATE_INSET, y1)
             for name, (x0, y0, x1, y1) in plane.items()}
    plate_via4 = {}
    for name in ("p", "n"):
        canvas.rect("met4", *plane[name])
        canvas.rect("met5", *plate[name])
        x0, _, x1, _ = plate[name]
        plate_via4[name] = 0
        for row in range(GRID_SIZE - 1):
            capm_bottom = grid_top - (row + 1) * pitch_y + PLATE_SPACE + MARGIN
            capm_top = capm_bottom - pitch_y + side
            plate_via4[name] += canvas.cuts("via4", x0 + 0.31, capm_top + 0.4, x1 - 0.31, capm_bottom - 0.4, 0.8,
                                            0.8)

    # met5 bridge from the pad over the centre column to the n plate's bottom-left corner, below the p plate
    # and clear of the n side's narrow-mode gate, whose tongue it lands on
    bridge_top = extra_top + PLATE_INSET - 1.7
    land = (n_left + PLATE_INSET, n_left + PLATE_INSET + BRIDGE_LAND)
    canvas.rect("met5", pad[0], pad[1], n_left + TAB + MARGIN - 0.1, bridge_top)
    canvas.rect("met5", land[0], gate_info["n"]["tongue_bottom"], land[1], extra_top + PLATE_INSET + 1.0)
    pad_via4 = canvas.cuts("via4", pad[0] + 0.31, pad[1] + 0.31, pad[2] - 0.31, bridge_top - 0.31, 0.8, 0.8)
    fixed_info = {
        "contacts": fixed_contacts, "tab_via3": tab_via3, "pad_via4": pad_via4,
        "bridge": ((pad[0] + pad[2]) / 2, (land[0] + land[1]) / 2, bridge_top - pad[1]),
        "land": BRIDGE_LAND, "width": fixed_side, "plane_width": p_right - p_left}

    # switch rows, LSB nearest the grid so that the short buses stay short
    left, right = p_left - MARGIN, n_right + MARGIN
    y = extra_bottom - 0.6
    gates = {}
    for bit in range(6):
        gate, p_net, n_net = f"trim{bit}", f"mp{bit}", f"mn{bit}"
        series = bits[5 - bit] * bank["sw"]
        y -= 0.71
        draw_tap(canvas, "p", left, y, right, y + 0.71)
        canvas.stack("met1", "met3", buses["vss"][0], y, buses["vss"][1], y + 0.71)
        reach["vss"].append(y + 0.71)
        specs = [(series / 2, ["vss", p_net]), (series, [p_net, n_net]), (series / 2, [n_net, "vss"])]
        shapes = []
        for width, pair in specs:
            fingers, finger_width = split_fingers(width)
            shapes.append((fingers, finger_width, alternate(fingers, *pair)))
        tallest = max(finger_width for _, finger_width, _ in shapes)
        bar_high = y - 0.6
        bar_low = bar_high - BAR
        track_top = bar_low - BAR_GAP - tallest - 0.38
        total = sum(strip_width(fingers, 0.15) for fingers, _, _ in shapes) + 2 * 1.0
        x = -total / 2
        for fingers, finger_width, nets in shapes:
            y0 = bar_low - BAR_GAP - finger_width
            strip = draw_strip(canvas, x, y0, "n", finger_width, 0.15, nets, gate, [p_net, n_net, "vss"], TRACK,
                               lvt=False, track_top=track_top)
            x = strip["x1"] + 1.0
        # tracks only as long as the strips and the buses need, against the bottom plates' coupling
        track_left = min([-total / 2] + [buses[net][0] for net in (p_net, n_net, "vss")])
        track_right = max([total / 2] + [buses[net][1] for net in (p_net, n_net, "vss")])
        for net, (ty0, ty1) in strip["tracks"].items():
            canvas.rect("met2", track_left, ty0, track_right, ty1)
            canvas.stack("met2", "met3", buses[net][0], ty0, buses[net][1], ty1)
            reach[net].append(ty0)
        gy0, gy1 = strip["gate"]
        canvas.rect("met1", left, gy0, right, gy1)
        gates[gate] = (gy0, gy1)
        y = strip["bottom"] - 0.3
    y -= 0.71
    draw_tap(canvas, "p", left, y, right, y + 0.71)
    canvas.stack("met1", "met3", buses["vss"][0], y, buses["vss"][1], y + 0.71)
    reach["vss"].append(y)

    # en line under the last tap, through the bank to its bus
    gy1 = y - 0.6
    gy0 = gy1 - 0.5
    canvas.rect("met1", left, gy0, right, gy1)
    canvas.stack("met1", "met3", buses["en"][0], gy0 - 0.1, buses["en"][1], gy1 + 0.1)
    reach["en"].append(gy0 - 0.1)
    gates["en"] = (gy0, gy1)
    y = gy0 - 0.4
    for net, (bx0, bx1) in buses.items():
        canvas.rect("met3", bx0, min(reach[net]), bx1, max(reach[net]))
    return {"cell": cell, "buses": buses, "plane": plane, "left": left, "right": right, "bottom": y - 0.3,
            "gates": gates, "counts": counts, "plate": plate, "plate_via4": plate_via4, "fixed": fixed_info,
            "narrow": gate_info}


def narrow_shape(width, fingers):
    finger = snap(width / fingers)
    return {"finger": finger, "span": strip_width(fingers, NARROW_LENGTH)}


# RESISTOR
def draw_res(canvas, centre, bottom, width, length):
    """res_high_po, vertical, body from bottom to bottom + length; returns the two heads' met1 boxes."""
    half = width / 2
    canvas.rect("poly", centre - half, bottom - 2.08, centre + half, bottom + length + 2.08)
    canvas.rect("polyres", centre - half, bottom, centre + half, bottom + length)
    canvas.rect("rpm", centre - half - 0.29, bottom - 2.28, centre + half + 0.29, bottom + length + 2.28)
    canvas.rect("psdm", centre - half - 0.29, bottom - 2.28, centre + half + 0.29, bottom + length + 2.28)
    canvas.rect("npc", centre - half - 0.095, bottom - 2.175, centre + half + 0.095, bottom + length + 2.175)
    heads = []
    for low in (bottom - 2.0, bottom + length):
        canvas.rect("licon", centre - 0.095, low, centre + 0.095, low + 2.0)
        canvas.rect("li", centre - half, low - 0.08, centre + half, low + 2.08)
        canvas.cuts("mcon", centre - half, low, centre + half, low + 2.0, 0.17, 0.19)
        box = (centre - half + 0.05, low - 0.055, centre + half - 0.05, low + 2.055)
        canvas.rect("met1", *box)
        heads.append(box)
    return heads


# DIFFUSION RESISTOR
def draw_diff_res(canvas, centre, bottom, width, length):
    """res_generic_nd, vertical, body from bottom to bottom + length; returns the two heads' met1 boxes."""
    half = width / 2
    canvas.rect("diff", centre - half, bottom - 0.515, centre + half, bottom + length + 0.515)
    canvas.rect("diffres", centre - half, bottom, centre + half, bottom + length)
    canvas.rect("nsdm", centre - half - 0.125, bottom - 0.64, centre + half + 0.125, bottom + length + 0.64)
    heads = []
    for row in (bottom - 0.455, bottom + length + 0.285):
        canvas.cuts("licon", centre - half + 0.07, row, centre + half - 0.07, row + 0.17, 0.17, 0.17)
        canvas.rect("li", centre - half, row - 0.08, centre + half, row + 0.25)
        canvas.cuts("mcon", centre - half + 0.06, row, centre + half - 0.06, row + 0.17, 0.17, 0.19)
        box = (centre - half - 0.1, row - 0.215, centre + half + 0.1, row + 0.385)
        canvas.rect("met1", *box)
        heads.append(box)
    return heads


# BIQUAD 2
# gm3 sits over the n1 bank's centre and gm4 over the n2 bank's, so the inputs that sense each node tap
# its lane right where the node's drop goes down to the array. Only the part of a node that carries both
# the capacitor current and the sensed voltage adds loss, and that part is the drop and the array.
CELL_NETS = {               # cell port -> block net, for each transconductor
    "gm1": {"inp": "inp", "inn": "inn", "outp": "n1p", "outn": "n1n"},
    "gm2": {"inp": "dampp", "inn": "dampn", "outp": "n1n", "outn": "n1p"},
    "gm4": {"inp": "outp", "inn": "outn", "outp": "n1n", "outn": "n1p"},
    "gm3": {"inp": "n1p", "inn": "n1n", "outp": "outp", "outn": "outn"},
}
NODE_STRAPS = ["n1p", "n1n", "outp", "outn"]
SIGNAL_STRAPS = ["inp", "inn", "dampp", "dampn", "en", "en_b"]
STRAP = 1.5
STRAP_SPACE = 0.6
VSS_STRAP = 60.0            # from the nMOS rows up over the footers, 9.6 um clear of the C lanes
VDDF_ABOVE = 26.0           # vddf strap carried on above the headers
VSS_BASE = 6.0              # vss strap's bottom above the row's base
MISC = 25.0                 # column left of everything for n1's damping, the V2I replica and risers
BANK_SPACE = 44.0
ROW_BASE = 56.0             # transconductor row above the node channel
GM2_BASE = 19.2             # gm2 has only n1's lanes under it, so it sits lower

# NODE CHANNEL
# The node straps run in lanes between the banks and the row, never over a cell. n1 sits lowest over its
# own bank and out lowest over the n2 bank, so that each drops straight onto its array. The groups change
# places once, between gm3 and gm1, where n1 climbs over the out lanes in met5. Lanes that run side by
# side are more than 8 um apart, beyond Magic's coupling halo.
LANE = 1.4
LANES = {"A1": 4.4, "A2": 14.4, "B1": 26.0, "B2": 36.0, "C1": 41.0, "C2": 51.0}
LANE_ORDER = {"n1p": ("A1", "C1"), "n1n": ("A2", "C2"), "outp": ("B1", "A1"), "outn": ("B2", "A2")}
JOGS = {"n1n": (0.0, 1.6), "n1p": (9.6, 11.2), "outp": (16.0, 17.2), "outn": (23.2, 24.4)}  # x from jog_x
JOG_WIDTH = 25.7
NECK = 0.8                  # a lane where another node crosses it
DROP_WIDTH = 30.0           # least width of a drop
JOG_CLEAR = 1.6             # met5 space from a drop to another node's jog
DROP_REACH = {"n1n": "n1p"}  # a met5 drop widened back to this space from the other node's drop
LANDING = 2.8               # met4 above the plane for two rows of via4
PAD = 3.4
EN_RISER = (18.6, 19.6)
BANK_EN_RISER = (20.6, 21.6)
DROP_SENSE = {"n1p": ("gm3", "inp", "c1", "p"), "n1n": ("gm3", "inn", "c1", "n"),
              "outp": ("gm4", "inp", "c2", "p"), "outn": ("gm4", "inn", "c2", "n")}


def draw_damping(canvas, straps):
    """Resistors from n1p and n1n hang from y = 1 in the left column, heads up to the straps in met3.

    Below them sit the two switches, the V2I gate replicas and substrate taps, all tied to vss through
    the met5 riser at x 0.5 to 6.5.
    """
    top = 1.0
    en_riser = EN_RISER
    upper, lower = {}, {}
    places = [("hr1", "n1p", 2.0), ("hr2", "n1n", 4.5), ("ra1", "n1p", 9.0), ("ra2", "n1n", 11.5),
              ("rb1", "n1p", 14.0), ("rb2", "n1n", 16.5)]
    for name, net, centre in places:
        if name.startswith("h"):
            bottom = top - 2.055 - DAMPING["length"]
            low, high = draw_res(canvas, centre, bottom, DAMPING["width"], DAMPING["length"])
        else:
            bottom = top - 0.67 - DRIFT["length"]
            low, high = draw_diff_res(canvas, centre, bottom, DRIFT["width"], DRIFT["length"])
        upper[name], lower[name] = high, low
        hx0, hy0, hx1, hy1 = high
        canvas.stack("met1", "met3", *high)
        sy0, sy1 = straps[net]
        canvas.rect("met3", hx0, hy0, hx1, sy1)
        canvas.stack("met3", "met4", hx0, sy0, hx1, sy1)

    # ra: the two always-on diffusion resistors meet in met1
    canvas.rect("met1", lower["ra1"][0], lower["ra1"][1], lower["ra2"][2], lower["ra1"][3])

    def switch(left, right, width, bar_top):
        """Switch between two heads: its tracks run below it, and met2 climbs to each head beside it."""
        fingers, finger_width = split_fingers(width)
        nets = alternate(fingers, "a", "b")
        span = strip_width(fingers, 0.15)
        centre = (left[0] + right[2]) / 2
        y0 = bar_top - BAR - BAR_GAP - finger_width
        strip = draw_strip(canvas, centre - span / 2, y0, "n", finger_width, 0.15, nets, "en", ["a", "b"], TRACK,
                           lvt=False)
        climbs = {"a": min(left[0], strip["x0"] - 0.7), "b": max(right[2], strip["x1"] + 0.7) - 0.4}
        for net, head in (("a", left), ("b", right)):
            ty0, ty1 = strip["tracks"][net]
            hx0, hy0, hx1, hy1 = head
            climb = climbs[net]
            canvas.rect("met2", min(climb, strip["x0"]), ty0, max(climb + 0.4, strip["x1"]), ty1)
            canvas.rect("met2", climb, ty0, climb + 0.4, hy1)
            canvas.rect("met2", min(climb, hx0), hy0, max(climb + 0.4, hx1), hy1)
            canvas.stack("met1", "met2", hx0, hy0, hx1, hy1)
        gy0, gy1 = strip["gate"]
        canvas.rect("met1", strip["x0"], gy0, en_riser[1], gy1)
        canvas.stack("met1", "met3", en_riser[0], gy0 - 0.1, en_riser[1], gy1 + 0.1)
        return strip

    # both gate bars on one line, 3 um below the diffusion resistors, which Magic reads as resistor area
    bar_top = min(box[1] for box in lower.values()) - 2.7
    first = switch(lower["hr1"], lower["hr2"], DAMPING["switch"], bar_top)
    last = switch(lower["rb1"], lower["rb2"], DRIFT["switch"], bar_top)
    canvas.rect("met3", en_riser[0], last["gate"][0] - 0.1, en_riser[1], straps["en"][1])
    canvas.stack("met3", "met4", en_riser[0], straps["en"][0], en_riser[1], straps["en"][1])

    def tap_to_vss(y):
        draw_tap(canvas, "p", 1.0, y, 17.5, y + 0.71)
        canvas.stack("met1", "met5", 0.5, y - 0.4, 6.5, y + 1.11)

    middle = snap(min(first["bottom"], last["bottom"]) - 2.0)
    tap_to_vss(middle)
    # li column up to the resistors' tops, so no diffusion sits 15 um from a tap
    canvas.rect("tap", 6.6, middle + 0.71, 7.2, top - 0.5)
    canvas.rect("psdm", 6.475, middle + 0.71, 7.325, top - 0.375)
    canvas.cuts("licon", 6.6 + 0.12, middle + 1.0, 7.2 - 0.12, top - 0.7, 0.17, 0.17)
    canvas.rect("li", 6.64, middle + 0.5, 7.16, top - 0.54)

    # V2I gate replicas, gates up the met3 of ra1 (n1p) and ra2 (n1n)
    bar_top = middle - 1.5
    v2i_finger = snap(V2I["width"] / V2I["fingers"])
    y0 = bar_top - BAR - BAR_GAP - v2i_finger
    risers = {}
    for net, x0, stub in (("n1p", GATE_JOIN, "ra1"), ("n1n", 12.0, "ra2")):
        strip = draw_gate_cap(canvas, x0, y0, v2i_finger, V2I["length"], V2I["fingers"], "vss", lvt=False)
        sx0, sy0, sx1, sy1 = upper[stub]
        gy0, gy1 = strip["gate"]
        canvas.rect("met1", min(strip["x0"], sx0), gy0, max(strip["x1"], sx1), gy1)
        canvas.stack("met1", "met3", sx0, gy0 - 0.1, sx1, gy1 + 0.1)
        canvas.rect("met3", sx0, gy0 - 0.1, sx1, sy0)
        risers[net] = (sx1 - sx0, sy0 - gy0)
        ty0, ty1 = strip["track"]
        canvas.rect("met2", 0.5, ty0, strip["x1"] - GATE_JOIN, ty1)
    canvas.stack("met2", "met5", 0.5, ty0 - 0.35, 6.5, ty1 + 0.35)
    tap_to_vss(snap(strip["bottom"] - 2.5))
    return {"v2i_riser": risers, "bottom": strip["bottom"] - 2.5}


def supply_finger(total):
    return snap(total / math.ceil(total / SUPPLY_FINGER - 1e-9))


def nauta_size(name):
    size = dict(NAUTA[name])
    units = {other: sum(NAUTA[other][role][0] for role in ("main", "diode", "cross")) for other in NAUTA
             if NAUTA[other]["subckt"] == size["subckt"]}
    for row, per_unit in (("header", HEADER_PER_UNIT), ("footer", FOOTER_PER_UNIT)):
        size[row] = per_unit * units[name]
        size[row + "_reserve"] = max(supply_finger(per_unit * count) for count in units.values())
    return size


def build():
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    top = lib.new_cell("biquad2")
    canvas = Canvas(top)
    report = {}

    # capacitor banks side by side, planes' top at y = 0
    sides = [max(math.sqrt(bank["fixed"]) - 0.15,
                 narrow_shape(bank["narrow_width"], bank["narrow_fingers"])["finger"] + 5.0)
             for bank in BANKS.values()]
    row_height = snap(max(sides) + 4.0)
    banks = {}
    shapes = {name: draw_nauta(lib, "nauta_" + name, nauta_size(name)) for name in NAUTA}
    # gm3 and gm4 differ from gm1 only in their cross-coupled fingers' width, so one outline serves all three
    for name in ("gm3", "gm4"):
        for key in ("left", "width", "height"):
            if abs(shapes[name][key] - shapes["gm1"][key]) > 1e-6:
                raise ValueError(f"{name}'s {key} differs from gm1's")
    shapes["gm"] = shapes["gm1"]
    x = MISC
    for name, bank in BANKS.items():
        info = draw_capbank(lib, "capbank_" + name, dict(bank, row_height=row_height))
        if name == "c1":
            # gm2 and half of gm3 are wider than the bank's left half
            x += max(0.0, shapes["gm2"]["width"] + 2.5 - shapes["gm"]["left"] + info["left"])
        origin = snap(x - info["left"])
        if name == "c2":
            # gm1 must fit between gm3 and gm4, which sit over the bank centres
            origin = max(origin, snap(banks["c1"]["origin"] + 2 * shapes["gm"]["width"] + JOG_WIDTH + 4.6))
        top.add(gdstk.Reference(info["cell"], (origin, 0)))
        banks[name] = dict(info, origin=origin)
        x = origin + info["right"] + BANK_SPACE
    right_edge = x - BANK_SPACE

    # transconductors: gm3 over the n1 bank, gm4 over the n2 bank, gm2 left of gm3, gm1 right of the jogs
    centre_1 = banks["c1"]["origin"]
    centre_2 = banks["c2"]["origin"]
    gm2_shape = shapes["gm2"]
    gm_shape = shapes["gm"]
    gm3_left = centre_1 + gm_shape["left"]
    jog_x = snap(centre_1 + gm_shape["left"] + gm_shape["width"] + 2.5)
    origins = {
        "gm3": centre_1,
        "gm4": centre_2,
        "gm1": snap(jog_x + JOG_WIDTH - gm_shape["left"]),
        "gm2": snap(gm3_left - 2.0 - (gm2_shape["left"] + gm2_shape["width"])),
    }
    if origins["gm2"] + gm2_shape["left"] < MISC:
        raise ValueError("gm2 runs into the left column")
    if origins["gm1"] + gm_shape["left"] + gm_shape["width"] + 2.0 > origins["gm4"] + gm_shape["left"]:
        raise ValueError("gm1 runs into gm4")
    cells = {}
    for name, origin in origins.items():
        shape = shapes[name]
        base = GM2_BASE if name == "gm2" else ROW_BASE
        top.add(gdstk.Reference(shape["cell"], (origin, base)))
        cells[name] = dict(shape, origin=origin, base=base)
    cell_top = max(cell["base"] + cell["height"] for cell in cells.values())
    header_bottom = ROW_BASE + gm_shape["rows"]["header"]["bottom"]

    def bus_boxes(cell_name, net):
        cell = cells[cell_name]
        return [(cell["origin"] + bx0, cell["origin"] + bx1) for port, bx0, bx1 in cell["buses"]
                if CELL_NETS[cell_name].get(port, port) == net]

    # node lanes in the channel under the row, swapped at the jogs
    def lane(net, x):
        first, second = LANE_ORDER[net]
        return LANES[first] if x < jog_x + JOGS[net][0] else LANES[second]

    # Each drop runs from the input bus that senses the node across the whole width of its plane, so that the
    # plane is fed along all of its top edge, and stops short of any other node's jog.
    drop_x = {}
    for net, (cell_name, port, bank_name, side) in DROP_SENSE.items():
        bx0, bx1 = bus_boxes(cell_name, net)[0]
        px0, _, px1, _ = banks[bank_name]["plane"][side]
        origin = banks[bank_name]["origin"]
        if side == "p":
            x0, x1 = min(bx1 - DROP_WIDTH, origin + px0), bx1
        else:
            x0, x1 = bx0, max(bx0 + DROP_WIDTH, origin + px1)
        for other, (start, stop) in JOGS.items():
            if other != net and x0 < jog_x + stop + JOG_CLEAR and jog_x + start - JOG_CLEAR < x1:
                if side == "p":
                    x0 = jog_x + stop + JOG_CLEAR
                else:
                    x1 = jog_x + start - JOG_CLEAR
        drop_x[net] = (snap(x0), snap(x1))
    # n1n climbs over n1p's lane in met5, so its drop also reaches back over the centre column towards n1p's
    for net, other in DROP_REACH.items():
        drop_x[net] = (snap(drop_x[other][1] + JOG_CLEAR), drop_x[net][1])

    # what climbs through the channel: drops from the plane to their lane, buses from their lane to the
    # row, n1's met5 jogs
    climbers = [(net, dx0, dx1, 0.0, lane(net, dx0)) for net, (dx0, dx1) in drop_x.items()]
    for name, cell in cells.items():
        for port, bx0, bx1 in cell["buses"]:
            net = CELL_NETS[name].get(port, port)
            if net in NODE_STRAPS:
                x0 = cell["origin"] + bx0
                climbers.append((net, x0, cell["origin"] + bx1, lane(net, x0), cell["base"]))
    for net in ("n1p", "n1n"):
        start, stop = JOGS[net]
        climbers.append((net, jog_x + start, jog_x + stop, LANES[LANE_ORDER[net][0]],
                         LANES[LANE_ORDER[net][1]] + LANE))

    def necked(net, box):
        """A lane box, narrowed to NECK where another node climbs over it."""
        x0, y0, x1, y1 = box
        cuts = []
        for other, cx0, cx1, low, high in sorted(climbers, key=lambda climber: climber[1]):
            if other == net or cx1 + 1.0 <= x0 or cx0 - 1.0 >= x1 or low >= y0 or high <= y1:
                continue
            cut = (max(x0, cx0 - 1.0), min(x1, cx1 + 1.0))
            if cuts and cut[0] < cuts[-1][1] + 0.5:
                cuts[-1] = (cuts[-1][0], max(cuts[-1][1], cut[1]))
            else:
                cuts.append(cut)
        pieces, x = [], x0
        middle = (y0 + y1) / 2
        for cx0, cx1 in cuts:
            if cx0 > x:
                pieces.append((x, y0, cx0, y1))
            pieces.append((cx0, middle - NECK / 2, cx1, middle + NECK / 2))
            x = cx1
        if x1 > x:
            pieces.append((x, y0, x1, y1))
        return pieces

    spans = {}
    lane_boxes = []
    for net in NODE_STRAPS:
        xs = [box for name in cells for box in bus_boxes(name, net)]
        spans[net] = (min(x0 for x0, _ in xs), max(x1 for _, x1 in xs))
    spans["n1p"] = (0.0, spans["n1p"][1])
    spans["n1n"] = (0.0, spans["n1n"][1])
    for net in NODE_STRAPS:
        x0, x1 = spans[net]
        start, stop = JOGS[net]
        first, second = (LANES[name] for name in LANE_ORDER[net])
        for whole in ((x0, first, jog_x + stop, first + LANE),
                      (jog_x + start, second, max(x1, jog_x + stop), second + LANE)):
            for box in necked(net, whole):
                canvas.rect("met4", *box)
                lane_boxes.append((net, box))
        low, high = sorted((first, second))
        if net.startswith("n1"):
            # n1 climbs over the out lanes in met5
            canvas.rect("met5", jog_x + start, low - 0.1, jog_x + stop, high + LANE + 0.1)
            for y in (low, high):
                canvas.cuts("via4", jog_x + start + 0.31, y + 0.19, jog_x + stop - 0.31, y + LANE - 0.19, 0.8, 0.8)
        else:
            canvas.rect("met4", jog_x + start, low, jog_x + stop, high + LANE)
    canvas.label("met4", "n1p", PIN_X, LANES["A1"] + LANE / 2)
    canvas.label("met4", "n1n", PIN_X, LANES["A2"] + LANE / 2)
    for net in ("outp", "outn"):
        canvas.label("met4", net, spans[net][0] + 0.5, LANES[LANE_ORDER[net][0]] + LANE / 2)

    # node buses down to their lanes
    for name, cell in cells.items():
        for port, bx0, bx1 in cell["buses"]:
            net = CELL_NETS[name].get(port, port)
            if net not in NODE_STRAPS:
                continue
            x0, x1 = cell["origin"] + bx0, cell["origin"] + bx1
            y0 = lane(net, x0)
            canvas.rect("met3", x0, y0, x1, cell["base"] + 0.5)
            canvas.stack("met3", "met4", x0, y0, x1, y0 + LANE)

    # rails and signal straps over the row
    straps = {}
    y = ROW_BASE + VSS_BASE
    straps["vss"] = (y, y + VSS_STRAP)
    y += VSS_STRAP + STRAP_SPACE
    for net in SIGNAL_STRAPS:
        straps[net] = (y, y + STRAP)
        y += STRAP + STRAP_SPACE
    straps["vddf"] = (header_bottom, cell_top + VDDF_ABOVE)
    if y > header_bottom:
        raise ValueError("straps do not fit below the headers")
    reach = {"en": (EN_RISER[0], right_edge), "en_b": (BANK_EN_RISER[0], right_edge), "vss": (0, right_edge),
             "vddf": (0, right_edge)}
    for net in ("inp", "inn", "dampp", "dampn"):
        boxes = [box for name in cells for box in bus_boxes(name, net)]
        reach[net] = (min(x0 for x0, _ in boxes), max(x1 for _, x1 in boxes))
    # the vss strap's met4 opens over every node bus that crosses it, and met5 carries the rail there
    holes = sorted((cell["origin"] + bx0 - HOLE, cell["origin"] + bx1 + HOLE)
                   for name, cell in cells.items() for port, bx0, bx1 in cell["buses"]
                   if CELL_NETS[name].get(port, port) in NODE_STRAPS)
    pieces = {net: [reach[net]] for net in straps}
    pieces["vss"] = []
    x = 0.0
    for hx0, hx1 in holes:
        if hx0 > x:
            pieces["vss"].append((x, hx0))
        x = max(x, hx1)
    pieces["vss"].append((x, right_edge))
    for net, (y0, y1) in straps.items():
        for x0, x1 in pieces[net]:
            canvas.rect("met4", x0, y0, x1, y1)
        canvas.label("met4", net, reach[net][0] + 0.5 if net in SIGNAL_STRAPS else PIN_X, (y0 + y1) / 2)
    report["vss_open"] = sum(hx1 - hx0 for hx0, hx1 in holes) / right_edge
    straps["n1p"] = (LANES["A1"], LANES["A1"] + LANE)
    straps["n1n"] = (LANES["A2"], LANES["A2"] + LANE)

    # rails carry met5 over their met4, joined all along
    for net in ("vddf", "vss"):
        y0, y1 = straps[net]
        canvas.rect("met5", 0, y0, right_edge, y1)
        for x0, x1 in pieces[net]:
            if x1 - x0 > 2.0:
                canvas.cuts("via4", x0 + 0.31, y0 + 0.31, x1 - 0.31, y1 - 0.31, 0.8, 0.8)

    # cell buses onto the straps, up from a bus that stops short
    taps = {}
    for name, cell in cells.items():
        nets = CELL_NETS[name]
        for port, bx0, bx1 in cell["buses"]:
            net = nets.get(port, port)
            if net not in straps or net in NODE_STRAPS:
                continue
            y0, y1 = straps[net]
            x0, x1 = cell["origin"] + bx0, cell["origin"] + bx1
            bus_top = cell["base"] + cell["reach"][(port, bx0)]
            if bus_top < y0:
                canvas.rect("met3", x0, bus_top - 0.5, x1, y0)
            counts = canvas.stack("met3", "met4", x0, y0, x1, y1)
            taps.setdefault((name, port), []).append({"net": net, "x0": x0, "x1": x1, "via3": counts["via3"]})

    # each node joins its array where the input that senses it comes down, so that the strap carries
    # no capacitor current between the two
    drops = {}
    for net, (cell_name, port, bank_name, side) in DROP_SENSE.items():
        bank = banks[bank_name]
        px0, py0, px1, py1 = bank["plane"][side]
        px0, px1 = px0 + bank["origin"], px1 + bank["origin"]
        x0, x1 = drop_x[net]
        sy0 = lane(net, x0)
        sy1 = sy0 + LANE
        feed = (max(x0, px0 + PLATE_INSET), min(x1, px1 - PLATE_INSET))
        drop = {"x0": x0, "x1": x1, "plate": (max(x0, px0), py0, min(x1, px1), py1), "strap": (sy0, sy1),
                "bank": bank_name, "mimcc": bank["counts"][side], "plate_via4": bank["plate_via4"][side],
                "fixed": bank["fixed"], "narrow": bank["narrow"][side],
                "fixed_share": FIXED_FF_PER_UM2 * BANKS[bank_name]["fixed"] * 1e-15 / NODE_C,
                "narrow_share": NARROW_GATE_FF_PER_UM2 * BANKS[bank_name]["narrow_width"] * NARROW_LENGTH * 1e-15
                / NODE_C}
        crossed = [other for other, (lx0, ly0, lx1, ly1) in lane_boxes
                   if other != net and lx0 < x1 and lx1 > x0 and ly0 < sy0 and ly1 > py1]
        # the lanes' own jogs carry via4 at the lanes, which the drop's arrays keep clear of
        own = [(jog_x + start - 0.5, jog_x + stop + 0.5) for other, (start, stop) in JOGS.items()
               if other == net and net.startswith("n1") and x0 < jog_x + stop and jog_x + start < x1]

        def via4_rows(y0, y1, left, right):
            count, x = 0, left
            for hx0, hx1 in sorted(own) + [(right, right)]:
                if hx0 - x > 1.6:
                    count += canvas.cuts("via4", x + 0.31, y0, min(hx0, right) - 0.31, y1, 0.8, 0.8)
                x = max(x, hx1)
            return count

        if not crossed:
            # nothing between lane and array: the lane's met4 runs straight down onto the plane
            canvas.rect("met4", x0, py1, x1, sy1)
        else:
            # met5 over the lane below
            canvas.rect("met4", x0, py1, x1, py1 + LANDING)
            canvas.rect("met4", x0, sy0, x1, sy0 + PAD)
            canvas.rect("met5", x0, py1 - 0.5, x1, sy0 + PAD)
            drop["strap_via4"] = via4_rows(sy0 + 0.19, sy0 + PAD - 0.19, x0, x1)
        # the plane's met5 plate is fed along the same edge, through via4 rows on the landing
        canvas.rect("met5", feed[0], py1 - 0.5, feed[1], py1 + LANDING + 0.2)
        drop["landing_via4"] = via4_rows(py1 + 0.19, py1 + LANDING - 0.19, feed[0], feed[1])
        drop["feed"] = feed
        drops[net] = drop

    # trim gates and en run through both banks
    first, second = banks["c1"], banks["c2"]
    for gate, (gy0, gy1) in first["gates"].items():
        canvas.rect("met1", first["origin"] + first["right"], gy0, second["origin"] + second["left"], gy1)
        if gate.startswith("trim"):
            canvas.label("met1", gate, first["origin"] + first["left"] + 0.3, (gy0 + gy1) / 2)

    # banks' vss: a met4 strap over the lowest switch rows, up to the row's vss strap by a met5 riser
    bank_bottom = min(bank["bottom"] for bank in banks.values())
    bank_vss = (bank_bottom + 1.0, bank_bottom + 7.0)
    canvas.rect("met4", 0, bank_vss[0], right_edge, bank_vss[1])
    for bank in banks.values():
        bx0, bx1 = bank["buses"]["vss"]
        canvas.stack("met3", "met4", bank["origin"] + bx0, bank_vss[0], bank["origin"] + bx1, bank_vss[1])
    riser = (0.5, 6.5)
    canvas.rect("met5", riser[0], bank_vss[0], riser[1], straps["vss"][1])
    canvas.cuts("via4", riser[0] + 0.31, bank_vss[0] + 0.31, riser[1] - 0.31, bank_vss[1] - 0.31, 0.8, 0.8)

    # en from its strap down to the banks' narrow-mode gates
    gy0, gy1 = first["gates"]["en"]
    en_x = BANK_EN_RISER
    canvas.rect("met1", en_x[0], gy0, first["origin"] + first["left"], gy1)
    canvas.stack("met1", "met3", en_x[0], gy0 - 0.1, en_x[1], gy1 + 0.1)
    canvas.rect("met3", en_x[0], gy0 - 0.1, en_x[1], straps["en"][1])
    canvas.stack("met3", "met4", en_x[0], straps["en"][0], en_x[1], straps["en"][1])

    # n1's damping and V2I gate replica, in the left column
    column = draw_damping(canvas, straps)
    report["v2i_riser"] = column["v2i_riser"]

    # where each cell's rails meet its header and footer tracks
    supply = {}
    for name, cell in cells.items():
        for rail, row in (("vss", "footer"), ("vddf", "header")):
            ty0, ty1 = cell["rows"][row]["source"]
            supply[(name, rail)] = {"track": (cell["base"] + ty0, cell["base"] + ty1),
                                    "via2": cell["rows"][row]["source_via2"]}
    report.update({"straps": straps, "taps": taps, "drops": drops, "right_edge": right_edge, "supply": supply})
    return lib, top, canvas, banks, cells, straps, report


# RESISTANCE REPORT
# Sheet resistance in ohms per square and resistance per cut in ohms, from the extraction section of the
# sky130A Magic technology file.
SHEET = {"met1": 0.125, "met2": 0.125, "met3": 0.047, "met4": 0.047, "met5": 0.029}
CUT_OHMS = {"mcon": 9.3, "via": 4.5, "via2": 3.41, "via3": 3.41, "mimcc": 4.5, "via4": 0.38}

# Wide-mode supply current of each cell in mA on vddf and on vss, from an ngspice operating point of the
# schematic (layout/cell_current.py): the four cells of spice/biquad2.sp wired as in biquad2, on gmtune's rail
# at the corner, inputs at vcm, each cell fed through its own 0 V source. Cells trade current through the shared
# nodes, so the two rails differ cell by cell. The rails are judged at fast_hot (ff, 1.89 V, 85 C, res and cap
# low; rail 1.204 V), where the cells draw about 1.54 times their tt current (rail 1.302 V). There the metals'
# low corner (met4 0.039 ohm/sq) and their rise to 85 C (3.4e-3/K) about cancel, so the sheets below hold.
CELL_CURRENT = {
    "tt": {"gm1": (1.687, 1.644), "gm2": (0.063, 0.057), "gm3": (1.658, 1.658), "gm4": (1.669, 1.719)},
    "fast_hot": {"gm1": (2.599, 2.561), "gm2": (0.102, 0.094), "gm3": (2.561, 2.561), "gm4": (2.592, 2.639)},
}
RAIL_CORNER = "fast_hot"
PIN_X = 1.0
RAIL_LIMIT_MV = 1.0

# NODE PATH LIMIT
# A resistance r in series with the node's capacitance C adds w0^2 C^2 r of conductance, which is w0 C r of gm
# at w0 = gm / C. 0.1 ohm was set for a 2 pF node; biquad 2's node is gm / w0 per side, so the limit keeps the
# same share of gm, 0.034%.
NODE_GM = 9.7e-3            # S, gm of one cell of biquad 2 (spice/biquad2.sp)
NODE_F0 = 268.7e6           # Hz, biquad 2's pole frequency
NODE_C = NODE_GM / (2 * math.pi * NODE_F0)      # F per side, 5.75 pF
REFERENCE_LIMIT_OHMS = 0.1
REFERENCE_C = 2e-12
NODE_LIMIT_OHMS = REFERENCE_LIMIT_OHMS * REFERENCE_C / NODE_C
FIXED_FF_PER_UM2 = 4.0      # the fixed MIM from p to n gives fixed * 4 fF a side (spice/capbank.sp)
# narrow-mode gate in narrow mode (channel formed), from an ngspice AC run of the kit's nfet_01v8_lvt at tt with
# the gate at vcm and source and drain at 0: 557 fF for W 152 L 0.5 nf 16 and 432 fF for W 118 L 0.5 nf 12
NARROW_GATE_FF_PER_UM2 = 7.33


def rail_drops(pin_x, taps, sheet, height):
    """Drop in mV at each tap of a strap fed at pin_x.

    taps: (name, x, current in mA, cut resistance in ohms). Every tap lies on one side of the pin.
    """
    if any(current < 0 for _, _, current, _ in taps):
        raise ValueError("negative tap current")
    ordered = sorted(taps, key=lambda tap: abs(tap[1] - pin_x))
    drops = {}
    position, wire = pin_x, 0.0
    for index, (name, x, current, cut) in enumerate(ordered):
        downstream = sum(tap[2] for tap in ordered[index:])
        wire += sheet * abs(x - position) / height * downstream
        position = x
        drops[name] = wire + cut * current
    return drops


def plane_factor(lumped):
    """Share of a plane's squares that its load sees, fed along one edge, with the share lumped of the node's
    capacitance hanging at the far edge and the rest spread evenly: the integral of the squared share of
    the current carried, which is 1/3 with nothing lumped and 1 with all of it."""
    if not 0.0 <= lumped <= 1.0:
        raise ValueError(f"lumped share {lumped} outside 0 to 1")
    spread = 1.0 - lumped
    return spread * spread / 3 + spread * lumped + lumped * lumped


def node_path(drop):
    """Series resistance in ohms of one node's capacitor path, term by term.

    Each term is a resistance weighted by the square of the share of the node's capacitance (NODE_C) whose
    current it carries, so that the terms add as losses: w0 C times the total is the added conductance over
    gm. The drop and the plane are counted as carrying the whole node. The MOS gates' poly and channel
    belong to the devices and are not counted here.
    """
    x0, x1 = drop["x0"], drop["x1"]
    px0, py0, px1, py1 = drop["plate"]
    sy0, sy1 = drop["strap"]
    width = x1 - x0
    both = 1 / (1 / SHEET["met4"] + 1 / SHEET["met5"])
    terms = {}
    if "strap_via4" in drop:
        terms["strap_via4"] = CUT_OHMS["via4"] / drop["strap_via4"]
        terms["met5_drop"] = SHEET["met5"] * (sy0 + PAD / 2 - py1) / width
        # all of it crosses from met5 to the plane, on the landing or in the channels under the plate
        terms["plane_via4"] = CUT_OHMS["via4"] / (drop["landing_via4"] + drop["plate_via4"])
    else:
        terms["met4_drop"] = SHEET["met4"] * ((sy0 + sy1) / 2 - py1) / width
    # The plane and its met5 plate, tied by via4 rows at every channel, act as one sheet. It is fed along the
    # top edge where the drop meets it, and counting only that width bounds the spreading. The fixed MIM and
    # the narrow-mode gate hang at its bottom edge.
    fixed_share, narrow_share = drop["fixed_share"], drop["narrow_share"]
    feed0, feed1 = drop["feed"]
    terms["plane"] = both * (py1 - py0) / (feed1 - feed0) * plane_factor(fixed_share + narrow_share)
    terms["mimcc"] = CUT_OHMS["mimcc"] / drop["mimcc"]
    # The fixed MIM joins p to n, so half of its path counts on each side: its own contacts, the bottom
    # plate's via3 up to the pad, the pad's via4, the met5 bridge, and the spreading into each plane from
    # where it joins it (a line feed of width w into a sheet of width W adds about R ln(W / w) / pi).
    fixed = drop["fixed"]
    start, stop, height = fixed["bridge"]
    series = (CUT_OHMS["mimcc"] / fixed["contacts"] + CUT_OHMS["via3"] / fixed["tab_via3"]
              + CUT_OHMS["via4"] / fixed["pad_via4"] + SHEET["met5"] * abs(stop - start) / height
              + both / math.pi * (math.log(fixed["plane_width"] / fixed["width"])
                                  + math.log(fixed["plane_width"] / fixed["land"])))
    terms["fixed_mim"] = series / 2 * fixed_share ** 2
    # the narrow-mode gate: its met4 tongue from the plane and the stack down to its met1 gate bar
    narrow = drop["narrow"]
    stack = narrow["stack"]
    series = (SHEET["met4"] * narrow["tongue"] / narrow["width"] + CUT_OHMS["via3"] / stack["via3"]
              + CUT_OHMS["via2"] / stack["via2"] + CUT_OHMS["via"] / stack["via"])
    terms["narrow_gate"] = series * narrow_share ** 2
    terms["total"] = sum(terms.values())
    return terms


def format_report(report):
    lines = []
    for net in NODE_STRAPS:
        terms = node_path(report["drops"][net])
        detail = ", ".join(f"{name} {value:.4f}" for name, value in terms.items() if name != "total")
        lines.append(f"node_{net}_ohm = {terms['total']:.4f}    ({detail})")
    for rail, index in (("vddf", 0), ("vss", 1)):
        y0, y1 = report["straps"][rail]
        taps = []
        for (cell, port), entries in report["taps"].items():
            if port != rail:
                continue
            entry = entries[0]
            # into the cell: via3, the bus down to the supply row's source track if the strap misses it, via2
            ty0, ty1 = report["supply"][(cell, rail)]["track"]
            gap = max(0.0, y0 - ty1, ty0 - y1)
            inside = (CUT_OHMS["via3"] / entry["via3"] + SHEET["met3"] * gap / (entry["x1"] - entry["x0"])
                      + CUT_OHMS["via2"] / report["supply"][(cell, rail)]["via2"])
            taps.append((cell, (entry["x0"] + entry["x1"]) / 2, CELL_CURRENT[RAIL_CORNER][cell][index], inside))
        # met5 alone where the strap's met4 opens over node buses, spread along its length
        both = 1 / (1 / SHEET["met4"] + 1 / SHEET["met5"])
        open_share = report["vss_open"] if rail == "vss" else 0.0
        sheet = open_share * SHEET["met5"] + (1 - open_share) * both
        for cell, drop in sorted(rail_drops(PIN_X, taps, sheet, y1 - y0).items()):
            lines.append(f"drop_{rail}_{cell}_mv = {drop:.4f}")
    return "\n".join(lines) + "\n"


def parse_report(text):
    """Figures of a report, checked for completeness: node resistances in ohms and rail drops in mV."""
    figures = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        name, separator, rest = line.partition("=")
        words = rest.split()
        if not separator or not words:
            raise ValueError(f"no figure in report line: {line!r}")
        figures[name.strip()] = float(words[0])
    expected = [f"node_{net}_ohm" for net in NODE_STRAPS]
    expected += [f"drop_{rail}_{cell}_mv" for rail in ("vddf", "vss") for cell in CELL_NETS]
    missing = [name for name in expected if name not in figures]
    if missing:
        raise ValueError(f"report lacks {', '.join(missing)}")
    return figures


# PICTURE
PICTURE_LAYERS = [        # drawn bottom up, cuts left out
    ("nwell", "#d8d8a0"), ("diff", "#40a040"), ("tap", "#207020"), ("poly", "#c03030"), ("li", "#8060c0"),
    ("met1", "#3060e0"), ("met2", "#e040e0"), ("met3", "#40c0c0"), ("capm", "#806040"), ("met4", "#e0a020"),
    ("met5", "#909090"),
]


def draw_picture(top, path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.collections import PolyCollection

    flat = top.copy("picture")
    flat.flatten()
    figure, axes = plt.subplots(figsize=(10, 8), dpi=110)
    for name, colour in PICTURE_LAYERS:
        number, datatype = LAYER[name]
        shapes = [polygon.points for polygon in flat.polygons
                  if polygon.layer == number and polygon.datatype == datatype]
        axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=0.35, label=name))
    (x0, y0), (x1, y1) = flat.bounding_box()
    axes.set_xlim(x0 - 2, x1 + 2)
    axes.set_ylim(y0 - 2, y1 + 2)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(title, fontsize=9)
    axes.legend(loc="upper right", fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw biquad 2 into a GDS file.")
    parser.add_argument("--out", default="build/gds/biquad2.gds")
    parser.add_argument("--png", help="also write a picture of the layout here")
    parser.add_argument("--report", action="store_true",
                        help="print the capacitor-path resistance of each node and the rail drops")
    args = parser.parse_args(argv)
    lib, top, canvas, banks, cells, straps, report = build()
    if args.report:
        sys.stdout.write(format_report(report))
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(args.out)
    if args.png:
        draw_picture(top, args.png, "Biquad 2 layout, generated by layout/biquad2.py (python3 layout/biquad2.py "
                     "--png doc/layout_biquad2.png)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
