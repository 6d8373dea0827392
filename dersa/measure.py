"""Currents are in amperes, times in seconds and voltages in volts.

Electrode current is positive out of ELEC, so the cathodic phase is negative.
"""

from __future__ import annotations

from typing import NamedTuple, Sequence

import numpy as np

LSB = 3.125e-6
CODES = 32
FINAL_SHARE = 0.05
EDGE_TOLERANCE = 1e-9


class Linearity(NamedTuple):
    dnl_lsb: float
    inl_lsb: float
    dnl: np.ndarray
    inl: np.ndarray
    lsb: float


class ChargeBalance(NamedTuple):
    anodic_pc: float
    cathodic_pc: float
    imbalance_pc: float


class Peak(NamedTuple):
    peak: float
    settled: float


def _vector(values, name: str) -> np.ndarray:
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} must be numbers: {error}") from None
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, got shape {array.shape}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds a value that is not finite")
    return array


def _number(value, name: str) -> float:
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be a number, got {value!r}") from None
    if not np.isfinite(number):
        raise ValueError(f"{name} must be finite, got {value!r}")
    return number


def _waveform(time, signal, name: str) -> tuple[np.ndarray, np.ndarray]:
    time = _vector(time, "time")
    signal = _vector(signal, name)
    if time.size != signal.size:
        raise ValueError(f"time has {time.size} points and {name} {signal.size}")
    if time.size < 2:
        raise ValueError(f"{name} needs at least 2 points, got {time.size}")
    if np.any(np.diff(time) < 0):
        raise ValueError("time is not sorted")
    return time, signal


def _inside(time: np.ndarray, start: float, stop: float) -> tuple[float, float]:
    # Window ends that miss the data by rounding alone are moved onto it.
    slack = EDGE_TOLERANCE * (time[-1] - time[0])
    if start < time[0] - slack or stop > time[-1] + slack:
        raise ValueError(f"window {start:g} to {stop:g} s lies outside the data, "
                         f"{time[0]:g} to {time[-1]:g} s")
    return max(start, float(time[0])), min(stop, float(time[-1]))


def _integrate(time: np.ndarray, signal: np.ndarray) -> float:
    return float(np.sum(np.diff(time) * (signal[1:] + signal[:-1]) / 2))


def dnl_inl(currents: Sequence[float]) -> Linearity:
    """DNL and INL of a 32-code sweep against the endpoint LSB.

    DNL_k = (I_k - I_k-1) / LSB - 1 for k = 1..31 and INL_k = (I_k - I_0) / LSB - k
    for k = 0..31, with LSB = (I_31 - I_0) / 31. The sign of the currents does not
    matter. The worst values are magnitudes in LSB.
    """
    current = _vector(currents, "currents")
    if current.size != CODES:
        raise ValueError(f"expected {CODES} currents, one per code, got {current.size}")

    lsb = (current[-1] - current[0]) / (CODES - 1)
    if lsb == 0:
        raise ValueError("zero LSB: code 31 gives the same current as code 0")

    dnl = np.diff(current) / lsb - 1
    inl = (current - current[0]) / lsb - np.arange(CODES)
    return Linearity(float(np.max(np.abs(dnl))), float(np.max(np.abs(inl))), dnl, inl,
                     float(lsb))


def phase_charge(time, current, start: float, stop: float) -> float:
    """Charge in coulombs over [start, stop], trapezoidal, ends interpolated."""
    time, current = _waveform(time, current, "current")
    start = _number(start, "start")
    stop = _number(stop, "stop")
    if stop <= start:
        raise ValueError(f"empty window: start {start:g} s is not before stop {stop:g} s")
    start, stop = _inside(time, start, stop)

    inside = (time > start) & (time < stop)
    window_time = np.concatenate(([start], time[inside], [stop]))
    window_current = np.concatenate((np.interp([start], time, current), current[inside],
                                     np.interp([stop], time, current)))
    return _integrate(window_time, window_current)


def charge_balance(time, current, cathodic_window, anodic_window) -> ChargeBalance:
    """Anodic and cathodic charge and their imbalance, in pC.

    The cathodic charge is the negated integral, so it is positive when the
    cathodic current flows into ELEC as it should.
    """
    anodic = phase_charge(time, current, *anodic_window) * 1e12
    cathodic = -phase_charge(time, current, *cathodic_window) * 1e12
    return ChargeBalance(anodic, cathodic, abs(anodic - cathodic))


def window_mean(time, current, start: float, stop: float,
                share: float = FINAL_SHARE) -> float:
    """Time average of the current over the last share of [start, stop]."""
    tail_start = stop - share * (stop - start)
    return phase_charge(time, current, tail_start, stop) / (stop - tail_start)


