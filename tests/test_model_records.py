"""Model records tests"""

import sys
import time

import numpy as np
import pytest

from model import bench, fit
from tools import model_records, records
from tools.records import RecordError

FITTED = {
    "tail_control": 145e-6, "i_specific_control": 1.0, "v_slope_control": 0.0473, "r_control_degeneration": 3346.0,
    "r_drive": 1871.0, "tail_gm": 558e-6, "i_specific_gm": 215e-6, "v_slope_gm": 0.0466, "r_degeneration": 345.0,
    "r_load": 769.7, "v_quad": 0.265, "v_cubic": 0.270, "steering_top": 0.990, "quad_exponent": 0.82,
    "quad_curvature": -0.33, "tau_common": -2.1e-10, "c_load": 118e-15,
    "gain_follower": 0.967, "v_follower": 0.809, "v_output": 0.576, "r_follower": 288.4, "c_follower": 174e-15,
    "i_follower": 252e-6, "v_knee": 0.0671, "r_iref": 39.06e3, "i_quiescent": 242e-6,
}


def parameter_file(folder, lines=None):
    if lines is None:
        bench.write_parameters(folder, FITTED)
    else:
        (folder / "model_parameters.txt").write_text("\n".join(lines) + "\n")
    return folder / "model_parameters.txt"


def two_tones(times, product):
    low, high = bench.LOW_TONE, bench.HIGH_TONE
    return (np.cos(2 * np.pi * low * times) + np.cos(2 * np.pi * high * times)
            + product * np.cos(2 * np.pi * (2 * high - low) * times))


# Fitted parameters

def test_parameters_read_back_as_the_bench_writes_them(tmp_path):
    print("reading a parameter file written by the model bench")
    parameters = records.read_figures(parameter_file(tmp_path), bench.PRINTED_UNITS)
    assert parameters == pytest.approx(FITTED, rel=1e-8)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(RecordError, match="cannot be read"):
        records.read_figures(tmp_path / "model_parameters.txt", bench.PRINTED_UNITS)


@pytest.mark.parametrize("change, message", [
    (lambda lines: lines[1:], "missing tail_control"),
    (lambda lines: lines + ["gain_extra = 1"], "unknown gain_extra"),
    (lambda lines: lines + [lines[0]], "given twice"),
    (lambda lines: ["tail_control = 1.45e-4.2"] + lines[1:], "line 1"),
    (lambda lines: ["tail_control 1.45e-4"] + lines[1:], "line 1"),
    (lambda lines: lines[:4] + ["r_drive = nan"] + lines[5:], "line 5"),
])
def test_garbled_parameter_file_fails(tmp_path, change, message):
    print(f"reading a garbled parameter file, expecting '{message}'")
    lines = parameter_file(tmp_path).read_text().splitlines()
    with pytest.raises(RecordError, match=message):
        records.read_figures(parameter_file(tmp_path, change(lines)), bench.PRINTED_UNITS)


# Gain curves

def test_curve_is_read_from_the_bench_table(tmp_path):
    print("reading a wrdata gain curve")
    path = tmp_path / "vga_curve.txt"
    path.write_text(" controls gains phases\n 0.0 -86.1 -1.8\n 0.01 -23.7 -0.2\n 0.02 -17.6 -0.2\n")
    columns = records.read_table(path, ["controls", "gains"])
    assert columns["controls"] == pytest.approx([0.0, 0.01, 0.02])
    assert columns["gains"] == pytest.approx([-86.1, -23.7, -17.6])


@pytest.mark.parametrize("body", ["", " controls phases\n 0 1\n 0.01 2\n", " controls gains\n 0 1\n 0.01 x\n"])
def test_garbled_curve_fails(tmp_path, body):
    path = tmp_path / "vga_curve.txt"
    path.write_text(body)
    with pytest.raises(RecordError):
        records.read_table(path, ["controls", "gains"])


def test_missing_curve_fails(tmp_path):
    with pytest.raises(RecordError, match="no such file"):
        records.read_table(tmp_path / "model_curve.txt", ["controls", "gains"])


def test_difference_is_model_minus_transistors():
    print("checking the sign and size of the model's gain difference")
    controls = [0.0, 0.1, 0.2, 0.3, 0.4]
    difference = model_records.gain_difference(controls, [-86.0, -3.0, 2.0, 6.0, 6.5], controls,
                                               [-180.0, -2.5, 1.2, 6.0, 6.6])
    assert difference == pytest.approx([-94.0, 0.5, -0.8, 0.0, 0.1])


