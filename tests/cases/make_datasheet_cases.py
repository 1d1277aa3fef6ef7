#!/usr/bin/env python3
"""Write the noise, resistor, swing and load-node test cases"""

import math
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
BOLTZMANN = 1.380649e-23
FREQUENCY = 100e6


def write(name, header, columns, note):
    lines = [f"* Written by tests/cases/make_datasheet_cases.py, {note}", " " + "  ".join(header)]
    lines += [" " + " ".join(f"{value: .10e}" for value in row) for row in zip(*columns)]
    (HERE / name).write_text("\n".join(lines) + "\n")
    print(f"wrote {name}")


# write noise cases, 5 nV/sqrt(Hz) at the input with a 10 MHz flicker corner, on ngspice's grids
noise_grid = 1e6 * 10 ** (np.arange(61) / 20)
response_grid = np.geomspace(1e6, 30e9, 90)
response_full = 2.0 / np.sqrt(1 + (response_grid / 800e6) ** 2)
response_reduced = response_full / 10
for state, response in (("full", response_full), ("reduced", response_reduced)):
    gain = np.interp(np.log(noise_grid), np.log(response_grid), np.log(response))
    density = 5e-9 * np.sqrt(1 + 10e6 / noise_grid) * np.exp(gain) * (1 if state == "full" else 10)
    folder = HERE / "noise_flicker"
    folder.mkdir(exist_ok=True)
    write(f"noise_flicker/noise_{state}.txt", ["frequency", "density"], [noise_grid, density],
          f"{state} gain, output noise of 5 nV/sqrt(Hz) at the input with a 10 MHz corner")
    write(f"noise_flicker/response_{state}.txt", ["frequency", "response"], [response_grid, response],
          f"{state} gain, one pole at 800 MHz")

# write a copy with one line garbled
folder = HERE / "noise_garbled"
folder.mkdir(exist_ok=True)
for name in ("noise_full.txt", "noise_reduced.txt", "response_full.txt", "response_reduced.txt"):
    text = (HERE / "noise_flicker" / name).read_text().splitlines()
    if name == "noise_full.txt":
        text[30] = " 1.0e+08 2.0e-08?"
    (folder / name).write_text("\n".join(text) + "\n")
    print(f"wrote noise_garbled/{name}")

# write resistor cases of 1 kohm at 27 C, one noisy and one silent
folder = HERE / "resistor_silent"
folder.mkdir(exist_ok=True)
resistor_grid = np.array([1e6, 1e7, 1e8, 1e9])
impedance = np.full(4, 1000.0)
thermal = math.sqrt(4 * BOLTZMANN * 300.15 * 1000.0)
write("resistor_silent/resistor_schematic.txt", ["frequency", "impedance", "noise"],
      [resistor_grid, impedance, np.full(4, thermal)], "1 kohm at 27 C with its thermal noise")
write("resistor_silent/resistor_extracted.txt", ["frequency", "impedance", "noise"],
      [resistor_grid, impedance, np.zeros(4)], "1 kohm at 27 C without noise")

# write swing staircases of five levels, five periods each, one compressing and one not
amplitudes = np.repeat([0.02, 0.1, 0.2, 0.3, 0.4], 5 * 32)
time = np.arange(amplitudes.size) / (32 * FREQUENCY)
source = amplitudes * np.sin(2 * np.pi * FREQUENCY * time)
for name, gains in (("swing_compressing.txt", [12, 11.8, 11.5, 10.5, 9]),
                    ("swing_linear.txt", [12, 11.9, 11.8, 11.6, 11.3])):
    factor = 10 ** (np.repeat(gains, 5 * 32) / 20)
    write(name, ["time", "vout", "vemf"], [time, factor * source, source],
          "gain " + ", ".join(f"{gain:g}" for gain in gains) + " dB at 20, 100, 200, 300 and 400 mV")

# write load-node impedances with one pole each, on the bench's grid of 40 points a decade
load_grid = 1e6 * 10 ** (np.arange(180) / 40)
folder = HERE / "load_node"
folder.mkdir(exist_ok=True)
for state, resistance, pole in (("full", 1500.0, 1500e6), ("reduced", 1425.0, 1650e6), ("null", 1410.0, 1680e6)):
    impedance = resistance / np.sqrt(1 + (load_grid / pole) ** 2)
    write(f"load_node/load_{state}.txt", ["frequency", "impedance"], [load_grid, impedance],
          f"{state} control, {resistance:g} ohm with one pole at {pole / 1e6:g} MHz")

# write a copy with one line garbled
folder = HERE / "load_node_garbled"
folder.mkdir(exist_ok=True)
for state in ("full", "reduced", "null"):
    text = (HERE / "load_node" / f"load_{state}.txt").read_text().splitlines()
    if state == "null":
        text[50] = " 1.7e+07 1.4l0e+03"
    (folder / f"load_{state}.txt").write_text("\n".join(text) + "\n")
    print(f"wrote load_node_garbled/load_{state}.txt")
