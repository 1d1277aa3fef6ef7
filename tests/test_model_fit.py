"""Model fit tests"""

import numpy as np
import pytest

from model import fit

TAIL_GM = 550e-6
TAIL_CONTROL = 145e-6
GM_LAW = {"i_specific": 300e-6, "v_slope": 0.045, "r": 400.0}
CONTROL_LAW = {"i_specific": 1.0, "v_slope": 0.047, "r": 3300.0}
FOLLOWER = {"i_follower": 250e-6, "r_follower": 290.0, "gain_follower": 0.96, "v_follower": 0.8, "v_output": 0.55}


def gm_curve(i_specific, v_slope, r, tail=TAIL_GM):
    voltage = np.linspace(-0.6, 0.6, 121)
    return voltage, 2 * tail * fit.pair_steering(voltage, tail, i_specific, v_slope, r)


def control_curve(r_drive, law=CONTROL_LAW, tail=TAIL_CONTROL):
    control = np.linspace(-1.0, 1.0, 201)
    return control, r_drive * tail * fit.pair_steering(control, tail / 2, law["i_specific"], law["v_slope"], law["r"])


# Pair law

def test_pair_steering_balances_and_clamps():
    print("checking the pair's steered share at balance and far past full steering")
    steering = fit.pair_steering(np.array([-2.0, 0.0, 2.0]), TAIL_GM, 300e-6, 0.045, 200)
    assert steering == pytest.approx([-1.0, 0.0, 1.0], abs=1e-9)


@pytest.mark.parametrize("v_slope", [0.03, 0.06])
def test_weak_inversion_pair_is_a_tanh(v_slope):
    print(f"checking a weak-inversion pair of {v_slope} V slope against tanh(V / 2 v_slope)")
    voltage = np.linspace(-0.3, 0.3, 13)
    steering = fit.pair_steering(voltage, TAIL_GM, 1e6, v_slope, 0.0)
    assert steering == pytest.approx(np.tanh(voltage / (2 * v_slope)), abs=1e-5)


def test_strong_inversion_pair_follows_the_square_law():
    print("checking a strong-inversion pair against the square-law pair's steering")
    i_specific, v_slope = TAIL_GM / 5000, 0.04
    k = i_specific / (4 * v_slope ** 2)
    tail = 2 * TAIL_GM
    voltage = np.linspace(-0.8, 0.8, 9) * np.sqrt(tail / k)
    expected = voltage * np.sqrt(2 * k * tail - (k * voltage) ** 2) / tail
    steering = fit.pair_steering(voltage, TAIL_GM, i_specific, v_slope, 0.0)
    assert steering == pytest.approx(expected, abs=1e-6)


def test_degeneration_adds_its_drop():
    print("checking that the degeneration adds r times the half tail times the share")
    share = np.array([0.3])
    plain = fit.pair_input(share, TAIL_GM, 300e-6, 0.045, 0.0)
    degenerated = fit.pair_input(share, TAIL_GM, 300e-6, 0.045, 400.0)
    assert degenerated - plain == pytest.approx(400.0 * TAIL_GM * np.tanh(0.3), rel=1e-9)


def test_pair_transconductance_matches_slope():
    print("checking the small-signal transconductance against the curve's slope")
    voltage = np.array([-1e-4, 1e-4])
    slope = np.diff(2 * TAIL_GM * fit.pair_steering(voltage, TAIL_GM, **GM_LAW))[0] / 2e-4
    assert fit.pair_transconductance(TAIL_GM, **GM_LAW) == pytest.approx(slope, rel=1e-4)


# gm pair and control fits

@pytest.mark.parametrize("law", [GM_LAW, dict(GM_LAW, r=200.0), dict(GM_LAW, i_specific=30e-6, v_slope=0.035)])
def test_gm_pair_fit_recovers_known_pair(law):
    print(f"fitting a gm pair of {law}")
    voltage, current = gm_curve(**law)
    result = fit.fit_gm_pair(voltage, current, TAIL_GM)
    fitted = {"i_specific": result["i_specific_gm"], "v_slope": result["v_slope_gm"], "r": result["r_degeneration"]}
    assert fit.pair_transconductance(TAIL_GM, **fitted) == pytest.approx(
        fit.pair_transconductance(TAIL_GM, **law), rel=1e-3)
    assert fitted["r"] == pytest.approx(law["r"], rel=0.05)
    assert result["rms"] < 1e-4


