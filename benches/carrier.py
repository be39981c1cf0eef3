"""Carrier bench: ovem at code 16 on the bench transformer, rail stepped through the 0.7 V crossing."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from ovembench import circuit, measure

STEPS_PCT = [-3, -2, -1, 0, 1, 2, 3]
GAIN_SPAN = 0.01
RANGE_SPAN = 0.02


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    rails = [circuit.SET_POINT * (1 + step / 100) for step in STEPS_PCT]
    started = circuit.cpu_seconds()
    crossing, measured, peaks, table, levels = circuit.find_crossing(folder, "carrier", rails, code=16)
    set_point = levels[STEPS_PCT.index(0)]
    times = table["time"]

    offset = RANGE_SPAN * circuit.SET_POINT
    figures = {
        "crossing_v": crossing,
        "peak_v": peaks[STEPS_PCT.index(0)],
        "gain_vv": measure.transfer_gain(measured, peaks, crossing, GAIN_SPAN),
        "peak_lo_v": measure.interpolate(measured, peaks, crossing - offset),
        "peak_hi_v": measure.interpolate(measured, peaks, crossing + offset),
        "duty_pct": measure.duty_cycle_pct(times, table["vpri"], set_point.start, set_point.stop),
        "idd_ma": 1e3 * (measure.time_average(times, table["irail"], set_point.start, set_point.stop)
                         - measure.time_average(times, [abs(value) for value in table["ipri"]],
                                                set_point.start, set_point.stop)),
    }
    for rail, peak in zip(measured, peaks):
        print(f"level rail {rail:.4f} V peak {peak:.4f} V")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_s = {circuit.cpu_seconds() - started:.4g}")


if __name__ == "__main__":
    main()
