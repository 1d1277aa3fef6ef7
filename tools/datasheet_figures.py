#!/usr/bin/env python3
"""Datasheet figures on transistors"""

import argparse
import datetime
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from measure.common import progress
from measure.swing import output_levels, read_levels, swing_point
from tools.records import (CORNERS, RecordError, Runs, bench_entry, colour, figure_rows, make_figure, plt, read_table,
                           save_figure, section, table)

NAME = "coeva_datasheet"
OFFSET_SAMPLES = 30
OFFSET_LIMIT_MV = 15
SPOT_MHZ = 100
NOISE_RATIO_RANGE = (0.95, 1.05)
REDUCED_DB = 20
DEPTH_TOLERANCE_DB = 0.05
NETLIST = "extracted cells (bias, control, core and buffer, all four drawn and extracted)"
SHORT_NETLIST = "all cells extracted"
RECORD = ROOT / "doc" / "datasheet_figures.txt"

# benches for the datasheet records, kept out of the rows
BENCHES = "".join(bench_entry(name, f"benches/{name}.sp", f"python3 -m measure.{name}")
                  for name in ("noise", "swing", "resistor_noise", "load_node"))

NOISE_COLUMNS = [("noise_full_nv", 2), ("noise_full_band_nv", 2), ("nf_full_db", 2), ("control_reduced_v", 4),
                 ("noise_reduced_nv", 1), ("noise_reduced_band_nv", 1), ("nf_reduced_db", 2)]
SWING_COLUMNS = [("cm_null_v", 4), ("cm_full_v", 4), ("gain_small_db", 3), ("p1db_in_mv", 1), ("swing_mv", 1)]
IMPEDANCE_COLUMNS = [("control_reduced_v", 4), ("z_full_ohm", 1), ("z_reduced_ohm", 1), ("z_null_ohm", 1),
                     ("z_reduced_change_pct", 2), ("z_change_pct", 2)]
POLE_COLUMNS = [("pole_full_mhz", 0), ("pole_reduced_mhz", 0), ("pole_null_mhz", 0), ("pole_reduced_change_pct", 2),
                ("pole_change_pct", 2)]
RESISTOR_COLUMNS = [("ohm", 2), ("noise_nv", 4), ("thermal_nv", 4), ("noise_ratio", 4)]
FORMS = ("schematic", "extracted")
OFFSET_FIGURES = ["offset_null_mv", "offset_full_mv", "offset_shift_mv"]

# bench, corner, files it must write, figures it must print
JOBS = ([("swing", corner, ["swing.txt"], [name for name, _ in SWING_COLUMNS]) for corner in CORNERS]
        + [("noise", corner, ["noise_full.txt", "noise_reduced.txt", "response_full.txt", "response_reduced.txt"],
            [name for name, _ in NOISE_COLUMNS] + ["depth_db"]) for corner in CORNERS]
        + [("offset", "tt", [], OFFSET_FIGURES)]
        + [("resistor_noise", corner, [f"resistor_{form}.txt" for form in FORMS],
            [f"{form}_{name}" for form in FORMS for name, _ in RESISTOR_COLUMNS]) for corner in CORNERS]
        + [("load_node", corner, ["load_full.txt", "load_reduced.txt", "load_null.txt"],
            [name for name, _ in IMPEDANCE_COLUMNS + POLE_COLUMNS] + ["depth_db"]) for corner in CORNERS])
SEARCHED_BENCHES = ("noise", "load_node")


def control_search(bench, corner, result):
    """Refuse a control search that missed, since ngspice keeps a failed measure's old value."""
    if bench in SEARCHED_BENCHES and abs(result["figures"]["depth_db"] - REDUCED_DB) > DEPTH_TOLERANCE_DB:
        raise RecordError(f"the control search at {corner} gave {result['figures']['depth_db']:.3f} dB below full "
                          f"gain where {REDUCED_DB} dB is wanted")


RUNS = Runs(NAME, ROOT / "build" / "datasheet", "datasheet_figures", NETLIST, samples={"offset": OFFSET_SAMPLES},
            check=control_search)


