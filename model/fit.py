"""Model parameter fits"""

import numpy as np
from scipy.optimize import brentq, least_squares

MIN_POINTS = 5
FULL_CONTROL = 0.6
SHARE_LIMIT = 40.0
ARGUMENT_LIMIT = 20.0
SMALL_ARGUMENT = 1e-5
V_QUAD_BOUND = 10.0
MIN_TAIL_RATIO = 1e-6
TAIL_FIT_SPAN = 1.5
TAIL_FIT_SHARES = (0.05, 0.9)
COMMON_TIME_LIMIT = 2e-9
I_SPECIFIC_BOUND = 1.0
PAIR_STARTS = (0.1, 1.0, None)
GM_FIT_SHARE = 0.6
KNEE_STARTS = (0.02, 0.05, 0.1, 0.2)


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


def exp_minus_one(x):
    """exp(x) - 1, by its series where the difference would lose its digits, as in the Verilog-A."""
    x = np.asarray(x, dtype=float)
    return np.where(x < SMALL_ARGUMENT, x * (1 + x / 2), np.expm1(np.minimum(x, 700)))


def pair_input(share, half_tail, i_specific, v_slope, r):
    """Input voltage of a degenerated pair whose steered share of the tail is tanh(share).

    half_tail is each device's current at balance. Each device follows the EKV law,
    whose overdrive is 2 v_slope ln(exp(sqrt(I / i_specific)) - 1), so the pair runs
    from weak inversion (a large i_specific) to the square law. Past the share limit
    the input goes on rising at its end slope, so the solve stays monotonic.
    """
    share = np.asarray(share, dtype=float)
    limited = np.clip(share, -SHARE_LIMIT, SHARE_LIMIT)
    high = 2 * half_tail / (1 + np.exp(-2 * limited))
    low = 2 * half_tail / (1 + np.exp(2 * limited))
    overdrive = 2 * v_slope * (np.log(exp_minus_one(np.sqrt(high / i_specific)))
                               - np.log(exp_minus_one(np.sqrt(low / i_specific))))
    return overdrive + r * half_tail * np.tanh(limited) + 2 * v_slope * (share - limited)


def pair_steering(voltage, half_tail, i_specific, v_slope, r):
    """Steered share of the tail, between -1 and 1, of a degenerated pair at its input voltage."""
    voltage = np.asarray(voltage, dtype=float)
    low = np.full(voltage.shape, -1000.0)
    high = np.full(voltage.shape, 1000.0)

    # bisect the share, since the input rises monotonically with it
    for _ in range(64):
        middle = (low + high) / 2
        above = pair_input(middle, half_tail, i_specific, v_slope, r) > voltage
        high = np.where(above, middle, high)
        low = np.where(above, low, middle)
    return np.tanh((low + high) / 2)


def pair_transconductance(half_tail, i_specific, v_slope, r):
    """Small-signal steered current per volt of input, at balance."""
    root = np.sqrt(half_tail / i_specific)
    slope = 2 * v_slope * root * np.exp(root) / exp_minus_one(root) + r * half_tail
    return 2 * half_tail / slope


def balance_slope(x, y, share):
    """Slope of y against x through the points nearest the middle of the sweep."""
    nearest = np.abs(x) <= np.sort(np.abs(x))[min(len(x) - 1, max(MIN_POINTS - 1, int(share * len(x))))]
    return np.polyfit(x[nearest], y[nearest], 1)[0] if np.count_nonzero(nearest) > 1 else 0.0


