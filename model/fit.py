"""Model parameter fits"""

import numpy as np
from scipy.optimize import least_squares

QUARTER = np.pi / 4
MIN_POINTS = 5
V_QUAD_BOUND = 10.0


class FitError(Exception):
    """A fit that cannot be made from the data given, or that did not converge."""


def checked_curve(x, y, name, increasing=True):
    """Return x and y as float arrays, or raise FitError on a short, ragged or garbled curve."""
    try:
        x = np.asarray(x, dtype=float)
        y = np.asarray(y, dtype=float)
    except (TypeError, ValueError):
        raise FitError(f"{name}: values are not numbers") from None
    if x.ndim != 1 or y.ndim != 1 or len(x) != len(y):
        raise FitError(f"{name}: {x.shape} points against {y.shape} values")
    if len(x) < MIN_POINTS:
        raise FitError(f"{name}: {len(x)} points, at least {MIN_POINTS} needed")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise FitError(f"{name}: a value is not finite")
    if increasing and np.any(np.diff(x) <= 0):
        raise FitError(f"{name}: the sweep does not rise monotonically")
    return x, y


def pair_input(angle, half_tail, k, r):
    """Input voltage of a degenerated square-law pair at its steering angle.

    The angle runs from -pi/4 to pi/4 as the tail moves from one side to the other.
    Past full steering the input keeps rising at its end slope, as in the Verilog-A.
    """
    limited = np.clip(angle, -QUARTER, QUARTER)
    overdrive = np.sqrt(half_tail / k)
    return (2 * overdrive * np.sin(limited) + r * half_tail * np.sin(2 * limited)
            + np.sqrt(2) * overdrive * (angle - limited))


def pair_steering(voltage, half_tail, k, r):
    """Steered share of the tail, sin(2 angle), of a degenerated square-law pair."""
    voltage = np.asarray(voltage, dtype=float)
    low = np.full(voltage.shape, -np.pi)
    high = np.full(voltage.shape, np.pi)

    # bisect the angle, since the input rises monotonically with it
    for _ in range(60):
        middle = (low + high) / 2
        above = pair_input(middle, half_tail, k, r) > voltage
        high = np.where(above, middle, high)
        low = np.where(above, low, middle)
    return np.sin(2 * np.clip((low + high) / 2, -QUARTER, QUARTER))


def pair_transconductance(half_tail, k, r):
    """Small-signal steered current per volt of input, at balance."""
    return 2 * half_tail / (np.sqrt(half_tail / k) + r * half_tail)


def fit_gm_pair(voltage, current, tail):
    """Fit k and the degeneration of the gm pair to its steered current against input.

    current is the difference of the two drain currents and tail the current of each
    tail source. Points past 90% of full steering are left out, because the real
    tails leave saturation there and the square law does not.
    """
    voltage, current = checked_curve(voltage, current, "gm pair transfer")
    if not tail > 0:
        raise FitError(f"gm pair tail current {tail} is not positive")
    used = np.abs(current) < 0.9 * 2 * tail
    if np.count_nonzero(used) < MIN_POINTS:
        raise FitError("gm pair transfer: too few points below full steering")
    voltage, current = voltage[used], current[used]
    small = np.abs(current) < 0.3 * 2 * tail
    slope = np.polyfit(voltage[small], current[small], 1)[0] if np.count_nonzero(small) > 1 else 0
    if not slope > 0:
        raise FitError(f"gm pair transfer: slope {slope:.3g} A/V at balance is not positive")

    # start from a pair whose degeneration takes half the input
    start = [np.log(slope ** 2 / tail), np.log(1 / slope)]

    def residual(logs):
        k, r = np.exp(logs)
        return (2 * tail * pair_steering(voltage, tail, k, r) - current) / (2 * tail)

    result = least_squares(residual, start, x_scale=1.0, max_nfev=400)
    if not result.success:
        raise FitError(f"gm pair fit did not converge: {result.message}")
    k, r = np.exp(result.x)
    return {"k_gm": k, "r_degeneration": r, "rms": float(np.sqrt(np.mean(result.fun ** 2)))}


def fit_control(control, drive, tail):
    """Fit the control pair and its drive resistance to the drive against control.

    drive = r_drive * tail * pair_steering(control, tail / 2, k, r), which clamps at
    r_drive * tail once the pair has switched fully.
    """
    control, drive = checked_curve(control, drive, "control transfer")
    if not tail > 0:
        raise FitError(f"control tail current {tail} is not positive")
    top = np.max(np.abs(drive))
    if not top > 0:
        raise FitError("control transfer: the drive never leaves zero")
    near_zero = np.abs(control) <= np.sort(np.abs(control))[min(len(control) - 1, 4)]
    slope = np.polyfit(control[near_zero], drive[near_zero], 1)[0] if np.count_nonzero(near_zero) > 1 else 0
    if not slope > 0:
        raise FitError(f"control transfer: slope {slope:.3g} at zero control is not positive")

    # start from the clamp and the slope at zero, with the degeneration allowed to reach zero
    r_drive = top / tail
    transconductance = slope / r_drive
    start = [np.log(transconductance ** 2 / tail), 0.5 / transconductance, np.log(r_drive)]

    def residual(values):
        k, r, resistance = np.exp(values[0]), values[1], np.exp(values[2])
        return (resistance * tail * pair_steering(control, tail / 2, k, r) - drive) / top

    result = least_squares(residual, start, bounds=([-np.inf, 0, -np.inf], np.inf), max_nfev=600)
    if not result.success:
        raise FitError(f"control fit did not converge: {result.message}")
    k, r, resistance = np.exp(result.x[0]), result.x[1], np.exp(result.x[2])

    # take a degeneration that the fit drove to its bound as none
    if r < 1e-3:
        r = 0.0
    return {"k_control": k, "r_control_degeneration": r, "r_drive": resistance,
            "rms": float(np.sqrt(np.mean(result.fun ** 2)) * top)}


