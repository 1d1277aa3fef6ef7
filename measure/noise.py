"""Input-referred noise and noise figure"""

import math
import sys
from pathlib import Path

import numpy as np

from measure.common import MeasureError, progress, read_columns, run_post

BOLTZMANN = 1.380649e-23
REFERENCE_KELVIN = 290.0
SOURCE_OHMS = 200.0
BAND_HZ = (1e6, 300e6)
STATES = ("full", "reduced")


def log_interpolate(frequency, values, at, what):
    """Values at the given frequencies, interpolated on log axes."""
    at = np.atleast_1d(np.asarray(at, float))
    if np.any(values <= 0):
        raise MeasureError(f"{what}: values must be positive to interpolate on log axes")
    if at.min() < frequency[0] * (1 - 1e-9) or at.max() > frequency[-1] * (1 + 1e-9):
        raise MeasureError(
            f"{what}: {at.min():.4g} to {at.max():.4g} Hz is outside the data from "
            f"{frequency[0]:.4g} to {frequency[-1]:.4g} Hz")
    return np.exp(np.interp(np.log(at), np.log(frequency), np.log(values)))


def checked_frequency(columns, path):
    frequency = columns["frequency"]
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{path}: frequency must be positive and rising")
    return frequency


def input_density(noise_path, response_path):
    """Return (frequency, output density over gain) from the output noise and the EMF-to-output gain."""
    noise = read_columns(noise_path, ("frequency", "density"))
    response = read_columns(response_path, ("frequency", "response"))
    frequency = checked_frequency(noise, noise_path)
    gain = log_interpolate(checked_frequency(response, response_path), response["response"], frequency,
                           str(response_path))
    if np.any(noise["density"] < 0):
        raise MeasureError(f"{noise_path}: negative noise density")
    return frequency, noise["density"] / gain


def band_average(frequency, density, low, high):
    """RMS density over the band, from the noise power integrated on a linear frequency axis."""
    if not high > low:
        raise MeasureError(f"band from {low:g} to {high:g} Hz is empty")
    ends = log_interpolate(frequency, density, [low, high], "noise band")
    inside = (frequency > low) & (frequency < high)
    grid = np.concatenate(([low], frequency[inside], [high]))
    power = np.concatenate(([ends[0] ** 2], density[inside] ** 2, [ends[1] ** 2]))
    return math.sqrt(np.trapezoid(power, grid) / (high - low))


def noise_figure(density, source_ohms=SOURCE_OHMS):
    """Noise figure in dB of a VGA whose own input-referred density is given, from a source at 290 K."""
    source = 4 * BOLTZMANN * REFERENCE_KELVIN * source_ohms
    return 10 * math.log10(1 + density ** 2 / source)


def measure(path, frequency):
    folder = Path(path).parent
    figures = {}
    for state in STATES:
        progress(f"noise: {state} gain from {folder}")
        grid, density = input_density(folder / f"noise_{state}.txt", folder / f"response_{state}.txt")

        # Report the density in nV/sqrt(Hz)
        spot = float(log_interpolate(grid, density, frequency, f"noise_{state}.txt")[0])
        average = band_average(grid, density, *BAND_HZ)
        figures[f"noise_{state}_nv"] = spot * 1e9
        figures[f"noise_{state}_band_nv"] = average * 1e9
        figures[f"nf_{state}_db"] = noise_figure(spot)
        progress(f"noise: {state}, {spot * 1e9:.3f} nV/sqrt(Hz) at {frequency / 1e6:g} MHz, "
                 f"{average * 1e9:.3f} over the band, noise figure {figures[f'nf_{state}_db']:.2f} dB")
    return figures


def main(argv=None):
    return run_post("noise", "noise_full.txt", measure, argv)


if __name__ == "__main__":
    sys.exit(main())
