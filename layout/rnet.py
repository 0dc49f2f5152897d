"""tiltrim_rnet: the rsil and rhigh string with its TC switches."""
import os
import sys

import gdstk

import kit

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "ip"))
from tiltrim_rnet import PAIRS, PORTS as BITS, RSIL_FIXED  # noqa: E402

PAD = 0.38

RSIL = dict(w="0.5u", l="80.19u")
RHIGH_SEGMENT = dict(w="2u", l="12.905u")
RHIGH_UNIT = dict(w="2u", l="1.435u")
NMOS_SWITCH = dict(w="18u", l="0.13u", ng=4)
FINGER = 4.5
PMOS_SWITCH = dict(w="0.15u", l="0.13u", ng=1)
NMOS_INVERTER = dict(w="0.3u", l="0.13u", ng=1)
PMOS_INVERTER = dict(w="0.6u", l="0.13u", ng=1)

RSIL_LENGTH = 80.19
SEGMENT_LENGTH = 12.905
UNIT_LENGTH = 1.435

# array pitches
RSIL_PITCH = 1.2
RHIGH_PITCH = 3.0
UNIT_PITCH = 3.2
GAP = 1.5

# head levels of an rsil column, M1 bottom and top
BOTTOM = (-0.33, -0.07)
TOP = (RSIL_LENGTH + 0.07, RSIL_LENGTH + 0.33)
BOTTOM_Y = sum(BOTTOM) / 2
TOP_Y = sum(TOP) / 2

# channel and row heights
LANE = -1.05
RAIL = (-3.2, -2.84)
CHANNEL_A = 82.0
ROW = 91.5
TRACK_PITCH = 0.6

# The fixed rsil units are cut into five groups with a fixed rhigh U between
# them, so that both materials share one centroid. Groups two to four are
# even, so that every skip over an rhigh U is at the top, where the U's
# do not reach.
GROUPS = [9, 12, 12, 12, 10]
assert sum(GROUPS) == RSIL_FIXED



class Block:
    def __init__(self):
        self.cell = gdstk.Cell("tiltrim_rnet")
        self.nodes = {}
        self.gates = {}

    def place(self, kind, params, x, y):
        self.cell.add(gdstk.Reference(kit.device(kind, **params), (x, y)))

    def m(self, level, x0, y0, x1, y1):
        kit.rect(self.cell, kit.METAL[level], min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))

    def node(self, net, x, y, layer):
        self.nodes.setdefault(net, []).append((x, y, layer))

    def gate(self, net, x, y):
        self.gates.setdefault(net, []).append((x, y))


def head(x, width, level):
    """The M1 head of a resistor at x, at the bottom or top level."""
    y0, y1 = BOTTOM if level == "bottom" else TOP
    return x + 0.02, y0, x + width - 0.02, y1


def strap(block, a, b, level):
    """Join two heads at the same level in Metal1."""
    ax0, y0, ax1, y1 = head(a[0], a[1], level)
    bx0, _, bx1, _ = head(b[0], b[1], level)
    block.m(1, min(ax0, bx0), y0, max(ax1, bx1), y1)


def rsil_run(block, x, count, level):
    """A serpentine of rsil columns from x, entered at level; returns the exit level and next x."""
    for index in range(count):
        block.place("rsil", RSIL, x + index * RSIL_PITCH, 0)
        if index:
            strap(block, (x + (index - 1) * RSIL_PITCH, 0.5), (x + index * RSIL_PITCH, 0.5), level)
        level = "top" if level == "bottom" else "bottom"
    return level, x + count * RSIL_PITCH


def unit_stack(block, x, count, length, pitch, origin, downwards):
    """A column of rhigh units joined head to tail; origin is the first unit's y."""
    for index in range(count):
        y = origin - index * pitch if downwards else origin + index * pitch
        block.place("rhigh", dict(w="2u", l="%gu" % length), x, y)
        if index:
            if downwards:
                block.m(1, x + 0.7, y + length + 0.15, x + 1.3, y + pitch - 0.15)
            else:
                block.m(1, x + 0.7, y - pitch + length + 0.15, x + 1.3, y - 0.15)


