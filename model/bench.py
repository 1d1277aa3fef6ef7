"""Model bench: block runs, fit, model against the whole VGA and the coded VGA"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from measure.common import MeasureError, progress, read_columns
from model import fit

ROOT = Path(__file__).resolve().parent.parent
OSDI = ROOT / "build" / "model" / "coeva.osdi"
TOP_LEVEL = ROOT / "cells" / "coeva.spice"
CODED_TOP_LEVEL = ROOT / "cells" / "coeva_coded.spice"
IREF = 20e-6
LOW_TONE, HIGH_TONE = 95e6, 105e6
TONE_GRID = 5e6
TONE = 0.05
BELOW_FULL_DB = 10
CONTROL_POINTS = 25
DRIVE_POINTS = 81
CODE_COUNT = 34
HELD_CODES = (1, 13, CODE_COUNT - 1)
UNBALANCE_INPUT = 0.2
COMMON_DRIVE = 0.3
COMMON_FREQUENCY = 100e6

PRINTED = re.compile(r"^(?:\w+\.)?(\w+) = (\S+)$")
# An OSDI model card with a parameter that the compiled model lacks only warns, so a
# stale build/model/coeva.osdi would run with defaults in its place. Refuse it.
NGSPICE_ERROR = re.compile(r"^\s*(Error|ERROR)\b|simulation\(s\) aborted|doAnalyses: |unrecognized parameter")


class BenchError(Exception):
    """A simulation, or a fit from it, that failed."""


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not set: {', '.join(missing)}")
    return {name: os.environ[name] for name in names}


def write_deck(bench, folder, includes, parameters):
    """Copy a deck from benches/ into the run folder, with the run's netlists and parameters."""
    template = (ROOT / "benches" / f"{bench}.sp").read_text().splitlines()
    lines = [template[0]]
    lines += [f".include {path}" for path in includes]
    lines += [f".param {name}={value:.9g}" for name, value in parameters.items()]
    lines += template[1:]
    deck = folder / f"{bench}.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def run_deck(bench, folder, includes, parameters=None):
    """Run one deck with ngspice in the run folder and return what it printed.

    ngspice takes its settings (compatibility mode, threads) from the .spiceinit that
    signoff provides, so a run outside signoff needs a copy of it in the folder.
    """
    deck = write_deck(bench, folder, includes, parameters or {})
    log = folder / f"{bench}.log"
    progress(f"model: running {bench}")
    with log.open("w") as handle:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT).returncode
    text = log.read_text(errors="replace")
    errors = [line for line in text.splitlines() if NGSPICE_ERROR.search(line)]
    if status != 0 or errors:
        shown = "; ".join(errors[:3]) or f"exit code {status}"
        raise BenchError(f"{bench}: ngspice failed ({shown}), see {log}")
    printed = {}
    for line in text.splitlines():
        match = PRINTED.match(line.strip())
        if match:
            printed[match.group(1)] = match.group(2)
    return printed


def columns(folder, name, wanted):
    try:
        return read_columns(folder / name, wanted)
    except MeasureError as error:
        raise BenchError(str(error)) from None


def scalar(printed, name, bench):
    try:
        return float(printed[name])
    except (KeyError, ValueError):
        raise BenchError(f"{bench}: printed no number for {name}") from None


def complex_column(folder, name):
    """Frequency and complex values of a two-column AC table written by wrdata."""
    path = folder / name
    try:
        table = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"{path}: cannot be read ({error})") from None
    if table.shape[1] != 3 or len(table) < 5:
        raise BenchError(f"{path}: expected frequency, real and imaginary columns")
    return table[:, 0], table[:, 1] + 1j * table[:, 2]


