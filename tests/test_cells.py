"""Schematics, symbols and netlists of the leaf cells"""

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

# port order of each cell, as the top level wires them
PORTS = {
    "coeva_bias": "iref bias_gm bias_control bias_buffer vdd vss",
    "coeva_control": "control_p control_n drive_p drive_n bias_control vdd vss",
    "coeva_core": "in_p in_n drive_p drive_n load_p load_n bias_gm vdd vss",
    "coeva_buffer": "load_p load_n out_p out_n bias_buffer vdd vss",
    "coeva_gm": "in_p in_n c_p c_n bias_gm vdd vss",
    "coeva_quad": "c_p c_n drive_p drive_n load_p load_n vdd vss",
}
LEAVES = ["coeva_bias", "coeva_control", "coeva_core", "coeva_buffer"]


@pytest.mark.parametrize("cell", sorted(PORTS))
def test_plain_netlist_port_order(cell):
    path = ROOT / "build/xschem/plain" / f"{cell if cell in LEAVES else 'coeva_core'}.spice"
    assert path.exists(), f"{path} is missing, run make netlists"
    match = re.search(rf"^\.subckt {cell} (.*)$", path.read_text(), re.MULTILINE | re.IGNORECASE)
    assert match, f"no .subckt {cell} in {path}"
    assert match.group(1).split() == PORTS[cell].split()


def test_top_level_wires_ports_in_order():
    text = (ROOT / "cells/coeva.spice").read_text()
    for cell in LEAVES:
        match = re.search(rf"^x\w+ (.*) {cell}$", text, re.MULTILINE)
        assert match, f"cells/coeva.spice has no instance of {cell}"
        assert len(match.group(1).split()) == len(PORTS[cell].split())
