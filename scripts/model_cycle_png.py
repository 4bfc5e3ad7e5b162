#!/usr/bin/env python3
"""Picture of one voltammetry cycle from a model run's model_cycle.csv (needs matplotlib)."""
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

CLOCK_SECONDS = 200e-9


def read(path):
    lines = Path(path).read_text().splitlines()
    if len(lines) < 3 or not lines[0].startswith("# model cycle"):
        raise ValueError(f"{path} is not a model cycle table")
    names = lines[1].split(",")
    rows = np.array([[float(value) for value in line.split(",")] for line in lines[2:]])
    if rows.shape[1] != len(names):
        raise ValueError(f"{path}: rows do not match the header")
    return lines[0][2:], dict(zip(names, rows.T))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", type=Path)
    parser.add_argument("--out", type=Path, default=Path("doc/model_cycle.png"))
    parser.add_argument("--span-ms", type=float, default=10.0, help="time shown from the scan's start")
    args = parser.parse_args()
    try:
        title, columns = read(args.table)
    except (OSError, ValueError) as error:
        print(f"model_cycle_png: {error}", file=sys.stderr)
        return 1

    milliseconds = columns["clock"] * CLOCK_SECONDS * 1e3
    shown = milliseconds <= args.span_ms
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 4.6), sharex=True,
                                         gridspec_kw={"height_ratios": [2, 1]})
    top.plot(milliseconds[shown], columns["applied_na"][shown], color="0.6", lw=2.5, label="applied")
    top.plot(milliseconds[shown], columns["reconstructed_na"][shown], color="C0", lw=0.8, label="reconstructed")
    top.set_ylabel("current into WE (nA)")
    top.legend(loc="lower left", fontsize=8)
    for name, colour, label in (("reconstructed_na", "C0", "noise excluded"),
                                ("calibrated_na", "C2", "after calibration")):
        bottom.plot(milliseconds[shown], (columns[name] - columns["applied_na"])[shown], color=colour, lw=0.8,
                    label=label)
    noisy = columns["noisy_reconstructed_na"] - columns["noisy_applied_na"]
    bottom.plot(milliseconds[shown], noisy[shown], color="C3", lw=0.5, alpha=0.7, label="noise included")
    bottom.set_ylabel("error (nA)")
    bottom.set_xlabel("time from the start of the scan (ms)")
    bottom.legend(loc="lower right", fontsize=7, ncol=3)
    heading, _, run = title.partition(", run ")
    figure.suptitle(heading.replace("model cycle", "Model (not transistors), one cycle") + "\nrun " + run, fontsize=8)
    figure.tight_layout()
    args.out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.out, dpi=110)
    return 0


if __name__ == "__main__":
    sys.exit(main())
