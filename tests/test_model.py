import math
import sys
from dataclasses import replace
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import ovem_model as model
from ovembench import blocks, measure

CASES = Path(__file__).resolve().parent / "cases"

FIGURES = {
    "temperature": 27.0, "rail": 3.3, "alpha": 0.32, "gain": 31.0, "line": 0.002, "network": 1 / 31,
    "loop": 3000.0, "offset": 40e-6, "vrefi": 1.03, "vea": 1.6, "follower": 0.8, "leg": 0.95,
    "vea_target": 1.62, "vamp_target": 0.72,
}

# round figures: the crossing is (0.75 VREFI + 0.25 VEA*) / 0.25 = 5 V
PLAIN = model.Blocks(temperature=27.0, rail=5.0, alpha=0.25, gain=4.0, line=0.0, network=0.25, loop=1e15,
                     offset=0.0, vrefi=1.0, vea=2.0, follower=0.8, leg=0.95, vea_target=2.0, vamp_target=1.0)


def test_transfer_gain_known_answer():
    assert model.transfer_gain(model.blocks(FIGURES)) == pytest.approx((0.32 * 31 - 30 * 0.002) * 0.8 * 0.95)
    assert model.transfer_gain(model.blocks(FIGURES)) == pytest.approx(7.4936)


def test_line_sensitivity_lowers_the_gain():
    steady = model.blocks(FIGURES | {"line": 0.0})
    assert model.transfer_gain(steady) > model.transfer_gain(model.blocks(FIGURES))


def test_higher_rail_gives_a_larger_carrier():
    figures = model.blocks(FIGURES)
    crossing = model.crossing(figures)
    assert model.carrier_peak(figures, crossing) == pytest.approx(0.7)
    assert model.carrier_peak(figures, crossing + 0.033) > 0.7 > model.carrier_peak(figures, crossing - 0.033)


def test_crossing_known_answer():
    assert model.crossing(PLAIN) == pytest.approx(5.0)
    assert model.crossing(replace(PLAIN, vrefi=1.01)) == pytest.approx(5.03)
    assert model.crossing(replace(PLAIN, alpha=0.2525)) == pytest.approx(1.25 / 0.2525)
    assert model.crossing(PLAIN, vea_target=2.04) == pytest.approx(5.04)


def test_crossing_solves_the_loop_with_line_sensitivity_and_finite_gain():
    figures = model.blocks(FIGURES)
    rail = model.crossing(figures)
    gain = model.open_gain(figures)
    vrefi = figures.vrefi + figures.line * (rail - figures.rail)
    inn = vrefi + figures.network * (figures.vea_target - vrefi)
    offset = figures.offset + (figures.vea_target - figures.vea) / gain
    assert figures.alpha * rail == pytest.approx(inn + offset, abs=1e-12)


def test_crossing_follows_the_core_slope():
    figures = model.blocks(FIGURES | {"vea_target": 1.9})
    moved = model.crossing(figures) - model.crossing(model.blocks(FIGURES))
    assert moved == pytest.approx(0.28 / model.core_slope(figures), rel=2e-3)


def test_trim_code():
    assert model.trim_code(0.005) == 14
    assert model.trim_code(-0.003) == 17
    assert model.trim_code(0.0011) == 16
    assert model.trim_code(0.2) == 0
    assert model.trim_code(-0.2) == 31


def budget_blocks():
    cold = replace(PLAIN, temperature=-40.0, vrefi=0.99, vea_target=2.06, vamp_target=1.02, offset=-0.0005)
    hot = replace(PLAIN, temperature=125.0, vrefi=1.005, vea_target=1.95, alpha=0.2525, offset=0.001)
    return {-40.0: cold, 27.0: PLAIN, 125.0: hot}


def test_budget_known_answer():
    terms, signed = model.budget(budget_blocks())
    assert 100 * terms["trim"] == pytest.approx(0.075)
    assert 100 * signed[-40.0]["reference"] == pytest.approx(-0.6)
    assert 100 * signed[125.0]["reference"] == pytest.approx(0.3)
    assert 100 * signed[-40.0]["follower"] == pytest.approx(0.8)
    assert 100 * signed[125.0]["follower"] == pytest.approx(-1.0)
    assert 100 * signed[-40.0]["leg"] == pytest.approx(0.4)
    assert 100 * signed[125.0]["leg"] == pytest.approx(0.0, abs=1e-12)
    assert 100 * signed[125.0]["network"] == pytest.approx(100 * (0.25 / 0.2525 - 1))
    assert 100 * signed[-40.0]["amplifier"] == pytest.approx(-0.04)
    expected = {"trim": 0.075, "reference": 0.6, "amplifier": 0.08, "network": 100 * (1 - 0.25 / 0.2525),
                "follower": 1.0, "leg": 0.4}
    for name, value in expected.items():
        assert 100 * terms[name] == pytest.approx(value), name
    assert 100 * terms["sum"] == pytest.approx(sum(expected.values()))


