import os
import subprocess
import sys
from pathlib import Path

import pytest

from dersa.flow import corner_slacks, drc_violations, printed_figures, worst_slacks
from dersa.readers import DataError

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


# routing report

def test_drc_violations_counted():
    assert drc_violations(case("flow_drc_three.rpt")) == 3


def test_clean_drc_report_is_zero():
    assert drc_violations("") == 0


def test_unknown_drc_line_fails():
    with pytest.raises(DataError, match="not understood"):
        drc_violations(case("flow_drc_garbled.rpt"))


# printed figures

def test_figures_among_tool_output():
    figures = printed_figures("[INFO] cells = 3 found\ncells = 442\narea_um2 = 12.5\n",
                              ("cells", "area_um2"))
    assert figures == {"cells": 442, "area_um2": 12.5}


@pytest.mark.parametrize("text, message", [
    ("cells = 4\n", "no figure printed for area_um2"),
    ("cells = 4\ncells = 5\narea_um2 = 1\n", "printed twice"),
    ("cells = four\narea_um2 = 1\n", "not a number"),
    ("cells = nan\narea_um2 = 1\n", "is nan"),
])
def test_bad_figures_fail(text, message):
    with pytest.raises(DataError, match=message):
        printed_figures(text, ("cells", "area_um2"))


# corner timing

def test_corner_slacks():
    assert corner_slacks(case("flow_corner_slow.txt")) == (792.9364, 1.0382)


@pytest.mark.parametrize("name, message", [
    ("flow_corner_unconstrained.txt", "check_setup"),
    ("flow_corner_no_clock.txt", "no constrained path"),
    ("flow_corner_no_hold.txt", "hold_slack_ns"),
    ("flow_corner_garbled.txt", "hold_slack_ns"),
])
def test_bad_corner_log_fails(name, message):
    with pytest.raises(DataError, match=message):
        corner_slacks(case(name))


@pytest.mark.parametrize("slacks", [
    {"slow": (5.0, 0.3), "fast": (7.0, -0.1)},
    {"slow": (7.0, -0.1), "fast": (5.0, 0.3)},
])
def test_worst_of_the_corners(slacks):
    figures = worst_slacks(slacks)
    assert figures["setup_slack_ns"] == 5.0
    assert figures["hold_slack_ns"] == -0.1
    assert figures["setup_slack_slow_ns"] == slacks["slow"][0]
    assert figures["hold_slack_fast_ns"] == slacks["fast"][1]


# whole script, stopped before the flow

def run_flow(tmp_path, **environment):
    variables = dict(os.environ)
    variables["PYTHONPATH"] = os.pathsep.join(
        filter(None, [str(ROOT), variables.get("PYTHONPATH")]))
    variables.update(environment)
    for name, value in environment.items():
        if value is None:
            del variables[name]
    return subprocess.run([sys.executable, "-m", "dersa.flow", "--work", str(tmp_path / "work")],
                          capture_output=True, text=True, env=variables, cwd=ROOT)


def test_missing_flow_home_fails(tmp_path):
    result = run_flow(tmp_path, FLOW_HOME=None)
    assert result.returncode != 0
    assert "FLOW_HOME" in result.stderr


def test_flow_home_not_a_folder_fails(tmp_path):
    result = run_flow(tmp_path, FLOW_HOME=str(tmp_path / "nokit"))
    assert result.returncode != 0
    assert "not a folder" in result.stderr


def test_missing_tools_fail(tmp_path):
    empty = tmp_path / "bin"
    empty.mkdir()
    result = run_flow(tmp_path, PATH=str(empty))
    assert result.returncode != 0
    assert "missing tool" in result.stderr
