import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model" / "benches"))
sys.path.insert(0, str(ROOT / "tools"))

import icarus  # noqa: E402
import model_bench  # noqa: E402
import model_records  # noqa: E402


# LEAST SQUARES AND THE NEXT STAGE

def test_least_squares_recovers_a_line():
    basis = [[1.0, x] for x in range(5)]
    offset, slope = model_bench.least_squares(basis, [0.3 - 2 * x for x in range(5)])
    assert offset == pytest.approx(0.3)
    assert slope == pytest.approx(-2)


def ekv_log(threshold, slope, specific):
    lines = []
    for step in range(1, 200):
        voltage = 0.005 * step
        # invert V = threshold + slope ln(exp(sqrt(I / specific)) - 1)
        current = specific * math.log1p(math.exp((voltage - threshold) / slope)) ** 2
        lines.append(f"load vout {voltage:.6f} iout {current:.6e}")
    return "\n".join(lines)


def test_load_law_of_a_known_diode():
    load = model_bench.load_law(ekv_log(0.25, 0.06, 3e-6))
    assert load["THRESHOLD"] == pytest.approx(0.25, abs=2e-3)
    assert load["SLOPE"] == pytest.approx(0.06, rel=0.02)
    assert load["SPECIFIC"] == pytest.approx(3e-6, rel=0.03)


def test_garbled_load_sweep_fails():
    with pytest.raises(SystemExit):
        model_bench.load_law("load vout 0.4 iout nan-ish\n" * 20)


def test_load_sweep_outside_the_dac_range_fails():
    with pytest.raises(SystemExit):
        model_bench.load_law("\n".join(f"load vout {0.01 * k:.2f} iout {k * 1e-3:.3e}" for k in range(1, 30)))


# BIAS

LEGS = [1.0, 2.0, 4.0, 8.0, 16.0, 32.0]


def bias_log(fixed=96.0, half=0.5, ratio=7.9, iref=8e-6, sink=63.9e-6, vcm=0.47, cmp=0.47, order=None):
    states = []
    for state, trim in enumerate(model_bench.TRIMS):
        legs = fixed + sum(leg for bit, leg in enumerate(LEGS) if trim >> bit & 1)
        legs += half if state >= 7 else 0
        ib = iref * legs / 128
        states.append(f"state {state} ib {ib:.9e} is {ratio * ib:.9e} iref {iref:.9e} "
                      f"vs 1.0 vcas 0.57 vrd 0.999 nb 0.315")
    if order:
        states = [states[k] for k in order]
    return "\n".join(states + [f"comparator sink {sink:.9e} vcm {vcm} cmp {cmp}"])


def test_bias_legs_ratio_and_sink_of_a_known_log():
    parameters, levels = model_bench.bias_parameters(bias_log(fixed=95.0, half=0.45, ratio=7.9))
    assert parameters["LEG_FIXED"] == pytest.approx(95.0)
    for bit, leg in enumerate(LEGS):
        assert parameters[f"LEG_{bit}"] == pytest.approx(leg)
    assert parameters["LEG_HALF"] == pytest.approx(0.45)
    assert parameters["MIRROR_RATIO"] == pytest.approx(7.9)
    assert parameters["SINK_RATIO"] == pytest.approx(63.9 / 8)
    assert levels == {"s_level": 1.0, "vcas_level": 0.57, "nb_level": 0.315}


def test_bias_states_out_of_order_fail():
    with pytest.raises(SystemExit):
        model_bench.bias_parameters(bias_log(order=[0, 1, 3, 2, 4, 5, 6, 7, 8]))


def test_bias_without_the_comparator_fails():
    with pytest.raises(SystemExit):
        model_bench.bias_parameters(bias_log().rsplit("\n", 1)[0])


def test_sink_read_away_from_vcm_fails():
    with pytest.raises(SystemExit):
        model_bench.bias_parameters(bias_log(cmp=0.40))


# ARRAY

NOMINAL = [32.0] * 7 + [16.0, 8.0, 4.0, 2.0, 1.0, 1.0]


