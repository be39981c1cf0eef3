import math
from pathlib import Path

import pytest

from ovembench import circuit, measure

PERIOD = 500e-9


def square(high, low, duty, periods=8, edge=1e-9, step=0.5e-9, delay=100e-9):
    """Primary voltage that starts at rest, then is high for duty of each period and low for the rest."""
    times, values = [], []
    time = 0.0
    stop = delay + periods * PERIOD
    while time <= stop:
        phase = (time - delay) % PERIOD if time >= delay else None
        if phase is None:
            value = 0.0
        elif phase < edge:
            value = low + (high - low) * phase / edge
        elif phase < duty * PERIOD:
            value = high
        elif phase < duty * PERIOD + edge:
            value = high + (low - high) * (phase - duty * PERIOD) / edge
        else:
            value = low
        times.append(time)
        values.append(value)
        time += step
    return times, values


def test_peak_averages_both_polarities():
    times, values = square(0.8, -0.6, 0.5)
    assert measure.carrier_peak(times, values, 0, times[-1]) == pytest.approx(0.7, abs=2e-3)


def test_peak_tracks_amplitude():
    times, values = square(0.35, -0.35, 0.5)
    assert measure.carrier_peak(times, values, 0, times[-1]) == pytest.approx(0.35, abs=2e-3)


def test_levels_keep_their_sign():
    times, values = square(0.8, -0.6, 0.5)
    levels = measure.half_period_levels(times, values, 0, times[-1])
    assert max(levels) == pytest.approx(0.8, abs=5e-3)
    assert min(levels) == pytest.approx(-0.6, abs=5e-3)


def test_duty_is_the_positive_share():
    times, values = square(0.7, -0.7, 0.48)
    assert measure.duty_cycle_pct(times, values, 0, times[-1]) == pytest.approx(48.0, abs=0.2)
    times, values = square(0.7, -0.7, 0.52)
    assert measure.duty_cycle_pct(times, values, 0, times[-1]) == pytest.approx(52.0, abs=0.2)


def test_too_few_periods_fail():
    times, values = square(0.7, -0.7, 0.5, periods=3)
    with pytest.raises(measure.MeasureError):
        measure.carrier_peak(times, values, 0, times[-1])
    with pytest.raises(measure.MeasureError):
        measure.duty_cycle_pct(times, values, 0, times[-1])


def test_carrier_at_rest_fails():
    times = [index * 1e-9 for index in range(5000)]
    values = [0.01 * math.sin(index) for index in range(5000)]
    with pytest.raises(measure.MeasureError):
        measure.carrier_peak(times, values, 0, times[-1])


def test_garbled_trace_fails():
    times, values = square(0.7, -0.7, 0.5)
    values[100] = float("nan")
    with pytest.raises(measure.MeasureError):
        measure.carrier_peak(times, values, 0, times[-1])
    with pytest.raises(measure.MeasureError):
        measure.carrier_peak(times[:-1], values, 0, times[-1])


def test_time_average_of_ramp():
    times = [0.0, 1.0, 3.0, 4.0]
    values = [0.0, 1.0, 3.0, 4.0]
    assert measure.time_average(times, values, 1.0, 3.0) == pytest.approx(2.0)
    assert measure.time_average(times, values, 0.5, 1.5) == pytest.approx(1.0)
    with pytest.raises(measure.MeasureError):
        measure.time_average(times, values, 2.0, 2.0)


def test_crossing_in_either_order():
    rails = [3.2, 3.3, 3.4]
    peaks = [0.2, 0.6, 1.0]
    assert measure.crossing_rail(rails, peaks, 0.7) == pytest.approx(3.325)
    assert measure.crossing_rail(rails[::-1], peaks[::-1], 0.7) == pytest.approx(3.325)


def test_falling_or_unbracketed_crossing_fails():
    with pytest.raises(measure.MeasureError):
        measure.crossing_rail([3.2, 3.3, 3.4], [1.0, 0.6, 0.2], 0.7)
    with pytest.raises(measure.MeasureError):
        measure.crossing_rail([3.2, 3.3], [0.2, 0.5], 0.7)
    with pytest.raises(measure.MeasureError):
        measure.crossing_rail([3.2, 3.2], [0.2, 1.0], 0.7)


