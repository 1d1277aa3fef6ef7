#!/usr/bin/env python3
"""Gain-code DAC taps"""

import argparse
import math
import sys
from collections import namedtuple
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import brentq

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from measure.common import progress
from tools.records import CORNERS, RecordError, Runs, bench_entry, figures_in, read_table, section, shown, table

TOP_CODE = 33
TOP_TAP_V = 0.5
STEP_DB = 1.0
STEP_TOLERANCE_DB = 0.5
DEPTHS_DB = (20, 30)

WIDTH_UM = 2.85
LENGTH_OFFSET_UM = 0.247
LENGTH_GRID_UM = 0.01
MULT_MAX = 32

# Keep every copy at least this long, because the head's temperature coefficient differs from the
# body's, and a head-dominated segment would not scale with the tracking resistor across corners.
LENGTH_MIN_UM = 2.0
CALIBRATION_CURRENT_A = 10e-6

NAME = "coeva_dac_taps"
FOLDER = ROOT / "build" / "dac_taps"
INPUTS = ROOT / "doc" / "dac_taps"
RESULT = ROOT / "doc" / "dac_taps.txt"
FULL_COMMAND = "make dac-taps"
TABLE_COMMAND = "make dac-taps-table"

RESISTOR_COLUMNS = ("lengths", "schematic", "extracted")
GAIN_LAW_FIGURES = ["gain_law_points", "gain_law_rising", "gain_law_full_db", "gain_law_lowest_db",
                    "gain_law_null_db", "gain_law_top_v"]
DAC_FIGURES = [f"dac_code_{code}_mv" for code in range(TOP_CODE + 1)] + ["dac_string_ua"]
JOBS = ([("gain_law", corner, ["gain_law.txt"], GAIN_LAW_FIGURES) for corner in CORNERS]
        + [("dac", corner, ["dac_output.txt"], DAC_FIGURES) for corner in CORNERS]
        + [("resistor_law", "tt", ["resistor_law.txt"], ["resistor_law_lengths"])])

# records of the gain-code DAC taps, kept out of the rows
BENCHES = bench_entry("gain_law", "benches/gain_law.sp") + bench_entry("resistor_law", "benches/resistor_law.sp")


def read_made_by(path):
    try:
        first = Path(path).read_text().splitlines()[0]
    except FileNotFoundError:
        raise RecordError(f"{shown(path)}: no such file") from None
    except (OSError, IndexError, UnicodeDecodeError):
        raise RecordError(f"{shown(path)}: no first line") from None
    if not first.startswith("* Made by "):
        raise RecordError(f"{path}, line 1: '{first[:60]}' does not say which command made the file")
    return first[2:]


def read_gain_law(path):
    """Controls and gains above the null, which must both rise at every point."""
    columns = read_table(path, ["controls", "gains"])
    controls, gains = columns["controls"], columns["gains"]
    if controls[0] != 0:
        raise RecordError(f"{path}: the first point is at {controls[0]:.4g} V, not the null at 0 V")
    if np.any(np.diff(controls) <= 0):
        raise RecordError(f"{path}: the control does not rise")
    falling = np.flatnonzero(np.diff(gains[1:]) <= 0)
    if falling.size:
        index = falling[0] + 1
        raise RecordError(f"{path}: the gain does not rise from {controls[index]:.4g} V to {controls[index + 1]:.4g} V, "
                          "so the curve is not monotonic")
    return controls[1:], gains[1:], float(gains[0])


def read_dac_output(path):
    """Differential output in volts for each code, and the string current in uA from the second line."""
    columns = read_table(path, ["code", "differential", "common_mode"])
    codes = columns["code"]
    if sorted(codes.tolist()) != list(range(TOP_CODE + 1)):
        raise RecordError(f"{path}: the codes are not exactly 0 to {TOP_CODE}")
    output = {int(code): float(value) for code, value in zip(codes, columns["differential"])}

    second = (Path(path).read_text().splitlines() + ["", ""])[1]
    current = figures_in(second.lstrip("*")).get("dac_string_ua", math.nan)
    if not current > 0:
        raise RecordError(f"{path}, line 2: '{second[:60]}' is not '* dac_string_ua = number'")
    return output, current


