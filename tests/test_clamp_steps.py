import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import clamp_steps  # noqa: E402

STEP_NS = 0.5


def second_order(elapsed, damping, natural):
    """Unit step response of a second-order system, 0 before the step."""
    if elapsed <= 0:
        return 0.0
    if damping >= 1:
        return 1 - math.exp(-natural * elapsed) * (1 + natural * elapsed)
    damped = natural * math.sqrt(1 - damping ** 2)
    phase = math.acos(damping)
    return 1 - math.exp(-damping * natural * elapsed) * math.sin(damped * elapsed + phase) / math.sqrt(1 - damping ** 2)


def write_waveform(path, down_damping=0.5, up_damping=0.5, entry_mv=0.0, end=2.5e-6, columns=4):
    """Levels of 90 mV at 16 uA and 80 mV at 8 uA, as the clamp bench writes them."""
    natural = 2 * math.pi * 20e6
    lines = []
    count = int(round(end / (STEP_NS * 1e-9)))
    for index in range(count + 1):
        time = index * STEP_NS * 1e-9
        offset = 90.0 - 10.0 * second_order(time - 1.5e-6, down_damping, natural)
        offset += 10.0 * second_order(time - 2.0e-6, up_damping, natural)
        if 1.0e-6 <= time < 1.5e-6:
            offset += entry_mv * math.exp(-((time - 1.1e-6) / 20e-9) ** 2)
        current = 16.0 if index <= 3000 or index > 4000 else 8.0
        fields = [time, offset, time, current][:columns]
        lines.append(" ".join(f"{field:.10e}" for field in fields))
    path.write_text("\n".join(lines) + "\n")
    return path


def run(*paths):
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "clamp_steps.py"), *map(str, paths)],
                            capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return result.returncode, figures, result.stderr


def overshoot_percent(damping):
    return 100 * math.exp(-math.pi * damping / math.sqrt(1 - damping ** 2))


# KNOWN ANSWERS
def test_second_order_overshoot_and_ring(tmp_path):
    code, figures, _ = run(write_waveform(tmp_path / "clamp_upper.dat"))
    assert code == 0
    assert figures["upper_level_16ua_mv"] == pytest.approx(90, abs=0.05)
    assert figures["upper_level_8ua_mv"] == pytest.approx(80, abs=0.05)
    assert figures["upper_excess_16_ua"] == pytest.approx(16, abs=1e-6)
    assert figures["upper_excess_8_ua"] == pytest.approx(8, abs=1e-6)
    assert figures["upper_overshoot_pct"] == pytest.approx(overshoot_percent(0.5), abs=0.3)
    assert figures["upper_ring_pct"] == pytest.approx(overshoot_percent(0.5) ** 2 / 100, abs=0.2)
    assert figures["upper_turns"] == 2
    assert figures["upper_undershoot_pct"] == pytest.approx(overshoot_percent(0.5), abs=0.3)


def test_steps_are_told_apart(tmp_path):
    code, figures, _ = run(write_waveform(tmp_path / "clamp_lower.dat", down_damping=0.7, up_damping=0.3))
    assert code == 0
    assert figures["lower_undershoot_pct"] == pytest.approx(overshoot_percent(0.7), abs=0.3)
    assert figures["lower_overshoot_pct"] == pytest.approx(overshoot_percent(0.3), abs=0.3)
    assert figures["lower_turns"] > figures["lower_turns_down"]


def test_entry_peak(tmp_path):
    code, figures, _ = run(write_waveform(tmp_path / "clamp_upper.dat", entry_mv=14.0))
    assert code == 0
    assert figures["upper_entry_mv"] == pytest.approx(14.0, abs=0.05)


def test_creeping_response_has_no_overshoot(tmp_path):
    code, figures, _ = run(write_waveform(tmp_path / "clamp_upper.dat", down_damping=1.5, up_damping=1.5))
    assert code == 0
    assert figures["upper_overshoot_pct"] < 0.1
    assert figures["upper_ring_pct"] == 0
    assert figures["upper_turns"] == 0


