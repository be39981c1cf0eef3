"""Whole-circuit transient runs of ovem on the bench transformer, for the command benches."""
import os
import re
import resource
import subprocess
from dataclasses import dataclass
from pathlib import Path

from . import measure

ROOT = Path(__file__).resolve().parents[2]
SET_POINT = 3.3
TARGET_PEAK = 0.7
# make dwell at tt, ss_cold and ff_hot (doc/dwell.rst): the carrier starts settled about 1.05 us into the run,
# and the slowest step (+2%, a 0.5 V carrier step) takes 6.85 us to come within SETTLE_BAND; each adds MEASURE
FIRST_DWELL = 3.75e-6
DWELL = 9.4e-6
MEASURE = 2.5e-6
EDGE = 0.2e-6
# half-period band for settling, about 0.02% of the rail through the transfer gain of 7.3
SETTLE_BAND = 5e-3
# An operating point that fails falls back to a transient one, 10 us long by default, which stops the
# reference-good timer part-way with RGOOD low; 40 us lets it trip as the true operating point has it.
# Its default 100 ns step failed on the bipolars at ss. The direct newton step is skipped: at ss_hot it
# left a state from which gmin stepping, source stepping and the transient all failed.
OPTRAN = "optran 0 1 1 10n 40u 0"
COLUMNS = ["time", "vpri", "vrail", "irail", "ipri", "vamp"]
CORE_INCLUDE = ".include $ROOT/cells/ovem_core.sp"
# Trapezoidal integration takes about 30% fewer steps than gear on these decks; the carrier bench at every
# corner gave the same figures both ways (doc/run_cost.rst). At ff_cold trap stopped once on 'timestep too
# small' where gear ran, so a run that stops so is run again with gear and counted in the cost lines.
METHOD = "trap"
FALLBACK = "gear"
# A run that starts from an unpowered rail at -40 C meets diagonal entries below ngspice's default pivtol of
# 1e-13 in its first operating point. Sparse then orders the matrix around off-diagonal pivots and keeps that
# ordering, with about 16 times the factor time, for the whole run (doc/run_cost.rst), so those runs lower it.
PIVOT = "pivtol=1e-20"
TIMESTEP = re.compile(r"timestep too small", re.I)
NPN = re.compile(r"^(X\S+)\s+(.*\snpn13g2\s.*)$", re.I)
MISMATCH = re.compile(r"mismatch|\bagauss\b|\bgauss\b", re.I)
ERRORS = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|no such vector|"
                    r"unable to open|undefined parameter|could not find", re.I | re.M)

# simulated seconds and ngspice CPU seconds of each whole-circuit run of this process
RUNS = []
# CPU seconds of each trap run of this process, whole-circuit or block, that stopped on its time step and was
# run again with gear
FALLBACKS = []


class RunError(RuntimeError):
    pass


@dataclass
class Level:
    rail: float
    start: float
    stop: float


def staircase(rails, dwell=DWELL, first=FIRST_DWELL):
    """Rail programme: the first level held longest for start-up, each level measured over its last MEASURE seconds."""
    points = [(0.0, rails[0])]
    levels = []
    time = first
    levels.append(Level(rails[0], time - MEASURE, time))
    for rail in rails[1:]:
        points.append((time, points[-1][1]))
        points.append((time + EDGE, rail))
        time += dwell
        levels.append(Level(rail, time - MEASURE, time))
    points.append((time, rails[-1]))
    return points, levels


def rails(centre, steps_pct):
    """Rail levels at the given percentages away from centre."""
    return [centre * (1 + step / 100) for step in steps_pct]


def code_bits(code):
    if not 0 <= code <= 31:
        raise RunError(f"trim code {code} is outside 0 to 31")
    return [(code >> bit) & 1 for bit in range(5)]