def array_log(weights=NOMINAL, points=21, unit=0.25e-6, leak=2e-9, drop=None):
    lines = [f"weigh branch {k} i {unit * weight:.9e}" for k, weight in enumerate(weights)]
    on_out = unit * sum(weights[:-1])
    total = unit * sum(weights)
    for name in ("out_side", "dump_side", "off_state"):
        for point in range(points):
            if point == drop and name == "dump_side":
                continue
            voltage = 0.04 * point
            if name == "out_side":
                lines.append(f"out_side v {voltage:.2f} i {on_out * (1 - 0.01 * voltage):.9e} leak {leak:.3e}")
            elif name == "dump_side":
                lines.append(f"dump_side v {voltage:.2f} i {total * (1 - 0.02 * voltage):.9e}")
            else:
                lines.append(f"off_state v {voltage:.2f} out {leak * (1 + voltage):.3e}")
    return "\n".join(lines)


def test_weights_and_curves_of_a_known_array():
    weights = list(NOMINAL)
    weights[3] = 32.32  # T3 one percent high
    found, curves = model_bench.array_characteristics(array_log(weights))
    assert sum(found.values()) == pytest.approx(256)
    assert found["WEIGHT_T3"] / found["WEIGHT_T0"] == pytest.approx(1.01)
    assert found["WEIGHT_L0"] / found["WEIGHT_B16"] == pytest.approx(1 / 16)
    voltage, f_out, f_dump, leak_on, leak_off = curves[10]
    assert voltage == pytest.approx(0.4)
    assert f_out == pytest.approx(1 - 0.004)
    assert f_dump == pytest.approx(1 - 0.008)
    assert leak_on == pytest.approx(2e-9)
    assert leak_off == pytest.approx(2.8e-9)


def test_array_with_a_branch_missing_fails():
    with pytest.raises(SystemExit):
        model_bench.array_characteristics(array_log(NOMINAL[:-1]))


def test_array_sweeps_of_unequal_length_fail():
    with pytest.raises(SystemExit):
        model_bench.array_characteristics(array_log(drop=7))


# DUMP FOLLOWER

def follower_log(codes):
    lines = []
    for code in codes:
        current = 0.25e-6 * (256 - code)
        for point in range(21):
            voltage = 0.04 * point
            dump = max(voltage, 0.3 + 1000 * current)
            lines.append(f"follower code {code} vout {voltage:.2f} vdump {dump:.6f} idump {current:.6e}")
    return "\n".join(lines)


def test_follower_columns_rise_in_current_whatever_the_order():
    for codes in (model_bench.FOLLOWER_CODES, tuple(reversed(model_bench.FOLLOWER_CODES))):
        voltages, currents, columns = model_bench.follower_characteristic(follower_log(codes))
        assert currents == sorted(currents)
        assert currents[0] == pytest.approx(0.25e-6)
        assert currents[-1] == pytest.approx(64e-6)
        assert columns[-1][0] == pytest.approx(0.364)
        assert columns[0][-1] == pytest.approx(0.8)


def test_follower_with_a_code_missing_fails():
    with pytest.raises(SystemExit):
        model_bench.follower_characteristic(follower_log(model_bench.FOLLOWER_CODES[1:]))


# THE MODEL'S EQUATIONS

MODEL_CHECK = """
`timescale 1ns / 1ps
module model_check;
  logic [6:0] t;
  logic       b16;
  logic [3:0] l;
  real        v_out, i_out;
  bietra_model #(.CHARACTERISTICS("characteristics.dat")) model (
    .t, .b16, .l, .trim(6'd32), .cal(1'b0), .cstb(1'b0), .v_out, .i_out, .cmpo()
  );
  initial begin
    #1;
    t = 7'b0001111; b16 = 1'b0; l = 4'b0000;
    v_out = 0.3;
    #1 $display("code128 %.9e %.9e", i_out, model.v_dump);
    v_out = 0.6;
    #1 $display("code128high %.9e %.9e", i_out, model.v_dump);
    $finish;
  end
endmodule
"""


