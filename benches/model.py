"""Model bench: block runs at -40, 27 and 125 C feed the loop model, and one whole-circuit run at code 16 through the
model's predicted crossing gives the transistors' transfer gain at the corner."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import ovem_model as model
from ovembench import blocks, circuit

AROUND_PCT = [-1, 0, 1]
SIDES = {-40.0: "cold", 125.0: "hot"}


def tag(temperature):
    return f"{temperature:g}".replace("-", "m")


def core_blocks(folder, temperature, code, corner=False):
    return blocks.core_run(folder, f"core_{tag(temperature)}_code{code}", temperature, code, corner=corner)


def report(figures, code):
    items = " ".join(f"{name}={getattr(figures, name)!r}" for name in model.NAMES)
    print(f"blocks at {figures.temperature:g} C, code {code}: {items}")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    corner = float(os.environ["SIGNOFF_TEMP"])
    started = circuit.cpu_seconds()
    temperatures = sorted(set(model.TEMPERATURES) | {corner})

    # core and modulator at code 16
    cores = {temperature: core_blocks(folder, temperature, model.CENTRE_CODE) for temperature in temperatures}
    modulators = {}
    for temperature in temperatures:
        figures, extra = cores[temperature]
        span = model.vea_per_rail(figures["alpha"], figures["gain"], figures["line"]) * blocks.STEP * figures["rail"]
        # the corner's gains are read on a quadratic, the other temperatures' targets on a line
        count = 3 if temperature == corner else 2
        levels = blocks.modulator_levels(figures["vea"], extra["vamp"], span, count)
        readings = blocks.modulator_run(folder, f"modulator_{tag(temperature)}", temperature, levels,
                                        extra["nbias"], extra["vref"])
        for level, (vea, vamp, peak) in zip(levels, readings):
            print(f"modulator {temperature:g} C: vea {vea:.4f} V vamp {vamp:.4f} V peak {peak:.4f} V, "
                  f"{1e3 * (level - vea):.2f} uA drawn from vea")
        modulators[temperature] = blocks.modulator_figures(readings, span)
    centred = {temperature: model.blocks({"temperature": temperature, **cores[temperature][0],
                                          **modulators[temperature]})
               for temperature in temperatures}

    # code from the 27 C crossing, then the core again at that code
    untrimmed = model.crossing(centred[model.TRIM_TEMPERATURE]) / model.SET_POINT - 1
    code = model.trim_code(untrimmed)
    trimmed = centred
    if code != model.CENTRE_CODE:
        trimmed = {temperature: model.blocks({"temperature": temperature,
                                              **core_blocks(folder, temperature, code)[0],
                                              **modulators[temperature]})
                   for temperature in temperatures}
    terms, signed = model.budget(trimmed)
    for temperature in temperatures:
        report(centred[temperature], model.CENTRE_CODE)
        if code != model.CENTRE_CODE:
            report(trimmed[temperature], code)

    # the corner's core again with the rail at its crossing, so that the secants straddle the crossing as the
    # transistors' do; a few tenths of a percent away the clamp can already draw on VEA
    estimate = round(model.crossing(centred[corner]), 4)
    core, own = blocks.core_run(folder, f"core_{tag(corner)}_code{model.CENTRE_CODE}_crossing", corner,
                                model.CENTRE_CODE, estimate, corner=True)
    figures = model.blocks({"temperature": corner, **core, **modulators[corner]})

    # transistors through the predicted crossing
    predicted = model.crossing(figures)
    modelled = model.transfer_gain(figures)
    crossing, rails, peaks, _, _ = circuit.find_crossing(folder, "whole", circuit.rails(predicted, AROUND_PCT),
                                                         model.CENTRE_CODE)
    below, above = AROUND_PCT.index(-1), AROUND_PCT.index(1)
    measured = (peaks[above] - peaks[below]) / (rails[above] - rails[below])

    # noise at the corner, code 16
    noise = model.rail_noise(own["noise_vrefi"], figures.alpha * own["noise_quiet"], figures)

    for rail, peak in zip(rails, peaks):
        print(f"whole circuit: rail {rail:.4f} V peak {peak:.4f} V")
    print(f"noise figures are estimates from .noise over {blocks.NOISE_BAND[0]:g} Hz to "
          f"{blocks.NOISE_BAND[1]:g} Hz, because ngspice has no periodic noise analysis")
    lines = {
        "gain_error_pct": 100 * abs(modelled - measured) / measured,
        "model_gain_vv": modelled,
        "transistor_gain_vv": measured,
        "model_crossing_v": predicted,
        "core_rail_v": figures.rail,
        "crossing_v": crossing,
        "alpha": figures.alpha,
        "closed_gain": figures.gain,
        "line_vv": figures.line,
        "follower_gain": figures.follower,
        "leg_gain": figures.leg,
        "core_slope": model.core_slope(figures),
        "rail_slope": own["rail_slope"],
        "network_ratio": figures.network,
        "loop_gain_dc": figures.loop,
        "open_gain": model.open_gain(figures),
        "offset_uv": 1e6 * figures.offset,
        "vrefi_v": figures.vrefi,
        "vea_target_v": figures.vea_target,
        "vamp_target_v": figures.vamp_target,
        "untrimmed_27c_pct": 100 * untrimmed,
        "code": code,
        "temperature_c": corner,
        "clamp_vamp_v": own["clamp_vamp"],
        "setpoint_error_pct": 100 * (model.crossing(trimmed[corner]) / model.SET_POINT - 1),
    }
    for name in model.BUDGET + ["sum"]:
        lines[f"budget_{name}_pct"] = 100 * terms[name]
    for temperature, moved in signed.items():
        for name, value in moved.items():
            lines[f"shift_{name}_{SIDES[temperature]}_pct"] = 100 * value
    for name, value in noise.items():
        lines[f"noise_est_{name}_uv"] = 1e6 * value
    lines["noise_est_sense_uv"] = 1e6 * own["noise_sense"]
    lines["noise_est_vrefi_uv"] = 1e6 * own["noise_vrefi"]
    for name, value in lines.items():
        print(f"{name} = {value:.6g}")
    for line in circuit.cost_lines(started):
        print(line)


if __name__ == "__main__":
    main()
