"""Full gain and phase tests"""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import gain

ROOT = Path(__file__).resolve().parents[1]
FREQUENCY = 100e6
PERIOD = 1 / FREQUENCY


def write_gain(path, factor=2.0, delay=0.0, frequency=FREQUENCY, early_factor=None):
    steps = 25e-12 * np.random.default_rng(5).uniform(0.3, 1.7, 8000)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time <= 10 / frequency]
    omega = 2 * np.pi * frequency
    source = 0.02 * np.sin(omega * time)
    output = factor * 0.02 * np.sin(omega * (time - delay))
    if early_factor is not None:
        output = np.where(time < 4.8 / frequency, early_factor / factor * output, output)
    np.savetxt(path, np.column_stack([time, output, source]), fmt="% .8e",
               header="time  vout  vemf", comments=" ")
    return path


def test_gain_of_two_in_phase(tmp_path):
    figures = gain.measure(write_gain(tmp_path / "gain.txt"), FREQUENCY)
    assert figures["gain_full_db"] == pytest.approx(6.0206, abs=0.001)
    assert figures["gain_phase_deg"] == pytest.approx(0, abs=0.01)


def test_inverted_output_reads_180(tmp_path):
    figures = gain.measure(write_gain(tmp_path / "gain.txt", factor=-2.0), FREQUENCY)
    assert figures["gain_full_db"] == pytest.approx(6.0206, abs=0.001)
    assert abs(figures["gain_phase_deg"]) == pytest.approx(180, abs=0.01)
    assert -180 < figures["gain_phase_deg"] <= 180


@pytest.mark.parametrize("delay, phase", [(1e-9, -36), (6e-9, 144), (-1e-9, 36)])
def test_delay_gives_phase_with_sign(tmp_path, delay, phase):
    figures = gain.measure(write_gain(tmp_path / "gain.txt", delay=delay), FREQUENCY)
    assert figures["gain_phase_deg"] == pytest.approx(phase, abs=0.01)


def test_only_last_five_periods_count(tmp_path):
    path = write_gain(tmp_path / "gain.txt", factor=0.5, early_factor=4.0)
    assert gain.measure(path, FREQUENCY)["gain_full_db"] == pytest.approx(-6.0206, abs=0.001)


def test_frequency_option(tmp_path, capsys):
    path = write_gain(tmp_path / "gain.txt", delay=2e-9, frequency=50e6)
    assert gain.main(["--data", str(path), "--frequency", "50e6"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].startswith("gain_full_db = 6.020")
    assert float(lines[1].split("=")[1]) == pytest.approx(-36, abs=0.01)


def test_module_prints_figures(tmp_path):
    write_gain(tmp_path / "gain.txt", factor=-2.0)
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, "-m", "measure.gain"], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert set(figures) == {"gain_full_db", "gain_phase_deg"}
    assert float(figures["gain_full_db"]) == pytest.approx(6.0206, abs=0.001)
    assert abs(float(figures["gain_phase_deg"])) == pytest.approx(180, abs=0.01)