def test_gm_pair_fit_refuses_inverted_pair():
    print("refusing a gm pair whose current falls with its input")
    voltage, current = gm_curve(**GM_LAW)
    with pytest.raises(fit.FitError, match="slope"):
        fit.fit_gm_pair(voltage, -current, TAIL_GM)


@pytest.mark.parametrize("r_drive", [2000.0, 4000.0])
def test_control_fit_recovers_known_interface(r_drive):
    print(f"fitting a control interface of {r_drive} ohm drive resistance")
    control, drive = control_curve(r_drive)
    result = fit.fit_control(control, drive, TAIL_CONTROL)
    assert result["r_drive"] == pytest.approx(r_drive, rel=0.01)
    assert result["r_control_degeneration"] == pytest.approx(CONTROL_LAW["r"], rel=0.05)
    assert result["worst_share"] < 1e-3


@pytest.mark.parametrize("offset", [-0.02, 0.05])
def test_control_fit_takes_the_balanced_law_under_an_offset(offset):
    print(f"fitting a control interface with {offset * 1e3:.0f} mV of input offset")
    control, drive = control_curve(2000.0)
    shifted = 2000.0 * TAIL_CONTROL * fit.pair_steering(control - offset, TAIL_CONTROL / 2, **CONTROL_LAW)
    balanced = fit.fit_control(control, drive, TAIL_CONTROL)
    result = fit.fit_control(control, shifted, TAIL_CONTROL)
    assert result["r_drive"] == pytest.approx(balanced["r_drive"], rel=0.01)
    assert result["v_slope_control"] < 1.0


def test_control_fit_refuses_a_sweep_of_one_sign():
    print("refusing a control sweep that holds no negative control")
    control, drive = control_curve(2000.0)
    with pytest.raises(fit.FitError, match="both signs"):
        fit.fit_control(control[control > 0.001], drive[control > 0.001], TAIL_CONTROL)


def test_control_fit_refuses_drive_of_the_other_sign():
    print("refusing a drive that changes sign away from the null")
    control, drive = control_curve(2000.0)
    drive[(control > 0.2) & (control < 0.25)] *= -1
    with pytest.raises(fit.FitError, match="other sign"):
        fit.fit_control(control, drive, TAIL_CONTROL)


# Quad steering

def test_quad_steering_without_cube_is_a_tanh():
    print("checking the quad's steering with its cubic term far away")
    drive = np.linspace(0, 0.5, 11)
    assert fit.quad_steering(drive, 0.25, 1e6, 0.99) == pytest.approx(0.99 * np.tanh(drive / 0.25), rel=1e-9)


def test_quad_steering_cube_adds_to_the_argument():
    print("checking the cubic term of the quad's argument")
    assert np.arctanh(fit.quad_steering(0.2, 0.4, 0.2, 1.0)) == pytest.approx(0.5 + 1.0, rel=1e-9)
    assert fit.quad_steering(-0.2, 0.4, 0.2, 1.0) == pytest.approx(-fit.quad_steering(0.2, 0.4, 0.2, 1.0))


@pytest.mark.parametrize("v_quad, v_cubic", [(0.25, 0.27), (0.5, 0.27), (0.25, 0.54)])
def test_steering_fit_recovers_known_quad(v_quad, v_cubic):
    print(f"fitting a quad of {v_quad} V and {v_cubic} V")
    drive = np.linspace(0, 0.6, 81)
    steering = fit.quad_steering(drive, v_quad, v_cubic, 0.99)
    result = fit.fit_steering(drive, steering, 0.3)
    assert result["v_quad"] == pytest.approx(v_quad, rel=0.01)
    assert result["v_cubic"] == pytest.approx(v_cubic, rel=0.01)
    assert result["steering_top"] == pytest.approx(0.99, rel=1e-3)


def test_steering_fit_refuses_drive_outside_sweep():
    print("refusing a full-scale drive beyond the steering sweep")
    drive = np.linspace(0, 0.2, 41)
    with pytest.raises(fit.FitError, match="outside"):
        fit.fit_steering(drive, fit.quad_steering(drive, 0.2, 0.3, 1.0), 0.3)


