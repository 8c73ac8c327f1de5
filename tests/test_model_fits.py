import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tools"))

import model  # noqa: E402
import model_records  # noqa: E402


def test_least_squares_recovers_a_line():
    basis = [[1.0, x] for x in range(5)]
    offset, slope = model.least_squares(basis, [0.3 - 2 * x for x in range(5)])
    assert offset == pytest.approx(0.3)
    assert slope == pytest.approx(-2)


def test_smooth_max_tends_to_the_larger_and_rounds_the_corner():
    assert model.smooth_max(0.5, 0.2, 0.01) == pytest.approx(0.5, abs=1e-9)
    assert model.smooth_max(0.2, 0.5, 0.01) == pytest.approx(0.5, abs=1e-9)
    assert model.smooth_max(0.4, 0.4, 0.05) == pytest.approx(0.4 + 0.05 * math.log(2))


def test_load_law_from_a_square_root_sweep():
    log = "\n".join(f"load iout {k * 1e-6:.6e} vout {0.2 + 40 * math.sqrt(k * 1e-6):.6f}" for k in range(65))
    load = model.load_parameters(log)
    assert load["V_LOAD"] == pytest.approx(0.2, abs=1e-5)
    assert load["K_LOAD"] == pytest.approx(40, rel=1e-4)


def test_garbled_load_sweep_fails():
    with pytest.raises(SystemExit):
        model.load_parameters("load iout 1e-6 vout nan-ish\n" * 20)


def test_sigmas_of_known_spreads():
    names = [*(f"WEIGHT_L{bit}" for bit in range(4)), "WEIGHT_B16", *(f"WEIGHT_T{k}" for k in range(7)),
             *(f"LEG_{bit}" for bit in range(6)), "SINK_RATIO"]
    nominal = {name: 8.0 for name in names} | {"GAIN_ERROR": -0.01}
    high = {name: 8.0 * 1.02 for name in names} | {"GAIN_ERROR": -0.01 + 0.003}
    low = {name: 8.0 * 0.98 for name in names} | {"GAIN_ERROR": -0.01 - 0.003}
    for samples in ([high, low], [low, high]):
        sigma = model_records.sigmas(nominal, samples)
        assert sigma["SIGMA_T"] == pytest.approx(0.02)
        assert sigma["SIGMA_L0"] == pytest.approx(0.02)
        assert sigma["SIGMA_GAIN"] == pytest.approx(0.003)


def test_parameters_without_the_weights_fail(tmp_path):
    (tmp_path / "model_parameters.sv").write_text("module model_parameters;\nendmodule\n")
    with pytest.raises(model_records.RecordError):
        model_records.read_parameters(tmp_path)


def test_missing_parameters_fail(tmp_path):
    with pytest.raises(model_records.RecordError):
        model_records.read_parameters(tmp_path)
