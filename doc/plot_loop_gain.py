"""Draws doc/loop_gain_tt.png, the amplifier's loop gain and phase, from a run of the loop_gain bench.

Usage: python3 doc/plot_loop_gain.py [RUN_FOLDER [PNG]]
"""
import sys

import benchrun


def main(argv):
    folder = benchrun.folder_of(argv, "loop_gain")
    png = argv[1] if len(argv) > 1 else benchrun.ROOT / "doc/loop_gain_tt.png"
    frequency, gain_db, phase_frequency, phase_deg = benchrun.columns(folder / "loop_gain.txt", 4)
    if (frequency != phase_frequency).any():
        benchrun.fail(f"{folder / 'loop_gain.txt'}: gain and phase are on different frequencies")

    figure, (gain, phase) = benchrun.figure(2)
    gain.semilogx(frequency, gain_db)
    gain.axhline(0, color="grey", linewidth=0.8)
    gain.set_xlabel("frequency (Hz)")
    gain.set_ylabel("loop gain (dB)")
    phase.semilogx(frequency, phase_deg)
    phase.axhline(-180, color="grey", linewidth=0.8)
    phase.set_xlabel("frequency (Hz)")
    phase.set_ylabel("loop phase (deg)")
    for axes in (gain, phase):
        axes.grid(linewidth=0.3)
    benchrun.save(figure, benchrun.caption_of(folder), png)


if __name__ == "__main__":
    main(sys.argv[1:])
