"""Gain span tests"""

import numpy as np
import pytest

from measure import function
from measure.common import MeasureError

PERIOD = 10e-9
OMEGA = 2 * np.pi / PERIOD
STOP = 100e-9


def write_function(path, leave=47.3e-9, edge=50e-12, null_factor=0.02, edge_factor=10.0):
    """Write a run whose gain is 2 before the control step and null_factor at its end."""
    # Space the samples unevenly, with points on the control corners
    breaks = np.array([leave, leave + edge, STOP])
    steps = 20e-12 * np.random.default_rng(11).uniform(0.3, 1.7, 12000)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[np.min(np.abs(time[:, None] - breaks), axis=1) > 2e-12]
    time = np.union1d(time[time < STOP], breaks)

    # Build the control edge and the gain around it
    control = 0.6 * np.clip((leave + edge - time) / edge, 0, 1)
    factor = np.select(
        [time < 10e-9, time <= leave, time < leave + edge, time < leave + edge + 15e-9],
        [1.0, 2.0, edge_factor, 0.2], null_factor)
    source = 0.02 * np.sin(OMEGA * time)
    np.savetxt(path, np.column_stack([time, factor * source, source, control]), fmt="% .8e",
               header="time  vout  vemf  vctl", comments=" ")
    return path


def test_span_of_forty_db(tmp_path):
    figures = function.measure(write_function(tmp_path / "function.txt"), 1 / PERIOD)
    assert figures["gain_full_db"] == pytest.approx(6.0206, abs=0.001)
    assert figures["gain_null_db"] == pytest.approx(-33.9794, abs=0.001)
    assert figures["gain_span_db"] == pytest.approx(40.0, abs=0.001)


def test_full_window_ends_where_the_control_leaves(tmp_path):
    path = write_function(tmp_path / "function.txt", leave=40e-9, edge=3e-9)
    figures = function.measure(path, 1 / PERIOD)
    assert figures["gain_full_db"] == pytest.approx(6.0206, abs=0.001)
    assert figures["gain_span_db"] == pytest.approx(40.0, abs=0.001)


@pytest.mark.parametrize("null_factor, span", [(0.0, 120.0), (2e-7, 120.0), (2e-5, 100.0)])
def test_span_is_clipped_at_120_db(tmp_path, null_factor, span):
    path = write_function(tmp_path / "function.txt", null_factor=null_factor)
    figures = function.measure(path, 1 / PERIOD)
    assert figures["gain_span_db"] == pytest.approx(span, abs=0.01)
    assert figures["gain_null_db"] == pytest.approx(6.0206 - span, abs=0.01)


@pytest.mark.parametrize("leave, message", [
    (25e-9, "full window before the control step: too few whole periods"),
    (80e-9, "null window: too few whole periods"),
])
def test_windows_must_fit(tmp_path, leave, message):
    path = write_function(tmp_path / "function.txt", leave=leave)
    with pytest.raises(MeasureError, match=message):
        function.measure(path, 1 / PERIOD)


def test_missing_step_fails(tmp_path):
    time = np.linspace(0, STOP, 5001)
    source = 0.02 * np.sin(OMEGA * time)
    path = tmp_path / "function.txt"
    np.savetxt(path, np.column_stack([time, source, source, np.full_like(time, 0.6)]),
               header="time vout vemf vctl", comments=" ")
    with pytest.raises(MeasureError, match="no control step found"):
        function.measure(path, 1 / PERIOD)


def test_missing_control_column_fails(tmp_path):
    path = write_function(tmp_path / "function.txt")
    lines = path.read_text().splitlines()
    path.write_text("\n".join([lines[0].replace("vctl", "vc")] + lines[1:]))
    with pytest.raises(MeasureError, match="no column 'vctl'"):
        function.measure(path, 1 / PERIOD)


def test_module_prints_figures(tmp_path, run_post):
    write_function(tmp_path / "function.txt", null_factor=0.0)
    result = run_post("function", tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["gain_span_db"]) == 120
    assert float(figures["gain_null_db"]) == pytest.approx(6.0206 - 120, abs=0.001)
