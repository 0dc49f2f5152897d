"""tiltrim_comparator: an NMOS row, a Metal3 channel, a PMOS row and the two cmims at the right end."""
import math
import os

import gdstk

import kit
from kit import ACTIV, GATPOLY, METAL, NWELL, PSD, device, label, poly_contact, rect, tap, via

SPICE = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "ip", "tiltrim_comparator.spice")
TOPVIA1, TOPMETAL1 = (125, 0), (126, 0)
TV1_HALF = 0.21 + 0.42   # TopVia1 with its TopMetal1 enclosure
TM1_WIDTH = 1.64
POWER = ("VDD", "VSS")
PORTS = ["EN", "INP", "INN", "ICMP", "IOS", "CLK", "RST"]

# The input pair is split in halves and placed A B B A; LVS merges each pair of halves.
SPLIT = {"XM1": ["XM1A", "XM1B"], "XM2": ["XM2A", "XM2B"]}

# Sections, each an NMOS and a PMOS group that start at the same x, in signal order.
SECTIONS = [
    (["XMB3", "XMB0", "XMB1", "XMB1C"], ["XMB4", "XMB2"]),
    (["XH0", "XH1", "XM3", "XM4", "XH2"], ["XM0", "XM1A", "XM2A", "XM2B", "XM1B"]),
    (["XM5", "XM5C"], ["XM6", "XM9"]),
    (["XM8", "XM10"], ["XM7"]),
    (["XL1N", "XL2N"], ["XL1P", "XL2P"]),
    (["XL0N"], ["XL0P"]),
    (["XL5N1", "XL5N2", "XL6N1", "XL6N2", "XL7N1", "XL7N2"],
     ["XL5P1", "XL5P2", "XL6P1", "XL6P2", "XL7P1", "XL7P2"]),
    (["XL8N1", "XL8N2", "XL8N3", "XL9N1", "XL9N2", "XL9N3"],
     ["XL8P1", "XL8P2", "XL8P3", "XL9P1", "XL9P2", "XL9P3"]),
    (["XL11N1", "XL11N2", "XL12N", "XL13N1", "XL13N2", "XL14N"],
     ["XL11P1", "XL11P2", "XL12P", "XL13P1", "XL13P2", "XL14P"]),
    (["XL10N", "XL4N", "XL3N"], ["XL10P", "XL4P", "XL3P"]),
    (["XN10", "XN8", "XN5C", "XN5"], ["XN9", "XN7", "XN6"]),
    (["XH5", "XN4", "XN3", "XH4", "XH3", "XMS0"], ["XN2", "XN0", "XN1"]),
]

PITCH = 0.5       # columns and tracks: 0.29 um via pads at 0.21 um space
GATE_Y = 0.40     # gate contact above the Activ, clear of the S/D Metal1 by 0.27 um
PIN_Y = -0.15     # S/D via, inside the Activ at its channel end
EDGE_N = 0.5      # first track above the NMOS gate contacts, which have no Metal3
EDGE_P = 0.65     # first track below the PMOS gate contacts, clear of their Metal3 pads


def netlist():
    """Devices of the schematic: name -> (model, nets, params)."""
    devices = kit.schematic(SPICE)
    for name, halves in SPLIT.items():
        model, nets, params = devices.pop(name)
        width = float(params["w"].rstrip("u")) / len(halves)
        for half in halves:
            devices[half] = (model, nets, dict(params, w="%gu" % width))
    return devices


def snap(x):
    """Up to the next point of the 5 nm grid."""
    return math.ceil(round(x / 0.005, 3)) * 0.005


def shapes(cell, layer):
    return [p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == layer]


