#!/usr/bin/env python3
"""DNL, INL (endpoint fit), monotonicity and full scale of 256-code DC sweeps."""

import argparse
import math
import sys

CODES = 256
DNL_LIMIT = 0.9


class SweepError(Exception):
    pass


def read_sweep(path):
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip() and not line.startswith("#")]
    except OSError as error:
        raise SweepError(f"{path}: {error.strerror}")

    if len(lines) != CODES:
        raise SweepError(f"{path}: {len(lines)} codes, expected {CODES}")

    currents = []
    for expected, fields in enumerate(lines):
        if len(fields) != 2:
            raise SweepError(f"{path}: code {expected}: expected 2 columns, got {len(fields)}")
        try:
            code, current = float(fields[0]), float(fields[1])
        except ValueError:
            raise SweepError(f"{path}: code {expected}: not a number: {' '.join(fields)}")
        if not (math.isfinite(code) and math.isfinite(current)):
            raise SweepError(f"{path}: code {expected}: not finite")
        if abs(code - expected) > 1e-6:
            raise SweepError(f"{path}: line {expected + 1} holds code {code:g}, expected {expected}")
        currents.append(current)
    return currents


def endpoint_lsb(currents):
    lsb = (currents[-1] - currents[0]) / (CODES - 1)
    if not lsb > 0:
        raise SweepError("full scale is not above code 0")
    return lsb


def inl_profile(currents):
    """INL of every code in LSB, endpoint fit."""
    lsb = endpoint_lsb(currents)
    return [(current - currents[0]) / lsb - code for code, current in enumerate(currents)]


def inl_difference(first, second):
    """Largest difference between the INL of two sweeps, and the code where it lies."""
    differences = [a - b for a, b in zip(inl_profile(first), inl_profile(second))]
    code = max(range(CODES), key=lambda index: abs(differences[index]))
    return abs(differences[code]), code


def analyse(currents, iref=None):
    lsb = endpoint_lsb(currents)
    steps = [b - a for a, b in zip(currents, currents[1:])]
    dnl = [step / lsb - 1 for step in steps]
    inl = inl_profile(currents)
    dnl_max = max(abs(value) for value in dnl)
    monotonic = all(step > 0 for step in steps)

    figures = {
        "dnl_max_lsb": dnl_max,
        "inl_max_lsb": max(abs(value) for value in inl),
        "dnl_pass": 1 if monotonic and dnl_max <= DNL_LIMIT else 0,
        "monotonic": 1 if monotonic else 0,
        "fs_ua": currents[-1] * 1e6,
    }
    if iref is not None:
        reference = (CODES - 1) * iref / 32
        figures["untrimmed_error_pct"] = (currents[-1] / reference - 1) * 100
    return figures


def worst(results):
    """Worst figures over several sweeps: the largest error, the lowest pass."""
    combined = dict(results[0])
    for figures in results[1:]:
        for name in ("dnl_max_lsb", "inl_max_lsb"):
            combined[name] = max(combined[name], figures[name])
        for name in ("dnl_pass", "monotonic"):
            combined[name] = min(combined[name], figures[name])
        if "untrimmed_error_pct" in figures and abs(figures["untrimmed_error_pct"]) > abs(
            combined["untrimmed_error_pct"]
        ):
            combined["untrimmed_error_pct"] = figures["untrimmed_error_pct"]
            combined["fs_ua"] = figures["fs_ua"]
    return combined


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument(
        "sweeps",
        nargs="+",
        help='wrdata files, one line "code current_A" for each code 0 to 255; '
        "with several files every figure is the worst of them",
    )
    reference = parser.add_mutually_exclusive_group()
    reference.add_argument("--iref", type=float, help="reference current in A, for the untrimmed error")
    reference.add_argument(
        "--iref-sweep",
        action="append",
        help="wrdata file of the IREF pin current over the same codes, one for each sweep",
    )
    args = parser.parse_args(argv)

    try:
        if args.iref_sweep is not None:
            if len(args.iref_sweep) != len(args.sweeps):
                raise SweepError(f"{len(args.sweeps)} sweeps but {len(args.iref_sweep)} reference sweeps")
            references = [read_sweep(path)[-1] for path in args.iref_sweep]
        else:
            references = [args.iref] * len(args.sweeps)
        figures = worst([analyse(read_sweep(path), iref) for path, iref in zip(args.sweeps, references)])
    except SweepError as error:
        print(f"linearity: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.9g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
