import math
import sys
from pathlib import Path

import klayout.db as db

ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)
IND = (27, 0)

TIE_LIMIT = 20.0

# rule, layer, GDS layer, wider than, run above, least space (um)
WIDE_RULES = [
    ("M1.e", "Metal1", (8, 0), 0.3, 1.0, 0.22),
    ("M1.f", "Metal1", (8, 0), 10.0, 10.0, 0.6),
    ("M2.e", "Metal2", (10, 0), 0.39, 1.0, 0.24),
    ("M2.f", "Metal2", (10, 0), 10.0, 10.0, 0.6),
    ("M3.e", "Metal3", (30, 0), 0.39, 1.0, 0.24),
    ("M3.f", "Metal3", (30, 0), 10.0, 10.0, 0.6),
    ("M4.e", "Metal4", (50, 0), 0.39, 1.0, 0.24),
    ("M4.f", "Metal4", (50, 0), 10.0, 10.0, 0.6),
    ("M5.e", "Metal5", (67, 0), 0.39, 1.0, 0.24),
    ("M5.f", "Metal5", (67, 0), 10.0, 10.0, 0.6),
    ("TM2.bR", "TopMetal2", (134, 0), 5.0, 50.0, 5.0),
]

# Neighbours are searched out to 3 times the limit, and to 10 times where none is that close,
# because the space check slows down steeply with its distance on dense metal.
SEARCH_FACTORS = (3, 10)

# The tie region is grown by an inscribed polygon of this many sides, so the distance found is
# an upper bound, at most 0.03% above the Euclidean one.
CIRCLE_SIDES = 128


class RulesError(Exception):
    pass


def load(path, top_name):
    if not Path(path).is_file():
        raise RulesError(f"no GDS file {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RulesError(f"can't read {path}: {error}") from None
    cell = layout.cell(top_name)
    if cell is None:
        raise RulesError(f"{path} has no cell {top_name}")
    if cell.bbox().empty():
        raise RulesError(f"cell {top_name} in {path} is empty")
    return layout, cell


def shapes(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    region = db.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


def to_dbu(layout, value):
    return round(value / layout.dbu)


def name_of(rule):
    return rule.lower().replace(".", "_")


# latch-up tie distance

def nplus_and_ties(layout, cell):
    chip = db.Region(cell.bbox())
    digisub = shapes(layout, cell, DIGISUB)
    digisub_gap = digisub - digisub.sized(-to_dbu(layout, 0.001))
    pwell = chip - shapes(layout, cell, PWELL_BLOCK) - shapes(layout, cell, NWELL) - digisub_gap

    activ = shapes(layout, cell, ACTIV)
    psd = shapes(layout, cell, PSD)
    nactive = activ - (psd + shapes(layout, cell, NSD_BLOCK))
    pactive = activ & psd
    return nactive & pwell, pactive & pwell


def circle(radius):
    return db.Polygon([
        db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_SIDES)),
                 round(radius * math.sin(2 * math.pi * k / CIRCLE_SIDES)))
        for k in range(CIRCLE_SIDES)])


def uncovered(nplus, ties, radius):
    if radius == 0:
        return nplus - ties
    return nplus - ties.minkowski_sum(circle(radius)).merged()


def tie_distance(nplus, ties):
    """Farthest point of nplus from ties, in database units, by bisection on the grown ties."""
    # The kit's deck flags only an area that misses the grown ties altogether, so an area that
    # reaches out past 20 um passes there. Here the farthest point of every area counts.
    box = nplus.bbox() + ties.bbox()
    high = math.ceil(math.hypot(box.width(), box.height()) / math.cos(math.pi / CIRCLE_SIDES)) + 2
    if not uncovered(nplus, ties, high).is_empty():
        raise RulesError("ties grown by the layout diagonal still leave N+ uncovered")
    low = 0
    rest = uncovered(nplus, ties, low)
    while high - low > 1:
        middle = (low + high) // 2
        left = uncovered(nplus, ties, middle)
        if left.is_empty():
            high = middle
        else:
            low, rest = middle, left
    pieces = sorted(rest.each(), key=lambda piece: (piece.bbox().left, piece.bbox().bottom))
    return high, pieces[0].bbox().center()


# wide-line spacing

def line_key(edge):
    dx, dy = edge.dx(), edge.dy()
    step = math.gcd(dx, dy)
    dx, dy = dx // step, dy // step
    if dx < 0 or (dx == 0 and dy < 0):
        dx, dy = -dx, -dy
    return dx, dy, dy * edge.p1.x - dx * edge.p1.y


def edge_index(region):
    index = {}
    for edge in region.edges().each():
        dx, dy, offset = line_key(edge)
        ends = (edge.p1.x * dx + edge.p1.y * dy, edge.p2.x * dx + edge.p2.y * dy)
        index.setdefault((dx, dy, offset), []).append((min(ends), max(ends)))
    return index


