"""tiltrim_rnet: the rsil and rhigh string with its TC switches."""
import itertools
import os
import sys

import gdstk

import kit

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "ip"))
from tiltrim_rnet import (PAIRS, PORTS as BITS, RHIGH_SEGMENTS, RSIL_FIXED,  # noqa: E402
                          SECTION_RHIGH, SECTION_RSIL)

PAD = 0.38
PORT_NETS = ("TOP", "VSS")

RSIL = dict(w="0.5u", l="80.19u")
NMOS_SWITCH = dict(w="18u", l="0.13u", ng=4)
FINGER = 4.5
PMOS_SWITCH = dict(w="0.15u", l="0.13u", ng=1)
NMOS_INVERTER = dict(w="0.3u", l="0.13u", ng=1)
PMOS_INVERTER = dict(w="0.6u", l="0.13u", ng=1)

RSIL_LENGTH = 80.19
SEGMENT_LENGTH = 12.905
UNIT_LENGTH = 1.435

# column pitches and spaces
RSIL_PITCH = 1.2
RSIL_WIDTH = 0.5
RHIGH_WIDTH = 2.0
SPACE = 1.0
RISER = 1.5

# head levels of a column, M1 bottom and top
BOTTOM = (-0.33, -0.07)
TOP = (RSIL_LENGTH + 0.07, RSIL_LENGTH + 0.33)
BOTTOM_Y = sum(BOTTOM) / 2
TOP_Y = sum(TOP) / 2

# An rhigh column spreads its units from the bottom head level to the top
# one, so that its centroid sits at the middle of the rsil bodies.
FIRST_ORIGIN = BOTTOM[0] + 0.41
LAST_END = TOP[0] - 0.15

# rail and channels
RAIL = (-3.2, -2.84)
CHANNEL_A = 82.0
CHANNEL_B = RAIL[0] - 0.7
TRACK_PITCH = 0.6

# Unit resistances at typical, 27 C, from an ngspice operating point of one
# device each. They weigh the two materials' centroids.
OHM = {"rsil": 1097.5, "segment": 9221.0, "unit": 1096.5}

# Every group of the string is split in two halves drawn mirrored about the
# middle of the array, the section and fixed groups outermost and the
# switched pairs inwards in string order. Each half is one rhigh column or a
# run of rsil columns, so every group, and with it each material at any code,
# has its centroid on the middle. Only the last pair's two single units stand
# beside it, one on either side.
assert SECTION_RSIL % 2 == 0 and RSIL_FIXED % 2 == 0
assert SECTION_RHIGH % 2 == 0 and RHIGH_SEGMENTS % 2 == 0


class Block:
    def __init__(self):
        self.cell = gdstk.Cell("tiltrim_rnet")
        self.nodes = {}
        self.gates = {}
        self.joins = {}
        self.units = []

    def place(self, kind, params, x, y):
        self.cell.add(gdstk.Reference(kit.device(kind, **params), (x, y)))

    def m(self, level, x0, y0, x1, y1):
        kit.rect(self.cell, kit.METAL[level], min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))

    def node(self, net, x, y, layer):
        self.nodes.setdefault(net, []).append((x, y, layer))

    def gate(self, net, x, y):
        self.gates.setdefault(net, []).append((x, y))

    def join(self, net, x, level):
        """A column head on net, through the top channel or the bottom one."""
        if level == "top":
            self.node(net, x, TOP_Y, 2)
        else:
            self.joins.setdefault(net, []).append(x)


def grid(value):
    return round(value / 0.005) * 0.005


def head(x, width, level):
    """The M1 head of a column at x, at the bottom or top level."""
    y0, y1 = BOTTOM if level == "bottom" else TOP
    return x + 0.02, y0, x + width - 0.02, y1


def strap(block, a, b, level):
    """Join two heads at the same level in Metal1."""
    ax0, y0, ax1, y1 = head(a[0], a[1], level)
    bx0, _, bx1, _ = head(b[0], b[1], level)
    block.m(1, min(ax0, bx0), y0, max(ax1, bx1), y1)


def column(block, kind, count, x, role):
    """One column of rsil, or of count rhigh segments or units, from the bottom head level to the top one."""
    if kind == "rsil":
        block.place("rsil", RSIL, x, 0)
        block.units.append(("rsil", x + RSIL_WIDTH / 2, RSIL_LENGTH / 2, OHM["rsil"], role))
        return

    length = SEGMENT_LENGTH if kind == "segment" else UNIT_LENGTH
    if count == 1:
        origins = [grid((RSIL_LENGTH - length) / 2)]
        for level in ("bottom", "top"):
            block.m(1, *head(x, RHIGH_WIDTH, level))
        block.m(1, x + 0.7, BOTTOM[0], x + 1.3, origins[0] - 0.15)
        block.m(1, x + 0.7, origins[0] + length + 0.15, x + 1.3, TOP[1])
    else:
        step = (LAST_END - length - FIRST_ORIGIN) / (count - 1)
        origins = [grid(FIRST_ORIGIN + index * step) for index in range(count)]
        for low, high in zip(origins, origins[1:]):
            block.m(1, x + 0.7, low + length + 0.15, x + 1.3, high - 0.15)
    for y in origins:
        block.place("rhigh", dict(w="2u", l="%gu" % length), x, y)
        block.units.append(("rhigh", x + RHIGH_WIDTH / 2, y + length / 2, OHM[kind], role))


