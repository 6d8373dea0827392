"""The model bench: block runs of one corner, the model fitted to them, and its check
against two 32-code transistor sweeps of dersa, into the load and with ELEC held at VMID.

Run from the project's root by signoff, with SIGNOFF_DIR, SIGNOFF_HEADER and
SIGNOFF_NETLIST set. Any failed simulation or unreadable output ends the run
with a non-zero exit status.
"""

from __future__ import annotations

import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from .measure import CODES, dnl_inl
from .model import (BITS, DAC_LSB, DRAWS, PHASES, RLOAD, SEED, Channel, Curve, Driver,
                    Mismatch, agreement, draw, dnl_yield, load_loss)
from .readers import DataError, read_wrdata

STEPS = BITS + 1
FIT_MARGIN = 1.1
MIN_DEVICES = 10
INCLUDE = re.compile(r"^(\s*\.include\s+)(\S+)\s*$", re.IGNORECASE)
FAILURE = re.compile(r"error|singular|stepping failed|timestep too small|aborted",
                     re.IGNORECASE)
MISMATCH_GROUPS = ([f"unit{k}" for k in range(BITS)] + [f"diode{k}" for k in range(BITS)]
                   + ["array", "pmos", "nmos"])


def environment(name: str) -> str:
    value = os.environ.get(name)
    if not value:
        raise DataError(f"{name} is not set")
    return value


def expand(deck: Path, variables: dict[str, str]) -> str:
    """The deck with every include made absolute.

    $NAME in an include path is taken from variables, and a relative path
    counts from the deck's own folder.
    """
    try:
        text = deck.read_text()
    except OSError as error:
        raise DataError(f"{deck}: cannot be read ({error})") from None

    lines = []
    for line in text.splitlines():
        match = INCLUDE.match(line)
        if match:
            path = re.sub(r"\$(\w+)", lambda name: _variable(deck, variables, name.group(1)),
                          match.group(2))
            if not os.path.isabs(path):
                path = str((deck.parent / path).resolve())
            if not Path(path).is_file():
                raise DataError(f"{deck}: included file {path} does not exist")
            line = match.group(1) + path
        lines.append(line)
    return "\n".join(lines) + "\n.end\n"


def _variable(deck: Path, variables: dict[str, str], name: str) -> str:
    if name not in variables:
        raise DataError(f"{deck}: include names ${name}, which the bench does not set")
    return variables[name]


def check_log(log: str, path: Path):
    for number, line in enumerate(log.splitlines(), 1):
        if FAILURE.search(line):
            raise DataError(f"{path}: line {number}: {line.strip()}")


def simulate(deck: Path, folder: Path, outputs: list[str],
             variables: dict[str, str]) -> list[dict[str, np.ndarray]]:
    """Runs one deck in its own folder and reads the files that it writes."""
    folder.mkdir(parents=True, exist_ok=True)
    for name in outputs:
        (folder / name).unlink(missing_ok=True)
    (folder / "run.sp").write_text(expand(deck, variables))

    log = folder / "run.log"
    try:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True,
                                text=True)
    except FileNotFoundError:
        raise DataError("ngspice is not installed") from None
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise DataError(f"{deck.name}: ngspice exited with status {result.returncode}, "
                        f"see {log}")
    check_log(result.stdout + result.stderr, log)
    return [read_wrdata(folder / name) for name in outputs]


def columns(data: dict[str, np.ndarray], source: str, *names: str) -> list[np.ndarray]:
    missing = [name for name in names if name not in data]
    if missing:
        raise DataError(f"{source}: no column {', '.join(missing)} (found {', '.join(data)})")
    return [data[name] for name in names]


