"""Input 1 dB compression"""

import math
import sys

import numpy as np

from measure.common import (
    EDGE_TOLERANCE, MeasureError, db, fundamental, nanoseconds, progress, read_columns, run_post,
    transfer)

SETTLING_PERIODS = 2
MIN_KEPT_PERIODS = 2
LEVEL_TOLERANCE = 0.01
COMPRESSION_DB = 1.0

# A rising EMF crossing this close before the data starts is taken as the start
ALIGN_TOLERANCE = 1e-3


def period_starts(time, source, frequency):
    """Start times of the whole periods in the run, on rising zero crossings of the EMF."""
    period = 1.0 / frequency
    total = math.floor((time[-1] - time[0]) / period + EDGE_TOLERANCE)
    if total < 1:
        raise MeasureError(
            f"too few whole periods, the run is shorter than one period ({nanoseconds(period)})")

    # Locate a rising crossing from the phase of the whole run, since every level shares that phase
    phase = np.angle(fundamental(time, source, time[0], total, frequency))
    crossing = -(phase + np.pi / 2) / (2 * np.pi * frequency)
    offset = (crossing - time[0]) % period
    if offset > (1 - ALIGN_TOLERANCE) * period:
        offset = 0.0
    first = time[0] + offset
    count = math.floor((time[-1] - first) / period + EDGE_TOLERANCE)
    if count < 1:
        raise MeasureError("too few whole periods after the first rising EMF crossing")
    return first + np.arange(count) * period


def levels(time, output, source, frequency):
    """Return (EMF amplitude, gain in dB) of each level, in order."""
    starts = period_starts(time, source, frequency)
    amplitudes = np.array([abs(fundamental(time, source, start, 1, frequency)) for start in starts])

    # Group periods of equal EMF amplitude
    groups = []
    for index, amplitude in enumerate(amplitudes):
        reference = amplitudes[groups[-1][0]] if groups else None
        if reference is not None and abs(amplitude - reference) <= LEVEL_TOLERANCE * reference:
            groups[-1].append(index)
        else:
            groups.append([index])

    # Measure each level after its settling periods
    found = []
    for number, group in enumerate(groups, 1):
        start = starts[group[0]]
        what = f"level {number} ({amplitudes[group[0]] * 1e3:.4g} mV from {nanoseconds(start)})"
        kept = len(group) - SETTLING_PERIODS
        if kept < MIN_KEPT_PERIODS:
            raise MeasureError(
                f"{what}: too few whole periods, {len(group)} held where "
                f"{SETTLING_PERIODS + MIN_KEPT_PERIODS} are needed")
        window = starts[group[SETTLING_PERIODS]]
        ratio = transfer(time, output, source, window, kept, frequency, what)
        amplitude = abs(fundamental(time, source, window, kept, frequency))
        found.append((amplitude, db(abs(ratio), what)))
        progress(f"compression: {what}, {len(group)} periods, gain {found[-1][1]:.3f} dB")

    # Require rising levels
    if len(found) < 2:
        raise MeasureError(f"levels not found, {len(found)} EMF level where at least 2 are needed")
    for (lower, _), (upper, _) in zip(found, found[1:]):
        if not upper > lower:
            raise MeasureError(
                f"levels are not in rising order, {upper * 1e3:.4g} mV follows {lower * 1e3:.4g} mV")
    return found


def compression_point(found):
    """Return the small-signal gain and the EMF amplitude where gain first falls 1 dB below it."""
    small = found[0][1]
    line = small - COMPRESSION_DB
    for (amplitude_above, gain_above), (amplitude, gain) in zip(found, found[1:]):
        if gain <= line:
            above = db(amplitude_above, "EMF amplitude")
            at = db(amplitude, "EMF amplitude")
            crossing = above + (line - gain_above) * (at - above) / (gain - gain_above)
            return small, 10 ** (crossing / 20)
    progress(f"compression: no level reaches {COMPRESSION_DB:g} dB compression, "
             f"p1db_in_mv is a lower bound at the highest level")
    return small, found[-1][0]


def measure(path, frequency):
    columns = read_columns(path, ("time", "vout", "vemf"))
    small, point = compression_point(levels(columns["time"], columns["vout"], columns["vemf"], frequency))
    return {
        "gain_small_db": small,
        "p1db_in_mv": point * 1e3,
    }


def main(argv=None):
    return run_post("compression", "compression.txt", measure, argv)


if __name__ == "__main__":
    sys.exit(main())
