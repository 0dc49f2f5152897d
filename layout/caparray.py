"""tiltrim_caparray: a switch strip over the fine tile array and the base and range plates."""
import math
import os

import gdstk

import kit
from kit import ACTIV, GATPOLY, METAL, NWELL, PSD, device, label, poly_contact, rect, tap, via

SPICE = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "ip", "tiltrim_caparray.spice")
TOP = "tiltrim_caparray"
TOPVIA1, TOPMETAL1 = (125, 0), (126, 0)
PORTS = ["EN", "RAMP", "RST", "IFB", "RANGE0", "RANGE1"] + ["FC%d" % bit for bit in range(7)]

# switch strip: an NMOS row, a Metal3 channel and a PMOS row
PITCH = 0.5         # columns and tracks
GATE_Y = 0.40       # gate contact beyond the Activ's channel end
PIN_Y = -0.15       # S/D via inside the Activ at its channel end
EDGE_N = 0.5        # first track beyond the NMOS gate contacts
EDGE_P = 0.65       # last track to the PMOS gate contacts
PLATE_PITCH = 1.0   # plate tracks, spaced out to cut their coupling
ISLAND_GAP = 3.5    # Activ to Activ beside a PMOS in a well of its own
STRIP_X = 2.5       # first column, right of the RAMP drop
LEAD = 8.0          # a switch's first column to its first plate line

# Sections of the strip from left to right, each an NMOS and a PMOS group
# that start at the same x. Devices are named as in the flattened netlist. A
# switch starts no further left than a little before its first plate line.
SWITCH_N = ["XMIN", "XMTN", "XM2", "XM1", "XM3", "XM6", "XM5", "XM4"]
SWITCH_P = ["XMIP", "XMTP"]
GUARD = [
    (["XGUARD/XMB1", "XGUARD/XMB2", "XGUARD/XMB4", "XGUARD/XME4"], ["XGUARD/XMB3", "XGUARD/XME3"]),
    (["XGUARD/XMP1", "XGUARD/XMP2", "XGUARD/XMP3", "XGUARD/XMP4"],
     ["XGUARD/XMS1", "XGUARD/XMS2", "XGUARD/XMS5", "XGUARD/XMP5", "XGUARD/XMP6"]),
    (["XGUARD/XMO2", "XGUARD/XME1", "XGUARD/XME5", "XGUARD/XME6", "XGUARD/XME7"],
     ["XGUARD/XMO1", "XGUARD/XME2"]),
    (["XGUARD/XMR1"], ["XGUARD/XMR2", "XGUARD/XMR3"]),
]
RESET = (["XMENN", "XMRSTN", "XRESET/XM1", "XRESET/XM2"], ["XMENP", "XMRSTP"])
FINE_SWITCHES = ["XSF6", "XSF5", "XSF0", "XSF3", "XSF4", "XSF2", "XSF1"]
RANGE_SWITCHES = ["XSR0", "XSR1"]


def switch(name):
    return [name + "/" + device for device in SWITCH_N], [name + "/" + device for device in SWITCH_P]


SECTIONS = [switch(name) for name in FINE_SWITCHES] + GUARD + [RESET] + [switch(name) for name in RANGE_SWITCHES]
# PMOS in wells of their own, at the right end of the PMOS row
ISLANDS = ["XGUARD/XMS3", "XGUARD/XMS4", "XGUARD/XMS6"]

# MID ties a plate to RAMP while its bit is off, so every femtofarad on it
# loads RAMP in the off state alone and breaks the binary weights at the
# carries. It stays on Metal1 under its three devices and never enters the
# channel, where it coupled to FC and to TIEON.
LOCAL = "/MID"
STRAP_GAP = 0.21    # Metal1 space from the strap to the strips it passes under

# followers of RAMP from the far side of the channel, then a VSS shield and
# RAMP. TIE and G settle for microseconds after every reset, so a coupling of
# either into RAMP adds charge to the start of each ramp.
FOLLOWERS = ["TIE", "G", "VSS", "RAMP"]

