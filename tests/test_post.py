import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
PULSE = ["--code", "21", "--cathodic-cycles", "10", "--anodic-cycles", "10"]


def post(tmp_path, bench, case=None, name=None, options=(), folder=True):
    run = tmp_path / "run"
    if folder:
        run.mkdir(parents=True, exist_ok=True)
    if case:
        shutil.copy(CASES / case, run / (name or f"{bench}.dat"))
    environment = dict(os.environ, SIGNOFF_DIR=str(run))
    environment["PYTHONPATH"] = os.pathsep.join(
        filter(None, [str(ROOT), environment.get("PYTHONPATH")]))
    result = subprocess.run([sys.executable, "-m", "dersa.post", bench, *options],
                            capture_output=True, text=True, env=environment, cwd=ROOT)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result.returncode, figures, result.stderr


def run_ok(tmp_path, bench, case, options=()):
    code, figures, error = post(tmp_path, bench, case, options=options)
    assert code == 0, error
    return figures


# linearity

def test_ideal_sweep_passes(tmp_path):
    figures = run_ok(tmp_path, "linearity", "linearity_ideal.dat")
    assert figures["pass"] == 1
    assert figures["dnl_lsb"] == pytest.approx(0, abs=1e-6)
    assert figures["inl_lsb"] == pytest.approx(0, abs=1e-6)
    assert figures["anodic_ua"] == pytest.approx(96.875, rel=1e-6)
    assert figures["cathodic_ua"] == pytest.approx(96.875, rel=1e-6)


@pytest.mark.parametrize("case", ["linearity_anodic_step.dat", "linearity_cathodic_step.dat"])
def test_worse_phase_sets_dnl_in_either_order(tmp_path, case):
    figures = run_ok(tmp_path, "linearity", case)
    assert figures["dnl_lsb"] == pytest.approx(15 / 31.5, rel=1e-6)
    assert figures["inl_lsb"] == pytest.approx(15 / 63, rel=1e-6)
    assert figures["pass"] == 1


@pytest.mark.parametrize("case", ["linearity_swapped_anodic.dat",
                                  "linearity_swapped_cathodic.dat"])
def test_swapped_bits_fail_in_either_phase(tmp_path, case):
    figures = run_ok(tmp_path, "linearity", case)
    assert figures["pass"] == 0
    assert figures["dnl_lsb"] == pytest.approx(16, rel=1e-6)
    assert figures["inl_lsb"] == pytest.approx(8, rel=1e-6)


def test_dnl_limit_on_both_sides(tmp_path):
    below = run_ok(tmp_path / "below", "linearity", "linearity_dnl_075.dat")
    assert below["dnl_lsb"] == pytest.approx(24 / 31.8, rel=1e-6)
    assert below["pass"] == 1
    above = run_ok(tmp_path / "above", "linearity", "linearity_dnl_094.dat")
    assert above["dnl_lsb"] == pytest.approx(30 / 32, rel=1e-6)
    assert above["pass"] == 0


@pytest.mark.parametrize("case, anodic, cathodic", [
    ("linearity_low_anodic.dat", 80, 96.875),
    ("linearity_high_cathodic.dat", 96.875, 107),
])
def test_full_scale_out_of_range_fails_in_either_phase(tmp_path, case, anodic, cathodic):
    figures = run_ok(tmp_path, "linearity", case)
    assert figures["pass"] == 0
    assert figures["dnl_lsb"] == pytest.approx(0, abs=1e-6)
    assert figures["anodic_ua"] == pytest.approx(anodic, rel=1e-6)
    assert figures["cathodic_ua"] == pytest.approx(cathodic, rel=1e-6)


def test_rows_in_any_order(tmp_path):
    figures = run_ok(tmp_path, "linearity", "linearity_shuffled.dat")
    assert figures["pass"] == 1
    assert figures["dnl_lsb"] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("case", ["linearity_truncated.dat", "linearity_repeated_code.dat",
                                  "wrdata_short_row.dat", "wrdata_text_cell.dat",
                                  "wrdata_empty.dat", "charge_biphasic.dat"])
def test_bad_sweep_fails(tmp_path, case):
    code, figures, error = post(tmp_path, "linearity", case, name="linearity.dat")
    assert code != 0
    assert figures == {}
    assert error


# charge

