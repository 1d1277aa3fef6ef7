"""DAC tap calculation tests"""

import tomllib

import numpy as np
import pytest

from tools import dac_taps, datasheet_figures, operating_point, records
from tools.dac_taps import TOP_CODE
from tools.records import RecordError

KNEES = {"tt": 0.20, "ss_cold": 0.17, "ss_hot": 0.23, "ff_hot": 0.21, "ff_cold": 0.16}
SCALES = {"tt": 1.0, "ss_cold": 0.90, "ss_hot": 1.13, "ff_hot": 1.04, "ff_cold": 0.85}
CURRENT_UA = 25.0


def tanh_gain(control, knee):
    return 20 * np.log10(np.tanh(control / knee))


def tanh_law(knee, points=2000):
    controls = np.geomspace(2e-3, 0.6, points)
    return dac_taps.GainLaw(controls, tanh_gain(controls, knee))


def write_gain_law(path, knee, points=121, gains=None):
    controls = np.concatenate([[0.0], np.geomspace(2e-3, 0.6, points - 1)])
    if gains is None:
        gains = np.concatenate([[-80.0], tanh_gain(controls[1:], knee)])
    rows = "".join(f" {control:.10e} {gain:.10e}\n" for control, gain in zip(controls, gains))
    path.write_text("* Made by a test\n controls gains\n" + rows)
    return path


def dac_output(scale):
    return {code: scale * (0.5 * 10 ** (-(TOP_CODE - code) / 20) if code else 0.0) for code in range(TOP_CODE + 1)}


def write_dac_output(path, scale, codes=None, current=CURRENT_UA):
    output = dac_output(scale)
    codes = range(TOP_CODE + 1) if codes is None else codes
    rows = "".join(f" {code} {output[code]:.10e} 0.9\n" for code in codes)
    path.write_text(f"* Made by a test\n* dac_string_ua = {current}\n code differential common_mode\n" + rows)
    return path


def write_resistor_law(path, head=115.0, body=114.0):
    lengths = [1, 2, 4, 8, 16, 32]
    rows = "".join(f" {length} {head + body * (length + 0.247)} {head + body * (length + 0.247)}\n"
                   for length in lengths)
    path.write_text("* Made by a test\n lengths schematic extracted\n" + rows)
    return path


def write_inputs(folder):
    for corner in dac_taps.CORNERS:
        write_gain_law(folder / f"gain_law_{corner}.txt", KNEES[corner])
        write_dac_output(folder / f"dac_output_{corner}.txt", SCALES[corner])
    write_resistor_law(folder / "resistor_law_tt.txt")
    return folder


# Fit

def test_one_corner_gives_the_closed_form_taps():
    print("fitting one tanh corner against its closed form")
    knee = 0.2
    taps = dac_taps.fit_taps({"tt": tanh_law(knee)}, {"tt": 1.0})
    codes = np.arange(1, TOP_CODE + 1)
    expected = knee * np.arctanh(np.tanh(dac_taps.TOP_TAP_V / knee) * 10 ** (-(TOP_CODE - codes) / 20))
    assert taps == pytest.approx(expected, rel=1e-4)


def test_mean_gain_rises_one_step_per_code():
    print("fitting five tanh corners with known scales")
    laws = {corner: tanh_law(knee) for corner, knee in KNEES.items()}
    taps = dac_taps.fit_taps(laws, SCALES)
    assert taps[-1] == dac_taps.TOP_TAP_V
    mean = [dac_taps.mean_gain(laws, SCALES, tap) for tap in taps]
    assert np.diff(mean) == pytest.approx(np.full(TOP_CODE - 1, dac_taps.STEP_DB), abs=1e-8)


def test_predicted_steps_follow_the_formula():
    print("predicting steps at five tanh corners")
    laws = {corner: tanh_law(knee) for corner, knee in KNEES.items()}
    taps = dac_taps.fit_taps(laws, SCALES)
    steps = dac_taps.corner_steps(dac_taps.corner_gains(laws, SCALES, taps))
    for corner, knee in KNEES.items():
        expected = np.diff(tanh_gain(SCALES[corner] * taps, knee))
        assert steps[corner] == pytest.approx(expected, abs=1e-4), corner


