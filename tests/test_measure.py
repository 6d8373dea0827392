import math

import numpy as np
import pytest

from dersa.measure import (LSB, charge_balance, charge_error_pct, dnl_inl, phase_charge,
                           phase_peak, phase_windows, settling_time)

CODES = np.arange(32)


def ladder(weights, unit=LSB):
    return np.array([sum(weight for bit, weight in enumerate(weights) if code >> bit & 1)
                     for code in CODES]) * unit


def one_step(extra, at=16, unit=LSB):
    steps = np.ones(31)
    steps[at - 1] += extra
    return np.concatenate(([0.0], np.cumsum(steps))) * unit


# ladders

@pytest.mark.parametrize("sign", [1, -1])
def test_ideal_ladder_is_linear(sign):
    result = dnl_inl(sign * (ladder([1, 2, 4, 8, 16]) + 0.4e-6))
    assert result.dnl_lsb == pytest.approx(0, abs=1e-12)
    assert result.inl_lsb == pytest.approx(0, abs=1e-12)
    assert result.lsb == pytest.approx(sign * LSB)
    assert result.dnl.shape == (31,)
    assert result.inl.shape == (32,)


def test_one_step_of_one_and_a_half_lsb():
    # LSB = 31.5/31 units, so the wide step is 15/31.5 LSB too wide and each
    # other step 0.5/31.5 too narrow; INL peaks at codes 15 and 16.
    result = dnl_inl(one_step(0.5))
    assert result.dnl_lsb == pytest.approx(15 / 31.5, rel=1e-12)
    assert result.dnl[15] == pytest.approx(15 / 31.5, rel=1e-12)
    assert result.dnl[0] == pytest.approx(-0.5 / 31.5, rel=1e-12)
    assert result.inl_lsb == pytest.approx(15 / 63, rel=1e-12)
    assert result.inl[15] == pytest.approx(-15 / 63, rel=1e-12)
    assert result.inl[16] == pytest.approx(15 / 63, rel=1e-12)


def test_narrow_step_is_found_by_magnitude():
    result = dnl_inl(one_step(-0.5))
    assert result.dnl_lsb == pytest.approx(1 - 0.5 * 31 / 30.5, rel=1e-12)
    assert result.dnl[15] < 0


@pytest.mark.parametrize("at", [1, 31])
def test_worst_step_at_either_end(at):
    result = dnl_inl(one_step(0.5, at=at))
    assert result.dnl_lsb == pytest.approx(15 / 31.5, rel=1e-12)
    assert int(np.argmax(np.abs(result.dnl))) == at - 1


@pytest.mark.parametrize("sign", [1, -1])
def test_swapped_bits_three_and_four(sign):
    # code 15 gives 23 units and code 16 gives 8: a step of -15, DNL -16
    result = dnl_inl(sign * ladder([1, 2, 4, 16, 8]))
    assert result.dnl_lsb == pytest.approx(16, rel=1e-12)
    assert result.dnl[15] == pytest.approx(-16, rel=1e-12)
    assert result.dnl[7] == pytest.approx(8, rel=1e-12)
    assert result.inl_lsb == pytest.approx(8, rel=1e-12)


@pytest.mark.parametrize("count", [0, 31, 33])
def test_truncated_or_long_sweep_fails(count):
    with pytest.raises(ValueError, match="32"):
        dnl_inl(np.linspace(0, 1e-4, count))


@pytest.mark.parametrize("bad", [math.nan, math.inf])
def test_sweep_with_a_non_finite_value_fails(bad):
    currents = ladder([1, 2, 4, 8, 16])
    currents[7] = bad
    with pytest.raises(ValueError):
        dnl_inl(currents)


def test_flat_sweep_has_no_lsb():
    with pytest.raises(ValueError, match="LSB"):
        dnl_inl(np.full(32, 5e-6))


@pytest.mark.parametrize("bad", [["a"] * 32, np.zeros((2, 32)), None])
def test_sweep_that_is_not_a_vector_fails(bad):
    with pytest.raises(ValueError):
        dnl_inl(bad)


