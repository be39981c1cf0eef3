"""Regulation bench: trim code chosen at 27 C from one run at code 16, confirmed, then the crossing at the corner's temperature."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from ovembench import circuit

CODE_STEP = 0.0025
SEARCH_PCT = [-2, 0, 2]
NEAR_PCT = [-2, -0.75, 0.75, 2]


def code_for(error, code):
    """A higher code raises the reference, and with it the crossing, by one step a code."""
    return min(31, max(0, code - round(error / CODE_STEP)))


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    temperature = float(os.environ["SIGNOFF_TEMP"])
    started = circuit.cpu_seconds()
    search = circuit.rails(circuit.SET_POINT, SEARCH_PCT)
    near = circuit.rails(circuit.SET_POINT, NEAR_PCT)

    untrimmed = circuit.find_crossing(folder, "code16_27c", search, 16, temperature=27)[0]
    code = code_for(untrimmed / circuit.SET_POINT - 1, 16)
    confirmed = circuit.find_crossing(folder, "chosen_27c", near, code, temperature=27)[0]
    error_27c = confirmed / circuit.SET_POINT - 1
    chosen = code_for(error_27c, code) if abs(error_27c) > CODE_STEP / 2 else code
    if chosen != code:
        print(f"code {code} left {100 * error_27c:.3f}% at 27 C; code {chosen} is taken unconfirmed")
    crossing = circuit.find_crossing(folder, "corner", near, chosen, temperature=temperature)[0]

    print(f"untrimmed_27c_pct = {100 * (untrimmed / circuit.SET_POINT - 1):.4f}")
    print(f"code = {chosen}")
    print(f"error_27c_pct = {100 * error_27c:.4f}")
    print(f"crossing_v = {crossing:.5f}")
    print(f"error_pct = {100 * (crossing / circuit.SET_POINT - 1):.4f}")
    print(f"cpu_s = {circuit.cpu_seconds() - started:.4g}")


if __name__ == "__main__":
    main()