def test_tap_below_the_gain_law_fails():
    print("fitting a law that starts above the lowest tap")
    controls = np.geomspace(0.05, 0.6, 200)
    with pytest.raises(RecordError, match="needs a tap below"):
        dac_taps.fit_taps({"tt": dac_taps.GainLaw(controls, tanh_gain(controls, 0.2))}, {"tt": 1.0})


# Scales and worst step

@pytest.mark.parametrize("order", [dac_taps.CORNERS, dac_taps.CORNERS[::-1]])
def test_scales_are_read_in_either_corner_order(tmp_path, order):
    print(f"reading DAC outputs in the order {', '.join(order)}")
    outputs = {}
    for corner in order:
        codes = range(TOP_CODE, -1, -1) if corner == "ss_hot" else None
        outputs[corner], current = dac_taps.read_dac_output(
            write_dac_output(tmp_path / f"{corner}.txt", SCALES[corner], codes))
        assert current == CURRENT_UA
    assert dac_taps.corner_scales(outputs) == pytest.approx(SCALES, rel=1e-9)


def test_scale_is_a_least_squares_ratio():
    reference = dac_output(1.0)
    bent = {code: value * (1.1 if code == TOP_CODE else 1.0) for code, value in reference.items()}
    codes = range(1, TOP_CODE + 1)
    expected = sum(bent[code] * reference[code] for code in codes) / sum(reference[code] ** 2 for code in codes)
    assert dac_taps.corner_scales({"tt": reference, "bent": bent})["bent"] == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("low, high, corner, step", [(0.6, 1.45, "ff_hot", 1.45), (0.5, 1.45, "ss_cold", 0.5)])
@pytest.mark.parametrize("reverse", [False, True])
def test_worst_step_is_picked_in_both_orders(low, high, corner, step, reverse):
    print(f"worst of a {low} dB and a {high} dB step, corners reversed: {reverse}")
    steps = {name: np.full(TOP_CODE - 1, 1.0) for name in dac_taps.CORNERS}
    steps["ss_cold"][4] = low
    steps["ff_hot"][9] = high
    if reverse:
        steps = dict(reversed(list(steps.items())))
    found = dac_taps.worst_step(steps)
    assert found == (corner, 6 if corner == "ss_cold" else 11, step)


# Resistors

@pytest.mark.parametrize("target", [31.7, 120.0, 252.0, 740.0, 1355.0])
def test_resistor_form_gives_the_resistance_back(target):
    print(f"res_high_po form of {target} ohm")
    law = dac_taps.fit_resistance_law([1, 2, 4, 8, 16, 32], [115.09 + 113.9 * (length + 0.247)
                                                             for length in [1, 2, 4, 8, 16, 32]])
    assert (law.head, law.body) == pytest.approx((115.09, 113.9), rel=1e-9)
    length, mult = dac_taps.resistor_form(law, target)
    assert length >= dac_taps.LENGTH_MIN_UM
    built = dac_taps.resistance(law, length, mult)
    assert built == pytest.approx(target, abs=law.body * dac_taps.LENGTH_GRID_UM / 2 / mult + 1e-9)


def test_fewest_copies_are_used():
    law = dac_taps.ResistanceLaw(115.0, 114.0)
    for target in [40.0, 90.0, 300.0, 2000.0]:
        length, mult = dac_taps.resistor_form(law, target)
        shorter = (target * (mult - 1) - law.head) / law.body - dac_taps.LENGTH_OFFSET_UM
        assert mult == 1 or shorter < dac_taps.LENGTH_MIN_UM


def test_segments_rebuild_the_taps():
    taps = np.geomspace(0.0126, 0.5, TOP_CODE)
    segments = dac_taps.segment_resistances(taps, CURRENT_UA * 1e-6)
    assert segments[0] == pytest.approx(0.0126 / 2 / 25e-6)
    assert dac_taps.built_taps(segments, CURRENT_UA * 1e-6) == pytest.approx(taps, rel=1e-12)