def fit_blocks(folder, includes, vdd):
    """Run the block decks and fit every model parameter from them."""
    parameters = {}

    # control interface, bias and quiescent currents
    printed = run_deck("model_control", folder, includes)
    quiescent = {name: scalar(printed, name, "model_control") for name in ("i_bias", "i_control", "v_iref")}
    tail_control = quiescent["i_control"]
    sweep = columns(folder, "control_dc.txt", ["v-sweep", "drive", "drive_cm"])
    control_fit = fit.fit_control(sweep["v-sweep"], sweep["drive"], tail_control)
    parameters["tail_control"] = tail_control
    parameters.update({name: control_fit[name] for name in
                       ("i_specific_control", "v_slope_control", "r_control_degeneration", "r_drive")})
    drive_cm = float(np.interp(0.0, sweep["v-sweep"], sweep["drive_cm"]))
    drive_full = float(np.interp(fit.FULL_CONTROL, sweep["v-sweep"], sweep["drive"]))
    if not drive_full > 0:
        raise BenchError(f"model_control: drive at full control is {drive_full:.3g} V")

    # core at twice the drive of full control, where the quad passes the whole gm current
    core_settings = {"drive_top": 2 * drive_full, "drive_cm": drive_cm, "drive_source": control_fit["r_drive"],
                     "drive_points": DRIVE_POINTS, "unbalance_input": UNBALANCE_INPUT, "tone": TONE}
    printed = run_deck("model_core", folder, includes, core_settings)
    tail_gm = scalar(printed, "i_core", "model_core") / 2
    load_cm = scalar(printed, "load_cm", "model_core")
    r_load = (vdd - load_cm) / tail_gm
    steering = columns(folder, "core_steering.txt", ["drives", "gains"])
    at_full = float(np.interp(drive_full, steering["drives"], steering["gains"]))
    if not at_full > 0:
        raise BenchError(f"model_core: no small-signal gain at the full-scale drive of {drive_full:.3g} V")

    # gm pair from the transfer at twice the drive, which the quad does not compress
    transfer = columns(folder, "core_dc.txt", ["v-sweep", "load"])
    gm_fit = fit.fit_gm_pair(transfer["v-sweep"], transfer["load"] / r_load, tail_gm)
    gm_law = {name: gm_fit[name] for name in ("i_specific_gm", "v_slope_gm", "r_degeneration")}
    parameters.update({"tail_gm": tail_gm, **gm_law, "r_load": r_load})

    # quad steering against drive, as a share of the fitted gm pair's current
    transconductance = fit.pair_transconductance(tail_gm, *gm_law.values())
    steering_fit = fit.fit_steering(steering["drives"], steering["gains"] / (r_load * transconductance), drive_full)
    parameters.update({name: steering_fit[name] for name in ("v_quad", "v_cubic", "steering_top")})
    if steering_fit["at_bound"]:
        progress(f"model: note: the quad's characteristic voltage stopped at its {fit.V_QUAD_BOUND:g} V bound, "
                 "so its steering is a straight line in drive up to full scale")

    # quad's dependence on its tail current, from the steering with the gm pair unbalanced
    unbalanced = columns(folder, "core_unbalanced.txt", ["unbalanced_drives", "unbalanced"])
    drives = unbalanced["unbalanced_drives"]
    if np.max(np.abs(drives - steering["drives"][::2])) > 1e-9 * drives[-1]:
        raise BenchError("model_core: the unbalanced sweep is not at every other drive of the balanced one")
    share = float(fit.pair_steering(np.array([UNBALANCE_INPUT]), tail_gm, *gm_law.values())[0])
    tail_fit = fit.fit_tail_dependence(drives, steering["gains"][::2], unbalanced["unbalanced"], share,
                                       steering_fit, drive_full)
    parameters.update({name: tail_fit[name] for name in ("quad_exponent", "quad_curvature")})

    # quad tails' common-mode part, from the response at 100 MHz with the gm pair unbalanced
    response = {name: complex(scalar(printed, f"{name}_real", "model_core"),
                              scalar(printed, f"{name}_imag", "model_core"))
                for name in ("unbalanced_low", "unbalanced_high", "balanced_low", "balanced_high")}
    ratio = ((response["unbalanced_high"] / response["unbalanced_low"])
             / (response["balanced_high"] / response["balanced_low"]))
    common_fit = fit.fit_common_time(COMMON_DRIVE * drive_full, share, COMMON_FREQUENCY, ratio, steering_fit, tail_fit)

    # and its size from the core's two tones at the same drive
    tones = columns(folder, "core_tones.txt", ["time", "load"])
    kept = last_period(tones["time"])
    quad_law = [steering_fit[name] for name in ("v_quad", "v_cubic", "steering_top")]
    quad_law += [tail_fit[name] for name in ("quad_exponent", "quad_curvature")]
    tones_fit = fit.fit_common_tones(tones["time"][kept], tones["load"][kept], TONE, LOW_TONE, HIGH_TONE,
                                     COMMON_DRIVE * drive_full, tail_gm, list(gm_law.values()), quad_law,
                                     common_fit["tau_common"])
    parameters["tau_common"] = tones_fit["tau_common"]

    # load pole from the core's response at twice the full-scale drive
    frequency, response = complex_column(folder, "core_ac.txt")
    parameters["c_load"] = 1 / (2 * np.pi * r_load * fit.corner_frequency(frequency, np.abs(response)))

    # followers at the load level, with 0.5 pF and 1 pF per output
    printed = run_deck("model_buffer", folder, includes, {"load_cm": load_cm, "load_source": r_load})
    buffer_rest = {name: scalar(printed, name, "model_buffer") for name in ("out_cm", "i_buffer")}
    frequency, half = complex_column(folder, "buffer_ac_half.txt")
    frequency_one, one = complex_column(folder, "buffer_ac_one.txt")
    gain_follower = float(np.abs(half[0]))
    follower = fit.fit_follower(fit.corner_frequency(frequency, np.abs(half)), 0.5e-12,
                                fit.corner_frequency(frequency_one, np.abs(one)), 1e-12)
    parameters.update({"gain_follower": gain_follower, "v_follower": load_cm - buffer_rest["out_cm"],
                       "v_output": buffer_rest["out_cm"], **follower, "i_follower": buffer_rest["i_buffer"] / 2})
    transfer = columns(folder, "buffer_dc.txt", ["load", "output"])
    sink_fit = fit.fit_sink(transfer["load"], transfer["output"], load_cm, parameters)
    parameters["v_knee"] = sink_fit["v_knee"]

    # reference input and the supply current outside the core and the followers
    parameters["r_iref"] = quiescent["v_iref"] / IREF
    parameters["i_quiescent"] = quiescent["i_bias"] + tail_control

    fits = {"control_rms_mv": control_fit["rms"] * 1e3, "control_worst_pct": control_fit["worst_share"] * 100,
            "gm_rms_pct": gm_fit["rms"] * 100, "steering_rms_db": steering_fit["rms_db"],
            "steering_worst_db": steering_fit["worst_db"], "quad_tail_rms": tail_fit["rms"],
            "common_real_pct": common_fit["residual_real"] * 100, "common_first_ps": common_fit["tau_common"] * 1e12,
            "core_im3_dbc": tones_fit["core_im3"], "core_static_im3_dbc": tones_fit["static_im3"],
            "sink_worst_mv": sink_fit["worst_mv"]}
    return parameters, fits


PRINTED_UNITS = {
    "tail_gm": ("tail_gm_ua", 1e6), "i_specific_gm": ("i_specific_gm_ua", 1e6), "v_slope_gm": ("v_slope_gm_mv", 1e3),
    "r_degeneration": ("r_degeneration_ohm", 1),
    "tail_control": ("tail_control_ua", 1e6), "i_specific_control": ("i_specific_control_ua", 1e6),
    "v_slope_control": ("v_slope_control_mv", 1e3), "r_control_degeneration": ("r_control_degeneration_ohm", 1),
    "r_drive": ("r_drive_ohm", 1),
    "v_quad": ("v_quad_mv", 1e3), "v_cubic": ("v_cubic_mv", 1e3), "steering_top": ("steering_top", 1),
    "quad_exponent": ("quad_exponent", 1), "quad_curvature": ("quad_curvature", 1),
    "tau_common": ("tau_common_ps", 1e12),
    "r_load": ("r_load_ohm", 1), "c_load": ("c_load_ff", 1e15),
    "gain_follower": ("gain_follower", 1), "v_follower": ("v_follower_mv", 1e3),
    "v_output": ("v_output_mv", 1e3), "r_follower": ("r_follower_ohm", 1), "c_follower": ("c_follower_ff", 1e15),
    "i_follower": ("i_follower_ua", 1e6), "v_knee": ("v_knee_mv", 1e3),
    "r_iref": ("r_iref_kohm", 1e-3), "i_quiescent": ("i_quiescent_ua", 1e6),
}


def write_parameters(folder, parameters):
    """Keep the fitted parameters beside the run, for the records."""
    lines = [f"{name} = {value:.9g}" for name, value in parameters.items()]
    (folder / "model_parameters.txt").write_text("\n".join(lines) + "\n")


def place_model(folder):
    link = folder / "coeva.osdi"
    if link.exists() or link.is_symlink():
        link.unlink()
    shutil.copyfile(OSDI, link)


def run_model(folder, settings, parameters, control_point, control_points=CONTROL_POINTS, tone=TONE,
              tone_control=fit.FULL_CONTROL):
    """Run the behavioural deck with the fitted parameters, its two tones at tone_control."""
    place_model(folder)
    values = dict(parameters, control_point=control_point, control_points=control_points, tone=tone,
                  tone_control=tone_control)
    return run_deck("model_behaviour", folder, [settings["SIGNOFF_HEADER"]], values)


def dac_controls(folder, includes):
    """Run the DAC's block deck and return each code's differential output, code 0 first."""
    run_deck("dac", folder, includes)
    table = columns(folder, "dac_output.txt", ["code", "differential"])
    return code_table(table["code"], table["differential"], "dac_output.txt")


def code_table(codes, values, name):
    if len(codes) != CODE_COUNT or not np.array_equal(codes, np.arange(CODE_COUNT)):
        raise BenchError(f"{name}: expected codes 0 to {CODE_COUNT - 1} in order")
    return np.asarray(values, dtype=float)


def write_list(path, count_name, prefix, values):
    """Write a list as control-section parameters, its length first, for a deck to read by index."""
    lines = [f".csparam {count_name} = {len(values)}"]
    lines += [f".csparam {prefix}_{index} = {value:.9g}" for index, value in enumerate(values)]
    path.write_text("\n".join(lines) + "\n")
    return path


def write_controls(folder, controls):
    """Write each code's control as a parameter that the model deck's control section reads."""
    return write_list(folder / "code_controls.sp", "codes", "code_control", controls)


def last_period(times):
    """Mask of the last period of the tones' grid, without its first point, so it holds whole periods."""
    return times > times[-1] - 1 / TONE_GRID + 1e-13


def run_code_transistors(folder, includes, codes=HELD_CODES):
    """Gain at 100 MHz of the coded VGA on transistors at the codes given."""
    path = write_list(folder / "held_codes.sp", "held_count", "held_code", codes)
    run_deck("model_code", folder, includes + [CODED_TOP_LEVEL, path])
    table = columns(folder, "code_transistor_gain.txt", ["code", "gain"])
    if not np.array_equal(table["code"], codes):
        raise BenchError(f"code_transistor_gain.txt: expected codes {', '.join(map(str, codes))}")
    return dict(zip(codes, table["gain"]))


