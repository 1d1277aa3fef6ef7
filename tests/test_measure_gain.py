"""Full gain and phase tests"""

from pathlib import Path

import numpy as np
import pytest

from measure import gain
from measure.common import MeasureError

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


def test_module_prints_figures(tmp_path, run_post):
    write_gain(tmp_path / "gain.txt", factor=-2.0)
    result = run_post("gain", tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert set(figures) == {"gain_full_db", "gain_phase_deg"}
    assert float(figures["gain_full_db"]) == pytest.approx(6.0206, abs=0.001)
    assert abs(float(figures["gain_phase_deg"])) == pytest.approx(180, abs=0.01)


CASES = Path(__file__).resolve().parent / "cases"


@pytest.mark.parametrize("case, phase", [("gain_in_phase.txt", 0.0), ("gain_inverted.txt", 180.0)])
def test_committed_cases(case, phase):
    figures = gain.measure(CASES / case, FREQUENCY)
    assert figures["gain_full_db"] == pytest.approx(6.0206, abs=0.001)
    assert abs(figures["gain_phase_deg"]) == pytest.approx(phase, abs=0.01)


def test_committed_garbled_case_fails(run_post, tmp_path):
    (tmp_path / "gain.txt").write_text((CASES / "gain_garbled.txt").read_text())
    result = run_post("gain", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "cannot parse" in result.stderr


def test_leading_comment_is_skipped_but_not_inside(tmp_path):
    path = tmp_path / "gain.txt"
    text = (CASES / "gain_in_phase.txt").read_text().splitlines()
    text.insert(50, "* a comment inside the data")
    path.write_text("\n".join(text) + "\n")
    with pytest.raises(MeasureError, match="line 51"):
        gain.measure(path, FREQUENCY)