def test_both_files(tmp_path):
    code, figures, _ = run(write_waveform(tmp_path / "clamp_upper.dat", up_damping=0.3),
                           write_waveform(tmp_path / "clamp_lower.dat", up_damping=0.7))
    assert code == 0
    assert figures["upper_overshoot_pct"] > figures["lower_overshoot_pct"] + 20


# WORST OF BOTH CLAMPS
def test_worst_is_the_upper_clamp(tmp_path):
    code, figures, _ = run(write_waveform(tmp_path / "clamp_upper.dat", up_damping=0.3),
                           write_waveform(tmp_path / "clamp_lower.dat", up_damping=0.7))
    assert code == 0
    assert figures["worst_overshoot_pct"] == pytest.approx(overshoot_percent(0.3), abs=0.3)
    assert figures["worst_overshoot_pct"] == figures["upper_overshoot_pct"]


def test_worst_is_the_lower_clamp(tmp_path):
    code, figures, _ = run(write_waveform(tmp_path / "clamp_upper.dat", up_damping=0.7),
                           write_waveform(tmp_path / "clamp_lower.dat", up_damping=0.3))
    assert code == 0
    assert figures["worst_overshoot_pct"] == pytest.approx(overshoot_percent(0.3), abs=0.3)
    assert figures["worst_overshoot_pct"] == figures["lower_overshoot_pct"]


def test_worst_takes_the_down_step(tmp_path):
    code, figures, _ = run(write_waveform(tmp_path / "clamp_upper.dat", down_damping=0.3, up_damping=0.7))
    assert code == 0
    assert figures["worst_overshoot_pct"] == pytest.approx(overshoot_percent(0.3), abs=0.3)
    assert figures["worst_ring_pct"] == pytest.approx(overshoot_percent(0.3) ** 2 / 100, abs=0.5)


def test_worst_takes_the_up_step(tmp_path):
    code, figures, _ = run(write_waveform(tmp_path / "clamp_lower.dat", down_damping=0.7, up_damping=0.3))
    assert code == 0
    assert figures["worst_overshoot_pct"] == pytest.approx(overshoot_percent(0.3), abs=0.3)
    assert figures["worst_ring_pct"] == pytest.approx(overshoot_percent(0.3) ** 2 / 100, abs=0.5)


def test_worst_of_one_clamp_is_its_own(tmp_path):
    code, figures, _ = run(write_waveform(tmp_path / "clamp_upper.dat"))
    assert code == 0
    assert figures["worst_overshoot_pct"] == pytest.approx(overshoot_percent(0.5), abs=0.3)


def test_worst_of_nothing_fails():
    with pytest.raises(clamp_steps.StepError):
        clamp_steps.worst_of([])


# INPUTS THAT MUST FAIL
def test_missing_file(tmp_path):
    code, _, error = run(tmp_path / "clamp_upper.dat")
    assert code != 0
    assert "clamp_upper.dat" in error


def test_missing_second_file(tmp_path):
    code, figures, error = run(write_waveform(tmp_path / "clamp_upper.dat"), tmp_path / "clamp_lower.dat")
    assert code != 0
    assert "clamp_lower.dat" in error
    assert "worst_overshoot_pct" not in figures


def test_garbled_line(tmp_path):
    path = write_waveform(tmp_path / "clamp_upper.dat")
    lines = path.read_text().splitlines()
    lines[100] = "1.0e-7 nan?? 1.0e-7 16"
    path.write_text("\n".join(lines) + "\n")
    code, _, error = run(path)
    assert code != 0
    assert "line 101" in error


def test_wrong_columns(tmp_path):
    code, _, error = run(write_waveform(tmp_path / "clamp_upper.dat", columns=3))
    assert code != 0
    assert "columns" in error


def test_truncated_run(tmp_path):
    code, _, error = run(write_waveform(tmp_path / "clamp_upper.dat", end=2.2e-6))
    assert code != 0
    assert "cover" in error


def test_flat_step_fails():
    times = [index * 1e-9 for index in range(2501)]
    with pytest.raises(clamp_steps.StepError):
        clamp_steps.step_response(times, [80.0] * len(times), 1.5e-6, 2.0e-6, 80.0, 80.0)
