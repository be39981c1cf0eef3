"""Carrier bench: ovem at code 16 on the bench transformer. A first run finds the 0.7 V crossing and reads the
duty cycle, supply current, edge overshoot and VAMP's swing at the set point; a second run steps the rail in 1%
steps around that crossing."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from ovembench import circuit, measure

SEARCH_PCT = [-2, 0, 2]
AROUND_PCT = [-2, -1, 0, 1, 2]


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    started = circuit.cpu_seconds()

    first, _, peaks, table, levels = circuit.find_crossing(
        folder, "carrier_search", circuit.rails(circuit.SET_POINT, SEARCH_PCT), code=16)
    set_point = levels[SEARCH_PCT.index(0)]
    times = table["time"]
    duty = measure.duty_cycle_pct(times, table["vpri"], set_point.start, set_point.stop)
    begin, end = measure.whole_periods(times, table["vpri"], set_point.start, set_point.stop)
    supply = measure.time_average(times, table["irail"], begin, end)
    delivered = measure.delivered_current(times, table["vpri"], table["ipri"], set_point.start, set_point.stop)
    window = [index for index, time in enumerate(times) if begin <= time <= end]
    highest = max(abs(table["vpri"][index]) for index in window)
    vamp = [table["vamp"][index] for index in window]

    crossing, rails, around_peaks, _, _ = circuit.find_crossing(
        folder, "carrier_around", circuit.rails(first, AROUND_PCT), code=16)
    below, above = AROUND_PCT.index(-1), AROUND_PCT.index(1)

    figures = {
        "peak_v": peaks[SEARCH_PCT.index(0)],
        "crossing_v": crossing,
        "gain_vv": (around_peaks[above] - around_peaks[below]) / (rails[above] - rails[below]),
        "peak_lo_v": around_peaks[AROUND_PCT.index(-2)],
        "peak_hi_v": around_peaks[AROUND_PCT.index(2)],
        "duty_pct": duty,
        "idd_ma": 1e3 * (supply - delivered),
        "overshoot_v": highest - peaks[SEARCH_PCT.index(0)],
        "vamp_swing_v": max(vamp) - min(vamp),
    }
    for rail, peak in zip(rails, around_peaks):
        print(f"level rail {rail:.4f} V peak {peak:.4f} V")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for line in circuit.cost_lines(started):
        print(line)


if __name__ == "__main__":
    main()
