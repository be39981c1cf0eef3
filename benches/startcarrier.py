"""Start-up with the clock running: rail ramped from 0 to 3.3 V in 10 us, CLK on the same rail from the start."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from ovembench import circuit, measure, stress

RAMP = 10e-6
STOP = 28e-6
SETTLED_FROM = 25e-6
SETTLE_LIMIT = 0.05
# RGOOD and REST are judged once the rail reaches LOGIC_RAIL; below it no gate of the cell is defined.
# RGOOD's rise begins where it last leaves RISE_FROM of the rail before crossing 70% of it.
LOGIC_RAIL = 0.5
RISE_FROM = 0.1
COLUMNS = ["time", "vpri", "vrail", "vrefi", "rgood", "rest", "outp", "outn", "vamp"]


def report(times, table, good, rest, rise, log, found):
    release = measure.last_release(times, rest)
    rising = measure.last_below(times, good, rise, RISE_FROM)
    before = [time <= rising for time in times]
    resting = [time < release for time in times]
    asserted = [fraction > 0.5 and rail >= LOGIC_RAIL for fraction, rail in zip(rest, table["vrail"])]
    lowest = [min(p, n) for p, n in zip(table["outp"], table["outn"])]
    final_vrefi = measure.time_average(times, table["vrefi"], SETTLED_FROM, STOP)
    over_rail = max(max(p, n, a) - rail for p, n, a, rail in
                    zip(table["outp"], table["outn"], table["vamp"], table["vrail"]))
    settled_at, settled = measure.settle_time(times, table["vpri"], release, STOP, SETTLED_FROM, SETTLE_LIMIT,
                                              leading=True)
    (gate, gate_device), (drain, drain_device) = stress.worst(log, found)

    print(f"rgood_us = {1e6 * rise:.4g}")
    print(f"release_us = {1e6 * release:.4g}")
    print(f"rgood_low_frac = {measure.extreme_while(times, good, before, max):.4g}")
    print(f"rest_carrier_v = {measure.extreme_while(times, [abs(v) for v in table['vpri']], resting, max):.4g}")
    print(f"rest_low_v = {measure.extreme_while(times, lowest, asserted, min):.4g}")
    print(f"vrefi_over_pct = {100 * (max(table['vrefi']) / final_vrefi - 1):.4g}")
    print(f"over_rail_v = {over_rail:.4g}")
    print(f"settled_v = {settled:.4g}")
    print(f"settle_us = {1e6 * settled_at:.4g}")
    print(f"vgs_max_v = {gate:.4g}")
    print(f"vds_max_v = {drain:.4g}")
    print(f"largest gate voltage on {gate_device}, drain-source on {drain_device}")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    pin_cap = float(os.environ.get("SIGNOFF_CPIN", "50e-12"))
    started = circuit.cpu_seconds()

    found = stress.devices(stress.read_subcircuits([netlist, circuit.ROOT / "cells/ovem.sp"]),
                           "ovem", "xdut", ["rail", "rail", "0", "clk", "trim0", "trim1", "trim2", "trim3",
                                            "trim4", "vref", "outp", "outn"])
    probes = "v(outp) v(outn) v(rail) v(xdut.xcore.vrefi) v(xdut.rgood) v(xdut.rest) v(xdut.xmodulator.vamp)"
    saves = " ".join(f"v({net})" for net in stress.saved_nets(found))
    control = "\n".join(stress.control_lines(found))
    text = circuit.circuit_text(header, netlist, [(0.0, 0.0), (RAMP, circuit.SET_POINT)], 16,
                                pin_cap=pin_cap, clock_delay=0.0, unpowered=True) + f"""
.control
save {probes} {saves}
tran 2n {STOP:.4e} 0 5n
let vpri = v(outp) - v(outn)
let vrail = v(rail)
let vrefi = v(xdut.xcore.vrefi)
let rgood = v(xdut.rgood)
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
    table, log = circuit.run(folder, "startcarrier", text, COLUMNS)
    times = table["time"]

    good = measure.rail_fraction(table["rgood"], table["vrail"], LOGIC_RAIL, 0.0)
    rest = measure.rail_fraction(table["rest"], table["vrail"], LOGIC_RAIL, 1.0)
    rises = measure.rising_edges(times, good, 0.3, 0.7)
    print(f"rgood_rises = {len(rises)}")
    if len(rises) != 1:
        print(f"no other figure: RGOOD rose {len(rises)} times")
    else:
        report(times, table, good, rest, rises[0], log, found)
    for line in circuit.cost_lines(started):
        print(line)


if __name__ == "__main__":
    main()
