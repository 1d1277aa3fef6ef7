"""Routed gain logic figure tests"""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from measure import flow
from measure.common import MeasureError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "flow"
FILES = ("corner_slow.rpt", "corner_fast.rpt", "5_2_route.log", "5_route_drc.rpt", "6_report.json")

CLEAN = {
    "setup_slack_ns": 3.0598,
    "hold_slack_ns": 0.1241,
    "drc_violations": 0,
    "antenna_violations": 0,
    "antenna_pins": 0,
    "timing_check_warnings": 0,
    "cell_count": 424,
    "core_area_um2": 7369.57,
}

OPEN = {
    "setup_slack_ns": -0.2140,
    "hold_slack_ns": -0.0312,
    "drc_violations": 52,
    "antenna_violations": 2,
    "antenna_pins": 3,
    "timing_check_warnings": 3,
    "cell_count": 424,
    "core_area_um2": 7369.57,
}


def copy_case(folder, *cases):
    """Copy the named cases into one folder, each later one over the earlier."""
    for case in cases:
        for path in (CASES / case).iterdir():
            shutil.copy(path, folder / path.name)
    return folder


def run_module(*arguments):
    return subprocess.run([sys.executable, "-m", "measure.flow", *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


def read_printed(stdout):
    return {name: float(value) for name, value in (line.split(" = ") for line in stdout.splitlines())}


@pytest.mark.parametrize("case, expected", [("clean", CLEAN), ("open", OPEN)])
def test_known_answers(case, expected):
    assert flow.measure(CASES / case, CASES / case) == pytest.approx(expected)


def test_module_prints_clean_figures():
    result = run_module("--reports", CASES / "clean", "--logs", CASES / "clean")
    assert result.returncode == 0, result.stderr
    assert read_printed(result.stdout) == pytest.approx(CLEAN)
    assert "flow: reading" in result.stderr


def test_run_folder_layout(tmp_path):
    reports = tmp_path / "reports" / flow.RUN_PATH
    logs = tmp_path / "logs" / flow.RUN_PATH
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    for name in FILES:
        target = logs if name.endswith((".log", ".json")) else reports
        shutil.copy(CASES / "clean" / name, target / name)
    result = run_module(tmp_path)
    assert result.returncode == 0, result.stderr
    assert read_printed(result.stdout) == pytest.approx(CLEAN)


def test_garbled_drc_report_fails(tmp_path, capsys):
    copy_case(tmp_path, "clean", "garbled")
    assert flow.main(["--reports", str(tmp_path), "--logs", str(tmp_path)]) == 1
    printed = capsys.readouterr()
    assert printed.out == ""
    assert "5_route_drc.rpt, line 13: cannot parse 'viol'" in printed.err


@pytest.mark.parametrize("name", FILES)
def test_missing_report_fails(tmp_path, capsys, name):
    copy_case(tmp_path, "clean")
    (tmp_path / name).unlink()
    assert flow.main(["--reports", str(tmp_path), "--logs", str(tmp_path)]) == 1
    printed = capsys.readouterr()
    assert printed.out == ""
    assert f"{name}: no such file" in printed.err


# Each edit spoils one line or one section of the clean case.
SPOILED = [
    ("corner_slow.rpt", "worst slack max 3.0598", "worst slack max 3.05 98", "cannot parse"),
    ("corner_fast.rpt", "worst slack min 0.1241", "worst slack min INF", "cannot parse"),
    ("corner_fast.rpt", "worst slack min 0.1241\n", "", "0 lines give 'worst slack min'"),
    ("corner_slow.rpt", "worst slack max 3.0598\n", "worst slack max 3.0598\n" * 2, "2 lines give"),
    ("corner_slow.rpt", "corner slow", "corner fast", "does not begin with 'corner slow'"),
    ("corner_fast.rpt", "check_setup end\n", "", "no check_setup section"),
    ("corner_slow.rpt", "check_setup end", "  clk\ncheck_setup end", "cannot parse check_setup line"),
    ("5_2_route.log", "Number of violations = 0.", "Number of violations = none.", "cannot parse"),
    ("5_2_route.log", "[INFO DRT-0198] Complete detail routing.", "", "detailed routing did not complete"),
    ("5_2_route.log", "[INFO ANT-0002] Found 0 net violations.", "", "no antenna check (ANT-0002)"),
    ("5_2_route.log", "Found 0 pin violations.\nDesign", "Found O pin violations.\nDesign", "cannot parse"),
    ("5_route_drc.rpt", "", "\tbbox = (1.0, 2.0) - (3.0, 4.0) on Layer met1\n", "line 1: cannot parse"),
    ("6_report.json", "}", "", "not valid JSON"),
    ("6_report.json", '"finish__design__core__area"', '"core_area"', "no number under"),
    ("6_report.json", "7369.57", '"7369.57"', "no number under"),
]


@pytest.mark.parametrize("name, old, new, message", SPOILED)
def test_spoiled_report_fails(tmp_path, name, old, new, message):
    copy_case(tmp_path, "clean")
    path = tmp_path / name
    text = path.read_text()
    assert old in text or not text
    path.write_text(text.replace(old, new) if old else new)
    with pytest.raises(MeasureError, match=message.replace("(", r"\(").replace(")", r"\)")):
        flow.measure(tmp_path, tmp_path)
    assert flow.main(["--reports", str(tmp_path), "--logs", str(tmp_path)]) == 1


def test_drc_report_against_route_log(tmp_path):
    copy_case(tmp_path, "clean")
    shutil.copy(CASES / "open" / "5_route_drc.rpt", tmp_path)
    with pytest.raises(MeasureError, match="lists 52 violations and the route log counts 0"):
        flow.measure(tmp_path, tmp_path)
