from pathlib import Path

import numpy as np
import pytest

from dersa import model_bench
from dersa.measure import LSB, dnl_inl
from dersa.model import (BITS, DAC_LSB, PHASES, RLOAD, Channel, Curve, Driver, Mismatch,
                         agreement, draw, dnl_yield, load_loss)
from dersa.readers import DataError, read_wrdata

CASES = Path(__file__).parent / "cases"
CODES = np.arange(32)
TOP = 30e-6


def flat(value, name="flat"):
    return Curve([0.0, TOP], [value, value], name)


def driver(gain=4.0, rout=np.inf):
    conductance = 0.0 if np.isinf(rout) else 1 / rout
    return Driver(Curve([0.0, TOP], [0.0, gain * TOP], "transfer"),
                  Curve([0.0, TOP], [conductance, conductance], "conductance"))


def channel(weights=(1, 2, 4, 8, 16), rout=np.inf, gains=(4.0, 4.0)):
    bits = [flat(weight * DAC_LSB, f"bit {k}") for k, weight in enumerate(weights)]
    return Channel(flat(0.0, "code 0"), bits,
                   {phase: driver(gain, rout) for phase, gain in zip(PHASES, gains)})


# transfer

def test_ideal_weights_give_a_straight_line_and_zero_dnl():
    ideal = channel()
    for phase in PHASES:
        current = ideal.output_current(phase, CODES)
        assert np.allclose(current, CODES * LSB, rtol=1e-9, atol=1e-15)
        linearity = dnl_inl(current)
        assert linearity.dnl_lsb < 1e-9
        assert linearity.inl_lsb < 1e-9


def test_known_bit_error_gives_its_dnl():
    # bit 4 two percent light: the 15 to 16 step is 1 - 0.32 of the endpoint LSB (31 - 0.32)/31
    light = channel(weights=(1, 2, 4, 8, 16 * 0.98))
    dnl = dnl_inl(light.output_current("anodic", CODES)).dnl
    assert dnl[15] == pytest.approx(0.68 / (30.68 / 31) - 1, abs=1e-9)
    assert dnl[15] == pytest.approx(-0.3129, abs=1e-4)
    assert np.argmax(np.abs(dnl)) == 15


def test_swapped_bits_are_seen_at_codes_one_and_two():
    swapped = channel(weights=(2, 1, 4, 8, 16))
    current = swapped.output_current("cathodic", CODES)
    assert current[1] == pytest.approx(2 * LSB)
    assert current[2] == pytest.approx(LSB)
    assert dnl_inl(current).dnl[1] == pytest.approx(-2.0)
    match = agreement(swapped, {phase: CODES * LSB for phase in PHASES})
    assert match.error_lsb == pytest.approx(1.0)
    errors = match.errors_lsb["cathodic"]
    assert errors[1] == pytest.approx(1.0) and errors[2] == pytest.approx(-1.0)
    assert errors[3] == pytest.approx(0.0, abs=1e-9)


def test_infinite_rout_loses_nothing():
    ideal = driver(rout=np.inf)
    assert ideal.rout(np.array([1e-6]))[0] == np.inf
    assert ideal.output(np.array([24e-6]))[0] == pytest.approx(96e-6)


def test_finite_rout_loses_its_share_into_the_load():
    leaky = driver(rout=1e6)
    share = 1 / (1 + RLOAD / 1e6)
    assert leaky.output(np.array([24e-6]))[0] == pytest.approx(96e-6 * share)
    assert leaky.output(np.array([24e-6]))[0] < 96e-6 * (1 - 0.009)


def test_gain_of_each_phase_stays_apart():
    uneven = channel(gains=(4.0, 4.4))
    assert uneven.output_current("anodic", CODES)[31] == pytest.approx(31 * LSB)
    assert uneven.output_current("cathodic", CODES)[31] == pytest.approx(31 * LSB * 1.1)


def test_bit_current_follows_the_summing_node():
    # a bit whose current rises with the total, as a unit does when the node rises
    rising = Curve([0.0, TOP], [16 * DAC_LSB, 16 * DAC_LSB * 1.1], "bit 4")
    bits = [flat(2 ** k * DAC_LSB) for k in range(4)] + [rising]
    model = Channel(flat(0.0), bits, {phase: driver() for phase in PHASES})
    total = model.dac_current(np.array([16, 31]))
    assert total[0] == pytest.approx(16 * DAC_LSB * (1 + 0.1 * total[0] / TOP), rel=1e-9)
    assert total[1] > 31 * DAC_LSB


