import pytest

from ovembench import records


def write_samples(folder, values):
    for number, value in enumerate(values, start=1):
        run = folder / f"tt_sample_{number}"
        run.mkdir()
        (run / "run.log").write_text(f"noise\nvref_v = {value}\nrgood_frac = 1\n")


def test_samples_in_order_and_their_statistics(tmp_path):
    write_samples(tmp_path, [1.00, 1.02, 1.04, 1.06, 1.08, 1.10, 1.12, 1.14, 1.16, 1.18, 1.20])
    samples = records.sample_figures(tmp_path, ["vref_v", "rgood_frac"])
    assert [sample["vref_v"] for sample in samples][:3] == [1.00, 1.02, 1.04]
    assert samples[10]["vref_v"] == 1.20
    result = records.statistics([sample["vref_v"] for sample in samples])
    assert result["mean"] == pytest.approx(1.10)
    assert result["sigma"] == pytest.approx(0.06633, rel=1e-3)
    assert (result["least"], result["greatest"]) == (1.00, 1.20)
    assert records.statistics([3.0, -1.0])["least"] == -1.0
    assert records.statistics([-1.0, 3.0])["greatest"] == 3.0


def test_missing_or_garbled_samples_fail(tmp_path):
    with pytest.raises(records.RecordError):
        records.sample_figures(tmp_path, ["vref_v"])
    write_samples(tmp_path, [1.0, 1.1])
    with pytest.raises(records.RecordError):
        records.sample_figures(tmp_path, ["vref_v", "absent"])
    (tmp_path / "tt_sample_2" / "run.log").write_text("vref_v = garbage\n")
    with pytest.raises(records.RecordError):
        records.sample_figures(tmp_path, ["vref_v"])
    (tmp_path / "tt_sample_2" / "run.log").unlink()
    with pytest.raises(records.RecordError):
        records.sample_figures(tmp_path, ["vref_v"])
    with pytest.raises(records.RecordError):
        records.statistics([1.0])
    with pytest.raises(records.RecordError):
        records.statistics([1.0, float("nan")])


def test_row_verdicts():
    text = ("railsweep ss_hot: good_error_pct=0.12\n"
            "row rgood_low_rail, met on the schematic: 0.121215 % (at most 0.5) at ss_hot\n"
            "row rgood_high_rail, missed on the schematic: 3.1 V (at most 3) at ss_hot\n")
    assert records.row_verdicts(text) == [
        ("rgood_low_rail", "met on the schematic", "0.121215 % (at most 0.5) at ss_hot"),
        ("rgood_high_rail", "missed on the schematic", "3.1 V (at most 3) at ss_hot")]
    with pytest.raises(records.RecordError):
        records.row_verdicts("railsweep ss_hot: good_error_pct=0.12\n")


def test_run_figures_by_corner():
    text = ("dwell tt: crossing_v=3.2996, crossing_double_v=3.3001, crossing_shift_pct=0.0152\n"
            "dwell ss_cold: crossing_v=3.31, crossing_shift_pct=-0.01\n"
            "carrier tt: peak_v=0.7\n"
            "Not a sign-off. Extracted netlists\n")
    assert records.run_figures(text, "dwell") == {
        "tt": {"crossing_v": 3.2996, "crossing_double_v": 3.3001, "crossing_shift_pct": 0.0152},
        "ss_cold": {"crossing_v": 3.31, "crossing_shift_pct": -0.01}}


def test_run_figures_missing_or_garbled_fail():
    with pytest.raises(records.RecordError):
        records.run_figures("carrier tt: peak_v=0.7\n", "dwell")
    with pytest.raises(records.RecordError):
        records.run_figures("dwell tt: crossing_v=three\n", "dwell")
    with pytest.raises(records.RecordError):
        records.run_figures("dwell tt: the command of bench dwell exited with 1\n", "dwell")
