"""Verilog-A model against the fit's equations"""

import subprocess
from pathlib import Path

import numpy as np
import pytest

from model import fit

ROOT = Path(__file__).resolve().parents[1]
OSDI = ROOT / "build" / "model" / "coeva.osdi"

PARAMETERS = {
    "tail_gm": 550e-6, "i_specific_gm": 300e-6, "v_slope_gm": 0.045, "r_degeneration": 400.0,
    "tail_control": 145e-6, "i_specific_control": 1.0, "v_slope_control": 0.047, "r_control_degeneration": 3300.0,
    "r_drive": 1900.0, "v_quad": 0.27, "v_cubic": 0.28, "steering_top": 0.99, "quad_exponent": 0.8,
    "quad_curvature": -0.3, "tau_common": -2e-10, "r_load": 770.0, "c_load": 120e-15,
    "gain_follower": 0.96, "v_follower": 0.8, "v_output": 0.55, "r_follower": 290.0, "c_follower": 175e-15,
    "i_follower": 250e-6, "v_knee": 0.06, "r_iref": 39e3, "i_quiescent": 240e-6,
}
VDD = 1.8


def follower_output(load, parameters):
    """Output level of one follower at a load level, by bisection of its input equation."""
    low, high = np.full(load.shape, 0.05), np.full(load.shape, VDD)
    for _ in range(60):
        middle = (low + high) / 2
        above = fit.follower_input(middle, parameters) > load
        high = np.where(above, middle, high)
        low = np.where(above, low, middle)
    return (low + high) / 2


DECK = """* model equations check
vdd vdd 0 {vdd}
iref vdd iref 20u
vinput in_p in_n dc 0
vcm in_n 0 dc 1.0
vcontrol control_p control_n dc {control}
vccm control_n 0 dc 0.9
clp out_p 0 0.5p
cln out_n 0 0.5p
ndut in_p in_n control_p control_n out_p out_n iref vdd 0 coeva_check
.model coeva_check coeva {parameters}
.option reltol=1e-7 vntol=1e-10
.control
pre_osdi {osdi}
dc vinput -0.8 0.8 0.02
let output = v(out_p) - v(out_n)
wrdata {table} output
.endc
.end
"""


TONE_DECK = """* model two-tone check
vdd vdd 0 {vdd}
iref vdd iref 20u
vlow in_p middle dc 0 sin(0 {tone} 95e6)
vhigh middle in_n dc 0 sin(0 {tone} 105e6)
vcm in_n 0 dc 1.0
vcontrol control_p control_n dc {control}
vccm control_n 0 dc 0.9
ndut in_p in_n control_p control_n out_p out_n iref vdd 0 coeva_check
.model coeva_check coeva {parameters}
.option reltol=1e-7 vntol=1e-10
.control
pre_osdi {osdi}
tran 10p 250n 0 10p
linearize v(out_p) v(out_n)
let output = v(out_p) - v(out_n)
wrdata {table} output
.endc
.end
"""

# Followers with a sharp knee and almost no sink slope are linear, and without the
# capacitors the output is the core's current through the loads.
LINEAR_OUTPUT = {"gain_follower": 0.999, "v_knee": 1e-3, "c_load": 0.0, "c_follower": 0.0}


def simulate(folder, template, parameters, **settings):
    if not OSDI.exists():
        pytest.fail(f"{OSDI} is missing; run make model")
    table = folder / "table.txt"
    card = " ".join(f"{name}={value:.9g}" for name, value in parameters.items())
    deck = folder / "check.sp"
    deck.write_text(template.format(vdd=VDD, parameters=card, osdi=OSDI, table=table, **settings))
    run = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    data = np.loadtxt(table)
    return data[:, 0], data[:, 1]


def run_model(folder, control):
    return simulate(folder, DECK, PARAMETERS, control=control)


def control_drive(control, p=PARAMETERS):
    return p["r_drive"] * p["tail_control"] * fit.pair_steering(
        np.array([control]), p["tail_control"] / 2, p["i_specific_control"], p["v_slope_control"],
        p["r_control_degeneration"])[0]


def quad_law(p=PARAMETERS):
    return [p[name] for name in ("v_quad", "v_cubic", "steering_top", "quad_exponent", "quad_curvature")]


def gm_law(p=PARAMETERS):
    return [p[name] for name in ("i_specific_gm", "v_slope_gm", "r_degeneration")]


@pytest.mark.parametrize("control", [0.1, 0.6])
def test_model_follows_its_equations(tmp_path, control):
    print(f"running the compiled model at {control} V of control against the Python equations")
    voltage, output = run_model(tmp_path, control)
    p = PARAMETERS
    share = fit.pair_steering(voltage, p["tail_gm"], *gm_law())
    quad = 2 * p["tail_gm"] * fit.quad_output(control_drive(control), share, *quad_law())
    load_p = VDD - p["r_load"] * (p["tail_gm"] - quad / 2)
    load_n = VDD - p["r_load"] * (p["tail_gm"] + quad / 2)
    expected = follower_output(load_p, p) - follower_output(load_n, p)
    assert output == pytest.approx(expected, abs=1e-6 + 1e-5 * np.max(np.abs(expected)))


def test_model_sign_follows_control(tmp_path):
    print("checking that the model's output inverts with the control")
    _, forward = run_model(tmp_path, 0.3)
    _, reverse = run_model(tmp_path, -0.3)
    assert forward[-1] > 0
    assert reverse == pytest.approx(-forward, abs=1e-6)


@pytest.mark.parametrize("tau_common", [0.0, -2e-10])
def test_model_two_tones_follow_the_common_mode_term(tmp_path, tau_common):
    print(f"running the compiled model with two tones and tau_common {tau_common * 1e12:.0f} ps")
    parameters = dict(PARAMETERS, **LINEAR_OUTPUT, tau_common=tau_common)
    time, output = simulate(tmp_path, TONE_DECK, parameters, tone=0.05, control=0.1)
    kept = time > time[-1] - 200e-9 + 1e-13
    model_im3 = fit.two_tone_im3(time[kept], output[kept], 95e6, 105e6)
    core_time, core = fit.common_tones(tau_common, control_drive(0.1), 0.05, 95e6, 105e6, time[kept],
                                       PARAMETERS["tail_gm"], gm_law(), quad_law())
    expected = fit.two_tone_im3(core_time, core, 95e6, 105e6)
    print(f"model {model_im3:.2f} dBc, equations {expected:.2f} dBc")
    assert model_im3 == pytest.approx(expected, abs=0.1)
