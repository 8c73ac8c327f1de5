#!/usr/bin/env python3
import os
import re
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from ngspice_run import fail, figures, number, run  # noqa: E402

FIGURES = ("trimmed_fs_pct", "untrimmed_error_pct", "trim_code")
TRIALS = 6


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    log = run("benches/trim_search.sp", folder)
    seconds = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    with (folder / "trim_search.log").open("a") as log_file:
        log_file.write(f"ngspice CPU time: {seconds:.1f} s\n")

    # CHECKS
    trials = re.findall(r"^trial (\S+): switch_current (\S+) A", log, re.MULTILINE)
    if len(trials) != TRIALS:
        fail(f"{len(trials)} of {TRIALS} trials were read")
    for trim, current in trials:
        number(current, f"switch current at trial {trim}")
    if len(re.findall(r"^normal mode at trim", log, re.MULTILINE)) != 2:
        fail("the two full-scale points were not both read")
    values = figures(log, FIGURES)
    if values["trim_code"] not in range(64):
        fail(f"trim_code = {values['trim_code']} is outside 0 to 63")

    for name in FIGURES:
        print(f"{name} = {values[name]:.6g}")


if __name__ == "__main__":
    main()
