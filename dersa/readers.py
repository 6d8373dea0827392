from __future__ import annotations

import math
from pathlib import Path

import numpy as np


class DataError(ValueError):
    """A simulation output file is missing or cannot be read."""


def read_wrdata(path) -> dict[str, np.ndarray]:
    """Columns of a file written by ngspice wrdata, by name.

    The file must come from wrdata with wr_singlescale and wr_vecnames set: a
    header row of vector names, then one row per point whose first column is
    the scale (time, or the sweep variable).
    """
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise DataError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise DataError(f"{path}: cannot be read ({error})") from None

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1)
             if line.strip()]
    if not lines:
        raise DataError(f"{path}: empty file")

    header_line, names = lines[0]
    if any(_is_number(name) for name in names):
        raise DataError(f"{path}: line {header_line} is not a header of vector names "
                        "(set wr_vecnames before wrdata)")
    if len(set(names)) != len(names):
        raise DataError(f"{path}: repeated column name in the header")
    if len(lines) == 1:
        raise DataError(f"{path}: header but no data rows")

    rows = []
    for number, cells in lines[1:]:
        if len(cells) != len(names):
            raise DataError(f"{path}: line {number} has {len(cells)} values, the header "
                            f"names {len(names)}")
        try:
            row = [float(cell) for cell in cells]
        except ValueError:
            raise DataError(f"{path}: line {number} holds a value that is not a number")
        if not all(math.isfinite(value) for value in row):
            raise DataError(f"{path}: line {number} holds a value that is not finite")
        rows.append(row)

    table = np.array(rows)
    return {name: table[:, column].copy() for column, name in enumerate(names)}


def _is_number(text: str) -> bool:
    try:
        float(text)
    except ValueError:
        return False
    return True
