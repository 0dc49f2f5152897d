"""tiltrim_ota: an NMOS row with the input pair in its own well, a Metal3 channel and a PMOS row."""
import os

import gdstk

import kit
from kit import GATPOLY, METAL, NWELL, PSD, VIA, device, label, poly_contact, rect, tap

SPICE = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "ip", "tiltrim_ota.spice")
PORTS = ["EN", "INP", "INN", "OUT", "IBN"]

# One entry per drawn device: name, fingers of each schematic device, S/D strip
# nets from left to right, gate net of each finger. The input pair, the
# folding sinks and the mirror load are each one multi-finger device with the
# two halves placed A B B A, so both share one centroid.
NROW = [
    ("PAIR", {"XM1": (0, 3), "XM2": (1, 2)}, ["f1", "ITAIL", "f2", "ITAIL", "f1"], ["INP", "INN", "INN", "INP"]),
    ("XMH1", None, ["f1", "VSS"], ["ENB"]),
    ("XMH2", None, ["VSS", "f2"], ["ENB"]),
    ("SINK", {"XM3": (0, 3), "XM4": (1, 2)}, ["f1", "VSS", "f2", "VSS", "f1"], ["IBN"] * 4),
    ("XMA5", None, ["VSS", "g5"], ["f1"]),
    ("XM5", None, ["f1", "d1"], ["g5"]),
    ("XMH5", None, ["g5", "VSS"], ["ENB"]),
    ("XMH6", None, ["VSS", "g6"], ["ENB"]),
    ("XM6", None, ["OUT", "f2"], ["g6"]),
    ("XMA6", None, ["g6", "VSS"], ["f2"]),
    ("XMB", None, ["VSS", "IBN"], ["IBN"]),
    ("XMNP", None, ["VSS", "VCP"], ["IBN"]),
    ("XMEN", None, ["VSS", "ENB"], ["EN"]),
]
PROW = [
    ("XMEI", None, ["ENB", "VDD"], ["EN"]),
    ("XMHP", None, ["VCP", "VDD"], ["EN"]),
    ("XMPB", None, ["VDD", "VCP"], ["VCP"]),
    ("XML5", None, ["VDD", "g5"], ["VCP"]),
    ("XMHD", None, ["d1", "VDD"], ["EN"]),
    ("XM9", None, ["e1", "d1"], ["VCP"]),
    ("LOAD", {"XM7": (0, 3), "XM8": (1, 2)}, ["e1", "VDD", "e2", "VDD", "e1"], ["d1"] * 4),
    ("XM10", None, ["e2", "OUT"], ["VCP"]),
    ("XML6", None, ["g6", "VDD"], ["VCP"]),
]

GAP = 1.5         # Activ to Activ between devices
PIN_Y = 0.25      # S/D via above the Activ's channel end
GATE_Y = -0.33    # gate contact beyond the Activ's channel end
STUB_X = -0.45    # gate contact of a short device, left of its Activ
EDGE = 1.25       # first track from the Activ's channel end
PITCH = 0.9       # tracks, spaced out to cut the coupling between long buses
TIE_GAP = 0.8     # far end of the tallest Activ to its tie
WELL_GAP = 3.0    # extra room beside the input pair for its well and the NMOS beyond


def netlist():
    """Devices of the schematic: name -> (nets, params)."""
    return {name: (nets, params) for name, (_, nets, params) in kit.schematic(SPICE).items()}


def um(text):
    return float(text.rstrip("u"))


def sizes(name, split, strips, gates, devices):
    """Body net, total w, l and fingers of one drawn device, checked against the schematic."""
    if split is None:
        (drain, gate, source, body), params = devices[name]
        assert sorted(strips) == sorted([drain, source]) and gates == [gate], name
        return body, um(params["w"]), um(params["l"]), int(params["ng"])
    total = 0.0
    lengths = set()
    for part, fingers in split.items():
        (drain, gate, source, body), params = devices[part]
        lengths.add(um(params["l"]))
        total += um(params["w"])
        for f in fingers:
            assert gates[f] == gate and {strips[f], strips[f + 1]} == {drain, source}, part
    assert len(lengths) == 1
    return body, total, lengths.pop(), len(gates)


