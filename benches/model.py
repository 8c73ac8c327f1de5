#!/usr/bin/env python3
import math
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
from ngspice_run import ROOT, fail, figures, number, run  # noqa: E402
import linearity  # noqa: E402

BRANCHES = ["L0", "L1", "L2", "L3", "B16"] + [f"T{segment}" for segment in range(7)]
BIAS_STATES = 9  # t = 0, 1, 2, 4, 8, 16, 32, 63 with CAL high, then t = 32 with CAL low
NOMINAL = [1, 2, 4, 8, 16] + [32] * 7
ARRAY_STATES = len(BRANCHES) + 2  # every line low, each line alone, every line high
STEERING_CODES = (255, 32, 128, 224)
SEARCHES = 61
SOURCES = ["benches/model_bench.sv", "model/bietra_model.sv", "rtl/bietra_logic.sv",
           "rtl/bus_latch.sv", "rtl/thermometer_decoder.sv", "rtl/trim_search.sv"]


def states(log, pattern, count):
    rows = re.findall(pattern, log, re.MULTILINE)
    if len(rows) != count:
        fail(f"{len(rows)} of {count} states were read")
    return [[number(value, "state value") for value in row] for row in rows]


def bias_parameters(log):
    rows = states(log, r"^state \S+ ib (\S+) sink (\S+) iref (\S+)$", BIAS_STATES)
    ib = [row[0] for row in rows]
    iref = rows[6][2]
    legs = {"IREF": iref, "LEG_FIXED": 128 * ib[0] / iref}
    for bit in range(6):
        legs[f"LEG_{bit}"] = 128 * (ib[bit + 1] - ib[0]) / iref
    legs["LEG_HALF"] = 128 * (ib[8] - ib[6]) / iref
    legs["SINK_RATIO"] = rows[6][1] / iref

    # Superposition of the legs, as a check on the bench rather than a figure
    all_legs = legs["LEG_FIXED"] + sum(legs[f"LEG_{bit}"] for bit in range(6))
    print(f"# legs at t = 63: {128 * ib[7] / iref:.4f} simulated, {all_legs:.4f} summed")
    return legs


def solve(matrix, vector):
    """Gaussian elimination with partial pivoting."""
    size = len(vector)
    rows = [list(row) + [value] for row, value in zip(matrix, vector)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(rows[row][column]))
        rows[column], rows[pivot] = rows[pivot], rows[column]
        if abs(rows[column][column]) < 1e-300:
            fail("singular fit")
        for row in range(column + 1, size):
            scale = rows[row][column] / rows[column][column]
            rows[row] = [a - scale * b for a, b in zip(rows[row], rows[column])]
    solution = [0.0] * size
    for row in reversed(range(size)):
        known = sum(rows[row][k] * solution[k] for k in range(row + 1, size))
        solution[row] = (rows[row][size] - known) / rows[row][row]
    return solution


def least_squares(basis, targets):
    count = len(basis[0])
    normal = [[sum(row[i] * row[j] for row in basis) for j in range(count)] for i in range(count)]
    right = [sum(row[i] * target for row, target in zip(basis, targets)) for i in range(count)]
    return solve(normal, right)


def smooth_max(first, second, soft):
    return max(first, second) + soft * math.log1p(math.exp(-abs(first - second) / soft))


def steering(V, parameters):
    return (1 + parameters["STEER_G"] * V
            - parameters["STEER_A"] * math.exp((V - parameters["STEER_V0"]) / parameters["STEER_SLOPE"]))


