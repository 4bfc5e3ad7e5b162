#!/usr/bin/env python3
"""Conversion sequence of a channel bench run, for the datasheet."""
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from swelta.comparator import read_wrdata  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("waveform", help="waveform_rising.txt or waveform_falling.txt of a channel run")
    parser.add_argument("--run", required=True, help="the run that made the waveform, printed on the plot")
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--out", default="doc/channel_conversions.png")
    args = parser.parse_args()

    time, vout, valid, we, ref_sink, ref_source, comp = (np.asarray(column) for column in read_wrdata(args.waveform, 6))
    microseconds = time * 1e6
    half = args.vdd / 2

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(8, 4.2), sharex=True, height_ratios=[3, 1])
    top.plot(microseconds, vout, linewidth=0.8, label="integrator output (vout)")
    top.plot(microseconds, we, linewidth=0.8, label="WE")
    top.set_ylabel("V")
    top.legend(loc="upper right", fontsize=8)
    top.set_title(f"Channel conversions, {args.run}", fontsize=9)

    bottom.fill_between(microseconds, 0, (ref_sink > half) * 1.0, step="post", alpha=0.6, label="reference sink")
    bottom.fill_between(microseconds, 0, -1.0 * (ref_source > half), step="post", alpha=0.6, label="reference source")
    bottom.plot(microseconds, (valid > half) * 1.2, linewidth=0.8, color="black", label="VALID")
    bottom.set_yticks([])
    bottom.set_xlabel("time (us)")
    bottom.legend(loc="upper right", fontsize=7, ncol=3)

    figure.tight_layout()
    figure.savefig(args.out, dpi=100)
    return 0


if __name__ == "__main__":
    sys.exit(main())
