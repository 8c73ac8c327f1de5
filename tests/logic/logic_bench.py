#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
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


def run(command, folder, log_name):
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    except OSError as error:
        fail(f"cannot run {command[0]}: {error.strerror}")
    output = done.stdout + done.stderr
    (folder / log_name).write_text(output)
    return done.returncode, output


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
    sources = [str(ROOT / source) for source in SOURCES]
    for source in sources:
        if not Path(source).is_file():
            fail(f"{source} is missing")

    # COMPILE
    status, output = run(["iverilog", "-g2012", "-Wall", "-s", "logic_bench", "-o", "logic_bench.vvp",
                          *sources], folder, "logic_compile.log")
    print(output, end="")
    if status != 0:
        fail(f"iverilog exited with {status}; see {folder / 'logic_compile.log'}")

    # SIMULATE
    status, output = run(["vvp", "-n", "logic_bench.vvp"], folder, "logic_bench.log")
    for line in output.splitlines():
        if not SUMMARY.match(line):
            print(line)
    if status != 0:
        fail(f"vvp exited with {status}; see {folder / 'logic_bench.log'}")
    if problem := re.search(r"^(error|fatal|internal error|vvp error).*$", output,
                            re.MULTILINE | re.IGNORECASE):
        fail(f"the bench stopped: {problem.group(0)}")

    failures, checks = summary(output)
    print(f"failures = {failures}")
    print(f"checks = {checks}")


if __name__ == "__main__":
    main()
