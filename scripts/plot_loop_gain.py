#!/usr/bin/env python3
"""Integrator loop gain of an ota_loop bench run, for the datasheet."""
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from swelta.comparator import read_wrdata  # noqa: E402


def unity_crossing(frequency, magnitude, phase):
    """Frequency and phase where the magnitude last falls through 1, interpolated as ngspice's meas does."""
    falls = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if not len(falls):
        return None
    index = falls[-1]
    share = (magnitude[index] - 1) / (magnitude[index] - magnitude[index + 1])
    return (frequency[index] + share * (frequency[index + 1] - frequency[index]),
            phase[index] + share * (phase[index + 1] - phase[index]))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("loop_gain", help="loop_gain.txt of an ota_loop run")
    parser.add_argument("--run", required=True, help="the run that made the loop gain, printed on the plot")
    parser.add_argument("--out", default="doc/loop_gain.png")
    args = parser.parse_args()

    frequency, magnitude, phase, magnitude_electrode, phase_electrode = (
        np.asarray(column) for column in read_wrdata(args.loop_gain, 4))

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(8, 4), sharex=True)
    loops = [("electrode open", magnitude, phase, "tab:blue"),
             ("electrode connected", magnitude_electrode, phase_electrode, "tab:orange")]
    for name, loop_magnitude, loop_phase, colour in loops:
        crossing = unity_crossing(frequency, loop_magnitude, loop_phase)
        label = name
        if crossing:
            unity, unity_phase = crossing
            label = f"{name}, {unity / 1e6:.2f} MHz, phase margin {180 + unity_phase:.1f} deg"
            top.axvline(unity, color=colour, linewidth=0.5, linestyle=":")
            bottom.vlines(unity, -180, unity_phase, color=colour, linewidth=1.5)
            bottom.plot(unity, unity_phase, marker="o", markersize=3, color=colour)
        top.semilogx(frequency, 20 * np.log10(loop_magnitude), linewidth=0.8, color=colour, label=label)
        bottom.semilogx(frequency, loop_phase, linewidth=0.8, color=colour)

    top.axhline(0, color="black", linewidth=0.5)
    top.set_ylabel("|T| (dB)")
    top.grid(True, linewidth=0.3)
    top.legend(loc="lower left", fontsize=7)
    top.set_title(f"Integrator loop gain, {args.run}", fontsize=9)

    bottom.axhline(-180, color="black", linewidth=0.5)
    bottom.set_ylabel("phase (deg)")
    bottom.set_xlabel("frequency (Hz)")
    bottom.grid(True, linewidth=0.3)

    figure.tight_layout()
    figure.savefig(args.out, dpi=100)
    return 0


if __name__ == "__main__":
    sys.exit(main())
