#!/usr/bin/env python3
"""Model records over the corners"""

import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from matplotlib.lines import Line2D
from matplotlib.patches import Patch
from matplotlib.ticker import NullFormatter

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from measure.common import progress
from model import bench, fit
from tools.records import (CORNERS, RecordError, colour, corner_rows, made_by, make_figure, plt, read_figures,
                           read_table, run_logged, save_figure, section, shown)

SIMULATIONS_AT_ONCE = 3
RECORDS = ROOT / "build" / "records"
RUN = RECORDS / "model"
GAIN_FIGURE = ROOT / "doc" / "model_gain_control.png"
IM3_FIGURE = ROOT / "doc" / "model_im3.png"
RECORDS_TEXT = ROOT / "doc" / "model_records.txt"
COMMAND = "make model-records"

CONTROL_POINTS = 61
TONE_LEVELS_MV = [10, 20, 50, 100, 150, 200]
BELOW_LEVELS_MV = [50, 150]
GAIN_BAND_DB = 0.5
IM3_LINE_DBC = -40
IM3_MARK_MV = 50
IM3_BAND_DB = 1.0
TONE_GAIN_BAND_DB = 1.0
GAIN_FLOOR_DB = -40
CONTROL_TOLERANCE = 1e-6

TRANSISTORS = ("the whole VGA on transistors, with the bias, control, core and buffer cells "
               "as their drawn and extracted layouts, and for the codes coeva_coded with the drawn DAC as well")
MODEL = "the behavioural model (model/coeva.va) with the parameters fitted at the same corner"


def corner_folder(run_folder, corner):
    return Path(run_folder) / "spec" / "model" / corner


def run_signoff(command, records_folder, run_folder, corners):
    """Run the model bench at every corner and check that each corner left its fit."""
    shutil.rmtree(records_folder, ignore_errors=True)
    progress(f"records: {' '.join(command)}")
    printed = run_logged(command, Path(records_folder) / "signoff_sim.log")
    for line in printed.strip().splitlines()[-len(corners) * 2 - 1:]:
        progress(f"records: {line}")

    # refuse a corner that ran without writing its fit
    missing = [corner for corner in corners
               if not (corner_folder(run_folder, corner) / "model_parameters.txt").is_file()]
    if missing:
        raise RecordError(f"no model_parameters.txt in the run folder of {', '.join(missing)}")


def gain_difference(transistor_controls, transistor_gains, model_controls, model_gains):
    """Model gain minus transistor gain in dB, point by point over the same controls."""
    transistor_controls, transistor_gains = fit.checked_curve(transistor_controls, transistor_gains, "transistor gains")
    model_controls, model_gains = fit.checked_curve(model_controls, model_gains, "model gains")
    same = model_controls.shape == transistor_controls.shape
    if not same or np.max(np.abs(transistor_controls - model_controls)) > CONTROL_TOLERANCE:
        raise RecordError("gain curves: the model and the transistors were not run at the same controls")
    return model_gains - transistor_gains


def check_grid(controls, points=CONTROL_POINTS, top=0.6):
    """Refuse a curve that is not the even control grid from 0 V to the top."""
    controls = np.asarray(controls, dtype=float)
    if len(controls) != points or np.max(np.abs(controls - np.linspace(0, top, points))) > CONTROL_TOLERANCE:
        raise RecordError(f"control grid: {len(controls)} points from {controls[0]:.4g} to {controls[-1]:.4g} V, "
                          f"not {points} from 0 to {top} V")
    return controls


def largest_difference(controls, difference, above=0.0):
    """Control and signed value of the largest difference at controls above the given one."""
    controls, difference = fit.checked_curve(controls, difference, "difference curve", increasing=False)
    used = np.flatnonzero(controls > above)
    if len(used) == 0:
        raise RecordError(f"difference curve: no control above {above} V")
    index = used[np.argmax(np.abs(difference[used]))]
    return float(controls[index]), float(difference[index])


