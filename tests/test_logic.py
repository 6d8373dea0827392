import os
import subprocess
import sys
from pathlib import Path

import pytest

from dersa.logic import bench_counts, figures, lint_warnings
from dersa.readers import DataError

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


# testbench counts

def test_clean_bench_counts():
    assert bench_counts(case("logic_bench_clean.txt")) == {
        "checks": 120, "failures": 0, "reset_unknowns": 0}


def test_failures_and_unknowns_kept_apart():
    counts = bench_counts(case("logic_bench_failing.txt"))
    assert counts["failures"] == 3
    assert counts["reset_unknowns"] == 7


@pytest.mark.parametrize("name, message", [
    ("logic_bench_watchdog.txt", "stopped before"),
    ("logic_bench_garbled.txt", "not a count"),
    ("logic_bench_no_unknowns.txt", "reset_unknowns"),
    ("logic_bench_repeated.txt", "printed twice"),
    ("logic_bench_no_checks.txt", "no check"),
])
def test_bad_bench_log_fails(name, message):
    with pytest.raises(DataError, match=message):
        bench_counts(case(name))


def test_empty_bench_log_fails():
    with pytest.raises(DataError):
        bench_counts("")


# lint

def test_lint_warnings_counted():
    assert lint_warnings(case("logic_lint_two_warnings.txt")) == 2
    assert lint_warnings(case("logic_lint_clean.txt")) == 0


def test_lint_warnings_add_to_failures():
    result = figures({"checks": 10, "failures": 3, "reset_unknowns": 5}, 2)
    assert result["failures"] == 5
    assert result["bench_failures"] == 3
    assert result["lint_warnings"] == 2
    assert result["reset_unknowns"] == 5


# whole bench

def run_bench(folder, path=None):
    environment = dict(os.environ)
    environment["PYTHONPATH"] = os.pathsep.join(
        filter(None, [str(ROOT), environment.get("PYTHONPATH")]))
    if path is not None:
        environment["PATH"] = path
    return subprocess.run([sys.executable, "-m", "dersa.logic", "--folder", str(folder)],
                          capture_output=True, text=True, env=environment, cwd=ROOT)


def test_bench_on_the_rtl(tmp_path):
    result = run_bench(tmp_path)
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert printed["failures"] == "0"
    assert printed["reset_unknowns"] == "0"
    assert int(printed["checks"]) > 1000


def test_missing_tools_fail(tmp_path):
    empty = tmp_path / "bin"
    empty.mkdir()
    result = run_bench(tmp_path / "run", path=str(empty))
    assert result.returncode != 0
    assert "missing tool" in result.stderr