class Row:
    """One row of transistors in local coordinates: the channel is towards +y, every Activ ends at y = 0."""

    def __init__(self, kind, devices):
        self.kind = kind
        self.devices = devices
        self.placed = []
        self.pins = []
        self.bottom = 0.0
        self.activ_right = self.metal_right = None

    def frontier(self):
        """The least x of the next device's first column."""
        return 0.0 if self.metal_right is None else max(self.activ_right + 0.45, self.metal_right + PITCH)

    def add(self, name, start):
        _, (drain, gate, source, _), params = self.devices[name]
        cell = device(self.kind, w=params["w"], l=params["l"], ng=int(params["ng"]))
        (ax0, ay0), (ax1, ay1) = gdstk.Polygon(
            [(x, y) for box in shapes(cell, ACTIV) for x, y in box]).bounding_box()
        strips = sorted(shapes(cell, METAL[1]), key=lambda b: b[0][0])
        xs = (strips[0][0][0] + strips[0][1][0]) / 2
        xd = (strips[-1][0][0] + strips[-1][1][0]) / 2
        (px0, _), (px1, _) = shapes(cell, GATPOLY)[0]
        xg = (px0 + px1) / 2

        # power on the left strip, so it drops straight to the rail
        left, right = (source, drain) if drain not in POWER else (drain, source)
        nets = {xs: left, xd: right}

        # gate column: over the gate if it fits, else on a strip with the same net or a free strip
        if gate in (left, right):
            gcol = xs if gate == left else xd
        elif xg - xs >= PITCH and xd - xg >= PITCH:
            gcol = xg
        elif left in POWER:
            gcol = xs
        else:
            gcol = xd + PITCH
        columns = sorted({x for x, n in nets.items() if n not in POWER} | {gcol})
        metal = sorted(set(columns) | {xs, xd})

        ox = start - metal[0]
        if self.placed:
            ox = max(ox, self.activ_right + 0.3 - ax0, self.metal_right + PITCH - metal[0])
        ox = snap(ox)
        dy = -ay1
        self.activ_right = ox + ax1
        self.metal_right = ox + metal[-1]
        self.bottom = min(self.bottom, ay0 + dy)
        self.placed.append(dict(name=name, cell=cell, ox=ox, dy=dy, xs=ox + xs, xd=ox + xd, xg=ox + xg,
                                gcol=ox + gcol, lpoly=px1 - px0, nets=nets, gate=gate,
                                strips=[(ox + b[0][0], ox + b[1][0], b[0][1] + dy, net)
                                        for b, net in ((strips[0], left), (strips[-1], right))]))
        for x, n in nets.items():
            if n not in POWER and n != gate:
                self.pins.append((n, ox + x, PIN_Y))
        if gate not in POWER:
            self.pins.append((gate, ox + gcol, PIN_Y if gate in (left, right) else GATE_Y))

    def finish(self):
        self.right = max(self.activ_right, self.metal_right)
        self.rail = self.bottom - 0.45 - 0.36


