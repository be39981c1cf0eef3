"""High rail: rail and SENSE held at 3.6 V from the operating point, so the clamp holds the carrier."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from ovembench import circuit, measure, stress

RAIL = 3.6
# from the operating point the carrier starts about 1.05 us in and is within 5 mV of its plateau by 1.8 us
# at tt, ss_cold and ff_hot (make test, 15 us runs); the highest node over VDD was the same by 4.5 us
STOP = 4.5e-6
MEASURE_FROM = 2e-6
COLUMNS = ["time", "vpri", "vrail", "outp", "outn", "vamp"]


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
    text = circuit.circuit_text(header, netlist, [(0.0, RAIL), (STOP, RAIL)], 16) + f"""
.control
{circuit.OPTRAN}
save v(outp) v(outn) v(rail) v(xdut.xmodulator.vamp) {saves}
tran 2n {STOP:.4e} 0 5n
let vpri = v(outp) - v(outn)
let vrail = v(rail)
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
    peak = measure.carrier_peak(times, table["vpri"], MEASURE_FROM, STOP)
    highest = max(max(p, n, a) for p, n, a in zip(table["outp"], table["outn"], table["vamp"]))
    (gate, gate_device), (drain, drain_device) = stress.worst(log, found)

    print(f"peak_v = {peak:.4g}")
    print(f"peak_ratio = {highest / min(table['vrail']):.4g}")
    print(f"vgs_max_v = {gate:.4g}")
    print(f"vds_max_v = {drain:.4g}")
    print(f"largest gate voltage on {gate_device}, drain-source on {drain_device}")
    for line in circuit.cost_lines(started):
        print(line)


if __name__ == "__main__":
    main()
