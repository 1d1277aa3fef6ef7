"""Model bench tests, gain-code mode"""

import numpy as np
import pytest

from model import bench
from model.bench import BenchError

PARAMETERS = {
    "tail_gm": 550e-6, "i_specific_gm": 300e-6, "v_slope_gm": 0.045, "r_degeneration": 400.0,
    "tail_control": 145e-6, "i_specific_control": 1.0, "v_slope_control": 0.047, "r_control_degeneration": 3300.0,
    "r_drive": 1900.0, "v_quad": 0.27, "v_cubic": 0.28, "steering_top": 0.99, "quad_exponent": 0.82,
    "quad_curvature": -0.33, "tau_common": -2.1e-10, "r_load": 770.0, "c_load": 120e-15,
    "gain_follower": 0.96, "v_follower": 0.8, "v_output": 0.55, "r_follower": 290.0, "c_follower": 175e-15,
    "i_follower": 250e-6, "v_knee": 0.06, "r_iref": 39e3, "i_quiescent": 240e-6,
}
CONTROLS = 0.0131 * 1.122 ** np.arange(bench.CODE_COUNT)
CONTROLS[0] = 1e-12


def write_table(path, names, columns):
    lines = [" ".join(names)]
    lines += [" ".join(f"{value:.10e}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join(lines) + "\n")


def fake_deck(writes, calls):
    """A stand-in for run_deck that records its call and writes the deck's table."""
    def run(name, folder, includes, parameters=None):
        calls.append((name, list(includes), dict(parameters or {})))
        writes(folder)
        return {}
    return run


def bench_circuit(name, first, last):
    lines = (bench.ROOT / "benches" / f"{name}.sp").read_text().splitlines()
    start = lines.index(first)
    end = next(number for number in range(start, len(lines)) if lines[number].startswith(last))
    return lines[start:end]


def model_card(name):
    lines = (bench.ROOT / "benches" / f"{name}.sp").read_text().splitlines()
    start = next(number for number, line in enumerate(lines) if line.startswith("ndut "))
    end = next(number for number in range(start + 2, len(lines)) if not lines[number].startswith("+"))
    return lines[start:end]


# Held codes

def test_held_codes_are_one_thirteen_and_the_top():
    print("checking the codes that the model is held to")
    assert bench.HELD_CODES == (1, 13, 33)
    assert bench.CODE_COUNT == 34


# DAC block run

def test_dac_controls_come_in_code_order(tmp_path, monkeypatch):
    print("reading each code's differential output from a DAC table")
    calls = []
    common_mode = np.full(bench.CODE_COUNT, 0.945)
    writes = lambda folder: write_table(folder / "dac_output.txt", ["code", "differential", "common_mode"],
                                        [np.arange(bench.CODE_COUNT), CONTROLS, common_mode])
    monkeypatch.setattr(bench, "run_deck", fake_deck(writes, calls))
    controls = bench.dac_controls(tmp_path, ["header.spice", "cells.spice"])
    assert controls == pytest.approx(CONTROLS, rel=1e-9)
    assert calls == [("dac", ["header.spice", "cells.spice"], {})]


@pytest.mark.parametrize("codes, message", [
    (np.arange(bench.CODE_COUNT - 1), "expected codes 0 to 33"),
    (np.arange(bench.CODE_COUNT)[::-1], "expected codes 0 to 33"),
    (np.arange(1, bench.CODE_COUNT + 1), "expected codes 0 to 33"),
])
def test_dac_table_with_other_codes_fails(tmp_path, monkeypatch, codes, message):
    print(f"refusing a DAC table with codes {codes[0]:g} to {codes[-1]:g}")
    writes = lambda folder: write_table(folder / "dac_output.txt", ["code", "differential"],
                                        [codes, np.linspace(0, 0.5, len(codes))])
    monkeypatch.setattr(bench, "run_deck", fake_deck(writes, []))
    with pytest.raises(BenchError, match=message):
        bench.dac_controls(tmp_path, [])


def test_dac_table_without_differential_fails(tmp_path, monkeypatch):
    print("refusing a DAC table that lacks the differential column")
    writes = lambda folder: write_table(folder / "dac_output.txt", ["code", "common_mode"],
                                        [np.arange(bench.CODE_COUNT), np.full(bench.CODE_COUNT, 0.945)])
    monkeypatch.setattr(bench, "run_deck", fake_deck(writes, []))
    with pytest.raises(BenchError, match="no column 'differential'"):
        bench.dac_controls(tmp_path, [])


def test_missing_dac_table_fails(tmp_path, monkeypatch):
    print("refusing a DAC run that wrote no table")
    monkeypatch.setattr(bench, "run_deck", fake_deck(lambda folder: None, []))
    with pytest.raises(BenchError, match="no such file"):
        bench.dac_controls(tmp_path, [])


# Controls for the model deck

def test_controls_are_written_as_control_section_parameters(tmp_path):
    print("writing three controls for the model deck")
    path = bench.write_controls(tmp_path, [1e-12, 0.0131453242, 0.50629139035])
    assert path == tmp_path / "code_controls.sp"
    assert path.read_text().splitlines() == [
        ".csparam codes = 3", ".csparam code_control_0 = 1e-12", ".csparam code_control_1 = 0.0131453242",
        ".csparam code_control_2 = 0.50629139"]


# Transistors at the held codes

def test_transistor_gains_come_back_per_held_code(tmp_path, monkeypatch):
    print("reading the coded VGA's gain at codes 1, 13 and 33")
    calls = []
    writes = lambda folder: write_table(folder / "code_transistor_gain.txt", ["code", "gain"],
                                        [bench.HELD_CODES, [-26.556, -14.5504, 5.4982]])
    monkeypatch.setattr(bench, "run_deck", fake_deck(writes, calls))
    gains = bench.run_code_transistors(tmp_path, ["header.spice", "cells.spice"])
    assert gains == pytest.approx({1: -26.556, 13: -14.5504, 33: 5.4982})
    name, includes, parameters = calls[0]
    assert name == "model_code"
    assert includes == ["header.spice", "cells.spice", bench.CODED_TOP_LEVEL, tmp_path / "held_codes.sp"]
    assert parameters == {}
    assert (tmp_path / "held_codes.sp").read_text().splitlines() == [
        ".csparam held_count = 3", ".csparam held_code_0 = 1", ".csparam held_code_1 = 13",
        ".csparam held_code_2 = 33"]


@pytest.mark.parametrize("codes", [(1, 13), (1, 12, 33), (33, 13, 1)])
def test_transistor_table_at_other_codes_fails(tmp_path, monkeypatch, codes):
    print(f"refusing a transistor table at codes {codes}")
    writes = lambda folder: write_table(folder / "code_transistor_gain.txt", ["code", "gain"],
                                        [codes, np.linspace(-26, 5, len(codes))])
    monkeypatch.setattr(bench, "run_deck", fake_deck(writes, []))
    with pytest.raises(BenchError, match="expected codes 1, 13, 33"):
        bench.run_code_transistors(tmp_path, [])


# Model at every code

def model_settings(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* empty header\n")
    return {"SIGNOFF_HEADER": str(header)}


def test_model_gains_come_back_for_every_code(tmp_path, monkeypatch):
    print("reading the model's gain at every code")
    calls = []
    gains = np.linspace(-180, 5.4, bench.CODE_COUNT)
    writes = lambda folder: write_table(folder / "model_code_gain.txt", ["code", "control", "gain"],
                                        [np.arange(bench.CODE_COUNT), CONTROLS, gains])
    monkeypatch.setattr(bench, "run_deck", fake_deck(writes, calls))
    monkeypatch.setattr(bench, "place_model", lambda folder: None)
    settings = model_settings(tmp_path)
    assert bench.run_code_model(tmp_path, settings, PARAMETERS, CONTROLS) == pytest.approx(gains)
    name, includes, parameters = calls[0]
    assert name == "model_code_behaviour"
    assert includes == [settings["SIGNOFF_HEADER"], tmp_path / "code_controls.sp"]
    assert parameters == PARAMETERS


def test_model_at_other_controls_fails(tmp_path, monkeypatch):
    print("refusing a model table run at controls other than the DAC's")
    shifted = CONTROLS * 1.001
    writes = lambda folder: write_table(folder / "model_code_gain.txt", ["code", "control", "gain"],
                                        [np.arange(bench.CODE_COUNT), shifted, np.zeros(bench.CODE_COUNT)])
    monkeypatch.setattr(bench, "run_deck", fake_deck(writes, []))
    monkeypatch.setattr(bench, "place_model", lambda folder: None)
    with pytest.raises(BenchError, match="controls other than the DAC's"):
        bench.run_code_model(tmp_path, model_settings(tmp_path), PARAMETERS, CONTROLS)


def test_model_deck_runs_every_code_in_one_run(tmp_path):
    print("running the model deck at 34 controls, checking that gain follows small controls")
    if not bench.OSDI.exists():
        pytest.fail(f"{bench.OSDI} is missing; run make model")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    controls = np.concatenate([[0.0], np.geomspace(1e-5, 0.5, bench.CODE_COUNT - 1)])
    parameters = dict(PARAMETERS, vdd=1.8)
    gains = bench.run_code_model(tmp_path, model_settings(tmp_path), parameters, controls)
    assert gains[0] == pytest.approx(-180, abs=0.1)
    assert np.diff(gains[1:9]) == pytest.approx(20 * np.log10(controls[2] / controls[1]), abs=0.01)
    assert np.all(np.diff(gains[1:]) > 0)


# Figure of the row

def test_error_is_the_largest_difference_at_the_held_codes():
    print("taking the largest model-to-transistor difference over codes 1, 13 and 33")
    model = np.linspace(-27, 5.4, bench.CODE_COUNT)
    model[0] = -180
    model[20] = 40
    transistors = {1: model[1] + 0.05, 13: model[13] - 0.12, 33: model[33] + 0.02}
    assert bench.code_gain_error(model, transistors) == pytest.approx(0.12)


# Decks

def test_transistor_deck_holds_the_code_bench_circuit():
    print("holding the transistor deck's sources, selects and loads to the code bench's")
    first = "* supplies, the VGA's and the logic's, and reference"
    assert bench_circuit("model_code", first, ".control") == bench_circuit("code", first, ".control")
    for name in ("model_code", "code"):
        assert "option noopiter" in (bench.ROOT / "benches" / f"{name}.sp").read_text().splitlines()


def test_model_deck_card_is_the_behaviour_deck_card():
    print("holding the model deck's fitted-parameter card to the behaviour deck's")
    assert model_card("model_code_behaviour") == model_card("model_behaviour")
