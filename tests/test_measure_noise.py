"""Noise and resistor noise tests"""

import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from measure import noise
from measure.common import MeasureError

CASES = Path(__file__).resolve().parent / "cases"
SOURCE = 4 * noise.BOLTZMANN * 290 * 200


def figures_of(result):
    return {name: float(value) for name, value in (line.split(" = ") for line in result.stdout.splitlines())}


# Noise

def test_flicker_case_gives_known_densities(tmp_path, run_post):
    shutil.copytree(CASES / "noise_flicker", tmp_path, dirs_exist_ok=True)
    result = run_post("noise", tmp_path)
    assert result.returncode == 0, result.stderr
    figures = figures_of(result)
    band = 5 * math.sqrt(1 + 10e6 * math.log(300) / 299e6)
    assert figures["noise_full_nv"] == pytest.approx(5 * math.sqrt(1.1), rel=1e-4)
    assert figures["noise_full_band_nv"] == pytest.approx(band, rel=1e-3)
    assert figures["noise_reduced_nv"] == pytest.approx(50 * math.sqrt(1.1), rel=1e-4)
    assert figures["noise_reduced_band_nv"] == pytest.approx(10 * band, rel=1e-3)
    assert figures["nf_full_db"] == pytest.approx(10 * math.log10(1 + 27.5e-18 / SOURCE), abs=0.005)
    assert figures["nf_reduced_db"] == pytest.approx(10 * math.log10(1 + 2750e-18 / SOURCE), abs=0.005)


def test_source_noise_alone_gives_3_db():
    assert noise.noise_figure(math.sqrt(SOURCE)) == pytest.approx(10 * math.log10(2), abs=1e-9)


def test_band_average_of_white_noise_is_its_density():
    frequency = np.geomspace(1e5, 1e9, 81)
    assert noise.band_average(frequency, np.full(81, 3e-9), 1e6, 300e6) == pytest.approx(3e-9, rel=1e-9)


def test_band_outside_the_data_fails():
    frequency = np.geomspace(1e6, 1e8, 41)
    with pytest.raises(MeasureError, match="outside the data"):
        noise.band_average(frequency, np.full(41, 3e-9), 1e6, 300e6)


@pytest.mark.parametrize("case", ["garbled", "missing response", "short response", "negative"])
def test_bad_noise_input_fails(tmp_path, run_post, case):
    shutil.copytree(CASES / "noise_flicker", tmp_path, dirs_exist_ok=True)
    if case == "garbled":
        shutil.copy(CASES / "noise_garbled" / "noise_full.txt", tmp_path)
        message = "cannot parse"
    elif case == "missing response":
        (tmp_path / "response_reduced.txt").unlink()
        message = "response_reduced.txt: no such file"
    elif case == "short response":
        lines = (tmp_path / "response_full.txt").read_text().splitlines()
        (tmp_path / "response_full.txt").write_text("\n".join(lines[:40]) + "\n")
        message = "outside the data"
    else:
        lines = (tmp_path / "noise_full.txt").read_text().splitlines()
        lines[10] = lines[10].rsplit(None, 1)[0] + " -1e-08"
        (tmp_path / "noise_full.txt").write_text("\n".join(lines) + "\n")
        message = "negative noise density"
    result = run_post("noise", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr


# Resistor noise

def test_resistor_figures_at_27_c(tmp_path, run_post, monkeypatch):
    shutil.copytree(CASES / "resistor_silent", tmp_path, dirs_exist_ok=True)
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    result = run_post("resistor_noise", tmp_path)
    assert result.returncode == 0, result.stderr
    figures = figures_of(result)
    assert figures["schematic_thermal_nv"] == pytest.approx(4.0714, abs=1e-4)
    assert figures["schematic_noise_ratio"] == pytest.approx(1, abs=1e-5)
    assert figures["extracted_noise_ratio"] == 0


def test_resistor_noise_scales_with_temperature(tmp_path, run_post, monkeypatch):
    shutil.copytree(CASES / "resistor_silent", tmp_path, dirs_exist_ok=True)
    monkeypatch.setenv("SIGNOFF_TEMP", "-40")
    figures = figures_of(run_post("resistor_noise", tmp_path))
    assert figures["schematic_thermal_nv"] == pytest.approx(4.0714 * math.sqrt(233.15 / 300.15), abs=1e-4)


def test_resistor_needs_the_corner_temperature(tmp_path, run_post, monkeypatch):
    shutil.copytree(CASES / "resistor_silent", tmp_path, dirs_exist_ok=True)
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    result = run_post("resistor_noise", tmp_path)
    assert result.returncode != 0
    assert "SIGNOFF_TEMP is not set" in result.stderr


def test_missing_resistor_table_fails(tmp_path, run_post, monkeypatch):
    shutil.copy(CASES / "resistor_silent" / "resistor_schematic.txt", tmp_path)
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    result = run_post("resistor_noise", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "resistor_extracted.txt: no such file" in result.stderr