# charge

def test_constant_current_with_interpolated_edges():
    time = np.arange(21) * 1e-6
    current = np.full(21, 2e-6)
    assert phase_charge(time, current, 2.5e-6, 7.25e-6) == pytest.approx(9.5e-12, rel=1e-12)


def test_ramp_charge_is_exact():
    time = np.linspace(0, 1e-5, 11)
    current = time * 10.0
    start, stop = 1.5e-6, 8.25e-6
    assert phase_charge(time, current, start, stop) == pytest.approx(
        10.0 * (stop**2 - start**2) / 2, rel=1e-12)


def test_window_edges_are_not_swapped():
    time = np.array([0, 2, 2.001, 5, 5.001, 10]) * 1e-6
    current = np.array([0, 0, 1, 1, 0, 0]) * 1e-6
    assert phase_charge(time, current, 0, 4e-6) == pytest.approx(1.9995e-12, rel=1e-9)
    assert phase_charge(time, current, 4e-6, 10e-6) == pytest.approx(1.0005e-12, rel=1e-9)
    with pytest.raises(ValueError, match="empty"):
        phase_charge(time, current, 4e-6, 0)


@pytest.mark.parametrize("start, stop", [(-1e-6, 5e-6), (1e-6, 11e-6), (12e-6, 13e-6)])
def test_window_outside_the_data_fails(start, stop):
    time = np.linspace(0, 1e-5, 11)
    with pytest.raises(ValueError, match="outside"):
        phase_charge(time, np.ones(11), start, stop)


def test_bad_waveforms_fail():
    time = np.linspace(0, 1e-5, 11)
    current = np.ones(11)
    with pytest.raises(ValueError, match="sorted"):
        phase_charge(time[::-1], current, 1e-6, 2e-6)
    with pytest.raises(ValueError, match="finite"):
        phase_charge(time, np.where(time > 5e-6, math.nan, 1.0), 1e-6, 2e-6)
    with pytest.raises(ValueError, match="at least 2"):
        phase_charge(time[:1], current[:1], 0, 0)
    with pytest.raises(ValueError, match="points"):
        phase_charge(time, current[:10], 1e-6, 2e-6)


def biphasic(cathodic_ua, anodic_ua):
    time = np.array([0, 5, 5.1, 25, 25.1, 30, 30.1, 50, 50.1, 60]) * 1e-6
    current = np.array([0, 0, -cathodic_ua, -cathodic_ua, 0, 0, anodic_ua, anodic_ua, 0, 0])
    return time, current * 1e-6


@pytest.mark.parametrize("cathodic_ua, anodic_ua", [(100, 95), (95, 100)])
def test_charge_balance_in_both_orders(cathodic_ua, anodic_ua):
    time, current = biphasic(cathodic_ua, anodic_ua)
    result = charge_balance(time, current, (4e-6, 28e-6), (28e-6, 55e-6))
    assert result.cathodic_pc == pytest.approx(20 * cathodic_ua, rel=1e-12)
    assert result.anodic_pc == pytest.approx(20 * anodic_ua, rel=1e-12)
    assert result.imbalance_pc == pytest.approx(100, rel=1e-9)


def test_charge_balance_keeps_the_sign():
    time, current = biphasic(100, 95)
    result = charge_balance(time, -current, (4e-6, 28e-6), (28e-6, 55e-6))
    assert result.cathodic_pc == pytest.approx(-2000, rel=1e-12)
    assert result.anodic_pc == pytest.approx(-1900, rel=1e-12)


def test_charge_error_against_code_lsb_width():
    nominal = 21 * LSB * 10e-6
    assert charge_error_pct(nominal, 21, 10) == pytest.approx(0, abs=1e-9)
    assert charge_error_pct(nominal * 0.95, 21, 10) == pytest.approx(5, rel=1e-9)
    assert charge_error_pct(nominal * 1.05, 21, 10) == pytest.approx(5, rel=1e-9)
    assert charge_error_pct(nominal, 21, 20) == pytest.approx(50, rel=1e-9)
    assert charge_error_pct(-nominal, 21, 10) == pytest.approx(200, rel=1e-9)
    assert charge_error_pct(nominal, 21, 10, lsb=2 * LSB) == pytest.approx(50, rel=1e-9)