def test_current_outside_the_measured_range_is_refused():
    with pytest.raises(ValueError, match="outside"):
        flat(1e-6)(np.array([2 * TOP]))


# load loss

def leaky(anodic_rout, cathodic_rout):
    bits = [flat(2 ** k * DAC_LSB, f"bit {k}") for k in range(BITS)]
    return Channel(flat(0.0, "code 0"), bits,
                   {"anodic": driver(rout=anodic_rout), "cathodic": driver(rout=cathodic_rout)})


def loaded_by(rout):
    return CODES * LSB / (1 + RLOAD / rout)


def test_model_load_loss_against_a_known_output_resistance():
    # model at 2 and 1 MOhm, transistors at 2 MOhm and 0.5 MOhm
    held = {phase: CODES * LSB for phase in PHASES}
    loaded = {"anodic": loaded_by(2e6), "cathodic": loaded_by(0.5e6)}
    loss = load_loss(leaky(2e6, 1e6), held, loaded)
    expected = CODES * (RLOAD / (1e6 + RLOAD) - RLOAD / (0.5e6 + RLOAD))
    assert np.allclose(loss.errors_lsb["anodic"], 0.0, atol=1e-9)
    assert np.allclose(loss.errors_lsb["cathodic"], expected, rtol=1e-9, atol=1e-12)
    assert loss.error_lsb == pytest.approx(0.29735, abs=1e-4)
    assert loss.phase == "cathodic" and loss.code == 31
    assert loss.measured_lsb == pytest.approx(31 * RLOAD / (0.5e6 + RLOAD), rel=1e-9)
    assert loss.measured_lsb == pytest.approx(0.60068, abs=1e-4)
    assert np.allclose(loss.losses_lsb["anodic"], CODES * RLOAD / (2e6 + RLOAD), rtol=1e-9)


def test_matching_load_loss_leaves_no_error():
    held = {phase: CODES * LSB for phase in PHASES}
    loaded = {"anodic": loaded_by(3e6), "cathodic": loaded_by(1.4e6)}
    loss = load_loss(leaky(3e6, 1.4e6), held, loaded)
    assert loss.error_lsb < 1e-9
    assert loss.measured_lsb == pytest.approx(31 * RLOAD / (1.4e6 + RLOAD), rel=1e-9)


def test_model_without_output_resistance_misses_the_whole_loss():
    held = {phase: CODES * LSB for phase in PHASES}
    loaded = {"anodic": loaded_by(2.2e6), "cathodic": loaded_by(1.4e6)}
    loss = load_loss(channel(), held, loaded)
    assert loss.error_lsb == pytest.approx(loss.measured_lsb, rel=1e-12)
    assert loss.error_lsb == pytest.approx(0.2173, abs=1e-4)
    assert loss.errors_lsb["cathodic"][31] < 0


@pytest.mark.parametrize("anodic, cathodic, phase, code, largest", [
    ({5: 0.2, 20: 0.1}, {10: 0.15}, "anodic", 5, 0.2),
    ({5: 0.1, 20: 0.2}, {10: 0.15}, "anodic", 20, 0.2),
    ({5: 0.1, 20: 0.05}, {3: 0.12, 10: 0.15}, "cathodic", 10, 0.15),
    ({5: 0.1}, {10: 0.15, 25: 0.12}, "cathodic", 10, 0.15),
    ({5: 0.1}, {10: 0.12, 25: -0.18}, "cathodic", 25, 0.18),
])
def test_worst_load_error_is_found_in_either_phase(anodic, cathodic, phase, code, largest):
    held = {name: CODES * LSB for name in PHASES}
    loaded = {name: CODES * LSB for name in PHASES}
    for name, losses in (("anodic", anodic), ("cathodic", cathodic)):
        for where, value in losses.items():
            loaded[name][where] -= value * LSB
    loss = load_loss(channel(), held, loaded)
    assert (loss.phase, loss.code) == (phase, code)
    assert loss.error_lsb == pytest.approx(largest, abs=1e-9)
    assert loss.measured_lsb == pytest.approx(largest, abs=1e-9)


