"""tiltrim_mirror: 3 x 3 common-centroid unit array in a dummy ring, bias and start-up rows below."""
import gdstk

from kit import GATPOLY, METAL, NWELL, PSD, device, label, poly_contact, rect, tap, via

PORTS = ["VDD", "VSS", "EN", "PG", "NR", "RAMP", "ICMP", "IOS", "ITAIL", "IBN", "IFB"]

# unit array
W_UNIT, L_UNIT = 5.5, 50.0
W_CAS, L_CAS = 5.0, 4.0
CAS_X = L_UNIT + 0.68 + 0.6
COLUMN = 59.5
ROW = 7.0
PG_X = 2.0
VDD_X = 4.0
VCAS_X = CAS_X + 0.34 + L_CAS / 2
LANE_X = CAS_X + 4.68 + 0.65
LANE = 0.65
STUB_Y = 2.5

# Units by (row, column), bottom row first. The pass units surround the ramp
# unit, and the comparator and one-shot units take three places of the ring.
ARRAY = [
    [None, ("XMI1", "ICMP"), ("XMI2", "IOS"), ("XMI3", "ICMP"), None],
    [None, ("XMP1", "NR"), ("XMP2", "NR"), ("XMP3", "NR"), None],
    [None, ("XMP4", "NR"), ("XMR", "RAMP"), ("XMP5", "NR"), None],
    [None, ("XMP6", "NR"), ("XMP7", "NR"), ("XMP8", "NR"), None],
    [None, None, None, None, None],
]
LANES = ["NR", "RAMP", "ICMP", "IOS"]

# bias, enable and start-up devices: name, kind, w, l, (left, gate, right)
PMOS_ROW = [
    ("XMT", "2u", "18u", ("ITAIL", "PG", "VDD")),
    ("XMBN", "1u", "27u", ("IBN", "PG", "VDD")),
    ("XMF", "0.5u", "18u", ("IFB", "PG", "VDD")),
    ("XMA", "0.5u", "27u", ("nbias", "PG", "VDD")),
    ("XMS", "0.5u", "27u", ("kick", "PG", "VDD")),
    ("XMD", "0.3u", "40u", ("VCAS", "VCAS", "VDD")),
    ("XMEP", "0.5u", "0.5u", ("enb", "EN", "VDD")),
    ("XMOFF", "1u", "0.5u", ("PG", "EN", "VDD")),
    ("XMHC", "0.3u", "0.13u", ("VCAS", "EN", "VDD")),
    ("XMIP", "0.3u", "1u", ("pull", "kick", "VDD")),
]
NMOS_ROW = [
    ("XMNA", "1u", "10u", ("nbias", "nbias", "VSS")),
    ("XMNB", "1u", "10u", ("VCAS", "nbias", "VSS")),
    ("XMEN", "0.5u", "0.5u", ("enb", "EN", "VSS")),
    ("XMHB", "0.3u", "0.13u", ("nbias", "enb", "VSS")),
    ("XMHT", "0.3u", "0.13u", ("ITAIL", "enb", "VSS")),
    ("XMHN", "0.3u", "0.13u", ("IBN", "enb", "VSS")),
    ("XMHF", "0.3u", "0.13u", ("IFB", "enb", "VSS")),
    ("XMK", "0.5u", "0.5u", ("kick", "enb", "VSS")),
    ("XMIN", "0.3u", "1u", ("pull", "kick", "VSS")),
    ("XMSU", "0.3u", "5u", ("PG", "pull", "nsu")),
    ("XMSC", "0.3u", "5u", ("VCAS", "pull", "nsu")),
    ("XMSE", "0.6u", "0.5u", ("nsu", "EN", "VSS")),
]
TRACKS = ["VDD", "PG", "VCAS", "NR", "RAMP", "ICMP", "IOS", "ITAIL", "IBN", "IFB",
          "EN", "enb", "nbias", "kick", "pull", "nsu", "VSS"]

# rows below the array
MISC_TOP = -1.7
MISC_BOTTOM = MISC_TOP - 2.0
TRACK_TOP = MISC_BOTTOM - 1.9
TRACK = 0.7
PIN_GAP = 0.5


def um(value):
    return float(value.rstrip("u"))


