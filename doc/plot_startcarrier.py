"""Draws doc/startcarrier_tt.png, the rail, VREFI, RGOOD and the carrier at start-up, from a case of the
startcarrier bench.

Usage: python3 doc/plot_startcarrier.py [RUN_FOLDER [PNG]]
"""
import sys

import benchrun

sys.path.insert(0, str(benchrun.ROOT / "benches"))
from ovembench import circuit, measure
from startcarrier import COLUMNS


def main(argv):
    folder = benchrun.folder_of(argv, "startcarrier", "tt_cpin_5e-11")
    png = argv[1] if len(argv) > 1 else benchrun.ROOT / "doc/startcarrier_tt.png"
    try:
        table = circuit.read_table(folder / "startcarrier.txt", COLUMNS)
    except (OSError, measure.MeasureError) as error:
        benchrun.fail(str(error))
    microseconds = [1e6 * time for time in table["time"]]

    figure, (supply, carrier) = benchrun.figure(2)
    supply.plot(microseconds, table["vrail"], label="rail")
    supply.plot(microseconds, table["vrefi"], label="VREFI")
    supply.plot(microseconds, table["rgood"], label="RGOOD")
    supply.set_xlabel("time (us)")
    supply.set_ylabel("V")
    supply.legend(fontsize=8)
    carrier.plot(microseconds, table["vpri"], linewidth=0.4)
    carrier.set_xlabel("time (us)")
    carrier.set_ylabel("V(OUTP) - V(OUTN) (V)")
    for axes in (supply, carrier):
        axes.grid(linewidth=0.3)
    benchrun.save(figure, benchrun.caption_of(folder) + ", code 16", png)


if __name__ == "__main__":
    main(sys.argv[1:])