def _grid(outer: np.ndarray, inner: np.ndarray, source: str, outer_name: str,
          inner_name: str) -> tuple[np.ndarray, int]:
    """Values of a nested sweep's outer variable, and the number of inner points each."""
    values, starts = np.unique(outer, return_index=True)
    if values.size < 1 or outer.size % values.size:
        raise DataError(f"{source}: the {outer_name} sweep is not a whole grid")
    points = outer.size // values.size
    shaped = outer.reshape(values.size, points)
    if not np.all(shaped == shaped[:, :1]):
        raise DataError(f"{source}: the {outer_name} sweep is not a whole grid")
    if points < 2 or np.any(np.diff(inner.reshape(values.size, points), axis=1) == 0):
        raise DataError(f"{source}: each {outer_name} needs at least 2 distinct "
                        f"{inner_name} points")
    return shaped[:, 0], points


def bit_curves(data: dict[str, np.ndarray], source: str = "model_bits.dat"):
    """Code 0 and each bit alone against the total DAC current.

    Step 0 is code 0 and step k bit k-1 alone, each swept with an extra sink
    on the summing node. The DAC current less the extra sink is what the code
    itself carries, at the summing node that the total sets.
    """
    step, extra, dac = columns(data, source, "step", "extra", "dac_current")
    steps, points = _grid(step, extra, source, "step", "extra")
    if not np.array_equal(steps, np.arange(STEPS)):
        raise DataError(f"{source}: expected steps 0 to {STEPS - 1}, found "
                        f"{', '.join(f'{value:g}' for value in steps)}")
    order = np.lexsort((extra, step))
    total = dac[order].reshape(STEPS, points)
    own = (dac - extra)[order].reshape(STEPS, points)
    try:
        curves = [Curve(total[index], own[index],
                        "code 0" if index == 0 else f"bit {index - 1}")
                  for index in range(STEPS)]
    except ValueError as error:
        raise DataError(f"{source}: {error}") from None
    return curves[0], tuple(curves[1:])


def output_conductance(swing: np.ndarray, current: np.ndarray) -> float:
    """Least-squares slope of the output current against the swing, negated.

    The fit runs from VMID to a little past the swing that the current itself
    makes in the load, and always holds the first two points.
    """
    window = swing <= FIT_MARGIN * current[0] * RLOAD
    window[:2] = True
    slope = np.polyfit(swing[window], current[window], 1)[0]
    return float(-slope)


def drivers(gain: dict[str, np.ndarray], rout: dict[str, np.ndarray],
            gain_source: str = "model_gain.dat",
            rout_source: str = "model_rout.dat") -> dict[str, Driver]:
    """Each phase's transfer at VMID and its output conductance against input current."""
    gain_input, *gain_outputs = columns(gain, gain_source, "input", *PHASES)
    if gain_input[0] != 0:
        raise DataError(f"{gain_source}: the input sweep must start at 0")
    rout_input, swing, *rout_outputs = columns(rout, rout_source, "input", "swing", *PHASES)
    inputs, points = _grid(rout_input, swing, rout_source, "input", "swing")
    order = np.lexsort((swing, rout_input))
    swing = swing[order].reshape(inputs.size, points)
    if np.any(swing[:, 0] != 0) or np.any(np.diff(swing, axis=1) <= 0):
        raise DataError(f"{rout_source}: each swing sweep must rise from 0")
    if inputs[0] <= 0:
        raise DataError(f"{rout_source}: input currents must be positive")

    result = {}
    for phase, transfer, output in zip(PHASES, gain_outputs, rout_outputs):
        output = output[order].reshape(inputs.size, points)
        conductance = [output_conductance(swing[row], output[row]) for row in range(inputs.size)]
        try:
            result[phase] = Driver(
                Curve(gain_input, transfer, f"{phase} transfer"),
                Curve(np.concatenate(([0.0], inputs)), np.concatenate(([0.0], conductance)),
                      f"{phase} output conductance"))
        except ValueError as error:
            raise DataError(f"{error}") from None
    return result


