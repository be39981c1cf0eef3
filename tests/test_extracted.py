import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import extracted  # noqa: E402

CASE = ROOT / "tests/cases/extracted_npn.spice"


def test_selft_on_every_npn_and_the_shorted_dummy_dropped():
    text, count = extracted.restore(CASE.read_text())
    lines = text.splitlines()
    assert count == 2
    assert lines[2] == "X0 E1 E1 VSS VSS npn13g2 nx=1 selft=0"
    assert lines[3] == "X1 E2 E2 VSS VSS npn13g2 nx=1 selft=0"
    assert lines[4] == "X2 E2 VDD VSS rppd l=10u w=0.5u b=0"
    assert not any(line.startswith("X3 ") for line in lines)
    assert len(lines) == len(CASE.read_text().splitlines()) - 1


def test_selft_zero_kept_and_other_value_refused():
    text, count = extracted.restore("X0 a a 0 0 npn13g2 nx=1 selft=0\n")
    assert (text, count) == ("X0 a a 0 0 npn13g2 nx=1 selft=0\n", 1)
    with pytest.raises(extracted.NetlistError):
        extracted.restore("X0 a a 0 0 npn13g2 nx=1 selft=1\n")


def test_no_npn_and_continued_line_fail():
    with pytest.raises(extracted.NetlistError):
        extracted.restore("X2 a b 0 rppd l=10u w=0.5u b=0\n")
    with pytest.raises(extracted.NetlistError):
        extracted.restore("X3 VSS VSS VSS VSS npn13g2 nx=1\n")
    with pytest.raises(extracted.NetlistError):
        extracted.restore("X0 a a 0 0 npn13g2\n+ nx=1\n")


def run_script(source, output):
    return subprocess.run([sys.executable, str(ROOT / "layout/extracted.py"), str(source), str(output)],
                          capture_output=True, text=True)


def test_missing_source_fails(tmp_path):
    done = run_script(tmp_path / "none.spice", tmp_path / "out.spice")
    assert done.returncode != 0
    assert not (tmp_path / "out.spice").exists()


LUMPED = """.subckt pair VDD VSS a b
C1 a VSS 2e-15
C2 a b 5e-16
C3 b a 3e-15
C4 VSS b 1e-16
X0 a a VSS VSS npn13g2 nx=1
.ends pair
"""


def test_small_couplings_move_to_ground_and_nets_keep_their_totals():
    lines = extracted.lump(LUMPED).splitlines()
    assert "C3 b a 3e-15" in lines
    assert "Cg0 a VSS 2.5e-15" in lines
    assert "Cg1 b VSS 6e-16" in lines
    assert not any(line.startswith(("C1 ", "C2 ", "C4 ")) for line in lines)
    assert lines[-1] == ".ends pair"


def test_a_coupling_just_over_the_floor_stays():
    lines = extracted.lump(".subckt p VSS a b\nC1 a b 1.01e-15\n.ends p\n").splitlines()
    assert lines == [".subckt p VSS a b", "C1 a b 1.01e-15", ".ends p"]


def test_unread_or_stray_capacitors_fail():
    with pytest.raises(extracted.NetlistError):
        extracted.lump(".subckt p VSS a\nC1 a VSS 2f\n.ends p\n")
    with pytest.raises(extracted.NetlistError):
        extracted.lump("C1 a VSS 2e-15\n")
    with pytest.raises(extracted.NetlistError):
        extracted.lump(".subckt p VSS a b\nC1 a b -1e-15\n.ends p\n")


def test_output_folder_is_made(tmp_path):
    output = tmp_path / "new" / "core.spice"
    done = run_script(CASE, output)
    assert done.returncode == 0, done.stderr
    assert "selft=0 on its 2 npn13G2" in output.read_text().splitlines()[0]


FINGERS = ROOT / "tests/cases/extracted_fingers.spice"


def test_fingers_merge_with_their_diffusions_in_the_same_orientation():
    text, merged = extracted.merge_fingers(FINGERS.read_text())
    lines = [line for line in text.splitlines() if line.startswith("X")]
    assert merged == 2
    assert lines[0] == "X0 a g b VSS sg13_hv_nmos ad=1e-12 as=2.16667e-12 pd=4e-06 ps=6.33333e-06 w=2u l=1u m=3"
    assert lines[1:] == ["X3 a g b VSS sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=4u l=1u",
                         "X4 VDD g a VDD sg13_hv_pmos ad=2p pd=6u as=2p ps=6u w=2u l=1u",
                         "X5 a a VSS VSS npn13g2 nx=1"]


def test_fingers_on_other_gates_or_bulks_stay_apart():
    text = ("X0 a g b VSS sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=1u\n"
            "X1 a h b VSS sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=1u\n"
            "X2 a g b VDD sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=1u\n"
            "X3 a g b VSS sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=2u\n")
    assert extracted.merge_fingers(text) == (text, 0)


def test_fingers_that_cannot_be_read_fail():
    with pytest.raises(extracted.NetlistError):
        extracted.merge_fingers("X0 a g b VSS sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=1u m=2\n")
    with pytest.raises(extracted.NetlistError):
        extracted.merge_fingers("X0 a g b VSS sg13_hv_nmos ad=1p pd=4u w=2u l=1u\n")
    with pytest.raises(extracted.NetlistError):
        extracted.merge_fingers("X0 a g b VSS sg13_hv_nmos ad=1p pd=4u as=1p ps=4u\n+ w=2u l=1u\n")
    with pytest.raises(extracted.NetlistError):
        extracted.merge_fingers("X0 a g b VSS sg13_hv_nmos ad=1q pd=4u as=1p ps=4u w=2u l=1u\n")


def test_values_with_scale_suffixes():
    assert extracted.number("2.5p") == pytest.approx(2.5e-12)
    assert extracted.number("3meg") == pytest.approx(3e6)
    assert extracted.number("-1e-3") == pytest.approx(-1e-3)
    with pytest.raises(extracted.NetlistError):
        extracted.number("fast")
