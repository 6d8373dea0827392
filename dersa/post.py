"""Bench figures from the files that a deck wrote into $SIGNOFF_DIR.

Any missing or unreadable input ends the run with a non-zero exit status.
"""

from __future__ import annotations

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from .measure import (CODES, LSB, charge_balance, charge_error_pct, dnl_inl, phase_charge,
                      phase_peak, phase_windows, settling_time, window_mean)
from .readers import DataError, read_wrdata

DNL_LIMIT = 0.8
FULL_SCALE_MIN = 88e-6
FULL_SCALE_MAX = 106e-6


def run_folder() -> Path:
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise DataError("SIGNOFF_DIR is not set")
    path = Path(folder)
    if not path.is_dir():
        raise DataError(f"SIGNOFF_DIR {folder} is not a folder")
    return path


def columns(path: Path, *names: str) -> list[np.ndarray]:
    data = read_wrdata(path)
    missing = [name for name in names if name not in data]
    if missing:
        raise DataError(f"{path}: no column {', '.join(missing)} "
                        f"(found {', '.join(data)})")
    return [data[name] for name in names]


def both_windows(time, cathodic, anodic, threshold: float, tail: float):
    """Every cathodic and every anodic window, each tail stopped at the other phase's rise."""
    cathodic_starts = [start for start, _ in phase_windows(time, cathodic, threshold, 0)]
    anodic_starts = [start for start, _ in phase_windows(time, anodic, threshold, 0)]
    cathodic_windows = phase_windows(time, cathodic, threshold, tail, anodic_starts)
    anodic_windows = phase_windows(time, anodic, threshold, tail, cathodic_starts)
    if not cathodic_windows:
        raise DataError("no cathodic phase: the cath enable never rises")
    return cathodic_windows, anodic_windows


def biphasic_windows(time, cathodic, anodic, threshold: float, tail: float):
    """The first cathodic window and the first anodic window after it.

    Each window's tail stops at the other phase's rise.
    """
    cathodic_windows, anodic_windows = both_windows(time, cathodic, anodic, threshold, tail)
    cathodic_window = cathodic_windows[0]
    later = [window for window in anodic_windows if window[0] > cathodic_window[0]]
    if not later:
        raise DataError("no anodic phase after the cathodic one")
    return cathodic_window, later[0]


def pulse_windows(time, cathodic, anodic, threshold: float, tail: float):
    """Cathodic and anodic window of every pulse, in order.

    A pulse is a cathodic window and the one anodic window that starts after it
    and before the next cathodic rise.
    """
    cathodic_windows, anodic_windows = both_windows(time, cathodic, anodic, threshold, tail)
    if anodic_windows and anodic_windows[0][0] < cathodic_windows[0][0]:
        raise DataError("an anodic phase comes before the first cathodic phase")

    pulses = []
    for index, cathodic_window in enumerate(cathodic_windows):
        following = (cathodic_windows[index + 1][0] if index + 1 < len(cathodic_windows)
                     else math.inf)
        anodic_window = [window for window in anodic_windows
                         if cathodic_window[0] < window[0] < following]
        if len(anodic_window) != 1:
            raise DataError(f"pulse {index + 1} has {len(anodic_window)} anodic phases, "
                            "expected 1")
        pulses.append((cathodic_window, anodic_window[0]))
    return pulses


def overlap(first, second) -> float:
    total = 0.0
    for start, stop in first:
        for other_start, other_stop in second:
            total += max(0.0, min(stop, other_stop) - max(start, other_start))
    return total


def linearity(folder: Path, options) -> dict[str, float]:
    code, anodic, cathodic = columns(folder / "linearity.dat", "code", "anodic", "cathodic")
    if code.size != CODES or not np.array_equal(np.sort(code), np.arange(CODES)):
        raise DataError(f"linearity.dat must hold codes 0 to {CODES - 1} once each, "
                        f"found {code.size} rows")
    order = np.argsort(code)
    anodic, cathodic = anodic[order], cathodic[order]

    anodic_linearity = dnl_inl(anodic)
    cathodic_linearity = dnl_inl(cathodic)
    full_scales = [abs(anodic[-1]), abs(cathodic[-1])]
    dnl = max(anodic_linearity.dnl_lsb, cathodic_linearity.dnl_lsb)
    inl = max(anodic_linearity.inl_lsb, cathodic_linearity.inl_lsb)
    in_range = all(FULL_SCALE_MIN <= value <= FULL_SCALE_MAX for value in full_scales)
    return {
        "pass": float(dnl <= DNL_LIMIT and in_range),
        "dnl_lsb": dnl,
        "inl_lsb": inl,
        "anodic_ua": full_scales[0] * 1e6,
        "cathodic_ua": full_scales[1] * 1e6,
    }