class GainLaw:
    """Gain in dB against control, monotone cubic in the log of the control."""

    def __init__(self, controls, gains):
        self.controls = np.asarray(controls, dtype=float)
        self.gains = np.asarray(gains, dtype=float)
        self.curve = PchipInterpolator(np.log(self.controls), self.gains)

    def __call__(self, control):
        control = np.asarray(control, dtype=float)
        low, high = self.controls[0], self.controls[-1]
        if np.any(control < low * (1 - 1e-9)) or np.any(control > high * (1 + 1e-9)):
            raise RecordError(f"a control of {np.min(control):.4g} to {np.max(control):.4g} V is outside "
                              f"the gain law's {low:.4g} to {high:.4g} V")
        return self.curve(np.log(np.clip(control, low, high)))

    def control_at(self, gain):
        if not self.gains[0] <= gain <= self.gains[-1]:
            raise RecordError(f"{gain:.3f} dB is outside the gain law's {self.gains[0]:.3f} to {self.gains[-1]:.3f} dB")
        return math.exp(brentq(lambda log_control: float(self.curve(log_control)) - gain,
                               math.log(self.controls[0]), math.log(self.controls[-1]), xtol=1e-12))


def corner_scales(outputs):
    """Least-squares ratio of each corner's DAC output to tt's, over codes 1 to the top."""
    if "tt" not in outputs:
        raise RecordError("no DAC output at tt, which the scales are taken against")
    codes = range(1, TOP_CODE + 1)
    typical = np.array([outputs["tt"][code] for code in codes])
    return {corner: float(np.dot([output[code] for code in codes], typical) / np.dot(typical, typical))
            for corner, output in outputs.items()}


def mean_gain(laws, scales, tap):
    return float(np.mean([laws[corner](scales[corner] * tap) for corner in laws]))


def fit_taps(laws, scales):
    """Taps at tt, codes 1 to the top, for which the mean gain over the corners rises by one step per code."""
    lowest = max(law.controls[0] / scales[corner] for corner, law in laws.items())
    top_gain = mean_gain(laws, scales, TOP_TAP_V)
    taps = {TOP_CODE: TOP_TAP_V}
    for code in range(TOP_CODE - 1, 0, -1):
        target = top_gain - STEP_DB * (TOP_CODE - code)
        if mean_gain(laws, scales, lowest) > target:
            raise RecordError(f"code {code} needs a tap below {lowest * 1e3:.3f} mV, the lowest that the gain law "
                              "covers at every corner")
        taps[code] = brentq(lambda tap: mean_gain(laws, scales, tap) - target, lowest, taps[code + 1], xtol=1e-12)
    return np.array([taps[code] for code in range(1, TOP_CODE + 1)])


def corner_gains(laws, scales, taps):
    return {corner: np.asarray(law(scales[corner] * np.asarray(taps))) for corner, law in laws.items()}


def corner_steps(gains):
    """Step from code k - 1 to code k, for codes 2 to the top."""
    return {corner: np.diff(values) for corner, values in gains.items()}


def worst_step(steps):
    """Corner, code and size of the step farthest from one step."""
    every = [(corner, index + 2, float(step)) for corner in sorted(steps, key=(CORNERS + sorted(steps)).index)
             for index, step in enumerate(steps[corner])]
    return max(every, key=lambda entry: abs(entry[2] - STEP_DB))


ResistanceLaw = namedtuple("ResistanceLaw", ["head", "body"])


def fit_resistance_law(lengths, resistances):
    body, head = np.polyfit(np.asarray(lengths) + LENGTH_OFFSET_UM, resistances, 1)
    return ResistanceLaw(float(head), float(body))


def resistance(law, length, mult):
    return (law.head + law.body * (length + LENGTH_OFFSET_UM)) / mult


def resistor_form(law, target):
    """Length on the grid and the fewest parallel copies that keep every copy at least the shortest length."""
    for mult in range(1, MULT_MAX + 1):
        length = (target * mult - law.head) / law.body - LENGTH_OFFSET_UM
        if length >= LENGTH_MIN_UM:
            return round(round(length / LENGTH_GRID_UM) * LENGTH_GRID_UM, 6), mult
    raise RecordError(f"{target:.1f} ohm needs more than {MULT_MAX} copies of {LENGTH_MIN_UM} um")


