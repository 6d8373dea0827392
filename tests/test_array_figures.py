import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
FIGURES = ["loss_pc", "loss_per_start_pc", "early_loss_pc", "vb0_dip_mv", "vb1_dip_mv",
           "vb2_dip_mv", "vb3_dip_mv", "vb4_dip_mv", "least_dip_mv", "cathodic_pc",
           "cathodic_ua", "vssa_mv"]


def control_block():
    text = (ROOT / "benches" / "array.inc").read_text()
    match = re.search(r"^\.control$.*?^\.endc$", text, re.M | re.S)
    assert match, "benches/array.inc holds no control block"
    return match.group(0)


def run(tmp_path, parameters=None, drop=None):
    """The bench's own control block on the stand-in circuit, with parameters set after it."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on the path")
    circuit = (CASES / "array_stand_in.cir").read_text()
    if drop:
        circuit = "\n".join(line for line in circuit.splitlines() if not line.startswith(drop))
    overrides = "".join(f".param {name}={value}\n" for name, value in (parameters or {}).items())
    deck = tmp_path / "run.sp"
    deck.write_text(f"array figures\n{circuit}\n{overrides}{control_block()}\n.end\n")
    result = subprocess.run([ngspice, "-b", str(deck)], capture_output=True, text=True,
                            cwd=tmp_path, timeout=120)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        if name.strip() in FIGURES:
            figures[name.strip()] = float(value.split()[0])
    return figures, result.stdout + result.stderr


def test_known_step_gives_its_charge(tmp_path):
    figures, log = run(tmp_path)
    assert set(figures) == set(FIGURES), log
    assert figures["loss_pc"] == pytest.approx(19, abs=0.05)
    assert figures["early_loss_pc"] == pytest.approx(19, abs=0.05)
    assert figures["loss_per_start_pc"] == pytest.approx(19 / 6, abs=0.01)
    assert figures["cathodic_pc"] == pytest.approx(1900, abs=1)
    assert figures["cathodic_ua"] == pytest.approx(95, abs=0.01)
    assert figures["vssa_mv"] == pytest.approx(0.5, abs=1e-6)


def test_long_phase_splits_early_from_whole(tmp_path):
    figures, log = run(tmp_path, {"phase": "100u"})
    assert figures["loss_pc"] == pytest.approx(99, abs=0.1), log
    assert figures["early_loss_pc"] == pytest.approx(19, abs=0.05)


def test_raised_current_reads_as_negative_loss(tmp_path):
    figures, log = run(tmp_path, {"step": "-1u"})
    assert figures["loss_pc"] == pytest.approx(-19, abs=0.05), log


def test_each_line_dip_is_its_own(tmp_path):
    figures, log = run(tmp_path)
    dips = [figures[f"vb{line}_dip_mv"] for line in range(5)]
    assert dips == pytest.approx([2, 3, 1, 4, 5], abs=1e-3), log
    assert figures["least_dip_mv"] == pytest.approx(1, abs=1e-3)


@pytest.mark.parametrize("dips, least", [((1, 2, 3, 4, 5), 1), ((5, 4, 3, 2, 1), 1),
                                         ((3, 0.2, 4, 5, 6), 0.2)])
def test_least_dip_in_any_order(tmp_path, dips, least):
    figures, log = run(tmp_path, {f"dip{line}": f"{dip}m" for line, dip in enumerate(dips)})
    assert figures["least_dip_mv"] == pytest.approx(least, abs=1e-3), log


def test_count_above_the_held_starters_prints_no_figure(tmp_path):
    figures, log = run(tmp_path, {"starts": 9})
    assert "loss_pc" not in figures
    assert "least_dip_mv" not in figures
    assert "fewer starting channels" in log


def test_missing_line_prints_no_figure(tmp_path):
    figures, log = run(tmp_path, drop="Vvb3")
    assert "least_dip_mv" not in figures
    assert "loss_pc" not in figures
