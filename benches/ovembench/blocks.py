"""Block runs for the loop model: the core's operating points, open loop and noise, and the modulator's gains."""
import math
import os
import re
from pathlib import Path

from . import circuit, measure

# rail step of the secants, a fraction, as the carrier bench's 1%
STEP = 0.01
NOISE_BAND = (10, 100e3)
MODULATOR_FIRST = 4e-6
MODULATOR_DWELL = 3.2e-6
MODULATOR_COLUMNS = ["time", "vpri", "vamp", "veain"]
PRINTED = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*(\S+)\s*$", re.I | re.M)
# ngspice's note when every stepping method failed and a transient run stands in for the operating point;
# its stderr lands anywhere in the log
TRANSIENT_OP = re.compile(r"transient op started", re.I)

# design leg gain, used only to centre the modulator's levels
LEG_DESIGN = 0.97


class BlockError(RuntimeError):
    pass


def header_at(header, temperature):
    text = Path(header).read_text()
    text, count = re.subn(r"(?im)^\.temp\s+\S+", f".temp {temperature:g}", text)
    if count != 1:
        raise BlockError(f"{header} has {count} .temp lines, so the run's temperature can't be set")
    return text


def trim_lines(code, high):
    return "\n".join(f"Rtrim{bit} {high if value else '0'} trim{bit} 1k"
                     for bit, value in enumerate(circuit.code_bits(code)))


def solved(log, name):
    """The log, or BlockError when its operating point came from ngspice's transient fallback, which leaves the
    reference-good timer part of the way up and the reference short of its final value."""
    if TRANSIENT_OP.search(log):
        raise BlockError(f"{name}: the operating point failed and ngspice fell back on a transient one")
    return log


def run_deck(folder, name, text):
    """One ngspice batch run in folder, again with gear if a trapezoidal run stops on its time step; its log, or
    BlockError when ngspice fails, reports an error or falls back on a transient operating point."""
    try:
        log = circuit.batch_with_fallback(folder, name, text)[0]
    except circuit.RunError as error:
        raise BlockError(str(error)) from error
    return solved(log, name)


def read_printed(log, names):
    """Values that ngspice's print wrote as 'name = number', each exactly once."""
    found = {}
    for match in PRINTED.finditer(log):
        name, text = match.group(1).lower(), match.group(2)
        if name not in names:
            continue
        if name in found:
            raise BlockError(f"{name} is printed more than once")
        try:
            value = float(text)
        except ValueError as error:
            raise BlockError(f"{name} = {text} is not a number") from error
        if not math.isfinite(value):
            raise BlockError(f"{name} = {text} is not a finite number")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise BlockError(f"the log has no value for {', '.join(missing)}")
    return found


# core

CORE_NODES = {"sense": "sense", "vdd": "vdd", "vrefi": "xcore.vrefi", "inp": "xcore.inp", "inn": "xcore.inn",
              "vea": "vea"}
CORNER_NAMES = ["noise_vrefi", "noise_vea", "noise_sense", "noise_quiet", "clamp_vamp", "clamp_vea"]
HIGH_RAIL = 3.6
SET_NODES = {"vbg": "xcore.vbg", "nbias": "nbias", "vref": "vref", "vamp": "xmodulator.vamp"}

# points of the sweep as (SENSE, VDD) steps: the set point, SENSE stepped, VDD stepped, both stepped
CORE_POINTS = {"set": (0, 0), "senselo": (-1, 0), "sensehi": (1, 0), "supplylo": (0, -1), "supplyhi": (0, 1),
               "raillo": (-1, -1), "railhi": (1, 1)}


def core_names(corner):
    names = [f"{label}_{node}" for label in CORE_POINTS for node in CORE_NODES]
    names += [f"set_{node}" for node in SET_NODES] + ["open_loop", "open_network"]
    return names + (CORNER_NAMES if corner else [])


