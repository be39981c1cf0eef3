"""Draws the small layouts that tests/test_layout_rules.py checks with layout/rules.py.

Usage: $PYTHON_EXE tests/cases/layout_rule_cases.py FOLDER
"""
import sys
from pathlib import Path

import klayout.db as db

LAYERS = {
    "Activ": (1, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}


def n_plus(x, y, width=2.0, height=1.0):
    return [("Activ", (x, y, x + width, y + height))]


def tie(x, y, contact=True, metal=True):
    shapes = [("Activ", (x, y, x + 1.0, y + 1.0)), ("pSD", (x - 0.1, y - 0.1, x + 1.1, y + 1.1))]
    if contact:
        shapes.append(("Cont", (x + 0.42, y + 0.42, x + 0.58, y + 0.58)))
    if metal:
        shapes.append(("Metal1", (x + 0.3, y + 0.3, x + 0.7, y + 0.7)))
    return shapes


# a clean N+ area and tie, far from the metal cases, so that both rules run
BASE = n_plus(-50, -50) + tie(-46, -50)


def line(layer, left, right, bottom=0.0, top=5.0):
    return [(layer, (left, bottom, right, top))]


def wide_case(*shapes):
    return BASE + [shape for group in shapes for shape in group]


CASES = {
    # LU.b
    "lu_near": n_plus(0, 0) + tie(19.9, 0) + [("Activ", (0, 10, 1, 11)), ("pSD", (-0.1, 9.9, 1.1, 11.1))],
    "lu_far": n_plus(0, 0) + tie(20.1, 0),
    "lu_part": n_plus(0, 0, width=40.0) + tie(-5, 0),
    "lu_diagonal": n_plus(0, 0, width=1.0) + tie(14, 14),
    "lu_diagonal_far": n_plus(0, 0, width=1.0) + tie(14.5, 14.5),
    "lu_tie_without_contact": n_plus(0, 0) + tie(5, 0, contact=False),
    "lu_tie_without_metal": n_plus(0, 0) + tie(5, 0, metal=False) + [("Metal1", (30, 30, 31, 31))],
    "lu_tie_in_nwell": n_plus(0, 0) + tie(5, 0) + [("NWell", (4, -1, 7, 2))],
    "lu_n_plus_in_nwell": n_plus(0, 0) + tie(5, 0) + n_plus(60, 0) + [("NWell", (59, -1, 63, 2))],
    "lu_no_activ": [("Metal1", (0, 0, 1, 1))],
    "lu_no_n_plus": tie(0, 0),
    "no_metal": n_plus(0, 0) + tie(5, 0, metal=False),

    # wide-line spacing
    "metal1_clear": wide_case(line("Metal1", 0, 0.5), line("Metal1", -0.42, -0.22), line("Metal1", 0.72, 0.92)),
    "metal1_left": wide_case(line("Metal1", 0, 0.5), line("Metal1", -0.4, -0.2), line("Metal1", 0.72, 0.92)),
    "metal1_right": wide_case(line("Metal1", 0, 0.5), line("Metal1", -0.42, -0.22), line("Metal1", 0.7, 0.9)),
    "metal1_both": wide_case(line("Metal1", 0, 0.5), line("Metal1", -0.4, -0.2), line("Metal1", 0.7, 0.9)),
    "metal1_narrow_pair": wide_case(line("Metal1", 0, 0.3), line("Metal1", 0.5, 0.8)),
    "metal1_run_1um": wide_case(line("Metal1", 0, 0.5), line("Metal1", -0.4, -0.2, top=1.0)),
    "metal1_run_1p2um": wide_case(line("Metal1", 0, 0.5), line("Metal1", -0.4, -0.2, top=1.2)),
    "metal1_wide_pair": wide_case(line("Metal1", 0, 0.5), line("Metal1", 0.7, 1.2)),
    "metal1_step_low_first": wide_case(
        line("Metal1", 0, 0.5), line("Metal1", -0.4, -0.2, top=2.5), line("Metal1", -0.41, -0.21, bottom=2.5)),
    "metal1_step_high_first": wide_case(
        line("Metal1", 0, 0.5), line("Metal1", -0.41, -0.21, top=2.5), line("Metal1", -0.4, -0.2, bottom=2.5)),
    "metal1_at_0p23": wide_case(line("Metal1", 0, 0.4), line("Metal1", 0.63, 0.83)),
    "metal1_sheet_clear": wide_case(line("Metal1", 0, 12, top=15), line("Metal1", 12.6, 13.0, top=15)),
    "metal1_sheet_close": wide_case(line("Metal1", 0, 12, top=15), line("Metal1", 12.5, 12.9, top=15)),
    "metal1_sheet_short_run": wide_case(line("Metal1", 0, 12, top=15), line("Metal1", 12.5, 12.9, top=8)),
    "topmetal2_clear": wide_case(line("TopMetal2", 0, 6, top=60), line("TopMetal2", 11, 13, top=60)),
    "topmetal2_close": wide_case(line("TopMetal2", 0, 6, top=60), line("TopMetal2", 10.5, 12.5, top=60)),
    "topmetal2_short_run": wide_case(line("TopMetal2", 0, 6, top=60), line("TopMetal2", 10.5, 12.5, top=40)),
}
for metal in ("Metal2", "Metal3", "Metal4", "Metal5"):
    CASES[f"{metal.lower()}_at_0p23"] = wide_case(line(metal, 0, 0.4), line(metal, 0.63, 0.83))
    CASES[f"{metal.lower()}_at_0p24"] = wide_case(line(metal, 0, 0.4), line(metal, 0.64, 0.84))


def draw(shapes, cell):
    layout = cell.layout()
    for name, (left, bottom, right, top) in shapes:
        index = layout.layer(*LAYERS[name])
        cell.shapes(index).insert(db.DBox(left, bottom, right, top))


def main(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name, shapes in CASES.items():
        layout = db.Layout()
        layout.dbu = 0.001
        draw(shapes, layout.create_cell("case"))
        layout.write(str(folder / f"{name}.gds"))

    # two top cells, so the cell must be named
    layout = db.Layout()
    layout.dbu = 0.001
    draw(CASES["lu_near"], layout.create_cell("case"))
    draw(CASES["lu_far"], layout.create_cell("other"))
    layout.write(str(folder / "two_tops.gds"))


if __name__ == "__main__":
    main(sys.argv[1])
