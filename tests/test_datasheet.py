import json
import subprocess

import numpy as np
import pytest

from dersa.datasheet import (budget_rows, column_sizes, corner_of, delivered_rows,
                             flow_libraries, library_corner,
                             limit_text, listed, post_option, read_bench, read_library,
                             sdc_conditions, site_rows, source_text, spread_text,
                             turn_on_rows, vmid_text, worst_of)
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


def test_listed():
    assert listed([21]) == "21"
    assert listed([1, 2, 31]) == "1, 2 and 31"


@pytest.mark.parametrize("values", [[1.0035, 1.0002], [1.0002, 1.0035]])
def test_worst_of_takes_the_side_of_the_limit(values):
    assert worst_of(values, {"name": "peak", "max": 1.5}) == 1.0035
    assert worst_of(values, {"name": "margin", "min": 0}) == 1.0002


def test_worst_of_a_two_sided_or_empty_row_fails():
    with pytest.raises(DataError, match="one-sided"):
        worst_of([95.0], {"name": "full", "min": 88, "max": 106})
    with pytest.raises(DataError, match="no value"):
        worst_of([], {"name": "peak", "max": 1.5})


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


def test_library_and_bench_are_read(tmp_path):
    write_configuration(tmp_path, 'include = "signoff/more.toml"\n'
                                  '[library]\ncells = ["channel_dac", "output_driver"]\n'
                                  '[[bench]]\nname = "pulse"\n')
    (tmp_path / "signoff" / "more.toml").write_text(
        '[[bench]]\nname = "delivered_code"\npost = "python3 -m dersa.post delivered '
        '--codes 21,10,4 --scale 21,10"\n')
    assert read_library(tmp_path, "dersa") == ["channel_dac", "output_driver"]
    bench = read_bench(tmp_path, "dersa", "delivered_code")
    assert post_option(bench, "--codes") == "21,10,4"
    assert post_option(bench, "--scale") == "21,10"
    with pytest.raises(DataError, match="no --band"):
        post_option(bench, "--band")
    with pytest.raises(DataError, match="no bench settle"):
        read_bench(tmp_path, "dersa", "settle")


def test_configuration_without_library_fails(tmp_path):
    write_configuration(tmp_path, '[[bench]]\nname = "pulse"\n')
    with pytest.raises(DataError, match="names no cell"):
        read_library(tmp_path, "dersa")
    write_configuration(tmp_path, '[library\ncells = 3\n')
    with pytest.raises(DataError, match="dersa.toml"):
        read_library(tmp_path, "dersa")


# turn-on and delivered code

def turn_on_log(ratio, scale=1.0):
    return (f"peak_ratio = {ratio}\n"
            f"cathodic_peak_ratio = {ratio}\n"
            f"cathodic_peak_ua = {3.1766 * scale}\n"
            f"cathodic_settled_ua = {3.1657 * scale}\n"
            f"cathodic_extra_pc = -0.0993\n"
            f"anodic_peak_ratio = 1.0009\n"
            f"anodic_peak_ua = {3.1673 * scale}\n"
            f"anodic_settled_ua = {3.1644 * scale}\n"
            f"anodic_extra_pc = 0.2\n")


def turn_on_configuration(folder, codes=(1, 31), skip=None, log=turn_on_log):
    read = Configuration(configuration(folder))
    for corner in ("tt", "slow_cold", "fast_hot"):
        for code in codes:
            if (corner, code) == skip:
                continue
            run = folder / "spec" / "turn_on" / f"{corner}_code_{code}"
            run.mkdir(parents=True)
            (run / "post.log").write_text(log(1.0035 if code == 1 else 1.00003, code))
    return read


def test_turn_on_rows_by_code_then_corner(tmp_path):
    table = turn_on_rows(turn_on_configuration(tmp_path / "dersa"), [1, 31])
    assert [line[:2] for line in table] == [
        ["1", "tt"], ["1", "slow_cold"], ["1", "fast_hot"],
        ["31", "tt"], ["31", "slow_cold"], ["31", "fast_hot"]]
    assert table[0][2:] == ["3.177", "3.166", "-0.10", "3.167", "3.164", "0.20", "1.0035"]
    assert table[3][2:4] == ["98.47", "98.14"]
    assert table[3][-1] == "1.0000"