def test_biphasic_charge_with_tail(tmp_path):
    # cathodic 100 uA for 20 us with a 4 uA tail, anodic 95 uA for 20 us
    figures = run_ok(tmp_path, "charge", "charge_biphasic.dat")
    assert figures["cathodic_pc"] == pytest.approx(2004.0, rel=1e-6)
    assert figures["anodic_pc"] == pytest.approx(1900.0, rel=1e-6)
    assert figures["imbalance_pc"] == pytest.approx(104.0, rel=1e-6)


def test_shorter_tail_drops_the_residue(tmp_path):
    figures = run_ok(tmp_path, "charge", "charge_biphasic.dat", ["--tail", "0"])
    assert figures["cathodic_pc"] == pytest.approx(1995.0, rel=1e-6)


def test_cathodic_tail_stops_at_the_anodic_rise(tmp_path):
    figures = run_ok(tmp_path, "charge", "charge_no_interphase.dat")
    assert figures["cathodic_pc"] == pytest.approx(1995.0, rel=1e-6)
    assert figures["anodic_pc"] == pytest.approx(1895.0, rel=1e-6)
    assert figures["imbalance_pc"] == pytest.approx(100.0, rel=1e-6)


def test_threshold_follows_vdd(tmp_path):
    code, figures, error = post(tmp_path, "charge", "charge_biphasic.dat",
                                options=["--vdd", "4"])
    assert code != 0
    assert "cathodic" in error


@pytest.mark.parametrize("case, name", [("charge_no_cathodic.dat", None),
                                        ("settle_cathodic_worse.dat", "charge.dat"),
                                        (None, None)])
def test_bad_charge_input_fails(tmp_path, case, name):
    code, figures, error = post(tmp_path, "charge", case, name=name)
    assert code != 0
    assert figures == {}


# settle

@pytest.mark.parametrize("case", ["settle_cathodic_worse.dat", "settle_anodic_worse.dat"])
def test_worse_step_sets_settling_in_either_order(tmp_path, case):
    figures = run_ok(tmp_path, "settle", case, ["--start", "1e-6"])
    slow = 800 * 93.75 / 96.875
    fast = 200 + 300 * 20 / 23.125
    assert figures["time_ns"] == pytest.approx(slow, rel=1e-6)
    worse, better = (("i_elec_cathodic_ns", "i_elec_anodic_ns") if "cathodic_worse" in case
                     else ("i_elec_anodic_ns", "i_elec_cathodic_ns"))
    assert figures[worse] == pytest.approx(slow, rel=1e-6)
    assert figures[better] == pytest.approx(fast, rel=1e-6)


def test_settling_band_option(tmp_path):
    figures = run_ok(tmp_path, "settle", "settle_cathodic_worse.dat",
                     ["--start", "1e-6", "--band", "6.25e-6", "--columns", "i_elec_anodic"])
    assert figures["time_ns"] == pytest.approx(200 + 300 * 16.875 / 23.125, rel=1e-6)


def test_unsettled_step_fails(tmp_path):
    code, figures, error = post(tmp_path, "settle", "settle_unsettled.dat",
                                options=["--start", "1e-6"])
    assert code != 0
    assert "outside the band" in error


@pytest.mark.xfail(strict=True, reason="listed miss: a ramp that moves less than the band "
                   "over the last 5 % of the window is taken as settled")
def test_ramp_still_moving_at_the_end_fails(tmp_path):
    code, figures, error = post(tmp_path, "settle", "settle_ramp.dat",
                                options=["--start", "1e-6"])
    assert code != 0


@pytest.mark.parametrize("case, worse, better", [
    ("settle_enables_cathodic_worse.dat", "cath_ns", "anod_ns"),
    ("settle_enables_anodic_worse.dat", "anod_ns", "cath_ns"),
])
def test_steps_found_from_the_enables_in_either_order(tmp_path, case, worse, better):
    # each step is timed from its enable's 50 % point at 2 us and 7 us
    figures = run_ok(tmp_path, "settle", case)
    assert figures["time_ns"] == pytest.approx(800 * 93.75 / 96.875, rel=1e-6)
    assert figures[worse] == pytest.approx(800 * 93.75 / 96.875, rel=1e-6)
    assert figures[better] == pytest.approx(200 + 300 * 20 / 23.125, rel=1e-6)


def test_step_still_moving_at_its_enable_fall_fails(tmp_path):
    code, figures, error = post(tmp_path, "settle", "settle_enables_unsettled.dat")
    assert code != 0
    assert "outside the band" in error