def fit_pair(model_error, half_tail, transconductance, extra_start=()):
    """Least squares of a pair's values, from several starts, keeping the best.

    model_error takes i_specific, v_slope, the degeneration and then any of the
    caller's own values in log form. Each start takes its degeneration from the slope
    at balance. Levenberg-Marquardt follows the long valley of nearly equal fits
    between a stronger device and more degeneration far faster than a bounded
    method, so the bounds are kept by folding the values instead (i_specific stops at
    its weak-inversion bound, and the degeneration is taken as a magnitude).
    """
    unit = 2 / transconductance
    input_slope = 2 * half_tail / transconductance

    def residual(values):
        i_specific = np.exp(min(values[0], np.log(I_SPECIFIC_BOUND)))
        return model_error(i_specific, np.exp(values[1]), abs(values[2]) * unit, *values[3:])

    best = None
    for ratio in PAIR_STARTS:
        i_specific = 0.5 * I_SPECIFIC_BOUND if ratio is None else ratio * half_tail
        v_slope = 0.04
        root = np.sqrt(half_tail / i_specific)
        device = 2 * v_slope * root * np.exp(root) / np.expm1(root)
        r = np.clip((input_slope - device) / half_tail, 0.0, 1e5)
        start = [np.log(i_specific), np.log(v_slope), r / unit, *extra_start]
        result = least_squares(residual, start, method="lm", max_nfev=2000)
        if result.success and (best is None or result.cost < best.cost):
            best = result
    if best is None:
        return None, None
    values = best.x
    fitted = [np.exp(min(values[0], np.log(I_SPECIFIC_BOUND))), np.exp(values[1]), abs(values[2]) * unit,
              *values[3:]]
    return [float(value) for value in fitted], best.fun


def fit_gm_pair(voltage, current, tail):
    """Fit the gm pair's device law and degeneration to its steered current against input.

    current is the difference of the two drain currents and tail the current of each
    tail source. Points past 60% of full steering are left out, because the tails
    leaving saturation bend the top of the real curve more than any device law does, and
    a fit that follows them there misses the curvature at balance that sets the
    small-signal intermodulation.
    """
    voltage, current = checked_curve(voltage, current, "gm pair transfer")
    if not tail > 0:
        raise FitError(f"gm pair tail current {tail} is not positive")
    used = np.abs(current) < GM_FIT_SHARE * 2 * tail
    if np.count_nonzero(used) < MIN_POINTS:
        raise FitError(f"gm pair transfer: too few points below {GM_FIT_SHARE:.0%} of full steering")
    voltage, current = voltage[used], current[used]
    slope = balance_slope(voltage, current, 0.2)
    if not slope > 0:
        raise FitError(f"gm pair transfer: slope {slope:.3g} A/V at balance is not positive")

    def error(i_specific, v_slope, r):
        return (2 * tail * pair_steering(voltage, tail, i_specific, v_slope, r) - current) / (2 * tail)

    fitted, residual = fit_pair(error, tail, slope)
    if fitted is None:
        raise FitError("gm pair fit did not converge from any start")
    i_specific, v_slope, r = fitted
    return {"i_specific_gm": i_specific, "v_slope_gm": v_slope, "r_degeneration": r,
            "rms": float(np.sqrt(np.mean(residual ** 2)))}


def fit_control(control, drive, tail, full_control=FULL_CONTROL):
    """Fit the control pair and its drive resistance to the drive against control.

    drive = r_drive * tail * pair_steering(control, tail / 2, ...). The fit is least
    squares in relative drive over the control range in use, both signs, since the
    gain near the null goes with the drive's ratio and not its difference. The model's
    interface is balanced, so it is fitted to the odd part of the curve, and an input
    offset of the transistors is left to the comparison with the whole VGA.
    """
    control, drive = checked_curve(control, drive, "control transfer")
    if not tail > 0:
        raise FitError(f"control tail current {tail} is not positive")

    # keep the odd part, where the sweep holds both signs
    mirrored = (-control >= control[0]) & (-control <= control[-1])
    control, drive = control[mirrored], drive[mirrored]
    if len(control) < MIN_POINTS:
        raise FitError(f"control transfer: {len(control)} points of both signs, at least {MIN_POINTS} needed")
    drive = (drive - np.interp(-control, control, drive)) / 2
    top = np.max(np.abs(drive))
    if not top > 0:
        raise FitError("control transfer: the drive never leaves zero")
    slope = balance_slope(control, drive, 0.02)
    if not slope > 0:
        raise FitError(f"control transfer: slope {slope:.3g} at zero control is not positive")
    used = (np.abs(control) >= 0.01 * full_control) & (np.abs(control) <= full_control * (1 + 1e-9))
    if np.count_nonzero(used) < MIN_POINTS:
        raise FitError(f"control transfer: {np.count_nonzero(used)} points within {full_control} V")
    control, drive = control[used], drive[used]
    if np.any(np.sign(drive) != np.sign(control)):
        where = control[np.argmax(np.sign(drive) != np.sign(control))]
        raise FitError(f"control transfer: the drive at {where:.3g} V of control has the other sign")

    # start from the drive at full control as the clamp
    r_drive = np.max(np.abs(drive)) / tail

    def error(i_specific, v_slope, r, log_resistance):
        model = np.exp(log_resistance) * tail * pair_steering(control, tail / 2, i_specific, v_slope, r)
        return (model - drive) / np.abs(drive)

    fitted, residual = fit_pair(error, tail / 2, slope / r_drive, [np.log(r_drive)])
    if fitted is None:
        raise FitError("control fit did not converge from any start")
    i_specific, v_slope, r, log_resistance = fitted
    resistance = float(np.exp(log_resistance))
    difference = resistance * tail * pair_steering(control, tail / 2, i_specific, v_slope, r) - drive
    return {"i_specific_control": i_specific, "v_slope_control": v_slope, "r_control_degeneration": r,
            "r_drive": resistance, "rms": float(np.sqrt(np.mean(difference ** 2))),
            "worst_share": float(np.max(np.abs(residual)))}


