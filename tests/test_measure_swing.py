"""Output swing tests"""

import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from measure import swing

CASES = Path(__file__).resolve().parent / "cases"


def test_swing_is_output_at_the_1_db_point(tmp_path, run_post):
    shutil.copy(CASES / "swing_compressing.txt", tmp_path / "swing.txt")
    result = run_post("swing", tmp_path)
    assert result.returncode == 0, result.stderr
    figures = {name: float(value) for name, value in (line.split(" = ") for line in result.stdout.splitlines())}
    point = math.sqrt(200 * 300)
    assert figures["gain_small_db"] == pytest.approx(12, abs=0.001)
    assert figures["p1db_in_mv"] == pytest.approx(point, rel=5e-3)
    assert figures["swing_mv"] == pytest.approx(point * 10 ** (11 / 20), rel=5e-3)


def test_swing_without_compression_fails(tmp_path, run_post):
    shutil.copy(CASES / "swing_linear.txt", tmp_path / "swing.txt")
    result = run_post("swing", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "no level reaches 1 dB compression" in result.stderr


def test_swing_levels_give_output_amplitudes():
    levels = swing.output_levels([(0.1, 6.0206), (0.2, 0.0)])
    assert np.ravel(levels) == pytest.approx([0.1, 0.2, 0.2, 0.2], rel=1e-4)


def test_missing_swing_table_fails(tmp_path, run_post):
    result = run_post("swing", tmp_path)
    assert result.returncode != 0
    assert "swing.txt: no such file" in result.stderr