def merge_units(text):
    """Each group of npn13G2 instances on the same nets and size in one subcircuit as one instance of m units,
    and how many instances were merged. Only for runs without mismatch: the kit draws each instance's area on
    its own, so merged units would share one draw."""
    lines, groups, counts, merged = [], {}, {}, 0
    for line in text.splitlines():
        if line.lower().startswith((".subckt", ".ends")):
            groups = {}
        match = NPN.match(line)
        if not match:
            if line.startswith("+") and lines and NPN.match(lines[-1]):
                raise RunError(f"an npn13G2 line continues, which this script does not merge: {lines[-1]}")
            lines.append(line)
            continue
        if re.search(r"\bm\s*=", match.group(2), re.I):
            raise RunError(f"an npn13G2 with m already set: {line}")
        key = " ".join(match.group(2).split()).lower()
        if key in groups:
            counts[groups[key]] += 1
            merged += 1
            continue
        groups[key] = len(lines)
        counts[len(lines)] = 1
        lines.append(line)
    for index, count in counts.items():
        if count > 1:
            lines[index] += f" m={count}"
    return "\n".join(lines) + "\n", merged


def transient_netlist(header_text, netlist):
    """The netlist for a whole-circuit run, npn13G2 units merged, written beside it; refused under mismatch."""
    if MISMATCH.search(header_text):
        raise RunError("the header draws mismatch, and merged npn13G2 units would share one draw")
    netlist = Path(netlist)
    text, merged = merge_units(netlist.read_text())
    output = netlist.with_name(f"{netlist.stem}_units_merged.spice")
    output.write_text(f"* {netlist.name} with {merged} npn13G2 units merged into their groups\n" + text)
    return output


def circuit_text(header, netlist, programme, code, temperature=None, pin_cap=50e-12, clock_delay=0.3e-6,
                 unpowered=False):
    """ovem on the bench transformer with its rail source, clock, trim pins and pin load; no analysis. unpowered
    marks a programme that starts from 0 V, which gets the lower pivot floor."""
    header_text = Path(header).read_text()
    if temperature is not None:
        header_text, count = re.subn(r"(?im)^\.temp\s+\S+", f".temp {temperature}", header_text)
        if count != 1:
            raise RunError(f"{header} has {count} .temp lines, so the run's temperature can't be set")
    rail = " ".join(f"{time:.4e} {value:.5f}" for time, value in programme)
    trim = "\n".join(
        f"Rtrim{bit} {'rail' if value else '0'} trim{bit} 1k" for bit, value in enumerate(code_bits(code)))
    pin = f"Cvref vref 0 {pin_cap:.4g}" if pin_cap > 0 else "* no capacitance on the pin"
    netlist = transient_netlist(header_text, netlist)
    return f"""ovem whole circuit on the bench transformer
{header_text}
.include {netlist}
.include {ROOT}/cells/ovem.sp
.include {ROOT}/benches/transformer.sp

* clock edges stop the default tolerance with 'timestep too small', so this run tightens reltol
.option reltol=1e-4 method={METHOD}{" " + PIVOT if unpowered else ""}

* rail through its source resistance, sense joined at the load
Vrail source 0 pwl({rail})
Rsource source rail 0.5

* clock from logic on the same rail, 100 ohm and 2 ns edges
Vclock clockunit 0 pulse(0 1 {clock_delay:.4g} 2n 2n 123n 250n)
Bclock clocksource 0 v=v(clockunit)*v(rail)
Rclock clocksource clk 100

{trim}

Xdut rail rail 0 clk trim0 trim1 trim2 trim3 trim4 vref outp outn ovem

* the VREF pin's largest stated resistive load, and its capacitance
Rvref vref 0 1meg
{pin}
Xtransformer outp outn secp secn bench_transformer
"""


def deck(header, netlist, rails, code, temperature=None, dwell=DWELL, first=FIRST_DWELL):
    points, levels = staircase(rails, dwell, first)
    stop = levels[-1].stop
    text = circuit_text(header, netlist, points, code, temperature) + f"""
.control
{OPTRAN}
save v(outp) v(outn) v(rail) i(vrail) i(v.xtransformer.vprimary) v(xdut.xmodulator.vamp)
tran 2n {stop:.4e} 0 5n
let vpri = v(outp) - v(outn)
let vrail = v(rail)
let irail = -i(vrail)
let ipri = i(v.xtransformer.vprimary)
let vamp = v(xdut.xmodulator.vamp)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata ovem_run.txt vpri vrail irail ipri vamp
.endc
.end
"""
    return text, levels