def test_load_loss_without_a_phase_is_refused():
    held = {"anodic": CODES * LSB}
    loaded = {phase: CODES * LSB for phase in PHASES}
    with pytest.raises(ValueError, match="no held cathodic"):
        load_loss(channel(), held, loaded)


def test_load_loss_of_the_wrong_size_is_refused():
    held = {phase: CODES * LSB for phase in PHASES}
    loaded = {"anodic": CODES * LSB, "cathodic": CODES[:31] * LSB}
    with pytest.raises(ValueError, match="expected 32 loaded cathodic"):
        load_loss(channel(), held, loaded)


def test_load_loss_with_a_value_not_finite_is_refused():
    held = {phase: CODES * LSB for phase in PHASES}
    held["anodic"] = np.where(CODES == 7, np.nan, held["anodic"])
    with pytest.raises(ValueError, match="not finite"):
        load_loss(channel(), held, dict(held))


def test_held_sweep_reads_back_from_its_file(tmp_path):
    path = tmp_path / "model_hold.dat"
    model_bench.write_table(path, {"code": CODES, "anodic": CODES * LSB,
                                   "cathodic": -CODES * LSB})
    held = model_bench.sweep(read_wrdata(path), "model_hold.dat")
    assert np.allclose(held["cathodic"], CODES * LSB, rtol=1e-9)


def test_garbled_held_sweep_is_refused(tmp_path):
    path = tmp_path / "model_hold.dat"
    model_bench.write_table(path, {"code": CODES, "anodic": CODES * LSB,
                                   "cathodic": -CODES * LSB})
    lines = path.read_text().splitlines()
    lines[12] = lines[12].rsplit(" ", 1)[0] + " -3.1e-05x"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(DataError, match="line 13 holds a value that is not a number"):
        read_wrdata(path)


def test_held_sweep_without_its_cathodic_column_is_refused():
    table = {"code": np.arange(32.0), "anodic": np.zeros(32)}
    with pytest.raises(DataError, match="model_hold.dat: no column cathodic"):
        model_bench.sweep(table, "model_hold.dat")


def test_held_sweep_with_a_repeated_code_is_refused():
    code = np.arange(32.0)
    code[31] = 30
    table = {"code": code, "anodic": np.zeros(32), "cathodic": np.zeros(32)}
    with pytest.raises(DataError, match="once each"):
        model_bench.sweep(table, "model_hold.dat")


# mismatch draws

def test_draws_with_no_spread_keep_every_draw_ideal():
    none = Mismatch([0.0] * BITS, [0.0] * BITS, 0.0, 0.0, 0.0)
    estimate = dnl_yield(channel(), draw(none, 50))
    assert estimate.share == 1.0
    assert estimate.worst_lsb < 1e-9


def test_draws_repeat_with_the_seed_and_spread_with_the_sigma():
    small = Mismatch([0.005] * BITS, [0.005] * BITS, 0.005, 0.002, 0.002)
    large = Mismatch([0.05] * BITS, [0.05] * BITS, 0.05, 0.002, 0.002)
    first = dnl_yield(channel(), draw(small, 400))
    again = dnl_yield(channel(), draw(small, 400))
    wide = dnl_yield(channel(), draw(large, 400))
    assert first.share == again.share and first.median_lsb == again.median_lsb
    assert first.share == 1.0
    assert wide.share < 0.9
    assert wide.median_lsb > 5 * first.median_lsb


def test_pmos_errors_are_common_to_both_phases():
    # the cathodic phase runs through the same PMOS outputs, so PMOS spread alone moves both alike
    pmos_only = Mismatch([0.0] * BITS, [0.0] * BITS, 0.0, 0.02, 0.0)
    errors = draw(pmos_only, 2000).gain_errors
    assert np.std(errors["anodic"]) == pytest.approx(0.02 * np.sqrt(1.25), rel=0.05)
    assert np.allclose(errors["cathodic"], errors["anodic"])


def test_nmos_errors_move_the_cathodic_phase_alone():
    # four diodes against four outputs: the phase ratio spreads by sigma over the square root of 2
    nmos_only = Mismatch([0.0] * BITS, [0.0] * BITS, 0.0, 0.0, 0.02)
    errors = draw(nmos_only, 20000).gain_errors
    assert np.all(errors["anodic"] == 0)
    assert np.std(errors["cathodic"]) == pytest.approx(0.02 / np.sqrt(2), rel=0.03)


