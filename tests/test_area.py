import subprocess
import sys
from pathlib import Path

import pytest

from dersa.area import gate_areas
from dersa.readers import DataError

ROOT = Path(__file__).parent.parent

NETLIST = """* two cells, one with a continued line and a repeated device
.subckt other A B
XM1 A B A A sky130_fd_pr__nfet_g5v0d10v5 L=10 W=10 nf=1
.ends
.subckt driver A B C
*.PININFO A:B B:B C:B
XMP[1] A B C C sky130_fd_pr__pfet_g5v0d10v5 L=1.6 W=44 nf=4 ad=6.38
+ as=9.57 mult=1 m=1
XMP[0] A B C C sky130_fd_pr__pfet_g5v0d10v5 L=1.6 W=44 nf=4 mult=1 m=1
XMN A B 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 m=3
C1 A 0 1p
.ends
"""


def test_areas_of_one_cell_only():
    areas = gate_areas(NETLIST, "driver")
    assert areas == pytest.approx({"XMP[1]": 70.4, "XMP[0]": 70.4, "XMN": 3.0})


def test_whole_width_is_not_scaled_by_fingers():
    one = gate_areas(NETLIST.replace("nf=4", "nf=1"), "driver")
    assert sum(one.values()) == pytest.approx(143.8)


@pytest.mark.parametrize("text, cell", [
    (NETLIST, "missing"),
    (NETLIST.replace("W=44 nf=4 mult=1 m=1", "nf=4 mult=1 m=1"), "driver"),
    (NETLIST.replace("L=1.6 W=44 nf=4 mult", "L=1.6 W=4x4 nf=4 mult"), "driver"),
    (NETLIST.replace("W=2 L=0.5 m=3", "W=2 L=0 m=3"), "driver"),
    (NETLIST.replace("XMP[0]", "XMP[1]"), "driver"),
    ("+ W=1 L=1\n", "driver"),
    (".subckt driver A\nC1 A 0 1p\n.ends\n", "driver"),
])
def test_bad_netlist_fails(text, cell):
    with pytest.raises(DataError):
        gate_areas(text, cell)


def test_command_prints_the_sum(tmp_path):
    netlist = tmp_path / "driver.spice"
    netlist.write_text(NETLIST)
    result = subprocess.run([sys.executable, "-m", "dersa.area", str(netlist), "driver"],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 0, result.stderr
    assert "gate_area_um2 = 143.8" in result.stdout
    assert "devices = 3" in result.stdout


def test_command_fails_on_a_missing_file(tmp_path):
    result = subprocess.run([sys.executable, "-m", "dersa.area", str(tmp_path / "none.spice"),
                             "driver"], capture_output=True, text=True, cwd=ROOT)
    assert result.returncode != 0
    assert "gate_area_um2" not in result.stdout
