#!/usr/bin/env python3
import argparse
import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from ngspice_run import run  # noqa: E402

TRIALS = 12  # two searches of six trials, benches/trim_restart.sp
COMPARATOR_BUDGET = 127e-9  # 0.2 % of full scale; nearer balance a decision may go either way
TRIAL = re.compile(r"^trial (\S+): trim (\S+) excess (\S+) decision (\S+) since_cal (\S+)\s*$", re.MULTILINE)
TRIAL_START = re.compile(r"^trial ", re.MULTILINE)
SETTLED = re.compile(r"^settled trim (\S+) excess (\S+)\s*$", re.MULTILINE)
SETTLED_START = re.compile(r"^settled ", re.MULTILINE)
PASSED = ("first_fs_pct", "restart_fs_pct", "first_trim_code", "restart_trim_code")

# ngspice falls back to a transient from zero when gmin and source stepping
# both fail, and reports success. Its end need not be a DC solution.
TRANSIENT_OP = re.compile(r"transient op started", re.IGNORECASE)


class CheckError(Exception):
    pass


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise CheckError(f"{what} is '{text}'") from None
    if not math.isfinite(value):
        raise CheckError(f"{what} is '{text}'")
    return value


def whole(text, what):
    value = number(text, what)
    if value != round(value):
        raise CheckError(f"{what} is '{text}', not a whole number")
    return int(round(value))


def read_trials(text):
    """Trim, excess at release, decision and time since CAL rose, for trials 1 to 12."""
    found = TRIAL.findall(text)
    if len(found) != len(TRIAL_START.findall(text)):
        raise CheckError("a trial line is unreadable")
    trials = []
    for index, (trial, trim, excess, decision, since_cal) in enumerate(found, start=1):
        if whole(trial, "trial number") != index:
            raise CheckError(f"trial {trial} where trial {index} was expected")
        code = whole(trim, f"trial {index} trim")
        if not 0 <= code <= 63:
            raise CheckError(f"trial {index} has trim {code}")
        larger = whole(decision, f"trial {index} decision")
        if larger not in (0, 1):
            raise CheckError(f"trial {index} has decision {decision}")
        trials.append({"trim": code, "excess": number(excess, f"trial {index} excess"),
                       "larger": larger, "since_cal": number(since_cal, f"trial {index} time")})
    if len(trials) != TRIALS:
        raise CheckError(f"{len(trials)} trials, expected {TRIALS}")
    return trials


def read_settled(text):
    found = SETTLED.findall(text)
    if len(found) != len(SETTLED_START.findall(text)):
        raise CheckError("a settled line is unreadable")
    settled = {}
    for trim, excess in found:
        code = whole(trim, "settled trim")
        if code in settled:
            raise CheckError(f"trim {code} was settled twice")
        settled[code] = number(excess, f"settled excess at trim {code}")
    return settled


def compare(trials, settled):
    """Each trial's release error against its settled excess, the worst, and the wrong decisions."""
    rows = []
    for index, trial in enumerate(trials, start=1):
        if trial["trim"] not in settled:
            raise CheckError(f"trim {trial['trim']} of trial {index} has no settled excess")
        reference = settled[trial["trim"]]
        wrong = abs(reference) > COMPARATOR_BUDGET and trial["larger"] != (reference > 0)
        rows.append({**trial, "trial": index, "settled": reference,
                     "error": trial["excess"] - reference, "wrong": wrong})
    worst = max(rows, key=lambda row: abs(row["error"]))
    return rows, worst, sum(row["wrong"] for row in rows)


def passed_figures(text):
    values = {}
    for name in PASSED:
        found = re.findall(rf"^{name} = (\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise CheckError(f"{name} was printed {len(found)} times")
        values[name] = number(found[0], name)
    return values


# SIMULATION
def simulate(folder):
    log = run("benches/trim_restart.sp", folder)
    trims = sorted({trial["trim"] for trial in read_trials(log)})
    lines = [f".csparam settled = {len(trims)}"]
    lines += [f".csparam settled_{index} = {trim}" for index, trim in enumerate(trims)]
    (folder / "trims.spice").write_text("\n".join(lines) + "\n")
    settled_log = run("benches/trim_settled.sp", folder)
    notes = (folder / "trim_settled.notes").read_text(errors="replace")
    if TRANSIENT_OP.search(notes + settled_log):
        raise CheckError(f"an operating point fell back to a transient, see {folder / 'trim_settled.notes'}")
    return log, settled_log


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Compares each trial's excess at release with its settled value.")
    parser.add_argument("--trials", type=Path, help="log of a finished trim_restart.sp run; skips the simulation")
    parser.add_argument("--settled", type=Path, help="log of a finished trim_settled.sp run")
    options = parser.parse_args(arguments)

    try:
        if options.trials is None and options.settled is None:
            log, settled_log = simulate(Path(os.environ["SIGNOFF_DIR"]))
        elif options.trials is None or options.settled is None:
            raise CheckError("--trials and --settled go together")
        else:
            try:
                log, settled_log = options.trials.read_text(), options.settled.read_text()
            except OSError as error:
                raise CheckError(f"cannot read {error.filename}: {error.strerror}") from None
        rows, worst, wrong = compare(read_trials(log), read_settled(settled_log))
        passed = passed_figures(log)
    except CheckError as error:
        print(f"error: {error}")
        return 1

    print("# trial  trim  since CAL (us)  release (nA)  settled (nA)  error (nA)  decision")
    for row in rows:
        print(f"# {row['trial']:5d}  {row['trim']:4d}  {row['since_cal'] * 1e6:14.2f}  {row['excess'] * 1e9:12.1f}"
              f"  {row['settled'] * 1e9:12.1f}  {row['error'] * 1e9:10.1f}  {'larger' if row['larger'] else 'smaller'}"
              f"{'  against the settled excess' if row['wrong'] else ''}")
    print(f"trial_error_na = {abs(worst['error']) * 1e9:.6g}")
    print(f"trial_error_trial = {worst['trial']}")
    print(f"wrong_decisions = {wrong}")
    for name, value in passed.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
