#!/usr/bin/env python3
"""Operating point of the stacked devices"""

import argparse
import os
import re
import subprocess
import sys
import tempfile
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from measure.common import progress
from tools.records import RecordError, printed_figures, run_logged

MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"
OUTPUT = ROOT / "doc" / "operating_point.txt"
CELLS = ["coeva_bias", "coeva_control", "coeva_core", "coeva_buffer", "coeva_dac"]
CORNERS = ["ss_cold", "tt", "ss_hot", "ff_hot"]
INPUT_PEAK = 0.2
CODES = 34

# stacked devices, top of each stack first, and the loads
CONTROL_STACK = [
    ("control M7", "xcontrol.xm7", "nfet_01v8_lvt"),
    ("control M8", "xcontrol.xm8", "nfet_01v8_lvt"),
    ("control tail", "xcontrol.xmt", "nfet_01v8_lvt"),
]
DEVICES = [
    ("follower p", "xbuffer.xf1", "nfet_01v8"),
    ("sink p", "xbuffer.xs1", "nfet_01v8"),
    ("quad M3", "xcore.x2.xm3", "nfet_01v8_lvt"),
    ("quad M4", "xcore.x2.xm4", "nfet_01v8_lvt"),
    ("quad M5", "xcore.x2.xm5", "nfet_01v8_lvt"),
    ("quad M6", "xcore.x2.xm6", "nfet_01v8_lvt"),
    ("gm pair M1", "xcore.x1.xm1", "nfet_01v8"),
    ("gm pair M2", "xcore.x1.xm2", "nfet_01v8"),
    ("gm tail T1", "xcore.x1.xt1", "nfet_01v8"),
    ("gm tail T2", "xcore.x1.xt2", "nfet_01v8"),
    *CONTROL_STACK,
    ("bias P2", "xbias.xp2", "pfet_01v8"),
    ("replica MR", "xbias.xmr", "nfet_01v8_lvt"),
    ("tracking MX", "xbias.xmx", "nfet_01v8_lvt"),
    ("bias PT", "xbias.xpt", "pfet_01v8"),
    ("bias PC", "xbias.xpc", "pfet_01v8"),
    ("control DC", "xbias.xdc", "nfet_01v8_lvt"),
]
LOADS = [("load RL1", "load_p"), ("load RL2", "load_n")]
QUANTITIES = ("vgs", "vth", "vds", "vdsat", "id")

# the control stack and the DAC's mirrors, sink and replica, with the DAC driving the pins
DAC_DEVICES = [
    *CONTROL_STACK,
    ("DAC PS1", "xdac.xps1", "pfet_01v8"),
    ("DAC PK1", "xdac.xpk1", "pfet_01v8"),
    ("DAC PR", "xdac.xpr", "pfet_01v8"),
    ("DAC sink DN", "xdac.xdn", "nfet_01v8"),
    ("DAC sink MN", "xdac.xmn", "nfet_01v8"),
    ("DAC replica MR", "xdac.xmr", "nfet_01v8_lvt"),
]
RESISTANCE = {"nom": "typical", "high": "high", "low": "low"}

# the control tail at code 0 in 30 mismatch samples at ss_hot, on a copy of the VGA's configuration
MISMATCH_TITLE = "# Control tail at code 0 under mismatch"
MISMATCH_RUN = ["signoff", "sim", "build/dac_op/coeva.toml", "dac_centre", "--corner", "ss_hot",
                "--samples", "30", "--schematic", "-j", "2", "--out", "build/dac_op/run"]
MISMATCH_BENCH = """
[[bench]]
name = "dac_centre"
deck = "benches/dac_centre.sp"
[[spec]]
name = "dac_centre_tail_margin"
figure = "dac_centre.tail_margin_mv"
min = 50
samples = 30
"""


def corner_table():
    limits = tomllib.loads((ROOT / "signoff/coeva.limits.toml").read_text())
    return {corner["name"]: corner for corner in limits["corner"]}


