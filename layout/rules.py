# =============================================================================
# rules.py    latch-up tie distance and wide-metal spacing on a GDS
# =============================================================================

import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

from layout.layers import ACTIV, CONT, METAL1, METAL2, METAL3, METAL4, METAL5, NWELL, PSD, TOPMETAL2

# -----------------------------------------------------------------------------
# Limits, SG13G2 Layout Rules sections 5.16, 5.17, 5.25 and 7.2
# -----------------------------------------------------------------------------

TIE_DISTANCE = 20.0

# name, layer, width above, parallel run above, space (um)
SPACING = [
    ("M1.e",   METAL1,    0.30,  1.0, 0.22),
    ("M1.f",   METAL1,    10.0, 10.0, 0.60),
    ("M2.e",   METAL2,    0.39,  1.0, 0.24),
    ("M2.f",   METAL2,    10.0, 10.0, 0.60),
    ("M3.e",   METAL3,    0.39,  1.0, 0.24),
    ("M3.f",   METAL3,    10.0, 10.0, 0.60),
    ("M4.e",   METAL4,    0.39,  1.0, 0.24),
    ("M4.f",   METAL4,    10.0, 10.0, 0.60),
    ("M5.e",   METAL5,    0.39,  1.0, 0.24),
    ("M5.f",   METAL5,    10.0, 10.0, 0.60),
    ("TM2.bR", TOPMETAL2, 5.0,  50.0, 5.00),
]

DISK_POINTS = 256


class LayoutError(Exception):
    pass


# -----------------------------------------------------------------------------
# Reading
# -----------------------------------------------------------------------------

def load(path, cell=None):
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"no GDS at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"unreadable GDS {path}: {error}") from None

    if cell is not None:
        top = layout.cell(cell)
        if top is None:
            raise LayoutError(f"no cell {cell} in {path}")
        return layout, top
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LayoutError(f"{len(tops)} top cells in {path}, name one with --cell")
    return layout, tops[0]


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    shapes = db.Region(top.begin_shapes_rec(index))
    shapes.merge()
    return shapes


# -----------------------------------------------------------------------------
# LU.b, largest distance from N+ active to a contacted substrate tie
# -----------------------------------------------------------------------------

def disk(radius):
    return db.Polygon.ellipse(db.Box(-radius, -radius, radius, radius), DISK_POINTS)


def tie_distance(layout, top):
    """Largest distance (um) from any point of N+ active to the nearest tie.

    The PCells draw no nSD, because N+ is the implant of every Activ outside
    pSD, so N+ active is taken as Activ outside pSD and NWell. The disk is
    inscribed in the circle, which rounds the distance up by under 0.01 %.
    """
    activ = region(layout, top, ACTIV)
    psd = region(layout, top, PSD)
    nwell = region(layout, top, NWELL)
    cont = region(layout, top, CONT)

    n_plus = activ - psd - nwell
    p_plus = (activ & psd) - nwell
    ties = p_plus.interacting(cont & p_plus)
    if n_plus.is_empty():
        return 0.0
    if ties.is_empty():
        return math.inf

    box = (n_plus + ties).bbox()
    low, high = 0, int(math.hypot(box.width(), box.height())) + 1
    while high - low > 1:
        middle = (low + high) // 2
        if (n_plus - ties.minkowski_sum(disk(middle))).is_empty():
            high = middle
        else:
            low = middle
    return high * layout.dbu


# -----------------------------------------------------------------------------
# Wide-line spacing
# -----------------------------------------------------------------------------

def spacing_violations(layout, top, layer, width, run, space):
    """Edge pairs closer than space beside lines wider than width.

    Opening by half the width plus one database unit keeps exactly the parts
    wider than the width on any grid coarser than two units.
    """
    to_units = 1.0 / layout.dbu
    metal = region(layout, top, layer)
    half = round(width / 2 * to_units) + 1
    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        return 0
    # a space check on the whole layer keeps shielding between neighbours
    pairs = metal.space_check(
        round(space * to_units),
        metrics=db.Region.Projection,
        min_projection=round(run * to_units) + 1,
    )
    wide_edges = wide.edges()

    unique = set()
    for pair in pairs.each():
        if (db.Edges([pair.first]) & wide_edges).is_empty() and (db.Edges([pair.second]) & wide_edges).is_empty():
            continue
        edges = sorted(str(_undirected(edge)) for edge in (pair.first, pair.second))
        unique.add(tuple(edges))
    return len(unique)


def _undirected(edge):
    return edge if (edge.p1.x, edge.p1.y) <= (edge.p2.x, edge.p2.y) else edge.swapped_points()


# -----------------------------------------------------------------------------
# Report
# -----------------------------------------------------------------------------

def measure(path, cell=None):
    layout, top = load(path, cell)
    figures = {"tie_distance_um": tie_distance(layout, top)}
    total = 0
    for name, layer, width, run, space in SPACING:
        count = spacing_violations(layout, top, layer, width, run, space)
        figures[f"spacing_violations.{name}"] = count
        total += count
    figures["spacing_violations"] = total
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="latch-up tie distance and wide-metal spacing")
    parser.add_argument("gds")
    parser.add_argument("--cell")
    args = parser.parse_args(argv)

    try:
        figures = measure(args.gds, args.cell)
    except LayoutError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    for name, value in figures.items():
        text = f"{value:.3f}" if isinstance(value, float) else str(value)
        print(f"{name} = {text}")
    failed = figures["tie_distance_um"] > TIE_DISTANCE or figures["spacing_violations"] > 0
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
