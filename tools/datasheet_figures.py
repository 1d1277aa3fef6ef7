#!/usr/bin/env python3
"""Datasheet figures on transistors"""

import argparse
import datetime
import math
import sys
import time
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from measure.common import MeasureError, read_columns
from measure.swing import output_levels, read_levels, swing_point
from tools.records import RunFailed, Runs, table

NAME = "coeva_datasheet"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot", "ff_cold"]
SIMULATIONS_AT_ONCE = 4
OFFSET_SAMPLES = 30
OFFSET_LIMIT_MV = 15
SPOT_MHZ = 100
NOISE_RATIO_RANGE = (0.95, 1.05)
REDUCED_DB = 20
DEPTH_TOLERANCE_DB = 0.05
CELLS = ["coeva_bias", "coeva_control", "coeva_core", "coeva_buffer"]
NETLIST = "extracted cells (bias, control, core and buffer, all four drawn and extracted)"
SHORT_NETLIST = "all cells extracted"

BENCHES = """
# benches for the datasheet records, kept out of the rows
[[bench]]
name = "noise"
deck = "benches/noise.sp"
post = "python3 -m measure.noise"

[[bench]]
name = "swing"
deck = "benches/swing.sp"
post = "python3 -m measure.swing"

[[bench]]
name = "resistor_noise"
deck = "benches/resistor_noise.sp"
post = "python3 -m measure.resistor_noise"

[[bench]]
name = "load_node"
deck = "benches/load_node.sp"
post = "python3 -m measure.load_node"
"""

# bench, corner, files it must write, figures it must print
JOBS = (
    [("swing", corner, ["swing.txt"], ["cm_null_v", "cm_full_v", "gain_small_db", "p1db_in_mv", "swing_mv"])
     for corner in CORNERS]
    + [("noise", corner,
        ["noise_full.txt", "noise_reduced.txt", "response_full.txt", "response_reduced.txt"],
        ["control_reduced_v", "depth_db", "noise_full_nv", "noise_full_band_nv", "nf_full_db",
         "noise_reduced_nv", "noise_reduced_band_nv", "nf_reduced_db"])
       for corner in CORNERS]
    + [("offset", "tt", [], ["offset_shift_mv", "offset_null_mv", "offset_full_mv"])]
    + [("resistor_noise", corner, ["resistor_schematic.txt", "resistor_extracted.txt"],
        [f"{form}_{figure}" for form in ("schematic", "extracted")
         for figure in ("ohm", "noise_nv", "thermal_nv", "noise_ratio")])
       for corner in CORNERS]
    + [("load_node", corner, ["load_full.txt", "load_reduced.txt", "load_null.txt"],
        ["control_reduced_v", "depth_db"]
        + [f"{quantity}_{state}_{unit}" for quantity, unit in (("z", "ohm"), ("pole", "mhz"))
           for state in ("full", "reduced", "null")]
        + ["z_change_pct", "pole_change_pct", "z_reduced_change_pct", "pole_reduced_change_pct"])
       for corner in CORNERS]
)
SEARCHED_BENCHES = ("noise", "load_node")


def control_search(bench, corner, result):
    """Refuse a control search that missed, since ngspice keeps a failed measure's old value."""
    if bench in SEARCHED_BENCHES and abs(result["figures"]["depth_db"] - REDUCED_DB) > DEPTH_TOLERANCE_DB:
        raise RunFailed(f"the control search at {corner} gave {result['figures']['depth_db']:.3f} dB below full "
                        f"gain where {REDUCED_DB} dB is wanted")


RUNS = Runs(NAME, ROOT / "build" / "datasheet", "datasheet_figures", CELLS + ["coeva_dac"], NETLIST,
            samples={"offset": OFFSET_SAMPLES}, check=control_search, drawn=CELLS + ["coeva_dac"])


# Plots

def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)
    print(f"datasheet_figures: wrote {path.relative_to(ROOT)} ({path.stat().st_size // 1024} kB)",
          file=sys.stderr, flush=True)


