"""Runs a bench deck in a command bench's folder with the netlists that signoff gives."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FAILURE = re.compile(
    r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such vector|"
    r"undefined parameter|unable to open|not a valid .* line",
    re.IGNORECASE | re.MULTILINE,
)


def fail(message):
    print(f"error: {message}")
    sys.exit(1)


def project_text(path):
    """A project file with its own $ROOT includes inlined and $ROOT spelled out.

    ngspice expands $ROOT only in .include lines, and the d_cosim model of
    spice/bietra.spice names the logic's image inside a string.
    """
    lines = []
    for line in path.read_text().split("\n"):
        if line.startswith(".include $ROOT/"):
            lines.extend(project_text(ROOT / line.split("$ROOT/", 1)[1].strip()).split("\n"))
        else:
            lines.append(line.replace("$ROOT/", f"{ROOT}/"))
    return "\n".join(lines)


def deck_text(deck):
    """The deck with signoff's header and netlist included after its title line."""
    title, _, body = project_text(ROOT / deck).partition("\n")
    lines = []
    for line in body.split("\n"):
        if line.lower().startswith((".include $signoff_header", ".include $signoff_netlist")):
            continue
        lines.append(line)
    includes = [f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}"]
    return "\n".join([title, *includes, *lines])


def run(deck, folder):
    """Runs ngspice on the deck in folder and returns its printed output."""
    name = Path(deck).stem
    (folder / f"{name}.sp").write_text(deck_text(deck))

    # The two streams go to separate files, because ngspice buffers its echo
    # output and the notes on stderr would otherwise land inside figure lines.
    log_path, notes_path = folder / f"{name}.log", folder / f"{name}.notes"
    with log_path.open("w") as log_file, notes_path.open("w") as notes_file:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder,
                              stdout=log_file, stderr=notes_file,
                              env={**os.environ, "ROOT": str(ROOT)})
    log = log_path.read_text(errors="replace")
    notes = notes_path.read_text(errors="replace")
    if done.returncode != 0:
        fail(f"ngspice exited with {done.returncode}; see {log_path} and {notes_path}")
    for text, path in ((log, log_path), (notes, notes_path)):
        if problem := FAILURE.search(text):
            fail(f"ngspice printed '{problem.group(0).strip()}'; see {path}")
    return log


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        fail(f"{what} = {text} is not a number")
    if not math.isfinite(value):
        fail(f"{what} = {text}")
    return value


def figures(log, names):
    """Figures printed once each as 'name = number'."""
    values = {}
    for name in names:
        found = re.findall(rf"^{name} = (\S+)\s*$", log, re.MULTILINE)
        if len(found) != 1:
            fail(f"{name} was printed {len(found)} times")
        values[name] = number(found[0], name)
    return values