# Fine plates by row, the row next to the strip first, and by column; D is a
# dummy with both plates on RAMP. Each inner column holds one bit, so its
# plate line runs along its own tiles and beside no other bit's line, and bits
# 3 to 6 are symmetric about the middle. Bits 0 to 2 take three places of the
# dummy ring next to the strip, where their lines are short, with a dummy
# between any two of them.
FINE = [
    "D D D 0 D 2 D 1 D D",
    "D 6 5 6 3 4 6 5 6 D",
    "D 6 5 6 3 4 6 5 6 D",
    "D 6 5 6 D 4 6 5 6 D",
    "D 6 5 6 D 4 6 5 6 D",
    "D D D D D D D D D D",
]
PX, PY = 17.0, 14.2   # tile pitch
LINE_START = 1.35     # first plate line from the MIM edge
STRAP = 3.0           # TopMetal1 between plates
FIELD_GAP = 2.5       # substrate tie to the top of the plates
BIG_GAP = 4.0         # between the big plates, room for the range lines
SIDE_GAP = 3.5        # fine array to the big plates

# nulling resistor, folded into series segments
SEGMENTS = 4
SEGMENT_PITCH = 2.0


def um(text):
    return float(text.rstrip("u"))


def flatten(path=SPICE):
    """Devices of the top subcircuit with every instance expanded: name -> (model, nets, params).

    Nets inside an instance are named INSTANCE/NET, devices INSTANCE/DEVICE.
    """
    subcircuits = {}
    body = None
    for line in open(path):
        fields = line.split(";")[0].split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0].lower() == ".subckt":
            body = subcircuits[fields[1]] = (fields[2:], [])
        elif fields[0].lower() == ".ends":
            body = None
        elif body is not None:
            if not fields[0].upper().startswith("X"):
                raise ValueError("%s: %s is no device of the kit and can't be drawn" % (path, fields[0]))
            body[1].append(fields)

    devices = {}

    def expand(name, prefix, nets):
        for fields in subcircuits[name][1]:
            params = dict(f.split("=") for f in fields if "=" in f)
            words = [f for f in fields[1:] if "=" not in f]
            model, mapped = words[-1], [nets.get(n, prefix + n) for n in words[:-1]]
            if model in subcircuits:
                expand(model, prefix + fields[0] + "/", dict(zip(subcircuits[model][0], mapped)))
            else:
                devices[prefix + fields[0]] = (model, mapped, params)

    expand(TOP, "", {port: port for port in subcircuits[TOP][0]})
    return devices


def snap(x):
    """Up to the next point of the 5 nm grid."""
    return math.ceil(round(x / 0.005, 3)) * 0.005


def shapes(cell, layer):
    return [p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == layer]


def stack(cell, x, y, lo, hi, size=(0.29, 0.52)):
    """Vias from metal lo to hi; the inner pads are stretched to the minimum metal area."""
    via(cell, x, y, lo, hi)
    for m in range(lo + 1, hi):
        rect(cell, METAL[m], x - size[0] / 2, y - size[1] / 2, x + size[0] / 2, y + size[1] / 2)


def top_via(cell, x, y):
    """TopVia1 on a Metal5 pad, under TopMetal1 drawn apart."""
    rect(cell, TOPVIA1, x - 0.21, y - 0.21, x + 0.21, y + 0.21)
    rect(cell, METAL[5], x - 0.31, y - 0.31, x + 0.31, y + 0.31)


