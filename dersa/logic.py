"""Logic bench of the pulse sequencer: Verilator lint, then the Icarus testbench.

Each lint warning counts as one failure of the bench, so the figure `failures`
is the testbench's failed checks plus the lint warnings. A missing tool, a
compile error, a testbench that stops without its closing line, or a count
that cannot be read ends the run with a non-zero exit status.
"""

from __future__ import annotations

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from .readers import DataError

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
TOOLS = ("verilator", "iverilog", "vvp")
FINISHED = "bench finished"
COUNTS = ("checks", "failures", "reset_unknowns")

# each top and the files it needs, all linted with -Wall
LINT_TOPS = {
    "pulse_sequencer": ["pulse_sequencer.sv"],
    "sequencer_cosim": ["sequencer_cosim.sv", "pulse_sequencer.sv"],
}
TESTBENCH = ["pulse_sequencer_tb.sv", "pulse_sequencer.sv"]


def lint_warnings(text: str) -> int:
    """Number of warnings in Verilator's output."""
    return len(re.findall(r"^%Warning-", text, flags=re.MULTILINE))


def bench_counts(text: str) -> dict[str, int]:
    """Counts printed by the testbench, which must have reached its closing line."""
    lines = [line.strip() for line in text.splitlines()]
    if FINISHED not in lines:
        raise DataError(f"the testbench stopped before '{FINISHED}'")
    counts = {}
    for line in lines:
        name, equals, value = line.partition(" = ")
        if not equals or name not in COUNTS:
            continue
        if name in counts:
            raise DataError(f"'{name}' printed twice")
        if not re.fullmatch(r"\d+", value):
            raise DataError(f"'{name}' is not a count: {value!r}")
        counts[name] = int(value)
    missing = [name for name in COUNTS if name not in counts]
    if missing:
        raise DataError(f"no count printed for {', '.join(missing)}")
    if counts["checks"] == 0:
        raise DataError("the testbench made no check")
    return counts


def run(command: list[str], log: Path) -> subprocess.CompletedProcess:
    result = subprocess.run(command, cwd=RTL, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    return result


def logic_bench(folder: Path) -> dict[str, int]:
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        raise DataError(f"missing tool: {', '.join(missing)}")
    folder.mkdir(parents=True, exist_ok=True)

    warnings = 0
    for top, files in LINT_TOPS.items():
        log = folder / f"lint_{top}.log"
        result = run(["verilator", "--lint-only", "-Wall", "-Wno-fatal",
                      "--top-module", top, *files], log)
        if result.returncode != 0:
            raise DataError(f"verilator failed on {top} (see {log})")
        warnings += lint_warnings(log.read_text())

    image = folder / "pulse_sequencer_tb.vvp"
    log = folder / "compile.log"
    result = run(["iverilog", "-g2012", "-Wall", "-s", "pulse_sequencer_tb",
                  "-o", str(image), *TESTBENCH], log)
    if result.returncode != 0:
        raise DataError(f"iverilog failed (see {log})")

    log = folder / "bench.log"
    result = run(["vvp", "-n", str(image)], log)
    if result.returncode != 0:
        raise DataError(f"vvp exited with status {result.returncode} (see {log})")
    return figures(bench_counts(log.read_text()), warnings)


def figures(counts: dict[str, int], warnings: int) -> dict[str, int]:
    return {
        "failures": counts["failures"] + warnings,
        "reset_unknowns": counts["reset_unknowns"],
        "bench_failures": counts["failures"],
        "lint_warnings": warnings,
        "checks": counts["checks"],
    }


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m dersa.logic")
    parser.add_argument("--folder", type=Path, default=None,
                        help="work folder (default: $SIGNOFF_DIR, else build/logic)")
    options = parser.parse_args(argv)
    folder = options.folder or Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    try:
        figures = logic_bench(folder.resolve())
    except DataError as error:
        print(f"dersa.logic: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