# Inputs that must fail

def test_missing_file_fails(tmp_path):
    with pytest.raises(RecordError, match="no such file"):
        dac_taps.read_gain_law(tmp_path / "gain_law_tt.txt")
    with pytest.raises(RecordError, match="no such file"):
        dac_taps.read_made_by(tmp_path / "gain_law_tt.txt")
    (tmp_path / "gain_law_tt.txt").write_text("")
    with pytest.raises(RecordError, match="no first line"):
        dac_taps.read_made_by(tmp_path / "gain_law_tt.txt")


def test_missing_corner_file_fails_the_record(tmp_path):
    print("recording with one DAC output missing")
    write_inputs(tmp_path)
    (tmp_path / "dac_output_ff_cold.txt").unlink()
    with pytest.raises(RecordError):
        dac_taps.record(tmp_path, dac_taps.TABLE_COMMAND)


@pytest.mark.parametrize("change", [
    lambda lines: lines[:5] + [" 0.01 -x"] + lines[6:],
    lambda lines: lines[:5] + [" 0.01"] + lines[6:],
    lambda lines: lines[:1] + [" controls phases"] + lines[2:],
])
def test_garbled_gain_law_fails(tmp_path, change):
    print("reading a garbled gain law")
    path = write_gain_law(tmp_path / "gain_law_tt.txt", 0.2)
    path.write_text("\n".join(change(path.read_text().splitlines())) + "\n")
    with pytest.raises(RecordError):
        dac_taps.read_gain_law(path)


@pytest.mark.parametrize("change, message", [
    (lambda lines: lines[:6] + lines[7:], "not exactly 0 to 33"),
    (lambda lines: lines[:1] + ["* dac_string_ua = many"] + lines[2:], "line 2"),
    (lambda lines: lines[:1] + lines[2:], "line 2"),
    (lambda lines: lines[:6] + [" 4 0.0x 0.9"] + lines[7:], "cannot parse"),
])
def test_garbled_dac_output_fails(tmp_path, change, message):
    print(f"reading a garbled DAC output, expecting '{message}'")
    path = write_dac_output(tmp_path / "dac_output_tt.txt", 1.0)
    path.write_text("\n".join(change(path.read_text().splitlines())) + "\n")
    with pytest.raises(RecordError, match=message):
        dac_taps.read_dac_output(path)


def test_unnamed_input_fails(tmp_path):
    path = write_gain_law(tmp_path / "gain_law_tt.txt", 0.2)
    path.write_text("\n".join(path.read_text().splitlines()[1:]) + "\n")
    with pytest.raises(RecordError, match="which command"):
        dac_taps.read_made_by(path)


def test_non_monotonic_curve_fails(tmp_path):
    print("reading a gain law with a dip")
    controls = np.concatenate([[0.0], np.geomspace(2e-3, 0.6, 120)])
    gains = np.concatenate([[-80.0], tanh_gain(controls[1:], 0.2)])
    gains[90] = gains[88]
    with pytest.raises(RecordError, match="not monotonic"):
        dac_taps.read_gain_law(write_gain_law(tmp_path / "gain_law_tt.txt", 0.2, gains=gains))


def test_curve_without_the_null_fails(tmp_path):
    path = write_gain_law(tmp_path / "gain_law_tt.txt", 0.2)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:2] + lines[3:]) + "\n")
    with pytest.raises(RecordError, match="not the null"):
        dac_taps.read_gain_law(path)


# Record

def test_record_from_synthetic_inputs(tmp_path):
    print("writing the record from synthetic inputs")
    text, result = dac_taps.record(write_inputs(tmp_path), dac_taps.TABLE_COMMAND)
    assert "`make dac-taps-table`" in text.splitlines()[1]
    assert "`make dac-taps`" in text.splitlines()[2]
    assert result["scales"] == pytest.approx(SCALES, rel=1e-9)
    assert np.diff(result["mean"]) == pytest.approx(np.full(TOP_CODE - 1, 1.0), abs=1e-8)
    assert len(result["forms"]) == TOP_CODE
    for heading in ["Inputs", "Resistance law at tt", "Tap table", "Segment table", "Predicted steps"]:
        assert heading in text.splitlines()


