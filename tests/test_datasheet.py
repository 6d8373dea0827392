import json
import subprocess

import numpy as np
import pytest

from dersa.datasheet import corner_of, limit_text, read_library, source_text, spread_text
from dersa.readers import DataError
from dersa.sources import Configuration, commit_of, printed_figures

REPORT = {"verdict": "PASS", "figures": {"cell.area_um2": 453.0}}
VALUES = ("row,where,value,unit,netlist\n"
          "full,tt,95.0,uA,schematic\n"
          "full,slow_cold,94.2,uA,schematic\n"
          "charge,tt sample 1,3.5,pC,schematic\n"
          "charge,tt sample 2,11.5,pC,schematic\n")


def configuration(folder, report=REPORT, values=VALUES):
    (folder / "spec").mkdir(parents=True)
    if report is not None:
        (folder / "report.json").write_text(json.dumps(report))
    if values is not None:
        (folder / "spec" / "values.csv").write_text(values)
    return folder


# printed figures

def test_printed_figures_reads_prints_and_measures(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("total_uw = 6.5242450000e+02\n"
                   "anodic_w            =  6.524245e-04 from=  2.4e-05 to=  2.6e-05\n"
                   "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
                   "total_uw = 7.0e+02\n")
    figures = printed_figures(log)
    assert figures == {"total_uw": 700.0, "anodic_w": 6.524245e-04}


def test_printed_figures_skips_text_values(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("name = abc\nvalue = 1.5 volts\n")
    assert printed_figures(log) == {}


def test_printed_figures_missing_file_fails(tmp_path):
    with pytest.raises(DataError, match="no such file"):
        printed_figures(tmp_path / "run.log")


# configuration

def test_configuration_reads_rows_and_figures(tmp_path):
    read = Configuration(configuration(tmp_path / "tile"))
    assert read.verdict == "PASS"
    assert read.figure("cell.area_um2") == 453.0
    assert [value.value for value in read.values("charge")] == [3.5, 11.5]
    assert read.values("full")[1].where == "slow_cold"


def test_configuration_without_report_fails(tmp_path):
    with pytest.raises(DataError, match="report.json"):
        Configuration(configuration(tmp_path / "tile", report=None))


def test_configuration_without_values_fails(tmp_path):
    with pytest.raises(DataError, match="values.csv"):
        Configuration(configuration(tmp_path / "tile", values=None))


def test_garbled_value_fails(tmp_path):
    values = "row,where,value,unit,netlist\nfull,tt,ninety,uA,schematic\n"
    with pytest.raises(DataError, match="line 2"):
        Configuration(configuration(tmp_path / "tile", values=values))


def test_missing_row_and_figure_fail(tmp_path):
    read = Configuration(configuration(tmp_path / "tile"))
    with pytest.raises(DataError, match="row power"):
        read.values("power")
    with pytest.raises(DataError, match="no figure"):
        read.figure("cell.wiring_fF")


def test_runs_split_corner_and_sample(tmp_path):
    read = Configuration(configuration(tmp_path / "dersa"))
    for name in ("tt", "slow_cold_sample_2", "slow_cold_sample_10"):
        (tmp_path / "dersa" / "spec" / "charge" / name).mkdir(parents=True)
    assert read.run("charge", "tt").name == "tt"
    assert [path.name for path in read.samples("charge", "slow_cold")] == [
        "slow_cold_sample_10", "slow_cold_sample_2"]
    with pytest.raises(DataError, match="no run at fast_hot"):
        read.run("charge", "fast_hot")
    with pytest.raises(DataError, match="no run folder"):
        read.runs("power")


def test_printed_needs_every_name(tmp_path):
    read = Configuration(configuration(tmp_path / "dersa"))
    folder = tmp_path / "dersa" / "spec" / "power" / "tt"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("total_uw = 652.4\n")
    (folder / "post.log").write_text("idle_na = 21.5\n")
    assert read.printed(folder, "total_uw", "idle_na")["idle_na"] == 21.5
    with pytest.raises(DataError, match="printed no cathodic_w"):
        read.printed(folder, "total_uw", "cathodic_w")


def test_runs_at_split_corner_and_value(tmp_path):
    read = Configuration(configuration(tmp_path / "dersa"))
    for name in ("tt_code_31", "slow_cold_code_2", "fast_hot_code_1"):
        (tmp_path / "dersa" / "spec" / "turn_on" / name).mkdir(parents=True)
    runs = {(run.corner, run.value) for run in read.runs_at("turn_on", "code")}
    assert runs == {("tt", 31.0), ("slow_cold", 2.0), ("fast_hot", 1.0)}


@pytest.mark.parametrize("name, message", [("tt", "holds no code"),
                                           ("tt_code_high", "not a number")])
def test_runs_at_garbled_folder_fails(tmp_path, name, message):
    read = Configuration(configuration(tmp_path / "dersa"))
    (tmp_path / "dersa" / "spec" / "turn_on" / name).mkdir(parents=True)
    with pytest.raises(DataError, match=message):
        read.runs_at("turn_on", "code")


def test_schematic_netlist_is_read_or_fails(tmp_path):
    read = Configuration(configuration(tmp_path / "dersa"))
    (tmp_path / "dersa" / "netlists").mkdir()
    (tmp_path / "dersa" / "netlists" / "short_switch.schematic.spice").write_text("* text\n")
    assert read.schematic("short_switch") == "* text\n"
    with pytest.raises(DataError, match="no such file"):
        read.schematic("output_driver")


def test_cells_tell_extracted_from_schematic(tmp_path):
    read = Configuration(configuration(tmp_path / "dersa"))
    folder = tmp_path / "dersa" / "spec" / "fullscale" / "tt"
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text("* The cells of bench fullscale\n"
                                        "* channel_dac, extracted by Magic\n"
                                        ".subckt channel_dac VDD VSS\n.ends\n"
                                        ".subckt output_driver VDDH VSS\n.ends\n")
    assert read.cells(folder) == {"channel_dac": "extracted", "output_driver": "schematic"}


# commit

def git(root, *arguments):
    subprocess.run(["git", "-C", str(root), *arguments], check=True, capture_output=True)


def test_commit_of_a_clean_checkout_and_a_changed_one(tmp_path):
    git(tmp_path, "init", "-q")
    (tmp_path / "file").write_text("one\n")
    git(tmp_path, "add", "file")
    git(tmp_path, "-c", "user.name=test", "-c", "user.email=test@example.com",
        "commit", "-q", "-m", "one")
    commit = commit_of(tmp_path)
    assert len(commit) == 7
    (tmp_path / "file").write_text("two\n")
    with pytest.raises(DataError, match="uncommitted"):
        commit_of(tmp_path)


def test_commit_of_a_folder_outside_git_fails(tmp_path):
    with pytest.raises(DataError, match="git"):
        commit_of(tmp_path)


# table text

def test_corner_of_where():
    assert corner_of("tt") == "tt"
    assert corner_of("slow_cold sample 7") == "slow_cold"
    assert corner_of("fast_hot, sigma of 30 samples") == "fast_hot"
    with pytest.raises(DataError):
        corner_of("nokit corner")


def test_limit_text():
    assert limit_text({"name": "a", "min": 88, "max": 106, "unit": "uA"}) == "88 to 106 uA"
    assert limit_text({"name": "b", "max": 94, "unit": "pC"}) == "at most 94 pC"
    assert limit_text({"name": "c", "min": 0.95}) == "at least 0.95"
    with pytest.raises(DataError):
        limit_text({"name": "d"})


@pytest.mark.parametrize("values", [[3.0, 31.0, 12.0], [31.0, 12.0, 3.0]])
def test_spread_takes_the_worst_by_the_limit(values):
    upper = spread_text(values, {"max": 94})
    lower = spread_text(values, {"min": 0})
    assert upper.endswith("worst 31.0")
    assert lower.endswith("worst 3.00")
    assert upper.startswith("15.3 ± 14, ")
    assert np.isclose(np.std(values, ddof=1), 14.3, atol=0.05)


def test_spread_of_one_value_is_the_value():
    assert spread_text([652.4245], {"max": 1300}) == "652"


# sources of a row

LIBRARY = ["bias_reference", "multibias_array", "channel_dac", "output_driver",
           "short_switch", "level_shifter"]
WHOLE = {"multibias_array": "extracted", "channel_dac": "extracted",
         "sky130_fd_sc_hd__buf_2": "schematic", "bias_reference": "schematic",
         "output_driver": "schematic", "short_switch": "schematic",
         "level_shifter": "schematic"}


def test_source_of_the_whole_circuit():
    assert source_text([WHOLE, dict(WHOLE)], LIBRARY, "fullscale") == (
        "drawn: multibias_array, channel_dac; schematic: the rest")


def test_source_of_a_block_bench_lists_its_cells():
    driver = {"multibias_array": "extracted", "sky130_fd_sc_hd__buf_2": "schematic",
              "output_driver": "schematic", "level_shifter": "schematic",
              "bias_reference": "schematic"}
    assert source_text([driver], LIBRARY, "driver_ratio") == (
        "drawn: multibias_array; schematic: bias_reference, output_driver, level_shifter")
    assert source_text([{"level_shifter": "schematic"}], LIBRARY, "level_shift") == (
        "schematic: level_shifter")
    assert source_text([{"channel_dac": "extracted",
                         "sky130_fd_sc_hd__buf_2": "extracted"}],
                       ["channel_dac"], "dac") == "drawn: channel_dac"


def test_source_of_an_undrawn_whole_library_lists_every_cell():
    cells = {cell: "schematic" for cell in LIBRARY}
    assert source_text([cells], LIBRARY, "bench") == "schematic: " + ", ".join(LIBRARY)


@pytest.mark.parametrize("runs, message", [
    ([], "no run"),
    ([WHOLE, {**WHOLE, "channel_dac": "schematic"}], "different cells"),
    ([{**WHOLE, "mystery_cell": "schematic"}], "mystery_cell"),
    ([{"sky130_fd_sc_hd__buf_2": "schematic"}], "no cell of the library"),
    ([{**WHOLE, "output_driver": "drawn"}], "output_driver"),
])
def test_source_of_unreadable_runs_fails(runs, message):
    with pytest.raises(DataError, match=message):
        source_text(runs, LIBRARY, "bench")


# configuration files of a run

def write_configuration(root, text):
    (root / "signoff").mkdir(parents=True, exist_ok=True)
    (root / "signoff" / "dersa.toml").write_text(text)


def test_library_is_read(tmp_path):
    write_configuration(tmp_path, '[library]\ncells = ["channel_dac", "output_driver"]\n')
    assert read_library(tmp_path, "dersa") == ["channel_dac", "output_driver"]


def test_configuration_without_library_fails(tmp_path):
    write_configuration(tmp_path, '[[bench]]\nname = "pulse"\n')
    with pytest.raises(DataError, match="names no cell"):
        read_library(tmp_path, "dersa")
    write_configuration(tmp_path, '[library\ncells = 3\n')
    with pytest.raises(DataError, match="dersa.toml"):
        read_library(tmp_path, "dersa")