def quad_steering(drive, v_quad, v_cubic, steering_top, ratio=1.0, exponent=0.0, curvature=0.0):
    """Small-signal steering of one quad pair whose tail is ratio times the gm pair's tail.

    At balance (ratio 1) it is tanh of the drive over v_quad plus its cube over v_cubic.
    The argument scales with ratio ** -exponent * (1 + curvature (ratio - 1) ** 2), so a
    pair with less current steers more of it at the same drive.
    """
    drive = np.asarray(drive, dtype=float)
    ratio = np.maximum(np.asarray(ratio, dtype=float), MIN_TAIL_RATIO)
    argument = (drive / v_quad + (drive / v_cubic) ** 3) * ratio ** -exponent * (1 + curvature * (ratio - 1) ** 2)
    return steering_top * np.tanh(np.clip(argument, -ARGUMENT_LIMIT, ARGUMENT_LIMIT))


def quad_output(drive, share, v_quad, v_cubic, steering_top, exponent=0.0, curvature=0.0, common=0.0):
    """Quad's output current over 2 tail, as in the Verilog-A.

    The quad pairs' tails are tail (1 + common + share) and tail (1 + common - share), and
    the output is the small-signal steering integrated from one tail to the other, by
    Simpson's rule on five points. With no tail dependence it is share times the steering
    at balance.
    """
    share = np.asarray(share, dtype=float)
    steering = [quad_steering(drive, v_quad, v_cubic, steering_top, 1 + common + step * share, exponent, curvature)
                for step in (1.0, 0.5, 0.0, -0.5, -1.0)]
    return share * (steering[0] + 4 * steering[1] + 2 * steering[2] + 4 * steering[3] + steering[4]) / 12


def fit_steering(drive, steering, drive_full, floor=10 ** (-40 / 20)):
    """Fit the quad's tanh argument and its top to the small-signal steering against drive.

    drive_full is the control interface's drive at full control. The fit is least
    squares in dB over the drive range up to a little past it, for the points within
    40 dB of the steering there, since the model is judged in dB.
    """
    drive, steering = checked_curve(drive, steering, "quad steering")
    if np.any(steering < 0) or np.max(steering) > 1.5:
        raise FitError(f"quad steering runs from {np.min(steering):.3g} to {np.max(steering):.3g}, outside 0 to 1.5")
    if not (0 < drive_full <= drive[-1]):
        raise FitError(f"full-scale drive {drive_full:.3g} V lies outside the steering sweep")
    at_full = float(np.interp(drive_full, drive, steering))
    used = (drive > 0) & (drive <= 1.05 * drive_full) & (steering > floor * at_full)
    if np.count_nonzero(used) < MIN_POINTS:
        raise FitError(f"quad steering: {np.count_nonzero(used)} points within range, at least {MIN_POINTS} needed")
    drive, steering = drive[used], steering[used]

    def residual(logs):
        return 20 * np.log10(quad_steering(drive, *np.exp(logs)) / steering)

    # start from the slope at small drive and a cubic term that comes in at full drive
    top = float(np.max(steering))
    start = [np.log(np.clip(top * drive[0] / steering[0], 1e-3, V_QUAD_BOUND)), np.log(drive_full), np.log(top)]
    bounds = ([np.log(1e-3), np.log(1e-3), np.log(0.5)], [np.log(V_QUAD_BOUND), np.log(V_QUAD_BOUND), np.log(1.5)])
    result = least_squares(residual, start, bounds=bounds, max_nfev=400)
    if not result.success:
        raise FitError(f"quad steering fit did not converge: {result.message}")
    v_quad, v_cubic, steering_top = (float(value) for value in np.exp(result.x))
    return {"v_quad": v_quad, "v_cubic": v_cubic, "steering_top": steering_top,
            "at_bound": v_quad > 0.999 * V_QUAD_BOUND, "rms_db": float(np.sqrt(np.mean(result.fun ** 2))),
            "worst_db": float(np.max(np.abs(result.fun)))}