def test_settle_enable_that_never_rises_fails(tmp_path):
    code, figures, error = post(tmp_path, "settle", "settle_enables_cathodic_worse.dat",
                                options=["--enables", "cath,anod", "--vdd", "4"])
    assert code != 0
    assert "never rises" in error


def test_settle_needs_its_columns(tmp_path):
    code, figures, error = post(tmp_path, "settle", "settle_cathodic_worse.dat",
                                options=["--start", "1e-6", "--columns", "i_elec,i_elec_anodic"])
    assert code != 0
    assert "i_elec" in error


# pulse

@pytest.mark.parametrize("case, anodic_pc, cathodic_pc", [
    ("pulse_cathodic_worse.dat", 643.125, 689.0625),
    ("pulse_anodic_worse.dat", 689.0625, 643.125),
])
def test_pulse_reports_the_worse_phase(tmp_path, case, anodic_pc, cathodic_pc):
    # code 21 for 10 us is 656.25 pC; one phase is 5 % high and the other 2 % low
    figures = run_ok(tmp_path, "pulse", case, PULSE)
    assert figures["charge_error_pct"] == pytest.approx(5.0, rel=1e-6)
    assert figures["anodic_pc"] == pytest.approx(anodic_pc, rel=1e-6)
    assert figures["cathodic_pc"] == pytest.approx(cathodic_pc, rel=1e-6)
    assert figures["imbalance_pc"] == pytest.approx(45.9375, rel=1e-6)
    assert figures["shorted_ns"] == 0


def test_pulse_turn_on_peaks(tmp_path):
    # each phase has a spike of the other sign, larger than its own peak, at its turn-on
    figures = run_ok(tmp_path, "pulse", "pulse_overshoot.dat", PULSE)
    assert figures["cathodic_peak_ua"] == pytest.approx(82, rel=1e-9)
    assert figures["cathodic_settled_ua"] == pytest.approx(65.625, rel=1e-9)
    assert figures["anodic_peak_ua"] == pytest.approx(71, rel=1e-9)
    assert figures["anodic_settled_ua"] == pytest.approx(65.625, rel=1e-9)


def test_pulse_against_other_cycles(tmp_path):
    figures = run_ok(tmp_path, "pulse", "pulse_shorted.dat",
                     ["--code", "21", "--cathodic-cycles", "10", "--anodic-cycles", "20"])
    assert figures["anodic_error_pct"] == pytest.approx(50, rel=1e-6)
    assert figures["cathodic_error_pct"] == pytest.approx(0, abs=1e-6)
    assert figures["charge_error_pct"] == pytest.approx(50, rel=1e-6)


def test_short_overlapping_a_phase_is_reported(tmp_path):
    figures = run_ok(tmp_path, "pulse", "pulse_shorted.dat", PULSE)
    assert figures["shorted_ns"] == pytest.approx(1000, rel=1e-6)
    assert figures["charge_error_pct"] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("case, name, options", [
    ("charge_biphasic.dat", "pulse.dat", PULSE),
    ("pulse_cathodic_worse.dat", None, ["--code", "0", "--cathodic-cycles", "10",
                                        "--anodic-cycles", "10"]),
    ("pulse_cathodic_worse.dat", None, ["--code", "21"]),
    (None, None, PULSE),
])
def test_bad_pulse_input_fails(tmp_path, case, name, options):
    code, figures, error = post(tmp_path, "pulse", case, name=name, options=options)
    assert code != 0
    assert figures == {}


# turn-on

@pytest.mark.parametrize("case, cathodic, anodic", [
    # each phase settles at 10 uA after a spike that decays linearly: 20 uA over 1 us, 15 uA over 0.5 us
    ("turn_on_cathodic_worse.dat", (2.0, 5.0, 687.5), (1.5, 1.25, 187.5)),
    ("turn_on_anodic_worse.dat", (1.5, 1.25, 187.5), (2.0, 5.0, 687.5)),
])
def test_turn_on_peaks_in_either_order(tmp_path, case, cathodic, anodic):
    figures = run_ok(tmp_path, "turn_on", case)
    assert figures["peak_ratio"] == pytest.approx(2.0, rel=1e-6)
    for phase, (ratio, extra_pc, settle_ns) in (("cathodic", cathodic), ("anodic", anodic)):
        assert figures[f"{phase}_peak_ratio"] == pytest.approx(ratio, rel=1e-6)
        assert figures[f"{phase}_peak_ua"] == pytest.approx(10 * ratio, rel=1e-6)
        assert figures[f"{phase}_settled_ua"] == pytest.approx(10, rel=1e-6)
        assert figures[f"{phase}_extra_pc"] == pytest.approx(extra_pc, rel=1e-3)
        assert figures[f"{phase}_settle_ns"] == pytest.approx(settle_ns, rel=1e-3)