def test_model_steers_by_the_characteristics(tmp_path):
    """f_out = 1 and f_dump = 1/2 at every voltage, no leakage, and a follower
    that holds the dump bus at 0.5 V or at V_OUT + 10 mV above it."""
    curves = [(0.1 * k, 1.0, 0.5, 0.0, 0.0) for k in range(11)]
    follower = ([0.1 * k for k in range(11)], [1e-6, 100e-6],
                [[max(0.5, 0.1 * k + 0.01) for k in range(11)]] * 2)
    model_bench.write_characteristics(tmp_path / "characteristics.dat", curves, follower)
    (tmp_path / "model_check.sv").write_text(MODEL_CHECK)
    _, log = icarus.simulate(tmp_path, "model_check", ["model_check"], ["model/bietra_model.sv"],
                             local=["model_check.sv"])
    rows = {line.split()[0]: [float(value) for value in line.split()[1:]] for line in log.splitlines()
            if line.startswith("code128")}

    # Half of the 256 units on OUT at f = 1, the other half on the dump bus at f = 1/2
    i_s = 8.0 * 8e-6 * (96 + 32 + 0.5) / 128
    assert rows["code128"][0] == pytest.approx(i_s * 2 / 3, rel=1e-9)
    assert rows["code128"][1] == pytest.approx(0.5)
    assert rows["code128high"][1] == pytest.approx(0.61)


def test_model_stops_on_a_short_characteristics_file(tmp_path):
    (tmp_path / "characteristics.dat").write_text("11 11 2\n0 1 1 0\n")
    (tmp_path / "model_check.sv").write_text(MODEL_CHECK)
    with pytest.raises(icarus.IcarusError):
        icarus.simulate(tmp_path, "model_check", ["model_check"], ["model/bietra_model.sv"],
                        local=["model_check.sv"])


# ICARUS RUNNER

def test_runner_stops_on_an_error_line(tmp_path):
    (tmp_path / "bench.sv").write_text('module bench; initial $display("error: nothing works"); endmodule\n')
    with pytest.raises(icarus.IcarusError, match="nothing works"):
        icarus.simulate(tmp_path, "bench", ["bench"], [], local=["bench.sv"])


def test_runner_stops_on_a_compile_error(tmp_path):
    (tmp_path / "bench.sv").write_text("module bench; initial begin oops; end endmodule\n")
    with pytest.raises(icarus.IcarusError, match="iverilog exited"):
        icarus.simulate(tmp_path, "bench", ["bench"], [], local=["bench.sv"])


def test_runner_stops_on_a_missing_source(tmp_path):
    with pytest.raises(icarus.IcarusError, match="missing"):
        icarus.simulate(tmp_path, "bench", ["bench"], ["model/no_such_file.sv"])


# MISMATCH RECORD

def test_sigmas_of_known_spreads():
    names = [name for group in model_records.RELATIVE.values() for name in group]
    nominal = {name: 8.0 for name in names}
    high = {name: 8.0 * 1.02 for name in names}
    low = {name: 8.0 * 0.98 for name in names}
    for samples in ([high, low], [low, high]):
        sigma = model_records.sigmas(nominal, samples)
        assert sigma["SIGMA_T"] == pytest.approx(0.02)
        assert sigma["SIGMA_L0"] == pytest.approx(0.02)
        assert sigma["SIGMA_MIRROR"] == pytest.approx(0.02)


def test_record_reads_the_model_and_load_parameters(tmp_path):
    model_bench.write_parameters(tmp_path / "model_parameters.sv", {"WEIGHT_LT": 1.01, "SINK_RATIO": 7.9},
                                 {"THRESHOLD": 0.25, "SPECIFIC": 2e-6}, 0.8)
    model, load = model_records.read_parameters(tmp_path)
    assert model == {"WEIGHT_LT": 1.01, "SINK_RATIO": 7.9}
    assert load == {"THRESHOLD": 0.25, "SPECIFIC": 2e-6}


def test_parameters_without_the_weights_fail(tmp_path):
    (tmp_path / "model_parameters.sv").write_text("module model_parameters;\nendmodule\n")
    with pytest.raises(model_records.RecordError):
        model_records.read_parameters(tmp_path)


def test_missing_parameters_fail(tmp_path):
    with pytest.raises(model_records.RecordError):
        model_records.read_parameters(tmp_path)
