"""Load-node impedance tests"""

import shutil
from pathlib import Path

import numpy as np
import pytest

from measure import load_node
from measure.common import MeasureError

CASES = Path(__file__).resolve().parent / "cases"


def figures_of(result):
    return {name: float(value) for name, value in (line.split(" = ") for line in result.stdout.splitlines())}


def test_one_pole_case_gives_known_figures(tmp_path, run_post):
    shutil.copytree(CASES / "load_node", tmp_path, dirs_exist_ok=True)
    result = run_post("load_node", tmp_path)
    assert result.returncode == 0, result.stderr
    figures = figures_of(result)
    assert figures["z_full_ohm"] == pytest.approx(1500, rel=1e-5)
    assert figures["z_reduced_ohm"] == pytest.approx(1425, rel=1e-5)
    assert figures["z_null_ohm"] == pytest.approx(1410, rel=1e-5)
    assert figures["pole_full_mhz"] == pytest.approx(1500, rel=2e-3)
    assert figures["pole_reduced_mhz"] == pytest.approx(1650, rel=2e-3)
    assert figures["pole_null_mhz"] == pytest.approx(1680, rel=2e-3)
    assert figures["z_change_pct"] == pytest.approx(-6, abs=0.01)
    assert figures["pole_change_pct"] == pytest.approx(12, abs=0.3)
    assert figures["z_reduced_change_pct"] == pytest.approx(-5, abs=0.01)
    assert figures["pole_reduced_change_pct"] == pytest.approx(10, abs=0.3)


def test_change_takes_its_sign_from_full_control(tmp_path, run_post):
    shutil.copytree(CASES / "load_node", tmp_path, dirs_exist_ok=True)
    (tmp_path / "load_full.txt").rename(tmp_path / "swap.txt")
    (tmp_path / "load_null.txt").rename(tmp_path / "load_full.txt")
    (tmp_path / "swap.txt").rename(tmp_path / "load_null.txt")
    result = run_post("load_node", tmp_path)
    assert result.returncode == 0, result.stderr
    figures = figures_of(result)
    assert figures["z_change_pct"] == pytest.approx(100 * (1500 / 1410 - 1), abs=0.01)
    assert figures["pole_change_pct"] == pytest.approx(100 * (1500 / 1680 - 1), abs=0.3)


def test_pole_of_a_fine_one_pole_sweep():
    frequency = np.geomspace(1e6, 1e10, 801)
    impedance = 700 / np.sqrt(1 + (frequency / 2e9) ** 2)
    assert load_node.pole(frequency, impedance, 1e6, impedance[0], "sweep") == pytest.approx(2e9, rel=1e-4)


def test_sweep_that_stops_short_of_the_pole_fails():
    frequency = np.geomspace(1e6, 1e9, 121)
    impedance = 700 / np.sqrt(1 + (frequency / 2e9) ** 2)
    with pytest.raises(MeasureError, match="never falls 3 dB"):
        load_node.pole(frequency, impedance, 1e6, impedance[0], "sweep")


@pytest.mark.parametrize("case, message", [
    ("garbled", "load_null.txt, line 51: cannot parse"),
    ("missing", "load_reduced.txt: no such file"),
    ("short", "never falls 3 dB"),
    ("zero", "values must be positive"),
])
def test_bad_input_fails(tmp_path, run_post, case, message):
    shutil.copytree(CASES / "load_node", tmp_path, dirs_exist_ok=True)
    if case == "garbled":
        shutil.copy(CASES / "load_node_garbled" / "load_null.txt", tmp_path)
    elif case == "missing":
        (tmp_path / "load_reduced.txt").unlink()
    elif case == "short":
        lines = (tmp_path / "load_full.txt").read_text().splitlines()
        (tmp_path / "load_full.txt").write_text("\n".join(lines[:100]) + "\n")
    else:
        lines = (tmp_path / "load_full.txt").read_text().splitlines()
        lines[2] = lines[2].rsplit(None, 1)[0] + " 0.0"
        (tmp_path / "load_full.txt").write_text("\n".join(lines) + "\n")
    result = run_post("load_node", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr
