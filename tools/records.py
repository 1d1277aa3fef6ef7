"""Shared record runs, tables and plots"""

import datetime
import re
import shutil
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from PIL import Image

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from measure.common import MeasureError, progress, read_columns

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot", "ff_cold"]
SIMULATIONS_AT_ONCE = 3
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


class RecordError(Exception):
    """A run, a file or a fit that a record cannot be made from."""


def shown(path):
    path = Path(path)
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def made_by(command, script, started):
    seconds = time.monotonic() - started
    return f"Made by `{command}` ({script}) on {datetime.date.today().isoformat()}, in {seconds:.0f} s."


def bench_entry(name, deck, post=None):
    lines = ["", "[[bench]]", f'name = "{name}"', f'deck = "{deck}"'] + ([f'post = "{post}"'] if post else [])
    return "\n".join(lines) + "\n"


def run_logged(command, log, passing=(0,)):
    """Run a command from the root with its output in a log, and refuse an exit status outside those given."""
    log = Path(log)
    log.parent.mkdir(parents=True, exist_ok=True)
    run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    log.write_text(run.stdout + run.stderr)
    if run.returncode not in passing:
        raise RecordError(f"{' '.join(command[:4])} exited {run.returncode}, see {shown(log)}")
    return run.stdout


def read_table(path, names):
    """Named columns of a wrdata table, any fault in it raised as a record error."""
    try:
        return read_columns(path, names)
    except MeasureError as error:
        raise RecordError(str(error)) from None


def figures_in(text):
    """Figures printed as 'name = number', other lines passed over."""
    return {match.group(1): float(match.group(2)) for match in map(FIGURE_LINE.match, text.splitlines()) if match}


def printed_figures(folder):
    figures = {}
    for log in (Path(folder) / "run.log", Path(folder) / "post.log"):
        if log.exists():
            figures.update(figures_in(log.read_text(errors="replace")))
    return figures


def read_figures(path, names):
    """A file of 'name = number' lines that gives each of the names once and no other."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise RecordError(f"{path}: cannot be read ({error})") from None
    figures = {}
    for number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        match = FIGURE_LINE.match(line)
        if not match:
            raise RecordError(f"{path}, line {number}: '{line.strip()[:60]}' is not 'name = number'")
        if match.group(1) in figures:
            raise RecordError(f"{path}, line {number}: {match.group(1)} is given twice")
        figures[match.group(1)] = float(match.group(2))

    # hold the names to the list
    missing = [name for name in names if name not in figures]
    unknown = [name for name in figures if name not in names]
    if missing or unknown:
        raise RecordError(f"{path}: missing {', '.join(missing) or 'none'}, unknown {', '.join(unknown) or 'none'}")
    return figures


def table(header, rows, left=False):
    """Text table with every column right-aligned, or the first left-aligned where asked."""
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    aligns = [str.ljust if left and index == 0 else str.rjust for index in range(len(widths))]
    return ["  " + "  ".join(align(str(cell), width) for cell, width, align in zip(line, widths, aligns))
            for line in [header, *rows]]


def section(title, header, rows, left=False, prose=()):
    """A titled table, with any lines of prose between the title and the table."""
    return [title, "", *prose, *table(header, rows, left), ""]


def corner_rows(done, make_row, width):
    """One row a corner, with every cell of a corner that did not run marked as failed."""
    return [[corner] + (make_row(done[corner]) if corner in done else ["failed"] * width) for corner in CORNERS]


def figure_rows(done, columns):
    """One row a corner of the printed figures named, each to its digits."""
    return corner_rows(done, lambda result: [f"{result['figures'][name]:.{digits}f}" for name, digits in columns],
                       len(columns))


def colour(corner):
    return f"C{CORNERS.index(corner)}"


def save_figure(figure, path):
    """Save a figure as a 64-colour PNG, about a third of the size of matplotlib's own."""
    figure.tight_layout()
    figure.canvas.draw()
    image = Image.fromarray(np.asarray(figure.canvas.buffer_rgba())).convert("RGB")
    image.quantize(colors=64).save(path, optimize=True)
    plt.close(figure)


