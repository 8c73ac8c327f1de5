import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "dc_check"
sys.path.insert(0, str(ROOT / "benches"))

import dc_check  # noqa: E402


def case(name):
    return str(CASES / name)


def run(staircase="staircase.dat", points="points_exact.log"):
    result = subprocess.run(
        [sys.executable, str(ROOT / "benches" / "dc_check.py"),
         "--staircase", case(staircase), "--points", case(points)],
        capture_output=True,
        text=True,
    )
    figures = {}
    errors = []
    for line in result.stdout.splitlines():
        if line.startswith("error:"):
            errors.append(line)
        elif " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return result.returncode, figures, errors


# KNOWN ANSWERS
def test_equal_points_differ_by_nothing():
    code, figures, errors = run()
    assert code == 0 and not errors
    assert figures["dc_difference_lsb"] == pytest.approx(0, abs=1e-9)
    assert figures["fs_ua"] == pytest.approx(63.75, abs=1e-6)


def test_point_above_the_staircase_is_positive():
    code, figures, _ = run(points="points_high_at_128.log")
    assert code == 0
    assert figures["dc_difference_lsb"] == pytest.approx(0.3, abs=1e-6)
    assert figures["dc_difference_code"] == 128


# BOTH ORDERS
def test_point_below_the_staircase_is_negative_and_worst():
    code, figures, _ = run(points="points_low_at_16.log")
    assert code == 0
    assert figures["dc_difference_lsb"] == pytest.approx(-0.3, abs=1e-6)
    assert figures["dc_difference_code"] == 16


def test_worst_is_the_largest_magnitude_in_either_order():
    staircase = [code * 1e-6 for code in range(256)]
    lsb = staircase[-1] / 255
    first = {code: staircase[code] for code in dc_check.CODES}
    second = dict(first)
    first[1] += 0.2 * lsb
    first[224] -= 0.5 * lsb
    second[1] += 0.5 * lsb
    second[224] -= 0.2 * lsb
    assert dc_check.difference(staircase, first) == (pytest.approx(-0.5), 224)
    assert dc_check.difference(staircase, second) == (pytest.approx(0.5), 1)


def test_lsb_is_full_scale_over_255():
    staircase = [1e-6 + code * 0.25e-6 for code in range(256)]
    points = {code: staircase[code] for code in dc_check.CODES}
    points[32] += 0.1e-6
    value, _ = dc_check.difference(staircase, points)
    assert value == pytest.approx(0.1e-6 / (staircase[-1] / 255), rel=1e-9)


# MISSING AND GARBLED INPUTS
@pytest.mark.parametrize(
    "inputs",
    [
        {"points": "no_such.log"},
        {"points": "points_missing.log"},
        {"points": "points_repeated.log"},
        {"points": "points_garbled.log"},
        {"points": "points_cut.log"},
        {"points": "points_nan.log"},
        {"staircase": "no_such.dat"},
        {"staircase": "staircase_short.dat"},
        {"staircase": "points_exact.log"},
    ],
)
def test_bad_input_fails(inputs):
    code, figures, errors = run(**inputs)
    assert code != 0
    assert errors
    assert not figures


def test_points_without_a_staircase_fail():
    result = subprocess.run(
        [sys.executable, str(ROOT / "benches" / "dc_check.py"), "--points", case("points_exact.log")],
        capture_output=True,
        text=True,
    )
    assert result.returncode != 0
    assert result.stdout.startswith("error:")


def test_empty_log_has_no_points():
    with pytest.raises(dc_check.CheckError):
        dc_check.read_points("Note: Simulation executed from .control section\n", "empty")


def test_transient_operating_point_fails():
    notes = "Warning: source stepping failed\nNote: Transient op started\nNote: Transient op finished successfully\n"
    with pytest.raises(dc_check.CheckError):
        dc_check.reject_fallback(notes, "notes")
    dc_check.reject_fallback("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n", "notes")
