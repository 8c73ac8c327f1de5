#!/usr/bin/env python3
"""Plots for the datasheet from the run folders of signoff sim."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import linearity  # noqa: E402


def two_panels(title):
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 4.4), sharex=True)
    upper.set_title(title, fontsize=9)
    return figure, upper, lower


def finish(figure, axes, output):
    for axis in axes:
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=100)


def linearity_plot(folder, output, title):
    transistor = linearity.read_sweep(folder / "linearity.dat")
    model = linearity.read_sweep(folder / "model_sweep.dat")
    codes = range(linearity.CODES)
    figure, upper, lower = two_panels(title)
    for currents, label, style in ((transistor, "schematic", "-"), (model, "model", "--")):
        lsb = linearity.endpoint_lsb(currents)
        dnl = [(b - a) / lsb - 1 for a, b in zip(currents, currents[1:])]
        upper.plot(codes[1:], dnl, style, linewidth=0.9, label=label)
        lower.plot(codes, linearity.inl_profile(currents), style, linewidth=0.9, label=label)
    upper.set_ylabel("DNL (LSB)")
    lower.set_ylabel("INL (LSB)")
    lower.set_xlabel("code")
    upper.legend(fontsize=8)
    finish(figure, (upper, lower), output)


def compliance_plot(folders, output, title):
    figure, axis = plt.subplots(figsize=(6.4, 3.2))
    for folder in folders:
        path = folder / "model_compliance.dat"
        try:
            rows = [[float(value) for value in line.split()] for line in path.read_text().splitlines() if line.strip()]
        except (OSError, ValueError) as error:
            raise SystemExit(f"{path}: {error}")
        if len(rows) < 10 or any(len(row) != 2 for row in rows):
            raise SystemExit(f"{path}: no full-scale sweep")
        start = rows[0][1]
        axis.plot([v for v, _ in rows], [(i - start) / (start / 255) for _, i in rows], label=folder.name)
    axis.set_xlabel("V(OUT) (V)")
    axis.set_ylabel("full-scale shift (LSB)")
    axis.set_title(title, fontsize=9)
    axis.legend(fontsize=8)
    finish(figure, (axis,), output)


def loop_plot(folder, output, title):
    loops = [("loop_servo_ref_255_0.dat", "servo_ref, code 255, t = 0"),
             ("loop_servo_out_255_32.dat", "servo_out, code 255, t = 32"),
             ("loop_dump_follower_1.dat", "dump follower, code 255, OUT high"),
             ("loop_vcm_buffer_0.dat", "VCM buffer, calibration, sourcing 16 uA")]
    figure, upper, lower = two_panels(title)
    for name, label in loops:
        rows = [line.split() for line in (folder / name).read_text().splitlines() if line.strip()]
        frequency = [float(row[0]) for row in rows]
        upper.semilogx(frequency, [float(row[1]) for row in rows], linewidth=0.9, label=label)
        lower.semilogx(frequency, [float(row[3]) for row in rows], linewidth=0.9, label=label)
    upper.axhline(0, color="black", linewidth=0.5)
    lower.axhline(-180, color="black", linewidth=0.5)
    upper.set_ylabel("loop gain (dB)")
    lower.set_ylabel("phase (deg)")
    lower.set_xlabel("frequency (Hz)")
    upper.legend(fontsize=7)
    finish(figure, (upper, lower), output)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("kind", choices=["linearity", "compliance", "loops"])
    parser.add_argument("output", type=Path)
    parser.add_argument("folders", type=Path, nargs="+")
    parser.add_argument("--title", default="")
    args = parser.parse_args()
    if args.kind == "linearity":
        linearity_plot(args.folders[0], args.output, args.title)
    elif args.kind == "compliance":
        compliance_plot(args.folders, args.output, args.title)
    else:
        loop_plot(args.folders[0], args.output, args.title)


if __name__ == "__main__":
    main()