def test_committed_record_follows_from_its_inputs():
    print("recomputing doc/dac_taps.txt from doc/dac_taps/")
    text, _ = dac_taps.record(dac_taps.INPUTS, dac_taps.FULL_COMMAND)
    assert text == dac_taps.RESULT.read_text()


# Shared record runs

def test_datasheet_config_is_written(tmp_path):
    print("writing the datasheet configuration")
    target = datasheet_figures.RUNS.write_config(datasheet_figures.BENCHES, target=tmp_path / "datasheet.toml")
    config = tomllib.loads(target.read_text())
    assert config["library"]["schematic"] == "build/datasheet/xschem/{cell}.spice"
    assert config["library"]["layout"] == "build/datasheet/layout/{cell}.gds"
    names = [bench["name"] for bench in config["bench"]]
    assert {"noise", "swing", "resistor_noise", "load_node", "gain_control"} <= set(names)
    assert datasheet_figures.RUNS.run_folder("offset", "tt", "sample_3").parts[-3:] == ("spec", "offset", "tt_sample_3")


def test_dac_taps_config_is_written(tmp_path):
    runs = records.Runs(dac_taps.NAME, dac_taps.FOLDER, "dac_taps")
    config = tomllib.loads(runs.write_config(dac_taps.BENCHES, target=tmp_path / "taps.toml").read_text())
    decks = {bench["name"]: bench.get("deck") for bench in config["bench"]}
    assert decks["gain_law"] == "benches/gain_law.sp" and decks["resistor_law"] == "benches/resistor_law.sp"
    assert all((records.ROOT / decks[name]).is_file() for name in ("gain_law", "resistor_law"))
    assert config["library"]["schematic"] == "build/dac_taps/xschem/{cell}.spice"


def test_swept_and_sampled_runs_follow_signoff_names():
    print("naming the operating point's swept and sampled runs")
    runs = operating_point.RUNS
    assert runs.command("operating_point_code", "tt")[-3:] == ["--schematic", "--at", "code=0,33"]
    assert runs.command("operating_point", "ss_hot")[-1] == "control=0.0,0.6"
    assert "--at" not in runs.command("dac_centre", "ss_hot")
    assert runs.run_folder("operating_point", "tt", runs.parts["operating_point"][1]).name == "tt_control_0.6"
    assert runs.parts["operating_point_code"] == ["code_0.0", "code_33.0"]
    assert runs.parts["dac_centre"][-1] == "sample_30" and len(runs.parts["dac_centre"]) == 30
    assert runs.drawn == [] and [source.suffix for source, _ in runs.snapshot_files()] == [".spice"] * 5


def operating_point_run(folder, devices, figures, skip=None):
    values = {"vgs": 0.8, "vth": 0.7, "vds": 0.5, "vdsat": 0.1, "id": 20e-6}
    lines = [f"@m.xdut.{path}.msky130_fd_pr__nfet_01v8[{quantity}] = {value:.10e}"
             for _, path in devices for quantity, value in values.items() if (path, quantity) != skip]
    (folder / "run.log").write_text("No. of Data Rows : 1\n" + "\n".join(lines) + "\n")
    return {"folder": folder, "figures": figures}


