"""Verilog-A model against the fit's equations"""

import subprocess
from pathlib import Path

import numpy as np
import pytest

from model import fit

ROOT = Path(__file__).resolve().parents[1]
OSDI = ROOT / "build" / "model" / "coeva.osdi"

PARAMETERS = {
    "tail_gm": 550e-6, "k_gm": 6e-3, "r_degeneration": 150.0,
    "tail_control": 145e-6, "k_control": 0.6e-3, "r_control_degeneration": 300.0, "r_drive": 1900.0,
    "v_quad": 0.35, "steering_full": 0.95, "r_load": 770.0, "c_load": 120e-15,
    "gain_follower": 0.96, "v_follower": 0.78, "r_follower": 290.0, "c_follower": 175e-15,
    "r_iref": 39e3, "i_quiescent": 770e-6,
}

DECK = """* model equations check
vdd vdd 0 1.8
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
    deck.write_text(DECK.format(control=control, parameters=parameters, osdi=OSDI, table=table))
    run = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    data = np.loadtxt(table)
    return data[:, 0], data[:, 1]


@pytest.mark.parametrize("control", [0.1, 0.6])
def test_model_follows_its_equations(tmp_path, control):
    print(f"running the compiled model at {control} V of control against the Python equations")
    voltage, output = run_model(tmp_path, control)
    p = PARAMETERS
    drive_full = p["r_drive"] * p["tail_control"]
    drive = drive_full * fit.pair_steering(np.array([control]), p["tail_control"] / 2, p["k_control"],
                                           p["r_control_degeneration"])[0]
    steering = fit.quad_steering(drive, p["v_quad"], drive_full, p["steering_full"])
    signal = 2 * p["tail_gm"] * fit.pair_steering(voltage, p["tail_gm"], p["k_gm"], p["r_degeneration"])
    expected = p["gain_follower"] * p["r_load"] * signal * steering
    assert output == pytest.approx(expected, abs=1e-6 + 1e-5 * np.max(np.abs(expected)))


def test_model_sign_follows_control(tmp_path):
    print("checking that the model's output inverts with the control")
    _, forward = run_model(tmp_path, 0.3)
    _, reverse = run_model(tmp_path, -0.3)
    assert forward[-1] > 0
    assert reverse == pytest.approx(-forward, abs=1e-6)