GRID = [0.0, 0.1, 0.2, 0.3, 0.4]


@pytest.mark.parametrize("model_controls, model_gains, error, message", [
    ([0.0, 0.1, 0.2, 0.3, 0.41], [1.0, 2.0, 3.0, 4.0, 5.0], RecordError, "same controls"),
    ([0.0, 0.1, 0.2, 0.3, 0.4, 0.5], [1.0, 2.0, 3.0, 4.0, 5.0, 6.0], RecordError, "same controls"),
    ([0.0, 0.1, 0.2, 0.3], [1.0, 2.0, 3.0, 4.0], fit.FitError, "at least 5"),
    (GRID, [1.0, 2.0], fit.FitError, "points against"),
    (GRID, [1.0, np.nan, 3.0, 4.0, 5.0], fit.FitError, "not finite"),
    (GRID, [1.0, "x", 3.0, 4.0, 5.0], fit.FitError, "not numbers"),
])
def test_mismatched_curves_fail(model_controls, model_gains, error, message):
    with pytest.raises(error, match=message):
        model_records.gain_difference(GRID, [1.0, 2.0, 3.0, 4.0, 5.0], model_controls, model_gains)


def test_control_grid_is_ten_millivolt_steps():
    print("checking the 61-point control grid")
    grid = np.arange(61) * 0.01
    assert model_records.check_grid(grid) == pytest.approx(grid)


@pytest.mark.parametrize("grid", [np.linspace(0, 0.6, 25), np.linspace(0, 1.2, 61), np.linspace(0.01, 0.6, 61)])
def test_other_control_grid_fails(grid):
    with pytest.raises(RecordError, match="not 61 from 0 to 0.6 V"):
        model_records.check_grid(grid)


def test_largest_difference_leaves_the_null_out():
    print("finding the largest difference above the null")
    controls = [0.0, 0.01, 0.02, 0.03, 0.04]
    difference = [-93.9, 0.7, -0.86, 0.4, 0.85]
    assert model_records.largest_difference(controls, difference) == pytest.approx((0.02, -0.86))
    assert model_records.largest_difference(controls, difference, above=-1) == pytest.approx((0.0, -93.9))


def test_largest_difference_without_points_fails():
    with pytest.raises(RecordError, match="no control above"):
        model_records.largest_difference([0.0] * 5, [1.0, 2.0, 3.0, 4.0, 5.0])


# Two-tone window

def test_window_holds_whole_periods_of_every_tone():
    print("taking IM3 from the last 200 ns of a 400 ns two-tone record")
    times = np.arange(40001) * 10e-12
    im3, gain = model_records.tone_figures(times, 0.05 * two_tones(times, 0.01), 50)
    assert im3 == pytest.approx(-40.0, abs=0.01)
    assert gain == pytest.approx(0.0, abs=0.01)


def test_short_record_fails():
    times = np.arange(10001) * 10e-12
    with pytest.raises(RecordError, match="shorter"):
        model_records.tone_figures(times, two_tones(times, 0.01), 50)


def test_falling_time_fails():
    times = np.arange(40001) * 10e-12
    times[100] = times[99]
    with pytest.raises(fit.FitError, match="does not rise"):
        model_records.tone_figures(times, two_tones(times, 0.01), 50)


# Sign-off run

def test_failed_signoff_run_fails(tmp_path):
    print("checking that a non-zero exit of the sign-off run stops the records")
    command = [sys.executable, "-c", "import sys; print('row model_gain'); sys.exit(3)"]
    with pytest.raises(RecordError, match="exited 3"):
        model_records.run_signoff(command, tmp_path / "records", tmp_path / "records" / "model", ["tt"])
    assert "row model_gain" in (tmp_path / "records" / "signoff_sim.log").read_text()


def test_corner_without_fit_fails(tmp_path):
    print("checking that a corner without model_parameters.txt stops the records")
    run_folder = tmp_path / "records" / "model"
    command = [sys.executable, "-c", "import pathlib, sys; folder = pathlib.Path(sys.argv[1]); "
               "folder.mkdir(parents=True); (folder / 'model_parameters.txt').write_text('x = 1')",
               str(model_records.corner_folder(run_folder, "tt"))]
    with pytest.raises(RecordError, match="ss_cold"):
        model_records.run_signoff(command, tmp_path / "records", run_folder, ["tt", "ss_cold"])


