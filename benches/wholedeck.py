"""A plain whole-circuit deck run as a command bench, on the netlist and integration of the deck builder's runs
(npn13G2 units merged, trapezoidal with the gear fallback), so that it costs what the carrier bench's runs cost.
The deck's log is printed as it stands, so its figures are read as a deck's are.

usage: wholedeck.py [--method gear] DECK [PARAMETER ...]   each PARAMETER is read from SIGNOFF_<PARAMETER>
and set by .param; --method gear starts with gear, for a deck on which trap stops more often than not
"""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from ovembench import circuit


def main(argv):
    method = circuit.METHOD
    if argv[1:2] == ["--method"]:
        method, argv = argv[2] if len(argv) > 2 else "", argv[:1] + argv[3:]
    if len(argv) < 2:
        sys.exit(__doc__.strip().split("usage: ")[-1])
    folder = Path(os.environ["SIGNOFF_DIR"])
    started = circuit.cpu_seconds()
    deck = Path(argv[1])
    parameters = {}
    for name in argv[2:]:
        key = f"SIGNOFF_{name.upper()}"
        if key not in os.environ:
            sys.exit(f"wholedeck.py: {key} is not set")
        parameters[name] = os.environ[key]
    text = circuit.whole_deck(deck.read_text(), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                              parameters, method)
    print(circuit.run_deck(folder, deck.stem, text))
    for line in circuit.cost_lines(started):
        print(line)


if __name__ == "__main__":
    main(sys.argv)