# Quad tails

QUAD = {"v_quad": 0.28, "v_cubic": 0.28, "steering_top": 1.0}
QUAD_LAW = (0.28, 0.28, 1.0)


def unbalanced_curves(exponent, curvature, share=0.49, full=0.245):
    """Small-signal gains against drive at balance and unbalanced, each in its own scale."""
    drive = np.linspace(0, 2 * full, 41)
    balanced = 2.3 * fit.quad_steering(drive, *QUAD_LAW)
    pairs = fit.quad_steering(drive, *QUAD_LAW, 1 + share, exponent, curvature) + fit.quad_steering(
        drive, *QUAD_LAW, 1 - share, exponent, curvature)
    return drive, balanced, 1.7 * pairs / 2


def test_quad_steering_scales_its_argument_with_the_tail():
    print("checking the quad pair's argument at half the tail current")
    steering = fit.quad_steering(0.1, 0.25, 1e6, 1.0, ratio=0.5, exponent=0.5, curvature=0.2)
    assert np.arctanh(steering) == pytest.approx(0.4 * 0.5 ** -0.5 * (1 + 0.2 * 0.25), rel=1e-6)


def test_quad_output_without_tail_dependence_is_the_steering():
    print("checking that a quad without tail dependence passes share times its steering")
    share = np.linspace(-0.9, 0.9, 7)
    assert fit.quad_output(0.15, share, *QUAD_LAW) == pytest.approx(share * fit.quad_steering(0.15, *QUAD_LAW))


def test_quad_output_integrates_the_steering_between_the_tails():
    print("checking Simpson's rule against the integral of the steering from one tail to the other")
    from scipy.integrate import quad as integral
    for share in (0.25, 0.5, 0.7):
        exact = integral(lambda step: fit.quad_steering(0.08, *QUAD_LAW, 1 + step, 0.8, -0.3), -share, share)[0] / 2
        assert fit.quad_output(0.08, share, *QUAD_LAW, 0.8, -0.3) == pytest.approx(exact, rel=3e-3)
        assert fit.quad_output(0.08, -share, *QUAD_LAW, 0.8, -0.3) == pytest.approx(-exact, rel=3e-3)


@pytest.mark.parametrize("exponent, curvature", [(0.8, -0.3), (0.5, 0.1)])
def test_tail_fit_recovers_known_quad(exponent, curvature):
    print(f"fitting a quad of tail exponent {exponent} and curvature {curvature}")
    drive, balanced, unbalanced = unbalanced_curves(exponent, curvature)
    result = fit.fit_tail_dependence(drive, balanced, unbalanced, 0.49, QUAD, 0.245)
    assert result["quad_exponent"] == pytest.approx(exponent, abs=1e-3)
    assert result["quad_curvature"] == pytest.approx(curvature, abs=1e-3)
    assert result["rms"] < 1e-4


def test_tail_fit_refuses_a_share_near_balance():
    print("refusing an unbalanced sweep whose share is too small to show the tails")
    drive, balanced, unbalanced = unbalanced_curves(0.8, -0.3)
    with pytest.raises(fit.FitError, match="share"):
        fit.fit_tail_dependence(drive, balanced, unbalanced, 0.01, QUAD, 0.245)


def test_tail_fit_refuses_a_sweep_short_of_switching():
    print("refusing an unbalanced sweep that ends before the quad switches through")
    drive, balanced, unbalanced = unbalanced_curves(0.8, -0.3)
    with pytest.raises(fit.FitError, match="switched"):
        fit.fit_tail_dependence(drive[:20], balanced[:20], unbalanced[:20], 0.49, QUAD, 0.245)


def test_common_time_estimate_recovers_a_known_term():
    print("estimating tau_common from a small signal of the quad at an unbalanced share")
    tau, share, drive, frequency, step = -1.5e-10, 0.5, 0.08, 100e6, 1e-4
    law = (*QUAD_LAW, 0.8, -0.3)
    time = np.arange(1000) * 1e-11
    wave = np.exp(2j * np.pi * frequency * time)

    # fundamental of the output over that of the share, with and without the term
    def response(tau_common):
        moving = share + step * np.sin(2 * np.pi * frequency * time)
        slope = 2 * moving * step * 2 * np.pi * frequency * np.cos(2 * np.pi * frequency * time)
        output = fit.quad_output(drive, moving, *law, common=-tau_common * slope)
        return np.sum(output * np.conj(wave)) / np.sum(np.sin(2 * np.pi * frequency * time) * np.conj(wave))

    ratio = response(tau) / response(0.0)
    result = fit.fit_common_time(drive, share, frequency, ratio, QUAD, {"quad_exponent": 0.8, "quad_curvature": -0.3})
    assert result["tau_common"] == pytest.approx(tau, rel=1e-3)