def test_budget_takes_the_worst_side_in_either_order():
    by_temperature = budget_blocks()
    swapped = {-40.0: replace(by_temperature[125.0], temperature=-40.0), 27.0: PLAIN,
               125.0: replace(by_temperature[-40.0], temperature=125.0)}
    assert model.budget(swapped)[0] == pytest.approx(model.budget(by_temperature)[0])


def test_budget_needs_every_temperature():
    by_temperature = budget_blocks()
    del by_temperature[125.0]
    with pytest.raises(model.ModelError):
        model.budget(by_temperature)


def test_missing_or_garbled_figure_fails():
    with pytest.raises(model.ModelError):
        model.blocks({name: value for name, value in FIGURES.items() if name != "leg"})
    for garbled in ("0.95", None, float("nan"), math.inf, True):
        with pytest.raises(model.ModelError):
            model.blocks(FIGURES | {"leg": garbled})
    with pytest.raises(model.ModelError):
        model.blocks(FIGURES | {"legs": 0.95})
    with pytest.raises(model.ModelError):
        model.blocks(FIGURES | {"alpha": -0.32})


def test_rail_noise_known_answer():
    figures = model.blocks(FIGURES | {"line": 0.0, "alpha": 0.3})
    terms = model.rail_noise(60e-6, 30e-6, figures)
    assert terms["reference"] == pytest.approx(60e-6 * 30 / 31 / 0.3)
    assert terms["amplifier"] == pytest.approx(100e-6)
    assert terms["total"] == pytest.approx(math.hypot(60e-6 * 30 / 31 / 0.3, 100e-6))
    for garbled in (-1e-6, float("nan"), "60e-6"):
        with pytest.raises(model.ModelError):
            model.rail_noise(garbled, 30e-6, figures)


# readers of the block runs

def test_core_log_reads():
    log = (CASES / "model_core_tt.log").read_text()
    values = blocks.read_printed(log, blocks.core_names(corner=True))
    figures, extra = blocks.core_figures(values, corner=True)
    assert figures["alpha"] == pytest.approx((1.062144821689 - 1.041112324788) / 0.066)
    assert figures["gain"] == pytest.approx((1.927122401346 - 1.275851949962) / 0.066 / figures["alpha"])
    assert figures["line"] == pytest.approx((1.033304789752 - 1.033205108142) / 0.066)
    assert figures["offset"] == pytest.approx(1.051628573612 - 1.051588213723)
    assert figures["loop"] == pytest.approx(3694.166294256)
    assert extra["rail_slope"] == pytest.approx((1.925670008169 - 1.277370361594) / 0.066)
    assert extra["noise_quiet"] == pytest.approx(8.242185368282e-05)
    model.blocks(figures | {"temperature": 27.0, "follower": 0.78, "leg": 0.97, "vea_target": 1.63,
                            "vamp_target": 0.72})


def test_core_figures_known_answer():
    values = {"open_loop": 3000.0, "open_network": 1 / 31}
    for label, (sense_step, supply_step) in blocks.CORE_POINTS.items():
        sense, vdd = 3.3 * (1 + sense_step * 0.01), 3.3 * (1 + supply_step * 0.01)
        values |= {f"{label}_sense": sense, f"{label}_vdd": vdd,
                   f"{label}_vrefi": 1.0 + 0.002 * (vdd - 3.3), f"{label}_inp": 0.32 * sense,
                   f"{label}_inn": 0.32 * sense - 50e-6,
                   f"{label}_vea": 1.6 + 9.92 * (sense - 3.3) - 0.06 * (vdd - 3.3)}
    values |= {"set_vbg": 1.0, "set_nbias": 0.8, "set_vref": 0.98, "set_vamp": 0.66}
    figures, extra = blocks.core_figures(values)
    assert figures["alpha"] == pytest.approx(0.32)
    assert figures["gain"] == pytest.approx(31.0)
    assert figures["line"] == pytest.approx(0.002)
    assert figures["offset"] == pytest.approx(50e-6)
    assert extra["rail_slope"] == pytest.approx(9.86)
    off_sweep = values | {"sensehi_sense": 3.3}
    with pytest.raises(blocks.BlockError):
        blocks.core_figures(off_sweep)
    del values["set_inn"]
    with pytest.raises(blocks.BlockError):
        blocks.core_figures(values)


