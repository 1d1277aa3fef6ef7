"""Schematics, symbols and netlists of the leaf cells"""

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

# port order of each cell, as the top level wires them
PORTS = {
    "coeva_bias": "iref bias_gm bias_control bias_buffer bias_track vdd vss",
    "coeva_control": "control_p control_n drive_p drive_n bias_control vdd vss",
    "coeva_core": "in_p in_n drive_p drive_n load_p load_n bias_gm vdd vss",
    "coeva_buffer": "load_p load_n out_p out_n bias_buffer vdd vss",
    "coeva_gm": "in_p in_n c_p c_n bias_gm vdd vss",
    "coeva_quad": "c_p c_n drive_p drive_n load_p load_n vdd vss",
    "coeva_dac": " ".join(f"select_{code}" for code in range(34)) + " control_p control_n bias_track vdd vss",
    "coeva_dac_switch": "select tap_p tap_n control_p control_n vdd vss",
}
LEAVES = ["coeva_bias", "coeva_control", "coeva_core", "coeva_buffer", "coeva_dac"]

# cells netlisted inside a leaf's netlist, and the leaves that the top level wires
PARENTS = {"coeva_gm": "coeva_core", "coeva_quad": "coeva_core", "coeva_dac_switch": "coeva_dac"}
TOP_LEVEL = ["coeva_bias", "coeva_control", "coeva_core", "coeva_buffer"]


@pytest.mark.parametrize("cell", sorted(PORTS))
def test_plain_netlist_port_order(cell):
    path = ROOT / "build/xschem/plain" / f"{cell if cell in LEAVES else PARENTS[cell]}.spice"
    assert path.exists(), f"{path} is missing, run make netlists"
    # join continuation lines, since xschem wraps a long port list
    text = re.sub(r"\n\+", " ", path.read_text())
    match = re.search(rf"^\.subckt {cell} (.*)$", text, re.MULTILINE | re.IGNORECASE)
    assert match, f"no .subckt {cell} in {path}"
    assert match.group(1).split() == PORTS[cell].split()


def test_top_level_wires_ports_in_order():
    text = (ROOT / "cells/coeva.spice").read_text()
    for cell in TOP_LEVEL:
        match = re.search(rf"^x\w+ (.*) {cell}$", text, re.MULTILINE)
        assert match, f"cells/coeva.spice has no instance of {cell}"
        assert len(match.group(1).split()) == len(PORTS[cell].split())


def test_dac_switches_and_string_follow_the_taps():
    path = ROOT / "build/xschem/plain/coeva_dac.spice"
    assert path.exists(), f"{path} is missing, run make netlists"
    text = re.sub(r"\n\+", " ", path.read_text())
    for code in range(34):
        taps = "centre centre" if code == 0 else f"tap_p{code} tap_n{code}"
        line = f"xs{code} select_{code} {taps} control_p control_n vdd vss coeva_dac_switch"
        assert re.search(rf"^{line}$", text, re.MULTILINE | re.IGNORECASE), f"no switch line '{line}'"

    # each segment joins its tap to the one next to it, towards the centre
    for side in ("p", "n"):
        for code in range(1, 34):
            inner = "centre" if code == 1 else f"tap_{side}{code - 1}"
            match = re.search(rf"^XR{side.upper()}{code} (\S+) (\S+) vss sky130_fd_pr__res_high_po ", text, re.MULTILINE)
            assert match, f"no segment R{side.upper()}{code}"
            assert sorted(match.groups()) == sorted([inner, f"tap_{side}{code}"])
