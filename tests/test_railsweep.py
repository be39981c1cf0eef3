import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/rgood_ramp"
FIGURE = re.compile(r"^rgood_low_frac = (\S+)$", re.M)


def ramp_lines():
    """The deck's ramp analysis and its figure, from the tran line to the line before rusage."""
    lines = (ROOT / "benches/railsweep.sp").read_text().splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith("tran "))
    stop = next(index for index, line in enumerate(lines) if line.startswith("rusage"))
    return lines[start:stop]


def low_frac(case, folder):
    deck = (CASES / f"{case}.sp").read_text() + "\n".join([".control", *ramp_lines(), ".endc", ".end", ""])
    path = folder / "deck.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True,
                            timeout=120)
    found = FIGURE.findall(result.stdout)
    assert len(found) <= 1
    return float(found[0]) if found else None


def test_blip_before_the_rise(tmp_path):
    assert low_frac("blip", tmp_path) == pytest.approx(0.3, abs=2e-3)


@pytest.mark.parametrize("case", ["small_then_large", "large_then_small"])
def test_highest_blip_in_either_order(case, tmp_path):
    assert low_frac(case, tmp_path) == pytest.approx(0.3, abs=2e-3)


def test_counts_from_half_a_volt_and_leaves_the_edge_out(tmp_path):
    assert low_frac("below_half_volt", tmp_path) == pytest.approx(0.01, abs=1e-3)


def test_an_earlier_rise_counts(tmp_path):
    assert low_frac("two_rises", tmp_path) == pytest.approx(1.0, abs=2e-3)


@pytest.mark.parametrize("case", ["never_rises", "falls_again", "no_flag"])
def test_no_figure_without_one_lasting_rise(case, tmp_path):
    assert low_frac(case, tmp_path) is None
