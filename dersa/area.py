"""Gate area of one subcircuit of a SPICE netlist, summed over its kit MOS devices.

W is the whole width of a device over all its fingers, so a device's gate is W times L,
times its mult and m.
"""

from __future__ import annotations

import argparse
import re
import sys
from pathlib import Path

from .readers import DataError

KIT_MOS = re.compile(r"^sky130_fd_pr__[np]fet_\w+$", re.IGNORECASE)
PARAMETER = re.compile(r"(\w+)\s*=\s*(\S+)")


def logical_lines(text: str) -> list[str]:
    """Netlist lines with their '+' continuations joined and comments dropped."""
    lines: list[str] = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise DataError("a continuation line comes before any line")
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    return lines


def _number(text: str, device: str, name: str) -> float:
    try:
        value = float(text)
    except ValueError:
        raise DataError(f"{device}: {name}={text} is not a number") from None
    if value <= 0:
        raise DataError(f"{device}: {name}={text} must be positive")
    return value


def gate_areas(text: str, cell: str) -> dict[str, float]:
    """Gate area in um2 of each kit MOS device of subcircuit cell, by instance name."""
    areas: dict[str, float] = {}
    inside = found = False
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            found = found or inside
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside or keyword[0] != "x":
            continue
        positional = [word for word in words[1:] if "=" not in word]
        model = positional[-1] if positional else ""
        if not KIT_MOS.match(model):
            continue
        parameters = {key.lower(): value for key, value in PARAMETER.findall(line)}
        missing = [key for key in ("w", "l") if key not in parameters]
        if missing:
            raise DataError(f"{words[0]}: no {' or '.join(missing)}")
        area = (_number(parameters["w"], words[0], "W") * _number(parameters["l"], words[0], "L")
                * _number(parameters.get("mult", "1"), words[0], "mult")
                * _number(parameters.get("m", "1"), words[0], "m"))
        if words[0] in areas:
            raise DataError(f"{words[0]}: named twice in {cell}")
        areas[words[0]] = area
    if not found:
        raise DataError(f"no subcircuit {cell}")
    if not areas:
        raise DataError(f"subcircuit {cell} holds no kit MOS device")
    return areas


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m dersa.area")
    parser.add_argument("netlist", type=Path)
    parser.add_argument("cell")
    options = parser.parse_args(argv)
    try:
        try:
            text = options.netlist.read_text()
        except OSError as error:
            raise DataError(f"{options.netlist}: cannot be read ({error})") from None
        areas = gate_areas(text, options.cell)
    except DataError as error:
        print(f"dersa.area: {error}", file=sys.stderr)
        return 1
    print(f"devices = {len(areas)}")
    print(f"gate_area_um2 = {sum(areas.values()):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
