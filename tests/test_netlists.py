from collections import Counter
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
NETLISTS = ROOT / "build" / "xschem"


def devices(cell):
    path = NETLISTS / f"{cell}.spice"
    if not path.is_file():
        pytest.fail(f"{path} is missing: run make netlists first")
    text = path.read_text().replace("\n+", " ")
    rows = [line.split() for line in text.splitlines() if line.startswith("X")]
    if not rows:
        pytest.fail(f"{path} holds no device")
    return rows


def parameter(row, name):
    for field in row[6:]:
        key, _, value = field.partition("=")
        if key == name:
            return value
    return None


@pytest.mark.parametrize("cell", ["bias_reference", "multibias_array", "channel_dac",
                                  "output_driver", "level_shifter", "short_switch"])
def test_every_device_is_its_own_instance(cell):
    rows = devices(cell)
    names = [row[0] for row in rows]
    assert len(names) == len(set(names))
    assert all(parameter(row, "m") in (None, "1") for row in rows)


def test_array_branches_hold_binary_unit_counts():
    rows = devices("multibias_array")
    units = Counter(row[1] for row in rows if row[5] == "sky130_fd_pr__pfet_01v8" and row[2] == "IARR")
    cascodes = Counter(row[3] for row in rows if row[5] == "sky130_fd_pr__pfet_01v8" and row[2] == "PC")
    expected = {"tap_in": 32, "tap_4": 16, "tap_3": 8, "tap_2": 4, "tap_1": 2, "tap_0": 1}
    assert units == expected
    assert cascodes == expected


def test_array_diodes_return_to_the_quiet_ground():
    rows = devices("multibias_array")
    diodes = [row for row in rows if row[5] == "sky130_fd_pr__nfet_01v8" and row[1] == row[2] != "VSS"]
    assert sorted(row[1] for row in diodes) == ["VB0", "VB1", "VB2", "VB3", "VB4"]
    assert {row[3] for row in diodes} == {"VSSA"}


def test_channel_units_return_to_the_quiet_ground():
    rows = devices("channel_dac")
    units = [row for row in rows if row[1] == "SUM"]
    assert len(units) == 5
    assert {row[3] for row in units} == {"VSSA"}


def test_reference_stacks_are_eight_wide():
    rows = devices("bias_reference")
    drains = Counter(row[1] for row in rows if parameter(row, "W") == "32")
    assert drains["IREF"] == 8
    assert drains["IARR"] == 8
