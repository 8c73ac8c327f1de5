#!/usr/bin/env python3
import argparse
import json
import math
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "flow"
STAGE = Path("ihp-sg13g2") / "bietra_logic" / "base"
CORNERS = ("slow", "fast")
ACTIVITIES = ("normal", "search")

# Violations are counted from three reports written after routing:
#   logs/.../5_2_route.json   the detailed router's DRC errors after its last
#                             iteration, and the nets that check_antennas still
#                             flags after the antenna repair
#   reports/.../6_drc.lyrdb   every item of the kit's minimal KLayout deck on
#                             6_final.gds (make drc)
ROUTE_METRICS = WORK / "logs" / STAGE / "5_2_route.json"
DRC_DATABASE = WORK / "reports" / STAGE / "6_drc.lyrdb"
ROUTE_KEYS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")

# Global density and coverage rules of the minimal deck are met by the fill of
# the whole chip, which a block of a few thousand um2 cannot reach alone. Their
# items are left out of the count and printed on a note line.
CHIP_LEVEL_RULES = frozenset(
    ["AFil.g/g1", "AFil.g2/g3", "GFil.g", "TM1.c/d", "TM2.c/d"]
    + [f"M{level}.j/k" for level in range(1, 6)]
    + [f"M{level}Fil.h/k" for level in range(1, 6)]
)

# OpenSTA gives an unconstrained design a slack of 1e30.
SLACK_BOUND_NS = 1e6

POWER_LIBERTY = "sg13g2_stdcell_typ_1p20V_25C.lib"
SUPPLY_V = 1.2  # the typical Liberty's voltage, for the current


class ReportError(Exception):
    pass


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from None


# ROUTING AND ANTENNAS
def route_violations(path):
    # The route step records the antenna figures once for each check, so a
    # repeated key is expected and its last value, from the final check, wins.
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise ReportError(f"{path} is not JSON: {error}") from None
    if not isinstance(metrics, dict):
        raise ReportError(f"{path} holds no metrics")
    total = 0
    for key in ROUTE_KEYS:
        value = metrics.get(key)
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise ReportError(f"{path} has no count {key}")
        total += value
    return total


# KLAYOUT DRC
def klayout_violations(path):
    try:
        database = ElementTree.fromstring(read_text(path))
    except ElementTree.ParseError as error:
        raise ReportError(f"{path} is not a report database: {error}") from None
    items = database.find("items")
    if database.tag != "report-database" or items is None:
        raise ReportError(f"{path} has no item list")
    counted = waived = 0
    for item in items.findall("item"):
        category = (item.findtext("category") or "").strip().strip("'")
        if not category:
            raise ReportError(f"{path} has an item without a rule")
        if category in CHIP_LEVEL_RULES:
            waived += 1
        else:
            counted += 1
    return counted, waived


# TIMING
def corner_slacks(path, corner):
    fields = {}
    for line in read_text(path).splitlines():
        words = line.split()
        if len(words) != 2:
            raise ReportError(f"{path}: unreadable line '{line}'")
        fields[words[0]] = words[1]
    if fields.get("corner") != corner:
        raise ReportError(f"{path} is not the {corner} corner's report")
    slacks = []
    for key in ("setup_slack_ns", "hold_slack_ns"):
        try:
            value = float(fields[key])
        except (KeyError, ValueError):
            raise ReportError(f"{path} has no number for {key}") from None
        if not math.isfinite(value) or abs(value) >= SLACK_BOUND_NS:
            raise ReportError(f"{path}: {key} is {fields[key]}, no constrained path")
        slacks.append(value)
    return slacks


def worst_slack(reports):
    missing = [corner for corner in CORNERS if corner not in reports]
    if missing:
        raise ReportError(f"no timing report for {', '.join(missing)}")
    return min(min(corner_slacks(reports[corner], corner)) for corner in CORNERS)


# POWER
def logic_power(path, activity):
    """Total power in W of flow/power.tcl's report for one activity set."""
    try:
        record = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise ReportError(f"{path} is not JSON: {error}") from None
    if not isinstance(record, dict) or not isinstance(record.get("power"), dict):
        raise ReportError(f"{path} holds no power report")
    if record.get("activity") != activity:
        raise ReportError(f"{path} is not the {activity} activity's report")
    if record.get("liberty") != POWER_LIBERTY:
        raise ReportError(f"{path} is at {record.get('liberty')}, not {POWER_LIBERTY}")

    # A clock that was never read leaves the clock group at zero.
    totals = {}
    for group in ("Clock", "Total"):
        value = record["power"].get(group)
        value = value.get("total") if isinstance(value, dict) else None
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ReportError(f"{path} has no total for {group}")
        if value <= 0:
            raise ReportError(f"{path}: {group} power is {value}")
        totals[group] = value
    return totals["Total"]


def power_figures(reports):
    missing = [activity for activity in ACTIVITIES if activity not in reports]
    if missing:
        raise ReportError(f"no power report for {', '.join(missing)}")
    figures = {}
    for activity in ACTIVITIES:
        power = logic_power(reports[activity], activity)
        suffix = "" if activity == "normal" else f"_{activity}"
        figures[f"logic_power{suffix}_uw"] = power * 1e6
        figures[f"logic_current{suffix}_ua"] = power / SUPPLY_V * 1e6
    return figures


# FLOW
def run_flow():
    WORK.mkdir(parents=True, exist_ok=True)
    log = WORK / "run.log"
    with log.open("w") as output:
        result = subprocess.run(
            ["bash", str(ROOT / "flow" / "run.sh")],
            cwd=ROOT,
            stdout=output,
            stderr=subprocess.STDOUT,
        )
    if result.returncode != 0:
        raise ReportError(f"the flow stopped with exit code {result.returncode}, see {log}")


def main(arguments=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--no-flow", action="store_true", help="read the reports of the last run")
    parser.add_argument("--route-metrics", type=Path, default=ROUTE_METRICS)
    parser.add_argument("--drc", type=Path, default=DRC_DATABASE)
    parser.add_argument("--timing", action="append", default=[], metavar="CORNER=REPORT")
    parser.add_argument("--power", action="append", default=[], metavar="ACTIVITY=REPORT")
    options = parser.parse_args(arguments)

    try:
        reports = {corner: WORK / "timing" / f"{corner}.rpt" for corner in CORNERS}
        if options.timing:
            reports = {}
            for entry in options.timing:
                corner, _, path = entry.partition("=")
                if corner not in CORNERS or not path:
                    raise ReportError(f"--timing {entry}: expected slow=PATH or fast=PATH")
                reports[corner] = Path(path)

        power_reports = {activity: WORK / "power" / f"{activity}.json" for activity in ACTIVITIES}
        if options.power:
            power_reports = {}
            for entry in options.power:
                activity, _, path = entry.partition("=")
                if activity not in ACTIVITIES or not path:
                    raise ReportError(f"--power {entry}: expected normal=PATH or search=PATH")
                power_reports[activity] = Path(path)

        if not options.no_flow:
            run_flow()

        violations = route_violations(options.route_metrics)
        counted, waived = klayout_violations(options.drc)
        slack = worst_slack(reports)
        power = power_figures(power_reports)
    except ReportError as error:
        print(f"error: {error}")
        return 1

    if waived:
        print(f"note: {waived} global density items left to the chip's fill")
    print(f"violations = {violations + counted}")
    print(f"worst_slack_ns = {slack:.4f}")
    for name, value in power.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