def rhigh_u(block, x, count, length, level):
    """Two rhigh columns joined at their far end, entered and left at level (left in, right out)."""
    half = count // 2
    if level == "top":
        origin = TOP[0] - 0.15 - length
        unit_stack(block, x, half, length, UNIT_PITCH, origin, True)
        unit_stack(block, x + RHIGH_PITCH, half, length, UNIT_PITCH, origin, True)
        y = origin - (half - 1) * UNIT_PITCH
        block.m(1, x + 0.02, y - 0.41, x + RHIGH_PITCH + 1.98, y - 0.15)
    else:
        unit_stack(block, x, half, length, UNIT_PITCH, 0.08, False)
        unit_stack(block, x + RHIGH_PITCH, half, length, UNIT_PITCH, 0.08, False)
        y = 0.08 + (half - 1) * UNIT_PITCH + length
        block.m(1, x + 0.02, y + 0.15, x + RHIGH_PITCH + 1.98, y + 0.41)
    return x + RHIGH_PITCH + 2.0


def hop(block, a, b):
    """Join two bottom heads through the Metal3 lane below the array."""
    for x in (a, b):
        kit.via(block.cell, x, BOTTOM_Y, 1, 2, PAD)
        block.m(2, x - 0.145, LANE - 0.145, x + 0.145, BOTTOM_Y)
        kit.via(block.cell, x, LANE, 2, 3, PAD)
    block.m(3, a - 0.145, LANE - 0.145, b + 0.145, LANE + 0.145)


def draw_string(block):
    x = 0.0

    # dummy and the five fixed rhigh U's among the fixed rsil groups
    dummies = [x]
    block.place("rsil", RSIL, x, 0)
    x += RSIL_PITCH + GAP - 0.5
    fixed = []
    groups = []
    for count in GROUPS:
        fixed.append(x)
        x += RHIGH_PITCH + 2.0 + GAP
        groups.append((x, count))
        x += count * RSIL_PITCH - RSIL_PITCH + 0.5 + GAP

    # TOP enters the rightmost U; the chain walks the U's right to left
    for index, ux in enumerate(fixed):
        rhigh_u(block, ux, 2, SEGMENT_LENGTH, "bottom")
    last = fixed[-1]
    kit.label(block.cell, 1, "TOP", last + RHIGH_PITCH + 0.02, BOTTOM[0], last + RHIGH_PITCH + 1.98, BOTTOM[1])
    for right, left in zip(fixed[::-1][:-1], fixed[::-1][1:]):
        hop(block, right + 1.0, left + (1.0 if left == fixed[0] else RHIGH_PITCH + 1.0))

    # nmid, then the fixed rsil groups, skipping each U at the top
    level = "bottom"
    block.m(1, fixed[0] + RHIGH_PITCH + 0.02, BOTTOM[0], groups[0][0] + 0.48, BOTTOM[1])
    previous = None
    for gx, count in groups:
        if previous is not None:
            strap(block, (previous, 0.5), (gx, 0.5), level)
        level, end = rsil_run(block, gx, count, level)
        previous = end - RSIL_PITCH
    assert level == "top"

    # switched pairs, each an rsil run then an rhigh U
    x = previous + RSIL_PITCH
    for label, units, bit, rhigh_when_set in PAIRS:
        block.node("p" + label, x + 0.25 - RSIL_PITCH / 2, TOP_Y, 2)
        strap(block, (x - RSIL_PITCH, 0.5), (x, 0.5), level)
        level, end = rsil_run(block, x, units, level)
        ux = end - RSIL_PITCH + 0.5 + GAP - 0.5
        if units > 1:
            rhigh_u(block, ux, units, UNIT_LENGTH, level)
            strap(block, (end - RSIL_PITCH, 0.5), (ux, 2.0), level)
            block.node("m" + label, ux - GAP / 2, TOP_Y, 2)
            x = ux + RHIGH_PITCH + 2.0 + GAP - 0.5
            block.m(1, ux + RHIGH_PITCH + 0.02, TOP[0], x + 0.48, TOP[1])
        else:
            # the last pair: one unit each, ending on VSS
            block.place("rhigh", RHIGH_UNIT, ux, 0.08)
            block.m(1, end - RSIL_PITCH + 0.02, BOTTOM[0], ux + 1.98, BOTTOM[1])
            block.node("m" + label, ux - GAP / 2, BOTTOM_Y, 2)
            x = ux + 2.0 + GAP - 0.5
            dummies.append(x)
            block.place("rsil", RSIL, x, 0)
            top_head = 0.08 + UNIT_LENGTH
            block.m(1, ux + 0.02, top_head + 0.15, x + 0.48, top_head + 0.41)
    right = x

    # dummies shorted to VSS, and the substrate tie along the bottom
    for dx in dummies:
        block.m(1, dx + 0.02, RAIL[0], dx + 0.48, TOP[1])
    kit.tap(block.cell, "p", -0.5, RAIL[0], right + 1.0, RAIL[1])
    block.node("VSS", right + 0.25, TOP_Y, 2)
    return right


