#!/usr/bin/env python3
"""Plots DNL and INL of one linearity sweep for the README."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import linearity  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("sweep", help="wrdata file of the linearity bench")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--title", default="")
    args = parser.parse_args()

    currents = linearity.read_sweep(args.sweep)
    lsb = (currents[-1] - currents[0]) / (linearity.CODES - 1)
    codes = range(linearity.CODES)
    dnl = [0.0] + [(b - a) / lsb - 1 for a, b in zip(currents, currents[1:])]
    inl = [(current - currents[0]) / lsb - code for code, current in zip(codes, currents)]

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 4), sharex=True)
    upper.plot(codes, dnl, linewidth=0.8)
    upper.set_ylabel("DNL (LSB)")
    lower.plot(codes, inl, linewidth=0.8)
    lower.set_ylabel("INL (LSB)")
    lower.set_xlabel("code")
    lower.set_xlim(0, 255)
    for axis in (upper, lower):
        axis.grid(True, linewidth=0.3)
    if args.title:
        upper.set_title(args.title, fontsize=9)
    figure.tight_layout()
    figure.savefig(args.output, dpi=100)


if __name__ == "__main__":
    main()