# Records

def test_failed_figure_and_corner_are_written(tmp_path):
    print("writing records with a failed corner and a figure that was not made")
    figures = {model_records.GAIN_FIGURE: None, model_records.IM3_FIGURE: "no corner was rerun"}
    made = records.made_by(model_records.COMMAND, "tools/model_records.py", time.monotonic())
    text = model_records.records_text([], ["tt: ngspice failed"], figures, made)
    assert "model_im3.png (IM3 against tone level, transistors and model): not made, no corner was rerun" in text
    assert "tt: ngspice failed" in text
    assert "Made by `make model-records` (tools/model_records.py) on " in text and made in text


def test_figure_without_corners_is_not_made(tmp_path):
    path = tmp_path / "figure.png"
    path.write_bytes(b"stale")
    assert records.make_figure(model_records.plot_im3, [], path, "test") == "no run to draw from"
    assert not path.exists()


def test_records_name_the_source_of_every_curve():
    print("writing records for one corner and reading its tables back")
    controls = np.array([0.0, 0.15, 0.3, 0.45, 0.6])
    transistor_gains, model_gains = np.array([-86.0, 3.0, 5.0, 5.9, 6.3]), np.array([-180.0, 2.8, 4.2, 5.7, 6.3])
    difference = model_records.gain_difference(controls, transistor_gains, controls, model_gains)
    record = {"corner": "tt", "parameters": FITTED, "control_point": 0.0972, "transistor_gain": -3.6516,
              "model_gain": -3.4387, "phase_difference": 3.06, "controls": controls,
              "transistor_gains": transistor_gains, "model_gains": model_gains, "difference": difference,
              "largest": model_records.largest_difference(controls, difference),
              "im3": dict(zip(model_records.TONE_LEVELS_MV, [-85.5, -73.4, -57.4, -45.0, -37.3, -31.2])),
              "transistor_im3": dict(zip(model_records.TONE_LEVELS_MV, [-84.0, -72.3, -56.2, -43.6, -36.0, -30.1])),
              "load_im3": dict(zip(model_records.TONE_LEVELS_MV, [-84.6, -72.9, -56.8, -44.2, -36.6, -30.7])),
              "tone_gain": {level: (6.31, 6.33) for level in model_records.TONE_LEVELS_MV},
              "below": {50: {"transistors": -60.08, "load": -60.21, "model": -56.83, "gains": (-3.87, -3.94)},
                        150: {"transistors": -43.63, "load": -43.9, "model": -42.9, "gains": (-3.75, -3.8)}},
              "code_controls": np.linspace(0, 0.5, 34), "code_transistor_gains": np.linspace(-27.5, 5.5, 34),
              "code_model_gains": np.linspace(-27.5, 5.5, 34) + np.linspace(0.1, -0.07, 34)}
    figures = {model_records.GAIN_FIGURE: None, model_records.IM3_FIGURE: None}
    text = model_records.records_text([record], [], figures, "Made by a test.")
    lines = text.splitlines()
    assert "transistors (dB)" in text and "model (dB)" in text and "IM3 of the model" in text
    assert any(line.split()[:6] == ["tt", "0.0972", "-3.6516", "-3.4387", "+0.2129", "0.2129"] for line in lines)
    assert any(line.split()[:4] == ["tt", "-0.8000", "0.30", "missed"] for line in lines)
    assert any(line.split() == ["0.60", "6.3000", "6.3000", "+0.0000"] for line in lines)
    assert any(line.split()[:2] == ["50", "-57.40"] for line in lines)
    assert any(line.split()[:2] == ["50", "-56.20"] for line in lines)
    assert any(line.split() == ["tt", "-56.20", "-56.80", "-57.40", "-1.20", "missed"] for line in lines)
    assert "made without ss_cold, ss_hot, ff_hot, ff_cold" in text
    assert any(line.split()[:8] == ["tt", "50", "0.0972", "-60.08", "-60.21", "-56.83", "+3.25", "-3.87"]
               and line.split()[-1] == "missed" for line in lines)
    assert any(line.split()[:7] == ["tt", "150", "0.0972", "-43.63", "-43.90", "-42.90", "+0.73"] for line in lines)
    assert any(line.split()[:7] == ["tt", "+0.0948", "1", "+0.0948", "+0.0330", "-0.0700", "within"]
               for line in lines)
    assert any(line.split()[:4] == ["13", "196.970", "mV", "-14.500"] for line in lines)


