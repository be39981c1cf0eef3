import re
from pathlib import Path

import pytest

from ovembench import circuit

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.M)


def standin_deck(bench, standin, parameters):
    """The bench deck with ovem replaced by a stand-in subcircuit and the transformer left out."""
    lines = []
    for line in (ROOT / "benches" / bench).read_text().splitlines():
        if line.startswith(".include $ROOT/") or line.startswith("Xtransformer"):
            continue
        lines.append(line)
    settings = " ".join(f"{name}={value}" for name, value in parameters.items())
    lines[1:1] = [f".include {CASES / standin}", f".param vdd=3.3 {settings}"]
    return "\n".join(lines) + "\n"


def figures(folder, bench, standin, parameters):
    log, _ = circuit.batch_timed(folder, Path(bench).stem, standin_deck(bench, standin, parameters))
    return {name: float(value) for name, value in FIGURE.findall(log)}


def clockstop(folder, timeouts, outp_dips, outn_dips):
    parameters = {f"t{index}": f"{value}u" for index, value in enumerate(timeouts, start=1)}
    parameters.update({f"p{index}": value for index, value in enumerate(outp_dips, start=1)})
    parameters.update({f"n{index}": value for index, value in enumerate(outn_dips, start=1)})
    return figures(folder, "clockstop.sp", "clockstop_standin.sp", parameters)


def test_clockstop_reads_the_longest_and_shortest_timeout(tmp_path):
    # the clock's edge crosses half the rail 1 ns into its 2 ns ramp
    found = clockstop(tmp_path, [0.40, 0.45, 0.52, 0.33], [-0.2, -0.45, 0, 0], [0, 0, -0.1, -0.3])
    assert found["timeout_max_us"] == pytest.approx(0.519, abs=0.002)
    assert found["timeout_min_us"] == pytest.approx(0.329, abs=0.002)
    assert found["rest_low_v"] == pytest.approx(-0.45, abs=0.005)
    assert found["peak_ratio"] == pytest.approx(1.5 / 3.3, rel=1e-3)


def test_clockstop_picks_the_same_worst_in_the_other_order(tmp_path):
    found = clockstop(tmp_path, [0.33, 0.52, 0.45, 0.40], [0, 0, -0.1, -0.3], [-0.2, -0.45, 0, 0])
    assert found["timeout_max_us"] == pytest.approx(0.519, abs=0.002)
    assert found["timeout_min_us"] == pytest.approx(0.329, abs=0.002)
    assert found["rest_low_v"] == pytest.approx(-0.45, abs=0.005)


def test_clockstop_fails_when_a_stop_never_rests(tmp_path):
    # the third stop's REST rises only after the restart
    with pytest.raises(circuit.RunError):
        clockstop(tmp_path, [0.40, 0.45, 4.2, 0.33], [0, 0, 0, 0], [0, 0, 0, 0])


def clockduty(folder, release, first, second):
    return figures(folder, "clockduty.sp", "clockduty_standin.sp",
                   {"release": f"{release}u", "g1": first, "g2": second})


def test_clockduty_reads_the_highest_rest_after_release(tmp_path):
    assert clockduty(tmp_path, 1.0, 0.2, 0.1)["rest_high_frac"] == pytest.approx(0.2, abs=0.002)
    assert clockduty(tmp_path, 1.0, 0.1, 0.2)["rest_high_frac"] == pytest.approx(0.2, abs=0.002)


def test_clockduty_prints_nothing_for_a_late_release(tmp_path):
    assert "rest_high_frac" not in clockduty(tmp_path, 2.5, 0.0, 0.1)


def test_clockduty_fails_when_rest_is_never_released(tmp_path):
    with pytest.raises(circuit.RunError):
        clockduty(tmp_path, 9.0, 0.0, 0.0)
