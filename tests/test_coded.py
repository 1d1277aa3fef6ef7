"""Gain-code top level and its benches"""

import re
import subprocess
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
    assert ports == ["in_p", "in_n", *SELECTS, "out_p", "out_n", "iref", "vdd", "vss", "dvdd", "dvss"]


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
    for bench in ("benches/code.sp", "benches/code_logic.sp"):
        print(f"test_coded: selects of {bench}")
        text = (ROOT / bench).read_text()
        for select in SELECTS:
            resistors = re.findall(rf"^rsel\d+ \S+ {select} ", text, re.MULTILINE) + \
                re.findall(rf"^rsel\d+ {select} 0 ", text, re.MULTILINE)
            assert len(resistors) == 1, f"{bench} drives {select} {len(resistors)} times"


# gain logic's mixed-signal bench

LOGIC_BENCH = "benches/code_logic.sp"
LOGIC_INPUTS = ["clk", "reset_n", "sclk", "sdata", "slatch", "step_up", "step_down"]
LOGIC_OUTPUTS = [f"logic_select_{code}" for code in reversed(range(CODES))] + \
    [f"logic_code_{bit}" for bit in reversed(range(6))]


def deck_lines(path):
    """Element and control lines of a deck, continuation lines joined."""
    text = re.sub(r"\n\+", " ", (ROOT / path).read_text())
    return [line for line in text.splitlines() if line.strip() and not line.startswith("*")]


def brackets(line):
    return [group.split() for group in re.findall(r"\[([^\]]*)\]", line)]


def test_logic_bench_joins_the_wrapper_ports_in_order():
    print("test_coded: d_cosim instance of code_logic.sp against the wrapper")
    wrapper = (ROOT / "benches/coeva_gain_cosim.sv").read_text()
    taps = dict((name, int(bit)) for name, bit in re.findall(r"wire\s+(\w+)\s*=\s*inputs\[(\d+)\];", wrapper))
    assert [name for name, _ in sorted(taps.items(), key=lambda item: -item[1])] == LOGIC_INPUTS
    widths = [int(high) + 1 for high in re.findall(r"^\s*(?:input|output)\s+wire\s+\[(\d+):0\]", wrapper, re.MULTILINE)]
    print(f"test_coded: wrapper port widths {widths}")
    assert widths and max(widths) <= 32, "the Icarus shim of d_cosim carries at most 32 bits per port"
    assert "assign {upper, lower} = {select, code};" in wrapper

    logic = [line for line in deck_lines(LOGIC_BENCH) if line.startswith("alogic ")]
    assert len(logic) == 1
    inputs, outputs = brackets(logic[0])
    assert inputs == [f"logic_{name}" for name in LOGIC_INPUTS]
    assert outputs == LOGIC_OUTPUTS
    bridge = [line for line in deck_lines(LOGIC_BENCH) if line.startswith("ainputs ")]
    assert len(bridge) == 1 and brackets(bridge[0]) == [LOGIC_INPUTS, inputs]


def test_logic_bench_bridges_each_select_to_its_own_pin():
    print("test_coded: select bridges of code_logic.sp")
    lines = deck_lines(LOGIC_BENCH)
    for code in range(CODES):
        bridges = [line for line in lines if line.startswith("a") and f"[logic_select_{code}]" in line.split()]
        assert bridges == [f"aout{code} [logic_select_{code}] [drive_{code}] logic_output"], bridges
    readback = [line for line in lines if line.startswith("acode ")]
    assert len(readback) == 1
    assert brackets(readback[0]) == [[f"logic_code_{bit}" for bit in range(6)], [f"code_{bit}" for bit in range(6)]]


def test_logic_bench_digital_half_reads_back(tmp_path):
    """Run the deck's own stimulus and logic in ngspice, without the transistors."""
    compiled = tmp_path / "coeva_gain_cosim"
    print("test_coded: compiling the gain logic for d_cosim")
    subprocess.run(["iverilog", "-g2012", "-s", "coeva_gain_cosim", "-o", str(compiled),
                    str(ROOT / "benches/coeva_gain_cosim.sv"), str(ROOT / "rtl/coeva_gain.sv")], check=True)

    lines = deck_lines(LOGIC_BENCH)
    sources = [line for line in lines if line.split()[0] in
               ("vclk", "vreset", "vup", "vdown", "vsclk", "vsdata", "vslatch")]
    logic = [line for line in lines if line.startswith(("ainputs ", "alogic ", ".model logic_input", ".model gain_logic"))]
    assert len(sources) == 7 and len(logic) == 4
    schedule = {}
    for line in lines:
        match = re.match(r"compose (read_times|written) values (.*)", line)
        if match:
            schedule[match.group(1)] = [float(value) for value in match.group(2).split()]
    assert len(schedule["read_times"]) == len(schedule["written"]) == 10
    stop = re.search(r"^tran \S+ (\S+)", (ROOT / LOGIC_BENCH).read_text(), re.MULTILINE).group(1)

    deck = "\n".join(["* gain logic of code_logic.sp alone", ".param vdd=1.8", *sources, *logic,
                      ".control", f"tran 50p {stop} 0 1n", "eprint " + " ".join(LOGIC_OUTPUTS), ".endc", ".end", ""])
    deck = deck.replace("$ROOT/build/cosim/coeva_gain_cosim", str(compiled))
    (tmp_path / "logic.sp").write_text(deck)
    print(f"test_coded: running {tmp_path / 'logic.sp'} in ngspice")
    run = subprocess.run(["ngspice", "-b", "logic.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]

    # event rows: time, then each output as 0s or 1s
    rows = []
    for line in run.stdout.splitlines():
        fields = line.split()
        if len(fields) == len(LOGIC_OUTPUTS) + 1 and re.fullmatch(r"[-+.\deE]+", fields[0]):
            assert all(field in ("0s", "1s") for field in fields[1:]), line
            rows.append((float(fields[0]), [field == "1s" for field in fields[1:]]))
    assert rows, run.stdout[-2000:]

    for time, written in zip(schedule["read_times"], schedule["written"]):
        state = [levels for moment, levels in rows if moment <= time][-1]
        selects = [CODES - 1 - index for index, level in enumerate(state[:CODES]) if level]
        code = sum(1 << (5 - index) for index, level in enumerate(state[CODES:]) if level)
        print(f"test_coded: at {time * 1e9:.0f} ns code {code}, select {selects}, {written:.0f} written")
        assert code == written
        assert selects == [code]
