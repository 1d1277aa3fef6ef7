"""Load-node impedance and pole"""

import math
import sys
from pathlib import Path

import numpy as np

from measure.common import MeasureError, progress, read_columns, run_post
from measure.noise import checked_frequency, log_interpolate

SPOT_HZ = 1e6
STATES = ("full", "reduced", "null")


def pole(frequency, impedance, spot, reference, what):
    """First frequency above the spot where the impedance falls 3 dB below the reference, on log axes."""
    level = reference / math.sqrt(2)
    above = frequency > spot
    below = np.flatnonzero(above & (impedance < level))
    if below.size == 0:
        raise MeasureError(f"{what}: the impedance never falls 3 dB below {reference:.4g} ohm "
                           f"up to {frequency[-1]:.4g} Hz")
    index = int(below[0])
    if index == 0:
        raise MeasureError(f"{what}: the impedance is already 3 dB down at {frequency[0]:.4g} Hz")

    # interpolate the crossing between the two points around it
    x = np.log(frequency[index - 1:index + 1])
    y = np.log(impedance[index - 1:index + 1])
    return math.exp(x[0] + (math.log(level) - y[0]) * (x[1] - x[0]) / (y[1] - y[0]))


def measure(path, frequency):
    folder = Path(path).parent
    figures = {}
    for state in STATES:
        table = folder / f"load_{state}.txt"
        columns = read_columns(table, ("frequency", "impedance"))
        grid = checked_frequency(columns, table)
        impedance = columns["impedance"]
        spot = float(log_interpolate(grid, impedance, frequency, str(table))[0])
        corner = pole(grid, impedance, frequency, spot, str(table))
        figures[f"z_{state}_ohm"] = spot
        figures[f"pole_{state}_mhz"] = corner / 1e6
        progress(f"load_node: {state}, {spot:.2f} ohm at {frequency / 1e6:g} MHz, pole at {corner / 1e6:.1f} MHz")

    # change from full control, signed, to the null and to 20 dB below full
    for state, prefix in (("null", ""), ("reduced", "reduced_")):
        figures[f"z_{prefix}change_pct"] = 100 * (figures[f"z_{state}_ohm"] / figures["z_full_ohm"] - 1)
        figures[f"pole_{prefix}change_pct"] = 100 * (figures[f"pole_{state}_mhz"] / figures["pole_full_mhz"] - 1)
    return figures


def main(argv=None):
    return run_post("load_node", "load_full.txt", measure, argv, frequency=SPOT_HZ)


if __name__ == "__main__":
    sys.exit(main())