def core_deck(header, netlist, temperature, code, rail=circuit.SET_POINT, corner=False):
    """ovem_core with SENSE and VDD driven and VEA loaded by the modulator as in ovem: operating points and the
    open loop, and for the corner's own run the noise and the clamp's level on a high rail."""
    low, high, step = rail * (1 - STEP), rail * (1 + STEP), rail * STEP
    control = ["set num_threads=1", "option numdgt=12",
               f"dc vsense {low:.6f} {high:.6f} {step:.6f} vsupply {low:.6f} {high:.6f} {step:.6f}"]
    # SENSE is the inner sweep
    for label, (sense, supply) in CORE_POINTS.items():
        index = 3 * (supply + 1) + sense + 1
        nodes = CORE_NODES | (SET_NODES if label == "set" else {})
        control += [f"let {label}_{name} = v({node})[{index}]" for name, node in nodes.items()]
        control.append("print " + " ".join(f"{label}_{name}" for name in nodes))
    control += ["ac dec 1 1m 10m",
                "let loopgain = -real(v(vea) / v(fb))",
                "let ratio = real(v(xcore.inn) / v(fb))",
                "let open_loop = loopgain[0]",
                "let open_network = ratio[0]",
                "print open_loop open_network"]
    if corner:
        band = f"dec 20 {NOISE_BAND[0]:g} {NOISE_BAND[1]:g}"
        control += ["alter lopen = 1e-9", "alter copen = 1e-18",
                    "alter @vsense[acmag] = 1", "alter @vdrive[acmag] = 0",
                    f"noise v(xcore.vrefi) vsense {band}",
                    "let noise_vrefi = onoise_total",
                    "print noise_vrefi",
                    f"noise v(vea) vsense {band}",
                    "let noise_vea = onoise_total",
                    "let noise_sense = inoise_total",
                    "print noise_vea noise_sense",
                    "alter cquiet = 1",
                    f"noise v(vea) vsense {band}",
                    "let noise_quiet = inoise_total",
                    "print noise_quiet",
                    f"alter vsense dc = {HIGH_RAIL:.6f}", f"alter vsupply dc = {HIGH_RAIL:.6f}",
                    "op",
                    "let clamp_vamp = v(xmodulator.vamp)",
                    "let clamp_vea = v(vea)",
                    "print clamp_vamp clamp_vea"]
    control = "\n".join(control)
    return f"""ovem core operating points, open loop and noise for the loop model
{header_at(header, temperature)}
.include {netlist}

* the direct newton step fails in the noise runs once the loop is altered, so every operating point
* starts with gmin stepping
.option noopiter

* rail without source resistance, so that the open loop's large ac swing does not move the supply
Vsupply vdd 0 {rail:.6f}
Vsense sense 0 {rail:.6f}
{trim_lines(code, 'vdd')}

Xcore vdd 0 sense trim0 trim1 trim2 trim3 trim4 vref vea fb nbias rgood ovem_core

* loop closed at dc through the inductor and opened above a few uHz, so the ac run reads the open loop
* at the closed loop's operating point
Lopen vea fb 1e12
Copen drive fb 1
Vdrive drive 0 dc 0 ac 1

* held at ac ground for the amplifier's own noise, so that the reference's noise is left out
Cquiet xcore.vrefi 0 1e-18

* pin load and the modulator in one phase, the resistor for the primary's mean load at the set point
Rvref vref 0 1meg
Cvref vref 0 50p
Vph1 ph1 0 {rail:.6f}
Vph2 ph2 0 0
Vrest rest 0 0
Xmodulator vdd 0 vea vref nbias ph1 ph2 rest outp outn ovem_modulator
Rprimary outp outn 2.7k

* wire-load estimates
Cwvea vea 0 20f
Cwnbias nbias 0 30f

.control
{control}
.endc
.end
"""


def core_figures(values, rail=circuit.SET_POINT, corner=False):
    """Core figures from the printed sweep, open loop and set point; V and V/V."""
    def value(name):
        if name not in values:
            raise BlockError(f"core figure {name} was not read")
        return values[name]

    for label, (sense, supply) in CORE_POINTS.items():
        for node, step in (("sense", sense), ("vdd", supply)):
            if abs(value(f"{label}_{node}") - rail * (1 + step * STEP)) > 1e-6:
                raise BlockError(f"{label}_{node} is {value(f'{label}_{node}'):g} V, not the swept "
                                 f"{rail * (1 + step * STEP):g} V")

    def slope(node, low, high, source):
        return (value(f"{high}_{node}") - value(f"{low}_{node}")) / \
            (value(f"{high}_{source}") - value(f"{low}_{source}"))

    alpha = slope("inp", "senselo", "sensehi", "sense")
    if not alpha > 0:
        raise BlockError(f"divider ratio {alpha:g} is not positive")
    figures = {
        "rail": rail,
        "alpha": alpha,
        "gain": slope("vea", "senselo", "sensehi", "sense") / alpha,
        "line": slope("vrefi", "supplylo", "supplyhi", "vdd"),
        "network": value("open_network"),
        "loop": value("open_loop"),
        "offset": value("set_inp") - value("set_inn"),
        "vrefi": value("set_vrefi"),
        "vea": value("set_vea"),
    }
    extra = {
        "rail_slope": slope("vea", "raillo", "railhi", "vdd"),
        "nbias": value("set_nbias"),
        "vref": value("set_vref"),
        "vbg": value("set_vbg"),
        "vamp": value("set_vamp"),
    }
    if corner:
        extra |= {name: value(name) for name in CORNER_NAMES}
    return figures, extra