class Half:
    """A run of columns side by side, joined head to head, walked from its outer end inwards."""

    def __init__(self, group):
        self.group = group
        self.kind = group["kind"]
        self.width = RSIL_WIDTH if self.kind == "rsil" else RHIGH_WIDTH
        self.pitch = RSIL_PITCH if self.kind == "rsil" else RHIGH_WIDTH + SPACE
        self.span = (group["columns"] - 1) * self.pitch + self.width

    def draw(self, block, x, level, leftwards):
        xs = [x + index * self.pitch for index in range(self.group["columns"])]
        if leftwards:
            xs.reverse()
        for index, cx in enumerate(xs):
            column(block, self.kind, self.group["count"], cx, self.group["role"])
            if index:
                strap(block, (xs[index - 1], self.width), (cx, self.width), level)
            level = "top" if level == "bottom" else "bottom"
        self.entry, self.exit, self.level = xs[0], xs[-1], level

    def head(self, end):
        return ((self.entry if end == "entry" else self.exit), self.width)


def groups():
    """The string from TOP in order, each group with its end nets, the last pair apart."""
    first = "p" + PAIRS[0][0]
    found = [
        dict(name="section rsil", kind="rsil", columns=SECTION_RSIL // 2, count=1, ends=("TOP", "nsec"),
             role="section"),
        dict(name="section rhigh", kind="segment", columns=1, count=SECTION_RHIGH // 2, ends=("TOP", "nsec"),
             role="section"),
        dict(name="fixed rhigh", kind="segment", columns=1, count=RHIGH_SEGMENTS // 2, ends=("nsec", "nmid")),
        dict(name="fixed rsil", kind="rsil", columns=RSIL_FIXED // 2, count=1, ends=("nmid", first)),
    ]
    for index, (label, units, bit, rhigh_when_set) in enumerate(PAIRS[:-1]):
        top, middle, bottom = "p" + label, "m" + label, "p" + PAIRS[index + 1][0]
        assert units % 2 == 0
        found += [
            dict(name=label + " rsil", kind="rsil", columns=units // 2, count=1, ends=(top, middle),
                 role=(bit, rhigh_when_set, "rsil")),
            dict(name=label + " rhigh", kind="unit", columns=1, count=units // 2, ends=(middle, bottom),
                 role=(bit, rhigh_when_set, "rhigh")),
        ]
    for group in found:
        group.setdefault("role", None)
    return found


def gap(left, right):
    return RSIL_PITCH - RSIL_WIDTH if left == right == "rsil" else SPACE


def draw_string(block):
    found = groups()
    switched = {"p" + pair[0] for pair in PAIRS} | {"m" + pair[0] for pair in PAIRS}

    # x of the left halves from the outside in, after the left dummy
    x, kind = RSIL_WIDTH, "rsil"
    for group in found:
        x += gap(kind, group["kind"])
        group["x"] = x
        group["halves"] = {"left": Half(group), "right": Half(group)}
        x += group["halves"]["left"].span
        kind = group["kind"]

    # The two section legs start on the left and end on the right at nsec.
    # Each series group starts on the side where the last one ended, so that
    # its end nets are straps to the neighbours and only the join between
    # its halves crosses the middle.
    side = "right"
    for group in found:
        if group["role"] == "section":
            group["sides"] = ("left", "right")
        else:
            group["sides"] = (side, "left" if side == "right" else "right")
            side = group["sides"][1]

    # last pair in the middle, its rsil unit beside the last group's end
    label, units, bit, rhigh_when_set = PAIRS[-1]
    assert units == 1
    middle = x + (SPACE + RHIGH_WIDTH + RISER + RSIL_WIDTH + SPACE) / 2
    if side == "right":
        ux = x + SPACE
        sx = ux + RHIGH_WIDTH + RISER
        riser = sx - RISER / 2
    else:
        sx = x + SPACE
        ux = sx + RSIL_WIDTH + RISER
        riser = ux - RISER / 2
    column(block, "rsil", 1, sx, (bit, rhigh_when_set, "rsil"))
    column(block, "unit", 1, ux, (bit, rhigh_when_set, "rhigh"))
    strap(block, (sx, RSIL_WIDTH), (ux, RHIGH_WIDTH), "bottom")
    block.node("m" + label, riser, BOTTOM_Y, 2)
    block.node("VSS", ux + RHIGH_WIDTH / 2, TOP_Y, 2)

    # both halves of every group, each walked from its outer end
    ends = {}
    for group in found:
        first, second = (group["halves"][name] for name in group["sides"])
        level = "top"
        for half, name in zip((first, second), group["sides"]):
            hx = group["x"] if name == "left" else 2 * middle - group["x"] - half.span
            half.draw(block, hx, level, name == "right")
            level = half.level
        assert second.level == "top"

        start, end = group["ends"]
        link = group["name"] + " join"
        block.join(link, first.exit + first.width / 2, first.level)
        block.join(link, second.entry + second.width / 2, first.level)
        if start == "TOP":
            block.join(start, first.entry + first.width / 2, "top")
        if start in switched:
            block.node(start, first.entry + first.width / 2, TOP_Y, 2)
        for before in ends.pop(start, []):
            strap(block, before.head("exit"), first.head("entry"), "top")
        ends.setdefault(end, []).append(second)

    # p of the last pair
    for before in ends.pop("p" + label):
        strap(block, before.head("exit"), (sx, RSIL_WIDTH), "top")
    block.node("p" + label, sx + RSIL_WIDTH / 2, TOP_Y, 2)
    assert not ends

    # dummies shorted to VSS, and the substrate tie along the bottom
    dummies = [0.0, 2 * middle - RSIL_WIDTH]
    for dx in dummies:
        block.place("rsil", RSIL, dx, 0)
        block.m(1, dx + 0.02, RAIL[0], dx + 0.48, TOP[1])
    kit.tap(block.cell, "p", -0.5, RAIL[0], dummies[-1] + RSIL_WIDTH + 0.5, RAIL[1])
    block.node("VSS", dummies[-1] + RSIL_WIDTH / 2, TOP_Y, 2)
    return middle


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


def draw_switches(block, x, row):
    y = row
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


def route(block, left, row):
    """Nodes up to the string channel, gates up to the code channel, joins down to the bottom channel, one Metal3 track a net."""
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
        start = left if net in PORT_NETS else min(xs)
        block.m(3, start - 0.145, y - 0.145, max(xs) + 0.145, y + 0.145)
        if net in PORT_NETS:
            kit.label(block.cell, 3, net, left - 0.145, y - 0.145, left + 0.5, y + 0.145)

    # The joins carry the string current, so their tracks are doubled in
    # Metal4 to halve the metal in series with the resistors.
    nets = sorted(block.joins, key=lambda net: min(block.joins[net]))
    for index, net in enumerate(nets):
        y = CHANNEL_B - index * TRACK_PITCH
        xs = block.joins[net]
        for x in xs:
            kit.via(block.cell, x, BOTTOM_Y, 1, 2, PAD)
            block.m(2, x - 0.145, y, x + 0.145, BOTTOM_Y)
            kit.via(block.cell, x, y, 2, 4, PAD)
        for level in (3, 4):
            block.m(level, min(xs) - 0.145, y - 0.145, max(xs) + 0.145, y + 0.145)

    base = row + 5.8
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


def offsets(block):
    """rhigh centroid less rsil centroid, x and y, at every code, TCR 00 and TC 0 first.

    A unit weighs its resistance times the square of its share of the string
    current, which is how far a change in it moves R. That is its resistance
    in the series string, and about a quarter of it in a section leg. A
    switched unit counts only at the codes where its half of the pair is not
    shorted.
    """
    rsil_leg, rhigh_leg = SECTION_RSIL * OHM["rsil"], SECTION_RHIGH * OHM["segment"]
    share = {"rsil": rhigh_leg / (rsil_leg + rhigh_leg), "rhigh": rsil_leg / (rsil_leg + rhigh_leg)}
    found = []
    for values in itertools.product((False, True), repeat=len(BITS)):
        code = dict(zip(BITS, values))
        sums = {"rsil": [0.0, 0.0, 0.0], "rhigh": [0.0, 0.0, 0.0]}
        for material, x, y, ohm, role in block.units:
            if role is None:
                weight = ohm
            elif role == "section":
                weight = ohm * share[material] ** 2
            else:
                bit, rhigh_when_set, half = role
                if (code[bit] == rhigh_when_set) != (half == "rhigh"):
                    continue
                weight = ohm
            total = sums[material]
            total[0] += weight
            total[1] += weight * x
            total[2] += weight * y
        rsil, rhigh = sums["rsil"], sums["rhigh"]
        found.append(tuple(rhigh[axis] / rhigh[0] - rsil[axis] / rsil[0] for axis in (1, 2)))
    return found


def draw():
    block = Block()
    middle = draw_string(block)

    # switch row above the string channel, its pairs centred on the middle
    row = CHANNEL_A + (len(block.nodes) - 1) * TRACK_PITCH + 2.3
    draw_switches(block, middle - 7.0 * len(PAIRS), row)
    route(block, -0.5, row)

    found = offsets(block)
    worst = [max((pair[axis] for pair in found), key=abs) for axis in (0, 1)]
    print("tiltrim_rnet: rhigh less rsil centroid at TCR 00, TC 0: x %+.2f um, y %+.2f um" % found[0])
    print("tiltrim_rnet: worst over the %d codes: x %+.2f um, y %+.2f um" % (len(found), *worst))
    return block.cell