def fit_tail_dependence(drive, balanced, unbalanced, share, steering, drive_full):
    """Fit the quad's exponent and curvature in tail current to its steering with the gm pair unbalanced.

    balanced and unbalanced are the core's small-signal gains against drive at balance
    and with a DC input that steers share of the gm pair's current, and steering holds
    the fitted v_quad, v_cubic and steering_top. The gm pair's own gain at that input is
    divided out by taking each curve over its value at the last drive, where the quad is
    switched through. The fit is least squares in the third-order coefficient
    2 (ratio - 1) / share ** 2, over drives up to 1.5 times the drive of full control.
    """
    drive, balanced = checked_curve(drive, balanced, "balanced steering")
    _, unbalanced = checked_curve(drive, unbalanced, "unbalanced steering")
    if not TAIL_FIT_SHARES[0] <= share <= TAIL_FIT_SHARES[1]:
        raise FitError(f"unbalanced steering: share {share:.3g} lies outside {TAIL_FIT_SHARES[0]} to "
                       f"{TAIL_FIT_SHARES[1]}")
    if not (0 < drive_full and TAIL_FIT_SPAN * drive_full < drive[-1]):
        raise FitError(f"full-scale drive {drive_full:.3g} V leaves no switched quad within the sweep")
    used = (drive > 0) & (drive <= TAIL_FIT_SPAN * drive_full)
    if np.count_nonzero(used) < MIN_POINTS:
        raise FitError(f"unbalanced steering: {np.count_nonzero(used)} points within range, at least {MIN_POINTS} needed")
    if np.any(balanced[used] <= 0) or np.any(unbalanced[used] <= 0) or balanced[-1] <= 0 or unbalanced[-1] <= 0:
        raise FitError("unbalanced steering: a gain is not positive")
    measured = (unbalanced[used] / unbalanced[-1]) / (balanced[used] / balanced[-1])
    ends = np.array([drive[-1]])
    law = (steering["v_quad"], steering["v_cubic"], steering["steering_top"])

    def ratio(values, at):
        pairs = quad_steering(at, *law, 1 + share, *values) + quad_steering(at, *law, 1 - share, *values)
        return pairs / (2 * quad_steering(at, *law))

    def residual(values):
        model = ratio(values, drive[used]) / ratio(values, ends)
        return 2 * (model - measured) / share ** 2

    result = least_squares(residual, [0.5, 0.0], max_nfev=400)
    if not result.success:
        raise FitError(f"quad tail fit did not converge: {result.message}")
    exponent, curvature = (float(value) for value in result.x)
    if not curvature > -1:
        raise FitError(f"quad tail fit: curvature {curvature:.3g} turns the steering over before a tail runs dry")
    return {"quad_exponent": exponent, "quad_curvature": curvature,
            "rms": float(np.sqrt(np.mean(result.fun ** 2)))}


