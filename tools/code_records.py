#!/usr/bin/env python3
"""Gain against code over the corners"""

import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from measure.common import progress
from tools.records import (CORNERS, RecordError, Runs, bench_entry, colour, figure_rows, made_by, make_figure, plt,
                           read_table, save_figure, table)

NETLIST = "coeva_bias, coeva_control, coeva_core, coeva_buffer and coeva_dac extracted"
COLUMNS = [("code_one_mv", 2), ("code_top_mv", 2), ("code_top_db", 2), ("code_range_db", 2), ("code_null_db", 2),
           ("code_step_min_db", 3), ("code_step_max_db", 3), ("code_bw_top_mhz", 2), ("code_bw_reduced_mhz", 2),
           ("code_bw_spread_pct", 2)]
FIGURES = [name for name, _ in COLUMNS] + ["code_step_error_db"]
STEP_DB, STEP_TOLERANCE_DB = 1.0, 0.5
COMMAND = "make code-records"
FIGURE = ROOT / "doc" / "code_gain.png"
TEXT = ROOT / "doc" / "code_records.txt"

# The code bench again under a name of its own, so that its mismatch samples are not run
BENCHES = bench_entry("code_record", "benches/code.sp")


def checked_curve(result):
    """Gain and control against code from one corner's run, codes 0 to the top in order."""
    columns = read_table(result["folder"] / "code_gain.txt", ["code_numbers", "gains", "controls"])
    codes = columns["code_numbers"]
    if not np.array_equal(codes, np.arange(len(codes))):
        raise RecordError(f"{result['folder']}: codes do not run 0, 1, 2 and on")
    if result["netlist"] != NETLIST:
        raise RecordError(f"{result['folder']}: the run used {result['netlist']}")
    return codes.astype(int), columns["gains"], columns["controls"]


def plot(curves, path):
    figure, (gain_axes, step_axes) = plt.subplots(
        2, 1, figsize=(6.4, 6.0), dpi=100, sharex=True, gridspec_kw={"height_ratios": [3, 2]})

    # draw the gain and each step at every corner
    for corner, (codes, gains, _) in curves.items():
        gain_axes.plot(codes[1:], gains[1:], marker=".", color=colour(corner), label=corner)
        step_axes.plot(codes[2:], np.diff(gains[1:]), marker=".", color=colour(corner))

    # mark the step window
    for edge in (STEP_DB - STEP_TOLERANCE_DB, STEP_DB + STEP_TOLERANCE_DB):
        step_axes.axhline(edge, color="grey", linestyle="--", linewidth=0.8)
    gain_axes.set_ylabel("gain at 100 MHz (dB)")
    gain_axes.legend(loc="lower right", fontsize="small")
    step_axes.set(xlabel="code", ylabel="step from the code below (dB)", ylim=(0, 2))
    for axes in (gain_axes, step_axes):
        axes.grid(True, alpha=0.3)
    save_figure(figure, path)


def code_table(curves):
    header = ["code"] + [f"{corner} (mV, dB)" for corner in CORNERS]
    rows = [[str(code)] + [f"{1e3 * (abs(controls[code]) if code == 0 else controls[code]):8.3f} {gains[code]:8.3f}"
                           for _, gains, controls in (curves[corner] for corner in CORNERS)]
            for code in curves["tt"][0]]
    return table(header, rows)


def main():
    started = time.monotonic()
    runs = Runs("coeva_code", ROOT / "build" / "records" / "code", "code_records", NETLIST)
    jobs = [("code_record", corner, ["code_gain.txt"], FIGURES) for corner in CORNERS]
    results, failures = runs.run(BENCHES, jobs)
    if failures:
        progress(f"code_records: {len(failures)} runs failed, and no record was written")
        return 1

    # read the curves, each from the netlist named, and plot them
    by_corner = {corner: results[("code_record", corner)] for corner in CORNERS}
    try:
        curves = {corner: checked_curve(result) for corner, result in by_corner.items()}
        reason = make_figure(plot, curves, FIGURE, "code_records")
        if reason:
            raise RecordError(f"{FIGURE.relative_to(ROOT)} not made, {reason}")
    except RecordError as error:
        progress(f"code_records: {error}")
        return 1

    header = ["corner", "code 1 (mV)", "top (mV)", "top (dB)", "range (dB)", "null (dB)", "least step (dB)",
              "largest step (dB)", "bw top (MHz)", "bw -20 dB (MHz)", "spread (%)"]
    lines = ["COEVA gain against code", "", made_by(COMMAND, "tools/code_records.py", started), "",
             "The code bench of signoff/coeva.toml (benches/code.sp) ran at each corner on coeva_coded, with "
             f"{NETLIST}. Each code's selects are held static through the DAC's own inverters, and the gain is "
             "one AC point at 100 MHz from the differential source EMF to the differential output. The step is "
             "each code's gain over the code below, code 1 to the top code, against the mode's 1.0 +/- 0.5 dB. "
             f"The plot is {FIGURE.relative_to(ROOT)}.", "",
             "Figures at each corner", "", *table(header, figure_rows(by_corner, COLUMNS)), "",
             "Differential control and gain at each code", "", *code_table(curves), ""]
    TEXT.write_text("\n".join(lines))
    progress(f"code_records: wrote {TEXT.relative_to(ROOT)} and {FIGURE.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
