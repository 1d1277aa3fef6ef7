"""Gain-code top level and its benches"""

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CODES = 34
SELECTS = [f"select_{code}" for code in range(CODES)]
VGA_CELLS = ["coeva_bias", "coeva_control", "coeva_core", "coeva_buffer"]


def subcircuit(path, name):
    """Body lines and ports of one .subckt, continuation lines joined."""
    text = re.sub(r"\n\+", " ", (ROOT / path).read_text())
    match = re.search(rf"^\.subckt {name} (.*?)$(.*?)^\.ends", text, re.MULTILINE | re.DOTALL)
    assert match, f"no .subckt {name} in {path}"
    lines = [line.split() for line in match.group(2).splitlines() if line.strip() and not line.startswith("*")]
    return match.group(1).split(), lines


def test_coded_ports_in_order():
    print("test_coded: port order of coeva_coded")
    ports, _ = subcircuit("cells/coeva_coded.spice", "coeva_coded")
    assert ports == ["in_p", "in_n", *SELECTS, "out_p", "out_n", "iref", "vdd", "vss"]


def test_coded_holds_the_vga_as_coeva_does():
    print("test_coded: VGA cells and wire estimates of coeva_coded against coeva")
    _, coeva = subcircuit("cells/coeva.spice", "coeva")
    _, coded = subcircuit("cells/coeva_coded.spice", "coeva_coded")
    for line in coeva:
        assert line in coded, f"coeva_coded lacks the line {' '.join(line)} of coeva"
    cells = [line[-1] for line in coded if line[0].startswith("x")]
    assert sorted(cells) == sorted(VGA_CELLS + ["coeva_dac"])


def test_coded_dac_takes_every_select_in_order():
    print("test_coded: DAC instance of coeva_coded")
    _, coded = subcircuit("cells/coeva_coded.spice", "coeva_coded")
    dac = [line for line in coded if line[-1] == "coeva_dac"]
    assert len(dac) == 1
    assert dac[0][1:-1] == [*SELECTS, "control_p", "control_n", "bias_track", "vdd", "vss"]


def test_code_benches_drive_every_select():
    for bench in ("benches/code.sp", "benches/code_settle.sp"):
        print(f"test_coded: selects of {bench}")
        text = (ROOT / bench).read_text()
        for select in SELECTS:
            resistors = re.findall(rf"^rsel\d+ \S+ {select} ", text, re.MULTILINE) + \
                re.findall(rf"^rsel\d+ {select} 0 ", text, re.MULTILINE)
            assert len(resistors) == 1, f"{bench} drives {select} {len(resistors)} times"