def unit_cell(dummy):
    """Pass unit and its cascode, joined drain to source.

    A dummy has every terminal on the pass unit's source, so it reaches VDD
    through the array's source line.
    """
    name = "mirror_unit_dummy" if dummy else "mirror_unit"
    cell = gdstk.Cell(name)
    cell.add(gdstk.Reference(device("pmos", w="5.5u", l="50u", ng=1), (0, 0)))
    cell.add(gdstk.Reference(device("pmos", w="5u", l="4u", ng=1), (CAS_X, 0)))
    rect(cell, PSD, L_UNIT + 0.5, -0.3, CAS_X + 0.2, W_CAS + 0.3)

    # drain to cascode source
    rect(cell, METAL[1], L_UNIT + 0.45, 0, CAS_X + 0.23, W_CAS)

    # gate contacts above the channel
    y = W_UNIT + 0.22
    for x in (1.0, 9.0, 17.0, 25.0, 33.0, 41.0, 49.0):
        poly_contact(cell, x, y)
    y_cas = W_CAS + 0.22
    for x in (CAS_X + 1.34, CAS_X + 3.34):
        poly_contact(cell, x, y_cas)
    if dummy:
        rect(cell, METAL[1], 0.07, W_UNIT - 0.1, L_UNIT + 0.61, y + 0.13)
        rect(cell, METAL[1], CAS_X + 0.07, W_CAS - 0.1, CAS_X + 4.61, y_cas + 0.13)
    else:
        rect(cell, METAL[1], 0.6, y - 0.13, L_UNIT - 0.4, y + 0.13)
        rect(cell, METAL[1], CAS_X + 1.0, y_cas - 0.13, CAS_X + 3.7, y_cas + 0.13)
    return cell


_small = {}


def small_cell(kind, w, l):
    """A bias device with its gate brought out beside the source on the poly.

    Pins sit on the lower edge (the NMOS row is placed mirrored), each on its
    own x, so every terminal leaves on a vertical Metal2 line.
    """
    key = (kind, w, l)
    if key in _small:
        return _small[key]
    width, length = um(w), um(l)
    cell = gdstk.Cell(("mirror_%s_w%s_l%s" % (kind, w, l)).replace(".", "p"))
    cell.add(gdstk.Reference(device(kind, w=w, l=l, ng=1), (0, 0)))

    # gate brought out left of the source
    rect(cell, GATPOLY, -0.7, -0.37, 0.34 + min(length, 0.5), -0.07)
    poly_contact(cell, -0.55, -0.22)
    rect(cell, METAL[1], -0.695, -0.5, -0.405, -0.075)

    # source and drain pads, large enough for Metal1 area on narrow devices
    right = length + 0.53
    for x in (0.15, right):
        rect(cell, METAL[1], x - 0.145, -0.1, x + 0.145, max(width, 0.3))
    pins = {"gate": (-0.55, -0.22), "left": (0.15, 0.15), "right": (right, 0.15)}
    _small[key] = (cell, pins, length + 0.68)
    return _small[key]


class Router:
    """Vertical Metal2 drops from device pins to horizontal Metal3 tracks in one channel."""

    def __init__(self, cell):
        self.cell = cell
        self.drops = []

    def free(self, x, net):
        return all(abs(x - other) > PIN_GAP - 1e-6 or (n == net and abs(x - other) < 1e-6)
                   for other, _, n in self.drops)

    def drop(self, net, x, y):
        if not self.free(x, net):
            raise ValueError("drop of %s at x=%.3f is too close to another net" % (net, x))
        self.drops.append((x, y, net))

    def draw(self):
        y_track = {net: TRACK_TOP - TRACK * i for i, net in enumerate(TRACKS)}
        for x, y, net in self.drops:
            yt = y_track[net]
            via(self.cell, x, y, 1, 2)
            via(self.cell, x, yt, 2, 3)
            rect(self.cell, METAL[2], x - 0.1, min(y, yt), x + 0.1, max(y, yt))
        for net in TRACKS:
            xs = [x for x, _, n in self.drops if n == net]
            yt = y_track[net]
            x0 = min(xs)
            rect(self.cell, METAL[3], x0 - 0.15, yt - 0.15, max(xs) + 0.15, yt + 0.15)
            if net in PORTS:
                label(self.cell, 3, net, x0 - 0.15, yt - 0.15, x0 + 0.85, yt + 0.15)