def make_figure(plotter, data, path, tag):
    """Draw one figure and return None, or the reason that it could not be made."""
    path.unlink(missing_ok=True)
    if not data:
        return "no run to draw from"

    # Give any plotting failure as the figure's reason, so that the record is still written.
    try:
        plotter(data, path)
    except Exception as error:
        plt.close("all")
        path.unlink(missing_ok=True)
        return str(error) if isinstance(error, (RecordError, MeasureError)) else f"{type(error).__name__}: {error}"
    if not path.is_file() or path.stat().st_size == 0:
        return "nothing was written"
    progress(f"{tag}: wrote {shown(path)} ({path.stat().st_size // 1024} kB)")
    return None


def layout_records(path):
    """GDS records with the library and cell timestamps left out, since Magic writes new ones each time."""
    data, records, position = path.read_bytes(), [], 0
    while position + 4 <= len(data):
        length, kind = int.from_bytes(data[position:position + 2], "big"), data[position + 2]
        if length < 4:
            break
        records.append(data[position:position + 4] if kind in (0x01, 0x05) else data[position:position + length])
        position += length
    return records


class Runs:
    """Benches that are not rows, run per corner on a configuration written into build/."""

    def __init__(self, name, folder, tag, netlist=None, samples=None, check=None, cells=None, drawn=None, at=None,
                 schematic=False):
        library = tomllib.loads((ROOT / "signoff" / "coeva.toml").read_text())
        undrawn = {entry["name"] for entry in library.get("cell", []) if entry.get("layout") == ""}
        self.name = name
        self.folder = Path(folder)
        self.config = self.folder / f"{name}.toml"
        self.tag = tag
        self.cells = list(cells or library["library"]["cells"])
        self.drawn = [] if schematic else list(drawn or [cell for cell in self.cells if cell not in undrawn])
        self.netlist = netlist
        self.check = check
        self.schematic = schematic
        self.at = dict(at or {})

        # name each sample's or swept value's run as signoff names its folder
        self.parts = {bench: [f"sample_{sample}" for sample in range(1, count + 1)]
                      for bench, count in (samples or {}).items()}
        self.parts.update({bench: [f"{name}_{float(value)}" for value in values]
                           for bench, (name, values) in self.at.items()})

    def say(self, message):
        progress(f"{self.tag}: {message}")

    def snapshot_files(self):
        """Each built netlist and drawn layout, with its copy in the run's folder."""
        return ([(ROOT / "build" / "xschem" / f"{cell}.spice", self.folder / "xschem" / f"{cell}.spice")
                 for cell in self.cells]
                + [(ROOT / "build" / "layout" / f"{cell}.gds", self.folder / "layout" / f"{cell}.gds")
                   for cell in self.drawn])

    def snapshot_changes(self):
        """Name each netlist or layout that no longer matches its snapshot."""
        changed = []
        for source, copy in self.snapshot_files():
            read = layout_records if source.suffix == ".gds" else Path.read_bytes
            if not source.exists() or read(source) != read(copy):
                changed.append(shown(source))
        return changed

    def write_config(self, benches, target=None):
        text = (ROOT / "signoff" / "coeva.toml").read_text()
        snapshot = shown(self.folder)

        # point the include at the locked limits in signoff/, and the cells at the snapshot
        replacements = [('include = "signoff/', f'include = "{ROOT}/signoff/'),
                        ('schematic = "build/xschem/{cell}.spice"', f'schematic = "{snapshot}/xschem/{{cell}}.spice"'),
                        ('layout = "build/layout/{cell}.gds"', f'layout = "{snapshot}/layout/{{cell}}.gds"')]
        for old, new in replacements:
            if text.count(old) != 1:
                raise SystemExit(f"error: signoff/coeva.toml holds '{old}' {text.count(old)} times where 1 is expected")
            text = text.replace(old, new)
        target = Path(target or self.config)
        target.parent.mkdir(parents=True, exist_ok=True)
        target.write_text(text + benches)
        return target

    def out_folder(self, bench, corner):
        return ROOT / "build" / "signoff" / f"{self.name}.sim.{bench}.{corner}"

    def run_folder(self, bench, corner, part=None):
        return self.out_folder(bench, corner) / "spec" / bench / (corner if part is None else f"{corner}_{part}")

    def command(self, bench, corner):
        command = ["signoff", "sim", shown(self.config), bench, "--corner", corner, "-j", "1",
                   "--out", shown(self.out_folder(bench, corner))] + ["--schematic"] * self.schematic
        if bench in self.at:
            name, values = self.at[bench]
            command += ["--at", f"{name}={','.join(str(value) for value in values)}"]
        return command

    def netlist_of(self, folder):
        cells = folder / "cells.spice"
        if not cells.exists():
            raise RecordError(f"{cells} was not written")
        text = cells.read_text()

        # name only the cells that the run simulated, since signoff writes no others
        present = [cell for cell in self.cells if f".subckt {cell} " in text]
        extracted = [cell for cell in present if f"* {cell}, extracted" in text]
        schematic = [cell for cell in present if cell not in extracted]
        if not present:
            return "kit resistors alone"
        if not schematic and all(cell in self.drawn for cell in present):
            return self.netlist or f"{', '.join(present)} extracted"
        parts = [f"{', '.join(extracted)} extracted"] if extracted else []
        parts += [f"{', '.join(schematic)} from the schematic"] if schematic else []
        return ", ".join(parts)

    def checked_run(self, folder, files, names):
        if not folder.is_dir():
            raise RecordError(f"{folder} was not written")
        missing = [name for name in files if not (folder / name).exists()]
        if missing:
            raise RecordError(f"{', '.join(missing)} missing in {folder}")
        figures = printed_figures(folder)
        absent = [name for name in names if name not in figures]
        if absent:
            raise RecordError(f"{', '.join(absent)} not printed in {folder}")
        return {"folder": folder, "figures": figures, "netlist": self.netlist_of(folder)}

    def simulate(self, job):
        bench, corner, files, names = job
        command = self.command(bench, corner)
        self.say(" ".join(command))
        started = time.monotonic()

        # clear the last run, so that a run that writes nothing can't be read as this one
        shutil.rmtree(self.out_folder(bench, corner), ignore_errors=True)
        run_logged(command, self.folder / "logs" / f"{bench}.{corner}.log")

        # check what the run wrote, in each sample or swept value where the bench has them
        if bench in self.parts:
            runs = [self.checked_run(self.run_folder(bench, corner, part), files, names) for part in self.parts[bench]]
            result = {"runs": runs, "netlist": runs[0]["netlist"]}
        else:
            result = self.checked_run(self.run_folder(bench, corner), files, names)
        if self.check:
            self.check(bench, corner, result)
        self.say(f"{bench} {corner} done in {time.monotonic() - started:.0f} s")
        return result

    def run(self, benches, jobs, simulations=SIMULATIONS_AT_ONCE):
        """Run every job on a snapshot of the cells, because a fault run elsewhere in the tree rebuilds them in place."""
        for kind in ("xschem", "layout"):
            shutil.rmtree(self.folder / kind, ignore_errors=True)
            (self.folder / kind).mkdir(parents=True)
        for source, copy in self.snapshot_files():
            if not source.exists():
                step = "netlists" if source.suffix == ".spice" else "layout"
                raise SystemExit(f"error: {shown(source)} is missing, run make {step} first")
            shutil.copy2(source, copy)
        self.write_config(benches)
        self.say(f"wrote {shown(self.config)} on a snapshot of the netlists and the drawn cells")
        results, failures = {}, {}
        with ThreadPoolExecutor(max_workers=simulations) as pool:
            futures = {(job[0], job[1]): pool.submit(self.simulate, job) for job in jobs}
            for key, future in futures.items():
                try:
                    results[key] = future.result()
                except RecordError as error:
                    failures[key] = str(error)
                    self.say(f"error: {key[0]} {key[1]}: {error}")

        # refuse the runs if a cell was rebuilt under them
        changed = self.snapshot_changes()
        if changed:
            failures[("snapshot", "changed")] = (f"{', '.join(changed)} changed while the benches ran, so the snapshot "
                                                 "may hold another run's fault")
            self.say(f"error: {failures[('snapshot', 'changed')]}")
        return results, failures
