import pytest

from ovembench import stress

CASES = __import__("pathlib").Path(__file__).parent / "cases"


def found():
    subcircuits = stress.read_subcircuits([CASES / "stress_netlist.sp"])
    return stress.devices(subcircuits, "top", "xdut", ["in", "out", "0"])


def test_devices_carry_ngspice_net_names():
    devices = {device.path: device for device in found()}
    assert set(devices) == {"xdut.xleft.xn1", "xdut.xleft.xp1", "xdut.xright.xn1", "xdut.xright.xp1", "xdut.mn2"}
    first = devices["xdut.xleft.xn1"]
    assert (first.drain, first.gate, first.source) == ("in", "out", "xdut.xleft.mid")
    second = devices["xdut.xright.xp1"]
    assert (second.drain, second.gate, second.source) == ("xdut.xright.mid", "xdut.inner", "out")
    assert devices["xdut.mn2"].source == "0"
    assert "0" not in stress.saved_nets(found())


def test_control_lines_reference_ground_as_zero():
    lines = "\n".join(stress.control_lines(found()))
    assert "v(0)" not in lines
    assert 'echo "stress xdut.mn2 $&stress_g $&stress_d"' in lines


def log_for(devices, values):
    return "\n".join(f"stress {device.path} {gate} {drain}" for device, (gate, drain) in zip(devices, values))


def test_worst_picks_the_largest_in_either_order():
    devices = found()
    values = [(1.0, 2.0), (3.5, 0.5), (2.0, 3.6), (0.1, 0.1), (0.2, 0.3)]
    (gate, gate_device), (drain, drain_device) = stress.worst(log_for(devices, values), devices)
    assert (gate, gate_device) == (3.5, devices[1].path)
    assert (drain, drain_device) == (3.6, devices[2].path)
    reordered = list(reversed(devices))
    (gate, gate_device), (drain, drain_device) = stress.worst(log_for(reordered, list(reversed(values))), reordered)
    assert (gate, gate_device) == (3.5, devices[1].path)
    assert (drain, drain_device) == (3.6, devices[2].path)


def test_missing_or_garbled_input_fails(tmp_path):
    devices = found()
    with pytest.raises(stress.NetlistError):
        stress.worst(log_for(devices[:-1], [(1.0, 1.0)] * 4), devices)
    with pytest.raises(stress.NetlistError):
        stress.worst("stress xdut.mn2 nan-ish 1.0", devices[-1:])
    with pytest.raises(stress.NetlistError):
        stress.devices(stress.read_subcircuits([CASES / "stress_netlist.sp"]), "top", "xdut", ["in", "0"])
    with pytest.raises(stress.NetlistError):
        stress.devices(stress.read_subcircuits([CASES / "stress_netlist.sp"]), "absent", "xdut", [])
    unclosed = tmp_path / "unclosed.sp"
    unclosed.write_text(".subckt open A\nR1 A 0 1k\n")
    with pytest.raises(stress.NetlistError):
        stress.read_subcircuits([unclosed])
    with pytest.raises(FileNotFoundError):
        stress.read_subcircuits([tmp_path / "missing.sp"])
