import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))

import linearity  # noqa: E402


def run(*arguments):
    result = subprocess.run(
        [sys.executable, str(ROOT / "tools" / "linearity.py"), *arguments],
        capture_output=True,
        text=True,
    )
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return result.returncode, figures, result.stderr


def case(name):
    return str(CASES / name)


# KNOWN ANSWERS
def test_ramp_is_ideal():
    code, figures, _ = run(case("ramp.dat"), "--iref", "8e-6")
    assert code == 0
    assert figures["dnl_max_lsb"] == pytest.approx(0, abs=1e-9)
    assert figures["inl_max_lsb"] == pytest.approx(0, abs=1e-9)
    assert figures["dnl_pass"] == 1
    assert figures["fs_ua"] == pytest.approx(63.752, abs=1e-6)


def test_gain_error_has_its_size_and_sign():
    code, figures, _ = run(case("ramp_gain.dat"), "--iref", "8e-6")
    assert code == 0
    assert figures["untrimmed_error_pct"] == pytest.approx(2.0, abs=1e-6)
    assert figures["fs_ua"] == pytest.approx(65.025, abs=1e-6)


def test_swapped_codes_read_non_monotonic_with_exact_dnl():
    code, figures, _ = run(case("swapped.dat"))
    assert code == 0
    assert figures["monotonic"] == 0
    assert figures["dnl_pass"] == 0
    assert figures["dnl_max_lsb"] == pytest.approx(2.0, abs=1e-6)
    assert figures["inl_max_lsb"] == pytest.approx(1.0, abs=1e-6)


def test_bow_gives_its_peak_as_inl():
    _, small, _ = run(case("bow_small.dat"))
    _, large, _ = run(case("bow_large.dat"))
    assert small["inl_max_lsb"] == pytest.approx(0.3, abs=1e-6)
    assert large["inl_max_lsb"] == pytest.approx(0.7, abs=1e-6)
    assert large["dnl_max_lsb"] == pytest.approx(0.7 / 127, abs=1e-6)


# WORST OF SEVERAL
@pytest.mark.parametrize("order", [("bow_small.dat", "bow_large.dat"), ("bow_large.dat", "bow_small.dat")])
def test_worst_inl_over_sweeps_in_both_orders(order):
    code, figures, _ = run(*map(case, order))
    assert code == 0
    assert figures["inl_max_lsb"] == pytest.approx(0.7, abs=1e-6)


@pytest.mark.parametrize("name", ["step_up_first.dat", "step_down_first.dat"])
def test_largest_dnl_and_inl_of_either_sign(name):
    code, figures, _ = run(case(name))
    assert code == 0
    assert figures["dnl_max_lsb"] == pytest.approx(0.7, abs=1e-6)
    assert figures["inl_max_lsb"] == pytest.approx(0.7, abs=1e-6)
    assert figures["dnl_pass"] == 1


def test_worst_untrimmed_error_keeps_its_sign():
    low = linearity.analyse([code * 0.99 * 0.25e-6 for code in range(256)], iref=8e-6)
    high = linearity.analyse([code * 1.005 * 0.25e-6 for code in range(256)], iref=8e-6)
    for results in ([low, high], [high, low]):
        combined = linearity.worst(results)
        assert combined["untrimmed_error_pct"] == pytest.approx(-1.0, abs=1e-9)
        assert combined["fs_ua"] == pytest.approx(255 * 0.99 * 0.25, abs=1e-9)


def test_pass_needs_monotonic_and_small_dnl():
    currents = [code * 0.25e-6 for code in range(256)]
    currents[50] += 0.95 * 0.25e-6
    figures = linearity.analyse(currents)
    assert figures["monotonic"] == 1
    assert figures["dnl_pass"] == 0


# BAD INPUT
@pytest.mark.parametrize("name", ["truncated.dat", "garbled.dat", "flat.dat", "no_such_sweep.dat"])
def test_bad_input_fails(name):
    code, figures, error = run(case(name))
    assert code != 0
    assert figures == {}
    assert "linearity:" in error


def test_worst_of_fails_if_any_sweep_is_bad():
    code, figures, _ = run(case("ramp.dat"), case("truncated.dat"))
    assert code != 0
    assert figures == {}


# REFERENCE FROM THE PIN
def test_untrimmed_error_against_the_measured_pin_current():
    code, figures, _ = run(case("ramp_gain.dat"), "--iref-sweep", case("iref_low.dat"))
    assert code == 0
    expected = (1.02 * 0.25e-6 * 32 / 7.92e-6 - 1) * 100
    assert figures["untrimmed_error_pct"] == pytest.approx(expected, abs=1e-6)


@pytest.mark.parametrize("name", ["truncated.dat", "no_such_sweep.dat"])
def test_bad_reference_sweep_fails(name):
    code, figures, _ = run(case("ramp.dat"), "--iref-sweep", case(name))
    assert code != 0
    assert figures == {}


def test_reference_sweeps_must_match_the_sweeps():
    code, figures, _ = run(case("ramp.dat"), case("ramp.dat"), "--iref-sweep", case("iref_low.dat"))
    assert code != 0
    assert figures == {}


def test_inl_difference_finds_the_bow_and_its_code():
    ramp = [code * 0.25e-6 for code in range(256)]
    bowed = [current + 0.25e-6 * 0.4 * (1 if code == 100 else 0) for code, current in enumerate(ramp)]
    for first, second in ((ramp, bowed), (bowed, ramp)):
        difference, code = linearity.inl_difference(first, second)
        assert difference == pytest.approx(0.4, rel=1e-6)
        assert code == 100


def test_inl_difference_ignores_gain_and_offset():
    ramp = [code * 0.25e-6 for code in range(256)]
    scaled = [1e-9 + 1.1 * current for current in ramp]
    assert linearity.inl_difference(ramp, scaled)[0] == pytest.approx(0, abs=1e-9)


def test_inl_difference_of_a_flat_sweep_fails():
    flat = [1e-6] * 256
    ramp = [code * 0.25e-6 for code in range(256)]
    with pytest.raises(linearity.SweepError):
        linearity.inl_difference(ramp, flat)
