import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow"
sys.path.insert(0, str(ROOT / "flow"))

import flow_bench  # noqa: E402


def case(name):
    return str(CASES / name)


def run(route="route_metrics.json", drc="drc.lyrdb", slow="slow.rpt", fast="fast.rpt",
        normal="power_normal.json", search="power_search.json"):
    arguments = ["--no-flow", "--route-metrics", case(route), "--drc", case(drc)]
    if slow:
        arguments += ["--timing", f"slow={case(slow)}"]
    if fast:
        arguments += ["--timing", f"fast={case(fast)}"]
    if normal:
        arguments += ["--power", f"normal={case(normal)}"]
    if search:
        arguments += ["--power", f"search={case(search)}"]
    result = subprocess.run(
        [sys.executable, str(ROOT / "flow" / "flow_bench.py"), *arguments],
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


# KNOWN REPORTS
def test_known_reports_give_known_figures():
    code, figures, errors = run()
    assert code == 0 and not errors
    assert figures["violations"] == 6
    assert figures["worst_slack_ns"] == pytest.approx(0.1193, abs=1e-6)
    assert set(figures) == {"violations", "worst_slack_ns", "logic_power_uw", "logic_current_ua",
                            "logic_power_search_uw", "logic_current_search_ua"}


def test_last_antenna_check_counts():
    assert flow_bench.route_violations(case("route_metrics.json")) == 3
    assert flow_bench.route_violations(case("route_clean.json")) == 0


def test_density_rules_are_left_to_the_chip():
    assert flow_bench.klayout_violations(case("drc.lyrdb")) == (3, 3)
    assert flow_bench.klayout_violations(case("drc_density_only.lyrdb")) == (0, 3)


def test_clean_run_has_no_violations():
    code, figures, _ = run(route="route_clean.json", drc="drc_density_only.lyrdb")
    assert code == 0
    assert figures["violations"] == 0


# WORST OF CORNERS AND CHECKS
def test_negative_setup_at_slow_is_worst():
    code, figures, _ = run(slow="slow_setup_negative.rpt")
    assert code == 0
    assert figures["worst_slack_ns"] == pytest.approx(-1.25, abs=1e-6)


def test_negative_hold_at_fast_is_worst():
    code, figures, _ = run(fast="fast_hold_negative.rpt")
    assert code == 0
    assert figures["worst_slack_ns"] == pytest.approx(-0.042, abs=1e-6)


def test_corner_slacks_keep_setup_and_hold():
    assert flow_bench.corner_slacks(case("slow.rpt"), "slow") == pytest.approx([298.9683, 0.3508])
    assert flow_bench.corner_slacks(case("fast.rpt"), "fast") == pytest.approx([299.4480, 0.1193])


# LOGIC POWER
def test_power_reports_give_known_figures():
    code, figures, _ = run()
    assert code == 0
    assert figures["logic_power_uw"] == pytest.approx(3.0, abs=1e-6)
    assert figures["logic_current_ua"] == pytest.approx(2.5, abs=1e-6)
    assert figures["logic_power_search_uw"] == pytest.approx(4.8, abs=1e-6)
    assert figures["logic_current_search_ua"] == pytest.approx(4.0, abs=1e-6)


def test_power_reader_takes_the_total():
    assert flow_bench.logic_power(case("power_normal.json"), "normal") == pytest.approx(3.0e-6, rel=1e-9)
    assert flow_bench.logic_power(case("power_search.json"), "search") == pytest.approx(4.8e-6, rel=1e-9)


# MISSING AND GARBLED REPORTS
@pytest.mark.parametrize(
    "reports",
    [
        {"route": "no_such.json"},
        {"route": "route_truncated.json"},
        {"route": "route_no_antenna.json"},
        {"drc": "no_such.lyrdb"},
        {"drc": "drc_truncated.lyrdb"},
        {"slow": "no_such.rpt"},
        {"slow": "slow_garbled.rpt"},
        {"slow": "fast.rpt"},
        {"fast": None},
        {"fast": "fast_unconstrained.rpt"},
        {"normal": "no_such.json"},
        {"normal": None},
        {"normal": "power_search.json"},
        {"normal": "power_slow_liberty.json"},
        {"normal": "power_no_clock.json"},
        {"search": "power_truncated.json"},
        {"search": "route_metrics.json"},
    ],
)
def test_bad_report_fails(reports):
    code, figures, errors = run(**reports)
    assert code != 0
    assert errors
    assert not figures