def tone_figures(times, values, tone_mv):
    """IM3 in dBc and the weaker tone's gain in dB over the tone level, from the record's last window."""
    times, values = fit.checked_curve(times, values, "two-tone record")
    span = 1 / bench.TONE_GRID
    if times[-1] - times[0] < span:
        raise RecordError(f"two-tone record: {(times[-1] - times[0]) * 1e9:.4g} ns is shorter "
                          f"than the {span * 1e9:.4g} ns window")

    # drop the first point of the window, so that it holds whole periods exactly
    kept = times > times[-1] - span + 1e-13
    amplitude = fit.two_tone_amplitudes(times[kept], values[kept], bench.LOW_TONE, bench.HIGH_TONE)
    gain = 20 * np.log10(max(min(amplitude[0], amplitude[1]), 1e-300) / (tone_mv / 1000))
    return fit.two_tone_im3(times[kept], values[kept], bench.LOW_TONE, bench.HIGH_TONE), float(gain)


def transistor_im3(folder, includes, tone_mv, tone_control=fit.FULL_CONTROL):
    """Two tones through the whole VGA on transistors, at the output and at the load nodes."""
    bench.run_deck("two_tone", folder, includes, {"tone": tone_mv / 1000, "tone_control": tone_control})
    tones = bench.columns(folder, "two_tone.txt", ["time", "output", "load"])
    output = tone_figures(tones["time"], tones["output"], tone_mv)
    load, _ = tone_figures(tones["time"], tones["load"], tone_mv)
    return output, load


def compared_tones(transistors, model, tone_mv):
    """Refuse a pair of two-tone runs whose tones do not pass with the same gain."""
    if abs(model[1] - transistors[1]) > TONE_GAIN_BAND_DB:
        raise RecordError(f"two tones of {tone_mv} mV: the model passes each tone at {model[1]:.2f} dB and the "
                          f"transistors at {transistors[1]:.2f} dB, so their IM3 cannot be compared")


def tone_pair(folder, settings, parameters, control_point, tone_mv, tone_control):
    """Two tones through the model and the whole VGA on transistors, at the output and the load nodes."""
    progress(f"records: {settings['SIGNOFF_CORNER']}: two-tone IM3 at {tone_mv} mV per tone, "
             f"{tone_control:.4f} V of control")
    bench.run_model(folder, settings, parameters, control_point, CONTROL_POINTS, tone_mv / 1000, tone_control)
    tones = bench.columns(folder, "model_tones.txt", ["time", "output"])
    model = tone_figures(tones["time"], tones["output"], tone_mv)
    includes = [settings["SIGNOFF_HEADER"], settings["SIGNOFF_NETLIST"], bench.TOP_LEVEL]
    transistors, load = transistor_im3(folder, includes, tone_mv, tone_control)
    compared_tones(transistors, model, tone_mv)
    return {"model": model[0], "transistors": transistors[0], "load": load, "gains": (transistors[1], model[1])}