class Row:
    """One row of transistors in local coordinates: the channel is towards +y, every Activ ends at y = 0.

    A strip on the device's body net runs to the row's tie, or for a PMOS in
    a well of its own to that well's tie, and then also gets a pin.
    """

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

    def add(self, name, start, island=False):
        _, (drain, gate, source, body), params = self.devices[name]
        cell = device(self.kind, w=params["w"], l=params["l"], ng=int(params["ng"]))
        (ax0, ay0), (ax1, ay1) = gdstk.Polygon(
            [(x, y) for box in shapes(cell, ACTIV) for x, y in box]).bounding_box()
        strips = sorted(shapes(cell, METAL[1]), key=lambda b: b[0][0])
        xs = (strips[0][0][0] + strips[0][1][0]) / 2
        xd = (strips[-1][0][0] + strips[-1][1][0]) / 2
        (px0, _), (px1, _) = shapes(cell, GATPOLY)[0]
        xg = (px0 + px1) / 2

        # body on the left strip, so it drops straight to the tie
        left, right = (source, drain) if drain != body else (drain, source)
        nets = {xs: left, xd: right}
        pinned = {x for x, n in nets.items() if (n != body or island) and not n.endswith(LOCAL)}

        # A plate strip keeps an empty column on each side: the other strip's
        # pin moves one column out and the gate goes one column further.
        plate = right.startswith("PLATE_")
        column = {xs: xs - PITCH if plate and xs in pinned else xs, xd: xd}

        # gate column: over the gate if it fits, else on a strip with the same net or a free strip
        if gate in (left, right):
            gcol = xs if gate == left else xd
        elif xg - xs >= PITCH and xd - xg >= PITCH:
            gcol = xg
        elif xs not in pinned:
            gcol = xs
        else:
            gcol = xd + (2 if plate else 1) * PITCH
        metal = sorted({column[x] for x in pinned} | {gcol, xs, xd})

        ox = start - metal[0]
        if self.placed:
            gap = ISLAND_GAP if island or self.placed[-1]["island"] else 0.3
            ox = max(ox, self.activ_right + gap - ax0, self.metal_right + PITCH - metal[0])
        ox = snap(ox)
        dy = -ay1
        self.activ_right = ox + ax1
        self.metal_right = ox + metal[-1]
        self.bottom = min(self.bottom, ay0 + dy)
        self.placed.append(dict(name=name, cell=cell, ox=ox, dy=dy, xg=ox + xg, gcol=ox + gcol,
                                lpoly=px1 - px0, gate=gate, body=body, island=island,
                                activ=(ox + ax0, ox + ax1), jog=(ox + column[xs], ox + xs),
                                strips=[(ox + b[0][0], ox + b[1][0], b[0][1] + dy, net)
                                        for b, net in ((strips[0], left), (strips[-1], right))]))
        for x in pinned:
            if nets[x] != gate:
                self.pins.append((nets[x], ox + column[x], PIN_Y))
        self.pins.append((gate, ox + gcol, PIN_Y if gate in (left, right) else GATE_Y))

    def finish(self):
        self.right = max(self.activ_right, self.metal_right)
        self.rail = self.bottom - 0.45 - 0.36


