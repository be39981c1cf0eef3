"""High rail: rail and SENSE ramped from 0 to 3.6 V and held, CLK running, so the clamp holds the first carrier."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from ovembench import circuit, measure, stress

RAIL = 3.6
RAMP = 1e-6
# at ss_cold on the extracted core REST is released at 16.4 us and the carrier is within 2 mV of its
# plateau 1.6 us later (a 24 us run); the other corners release earlier
STOP = 20.5e-6
MEASURE = 2.5e-6
# REST is judged once the rail reaches LOGIC_RAIL; below it no gate of the cell is defined
LOGIC_RAIL = 0.5
COLUMNS = ["time", "vpri", "vrail", "rest", "outp", "outn", "vamp"]


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    started = circuit.cpu_seconds()

    found = stress.devices(stress.read_subcircuits([netlist, circuit.ROOT / "cells/ovem.sp"]),
                           "ovem", "xdut", ["rail", "rail", "0", "clk", "trim0", "trim1", "trim2", "trim3",
                                            "trim4", "vref", "outp", "outn"])
    saves = " ".join(f"v({net})" for net in stress.saved_nets(found))
    control = "\n".join(stress.control_lines(found))
    text = circuit.circuit_text(header, netlist, [(0.0, 0.0), (RAMP, RAIL), (STOP, RAIL)], 16,
                                clock_delay=0.0, unpowered=True) + f"""
.control
save v(outp) v(outn) v(rail) v(xdut.rest) v(xdut.xmodulator.vamp) {saves}
tran 2n {STOP:.4e} 0 5n
let vpri = v(outp) - v(outn)
let vrail = v(rail)
let rest = v(xdut.rest)
let outp = v(outp)
let outn = v(outn)
let vamp = v(xdut.xmodulator.vamp)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata ovem_run.txt {' '.join(COLUMNS[1:])}
{control}
.endc
.end
"""
    table, log = circuit.run(folder, "highrail", text, COLUMNS)
    times = table["time"]
    release = measure.last_release(times, measure.rail_fraction(table["rest"], table["vrail"], LOGIC_RAIL, 1.0))
    peak = measure.carrier_peak(times, table["vpri"], STOP - MEASURE, STOP)
    held = [time >= RAMP for time in times]
    highest = measure.extreme_while(times, [max(p, n, a) for p, n, a in zip(table["outp"], table["outn"], table["vamp"])],
                                    held, max)
    (gate, gate_device), (drain, drain_device) = stress.worst(log, found)

    print(f"release_us = {1e6 * release:.4g}")
    print(f"peak_v = {peak:.4g}")
    print(f"peak_ratio = {highest / measure.extreme_while(times, table['vrail'], held, min):.4g}")
    print(f"vgs_max_v = {gate:.4g}")
    print(f"vds_max_v = {drain:.4g}")
    print(f"largest gate voltage on {gate_device}, drain-source on {drain_device}")
    for line in circuit.cost_lines(started):
        print(line)


if __name__ == "__main__":
    main()
