#!/usr/bin/env python3
"""DAC transfer and DNL of one or more dnl bench runs, for the datasheet."""
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from swelta.dnl import CODES, read_transfer  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("transfers", nargs="+", help="dnl_transfer.txt of each run, e.g. every mismatch sample")
    parser.add_argument("--run", required=True, help="the run that made the transfers, printed on the plot")
    parser.add_argument("--out", default="doc/dac_dnl.png")
    args = parser.parse_args()

    codes = np.array(CODES)
    steps = codes[1:] - 0.5
    figure, (transfer, errors) = plt.subplots(1, 2, figsize=(8, 4))
    worst = 0.0
    for path in args.transfers:
        currents = np.array(read_transfer(path))

        # end-point LSB, as swelta/dnl.py takes it
        lsb = (currents[-1] - currents[0]) / (len(currents) - 1)
        dnl = np.diff(currents) / lsb - 1
        worst = max(worst, np.abs(dnl).max())

        transfer.plot(codes, currents * 1e9, marker=".", markersize=3, linewidth=0.6)
        errors.plot(steps, dnl, marker=".", markersize=3, linewidth=0.6)

    transfer.set_xlabel("code")
    transfer.set_ylabel("current into WE (nA)")
    transfer.grid(True, linewidth=0.3)
    transfer.set_title("Transfer", fontsize=9)

    errors.axhline(0, color="black", linewidth=0.5)
    errors.set_xlabel("step between codes")
    errors.set_ylabel("DNL (LSB)")
    errors.grid(True, linewidth=0.3)
    runs = len(args.transfers)
    errors.set_title(f"DNL, worst {worst:.3f} LSB over {runs} run{'s' if runs > 1 else ''}", fontsize=9)

    figure.suptitle(f"DAC at DC, codes -15 to +15, {args.run}", fontsize=9)
    figure.tight_layout()
    figure.savefig(args.out, dpi=100)
    return 0


if __name__ == "__main__":
    sys.exit(main())