def test_garbled_or_missing_print_fails():
    log = (CASES / "model_core_tt.log").read_text()
    names = blocks.core_names(corner=True)
    with pytest.raises(blocks.BlockError):
        blocks.read_printed(log.replace("set_vea = 1.601563257733e+00", "set_vea = 1.6015632x"), names)
    with pytest.raises(blocks.BlockError):
        blocks.read_printed(log.replace("set_vea = 1.601563257733e+00", "set_vea = nan"), names)
    with pytest.raises(blocks.BlockError):
        blocks.read_printed(log.replace("noise_quiet = ", "noise_quiet: "), names)
    with pytest.raises(blocks.BlockError):
        blocks.read_printed(log + "open_loop = 3.7e+03\n", names)
    with pytest.raises(blocks.BlockError):
        blocks.read_printed("", names)



def test_transient_operating_point_refused():
    solved = (CASES / "model_core_tt.log").read_text()
    fallback = (CASES / "model_core_fallback.log").read_text()
    assert blocks.solved(solved, "core") == solved
    with pytest.raises(blocks.BlockError):
        blocks.solved(fallback, "core")
    # the same figures are printed either way, so only the note tells the runs apart
    names = blocks.core_names(corner=True)
    assert blocks.read_printed(fallback, names) == blocks.read_printed(solved, names)


def test_run_deck_refuses_the_fallback(tmp_path, monkeypatch):
    logs = {name: (CASES / f"model_core_{name}.log").read_text() for name in ("tt", "fallback")}
    monkeypatch.setattr(blocks.circuit, "batch_with_fallback", lambda folder, name, text: (logs[name], 1.0))
    assert blocks.run_deck(tmp_path, "tt", "deck") == logs["tt"]
    with pytest.raises(blocks.BlockError):
        blocks.run_deck(tmp_path, "fallback", "deck")

    def failed(folder, name, text):
        raise blocks.circuit.RunError("ngspice exited 1")
    monkeypatch.setattr(blocks.circuit, "batch_with_fallback", failed)
    with pytest.raises(blocks.BlockError):
        blocks.run_deck(tmp_path, "tt", "deck")

def linear_readings(veas):
    return [(vea, 0.8 * (vea - 0.9), 0.95 * 0.8 * (vea - 0.9)) for vea in veas]


def test_modulator_figures_known_answer():
    result = blocks.modulator_figures(linear_readings([1.5, 1.82, 2.14]), 0.3)
    assert result["follower"] == pytest.approx(0.8)
    assert result["leg"] == pytest.approx(0.95)
    assert result["vea_target"] == pytest.approx(0.9 + 0.7 / 0.76, abs=1e-9)
    assert result["vamp_target"] == pytest.approx(0.7 / 0.95, abs=1e-9)
    assert blocks.modulator_figures(linear_readings([2.14, 1.82, 1.5]), 0.3) == pytest.approx(result)


def test_modulator_figures_on_two_levels():
    result = blocks.modulator_figures(linear_readings([2.14, 1.5]), 0.3)
    assert result["follower"] == pytest.approx(0.8)
    assert result["leg"] == pytest.approx(0.95)
    assert result["vea_target"] == pytest.approx(0.9 + 0.7 / 0.76, abs=1e-9)


def test_modulator_levels_centre_on_the_design_guess():
    assert blocks.modulator_levels(1.6, 0.66, 0.3) == pytest.approx([1.3617, 1.6617, 1.9617], abs=1e-4)
    assert blocks.modulator_levels(1.6, 0.66, 0.3, 2) == pytest.approx([1.3617, 1.9617], abs=1e-4)
    with pytest.raises(blocks.BlockError):
        blocks.modulator_levels(1.6, 0.66, 0.3, 4)


