"""Small layouts for layout/rules.py, one clean and one for each rule it measures."""
import sys
from pathlib import Path

import gdstk

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL2 = (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (134, 0)


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def nmos_and_tie(cell, distance):
    """A 2 um N+ Activ and a substrate tie whose facing edges are distance apart."""
    box(cell, ACTIV, 0, 0, 2, 1)
    box(cell, ACTIV, 2 + distance, 0, 2.5 + distance, 1)
    box(cell, PSD, 1.9 + distance, -0.1, 2.6 + distance, 1.1)


def two_lines(cell, layer, width, space, run, y=0.0):
    box(cell, layer, 0, y, run, y + width)
    box(cell, layer, 0, y + width + space, run, y + 2 * width + space)


def clean(cell):
    nmos_and_tie(cell, 17.9)

    # a PMOS-like P+ Activ in a well needs no substrate tie
    box(cell, NWELL, 40, -1, 44, 3)
    box(cell, ACTIV, 41, 0, 43, 2)
    box(cell, PSD, 40.8, -0.2, 43.2, 2.2)

    # wide lines at their own spaces, narrow lines at the plain space, a short run
    two_lines(cell, METAL1, 0.5, 0.22, 3.0, y=10)
    two_lines(cell, METAL1, 0.3, 0.18, 3.0, y=14)
    two_lines(cell, METAL1, 0.5, 0.18, 0.9, y=18)
    for index, layer in enumerate((METAL2, METAL3, METAL4, METAL5)):
        two_lines(cell, layer, 0.5, 0.24, 3.0, y=22 + 4 * index)
        two_lines(cell, layer, 0.39, 0.21, 3.0, y=24 + 4 * index)
    two_lines(cell, METAL1, 11.0, 0.6, 12.0, y=40)
    two_lines(cell, TOPMETAL2, 6.0, 5.0, 60.0, y=70)
    two_lines(cell, TOPMETAL2, 6.0, 2.0, 40.0, y=90)


CASES = {
    "clean": (clean, []),
    "lu_far_tie": (lambda cell: nmos_and_tie(cell, 21.0), ["LU.b"]),
    "lu_far_end": (lambda cell: nmos_and_tie(cell, 19.0), ["LU.b"]),
    "lu_no_tie": (lambda cell: box(cell, ACTIV, 0, 0, 2, 1), ["LU.b"]),
    "metal1_wide": (lambda cell: two_lines(cell, METAL1, 0.5, 0.2, 3.0), ["Metal1"]),
    "metal1_very_wide": (lambda cell: two_lines(cell, METAL1, 11.0, 0.5, 12.0), ["Metal1"]),
    "metal2_wide": (lambda cell: two_lines(cell, METAL2, 0.5, 0.22, 3.0), ["Metal2"]),
    "metal3_wide": (lambda cell: two_lines(cell, METAL3, 0.5, 0.22, 3.0), ["Metal3"]),
    "metal4_wide": (lambda cell: two_lines(cell, METAL4, 0.5, 0.22, 3.0), ["Metal4"]),
    "metal5_wide": (lambda cell: two_lines(cell, METAL5, 0.5, 0.22, 3.0), ["Metal5"]),
    "metal5_very_wide": (lambda cell: two_lines(cell, METAL5, 11.0, 0.5, 12.0), ["Metal5"]),
    "topmetal2_wide": (lambda cell: two_lines(cell, TOPMETAL2, 6.0, 4.0, 60.0), ["TopMetal2"]),
}


def write(name, folder):
    draw, _ = CASES[name]
    cell = gdstk.Cell(name)
    draw(cell)
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    lib.add(cell)
    path = Path(folder) / (name + ".gds")
    lib.write_gds(str(path))
    return path


if __name__ == "__main__":
    for case in CASES:
        print(write(case, sys.argv[1] if len(sys.argv) > 1 else "."))
