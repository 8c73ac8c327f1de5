#!/usr/bin/env python3
"""Merge parallel MOS fingers of an extracted netlist into one instance each.

Fingers with the same model, sizes, junction areas, gate, bulk and the same
pair of channel nets become one line with m = their count. A dummy with all
four terminals on one net carries no current and no charge, and is dropped. The kit's
mismatch scales as 1/sqrt(m w l), so a merged branch draws the spread that
its fingers would draw together; wiring capacitors pass through unchanged.

usage: merge_fingers.py EXTRACTED.spice MERGED.spice
"""

import sys
from collections import OrderedDict

MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
SIZES = ("w", "l", "ng")


def parse(line):
    """Instance name, nets, model and parameters of a MOS line, or None."""
    words = line.split()
    if len(words) < 6 or words[0][0] not in "Xx" or words[5] not in MOS:
        return None
    values = OrderedDict()
    for word in words[6:]:
        if "=" not in word:
            raise ValueError(f"unparsed parameter '{word}' in: {line.strip()}")
        key, value = word.split("=", 1)
        values[key.lower()] = value
    if "m" in values and values["m"] != "1":
        raise ValueError(f"already multiplied: {line.strip()}")
    values.pop("m", None)
    return words[0], words[1:5], words[5], values


def key(nets, model, values):
    """Channel ends in a fixed order, each with its own junction."""
    drain, gate, source, bulk = nets
    ends = sorted([(drain, values.get("ad"), values.get("pd")), (source, values.get("as"), values.get("ps"))])
    rest = tuple(sorted((k, v) for k, v in values.items() if k not in ("ad", "pd", "as", "ps")))
    return model, gate, bulk, tuple(ends), rest


def merge(lines):
    groups, out, dummies = OrderedDict(), [], 0
    for line in lines:
        parsed = parse(line)
        if parsed is None:
            out.append(("line", line.rstrip("\n")))
            continue
        name, nets, model, values = parsed
        if len(set(nets)) == 1:
            dummies += 1
            continue
        group = key(nets, model, values)
        if group not in groups:
            groups[group] = [name, nets, model, values, 0]
            out.append(("group", group))
        groups[group][4] += 1
    text = []
    for kind, item in out:
        if kind == "line":
            text.append(item)
            continue
        name, nets, model, values, count = groups[item]
        parameters = " ".join(f"{k}={v}" for k, v in values.items())
        text.append(f"{name} {' '.join(nets)} {model} {parameters} m={count}")
    return text, sum(g[4] for g in groups.values()), len(groups), dummies


def main(argv):
    if len(argv) != 3:
        sys.exit(__doc__)
    with open(argv[1]) as handle:
        lines = handle.readlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        sys.exit(f"{argv[1]}: no .subckt")
    text, fingers, devices, dummies = merge(lines)
    if fingers == 0:
        sys.exit(f"{argv[1]}: no MOS device")
    head = f"* parallel fingers merged by layout/merge_fingers.py: {fingers} fingers as {devices} instances, {dummies} shorted dummies dropped"
    with open(argv[2], "w") as handle:
        handle.write("\n".join([head] + text) + "\n")
    print(head)


if __name__ == "__main__":
    main(sys.argv)
