"""Draws doc/carrier_tt.png from the carrier bench's runs at tt, left in build/ by signoff.

Usage: python3 doc/plot_carrier.py [RUN_FOLDER [PNG]]
"""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

import benchrun

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
from carrier import AROUND_PCT, SEARCH_PCT
from ovembench import circuit, measure

RUNS = ROOT / "build/signoff/ovem/spec/carrier/tt"


def levels_of(runs, name, rails):
    table = circuit.read_table(runs / f"{name}.txt")
    _, levels = circuit.staircase(rails)
    measured, peaks = circuit.level_peaks(table, levels)
    return table, levels, measured, peaks


def main(argv):
    runs = Path(argv[0]) if argv else RUNS
    png = Path(argv[1]) if len(argv) > 1 else ROOT / "doc/carrier_tt.png"
    table, levels, rails, peaks = levels_of(runs, "carrier_search", circuit.rails(circuit.SET_POINT, SEARCH_PCT))
    first = measure.crossing_rail(rails, peaks, circuit.TARGET_PEAK)
    _, _, around_rails, around_peaks = levels_of(runs, "carrier_around", circuit.rails(first, AROUND_PCT))

    figure, (curve, wave) = plt.subplots(1, 2, figsize=(8, 3.2), dpi=100)
    curve.plot(around_rails, around_peaks, "o-", label="around the crossing")
    curve.plot(rails, peaks, "s", label="search run")
    curve.axhline(circuit.TARGET_PEAK, color="grey", linewidth=0.8)
    curve.axvline(circuit.SET_POINT, color="grey", linewidth=0.8)
    curve.set_xlabel("rail (V)")
    curve.set_ylabel("carrier peak (V)")
    curve.legend(fontsize=8)

    set_point = levels[SEARCH_PCT.index(0)]
    start = set_point.stop - 1.0e-6
    times = [time for time in table["time"] if start <= time <= set_point.stop]
    values = [value for time, value in zip(table["time"], table["vpri"]) if start <= time <= set_point.stop]
    wave.plot([1e6 * (time - start) for time in times], values)
    wave.set_xlabel("time (us)")
    wave.set_ylabel("V(OUTP) - V(OUTN) (V)")
    figure.suptitle(benchrun.caption_of(runs.resolve()) + ", code 16", fontsize=8)
    figure.tight_layout()
    figure.savefig(png)


if __name__ == "__main__":
    main(sys.argv[1:])