def tones_record(tau_common, scale=1.3):
    time = np.arange(10000) * 20e-12
    gm_law = (GM_LAW["i_specific"], GM_LAW["v_slope"], GM_LAW["r"])
    _, output = fit.common_tones(tau_common, 0.08, 0.05, 95e6, 105e6, time, TAIL_GM, gm_law, (*QUAD_LAW, 0.8, -0.3))
    return time, scale * output, gm_law


@pytest.mark.parametrize("tau_common", [-2e-10, 1e-10])
def test_common_tones_fit_recovers_a_known_term(tau_common):
    print(f"fitting tau_common to a two-tone record made with {tau_common * 1e12:.0f} ps")
    time, load, gm_law = tones_record(tau_common)
    result = fit.fit_common_tones(time, load, 0.05, 95e6, 105e6, 0.08, TAIL_GM, gm_law, (*QUAD_LAW, 0.8, -0.3),
                                  np.sign(tau_common) * 5e-11)
    assert result["tau_common"] == pytest.approx(tau_common, rel=1e-4)
    assert result["static_im3"] < result["core_im3"] - 1


def test_common_tones_fit_leaves_out_the_term_for_a_quieter_core():
    print("leaving tau_common at zero where the core reads no worse than the static model")
    time, _, gm_law = tones_record(0.0)
    linear = 0.1 * (np.sin(2 * np.pi * 95e6 * time) + np.sin(2 * np.pi * 105e6 * time))
    result = fit.fit_common_tones(time, linear, 0.05, 95e6, 105e6, 0.08, TAIL_GM, gm_law, (*QUAD_LAW, 0.8, -0.3),
                                  -5e-11)
    assert result["tau_common"] == 0.0


def test_common_tones_fit_refuses_an_estimate_without_sign():
    print("refusing a common-mode estimate of zero, which gives no side to solve on")
    time, load, gm_law = tones_record(-2e-10)
    with pytest.raises(fit.FitError, match="sign"):
        fit.fit_common_tones(time, load, 0.05, 95e6, 105e6, 0.08, TAIL_GM, gm_law, (*QUAD_LAW, 0.8, -0.3), 0.0)


# Follower and sink

def test_sink_carries_its_current_at_rest_and_its_slope():
    print("checking the sink's current at rest and its slope there")
    early = fit.sink_early(250e-6, 290.0, 0.96, 0.55, 0.06)
    assert fit.sink_current(0.55, 250e-6, 0.55, 0.06, early) == pytest.approx(250e-6, rel=1e-12)
    slope = (fit.sink_current(0.5501, 250e-6, 0.55, 0.06, early)
             - fit.sink_current(0.5499, 250e-6, 0.55, 0.06, early)) / 2e-4
    assert slope == pytest.approx((1 - 0.96) / 290.0, rel=1e-4)


def test_follower_input_gives_the_fitted_gain():
    print("checking the follower's rest level and its gain from load to output")
    parameters = dict(FOLLOWER, v_knee=0.06)
    assert fit.follower_input(0.55, parameters) == pytest.approx(0.55 + 0.8, abs=1e-12)
    slope = (fit.follower_input(0.5501, parameters) - fit.follower_input(0.5499, parameters)) / 2e-4
    assert 1 / slope == pytest.approx(0.96, rel=1e-4)


@pytest.mark.parametrize("v_knee", [0.05, 0.1])
def test_sink_fit_recovers_known_knee(v_knee):
    print(f"fitting a sink knee of {v_knee * 1e3:g} mV")
    output = np.linspace(0.2, 0.9, 141)
    load = fit.follower_input(output, dict(FOLLOWER, v_knee=v_knee))
    result = fit.fit_sink(load, output, 1.35, FOLLOWER)
    assert result["v_knee"] == pytest.approx(v_knee, rel=1e-3)