def steering_parameters(log, leak, segments, vdd):
    rows = re.findall(r"^code (\d+) vout (\S+) iout (\S+) vdump (\S+)$", log, re.MULTILINE)
    sweeps = {code: [[number(value, "steering sweep") for value in row[1:]] for row in rows if int(row[0]) == code]
              for code in STEERING_CODES}
    full = sweeps[255]
    if len(full) < 20 or any(len(sweep) != len(full) for sweep in sweeps.values()):
        fail("steering sweeps of " + ", ".join(str(len(sweep)) for sweep in sweeps.values()) + " points")

    # FULL SCALE AGAINST OUT
    intercept, slope = least_squares([[1.0, voltage] for voltage, _, _ in full], [current for _, current, _ in full])
    parameters = {"LAMBDA": slope / intercept}

    # DUMP FOLLOWER
    # The dump bus tracks OUT at the top of the range and rests on the
    # follower's floor, which includes the select switch's drop, below it. The
    # corner between the two is rounded over V_SOFT. For each V_SOFT the floor
    # points follow from the measured dump voltage, and the floor is fitted to them.
    tracking = sum(sweeps[code][-1][2] - sweeps[code][-1][0] for code in STEERING_CODES[1:]) / 3
    points = [(voltage + tracking, full_scale - current, dump)
              for code in STEERING_CODES[1:]
              for (voltage, current, dump), (_, full_scale, _) in zip(sweeps[code], full)]
    best = None
    for step in range(1, 61):
        soft = 0.002 * step
        above = [(math.sqrt(current), track + soft * math.log(math.expm1((dump - track) / soft)))
                 for track, current, dump in points if dump - track > 0.002]
        if len(above) < 3:
            fail("the dump bus never rests on the follower's floor in the steering sweeps")
        floor, rise = least_squares([[1.0, root] for root, _ in above], [value for _, value in above])
        error = max(abs(smooth_max(track, floor + rise * math.sqrt(current), soft) - dump)
                    for track, current, dump in points)
        if best is None or error < best[0]:
            best = (error, soft, floor, rise)
    error, soft, floor, rise = best
    print(f"# dump bus fitted within {error * 1000:.1f} mV")
    parameters.update({"V_FLOOR": floor, "K_FLOOR": rise, "V_SOFT": soft, "E_TRACK": tracking})

    # STEERING CURVE
    # The split of the conserved total between OUT and the dump bus gives
    # f(V_OUT)/f(V_DUMP), weighted by the segments that each code puts on OUT
    # (a mismatch sample's segments differ by a few tenths of an LSB). A
    # constant factor takes up what is left.
    top = vdd - 0.4
    points = []
    for code in STEERING_CODES[1:]:
        steered = sum(segments[:code // 32])
        for (voltage, current, dump), (_, full_scale, _) in zip(sweeps[code], full):
            out = current - leak * (255 - steered) / 255
            points.append((voltage, dump, out / (full_scale - out) * (255 - steered) / steered))
    best = None
    for step in range(2, 121):
        width = 0.0025 * step
        basis = [[1.0, out - dump, -(math.exp((out - top) / width) - math.exp((dump - top) / width))]
                 for out, dump, _ in points]
        targets = [ratio for _, _, ratio in points]
        scale, linear, knee = least_squares(basis, targets)
        error = max(abs(sum(b * x for b, x in zip(row, (scale, linear, knee))) - target)
                    for row, target in zip(basis, targets))
        if best is None or error < best[0]:
            best = (error, width, scale, linear, knee)
    error, width, scale, linear, knee = best
    print(f"# steering curve fitted within {error:.2e} of the split ratio")
    parameters.update({"STEER_G": linear / scale, "STEER_A": knee / scale,
                       "STEER_V0": top, "STEER_SLOPE": width})
    return parameters


def array_states(log):
    return states(log, r"^state \S+ iout (\S+) vout (\S+) vdump (\S+) iref (\S+)$", ARRAY_STATES)


def branch_currents(rows):
    """Each branch alone, less the leakage of the branches left on the dump bus."""
    leak = rows[0][0]
    return [row[0] - leak * (1 - nominal / 255) for row, nominal in zip(rows[1:-1], NOMINAL)]


def array_parameters(rows, steer, legs):
    leak = rows[0][0]
    full_scale, full_voltage, _, iref = rows[-1]
    ib = iref * (legs["LEG_FIXED"] + legs["LEG_5"] + legs["LEG_HALF"]) / 128
    lsb = full_scale / 255 / (1 + steer["LAMBDA"] * full_voltage)
    parameters = {"I_LEAK": leak, "GAIN_ERROR": lsb / (ib / 32) - 1}

    # BRANCH WEIGHTS
    # A branch alone on OUT shares the conserved total with every other branch
    # on the dump bus, weighted by the steering curve at either drain.
    weights = []
    for (_, voltage, dump, _), own in zip(rows[1:-1], branch_currents(rows)):
        total = 255 * lsb * (1 + steer["LAMBDA"] * voltage)
        out, rest = steering(voltage, steer), steering(dump, steer)
        weights.append(255 * own * rest / (out * (total - own) + own * rest))
    print(f"# branch weights add up to {sum(weights):.4f} LSB before scaling to 255")
    for name, weight in zip(BRANCHES, weights):
        parameters[f"WEIGHT_{name}"] = weight * 255 / sum(weights)

    return parameters


def load_parameters(log):
    """Least squares of V_OUT = V_LOAD + K_LOAD sqrt(I_OUT) over the next stage's sweep."""
    rows = re.findall(r"^load iout (\S+) vout (\S+)$", log, re.MULTILINE)
    points = [(number(current, "load current"), number(voltage, "load voltage")) for current, voltage in rows]
    points = [(math.sqrt(current), voltage) for current, voltage in points if current > 1e-7]
    if len(points) < 10:
        fail(f"{len(points)} points of the load sweep were read")
    offset, slope = least_squares([[1.0, root] for root, _ in points], [voltage for _, voltage in points])
    return {"V_LOAD": offset, "K_LOAD": slope}


def write_parameters(path, model, load):
    lines = ["// Generated by benches/model.py from this corner's block runs.",
             "module model_parameters;"]
    for instance in ("sweep_model", "model"):
        for name, value in model.items():
            lines.append(f"  defparam model_bench.{instance}.{name} = {value:.12g};")
    for name, value in load.items():
        lines.append(f"  defparam model_bench.{name} = {value:.12g};")
    lines.append("endmodule")
    path.write_text("\n".join(lines) + "\n")


def run_model(folder):
    sources = [str(ROOT / source) for source in SOURCES] + ["model_parameters.sv"]
    compiled = subprocess.run(
        ["iverilog", "-g2012", "-s", "model_bench", "-s", "model_parameters", "-o", "model.vvp", *sources],
        cwd=folder, capture_output=True, text=True)
    (folder / "model_compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        fail(f"iverilog exited with {compiled.returncode}; see model_compile.log")
    simulated = subprocess.run(["vvp", "-n", "model.vvp"], cwd=folder, capture_output=True, text=True)
    log = simulated.stdout + simulated.stderr
    (folder / "model_bench.log").write_text(log)
    if simulated.returncode != 0 or re.search(r"^error:", log, re.MULTILINE):
        fail("the model bench failed; see model_bench.log")
    return log


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])

    # BLOCK RUNS
    legs = bias_parameters(run("benches/model_bias.sp", folder))
    rows = array_states(run("benches/model_array.sp", folder))

    # With OUT at the top of its range both sides of every pair see one drain,
    # so the single branches give the segments' weights to first order.
    own = branch_currents(rows)
    segments = [255 * value / sum(own) for value in own[len(BRANCHES) - 7:]]
    steer = steering_parameters(run("benches/model_steering.sp", folder), rows[0][0], segments, vdd)
    array = array_parameters(rows, steer, legs)
    load = load_parameters(run("benches/model_load.sp", folder))
    model = {**legs, **steer, **array}
    write_parameters(folder / "model_parameters.sv", model, load)
    for name, value in {**model, **load}.items():
        print(f"# {name} {value:.6g}")

    # MODEL
    log = run_model(folder)
    values = figures(log, ("searches", "search_failures", "trimmed_fs_pct"))
    if values["searches"] != SEARCHES or values["search_failures"] != 0:
        fail(f"{values['search_failures']:g} of {values['searches']:g} trim searches failed")

    # TRANSISTORS
    run("benches/linearity.sp", folder)
    try:
        transistor = linearity.read_sweep(folder / "linearity.dat")
        modelled = linearity.read_sweep(folder / "model_sweep.dat")
        inl_error, code = linearity.inl_difference(modelled, transistor)
        model_figures = linearity.analyse(modelled)
        transistor_figures = linearity.analyse(transistor)
    except linearity.SweepError as error:
        fail(str(error))

    print(f"# largest INL difference at code {code}")
    print(f"inl_error_lsb = {inl_error:.6g}")
    print(f"model_inl_max_lsb = {model_figures['inl_max_lsb']:.6g}")
    print(f"model_dnl_max_lsb = {model_figures['dnl_max_lsb']:.6g}")
    print(f"transistor_inl_max_lsb = {transistor_figures['inl_max_lsb']:.6g}")
    print(f"gain_error_pct = {model['GAIN_ERROR'] * 100:.6g}")
    print(f"trimmed_fs_pct = {values['trimmed_fs_pct']:.6g}")


if __name__ == "__main__":
    main()