def test_negative_sigma_is_refused():
    with pytest.raises(ValueError):
        Mismatch([0.01] * BITS, [0.01] * BITS, -0.01, 0.0, 0.0)


# block output

def bits_table(steps=6, points=4):
    step, extra = np.meshgrid(np.arange(steps), np.linspace(0, 20e-6, points), indexing="ij")
    own = np.where(step == 0, 0.0, 2.0 ** (step - 1) * DAC_LSB)
    return {"step": step.ravel().astype(float), "extra": extra.ravel(),
            "dac_current": (own + extra).ravel()}


def test_bit_curves_give_each_bit_its_own_current():
    offset, bits = model_bench.bit_curves(bits_table())
    assert offset(np.array([5e-6]))[0] == pytest.approx(0.0, abs=1e-15)
    for k, curve in enumerate(bits):
        assert curve(np.array([curve.low + 1e-6]))[0] == pytest.approx(2 ** k * DAC_LSB)


def test_bit_run_with_a_step_missing_is_refused():
    table = bits_table()
    keep = table["step"] != 3
    with pytest.raises(DataError, match="whole grid|steps"):
        model_bench.bit_curves({name: column[keep] for name, column in table.items()})


def test_bit_run_cut_off_is_refused():
    table = bits_table()
    with pytest.raises(DataError, match="grid"):
        model_bench.bit_curves({name: column[:-1] for name, column in table.items()})


def test_bit_run_without_its_column_is_refused():
    table = bits_table()
    del table["dac_current"]
    with pytest.raises(DataError, match="no column dac_current"):
        model_bench.bit_curves(table)


def test_sweep_with_a_missing_code_is_refused():
    table = {"code": np.arange(31.0), "anodic": np.zeros(31), "cathodic": np.zeros(31)}
    with pytest.raises(DataError, match="codes 0 to 31"):
        model_bench.sweep(table)


def test_sweep_turns_the_cathodic_current_positive():
    table = {"code": np.arange(32.0)[::-1], "anodic": np.arange(32.0)[::-1] * LSB,
             "cathodic": -np.arange(32.0)[::-1] * LSB}
    measured = model_bench.sweep(table)
    assert np.allclose(measured["cathodic"], CODES * LSB)
    assert np.allclose(measured["anodic"], CODES * LSB)


def test_mismatch_without_spread_is_refused():
    table = {name: np.full(100, 1e-6) for name in model_bench.MISMATCH_GROUPS}
    with pytest.raises(DataError, match="no spread"):
        model_bench.mismatch(table)


def test_mismatch_gives_relative_sigma():
    spread = np.random.default_rng(1).normal(1.0, 0.01, 100)
    table = {name: 2e-6 * spread for name in model_bench.MISMATCH_GROUPS}
    sigmas = model_bench.mismatch(table)
    assert sigmas.array == pytest.approx(np.std(spread, ddof=1) / np.mean(spread))
    assert sigmas.unit[0] == pytest.approx(0.01, rel=0.2)


def test_mismatch_with_too_few_devices_is_refused():
    table = {name: np.linspace(1, 2, 5) for name in model_bench.MISMATCH_GROUPS}
    with pytest.raises(DataError, match="at least"):
        model_bench.mismatch(table)


def test_garbled_block_output_is_refused():
    with pytest.raises(DataError, match="not a number"):
        read_wrdata(CASES / "model_bits_garbled.dat")


def test_truncated_block_output_is_refused():
    with pytest.raises(DataError, match="values"):
        read_wrdata(CASES / "model_bits_truncated.dat")


def test_failed_simulation_log_is_refused(tmp_path):
    with pytest.raises(DataError, match="line 2"):
        model_bench.check_log("Circuit: model\nError: no such vector xdac.sum\n",
                              tmp_path / "run.log")


def test_written_table_reads_back(tmp_path):
    path = tmp_path / "model_transfer.dat"
    model_bench.write_table(path, {"code": CODES, "anodic_model": CODES * LSB})
    table = read_wrdata(path)
    assert np.array_equal(table["code"], CODES)
    assert np.allclose(table["anodic_model"], CODES * LSB, rtol=1e-9)