def test_gain_and_its_sign():
    rails = [3.3 * (1 + step / 100) for step in range(-3, 4)]
    peaks = [0.7 + 7.6 * (rail - 3.3) for rail in rails]
    crossing = measure.crossing_rail(rails, peaks, 0.7)
    assert crossing == pytest.approx(3.3)
    assert measure.transfer_gain(rails, peaks, crossing, 0.01) == pytest.approx(7.6)
    falling = [1.4 - peak for peak in peaks]
    assert measure.transfer_gain(rails, falling, crossing, 0.01) == pytest.approx(-7.6)
    with pytest.raises(measure.MeasureError):
        measure.transfer_gain(rails, peaks, crossing, 0.05)


def test_table_reading(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("time vpri vrail irail ipri vamp\n0 0 3.3 1e-4 0 0.7\n1e-9 0.1 3.3 1e-4 1e-5 0.7\n")
    table = circuit.read_table(good)
    assert table["vpri"] == [0.0, 0.1]
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time vpri vrail irail ipri vamp\n0 0 3.3 1e-4 0 0.7\n1e-9 0.1 3.3 x 1e-5 0.7\n")
    with pytest.raises(measure.MeasureError):
        circuit.read_table(garbled)
    short = tmp_path / "short.txt"
    short.write_text("time vpri vrail irail ipri vamp\n0 0 3.3 1e-4 0 0.7\n1e-9 0.1 3.3\n")
    with pytest.raises(measure.MeasureError):
        circuit.read_table(short)
    renamed = tmp_path / "renamed.txt"
    renamed.write_text("time vout vrail irail ipri vamp\n0 0 3.3 1e-4 0 0.7\n1e-9 0.1 3.3 1e-4 0 0.7\n")
    with pytest.raises(measure.MeasureError):
        circuit.read_table(renamed)
    with pytest.raises(FileNotFoundError):
        circuit.read_table(tmp_path / "missing.txt")


def test_staircase_levels():
    points, levels = circuit.staircase([3.2, 3.3, 3.4])
    assert [level.rail for level in levels] == [3.2, 3.3, 3.4]
    assert levels[0].stop == pytest.approx(circuit.FIRST_DWELL)
    assert levels[-1].stop == pytest.approx(circuit.FIRST_DWELL + 2 * circuit.DWELL)


def test_staircase_longer_dwell():
    points, levels = circuit.staircase([3.2, 3.3, 3.4], dwell=2 * circuit.DWELL)
    assert levels[1].stop == pytest.approx(circuit.FIRST_DWELL + 2 * circuit.DWELL)
    assert levels[2].stop == pytest.approx(circuit.FIRST_DWELL + 4 * circuit.DWELL)
    assert levels[2].stop - levels[2].start == pytest.approx(circuit.MEASURE)
    assert all(level.stop - level.start == pytest.approx(circuit.MEASURE) for level in levels)
    assert points[-1] == (levels[-1].stop, 3.4)


def test_code_bits():
    assert circuit.code_bits(16) == [0, 0, 0, 0, 1]
    assert circuit.code_bits(5) == [1, 0, 1, 0, 0]
    with pytest.raises(circuit.RunError):
        circuit.code_bits(32)


UNITS = Path(__file__).resolve().parent / "cases/units_merge.spice"


def test_units_merge_within_each_subcircuit():
    text, merged = circuit.merge_units(UNITS.read_text())
    lines = text.splitlines()
    assert merged == 3
    assert "X0 e1 e1 VSS VSS npn13g2 nx=1 selft=0 m=3" in lines
    assert "X2 e2 e2 VSS VSS npn13g2 nx=1 selft=0" in lines
    assert not any(line.startswith(("X1 e1", "X3 ")) for line in lines[:8])
    assert "X4 e1 VDD VSS rppd l=10u w=0.5u b=0" in lines
    second = lines[lines.index(".subckt second VDD VSS e1"):]
    assert second[1] == "X0 e1 e1 VSS VSS npn13g2 nx=1 selft=0 m=2"


def test_units_with_m_or_continued_lines_fail():
    with pytest.raises(circuit.RunError):
        circuit.merge_units("X0 a a 0 0 npn13g2 nx=1 m=2\n")
    with pytest.raises(circuit.RunError):
        circuit.merge_units("X0 a a 0 0 npn13g2 nx=1\n+ selft=0\n")


def test_units_stay_apart_under_mismatch(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(UNITS.read_text())
    with pytest.raises(circuit.RunError):
        circuit.transient_netlist(".lib models/cornerHBT.lib hbt_typ_mismatch\n", cells)
    merged = circuit.transient_netlist(".lib models/cornerHBT.lib hbt_typ\n", cells)
    assert merged.parent == tmp_path and "m=3" in merged.read_text()


def test_deck_sets_temperature(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".lib models mos_ss\n.temp -40\n.param vdd=3.0\n")
    (tmp_path / "cells.spice").write_text(UNITS.read_text())
    text, levels = circuit.deck(header, tmp_path / "cells.spice", [3.234, 3.3], 16, temperature=27)
    assert ".temp 27" in text and ".temp -40" not in text
    assert f".include {tmp_path / 'cells_units_merged.spice'}" in text
    assert "method=trap" in text
    assert "Rtrim4 rail trim4 1k" in text and "Rtrim0 0 trim0 1k" in text
    assert len(levels) == 2
    header.write_text(".lib models mos_ss\n.param vdd=3.0\n")
    with pytest.raises(circuit.RunError):
        circuit.deck(header, tmp_path / "cells.spice", [3.234, 3.3], 16, temperature=27)


def test_only_unpowered_runs_lower_the_pivot_floor(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".lib models mos_ss\n.temp -40\n.param vdd=3.0\n")
    (tmp_path / "cells.spice").write_text(UNITS.read_text())
    ramp = [(0.0, 0.0), (1e-6, 3.6)]
    lines = circuit.circuit_text(header, tmp_path / "cells.spice", ramp, 16, unpowered=True).splitlines()
    assert ".option reltol=1e-4 method=trap pivtol=1e-20" in lines
    lines = circuit.circuit_text(header, tmp_path / "cells.spice", ramp, 16).splitlines()
    assert ".option reltol=1e-4 method=trap" in lines
    assert not any("pivtol" in line for line in lines if line.startswith(".option"))


def test_rails_around_a_centre():
    assert circuit.rails(3.3, [-2, 0, 1]) == pytest.approx([3.234, 3.3, 3.333])


def lagging_current(times, values, lag, amplitude=1e-3):
    """Primary current that keeps its old direction for lag after each edge of the voltage."""
    currents = []
    for time in times:
        earlier = max(time - lag, 0.0)
        voltage = measure.value_at(times, values, earlier)
        currents.append(amplitude if voltage > 0 else -amplitude if voltage < 0 else 0.0)
    return currents


def test_delivered_current_counts_the_return_after_each_edge():
    times, values = square(0.7, -0.7, 0.5, periods=10)
    currents = lagging_current(times, values, lag=0.1 * PERIOD / 2)
    delivered = measure.delivered_current(times, values, currents, 150e-9, times[-1])
    assert delivered == pytest.approx(0.8e-3, rel=0.02)
    rectified = measure.time_average(times, [abs(current) for current in currents], 150e-9, times[-1])
    assert rectified == pytest.approx(1e-3, rel=0.02)


def test_delivered_current_sign():
    times, values = square(0.7, -0.7, 0.5, periods=10)
    currents = [-current for current in lagging_current(times, values, lag=0.0)]
    assert measure.delivered_current(times, values, currents, 150e-9, times[-1]) == pytest.approx(-1e-3, rel=0.02)


def test_delivered_current_needs_whole_periods_and_clean_input():
    times, values = square(0.7, -0.7, 0.5, periods=10)
    currents = lagging_current(times, values, lag=0.0)
    with pytest.raises(measure.MeasureError):
        measure.delivered_current(times, values, currents, 150e-9, 150e-9 + 2 * PERIOD)
    with pytest.raises(measure.MeasureError):
        measure.delivered_current(times, values, currents[:-5], 150e-9, times[-1])
    with pytest.raises(measure.MeasureError):
        measure.delivered_current(times, values, currents[:10] + [math.nan] + currents[11:], 150e-9, times[-1])


def test_settle_time_finds_the_last_half_period_outside_the_band():
    times, values = square(0.7, -0.7, 0.5, periods=16)
    late = 100e-9 + 4 * PERIOD
    values = [value * 1.5 if time < late else value for time, value in zip(times, values)]
    settled_at, settled = measure.settle_time(times, values, 0.0, times[-1], times[-1] - 6 * PERIOD, 0.05)
    assert settled == pytest.approx(0.7, abs=2e-3)
    assert settled_at == pytest.approx(late, abs=5e-9)
    steady_at, _ = measure.settle_time(times, values, late + 10e-9, times[-1], times[-1] - 6 * PERIOD, 0.05)
    assert steady_at == late + 10e-9


def test_settle_time_needs_a_settled_carrier():
    times, values = square(0.7, -0.7, 0.5, periods=4)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(times, values, 0.0, times[-1], times[-1] - PERIOD, 0.05)


def test_rising_edges_count_each_rise_once():
    times = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0]
    values = [0.0, 3.0, 2.0, 3.0, 0.5, 3.2, 3.3, 0.0]
    assert measure.rising_edges(times, values, 1.0, 2.5) == [1.0, 5.0]
    assert measure.rising_edges(times, list(reversed(values)), 1.0, 2.5) == [1.0, 4.0]
    with pytest.raises(measure.MeasureError):
        measure.rising_edges(times, values[:-1], 1.0, 2.5)
    with pytest.raises(measure.MeasureError):
        measure.rising_edges(times, values, 2.5, 1.0)


def test_batch_times_its_own_ngspice(tmp_path):
    deck = "rc\nV1 a 0 pulse(0 1 0 1n 1n 1u 2u)\nR1 a b 1k\nC1 b 0 1n\n.control\ntran 1n 200u\necho done\n.endc\n.end\n"
    log, cpu = circuit.batch_timed(tmp_path, "rc", deck)
    assert "done" in log and 0 < cpu < 60
    with pytest.raises(circuit.RunError) as error:
        circuit.batch_timed(tmp_path, "broken", deck.replace("C1 b 0 1n", ".include nowhere.sp"))
    assert error.value.cpu_s >= 0
    assert "nowhere.sp" in error.value.log


def test_cost_lines_add_the_runs(monkeypatch):
    monkeypatch.setattr(circuit, "RUNS", [(17e-6, 100.0), (6e-6, 40.5)])
    monkeypatch.setattr(circuit, "FALLBACKS", [])
    monkeypatch.setattr(circuit, "cpu_seconds", lambda: 150.0)
    assert circuit.cost_lines(10.0) == ["cpu_s = 140", "whole_runs = 2", "whole_simulated_us = 23",
                                        "whole_cpu_s = 140.5", "whole_fallbacks = 0",
                                        "whole_fallback_cpu_s = 0"]


def fake_batch(message, decks):
    """ngspice stand-in: the first deck stops with message, a later one writes a two-row table."""
    def batch(folder, name, text):
        decks.append(text)
        (folder / f"{name}.sp").write_text(text)
        if len(decks) == 1:
            (folder / f"{name}.log").write_text(f"doAnalyses: {message}\n")
            error = circuit.RunError(f"ngspice reported an error: {message}")
            error.cpu_s, error.log = 3.0, f"doAnalyses: {message}\n"
            raise error
        (folder / f"{name}.txt").write_text("time vpri vrail irail ipri vamp\n0 0 3.3 0 0 0\n1e-6 0 3.3 0 0 0\n")
        log = "Total analysis time (seconds) = 9\n"
        (folder / f"{name}.log").write_text(log)
        return log, 7.0
    return batch


def test_trap_run_stopped_on_time_step_is_run_with_gear(tmp_path, monkeypatch):
    decks = []
    monkeypatch.setattr(circuit, "batch_timed", fake_batch("TRAN:  Timestep too small; time = 3.18e-06", decks))
    monkeypatch.setattr(circuit, "RUNS", [])
    monkeypatch.setattr(circuit, "FALLBACKS", [])
    text = ".option reltol=1e-4 method=trap\ntran 2n 1u\nwrdata ovem_run.txt vpri vrail irail ipri vamp\n"
    table, _ = circuit.run(tmp_path, "carrier_around", text)
    assert table["time"] == [0.0, 1e-6]
    assert "method=trap" in decks[0] and "method=gear" in decks[1] and "method=trap" not in decks[1]
    assert (tmp_path / "carrier_around_trap.log").read_text().startswith("doAnalyses: TRAN")
    assert (tmp_path / "carrier_around_trap.sp").exists()
    assert circuit.FALLBACKS == [3.0] and circuit.RUNS == [(1e-6, 7.0)]
    assert circuit.cost_lines(0.0)[4] == "whole_fallbacks = 1"


def test_other_errors_are_not_run_again(tmp_path, monkeypatch):
    decks = []
    monkeypatch.setattr(circuit, "batch_timed", fake_batch("no such vector vamp", decks))
    monkeypatch.setattr(circuit, "FALLBACKS", [])
    text = ".option reltol=1e-4 method=trap\ntran 2n 1u\nwrdata ovem_run.txt vpri vrail irail ipri vamp\n"
    with pytest.raises(circuit.RunError):
        circuit.run(tmp_path, "carrier_around", text)
    assert len(decks) == 1 and circuit.FALLBACKS == []


def stepped_carrier(levels, amplitudes, taus, step=2e-9, delay=100e-9):
    """Carrier whose peak moves to each level's amplitude as an exponential from the level's start."""
    times, values = [], []
    time, begins = 0.0, [0.0] + [level.stop for level in levels[:-1]]
    while time <= levels[-1].stop:
        index = max(number for number, begin in enumerate(begins) if begin <= time)
        before = amplitudes[index - 1] if index else 0.0
        peak = amplitudes[index] + (before - amplitudes[index]) * math.exp(-(time - begins[index]) / taus[index])
        sign = 0.0 if time < delay else (1.0 if (time - delay) % PERIOD < PERIOD / 2 else -1.0)
        times.append(time)
        values.append(sign * peak)
        time += step
    return {"time": times, "vpri": values}


@pytest.mark.parametrize("taus", [(0.5e-6, 1e-6, 0.5e-6), (0.5e-6, 0.5e-6, 1e-6)])
def test_settling_of_first_level_and_slowest_step(taus):
    _, levels = circuit.staircase([3.2, 3.3, 3.4], dwell=10e-6, first=10e-6)
    amplitudes = [0.2, 0.6, 1.0]
    table = stepped_carrier(levels, amplitudes, taus)
    first, step = circuit.settling(table, levels, band=5e-3)
    assert first == pytest.approx(0.5e-6 * math.log(0.2 / 5e-3), abs=0.35e-6)
    assert step == pytest.approx(1e-6 * math.log(0.4 / 5e-3), abs=0.35e-6)


def test_first_level_counts_from_the_carrier_start():
    _, levels = circuit.staircase([3.2, 3.3], dwell=10e-6, first=10e-6)
    table = stepped_carrier(levels, [0.2, 0.6], (1e-9, 1e-6), delay=1e-6)
    first = circuit.settling(table, levels, band=5e-3)[0]
    # the first whole half-period starts at the first polarity change, half a period after the carrier
    assert first == pytest.approx(1e-6 + PERIOD / 2, abs=0.05e-6)


def test_first_crossing():
    times = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0]
    values = [0.0, 0.0, 0.5, -0.5, 0.5, -0.5]
    assert measure.first_crossing(times, values, 0.0, 5.0) == pytest.approx(2.5, abs=0.6)
    assert measure.first_crossing(times, values, 3.0, 5.0) == pytest.approx(3.5, abs=0.6)
    with pytest.raises(measure.MeasureError):
        measure.first_crossing(times, [0.0] * 6, 0.0, 5.0)


