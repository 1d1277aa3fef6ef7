"""Model fit tests"""

import numpy as np
import pytest

from model import fit

TAIL_GM = 550e-6
TAIL_CONTROL = 145e-6


def gm_curve(k, r, tail=TAIL_GM):
    voltage = np.linspace(-0.6, 0.6, 121)
    return voltage, 2 * tail * fit.pair_steering(voltage, tail, k, r)


def control_curve(k, r, r_drive, tail=TAIL_CONTROL):
    control = np.linspace(-1.0, 1.0, 201)
    return control, r_drive * tail * fit.pair_steering(control, tail / 2, k, r)


def test_pair_steering_balances_and_clamps():
    print("checking the pair's steered share at balance and past full steering")
    steering = fit.pair_steering(np.array([-2.0, 0.0, 2.0]), TAIL_GM, 8e-3, 200)
    assert steering == pytest.approx([-1.0, 0.0, 1.0], abs=1e-9)


def test_pair_transconductance_matches_slope():
    print("checking the small-signal transconductance against the curve's slope")
    voltage = np.array([-1e-4, 1e-4])
    slope = np.diff(2 * TAIL_GM * fit.pair_steering(voltage, TAIL_GM, 8e-3, 200))[0] / 2e-4
    assert fit.pair_transconductance(TAIL_GM, 8e-3, 200) == pytest.approx(slope, rel=1e-4)


@pytest.mark.parametrize("k, r", [(8e-3, 200.0), (16e-3, 200.0), (8e-3, 400.0)])
def test_gm_pair_fit_recovers_known_pair(k, r):
    print(f"fitting a gm pair of k {k} A/V2 and {r} ohm")
    voltage, current = gm_curve(k, r)
    result = fit.fit_gm_pair(voltage, current, TAIL_GM)
    assert result["k_gm"] == pytest.approx(k, rel=0.01)
    assert result["r_degeneration"] == pytest.approx(r, rel=0.01)


def test_gm_pair_fit_refuses_inverted_pair():
    print("refusing a gm pair whose current falls with its input")
    voltage, current = gm_curve(8e-3, 200)
    with pytest.raises(fit.FitError, match="slope"):
        fit.fit_gm_pair(voltage, -current, TAIL_GM)


@pytest.mark.parametrize("r_drive", [2000.0, 4000.0])
def test_control_fit_recovers_known_interface(r_drive):
    print(f"fitting a control interface of {r_drive} ohm drive resistance")
    control, drive = control_curve(0.6e-3, 500.0, r_drive)
    result = fit.fit_control(control, drive, TAIL_CONTROL)
    assert result["r_drive"] == pytest.approx(r_drive, rel=0.01)
    assert result["k_control"] == pytest.approx(0.6e-3, rel=0.05)
    assert result["rms"] < 1e-4


@pytest.mark.parametrize("v_quad", [0.15, 0.3])
def test_steering_fit_recovers_characteristic_voltage(v_quad):
    print(f"fitting a quad of {v_quad} V characteristic voltage")
    drive = np.linspace(0, 0.6, 81)
    steering = fit.quad_steering(drive, v_quad, 0.3, 0.95)
    result = fit.fit_steering(drive, steering, 0.3)
    assert result["v_quad"] == pytest.approx(v_quad, rel=0.01)
    assert result["steering_full"] == pytest.approx(0.95, rel=1e-3)


def test_steering_fit_refuses_drive_outside_sweep():
    print("refusing a full-scale drive beyond the steering sweep")
    drive = np.linspace(0, 0.2, 41)
    with pytest.raises(fit.FitError, match="outside"):
        fit.fit_steering(drive, fit.quad_steering(drive, 0.2, 0.2, 1.0), 0.3)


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
    voltage, current = gm_curve(8e-3, 200)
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
