"""Output swing at 1 dB compression"""

import sys

from measure.common import MeasureError, progress, read_columns, run_post
from measure.compression import COMPRESSION_DB, compression_point, levels


def read_levels(path, frequency):
    """Return (EMF amplitude, gain in dB) of each level of a swing table."""
    columns = read_columns(path, ("time", "vout", "vemf"))
    return levels(columns["time"], columns["vout"], columns["vemf"], frequency)


def output_levels(found):
    """Return (EMF amplitude, output amplitude) of each level, both peak differential."""
    return [(amplitude, amplitude * 10 ** (gain / 20)) for amplitude, gain in found]


def swing_point(found):
    """Return the small-signal gain in dB and the EMF and output amplitudes where gain falls 1 dB."""
    small = found[0][1]

    # Refuse a run whose highest level stays above the line, since its swing is only a bound
    if all(gain > small - COMPRESSION_DB for _, gain in found):
        raise MeasureError(
            f"no level reaches {COMPRESSION_DB:g} dB compression, the highest is "
            f"{found[-1][0] * 1e3:.4g} mV at {small - found[-1][1]:.3f} dB")
    small, point = compression_point(found)
    return small, point, point * 10 ** ((small - COMPRESSION_DB) / 20)


def measure(path, frequency):
    small, point, swing = swing_point(read_levels(path, frequency))
    progress(f"swing: {swing * 1e3:.4g} mV out for {point * 1e3:.4g} mV in, small-signal gain {small:.3f} dB")
    return {
        "gain_small_db": small,
        "p1db_in_mv": point * 1e3,
        "swing_mv": swing * 1e3,
    }


def main(argv=None):
    return run_post("swing", "swing.txt", measure, argv)


if __name__ == "__main__":
    sys.exit(main())