def test_modulator_secant_follows_the_curve():
    readings = [(vea, 0.8 * vea - 0.7 + 0.1 * (vea - 1.8) ** 2, 0.0) for vea in (1.5, 1.8, 2.1)]
    readings = [(vea, vamp, vamp) for vea, vamp, _ in readings]
    result = blocks.modulator_figures(readings, 0.2)
    vea = result["vea_target"]
    assert 0.8 * vea - 0.7 + 0.1 * (vea - 1.8) ** 2 == pytest.approx(0.7)
    assert result["follower"] == pytest.approx(0.8 + 0.2 * (vea - 1.8))
    assert result["leg"] == pytest.approx(1.0)


def test_modulator_figures_fail_on_bad_levels():
    with pytest.raises(blocks.BlockError):
        blocks.modulator_figures(linear_readings([1.0, 1.1, 1.2]), 0.1)
    with pytest.raises(blocks.BlockError):
        blocks.modulator_figures(linear_readings([1.82]), 0.3)
    with pytest.raises(blocks.BlockError):
        blocks.modulator_figures(linear_readings([1.3, 1.5, 1.82, 2.14]), 0.3)
    with pytest.raises(blocks.BlockError):
        blocks.modulator_figures(linear_readings([1.82, 1.82, 2.14]), 0.3)
    with pytest.raises(blocks.BlockError):
        blocks.modulator_figures(linear_readings([1.5, 1.82, 2.14]), 0.6)
    falling = [(vea, vamp, 1.5 - peak) for vea, vamp, peak in linear_readings([1.5, 1.82, 2.14])]
    with pytest.raises(blocks.BlockError):
        blocks.modulator_figures(falling, 0.3)


def square_with_dips(level, periods=8, step=1e-9):
    """Primary at +/-0.7 V, 500 ns period; a trace that dips to zero over the first 40% of each half-period."""
    times, vpri, trace = [], [], []
    time = 0.0
    while time <= periods * 500e-9:
        phase = (time % 250e-9) / 250e-9
        sign = 1 if (time % 500e-9) < 250e-9 else -1
        times.append(time)
        vpri.append(sign * 0.7)
        trace.append(0.0 if phase < 0.4 else level)
        time += step
    return times, vpri, trace


def test_plateau_average_reads_the_last_40_percent():
    times, vpri, trace = square_with_dips(0.72)
    assert blocks.plateau_average(times, trace, vpri, 0, times[-1]) == pytest.approx(0.72, abs=2e-3)
    assert measure.time_average(times, trace, 0, times[-1]) < 0.5
    with pytest.raises(measure.MeasureError):
        blocks.plateau_average(times, trace, vpri, 0, 100e-9)


def test_temperature_is_set_once(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".lib models tt\n.temp 27\n.param vdd=3.3\n")
    assert ".temp -40" in blocks.header_at(header, -40.0)
    header.write_text(".lib models tt\n.param vdd=3.3\n")
    with pytest.raises(blocks.BlockError):
        blocks.header_at(header, -40.0)


def test_vea_programme_measures_the_end_of_each_step():
    points, windows = blocks.vea_programme([1.3, 1.6, 1.9])
    assert [window.rail for window in windows] == [1.3, 1.6, 1.9]
    assert points[0] == (0.0, 1.3) and points[-1] == (windows[-1].stop, 1.9)
    for window in windows:
        assert window.stop - window.start == pytest.approx(2.5e-6)
    for (time, value), (later, _) in zip(points, points[1:]):
        assert later >= time
    edges = [time for (time, value), (_, after) in zip(points, points[1:]) if after != value]
    assert all(window.start > edge for window, edge in zip(windows[1:], edges))


# records outside CI

import records as model_records


def quadratic_blocks():
    def at(temperature):
        shift = temperature - 27.0
        return replace(model.blocks(FIGURES), temperature=temperature,
                       vrefi=1.03 + 1e-5 * shift - 2e-7 * shift ** 2, vea_target=1.62 - 1e-3 * shift)
    return {temperature: at(temperature) for temperature in model.TEMPERATURES}


def test_interpolate_follows_a_quadratic():
    middle = model.interpolate(quadratic_blocks(), 80.0)
    assert middle.vrefi == pytest.approx(1.03 + 1e-5 * 53 - 2e-7 * 53 ** 2)
    assert middle.vea_target == pytest.approx(1.62 - 0.053)
    assert middle.alpha == pytest.approx(0.32)
    with pytest.raises(model.ModelError):
        model.interpolate(quadratic_blocks(), 130.0)
    two = quadratic_blocks()
    del two[27.0]
    with pytest.raises(model.ModelError):
        model.interpolate(two, 80.0)


