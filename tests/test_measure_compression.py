"""Input 1 dB compression tests"""

import numpy as np
import pytest

from measure import compression
from measure.common import MeasureError

PERIOD = 10e-9
OMEGA = 2 * np.pi / PERIOD
AMPLITUDES_MV = [10, 20, 50, 100, 200, 300]


def write_staircase(path, gains_db, amplitudes_mv=AMPLITUDES_MV, periods=6, shift=0.0):
    """Write a staircase held for whole periods, changing where sin(wt - shift) rises through zero.

    The first two periods of every level carry 1.5 times the gain, as a settling error.
    """
    held = [periods] * len(gains_db) if np.isscalar(periods) else periods
    offset = shift / OMEGA
    edges = offset + PERIOD * np.concatenate(([0], np.cumsum(held)))
    stop = edges[-1]

    # Space the samples unevenly, with points on the level changes
    steps = 40e-12 * np.random.default_rng(17).uniform(0.3, 1.7, int(stop / 20e-12))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[np.min(np.abs(time[:, None] - edges), axis=1) > 2e-12]
    time = np.union1d(time[time < stop], edges)

    # Hold each amplitude and gain from one rising crossing to the next
    level = np.clip(np.searchsorted(edges, time, side="right") - 1, 0, len(held) - 1)
    settling = time < edges[level] + 2 * PERIOD
    amplitude = np.asarray(amplitudes_mv, float)[level] * 1e-3
    factor = 10 ** (np.asarray(gains_db, float)[level] / 20) * np.where(settling, 1.5, 1.0)
    source = amplitude * np.sin(OMEGA * time - shift)
    np.savetxt(path, np.column_stack([time, factor * source, source]), fmt="% .8e",
               header="time  vout  vemf", comments=" ")
    return path


def measure(tmp_path, gains_db, **options):
    return compression.measure(write_staircase(tmp_path / "compression.txt", gains_db, **options), 1 / PERIOD)


def test_levels_are_found(tmp_path):
    path = write_staircase(tmp_path / "compression.txt", [12, 11, 10, 9], amplitudes_mv=[50, 51.5, 100, 103])
    columns = compression.read_columns(path, ("time", "vout", "vemf"))
    found = compression.levels(columns["time"], columns["vout"], columns["vemf"], 1 / PERIOD)
    assert [amplitude * 1e3 for amplitude, _ in found] == pytest.approx([50, 51.5, 100, 103], rel=1e-4)
    assert [gain for _, gain in found] == pytest.approx([12, 11, 10, 9], abs=0.001)


@pytest.mark.parametrize("shift", [0.0, np.pi / 2])
def test_interpolates_in_db_of_amplitude(tmp_path, shift):
    figures = measure(tmp_path, [12, 12.2, 11.9, 11.5, 10.5, 9], shift=shift)
    assert figures["gain_small_db"] == pytest.approx(12, abs=0.001)
    assert figures["p1db_in_mv"] == pytest.approx(100 * 2 ** 0.5, abs=0.05)


@pytest.mark.parametrize("gains_db, point_mv", [
    ([12, 10.0, 11.8, 10.8, 11.5, 9], 10 * 2 ** (1 / 2)),
    ([12, 10.8, 11.8, 10.0, 11.5, 9], 10 * 2 ** (1 / 1.2)),
])
def test_first_crossing_is_taken(tmp_path, gains_db, point_mv):
    assert measure(tmp_path, gains_db)["p1db_in_mv"] == pytest.approx(point_mv, abs=0.01)


def test_no_compression_gives_highest_level(tmp_path, capsys):
    figures = measure(tmp_path, [12, 11.9, 11.8, 11.6, 11.3, 11.1])
    assert figures["p1db_in_mv"] == pytest.approx(300, abs=0.1)
    assert "lower bound" in capsys.readouterr().err


def test_short_level_fails(tmp_path):
    with pytest.raises(MeasureError, match="level 3 .*too few whole periods"):
        measure(tmp_path, [12, 12, 11, 10], amplitudes_mv=[10, 20, 50, 100], periods=[6, 6, 3, 6])


def test_falling_levels_fail(tmp_path):
    with pytest.raises(MeasureError, match="not in rising order"):
        measure(tmp_path, [12, 12, 11, 10], amplitudes_mv=[10, 50, 20, 100])


def test_single_level_fails(tmp_path):
    with pytest.raises(MeasureError, match="levels not found"):
        measure(tmp_path, [12], amplitudes_mv=[10], periods=10)


def test_module_prints_figures(tmp_path, run_post):
    write_staircase(tmp_path / "compression.txt", [12, 12, 11.9, 11.5, 10.5, 9])
    result = run_post("compression", tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert set(figures) == {"gain_small_db", "p1db_in_mv"}
    assert float(figures["p1db_in_mv"]) == pytest.approx(141.42, abs=0.05)
