"""Figures of a finished sign-off run, read from its build folder.

Every reader raises DataError when what it needs is not there, so a document
written from a run never holds a guessed or blank figure.
"""

from __future__ import annotations

import csv
import json
import re
import subprocess
from pathlib import Path
from typing import NamedTuple

from .readers import DataError, read_wrdata

# "name = number", and ngspice's measure lines, which go on with "from=" or "at="
PRINTED = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"
                     r"(?:\s*|\s+\w+=.*)$")
SAMPLE = re.compile(r"^(?P<corner>.+?)(?:_sample_(?P<sample>\d+))?$")


class Value(NamedTuple):
    where: str
    value: float
    unit: str
    netlist: str


class RunFolder(NamedTuple):
    corner: str
    sample: int | None
    path: Path


class SweptRun(NamedTuple):
    corner: str
    value: float
    path: Path


def printed_figures(path: Path) -> dict[str, float]:
    """Every "name = number" line of a log, the last one of each name."""
    try:
        text = Path(path).read_text(errors="replace")
    except FileNotFoundError:
        raise DataError(f"{path}: no such file") from None
    figures = {}
    for line in text.splitlines():
        match = PRINTED.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


class Configuration:
    """One configuration's results: build/signoff/NAME of a finished run."""

    def __init__(self, folder: Path):
        self.folder = Path(folder)
        self.name = self.folder.name
        report = self.folder / "report.json"
        try:
            self.report = json.loads(report.read_text())
        except FileNotFoundError:
            raise DataError(f"{report}: no such file; run signoff run first") from None
        except json.JSONDecodeError as error:
            raise DataError(f"{report}: not JSON ({error})") from None
        for key in ("verdict", "figures"):
            if key not in self.report:
                raise DataError(f"{report}: no {key}")
        self.rows = self._read_values(self.folder / "spec" / "values.csv")

    @staticmethod
    def _read_values(path: Path) -> dict[str, list[Value]]:
        try:
            text = path.read_text()
        except FileNotFoundError:
            raise DataError(f"{path}: no such file") from None
        rows: dict[str, list[Value]] = {}
        reader = csv.DictReader(text.splitlines())
        needed = {"row", "where", "value", "unit", "netlist"}
        if reader.fieldnames is None or not needed <= set(reader.fieldnames):
            raise DataError(f"{path}: header must name {', '.join(sorted(needed))}")
        for number, record in enumerate(reader, 2):
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise DataError(f"{path}: line {number} has no numeric value") from None
            rows.setdefault(record["row"], []).append(
                Value(record["where"], value, record["unit"], record["netlist"]))
        return rows

    @property
    def verdict(self) -> str:
        return str(self.report["verdict"])

    def figure(self, name: str) -> float:
        try:
            return float(self.report["figures"][name])
        except KeyError:
            raise DataError(f"{self.name}: the run printed no figure {name}") from None

    def values(self, row: str) -> list[Value]:
        if row not in self.rows:
            raise DataError(f"{self.name}: row {row} has no value in spec/values.csv")
        return self.rows[row]

    def runs(self, bench: str) -> list[RunFolder]:
        folder = self.folder / "spec" / bench
        if not folder.is_dir():
            raise DataError(f"{folder}: no run folder of bench {bench}")
        runs = []
        for path in sorted(folder.iterdir()):
            if not path.is_dir():
                continue
            match = SAMPLE.match(path.name)
            sample = match.group("sample")
            runs.append(RunFolder(match.group("corner"), int(sample) if sample else None, path))
        if not runs:
            raise DataError(f"{folder}: holds no run")
        return runs

    def run(self, bench: str, corner: str, sample: int | None = None) -> Path:
        for run in self.runs(bench):
            if run.corner == corner and run.sample == sample:
                return run.path
        which = f"{corner} sample {sample}" if sample else corner
        raise DataError(f"{self.name}: bench {bench} has no run at {which}")

    def samples(self, bench: str, corner: str) -> list[Path]:
        paths = [run.path for run in self.runs(bench)
                 if run.corner == corner and run.sample is not None]
        if not paths:
            raise DataError(f"{self.name}: bench {bench} has no sample at {corner}")
        return paths

    def runs_at(self, bench: str, parameter: str) -> list[SweptRun]:
        """Runs of a bench swept over one parameter, in folders named CORNER_PARAMETER_VALUE."""
        pattern = re.compile(rf"^(?P<corner>.+?)_{re.escape(parameter)}_(?P<value>[^_]+)$")
        runs = []
        for run in self.runs(bench):
            match = pattern.match(run.path.name)
            if not match:
                raise DataError(f"{run.path}: the folder name holds no {parameter}")
            try:
                value = float(match.group("value"))
            except ValueError:
                raise DataError(f"{run.path}: {parameter} {match.group('value')!r} is not "
                                f"a number") from None
            runs.append(SweptRun(match.group("corner"), value, run.path))
        return runs

    def schematic(self, cell: str) -> str:
        """The schematic netlist of a cell as the run simulated it."""
        path = self.folder / "netlists" / f"{cell}.schematic.spice"
        try:
            return path.read_text()
        except FileNotFoundError:
            raise DataError(f"{path}: no such file") from None

    def printed(self, path: Path, *names: str) -> dict[str, float]:
        figures = {}
        for log in ("run.log", "post.log", "command.log"):
            if (path / log).is_file():
                figures.update(printed_figures(path / log))
        missing = [name for name in names if name not in figures]
        if missing:
            raise DataError(f"{path}: printed no {', '.join(missing)}")
        return figures

    def cells(self, path: Path) -> dict[str, str]:
        """Each cell that a run simulated, as "extracted" or "schematic"."""
        netlist = path / "cells.spice"
        try:
            lines = netlist.read_text().splitlines()
        except FileNotFoundError:
            raise DataError(f"{netlist}: no such file") from None
        extracted = {line[2:].partition(",")[0] for line in lines
                     if line.startswith("* ") and line.endswith(", extracted by Magic")}
        cells = {}
        for line in lines:
            if line.lower().startswith(".subckt "):
                name = line.split()[1]
                cells[name] = "extracted" if name in extracted else "schematic"
        return cells

    def table(self, path: Path, name: str, *columns: str):
        data = read_wrdata(path / name)
        missing = [column for column in columns if column not in data]
        if missing:
            raise DataError(f"{path / name}: no column {', '.join(missing)}")
        return [data[column] for column in columns]


def commit_of(root: Path) -> str:
    """The commit checked out at root, which must have no change of its own."""
    def git(*arguments):
        result = subprocess.run(["git", "-C", str(root), *arguments], capture_output=True,
                                text=True)
        if result.returncode != 0:
            raise DataError(f"{root}: git {' '.join(arguments)} failed: "
                            f"{result.stderr.strip()}")
        return result.stdout

    changes = git("status", "--porcelain", "--untracked-files=no").strip()
    if changes:
        raise DataError(f"{root}: the checkout has uncommitted changes, so its run names "
                        "no commit")
    return git("rev-parse", "--short=7", "HEAD").strip()