class Strip:
    """The switch strip: rows, channel and the columns that enter it from outside."""

    def __init__(self, cell, devices):
        self.cell = cell
        self.devices = devices
        self.nrow, self.prow = Row("nmos", devices), Row("pmos", devices)
        self.lines = []   # (net, x, y): Metal4 from below to a plate track

    def place(self, lines):
        for ngroup, pgroup in SECTIONS:
            start = max(self.nrow.frontier(), self.prow.frontier(), STRIP_X)
            plate = [self.devices[name][1][0] for name in ngroup if name.endswith("/XM1")]
            if plate and lines.get(plate[0]):
                start = max(start, min(lines[plate[0]]) - LEAD)
            for row, group in ((self.nrow, ngroup), (self.prow, pgroup)):
                for name in group:
                    row.add(name, start)
        start = self.prow.frontier()
        for name in ISLANDS:
            self.prow.add(name, start, island=True)
        self.nrow.finish()
        self.prow.finish()

    def route(self, extra):
        """Tracks: plates next to the NMOS row, a spare track, then the rest with the followers of RAMP last."""
        pins = [(n, x) for n, x, _ in self.nrow.pins + self.prow.pins + self.lines] + extra
        plates = [(n, x) for n, x in pins if n.startswith("PLATE_")]
        others = [(n, x) for n, x in pins if not n.startswith("PLATE_")]
        # The two longest plate tracks go to both ends of their group, apart,
        # with the short ones between them.
        plate_tracks = kit.pack(plates, PLATE_PITCH)
        plate_tracks.sort(key=lambda t: -max(hi - lo for _, lo, hi in t))
        if len(plate_tracks) > 2:
            plate_tracks = [plate_tracks[1]] + plate_tracks[2:] + [plate_tracks[0]]
        other_tracks = kit.pack(others, PITCH + 0.1, least=0.5)
        pnets = {n for n, _, _ in self.prow.pins}

        def order(track):
            follower = [FOLLOWERS.index(n) for n, _, _ in track if n in FOLLOWERS]
            return (bool(follower), follower, sum(n in pnets for n, _, _ in track) / len(track))

        other_tracks.sort(key=order)
        self.tracks = {}
        self.spans = []
        y = GATE_Y + EDGE_N
        for tracks, pitch in ((plate_tracks, PLATE_PITCH), (other_tracks, PITCH)):
            for track in tracks:
                for net, lo, hi in track:
                    self.tracks[net] = y
                    self.spans.append((net, lo, hi, y))
                y += pitch
            y += PITCH
        self.yp = y - 2 * PITCH + EDGE_P + GATE_Y

    def ymap(self, row, y):
        return y if row is self.nrow else self.yp - y

    def box(self, row, layer, x0, y0, x1, y1):
        a, b = self.ymap(row, y0), self.ymap(row, y1)
        rect(self.cell, layer, x0, min(a, b), x1, max(a, b))

    def tie(self, row, kind, x0, x1):
        a, b = sorted((self.ymap(row, row.rail), self.ymap(row, row.rail + 0.36)))
        tap(self.cell, kind, x0, a, x1, b)
        return a, b

    def draw(self, xleft, xright):
        top = self.cell
        nrow, prow = self.nrow, self.prow

        # devices, gates, strips to the ties
        for row in (nrow, prow):
            for d in row.placed:
                top.add(gdstk.Reference(d["cell"], (d["ox"], self.ymap(row, d["dy"])), x_reflection=row is prow))
                half = d["lpoly"] / 2
                self.box(row, GATPOLY, d["xg"] - half, 0.0, d["xg"] + half, GATE_Y + 0.15)
                poly_contact(top, d["xg"], self.ymap(row, GATE_Y))
                reach = 0.2 if d["gcol"] == d["xg"] else 0.145
                lo, hi = min(d["xg"], d["gcol"]) - reach, max(d["xg"], d["gcol"]) + reach
                self.box(row, METAL[1], lo, GATE_Y - 0.13, hi, GATE_Y + 0.13)
                for x0, x1, ybottom, net in d["strips"]:
                    if net == d["body"]:
                        self.box(row, METAL[1], x0, row.rail, x1, ybottom)
                    if net == d["gate"]:
                        self.box(row, METAL[1], x0, PIN_Y, x1, GATE_Y)
                a, b = d["jog"]
                if a != b:
                    self.box(row, METAL[1], a, PIN_Y - 0.13, b, PIN_Y + 0.13)

        # local nets on Metal1 under the NMOS row
        local = {}
        for d in nrow.placed:
            for x0, x1, ybottom, net in d["strips"]:
                if net.endswith(LOCAL):
                    local.setdefault(net, []).append((x0, x1, ybottom))
        for net, strips in local.items():
            lo, hi = min(s[0] for s in strips), max(s[1] for s in strips)
            passed = [s for d in nrow.placed for s in d["strips"] if s[0] < hi and s[1] > lo]
            if any(s[3] == d["body"] for d in nrow.placed for s in d["strips"] if s[0] < hi and s[1] > lo):
                raise ValueError("%s would pass under a body strip" % net)
            y = math.floor((min(s[2] for s in passed) - STRAP_GAP - 0.08) / 0.005) * 0.005
            if y - 0.08 < nrow.rail + 0.36 + STRAP_GAP:
                raise ValueError("%s has no room above the substrate tie" % net)
            for x0, x1, ybottom in strips:
                self.box(nrow, METAL[1], x0, y - 0.08, x1, ybottom)
            self.box(nrow, METAL[1], lo, y - 0.08, hi, y + 0.08)

        # substrate tie under the NMOS row
        self.vss = self.tie(nrow, "p", xleft, xright)
        label(top, 1, "VSS", xleft + 0.2, self.vss[0] + 0.02, xleft + 1.2, self.vss[1] - 0.02)

        # one well, tie and pSD over the shared PMOS, and the same for each island
        shared = [d for d in prow.placed if not d["island"]]
        groups = [shared] + [[d] for d in prow.placed if d["island"]]
        for group in groups:
            x0 = min(d["activ"][0] for d in group) - (0.5 if group is shared else 0.0)
            x1 = max(d["activ"][1] for d in group) + (0.5 if group is shared else 0.0)
            a, b = self.tie(prow, "n", x0, x1)
            self.box(prow, NWELL, x0 - 0.31, prow.rail - 0.31, x1 + 0.31, GATE_Y + 0.5)
            lo = min(d["ox"] + p[0][0] for d in group for p in shapes(d["cell"], PSD))
            hi = max(d["ox"] + p[1][0] for d in group for p in shapes(d["cell"], PSD))
            self.box(prow, PSD, lo, prow.bottom - 0.3, hi, 0.3)
            if group is shared:
                self.vdd = (a, b)
                label(top, 1, "VDD", x0 + 0.2, a + 0.02, x0 + 1.2, b - 0.02)

        # columns and tracks; an S/D pad reaches past its strip to the Metal1 area
        for row in (nrow, prow):
            for net, x, y in row.pins:
                if y == PIN_Y:
                    self.box(row, METAL[1], x - 0.145, PIN_Y - 0.145, x + 0.145, 0.05)
        for net, x, y in nrow.pins:
            via(top, x, y, 1, 2)
            rect(top, METAL[2], x - 0.1, y, x + 0.1, self.tracks[net])
            via(top, x, self.tracks[net], 2, 3)
        for net, x, y in prow.pins:
            y = self.ymap(prow, y)
            stack(top, x, y, 1, 4)
            rect(top, METAL[4], x - 0.1, self.tracks[net], x + 0.1, y)
            via(top, x, self.tracks[net], 3, 4)
        for net, x, y in self.lines:
            rect(top, METAL[4], x - 0.15, y, x + 0.15, self.tracks[net])
            stack(top, x, self.tracks[net], 3, 4)
        columns = {}
        for net, x, _ in nrow.pins + prow.pins + self.lines:
            columns.setdefault(net, []).append(x)
        for net, lo, hi, y in self.spans:
            rect(top, METAL[3], lo - 0.1, y - 0.1, hi + 0.1, y + 0.1)
            # fill the notch between two close pads
            xs = sorted(columns.get(net, []))
            for a, b in zip(xs, xs[1:]):
                if b - a < 0.6:
                    rect(top, METAL[3], a, y - 0.145, b, y + 0.145)
            if net in PORTS:
                label(top, 3, net, lo - 0.145, y - 0.145, lo + 0.345, y + 0.145)