def rerun_corner(corner, run_folder=RUN):
    """Rerun the whole VGA and the model at the finer control grid, then both with two tones."""
    folder = corner_folder(run_folder, corner).resolve()
    header, cells = folder / "header.spice", folder / "cells.spice"
    spiceinit = Path(run_folder) / "spice" / ".spiceinit"
    for path in (header, cells, spiceinit):
        if not path.is_file():
            raise RecordError(f"{shown(path)} is missing")
    settings = {"SIGNOFF_DIR": str(folder), "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(cells),
                "SIGNOFF_CORNER": corner}
    parameters = read_figures(folder / "model_parameters.txt", bench.PRINTED_UNITS)

    # Give the reruns the simulator settings of the signoff run (ngbehavior=hsa among them),
    # because ngspice reads .spiceinit from its working folder.
    shutil.copyfile(spiceinit, folder / ".spiceinit")

    # sweep the transistors and find the control point
    progress(f"records: {corner}: whole VGA at {CONTROL_POINTS} control points")
    printed = bench.run_deck("model_vga", folder, [header, cells, bench.TOP_LEVEL],
                             {"control_points": CONTROL_POINTS, "below_full_db": bench.BELOW_FULL_DB})
    control_point = bench.scalar(printed, "control_point", "model_vga")
    transistor_gain = bench.scalar(printed, "gain_point", "model_vga")
    transistor_phase = bench.scalar(printed, "phase_point", "model_vga")
    vga_curve = read_table(folder / "vga_curve.txt", ["controls", "gains"])

    # sweep the model at the same points
    progress(f"records: {corner}: model at {CONTROL_POINTS} control points")
    printed = bench.run_model(folder, settings, parameters, control_point, CONTROL_POINTS)
    model_gain = bench.scalar(printed, "gain_point", "model_behaviour")
    model_phase = bench.scalar(printed, "phase_point", "model_behaviour")
    model_curve = read_table(folder / "model_curve.txt", ["controls", "gains"])
    controls = check_grid(vga_curve["controls"])
    difference = gain_difference(controls, vga_curve["gains"], model_curve["controls"], model_curve["gains"])

    # run two tones at full control at each level, and below full at two levels
    full = {level: tone_pair(folder, settings, parameters, control_point, level, fit.FULL_CONTROL)
            for level in TONE_LEVELS_MV}
    below = {level: tone_pair(folder, settings, parameters, control_point, level, control_point)
             for level in BELOW_LEVELS_MV}

    # run the coded VGA at every code, against the model bench's run of the model at each code's DAC output
    progress(f"records: {corner}: coded VGA at every code")
    codes = list(range(bench.CODE_COUNT))
    coded = bench.run_code_transistors(folder, [header, cells], codes)
    model_codes = read_table(folder / "model_code_gain.txt", ["code", "control", "gain"])
    code_gains = bench.code_table(model_codes["code"], model_codes["gain"], "model_code_gain.txt")

    return {"corner": corner, "parameters": parameters, "control_point": control_point,
            "transistor_gain": transistor_gain, "model_gain": model_gain,
            "phase_difference": float(bench.wrapped_degrees(model_phase - transistor_phase)),
            "controls": controls, "transistor_gains": vga_curve["gains"], "model_gains": model_curve["gains"],
            "difference": difference, "largest": largest_difference(controls, difference),
            "im3": {level: run["model"] for level, run in full.items()},
            "transistor_im3": {level: run["transistors"] for level, run in full.items()},
            "load_im3": {level: run["load"] for level, run in full.items()},
            "tone_gain": {level: run["gains"] for level, run in full.items()}, "below": below,
            "code_controls": model_codes["control"], "code_transistor_gains": np.array([coded[code] for code in codes]),
            "code_model_gains": code_gains}


def rerun_safely(corner):
    try:
        return rerun_corner(corner)
    except (RecordError, bench.BenchError, fit.FitError, OSError) as error:
        progress(f"records: {corner}: error: {error}")
        return {"corner": corner, "error": str(error)}