def test_turn_on_ignores_spikes_of_the_other_sign(tmp_path):
    figures = run_ok(tmp_path, "turn_on", "turn_on_reverse_spikes.dat")
    assert figures["peak_ratio"] == pytest.approx(1.0, rel=1e-6)
    assert figures["cathodic_settled_ua"] == pytest.approx(10, rel=1e-6)
    assert figures["anodic_settled_ua"] == pytest.approx(10, rel=1e-6)
    assert figures["cathodic_extra_pc"] < 0
    assert figures["anodic_extra_pc"] < 0


def test_turn_on_band_option(tmp_path):
    # a 5 uA band is left at 15 uA, 0.5 us into the 20 uA cathodic spike
    figures = run_ok(tmp_path, "turn_on", "turn_on_cathodic_worse.dat", ["--band", "5e-6"])
    assert figures["cathodic_settle_ns"] == pytest.approx(500, rel=1e-3)
    assert figures["anodic_settle_ns"] == 0


@pytest.mark.parametrize("case, name", [
    ("turn_on_dead_anodic.dat", None),
    ("charge_no_cathodic.dat", "turn_on.dat"),
    ("settle_anodic_worse.dat", "turn_on.dat"),
    ("wrdata_text_cell.dat", "turn_on.dat"),
    (None, None),
])
def test_bad_turn_on_input_fails(tmp_path, case, name):
    code, figures, error = post(tmp_path, "turn_on", case, name=name)
    assert code != 0
    assert figures == {}

# delivered code

CHARGE_PER_CODE_PC = 3.125e-6 * 5e-6 * 1e12
DELIVERED = ["--codes", "21,10"]


def pulse_train(pulses, vdd=1.8):
    """wrdata text of 5 us biphasic pulses, 18 us apart, with 2 us interphase.

    Each pulse is (cathodic, anodic) in units of 3.125 uA. The current steps
    10 ns after each enable edge with 1 ns ramps, so every phase carries its
    current times 5 us exactly, all of it inside the measured window.
    """
    edges = {"i_elec": [], "cath": [], "anod": []}
    for index, (cathodic, anodic) in enumerate(pulses):
        base = 2e-6 + 18e-6 * index
        for name, start, level in (("cath", base, vdd), ("anod", base + 7e-6, vdd),
                                   ("i_elec", base + 10e-9, -cathodic * 3.125e-6),
                                   ("i_elec", base + 7.01e-6, anodic * 3.125e-6)):
            edges[name] += [(start, 0), (start + 1e-9, level),
                            (start + 5e-6, level), (start + 5e-6 + 1e-9, 0)]
    end = 2e-6 + 18e-6 * len(pulses)
    time = np.unique(np.concatenate([[0, end]] + [[point for point, _ in points]
                                                  for points in edges.values()]))
    columns = {name: np.interp(time, *zip(*([(0, 0)] + points + [(end, 0)])))
               for name, points in edges.items()}
    rows = [" time i_elec cath anod"]
    for index, point in enumerate(time):
        rows.append(" ".join(f"{value:.12e}" for value in
                             (point, *(columns[name][index] for name in edges))))
    return "\n".join(rows) + "\n"


def delivered(tmp_path, pulses, options=DELIVERED, vdd=1.8):
    run = tmp_path / "run"
    run.mkdir(parents=True)
    (run / "delivered_code.dat").write_text(pulse_train(pulses, vdd))
    return post(tmp_path, "delivered", options=options)


