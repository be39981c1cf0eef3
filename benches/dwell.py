"""Dwell check, outside CI: the carrier bench's search run at its own dwells and at twice them. The crossing
moves by crossing_shift_pct; the doubled run gives the time that the first level and the slowest step take to
come within SETTLE_BAND, which with MEASURE sets FIRST_DWELL and DWELL."""
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from ovembench import circuit

SEARCH_PCT = [-2, 0, 2]


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    started = circuit.cpu_seconds()
    rails = circuit.rails(circuit.SET_POINT, SEARCH_PCT)
    with ThreadPoolExecutor(2) as pool:
        own = pool.submit(circuit.find_crossing, folder, "dwell_own", rails, 16)
        double = pool.submit(circuit.find_crossing, folder, "dwell_double", rails, 16, None, 2 * circuit.DWELL,
                             2 * circuit.FIRST_DWELL)
        crossing = own.result()[0]
        longer, _, _, table, levels = double.result()
    first, step = circuit.settling(table, levels)
    print(f"crossing_v = {crossing:.6g}")
    print(f"crossing_double_v = {longer:.6g}")
    print(f"crossing_shift_pct = {100 * (longer / crossing - 1):.4g}")
    print(f"first_settle_us = {1e6 * first:.4g}")
    print(f"step_settle_us = {1e6 * step:.4g}")
    print(f"first_needed_us = {1e6 * (first + circuit.MEASURE):.4g}")
    print(f"dwell_needed_us = {1e6 * (step + circuit.MEASURE):.4g}")
    for line in circuit.cost_lines(started):
        print(line)


if __name__ == "__main__":
    main()
