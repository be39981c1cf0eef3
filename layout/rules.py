"""Measures LU.b and the wide-line spacing rules of IHP SG13G2 on one cell of a GDS.

Usage: $PYTHON_EXE layout/rules.py GDS [CELL]
"""
import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

# sg13g2 layers (GDS layer, datatype)
ACTIV = (1, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
METAL1 = (8, 0)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METALS = {
    "Metal1": METAL1,
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

LATCHUP_REACH_UM = 20.0
DISK_SIDES = 256

# wide-line tiers: width above, parallel run above, least space (um)
WIDE_TIERS = {
    "Metal1": [(0.3, 1.0, 0.22), (10.0, 10.0, 0.6)],
    "Metal2": [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)],
    "Metal3": [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)],
    "Metal4": [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)],
    "Metal5": [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)],
    "TopMetal2": [(5.0, 50.0, 5.0)],
}

PLACES_SHOWN = 5


class RuleError(Exception):
    pass


def load(path, cell_name):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path}: unreadable ({error})")
    if cell_name:
        if not layout.has_cell(cell_name):
            raise RuleError(f"{path}: no cell {cell_name}")
        return layout, layout.cell(cell_name)
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops) or "none"
        raise RuleError(f"{path}: name the cell to check (top cells: {names})")
    return layout, tops[0]


def shapes(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    region = db.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


def to_dbu(layout, value_um):
    return int(round(value_um / layout.dbu))


def box_um(layout, box):
    return (box.left * layout.dbu, box.bottom * layout.dbu, box.right * layout.dbu, box.top * layout.dbu)


def disk(radius):
    # The polygon is inscribed in the circle, so the reach is never above the radius.
    points = [
        db.Point(round(radius * math.cos(2 * math.pi * k / DISK_SIDES)),
                 round(radius * math.sin(2 * math.pi * k / DISK_SIDES)))
        for k in range(DISK_SIDES)
    ]
    return db.Polygon(points)


def latchup(layout, cell):
    """Returns the N+ areas on substrate, the ties and the parts beyond the reach of every tie."""
    activ = shapes(layout, cell, ACTIV)
    if activ.is_empty():
        raise RuleError("LU.b can't run: no Activ (1/0) in the cell")

    # As in the kit's deck, N+ Activ is Activ clear of pSD (14/0) and nSD.block (7/21), and substrate is
    # everything outside NWell (31/0) and PWell.block (46/21). A tie is P+ Activ (Activ under pSD) on
    # substrate with a Cont (6/0) under Metal1 (8/0).
    off_substrate = shapes(layout, cell, NWELL) + shapes(layout, cell, PWELL_BLOCK)
    psd = shapes(layout, cell, PSD)
    n_plus = activ - psd - shapes(layout, cell, NSD_BLOCK) - off_substrate
    if n_plus.is_empty():
        raise RuleError("LU.b can't run: no N+ Activ outside NWell (Activ 1/0 clear of pSD 14/0)")
    contacts = shapes(layout, cell, CONT) & shapes(layout, cell, METAL1)
    ties = ((activ & psd) - off_substrate).interacting(contacts)

    # Every part of an N+ area must be within reach, not just some part of it as in the kit's deck.
    reach = ties.minkowski_sum(disk(to_dbu(layout, LATCHUP_REACH_UM)))
    beyond = n_plus - reach
    beyond.merge()
    return n_plus, ties, [polygon.bbox() for polygon in beyond.each()]


def wide_space(layout, metal, tiers):
    """Returns (box, least space in dbu) for each place where a line lies too close to a wide line."""
    markers = db.Region()
    spaces = []
    for width, run, space in tiers:
        # an opening by half the width keeps the parts of lines wider than it
        half = to_dbu(layout, width / 2)
        wide = metal.sized(-half).sized(half)
        # Shielding is off because it hides the space between two wide lines, whose facing edges are
        # each shielded by the other line's own edge.
        pairs = metal.separation_check(
            wide, to_dbu(layout, space), whole_edges=False, metrics=db.Metrics.Euclidian,
            ignore_angle=None, min_projection=to_dbu(layout, run) + 1, max_projection=None, shielded=False)
        for pair in pairs.each():
            marker = pair.polygon(0)
            markers.insert(marker if marker.area() > 0 else pair.polygon(1))
            spaces.append((pair.bbox(), pair.distance()))
    markers.merge()

    places = []
    for polygon in markers.each():
        box = polygon.bbox()
        least = min(distance for pair_box, distance in spaces if box.contains(pair_box.center()))
        places.append((box, least))
    return places


def report_latchup(layout, cell):
    n_plus, ties, beyond = latchup(layout, cell)
    print(f"lu_b_n_plus_areas = {n_plus.count()}")
    print(f"lu_b_ties = {ties.count()}")
    print(f"lu_b_violations = {len(beyond)}")
    for box in sorted(beyond, key=lambda box: (box.left, box.bottom))[:PLACES_SHOWN]:
        left, bottom, right, top = box_um(layout, box)
        print(f"  LU.b N+ beyond {LATCHUP_REACH_UM:g} um of a tie: x {left:.3f} to {right:.3f}, "
              f"y {bottom:.3f} to {top:.3f} um")
    return len(beyond)


def report_wide_space(layout, cell):
    drawn = {name: shapes(layout, cell, layer) for name, layer in METALS.items()}
    drawn = {name: region for name, region in drawn.items() if not region.is_empty()}
    if not drawn:
        listed = ", ".join(f"{name} {layer[0]}/{layer[1]}" for name, layer in METALS.items())
        raise RuleError(f"wide-line spacing can't run: none of {listed} in the cell")

    total = 0
    for name, metal in drawn.items():
        places = wide_space(layout, metal, WIDE_TIERS[name])
        print(f"wide_space_violations_{name.lower()} = {len(places)}")
        places.sort(key=lambda place: (place[0].left, place[0].bottom))
        for box, least in places[:PLACES_SHOWN]:
            left, bottom, right, top = box_um(layout, box)
            print(f"  {name} space {least * layout.dbu:.3f} um beside a wide line: x {left:.3f} to {right:.3f}, "
                  f"y {bottom:.3f} to {top:.3f} um")
        total += len(places)
    print(f"wide_space_violations = {total}")
    return total


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds")
    parser.add_argument("cell", nargs="?")
    args = parser.parse_args(argv)

    try:
        layout, cell = load(args.gds, args.cell)
    except RuleError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2
    print(f"cell = {cell.name}")

    failed = False
    unable = False
    for report in (report_latchup, report_wide_space):
        try:
            failed |= report(layout, cell) > 0
        except RuleError as error:
            print(f"rules: {error}", file=sys.stderr)
            unable = True
    if unable:
        return 2
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