def place_row(cell, router, devices, kind, x_start, y, mirrored):
    """Place bias devices left to right where each pin finds a free Metal2 column."""
    x = x_start
    extent = []
    for _, w, l, nets in devices:
        sub, pins, width = small_cell(kind, w, l)
        netmap = dict(zip(("left", "gate", "right"), nets))
        while True:
            xs = {key: x + p[0] for key, p in pins.items()}
            if all(router.free(xs[k], netmap[k]) for k in xs):
                break
            x += 0.1
        cell.add(gdstk.Reference(sub, (x, y), x_reflection=mirrored))
        for key, (px, py) in pins.items():
            router.drop(netmap[key], x + px, y - py if mirrored else y + py)
        extent.append((x - 0.8, x + width + 0.8))
        x += width + 1.8
    return extent


def draw():
    cell = gdstk.Cell("tiltrim_mirror")
    router = Router(cell)
    units = {False: unit_cell(False), True: unit_cell(True)}
    columns = len(ARRAY[0])
    rows = len(ARRAY)
    right = (columns - 1) * COLUMN + LANE_X + LANE * len(LANES)

    # unit array
    for r, line in enumerate(ARRAY):
        for c, unit in enumerate(line):
            x, y = c * COLUMN, r * ROW
            cell.add(gdstk.Reference(units[unit is None], (x, y)))
            if unit is None:
                continue
            rect(cell, METAL[1], x + CAS_X + 4.45, y + STUB_Y - 0.15,
                 x + LANE_X + LANE * LANES.index(unit[1]) + 0.145, y + STUB_Y + 0.15)
            via(cell, x + LANE_X + LANE * LANES.index(unit[1]), y + STUB_Y, 1, 2)
            via(cell, x + PG_X, y + W_UNIT + 0.22, 1, 2)
            via(cell, x + VCAS_X, y + W_CAS + 0.22, 1, 2)

    # source lines and well ties between the rows
    top = (rows - 1) * ROW + W_UNIT
    for c in range(columns):
        rect(cell, METAL[1], c * COLUMN + 0.07, -0.8, c * COLUMN + 0.23, top)
    for r in range(-1, rows):
        y = r * ROW + W_UNIT + 0.6
        tap(cell, "n", -1.0, y, right, y + 0.36)
    tie_y = -ROW + W_UNIT + 0.78

    # array lines down to the channel, each from the highest unit that uses it
    for c in range(columns):
        x = c * COLUMN
        router.drop("VDD", x + VDD_X, tie_y)
        used = [(r, ARRAY[r][c][1]) for r in range(rows) if ARRAY[r][c] is not None]
        if not used:
            continue
        highest = max(r for r, _ in used)
        router.drop("PG", x + PG_X, highest * ROW + W_UNIT + 0.22)
        router.drop("VCAS", x + VCAS_X, highest * ROW + W_CAS + 0.22)
        for net in LANES:
            lane = [r for r, n in used if n == net]
            if lane:
                router.drop(net, x + LANE_X + LANE * LANES.index(net), max(lane) * ROW + STUB_Y)

    # PMOS bias row in the array's well
    place_row(cell, router, PMOS_ROW, "pmos", 5.0, MISC_BOTTOM, False)
    rect(cell, NWELL, -1.6, MISC_BOTTOM - 0.9, right + 0.6, top + 2.0)

    # NMOS row below the channel, mirrored so that its pins face up
    y_tracks_bottom = TRACK_TOP - TRACK * (len(TRACKS) - 1)
    nmos_top = y_tracks_bottom - 1.3
    nmos = place_row(cell, router, NMOS_ROW, "nmos", 5.0, nmos_top, True)

    # substrate ties under the NMOS row
    tie = nmos_top - 1.0 - 0.45 - 0.36
    tap(cell, "p", -1.0, tie, right, tie + 0.36)
    x = 2.0
    for _ in range(4):
        while not router.free(x, "VSS") or any(a < x < b for a, b in nmos):
            x += 0.1
        router.drop("VSS", x, tie + 0.18)
        x += COLUMN

    router.draw()
    return cell
