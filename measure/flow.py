"""Routed gain logic figures"""

import argparse
import json
import math
import re
import sys
from pathlib import Path

from measure.common import MeasureError, print_figures, progress

RUN_PATH = Path("sky130hd") / "coeva_gain" / "base"
NUMBER = r"-?\d+(?:\.\d+)?"


def read_text(path):
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot be read ({error})") from None
    return text


def one_match(pattern, lines, path, what):
    found = [match for match in map(re.compile(pattern).fullmatch, lines) if match]
    if len(found) != 1:
        raise MeasureError(f"{path}: {len(found)} lines give {what}, exactly one is needed")
    return found[0]


def read_corner(path, corner):
    """Worst slacks and check_setup warnings from one corner's timing report."""
    lines = [line.strip() for line in read_text(path).splitlines()]
    if not lines or lines[0] != f"corner {corner}":
        raise MeasureError(f"{path}: does not begin with 'corner {corner}'")

    # Read both worst slacks
    slacks = {}
    for side in ("max", "min"):
        prefix = f"worst slack {side}"
        match = one_match(rf"{prefix} (.*)", lines, path, f"'{prefix}'")
        if not re.fullmatch(NUMBER, match.group(1)):
            raise MeasureError(f"{path}: cannot parse '{match.group(0)}'")
        slacks[side] = float(match.group(1))

    # Count the check_setup warnings between the markers
    if lines.count("check_setup begin") != 1 or lines.count("check_setup end") != 1:
        raise MeasureError(f"{path}: no check_setup section")
    begin = lines.index("check_setup begin")
    end = lines.index("check_setup end")
    if end < begin:
        raise MeasureError(f"{path}: check_setup section ends before it begins")
    section = [line for line in lines[begin + 1:end] if line]
    warnings = sum(line.startswith("Warning") for line in section)
    if section and not warnings:
        raise MeasureError(f"{path}: cannot parse check_setup line '{section[0][:80]}'")
    return slacks, warnings


def read_route_log(path):
    """Final DRC count and antenna counts from the detailed route's log."""
    lines = read_text(path).splitlines()

    # Take the last completed routing run
    done = [number for number, line in enumerate(lines) if "[INFO DRT-0198] Complete detail routing." in line]
    if not done:
        raise MeasureError(f"{path}: detailed routing did not complete")
    finish = done[-1]
    counts = [line for line in lines[:finish] if "DRT-0199" in line]
    if not counts:
        raise MeasureError(f"{path}: no violation count before the routing completed")
    match = re.fullmatch(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", counts[-1].strip())
    if not match:
        raise MeasureError(f"{path}: cannot parse '{counts[-1].strip()[:80]}'")
    violations = int(match.group(1))

    # Read the last antenna check after it
    antenna = {}
    for code, kind in (("ANT-0002", "net"), ("ANT-0001", "pin")):
        found = [line.strip() for line in lines[finish:] if code in line]
        if not found:
            raise MeasureError(f"{path}: no antenna check ({code}) after the routing")
        match = re.fullmatch(rf"\[INFO {code}\] Found (\d+) {kind} violations\.", found[-1])
        if not match:
            raise MeasureError(f"{path}: cannot parse '{found[-1][:80]}'")
        antenna[kind] = int(match.group(1))
    return violations, antenna


def read_drc_report(path):
    """Number of markers in the detailed router's DRC report."""
    markers = 0
    for number, line in enumerate(read_text(path).splitlines(), 1):
        if not line.strip():
            continue
        if line.startswith("violation type:"):
            markers += 1
        elif not (line[0].isspace() and markers):
            raise MeasureError(f"{path}, line {number}: cannot parse '{line.strip()[:80]}'")
    return markers


def read_metrics(path):
    """Standard-cell count and core area from the final report's metrics."""
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise MeasureError(f"{path}: not valid JSON ({error})") from None
    if not isinstance(metrics, dict):
        raise MeasureError(f"{path}: not a table of metrics")
    values = {}
    for key in ("finish__design__instance__count__stdcell", "finish__design__core__area"):
        value = metrics.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MeasureError(f"{path}: no number under '{key}'")
        values[key] = value
    if values["finish__design__core__area"] <= 0:
        raise MeasureError(f"{path}: core area {values['finish__design__core__area']} is not positive")
    return values["finish__design__instance__count__stdcell"], values["finish__design__core__area"]


def measure(reports, logs):
    progress(f"flow: reading timing reports in {reports}")
    slow, slow_warnings = read_corner(reports / "corner_slow.rpt", "slow")
    fast, fast_warnings = read_corner(reports / "corner_fast.rpt", "fast")

    progress(f"flow: reading the route in {logs} and {reports}")
    violations, antenna = read_route_log(logs / "5_2_route.log")
    markers = read_drc_report(reports / "5_route_drc.rpt")
    if markers != violations:
        raise MeasureError(f"the DRC report lists {markers} violations and the route log counts {violations}")

    progress(f"flow: reading the final metrics in {logs}")
    cells, area = read_metrics(logs / "6_report.json")

    return {
        "setup_slack_ns": slow["max"],
        "hold_slack_ns": fast["min"],
        "drc_violations": violations,
        "antenna_violations": antenna["net"],
        "antenna_pins": antenna["pin"],
        "timing_check_warnings": slow_warnings + fast_warnings,
        "cell_count": cells,
        "core_area_um2": area,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m measure.flow",
        description="Read the gain logic's flow reports and print its figures as 'name = number'.")
    parser.add_argument("work", nargs="?", type=Path, default=Path("build/flow"),
                        help="the flow's run folder (default build/flow)")
    parser.add_argument("--reports", type=Path, help="report folder in place of WORK/reports/...")
    parser.add_argument("--logs", type=Path, help="log folder in place of WORK/logs/...")
    arguments = parser.parse_args(argv)

    reports = arguments.reports or arguments.work / "reports" / RUN_PATH
    logs = arguments.logs or arguments.work / "logs" / RUN_PATH
    try:
        print_figures(measure(reports, logs))
    except MeasureError as error:
        print(f"flow: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
