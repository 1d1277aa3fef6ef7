#!/usr/bin/env python3
"""Datasheet table of the rows"""

import argparse
import csv
import math
import statistics
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from measure.common import progress
from tools.records import RecordError

# where each row's figure comes from, in the datasheet's words, by the first prefix that its name starts with
DRIVEN = "coeva_coded driven by the gain logic in Icarus, all five cells extracted"
SOURCES = {
    "model_gain": "model against the whole VGA, all cells extracted",
    "model_code_gain": "model at the DAC's block-run outputs against coeva_coded, all five cells extracted",
    "im3_stretch": "model",
    "bias_ratio": "bias alone, extracted",
    "drive_margin": "control interface alone, extracted",
    "core_bandwidth": "core alone, extracted",
    "buffer_pole": "buffers alone, extracted",
    "dac_settle": "DAC alone on the bias cell, extracted",
    "logic_icarus": "gain logic RTL, testbench in Icarus",
    "logic_verilator": "gain logic RTL, testbench in Verilator",
    "logic_": "gain logic routed on sky130hd, flow's slow and fast corners",
    "code_settle": DRIVEN,
    "code_readback": DRIVEN,
    "code_": "coeva_coded, all five cells extracted",
    "": "whole VGA, all cells extracted",
}
BLOCKS = ["coeva_bias", "coeva_control", "coeva_core", "coeva_buffer", "coeva_dac"]


def read_specs(path):
    """Rows of a configuration or limits file, in their order, with their limits and units."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise RecordError(f"{path}: cannot be read ({error})") from None
    specs = data.get("spec", [])
    if not specs:
        raise RecordError(f"{path}: no [[spec]] rows")
    return specs


def read_values(path):
    """Each row's figures from signoff's values.csv, as (where, value) pairs."""
    values = {}
    try:
        with Path(path).open(newline="") as handle:
            reader = csv.DictReader(handle)
            if not reader.fieldnames or not {"row", "where", "value"} <= set(reader.fieldnames):
                raise RecordError(f"{path}: no row, where and value columns")
            for number, entry in enumerate(reader, 2):
                try:
                    value = float(entry["value"])
                except (TypeError, ValueError):
                    raise RecordError(f"{path}, line {number}: value {entry['value']!r} is not a number") from None
                if not math.isfinite(value):
                    raise RecordError(f"{path}, line {number}: value {entry['value']} is not finite")
                values.setdefault(entry["row"], []).append((entry["where"], value))
    except FileNotFoundError:
        raise RecordError(f"{path}: no such file") from None
    return values


def summary(figures):
    """Least, typical and greatest figure; typical is tt, or the median of the samples."""
    if not figures:
        raise RecordError("a row has no figure")
    numbers = [value for _, value in figures]
    typical = [value for where, value in figures if where == "tt"]
    middle = typical[0] if typical else statistics.median(numbers)
    return min(numbers), middle, max(numbers)


def limit_text(spec):
    bounds = (("at least", "min"), ("at most", "max"))
    return " and ".join(f"{words} {spec[key]:g}" for words, key in bounds if key in spec)


def where_text(spec, figures):
    if spec.get("samples"):
        return f"{len(figures)} samples at tt"
    corners = [where for where, _ in figures]
    return "tt" if corners == ["tt"] else f"{len(corners)} corners"


def source(name):
    return next(words for prefix, words in SOURCES.items() if name.startswith(prefix))


def table(configurations):
    """RST list-table lines for every row of the configurations, each (specs, values) in turn."""
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Row"]
    lines += [f"     - {heading}" for heading in ("Limit", "Min", "Typ", "Max", "Unit", "Over", "Source")]
    for specs, values in configurations:
        for spec in specs:
            name = spec["name"]
            if name not in values:
                raise RecordError(f"row {name} has no figure in the run")
            figures = values[name]
            least, middle, greatest = summary(figures)
            cells = [limit_text(spec), f"{least:.4g}", f"{middle:.4g}", f"{greatest:.4g}", spec.get("unit", ""),
                     where_text(spec, figures), source(name)]
            lines += [f"   * - {name} (stretch)" if spec.get("stretch") else f"   * - {name}"]
            lines += [f"     - {cell}" for cell in cells]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the datasheet's table of rows from a sign-off run.")
    parser.add_argument("--run", required=True, help="the run that made the figures, in words")
    parser.add_argument("--output", type=Path, required=True)
    parser.add_argument("--vga-values", type=Path, default=ROOT / "build/signoff/coeva/spec/values.csv")
    parser.add_argument("--runs", type=Path, default=ROOT / "build/signoff",
                        help="folder of the sign-off runs, one subfolder for each configuration")
    arguments = parser.parse_args(argv)

    try:
        progress(f"datasheet rows: reading {arguments.vga_values} and the block runs in {arguments.runs}")
        vga_values = read_values(arguments.vga_values)
        configurations = [(read_specs(ROOT / "signoff/coeva.limits.toml"), vga_values),
                          (read_specs(ROOT / "signoff/coeva.toml"), vga_values)]
        configurations += [(read_specs(ROOT / f"signoff/{block}.toml"),
                            read_values(arguments.runs / block / "spec" / "values.csv")) for block in BLOCKS]
        rows = table(configurations)
    except RecordError as error:
        progress(f"datasheet rows: error: {error}")
        return 1

    header = [f".. Generated by tools/datasheet_rows.py from {arguments.run}.",
              "   Rerun it after a sign-off run rather than editing this file.", ""]
    arguments.output.write_text("\n".join(header + rows) + "\n")
    progress(f"datasheet rows: wrote {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