def test_gain_error_cancels(tmp_path):
    # cathodic 3 % low and anodic 4 % high, which a 3.125 uA decoder would read as 20 and 22
    code, figures, error = delivered(tmp_path, [(21 * 0.97, 21 * 1.04), (10 * 0.97, 10 * 1.04)])
    assert code == 0, error
    assert figures["code_misses"] == 0
    for phase in ("cathodic", "anodic"):
        assert figures[f"code21_{phase}_delivered"] == pytest.approx(21, abs=1e-6)
        assert figures[f"code10_{phase}_delivered"] == pytest.approx(10, abs=1e-6)
    assert figures["code21_cathodic_pc"] == pytest.approx(21 * 0.97 * CHARGE_PER_CODE_PC,
                                                          rel=1e-6)
    assert figures["code10_cathodic_pc"] == pytest.approx(10 * 0.97 * CHARGE_PER_CODE_PC,
                                                          rel=1e-6)
    assert figures["code21_anodic_pc"] == pytest.approx(21 * 1.04 * CHARGE_PER_CODE_PC,
                                                        rel=1e-6)
    assert figures["code10_anodic_pc"] == pytest.approx(10 * 1.04 * CHARGE_PER_CODE_PC,
                                                        rel=1e-6)


def test_swapped_bits_are_counted_in_both_phases(tmp_path):
    # bits 0 and 1 swapped: 21 becomes 22 and 10 becomes 9
    code, figures, error = delivered(tmp_path, [(22 * 0.98, 22 * 0.98), (9 * 0.98, 9 * 0.98)])
    assert code == 0, error
    assert figures["code_misses"] == 4
    assert figures["code21_cathodic_delivered"] == pytest.approx(22, abs=1e-6)
    assert figures["code10_anodic_delivered"] == pytest.approx(9, abs=1e-6)


# The delivered values of one phase add up to 31, so a miss in one pulse
# always shows in the other pulse of that phase as well.
@pytest.mark.parametrize("pulses, misses, cathodic, anodic", [
    ([(22, 21), (9, 10)], 2, (22, 9), (21, 10)),
    ([(21, 22), (10, 9)], 2, (21, 10), (22, 9)),
    ([(21, 21), (8, 10)], 2, (31 * 21 / 29, 31 * 8 / 29), (21, 10)),
    ([(21, 23), (10, 10)], 2, (21, 10), (31 * 23 / 33, 31 * 10 / 33)),
    ([(10, 10), (21, 21)], 4, (10, 21), (10, 21)),
])
def test_misses_in_either_pulse_or_phase(tmp_path, pulses, misses, cathodic, anodic):
    code, figures, error = delivered(tmp_path, pulses)
    assert code == 0, error
    assert figures["code_misses"] == misses
    for phase, values in (("cathodic", cathodic), ("anodic", anodic)):
        assert figures[f"code21_{phase}_delivered"] == pytest.approx(values[0], rel=1e-6)
        assert figures[f"code10_{phase}_delivered"] == pytest.approx(values[1], rel=1e-6)


@pytest.mark.parametrize("shift, misses", [(0.45, 0), (0.55, 4)])
def test_rounding_edge(tmp_path, shift, misses):
    pulses = [(21 + shift, 21 + shift), (10 - shift, 10 - shift)]
    code, figures, error = delivered(tmp_path, pulses)
    assert code == 0, error
    assert figures["code_misses"] == misses
    assert figures["code21_anodic_delivered"] == pytest.approx(21 + shift, rel=1e-6)
    assert figures["code10_cathodic_delivered"] == pytest.approx(10 - shift, rel=1e-6)


THREE = ["--codes", "21,10,4", "--scale", "21,10"]


def test_third_pulse_read_on_the_scale_of_the_first_two(tmp_path):
    # a 3 % gain error in both phases, and code 4 read against the full scale of 21 and 10
    pulses = [(21 * 1.03, 21 * 1.03), (10 * 1.03, 10 * 1.03), (4 * 1.03, 4 * 1.03)]
    code, figures, error = delivered(tmp_path, pulses, options=THREE)
    assert code == 0, error
    assert figures["code_misses"] == 0
    for phase in ("cathodic", "anodic"):
        assert figures[f"code4_{phase}_delivered"] == pytest.approx(4, abs=1e-6)


@pytest.mark.parametrize("pulses, misses", [
    # bits 2 and 4 swapped turn code 4 into 16 and leave 21 and 10 alone
    ([(21, 21), (10, 10), (16, 16)], 2),
    ([(21, 21), (10, 10), (16, 4)], 1),
    ([(21, 21), (10, 10), (4, 16)], 1),
])
def test_third_pulse_sees_a_swap_within_one_code(tmp_path, pulses, misses):
    code, figures, error = delivered(tmp_path, pulses, options=THREE)
    assert code == 0, error
    assert figures["code_misses"] == misses
    assert figures["code21_cathodic_delivered"] == pytest.approx(21, abs=1e-6)


