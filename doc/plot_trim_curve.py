"""Draws doc/trim_curve.png, VREF against the trim code at 27 C, from runs of the trim_curve bench.

Usage: python3 doc/plot_trim_curve.py [RUN_FOLDER ...]
"""
import sys

import benchrun

CORNERS = ["tt", "ss_cold", "ff_hot"]
PNG = benchrun.ROOT / "doc/trim_curve.png"


def default_folder(corner):
    return f"build/dev/sheet_trim_curve_{corner}/spec/trim_curve/{corner}_temp_27.0"


def main(argv):
    folders = [benchrun.folder_of([path], "trim_curve") for path in (argv or map(default_folder, CORNERS))]
    cores = {benchrun.core_of(folder) for folder in folders}
    if len(cores) != 1:
        benchrun.fail("the runs hold different cores: " + ", ".join(sorted(cores)))

    figure, axes = benchrun.figure()
    for folder in folders:
        code, vref = benchrun.columns(folder / "trim_curve.txt", 2, ["code", "vref"])
        corner = folder.name.split("_temp_")[0]
        out = benchrun.shown(folder.parents[2])
        axes.plot(code, vref, ".-", label=f"{corner}: {benchrun.case_of(folder)}, --out {out}")
    axes.set_xlabel("trim code")
    axes.set_ylabel("VREF (V)")
    axes.set_xticks(range(0, 32, 4))
    axes.grid(linewidth=0.3)
    axes.legend(fontsize=7)
    title = f"signoff sim signoff/ovem.toml trim_curve --corner CORNER --at temp=27 --out OUT, {cores.pop()}"
    benchrun.save(figure, title, PNG)


if __name__ == "__main__":
    main(sys.argv[1:])