def draw():
    devices = netlist()
    names = [name for section in SECTIONS for group in section for name in group]
    assert sorted(names + ["XCOS", "XCPB"]) == sorted(devices), "placement lists the schematic's devices"
    top = gdstk.Cell("tiltrim_comparator")
    nrow, prow = Row("nmos", devices), Row("pmos", devices)
    for ngroup, pgroup in SECTIONS:
        start = max(nrow.frontier(), prow.frontier())
        for row, group in ((nrow, ngroup), (prow, pgroup)):
            for name in group:
                row.add(name, start)
    nrow.finish()
    prow.finish()

    # cap columns beyond both rows
    xend = max(nrow.right, prow.right) + 1.0
    capcol = {"IOS": xend, "PB": xend + 0.6}
    pins = [(n, x) for n, x, _ in nrow.pins + prow.pins] + list(capcol.items())
    tracks = kit.pack(pins, PITCH + 0.1, least=0.5)

    # Tracks with more PMOS pins sit higher, which shortens the columns.
    pnets = {n for n, _, _ in prow.pins}
    tracks.sort(key=lambda t: sum(n in pnets for n, _, _ in t) / len(t))
    yn = 0.0
    ytrack = {}
    for i, track in enumerate(tracks):
        for net, lo, hi in track:
            ytrack[net] = yn + GATE_Y + EDGE_N + i * PITCH
    yp = yn + GATE_Y + EDGE_N + (len(tracks) - 1) * PITCH + EDGE_P + GATE_Y

    def ymap(row, y):
        return yn + y if row is nrow else yp - y

    def box(row, layer, x0, y0, x1, y1):
        a, b = ymap(row, y0), ymap(row, y1)
        rect(top, layer, x0, min(a, b), x1, max(a, b))

    # devices, gates, strips to the rails
    for row in (nrow, prow):
        for d in row.placed:
            origin = (d["ox"], ymap(row, d["dy"]))
            top.add(gdstk.Reference(d["cell"], origin, x_reflection=row is prow))
            half = d["lpoly"] / 2
            box(row, GATPOLY, d["xg"] - half, 0.0, d["xg"] + half, GATE_Y + 0.15)
            poly_contact(top, d["xg"], ymap(row, GATE_Y))
            reach = 0.2 if d["gcol"] == d["xg"] else 0.145
            lo, hi = min(d["xg"], d["gcol"]) - reach, max(d["xg"], d["gcol"]) + reach
            box(row, METAL[1], lo, GATE_Y - 0.13, hi, GATE_Y + 0.13)
            for x0, x1, ybottom, net in d["strips"]:
                if net in POWER:
                    box(row, METAL[1], x0, row.rail, x1, ybottom)
                if net == d["gate"]:
                    box(row, METAL[1], x0, PIN_Y, x1, GATE_Y)

    # rails with their ties
    xleft = min(d["ox"] for row in (nrow, prow) for d in row.placed) - 0.5
    xright = xend + 2.0 + max(float(devices[c][2]["w"].rstrip("u")) for c in ("XCOS", "XCPB")) + 1.7
    tap(top, "p", xleft, ymap(nrow, nrow.rail), xright, ymap(nrow, nrow.rail + 0.36))
    tap(top, "n", xleft, ymap(prow, prow.rail + 0.36), xright, ymap(prow, prow.rail))
    label(top, 1, "VSS", xleft + 0.2, ymap(nrow, nrow.rail) + 0.02, xleft + 1.2, ymap(nrow, nrow.rail + 0.36) - 0.02)
    label(top, 1, "VDD", xleft + 0.2, ymap(prow, prow.rail + 0.36) + 0.02, xleft + 1.2, ymap(prow, prow.rail) - 0.02)

    # PMOS row: one well and one pSD over all its devices
    box(prow, NWELL, xleft - 0.31, prow.rail, prow.right + 0.31, GATE_Y + 0.5)
    pxlo = min(d["ox"] + b[0][0] for d in prow.placed for b in shapes(d["cell"], PSD))
    pxhi = max(d["ox"] + b[1][0] for d in prow.placed for b in shapes(d["cell"], PSD))
    box(prow, PSD, pxlo, prow.bottom - 0.3, pxhi, 0.3)

    # columns and tracks; an S/D pad reaches past its strip to the Metal1 area
    for row in (nrow, prow):
        for net, x, y in row.pins:
            if y == PIN_Y:
                box(row, METAL[1], x - 0.145, PIN_Y - 0.145, x + 0.145, 0.05)
    for net, x, y in nrow.pins:
        via(top, x, ymap(nrow, y), 1, 2)
        rect(top, METAL[2], x - 0.1, ymap(nrow, y), x + 0.1, ytrack[net])
        via(top, x, ytrack[net], 2, 3)
    for net, x, y in prow.pins:
        stack(top, x, ymap(prow, y), 1, 4)
        rect(top, METAL[4], x - 0.1, ytrack[net], x + 0.1, ymap(prow, y))
        via(top, x, ytrack[net], 3, 4)
    for track in tracks:
        for net, lo, hi in track:
            y = ytrack[net]
            rect(top, METAL[3], lo - 0.1, y - 0.1, hi + 0.1, y + 0.1)
            # fill the notch between two close pads
            columns = sorted(x for n, x in pins if n == net)
            for a, b in zip(columns, columns[1:]):
                if b - a < 0.6:
                    rect(top, METAL[3], a, y - 0.145, b, y + 0.145)
            if net in PORTS:
                label(top, 3, net, lo - 0.145, y - 0.145, lo + 0.345, y + 0.145)

    # cmims: XCOS on the VSS rail, XCPB on the VDD rail
    capx = xend + 2.0
    for name, rail_y, up in (("XCOS", ymap(nrow, nrow.rail + 0.18), True),
                             ("XCPB", ymap(prow, prow.rail + 0.18), False)):
        _, (plate, _), params = devices[name]
        cell = device("cmim", w=params["w"], l=params["l"])
        (mx0, my0), (mx1, my1) = shapes(cell, METAL[5])[0]
        oy = rail_y - 1.0 - my0 if up else rail_y + 1.0 - my1
        top.add(gdstk.Reference(cell, (capx - mx0, oy)))
        (tx0, ty0), (tx1, ty1) = shapes(cell, TOPMETAL1)[0]
        yc = oy + (ty0 + ty1) / 2
        x = capcol[plate]
        for i in range(3):
            stack(top, capx + 1.5 + i * 2.0, rail_y, 1, 5, size=(1.0, 0.29))
        rect(top, TOPMETAL1, x - TV1_HALF, yc - TM1_WIDTH / 2, capx - mx0 + tx0 + 0.5, yc + TM1_WIDTH / 2)
        rect(top, TOPVIA1, x - 0.21, yc - 0.21, x + 0.21, yc + 0.21)
        rect(top, METAL[5], x - 0.31, yc - 0.31, x + 0.31, yc + 0.31)
        via(top, x, yc, 4, 5)
        rect(top, METAL[4], x - 0.1, min(yc, ytrack[plate]), x + 0.1, max(yc, ytrack[plate]))
        via(top, x, ytrack[plate], 3, 4)
    return top


def stack(cell, x, y, lo, hi, size=(0.29, 0.52)):
    """Vias from metal lo to hi; the inner pads are stretched to the minimum metal area."""
    via(cell, x, y, lo, hi)
    for m in range(lo + 1, hi):
        rect(cell, METAL[m], x - size[0] / 2, y - size[1] / 2, x + size[0] / 2, y + size[1] / 2)