def plates(devices):
    """cmims on RAMP by the net of their bottom plate."""
    groups = {}
    for name, (model, nets, params) in sorted(devices.items()):
        if model == "cap_cmim" and nets[0] == "RAMP":
            groups.setdefault(nets[1], []).append((name, um(params["w"]), um(params["l"])))
    return groups


def place_cmim(cell, side, x, y):
    """A square cmim with its MIM from (x, y); returns the Metal5 box."""
    cell.add(gdstk.Reference(device("cmim", w="%gu" % side, l="%gu" % side), (x, y)))
    return x - 0.6, y - 0.6, x + side + 0.6, y + side + 0.6


def fine_array(cell, groups, x0, top):
    """Tiles, fine plates and dummies with their TopMetal1 mesh.

    Returns the plate lines (net, x, lowest y), the drawn plates, the
    array's Metal5 box, the y of each row's strap and the straps' right end.
    """
    fine = {int(net[len("PLATE_FC"):]): group for net, group in groups.items() if net.startswith("PLATE_FC")}
    widths = [w for group in fine.values() for _, w, _ in group]
    side = max(set(widths), key=widths.count)
    grid = [line.split() for line in FINE]
    rows, columns = len(grid), len(grid[0])

    # plates to places, in the grid's order; places left over are dummies
    places = {}
    for i in range(rows):
        for j in range(columns):
            places.setdefault(grid[i][j], []).append((i, j))
    content = {}
    for bit, group in fine.items():
        spots = places.get(str(bit), [])
        if len(group) > len(spots):
            raise ValueError("FC%d has %d plates and %d places" % (bit, len(group), len(spots)))
        for (i, j), (name, w, l) in zip(spots, group):
            if w != l:
                raise ValueError("%s is not square" % name)
            content[(i, j)] = (bit, name, w)
    drawn = [name for _, name, _ in content.values()]

    def origin(i, j):
        return x0 + 0.6 + j * PX, top - 0.6 - side - i * PY

    tabs = {}
    for i in range(rows):
        for j in range(columns):
            x, y = origin(i, j)
            if (i, j) in content:
                bit, _, w = content[(i, j)]
                inset = (side - w) / 2
                m5 = place_cmim(cell, w, x + inset, y + inset)
                tabs.setdefault((bit, j), []).append((m5[2], m5[1] + 1.0))
            else:
                # dummy: both plates on RAMP through a TopVia1 in the channel on its right
                place_cmim(cell, side, x, y)
                rect(cell, METAL[5], x + side + 0.6, y + side / 2 - 0.31, x + side + 1.22, y + side / 2 + 0.31)
                top_via(cell, x + side + 0.91, y + side / 2)

    # Bottom plates to a line in the channel on their right: the column's bit
    # close to its tiles, a plate of the first row at the far side.
    lines = []
    for j in range(columns):
        bits = sorted((bit for bit, column in tabs if column == j), key=lambda bit: grid[0][j] == str(bit))
        if len(bits) > 2:
            raise ValueError("column %d has more than two lines" % j)
        x, _ = origin(0, j)
        for index, bit in enumerate(bits):
            lx = x + side + LINE_START if index == 0 else x + PX - LINE_START
            for edge, ty in tabs[(bit, j)]:
                rect(cell, METAL[5], edge, ty - 0.3, lx + 0.2, ty + 0.3)
                via(cell, lx, ty, 4, 5)
            lines.append(("PLATE_FC%d" % bit, lx, min(ty for _, ty in tabs[(bit, j)]) - 0.3))

    # TopMetal1: straps along each row, past the last column over its dummy's via, and down each column
    for i in range(rows):
        x, y = origin(i, 0)
        xe, _ = origin(i, columns - 1)
        rect(cell, TOPMETAL1, x + side / 2, y + side / 2 - STRAP / 2, xe + side + 1.22 + 0.42, y + side / 2 + STRAP / 2)
    for j in range(columns):
        x, y = origin(0, j)
        _, ye = origin(rows - 1, j)
        rect(cell, TOPMETAL1, x + side / 2 - STRAP / 2, ye + side / 2, x + side / 2 + STRAP / 2, y + side / 2)

    x, y = origin(rows - 1, columns - 1)
    box = (x0, y - 0.6, x + side + 0.6, top)
    rows_y = [origin(i, 0)[1] + side / 2 for i in range(rows)]
    return lines, drawn, box, rows_y, x + side + 1.22 + 0.42