def fit_common_time(drive, share, frequency, response_ratio, steering, tail_fit):
    """First estimate of tau_common, the time constant of the quad tails' common-mode part.

    response_ratio is the core's response at frequency over that at a low frequency, with
    the gm pair unbalanced to share, over the same ratio at balance, all at one drive.
    steering and tail_fit hold the fitted quad. At balance the common-mode part does not
    reach the output, while at share it moves both tails by -2 share tau_common times the
    share's slope, so the imaginary part of the ratio gives tau_common. The real part,
    which the model leaves out, is returned as residual_real.
    """
    values = [drive, share, frequency, response_ratio.real, response_ratio.imag]
    if not all(np.isfinite(value) for value in values):
        raise FitError(f"common-mode response: {values} are not all finite")
    if not (0 < share < 1 and frequency > 0 and drive > 0):
        raise FitError(f"common-mode response: drive {drive:.3g} V, share {share:.3g} or "
                       f"frequency {frequency:.3g} Hz out of range")
    law = (steering["v_quad"], steering["v_cubic"], steering["steering_top"],
           tail_fit["quad_exponent"], tail_fit["quad_curvature"])
    step = 1e-5

    # slopes of the output in share and in the common-mode part
    share_slope = (quad_output(drive, share + step, *law) - quad_output(drive, share - step, *law)) / (2 * step)
    common_slope = (quad_output(drive, share, *law, common=step)
                    - quad_output(drive, share, *law, common=-step)) / (2 * step)
    gain = -2 * share * float(common_slope / share_slope)
    if not abs(gain) > 1e-6:
        raise FitError("common-mode response: the fitted quad does not depend on its tails' common mode")
    return {"tau_common": float(response_ratio.imag / (2 * np.pi * frequency * gain)),
            "residual_real": float(response_ratio.real - 1)}


def tone_share(time, tone, low_tone, high_tone, tail, gm_law):
    """The gm pair's share with two tones at its input, and the slope of the share's square.

    The record is a uniform grid of whole periods, so the slope is taken in the frequency domain.
    """
    voltage = tone * (np.sin(2 * np.pi * low_tone * time) + np.sin(2 * np.pi * high_tone * time))
    share = pair_steering(voltage, tail, *gm_law)
    frequency = np.fft.rfftfreq(len(time), time[1] - time[0])
    return share, np.fft.irfft(2j * np.pi * frequency * np.fft.rfft(share ** 2), len(time))


def common_tones(tau_common, drive, tone, low_tone, high_tone, time, tail, gm_law, quad_law):
    """The model core's output over 2 tail with two tones, on a uniform grid of whole periods.

    The input is the two tones alone, the gm pair and quad follow their fitted laws, and
    the common-mode part of the quad tails is -tau_common times the slope of the share's square.
    """
    share, slope = tone_share(time, tone, low_tone, high_tone, tail, gm_law)
    return time, quad_output(drive, share, *quad_law, common=-tau_common * slope)


def fit_common_tones(time, load, tone, low_tone, high_tone, drive, tail, gm_law, quad_law, estimate):
    """Fit tau_common so that the model core's IM3 meets the core's own with two tones.

    time and load are the last period of the core's two-tone run at the drive, and
    estimate is tau_common from the response with the gm pair unbalanced, which sets the
    sign. The IM3 grows with the magnitude of tau_common either way, so it is solved on the
    estimate's side. Where the model core already reads no better than the core, no
    common-mode part is given.
    """
    measured = two_tone_im3(time, load, low_tone, high_tone)
    if not np.isfinite(estimate) or estimate == 0:
        raise FitError(f"common-mode estimate {estimate} gives no sign")
    side = np.sign(estimate)

    # solve the gm pair once, since only the quad tails' common part moves with tau_common
    share, slope = tone_share(time, tone, low_tone, high_tone, tail, gm_law)

    def excess(tau_common):
        output = quad_output(drive, share, *quad_law, common=-tau_common * slope)
        return two_tone_im3(time, output, low_tone, high_tone) - measured

    static = excess(0.0)
    if static >= 0:
        return {"tau_common": 0.0, "core_im3": measured, "static_im3": static + measured}
    if excess(side * COMMON_TIME_LIMIT) < 0:
        raise FitError(f"common-mode fit: no tau_common within {COMMON_TIME_LIMIT * 1e12:.0f} ps gives the core's "
                       f"{measured:.2f} dBc")
    tau_common = brentq(excess, 0.0, side * COMMON_TIME_LIMIT, xtol=1e-15)
    return {"tau_common": float(tau_common), "core_im3": measured, "static_im3": static + measured}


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