def mismatch(data: dict[str, np.ndarray], source: str = "model_mismatch.dat") -> Mismatch:
    """Each group's relative sigma, sample standard deviation over the mean magnitude."""
    sigma = {}
    for name, current in zip(MISMATCH_GROUPS, columns(data, source, *MISMATCH_GROUPS)):
        if current.size < MIN_DEVICES:
            raise DataError(f"{source}: {name} has {current.size} devices, at least "
                            f"{MIN_DEVICES} are needed")
        mean = abs(float(np.mean(current)))
        spread = float(np.std(current, ddof=1))
        if mean == 0 or spread == 0:
            raise DataError(f"{source}: {name} shows no spread, so the kit's mismatch was off")
        sigma[name] = spread / mean
    return Mismatch([sigma[f"unit{k}"] for k in range(BITS)],
                    [sigma[f"diode{k}"] for k in range(BITS)],
                    sigma["array"], sigma["pmos"], sigma["nmos"])


def sweep(data: dict[str, np.ndarray], source: str = "model_sweep.dat") -> dict[str, np.ndarray]:
    """The transistors' 32 codes, each phase positive as the model gives it."""
    code, anodic, cathodic = columns(data, source, "code", *PHASES)
    if code.size != CODES or not np.array_equal(np.sort(code), np.arange(CODES)):
        raise DataError(f"{source}: must hold codes 0 to {CODES - 1} once each, "
                        f"found {code.size} rows")
    order = np.argsort(code)
    return {"anodic": anodic[order], "cathodic": -cathodic[order]}


def bias(bits: dict[str, np.ndarray], gain: dict[str, np.ndarray], full_scale: float,
         source: str = "model_bits.dat", gain_source: str = "model_gain.dat") -> dict[str, float]:
    """Node voltages at full scale, at which the mismatch run holds its devices."""
    names = [f"line{k}" for k in range(BITS)] + ["array_gate", "array_drain"]
    step, extra, dac, summing, *levels = columns(bits, source, "step", "extra", "dac_current",
                                                 "sum_voltage", *names)
    values = {name: float(np.median(level)) for name, level in zip(names, levels)}
    top = step == BITS
    values["sum"] = float(np.interp(full_scale, dac[top], summing[top]))
    driver_names = ["pmos_gate", "pmos_drain", "nmos_gate", "nmos_drain"]
    gain_input, *nodes = columns(gain, gain_source, "input", *driver_names)
    for name, node in zip(driver_names, nodes):
        values[name] = float(np.interp(full_scale, gain_input, node))
    return values


def write_bias(values: dict[str, float], path: Path):
    path.write_text("".join(f".param {name}={value:.9g}\n" for name, value in values.items()))


def parameters(channel: Channel) -> dict[str, float]:
    figures = {}
    full_scale = float(channel.dac_current(np.array([CODES - 1]))[0])
    for k in range(BITS):
        own = float(channel.bits[k](full_scale) - channel.offset(full_scale))
        figures[f"bit{k}_error_pct"] = 100 * (own / (2 ** k * DAC_LSB) - 1)
    figures["dac_fullscale_ua"] = full_scale * 1e6
    code1, code16 = channel.dac_current(np.array([1, 16]))
    for phase in PHASES:
        driver = channel.drivers[phase]
        figures[f"{phase}_gain_code1"] = float(driver.gain(code1))
        figures[f"{phase}_gain_code31"] = float(driver.gain(full_scale))
        figures[f"{phase}_rout_code16_mohm"] = float(driver.rout(code16)) / 1e6
        figures[f"{phase}_rout_code31_mohm"] = float(driver.rout(full_scale)) / 1e6
    return figures