def charge(folder: Path, options) -> dict[str, float]:
    time, current, cathodic, anodic = columns(folder / "charge.dat", "time", "i_elec",
                                              "cath", "anod")
    windows = biphasic_windows(time, cathodic, anodic, options.vdd / 2, options.tail)
    balance = charge_balance(time, current, *windows)
    return {
        "anodic_pc": balance.anodic_pc,
        "cathodic_pc": balance.cathodic_pc,
        "imbalance_pc": balance.imbalance_pc,
    }


def settle(folder: Path, options) -> dict[str, float]:
    if options.start is None:
        return settle_on_enables(folder, options)
    names = [name.strip() for name in options.columns.split(",") if name.strip()]
    if not names:
        raise DataError("no columns named for settle")
    time, *currents = columns(folder / "settle.dat", "time", *names)
    figures = {}
    for name, current in zip(names, currents):
        figures[f"{name}_ns"] = settling_time(time, current, options.start, options.band,
                                              options.end) * 1e9
    return {"time_ns": max(figures.values()), **figures}


def settle_on_enables(folder: Path, options) -> dict[str, float]:
    """Each step runs from its enable's rise to its fall, or to the end of the data.

    The final value is the mean over the last 5 % of that window.
    """
    enables = [name.strip() for name in options.enables.split(",") if name.strip()]
    if not enables:
        raise DataError("no enables named for settle")
    time, current, *levels = columns(folder / "settle.dat", "time", options.current,
                                     *enables)
    figures = {}
    for name, level in zip(enables, levels):
        windows = phase_windows(time, level, options.vdd / 2, 0)
        if not windows:
            raise DataError(f"settle.dat: the {name} enable never rises")
        start, stop = windows[0]
        final = window_mean(time, current, start, stop)
        figures[f"{name}_ns"] = settling_time(time, current, start, options.band, stop,
                                              final=final) * 1e9
    return {"time_ns": max(figures.values()), **figures}


def pulse(folder: Path, options) -> dict[str, float]:
    time, current, cathodic, anodic, short = columns(folder / "pulse.dat", "time",
                                                     "i_elec", "cath", "anod", "short")
    threshold = options.vdd / 2
    windows = biphasic_windows(time, cathodic, anodic, threshold, options.tail)
    balance = charge_balance(time, current, *windows)

    period_us = options.period * 1e6
    anodic_error = charge_error_pct(balance.anodic_pc * 1e-12, options.code,
                                    options.anodic_cycles * period_us, options.lsb)
    cathodic_error = charge_error_pct(balance.cathodic_pc * 1e-12, options.code,
                                      options.cathodic_cycles * period_us, options.lsb)

    enabled = (phase_windows(time, cathodic, threshold, 0)
               + phase_windows(time, anodic, threshold, 0))
    shorted = overlap(enabled, phase_windows(time, short, threshold, 0))

    # turn-on peaks within the enables, against the settled current at their ends
    cathodic_enable, anodic_enable = biphasic_windows(time, cathodic, anodic, threshold, 0)
    cathodic_peak = phase_peak(time, current, *cathodic_enable, direction=-1)
    anodic_peak = phase_peak(time, current, *anodic_enable, direction=1)
    return {
        "charge_error_pct": max(anodic_error, cathodic_error),
        "imbalance_pc": balance.imbalance_pc,
        "anodic_pc": balance.anodic_pc,
        "cathodic_pc": balance.cathodic_pc,
        "anodic_error_pct": anodic_error,
        "cathodic_error_pct": cathodic_error,
        "shorted_ns": shorted * 1e9,
        "cathodic_peak_ua": -cathodic_peak.peak * 1e6,
        "cathodic_settled_ua": -cathodic_peak.settled * 1e6,
        "anodic_peak_ua": anodic_peak.peak * 1e6,
        "anodic_settled_ua": anodic_peak.settled * 1e6,
    }


def turn_on(folder: Path, options) -> dict[str, float]:
    """Each phase's peak against its settled current, the charge its turn-on adds, and its settling.

    The extra charge is the phase's charge over its enable less the settled
    current times the enable's length, positive when the phase delivers more
    than its settled current would. Settling runs from the enable's rise to
    the last time the current leaves the band around the settled current.
    """
    time, current, cathodic, anodic = columns(folder / "turn_on.dat", "time", "i_elec",
                                              "cath", "anod")
    windows = biphasic_windows(time, cathodic, anodic, options.vdd / 2, 0)
    figures = {}
    for name, (start, stop), direction in zip(("cathodic", "anodic"), windows, (-1, 1)):
        peak = phase_peak(time, current, start, stop, direction=direction)
        settled = direction * peak.settled
        if settled <= 0:
            raise DataError(f"turn_on.dat: the {name} phase carries no current in its direction")
        extra = direction * phase_charge(time, current, start, stop) - settled * (stop - start)
        settle = settling_time(time, current, start, options.band, stop, final=peak.settled)
        figures[f"{name}_peak_ratio"] = direction * peak.peak / settled
        figures[f"{name}_peak_ua"] = direction * peak.peak * 1e6
        figures[f"{name}_settled_ua"] = settled * 1e6
        figures[f"{name}_extra_pc"] = extra * 1e12
        figures[f"{name}_settle_ns"] = settle * 1e9
    return {"peak_ratio": max(figures["cathodic_peak_ratio"], figures["anodic_peak_ratio"]),
            **figures}