def nmos_switch(block, x, y, drain, gate, source):
    """The NMOS switch of four fingers: outer strips to one net, inner strips to the other."""
    block.place("nmos", NMOS_SWITCH, x, y)
    for sx in (0.07, 1.09, 2.11):
        block.m(1, x + sx, y - 0.65, x + sx + 0.16, y)
    block.m(1, x + 0.07, y - 0.65, x + 2.27, y - 0.35)
    kit.via(block.cell, x + 0.15, y - 0.5, 1, 4, PAD)
    block.node(drain, x + 0.15, y - 0.5, 4)
    middle = y + FINGER / 2
    kit.via(block.cell, x + 0.66, middle, 1, 2, PAD)
    kit.via(block.cell, x + 1.68, middle, 1, 4, PAD)
    block.m(2, x + 0.52, middle - 0.145, x + 1.825, middle + 0.145)
    block.node(source, x + 1.68, middle, 4)
    top = y + FINGER
    kit.rect(block.cell, kit.GATPOLY, x + 0.34, top + 0.18, x + 2.0, top + 0.55)
    kit.poly_contact(block.cell, x + 1.17, top + 0.40)
    kit.via(block.cell, x + 1.17, top + 0.40, 1, 2, PAD)
    block.gate(gate, x + 1.17, top + 0.40)


def pmos_device(block, params, x, y, height, a, gate, b):
    """A small PMOS with both diffusions taken down to Metal4 and its gate up."""
    block.place("pmos", params, x, y)
    for sx, sy, net in ((0.15, -0.8, a), (0.72, -1.35, b)):
        block.m(1, x + sx - 0.08, y + sy, x + sx + 0.08, y + 0.1)
        kit.via(block.cell, x + sx, y + sy, 1, 4, PAD)
        block.node(net, x + sx, y + sy, 4)
    px = 0.435
    kit.rect(block.cell, kit.GATPOLY, x + px - 0.065, y + height, x + px + 0.065, y + height + 0.5)
    kit.poly_contact(block.cell, x + px, y + height + 0.55)
    kit.via(block.cell, x + px, y + height + 0.55, 1, 2, PAD)
    block.gate(gate, x + px, y + height + 0.55)


def well(block, x0, x1, y0, y1, y):
    """An NWell island with its tie at the right end, taken up to the VDD track."""
    kit.rect(block.cell, kit.NWELL, x0, y0, x1, y1)
    kit.tap(block.cell, "n", x1 - 0.31 - 0.36 - 0.1, y0 + 0.41, x1 - 0.41, y1 - 0.41)
    tx = x1 - 0.41 - 0.18
    kit.via(block.cell, tx, y1 - 0.7, 1, 2, PAD)
    block.gate("VDD", tx, y1 - 0.7)


def substrate_tie(block, x, y):
    kit.tap(block.cell, "p", x, y - 0.6, x + 0.36, y + 4.2)
    kit.via(block.cell, x + 0.18, y - 0.3, 1, 4, PAD)
    block.node("VSS", x + 0.18, y - 0.3, 4)


def inverter_half(block, kind, params, x, y, bit):
    """One device of a code inverter: gate up to the bit's line, drain out to the right to its complement."""
    block.place(kind, params, x, y)
    top = y + float(params["w"].rstrip("u")) + 0.18
    kit.rect(block.cell, kit.GATPOLY, x + 0.34, top, x + 0.47, top + 0.47)
    kit.poly_contact(block.cell, x + 0.405, top + 0.52)
    kit.via(block.cell, x + 0.405, top + 0.52, 1, 2, PAD)
    block.gate(bit, x + 0.405, top + 0.52)
    block.m(1, x + 0.58, y, x + 1.3, y + 0.3)
    kit.via(block.cell, x + 1.15, y + 0.15, 1, 2, PAD)
    block.gate(bit + "B", x + 1.15, y + 0.15)