def big_plates(cell, groups, x0, top, rows_y, mesh_end):
    """Base plates next to the strip, range plates below them, range lines between the columns.

    Returns the range lines, the drawn plates, the base plates' Metal5 boxes
    and the right edge.
    """
    base = groups.get("VSS", [])
    ranges = sorted((net, group) for net, group in groups.items() if net.startswith("PLATE_RANGE"))
    if len(base) != 2 or len(ranges) != 2 or any(len(group) != 1 for _, group in ranges):
        raise ValueError("two base plates and one plate for each of two range bits are drawn")
    sides = [w for _, w, _ in base]
    width = max(sides)
    column = [x0 + 0.6, x0 + 0.6 + width + 1.2 + BIG_GAP]
    lines = []
    boxes = []
    centres = []
    for k, (name, w, _) in enumerate(base):
        y = top - 0.6 - w
        boxes.append(place_cmim(cell, w, column[k], y))
        centres.append((column[k] + w / 2, y + w / 2, w))
    low = min(b[1] for b in boxes)
    gap = (column[0] + width + 0.6, column[1] - 0.6)
    for k, (net, [(name, w, _)]) in enumerate(ranges):
        y = low - 1.2 - 2.0 - w
        m5 = place_cmim(cell, w, column[k], y)
        centres.append((column[k] + w / 2, y + w / 2, w))
        lx = gap[0] + 1.0 if k == 0 else gap[1] - 1.0
        ty = m5[3] - 1.0
        if k == 0:
            rect(cell, METAL[5], m5[2] - 0.1, ty - 0.3, lx + 0.2, ty + 0.3)
        else:
            rect(cell, METAL[5], lx - 0.2, ty - 0.3, m5[0] + 0.1, ty + 0.3)
        via(cell, lx, ty, 4, 5)
        lines.append((net, lx, ty - 0.3))

    # TopMetal1: a cross between the four plates, and the rows of the fine array that reach them
    (bx0, by0, _), (bx1, _, _), (rx0, ry0, _), (rx1, _, _) = centres
    rect(cell, TOPMETAL1, bx0, by0 - 2.5, bx1, by0 + 2.5)
    rect(cell, TOPMETAL1, rx0, ry0 - 2.5, rx1, ry0 + 2.5)
    rect(cell, TOPMETAL1, bx0 - 2.5, ry0, bx0 + 2.5, by0)
    rect(cell, TOPMETAL1, bx1 - 2.5, ry0, bx1 + 2.5, by0)
    for y in rows_y:
        for cx, cy, w in centres[::2]:
            if abs(y - cy) < w / 2 - STRAP:
                rect(cell, TOPMETAL1, mesh_end - 1.0, y - STRAP / 2, cx, y + STRAP / 2)
    drawn = [name for name, _, _ in base] + [group[0][0] for _, group in ranges]
    right = max(b[2] for b in boxes)
    return lines, drawn, boxes, right


