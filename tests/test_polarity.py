"""Sign of the gain at full control"""

import shutil
import subprocess
from pathlib import Path

import pytest

from measure import gain

ROOT = Path(__file__).resolve().parents[1]
RUN = ROOT / "build/signoff/coeva.sim.gain/spec/gain/tt"
LIMIT_DEG = 45.0


def test_full_gain_in_phase_with_input():
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not installed, so the gain bench cannot run")

    # run the gain bench on the transistors at typical
    print("running the gain bench at tt", flush=True)
    result = subprocess.run(["signoff", "sim", "signoff/coeva.toml", "gain", "--corner", "tt"],
                            cwd=ROOT, capture_output=True, text=True, timeout=600)
    print(result.stdout)
    assert result.returncode == 0, result.stderr

    # read the output fundamental against the EMF
    figures = gain.measure(RUN / "gain.txt", 100e6)
    print(f"gain {figures['gain_full_db']:.2f} dB, phase {figures['gain_phase_deg']:.1f} deg")
    assert abs(figures["gain_phase_deg"]) < LIMIT_DEG, (
        f"out_p - out_n is {figures['gain_phase_deg']:.1f} deg from in_p - in_n at full control")