def segment_resistances(taps, current):
    """Resistance per side between taps k - 1 and k, half the differential step over the string current."""
    return np.diff(np.concatenate([[0.0], np.asarray(taps)])) / 2 / current


def built_taps(resistances, current):
    return 2 * current * np.cumsum(resistances)


def calculate(laws, outputs, current, resistor_law):
    scales = corner_scales(outputs)
    taps = fit_taps(laws, scales)
    gains = corner_gains(laws, scales, taps)
    segments = segment_resistances(taps, current)
    forms = [resistor_form(resistor_law, target) for target in segments]
    built = [resistance(resistor_law, length, mult) for length, mult in forms]
    built_gains = corner_gains(laws, scales, built_taps(built, current))

    # predict the DAC as it stands from each corner's own output, with no scale
    present_gains = {corner: np.asarray(law([outputs[corner][code] for code in range(1, TOP_CODE + 1)]))
                     for corner, law in laws.items()}

    return {"scales": scales, "taps": taps, "gains": gains, "steps": corner_steps(gains),
            "mean": [mean_gain(laws, scales, tap) for tap in taps], "segments": segments, "forms": forms,
            "built": built, "built_steps": corner_steps(built_gains), "present_steps": corner_steps(present_gains)}


def inputs_section(laws, nulls, outputs, scales, currents, sources):
    lines = ["Inputs", "",
             "Each corner's gain law comes from benches/gain_law.sp (the whole VGA at 100 MHz, control at 0.9 V",
             "common mode) and its DAC output from the DAC's block run (benches/dac.sp). The full gain is at",
             "0.6 V of control, and the -20 dB and -30 dB columns give the control at which the gain is that far",
             "below full. The scale is the least-squares ratio of the corner's DAC output to tt's over codes 1",
             f"to {TOP_CODE}, and the departure is the largest difference between one code's ratio and the scale.", ""]
    rows = []
    for corner in CORNERS:
        law = laws[corner]
        ratios = [outputs[corner][code] / outputs["tt"][code] for code in range(1, TOP_CODE + 1)]
        departure = max(abs(ratio / scales[corner] - 1) for ratio in ratios)
        rows.append([corner, f"{law.gains[-1]:.3f}", f"{nulls[corner]:.1f}"]
                    + [f"{law.control_at(law.gains[-1] - depth) * 1e3:.2f}" for depth in DEPTHS_DB]
                    + [f"{scales[corner]:.4f}", f"{100 * departure:.2f}", f"{currents[corner]:.2f}"])
    lines += table(["corner", "full (dB)", "null (dB)"] + [f"-{depth} dB (mV)" for depth in DEPTHS_DB]
                   + ["scale", "departure (%)", "string (uA)"], rows)
    lines += ["", "The inputs were made as follows:", ""]
    lines += [f"  {shown(path)}: {source}" for path, source in sources]
    return lines + [""]


def agreement(difference):
    return "to better than 0.001 %" if difference < 1e-5 else f"within {100 * difference:.3f} %"


def resistor_section(law, lengths, schematic, extracted):
    fitted = [resistance(law, length, 1) for length in lengths]
    worst = max(abs(value / model - 1) for value, model in zip(fitted, schematic))
    extracted_worst = max(abs(value / model - 1) for value, model in zip(extracted, schematic))
    prose = [f"One sky130_fd_pr__res_high_po of W = {WIDTH_UM} um at each length, and the same length in the",
             "extracted form (sky130_fd_pr__res_high_po_2p85), carries "
             f"{CALIBRATION_CURRENT_A * 1e6:.0f} uA at tt. A straight line through",
             f"the schematic form gives R = {law.head:.2f} ohm + {law.body:.3f} ohm/um x (L + {LENGTH_OFFSET_UM} um), "
             f"{agreement(worst)} at", f"every point. The extracted form matches the schematic form "
             f"{agreement(extracted_worst)}.", ""]
    rows = [[f"{length:g}", f"{value:.2f}", f"{other:.2f}", f"{model:.2f}"]
            for length, value, other, model in zip(lengths, schematic, extracted, fitted)]
    return section("Resistance law at tt", ["L (um)", "schematic (ohm)", "extracted (ohm)", "line (ohm)"], rows,
                   prose=prose)


