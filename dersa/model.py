"""Model of one DERSA channel and its generator, from block runs of one corner.

Currents are in amperes and positive in both phases, resistances in ohms.
"""

from __future__ import annotations

from dataclasses import dataclass
from typing import NamedTuple, Sequence

import numpy as np
from scipy.interpolate import PchipInterpolator

from .measure import CODES, LSB, dnl_inl

BITS = 5
PHASES = ("anodic", "cathodic")
RLOAD = 9.88e3
DAC_LSB = LSB / 4
ARRAY_INPUT_UNITS = 32
DRIVER_OUTPUT_UNITS = 4
DNL_LIMIT = 1.0
DRAWS = 2000
SEED = 20261
SOLVE_ITERATIONS = 50
SOLVE_TOLERANCE = 1e-15
RANGE_SLACK = 1e-9


def code_bits(codes) -> np.ndarray:
    """Bits b_k of each code, one row per code, bit 0 first."""
    codes = np.asarray(codes)
    if codes.ndim != 1 or not np.issubdtype(codes.dtype, np.integer):
        raise ValueError("codes must be a one-dimensional array of integers")
    if np.any(codes < 0) or np.any(codes >= CODES):
        raise ValueError(f"codes must lie in 0 to {CODES - 1}")
    return (codes[:, None] >> np.arange(BITS)) & 1


class Curve:
    """A measured y(x), interpolated shape-preserving and refused outside its range."""

    def __init__(self, x, y, name: str):
        x = np.asarray(x, dtype=float)
        y = np.asarray(y, dtype=float)
        if x.ndim != 1 or x.shape != y.shape:
            raise ValueError(f"{name}: x and y must be one-dimensional and of one length")
        if x.size < 2:
            raise ValueError(f"{name}: needs at least 2 points, got {x.size}")
        if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
            raise ValueError(f"{name}: holds a value that is not finite")
        if np.any(np.diff(x) <= 0):
            raise ValueError(f"{name}: x is not strictly increasing")
        self.name = name
        self.low = float(x[0])
        self.high = float(x[-1])
        self._curve = PchipInterpolator(x, y, extrapolate=False)

    def __call__(self, x) -> np.ndarray:
        x = np.asarray(x, dtype=float)
        slack = RANGE_SLACK * (self.high - self.low)
        if np.any(x < self.low - slack) or np.any(x > self.high + slack):
            raise ValueError(f"{self.name}: {np.min(x):.6g} to {np.max(x):.6g} lies outside "
                             f"the measured {self.low:.6g} to {self.high:.6g}")
        return self._curve(np.clip(x, self.low, self.high))


@dataclass(frozen=True)
class Driver:
    """One phase of the output driver, against its input current.

    transfer is the output current with ELEC at VMID, T(I) = G(I) I, and
    conductance is the output conductance 1/Rout(I).
    """

    transfer: Curve
    conductance: Curve

    def gain(self, current) -> np.ndarray:
        return self.transfer(current) / np.asarray(current, dtype=float)

    def rout(self, current) -> np.ndarray:
        conductance = self.conductance(current)
        with np.errstate(divide="ignore"):
            return np.where(conductance > 0, 1 / conductance, np.inf)

    def output(self, current, gain_error=0.0, load=RLOAD) -> np.ndarray:
        """I_out = G(I) I - V/Rout(I) with V = I_out load, so I_out = G(I) I / (1 + load/Rout(I))."""
        transfer = self.transfer(current) * (1 + np.asarray(gain_error, dtype=float))
        return transfer / (1 + load * self.conductance(current))


