"""Loop model of OVEM: transfer gain, set-point error after the 27 C trim and rail-referred noise, from block figures."""
import math
from dataclasses import dataclass, fields, replace

SET_POINT = 3.3
TARGET_PEAK = 0.7
TRIM_STEP = 0.0025
CENTRE_CODE = 16
TEMPERATURES = (-40.0, 27.0, 125.0)
TRIM_TEMPERATURE = 27.0


class ModelError(ValueError):
    pass


@dataclass(frozen=True)
class Blocks:
    """Block figures at one temperature, core at one trim code, taken with SENSE and VDD at rail."""
    temperature: float
    rail: float
    alpha: float  # divider ratio, SENSE to INP
    gain: float  # closed-loop gain G, VEA per volt of INP
    line: float  # S, VREFI per volt of VDD
    network: float  # beta = 1 / (1 + Rf/R1), INN per volt of FB
    loop: float  # loop gain at dc
    offset: float  # INP - INN in the closed loop
    vrefi: float
    vea: float  # closed-loop VEA at rail
    follower: float  # A_f, VAMP per volt of VEA
    leg: float  # A_l, carrier peak per volt of VAMP
    vea_target: float  # VEA for a 0.7 V peak
    vamp_target: float  # VAMP for a 0.7 V peak

    def __post_init__(self):
        for field in fields(self):
            value = getattr(self, field.name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ModelError(f"block figure {field.name} is {value!r}, not a finite number")
        for name in ("rail", "alpha", "gain", "network", "loop", "vrefi", "follower", "leg"):
            if not getattr(self, name) > 0:
                raise ModelError(f"block figure {name} must be positive, not {getattr(self, name)!r}")


NAMES = [field.name for field in fields(Blocks)]


def blocks(figures):
    """Blocks from a mapping of figure names to numbers; a missing, extra or non-numeric figure raises."""
    missing = [name for name in NAMES if name not in figures]
    if missing:
        raise ModelError(f"block figures missing: {', '.join(missing)}")
    extra = sorted(set(figures) - set(NAMES))
    if extra:
        raise ModelError(f"unknown block figures: {', '.join(extra)}")
    return Blocks(**{name: figures[name] for name in NAMES})


# transfer gain

def vea_per_rail(alpha, gain, line):
    """VEA per volt of rail, with the rail as both SENSE and VDD: alpha G - (G - 1) S."""
    return alpha * gain - (gain - 1) * line


def core_slope(b):
    return vea_per_rail(b.alpha, b.gain, b.line)


def transfer_gain(b):
    """G_t = (alpha G - (G - 1) S) A_f A_l."""
    return core_slope(b) * b.follower * b.leg


def carrier_peak(b, rail):
    """Carrier peak at a rail near the crossing, on the transfer gain's straight line."""
    return TARGET_PEAK + transfer_gain(b) * (rail - crossing(b))


# set point

def open_gain(b):
    """The amplifier's DC open-loop gain, the loop gain over the network's feedback ratio."""
    return b.loop / b.network


def crossing(b, vea_target=None, supply=None):
    """Rail at which the carrier peak is 0.7 V, with VDD joined to SENSE or held at supply.

    INP = INN + Vd and INN = VREFI + beta (VEA - VREFI) hold in the closed loop, with INP = alpha SENSE and
    VREFI moving by S per volt of VDD. Vd is the offset read at VEA, moved by the finite gain to the VEA that
    gives 0.7 V."""
    target = b.vea_target if vea_target is None else vea_target
    difference = b.offset + (target - b.vea) / open_gain(b)
    if supply is None:
        reference = (1 - b.network) * (b.vrefi - b.line * b.rail)
        return (reference + b.network * target + difference) / (b.alpha - (1 - b.network) * b.line)
    reference = (1 - b.network) * (b.vrefi + b.line * (supply - b.rail))
    return (reference + b.network * target + difference) / b.alpha


def trim_code(error, code=CENTRE_CODE):
    """Code that brings a crossing error (a fraction of the set point) nearest zero, one step a code."""
    return min(31, max(0, code - round(error / TRIM_STEP)))


TERMS = {
    "reference": ("vrefi", "line"),
    "amplifier": ("offset", "loop", "vea"),
    "network": ("alpha", "network"),
}


def _replaced(b, other, names):
    return Blocks(**{name: getattr(other if name in names else b, name) for name in NAMES})


def shifts(trimmed, other):
    """Relative move of the crossing from trimmed (27 C) to other (another temperature), term by term.

    Each term takes its own figures from other and the rest from trimmed. The follower term moves VEA by the
    change of the follower's gate-source voltage at 0.7 V, and the leg term by the change of the VAMP that
    gives 0.7 V."""
    base = crossing(trimmed)
    moved = {name: crossing(_replaced(trimmed, other, names)) / base - 1 for name, names in TERMS.items()}
    gate_source = (other.vea_target - other.vamp_target) - (trimmed.vea_target - trimmed.vamp_target)
    moved["follower"] = crossing(trimmed, trimmed.vea_target + gate_source) / base - 1
    moved["leg"] = crossing(trimmed, trimmed.vea_target + other.vamp_target - trimmed.vamp_target) / base - 1
    return moved


def half_step(b):
    """Crossing move for half a trim step of VREF."""
    return crossing(replace(b, vrefi=b.vrefi * (1 + TRIM_STEP / 2))) / crossing(b) - 1


BUDGET = ["trim", "reference", "amplifier", "network", "follower", "leg"]


def budget(by_temperature):
    """Set-point error after the 27 C trim: each term's worst magnitude over the temperatures, and their sum.

    by_temperature maps each of -40, 27 and 125 C to Blocks with the core at the chosen code."""
    missing = [temperature for temperature in TEMPERATURES if temperature not in by_temperature]
    if missing:
        raise ModelError(f"block figures missing at {', '.join(f'{t:g} C' for t in missing)}")
    trimmed = by_temperature[TRIM_TEMPERATURE]
    signed = {temperature: shifts(trimmed, by_temperature[temperature])
              for temperature in TEMPERATURES if temperature != TRIM_TEMPERATURE}
    terms = {"trim": abs(half_step(trimmed))}
    for name in BUDGET[1:]:
        terms[name] = max(abs(moved[name]) for moved in signed.values())
    terms["sum"] = sum(terms[name] for name in BUDGET)
    return terms, signed


def interpolate(by_temperature, temperature):
    """Blocks at temperature, each figure on the quadratic through three temperatures' figures."""
    if len(by_temperature) != 3:
        raise ModelError(f"figures at {len(by_temperature)} temperatures, three needed")
    points = sorted(by_temperature.items())
    if not points[0][0] <= temperature <= points[-1][0]:
        raise ModelError(f"{temperature:g} C lies outside {points[0][0]:g} to {points[-1][0]:g} C")
    values = {}
    for name in NAMES:
        total = 0.0
        for i, (ti, bi) in enumerate(points):
            weight = 1.0
            for j, (tj, _) in enumerate(points):
                if j != i:
                    weight *= (temperature - tj) / (ti - tj)
            total += weight * getattr(bi, name)
        values[name] = total
    values["temperature"] = float(temperature)
    return Blocks(**values)


# noise

def rail_noise(reference, amplifier, b):
    """Rail-referred noise terms from the VREFI noise and the amplifier's input-referred noise at INP.

    Both are estimates from .noise, because ngspice has no periodic noise analysis; any unit, rms over one
    band. VREFI reaches the crossing through (1 - beta) / alpha and an input error through 1 / alpha."""
    for name, value in (("reference", reference), ("amplifier", amplifier)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise ModelError(f"{name} noise is {value!r}, not a finite number of zero or more")
    slope = b.alpha - (1 - b.network) * b.line
    terms = {"reference": reference * (1 - b.network) / slope, "amplifier": amplifier / slope}
    terms["total"] = math.hypot(terms["reference"], terms["amplifier"])
    return terms