def quad_steering(drive, v_quad, drive_full, steering_full):
    """Quad steering, tanh of the drive over v_quad, scaled to steering_full at drive_full."""
    return steering_full * np.tanh(drive / v_quad) / np.tanh(drive_full / v_quad)


def fit_steering(drive, steering, drive_full, floor=10 ** (-30 / 20)):
    """Fit the characteristic voltage of the quad's tanh to its small-signal steering.

    drive_full is the control interface's full-scale drive, where the model takes the
    measured steering. The fit is least squares in dB over the drive range up to it,
    for the points within 30 dB of that steering, since the model is judged in dB.
    """
    drive, steering = checked_curve(drive, steering, "quad steering")
    if np.any(steering < 0) or np.max(steering) > 1.5:
        raise FitError(f"quad steering runs from {np.min(steering):.3g} to {np.max(steering):.3g}, outside 0 to 1.5")
    if not (0 < drive_full <= drive[-1]):
        raise FitError(f"full-scale drive {drive_full:.3g} V lies outside the steering sweep")
    steering_full = float(np.interp(drive_full, drive, steering))
    used = (drive > 0) & (drive <= drive_full) & (steering > floor * steering_full)
    if np.count_nonzero(used) < MIN_POINTS:
        raise FitError(f"quad steering: {np.count_nonzero(used)} points within range, at least {MIN_POINTS} needed")
    drive, steering = drive[used], steering[used]

    # a characteristic voltage far above the drive leaves a straight line
    def residual(logs):
        return 20 * np.log10(quad_steering(drive, np.exp(logs[0]), drive_full, steering_full) / steering)

    bounds = (np.log(1e-3), np.log(V_QUAD_BOUND))
    start = np.clip(np.log(drive_full / 1.5), *bounds)
    result = least_squares(residual, [start], bounds=bounds, max_nfev=200)
    if not result.success:
        raise FitError(f"quad steering fit did not converge: {result.message}")
    v_quad = float(np.exp(result.x[0]))
    return {"v_quad": v_quad, "steering_full": steering_full, "at_bound": v_quad > 0.999 * V_QUAD_BOUND,
            "rms_db": float(np.sqrt(np.mean(result.fun ** 2)))}


def corner_frequency(frequency, magnitude):
    """First frequency at which the magnitude falls 3 dB below its first point."""
    frequency, magnitude = checked_curve(frequency, magnitude, "frequency response")
    if np.any(frequency <= 0) or np.any(magnitude <= 0):
        raise FitError("frequency response: a frequency or magnitude is not positive")
    level = 20 * np.log10(magnitude / magnitude[0])
    below = np.nonzero(level < -3)[0]
    if len(below) == 0 or below[0] == 0:
        raise FitError("frequency response: no -3 dB point inside the sweep")
    index = below[0]
    share = (-3 - level[index - 1]) / (level[index] - level[index - 1])
    return float(10 ** (np.log10(frequency[index - 1]) + share * np.log10(frequency[index] / frequency[index - 1])))


def fit_follower(corner_one, load_one, corner_two, load_two):
    """Output resistance and own capacitance of a follower from its pole at two loads."""
    values = [corner_one, load_one, corner_two, load_two]
    if not all(np.isfinite(value) and value > 0 for value in values):
        raise FitError(f"follower poles {values} are not all positive")
    if not (load_two > load_one and corner_two < corner_one):
        raise FitError("follower pole does not fall as the load rises")
    capacitance = (corner_two * load_two - corner_one * load_one) / (corner_one - corner_two)
    if capacitance < 0:
        raise FitError(f"follower capacitance {capacitance:.3g} F is negative")
    resistance = 1 / (2 * np.pi * corner_one * (load_one + capacitance))
    return {"r_follower": float(resistance), "c_follower": float(capacitance)}


def two_tone_im3(time, signal, low_tone, high_tone):
    """Third-order intermodulation over the weaker fundamental, in dBc.

    The record must hold whole periods of both tones on a uniform grid. The larger of
    the two products at 2 f1 - f2 and 2 f2 - f1 is taken.
    """
    time, signal = checked_curve(time, signal, "two-tone record")
    steps = np.diff(time)
    if np.max(np.abs(steps - steps[0])) > 1e-6 * steps[0]:
        raise FitError("two-tone record: the time grid is not uniform")
    spacing = high_tone - low_tone
    if not spacing > 0:
        raise FitError(f"two-tone record: tones {low_tone} and {high_tone} Hz are not in rising order")
    span = len(signal) * steps[0]
    bins = span * np.array([low_tone, high_tone, 2 * low_tone - high_tone, 2 * high_tone - low_tone])
    if np.any(np.abs(bins - np.round(bins)) > 1e-3) or np.any(bins < 1):
        raise FitError(f"two-tone record: {span * 1e9:.4g} ns does not hold whole periods of every product")
    spectrum = np.abs(np.fft.rfft(signal - np.mean(signal))) * 2 / len(signal)
    amplitude = spectrum[np.round(bins).astype(int)]
    weaker = min(amplitude[0], amplitude[1])
    if not weaker > 0:
        raise FitError("two-tone record: a fundamental is missing")

    # floor the product far below any figure, so that a perfectly linear record is finite
    product = max(amplitude[2], amplitude[3], 1e-12 * weaker)
    return float(20 * np.log10(product / weaker))