def core_run(folder, name, temperature, code, rail=circuit.SET_POINT, corner=False):
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    log = run_deck(folder, name, core_deck(header, netlist, temperature, code, rail, corner))
    values = read_printed(log, core_names(corner))
    return core_figures(values, rail, corner)


# modulator

def modulator_levels(vea, vamp, span, count=3, target=circuit.TARGET_PEAK):
    """Two levels 2 span apart, or three span apart, centred where the core run's gate-source voltage (VEA less
    VAMP) and the design leg gain put the target peak."""
    centre = vea - vamp + target / LEG_DESIGN
    if count == 2:
        return [centre - span, centre + span]
    if count == 3:
        return [centre - span, centre, centre + span]
    raise BlockError(f"{count} modulator levels asked for, two or three run")


def vea_programme(levels):
    """VEA steps: the carrier runs by about 1 us and settles within a period of a step, so the dwells are short."""
    points = [(0.0, levels[0])]
    time = MODULATOR_FIRST
    windows = [circuit.Level(levels[0], time - circuit.MEASURE, time)]
    for level in levels[1:]:
        points += [(time, points[-1][1]), (time + circuit.EDGE, level)]
        time += MODULATOR_DWELL
        windows.append(circuit.Level(level, time - circuit.MEASURE, time))
    points.append((time, levels[-1]))
    return points, windows


def modulator_deck(header, netlist, temperature, levels, nbias, vref, rail=circuit.SET_POINT):
    points, windows = vea_programme(levels)
    stop = windows[-1].stop
    programme = " ".join(f"{time:.4e} {value:.5f}" for time, value in points)
    return f"""ovem modulator on the bench transformer, VEA stepped, for the loop model
{header_at(header, temperature)}
.include {netlist}
.include {circuit.ROOT}/benches/transformer.sp

* the direct newton step from zero ends in nan at ss_cold and spoils the later steps, so the
* operating point starts with gmin stepping; trapezoidal, as the whole-circuit runs
.option noopiter method={circuit.METHOD}

Vsupply vdd 0 {rail:.6f}

* 4 mhz clock from the rail through 100 ohm, from 0.3 us as in the whole-circuit runs; from 5 ns the
* run stopped at ff and -40 C with 'timestep too small' on clk while RGOOD rose
Vunit unit 0 pulse(0 1 0.3u 2n 2n 123n 250n)
Bclock clocksource 0 v=v(vdd)*v(unit)
Rclock clocksource clk 100

* reference good with a 2 ns edge, as the reference-good detector's output gives it; a 200 ns ramp
* stopped the run at tt and -40 C with 'timestep too small' on clk
Vrgood rgoodsource 0 pwl(0 0 0.4u 0 0.402u {rail:.6f})
Rrgood rgoodsource rgood 10k

* bias and reference pin held at the core's operating point at this temperature
Vnbias nbias 0 {nbias:.6f}
Vreference referencesource 0 {vref:.6f}
Rreference referencesource vref 20k

* error voltage through 1 kOhm
Vea easource 0 pwl({programme})
Rea easource vea 1k

Xdivider vdd 0 clk rest q qb ovem_divider
Xsplitter vdd 0 q ph1 ph2 ovem_splitter
Xwatch vdd 0 clk rgood rest ovem_clockwatch
Xmodulator vdd 0 vea vref nbias ph1 ph2 rest outp outn ovem_modulator
Xtransformer outp outn secp secn bench_transformer

* wire-load estimates
Cwq q 0 5f
Cwqb qb 0 5f
Cwph1 ph1 0 10f
Cwph2 ph2 0 10f
Cwrest rest 0 10f
Cwvea vea 0 20f

.control
set num_threads=1
option reltol=1e-4
save v(outp) v(outn) v(xmodulator.vamp) v(vea)
* the modulator bench's 10 ns step limit; with 5 ns the clock's first edges stopped at -40 C with 'timestep too small'
tran 2n {stop:.4e} 0 10n
let vpri = v(outp) - v(outn)
let vamp = v(xmodulator.vamp)
let veain = v(vea)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata modulator_run.txt vpri vamp veain
.endc
.end
""", windows