def plot_gain(records, path):
    figure, (gain_axes, difference_axes) = plt.subplots(
        2, 1, figsize=(6.4, 6.4), dpi=100, sharex=True, gridspec_kw={"height_ratios": [3, 2]})
    top, largest = GAIN_FLOOR_DB, GAIN_BAND_DB

    # draw each corner, the model dashed over the transistors
    for record in records:
        shade = colour(record["corner"])
        controls, difference = record["controls"], record["difference"]
        above_null = controls > 0
        error = record["model_gain"] - record["transistor_gain"]
        gain_axes.plot(controls, record["transistor_gains"], color=shade, linestyle="-", linewidth=1.2)
        gain_axes.plot(controls, record["model_gains"], color=shade, linestyle="--", linewidth=1.2)
        difference_axes.plot(controls[above_null], difference[above_null], color=shade, linewidth=1.2)
        for axes in (gain_axes, difference_axes):
            axes.axvline(record["control_point"], color=shade, linestyle=":", linewidth=0.8)
        difference_axes.plot(record["control_point"], error, marker="o", markersize=4, color=shade)
        top = max(top, np.max(record["transistor_gains"]), np.max(record["model_gains"]))
        largest = max(largest, np.max(np.abs(difference[above_null])), abs(error))

    # label the corners and line styles once
    handles = [Line2D([], [], color=colour(record["corner"]), label=record["corner"]) for record in records]
    handles += [Line2D([], [], color="black", linestyle="-", label="transistors"),
                Line2D([], [], color="black", linestyle="--", label="model"),
                Line2D([], [], color="black", linestyle=":", marker="o", markersize=4,
                       label=f"{bench.BELOW_FULL_DB} dB below full")]
    gain_axes.legend(handles=handles, loc="lower right", fontsize=7, ncol=2)
    gain_axes.set_ylim(GAIN_FLOOR_DB, top + 3)
    gain_axes.set_ylabel("gain at 100 MHz (dB)")
    gain_axes.set_title("COEVA gain against control, transistors (all cells extracted) and model", fontsize=9)
    gain_axes.grid(True, alpha=0.4)

    # shade the allowed band around zero error
    difference_axes.axhspan(-GAIN_BAND_DB, GAIN_BAND_DB, color="0.88", zorder=0)
    difference_axes.legend(handles=[Patch(color="0.88", label=f"±{GAIN_BAND_DB} dB band")], loc="lower right",
                           fontsize=7)
    difference_axes.text(0.99, 0.96, "0 V null left out", transform=difference_axes.transAxes,
                         ha="right", va="top", fontsize=7)
    difference_axes.set_ylim(-1.15 * largest, 1.15 * largest)
    difference_axes.set_xlim(0, 0.6)
    difference_axes.set_xlabel("control_p - control_n (V)")
    difference_axes.set_ylabel("model - transistors (dB)")
    difference_axes.grid(True, alpha=0.4)
    save_figure(figure, path)


def plot_im3(records, path):
    figure, axes = plt.subplots(figsize=(6.4, 4.2), dpi=100)

    # draw each corner, the model dashed over the transistors
    for record in records:
        shade = colour(record["corner"])
        axes.plot(TONE_LEVELS_MV, [record["transistor_im3"][level] for level in TONE_LEVELS_MV], color=shade,
                  marker="o", markersize=3, linewidth=1.2, linestyle="-")
        axes.plot(TONE_LEVELS_MV, [record["im3"][level] for level in TONE_LEVELS_MV], color=shade,
                  marker="x", markersize=3, linewidth=1.2, linestyle="--")
    handles = [Line2D([], [], color=colour(record["corner"]), label=record["corner"]) for record in records]
    handles += [Line2D([], [], color="black", linestyle="-", marker="o", markersize=3, label="transistors"),
                Line2D([], [], color="black", linestyle="--", marker="x", markersize=3, label="model"),
                Line2D([], [], color="black", linestyle="--", linewidth=0.8, label=f"{IM3_LINE_DBC} dBc"),
                Line2D([], [], color="0.4", linestyle=":", linewidth=0.8, label=f"{IM3_MARK_MV} mV per tone")]
    axes.axhline(IM3_LINE_DBC, color="black", linestyle="--", linewidth=0.8)
    axes.axvline(IM3_MARK_MV, color="0.4", linestyle=":", linewidth=0.8)
    axes.set_xscale("log")
    axes.set_xticks(TONE_LEVELS_MV)
    axes.set_xticklabels([str(level) for level in TONE_LEVELS_MV])
    axes.xaxis.set_minor_formatter(NullFormatter())
    axes.set_xlabel("tone level, peak differential per tone (mV)")
    axes.set_ylabel("IM3 at the output (dBc)")
    axes.set_title("COEVA two-tone IM3 at full control, 95 and 105 MHz, all cells extracted, and model", fontsize=9)
    axes.legend(handles=handles, fontsize=7, loc="lower right", ncol=2)
    axes.grid(True, alpha=0.4)
    save_figure(figure, path)


