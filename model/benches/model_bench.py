#!/usr/bin/env python3
import math
import os
import re
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tools"))
from ngspice_run import fail, figures, number, run  # noqa: E402
import icarus  # noqa: E402
import linearity  # noqa: E402

DECKS = "model/benches"
BRANCHES = [f"T{segment}" for segment in range(7)] + ["B16", "L3", "L2", "L1", "L0", "LT"]  # X0 to X12
TRIMS = (0, 1, 3, 7, 15, 31, 63, 63, 32)  # the bias deck's states; the last two in normal mode
FOLLOWER_CODES = (255, 224, 192, 160, 128, 96, 64, 32, 0)
LOAD_RANGE = (1e-7, 80e-6)  # A, the next stage's currents that the law is fitted over
LOAD_FIT_LIMIT = 0.02  # V
SEARCHES = 61
SOURCES = ["model/benches/model_bench.sv", "model/benches/next_stage.sv", "model/bietra_model.sv",
           "rtl/bietra_logic.sv", "rtl/bus_latch.sv", "rtl/thermometer_decoder.sv", "rtl/trim_search.sv"]
CHARACTERISTICS = "model_characteristics.dat"


def table(log, pattern, what, count=None):
    """Every match of pattern as a row of numbers; count, if given, must match."""
    rows = [[number(value, what) for value in match] for match in re.findall(pattern, log, re.MULTILINE)]
    if count is not None and len(rows) != count:
        fail(f"{len(rows)} of {count} {what} rows were read")
    return rows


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


# BIAS, MIRROR AND COMPARATOR

def bias_parameters(log):
    """Trim legs and the mirror ratio from M1 and M2, the reference sink, and
    the levels of S, VCAS and NB at mid trim for the array and follower decks."""
    pattern = r"^state (\S+) ib (\S+) is (\S+) iref (\S+) vs (\S+) vcas (\S+) vrd \S+ nb (\S+)$"
    rows = table(log, pattern, "bias state", len(TRIMS))
    if [row[0] for row in rows] != list(range(len(TRIMS))):
        fail("the bias states are out of order")
    ib = [row[1] for row in rows]
    summing = [row[2] for row in rows]
    iref = rows[-1][3]
    if min(ib) <= 0 or iref <= 0:
        fail("IB or IREF is not positive")

    # Each state turns one more bit on, so each leg is the step into its state.
    parameters = {"IREF": iref, "LEG_FIXED": 128 * ib[0] / iref}
    for bit in range(6):
        parameters[f"LEG_{bit}"] = 128 * (ib[bit + 1] - ib[bit]) / iref
    parameters["LEG_HALF"] = 128 * (ib[7] - ib[6]) / iref
    parameters["MIRROR_RATIO"] = summing[8] / ib[8]
    legs = parameters["LEG_FIXED"] + parameters["LEG_5"] + parameters["LEG_HALF"]
    print(f"# legs at t = 32 in normal mode: {128 * ib[8] / iref:.4f} simulated, {legs:.4f} summed")
    print("# mirror ratio at t = 0 and 63 in calibration and t = 32: "
          + ", ".join(f"{summing[state] / ib[state]:.5f}" for state in (0, 6, 8)))

    sink = table(log, r"^comparator sink (\S+) vcm (\S+) cmp (\S+)$", "comparator", 1)[0]
    if abs(sink[1] - sink[2]) > 1e-3:
        fail(f"CMP sat at {sink[2]:.4f} V, not at VCM ({sink[1]:.4f} V)")
    parameters["SINK_RATIO"] = sink[0] / rows[0][3]

    levels = {"s_level": rows[8][4], "vcas_level": rows[8][5], "nb_level": rows[8][6]}
    return parameters, levels


def write_levels(path, levels):
    path.write_text(".param " + " ".join(f"{name}={value:.9g}" for name, value in levels.items()) + "\n")


# ARRAY

def array_characteristics(log):
    """Branch weights, and the steering pairs' curves against their drain voltage.

    The weights are the branch currents with every drain at one level, scaled
    to 256. f_out and f_dump are the branch currents with the drain on that
    side swept, against the same branches' currents at that level. leak_on and
    leak_off are the current into OUT beyond the branches', with every branch
    on OUT and on the dump bus."""
    weigh = table(log, r"^weigh branch (\d+) i (\S+)$", "branch", len(BRANCHES))
    if [row[0] for row in weigh] != list(range(len(BRANCHES))):
        fail("the branches are out of order")
    currents = [row[1] for row in weigh]
    if min(currents) <= 0:
        fail("a branch carries no current")
    total = sum(currents)
    weights = {f"WEIGHT_{name}": 256 * current / total for name, current in zip(BRANCHES, currents)}

    out_side = table(log, r"^out_side v (\S+) i (\S+) leak (\S+)$", "OUT sweep")
    dump_side = table(log, r"^dump_side v (\S+) i (\S+)$", "dump sweep")
    off_state = table(log, r"^off_state v (\S+) out (\S+)$", "off-state sweep")
    if len(out_side) < 10 or len(dump_side) != len(out_side) or len(off_state) != len(out_side):
        fail(f"sweeps of {len(out_side)}, {len(dump_side)} and {len(off_state)} points")
    voltages = [row[0] for row in out_side]
    for sweep in (dump_side, off_state):
        if any(abs(row[0] - voltage) > 1e-6 for row, voltage in zip(sweep, voltages)):
            fail("the array sweeps have different voltages")
    if any(b <= a for a, b in zip(voltages, voltages[1:])):
        fail("the array sweeps do not rise")

    on_out = sum(currents[:-1])
    curves = [(voltage, current / on_out, dumped / total, leak_on, leak_off)
              for (voltage, current, leak_on), (_, dumped), (_, leak_off) in zip(out_side, dump_side, off_state)]
    return weights, curves