@dataclass(frozen=True)
class Channel:
    """offset is the DAC current at code 0, and bits[k] the DAC current with bit k alone,
    each against the total DAC current, which sets the summing node."""

    offset: Curve
    bits: Sequence[Curve]
    drivers: dict[str, Driver]

    def __post_init__(self):
        if len(self.bits) != BITS:
            raise ValueError(f"expected {BITS} bit curves, got {len(self.bits)}")
        if set(self.drivers) != set(PHASES):
            raise ValueError(f"expected drivers for {', '.join(PHASES)}, got {', '.join(self.drivers)}")

    def _terms(self, bits: np.ndarray, total: np.ndarray, errors: np.ndarray) -> np.ndarray:
        offset = self.offset(total)
        current = offset + np.zeros(errors.shape[:-1] + total.shape)
        for k in range(BITS):
            on = bits[:, k] == 1
            own = self.bits[k](total[on]) - offset[on]
            current[..., on] += own * (1 + errors[..., k, None])
        return current

    def dac_current(self, codes, bit_errors=None) -> np.ndarray:
        """I_dac = I_0 + sum_k b_k (I_k - I_0) (1 + e_k).

        Every term is taken at the summing node that the nominal I_dac sets, so
        I_dac is solved first without the errors e_k. Errors of shape (draws, 5)
        give one row of currents per draw.
        """
        bits = code_bits(codes)
        nominal = np.zeros(BITS)
        total = self.offset.low + bits @ np.array([curve.low - self.offset.low
                                                   for curve in self.bits])
        for _ in range(SOLVE_ITERATIONS):
            update = self._terms(bits, total, nominal)
            converged = np.max(np.abs(update - total)) < SOLVE_TOLERANCE
            total = update
            if converged:
                break
        else:
            raise ValueError(f"the DAC current did not settle in {SOLVE_ITERATIONS} iterations")
        if bit_errors is None:
            return total
        errors = np.asarray(bit_errors, dtype=float)
        if errors.ndim != 2 or errors.shape[1] != BITS:
            raise ValueError(f"bit_errors must have shape (draws, {BITS}), got {errors.shape}")
        return self._terms(bits, total, errors)

    def output_current(self, phase: str, codes, bit_errors=None, gain_errors=None,
                       load=RLOAD) -> np.ndarray:
        """I(code, phase) = G(phase, I_dac) I_dac (1 + g) less the share lost through Rout.

        A load of 0 gives the current with ELEC held at VMID.
        """
        if phase not in self.drivers:
            raise ValueError(f"unknown phase {phase!r}")
        dac = self.dac_current(codes, bit_errors)
        gain_error = 0.0 if gain_errors is None else np.asarray(gain_errors, dtype=float)[:, None]
        return self.drivers[phase].output(dac, gain_error, load)


@dataclass(frozen=True)
class Mismatch:
    """Relative sigma of the drain current of one device, each at its own bias.

    unit and diode are the channel unit and the generator diode at each VB
    line, array a PMOS unit of the generator, driver_pmos and driver_nmos a
    mirror unit of the driver.
    """

    unit: Sequence[float]
    diode: Sequence[float]
    array: float
    driver_pmos: float
    driver_nmos: float

    def __post_init__(self):
        for name in ("unit", "diode"):
            if len(getattr(self, name)) != BITS:
                raise ValueError(f"{name} needs one sigma per bit")
        values = [*self.unit, *self.diode, self.array, self.driver_pmos, self.driver_nmos]
        if not all(np.isfinite(value) and value >= 0 for value in values):
            raise ValueError("every sigma must be finite and not negative")


class Draws(NamedTuple):
    bit_errors: np.ndarray
    gain_errors: dict[str, np.ndarray]


def draw(mismatch: Mismatch, count: int = DRAWS, seed: int = SEED) -> Draws:
    """Relative errors of the bits and of the driver gains, one row per draw.

    Bit k of the array is the mean of its 2^k PMOS units over the mean of the
    32 input units, and the channel unit copies the generator diode at VBk, so
    e_k = ratio_k (1 + u_k) / (1 + d_k) - 1. The anodic gain is the mean of the
    four PMOS output units over the input unit. The cathodic phase steers the
    same four PMOS outputs into four NMOS diode units, so its gain carries the
    anodic gain times the mean of the four NMOS outputs over the mean of the
    four diodes.
    """
    if count < 1:
        raise ValueError(f"count must be positive, got {count}")
    random = np.random.default_rng(seed)

    inputs = 1 + random.normal(0, mismatch.array, (count, ARRAY_INPUT_UNITS))
    bit_errors = np.empty((count, BITS))
    for k in range(BITS):
        branch = 1 + random.normal(0, mismatch.array, (count, 2 ** k))
        ratio = branch.mean(axis=1) / inputs.mean(axis=1)
        unit = 1 + random.normal(0, mismatch.unit[k], count)
        diode = 1 + random.normal(0, mismatch.diode[k], count)
        bit_errors[:, k] = ratio * unit / diode - 1

    pmos_input = 1 + random.normal(0, mismatch.driver_pmos, count)
    pmos_outputs = 1 + random.normal(0, mismatch.driver_pmos, (count, DRIVER_OUTPUT_UNITS))
    nmos_diodes = 1 + random.normal(0, mismatch.driver_nmos, (count, DRIVER_OUTPUT_UNITS))
    nmos_outputs = 1 + random.normal(0, mismatch.driver_nmos, (count, DRIVER_OUTPUT_UNITS))
    anodic = pmos_outputs.mean(axis=1) / pmos_input
    gain_errors = {
        "anodic": anodic - 1,
        "cathodic": anodic * nmos_outputs.mean(axis=1) / nmos_diodes.mean(axis=1) - 1,
    }
    return Draws(bit_errors, gain_errors)