def nulling_resistor(cell, params, x, y):
    """The rhigh in SEGMENTS series pieces, folded leftwards from x; both ends come out on the right.

    Returns the two end pads (first, last).
    """
    length = um(params["l"]) / SEGMENTS
    cellr = device("rhigh", w=params["w"], l="%gu" % length, b=0)
    heads = []
    for k in range(SEGMENTS):
        oy = y + k * SEGMENT_PITCH
        cell.add(gdstk.Reference(cellr, (x, oy), rotation=math.pi / 2))
        heads.append(((x + 0.28, oy + 0.25), (x - length - 0.28, oy + 0.25)))
    for k in range(SEGMENTS - 1):
        end = 1 if k % 2 == 0 else 0
        (ax, ay), (bx, by) = heads[k][end], heads[k + 1][end]
        rect(cell, METAL[1], ax - 0.13, ay - 0.23, ax + 0.13, by + 0.23)
    return heads[0][0], heads[-1][0]


def draw():
    devices = flatten()
    cell = gdstk.Cell(TOP)
    mos = {name for name, (model, _, _) in devices.items() if model in ("sg13_lv_nmos", "sg13_lv_pmos")}
    placed = [name for ngroup, pgroup in SECTIONS for name in ngroup + pgroup] + ISLANDS
    if sorted(placed) != sorted(mos):
        raise ValueError("the strip places every transistor of the netlist once: %s"
                         % sorted(set(placed) ^ mos))
    for name in placed:
        kind = "sg13_lv_pmos" if name in ISLANDS or any(name in p for _, p in SECTIONS) else "sg13_lv_nmos"
        if devices[name][0] != kind:
            raise ValueError("%s is not an %s" % (name, kind))

    # plates below the strip's substrate tie; a first pass on a scratch cell gives the lines' places
    groups = plates(devices)
    probe = gdstk.Cell("probe")
    lines, _, field, rows_y, mesh_end = fine_array(probe, groups, 0.0, 0.0)
    range_lines = big_plates(probe, groups, field[2] + SIDE_GAP, 0.0, rows_y, mesh_end)[0]
    places = {}
    for net, x, _ in lines + range_lines:
        places.setdefault(net, []).append(x)
    strip = Strip(cell, devices)
    strip.place(places)
    field_top = strip.nrow.rail - FIELD_GAP
    lines, fine_drawn, field, rows_y, mesh_end = fine_array(cell, groups, 0.0, field_top)
    range_lines, big_drawn, bases, right = big_plates(cell, groups, field[2] + SIDE_GAP, field_top, rows_y,
                                                      mesh_end)
    strip.lines = lines + range_lines

    # compensation cmim and nulling resistor beyond the PMOS row
    _, (zero, drive), cc = devices["XGUARD/XCC"]
    _, (rz_a, rz_b, _), rz = devices["XGUARD/XRZ"]
    cc_side = um(cc["w"])
    zero_x, drive_x = strip.prow.right + 1.0, strip.prow.right + 2.0
    cc_x = strip.prow.right + 3.3
    rz_x = cc_x + cc_side + 3.0
    rz_columns = (rz_x + 1.0, rz_x + 2.0)
    vss_x = max(strip.nrow.right, rz_columns[1]) + 1.0
    extra = [(zero, zero_x), (drive, drive_x), (rz_a, rz_columns[0]), (rz_b, rz_columns[1]), ("RAMP", 1.0)]
    # VSS runs beside RAMP from just past RAMP's drop to the column at vss_x
    extra += [("VSS", 1.6), ("VSS", vss_x)]
    strip.route(extra)
    if "VDD" in strip.tracks:
        raise ValueError("VDD is on the channel")
    xright = max(right, vss_x + 1.0)
    strip.draw(0.0, xright)

    # compensation cmim: TopMetal1 (ZERO) and Metal5 (DRIVE) down to their tracks
    yp = strip.yp
    m5 = place_cmim(cell, cc_side, cc_x + 0.6, yp + 1.0)
    yc = (m5[1] + m5[3]) / 2
    rect(cell, TOPMETAL1, zero_x - 0.63, yc - 0.82, m5[0] + 2.0, yc + 0.82)
    top_via(cell, zero_x, yc)
    stack(cell, zero_x, yc, 4, 5)
    ty = m5[1] + 1.0
    rect(cell, METAL[5], drive_x - 0.2, ty - 0.3, m5[0] + 0.1, ty + 0.3)
    stack(cell, drive_x, ty, 4, 5)
    for net, x, y in ((zero, zero_x, yc), (drive, drive_x, ty)):
        rect(cell, METAL[4], x - 0.1, strip.tracks[net], x + 0.1, y)
        stack(cell, x, strip.tracks[net], 3, 4)

    # nulling resistor above it all, its ends to their tracks
    y0 = max(strip.vdd[1], m5[3]) + 2.0
    first, last = nulling_resistor(cell, rz, rz_x, y0)
    for net, (hx, hy), x in ((rz_a, first, rz_columns[0]), (rz_b, last, rz_columns[1])):
        rect(cell, METAL[1], hx - 0.13, hy - 0.13, x + 0.145, hy + 0.13)
        stack(cell, x, hy, 1, 4)
        rect(cell, METAL[4], x - 0.1, strip.tracks[net], x + 0.1, hy)
        stack(cell, x, strip.tracks[net], 3, 4)

    # RAMP down to the first dummy, whose plates are both RAMP
    y = strip.tracks["RAMP"]
    stack(cell, 1.0, y, 3, 5)
    rect(cell, METAL[5], 0.5, field_top - 1.0, 1.5, y + 0.145)

    # island drains to the substrate tie
    if "VSS" in strip.tracks:
        y = strip.tracks["VSS"]
        via(cell, vss_x, y, 2, 3)
        rect(cell, METAL[2], vss_x - 0.1, sum(strip.vss) / 2, vss_x + 0.1, y)
        via(cell, vss_x, sum(strip.vss) / 2, 1, 2)

    # base plates up to the substrate tie
    ytie = sum(strip.vss) / 2
    for x0, _, x1, y1 in bases:
        middle = (x0 + x1) / 2
        rect(cell, METAL[5], middle - 3.0, y1 - 0.1, middle + 3.0, ytie + 0.3)
        for dx in (-2.0, 0.0, 2.0):
            stack(cell, middle + dx, ytie, 1, 5)

    drawn = fine_drawn + big_drawn + ["XGUARD/XCC", "XGUARD/XRZ"] + placed
    if sorted(drawn) != sorted(devices):
        raise ValueError("every device is drawn once: %s" % sorted(set(drawn) ^ set(devices)))
    return cell
