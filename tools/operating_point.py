#!/usr/bin/env python3
"""Operating point of the stacked devices"""

import argparse
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from measure.common import progress
from tools.records import RecordError, Runs, bench_entry

OUTPUT = ROOT / "doc" / "operating_point.txt"
CORNERS = ["ss_cold", "tt", "ss_hot", "ff_hot"]
CONTROLS = (0.0, 0.6)
CODES = (0, 33)
INPUT_PEAK = 0.2
DEVICE_LINE = re.compile(r"@m\.xdut\.(\S+)\.msky130_fd_pr__\w+\[(\w+)\]\s+=\s+(\S+)\s*$")
QUANTITIES = ("vgs", "vth", "vds", "vdsat", "id")

# stacked devices, top of each stack first, and the loads
CONTROL_STACK = [("control M7", "xcontrol.xm7"), ("control M8", "xcontrol.xm8"), ("control tail", "xcontrol.xmt")]
DEVICES = [("follower p", "xbuffer.xf1"), ("sink p", "xbuffer.xs1"), ("quad M3", "xcore.x2.xm3"),
           ("quad M4", "xcore.x2.xm4"), ("quad M5", "xcore.x2.xm5"), ("quad M6", "xcore.x2.xm6"),
           ("gm pair M1", "xcore.x1.xm1"), ("gm pair M2", "xcore.x1.xm2"),
           ("gm tail T1", "xcore.x1.xt1"), ("gm tail T2", "xcore.x1.xt2"), *CONTROL_STACK,
           ("bias P2", "xbias.xp2"), ("replica MR", "xbias.xmr"), ("tracking MX", "xbias.xmx"),
           ("bias PT", "xbias.xpt"), ("bias PC", "xbias.xpc"), ("control DC", "xbias.xdc")]
LOADS = [("load RL1", "load_p_v"), ("load RL2", "load_n_v")]
NODES = ["load_p_v", "load_n_v", "drive_p_v", "drive_n_v"]

# the control stack and the DAC's mirrors, sink and replica, with the DAC driving the pins
DAC_DEVICES = [*CONTROL_STACK, ("DAC PS1", "xdac.xps1"), ("DAC PK1", "xdac.xpk1"), ("DAC PR", "xdac.xpr"),
               ("DAC sink DN", "xdac.xdn"), ("DAC sink MN", "xdac.xmn"), ("DAC replica MR", "xdac.xmr")]

# the control tail at code 0 in 30 mismatch samples at ss_hot
MISMATCH_TITLE = "# Control tail at code 0 under mismatch"
MISMATCH_FIGURES = ["tail_margin_mv", "centre_v", "tail_ua", "string_top_ua", "string_bottom_ua"]

# configuration's benches and the mismatch row, a stretch row that gates nothing
BENCHES = (bench_entry("operating_point", "benches/operating_point.sp")
           + bench_entry("operating_point_code", "benches/operating_point_code.sp")
           + bench_entry("dac_centre", "benches/dac_centre.sp")
           + '\n[[spec]]\nname = "dac_centre_tail_margin"\nfigure = "dac_centre.tail_margin_mv"\nmin = 50\n'
           + "samples = 30\nstretch = true\n")
RUNS = Runs("coeva_operating_point", ROOT / "build" / "operating_point", "operating point", schematic=True,
            samples={"dac_centre": 30},
            at={"operating_point": ("control", CONTROLS), "operating_point_code": ("code", CODES)})


def device_values(folder):
    """Each device quantity printed in a run's log, by instance path and quantity."""
    values = {}
    for line in (folder / "run.log").read_text(errors="replace").splitlines():
        match = DEVICE_LINE.match(line)
        if match:
            values[(match.group(1).lower(), match.group(2).lower())] = float(match.group(3))
    return values


def report(corner, setting, devices, run):
    rows = [f"{corner['name']}, {corner['vdd']} V, {corner['temp']} C, {setting}, input +{INPUT_PEAK * 1e3:.0f} mV peak",
            f"  {'device':14s} {'Id uA':>8s} {'Vgs-Vth':>8s} {'Vds-Vdsat':>10s}"]
    values, figures = device_values(run["folder"]), run["figures"]
    worst, margins = [], []
    for label, path in devices:
        try:
            vgs, vth, vds, vdsat, current = (values[(path, quantity)] for quantity in QUANTITIES)
        except KeyError as missing:
            raise RecordError(f"no {missing.args[0][1]} printed for {path} in {run['folder']}") from None

        # Take magnitudes, because pfets report Vds and Vdsat below zero. Flag only a conducting device out of
        # saturation, because an off quad or control device has no margin to keep.
        margin, note = abs(vds) - abs(vdsat), ""
        if abs(current) > 1e-6:
            margins.append((margin, label))
            if margin < 0:
                note = "  out of saturation"
                worst.append(f"{label} by {-margin * 1e3:.0f} mV")
        rows.append(f"  {label:14s} {abs(current) * 1e6:8.1f} {abs(vgs) - abs(vth):8.3f} {margin:10.3f}{note}")
    rows += [f"  {label:14s} drop {corner['vdd'] - figures[node]:.3f} V" for label, node in LOADS]
    rows.append(f"  {'drive':14s} {figures['drive_p_v'] - figures['drive_n_v']:.3f} V, "
                f"drive_p {figures['drive_p_v']:.3f} V")
    if "control_p_v" in figures:
        control_p, control_n = figures["control_p_v"], figures["control_n_v"]
        rows.append(f"  {'control':14s} {control_p - control_n:.4f} V, control_p {control_p:.3f} V, "
                    f"control_n {control_n:.3f} V")
    return rows, worst, min(margins)


