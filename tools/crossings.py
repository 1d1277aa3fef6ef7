#!/usr/bin/env python3
"""Crossings outside the corners"""

import csv
import json
import shutil
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from measure.common import progress
from tools.records import RecordError, run_logged, shown

CONFIGS = ["coeva", "coeva_bias", "coeva_control", "coeva_core", "coeva_buffer", "coeva_dac"]
FOLDER = ROOT / "build" / "crossings"
OUTPUT = ROOT / "doc" / "crossings.txt"

# process, supply, temperature and passives that the ranges allow and the five corners leave out
CROSSINGS = [
    ("ss_cold_fastpass", "ss", 1.71, -40, "low"),
    ("ff_hot_slowpass", "ff", 1.71, 85, "high"),
    ("ff_hot_hv", "ff", 1.89, 85, "low"),
    ("ss_hot_hv", "ss", 1.89, 85, "high"),
    ("sf_cold", "sf", 1.71, -40, "nom"),
    ("sf_hot", "sf", 1.71, 85, "nom"),
    ("fs_cold", "fs", 1.71, -40, "nom"),
    ("fs_hot", "fs", 1.71, 85, "nom"),
]


def write_config(name):
    """The configuration with the crossings added and its include pointed at the locked limits in signoff/."""
    text = (ROOT / "signoff" / f"{name}.toml").read_text().replace('include = "signoff/', f'include = "{ROOT}/signoff/')
    for crossing, process, vdd, temp, passives in CROSSINGS:
        text += f'\n[[corner]]\nname = "{crossing}"\nprocess = "{process}"\nvdd = {vdd:.2f}\ntemp = {temp}\n'
        text += f'res = "{passives}"\ncap = "{passives}"\n' if passives != "nom" else ""
    target = FOLDER / f"{name}_crossings.toml"
    target.write_text(text)
    return target


def report(name):
    folder = ROOT / "build" / "signoff" / f"{name}_crossings"
    values, verdicts = folder / "spec" / "values.csv", folder / "report.json"
    for path in (values, verdicts):
        if not path.exists():
            raise RecordError(f"{path} was not written")

    # list each figure at the crossings as signoff measured it
    extra = {crossing[0] for crossing in CROSSINGS}
    lines, seen = [], set()
    with values.open() as handle:
        for entry in csv.DictReader(handle):
            if entry["where"] in extra:
                seen.add(entry["where"])
                value = f"{float(entry['value']):.4g}" if entry["value"] else "none"
                lines.append(f"  {entry['row']:24s} {entry['where']:18s} {value:>10s} {entry['unit']:4s} "
                             f"on the {entry['netlist']}")
    if extra - seen:
        raise RecordError(f"no figure at {', '.join(sorted(extra - seen))} in {values}")

    # take each row's verdict over all corners, and each planted fault's, from signoff's own report
    checks = json.loads(verdicts.read_text())["checks"]
    for section in ("spec", "faults"):
        if section not in checks:
            raise RecordError(f"{verdicts} has no {section} check")
    items = checks["spec"]["items"]
    lines += ["", *(f"  {item['status']:5s} {item['name']}: {item['text']}" for item in items), ""]
    lines += [f"  {item['status']:5s} fault {item['name']}: {item['text']}" for item in checks["faults"]["items"]]
    return lines, [item["name"] for item in items if item["status"] != "pass"]


def main():
    FOLDER.mkdir(parents=True, exist_ok=True)
    text = ["# Crossings outside the five corners",
            "# Made by `make crossings` (tools/crossings.py): `signoff run` on each configuration of signoff/,",
            "# written into build/crossings/ with these corners added. Not part of CI.",
            "# The netlist column is signoff's. Every configuration simulates its cells as their extracted",
            "# layouts, the gain-code DAC's included. The pending list does not apply to these configurations'",
            "# names.", ""]
    text += [f"# {name}: {process}, {vdd} V, {temp} C, passives {passives}"
             for name, process, vdd, temp, passives in CROSSINGS] + [""]

    failed = []
    for name in CONFIGS:
        config = write_config(name)
        progress(f"crossings: signoff run {shown(config)}")

        # clear the last run's report, so that a run that writes none can't be read as this one
        shutil.rmtree(ROOT / "build" / "signoff" / f"{name}_crossings", ignore_errors=True)
        try:
            printed = run_logged(["signoff", "run", shown(config)], FOLDER / f"{name}_crossings.log", passing=(0, 1))
            last = printed.strip().splitlines()[-1] if printed.strip() else "(no output)"
            progress(f"crossings: {last}")
            lines, failed_rows = report(name)
        except RecordError as error:
            progress(f"crossings: error: {error}")
            return 1
        text += [f"{name}: row, crossing, value, unit, netlist", *lines, f"{name}: signoff printed: {last}", ""]
        failed += [f"{name}:{row}" for row in failed_rows]
    text.append("Rows that signoff did not pass over the five corners and the crossings: "
                + (", ".join(failed) if failed else "none"))

    OUTPUT.write_text("\n".join(text) + "\n")
    print("\n".join(text))
    return 0


if __name__ == "__main__":
    sys.exit(main())