def batch_timed(folder, name, text):
    """One ngspice batch run of text as folder/name.sp: its log and the CPU seconds of that ngspice process alone,
    or RunError, carrying cpu_s and the log, when ngspice fails or reports an error. ngspice's own 'Total analysis
    time' is elapsed time, so the CPU time is the child's rusage."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(text)
    log_path = folder / f"{name}.log"
    with open(log_path, "w") as output:
        process = subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, stdout=output,
                                   stderr=subprocess.STDOUT, env=os.environ | {"OMP_NUM_THREADS": "1"})
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime
    log = log_path.read_text()
    error = None
    if process.returncode != 0:
        error = RunError(f"ngspice exited {process.returncode} on {path}")
    elif ERRORS.search(log):
        error = RunError(f"ngspice reported an error on {path}: {ERRORS.search(log).group(0).strip()}")
    if error:
        error.cpu_s, error.log = cpu, log
        raise error
    return log, cpu


def batch_with_fallback(folder, name, text, output=None):
    """batch_timed, and once more with FALLBACK when the METHOD run stops on its time step; the failed run's deck
    and log are kept as NAME_trap.sp and NAME_trap.log, and its CPU seconds go to FALLBACKS."""
    folder = Path(folder)
    method = f"method={METHOD}"
    try:
        return batch_timed(folder, name, text)
    except RunError as error:
        if text.count(method) != 1 or not TIMESTEP.search(error.log):
            raise
        FALLBACKS.append(error.cpu_s)
        for suffix in (".sp", ".log"):
            (folder / f"{name}{suffix}").replace(folder / f"{name}_{METHOD}{suffix}")
        if output is not None and output.exists():
            output.unlink()
        return batch_timed(folder, name, text.replace(method, f"method={FALLBACK}"))


def run(folder, name, text, columns=COLUMNS):
    """One run whose deck writes its table with 'wrdata ovem_run.txt'; the table goes to folder/name.txt, so that
    runs in one folder may go side by side."""
    folder = Path(folder)
    final = folder / f"{name}.txt"
    if text.count("wrdata ovem_run.txt ") != 1:
        raise RunError(f"the deck of {name} does not write its table once with 'wrdata ovem_run.txt'")
    text = text.replace("wrdata ovem_run.txt ", f"wrdata {final.name} ")
    if final.exists():
        final.unlink()
    log, cpu = batch_with_fallback(folder, name, text, final)
    if not final.exists():
        raise RunError(f"ngspice wrote no data for {folder / name}.sp")
    table = read_table(final, columns)
    RUNS.append((table["time"][-1], cpu))
    return table, log


def whole_deck(deck, header, netlist, parameters, method=METHOD):
    """A plain whole-circuit deck made to run as the deck builder's runs do: the corner's header and the merged
    netlist in place of its one CORE_INCLUDE line, the method added to its one .option line, $ROOT resolved, and
    the swept parameters set last, after the deck's own defaults."""
    header_text = Path(header).read_text()
    lines = deck.splitlines()
    cores = [index for index, line in enumerate(lines) if line.strip() == CORE_INCLUDE]
    options = [index for index, line in enumerate(lines) if line.lower().startswith(".option")]
    ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".end"]
    if len(cores) != 1 or len(options) != 1 or len(ends) != 1 or ends[0] != len(lines) - 1:
        raise RunError(f"a whole-circuit deck needs one '{CORE_INCLUDE}' line, one .option line and a final .end")
    if "method" in lines[options[0]].lower():
        raise RunError(f"the deck sets its own integration method: {lines[options[0]]}")
    if method not in (METHOD, FALLBACK):
        raise RunError(f"integration method {method} is neither {METHOD} nor {FALLBACK}")
    lines[options[0]] += f" method={method}"
    lines[cores[0]] = f"{header_text.rstrip()}\n.include {transient_netlist(header_text, netlist)}"
    lines[-1:] = [f".param {name}={value}" for name, value in parameters.items()] + [".end"]
    return "\n".join(lines).replace("$ROOT", str(ROOT)) + "\n"