def mismatch(result):
    readings = [(run["figures"]["tail_margin_mv"], sample, run["figures"])
                for sample, run in enumerate(result["runs"], 1)]
    (margin, sample, worst), greatest = min(readings), max(readings)[0]
    return [MISMATCH_TITLE, "# Made by `python3 tools/operating_point.py --mismatch`, which runs "
            f"`{' '.join(RUNS.command('dac_centre', 'ss_hot'))}`",
            "# on a copy of signoff/coeva.toml with the bench dac_centre (benches/dac_centre.sp) and a 30-sample",
            "# stretch row added, so that an unmet margin is recorded rather than failing the run.", "",
            f"ss_hot, DAC code 0 on the whole VGA, input +{INPUT_PEAK * 1e3:.0f} mV peak, 30 mismatch samples",
            f"  control tail Vds - Vdsat: least {margin:.1f} mV (sample {sample}), greatest {greatest:.1f} mV",
            f"  sample {sample}: centre {worst['centre_v']:.3f} V, tail {worst['tail_ua']:.1f} uA, string top "
            f"{worst['string_top_ua']:.2f} uA, bottom {worst['string_bottom_ua']:.2f} uA"]


def main():
    parser = argparse.ArgumentParser(description="Record Vds - Vdsat and Vgs - Vth of each stacked device.")
    parser.add_argument("--mismatch", action="store_true", help="also run the control tail at code 0 in mismatch")
    arguments = parser.parse_args()

    # run the VGA on ideal control sources and on the DAC, and the mismatch samples where asked
    jobs = [(bench, corner, [], names) for corner in CORNERS for bench, names in
            (("operating_point", NODES), ("operating_point_code", NODES + ["control_p_v", "control_n_v"]))]
    jobs += [("dac_centre", "ss_hot", [], MISMATCH_FIGURES)] if arguments.mismatch else []
    results, failures = RUNS.run(BENCHES, jobs)
    if failures:
        progress(f"operating point: {len(failures)} runs failed, and no record was written")
        return 1

    # keep the mismatch section of an earlier record unless it is run again
    previous = OUTPUT.read_text() if OUTPUT.exists() else ""
    kept = previous[previous.find(MISMATCH_TITLE):] if MISMATCH_TITLE in previous else ""
    if arguments.mismatch:
        kept = "\n".join(mismatch(results[("dac_centre", "ss_hot")])) + "\n"

    corners = {corner["name"]: corner
               for corner in tomllib.loads((ROOT / "signoff/coeva.limits.toml").read_text())["corner"]}
    lines = ["# Operating point of the stacked devices",
             "# Made by `make operating-point` (tools/operating_point.py) on the schematic netlists.",
             "# The DAC sections drive the control pins from coeva_dac at code 0 and at the top code.", ""]
    summary, smallest = [], []
    try:
        for name in CORNERS:
            settings = [(f"control {control} V", DEVICES, run)
                        for control, run in zip(CONTROLS, results[("operating_point", name)]["runs"])]
            settings += [(f"DAC code {code}", DAC_DEVICES, run)
                         for code, run in zip(CODES, results[("operating_point_code", name)]["runs"])]
            for setting, devices, run in settings:
                rows, worst, (margin, label) = report(corners[name], setting, devices, run)
                lines += rows + [""]
                smallest.append((margin, f"{label} at {name}, {setting}"))
                summary += [f"{name} {setting}: {item}" for item in worst]
    except RecordError as error:
        progress(f"operating point: error: {error}")
        return 1
    lines.append("Devices out of saturation: " + ("; ".join(summary) if summary else "none"))
    margin, where = min(smallest)
    lines.append(f"Smallest Vds - Vdsat of a conducting device: {margin * 1e3:.0f} mV ({where})")
    text = "\n".join(lines) + "\n" + ("\n" + kept if kept else "")
    OUTPUT.write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