def plateau_average(times, values, vpri, start, stop, hysteresis=0.05):
    """Mean of values over the last 40% of each whole half-period of vpri in the window, as the peak is read."""
    crossings = [crossing for crossing in measure.zero_crossings(times, vpri, hysteresis)
                 if start <= crossing[0] <= stop]
    if len(crossings) < 2:
        raise measure.MeasureError(f"no whole half-period between {start:g} and {stop:g} s")
    levels = [measure.time_average(times, values, begin + 0.6 * (end - begin), end)
              for (begin, _), (end, _) in zip(crossings, crossings[1:])]
    return sum(levels) / len(levels)


def level_readings(table, windows):
    """(VEA, VAMP, carrier peak) of each level."""
    times = table["time"]
    readings = []
    for window in windows:
        vea = measure.time_average(times, table["vea"], window.start, window.stop)
        vamp = plateau_average(times, table["vamp"], table["vpri"], window.start, window.stop)
        peak = measure.carrier_peak(times, table["vpri"], window.start, window.stop)
        readings.append((vea, vamp, peak))
    return readings


def _through(xs, ys, x):
    """The polynomial through every point, a line through two and a quadratic through three."""
    total = 0.0
    for i, (xi, yi) in enumerate(zip(xs, ys)):
        term = yi
        for j, xj in enumerate(xs):
            if j != i:
                term *= (x - xj) / (xi - xj)
        total += term
    return total


def modulator_figures(readings, span, target=circuit.TARGET_PEAK, reach=0.15):
    """Follower and leg gains as secants over VEA +/- span around the VEA that gives target, and that VEA's VAMP.

    VAMP and the peak are interpolated through two or three levels by a line or a quadratic; the secant may
    reach at most reach volts past the outer levels."""
    if len(readings) not in (2, 3):
        raise BlockError(f"{len(readings)} modulator levels, two or three needed")
    readings = sorted(readings)
    veas = [reading[0] for reading in readings]
    vamps = [reading[1] for reading in readings]
    peaks = [reading[2] for reading in readings]
    if len(set(veas)) != len(veas):
        raise BlockError("two modulator levels have the same VEA")
    if any(not later > earlier for earlier, later in zip(peaks, peaks[1:])):
        raise BlockError(f"carrier peaks {peaks} do not rise with VEA")
    if not peaks[0] <= target <= peaks[-1]:
        raise BlockError(f"carrier peaks {peaks[0]:.4f} to {peaks[-1]:.4f} V do not bracket {target:g} V")
    low, high = veas[0], veas[-1]
    for _ in range(100):
        middle = (low + high) / 2
        if _through(veas, peaks, middle) < target:
            low = middle
        else:
            high = middle
    vea = (low + high) / 2
    if not (span > 0 and veas[0] - reach <= vea - span and vea + span <= veas[-1] + reach):
        raise BlockError(f"VEA {vea:.4f} +/- {span:.4f} V reaches too far past the levels {veas[0]:.4f} to "
                         f"{veas[-1]:.4f} V")
    vamp_low, vamp_high = (_through(veas, vamps, vea + sign * span) for sign in (-1, 1))
    peak_low, peak_high = (_through(veas, peaks, vea + sign * span) for sign in (-1, 1))
    if not vamp_high > vamp_low:
        raise BlockError("VAMP does not rise with VEA")
    return {
        "follower": (vamp_high - vamp_low) / (2 * span),
        "leg": (peak_high - peak_low) / (vamp_high - vamp_low),
        "vea_target": vea,
        "vamp_target": _through(veas, vamps, vea),
    }


def modulator_run(folder, name, temperature, levels, nbias, vref, rail=circuit.SET_POINT):
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    text, windows = modulator_deck(header, netlist, temperature, levels, nbias, vref, rail)
    output = Path(folder) / "modulator_run.txt"
    if output.exists():
        output.unlink()
    run_deck(folder, name, text)
    if not output.exists():
        raise BlockError(f"ngspice wrote no data for {name}")
    final = Path(folder) / f"{name}.txt"
    output.replace(final)
    table = circuit.read_table(final, MODULATOR_COLUMNS)
    table["vea"] = table.pop("veain")
    return level_readings(table, windows)
