#!/usr/bin/env python3
import argparse
import math
import os
import re
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import linearity  # noqa: E402
from ngspice_run import run  # noqa: E402

CODES = (0, 1, 15, 16, 31, 32, 127, 128, 224, 255)  # the foreach list of benches/dc_check.sp
POINT = re.compile(r"^dc_point.*$", re.MULTILINE)
POINT_FIELDS = re.compile(r"dc_point_(\d+) = (\S+)")

# ngspice falls back to a transient from zero when gmin and source stepping
# both fail, and reports success. Its end need not be a DC solution.
TRANSIENT_OP = re.compile(r"transient op started", re.IGNORECASE)


class CheckError(Exception):
    pass


def read_points(text, source):
    points = {}
    for line in POINT.findall(text):
        fields = POINT_FIELDS.fullmatch(line.strip())
        if fields is None:
            raise CheckError(f"{source}: unreadable point '{line.strip()}'")
        code = int(fields.group(1))
        try:
            current = float(fields.group(2))
        except ValueError:
            raise CheckError(f"{source}: code {code} has current {fields.group(2)}") from None
        if not math.isfinite(current):
            raise CheckError(f"{source}: code {code} has current {fields.group(2)}")
        if code in points:
            raise CheckError(f"{source}: code {code} appears twice")
        points[code] = current
    if tuple(points) != CODES:
        found = ", ".join(str(code) for code in points) or "none"
        raise CheckError(f"{source}: codes {found}, expected {', '.join(str(code) for code in CODES)}")
    return points


def difference(staircase, points):
    """DC minus staircase in LSB at the code where they differ most, and that code."""
    if len(staircase) != linearity.CODES:
        raise CheckError(f"the staircase has {len(staircase)} codes, expected {linearity.CODES}")
    full_scale = staircase[-1]
    if not full_scale > 0:
        raise CheckError(f"the staircase's full scale is {full_scale:g} A")
    lsb = full_scale / (linearity.CODES - 1)
    code = max(points, key=lambda code: abs(points[code] - staircase[code]))
    return (points[code] - staircase[code]) / lsb, code


def reject_fallback(text, source):
    if TRANSIENT_OP.search(text):
        raise CheckError(f"an operating point fell back to a transient, see {source}")


# SIMULATION
def simulate(folder):
    times = []
    for deck in ("benches/linearity.sp", "benches/dc_check.sp"):
        start = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
        log = run(deck, folder)
        times.append(resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - start)
    notes = folder / "dc_check.notes"
    reject_fallback(notes.read_text(errors="replace") + log, notes)
    print(f"# ngspice CPU time: staircase {times[0]:.1f} s, operating points {times[1]:.1f} s")
    return folder / "linearity.dat", folder / "dc_check.log"


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Compares DC operating points with the linearity staircase.")
    parser.add_argument("--staircase", type=Path, help="wrdata file of a finished staircase; skips the simulation")
    parser.add_argument("--points", type=Path, help="ngspice log with the dc_point lines of a finished run")
    options = parser.parse_args(arguments)

    try:
        if options.staircase is None and options.points is None:
            staircase_path, points_path = simulate(Path(os.environ["SIGNOFF_DIR"]))
        elif options.staircase is None or options.points is None:
            raise CheckError("--staircase and --points go together")
        else:
            staircase_path, points_path = options.staircase, options.points

        try:
            text = points_path.read_text()
        except OSError as error:
            raise CheckError(f"cannot read {points_path}: {error.strerror}") from None
        points = read_points(text, points_path)
        staircase = linearity.read_sweep(staircase_path)
        value, code = difference(staircase, points)
    except (CheckError, linearity.SweepError) as error:
        print(f"error: {error}")
        return 1

    print(f"dc_difference_lsb = {value:.6g}")
    print(f"dc_difference_code = {code}")
    print(f"fs_ua = {staircase[-1] * 1e6:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
