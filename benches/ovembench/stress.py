"""Largest gate and drain-source voltage of every MOS in a whole-circuit run, from the netlists the run reads."""
import re
from dataclasses import dataclass
from pathlib import Path

MOS_MODELS = {"sg13_hv_nmos", "sg13_hv_pmos"}
LINE = re.compile(r"^stress (\S+) ([-+0-9.eE]+) ([-+0-9.eE]+)\s*$", re.M)


class NetlistError(ValueError):
    pass


@dataclass
class Device:
    path: str
    drain: str
    gate: str
    source: str


def _lines(text):
    """Logical lines: continuations joined, comments and inline '$' or ';' comments dropped."""
    joined = []
    for raw in text.splitlines():
        line = re.split(r"\s[$;]", raw, maxsplit=1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not joined:
                raise NetlistError("a continuation line opens the netlist")
            joined[-1] += " " + line.lstrip()[1:]
        else:
            joined.append(line.strip())
    return joined


def read_subcircuits(paths):
    """Every .subckt in the files: name -> (ports, element lines)."""
    subcircuits = {}
    for path in paths:
        current = None
        for line in _lines(Path(path).read_text()):
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                if current is not None:
                    raise NetlistError(f"{path}: .subckt {words[1]} opens inside {current}")
                current = words[1].lower()
                ports = [word.lower() for word in words[2:] if "=" not in word]
                subcircuits[current] = (ports, [])
            elif keyword == ".ends":
                if current is None:
                    raise NetlistError(f"{path}: .ends without .subckt")
                current = None
            elif current is not None and not keyword.startswith("."):
                subcircuits[current][1].append(words)
        if current is not None:
            raise NetlistError(f"{path}: .subckt {current} is not closed")
    return subcircuits


def _node_words(words):
    return [word.lower() for word in words if "=" not in word]


def devices(subcircuits, top, instance, nodes):
    """MOS devices under one instance of top, with ngspice's names for their nets."""
    if top not in subcircuits:
        raise NetlistError(f"no .subckt {top}")
    ports, elements = subcircuits[top]
    if len(ports) != len(nodes):
        raise NetlistError(f"{instance} joins {len(nodes)} nets to {top}, which has {len(ports)} ports")
    mapping = dict(zip(ports, nodes))

    def net(name):
        if name == "0":
            return "0"
        return mapping.get(name, f"{instance}.{name}")

    found = []
    for words in elements:
        name = words[0].lower()
        if name[0] == "x":
            terms = _node_words(words[1:])
            model = terms[-1]
            if model in MOS_MODELS:
                drain, gate, source = (net(term) for term in terms[:3])
                found.append(Device(f"{instance}.{name}", drain, gate, source))
            elif model in subcircuits:
                found += devices(subcircuits, model, f"{instance}.{name}", [net(term) for term in terms[:-1]])
        elif name[0] == "m":
            terms = _node_words(words[1:])
            if terms[4] in MOS_MODELS:
                drain, gate, source = (net(term) for term in terms[:3])
                found.append(Device(f"{instance}.{name}", drain, gate, source))
    return found


def _voltage(net):
    return "0" if net == "0" else f"v({net})"


def saved_nets(found):
    return sorted({net for device in found for net in (device.drain, device.gate, device.source) if net != "0"})


def control_lines(found, start=0.0):
    """ngspice lines that print, for each device, its largest gate-to-diffusion and drain-source voltage."""
    lines = []
    for device in found:
        drain, gate, source = (_voltage(net) for net in (device.drain, device.gate, device.source))
        window = f"stress_window*" if start > 0 else ""
        lines.append(f"let stress_g = vecmax({window}abs({gate} - {source}))")
        lines.append(f"let stress_gd = vecmax({window}abs({gate} - {drain}))")
        lines.append(f"let stress_d = vecmax({window}abs({drain} - {source}))")
        lines.append("if stress_gd > stress_g\n  let stress_g = stress_gd\nend")
        lines.append(f'echo "stress {device.path} $&stress_g $&stress_d"')
    if start > 0:
        lines.insert(0, f"let stress_window = time ge {start:g}")
    return lines


def worst(log, found):
    """Largest gate and drain-source voltage, each with its device, from the lines control_lines printed."""
    seen = {}
    for match in LINE.finditer(log):
        seen[match.group(1)] = (float(match.group(2)), float(match.group(3)))
    missing = [device.path for device in found if device.path not in seen]
    if missing:
        raise NetlistError(f"{len(missing)} devices printed no stress line, {missing[0]} first")
    if not found:
        raise NetlistError("the netlist holds no MOS device")
    gate = max(found, key=lambda device: seen[device.path][0])
    drain = max(found, key=lambda device: seen[device.path][1])
    return (seen[gate.path][0], gate.path), (seen[drain.path][1], drain.path)