def plot_frequency_response(results, path):
    figure, axes = plt.subplots(figsize=(6.4, 4.2))
    colours = dict(zip(CORNERS, ["black", "tab:blue", "tab:red", "tab:orange", "tab:green"]))
    plotted = 0
    for corner in CORNERS:
        result = results.get(("noise", corner))
        if result is None:
            continue
        for state, style in (("full", "-"), ("reduced", "--")):
            table = result["folder"] / f"response_{state}.txt"
            columns = read_columns(table, ("frequency", "response"))
            gain = [20 * math.log10(value) for value in columns["response"]]
            label = f"{corner}, {'full gain' if state == 'full' else '20 dB below'}"
            axes.semilogx(columns["frequency"], gain, style, color=colours[corner],
                          linewidth=2.2 if corner == "tt" else 0.9, label=label)
            plotted += 1
    if plotted == 0:
        plt.close(figure)
        raise MeasureError("no noise run gave a response")
    axes.set_xlim(1e6, 10e9)
    axes.set_ylim(-40, 15)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("gain, EMF to differential output (dB)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7, ncol=2, loc="lower left")
    axes.set_title(f"COEVA frequency response at five corners, {SHORT_NETLIST}", fontsize=10)
    save(figure, path)


def plot_compression(results, path):
    corners = [corner for corner in CORNERS if ("swing", corner) in results]
    if "tt" not in corners:
        raise MeasureError("the swing run at tt failed")
    worst = min(corners, key=lambda corner: results[("swing", corner)]["figures"]["p1db_in_mv"])
    shown = ["tt"] if worst == "tt" else ["tt", worst]

    figure, axes = plt.subplots(figsize=(6.4, 4.2))
    for corner, colour in zip(shown, ["black", "tab:red"]):
        found = read_levels(results[("swing", corner)]["folder"] / "swing.txt", SPOT_MHZ * 1e6)
        small, point, swing = swing_point(found)
        inputs, outputs = zip(*output_levels(found))
        inputs_mv = [1e3 * value for value in inputs]
        outputs_mv = [1e3 * value for value in outputs]
        linear = [value * 10 ** (small / 20) for value in inputs_mv]
        axes.plot(inputs_mv, outputs_mv, "o-", color=colour, markersize=3, label=f"{corner}, simulated")
        axes.plot(inputs_mv, linear, ":", color=colour, linewidth=0.9, label=f"{corner}, small-signal gain")
        axes.plot([1e3 * point], [1e3 * swing], "D", color=colour, markersize=7,
                  label=f"{corner}, 1 dB point: {1e3 * point:.0f} mV in, {1e3 * swing:.0f} mV out")
    axes.set_xlabel("input EMF amplitude, peak differential (mV)")
    axes.set_ylabel("output amplitude, peak differential (mV)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7, loc="upper left")
    axes.set_title(f"COEVA compression at 100 MHz, full gain, {SHORT_NETLIST}", fontsize=10)
    save(figure, path)
    return worst


def plot_offset(results, path):
    result = results.get(("offset", "tt"))
    if result is None:
        raise MeasureError("the offset run at tt failed")
    shifts = [sample["figures"]["offset_shift_mv"] for sample in result["samples"]]
    figure, axes = plt.subplots(figsize=(6.4, 3.8))
    axes.hist(shifts, bins=[0.5 * step for step in range(0, 2 * OFFSET_LIMIT_MV + 5)], color="tab:blue",
              edgecolor="white", label=f"{len(shifts)} mismatch samples at tt")
    axes.axvline(OFFSET_LIMIT_MV, color="tab:red", linewidth=1.5, label=f"limit {OFFSET_LIMIT_MV} mV")
    axes.set_xlabel("output offset change over control 0 to 0.6 V, largest minus smallest (mV)")
    axes.set_ylabel("samples")
    axes.legend(fontsize=8)
    axes.set_title(f"COEVA untrimmed offset change, {SHORT_NETLIST}", fontsize=10)
    save(figure, path)


# Record

def cell(results, key, name, digits):
    result = results.get(key)
    if result is None:
        return "failed"
    return f"{result['figures'][name]:.{digits}f}"


def netlists_used(results, benches):
    seen = sorted({result["netlist"] for key, result in results.items() if key[0] in benches})
    return ", ".join(seen) if seen else "none, every run failed"


def resistor_section(results, failures):
    lines = ["Resistor noise",
             "",
             "One res_high_po of the load size (W = 2.85 um, L = 5.5 um) in each form that the rows simulate",
             "(sky130_fd_pr__res_high_po in the schematics, sky130_fd_pr__res_high_po_2p85 in the extracted",
             "cells) is fed from a noiseless current source. Its .noise output density at 100 MHz is compared",
             "with 4kTR at the corner temperature, where R is the real part of its impedance.",
             ""]
    rows, silent = [], []
    for corner in CORNERS:
        key = ("resistor_noise", corner)
        for form in ("schematic", "extracted"):
            if key not in results:
                rows.append([corner, form, "failed", "failed", "failed", "failed"])
                continue
            figures = results[key]["figures"]
            ratio = figures[f"{form}_noise_ratio"]
            if not NOISE_RATIO_RANGE[0] <= ratio <= NOISE_RATIO_RANGE[1]:
                silent.append(f"{form} at {corner}")
            rows.append([corner, form, f"{figures[f'{form}_ohm']:.2f}", f"{figures[f'{form}_noise_nv']:.4f}",
                         f"{figures[f'{form}_thermal_nv']:.4f}", f"{ratio:.4f}"])
    lines += table(["corner", "form", "R (ohm)", ".noise (nV/sqrt(Hz))", "4kTR (nV/sqrt(Hz))", "ratio"], rows)
    lines.append("")
    made = [corner for corner in CORNERS if ("resistor_noise", corner) in results]
    if silent:
        lines.append("The kit's resistors do not make their thermal noise in ngspice ("
                     + ", ".join(silent) + "), so the noise figures below are not valid.")
    elif made:
        lines.append("The kit's res_high_po makes its thermal noise in ngspice in both forms at "
                     + ", ".join(made) + ".")
    for corner in CORNERS:
        if ("resistor_noise", corner) in failures:
            lines.append(f"The resistor run at {corner} failed: {failures[('resistor_noise', corner)]}")
    noise_valid = bool(made) and not silent
    return lines + [""], noise_valid


def noise_section(results, failures, noise_valid):
    lines = ["Noise, an estimate from ngspice .noise",
             "",
             "The density is the VGA's own output noise divided by the gain from the differential source EMF,",
             "with the 200 ohm source (100 ohm per side) held noiseless. The band figure is the RMS density",
             "from 1 to 300 MHz. The noise figure is taken at 100 MHz from a 200 ohm differential source at 290 K.",
             "The control setting 20 dB below full gain is found at 10 MHz, as in the bandwidth bench.",
             f"Netlist: {netlists_used(results, {'noise'})}.",
             ""]
    if not noise_valid:
        lines += ["The noise figures are not reported, because the resistor check above did not show the",
                  "kit's resistors making their thermal noise.", ""]
        return lines
    rows = []
    for corner in CORNERS:
        key = ("noise", corner)
        rows.append([corner, cell(results, key, "noise_full_nv", 2), cell(results, key, "noise_full_band_nv", 2),
                     cell(results, key, "nf_full_db", 2), cell(results, key, "control_reduced_v", 4),
                     cell(results, key, "noise_reduced_nv", 1), cell(results, key, "noise_reduced_band_nv", 1),
                     cell(results, key, "nf_reduced_db", 2)])
    lines += ["Density in nV/sqrt(Hz), noise figure in dB, control in V:", ""]
    lines += table(["corner", "full 100 MHz", "full band", "full NF", "control -20 dB",
                    "-20 dB 100 MHz", "-20 dB band", "-20 dB NF"], rows)
    for corner in CORNERS:
        if ("noise", corner) in failures:
            lines.append(f"The noise run at {corner} failed: {failures[('noise', corner)]}")
    return lines + [""]


def swing_section(results, failures):
    lines = ["Output common mode and swing",
             "",
             "The common mode is the DC mean of out_p and out_n with the input at rest. The swing is the peak",
             "differential output at 100 MHz and full gain where the gain has fallen 1 dB below its value at",
             "20 mV, with the input stepped from 20 to 600 mV peak differential.",
             f"Netlist: {netlists_used(results, {'swing'})}.",
             ""]
    rows = []
    for corner in CORNERS:
        key = ("swing", corner)
        rows.append([corner, cell(results, key, "cm_null_v", 4), cell(results, key, "cm_full_v", 4),
                     cell(results, key, "gain_small_db", 3), cell(results, key, "p1db_in_mv", 1),
                     cell(results, key, "swing_mv", 1)])
    lines += table(["corner", "CM null (V)", "CM full (V)", "gain (dB)", "input 1 dB (mV)", "swing (mV)"], rows)
    for corner in CORNERS:
        if ("swing", corner) in failures:
            lines.append(f"The swing run at {corner} failed: {failures[('swing', corner)]}")
    return lines + [""]


def offset_section(results, failures):
    lines = ["Offset change in the mismatch samples", ""]
    result = results.get(("offset", "tt"))
    if result is None:
        return lines + [f"The offset run at tt failed: {failures.get(('offset', 'tt'))}", ""]
    shifts = sorted(sample["figures"]["offset_shift_mv"] for sample in result["samples"])
    over = sum(1 for shift in shifts if shift > OFFSET_LIMIT_MV)
    worst = max(range(len(result["samples"])),
                key=lambda index: result["samples"][index]["figures"]["offset_shift_mv"])
    lines += [f"The offset bench ran in {len(shifts)} fixed-seed mismatch samples at tt, on the {result['netlist']}.",
              "The change of untrimmed differential output offset over the control sweep from 0 to 0.6 V",
              f"(largest minus smallest, in 25 mV steps) is {shifts[0]:.2f} to {shifts[-1]:.2f} mV. The worst is",
              f"sample {worst + 1}, and {over} samples are over the {OFFSET_LIMIT_MV} mV limit.",
              ""]
    rows = [[index, f"{sample['figures']['offset_null_mv']:.3f}", f"{sample['figures']['offset_full_mv']:.3f}",
             f"{sample['figures']['offset_shift_mv']:.3f}"]
            for index, sample in enumerate(result["samples"], 1)]
    lines += ["The table gives the offset at the null and at full control, and the change:", ""]
    lines += table(["sample", "null (mV)", "full (mV)", "change (mV)"], rows)
    return lines + [""]


def load_node_section(results, failures):
    lines = ["Load-node impedance against gain",
             "",
             "A differential AC test current of 1 A, into load_p and out of load_n inside the whole VGA, gives",
             "the load-node impedance (v(load_p) - v(load_n) over the current) with the input at rest. It is",
             "read at 1 MHz, and the pole is where it first falls 3 dB below that. The control is 0.6 V (full),",
             "the setting 20 dB below full gain found at 10 MHz as in the bandwidth bench, and 0 V (null).",
             "Each change is from full control, negative where the figure falls.",
             f"Netlist: {netlists_used(results, {'load_node'})}.",
             ""]
    impedance_rows, pole_rows = [], []
    for corner in CORNERS:
        key = ("load_node", corner)
        impedance_rows.append([corner, cell(results, key, "control_reduced_v", 4), cell(results, key, "z_full_ohm", 1),
                               cell(results, key, "z_reduced_ohm", 1), cell(results, key, "z_null_ohm", 1),
                               cell(results, key, "z_reduced_change_pct", 2), cell(results, key, "z_change_pct", 2)])
        pole_rows.append([corner, cell(results, key, "pole_full_mhz", 0), cell(results, key, "pole_reduced_mhz", 0),
                          cell(results, key, "pole_null_mhz", 0), cell(results, key, "pole_reduced_change_pct", 2),
                          cell(results, key, "pole_change_pct", 2)])
    lines += ["Impedance at 1 MHz in ohm, control in V, change in %:", ""]
    lines += table(["corner", "control -20 dB", "full", "-20 dB", "null", "-20 dB change", "null change"],
                   impedance_rows)
    lines += ["", "Pole in MHz, change in %:", ""]
    lines += table(["corner", "full", "-20 dB", "null", "-20 dB change", "null change"], pole_rows)
    lines.append("")

    # give the span over the corners that ran
    made = [results[("load_node", corner)]["figures"] for corner in CORNERS if ("load_node", corner) in results]
    if made:
        spans = {name: (min(figures[name] for figures in made), max(figures[name] for figures in made))
                 for name in ("z_change_pct", "pole_change_pct")}
        lines.append(f"From full control to the null the impedance changes by {spans['z_change_pct'][0]:.1f} to "
                     f"{spans['z_change_pct'][1]:.1f} % and the pole by {spans['pole_change_pct'][0]:+.1f} to "
                     f"{spans['pole_change_pct'][1]:+.1f} %, over {len(made)} of {len(CORNERS)} corners.")
    for corner in CORNERS:
        if ("load_node", corner) in failures:
            lines.append(f"The load-node run at {corner} failed: {failures[('load_node', corner)]}")
    return lines + [""]


def main():
    parser = argparse.ArgumentParser(description="Run the datasheet benches and write their records and plots.")
    parser.add_argument("--record", type=Path, default=ROOT / "doc" / "datasheet_figures.txt")
    parser.add_argument("--simulations", type=int, default=SIMULATIONS_AT_ONCE,
                        help=f"signoff sim calls at once, each one ngspice (default {SIMULATIONS_AT_ONCE})")
    arguments = parser.parse_args()
    if arguments.simulations < 1:
        parser.error("--simulations must be at least 1")
    command = " ".join(["python3 tools/datasheet_figures.py"] + sys.argv[1:])
    started = time.monotonic()
    date = datetime.date.today().isoformat()

    # run on a snapshot, because a fault run elsewhere in the tree rebuilds the netlists and the core in place
    RUNS.take_snapshot()
    config = RUNS.write_config(BENCHES)
    print(f"datasheet_figures: wrote {config.relative_to(ROOT)} on a snapshot of the netlists and the drawn core",
          file=sys.stderr, flush=True)
    results, failures = RUNS.run_all(config, JOBS, arguments.simulations)
    changed = RUNS.snapshot_changes()
    if changed:
        failures[("snapshot", "changed")] = (
            f"{', '.join(changed)} changed while the benches ran, so the snapshot may hold another run's fault "
            "and no figure here is valid")

    # draw the plots, removing any left from an earlier run first
    plots = [("frequency_response.png", lambda path: plot_frequency_response(results, path)),
             ("compression.png", lambda path: plot_compression(results, path)),
             ("offset_samples.png", lambda path: plot_offset(results, path))]
    plot_lines, worst = [], None
    for name, draw in plots:
        path = ROOT / "doc" / name
        path.unlink(missing_ok=True)
        try:
            made = draw(path)
            if name == "compression.png":
                worst = made
            plot_lines.append(f"  doc/{name}: written")
        except (MeasureError, KeyError, ValueError) as error:
            failures[("plot", name)] = str(error)
            plot_lines.append(f"  doc/{name}: not made, {error}")

    # write the record
    minutes = (time.monotonic() - started) / 60
    text = ["# COEVA datasheet figures on transistors",
            f"# Made by `{command}` on {date} in {minutes:.0f} minutes",
            "# (`make datasheet-figures` runs the same script with no options),",
            f"# with one `signoff sim` call on build/datasheet/{NAME}.toml for each bench and corner. Every run of",
            "# the whole VGA simulates the bias, control, core and buffer cells as their drawn and extracted",
            "# layouts, copied from build/xschem and build/layout when the run began.",
            "# These benches are not rows and are not part of CI.",
            ""]
    if changed:
        text += [f"# NOT VALID: {failures[('snapshot', 'changed')]}.", ""]
    resistor_lines, noise_valid = resistor_section(results, failures)
    text += resistor_lines
    text += noise_section(results, failures, noise_valid)
    text += swing_section(results, failures)
    text += offset_section(results, failures)
    text += load_node_section(results, failures)
    text += ["Plots", ""] + plot_lines
    if worst:
        text.append(f"  The compression plot shows tt and {worst}, the corner with the lowest input 1 dB point.")
    text += ["", "Failures", ""]
    text += [f"  {key[0]} {key[1]}: {reason}" for key, reason in failures.items()] or ["  none"]
    arguments.record.write_text("\n".join(text) + "\n")
    print("\n".join(text))
    print(f"datasheet_figures: wrote {arguments.record.relative_to(ROOT)} in {minutes:.1f} min, "
          f"{len(failures)} failures", file=sys.stderr, flush=True)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