def test_figure_is_small_and_640_px_wide(tmp_path):
    print("drawing the IM3 figure from one made-up corner")
    from PIL import Image
    record = {"corner": "tt", "im3": dict(zip(model_records.TONE_LEVELS_MV, [-85, -73, -57, -45, -37, -31])),
              "transistor_im3": dict(zip(model_records.TONE_LEVELS_MV, [-84, -72, -56, -44, -36, -30]))}
    path = tmp_path / "im3.png"
    assert records.make_figure(model_records.plot_im3, [record], path, "test") is None
    assert path.stat().st_size < 100_000
    assert Image.open(path).size[0] == 640


# Simulator messages

@pytest.mark.parametrize("line", ["unrecognized parameter (v_knee) - ignored", "Error: no such vector output",
                                  "doAnalyses: TRAN:  Timestep too small"])
def test_simulator_failures_are_caught(line):
    print(f"checking that the bench refuses the line '{line}'")
    assert bench.NGSPICE_ERROR.search(line)


def test_plain_simulator_warning_passes():
    assert not bench.NGSPICE_ERROR.search("Warning: Model issue on line 55 :")


# Two-tone comparison

def transistor_record(folder, product, gain=2.0, length=25001):
    """A two-tone table as benches/two_tone.sp writes it, 250 ns on the 10 ps grid."""
    times = np.arange(length) * 10e-12
    output = 0.05 * gain * two_tones(times, product)
    lines = [" time output load"] + [f" {time:.10e} {value:.10e} {value / 0.96:.10e}"
                                      for time, value in zip(times, output)]
    (folder / "two_tone.txt").write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("product, expected", [(0.01, -40.0), (0.001, -60.0)])
def test_tone_figures_give_im3_and_gain(product, expected):
    print(f"reading IM3 and tone gain from a record whose product is {product} of each tone")
    times = np.arange(25001) * 10e-12
    im3, gain = model_records.tone_figures(times, 0.1 * two_tones(times, product), 50)
    assert im3 == pytest.approx(expected, abs=0.01)
    assert gain == pytest.approx(20 * np.log10(0.1 / 0.05), abs=0.01)


def test_transistor_record_is_read_at_output_and_load(tmp_path, monkeypatch):
    print("reading a transistor two-tone table at the output and at the load nodes")
    transistor_record(tmp_path, 0.001)
    monkeypatch.setattr(bench, "run_deck", lambda *arguments, **keywords: {})
    (im3, gain), load = model_records.transistor_im3(tmp_path, [], 50)
    assert im3 == pytest.approx(-60.0, abs=0.01) and load == pytest.approx(-60.0, abs=0.01)
    assert gain == pytest.approx(20 * np.log10(2.0), abs=0.01)


@pytest.mark.parametrize("body", ["", " time output\n 0 1\n 1e-11 2\n"])
def test_garbled_transistor_record_fails(tmp_path, monkeypatch, body):
    (tmp_path / "two_tone.txt").write_text(body)
    monkeypatch.setattr(bench, "run_deck", lambda *arguments, **keywords: {})
    with pytest.raises(bench.BenchError):
        model_records.transistor_im3(tmp_path, [], 50)


def test_short_transistor_record_fails(tmp_path, monkeypatch):
    transistor_record(tmp_path, 0.001, length=15001)
    monkeypatch.setattr(bench, "run_deck", lambda *arguments, **keywords: {})
    with pytest.raises(RecordError, match="shorter"):
        model_records.transistor_im3(tmp_path, [], 50)


@pytest.mark.parametrize("transistors, model", [(6.3, 4.9), (4.9, 6.3)])
def test_tones_at_unequal_gains_fail(transistors, model):
    print(f"refusing tones passed at {transistors} dB on transistors and {model} dB on the model")
    with pytest.raises(RecordError, match="cannot be compared"):
        model_records.compared_tones((-56.0, transistors), (-57.0, model), 50)


def test_tones_at_equal_gains_pass():
    model_records.compared_tones((-56.0, 6.30), (-57.0, 6.33), 50)
