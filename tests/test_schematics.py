import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


@pytest.mark.parametrize("cell", ["multibias_array", "bias_reference"])
def test_generated_schematic_is_current(cell, tmp_path):
    target = tmp_path / f"{cell}.sch"
    subprocess.run([sys.executable, "-B", str(ROOT / "xschem" / f"{cell}.py"), str(target)],
                   check=True, cwd=ROOT / "xschem")
    assert target.read_text() == (ROOT / "xschem" / f"{cell}.sch").read_text()