# DUMP FOLLOWER

def follower_characteristic(log):
    """V_DUMP against V_OUT at each code's dump current, the currents rising."""
    rows = table(log, r"^follower code (\d+) vout (\S+) vdump (\S+) idump (\S+)$", "follower")
    sweeps = {code: [row[1:] for row in rows if row[0] == code] for code in FOLLOWER_CODES}
    length = len(sweeps[FOLLOWER_CODES[0]])
    if length < 10 or any(len(sweep) != length for sweep in sweeps.values()):
        fail("follower sweeps of " + ", ".join(str(len(sweep)) for sweep in sweeps.values()) + " points")
    voltages = [row[0] for row in sweeps[FOLLOWER_CODES[0]]]
    for sweep in sweeps.values():
        if any(abs(row[0] - voltage) > 1e-6 for row, voltage in zip(sweep, voltages)):
            fail("the follower sweeps have different voltages")

    # A code's dump current hardly moves with OUT; its mean stands for it.
    columns = sorted((sum(row[2] for row in sweep) / length, [row[1] for row in sweep])
                     for sweep in sweeps.values())
    currents = [current for current, _ in columns]
    if any(b <= a for a, b in zip(currents, currents[1:])):
        fail("two codes gave the same dump current")
    return voltages, currents, [column for _, column in columns]


def write_characteristics(path, curves, follower):
    voltages, currents, columns = follower
    lines = [f"{len(curves)} {len(voltages)} {len(currents)}"]
    lines += [" ".join(f"{value:.9g}" for value in row) for row in curves]
    lines.append(" ".join(f"{current:.9g}" for current in currents))
    lines += [f"{voltage:.9g} " + " ".join(f"{column[k]:.9g}" for column in columns)
              for k, voltage in enumerate(voltages)]
    path.write_text("\n".join(lines) + "\n")


# NEXT STAGE

def ekv_basis(current, specific):
    return math.log(math.expm1(math.sqrt(current / specific)))


def load_law(log):
    """THRESHOLD, SLOPE and SPECIFIC of the next stage's law, the largest error least."""
    rows = table(log, r"^load vout (\S+) iout (\S+)$", "load")
    points = [(current, voltage) for voltage, current in rows if LOAD_RANGE[0] < current < LOAD_RANGE[1]]
    if len(points) < 10:
        fail(f"{len(points)} points of the load sweep lie between {LOAD_RANGE[0]:g} and {LOAD_RANGE[1]:g} A")
    best = None
    for step in range(401):
        specific = 10 ** (-8 + step / 100)
        basis = [[1.0, ekv_basis(current, specific)] for current, _ in points]
        threshold, slope = least_squares(basis, [voltage for _, voltage in points])
        error = max(abs(threshold + slope * x - voltage) for (_, x), (_, voltage) in zip(basis, points))
        if best is None or error < best[0]:
            best = (error, threshold, slope, specific)
    error, threshold, slope, specific = best
    print(f"# next stage fitted within {error * 1000:.2f} mV")
    if error > LOAD_FIT_LIMIT:
        fail(f"the next stage's law misses its sweep by {error * 1000:.1f} mV")
    return {"THRESHOLD": threshold, "SLOPE": slope, "SPECIFIC": specific}


# MODEL

def write_parameters(path, model, load, out_top):
    lines = ["// Generated by model/benches/model_bench.py from this corner's block runs.",
             "`timescale 1ns / 1ps", "", "module model_parameters;"]
    for instance in ("sweep_model", "model"):
        for name, value in model.items():
            lines.append(f"  defparam model_bench.{instance}.{name} = {value:.12g};")
        lines.append(f'  defparam model_bench.{instance}.CHARACTERISTICS = "{CHARACTERISTICS}";')
    for name, value in load.items():
        lines.append(f"  defparam model_bench.load.{name} = {value:.12g};")
    lines.append(f"  defparam model_bench.OUT_TOP = {out_top:.12g};")
    lines.append("endmodule")
    path.write_text("\n".join(lines) + "\n")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])

    # BLOCK RUNS
    bias, levels = bias_parameters(run(f"{DECKS}/model_bias.sp", folder))
    write_levels(folder / "model_levels.spice", levels)
    weights, curves = array_characteristics(run(f"{DECKS}/model_array.sp", folder))
    follower = follower_characteristic(run(f"{DECKS}/model_follower.sp", folder))
    load = load_law(run(f"{DECKS}/model_load.sp", folder))

    model = {**bias, **weights}
    write_characteristics(folder / CHARACTERISTICS, curves, follower)
    write_parameters(folder / "model_parameters.sv", model, load, vdd - 0.4)
    for name, value in {**model, **load}.items():
        print(f"# {name} {value:.6g}")

    # MODEL
    try:
        _, log = icarus.simulate(folder, "model_bench", ["model_bench", "model_parameters"], SOURCES,
                                 local=["model_parameters.sv"])
    except icarus.IcarusError as error:
        fail(str(error))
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
    print(f"gain_error_pct = {(model['MIRROR_RATIO'] / 8 - 1) * 100:.6g}")
    print(f"trimmed_fs_pct = {values['trimmed_fs_pct']:.6g}")


if __name__ == "__main__":
    main()
