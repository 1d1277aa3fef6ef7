"""Shared waveform measurement"""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

DEFAULT_FREQUENCY = 100e6
MIN_POINTS_PER_PERIOD = 64
MAX_POINTS_PER_PERIOD = 8192

# Windows may reach past the data by this fraction of a period, for rounding
EDGE_TOLERANCE = 1e-6


class MeasureError(Exception):
    """A measurement that cannot be made from the data given."""


def progress(message):
    print(message, file=sys.stderr, flush=True)


def nanoseconds(seconds):
    return f"{seconds * 1e9:.4g} ns"


def read_columns(path, names):
    """Read the named columns of an ngspice wrdata table with a header line."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot be read ({error})") from None

    # Find the header line, after any leading comment lines
    lines = text.splitlines()
    header_line = next((number for number, line in enumerate(lines, 1)
                        if line.strip() and not line.lstrip().startswith("*")), None)
    if header_line is None:
        raise MeasureError(f"{path}: file is empty")
    header = lines[header_line - 1].split()
    if all(_is_number(field) for field in header):
        raise MeasureError(f"{path}, line {header_line}: no header of vector names (set wr_vecnames)")

    # Locate the wanted columns
    lowered = [field.lower() for field in header]
    indices = {}
    for name in names:
        count = lowered.count(name.lower())
        if count == 0:
            raise MeasureError(f"{path}: no column '{name}' (columns: {' '.join(header)})")
        if count > 1:
            raise MeasureError(f"{path}: column '{name}' appears {count} times")
        indices[name] = lowered.index(name.lower())

    # Parse the rows
    rows = []
    row_lines = []
    for number, line in enumerate(lines[header_line:], header_line + 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(header):
            raise MeasureError(
                f"{path}, line {number}: {len(fields)} fields where the header has {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}, line {number}: cannot parse '{line.strip()[:80]}'") from None
        row_lines.append(number)
    if len(rows) < 2:
        raise MeasureError(f"{path}: {len(rows)} data rows, at least 2 are needed")
    table = np.array(rows)

    # Reject values that are not finite
    bad = np.argwhere(~np.isfinite(table))
    if bad.size:
        row, column = bad[0]
        raise MeasureError(
            f"{path}, line {row_lines[row]}: {header[column]} is {table[row, column]}")

    # Require rising time
    columns = {name: table[:, index] for name, index in indices.items()}
    if "time" in columns:
        steps = np.diff(columns["time"])
        if np.any(steps <= 0):
            row = int(np.flatnonzero(steps <= 0)[0]) + 1
            raise MeasureError(f"{path}, line {row_lines[row]}: time does not increase")
    return columns


def _is_number(field):
    try:
        float(field)
    except ValueError:
        return False
    return True


def window_start(time, end, periods, frequency, what):
    """Start of a window of whole periods that ends at the given time."""
    period = 1.0 / frequency
    start = end - periods * period
    slack = EDGE_TOLERANCE * period
    if start < time[0] - slack or end > time[-1] + slack:
        raise MeasureError(
            f"{what}: too few whole periods, {periods} periods of {nanoseconds(period)} ending at "
            f"{nanoseconds(end)} do not fit in the data from {nanoseconds(time[0])} "
            f"to {nanoseconds(time[-1])}")
    return start


def fundamental(time, values, start, periods, frequency):
    """Complex amplitude of the fundamental over whole periods (A cos(wt + p) gives A e^jp)."""
    if periods < 1 or int(periods) != periods:
        raise MeasureError(f"a window needs a whole number of periods, not {periods}")
    periods = int(periods)
    period = 1.0 / frequency
    stop = start + periods * period

    # Resample at least as finely as the data
    inside = np.count_nonzero((time >= start) & (time <= stop))
    points = min(MAX_POINTS_PER_PERIOD, max(MIN_POINTS_PER_PERIOD, math.ceil(inside / periods)))
    count = periods * points
    grid = start + np.arange(count) * (period / points)
    samples = np.interp(grid, time, values)

    # Take the single DFT bin, with the phase kept in whole cycles for precision
    cycles = frequency * grid
    cycles -= np.floor(cycles)
    return 2.0 / count * np.sum(samples * np.exp(-2j * np.pi * cycles))


def transfer(time, output, source, start, periods, frequency, what):
    """Complex ratio of the output fundamental to the source fundamental."""
    source_amplitude = fundamental(time, source, start, periods, frequency)
    if source_amplitude == 0:
        raise MeasureError(f"{what}: the EMF fundamental is zero")
    return fundamental(time, output, start, periods, frequency) / source_amplitude


def db(ratio, what="gain"):
    if not (math.isfinite(ratio) and ratio > 0):
        raise MeasureError(f"{what}: magnitude ratio {ratio} has no value in dB")
    return 20.0 * math.log10(ratio)


def wrap_degrees(angle):
    """Wrap an angle in degrees into (-180, 180]."""
    return 180.0 - (180.0 - angle) % 360.0


def phase_degrees(ratio):
    return wrap_degrees(math.degrees(np.angle(ratio)))


def print_figures(figures):
    """Print each figure as 'name = number', or nothing if any is not finite."""
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasureError(f"{name} is {value}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def run_post(post, file_name, measure, argv=None, frequency=DEFAULT_FREQUENCY):
    """Command-line entry shared by the posts. Returns the exit status."""
    parser = argparse.ArgumentParser(
        prog=f"python3 -m measure.{post}",
        description=f"Read {file_name} from $SIGNOFF_DIR and print figures as 'name = number'.")
    parser.add_argument(
        "--data", type=Path, help=f"wrdata table to read in place of $SIGNOFF_DIR/{file_name}")
    parser.add_argument(
        "--frequency", type=float, default=frequency,
        help=f"test frequency in Hz (default {frequency:g})")
    arguments = parser.parse_args(argv)

    try:
        if not (math.isfinite(arguments.frequency) and arguments.frequency > 0):
            raise MeasureError(f"frequency {arguments.frequency} is not a positive number")
        path = arguments.data
        if path is None:
            folder = os.environ.get("SIGNOFF_DIR")
            if not folder:
                raise MeasureError("SIGNOFF_DIR is not set and no --data was given")
            path = Path(folder) / file_name
        progress(f"{post}: reading {path}")
        print_figures(measure(path, arguments.frequency))
    except MeasureError as error:
        print(f"{post}: error: {error}", file=sys.stderr)
        return 1
    return 0
