"""Sizes that the drawn DAC and its block run share with the schematic"""

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def schematic_segments(side):
    """Length and units of each string segment on one side, from the DAC schematic."""
    text = (ROOT / "cells/coeva_dac.sch").read_text()
    found = {int(code): (float(length), int(units)) for code, length, units in
             re.findall(rf"name=R{side}(\d+) W=2\.85 L=([\d.]+) model=res_high_po spiceprefix=X mult=(\d+)", text)}
    assert sorted(found) == list(range(1, 34)), f"the schematic has R{side} segments {sorted(found)}"
    return [found[code] for code in range(1, 34)]


def test_layout_segments_follow_the_schematic():
    # LVS does not compare resistor bodies, so the layout's table is held to the schematic here
    text = (ROOT / "layout/coeva_dac.tcl").read_text()
    match = re.search(r"^set segments \{(.*?)^\}", text, re.MULTILINE | re.DOTALL)
    assert match, "layout/coeva_dac.tcl has no segment table"
    drawn = [(float(length), int(units)) for length, units in re.findall(r"\{([\d.]+) (\d+)\}", match.group(1))]
    print(f"drawn segments: {len(drawn)}")
    assert drawn == schematic_segments("P")
    assert drawn == schematic_segments("N")


def test_block_run_segment_copy_follows_the_schematic():
    text = (ROOT / "benches/dac.sp").read_text()
    match = re.search(r"^xsegment \S+ \S+ \S+ sky130_fd_pr__res_high_po w=([\d.]+) l=([\d.]+) mult=1$", text, re.MULTILINE)
    assert match, "benches/dac.sp has no copy of segment 33"
    assert (float(match.group(1)), float(match.group(2))) == (2.85, schematic_segments("P")[-1][0])
    assert schematic_segments("P")[-1][1] == 1
