#!/usr/bin/env python3
"""Gain against code over the corners"""

import datetime
import sys
import time
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from measure.common import MeasureError, read_columns
from tools.model_records import save_small
from tools.records import RunFailed, Runs, table

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot", "ff_cold"]
CELLS = ["coeva_bias", "coeva_control", "coeva_core", "coeva_buffer", "coeva_dac"]
NETLIST = "coeva_bias, coeva_control, coeva_core, coeva_buffer and coeva_dac extracted"
FIGURES = ["code_top_db", "code_range_db", "code_null_db", "code_one_mv", "code_top_mv",
           "code_step_min_db", "code_step_max_db", "code_step_error_db",
           "code_bw_top_mhz", "code_bw_reduced_mhz", "code_bw_spread_pct"]
STEP_DB, STEP_TOLERANCE_DB = 1.0, 0.5
COMMAND = "make code-records"
FIGURE = ROOT / "doc" / "code_gain.png"
TEXT = ROOT / "doc" / "code_records.txt"
SIMULATIONS_AT_ONCE = 3

# The code bench again under a name of its own, so that its mismatch samples are not run
BENCHES = """
# record of the gain against code, kept out of the rows
[[bench]]
name = "code_record"
deck = "benches/code.sp"
"""


def checked_curve(result):
    """Gain and control against code from one corner's run, codes 0 to the top in order."""
    columns = read_columns(result["folder"] / "code_gain.txt", ["code_numbers", "gains", "controls"])
    codes = columns["code_numbers"]
    if not np.array_equal(codes, np.arange(len(codes))):
        raise MeasureError(f"{result['folder']}: codes do not run 0, 1, 2 and on")
    return codes.astype(int), columns["gains"], columns["controls"]


def plot(curves, path):
    figure, (gain_axes, step_axes) = plt.subplots(
        2, 1, figsize=(6.4, 6.0), dpi=100, sharex=True, gridspec_kw={"height_ratios": [3, 2]})

    # draw the gain and each step at every corner
    for corner, (codes, gains, _) in curves.items():
        shade = f"C{CORNERS.index(corner)}"
        gain_axes.plot(codes[1:], gains[1:], marker=".", color=shade, label=corner)
        step_axes.plot(codes[2:], np.diff(gains[1:]), marker=".", color=shade)

    # mark the step window
    for edge in (STEP_DB - STEP_TOLERANCE_DB, STEP_DB + STEP_TOLERANCE_DB):
        step_axes.axhline(edge, color="grey", linestyle="--", linewidth=0.8)
    gain_axes.set_ylabel("gain at 100 MHz (dB)")
    gain_axes.legend(loc="lower right", fontsize="small")
    gain_axes.grid(True, alpha=0.3)
    step_axes.set_ylabel("step from the code below (dB)")
    step_axes.set_xlabel("code")
    step_axes.set_ylim(0, 2)
    step_axes.grid(True, alpha=0.3)
    figure.tight_layout()
    save_small(figure, path)


def corner_table(results):
    header = ["corner", "code 1 (mV)", "top (mV)", "top (dB)", "range (dB)", "null (dB)", "least step (dB)",
              "largest step (dB)", "bw top (MHz)", "bw -20 dB (MHz)", "spread (%)"]
    names = ["code_one_mv", "code_top_mv", "code_top_db", "code_range_db", "code_null_db", "code_step_min_db",
             "code_step_max_db", "code_bw_top_mhz", "code_bw_reduced_mhz", "code_bw_spread_pct"]
    rows = []
    for corner in CORNERS:
        figures = results[corner]["figures"]
        rows.append([corner] + [f"{figures[name]:.3f}" if "step" in name else f"{figures[name]:.2f}"
                                for name in names])
    return table(header, rows)


def code_table(curves):
    header = ["code"] + [f"{corner} (mV, dB)" for corner in CORNERS]
    rows = []
    for code in curves["tt"][0]:
        rows.append([str(code)] + [f"{abs(1e3 * curves[corner][2][code]) if code == 0 else 1e3 * curves[corner][2][code]:8.3f} {curves[corner][1][code]:8.3f}"
                                   for corner in CORNERS])
    return table(header, rows)


def main():
    started = time.monotonic()
    runs = Runs("coeva_code", ROOT / "build" / "records" / "code", "code_records", CELLS, NETLIST, drawn=CELLS)
    runs.take_snapshot()
    config = runs.write_config(BENCHES)
    jobs = [("code_record", corner, ["code_gain.txt"], FIGURES) for corner in CORNERS]
    results, failures = runs.run_all(config, jobs, SIMULATIONS_AT_ONCE)
    changed = runs.snapshot_changes()
    if failures or changed:
        for key, error in failures.items():
            print(f"code_records: {key[1]} failed: {error}", file=sys.stderr)
        if changed:
            print(f"code_records: rebuilt during the runs: {', '.join(changed)}", file=sys.stderr)
        return 1

    # read the curves and refuse a netlist other than the one named
    try:
        curves = {corner: checked_curve(results[("code_record", corner)]) for corner in CORNERS}
    except MeasureError as error:
        print(f"code_records: {error}", file=sys.stderr)
        return 1
    by_corner = {corner: results[("code_record", corner)] for corner in CORNERS}
    netlists = {result["netlist"] for result in by_corner.values()}
    if netlists != {NETLIST}:
        print(f"code_records: the runs used {', '.join(sorted(netlists))}", file=sys.stderr)
        return 1

    plot(curves, FIGURE)
    seconds = time.monotonic() - started
    lines = ["COEVA gain against code", "",
             f"Made by `{COMMAND}` (tools/code_records.py) on {datetime.date.today().isoformat()}, in {seconds:.0f} s.",
             "",
             "The code bench of signoff/coeva.toml (benches/code.sp) ran at each corner on coeva_coded, with "
             f"{NETLIST}. Each code's selects are held static through the DAC's own inverters, and the gain is "
             "one AC point at 100 MHz from the differential source EMF to the differential output. The step is "
             "each code's gain over the code below, code 1 to the top code, against the mode's 1.0 +/- 0.5 dB. "
             f"The plot is {FIGURE.relative_to(ROOT)}.", "",
             "Figures at each corner", "", *corner_table(by_corner), "",
             "Differential control and gain at each code", "", *code_table(curves), ""]
    TEXT.write_text("\n".join(lines))
    print(f"code_records: wrote {TEXT.relative_to(ROOT)} and {FIGURE.relative_to(ROOT)}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
