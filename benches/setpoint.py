"""Set-point bench for make run: ovem at code 16 with the rail held at the set point, one whole-circuit run;
the carrier's peak and duty cycle over its last MEASURE seconds."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from ovembench import circuit, measure


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    started = circuit.cpu_seconds()
    text, levels = circuit.deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], [circuit.SET_POINT], 16)
    table = circuit.run(folder, "setpoint", text)[0]
    level = levels[0]
    times, vpri = table["time"], table["vpri"]
    print(f"rail_v = {measure.time_average(times, table['vrail'], level.start, level.stop):.5f}")
    print(f"peak_v = {measure.carrier_peak(times, vpri, level.start, level.stop):.5f}")
    print(f"duty_pct = {measure.duty_cycle_pct(times, vpri, level.start, level.stop):.4f}")
    for line in circuit.cost_lines(started):
        print(line)


if __name__ == "__main__":
    main()
