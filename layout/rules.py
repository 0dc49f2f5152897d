"""Latch-up ties and wide-line spaces on drawn GDS (python layout/rules.py GDS ...).

Two of the kit's rules are measured here as well as in its own deck:
every part of an N+ Activ outside a well lies within 20 um of a substrate
tie (LU.b), and the space beside a wide line keeps its wider minimum.
"""
import sys

import klayout.db as kdb

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
TIE_REACH = 20.0

# layer, width above which a line is wide, run above which the space applies, space
WIDE = [
    ("Metal1", (8, 0), 0.3, 1.0, 0.22),
    ("Metal1", (8, 0), 10.0, 10.0, 0.6),
    ("Metal2", (10, 0), 0.39, 1.0, 0.24),
    ("Metal2", (10, 0), 10.0, 10.0, 0.6),
    ("Metal3", (30, 0), 0.39, 1.0, 0.24),
    ("Metal3", (30, 0), 10.0, 10.0, 0.6),
    ("Metal4", (50, 0), 0.39, 1.0, 0.24),
    ("Metal4", (50, 0), 10.0, 10.0, 0.6),
    ("Metal5", (67, 0), 0.39, 1.0, 0.24),
    ("Metal5", (67, 0), 10.0, 10.0, 0.6),
    ("TopMetal2", (134, 0), 5.0, 50.0, 5.0),
]


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(index)).merged()


def um(layout, value):
    return int(round(value / layout.dbu))


def latchup(layout, cell):
    """N+ Activ outside every well farther than 20 um from a substrate tie."""
    activ = region(layout, cell, ACTIV)
    psd = region(layout, cell, PSD)
    nwell = region(layout, cell, NWELL)
    nplus = activ - psd - nwell
    ties = (activ & psd) - nwell

    # Sizing with cut corners stays inside the true 20 um reach.
    reach = ties.sized(um(layout, TIE_REACH), um(layout, TIE_REACH), 0)
    return list((nplus - reach).each())


def wide_spaces(layout, cell, layer, width, run, space):
    """Edge pairs closer than space where one edge belongs to a line wider than width."""
    metal = region(layout, cell, layer)
    half = um(layout, width / 2)
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return []
    close = metal.space_check(um(layout, space), False, kdb.Metrics.Euclidian, None,
                              um(layout, run) + 1, None)
    near = wide.sized(1)
    found = []
    for pair in close.each():
        for edge in (pair.first, pair.second):
            if not near.interacting(kdb.Edges([edge])).is_empty():
                found.append(pair)
                break
    return found


def check(path):
    layout = kdb.Layout()
    layout.read(path)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError("%s has %d top cells, expected one" % (path, len(tops)))
    cell = tops[0]
    faults = []

    for box in latchup(layout, cell):
        faults.append("LU.b: N+ Activ farther than %g um from a substrate tie at %s"
                      % (TIE_REACH, box.bbox().to_dtype(layout.dbu)))
    for name, layer, width, run, space in WIDE:
        for pair in wide_spaces(layout, cell, layer, width, run, space):
            faults.append("%s: space under %g um beside a line wider than %g um, run over %g um, at %s"
                          % (name, space, width, run, pair.bbox().to_dtype(layout.dbu)))
    return cell.name, faults


def main(paths):
    if not paths:
        sys.exit("usage: python layout/rules.py GDS ...")
    status = 0
    for path in paths:
        try:
            name, faults = check(path)
        except Exception as error:
            print("%s: error: %s" % (path, error))
            status = 1
            continue
        for fault in faults:
            print("%s: %s" % (name, fault))
        print("%s: %d violations of LU.b and the wide-line spaces" % (name, len(faults)))
        if faults:
            status = 1
    sys.exit(status)


if __name__ == "__main__":
    main(sys.argv[1:])