def test_sink_fit_refuses_falling_output():
    output = np.linspace(0.2, 0.9, 141)
    load = fit.follower_input(output, dict(FOLLOWER, v_knee=0.06))
    with pytest.raises(fit.FitError, match="does not rise"):
        fit.fit_sink(load, output[::-1], 1.35, FOLLOWER)


def test_sink_fit_refuses_rest_outside_sweep():
    output = np.linspace(0.2, 0.9, 141)
    load = fit.follower_input(output, dict(FOLLOWER, v_knee=0.06))
    with pytest.raises(fit.FitError, match="outside the sweep"):
        fit.fit_sink(load, output, 2.5, FOLLOWER)


@pytest.mark.parametrize("corner", [1e9, 2e9])
def test_corner_frequency_of_one_pole(corner):
    print(f"finding the -3 dB point of a {corner / 1e9:g} GHz pole")
    frequency = np.logspace(6, 10.3, 87)
    magnitude = 2.0 / np.sqrt(1 + (frequency / corner) ** 2)
    assert fit.corner_frequency(frequency, magnitude) == pytest.approx(corner, rel=0.01)


def test_follower_fit_recovers_resistance_and_capacitance():
    print("fitting a follower's output resistance and capacitance from two loads")
    resistance, capacitance = 250.0, 0.18e-12
    poles = [1 / (2 * np.pi * resistance * (load + capacitance)) for load in (0.5e-12, 1e-12)]
    result = fit.fit_follower(poles[0], 0.5e-12, poles[1], 1e-12)
    assert result["r_follower"] == pytest.approx(resistance, rel=1e-6)
    assert result["c_follower"] == pytest.approx(capacitance, rel=1e-6)


def test_follower_fit_refuses_swapped_loads():
    print("refusing follower poles that rise with the load")
    with pytest.raises(fit.FitError, match="fall"):
        fit.fit_follower(6e8, 0.5e-12, 1e9, 1e-12)


@pytest.mark.parametrize("cubic", [0.1, 0.2])
def test_two_tone_im3_of_cubic(cubic):
    print(f"measuring IM3 of y = x - {cubic} x^3 with two tones of 0.1")
    step = 10e-12
    time = np.arange(20000) * step
    amplitude = 0.1
    signal = amplitude * (np.sin(2 * np.pi * 95e6 * time) + np.sin(2 * np.pi * 105e6 * time))
    output = signal - cubic * signal ** 3
    expected = 20 * np.log10(0.75 * cubic * amplitude ** 3 / (amplitude - 2.25 * cubic * amplitude ** 3))
    assert fit.two_tone_im3(time, output, 95e6, 105e6) == pytest.approx(expected, abs=0.02)


def test_two_tone_im3_refuses_partial_period():
    print("refusing a record that does not hold whole periods")
    time = np.arange(15000) * 10e-12
    signal = np.sin(2 * np.pi * 95e6 * time) + np.sin(2 * np.pi * 105e6 * time)
    with pytest.raises(fit.FitError, match="whole periods"):
        fit.two_tone_im3(time, signal, 95e6, 105e6)


def test_two_tone_im3_refuses_swapped_tones():
    print("refusing tones given high before low")
    time = np.arange(20000) * 10e-12
    signal = np.sin(2 * np.pi * 95e6 * time) + np.sin(2 * np.pi * 105e6 * time)
    with pytest.raises(fit.FitError, match="rising order"):
        fit.two_tone_im3(time, signal, 105e6, 95e6)


@pytest.mark.parametrize("garble", ["nan", "ragged", "falling", "short", "text"])
def test_fits_refuse_garbled_curves(garble):
    print(f"refusing a {garble} curve")
    voltage, current = gm_curve(**GM_LAW)
    voltage, current = list(voltage), list(current)
    if garble == "nan":
        current[40] = float("nan")
    elif garble == "ragged":
        current = current[:-3]
    elif garble == "falling":
        voltage = voltage[::-1]
    elif garble == "short":
        voltage, current = voltage[:3], current[:3]
    else:
        current[7] = "1.2e-3 A"
    with pytest.raises(fit.FitError):
        fit.fit_gm_pair(voltage, current, TAIL_GM)