def test_turn_on_without_a_code_fails(tmp_path):
    read = turn_on_configuration(tmp_path / "dersa", skip=("slow_cold", 31))
    with pytest.raises(DataError, match="slow_cold code 31"):
        turn_on_rows(read, [1, 31])


def test_turn_on_with_a_garbled_log_fails(tmp_path):
    def garbled(ratio, code):
        return turn_on_log(ratio, code).replace("anodic_extra_pc = 0.2", "anodic_extra_pc = x")
    read = turn_on_configuration(tmp_path / "dersa", log=garbled)
    with pytest.raises(DataError, match="anodic_extra_pc"):
        turn_on_rows(read, [1, 31])


def delivered_configuration(folder, text):
    read = Configuration(configuration(folder))
    for corner in ("tt", "slow_cold", "fast_hot"):
        run = folder / "spec" / "delivered_code" / corner
        run.mkdir(parents=True)
        (run / "post.log").write_text(text)
    return read


DELIVERED = ("code_misses = 0\n"
             "code21_cathodic_delivered = 20.9673957\n"
             "code10_cathodic_delivered = 10.0326043\n"
             "code21_anodic_delivered = 20.9680025\n"
             "code10_anodic_delivered = 10.0319975\n")


def test_delivered_rows(tmp_path):
    table = delivered_rows(delivered_configuration(tmp_path / "dersa", DELIVERED), [21, 10])
    assert table[0] == ["21", "cathodic", "20.97", "20.97", "20.97"]
    assert table[3] == ["10", "anodic", "10.03", "10.03", "10.03"]
    assert table[-1] == ["misses", "both", "0", "0", "0"]


def test_delivered_without_a_pulse_fails(tmp_path):
    read = delivered_configuration(tmp_path / "dersa", DELIVERED)
    with pytest.raises(DataError, match="code4_cathodic_delivered"):
        delivered_rows(read, [21, 10, 4])


# sequencer timing conditions

SDC = """current_design pulse_sequencer
set clk_period 1000.0
set io_delay [expr {0.2 * $clk_period}]
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]
set reference [lindex [all_registers -clock_pins] 0]
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_input_delay -clock clk -reference_pin $reference -max $io_delay $inputs
set_input_delay -clock clk -reference_pin $reference -min 0.0 $inputs
set_load 0.01 [all_outputs]
set_output_delay -clock clk -reference_pin $reference -max $io_delay [all_outputs]
set_output_delay -clock clk -reference_pin $reference -min 0.0 [all_outputs]
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -late 1.05 -net_delay
"""


def test_sdc_conditions():
    conditions = sdc_conditions(SDC)
    assert conditions == {"clock": "clk", "period_ns": 1000.0, "uncertainty_ns": 0.25,
                          "input": (200.0, 0.0, True), "output": (200.0, 0.0, True),
                          "driver": "sky130_fd_sc_hd__buf_2", "load_ff": 10.0,
                          "early": 0.95, "late": 1.05}


def test_sdc_without_reference_pin_counts_from_the_clock():
    conditions = sdc_conditions(SDC.replace("-reference_pin $reference ", ""))
    assert conditions["input"] == (200.0, 0.0, False)


@pytest.mark.parametrize("old, new, message", [
    ("set_driving_cell", "# set_driving_cell", "no set_driving_cell"),
    ("-late 1.05 -net_delay", "-late 1.10 -net_delay", "late derate"),
    ("set clk_period 1000.0", "set clk_period fast", "not a number"),
    ("set io_delay", "set other_delay", "io_delay is never set"),
    ("-min 0.0 [all_outputs]", "[all_outputs]", "one set_output_delay"),
])
def test_garbled_sdc_fails(old, new, message):
    with pytest.raises(DataError, match=message):
        sdc_conditions(SDC.replace(old, new))


CONFIG = """export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
"""


def test_flow_libraries_and_their_corners():
    libraries = flow_libraries(CONFIG)
    assert libraries == {"slow": "sky130_fd_sc_hd__ss_n40C_1v60",
                         "fast": "sky130_fd_sc_hd__ff_n40C_1v95"}
    assert library_corner(libraries["slow"]) == ("ss", -40.0, 1.6)
    assert library_corner(libraries["fast"]) == ("ff", -40.0, 1.95)
    assert library_corner("sky130_fd_sc_hd__tt_025C_1v80") == ("tt", 25.0, 1.8)


