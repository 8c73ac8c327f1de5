import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import trim_restart  # noqa: E402

# A search from 32 that ends on 33, twice.
TRIMS = [32, 48, 40, 36, 34, 33] * 2
SETTLED = {32: -346e-9, 48: 6.7e-6, 40: 3.55e-6, 36: 1.6e-6, 34: 0.63e-6, 33: 0.14e-6}
FIGURES = "first_fs_pct = -0.08\nrestart_fs_pct = -0.07\nfirst_trim_code = 32\nrestart_trim_code = 32\n"


def trial_log(errors=None, decisions=None):
    errors = errors or {}
    lines = []
    for index, trim in enumerate(TRIMS, start=1):
        excess = SETTLED[trim] + errors.get(index, 0.0)
        larger = decisions.get(index, int(SETTLED[trim] > 0)) if decisions else int(SETTLED[trim] > 0)
        lines.append(f"trial {index}: trim {trim} excess {excess:.6e} decision {larger} since_cal 3.0e-06")
    return "\n".join(lines) + "\n" + FIGURES


def settled_log(settled=SETTLED):
    return "".join(f"settled trim {trim} excess {value:.6e}\n" for trim, value in settled.items())


def run(tmp_path, trials, settled):
    (tmp_path / "trials.log").write_text(trials)
    (tmp_path / "settled.log").write_text(settled)
    result = subprocess.run(
        [sys.executable, str(ROOT / "benches" / "trim_restart.py"),
         "--trials", str(tmp_path / "trials.log"), "--settled", str(tmp_path / "settled.log")],
        capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        if " = " in line and not line.startswith(("#", "error")):
            name, value = line.split(" = ")
            figures[name] = float(value)
    return result.returncode, figures, result.stdout


# KNOWN ANSWERS
def test_settled_trials_have_no_error(tmp_path):
    code, figures, _ = run(tmp_path, trial_log(), settled_log())
    assert code == 0
    assert figures["trial_error_na"] == pytest.approx(0, abs=1e-3)
    assert figures["wrong_decisions"] == 0
    assert figures["restart_fs_pct"] == pytest.approx(-0.07)


def test_error_is_release_minus_settled_in_na(tmp_path):
    code, figures, _ = run(tmp_path, trial_log(errors={7: 80e-9}), settled_log())
    assert code == 0
    assert figures["trial_error_na"] == pytest.approx(80, rel=1e-4)
    assert figures["trial_error_trial"] == 7


def test_decision_against_a_large_settled_excess_is_wrong(tmp_path):
    code, figures, stdout = run(tmp_path, trial_log(decisions={1: 1}), settled_log())
    assert code == 0
    assert figures["wrong_decisions"] == 1
    assert "against the settled excess" in stdout


def test_decision_near_balance_is_not_counted():
    settled = {**SETTLED, 33: 60e-9}
    trials = trim_restart.read_trials(trial_log(decisions={6: 0, 12: 0}))
    _, _, wrong = trim_restart.compare(trials, settled)
    assert wrong == 0


# BOTH ORDERS
def test_worst_is_the_largest_magnitude_in_either_order():
    settled = trim_restart.read_settled(settled_log())
    first = trim_restart.read_trials(trial_log(errors={1: 30e-9, 8: -90e-9}))
    second = trim_restart.read_trials(trial_log(errors={1: -90e-9, 8: 30e-9}))
    assert trim_restart.compare(first, settled)[1]["trial"] == 8
    assert trim_restart.compare(first, settled)[1]["error"] == pytest.approx(-90e-9, rel=1e-4)
    assert trim_restart.compare(second, settled)[1]["trial"] == 1
    assert trim_restart.compare(second, settled)[1]["error"] == pytest.approx(-90e-9, rel=1e-4)


# MISSING AND GARBLED INPUTS
def test_missing_trial_fails(tmp_path):
    lines = trial_log().splitlines()
    del lines[11]
    code, _, stdout = run(tmp_path, "\n".join(lines) + "\n", settled_log())
    assert code == 1 and "11 trials" in stdout


def test_garbled_trial_fails(tmp_path):
    code, _, stdout = run(tmp_path, trial_log().replace("excess -3.46", "excess nan"), settled_log())
    assert code == 1 and stdout.startswith("error:")


def test_unsettled_trim_fails(tmp_path):
    settled = {trim: value for trim, value in SETTLED.items() if trim != 40}
    code, _, stdout = run(tmp_path, trial_log(), settled_log(settled))
    assert code == 1 and "trim 40" in stdout


def test_missing_figure_fails(tmp_path):
    code, _, stdout = run(tmp_path, trial_log().replace("restart_fs_pct = -0.07\n", ""), settled_log())
    assert code == 1 and "restart_fs_pct" in stdout


def test_missing_file_fails(tmp_path):
    result = subprocess.run(
        [sys.executable, str(ROOT / "benches" / "trim_restart.py"),
         "--trials", str(tmp_path / "none.log"), "--settled", str(tmp_path / "none.log")],
        capture_output=True, text=True)
    assert result.returncode == 1 and result.stdout.startswith("error:")
