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
    "r_drive": 1900.0, "v_quad": 0.27, "v_cubic": 0.28, "steering_top": 0.99, "r_load": 770.0, "c_load": 120e-15,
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


def run_model(folder, control):
    if not OSDI.exists():
        pytest.fail(f"{OSDI} is missing; run make model")
    table = folder / "transfer.txt"
    parameters = " ".join(f"{name}={value:.9g}" for name, value in PARAMETERS.items())
    deck = folder / "check.sp"
    deck.write_text(DECK.format(vdd=VDD, control=control, parameters=parameters, osdi=OSDI, table=table))
    run = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    data = np.loadtxt(table)
    return data[:, 0], data[:, 1]


@pytest.mark.parametrize("control", [0.1, 0.6])
def test_model_follows_its_equations(tmp_path, control):
    print(f"running the compiled model at {control} V of control against the Python equations")
    voltage, output = run_model(tmp_path, control)
    p = PARAMETERS
    drive = p["r_drive"] * p["tail_control"] * fit.pair_steering(
        np.array([control]), p["tail_control"] / 2, p["i_specific_control"], p["v_slope_control"],
        p["r_control_degeneration"])[0]
    steering = fit.quad_steering(drive, p["v_quad"], p["v_cubic"], p["steering_top"])
    signal = 2 * p["tail_gm"] * fit.pair_steering(voltage, p["tail_gm"], p["i_specific_gm"], p["v_slope_gm"],
                                                  p["r_degeneration"])
    load_p = VDD - p["r_load"] * (p["tail_gm"] - signal * steering / 2)
    load_n = VDD - p["r_load"] * (p["tail_gm"] + signal * steering / 2)
    expected = follower_output(load_p, p) - follower_output(load_n, p)
    assert output == pytest.approx(expected, abs=1e-6 + 1e-5 * np.max(np.abs(expected)))


def test_model_sign_follows_control(tmp_path):
    print("checking that the model's output inverts with the control")
    _, forward = run_model(tmp_path, 0.3)
    _, reverse = run_model(tmp_path, -0.3)
    assert forward[-1] > 0
    assert reverse == pytest.approx(-forward, abs=1e-6)