def test_scale_codes_change_the_reading(tmp_path):
    # on the scale of all three codes, a code 16 pulse in place of 4 pulls every value off
    pulses = [(21, 21), (10, 10), (16, 16)]
    code, figures, error = delivered(tmp_path, pulses, options=["--codes", "21,10,4"])
    assert code == 0, error
    assert figures["code_misses"] == 6
    assert figures["code4_anodic_delivered"] == pytest.approx(35 * 16 / 47, rel=1e-6)


@pytest.mark.parametrize("scale", ["21,5", "21", "x"])
def test_bad_scale_codes_fail(tmp_path, scale):
    code, figures, error = delivered(tmp_path, [(21, 21), (10, 10), (4, 4)],
                                     options=["--codes", "21,10,4", "--scale", scale])
    assert code != 0
    assert figures == {}


def test_delivered_threshold_follows_vdd(tmp_path):
    code, figures, error = delivered(tmp_path, [(21, 21), (10, 10)],
                                     options=[*DELIVERED, "--vdd", "4"])
    assert code != 0
    assert "cathodic" in error


@pytest.mark.parametrize("pulses, message", [
    ([(21, 21)], "holds 1 pulses"),
    ([(21, 21), (10, 10), (5, 5)], "holds 3 pulses"),
    ([(0, 0), (0, 0)], "no code"),
])
def test_wrong_pulses_fail(tmp_path, pulses, message):
    code, figures, error = delivered(tmp_path, pulses)
    assert code != 0
    assert figures == {}
    assert message in error


@pytest.mark.parametrize("codes", ["21", "21,21", "21,x", "21,32", "0,10"])
def test_bad_codes_fail(tmp_path, codes):
    code, figures, error = delivered(tmp_path, [(21, 21), (10, 10)],
                                     options=["--codes", codes])
    assert code != 0
    assert figures == {}
    assert "codes" in error


def test_pulse_without_anodic_phase_fails(tmp_path):
    run = tmp_path / "run"
    run.mkdir()
    rows = pulse_train([(21, 21), (10, 10)]).splitlines()
    anodic = rows[0].split().index("anod")
    lines = [rows[0]] + [" ".join("0" if column == anodic and float(cells[0]) > 20e-6 else cell
                                  for column, cell in enumerate(cells))
                         for cells in (row.split() for row in rows[1:])]
    (run / "delivered_code.dat").write_text("\n".join(lines) + "\n")
    code, figures, error = post(tmp_path, "delivered", options=DELIVERED)
    assert code != 0
    assert "pulse 2 has 0 anodic phases" in error


def test_swapped_enables_fail(tmp_path):
    run = tmp_path / "run"
    run.mkdir()
    header, body = pulse_train([(21, 21), (10, 10)]).split("\n", 1)
    (run / "delivered_code.dat").write_text(" time i_elec anod cath\n" + body)
    code, figures, error = post(tmp_path, "delivered", options=DELIVERED)
    assert code != 0
    assert "before the first cathodic" in error


@pytest.mark.parametrize("case, name", [
    ("wrdata_text_cell.dat", "delivered_code.dat"),
    ("wrdata_short_row.dat", "delivered_code.dat"),
    ("wrdata_empty.dat", "delivered_code.dat"),
    ("charge_biphasic.dat", "delivered_code.dat"),
    ("pulse_cathodic_worse.dat", "pulse.dat"),
    (None, None),
])
def test_bad_delivered_input_fails(tmp_path, case, name):
    code, figures, error = post(tmp_path, "delivered", case, name=name, options=DELIVERED)
    assert code != 0
    assert figures == {}
    assert error


# run folder

def test_missing_run_folder_fails(tmp_path):
    code, figures, error = post(tmp_path, "linearity", folder=False)
    assert code != 0
    assert "SIGNOFF_DIR" in error


def test_unset_run_folder_fails():
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    environment["PYTHONPATH"] = str(ROOT)
    result = subprocess.run([sys.executable, "-m", "dersa.post", "linearity"],
                            capture_output=True, text=True, env=environment, cwd=ROOT)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr


def test_unknown_bench_fails(tmp_path):
    code, figures, error = post(tmp_path, "power")
    assert code != 0