def plot_frequency_response(results, path):
    responses = [(corner, results[("noise", corner)]["folder"]) for corner in CORNERS if ("noise", corner) in results]
    if not responses:
        raise RecordError("no noise run gave a response")
    figure, axes = plt.subplots(figsize=(6.4, 4.2))
    for corner, folder in responses:
        for state, style in (("full", "-"), ("reduced", "--")):
            columns = read_table(folder / f"response_{state}.txt", ("frequency", "response"))
            gain = 20 * np.log10(columns["response"])
            label = f"{corner}, {'full gain' if state == 'full' else '20 dB below'}"
            axes.semilogx(columns["frequency"], gain, style, color=colour(corner),
                          linewidth=2.2 if corner == "tt" else 0.9, label=label)
    axes.set(xlim=(1e6, 10e9), ylim=(-40, 15), xlabel="frequency (Hz)", ylabel="gain, EMF to differential output (dB)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7, ncol=2, loc="lower left")
    axes.set_title(f"COEVA frequency response at five corners, {SHORT_NETLIST}", fontsize=10)
    save_figure(figure, path)


def lowest_swing(results):
    """Corner with the lowest input 1 dB point, which the compression plot shows beside tt."""
    corners = [corner for corner in CORNERS if ("swing", corner) in results]
    if "tt" not in corners:
        raise RecordError("the swing run at tt failed")
    return min(corners, key=lambda corner: results[("swing", corner)]["figures"]["p1db_in_mv"])


def plot_compression(results, path):
    worst = lowest_swing(results)
    figure, axes = plt.subplots(figsize=(6.4, 4.2))
    for corner in ["tt"] if worst == "tt" else ["tt", worst]:
        found = read_levels(results[("swing", corner)]["folder"] / "swing.txt", SPOT_MHZ * 1e6)
        small, point, swing = swing_point(found)
        inputs_mv, outputs_mv = (1e3 * np.array(levels) for levels in zip(*output_levels(found)))
        linear = inputs_mv * 10 ** (small / 20)
        axes.plot(inputs_mv, outputs_mv, "o-", color=colour(corner), markersize=3, label=f"{corner}, simulated")
        axes.plot(inputs_mv, linear, ":", color=colour(corner), linewidth=0.9, label=f"{corner}, small-signal gain")
        axes.plot([1e3 * point], [1e3 * swing], "D", color=colour(corner), markersize=7,
                  label=f"{corner}, 1 dB point: {1e3 * point:.0f} mV in, {1e3 * swing:.0f} mV out")
    axes.set(xlabel="input EMF amplitude, peak differential (mV)", ylabel="output amplitude, peak differential (mV)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7, loc="upper left")
    axes.set_title(f"COEVA compression at 100 MHz, full gain, {SHORT_NETLIST}", fontsize=10)
    save_figure(figure, path)


def plot_offset(results, path):
    if ("offset", "tt") not in results:
        raise RecordError("the offset run at tt failed")
    shifts = [sample["figures"]["offset_shift_mv"] for sample in results[("offset", "tt")]["runs"]]
    figure, axes = plt.subplots(figsize=(6.4, 3.8))
    axes.hist(shifts, bins=[0.5 * step for step in range(0, 2 * OFFSET_LIMIT_MV + 5)], color="tab:blue",
              edgecolor="white", label=f"{len(shifts)} mismatch samples at tt")
    axes.axvline(OFFSET_LIMIT_MV, color="tab:red", linewidth=1.5, label=f"limit {OFFSET_LIMIT_MV} mV")
    axes.set(xlabel="output offset change over control 0 to 0.6 V, largest minus smallest (mV)", ylabel="samples")
    axes.legend(fontsize=8)
    axes.set_title(f"COEVA untrimmed offset change, {SHORT_NETLIST}", fontsize=10)
    save_figure(figure, path)


def runs_of(results, bench):
    return {corner: results[(bench, corner)] for corner in CORNERS if (bench, corner) in results}


def netlist_line(results, bench):
    seen = sorted({result["netlist"] for result in runs_of(results, bench).values()})
    return f"Netlist: {', '.join(seen) if seen else 'none, every run failed'}."


def resistor_section(results):
    lines = ["Resistor noise", "",
             "One res_high_po of the load size (W = 2.85 um, L = 5.5 um) in each form that the rows simulate",
             "(sky130_fd_pr__res_high_po in the schematics, sky130_fd_pr__res_high_po_2p85 in the extracted",
             "cells) is fed from a noiseless current source. Its .noise output density at 100 MHz is compared",
             "with 4kTR at the corner temperature, where R is the real part of its impedance.", ""]
    done = {corner: result["figures"] for corner, result in runs_of(results, "resistor_noise").items()}
    rows = [[corner, form] + ([f"{done[corner][f'{form}_{name}']:.{digits}f}" for name, digits in RESISTOR_COLUMNS]
                              if corner in done else ["failed"] * 4) for corner in CORNERS for form in FORMS]
    silent = [f"{form} at {corner}" for corner, figures in done.items() for form in FORMS
              if not NOISE_RATIO_RANGE[0] <= figures[f"{form}_noise_ratio"] <= NOISE_RATIO_RANGE[1]]
    lines += table(["corner", "form", "R (ohm)", ".noise (nV/sqrt(Hz))", "4kTR (nV/sqrt(Hz))", "ratio"], rows)
    lines.append("")
    if silent:
        lines.append("The kit's resistors do not make their thermal noise in ngspice ("
                     + ", ".join(silent) + "), so the noise figures below are not valid.")
    elif done:
        lines.append("The kit's res_high_po makes its thermal noise in ngspice in both forms at "
                     + ", ".join(done) + ".")
    return lines + [""], bool(done) and not silent


def noise_section(results, noise_valid):
    lines = ["Noise, an estimate from ngspice .noise", "",
             "The density is the VGA's own output noise divided by the gain from the differential source EMF,",
             "with the 200 ohm source (100 ohm per side) held noiseless. The band figure is the RMS density",
             "from 1 to 300 MHz. The noise figure is taken at 100 MHz from a 200 ohm differential source at 290 K.",
             "The control setting 20 dB below full gain is found at 10 MHz, as in the bandwidth bench.",
             netlist_line(results, "noise"), ""]
    if not noise_valid:
        return lines + ["The noise figures are not reported, because the resistor check above did not show the",
                        "kit's resistors making their thermal noise.", ""]
    lines += ["Density in nV/sqrt(Hz), noise figure in dB, control in V:", ""]
    return lines + table(["corner", "full 100 MHz", "full band", "full NF", "control -20 dB", "-20 dB 100 MHz",
                          "-20 dB band", "-20 dB NF"], figure_rows(runs_of(results, "noise"), NOISE_COLUMNS)) + [""]


def swing_section(results):
    prose = ["The common mode is the DC mean of out_p and out_n with the input at rest. The swing is the peak",
             "differential output at 100 MHz and full gain where the gain has fallen 1 dB below its value at",
             "20 mV, with the input stepped from 20 to 600 mV peak differential.", netlist_line(results, "swing"), ""]
    return section("Output common mode and swing",
                   ["corner", "CM null (V)", "CM full (V)", "gain (dB)", "input 1 dB (mV)", "swing (mV)"],
                   figure_rows(runs_of(results, "swing"), SWING_COLUMNS), prose=prose)


def offset_section(results):
    lines = ["Offset change in the mismatch samples", ""]
    if ("offset", "tt") not in results:
        return lines + ["The offset run at tt failed, as listed under Failures.", ""]
    result = results[("offset", "tt")]
    shifts = [sample["figures"]["offset_shift_mv"] for sample in result["runs"]]
    worst = max(range(len(shifts)), key=lambda index: shifts[index])
    lines += [f"The offset bench ran in {len(shifts)} fixed-seed mismatch samples at tt, on the {result['netlist']}.",
              "The change of untrimmed differential output offset over the control sweep from 0 to 0.6 V",
              f"(largest minus smallest, in 25 mV steps) is {min(shifts):.2f} to {max(shifts):.2f} mV. The worst is",
              f"sample {worst + 1}, and {sum(shift > OFFSET_LIMIT_MV for shift in shifts)} samples are over the "
              f"{OFFSET_LIMIT_MV} mV limit.", ""]
    rows = [[index] + [f"{sample['figures'][name]:.3f}" for name in OFFSET_FIGURES]
            for index, sample in enumerate(result["runs"], 1)]
    lines += ["The table gives the offset at the null and at full control, and the change:", ""]
    return lines + table(["sample", "null (mV)", "full (mV)", "change (mV)"], rows) + [""]


def load_node_section(results):
    lines = ["Load-node impedance against gain", "",
             "A differential AC test current of 1 A, into load_p and out of load_n inside the whole VGA, gives",
             "the load-node impedance (v(load_p) - v(load_n) over the current) with the input at rest. It is",
             "read at 1 MHz, and the pole is where it first falls 3 dB below that. The control is 0.6 V (full),",
             "the setting 20 dB below full gain found at 10 MHz as in the bandwidth bench, and 0 V (null).",
             "Each change is from full control, negative where the figure falls.",
             netlist_line(results, "load_node"), ""]
    done = runs_of(results, "load_node")
    lines += ["Impedance at 1 MHz in ohm, control in V, change in %:", ""]
    lines += table(["corner", "control -20 dB", "full", "-20 dB", "null", "-20 dB change", "null change"],
                   figure_rows(done, IMPEDANCE_COLUMNS))
    lines += ["", "Pole in MHz, change in %:", ""]
    lines += table(["corner", "full", "-20 dB", "null", "-20 dB change", "null change"],
                   figure_rows(done, POLE_COLUMNS))
    lines.append("")

    # give the span over the corners that ran
    if done:
        impedance, pole = ([result["figures"][name] for result in done.values()]
                           for name in ("z_change_pct", "pole_change_pct"))
        lines.append(f"From full control to the null the impedance changes by {min(impedance):.1f} to "
                     f"{max(impedance):.1f} % and the pole by {min(pole):+.1f} to {max(pole):+.1f} %, over "
                     f"{len(done)} of {len(CORNERS)} corners.")
    return lines + [""]


def main():
    argparse.ArgumentParser(description="Run the datasheet benches and write their records and plots.").parse_args()
    started = time.monotonic()
    date = datetime.date.today().isoformat()
    results, failures = RUNS.run(BENCHES, JOBS)

    # draw the plots, each made afresh or removed
    plot_lines = []
    for name, plotter in (("frequency_response.png", plot_frequency_response), ("compression.png", plot_compression),
                          ("offset_samples.png", plot_offset)):
        reason = make_figure(plotter, results, ROOT / "doc" / name, "datasheet_figures")
        plot_lines.append(f"  doc/{name}: not made, {reason}" if reason else f"  doc/{name}: written")
        if reason:
            failures[("plot", name)] = reason
    if ("plot", "compression.png") not in failures:
        plot_lines.append(f"  The compression plot shows tt and {lowest_swing(results)}, the corner with the lowest "
                          "input 1 dB point.")

    # write the record
    minutes = (time.monotonic() - started) / 60
    text = ["# COEVA datasheet figures on transistors",
            f"# Made by `python3 tools/datasheet_figures.py` on {date} in {minutes:.0f} minutes",
            "# (`make datasheet-figures` runs the same script with no options),",
            f"# with one `signoff sim` call on build/datasheet/{NAME}.toml for each bench and corner. Every run of",
            "# the whole VGA simulates the bias, control, core and buffer cells as their drawn and extracted",
            "# layouts, copied from build/xschem and build/layout when the run began.",
            "# These benches are not rows and are not part of CI.", ""]
    if ("snapshot", "changed") in failures:
        text += [f"# NOT VALID: {failures[('snapshot', 'changed')]}, and no figure here is valid.", ""]
    resistor_lines, noise_valid = resistor_section(results)
    text += resistor_lines + noise_section(results, noise_valid) + swing_section(results)
    text += offset_section(results) + load_node_section(results)
    text += ["Plots", ""] + plot_lines
    text += ["", "Failures", ""]
    text += [f"  {key[0]} {key[1]}: {reason}" for key, reason in failures.items()] or ["  none"]
    RECORD.write_text("\n".join(text) + "\n")
    print("\n".join(text))
    progress(f"datasheet_figures: wrote {RECORD.relative_to(ROOT)} in {minutes:.1f} min, {len(failures)} failures")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