@pytest.mark.parametrize("code, width", [(0, 10), (21, 0)])
def test_charge_error_needs_a_charge(code, width):
    with pytest.raises(ValueError):
        charge_error_pct(1e-12, code, width)


# settling

def exponential_step(final, tau=100e-9, start=1e-6, end=5e-6, points=40001):
    time = np.linspace(0, end, points)
    current = np.where(time > start, final * (1 - np.exp(-(time - start) / tau)), 0.0)
    return time, current


@pytest.mark.parametrize("final", [96.875e-6, -96.875e-6])
def test_exponential_settles_at_three_time_constants(final):
    band = abs(final) * math.exp(-3)
    time, current = exponential_step(final)
    assert settling_time(time, current, 1e-6, band) == pytest.approx(300e-9, rel=2e-3)


def test_overshoot_takes_the_last_exit():
    time = np.array([0, 1, 1.2, 1.5, 5]) * 1e-6
    current = np.array([0, 0, 120, 96.875, 96.875]) * 1e-6
    expected = 0.2e-6 + 0.3e-6 * 20 / 23.125
    assert settling_time(time, current, 1e-6, LSB) == pytest.approx(expected, rel=1e-9)


def test_settled_current_gives_zero():
    time = np.linspace(0, 1e-6, 11)
    assert settling_time(time, np.full(11, 5e-6), 0, LSB) == 0


def test_end_time_sets_the_final_value():
    time = np.array([0, 1, 1.5, 4, 4.1, 6]) * 1e-6
    current = np.array([0, 0, 50, 50, 100, 100]) * 1e-6
    assert settling_time(time, current, 1e-6, 1e-6, t_end=4e-6) == pytest.approx(
        0.5e-6 * 49 / 50, rel=1e-9)
    assert settling_time(time, current, 1e-6, 1e-6, t_end=1.2e-6) == pytest.approx(
        0.2e-6 * 19 / 20, rel=1e-9)


def test_given_final_value_overrides():
    time = np.array([0, 1, 1.5, 5]) * 1e-6
    current = np.array([0, 0, 50, 50]) * 1e-6
    assert settling_time(time, current, 1e-6, 1e-6, final=49.5e-6) == pytest.approx(
        0.5e-6 * 48.5 / 50, rel=1e-9)


def test_unsettled_end_fails():
    time = np.array([0, 1, 1.5, 4.8, 5]) * 1e-6
    current = np.array([0, 0, 96.875, 96.875, 110]) * 1e-6
    with pytest.raises(ValueError, match="still outside"):
        settling_time(time, current, 1e-6, LSB)


@pytest.mark.parametrize("start, end, band", [(5e-6, None, LSB), (2e-6, 1e-6, LSB),
                                              (-1e-6, None, LSB), (1e-6, None, 0)])
def test_empty_window_or_band_fails(start, end, band):
    time, current = exponential_step(96.875e-6)
    with pytest.raises(ValueError):
        settling_time(time, current, start, band, end)


# peaks

def turn_on(first_ua, second_ua, settled_ua):
    time = np.array([0, 1, 1.05, 1.1, 1.3, 5, 5.1, 6]) * 1e-6
    current = np.array([0, 0, first_ua, second_ua, settled_ua, settled_ua, 0, 0]) * 1e-6
    return time, current


@pytest.mark.parametrize("first_ua, second_ua", [(-82, -70), (-70, -82)])
def test_cathodic_peak_in_either_order(first_ua, second_ua):
    time, current = turn_on(first_ua, second_ua, -64.6)
    result = phase_peak(time, current, 1e-6, 5e-6, direction=-1)
    assert result.peak == pytest.approx(-82e-6, rel=1e-12)
    assert result.settled == pytest.approx(-64.6e-6, rel=1e-12)