def records_text(records, failures, figures, made):
    done = {record["corner"]: record for record in records}
    failed = [corner for corner in CORNERS if corner not in done]
    text = ["COEVA behavioural model against the transistors", "", made, "",
            "The model bench of signoff/coeva.toml fits the behavioural model from the block runs at each corner "
            f"and holds it to the whole VGA at the control setting {bench.BELOW_FULL_DB} dB below full gain. "
            "This record repeats that comparison over the whole control range. `signoff sim` ran the model bench "
            f"at {', '.join(CORNERS)} into {shown(RUN)}/. In each corner's run folder, "
            f"benches/model_vga.sp and benches/model_behaviour.sp were then run again at {CONTROL_POINTS} control "
            "points (0 to 0.6 V in 10 mV steps), with that corner's models, netlists and fitted parameters. "
            "Gain is taken at 100 MHz from the differential source EMF (100 ohm per side) to the differential "
            "output across the 0.5 pF loads.", "",
            "At full control, benches/model_behaviour.sp (the model) and benches/two_tone.sp (the transistors) "
            f"were then run with two tones at 95 and 105 MHz, at {', '.join(str(level) for level in TONE_LEVELS_MV)} "
            "mV peak differential per tone. The transistor runs last 250 ns, the model runs 400 ns, and the last "
            "200 ns of each, on its 10 ps grid, gives the IM3 (the larger product at 85 or 115 MHz over the weaker "
            "tone). The transistor runs also give the IM3 at the load nodes, ahead of the followers. At most "
            f"{SIMULATIONS_AT_ONCE} simulations ran at once. A level at which the model and the transistors pass "
            f"the tones with gains more than {TONE_GAIN_BAND_DB} dB apart fails its corner. The same two decks "
            f"were run at {' and '.join(str(level) for level in BELOW_LEVELS_MV)} mV per tone with the control at "
            f"the control point {bench.BELOW_FULL_DB} dB below full gain.", "",
            "For the gain-code mode, the model bench ran the DAC's block deck (benches/dac.sp) and the model at "
            "each code's differential DAC output (benches/model_code_behaviour.sp). benches/model_code.sp, the code "
            "bench's circuit, then ran coeva_coded on transistors at every code in the same run folder. Code 0 is "
            "the null and is listed in the table of codes, but left out of the largest difference. The "
            f"model_code_gain row allows at most {GAIN_BAND_DB} dB at codes "
            f"{', '.join(str(code) for code in bench.HELD_CODES)}.", "",
            f"Transistor figures come from {TRANSISTORS}. Model figures come from {MODEL}. "
            f"The model_gain row allows at most {GAIN_BAND_DB} dB of gain error at the control point, and the "
            f"im3_stretch row at most {IM3_LINE_DBC} dBc with {IM3_MARK_MV} mV per tone.", "",
            "The model's null is exact and is floored at -180 dB, while the transistors' null is set by the small "
            "asymmetry of the extracted cells. The 0 V point is therefore left out of the largest difference and of "
            "the lower panel of the gain figure, and is listed on its own.", ""]
    text += ["Every corner was rerun and both figures were made." if not failures
             else "Some steps failed. They are listed under Failures.", ""]

    # summary at the control point
    def point_row(record):
        error = record["model_gain"] - record["transistor_gain"]
        return [f"{record['control_point']:.4f}", f"{record['transistor_gain']:.4f}", f"{record['model_gain']:.4f}",
                f"{error:+.4f}", f"{abs(error):.4f}", f"{record['phase_difference']:+.2f}"]

    text += section(f"Gain at the control point {bench.BELOW_FULL_DB} dB below full",
                    ["corner", "control (V)", "transistors (dB)", "model (dB)", "model - transistors (dB)",
                     "gain error (dB)", "phase, model - transistors (deg)"], corner_rows(done, point_row, 6), left=True)

    # largest difference over the curve
    def curve_row(record):
        where, value = record["largest"]
        return [f"{value:+.4f}", f"{where:.2f}", "within" if abs(value) <= GAIN_BAND_DB else "missed",
                f"{record['transistor_gains'][0]:.2f}", f"{record['model_gains'][0]:.2f}"]

    text += section("Largest model minus transistor gain, 10 mV to 0.6 V, and the null at 0 V",
                    ["corner", "largest (dB)", "at control (V)", f"aim (within {GAIN_BAND_DB} dB)",
                     "0 V, transistors (dB)", "0 V, model (dB)"], corner_rows(done, curve_row, 5), left=True)

    # IM3 at the mark level, model against transistors
    def im3_row(record):
        model, transistor = record["im3"][IM3_MARK_MV], record["transistor_im3"][IM3_MARK_MV]
        return [f"{transistor:.2f}", f"{record['load_im3'][IM3_MARK_MV]:.2f}", f"{model:.2f}",
                f"{model - transistor:+.2f}", "within" if abs(model - transistor) <= IM3_BAND_DB else "missed"]

    header = ["corner", "transistors (dBc)", "transistors, load nodes (dBc)", "model (dBc)",
              "model - transistors (dB)", "aim"]
    text += section(f"IM3 at full control with {IM3_MARK_MV} mV per tone, model against transistors "
                    f"(aim: within {IM3_BAND_DB} dB)", header, corner_rows(done, im3_row, 5), left=True)

    # IM3 against tone level for each source, then the weaker tone's gain
    def level_rows(cell):
        return [[f"{level}"] + [cell(done[corner], level) if corner in done else "failed" for corner in CORNERS]
                for level in TONE_LEVELS_MV]

    header = ["tone level (mV peak differential)", *CORNERS]
    for title, key in (("transistors, at the output", "transistor_im3"),
                       ("transistors, at the load nodes", "load_im3"), ("model", "im3")):
        text += section(f"IM3 of the {title}, full control, tones at 95 and 105 MHz, in dBc", header,
                        level_rows(lambda record, level: f"{record[key][level]:.2f}"), left=True)
    text += section("Gain of the weaker tone in the two-tone runs, transistors / model, in dB", header,
                    level_rows(lambda record, level: " / ".join(f"{gain:.2f}" for gain in record["tone_gain"][level])),
                    left=True)

    # IM3 below full gain, model against transistors
    rows = []
    for corner, level in [(corner, level) for corner in CORNERS for level in BELOW_LEVELS_MV]:
        if corner not in done:
            rows.append([corner, f"{level}"] + ["failed"] * 7)
            continue
        run = done[corner]["below"][level]
        gap = run["model"] - run["transistors"]
        aim = ("within" if abs(gap) <= IM3_BAND_DB else "missed") if level == IM3_MARK_MV else "-"
        rows.append([corner, f"{level}", f"{done[corner]['control_point']:.4f}", f"{run['transistors']:.2f}",
                     f"{run['load']:.2f}", f"{run['model']:.2f}", f"{gap:+.2f}",
                     " / ".join(f"{gain:.2f}" for gain in run["gains"]), aim])
    header = ["corner", "tone level (mV)", "control (V)", "transistors (dBc)", "transistors, load nodes (dBc)",
              "model (dBc)", "model - transistors (dB)", "weaker tone, transistors / model (dB)", "aim"]
    text += section(f"IM3 at the control point {bench.BELOW_FULL_DB} dB below full gain, model against transistors "
                    f"(aim: within {IM3_BAND_DB} dB at {IM3_MARK_MV} mV per tone)", header, rows, left=True)

    # model against the coded VGA at every code
    def code_row(record):
        difference = record["code_model_gains"][1:] - record["code_transistor_gains"][1:]
        worst = int(np.argmax(np.abs(difference)))
        return [f"{difference[worst]:+.4f}", f"{worst + 1}",
                *[f"{difference[code - 1]:+.4f}" for code in bench.HELD_CODES],
                "within" if abs(difference[worst]) <= GAIN_BAND_DB else "missed"]

    header = ["corner", "largest (dB)", "at code", *[f"code {code} (dB)" for code in bench.HELD_CODES],
              f"aim (within {GAIN_BAND_DB} dB)"]
    text += section("Model minus transistor gain in the gain-code mode, codes 1 to the top", header,
                    corner_rows(done, code_row, 6), left=True)
    def code_cell(record, code):
        transistors = record["code_transistor_gains"][code]
        return (f"{1e3 * record['code_controls'][code]:.3f} mV {transistors:.3f} "
                f"{record['code_model_gains'][code] - transistors:+.4f}")

    rows = [[f"{code}"] + [code_cell(done[corner], code) if corner in done else "failed" for corner in CORNERS]
            for code in range(bench.CODE_COUNT)]
    text += section("DAC control, transistor gain and model minus transistors at each code, in dB",
                    ["code", *CORNERS], rows, left=True)

    # figures and failures
    text += ["Figures", ""]
    names = {GAIN_FIGURE: "gain against control", IM3_FIGURE: "IM3 against tone level, transistors and model"}
    for path, reason in figures.items():
        label = f"{shown(path)} ({names[path]})"
        if reason:
            text.append(f"  {label}: not made, {reason}")
        elif failed:
            text.append(f"  {label}: made without {', '.join(failed)}, which failed")
        else:
            text.append(f"  {label}: made with every corner")
    text += ["", "Failures", ""]
    text += ["  " + failure.replace("\n", "\n    ") for failure in failures] or ["  None."]
    text.append("")

    # fitted parameters and gain curves of every corner
    rows = [[printed] + [f"{done[corner]['parameters'][name] * scale:.6g}" if corner in done else "failed"
                         for corner in CORNERS] for name, (printed, scale) in bench.PRINTED_UNITS.items()]
    text += section("Fitted model parameters, as the model bench wrote them, in the units of their names",
                    ["parameter", *CORNERS], rows, left=True)
    header = ["control (V)", "transistors (dB)", "model (dB)", "model - transistors (dB)"]
    for record in [done[corner] for corner in CORNERS if corner in done]:
        rows = [[f"{control:.2f}", f"{transistor:.4f}", f"{model:.4f}", f"{difference:+.4f}"]
                for control, transistor, model, difference
                in zip(record["controls"], record["transistor_gains"], record["model_gains"], record["difference"])]
        text += section(f"Gain at 100 MHz against control, {record['corner']}", header, rows, left=True)
    return "\n".join(text)


