"""Gain span from full to null control"""

import sys

import numpy as np

from measure.common import (
    MeasureError, db, nanoseconds, progress, read_columns, run_post, transfer, window_start)

PERIODS = 3
SPAN_LIMIT_DB = 120.0

# The control counts as still or settled within this fraction of its start value
CONTROL_TOLERANCE = 0.01


def control_step(time, control):
    """Return the time the control leaves its start value and the time it has settled."""
    initial = control[0]
    if not initial > 0:
        raise MeasureError(f"vctl starts at {initial:g} V, so it does not start at full gain")

    # Find the first fall below half
    below = np.flatnonzero(control < initial / 2)
    if below.size == 0:
        raise MeasureError(
            f"no control step found, vctl never falls below half its start value ({initial / 2:g} V)")
    crossing = below[0]
    final = control[-1]
    if not final < initial / 2:
        raise MeasureError(f"vctl ends at {final:g} V, above half its start value")

    # Trace the edge back to its start and on to its end
    tolerance = CONTROL_TOLERANCE * initial
    still = np.flatnonzero(np.abs(control[:crossing] - initial) <= tolerance)
    moving = np.flatnonzero(np.abs(control - final) > tolerance)
    return time[still[-1]], time[moving[-1] + 1]


def measure(path, frequency):
    columns = read_columns(path, ("time", "vout", "vemf", "vctl"))
    time, output, source = columns["time"], columns["vout"], columns["vemf"]

    # Place the windows about the control step
    leave, settled = control_step(time, columns["vctl"])
    progress(f"function: vctl leaves its start at {nanoseconds(leave)} and settles at {nanoseconds(settled)}")
    full_start = window_start(time, leave, PERIODS, frequency, "full window before the control step")
    null_end = time[-1]
    null_start = window_start(time, null_end, PERIODS, frequency, "null window")
    if null_start < settled:
        raise MeasureError(
            f"null window: too few whole periods, the run ends {nanoseconds(null_end - settled)} after "
            f"the control settles, {PERIODS} periods are needed")
    progress(f"function: full window {nanoseconds(full_start)} to {nanoseconds(leave)}, "
             f"null window {nanoseconds(null_start)} to {nanoseconds(null_end)}")

    # Compare the gains
    full = abs(transfer(time, output, source, full_start, PERIODS, frequency, "full window"))
    null = abs(transfer(time, output, source, null_start, PERIODS, frequency, "null window"))
    gain_full = db(full, "full window")
    if null <= full * 10 ** (-SPAN_LIMIT_DB / 20):
        progress(f"function: null is at least {SPAN_LIMIT_DB:g} dB below full gain, span clipped")
        span = SPAN_LIMIT_DB
    else:
        span = -db(null / full, "null over full gain")

    return {
        "gain_full_db": gain_full,
        "gain_null_db": gain_full - span,
        "gain_span_db": span,
    }


def main(argv=None):
    return run_post("function", "function.txt", measure, argv)


if __name__ == "__main__":
    sys.exit(main())