def test_operating_point_rows_come_from_the_printed_devices(tmp_path):
    print("reading one operating point run")
    corner = {"name": "tt", "vdd": 1.8, "temp": 27}
    figures = {"load_p_v": 1.3, "load_n_v": 1.2, "drive_p_v": 1.5, "drive_n_v": 1.4, "control_p_v": 1.2,
               "control_n_v": 0.7}
    run = operating_point_run(tmp_path, operating_point.DAC_DEVICES, figures)
    rows, worst, (margin, label) = operating_point.report(corner, "DAC code 0", operating_point.DAC_DEVICES, run)
    assert rows[0] == "tt, 1.8 V, 27 C, DAC code 0, input +200 mV peak"
    assert rows[2] == "  control M7         20.0    0.100      0.400"
    assert rows[-4:] == ["  load RL1       drop 0.500 V", "  load RL2       drop 0.600 V",
                         "  drive          0.100 V, drive_p 1.500 V",
                         "  control        0.5000 V, control_p 1.200 V, control_n 0.700 V"]
    assert worst == [] and margin == pytest.approx(0.4)
    run = operating_point_run(tmp_path, operating_point.DAC_DEVICES, figures, skip=("xdac.xpr", "vdsat"))
    with pytest.raises(RecordError, match="no vdsat printed for xdac.xpr"):
        operating_point.report(corner, "DAC code 0", operating_point.DAC_DEVICES, run)


def test_checked_run_refuses_a_missing_figure(tmp_path):
    runs = records.Runs("test", tmp_path, "test", "test", cells=["coeva_core"])
    (tmp_path / "run.log").write_text("gain_law_points = 121\n")
    (tmp_path / "cells.spice").write_text("* coeva_core, extracted by Magic\n.subckt coeva_core a b\n.ends\n")
    assert runs.checked_run(tmp_path, [], ["gain_law_points"])["figures"] == {"gain_law_points": 121.0}
    with pytest.raises(records.RecordError, match="not printed"):
        runs.checked_run(tmp_path, [], ["gain_law_full_db"])
    with pytest.raises(records.RecordError, match="missing"):
        runs.checked_run(tmp_path, ["gain_law.txt"], [])


@pytest.mark.parametrize("body, label", [
    ("* coeva_bias, extracted by Magic\n.subckt coeva_bias a\n.ends\n* coeva_dac\n.subckt coeva_dac_switch a\n"
     ".ends\n.subckt coeva_dac a\n.ends\n", "coeva_bias extracted, coeva_dac from the schematic"),
    ("* coeva_bias, extracted by Magic\n.subckt coeva_bias a\n.ends\n", "drawn cells extracted"),
    ("", "kit resistors alone"),
])
def test_netlist_names_the_cells_that_ran(tmp_path, body, label):
    runs = records.Runs("test", tmp_path, "test", "drawn cells extracted", cells=["coeva_bias", "coeva_dac"],
                        drawn=["coeva_bias"])
    (tmp_path / "cells.spice").write_text(body)
    assert runs.netlist_of(tmp_path) == label


def test_table_aligns_the_first_column_where_asked():
    print("aligning a two-column table both ways")
    assert records.table(["corner", "x"], [["tt", "1.5"]]) == ["  corner    x", "      tt  1.5"]
    assert records.table(["corner", "x"], [["tt", "1.5"]], left=True) == ["  corner    x", "  tt      1.5"]


def test_failed_corner_cells_are_marked():
    done = {"tt": {"figures": {"gain_db": 6.25}}}
    rows = records.figure_rows(done, [("gain_db", 1)])
    assert rows[0] == ["tt", "6.2"] and rows[1] == ["ss_cold", "failed"] and len(rows) == 5


def test_plot_failure_is_the_figure_reason(tmp_path):
    print("drawing a figure whose plotter fails")
    path = tmp_path / "figure.png"
    path.write_bytes(b"stale")

    def plotter(data, target):
        target.write_bytes(b"part")
        raise ValueError("no curve")

    assert records.make_figure(plotter, [1], path, "test") == "ValueError: no curve"
    assert not path.exists()


def test_accepted_exit_status_passes(tmp_path):
    command = ["python3", "-c", "import sys; print('row failed'); sys.exit(1)"]
    assert records.run_logged(command, tmp_path / "run.log", passing=(0, 1)) == "row failed\n"
    with pytest.raises(RecordError, match="exited 1"):
        records.run_logged(command, tmp_path / "run.log")
