#!/usr/bin/env python3
"""Write the gain test cases"""

from pathlib import Path

import numpy as np

FREQUENCY = 100e6
PERIODS = 6
POINTS = 40
HERE = Path(__file__).resolve().parent


def write(name, factor, garble=False):
    time = np.arange(PERIODS * POINTS + 1) / (POINTS * FREQUENCY)
    source = 0.02 * np.sin(2 * np.pi * FREQUENCY * time)
    lines = [f"* Written by tests/cases/make_cases.py, gain {factor:+g} against a 20 mV EMF",
             " time            vout            vemf"]
    lines += [f" {t:.8e} {factor * s:.8e} {s:.8e}" for t, s in zip(time, source)]
    if garble:
        lines[len(lines) // 2] = " 3.0e-08 vout? 1.0e-02"
    (HERE / name).write_text("\n".join(lines) + "\n")
    print(f"wrote {name}")


# write a known in-phase gain, its inverse and a garbled copy
write("gain_in_phase.txt", 2.0)
write("gain_inverted.txt", -2.0)
write("gain_garbled.txt", 2.0, garble=True)