@pytest.mark.parametrize("first_ua, second_ua", [(69.7, 66), (66, 69.7)])
def test_anodic_peak_in_either_order(first_ua, second_ua):
    time, current = turn_on(first_ua, second_ua, 64.6)
    result = phase_peak(time, current, 1e-6, 5e-6, direction=1)
    assert result.peak == pytest.approx(69.7e-6, rel=1e-12)
    assert result.settled == pytest.approx(64.6e-6, rel=1e-12)


def test_spike_of_the_other_sign_is_no_peak():
    time, current = turn_on(130, -82, -64.6)
    assert phase_peak(time, current, 1e-6, 5e-6, direction=-1).peak == pytest.approx(
        -82e-6, rel=1e-12)
    assert phase_peak(time, -current, 1e-6, 5e-6, direction=1).peak == pytest.approx(
        82e-6, rel=1e-12)


def test_peak_stays_inside_its_window():
    time, current = turn_on(-82, -70, -64.6)
    result = phase_peak(time, current, 1.2e-6, 5e-6, direction=-1)
    assert result.peak == pytest.approx(-67.3e-6, rel=1e-9)


def test_settled_current_without_overshoot_is_the_peak():
    time = np.array([0, 1, 1.1, 5, 5.1, 6]) * 1e-6
    current = np.array([0, 0, 50, 50, 0, 0]) * 1e-6
    result = phase_peak(time, current, 1e-6, 5e-6, direction=1)
    assert result.peak == pytest.approx(50e-6, rel=1e-12)
    assert result.settled == pytest.approx(50e-6, rel=1e-12)


@pytest.mark.parametrize("start, stop, direction", [(5e-6, 1e-6, 1), (1e-6, 7e-6, 1),
                                                    (1e-6, 5e-6, 0), (1e-6, 5e-6, 2)])
def test_bad_peak_window_or_direction_fails(start, stop, direction):
    time, current = turn_on(-82, -70, -64.6)
    with pytest.raises(ValueError):
        phase_peak(time, current, start, stop, direction)


# windows

def enable_wave(edges, end=60e-6, high=1.8, edge=1e-9):
    points = [(0.0, 0.0)]
    for rise, fall in edges:
        points += [(rise, 0.0), (rise + edge, high), (fall, high), (fall + edge, 0.0)]
    points.append((end, 0.0))
    time, level = zip(*points)
    return np.array(time), np.array(level)


def test_windows_from_an_enable():
    time, level = enable_wave([(5e-6, 25e-6), (40e-6, 45e-6)])
    windows = phase_windows(time, level, 0.9, 2e-6)
    assert windows == [pytest.approx((5.0005e-6, 27.0005e-6), rel=1e-12),
                       pytest.approx((40.0005e-6, 47.0005e-6), rel=1e-12)]


def test_tail_stops_at_the_next_window_and_at_limits():
    time, level = enable_wave([(5e-6, 25e-6), (26e-6, 30e-6)])
    windows = phase_windows(time, level, 0.9, 2e-6)
    assert windows[0] == pytest.approx((5.0005e-6, 26.0005e-6), rel=1e-12)
    windows = phase_windows(time, level, 0.9, 2e-6, limits=[25.5e-6, 3e-6])
    assert windows[0] == pytest.approx((5.0005e-6, 25.5e-6), rel=1e-12)


def test_enable_high_at_both_ends():
    time = np.array([0, 10, 10.001, 20, 20.001, 30]) * 1e-6
    level = np.array([1.8, 1.8, 0, 0, 1.8, 1.8])
    windows = phase_windows(time, level, 0.9, 2e-6)
    assert windows == [pytest.approx((0, 12.0005e-6), abs=1e-15),
                       pytest.approx((20.0005e-6, 30e-6), rel=1e-12)]


def test_windows_reject_bad_input():
    time, level = enable_wave([(5e-6, 25e-6)])
    with pytest.raises(ValueError):
        phase_windows(time, level, math.nan, 2e-6)
    with pytest.raises(ValueError):
        phase_windows(time, level, 0.9, -1e-6)
    with pytest.raises(ValueError):
        phase_windows(time[:-1], level, 0.9, 2e-6)