def phase_peak(time, current, start: float, stop: float, direction: int,
               share: float = FINAL_SHARE) -> Peak:
    """Largest excursion over [start, stop] in a phase's direction, and the settled current.

    direction is +1 for the anodic phase and -1 for the cathodic one, so a spike
    of the other sign is never taken as the peak. The settled current is the
    time average over the last share of the window. Both values keep their sign.
    """
    time, current = _waveform(time, current, "current")
    start = _number(start, "start")
    stop = _number(stop, "stop")
    if direction not in (1, -1):
        raise ValueError(f"direction must be +1 or -1, got {direction!r}")
    if stop <= start:
        raise ValueError(f"empty window: start {start:g} s is not before stop {stop:g} s")
    start, stop = _inside(time, start, stop)

    inside = (time > start) & (time < stop)
    window_current = np.concatenate((np.interp([start], time, current), current[inside],
                                     np.interp([stop], time, current)))
    peak = window_current[int(np.argmax(direction * window_current))]
    settled = window_mean(time, current, start, stop, share)
    return Peak(float(peak), float(settled))


def settling_time(time, current, t_start: float, band: float,
                  t_end: float | None = None, final: float | None = None) -> float:
    """Seconds from t_start until the current last leaves final +/- band.

    Without t_end the window runs to the end of the data and the final value is
    the time average over the last 5 % of the window. With t_end the window ends
    there and the final value is the current at t_end. A final value given
    outright overrides both.
    """
    time, current = _waveform(time, current, "current")
    t_start = _number(t_start, "t_start")
    band = _number(band, "band")
    if band <= 0:
        raise ValueError(f"band must be positive, got {band:g}")
    end = float(time[-1]) if t_end is None else _number(t_end, "t_end")
    if end <= t_start:
        raise ValueError(f"empty settling window {t_start:g} to {end:g} s")
    t_start, end = _inside(time, t_start, end)

    if final is not None:
        final = _number(final, "final")
    elif t_end is None:
        final = window_mean(time, current, t_start, end)
    else:
        final = float(np.interp(end, time, current))

    inside = (time > t_start) & (time < end)
    window_time = np.concatenate(([t_start], time[inside], [end]))
    window_current = np.concatenate((np.interp([t_start], time, current),
                                     current[inside], np.interp([end], time, current)))

    outside = np.abs(window_current - final) > band
    if not np.any(outside):
        return 0.0
    last = int(np.nonzero(outside)[0][-1])
    if last == window_current.size - 1:
        raise ValueError("the current is still outside the band at the end of the window")

    level = final + band if window_current[last] > final else final - band
    before, after = window_current[last], window_current[last + 1]
    fraction = (level - before) / (after - before)
    crossing = window_time[last] + fraction * (window_time[last + 1] - window_time[last])
    return float(crossing - t_start)


def _crossings(time: np.ndarray, signal: np.ndarray, threshold: float,
               rising: bool) -> np.ndarray:
    high = signal > threshold
    if rising:
        index = np.nonzero(~high[:-1] & high[1:])[0]
    else:
        index = np.nonzero(high[:-1] & ~high[1:])[0]
    before, after = signal[index], signal[index + 1]
    fraction = (threshold - before) / (after - before)
    return time[index] + fraction * (time[index + 1] - time[index])


def phase_windows(time, enable, threshold: float, tail: float,
                  limits: Sequence[float] = ()) -> list[tuple[float, float]]:
    """Windows [rise, fall + tail] of an enable waveform.

    Each window ends early at the next window's rise, at any time in limits
    that falls inside it (for example the other phase's rise), and at the end
    of the data. An enable high at the first sample opens a window there, and
    one still high at the end closes at the last sample.
    """
    time, enable = _waveform(time, enable, "enable")
    threshold = _number(threshold, "threshold")
    tail = _number(tail, "tail")
    if tail < 0:
        raise ValueError(f"tail must not be negative, got {tail:g}")

    rises = list(_crossings(time, enable, threshold, rising=True))
    falls = list(_crossings(time, enable, threshold, rising=False))
    if enable[0] > threshold:
        rises.insert(0, float(time[0]))
    if enable[-1] > threshold:
        falls.append(float(time[-1]))

    stops = sorted(float(_number(limit, "limit")) for limit in limits)
    windows = []
    for index, (rise, fall) in enumerate(zip(rises, falls)):
        end = min(fall + tail, float(time[-1]))
        if index + 1 < len(rises):
            end = min(end, rises[index + 1])
        for stop in stops:
            if rise < stop < end:
                end = stop
                break
        windows.append((float(rise), float(end)))
    return windows


def charge_error_pct(charge: float, code: int, width_us: float, lsb: float = LSB) -> float:
    """Error in percent of a phase charge (coulombs) against code x LSB x width."""
    charge = _number(charge, "charge")
    code = _number(code, "code")
    width_us = _number(width_us, "width_us")
    lsb = _number(lsb, "lsb")
    expected = code * lsb * width_us * 1e-6
    if expected <= 0:
        raise ValueError(f"code {code:g}, LSB {lsb:g} A and width {width_us:g} us give "
                         "no charge to compare with")
    return abs(charge - expected) / expected * 100