def draw_switches(block, x):
    y = ROW
    for label, units, bit, rhigh_when_set in PAIRS:
        top, middle = "p" + label, "m" + label
        index = [p[0] for p in PAIRS].index(label)
        bottom = "p" + PAIRS[index + 1][0] if index + 1 < len(PAIRS) else "VSS"
        gate, complement = (bit, bit + "B") if rhigh_when_set else (bit + "B", bit)
        substrate_tie(block, x, y)
        nmos_switch(block, x + 1.2, y, top, gate, middle)
        nmos_switch(block, x + 4.5, y, middle, complement, bottom)
        wx = x + 7.8
        pmos_device(block, PMOS_SWITCH, wx + 0.7, y + 1.5, 0.3, top, complement, middle)
        pmos_device(block, PMOS_SWITCH, wx + 2.4, y + 1.5, 0.3, middle, gate, bottom)
        well(block, wx, wx + 5.2, y + 0.2, y + 3.5, y)
        x = wx + 6.2
    substrate_tie(block, x, y)

    # code complements
    x += 1.2
    for bit in BITS:
        inverter_half(block, "nmos", NMOS_INVERTER, x, y + 1.5, bit)
        block.m(1, x + 0.07, y + 0.7, x + 0.23, y + 1.5)
        block.m(1, x + 0.07, y + 0.46, x + 0.54, y + 0.84)
        kit.via(block.cell, x + 0.35, y + 0.65, 1, 4, PAD)
        block.node("VSS", x + 0.35, y + 0.65, 4)
        x += 2.2
    substrate_tie(block, x, y)
    x += 1.5
    start = x
    for bit in BITS:
        inverter_half(block, "pmos", PMOS_INVERTER, x + 0.7, y + 1.5, bit)
        block.m(1, x + 0.77, y + 0.9, x + 0.93, y + 1.5)
        block.m(1, x + 0.16, y + 0.86, x + 0.93, y + 1.24)
        kit.via(block.cell, x + 0.35, y + 1.05, 1, 2, PAD)
        block.gate("VDD", x + 0.35, y + 1.05)
        x += 2.5
    well(block, start, x + 1.2, y + 0.2, y + 3.5, y)
    return x + 1.2


def route(block, left):
    """Nodes down to the string channel, gates up to the code channel, one Metal3 track a net."""
    nets = sorted(block.nodes, key=lambda net: min(p[0] for p in block.nodes[net]))
    for index, net in enumerate(nets):
        y = CHANNEL_A + index * TRACK_PITCH
        xs = []
        for x, y0, layer in block.nodes[net]:
            if layer == 2:
                kit.via(block.cell, x, y0, 1, 2, PAD)
                block.m(2, x - 0.145, y0, x + 0.145, y)
                kit.via(block.cell, x, y, 2, 3, PAD)
            else:
                block.m(4, x - 0.145, y, x + 0.145, y0)
                kit.via(block.cell, x, y, 3, 4, PAD)
            xs.append(x)
        start = left if net == "VSS" else min(xs)
        block.m(3, start - 0.145, y - 0.145, max(xs) + 0.145, y + 0.145)
        if net == "VSS":
            kit.label(block.cell, 3, net, left - 0.145, y - 0.145, left + 0.5, y + 0.145)

    base = ROW + 5.8
    nets = sorted(block.gates, key=lambda net: (net != "VDD", net))
    for index, net in enumerate(nets):
        y = base + index * TRACK_PITCH
        xs = []
        for x, y0 in block.gates[net]:
            block.m(2, x - 0.145, y0, x + 0.145, y)
            kit.via(block.cell, x, y, 2, 3, PAD)
            xs.append(x)
        start = left if not net.endswith("B") else min(xs)
        block.m(3, start - 0.145, y - 0.145, max(xs) + 0.145, y + 0.145)
        if not net.endswith("B"):
            kit.label(block.cell, 3, net, left - 0.145, y - 0.145, left + 0.5, y + 0.145)


def draw():
    block = Block()
    right = draw_string(block)
    draw_switches(block, right - 125.0)
    route(block, -0.5)
    return block.cell