def test_settling_band_and_input():
    _, levels = circuit.staircase([3.2, 3.3], dwell=10e-6, first=10e-6)
    table = stepped_carrier(levels, [0.2, 0.6], (0.5e-6, 1e-6))
    step = circuit.settling(table, levels, band=10e-3)[1]
    assert step == pytest.approx(1e-6 * math.log(0.4 / 10e-3), abs=0.35e-6)
    with pytest.raises(circuit.RunError):
        circuit.settling(table, levels[:1])
    table["vpri"][len(table["vpri"]) // 2] = math.nan
    with pytest.raises(measure.MeasureError):
        circuit.settling(table, levels)


WHOLE_DECK = """ovem trial
.include $ROOT/cells/ovem_core.sp
.include $ROOT/cells/ovem.sp
.option reltol=1e-4
.param phase=0 sense=3.366
Xdut vdd sense 0 clk t0 t1 t2 t3 t4 vref outp outn ovem
.control
tran 2n 1u
let simulated_us = 1e6*time[length(time) - 1]
echo simulated_us = $&simulated_us
.endc
.end
"""


def test_whole_deck_takes_the_header_merged_netlist_method_and_parameters(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".lib models.lib mos_tt\n.option seed=1 method=gear\n.param vdd=3.3\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt core a b\nXq1 c b e s npn13g2 le=0.9u\nXq2 c b e s npn13g2 le=0.9u\n.ends\n")
    text = circuit.whole_deck(WHOLE_DECK, header, netlist, {"phase": "1", "sense": "3.6"})
    lines = text.splitlines()
    assert ".include $ROOT" not in text and f".include {circuit.ROOT}/cells/ovem.sp" in lines
    assert lines.index(".option seed=1 method=gear") < lines.index(".option reltol=1e-4 method=trap")
    assert f".include {tmp_path / 'cells_units_merged.spice'}" in lines
    assert "m=2" in (tmp_path / "cells_units_merged.spice").read_text()
    assert lines[-3:] == [".param phase=1", ".param sense=3.6", ".end"]
    assert lines.index(".param phase=0 sense=3.366") < lines.index(".param phase=1")


def test_whole_deck_refuses_what_it_cannot_place(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=3.3\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* empty\n")
    for broken in (WHOLE_DECK.replace(".include $ROOT/cells/ovem_core.sp\n", ""),
                   WHOLE_DECK.replace(".option reltol=1e-4", ".option reltol=1e-4 method=gear"),
                   WHOLE_DECK.replace(".option reltol=1e-4\n", ""),
                   WHOLE_DECK.replace(".end\n", "")):
        with pytest.raises(circuit.RunError):
            circuit.whole_deck(broken, header, netlist, {})
    header.write_text(".param vdd=3.3\n.option seed=1\n.lib mc.lib mos_tt_mismatch\n")
    with pytest.raises(circuit.RunError):
        circuit.whole_deck(WHOLE_DECK, header, netlist, {})


def test_printed_time():
    assert circuit.printed_time("Note: x\nsimulated_us = 25.8\n") == pytest.approx(25.8e-6)
    for log in ("simulated_us = 25.8\nsimulated_us = 25.8\n", "no time here\n", "simulated_us = long\n"):
        with pytest.raises(circuit.RunError):
            circuit.printed_time(log)


def test_whole_deck_method(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=3.3\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* empty\n")
    assert ".option reltol=1e-4 method=gear" in circuit.whole_deck(WHOLE_DECK, header, netlist, {}, "gear")
    with pytest.raises(circuit.RunError):
        circuit.whole_deck(WHOLE_DECK, header, netlist, {}, "euler")


def test_leading_half_period_is_judged_when_asked():
    times, values = square(0.7, -0.7, 0.5, periods=16)
    opening = 100e-9 + 0.5 * PERIOD
    values = [value * 2 if time < opening else value for time, value in zip(times, values)]
    assert len(measure.half_periods(times, values, 0.0, times[-1], leading=True)) == \
        len(measure.half_periods(times, values, 0.0, times[-1])) + 1
    first_end, first_level = measure.half_periods(times, values, 0.0, times[-1], leading=True)[0]
    assert first_level == pytest.approx(1.4, abs=5e-3)
    assert first_end == pytest.approx(opening, abs=5e-9)
    settled_from = times[-1] - 6 * PERIOD
    assert measure.settle_time(times, values, 0.0, times[-1], settled_from, 0.05)[0] == 0.0
    late, _ = measure.settle_time(times, values, 0.0, times[-1], settled_from, 0.05, leading=True)
    assert late == pytest.approx(opening, abs=5e-9)
    negative = [-value for value in values]
    assert measure.half_periods(times, negative, 0.0, times[-1], leading=True)[0][1] == pytest.approx(-1.4, abs=5e-3)


def test_falling_edges_count_each_fall_once():
    times = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0]
    values = [3.0, 0.5, 1.5, 0.4, 3.0, 2.9, 0.0, 3.0]
    assert measure.falling_edges(times, values, 2.5, 1.0) == [1.0, 6.0]
    assert measure.falling_edges(times, list(reversed(values)), 2.5, 1.0) == [1.0, 4.0]
    with pytest.raises(measure.MeasureError):
        measure.falling_edges(times, values[:-1], 2.5, 1.0)
    with pytest.raises(measure.MeasureError):
        measure.falling_edges(times, values, 1.0, 2.5)


def test_last_below_and_extreme_while():
    times = [0.0, 1.0, 2.0, 3.0, 4.0]
    values = [0.0, 0.3, 0.05, 0.6, 1.0]
    assert measure.last_below(times, values, 3.5, 0.1) == 2.0
    assert measure.last_below(times, values, 1.5, 0.1) == 0.0
    with pytest.raises(measure.MeasureError):
        measure.last_below(times, values, 3.5, -0.1)
    flags = [True, True, True, False, False]
    assert measure.extreme_while(times, values, flags, max) == 0.3
    assert measure.extreme_while(times, list(reversed(values)), flags, max) == 1.0
    assert measure.extreme_while(times, [-0.2, -0.5, 0.1, -0.9, 0.0], flags, min) == -0.5
    assert measure.extreme_while(times, [-0.5, -0.2, 0.1, -0.9, 0.0], flags, min) == -0.5
    with pytest.raises(measure.MeasureError):
        measure.extreme_while(times, values, flags[:-1], max)
    with pytest.raises(measure.MeasureError):
        measure.extreme_while(times, values, [False] * 5, max)
    with pytest.raises(measure.MeasureError):
        measure.extreme_while(times, values[:2] + [math.nan] + values[3:], flags, max)


def test_rail_fraction_and_last_release():
    times = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0]
    rails = [0.2, 1.0, 2.0, 2.0, 2.0, 2.0]
    rest = [0.1, 0.9, 1.8, 0.2, 1.9, 0.1]
    fraction = measure.rail_fraction(rest, rails, 0.5, 1.0)
    assert fraction == pytest.approx([1.0, 0.9, 0.9, 0.1, 0.95, 0.05])
    assert measure.rail_fraction(rest, rails, 0.5, 0.0)[0] == 0.0
    assert measure.last_release(times, fraction) == 5.0
    assert measure.last_release(times, fraction[:4] + [0.95, 0.95]) == 3.0
    with pytest.raises(measure.MeasureError):
        measure.rail_fraction(rest[:-1], rails, 0.5, 1.0)
    with pytest.raises(measure.MeasureError):
        measure.last_release(times, [1.0] * 6)