def test_held_supply_at_the_crossing_gives_the_same_crossing():
    figures = model.blocks(FIGURES)
    joined = model.crossing(figures)
    assert model.crossing(figures, supply=joined) == pytest.approx(joined, abs=1e-12)
    assert model.crossing(figures, supply=3.6) > model.crossing(figures, supply=3.0)


def bench_log(by_temperature, code=16, extra=""):
    lines = ["modulator 27 C: vea 1.6 V vamp 0.7 V peak 0.7 V"]
    for temperature, figures in by_temperature.items():
        items = " ".join(f"{name}={getattr(figures, name)!r}" for name in model.NAMES)
        lines.append(f"blocks at {temperature:g} C, code {code}: {items}")
    lines += [f"code = {code}", "temperature_c = 27", "clamp_vamp_v = 1.35", "gain_error_pct = 2.1", extra]
    return "\n".join(lines)


def test_records_read_the_bench_log():
    found, figures = model_records.read_log(bench_log(quadratic_blocks()))
    assert figures["code"] == 16 and figures["clamp_vamp_v"] == 1.35
    chosen = model_records.at_code(found, 16)
    assert chosen[125.0] == quadratic_blocks()[125.0]
    with pytest.raises(model_records.RecordError):
        model_records.at_code(found, 17)


def test_records_fail_on_a_garbled_or_repeated_line():
    text = bench_log(quadratic_blocks())
    with pytest.raises(model_records.RecordError):
        model_records.read_log(text.replace("alpha=0.32", "alpha=0.3x2", 1))
    with pytest.raises(model_records.RecordError):
        model_records.read_log(text.replace("alpha=0.32 ", "", 1))
    with pytest.raises(model_records.RecordError):
        model_records.read_log(text.replace("alpha=0.32", "alpha 0.32", 1))
    repeated = text + "\n" + [line for line in text.splitlines() if line.startswith("blocks at 27")][0]
    with pytest.raises(model_records.RecordError):
        model_records.read_log(repeated)
    with pytest.raises(model_records.RecordError):
        model_records.figure(model_records.read_log(text.replace("clamp_vamp_v = 1.35", ""))[1], "clamp_vamp_v")


def test_setpoint_rows():
    by_temperature = quadratic_blocks()
    rows = model_records.setpoint_rows(by_temperature)
    assert [row[0] for row in rows][:2] == [-40, -35] and rows[-1][0] == 125
    middle = [row for row in rows if row[0] == 27][0]
    assert middle[1] == pytest.approx(100 * (model.crossing(by_temperature[27.0]) / 3.3 - 1))
    assert middle[2] < middle[3] < middle[4]


def test_transfer_rows_follow_the_gain_between_zero_and_the_clamp():
    figures = model.blocks(FIGURES)
    rows, ceiling = model_records.transfer_rows(figures, 1.35)
    assert ceiling == pytest.approx(1.35 * 0.7 / 0.72)
    assert rows[0] == [3.0, 0.0]
    assert rows[-1][0] == pytest.approx(3.6) and rows[-1][1] == pytest.approx(ceiling)
    peaks = [peak for _, peak in rows]
    assert peaks == sorted(peaks)
    inside = [(rail, peak) for rail, peak in rows if 0 < peak < ceiling]
    (rail_a, peak_a), (rail_b, peak_b) = inside[0], inside[-1]
    assert (peak_b - peak_a) / (rail_b - rail_a) == pytest.approx(model.transfer_gain(figures))


def test_records_print_both_tables(tmp_path, capsys, monkeypatch):
    log = tmp_path / "command.log"
    log.write_text(bench_log(quadratic_blocks()))
    for kind in ("setpoint", "transfer"):
        monkeypatch.setattr(sys, "argv", ["records.py", kind, str(log), "--command", "make it", "--source", "here"])
        model_records.main()
    text = capsys.readouterr().out
    assert "Set point after the 27 C trim" in text and "Transfer curve at 27 C" in text
    assert "``make it``" in text
    log.write_text(bench_log(quadratic_blocks()).replace("temperature_c = 27", ""))
    monkeypatch.setattr(sys, "argv", ["records.py", "transfer", str(log), "--command", "c", "--source", "s"])
    with pytest.raises(model_records.RecordError):
        model_records.main()
