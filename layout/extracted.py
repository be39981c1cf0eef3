"""Write the extracted netlist that signoff simulates from its own extraction of a cell: selft=0 restored on
every npn13G2 as the schematic has it, the shorted dummy units left out, the fingers of each MOS merged into one
instance of m fingers, and coupling capacitors under 1 fF moved to ground.

Magic's netlist carries the npn13G2's geometry but not the instance parameter selft, so the kit's default
would turn self-heating on in the extracted core only. A dummy npn13G2 with its four terminals on one net
carries no current, and LVS drops it too. About 1,600 of the 2,900 capacitors are couplings under 0.1 fF.
Each coupling under 1 fF moves to ground at both of its nets, and each net's grounded capacitance is summed
into one capacitor, so every net keeps its total. On a 5 us start-up trial of the whole circuit at tt this
took the CPU time from 112 s to 44 s (the schematic core takes 35 s), and it let the operating point of the
whole circuit at 3.6 V converge, which failed with selft=0 and every capacitor kept.

Magic writes each finger of a MOS as a device of its own, so the core has 238 MOS where the schematic has 116,
and device evaluation is most of a whole-circuit run's time. Fingers on the same gate, bulk, pair of
diffusion nets, width and length are one device of m fingers: the kit's MOS multiplies its currents and
charges by m and draws its mismatch with a sigma over sqrt(m W L), as for m separate fingers, and the
diffusion areas and perimeters are the fingers' mean, so every junction keeps its total. The npn13G2 units
stay separate, because the kit draws each instance's area on its own whatever its size.

usage: extracted.py SOURCE OUTPUT
"""
import re
import sys
from pathlib import Path

NPN = re.compile(r"^(X\S+(?:\s+\S+){4}\s+npn13g2\b)(.*)$", re.I)
SELFT = re.compile(r"\bselft\s*=\s*(\S+)", re.I)
CAPACITOR = re.compile(r"^C(\S+)\s+(\S+)\s+(\S+)\s+([-+0-9.eE]+)\s*$")
GROUND = "VSS"
COUPLING_FLOOR = 1e-15
MOS = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_hv_[np]mos)\s+(.*)$", re.I)
PARAMETER = re.compile(r"(\w+)=(\S+)")
DIFFUSION = ("ad", "as", "pd", "ps")


class NetlistError(ValueError):
    pass


def restore(text):
    """The netlist with selft=0 on each npn13G2 instance and no shorted dummy, and how many npn13G2 are left."""
    lines = []
    count = 0
    for line in text.splitlines():
        match = NPN.match(line)
        if match and len(set(match.group(1).split()[1:5])) == 1:
            continue
        if match:
            count += 1
            present = SELFT.search(match.group(2))
            if present and present.group(1) != "0":
                raise NetlistError(f"an npn13G2 has selft={present.group(1)}: {line}")
            if not present:
                line = f"{line} selft=0"
        elif line.startswith("+") and lines and NPN.match(lines[-1]):
            raise NetlistError(f"an npn13G2 line continues, which this script does not read: {lines[-1]}")
        lines.append(line)
    if count == 0:
        raise NetlistError("the netlist holds no npn13G2")
    return "\n".join(lines) + "\n", count


def number(text):
    """A SPICE value with an optional scale suffix."""
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumk])?", text, re.I)
    if not match:
        raise NetlistError(f"a value this script does not read: {text}")
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    return float(match.group(1)) * scale.get((match.group(2) or "").lower(), 1.0)


def merge_fingers(text):
    """Each group of MOS fingers on the same nets and size as one instance with m set, and how many were merged."""
    lines = []
    groups = {}
    merged = 0
    for line in text.splitlines():
        match = MOS.match(line)
        if not match:
            if line.startswith("+") and lines and MOS.match(lines[-1]):
                raise NetlistError(f"a MOS line continues, which this script does not read: {lines[-1]}")
            lines.append(line)
            continue
        name, drain, gate, source, bulk, model, rest = match.groups()
        parameters = dict((key.lower(), value) for key, value in PARAMETER.findall(rest))
        if "m" in parameters or "ng" in parameters or not {*DIFFUSION, "w", "l"} <= set(parameters):
            raise NetlistError(f"a MOS this script does not merge: {line}")
        areas = {key: number(parameters[key]) for key in DIFFUSION}
        if source < drain:
            drain, source = source, drain
            areas = {"ad": areas["as"], "as": areas["ad"], "pd": areas["ps"], "ps": areas["pd"]}
        key = (model.lower(), drain, gate, source, bulk, parameters["w"], parameters["l"],
               parameters.get("pre_layout", ""))
        if key in groups:
            group = groups[key]
            group["count"] += 1
            for item in DIFFUSION:
                group[item] += areas[item]
            merged += 1
            continue
        groups[key] = dict(areas, count=1, name=name, index=len(lines))
        lines.append(line)
    for (model, drain, gate, source, bulk, width, length, layout), group in groups.items():
        count = group["count"]
        if count == 1:
            continue
        diffusion = " ".join(f"{item}={group[item] / count:.6g}" for item in DIFFUSION)
        extra = f" pre_layout={layout}" if layout else ""
        lines[group["index"]] = (f"{group['name']} {drain} {gate} {source} {bulk} {model} {diffusion} w={width} "
                                 f"l={length}{extra} m={count}")
    return "\n".join(lines) + "\n", merged


def lump(text, ground=GROUND, floor=COUPLING_FLOOR):
    """Couplings under floor moved to ground, and one grounded capacitor per net in each subcircuit."""
    lines = []
    grounded = {}
    for line in text.splitlines():
        if line.startswith("C"):
            match = CAPACITOR.match(line)
            if not match:
                raise NetlistError(f"a capacitor line this script does not read: {line}")
            first, second, value = match.group(2), match.group(3), float(match.group(4))
            if value < 0:
                raise NetlistError(f"a negative capacitor: {line}")
            if ground in (first, second) or value < floor:
                for net in (first, second):
                    if net != ground:
                        grounded[net] = grounded.get(net, 0.0) + value
                continue
        elif line.lower().startswith(".ends"):
            lines += [f"Cg{index} {net} {ground} {value:.6g}" for index, (net, value) in
                      enumerate(sorted(grounded.items()))]
            grounded = {}
        lines.append(line)
    if grounded:
        raise NetlistError("capacitors outside a subcircuit")
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 3:
        raise SystemExit(__doc__.strip().splitlines()[-1])
    source, output = Path(argv[1]), Path(argv[2])
    text = source.read_text()
    restored, count = restore(text)
    fingers, merged = merge_fingers(restored)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(f"* written by layout/extracted.py from {source.name}: selft=0 on its {count} npn13G2,"
                      f" {merged} MOS fingers merged, couplings under {COUPLING_FLOOR * 1e15:g} fF to ground\n"
                      + lump(fingers))
    print(f"{output}: selft=0 on {count} npn13G2, {merged} MOS fingers merged")


if __name__ == "__main__":
    main(sys.argv)