class Yield(NamedTuple):
    share: float
    median_lsb: float
    p95_lsb: float
    worst_lsb: float
    dnl_lsb: np.ndarray


def dnl_yield(channel: Channel, draws: Draws, limit: float = DNL_LIMIT) -> Yield:
    """Share of draws whose DNL is within limit in both phases, endpoint LSB.

    The DNL of a draw is the worse of its two phases.
    """
    codes = np.arange(CODES)
    worst = np.zeros(len(draws.bit_errors))
    for phase in PHASES:
        currents = channel.output_current(phase, codes, draws.bit_errors,
                                          draws.gain_errors[phase])
        phase_dnl = np.array([dnl_inl(row).dnl_lsb for row in currents])
        worst = np.maximum(worst, phase_dnl)
    return Yield(float(np.mean(worst <= limit)), float(np.median(worst)),
                 float(np.percentile(worst, 95)), float(np.max(worst)), worst)


def measured_currents(measured: dict[str, Sequence[float]], what: str) -> dict[str, np.ndarray]:
    """The 32 currents of each phase, refused when a phase is missing or mis-sized."""
    currents = {}
    for phase in PHASES:
        if phase not in measured:
            raise ValueError(f"no {what} {phase} currents")
        current = np.asarray(measured[phase], dtype=float)
        if current.shape != (CODES,):
            raise ValueError(f"expected {CODES} {what} {phase} currents, got {current.size}")
        if not np.all(np.isfinite(current)):
            raise ValueError(f"the {what} {phase} currents hold a value that is not finite")
        currents[phase] = current
    return currents


def worst(values: dict[str, np.ndarray]) -> tuple[str, int]:
    """Phase and code of the largest magnitude."""
    phase = max(PHASES, key=lambda name: np.max(np.abs(values[name])))
    return phase, int(np.argmax(np.abs(values[phase])))


class Agreement(NamedTuple):
    error_lsb: float
    phase: str
    code: int
    errors_lsb: dict[str, np.ndarray]


def agreement(channel: Channel, measured: dict[str, Sequence[float]]) -> Agreement:
    """Largest magnitude of model minus transistors over every code and both phases, in LSB.

    measured holds the 32 currents of each phase, positive out of the DAC's
    phase as the model gives them.
    """
    codes = np.arange(CODES)
    measured = measured_currents(measured, "measured")
    errors = {phase: (channel.output_current(phase, codes) - measured[phase]) / LSB
              for phase in PHASES}
    phase, code = worst(errors)
    return Agreement(float(abs(errors[phase][code])), phase, code, errors)


class LoadLoss(NamedTuple):
    error_lsb: float
    phase: str
    code: int
    measured_lsb: float
    errors_lsb: dict[str, np.ndarray]
    losses_lsb: dict[str, np.ndarray]


def load_loss(channel: Channel, held: dict[str, Sequence[float]],
              loaded: dict[str, Sequence[float]]) -> LoadLoss:
    """Largest magnitude of the model's load loss less the transistors', in LSB.

    The load loss of a code is its current with ELEC held at VMID less its
    current into RLOAD. held and loaded hold the transistors' 32 currents of
    each phase in those two cases, positive as the model gives them.
    measured_lsb is the transistors' largest loss, and losses_lsb their loss
    at every code.
    """
    codes = np.arange(CODES)
    held = measured_currents(held, "held")
    loaded = measured_currents(loaded, "loaded")
    errors, losses = {}, {}
    for phase in PHASES:
        model = (channel.output_current(phase, codes, load=0.0)
                 - channel.output_current(phase, codes)) / LSB
        losses[phase] = (held[phase] - loaded[phase]) / LSB
        errors[phase] = model - losses[phase]
    phase, code = worst(errors)
    largest = max(float(np.max(np.abs(losses[name]))) for name in PHASES)
    return LoadLoss(float(abs(errors[phase][code])), phase, code, largest, errors, losses)
