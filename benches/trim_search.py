#!/usr/bin/env python3
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "trim_search.sp"
FIGURES = ("trimmed_fs_pct", "untrimmed_error_pct", "trim_code")
TRIALS = 6
FAILURE = re.compile(
    r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such vector|"
    r"undefined parameter|unable to open|not a valid .* line",
    re.IGNORECASE | re.MULTILINE,
)


def fail(message):
    print(f"error: {message}")
    sys.exit(1)


def deck_text():
    paths = {
        "$SIGNOFF_HEADER": os.environ["SIGNOFF_HEADER"],
        "$SIGNOFF_NETLIST": os.environ["SIGNOFF_NETLIST"],
        "$ROOT": str(ROOT),
    }
    lines = []
    for line in DECK.read_text().split("\n"):
        if line.lower().startswith(".include"):
            for name, path in paths.items():
                line = line.replace(name, path)
        lines.append(line)
    return "\n".join(lines)


def read_figures(log):
    figures = {}
    for name in FIGURES:
        found = re.findall(rf"^{name} = (\S+)\s*$", log, re.MULTILINE)
        if len(found) != 1:
            fail(f"{name} was printed {len(found)} times")
        try:
            figures[name] = float(found[0])
        except ValueError:
            fail(f"{name} = {found[0]} is not a number")
        if not math.isfinite(figures[name]):
            fail(f"{name} = {found[0]}")
    return figures


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    (folder / "trim_search.sp").write_text(deck_text())

    # SIMULATION
    # The two streams go to separate files, because ngspice buffers its echo
    # output and the notes on stderr would otherwise land inside figure lines.
    log_path, notes_path = folder / "trim_search.log", folder / "trim_search.notes"
    with log_path.open("w") as log_file, notes_path.open("w") as notes_file:
        done = subprocess.run(["ngspice", "-b", "trim_search.sp"], cwd=folder,
                              stdout=log_file, stderr=notes_file)
    seconds = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    with log_path.open("a") as log_file:
        log_file.write(f"ngspice CPU time: {seconds:.1f} s\n")
    log = log_path.read_text(errors="replace")
    notes = notes_path.read_text(errors="replace")
    if done.returncode != 0:
        fail(f"ngspice exited with {done.returncode}; see {log_path} and {notes_path}")
    for text, path in ((log, log_path), (notes, notes_path)):
        if problem := FAILURE.search(text):
            fail(f"ngspice printed '{problem.group(0).strip()}'; see {path}")

    # CHECKS
    trials = re.findall(r"^trial (\S+): switch_current (\S+) A", log, re.MULTILINE)
    if len(trials) != TRIALS:
        fail(f"{len(trials)} of {TRIALS} trials were read")
    for trim, current in trials:
        try:
            finite = math.isfinite(float(current))
        except ValueError:
            finite = False
        if not finite:
            fail(f"switch current {current} at trial {trim}")
    if len(re.findall(r"^normal mode at trim", log, re.MULTILINE)) != 2:
        fail("the two full-scale points were not both read")
    figures = read_figures(log)
    if figures["trim_code"] not in range(64):
        fail(f"trim_code = {figures['trim_code']} is outside 0 to 63")

    for name in FIGURES:
        print(f"{name} = {figures[name]:.6g}")


if __name__ == "__main__":
    main()