def sink_current(output, i_follower, v_output, v_knee, early):
    """Follower sink current at an output level, normalized to i_follower at v_output.

    The sink leaves saturation as (1 - exp(-V / v_knee)) and has a straight output
    conductance of i_follower * early per volt.
    """
    output = np.asarray(output, dtype=float)
    knee = -np.expm1(-output / v_knee) / -np.expm1(-v_output / v_knee)
    return i_follower * (1 + (output - v_output) * early) * knee


def sink_early(i_follower, r_follower, gain_follower, v_output, v_knee):
    """Straight part of the sink's output conductance, per volt of output and per ampere.

    The follower's transconductance is gain_follower / r_follower and the whole output
    conductance 1 / r_follower, so the sink's slope at rest is (1 - gain_follower) / r_follower.
    The knee's own slope is taken out of it.
    """
    knee_slope = 1 / (v_knee * np.expm1(v_output / v_knee))
    return (1 - gain_follower) / (r_follower * i_follower) - knee_slope


def follower_input(output, parameters):
    """Load level at which a square-law follower above its sink rests at an output level."""
    p = parameters
    v_overdrive = 2 * p["i_follower"] * p["r_follower"] / p["gain_follower"]
    early = sink_early(p["i_follower"], p["r_follower"], p["gain_follower"], p["v_output"], p["v_knee"])
    current = sink_current(output, p["i_follower"], p["v_output"], p["v_knee"], early)
    return output + p["v_follower"] + v_overdrive * (np.sqrt(np.maximum(current, 0) / p["i_follower"]) - 1)


def fit_sink(load, output, load_rest, parameters, window=0.15):
    """Fit the sink's knee voltage to one follower's output against its load level.

    parameters holds the follower's fitted i_follower, r_follower, gain_follower,
    v_follower and v_output. The fit is least squares in load level for the outputs
    within the window of the rest level, which the two-tone records reach.
    """
    load, output = checked_curve(load, output, "follower transfer")
    if np.any(np.diff(output) <= 0):
        raise FitError("follower transfer: the output does not rise with the load")
    if not load[0] < load_rest < load[-1]:
        raise FitError(f"follower transfer: the rest level {load_rest:.4g} V lies outside the sweep")
    rest = float(np.interp(load_rest, load, output))
    used = np.abs(output - rest) <= window
    if np.count_nonzero(used) < MIN_POINTS:
        raise FitError(f"follower transfer: {np.count_nonzero(used)} points within {window} V of rest")
    load, output = load[used], output[used]

    def residual(logs):
        trial = dict(parameters, v_knee=float(np.exp(logs[0])))
        return (follower_input(output, trial) - load) * 1e3

    # start from several knees, since a knee far below the output leaves a flat valley
    results = [least_squares(residual, [np.log(start)], bounds=([np.log(1e-3)], [np.log(1.0)]), ftol=1e-12,
                             xtol=1e-12, max_nfev=200) for start in KNEE_STARTS]
    results = [result for result in results if result.success]
    if not results:
        raise FitError("follower sink fit did not converge from any start")
    result = min(results, key=lambda result: result.cost)
    v_knee = float(np.exp(result.x[0]))
    early = sink_early(parameters["i_follower"], parameters["r_follower"], parameters["gain_follower"],
                       parameters["v_output"], v_knee)
    if early < 0:
        raise FitError(f"follower sink: the knee of {v_knee * 1e3:.3g} mV alone is steeper than the sink's slope")
    return {"v_knee": v_knee, "worst_mv": float(np.max(np.abs(result.fun)))}


def two_tone_amplitudes(time, signal, low_tone, high_tone):
    """Amplitudes of the two tones and of the products at 2 f1 - f2 and 2 f2 - f1.

    The record must hold whole periods of both tones on a uniform grid.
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
    return spectrum[np.round(bins).astype(int)]


def two_tone_im3(time, signal, low_tone, high_tone):
    """Third-order intermodulation over the weaker fundamental, in dBc.

    The larger of the two products at 2 f1 - f2 and 2 f2 - f1 is taken.
    """
    amplitude = two_tone_amplitudes(time, signal, low_tone, high_tone)
    weaker = min(amplitude[0], amplitude[1])
    if not weaker > 0:
        raise FitError("two-tone record: a fundamental is missing")

    # floor the product far below any figure, so that a perfectly linear record is finite
    product = max(amplitude[2], amplitude[3], 1e-12 * weaker)
    return float(20 * np.log10(product / weaker))
