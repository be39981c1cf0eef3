"""Draws doc/ovem_core_layout.png from the drawn core's GDS.

Usage: $PYTHON_EXE doc/plot_layout.py [GDS [PNG [CELL]]]
"""
import importlib.util
import math
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
GDS = ROOT / "build/gds/ovem_core.gds"
PNG = ROOT / "doc/ovem_core_layout.png"

# drawing order, bottom first: name, (GDS layer, datatype), colour
LAYERS = [
    ("NWell", (31, 0), "#e8d3a0"),
    ("Activ", (1, 0), "#3a9a3a"),
    ("GatPoly", (5, 0), "#d62728"),
    ("TRANS", (26, 0), "#8a8a20"),
    ("Metal1", (8, 0), "#1f77b4"),
    ("Metal2", (10, 0), "#9467bd"),
    ("Metal3", (30, 0), "#ff7f0e"),
    ("Metal4", (50, 0), "#8c564b"),
    ("Metal5", (67, 0), "#e377c2"),
    ("MIM", (36, 0), "#17becf"),
    ("TopMetal1", (126, 0), "#606060"),
    ("TopMetal2", (134, 0), "#202060"),
]
WIDTH_PX = 900


def load(gds, cell_name):
    if not gds.is_file():
        sys.exit(f"plot_layout: {gds}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        sys.exit(f"plot_layout: {gds}: unreadable ({error})")
    if cell_name:
        if not layout.has_cell(cell_name):
            sys.exit(f"plot_layout: {gds}: no cell {cell_name}")
        return layout, layout.cell(cell_name)
    tops = layout.top_cells()
    if len(tops) != 1:
        sys.exit(f"plot_layout: {gds}: name the cell to draw")
    return layout, tops[0]


def drawn_layers(layout, cell):
    drawn = []
    for name, layer, colour in LAYERS:
        index = layout.find_layer(*layer)
        if index is None:
            continue
        region = db.Region(cell.begin_shapes_rec(index))
        if not region.is_empty():
            region.merge()
            drawn.append((name, layer, colour, region))
    if not drawn:
        sys.exit("plot_layout: none of the plotted layers is drawn")
    return drawn


def scale_length(span_um):
    """Largest 1, 2 or 5 times a power of ten that is at most a fifth of the span."""
    target = span_um / 5
    power = 10 ** math.floor(math.log10(target))
    return max(step * power for step in (1, 2, 5) if step * power <= target)


def plot_matplotlib(layout, cell, drawn, title, png):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.patches import Patch, PathPatch
    from matplotlib.path import Path as MplPath

    box = cell.dbbox()
    height_in = 7.0 * max(0.4, min(1.5, box.height() / box.width())) + 0.8
    figure, axes = plt.subplots(figsize=(7.0, height_in), dpi=WIDTH_PX / 7.0)
    dbu = layout.dbu

    for name, _, colour, region in drawn:
        paths = []
        for polygon in region.each():
            contours = [polygon.each_point_hull()] + [polygon.each_point_hole(n) for n in range(polygon.holes())]
            for contour in contours:
                points = [(point.x * dbu, point.y * dbu) for point in contour]
                paths.append(MplPath(points + points[:1], [MplPath.MOVETO] + [MplPath.LINETO] * (len(points) - 1)
                                     + [MplPath.CLOSEPOLY]))
        patch = PathPatch(MplPath.make_compound_path(*paths), facecolor=colour, edgecolor=colour,
                          alpha=0.45, linewidth=0.3)
        axes.add_patch(patch)

    # scale bar below the layout
    length = scale_length(box.width())
    margin = 0.04 * max(box.width(), box.height())
    bar_y = box.bottom - margin
    axes.plot([box.left, box.left + length], [bar_y, bar_y], color="black", linewidth=3, solid_capstyle="butt")
    axes.text(box.left + length / 2, bar_y - 0.4 * margin, f"{length:g} um", ha="center", va="top", fontsize=8)

    axes.set_xlim(box.left - margin, box.right + margin)
    axes.set_ylim(box.bottom - 2.5 * margin, box.top + margin)
    axes.set_aspect("equal")
    axes.axis("off")
    handles = [Patch(facecolor=colour, alpha=0.6, label=name) for name, _, colour, _ in drawn]
    axes.legend(handles=handles, loc="upper left", bbox_to_anchor=(1.0, 1.0), fontsize=7, frameon=False)
    axes.set_title(title, fontsize=9)
    figure.savefig(png, bbox_inches="tight")
    plt.close(figure)


def plot_layout_view(layout, cell, drawn, title, png):
    import klayout.lay as lay

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    # the scale bar belongs to the grid, so the grid stays on with its dots hidden
    view.set_config("grid-visible", "true")
    view.set_config("grid-show-ruler", "true")
    view.set_config("grid-ruler-color", "#000000")
    view.set_config("ruler-color", "#000000")
    for style in ("grid-style0", "grid-style1", "grid-style2"):
        view.set_config(style, "invisible")
    view.set_config("text-visible", "false")
    view.show_layout(layout, False)
    view.select_cell(cell.cell_index(), 0)
    view.clear_layers()
    for name, (layer, datatype), colour, _ in drawn:
        node = lay.LayerPropertiesNode()
        node.name = name
        node.source = f"{layer}/{datatype}@1"
        node.fill_color = int(colour[1:], 16)
        node.frame_color = int(colour[1:], 16)
        node.dither_pattern = 2
        view.insert_layer(view.end_layers(), node)
    view.max_hier()

    # The view has no title, so the title is a ruler label placed just above the cell.
    box = cell.dbbox()
    margin = 0.06 * max(box.width(), box.height())
    label = lay.Annotation()
    label.p1 = db.DPoint(box.left, box.top + margin)
    label.p2 = db.DPoint(box.right, box.top + margin)
    label.fmt = title
    label.style = lay.Annotation.StyleLine
    label.outline = lay.Annotation.OutlineDiag
    label.main_position = lay.Annotation.PositionCenter
    label.main_yalign = lay.Annotation.AlignBottom
    view.insert_annotation(label)

    frame = db.DBox(box.left - margin, box.bottom - 2 * margin, box.right + margin, box.top + 2 * margin)
    height_px = int(WIDTH_PX * max(0.4, min(1.5, frame.height() / frame.width())))
    view.save_image_with_options(str(png), WIDTH_PX, height_px, 0, 0, 0, frame, False)


def main(argv):
    gds = Path(argv[0]) if argv else GDS
    png = Path(argv[1]) if len(argv) > 1 else PNG
    layout, cell = load(gds, argv[2] if len(argv) > 2 else None)
    drawn = drawn_layers(layout, cell)
    try:
        source = gds.resolve().relative_to(ROOT)
    except ValueError:
        source = gds
    title = f"{cell.name} from {source}"

    if importlib.util.find_spec("matplotlib"):
        plot_matplotlib(layout, cell, drawn, title, png)
    else:
        plot_layout_view(layout, cell, drawn, title, png)
    print(f"wrote {png}")


if __name__ == "__main__":
    main(sys.argv[1:])
