"""Resistor noise against 4kTR"""

import math
import os
import sys
from pathlib import Path

import numpy as np

from measure.common import MeasureError, progress, read_columns, run_post
from measure.noise import BOLTZMANN, log_interpolate

FORMS = ("schematic", "extracted")


def corner_kelvin():
    text = os.environ.get("SIGNOFF_TEMP")
    if text is None:
        raise MeasureError("SIGNOFF_TEMP is not set, so the corner temperature is unknown")
    try:
        celsius = float(text)
    except ValueError:
        raise MeasureError(f"SIGNOFF_TEMP '{text}' is not a temperature in C") from None
    if not math.isfinite(celsius) or celsius < -273.15:
        raise MeasureError(f"SIGNOFF_TEMP '{text}' is not a temperature in C")
    return celsius + 273.15


def thermal_density(resistance, kelvin):
    return math.sqrt(4 * BOLTZMANN * kelvin * resistance)


def measure(path, frequency):
    folder = Path(path).parent
    kelvin = corner_kelvin()
    figures = {}
    for form in FORMS:
        table = folder / f"resistor_{form}.txt"
        columns = read_columns(table, ("frequency", "impedance", "noise"))

        # Compare the simulated density with 4kT times the real part of the impedance
        resistance = float(log_interpolate(columns["frequency"], columns["impedance"], frequency, str(table))[0])
        noise = float(np.interp(frequency, columns["frequency"], columns["noise"]))
        if noise < 0:
            raise MeasureError(f"{table}: negative noise density")
        expected = thermal_density(resistance, kelvin)
        figures[f"{form}_ohm"] = resistance
        figures[f"{form}_noise_nv"] = noise * 1e9
        figures[f"{form}_thermal_nv"] = expected * 1e9
        figures[f"{form}_noise_ratio"] = noise / expected
        progress(f"resistor_noise: {form}, {resistance:.2f} ohm at {kelvin:.2f} K, "
                 f"{noise * 1e9:.4f} nV/sqrt(Hz) against 4kTR {expected * 1e9:.4f}")
    return figures


def main(argv=None):
    return run_post("resistor_noise", "resistor_schematic.txt", measure, argv)


if __name__ == "__main__":
    sys.exit(main())
