import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RULES = ROOT / "layout/rules.py"
CASES = ROOT / "tests/cases/layout_rule_cases.py"
METALS = ("Metal2", "Metal3", "Metal4", "Metal5")


def imports_klayout(python):
    try:
        return subprocess.run([python, "-c", "import klayout.db"], capture_output=True).returncode == 0
    except OSError:
        return False


@pytest.fixture(scope="module")
def python():
    candidates = [os.environ.get("PYTHON_EXE"), sys.executable, shutil.which("python3")]
    for candidate in candidates:
        if candidate and imports_klayout(candidate):
            return candidate
    pytest.fail("no python that imports klayout ($PYTHON_EXE, this python or python3)")


@pytest.fixture(scope="module")
def cases(python, tmp_path_factory):
    folder = tmp_path_factory.mktemp("layout_rule_cases")
    subprocess.run([python, str(CASES), str(folder)], check=True)
    return folder


def check(python, gds, *cell):
    result = subprocess.run([python, str(RULES), str(gds), *cell], capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals and not line.startswith(" "):
            figures[name] = value
    result.figures = figures
    return result


def places(result, label):
    return [line.strip() for line in result.stdout.splitlines() if line.startswith(f"  {label} ")]


# LU.b

@pytest.mark.parametrize("case", ["lu_near", "lu_diagonal", "lu_n_plus_in_nwell"])
def test_n_plus_within_reach_passes(python, cases, case):
    result = check(python, cases / f"{case}.gds")
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.figures["lu_b_violations"] == "0"
    assert result.figures["lu_b_ties"] == "1"


def test_n_plus_just_beyond_reach_fails(python, cases):
    result = check(python, cases / "lu_far.gds")
    assert result.returncode == 1
    assert result.figures["lu_b_violations"] == "1"
    assert "x 0.000 to 0.100, y 0.000 to 1.000 um" in places(result, "LU.b")[0]


def test_every_part_of_a_long_area_is_checked(python, cases):
    result = check(python, cases / "lu_part.gds")
    assert result.returncode == 1
    assert "x 16.000 to 40.000, y 0.000 to 1.000 um" in places(result, "LU.b")[0]


def test_reach_is_a_distance_not_a_square(python, cases):
    result = check(python, cases / "lu_diagonal_far.gds")
    assert result.returncode == 1
    assert "x 0.000 to 0.725, y 0.000 to 0.725 um" in places(result, "LU.b")[0]


@pytest.mark.parametrize("case", ["lu_tie_without_contact", "lu_tie_without_metal", "lu_tie_in_nwell"])
def test_tie_needs_contact_metal_and_substrate(python, cases, case):
    result = check(python, cases / f"{case}.gds")
    assert result.returncode == 1
    assert result.figures["lu_b_ties"] == "0"
    assert result.figures["lu_b_violations"] == "1"


@pytest.mark.parametrize("case, missing", [("lu_no_activ", "Activ (1/0)"), ("lu_no_n_plus", "no N+ Activ")])
def test_latchup_without_its_layers_fails(python, cases, case, missing):
    result = check(python, cases / f"{case}.gds")
    assert result.returncode == 2
    assert missing in result.stderr
    assert "lu_b_violations" not in result.figures


# wide-line spacing

@pytest.mark.parametrize("case", [
    "metal1_clear", "metal1_narrow_pair", "metal1_run_1um", "metal1_at_0p23", "metal1_sheet_clear",
    "metal1_sheet_short_run", "topmetal2_clear", "topmetal2_short_run",
    *(f"{metal.lower()}_at_0p24" for metal in METALS),
])
def test_wide_line_space_passes(python, cases, case):
    result = check(python, cases / f"{case}.gds")
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.figures["wide_space_violations"] == "0"


def test_left_edge_of_a_wide_line(python, cases):
    result = check(python, cases / "metal1_left.gds")
    assert result.returncode == 1
    assert result.figures["wide_space_violations_metal1"] == "1"
    assert places(result, "Metal1") == ["Metal1 space 0.200 um beside a wide line: x -0.200 to 0.000, y 0.000 to 5.000 um"]


def test_right_edge_of_a_wide_line(python, cases):
    result = check(python, cases / "metal1_right.gds")
    assert result.returncode == 1
    assert result.figures["wide_space_violations_metal1"] == "1"
    assert places(result, "Metal1") == ["Metal1 space 0.200 um beside a wide line: x 0.500 to 0.700, y 0.000 to 5.000 um"]


def test_both_edges_count_apart(python, cases):
    result = check(python, cases / "metal1_both.gds")
    assert result.figures["wide_space_violations_metal1"] == "2"
    assert result.figures["wide_space_violations"] == "2"
    assert len(places(result, "Metal1")) == 2


@pytest.mark.parametrize("case, layer, space", [
    ("metal1_run_1p2um", "Metal1", "0.200"),
    ("metal1_wide_pair", "Metal1", "0.200"),
    ("metal1_sheet_close", "Metal1", "0.500"),
    ("topmetal2_close", "TopMetal2", "4.500"),
    *((f"{metal.lower()}_at_0p23", metal, "0.230") for metal in METALS),
])
def test_wide_line_space_fails(python, cases, case, layer, space):
    result = check(python, cases / f"{case}.gds")
    assert result.returncode == 1
    assert result.figures[f"wide_space_violations_{layer.lower()}"] == "1"
    assert result.figures["wide_space_violations"] == "1"
    assert places(result, layer)[0].startswith(f"{layer} space {space} um")


@pytest.mark.parametrize("case", ["metal1_step_low_first", "metal1_step_high_first"])
def test_least_space_is_reported(python, cases, case):
    result = check(python, cases / f"{case}.gds")
    assert result.figures["wide_space_violations_metal1"] == "1"
    assert places(result, "Metal1")[0].startswith("Metal1 space 0.200 um")


def test_wide_space_without_metal_fails(python, cases):
    result = check(python, cases / "no_metal.gds")
    assert result.returncode == 2
    assert "Metal1 8/0" in result.stderr
    assert "wide_space_violations" not in result.figures


# inputs

def test_missing_gds_fails(python, tmp_path):
    result = check(python, tmp_path / "absent.gds")
    assert result.returncode == 2
    assert "no such file" in result.stderr


@pytest.mark.parametrize("content", [b"", b"not a layout\n" * 20])
def test_unreadable_gds_fails(python, tmp_path, content):
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(content)
    result = check(python, gds)
    assert result.returncode == 2
    assert "unreadable" in result.stderr


def test_truncated_gds_fails(python, cases, tmp_path):
    whole = (cases / "lu_near.gds").read_bytes()
    gds = tmp_path / "truncated.gds"
    gds.write_bytes(whole[: len(whole) // 2])
    result = check(python, gds)
    assert result.returncode == 2
    assert "unreadable" in result.stderr


def test_absent_cell_fails(python, cases):
    result = check(python, cases / "lu_near.gds", "ovem_core")
    assert result.returncode == 2
    assert "no cell ovem_core" in result.stderr


def test_named_cell_is_the_one_checked(python, cases):
    assert check(python, cases / "two_tops.gds").returncode == 2
    assert check(python, cases / "two_tops.gds", "case").returncode == 0
    assert check(python, cases / "two_tops.gds", "other").figures["lu_b_violations"] == "1"
