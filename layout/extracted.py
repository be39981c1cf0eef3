"""Write the extracted netlist that signoff simulates from its own extraction of a cell: selft=0 restored on
every npn13G2 as the schematic has it, the shorted dummy units left out, and coupling capacitors under 1 fF
moved to ground.

Magic's netlist carries the npn13G2's geometry but not the instance parameter selft, so the kit's default
would turn self-heating on in the extracted core only. A dummy npn13G2 with its four terminals on one net
carries no current, and LVS drops it too. About 1,600 of the 2,900 capacitors are couplings under 0.1 fF.
Each coupling under 1 fF moves to ground at both of its nets, and each net's grounded capacitance is summed
into one capacitor, so every net keeps its total. On a 5 us start-up trial of the whole circuit at tt this
took the CPU time from 112 s to 44 s (the schematic core takes 35 s), and it let the operating point of the
whole circuit at 3.6 V converge, which failed with selft=0 and every capacitor kept.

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
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(f"* written by layout/extracted.py from {source.name}: selft=0 on its {count} npn13G2,"
                      f" couplings under {COUPLING_FLOOR * 1e15:g} fF to ground\n" + lump(restored))
    print(f"{output}: selft=0 on {count} npn13G2")


if __name__ == "__main__":
    main(sys.argv)