def run_code_model(folder, settings, parameters, controls):
    """Gain at 100 MHz of the model at every code, with the DAC's controls."""
    place_model(folder)
    path = write_controls(folder, controls)
    run_deck("model_code_behaviour", folder, [settings["SIGNOFF_HEADER"], path], parameters)
    table = columns(folder, "model_code_gain.txt", ["code", "control", "gain"])
    gains = code_table(table["code"], table["gain"], "model_code_gain.txt")
    if not np.allclose(table["control"], controls, rtol=1e-6, atol=1e-9):
        raise BenchError("model_code_gain.txt: the model ran at controls other than the DAC's")
    return gains


def code_gain_error(model_gains, transistor_gains):
    """Largest gain difference of the model from the transistors over the held codes."""
    return max(abs(model_gains[code] - gain) for code, gain in transistor_gains.items())


def wrapped_degrees(radians):
    return (np.degrees(radians) + 180) % 360 - 180


def main():
    try:
        settings = environment()
        folder = Path(settings["SIGNOFF_DIR"])
        vdd = float(settings["SIGNOFF_VDD"])
        if not OSDI.exists():
            raise BenchError(f"{OSDI.relative_to(ROOT)} is missing; run make model")
        includes = [settings["SIGNOFF_HEADER"], settings["SIGNOFF_NETLIST"]]

        # fit the model from the blocks at this corner
        parameters, fits = fit_blocks(folder, includes, vdd)
        write_parameters(folder, parameters)

        # find the control setting below full gain on the transistors
        printed = run_deck("model_vga", folder, includes + [TOP_LEVEL],
                           {"control_points": CONTROL_POINTS, "below_full_db": BELOW_FULL_DB})
        control_point = scalar(printed, "control_point", "model_vga")
        transistor_gain = scalar(printed, "gain_point", "model_vga")
        transistor_phase = scalar(printed, "phase_point", "model_vga")

        # run the model there, and with two tones at full gain
        printed = run_model(folder, settings, parameters, control_point)
        model_gain = scalar(printed, "gain_point", "model_behaviour")
        model_phase = scalar(printed, "phase_point", "model_behaviour")
        phase_difference = wrapped_degrees(model_phase - transistor_phase)
        if abs(phase_difference) > 90:
            raise BenchError(f"the model's output is {phase_difference:.0f} degrees from the transistors', "
                             "so its sign is wrong")
        tones = columns(folder, "model_tones.txt", ["time", "output"])
        kept = last_period(tones["time"])
        im3 = fit.two_tone_im3(tones["time"][kept], tones["output"][kept], LOW_TONE, HIGH_TONE)

        # hold the model to the coded VGA, with each code's control from the DAC alone
        dac = dac_controls(folder, includes)
        code_transistor = run_code_transistors(folder, includes)
        code_model = run_code_model(folder, settings, parameters, dac)
        code_error = code_gain_error(code_model, code_transistor)
    except (BenchError, fit.FitError, OSError) as error:
        print(f"model: error: {error}", file=sys.stderr)
        return 1

    # report the figures, then every fitted parameter in readable units
    print(f"gain_error_db = {abs(model_gain - transistor_gain):.4f}")
    print(f"im3_dbc = {im3:.2f}")
    print(f"code_gain_error_db = {code_error:.4f}")
    print(f"control_point_v = {control_point:.4f}")
    print(f"transistor_gain_db = {transistor_gain:.4f}")
    print(f"model_gain_db = {model_gain:.4f}")
    for code in HELD_CODES:
        print(f"code_{code}_dac_mv = {dac[code] * 1e3:.4f}")
        print(f"code_{code}_transistor_db = {code_transistor[code]:.4f}")
        print(f"code_{code}_model_db = {code_model[code]:.4f}")
    for name, value in parameters.items():
        printed_name, scale = PRINTED_UNITS[name]
        print(f"{printed_name} = {value * scale:.6g}")
    for name, value in fits.items():
        print(f"fit_{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