class Row:
    """A row of devices in local coordinates: every Activ starts at y = 0 and the channel is at y < 0."""

    def __init__(self, order, devices, rail):
        self.rail = rail
        self.placed = []
        self.pins = []
        x = 0.0
        for name, split, strips, gates in order:
            body, w, l, ng = sizes(name, split, strips, gates, devices)
            kind = "pmos" if body != "VSS" else "nmos"
            cell = device(kind, w="%gu" % w, l="%gu" % l, ng=ng)
            short = l < 1.0
            if short:
                x += -STUB_X + 0.15
            pitch = l + 0.38
            xstrip = [x + 0.15 + i * pitch for i in range(ng + 1)]
            xgate = [x + 0.34 + i * pitch + l / 2 for i in range(ng)]
            self.placed.append(dict(name=name, cell=cell, ox=x, w=w / ng, l=l, strips=list(zip(xstrip, strips)),
                                    gates=list(zip(xgate, gates)), short=short, body=body,
                                    right=x + ng * pitch + 0.3))
            for xs, net in zip(xstrip, strips):
                if net != body:
                    self.pins.append((net, xs, PIN_Y, "sd"))
            if short:
                self.pins.append((gates[0], x + STUB_X, GATE_Y, "gate"))
            elif len(set(gates)) == 1 and ng > 1:
                self.pins.append((gates[0], xgate[ng // 2 - 1], GATE_Y, "gate"))
            else:
                for xg, net in zip(xgate, gates):
                    self.pins.append((net, xg, GATE_Y, "gate"))
            x += ng * pitch + 0.3 + GAP
            if body not in ("VDD", "VSS"):
                x += WELL_GAP
        self.right = x - GAP
        self.height = max(d["w"] for d in self.placed if d["body"] == rail)


def draw():
    devices = netlist()
    drawn = [n for row in (NROW, PROW) for name, split, _, _ in row for n in (split or [name])]
    assert sorted(drawn) == sorted(devices), "every schematic device is drawn once"
    top = gdstk.Cell("tiltrim_ota")
    nrow = Row(NROW, devices, "VSS")
    prow = Row(PROW, devices, "VDD")

    # channel between the rows, PMOS-heavy tracks on top
    tracks = kit.pack([(n, x) for row in (nrow, prow) for n, x, _, _ in row.pins], PITCH + 0.3)
    pnets = [n for n, _, _, _ in prow.pins]
    nnets = [n for n, _, _, _ in nrow.pins]
    tracks.sort(key=lambda t: sum(pnets.count(n) - nnets.count(n) for n, _, _ in t))
    ytrack = {}
    for i, track in enumerate(tracks):
        for net, _, _ in track:
            ytrack[net] = EDGE + i * PITCH
    yp = 2 * EDGE + (len(tracks) - 1) * PITCH

    def ymap(row, y):
        return -y if row is nrow else yp + y

    def box(row, layer, x0, y0, x1, y1):
        a, b = ymap(row, y0), ymap(row, y1)
        rect(top, layer, min(x0, x1), min(a, b), max(x0, x1), max(a, b))

    def tie(row, kind, net, x0, x1, y):
        a, b = sorted((ymap(row, y), ymap(row, y + 0.36)))
        tap(top, kind, x0, a, x1, b)
        label(top, 1, net, x0 + 0.1, a + 0.04, x0 + 1.1, b - 0.04)

    for row in (nrow, prow):
        for d in row.placed:
            top.add(gdstk.Reference(d["cell"], (d["ox"], ymap(row, 0.0)), x_reflection=row is nrow))

            # body strips to the tie
            for xs, net in d["strips"]:
                if net == d["body"]:
                    end = row.height + TIE_GAP if d["body"] == row.rail else d["w"] + TIE_GAP
                    box(row, METAL[1], xs - 0.08, d["w"], xs + 0.08, end + 0.18)

            # gate poly out to the contacts
            half = d["l"] / 2
            gates = d["gates"]
            if d["short"]:
                box(row, GATPOLY, d["ox"] + STUB_X - 0.15, GATE_Y - 0.15, gates[0][0] + half, -0.18)
                contacts = [d["ox"] + STUB_X]
            elif len({n for _, n in gates}) == 1 and len(gates) > 1:
                box(row, GATPOLY, gates[0][0] - half, GATE_Y - 0.15, gates[-1][0] + half, -0.18)
                contacts = [gates[len(gates) // 2 - 1][0]]
            else:
                contacts = [xg for xg, _ in gates]
                for xg in contacts:
                    box(row, GATPOLY, xg - 0.15, GATE_Y - 0.15, xg + 0.15, -0.18)
            for xg in contacts:
                poly_contact(top, xg, ymap(row, GATE_Y))

        # substrate or well tie along the row
        first = min(d["ox"] for d in row.placed if d["body"] == row.rail)
        tie(row, "p" if row is nrow else "n", row.rail, first - 0.6, row.right + 0.6, row.height + TIE_GAP)

    # the input pair's own well, tied to ITAIL
    pair = nrow.placed[0]
    x0, x1 = pair["ox"] - 1.0, pair["right"] + 1.0
    tie(nrow, "n", "ITAIL", pair["ox"], pair["right"], pair["w"] + TIE_GAP)
    box(nrow, NWELL, x0, -0.8, x1, pair["w"] + TIE_GAP + 0.36 + 0.5)

    # PMOS row: one well and one pSD
    box(prow, NWELL, -1.0, -0.8, prow.right + 1.0, prow.height + TIE_GAP + 0.36 + 0.5)
    box(prow, PSD, prow.placed[0]["ox"] - 0.18, -0.3, prow.right + 0.18, prow.height + 0.3)

    # pins, columns and tracks: NMOS columns on Metal2, PMOS columns on Metal4
    # The pads below the column metal are stretched along the strip, to the
    # minimum Metal1 and Metal2 area.
    for row, hi in ((nrow, 2), (prow, 4)):
        for net, x, y, kind in row.pins:
            y0, y1 = (y - 0.145, y + 0.355) if kind == "sd" else (y - 0.355, y + 0.145)
            for m in range(1, hi):
                box(row, METAL[m], x - 0.145, y0, x + 0.145, y1)
                box(row, VIA[m], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
            box(row, METAL[hi], x - 0.145, y - 0.145, x + 0.145, y + 0.145)
            yt = ytrack[net]
            box(row, METAL[hi], x - 0.1, y, x + 0.1, -yt if row is nrow else yt - yp)
            rect(top, VIA[2 if row is nrow else 3], x - 0.095, yt - 0.095, x + 0.095, yt + 0.095)
            rect(top, METAL[hi], x - 0.145, yt - 0.145, x + 0.145, yt + 0.145)
    for track in tracks:
        for net, lo, hi in track:
            y = ytrack[net]
            rect(top, METAL[3], lo - 0.145, y - 0.145, hi + 0.145, y + 0.145)
            if net in PORTS:
                label(top, 3, net, lo - 0.145, y - 0.145, lo + 0.6, y + 0.145)
    return top

