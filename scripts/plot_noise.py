#!/usr/bin/env python3
"""Input-referred noise spectrum of a noise bench run, for the datasheet."""
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from swelta.noise import (FRAME_SECONDS, INTEGRATOR_FARADS, crossing_weight, frame_weight,  # noqa: E402
                          input_noise_amperes, read_spectrum)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="run folder of the noise bench at one corner")
    parser.add_argument("--run", required=True, help="the run that made the spectra, printed on the plot")
    parser.add_argument("--out", default="doc/noise_spectrum.png")
    args = parser.parse_args()

    folder = Path(args.folder)
    frequencies, (density,) = read_spectrum(folder / "integrator_noise.txt")
    comparator_frequencies, (comparator_density,) = read_spectrum(folder / "comparator_noise.txt")
    front, threshold, total = input_noise_amperes(frequencies, density, comparator_frequencies, comparator_density)

    # front end, A/rtHz at the integrating capacitor
    frequencies = np.asarray(frequencies)
    density = np.asarray(density)
    weighted = density * np.sqrt([frame_weight(f) for f in frequencies])

    # The threshold density is in volts. We refer it to the input through C_f / T, the same
    # scale that swelta/noise.py uses, so both contributions share one axis.
    comparator_frequencies = np.asarray(comparator_frequencies)
    threshold_density = np.asarray(comparator_density) * INTEGRATOR_FARADS / FRAME_SECONDS
    threshold_weighted = threshold_density * np.sqrt([crossing_weight(f) for f in comparator_frequencies])

    figure, axes = plt.subplots(figsize=(8, 4))
    axes.loglog(frequencies, density, linewidth=0.8, color="tab:blue", label="front end")
    axes.loglog(frequencies, weighted, linewidth=0.8, color="tab:blue", linestyle="--",
                label=f"front end, frame average ({front * 1e12:.2f} pA rms)")
    axes.loglog(comparator_frequencies, threshold_density, linewidth=0.8, color="tab:orange",
                label="comparator threshold x C_f / T")
    axes.loglog(comparator_frequencies, threshold_weighted, linewidth=0.8, color="tab:orange", linestyle="--",
                label=f"comparator, two crossings ({threshold * 1e12:.2f} pA rms)")

    # Nulls of the weighting fall on sampled points, so we clip the axis six decades below the peak.
    peak = max(density.max(), threshold_weighted.max())
    axes.set_ylim(peak / 1e6, 3 * peak)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input current noise (A/rtHz)")
    axes.grid(True, which="major", linewidth=0.3)
    axes.legend(loc="lower left", fontsize=7)
    axes.set_title(f"Input-referred noise, T = {FRAME_SECONDS * 1e6:.0f} us, "
                   f"{total * 1e12:.2f} pA rms per conversion, {args.run}", fontsize=9)

    figure.tight_layout()
    figure.savefig(args.out, dpi=100)
    return 0


if __name__ == "__main__":
    sys.exit(main())
