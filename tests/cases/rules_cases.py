import sys
from pathlib import Path

import klayout.db as db

ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
IND = (27, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
TOPMETAL2 = (134, 0)

TOP = "case"


def tie(box):
    return [(ACTIV, box), (PSD, box)]


def nplus(box):
    return [(ACTIV, box)]


# latch-up tie distance

def diagonal():
    # farthest point (9, 9) from the tie corner (1, 1)
    return tie((0, 0, 1, 1)) + nplus((8, 8, 9, 9))


def between():
    # farthest point is the middle of the bar, at 15 um from both ties, and no vertex of it
    return tie((-1, 0, 0, 1)) + tie((30, 0, 31, 1)) + nplus((2, 0, 28, 1))


def near_first():
    # areas at 6 um and 15 um from the tie
    return tie((0, 0, 1, 1)) + nplus((6, 0, 7, 1)) + nplus((15, 0, 16, 1))


def far_first():
    return tie((0, 0, 1, 1)) + nplus((15, 0, 16, 1)) + nplus((6, 0, 7, 1))


def wells():
    # only the bar at (5, 0) counts: the others sit in an NWell, under PWell block or under nSD block
    shapes = tie((0, 0, 1, 1)) + nplus((5, 0, 15, 1))
    shapes += nplus((40, 0, 42, 2)) + [(NWELL, (38, -2, 44, 4))]
    shapes += nplus((0, 40, 2, 42)) + [(PWELL_BLOCK, (-2, 38, 4, 44))]
    shapes += nplus((30, 30, 32, 32)) + [(NSD_BLOCK, (29, 29, 33, 33))]
    # P+ in an NWell is no substrate tie
    shapes += tie((20, 0, 21, 1)) + [(NWELL, (19, -1, 22, 2))]
    return shapes


def no_tie():
    return nplus((0, 0, 1, 1))


# wide-line spacing

def metal1_gaps(order):
    # gaps of 0.25 um and 0.30 um beside a 0.5 um line
    gaps = [(METAL1, (0.25, 0, 0.41, 3)), (METAL1, (1.46, 0, 1.62, 3))]
    shapes = [(METAL1, (0.66, 0, 1.16, 5))] + (gaps if order == 0 else gaps[::-1])
    # lines of exactly 0.3 um at 0.2 um, and a wide line with a run of 0.8 um at 0.23 um
    shapes += [(METAL1, (0, 20, 0.3, 25)), (METAL1, (0.5, 20, 0.8, 25))]
    shapes += [(METAL1, (20, 0, 20.5, 5)), (METAL1, (20.73, 0, 20.89, 0.8))]
    # a line at 0.23 um beside an edge that is wide over 0.8 um of its 5 um
    shapes += [(METAL1, (30, 0, 30.5, 0.8)), (METAL1, (30.34, 0.8, 30.5, 5)), (METAL1, (30.73, 0, 30.89, 5))]
    # 12 um square with a line at 0.8 um over a 12 um run
    shapes += [(METAL1, (40, 0, 52, 12)), (METAL1, (52.8, 0, 53.1, 12))]
    return shapes


def metal1_near_first():
    return metal1_gaps(0)


def metal1_far_first():
    return metal1_gaps(1)


def metal2_wide_pair():
    # both lines are wide, the case that the kit's two-layer check misses
    return [(METAL2, (0, 0, 0.5, 4)), (METAL2, (0.72, 0, 1.22, 4))]


def metal3():
    return [(METAL3, (0, 0, 0.5, 4)), (METAL3, (0.8, 0, 1.0, 4))]


def topmetal2():
    # 6 um lines at 7 um over a 60 um run
    shapes = [(TOPMETAL2, (0, 0, 6, 60)), (TOPMETAL2, (13, 0, 19, 60))]
    # at 6 um but over 40 um only
    shapes += [(TOPMETAL2, (100, 0, 106, 40)), (TOPMETAL2, (112, 0, 118, 40))]
    # lines of 4 um at 5.5 um
    shapes += [(TOPMETAL2, (200, 0, 204, 60)), (TOPMETAL2, (209.5, 0, 213.5, 60))]
    # an inductor's own turns are left out
    shapes += [(TOPMETAL2, (300, 0, 306, 60)), (TOPMETAL2, (311.5, 0, 317.5, 60)), (IND, (295, -5, 325, 65))]
    return shapes


CASES = {
    "diagonal": diagonal,
    "between": between,
    "near_first": near_first,
    "far_first": far_first,
    "wells": wells,
    "no_tie": no_tie,
    "metal1_near_first": metal1_near_first,
    "metal1_far_first": metal1_far_first,
    "metal2_wide_pair": metal2_wide_pair,
    "metal3": metal3,
    "topmetal2": topmetal2,
}


def write(shapes, path):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(TOP)
    for (layer, datatype), box in shapes:
        cell.shapes(layout.layer(layer, datatype)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def draw(name, folder):
    return write(CASES[name](), Path(folder) / f"{name}.gds")


def draw_empty(folder):
    layout = db.Layout()
    layout.create_cell(TOP)
    path = Path(folder) / "empty.gds"
    layout.write(str(path))
    return path


if __name__ == "__main__":
    for name in CASES:
        print(draw(name, sys.argv[1]))
