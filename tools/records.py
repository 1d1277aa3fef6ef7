"""Record runs through signoff sim"""

import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


class RunFailed(Exception):
    """A run that did not give every output it must."""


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


def table(header, rows):
    widths = [max(len(str(row[index])) for row in [header] + rows) for index in range(len(header))]
    lines = ["  " + "  ".join(str(field).rjust(width) for field, width in zip(header, widths))]
    lines += ["  " + "  ".join(str(field).rjust(width) for field, width in zip(row, widths)) for row in rows]
    return lines


def printed_figures(folder):
    figures = {}
    for log in ("run.log", "post.log"):
        path = folder / log
        if path.exists():
            for line in path.read_text(errors="replace").splitlines():
                match = FIGURE_LINE.match(line)
                if match:
                    figures[match.group(1)] = float(match.group(2))
    return figures


class Runs:
    """Benches that are not rows, run per corner on a configuration written into build/."""

    def __init__(self, name, folder, tag, cells, netlist, samples=None, check=None, drawn=None):
        self.name = name
        self.folder = Path(folder)
        self.tag = tag
        self.cells = list(cells)
        self.drawn = list(cells if drawn is None else drawn)
        self.netlist = netlist
        self.samples = dict(samples or {})
        self.check = check

    def say(self, message):
        print(f"{self.tag}: {message}", file=sys.stderr, flush=True)

    # Snapshot of the cells

    def take_snapshot(self):
        """Copy the netlists and the drawn cells into the run's folder, where no other run rebuilds them."""
        shutil.rmtree(self.folder / "xschem", ignore_errors=True)
        shutil.rmtree(self.folder / "layout", ignore_errors=True)
        (self.folder / "xschem").mkdir(parents=True)
        (self.folder / "layout").mkdir(parents=True)
        for cell in self.cells:
            source = ROOT / "build" / "xschem" / f"{cell}.spice"
            if not source.exists():
                raise SystemExit(f"error: {source.relative_to(ROOT)} is missing, run make netlists first")
            shutil.copy2(source, self.folder / "xschem" / f"{cell}.spice")
        for cell in self.drawn:
            source = ROOT / "build" / "layout" / f"{cell}.gds"
            if not source.exists():
                raise SystemExit(f"error: {source.relative_to(ROOT)} is missing, run make layout first")
            shutil.copy2(source, self.folder / "layout" / f"{cell}.gds")

    def snapshot_changes(self):
        """Name each netlist or layout that no longer matches its snapshot."""
        changed = []
        for cell in self.cells:
            current = ROOT / "build" / "xschem" / f"{cell}.spice"
            if not current.exists() or current.read_bytes() != (self.folder / "xschem" / f"{cell}.spice").read_bytes():
                changed.append(f"build/xschem/{cell}.spice")
        for cell in self.drawn:
            current = ROOT / "build" / "layout" / f"{cell}.gds"
            if not current.exists() or layout_records(current) != layout_records(self.folder / "layout" / f"{cell}.gds"):
                changed.append(f"build/layout/{cell}.gds")
        return changed

    # Configuration

    def write_config(self, benches, target=None):
        text = (ROOT / "signoff" / "coeva.toml").read_text()
        snapshot = self.folder.relative_to(ROOT).as_posix()

        # point the include at the locked limits in signoff/, and the cells at the snapshot
        replacements = [('include = "signoff/', f'include = "{ROOT}/signoff/'),
                        ('schematic = "build/xschem/{cell}.spice"', f'schematic = "{snapshot}/xschem/{{cell}}.spice"'),
                        ('layout = "build/layout/{cell}.gds"', f'layout = "{snapshot}/layout/{{cell}}.gds"')]
        for old, new in replacements:
            if text.count(old) != 1:
                raise SystemExit(f"error: signoff/coeva.toml holds '{old}' {text.count(old)} times where 1 is expected")
            text = text.replace(old, new)
        target = Path(target) if target else self.folder / f"{self.name}.toml"
        target.parent.mkdir(parents=True, exist_ok=True)
        target.write_text(text + benches)
        return target

    # Run folders

    def out_folder(self, bench, corner):
        return ROOT / "build" / "signoff" / f"{self.name}.sim.{bench}.{corner}"

    def run_folder(self, bench, corner, sample=None):
        where = corner if sample is None else f"{corner}_sample_{sample}"
        return self.out_folder(bench, corner) / "spec" / bench / where

    def netlist_of(self, folder):
        cells = folder / "cells.spice"
        if not cells.exists():
            raise RunFailed(f"{cells} was not written")
        text = cells.read_text()

        # name only the cells that the run simulated, since signoff writes no others
        present = [cell for cell in self.cells if f".subckt {cell} " in text]
        if not present:
            return "kit resistors alone"
        extracted = [cell for cell in present if f"* {cell}, extracted" in text]
        if extracted == [cell for cell in self.drawn if cell in present] == present:
            return self.netlist
        schematic = [cell for cell in present if cell not in extracted]
        parts = ([f"{', '.join(extracted)} extracted"] if extracted else []) + (
            [f"{', '.join(schematic)} from the schematic"] if schematic else [])
        return ", ".join(parts)

    def checked_run(self, folder, files, names):
        if not folder.is_dir():
            raise RunFailed(f"{folder} was not written")
        missing = [name for name in files if not (folder / name).exists()]
        if missing:
            raise RunFailed(f"{', '.join(missing)} missing in {folder}")
        figures = printed_figures(folder)
        absent = [name for name in names if name not in figures]
        if absent:
            raise RunFailed(f"{', '.join(absent)} not printed in {folder}")
        return {"folder": folder, "figures": figures, "netlist": self.netlist_of(folder)}

    # Simulation

    def simulate(self, config, job):
        bench, corner, files, names = job
        out = self.out_folder(bench, corner)
        log = self.folder / "logs" / f"{bench}.{corner}.log"
        log.parent.mkdir(parents=True, exist_ok=True)

        # clear the last run, so that a run that writes nothing can't be read as this one
        shutil.rmtree(out, ignore_errors=True)
        command = ["signoff", "sim", str(config.relative_to(ROOT)), bench, "--corner", corner, "-j", "1",
                   "--out", str(out.relative_to(ROOT))]
        self.say(" ".join(command))
        started = time.monotonic()
        with log.open("w") as handle:
            status = subprocess.run(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT).returncode
        seconds = time.monotonic() - started
        if status != 0:
            raise RunFailed(f"signoff sim {bench} --corner {corner} exited {status}, see {log.relative_to(ROOT)}")

        # check what the run wrote, in each sample where the bench has them
        if bench in self.samples:
            samples = [self.checked_run(self.run_folder(bench, corner, sample), files, names)
                       for sample in range(1, self.samples[bench] + 1)]
            result = {"samples": samples, "netlist": samples[0]["netlist"]}
        else:
            result = self.checked_run(self.run_folder(bench, corner), files, names)
        if self.check:
            self.check(bench, corner, result)
        self.say(f"{bench} {corner} done in {seconds:.0f} s")
        return result

    def run_all(self, config, jobs, simulations):
        results, failures = {}, {}
        with ThreadPoolExecutor(max_workers=simulations) as pool:
            futures = {(job[0], job[1]): pool.submit(self.simulate, config, job) for job in jobs}
            for key, future in futures.items():
                try:
                    results[key] = future.result()
                except RunFailed as error:
                    failures[key] = str(error)
                    self.say(f"error: {error}")
        return results, failures