def tap_section(result, outputs):
    prose = [f"The taps are differential voltages at tt. Code {TOP_CODE} is held at {TOP_TAP_V} V, and the mean gain",
             f"over the five corners falls by exactly {STEP_DB} dB per code below it. Code 0 is the centre tap.",
             "The DAC column is the output of the DAC's own block run at tt.", ""]
    rows = [[code, f"{tap * 1e3:.3f}", f"{outputs['tt'][code] * 1e3:.3f}", f"{mean:.3f}"]
            + [f"{result['gains'][corner][code - 1]:.3f}" for corner in CORNERS]
            for code, tap, mean in zip(range(1, TOP_CODE + 1), result["taps"], result["mean"])]
    header = ["code", "tap (mV)", "DAC (mV)", "mean (dB)"] + [f"{corner} (dB)" for corner in CORNERS]
    return section("Tap table", header, rows, prose=prose)


def segment_section(result, current):
    lines = ["Segment table", "",
             "Segment k lies between taps k - 1 and k on each side of the centre, at the string current of",
             f"{current * 1e6:.3f} uA at tt. Every resistor is res_high_po of W = {WIDTH_UM} um, with mult copies in",
             f"parallel so that no copy is shorter than {LENGTH_MIN_UM} um, and L on a {LENGTH_GRID_UM} um grid. The "
             "built column is", "the resistance law above at that L and mult.", ""]
    rows = [[code, f"{target:.2f}", f"{length:.2f}", mult, f"{built:.2f}", f"{100 * (built / target - 1):+.3f}"]
            for code, target, (length, mult), built
            in zip(range(1, TOP_CODE + 1), result["segments"], result["forms"], result["built"])]
    lines += table(["segment", "R (ohm)", "L (um)", "mult", "built (ohm)", "error (%)"], rows)
    total = sum(result["built"])
    lines += ["", f"The segments add up to {total:.1f} ohm per side, or {2 * total:.1f} ohm from tap -{TOP_CODE} "
              f"to tap +{TOP_CODE}."]
    return lines + [""]


def step_section(result):
    lines = ["Predicted steps", "",
             f"Each step is the gain at code k minus the gain at code k - 1 at one corner, for codes 2 to {TOP_CODE},",
             f"with every tap scaled by the corner's scale. The aim is {STEP_DB} +/- {STEP_TOLERANCE_DB} dB at every "
             "corner.", ""]
    rows = [[code] + [f"{result['steps'][corner][code - 2]:.3f}" for corner in CORNERS]
            for code in range(2, TOP_CODE + 1)]
    lines += table(["code"] + CORNERS, rows)
    lines += ["", "The summary gives each corner's steps on the fitted taps, the worst on the built resistors, and the",
              "worst on the DAC as it stands, read from that corner's own DAC output without a scale:", ""]
    rows = []
    for corner in CORNERS:
        steps, gains = result["steps"][corner], result["gains"][corner]
        worst = worst_step({corner: steps})
        present = worst_step({corner: result["present_steps"][corner]})
        rows.append([corner, f"{steps.min():.3f}", f"{steps.max():.3f}", f"{worst[2]:.3f} at {worst[1]}",
                     f"{worst_step({corner: result['built_steps'][corner]})[2]:.3f}",
                     f"{present[2]:.3f} at {present[1]}", f"{gains[-1] - gains[0]:.2f}", f"{gains[-1]:.2f}"])
    lines += table(["corner", "smallest", "largest", "worst at code", "worst built", "worst now",
                    "range 1 to top (dB)", f"code {TOP_CODE} (dB)"], rows)
    corner, code, step = worst_step(result["steps"])
    verdict = "within" if abs(step - STEP_DB) <= STEP_TOLERANCE_DB else "outside"
    lines += ["", f"The worst step is {step:.3f} dB, from code {code - 1} to code {code} at {corner}, {verdict} the aim "
              f"({worst_step(result['built_steps'])[2]:.3f} dB on the built resistors)."]
    return lines + [""]


