#!/usr/bin/env python3
"""Crossings outside the corners"""

import argparse
import csv
import json
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIGS = ["coeva", "coeva_bias", "coeva_control", "coeva_core", "coeva_buffer", "coeva_dac"]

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


def corner_block(name, process, vdd, temp, passives):
    lines = ["", "[[corner]]", f'name = "{name}"', f'process = "{process}"', f"vdd = {vdd:.2f}", f"temp = {temp}"]
    if passives != "nom":
        lines += [f'res = "{passives}"', f'cap = "{passives}"']
    return "\n".join(lines) + "\n"


def write_config(name, folder):
    source = ROOT / "signoff" / f"{name}.toml"
    text = source.read_text()

    # point the include at the locked limits in signoff/
    text = text.replace('include = "signoff/', f'include = "{ROOT}/signoff/')
    text += "".join(corner_block(*crossing) for crossing in CROSSINGS)
    target = folder / f"{name}_crossings.toml"
    target.write_text(text)
    return target


def report(name):
    folder = ROOT / "build" / "signoff" / f"{name}_crossings"
    values, verdicts = folder / "spec" / "values.csv", folder / "report.json"
    for path in (values, verdicts):
        if not path.exists():
            raise SystemExit(f"error: {path} was not written")

    # list each figure at the crossings as signoff measured it
    extra = {crossing[0] for crossing in CROSSINGS}
    lines, seen = [], set()
    with values.open() as handle:
        for entry in csv.DictReader(handle):
            if entry["where"] not in extra:
                continue
            seen.add(entry["where"])
            shown = f"{float(entry['value']):.4g}" if entry["value"] else "none"
            lines.append(f"  {entry['row']:24s} {entry['where']:18s} {shown:>10s} {entry['unit']:4s} on the {entry['netlist']}")
    missing = extra - seen
    if missing:
        raise SystemExit(f"error: no figure at {', '.join(sorted(missing))} in {values}")

    # take each row's verdict over all corners, and each planted fault's, from signoff's own report
    checks = json.loads(verdicts.read_text())["checks"]
    for section in ("spec", "faults"):
        if section not in checks:
            raise SystemExit(f"error: {verdicts} has no {section} check")
    items = checks["spec"]["items"]
    lines.append("")
    lines += [f"  {item['status']:5s} {item['name']}: {item['text']}" for item in items]
    lines.append("")
    lines += [f"  {item['status']:5s} fault {item['name']}: {item['text']}" for item in checks["faults"]["items"]]
    failed = [item["name"] for item in items if item["status"] != "pass"]
    return lines, failed


def main():
    parser = argparse.ArgumentParser(description="Run every bench once at the crossings outside the five corners.")
    parser.add_argument("--configs", nargs="+", default=CONFIGS)
    parser.add_argument("--output", type=Path)
    arguments = parser.parse_args()

    folder = ROOT / "build" / "crossings"
    folder.mkdir(parents=True, exist_ok=True)
    text = ["# Crossings outside the five corners",
            "# Made by `make crossings` (tools/crossings.py): `signoff run` on each configuration of signoff/,",
            "# written into build/crossings/ with these corners added. Not part of CI.",
            "# The netlist column is signoff's. Every configuration simulates its cells as their extracted",
            "# layouts, the gain-code DAC's included. The pending list does not apply to these configurations'",
            "# names.", ""]
    for crossing in CROSSINGS:
        name, process, vdd, temp, passives = crossing
        text.append(f"# {name}: {process}, {vdd} V, {temp} C, passives {passives}")
    text.append("")

    all_failed = []
    for name in arguments.configs:
        config = write_config(name, folder)
        print(f"crossings: signoff run {config.relative_to(ROOT)}", file=sys.stderr, flush=True)

        # clear the last run's report, so that a run that writes none can't be read as this one
        shutil.rmtree(ROOT / "build" / "signoff" / f"{name}_crossings", ignore_errors=True)
        run = subprocess.run(["signoff", "run", str(config.relative_to(ROOT))], cwd=ROOT,
                             capture_output=True, text=True)
        if run.returncode not in (0, 1):
            raise SystemExit(f"error: signoff run {config.name} exited {run.returncode}:\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
        last = run.stdout.strip().splitlines()[-1] if run.stdout.strip() else "(no output)"
        print(f"crossings: {last}", file=sys.stderr, flush=True)
        lines, failed = report(name)
        text += [f"{name}: row, crossing, value, unit, netlist", *lines, f"{name}: signoff printed: {last}", ""]
        all_failed += [f"{name}:{row}" for row in failed]
    text.append("Rows that signoff did not pass over the five corners and the crossings: "
                + (", ".join(all_failed) if all_failed else "none"))

    output = "\n".join(text) + "\n"
    if arguments.output:
        arguments.output.write_text(output)
    print(output, end="")


if __name__ == "__main__":
    main()
