"""What the plot scripts share: where a bench's run folder is, which command and core made it, the figure size."""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy

ROOT = Path(__file__).resolve().parents[1]
SIGNOFF_OUT = ROOT / "build/signoff/ovem"
FIGURE_SIZE = (8, 3.2)
DPI = 100


def fail(message):
    sys.exit(f"{Path(sys.argv[0]).name}: {message}")


def folder_of(argv, bench, case="tt"):
    folder = Path(argv[0]) if argv else SIGNOFF_OUT / "spec" / bench / case
    if not folder.is_dir():
        fail(f"{folder}: no such run folder")
    if folder.parent.name != bench or folder.parents[1].name != "spec":
        fail(f"{folder}: not a run folder of bench {bench} (OUT/spec/{bench}/CASE)")
    return folder.resolve()


def first_line(path):
    if not path.is_file():
        fail(f"{path}: no such file")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("* "):
        fail(f"{path}: no comment line at the top")
    return lines[0][2:]


def case_of(folder):
    # a deck's run.sp opens with "* run at tt, 3.3 V, 27 C", a command's header.spice with "* tt cpin=5e-11"
    if (folder / "header.spice").is_file():
        return first_line(folder / "header.spice")
    return first_line(folder / "run.sp").removeprefix("run at ")


def core_of(folder):
    cells = folder / "cells.spice"
    if not cells.is_file():
        fail(f"{cells}: no such file")
    head = cells.read_text().splitlines()[:3]
    if "* ovem_core, extracted by the project" in head:
        return "extracted core"
    return "schematic core"


def shown(path):
    try:
        return path.relative_to(ROOT)
    except ValueError:
        return path


def command_of(folder):
    bench = folder.parent.name
    out = folder.parents[2]
    corner = case_of(folder).replace(",", " ").split()[0]
    if out == SIGNOFF_OUT.resolve():
        return f"signoff run signoff/ovem.toml, {bench} at {corner}"
    return f"signoff sim signoff/ovem.toml {bench} --corner {corner} --out {shown(out)}"


def caption_of(folder):
    return f"{command_of(folder)} ({case_of(folder)}, {core_of(folder)})"


def columns(path, count, names=None):
    """The numeric columns of a wrdata file, checked for their count and, with names, their header."""
    if not path.is_file():
        fail(f"{path}: no such file")
    lines = path.read_text().splitlines()
    if names is not None:
        if not lines or lines[0].split() != names:
            fail(f"{path}: header is not {' '.join(names)}")
        lines = lines[1:]
    try:
        table = numpy.loadtxt(lines, ndmin=2)
    except ValueError as error:
        fail(f"{path}: unreadable ({error})")
    if table.shape[0] < 2 or table.shape[1] != count:
        fail(f"{path}: {table.shape[0]} rows of {table.shape[1]} columns, expected {count} columns")
    return table.T


def figure(columns_wide=1):
    return plt.subplots(1, columns_wide, figsize=FIGURE_SIZE, dpi=DPI)


def save(figure, title, png):
    figure.suptitle(title, fontsize=8)
    figure.tight_layout()
    figure.savefig(png, dpi=DPI)
    plt.close(figure)
    print(f"wrote {png}")
