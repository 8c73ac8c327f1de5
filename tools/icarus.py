"""Compiles and runs an Icarus Verilog bench in a run folder."""

import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
STOPPED = re.compile(r"^(error|fatal|internal error|vvp error)\b.*$", re.MULTILINE | re.IGNORECASE)


class IcarusError(Exception):
    pass


def _run(command, folder, log_path):
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    except OSError as error:
        raise IcarusError(f"cannot run {command[0]}: {error.strerror}")
    output = done.stdout + done.stderr
    log_path.write_text(output)
    return done.returncode, output


def simulate(folder, name, tops, sources, local=()):
    """Compiles the project's sources and the folder's own files with the given
    top modules, runs the result in the folder and returns the compiler's and
    the simulation's output. Logs go to NAME_compile.log and NAME.log."""
    folder = Path(folder)
    paths = []
    for source in sources:
        path = ROOT / source
        if not path.is_file():
            raise IcarusError(f"{path} is missing")
        paths.append(str(path))
    for source in local:
        if not (folder / source).is_file():
            raise IcarusError(f"{folder / source} is missing")
        paths.append(str(source))

    # COMPILE
    roots = [argument for top in tops for argument in ("-s", top)]
    compile_log = folder / f"{name}_compile.log"
    status, compiled = _run(["iverilog", "-g2012", "-Wall", *roots, "-o", f"{name}.vvp", *paths],
                            folder, compile_log)
    if status != 0:
        raise IcarusError(f"iverilog exited with {status}; see {compile_log}")

    # SIMULATE
    log = folder / f"{name}.log"
    status, output = _run(["vvp", "-n", f"{name}.vvp"], folder, log)
    if status != 0:
        raise IcarusError(f"vvp exited with {status}; see {log}")
    if problem := STOPPED.search(output):
        raise IcarusError(f"the bench stopped: {problem.group(0)}; see {log}")
    return compiled, output