def main():
    started = time.monotonic()
    failures, records = [], []

    # run the model bench at every corner
    command = ["signoff", "sim", "signoff/coeva.toml", "model", "--corner", ",".join(CORNERS),
               "-j", str(SIMULATIONS_AT_ONCE), "--out", shown(RUN)]
    try:
        run_signoff(command, RECORDS, RUN, CORNERS)
    except (RecordError, OSError) as error:
        failures.append(f"signoff sim: {error}")
    else:
        with ThreadPoolExecutor(max_workers=SIMULATIONS_AT_ONCE) as pool:
            results = list(pool.map(rerun_safely, CORNERS))
        records = [result for result in results if "error" not in result]
        failures += [f"{result['corner']}: {result['error']}" for result in results if "error" in result]

    # draw the figures from the corners that were rerun
    figures = {path: make_figure(plotter, records, path, "records")
               for path, plotter in ((GAIN_FIGURE, plot_gain), (IM3_FIGURE, plot_im3))}
    failures += [f"{shown(path)}: not made, {reason}" for path, reason in figures.items() if reason]

    # write the records
    text = records_text(records, failures, figures, made_by(COMMAND, "tools/model_records.py", started))
    RECORDS_TEXT.write_text(text + "\n")
    progress(f"records: wrote {shown(RECORDS_TEXT)}")
    if failures:
        progress("records: failed: " + "; ".join(failure.splitlines()[0] for failure in failures))
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
