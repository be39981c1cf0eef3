import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import run_cost  # noqa: E402

CASE = Path(__file__).resolve().parent / "cases/run_cost/ovem"


def by_run(found):
    return {(run.config, run.bench, run.run): run for run in found}


def test_runs_of_decks_commands_and_faults():
    found = by_run(run_cost.runs(CASE, "ovem"))
    assert len(found) == 5
    carrier = found["ovem", "carrier", "tt"]
    assert (carrier.cpu, carrier.simulated_us, carrier.per_us) == (420, 45, 9)
    clockstop = found["ovem", "clockstop", "tt_phase_0"]
    assert (clockstop.cpu, clockstop.simulated_us, clockstop.per_us) == (129, 25.8, 5)
    linesens = found["ovem", "linesens", "tt"]
    assert (linesens.cpu, linesens.simulated_us, linesens.per_us) == (2.5, 0, None)
    # one analysis time line before the reset and one at the end
    fault = found["ovem fault rf", "closed_gain", "tt"]
    assert fault.cpu == 2.0


def test_dearest_in_either_order():
    one = run_cost.Run("c", "a", "tt", 100, 10, 90)
    two = run_cost.Run("c", "b", "tt", 100, 10, 120)
    assert run_cost.dearest([one, two]) is two
    assert run_cost.dearest([two, one]) is two
    with pytest.raises(run_cost.CostError):
        run_cost.dearest([run_cost.Run("c", "d", "tt", 5, 0)])


def test_report_names_the_dearest_run_and_totals():
    text = run_cost.report([CASE], "Run cost", "make test", "")
    assert "CPU in all bench runs and faults: 1154 s in 5 runs." in text
    # a trap run that stopped counts with the gear run after it
    assert "ovem carrier ss_cold, 14.00 s/us" in text
    assert "1291" in text


def copy(tmp_path):
    root = tmp_path / "ovem"
    shutil.copytree(CASE, root)
    return root


def test_missing_or_garbled_inputs_fail(tmp_path):
    root = copy(tmp_path)
    log = root / "spec/clockstop/tt_phase_0/run.log"
    log.write_text("peak_ratio = 0.98\nTotal analysis time (seconds) = 129\n")
    with pytest.raises(run_cost.CostError):
        run_cost.runs(root, "ovem")
    log.write_text("simulated_us = 25.8\n")
    with pytest.raises(run_cost.CostError):
        run_cost.runs(root, "ovem")
    log.write_text("simulated_us = 25.8\nTotal analysis time (seconds) = slow\n")
    with pytest.raises(run_cost.CostError):
        run_cost.runs(root, "ovem")


def test_command_without_cost_lines_fails(tmp_path):
    root = copy(tmp_path)
    (root / "spec/carrier/tt/command.log").write_text("cpu_s = 420\nwhole_runs = 2\n")
    with pytest.raises(run_cost.CostError):
        run_cost.runs(root, "ovem")


def test_run_folder_without_log_and_report_without_checks_fail(tmp_path):
    root = copy(tmp_path)
    (root / "spec/carrier/tt/command.log").unlink()
    with pytest.raises(run_cost.CostError):
        run_cost.runs(root, "ovem")
    root = copy(tmp_path / "again")
    (root / "report.json").write_text('{"verdict": "PASS"}')
    with pytest.raises(run_cost.CostError):
        run_cost.check_seconds(root)
    (root / "report.json").unlink()
    with pytest.raises(run_cost.CostError):
        run_cost.check_seconds(root)
