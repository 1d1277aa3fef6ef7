"""Full gain and phase"""

import sys

from measure.common import (
    db, nanoseconds, phase_degrees, progress, read_columns, run_post, transfer, window_start)

PERIODS = 5


def measure(path, frequency):
    columns = read_columns(path, ("time", "vout", "vemf"))
    time = columns["time"]

    # Use the last whole periods of the run
    end = time[-1]
    start = window_start(time, end, PERIODS, frequency, "gain window")
    progress(f"gain: window {nanoseconds(start)} to {nanoseconds(end)}")
    ratio = transfer(time, columns["vout"], columns["vemf"], start, PERIODS, frequency, "gain window")

    return {
        "gain_full_db": db(abs(ratio), "gain window"),
        "gain_phase_deg": phase_degrees(ratio),
    }


def main(argv=None):
    return run_post("gain", "gain.txt", measure, argv)


if __name__ == "__main__":
    sys.exit(main())
