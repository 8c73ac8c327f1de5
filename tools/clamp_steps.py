#!/usr/bin/env python3
"""Levels, overshoot and ringing of CMP in the clamp bench's steps of excess current."""

import argparse
import math
import sys
from pathlib import Path

# BENCH TIMING
RELEASE = 1.0e-6
DOWN = 1.5e-6
UP = 2.0e-6
END = 2.5e-6
LEVEL_WINDOW = 50e-9
TURN_PERCENT = 1.0


class StepError(Exception):
    pass


def read_waveform(path):
    """Time, CMP offset from VCM (mV) and excess current (uA) from the bench's wrdata file."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise StepError(f"{path}: {error.strerror}")

    times, offsets, currents = [], [], []
    for number, fields in enumerate(lines, 1):
        if len(fields) != 4:
            raise StepError(f"{path}: line {number}: expected 4 columns, got {len(fields)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise StepError(f"{path}: line {number}: not a number: {' '.join(fields)}")
        if not all(math.isfinite(value) for value in values):
            raise StepError(f"{path}: line {number}: not finite")
        if times and values[0] <= times[-1]:
            raise StepError(f"{path}: line {number}: time does not increase")
        times.append(values[0])
        offsets.append(values[1])
        currents.append(values[3])

    if not times or times[0] > RELEASE or times[-1] < END * (1 - 1e-6):
        raise StepError(f"{path}: the waveform does not cover {RELEASE:g} to {END:g} s")
    return times, offsets, currents


def average(times, values, start, stop):
    """Time average of a piecewise-linear waveform over [start, stop]."""
    def value_at(moment):
        for index in range(1, len(times)):
            if times[index] >= moment:
                share = (moment - times[index - 1]) / (times[index] - times[index - 1])
                return values[index - 1] + share * (values[index] - values[index - 1])
        raise StepError(f"no sample at {moment:g} s")

    points = [(start, value_at(start))]
    points += [(time, value) for time, value in zip(times, values) if start < time < stop]
    points.append((stop, value_at(stop)))
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (stop - start)


def step_response(times, values, start, stop, before, settled):
    """Overshoot and ring in percent of the step, and the turning points beyond 1 %.

    The deviation from the settled level is signed positive beyond it. Only the
    part after the response first reaches the settled level counts, so one that
    creeps up without crossing has no overshoot, ring or turns.
    """
    size = settled - before
    if abs(size) < 1e-9:
        raise StepError(f"the step at {start:g} s does not move the level")
    deviation = [(value - settled) / size * 100
                 for time, value in zip(times, values) if start <= time <= stop]
    crossed = next((index for index, value in enumerate(deviation) if value >= 0), None)
    if crossed is None:
        return 0.0, 0.0, 0
    tail = deviation[crossed:]
    overshoot = max(tail)
    ring = max(0.0, -min(tail))
    turns = 0
    rising = True
    for previous, now in zip(tail, tail[1:]):
        if rising and now < previous or not rising and now > previous:
            rising = not rising
            if abs(previous) > TURN_PERCENT:
                turns += 1
    return overshoot, ring, turns


def clamp_figures(times, offsets, currents):
    level_16 = average(times, offsets, DOWN - LEVEL_WINDOW, DOWN)
    level_8 = average(times, offsets, UP - LEVEL_WINDOW, UP)
    level_final = average(times, offsets, END - LEVEL_WINDOW, END)
    entry = max(value for time, value in zip(times, offsets) if RELEASE <= time <= DOWN) - level_16
    undershoot, ring_down, turns_down = step_response(times, offsets, DOWN, UP, level_16, level_8)
    overshoot, ring, turns = step_response(times, offsets, UP, END, level_8, level_final)
    return {
        "level_16ua_mv": level_16,
        "level_8ua_mv": level_8,
        "excess_16_ua": average(times, currents, DOWN - LEVEL_WINDOW, DOWN),
        "excess_8_ua": average(times, currents, UP - LEVEL_WINDOW, UP),
        "entry_mv": entry,
        "overshoot_pct": overshoot,
        "ring_pct": ring,
        "turns": turns,
        "undershoot_pct": undershoot,
        "ring_down_pct": ring_down,
        "turns_down": turns_down,
    }


def worst_of(figure_sets):
    """Largest overshoot and ring of either step over every clamp, in percent of the step."""
    if not figure_sets:
        raise StepError("no clamp waveform to judge")
    return {
        "worst_overshoot_pct": max(max(figures["overshoot_pct"], figures["undershoot_pct"])
                                   for figures in figure_sets),
        "worst_ring_pct": max(max(figures["ring_pct"], figures["ring_down_pct"])
                              for figures in figure_sets),
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("waveforms", nargs="+", type=Path, help="clamp_NAME.dat files of the clamp bench")
    arguments = parser.parse_args()
    try:
        figure_sets = []
        for path in arguments.waveforms:
            name = path.stem.removeprefix("clamp_")
            figures = clamp_figures(*read_waveform(path))
            for figure, value in figures.items():
                print(f"{name}_{figure} = {value:.6g}")
            figure_sets.append(figures)
        for figure, value in worst_of(figure_sets).items():
            print(f"{figure} = {value:.6g}")
    except StepError as error:
        print(f"clamp_steps: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
