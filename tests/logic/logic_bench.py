#!/usr/bin/env python3
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import icarus  # noqa: E402

SOURCES = ["tests/logic/logic_bench.sv", "model/bietra_model.sv", "rtl/bietra_logic.sv",
           "rtl/bus_latch.sv", "rtl/thermometer_decoder.sv", "rtl/trim_search.sv"]
SUMMARY = re.compile(r"^(failures|checks) = (.*)$")


def fail(message):
    print(f"error: {message}")
    sys.exit(1)


def run_folder():
    if os.environ.get("SIGNOFF_DIR"):
        folder = Path(os.environ["SIGNOFF_DIR"])
    else:
        folder = ROOT / "build" / "logic_bench" / "run"
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def summary(output):
    """Failures and checks from the bench's last lines, with the FAIL lines counted against them."""
    values = {}
    for line in output.splitlines():
        match = SUMMARY.match(line)
        if not match:
            continue
        name, text = match.groups()
        if name in values:
            fail(f"the bench printed '{name}' twice")
        if not re.fullmatch(r"\d+", text):
            fail(f"the bench printed '{line}'")
        values[name] = int(text)
    for name in ("failures", "checks"):
        if name not in values:
            fail(f"the bench printed no '{name}' line")

    listed = len(re.findall(r"^FAIL: ", output, re.MULTILINE))
    if listed != values["failures"]:
        fail(f"the bench counted {values['failures']} failures and listed {listed}")
    if values["checks"] == 0 or values["failures"] > values["checks"]:
        fail(f"{values['failures']} failures of {values['checks']} checks")
    return values["failures"], values["checks"]


def main():
    folder = run_folder()
    try:
        compiled, output = icarus.simulate(folder, "logic_bench", ["logic_bench"], SOURCES)
    except icarus.IcarusError as error:
        fail(str(error))
    print(compiled, end="")
    for line in output.splitlines():
        if not SUMMARY.match(line):
            print(line)

    failures, checks = summary(output)
    print(f"failures = {failures}")
    print(f"checks = {checks}")


if __name__ == "__main__":
    main()
