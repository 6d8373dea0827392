"""The sequencer through OpenROAD-flow-scripts on sky130hd, and its checks on 6_final.odb.

The flow runs afresh in its work folder. The final database is then read by
OpenROAD once for the routing and antenna checks, and once for each of the
flow's corners with its own Liberty and extraction rules, so that exactly one
corner is loaded in each timing session. A failed flow, a missing report, or
a figure that cannot be read ends the run with a non-zero exit status.
"""

from __future__ import annotations

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

from .readers import DataError

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
TOOLS = ("make", "yosys", "openroad", "klayout")
PLATFORM = "sky130hd"
DESIGN = "pulse_sequencer"
SEED = "1"

# extraction rules of each flow corner
RCX_RULES = {
    "slow": "sky130A/libs.tech/openlane/rules.openrcx.sky130A.max.calibre",
    "fast": "sky130A/libs.tech/openlane/rules.openrcx.sky130A.min.calibre",
}

DRC_LINES = ("violation type:", "srcs:", "bbox =")
LAYOUT_FIGURES = ("antenna_violations", "die_width_um", "die_height_um", "core_area_um2",
                  "cells", "cell_area_um2")
TIMING_FIGURES = ("constraints_clean", "setup_slack_ns", "hold_slack_ns")

# OpenSTA gives about 1e39 for a slack with no constrained path
UNCONSTRAINED_NS = 1e30


def printed_figures(text: str, names: tuple[str, ...]) -> dict[str, float]:
    """Figures printed as 'name = number', each of the names exactly once."""
    figures: dict[str, float] = {}
    for line in text.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if not match or match[1] not in names:
            continue
        name, value = match[1], match[2]
        if name in figures:
            raise DataError(f"'{name}' printed twice")
        try:
            number = float(value)
        except ValueError:
            raise DataError(f"'{name}' is not a number: {value!r}") from None
        if not math.isfinite(number):
            raise DataError(f"'{name}' is {value}")
        figures[name] = number
    missing = [name for name in names if name not in figures]
    if missing:
        raise DataError(f"no figure printed for {', '.join(missing)}")
    return figures


def drc_violations(text: str) -> int:
    """Violations in a report of OpenROAD's check_drc, which is empty when clean."""
    count = 0
    for number, line in enumerate(text.splitlines(), 1):
        entry = line.strip()
        if not entry:
            continue
        if not entry.startswith(DRC_LINES):
            raise DataError(f"line {number} of the DRC report is not understood: {entry!r}")
        if entry.startswith("violation type:"):
            count += 1
    return count


def corner_slacks(text: str) -> tuple[float, float]:
    """Setup and hold slack of one corner's timing session, in ns."""
    figures = printed_figures(text, TIMING_FIGURES)
    if figures["constraints_clean"] != 1:
        raise DataError("check_setup found unconstrained or unclocked paths")
    setup, hold = figures["setup_slack_ns"], figures["hold_slack_ns"]
    if abs(setup) >= UNCONSTRAINED_NS or abs(hold) >= UNCONSTRAINED_NS:
        raise DataError("no constrained path was timed")
    return setup, hold


def worst_slacks(slacks: dict[str, tuple[float, float]]) -> dict[str, float]:
    figures = {
        "setup_slack_ns": min(setup for setup, _ in slacks.values()),
        "hold_slack_ns": min(hold for _, hold in slacks.values()),
    }
    for corner, (setup, hold) in slacks.items():
        figures[f"setup_slack_{corner}_ns"] = setup
        figures[f"hold_slack_{corner}_ns"] = hold
    return figures


def environment_folder(name: str) -> Path:
    value = os.environ.get(name)
    if not value:
        raise DataError(f"{name} is not set")
    path = Path(value)
    if not path.is_dir():
        raise DataError(f"{name} {value} is not a folder")
    return path


def run(command: list[str], log: Path, environment: dict[str, str]) -> str:
    result = subprocess.run(command, cwd=log.parent, env=environment,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log.write_text(result.stdout)
    if result.returncode != 0:
        raise DataError(f"{command[0]} exited with status {result.returncode} (see {log})")
    return result.stdout


def flow_variable(make: list[str], name: str, work: Path, environment) -> str:
    text = run([*make, f"print-{name}"], work / f"print_{name}.log", environment)
    match = re.search(rf"^{name}: (.+)$", text, flags=re.MULTILINE)
    if not match:
        raise DataError(f"the flow does not set {name}")
    return match[1].strip()


def flow(work: Path) -> dict[str, float]:
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        raise DataError(f"missing tool: {', '.join(missing)}")
    flow_home = environment_folder("FLOW_HOME")
    pdk_root = environment_folder("PDK_ROOT")

    if work.exists():
        shutil.rmtree(work)
    checks = work / "checks"
    checks.mkdir(parents=True)

    # yosys-abc can hang with a long TMPDIR
    environment = dict(os.environ, TMPDIR="/tmp", OR_SEED=SEED,
                       NUM_CORES=os.environ.get("NUM_CORES", "2"))
    make = ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={FLOW / 'config.mk'}",
            f"WORK_HOME={work}"]
    started = time.monotonic()
    run(make, work / "flow.log", environment)
    seconds = time.monotonic() - started

    results = work / "results" / PLATFORM / DESIGN / "base"
    final = results / "6_final.odb"
    if not final.is_file():
        raise DataError(f"the flow wrote no {final}")
    environment.update(FINAL_ODB=str(final), CHECKS_DIR=str(checks),
                       FLOW_SDC=str(FLOW / "constraint.sdc"))
    openroad = ["openroad", "-no_init", "-exit"]

    text = run([*openroad, str(FLOW / "layout_checks.tcl")], checks / "layout.log",
               environment)
    layout = printed_figures(text, LAYOUT_FIGURES)
    report = checks / "drc.rpt"
    if not report.is_file():
        raise DataError(f"check_drc wrote no {report}")
    drc = drc_violations(report.read_text())

    corners = flow_variable(make, "CORNERS", work, environment).split()
    if sorted(corners) != sorted(RCX_RULES):
        raise DataError(f"the flow's corners are {corners}, not {list(RCX_RULES)}")
    slacks = {}
    for corner in corners:
        libraries = flow_variable(make, f"{corner.upper()}_LIB_FILES", work, environment).split()
        if len(libraries) != 1:
            raise DataError(f"corner {corner} has {len(libraries)} Liberty files, not one")
        corner_environment = dict(environment, CORNER=corner, CORNER_LIB=libraries[0],
                                  CORNER_RCX=str(pdk_root / RCX_RULES[corner]))
        text = run([*openroad, str(FLOW / "corner_timing.tcl")], checks / f"{corner}.log",
                   corner_environment)
        slacks[corner] = corner_slacks(text)

    antenna = int(layout["antenna_violations"])
    return {
        "violations": drc + antenna,
        "drc_violations": drc,
        "antenna_violations": antenna,
        **worst_slacks(slacks),
        "die_area_um2": layout["die_width_um"] * layout["die_height_um"],
        "die_width_um": layout["die_width_um"],
        "die_height_um": layout["die_height_um"],
        "core_area_um2": layout["core_area_um2"],
        "cells": int(layout["cells"]),
        "cell_area_um2": layout["cell_area_um2"],
        "flow_seconds": seconds,
    }


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m dersa.flow")
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "flow",
                        help="the flow's WORK_HOME, emptied first (default: build/flow)")
    options = parser.parse_args(argv)
    try:
        figures = flow(options.work.resolve())
    except DataError as error:
        print(f"dersa.flow: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
