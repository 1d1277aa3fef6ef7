"""Shared measurement tests"""

import math

import numpy as np
import pytest

from measure import common, gain
from measure.common import MeasureError

FREQUENCY = 100e6
PERIOD = 1 / FREQUENCY
OMEGA = 2 * np.pi * FREQUENCY


def write_table(path, names, columns):
    np.savetxt(path, np.column_stack(columns), fmt="% .8e", header="  ".join(names), comments=" ")
    return path


def uneven_time(stop, step):
    steps = step * np.random.default_rng(3).uniform(0.3, 1.7, int(2 * stop / step))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < stop - 0.05 * step], stop)


def sine_table(path, periods=8, gain_factor=2.0):
    time = uneven_time(periods * PERIOD, 20e-12)
    source = 0.02 * np.sin(OMEGA * time)
    return write_table(path, ["time", "vout", "vemf"], [time, gain_factor * source, source])


# Reader

def test_columns_are_found_by_name(tmp_path):
    time = np.array([0.0, 1e-12, 3e-12])
    path = write_table(tmp_path / "t.txt", ["vemf", "time", "vout"], [time * 2, time, time * 3])
    columns = common.read_columns(path, ("time", "vout", "vemf"))
    assert np.allclose(columns["time"], time)
    assert np.allclose(columns["vout"], time * 3)
    assert np.allclose(columns["vemf"], time * 2)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        common.read_columns(tmp_path / "absent.txt", ("time",))


def test_missing_column_fails(tmp_path):
    path = write_table(tmp_path / "t.txt", ["time", "vout"], [[0.0, 1e-12], [0.0, 1.0]])
    with pytest.raises(MeasureError, match="no column 'vemf'"):
        common.read_columns(path, ("time", "vout", "vemf"))


@pytest.mark.parametrize("body, message", [
    ("", "empty"),
    (" 0 1\n 1e-12 2\n", "no header"),
    (" time vout\n 0 1\n 1e-12 2.0.1\n", "line 3: cannot parse"),
    (" time vout\n 0 1\n 1e-12\n", "line 3: 1 fields"),
    (" time vout\n 0 1\n 1e-12 nan\n", "line 3: vout is nan"),
    (" time vout\n 0 1\n 1e-12 -inf\n", "line 3: vout is -inf"),
    (" time vout\n 0 1\n 2e-12 2\n 2e-12 3\n", "line 4: time does not increase"),
    (" time vout\n 0 1\n", "1 data rows"),
    (" time vout vout\n 0 1 1\n 1e-12 2 2\n", "appears 2 times"),
])
def test_bad_table_fails(tmp_path, body, message):
    path = tmp_path / "t.txt"
    path.write_text(body)
    with pytest.raises(MeasureError, match=message):
        common.read_columns(path, ("time", "vout"))


# Fundamental and helpers

def test_fundamental_on_uneven_steps():
    time = uneven_time(4 * PERIOD, 30e-12)
    values = 0.1 + 0.3 * np.cos(OMEGA * time + math.radians(30)) + 0.2 * np.sin(3 * OMEGA * time)
    amplitude = common.fundamental(time, values, PERIOD, 3, FREQUENCY)
    assert abs(amplitude) == pytest.approx(0.3, rel=1e-4)
    assert math.degrees(np.angle(amplitude)) == pytest.approx(30, abs=0.01)


def test_window_needs_whole_periods():
    time = np.linspace(0, 2.5 * PERIOD, 1000)
    assert common.window_start(time, time[-1], 2, FREQUENCY, "w") == pytest.approx(0.5 * PERIOD)
    with pytest.raises(MeasureError, match="too few whole periods"):
        common.window_start(time, time[-1], 3, FREQUENCY, "w")


@pytest.mark.parametrize("angle, wrapped", [
    (180, 180), (-180, 180), (190, -170), (-190, 170), (540, 180), (-0.5, -0.5), (359, -1)])
def test_wrap_degrees(angle, wrapped):
    assert common.wrap_degrees(angle) == pytest.approx(wrapped)


def test_db_rejects_zero():
    assert common.db(2.0) == pytest.approx(6.0206, abs=1e-4)
    with pytest.raises(MeasureError):
        common.db(0.0)


def test_no_figure_is_printed_when_one_is_not_finite(capsys):
    with pytest.raises(MeasureError, match="b is nan"):
        common.print_figures({"a": 1.0, "b": math.nan})
    assert capsys.readouterr().out == ""


# Command-line entry

@pytest.mark.parametrize("case", ["missing file", "missing column", "garbled", "nan", "too short"])
def test_post_fails_without_figures(tmp_path, capsys, case):
    path = sine_table(tmp_path / "gain.txt", periods=3 if case == "too short" else 8)
    lines = path.read_text().splitlines()
    if case == "missing file":
        path = tmp_path / "absent.txt"
    elif case == "missing column":
        path.write_text("\n".join([lines[0].replace("vemf", "vin")] + lines[1:]))
    elif case == "garbled":
        path.write_text("\n".join(lines[:40] + [lines[40][:20] + "x"] + lines[41:]))
    elif case == "nan":
        path.write_text("\n".join(lines[:40] + [lines[40].rsplit(None, 1)[0] + " nan"] + lines[41:]))
    status = gain.main(["--data", str(path)])
    captured = capsys.readouterr()
    assert status != 0
    assert captured.out == ""
    assert "error:" in captured.err


def test_post_needs_a_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert gain.main([]) != 0
    assert "SIGNOFF_DIR" in capsys.readouterr().err


@pytest.mark.parametrize("post", ["function", "gain", "compression"])
def test_module_exits_non_zero_on_missing_file(tmp_path, post, run_post):
    result = run_post(post, tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert f"{post}.txt: no such file" in result.stderr
