#!/usr/bin/env python3
"""Prints a markdown table of signoff sim figures (spec/values.csv), one column for each corner.

Several values at one corner (0 and 5 pF, for example) are printed in the order of the run.
"""

import csv
import sys


def main(paths):
    rows, corners, values = [], [], {}
    for path in paths:
        with open(path) as handle:
            for record in csv.DictReader(handle):
                corner = record["where"].split()[0]
                row = record["row"]
                if row not in rows:
                    rows.append(row)
                if corner not in corners:
                    corners.append(corner)
                values.setdefault((row, corner), ([], record["unit"]))[0].append(float(record["value"]))
    print("| Row | " + " | ".join(corners) + " |")
    print("|---|" + "---|" * len(corners))
    for row in rows:
        units = {values[(row, corner)][1] for corner in corners if (row, corner) in values}
        cells = [" / ".join(f"{value:.4g}" for value in values[(row, corner)][0]) if (row, corner) in values else ""
                 for corner in corners]
        print(f"| {row} ({', '.join(sorted(units))}) | " + " | ".join(cells) + " |")


if __name__ == "__main__":
    main(sys.argv[1:])
