import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import regulation  # noqa: E402

CENTRE = {"vrefi": 1.0, "gain": 31.0, "alpha": 0.32}


def steps(size):
    """VREFI a code for an even step of size in parts, and a log of the codes asked for."""
    asked = []

    def core_at(code):
        asked.append(code)
        return {"vrefi": 1.0 + size * (code - 16)}
    return core_at, asked


def test_crossing_moves_with_vrefi_through_the_network():
    moved = regulation.crossing_at(3.3, CENTRE, {"vrefi": 1.01})
    assert moved == pytest.approx(3.3 + 0.01 * (30 / 31) / 0.32)


def test_code_from_either_side():
    core_at, _ = steps(0.0025)
    # one code moves the crossing by 0.0025 * (30 / 31) / 0.32 = 7.56 mV
    assert regulation.best_code(3.3 + 3 * 0.00756, CENTRE, core_at)[0] == 13
    assert regulation.best_code(3.3 - 3 * 0.00756, CENTRE, core_at)[0] == 19
    assert regulation.best_code(3.3 + 0.4 * 0.00756, CENTRE, core_at)[0] == 16


def test_code_when_the_step_is_not_the_nominal_one():
    core_at, asked = steps(0.00125)
    # half the nominal step: the guess from the nominal step is short by three codes
    code, predicted = regulation.best_code(3.3 + 3 * 0.00378, CENTRE, core_at)
    assert code == 13
    assert abs(predicted[13] - 3.3) < 0.0019
    assert asked == [15, 14, 13]


def test_code_stops_at_the_end_of_the_range():
    core_at, _ = steps(0.0025)
    assert regulation.best_code(3.3 - 40 * 0.00756, CENTRE, core_at)[0] == 31
    assert regulation.best_code(3.3 + 40 * 0.00756, CENTRE, core_at)[0] == 0