def test_missing_library_or_garbled_name_fails():
    with pytest.raises(DataError, match="fast Liberty"):
        flow_libraries(CONFIG.splitlines()[1])
    with pytest.raises(DataError, match="names no process"):
        library_corner("sky130_fd_sc_hd__ss_cold")


# area of one site and VMID

AREAS = {"channel_dac": 453.024, "output_driver": 1900.0, "short_switch": 95.0,
         "level_shifter": 95.0}
COLUMN_LOG = """Reading "channel_dac".
column: 34.32 um by 80.00 um, 2745.6 um2, pitch 34.32 um
leaf channel_dac: 34.32 um by 13.20 um, 453.0 um2
leaf output_driver: 34.32 um by 55.00 um, 1887.6 um2
leaf level_shifter: 8.58 um by 11.00 um, 94.4 um2
leaf short_switch: 8.58 um by 11.00 um, 94.4 um2
drc errors in channel_column: 0
drc errors in channel_column_pair: 0
"""


def test_site_rows():
    table, site = site_rows(AREAS, 2745.6, 8225.58)
    assert table[0] == ["channel_dac", "1", "453", "drawn cell"]
    assert table[1][:3] == ["output_driver", "1", "1,900"]
    assert table[2][:3] == ["short_switch", "1", "95"]
    assert table[3][:3] == ["level_shifter", "3", "285 (95 each)"]
    assert table[4][:3] == ["channel column", "1", "2,746"]
    assert "13 um2 of it outside every leaf" in table[4][3]
    assert table[5][:3] == ["pulse_sequencer", "1", "8,226"]
    assert site == pytest.approx(2745.6 + 8225.58)


def test_site_without_a_leaf_or_smaller_than_its_leaves_fails():
    with pytest.raises(DataError, match="level_shifter"):
        site_rows({cell: area for cell, area in AREAS.items() if cell != "level_shifter"},
                  2745.6, 8225.58)
    with pytest.raises(DataError, match="not positive"):
        site_rows(AREAS, 0.0, 8225.58)
    with pytest.raises(DataError, match="less than its leaves"):
        site_rows(AREAS, 2000.0, 8225.58)


def test_budget_rows_say_within_or_over():
    rows = budget_rows({**AREAS, "output_driver": 2100.0}, 2945.6)
    assert rows[0][1:] == ["at most 3,000 um2", "2,946 um2 (drawn)", "within"]
    assert rows[1][1:] == ["at most 2,000 um2", "2,100 um2 (drawn)", "over"]
    assert rows[2][2:] == ["380 um2 (drawn)", "within"]
    assert rows[3][2] == f"{2945.6 - 453.024 + 1250:,.0f} um2 (estimate from the drawn column)"


def test_column_sizes_are_read(tmp_path):
    log = tmp_path / "channel_column.log"
    log.write_text(COLUMN_LOG)
    sizes = column_sizes(log)
    assert sizes["column"] == (34.32, 80.0)
    assert sizes["output_driver"] == (34.32, 55.0)


@pytest.mark.parametrize("old, new, message", [
    ("drc errors in channel_column: 0", "drc errors in channel_column: 3", "channel_column"),
    ("drc errors in channel_column_pair: 0\n", "", "channel_column_pair"),
    ("leaf short_switch", "leaf short switch", "short_switch"),
])
def test_column_with_drc_errors_or_a_missing_size_fails(tmp_path, old, new, message):
    log = tmp_path / "channel_column.log"
    log.write_text(COLUMN_LOG.replace(old, new))
    with pytest.raises(DataError, match=message):
        column_sizes(log)


def test_column_without_its_log_fails(tmp_path):
    with pytest.raises(DataError, match="make column"):
        column_sizes(tmp_path / "channel_column.log")


@pytest.mark.parametrize("anodic, cathodic", [(106, 104), (104, 106)])
def test_vmid_takes_the_larger_full_scale(anodic, cathodic):
    rows = {"fullscale_anodic": {"max": anodic}, "fullscale_cathodic": {"max": cathodic}}
    per_channel, text = vmid_text(rows)
    assert per_channel == 106
    assert text == "128 channels active at once need about 13.6 mA"