def read_inputs(folder):
    laws, nulls, outputs, currents = {}, {}, {}, {}
    for corner in CORNERS:
        controls, gains, nulls[corner] = read_gain_law(folder / f"gain_law_{corner}.txt")
        laws[corner] = GainLaw(controls, gains)
        outputs[corner], currents[corner] = read_dac_output(folder / f"dac_output_{corner}.txt")
    resistors = read_table(folder / "resistor_law_tt.txt", RESISTOR_COLUMNS)
    paths = [folder / f"{kind}_{corner}.txt" for kind in ("gain_law", "dac_output") for corner in CORNERS]
    sources = [(path, read_made_by(path)) for path in paths + [folder / "resistor_law_tt.txt"]]
    return laws, nulls, outputs, currents, [resistors[name] for name in RESISTOR_COLUMNS], sources


def record(folder, command):
    laws, nulls, outputs, currents, (lengths, schematic, extracted), sources = read_inputs(folder)
    law = fit_resistance_law(lengths, schematic)
    result = calculate(laws, outputs, currents["tt"] * 1e-6, law)
    text = ["# COEVA gain-code DAC taps",
            f"# Generated by `{command}` with tools/dac_taps.py from the inputs in doc/dac_taps/."]
    if command == TABLE_COMMAND:
        text.append(f"# Those inputs were written by `{FULL_COMMAND}`, which then ran the same calculation.")
    text += ["# The DAC schematic is not written by the script. Its resistor values are typed in from the",
             "# segment table below.", ""]
    text += (inputs_section(laws, nulls, outputs, result["scales"], currents, sources)
             + resistor_section(law, lengths, schematic, extracted) + tap_section(result, outputs)
             + segment_section(result, currents["tt"] * 1e-6) + step_section(result))
    return "\n".join(text).rstrip() + "\n", result


def check_run(bench, corner, result):
    figures = result["figures"]
    if bench == "gain_law" and figures["gain_law_rising"] != figures["gain_law_points"] - 1:
        raise RecordError(f"the gain law at {corner} rises at {figures['gain_law_rising']:.0f} of "
                          f"{figures['gain_law_points'] - 1:.0f} points")


def simulate_inputs():
    runs = Runs(NAME, FOLDER, "dac_taps", check=check_run)
    results, failures = runs.run(BENCHES, JOBS)
    if failures:
        raise RecordError(f"{len(failures)} runs failed, and no input was written")

    # copy each run's table with the command and netlist that made it
    INPUTS.mkdir(parents=True, exist_ok=True)
    for bench, corner, (name,), _ in JOBS:
        result = results[(bench, corner)]
        made = f"`{FULL_COMMAND}`: signoff sim {shown(runs.config)} {bench} --corner {corner}, on {result['netlist']}"
        notes = [f"dac_string_ua = {result['figures']['dac_string_ua']:.6g}"] if bench == "dac" else []
        target = INPUTS / name.replace(".txt", f"_{corner}.txt")
        target.write_text("".join(f"* {line}\n" for line in [f"Made by {made}", *notes])
                          + (result["folder"] / name).read_text())
        progress(f"dac_taps: wrote {shown(target)}")


def main():
    parser = argparse.ArgumentParser(description="Fit the gain-code DAC's taps to the gain law at five corners.")
    parser.add_argument("--inputs-only", action="store_true",
                        help="calculate from the committed inputs in doc/dac_taps/ without simulating")
    arguments = parser.parse_args()
    try:
        if not arguments.inputs_only:
            simulate_inputs()
        progress("dac_taps: fitting the taps")
        text, result = record(INPUTS, TABLE_COMMAND if arguments.inputs_only else FULL_COMMAND)
    except RecordError as error:
        progress(f"dac_taps: error: {error}")
        return 1
    RESULT.write_text(text)
    print(text, end="")
    corner, code, step = worst_step(result["steps"])
    progress(f"dac_taps: wrote {shown(RESULT)}, worst step {step:.3f} dB at {corner} code {code}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
