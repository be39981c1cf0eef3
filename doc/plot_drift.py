"""Draws doc/drift_tt.png, VREF against temperature, from a run of the drift bench.

Usage: python3 doc/plot_drift.py [RUN_FOLDER [PNG]]
"""
import sys

import benchrun


def main(argv):
    folder = benchrun.folder_of(argv, "drift")
    png = argv[1] if len(argv) > 1 else benchrun.ROOT / "doc/drift_tt.png"
    temperature, vref = benchrun.columns(folder / "drift.txt", 2)

    figure, axes = benchrun.figure()
    axes.plot(temperature, 1e3 * vref)
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("VREF (mV)")
    axes.grid(linewidth=0.3)
    benchrun.save(figure, benchrun.caption_of(folder) + ", code 16", png)


if __name__ == "__main__":
    main(sys.argv[1:])