def printed_time(log, name="simulated_us"):
    """The one 'simulated_us = N' line that a whole-circuit deck echoes, in seconds."""
    found = re.findall(rf"^\s*{name}\s*=\s*(\S+)\s*$", log, re.M)
    if len(found) != 1:
        raise RunError(f"the run printed {name} {len(found)} times, expected once")
    try:
        return float(found[0]) * 1e-6
    except ValueError as error:
        raise RunError(f"{name} is not a number: {found[0]}") from error


def run_deck(folder, name, text):
    """One run of a whole-circuit deck that prints its own figures and simulated_us; its log."""
    log, cpu = batch_with_fallback(folder, name, text)
    RUNS.append((printed_time(log), cpu))
    return log


def cost_lines(started):
    """The bench's CPU time, and its whole-circuit runs' simulated time and ngspice CPU time, as printed figures."""
    simulated = sum(stop for stop, _ in RUNS)
    whole = sum(seconds for _, seconds in RUNS)
    return [f"cpu_s = {cpu_seconds() - started:.4g}",
            f"whole_runs = {len(RUNS)}",
            f"whole_simulated_us = {1e6 * simulated:.4g}",
            f"whole_cpu_s = {whole:.4g}",
            f"whole_fallbacks = {len(FALLBACKS)}",
            f"whole_fallback_cpu_s = {sum(FALLBACKS):.4g}"]


def read_table(path, columns=COLUMNS):
    lines = Path(path).read_text().splitlines()
    if not lines:
        raise measure.MeasureError(f"{path} is empty")
    names = lines[0].split()
    if names != list(columns):
        raise measure.MeasureError(f"{path} has columns {names}, expected {list(columns)}")
    columns = [[] for _ in names]
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise measure.MeasureError(f"{path} line {number} has {len(fields)} fields, expected {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise measure.MeasureError(f"{path} line {number} is not numeric") from error
        for column, value in zip(columns, values):
            column.append(value)
    if len(columns[0]) < 2:
        raise measure.MeasureError(f"{path} holds fewer than two samples")
    return dict(zip(names, columns))


def level_peaks(table, levels):
    rails, peaks = [], []
    for level in levels:
        rails.append(measure.time_average(table["time"], table["vrail"], level.start, level.stop))
        peaks.append(measure.carrier_peak(table["time"], table["vpri"], level.start, level.stop))
    return rails, peaks


def find_crossing(folder, name, rails, code, temperature=None, dwell=DWELL, first=FIRST_DWELL):
    """One whole-circuit run over the rail levels; the crossing of the set-point peak and the data behind it."""
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    text, levels = deck(header, netlist, rails, code, temperature, dwell, first)
    table = run(folder, name, text)[0]
    measured_rails, peaks = level_peaks(table, levels)
    crossing = measure.crossing_rail(measured_rails, peaks, TARGET_PEAK)
    return crossing, measured_rails, peaks, table, levels


def settling(table, levels, band=SETTLE_BAND):
    """Settling of the first level from the run's start, and the slowest of the later levels from their steps:
    the time until every half-period lies within band of the level's peak over its window. The first level
    counts from no earlier than the carrier's first zero crossing, as the legs rest until the clock watch
    releases them."""
    times, vpri = table["time"], table["vpri"]
    settled, begin = [], 0.0
    for level in levels:
        late, _ = measure.settle_time(times, vpri, begin, level.stop, level.start, band)
        if not settled:
            late = max(late, measure.first_crossing(times, vpri, begin, level.stop))
        settled.append(late - begin)
        begin = level.stop
    if len(settled) < 2:
        raise RunError("settling needs a first level and at least one step")
    return settled[0], max(settled[1:])


def cpu_seconds():
    """CPU time of this process and the ngspice runs it waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