def header(corner):
    process, res, cap = corner["process"], corner.get("res", "nom"), corner.get("cap", "nom")
    pair = f"res_{RESISTANCE[res]}__cap_{RESISTANCE[cap]}"
    models = ([f"continuous/parameters_fet_{process}", f"continuous/parameters_res_{res}",
               f"continuous/parameters_cap_{cap}"]
              + [f"continuous/models_{part}" for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
              + [f"corners/{process}", f"corners/{process}/specialized_cells", f"rescap/{pair}", f"rescap/{pair}__lin"])
    return "\n".join([".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"]
                     + [f".include {MODELS}/{model}.spice" for model in models] + [f".temp {corner['temp']}"])


def deck(corner, control=None, code=None):
    netlists = "\n".join(f".include {ROOT}/build/xschem/plain/{cell}.spice" for cell in CELLS)
    prints = [f"print @m.xdut.{path}.msky130_fd_pr__{model}[{quantity}]"
              for _label, path, model in (DEVICES if code is None else DAC_DEVICES) for quantity in QUANTITIES]
    prints += [f"print v(xdut.{net})" for net in ["load_p", "load_n", "drive_p", "drive_n"]]

    # drive the control pins from ideal sources, or from the DAC at one code
    if code is None:
        top = f".include {ROOT}/cells/coeva.spice"
        controls = f"""vctlp control_p 0 {0.9 + control / 2}
vctln control_n 0 {0.9 - control / 2}
xdut in_p in_n control_p control_n out_p out_n iref vdd 0 coeva"""
    else:
        top = f".include {ROOT}/cells/coeva_coded.spice"
        selects = " ".join(f"select_{index}" for index in range(CODES))
        sources = [f"vsel{index} select_{index} 0 {corner['vdd'] if index == code else 0}" for index in range(CODES)]
        controls = "\n".join(sources + [f"xdut in_p in_n {selects} out_p out_n iref vdd 0 dvdd 0 coeva_coded",
                                        f"vdvdd dvdd 0 {corner['vdd']}"])
        prints += ["print v(xdut.control_p)", "print v(xdut.control_n)"]
    return f"""* operating point at {corner['name']}
{header(corner)}
{netlists}
{top}
vdd vdd 0 {corner['vdd']}
iref vdd iref 20u
vemfp emf_p 0 {1.0 + INPUT_PEAK / 2}
vemfn emf_n 0 {1.0 - INPUT_PEAK / 2}
rsp emf_p in_p 100
rsn emf_n in_n 100
{controls}
clp out_p 0 0.5p
cln out_n 0 0.5p
.control
set num_threads=1
op
{chr(10).join(prints)}
.endc
.end
"""


def simulate(text, folder):
    path = Path(folder) / "operating_point.sp"
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=folder)
    values = {}
    for line in result.stdout.splitlines():
        match = re.match(r"\s*(\S+)\s+=\s+(\S+)\s*$", line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    if result.returncode != 0 or not values:
        raise RecordError(f"ngspice failed on {path}:\n{result.stderr[-2000:]}")
    return values


def report(corner, setting, devices, values):
    rows = [f"{corner['name']}, {corner['vdd']} V, {corner['temp']} C, {setting}, input +{INPUT_PEAK * 1e3:.0f} mV peak",
            f"  {'device':14s} {'Id uA':>8s} {'Vgs-Vth':>8s} {'Vds-Vdsat':>10s}"]
    worst, margins = [], []
    for label, path, model in devices:
        key = f"@m.xdut.{path}.msky130_fd_pr__{model}".lower()
        try:
            vgs, vth, vds, vdsat, current = (values[f"{key}[{quantity}]"] for quantity in QUANTITIES)
        except KeyError as missing:
            raise RecordError(f"no value printed for {missing}") from None

        # Take magnitudes, because pfets report Vds and Vdsat below zero. Flag only a conducting device out of
        # saturation, because an off quad or control device has no margin to keep.
        margin, note = abs(vds) - abs(vdsat), ""
        if abs(current) > 1e-6:
            margins.append((margin, label))
            if margin < 0:
                note = "  out of saturation"
                worst.append(f"{label} by {-margin * 1e3:.0f} mV")
        rows.append(f"  {label:14s} {abs(current) * 1e6:8.1f} {abs(vgs) - abs(vth):8.3f} {margin:10.3f}{note}")
    rows += [f"  {label:14s} drop {corner['vdd'] - values[f'v(xdut.{net})']:.3f} V" for label, net in LOADS]
    drive = values["v(xdut.drive_p)"] - values["v(xdut.drive_n)"]
    rows.append(f"  {'drive':14s} {drive:.3f} V, drive_p {values['v(xdut.drive_p)']:.3f} V")
    if "v(xdut.control_p)" in values:
        control_p, control_n = values["v(xdut.control_p)"], values["v(xdut.control_n)"]
        rows.append(f"  {'control':14s} {control_p - control_n:.4f} V, control_p {control_p:.3f} V, "
                    f"control_n {control_n:.3f} V")
    return rows, worst, min(margins)


def mismatch():
    (ROOT / "build/dac_op").mkdir(parents=True, exist_ok=True)
    (ROOT / MISMATCH_RUN[2]).write_text((ROOT / "signoff/coeva.toml").read_text() + MISMATCH_BENCH)
    progress("operating point: " + " ".join(MISMATCH_RUN))

    # Accept a failed row, because an unmet margin is a reading to record. Each sample's figure is checked.
    run_logged(MISMATCH_RUN, ROOT / "build/dac_op/run.log", passing=(0, 1))
    readings = []
    for sample in range(1, 31):
        figures = printed_figures(ROOT / f"build/dac_op/run/spec/dac_centre/ss_hot_sample_{sample}")
        if "tail_margin_mv" not in figures:
            raise RecordError(f"no tail_margin_mv in the run of sample {sample}")
        readings.append((figures["tail_margin_mv"], sample, figures))
    (margin, sample, worst), greatest = min(readings), max(readings)[0]
    return [MISMATCH_TITLE, f"# Made by `python3 tools/operating_point.py --mismatch`, which runs `{' '.join(MISMATCH_RUN)}`",
            "# on signoff/coeva.toml with the bench dac_centre (benches/dac_centre.sp) and a 30-sample row added.", "",
            f"ss_hot, DAC code 0 on the whole VGA, input +{INPUT_PEAK * 1e3:.0f} mV peak, 30 mismatch samples",
            f"  control tail Vds - Vdsat: least {margin:.1f} mV (sample {sample}), greatest {greatest:.1f} mV",
            f"  sample {sample}: centre {worst['centre_v']:.3f} V, tail {worst['tail_ua']:.1f} uA, string top "
            f"{worst['string_top_ua']:.2f} uA, bottom {worst['string_bottom_ua']:.2f} uA"]


def main():
    parser = argparse.ArgumentParser(description="Record Vds - Vdsat and Vgs - Vth of each stacked device.")
    parser.add_argument("--mismatch", action="store_true", help="also run the control tail at code 0 in mismatch")
    arguments = parser.parse_args()

    # keep the mismatch section of an earlier record unless it is run again
    previous = OUTPUT.read_text() if OUTPUT.exists() else ""
    kept = previous[previous.find(MISMATCH_TITLE):] if MISMATCH_TITLE in previous else ""
    if arguments.mismatch:
        kept = "\n".join(mismatch()) + "\n"

    corners = corner_table()
    lines = ["# Operating point of the stacked devices",
             "# Made by `make operating-point` (tools/operating_point.py) on the schematic netlists.",
             "# The DAC sections drive the control pins from coeva_dac at code 0 and at the top code.", ""]
    summary, smallest = [], []
    with tempfile.TemporaryDirectory() as folder:
        for name in CORNERS:
            corner = corners[name]

            # run the VGA on ideal control sources, then on the DAC
            runs = [(f"control {control} V", DEVICES, {"control": control}) for control in (0.0, 0.6)]
            runs += [(f"DAC code {code}", DAC_DEVICES, {"code": code}) for code in (0, CODES - 1)]
            for setting, devices, drive in runs:
                progress(f"operating point: {name}, {setting}")
                rows, worst, (margin, label) = report(corner, setting, devices, simulate(deck(corner, **drive), folder))
                lines += rows + [""]
                smallest.append((margin, f"{label} at {name}, {setting}"))
                summary += [f"{name} {setting}: {item}" for item in worst]
    lines.append("Devices out of saturation: " + ("; ".join(summary) if summary else "none"))
    margin, where = min(smallest)
    lines.append(f"Smallest Vds - Vdsat of a conducting device: {margin * 1e3:.0f} mV ({where})")
    text = "\n".join(lines) + "\n" + ("\n" + kept if kept else "")
    OUTPUT.write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
