"""Regulation bench: the crossing at code 16 and 27 C, the code that brings it to the set point from the code
steps of a core-level run at 27 C, then the crossing at that code and the corner's temperature."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from ovembench import blocks, circuit

TRIM_TEMPERATURE = 27.0
CENTRE_CODE = 16
NOMINAL_STEP = 0.0025
SEARCH_PCT = [-2, 0, 2]
NEAR_PCT = [-2, -0.75, 0.75, 2]


def crossing_at(crossing, centre, figures):
    """The 27 C crossing moved from the centre code's core figures to another code's: SENSE moves by the change
    of VREFI times (1 - 1/G) over the divider ratio."""
    shift = (figures["vrefi"] - centre["vrefi"]) * (1 - 1 / centre["gain"]) / centre["alpha"]
    return crossing + shift


def best_code(crossing, centre, core_at):
    """The code whose predicted crossing lies nearest the set point: from the nominal step's guess, one code at
    a time towards the set point while the prediction improves; a higher code raises VREFI."""
    code = min(31, max(0, CENTRE_CODE - round((crossing / circuit.SET_POINT - 1) / NOMINAL_STEP)))
    predicted = {code: crossing_at(crossing, centre, core_at(code))}
    while True:
        neighbour = code + (1 if predicted[code] < circuit.SET_POINT else -1)
        if not 0 <= neighbour <= 31 or neighbour in predicted:
            break
        predicted[neighbour] = crossing_at(crossing, centre, core_at(neighbour))
        if abs(predicted[neighbour] - circuit.SET_POINT) >= abs(predicted[code] - circuit.SET_POINT):
            break
        code = neighbour
    return code, predicted


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    temperature = float(os.environ["SIGNOFF_TEMP"])
    started = circuit.cpu_seconds()

    untrimmed = circuit.find_crossing(folder, "code16_27c", circuit.rails(circuit.SET_POINT, SEARCH_PCT),
                                      CENTRE_CODE, temperature=TRIM_TEMPERATURE)[0]
    cores = {}

    def core_at(code):
        if code not in cores:
            cores[code] = blocks.core_run(folder, f"core_27c_code{code}", TRIM_TEMPERATURE, code)[0]
        return cores[code]

    centre = core_at(CENTRE_CODE)
    code, predicted = best_code(untrimmed, centre, core_at)
    for each in sorted(predicted):
        print(f"code {each}: vrefi {cores[each]['vrefi']:.6f} V, predicted 27 C crossing {predicted[each]:.5f} V")
    crossing = circuit.find_crossing(folder, "corner", circuit.rails(circuit.SET_POINT, NEAR_PCT), code,
                                     temperature=temperature)[0]

    print(f"untrimmed_27c_pct = {100 * (untrimmed / circuit.SET_POINT - 1):.4f}")
    print(f"code = {code}")
    print(f"predicted_27c_pct = {100 * (predicted[code] / circuit.SET_POINT - 1):.4f}")
    print(f"crossing_v = {crossing:.5f}")
    print(f"error_pct = {100 * (crossing / circuit.SET_POINT - 1):.4f}")
    for line in circuit.cost_lines(started):
        print(line)


if __name__ == "__main__":
    main()