def parts_on(edge, index):
    dx, dy, offset = line_key(edge)
    first = edge.p1.x * dx + edge.p1.y * dy
    last = edge.p2.x * dx + edge.p2.y * dy
    low, high = min(first, last), max(first, last)
    start = db.DPoint(edge.p1.x, edge.p1.y)
    step = db.DVector(edge.dx(), edge.dy())
    for begin, end in index.get((dx, dy, offset), ()):
        a, b = max(low, begin), min(high, end)
        if b > a:
            yield db.DEdge(start + step * ((a - first) / (last - first)),
                           start + step * ((b - first) / (last - first)))


def projection(edge, onto):
    length = onto.length()
    direction = (onto.p2 - onto.p1) * (1.0 / length)
    ends = [(point - onto.p1).sprod(direction) for point in (edge.p1, edge.p2)]
    return max(0.0, min(max(ends), length) - max(min(ends), 0.0))


def nearest_pair(pairs, index, run_dbu):
    nearest = None
    for pair in pairs.each():
        for edge, other in ((pair.first, pair.second), (pair.second, pair.first)):
            whole = db.DEdge(other.p1.x, other.p1.y, other.p2.x, other.p2.y)
            for part in parts_on(edge, index):
                if max(projection(part, whole), projection(whole, part)) <= run_dbu:
                    continue
                found = db.DEdgePair(part, whole)
                centre = found.bbox().center()
                key = (found.distance(), centre.x, centre.y)
                if nearest is None or key < nearest:
                    nearest = key
    return nearest


def least_wide_space(layout, cell, layer, width, run, limit, exclude=None):
    """Least space between a wide part of the layer and any edge that faces it over the run."""
    metal = shapes(layout, cell, layer)
    source = metal - shapes(layout, cell, exclude) if exclude else metal
    half = to_dbu(layout, width / 2)
    wide = source.sized(-half).sized(half)
    if wide.is_empty():
        return 0, None, None

    # A two-layer check of the metal against its own wide part, as the kit's deck has it, lets the
    # coincident edges of a wide neighbour shield each other and misses two wide lines side by side.
    # Facing edges come from the shielded space check of the metal alone instead, and a pair counts
    # where one of its edges lies on the boundary of a wide part.
    run_dbu = to_dbu(layout, run)
    index = edge_index(wide)
    for factor in SEARCH_FACTORS:
        pairs = metal.space_check(
            to_dbu(layout, factor * limit), True, db.Region.Euclidian, None, run_dbu + 1, None, True)
        nearest = nearest_pair(pairs, index, run_dbu)
        if nearest is not None:
            return wide.count(), nearest[0], db.DPoint(nearest[1], nearest[2])
    return wide.count(), None, None


def measure(path, top_name):
    layout, cell = load(path, top_name)
    dbu = layout.dbu
    figures = []
    rows = []

    nplus, ties = nplus_and_ties(layout, cell)
    figures += [("lu_b_areas", nplus.count()), ("lu_b_ties", ties.count())]
    if nplus.is_empty():
        tie_text = "no N+ area outside a well"
    elif ties.is_empty():
        tie_text = "no substrate tie, distance unbounded"
    else:
        distance, point = tie_distance(nplus, ties)
        figures += [("lu_b_distance", f"{distance * dbu:.3f}"),
                    ("lu_b_x", f"{point.x * dbu:.3f}"), ("lu_b_y", f"{point.y * dbu:.3f}")]
        tie_text = f"{distance * dbu:.3f} at ({point.x * dbu:.3f}, {point.y * dbu:.3f})"
    figures.append(("lu_b_limit", f"{TIE_LIMIT:g}"))
    rows.append(("LU.b", "Activ", str(nplus.count()), tie_text, f"{TIE_LIMIT:g}"))

    for rule, layer_name, layer, width, run, limit in WIDE_RULES:
        name = name_of(rule)
        exclude = IND if rule == "TM2.bR" else None
        count, space, point = least_wide_space(layout, cell, layer, width, run, limit, exclude)
        figures.append((f"{name}_lines", count))
        if space is None:
            text = "none" if count == 0 else f"none within {SEARCH_FACTORS[-1] * limit:g}"
        else:
            figures.append((f"{name}_space", f"{space * dbu:.3f}"))
            text = f"{space * dbu:.3f} at ({point.x * dbu:.3f}, {point.y * dbu:.3f})"
        figures.append((f"{name}_limit", f"{limit:g}"))
        rows.append((rule, layer_name, str(count), text, f"{limit:g}"))

    return figures, rows


def table(rows):
    header = ("rule", "layer", "count", "found (um)", "limit (um)")
    widths = [max(len(row[column]) for row in rows + [header]) for column in range(len(header))]
    lines = []
    for row in [header] + rows:
        lines.append("  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip())
    return lines


def main(argv):
    if len(argv) != 3:
        print("usage: rules.py GDS TOPCELL", file=sys.stderr)
        return 2
    try:
        figures, rows = measure(argv[1], argv[2])
    except RulesError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value}")
    print()
    for line in table(rows):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