def delivered(folder: Path, options) -> dict[str, float]:
    """Code delivered by each pulse in each phase, against the code it was given.

    Each phase's charge is scaled by the sum of the scale codes over the sum of
    those pulses' charges in that phase, so a gain error common to the pulses
    cancels. The scale codes default to every code.
    """
    codes = parse_codes(options.codes)
    scale = codes if options.scale is None else parse_codes(options.scale)
    if not set(scale) <= set(codes):
        raise DataError(f"scale codes {options.scale} are not all among codes {options.codes}")
    time, current, cathodic, anodic = columns(folder / "delivered_code.dat", "time",
                                              "i_elec", "cath", "anod")
    pulses = pulse_windows(time, cathodic, anodic, options.vdd / 2, options.tail)
    if len(pulses) != len(codes):
        raise DataError(f"delivered_code.dat holds {len(pulses)} pulses, expected "
                        f"{len(codes)}, one for each of codes {options.codes}")

    charges = {
        "cathodic": [-phase_charge(time, current, *cathodic_window)
                     for cathodic_window, _ in pulses],
        "anodic": [phase_charge(time, current, *anodic_window)
                   for _, anodic_window in pulses],
    }
    misses = 0
    values = {}
    for phase, phase_charges in charges.items():
        total = sum(charge for code, charge in zip(codes, phase_charges) if code in scale)
        if total <= 0:
            raise DataError(f"the {phase} phases of codes {', '.join(map(str, scale))} deliver "
                            f"{total * 1e12:.3g} pC in all, so no code can be read from them")
        for code, charge in zip(codes, phase_charges):
            value = sum(scale) * charge / total
            misses += math.floor(value + 0.5) != code
            values[f"code{code}_{phase}_delivered"] = value
            values[f"code{code}_{phase}_pc"] = charge * 1e12
    return {"code_misses": float(misses), **values}


def parse_codes(text: str) -> list[int]:
    try:
        codes = [int(code) for code in text.split(",")]
    except ValueError:
        raise DataError(f"codes must be integers separated by commas, got {text!r}") from None
    if len(codes) < 2 or len(set(codes)) != len(codes):
        raise DataError(f"at least two different codes are needed, got {text!r}")
    if any(not 0 < code < CODES for code in codes):
        raise DataError(f"codes must lie in 1 to {CODES - 1}, got {text!r}")
    return codes


def parser() -> argparse.ArgumentParser:
    main_parser = argparse.ArgumentParser(prog="python3 -m dersa.post")
    benches = main_parser.add_subparsers(dest="bench", required=True)

    bench = benches.add_parser("linearity")
    bench.set_defaults(handler=linearity)

    bench = benches.add_parser("charge")
    bench.add_argument("--vdd", type=float, default=1.8)
    bench.add_argument("--tail", type=float, default=2e-6)
    bench.set_defaults(handler=charge)

    bench = benches.add_parser("settle")
    bench.add_argument("--band", type=float, default=LSB)
    bench.add_argument("--start", type=float, default=None)
    bench.add_argument("--end", type=float, default=None)
    bench.add_argument("--columns", default="i_elec_anodic,i_elec_cathodic")
    bench.add_argument("--current", default="i_elec")
    bench.add_argument("--enables", default="cath,anod")
    bench.add_argument("--vdd", type=float, default=1.8)
    bench.set_defaults(handler=settle)

    bench = benches.add_parser("pulse")
    bench.add_argument("--code", type=int, required=True)
    bench.add_argument("--cathodic-cycles", type=int, required=True)
    bench.add_argument("--anodic-cycles", type=int, required=True)
    bench.add_argument("--period", type=float, default=1e-6)
    bench.add_argument("--lsb", type=float, default=LSB)
    bench.add_argument("--vdd", type=float, default=1.8)
    bench.add_argument("--tail", type=float, default=2e-6)
    bench.set_defaults(handler=pulse)

    bench = benches.add_parser("turn_on")
    bench.add_argument("--band", type=float, default=LSB)
    bench.add_argument("--vdd", type=float, default=1.8)
    bench.set_defaults(handler=turn_on)

    bench = benches.add_parser("delivered")
    bench.add_argument("--codes", required=True)
    bench.add_argument("--scale", default=None)
    bench.add_argument("--vdd", type=float, default=1.8)
    bench.add_argument("--tail", type=float, default=2e-6)
    bench.set_defaults(handler=delivered)
    return main_parser


def main(argv=None) -> int:
    options = parser().parse_args(argv)
    try:
        figures = options.handler(run_folder(), options)
    except ValueError as error:
        print(f"dersa.post {options.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.9g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