def write_table(path: Path, columns: dict[str, np.ndarray]):
    """Columns in the layout of ngspice's wrdata, so read_wrdata takes them back."""
    names = list(columns)
    rows = np.column_stack([np.asarray(columns[name], dtype=float) for name in names])
    lines = [" ".join(f"{name:<17}" for name in names)]
    lines += [" ".join(f"{value: .10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def run(benches: Path, folder: Path, variables: dict[str, str]) -> dict[str, float]:
    # The block runs and the judged sweeps are independent decks, so they run side by side,
    # one ngspice thread each. The fit below reads only the block runs.
    def start(deck: str, outputs: list[str], extra: dict[str, str] | None = None):
        name = deck.removeprefix("model_").removesuffix(".sp")
        return pool.submit(simulate, benches / deck, folder / name, outputs,
                           dict(variables, **(extra or {})))

    with ThreadPoolExecutor(max_workers=4) as pool:
        bits_run = start("model_bits.sp", ["model_bits.dat"])
        driver_run = start("model_driver.sp", ["model_gain.dat", "model_rout.dat"])
        sweep_run = start("model_sweep.sp", ["model_sweep.dat"])
        hold_run = start("model_hold.sp", ["model_hold.dat"])

        bits_data, = bits_run.result()
        gain_data, rout_data = driver_run.result()
        offset, bits = bit_curves(bits_data)
        channel = Channel(offset, bits, drivers(gain_data, rout_data))
        full_scale = float(channel.dac_current(np.array([CODES - 1]))[0])

        bias_file = folder / "model_bias.inc"
        write_bias(bias(bits_data, gain_data, full_scale), bias_file)
        mismatch_data, = start("model_mismatch.sp", ["model_mismatch.dat"],
                               {"MODEL_BIAS": str(bias_file)}).result()
        sigmas = mismatch(mismatch_data)

        # the judged sweeps are read only now, after the fit
        sweep_data, = sweep_run.result()
        hold_data, = hold_run.result()
    measured = sweep(sweep_data)
    held = sweep(hold_data, "model_hold.dat")

    match = agreement(channel, measured)
    loss = load_loss(channel, held, measured)
    estimate = dnl_yield(channel, draw(sigmas, DRAWS, SEED))
    codes = np.arange(CODES)

    # for the datasheet: model over transistors, and the predicted DNL of every draw
    write_table(folder / "model_transfer.dat", {
        "code": codes,
        **{f"{phase}_sweep": measured[phase] for phase in PHASES},
        **{f"{phase}_model": channel.output_current(phase, codes) for phase in PHASES}})
    write_table(folder / "model_dnl.dat", {"draw": np.arange(estimate.dnl_lsb.size),
                                           "dnl_lsb": estimate.dnl_lsb})

    figures = {
        "error_lsb": match.error_lsb,
        "error_code": match.code,
        "anodic_error_lsb": float(np.max(np.abs(match.errors_lsb["anodic"]))),
        "cathodic_error_lsb": float(np.max(np.abs(match.errors_lsb["cathodic"]))),
        "load_error_lsb": loss.error_lsb,
        "load_error_code": loss.code,
        "load_error_cathodic": int(loss.phase == "cathodic"),
        "load_loss_lsb": loss.measured_lsb,
    }
    figures.update(parameters(channel))
    for k in range(BITS):
        figures[f"unit{k}_sigma_pct"] = 100 * sigmas.unit[k]
        figures[f"diode{k}_sigma_pct"] = 100 * sigmas.diode[k]
    figures["array_sigma_pct"] = 100 * sigmas.array
    figures["driver_pmos_sigma_pct"] = 100 * sigmas.driver_pmos
    figures["driver_nmos_sigma_pct"] = 100 * sigmas.driver_nmos
    figures["model_dnl_lsb"] = max(dnl_inl(channel.output_current(phase, codes)).dnl_lsb
                                   for phase in PHASES)
    figures["sweep_dnl_lsb"] = max(dnl_inl(measured[phase]).dnl_lsb for phase in PHASES)
    figures["dnl_yield"] = estimate.share
    figures["dnl_median_lsb"] = estimate.median_lsb
    figures["dnl_p95_lsb"] = estimate.p95_lsb
    figures["dnl_worst_lsb"] = estimate.worst_lsb
    return figures


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m dersa.model_bench")
    parser.add_argument("--benches", type=Path, default=Path("benches"))
    options = parser.parse_args(argv)
    try:
        folder = Path(environment("SIGNOFF_DIR"))
        if not folder.is_dir():
            raise DataError(f"SIGNOFF_DIR {folder} is not a folder")
        variables = {name: environment(name) for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST")}
        figures = run(options.benches.resolve(), folder, variables)
    except ValueError as error:
        print(f"dersa.model_bench: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.9g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
