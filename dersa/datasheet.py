"""The datasheet, written from one finished CI run.

python3 -m dersa.datasheet --run CLONE writes doc/datasheet.md and its plots from
CLONE/build/signoff after `.ci/run` has finished there. CLONE must be a clean
checkout, because every figure names its commit.
"""

from __future__ import annotations

import argparse
import re
import sys
from pathlib import Path

import numpy as np

from .area import gate_areas
from .flow import RCX_RULES
from .measure import FINAL_SHARE, LSB, dnl_inl
from .post import parse_codes
from .readers import DataError
from .sources import Configuration, commit_of

CORNERS = ("tt", "slow_cold", "fast_hot")
CORNER_TEXT = {
    "tt": "tt, 27 C, VDD 1.8 V, VDDH 3.3 V",
    "slow_cold": "ss, 0 C, VDD 1.62 V, VDDH 3.0 V",
    "fast_hot": "ff, 70 C, VDD 1.98 V, VDDH 3.6 V",
}
KIT = "sky130_"
PHASES = ("cathodic", "anodic")
PLOT_WIDTH = 6.4
PLOT_HEIGHT = 3.2
PLOT_DPI = 90
PLOT_LIMIT = 100_000
VMID_CHANNELS = 128
VDD_RANGE = (1.62, 1.98)


def corner_of(where: str) -> str:
    for corner in CORNERS:
        if where == corner or where.startswith(corner + " ") or where.startswith(corner + ","):
            return corner
    raise DataError(f"no corner in {where!r}")


def number(value: float, digits: int = 3) -> str:
    if value == 0:
        return "0"
    magnitude = abs(value)
    if magnitude >= 10 ** digits:
        return f"{value:,.0f}"
    decimals = max(0, digits - 1 - int(np.floor(np.log10(magnitude))))
    return f"{value:.{decimals}f}"


class Run:
    """The sign-off configurations of one CI run of a clean checkout, and its channel column."""

    def __init__(self, root: Path):
        self.root = Path(root)
        self.commit = commit_of(self.root)
        folder = self.root / "build" / "signoff"
        self.dersa = Configuration(folder / "dersa")
        self.array = Configuration(folder / "multibias_array")
        self.tile = Configuration(folder / "channel_dac")
        self.driver = Configuration(folder / "output_driver")
        self.switch = Configuration(folder / "short_switch")
        self.shifter = Configuration(folder / "level_shifter")
        self.column = column_sizes(self.root / "build" / "layout" / "channel_column.log")
        self.pending = self._pending()

    def schematic(self, cell: str) -> str:
        """A cell's schematic netlist as xschem wrote it in the run, also for a drawn cell."""
        path = self.root / "build" / "xschem" / f"{cell}.spice"
        try:
            return path.read_text()
        except FileNotFoundError:
            raise DataError(f"{path}: no such file") from None

    def configurations(self) -> list[Configuration]:
        return [self.dersa, self.array, self.tile, self.driver, self.switch, self.shifter]

    def _pending(self) -> list[tuple[str, str]]:
        path = self.root / "signoff" / "pending"
        try:
            lines = path.read_text().splitlines()
        except FileNotFoundError:
            raise DataError(f"{path}: no such file") from None
        rows = []
        for line in lines:
            if not line.strip() or line.startswith("#"):
                continue
            key, _, reason = line.strip().partition(" ")
            rows.append((key, reason.strip()))
        return rows

    def by_corner(self, configuration: Configuration, row: str) -> dict[str, list[float]]:
        values: dict[str, list[float]] = {}
        for value in configuration.values(row):
            values.setdefault(corner_of(value.where), []).append(value.value)
        return values

    def source(self, configuration: Configuration, row: str) -> str:
        """Which cells a row's bench simulates as drawn and which as schematics."""
        definition = read_rows(self.root, configuration.name)[row]
        bench = definition["figure"].partition(".")[0]
        cells = [configuration.cells(folder.path) for folder in configuration.runs(bench)]
        return source_text(cells, read_library(self.root, configuration.name),
                           f"{configuration.name} bench {bench}")


COLUMN_LINE = re.compile(r"^column: ([0-9.]+) um by ([0-9.]+) um, ([0-9.]+) um2, pitch ([0-9.]+) um$")
LEAF_LINE = re.compile(r"^leaf (\w+): ([0-9.]+) um by ([0-9.]+) um, ([0-9.]+) um2$")


def column_sizes(log: Path) -> dict[str, tuple[float, float]]:
    """Width and height of the channel column and of each leaf, from the column script's log."""
    try:
        lines = log.read_text().splitlines()
    except FileNotFoundError:
        raise DataError(f"{log}: no such file; run make column first") from None
    sizes = {}
    for line in lines:
        if match := COLUMN_LINE.match(line):
            sizes["column"] = (float(match[1]), float(match[2]))
        elif match := LEAF_LINE.match(line):
            sizes[match[1]] = (float(match[2]), float(match[3]))
    for line in ("channel_column", "channel_column_pair"):
        if f"drc errors in {line}: 0" not in lines:
            raise DataError(f"{log}: no clean DRC count of {line}")
    missing = [name for name in ("column", *COLUMN_LEAVES) if name not in sizes]
    if missing:
        raise DataError(f"{log}: no size of {', '.join(missing)}")
    return sizes


def source_text(runs: list[dict[str, str]], library: list[str], bench: str) -> str:
    """"drawn: ...; schematic: ..." for the library cells that every run of a bench simulates.

    "the rest" stands for every library cell that is not drawn, when the bench
    simulates the whole library. Kit cells are left out.
    """
    if not runs:
        raise DataError(f"{bench}: no run")
    first = runs[0]
    if any(cells != first for cells in runs[1:]):
        raise DataError(f"{bench}: its runs simulate different cells")
    unknown = sorted(cell for cell in first if cell not in library and not cell.startswith(KIT))
    if unknown:
        raise DataError(f"{bench}: {', '.join(unknown)} is neither a library nor a kit cell")
    for cell, kind in first.items():
        if kind not in ("extracted", "schematic"):
            raise DataError(f"{bench}: {cell} is simulated as {kind!r}")
    drawn = [cell for cell in library if first.get(cell) == "extracted"]
    schematic = [cell for cell in library if first.get(cell) == "schematic"]
    if not drawn and not schematic:
        raise DataError(f"{bench}: simulates no cell of the library")
    parts = []
    if drawn:
        parts.append("drawn: " + ", ".join(drawn))
    if schematic:
        whole = len(drawn) + len(schematic) == len(library)
        parts.append("schematic: " + ("the rest" if whole and drawn else ", ".join(schematic)))
    return "; ".join(parts)


class Plots:
    """Small PNG plots beside the datasheet, each checked against the size limit."""

    def __init__(self, folder: Path, prefix: str):
        import matplotlib

        matplotlib.use("Agg")
        import matplotlib.pyplot as pyplot

        self.pyplot = pyplot
        self.folder = Path(folder)
        self.prefix = prefix
        self.written: list[Path] = []

    def figure(self, rows: int = 1, columns: int = 1, height: float = PLOT_HEIGHT):
        return self.pyplot.subplots(rows, columns, figsize=(PLOT_WIDTH, height),
                                    squeeze=False)

    def save(self, figure, name: str) -> str:
        path = self.folder / f"{self.prefix}{name}.png"
        figure.tight_layout()
        figure.savefig(path, dpi=PLOT_DPI, metadata={"Software": None})
        self.pyplot.close(figure)
        size = path.stat().st_size
        if size > PLOT_LIMIT:
            raise DataError(f"{path}: {size} bytes, over the {PLOT_LIMIT} byte limit")
        self.written.append(path)
        return path.name


class Datasheet:
    def __init__(self, run: Run, plots: Plots):
        self.run = run
        self.plots = plots
        self.parts: list[str] = []

    def add(self, text: str = ""):
        self.parts.append(text)

    def table(self, header: list[str], rows: list[list[str]]):
        self.add("| " + " | ".join(header) + " |")
        self.add("|" + "---|" * len(header))
        for row in rows:
            self.add("| " + " | ".join(row) + " |")
        self.add()

    def text(self) -> str:
        return "\n".join(self.parts).rstrip() + "\n"


def read_configuration(root: Path, configuration: str) -> list[dict]:
    """A configuration's TOML document, followed by each file that it includes."""
    import tomllib

    documents = []
    path = root / "signoff" / f"{configuration}.toml"
    seen = set()
    while path is not None:
        if path in seen:
            raise DataError(f"{path}: included twice")
        seen.add(path)
        try:
            document = tomllib.loads(path.read_text())
        except FileNotFoundError:
            raise DataError(f"{path}: no such file") from None
        except tomllib.TOMLDecodeError as error:
            raise DataError(f"{path}: {error}") from None
        documents.append(document)
        include = document.get("include")
        path = root / include if include else None
    return documents


def read_rows(root: Path, configuration: str) -> dict[str, dict]:
    """The [[spec]] rows of a configuration and of the files it includes."""
    rows: dict[str, dict] = {}
    for document in read_configuration(root, configuration):
        for row in document.get("spec", []):
            rows[row["name"]] = row
    return rows


def read_bench(root: Path, configuration: str, name: str) -> dict:
    for document in read_configuration(root, configuration):
        for bench in document.get("bench", []):
            if bench.get("name") == name:
                return bench
    raise DataError(f"{configuration}: no bench {name}")


def read_library(root: Path, configuration: str) -> list[str]:
    """The cells of a configuration's library, in its own order."""
    cells = read_configuration(root, configuration)[0].get("library", {}).get("cells")
    if not cells:
        raise DataError(f"{configuration}: the library names no cell")
    return list(cells)


def limit_text(row: dict) -> str:
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if "max" in row:
        return f"at most {row['max']:g}{unit}"
    if "min" in row:
        return f"at least {row['min']:g}{unit}"
    raise DataError(f"row {row['name']} has no limit")


def spread_text(values: list[float], row: dict, digits: int = 3) -> str:
    """One value, or the mean, sigma and worst of a row's samples at one corner."""
    if len(values) == 1:
        return number(values[0], digits)
    array = np.asarray(values)
    if "max" in row and "min" not in row:
        worst = array.max()
    elif "min" in row and "max" not in row:
        worst = array.min()
    else:
        return f"{number(array.min(), digits)} to {number(array.max(), digits)}"
    return (f"{number(array.mean(), digits)} ± {number(array.std(ddof=1), 2)}, "
            f"worst {number(worst, digits)}")


def listed(items) -> str:
    words = [str(item) for item in items]
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


def worst_of(values: list[float], row: dict) -> float:
    """The value of a one-sided row that lies nearest its limit or beyond it."""
    if not values:
        raise DataError(f"row {row['name']} has no value")
    if "max" in row and "min" not in row:
        return max(values)
    if "min" in row and "max" not in row:
        return min(values)
    raise DataError(f"row {row['name']} has no one-sided limit, so no worst")


BLOCK_DIAGRAM = """\
```
 IREF 25 uA
     |
 +---v------------+ IARR, PC +-----------------+
 | bias_reference |--------->| multibias_array |
 +---+-----+----+-+          +--------+--------+
     |VCD  |VPC |VNC                  | VB0..VB4        shared lines, to every channel
 ====|=====|====|=====================|=================================================
     |     |    |                     |                  one channel
     |     |    |              +------v------+
     +-----|----|------------->| channel_dac |<--------- B[4:0]
           |    |              +------+------+
           |    |                     | IDAC (sink, 0 to 24.2 uA)
           |    |             +-------v-------+
           +----+------------>| output_driver |--- ELEC ---+--- 9.88 kOhm --- VMID
                              +---^-------^---+            |
                        CATH_H    |       | ANOD_H  +------+-------+
                                  |       |         | short_switch |--- VMID
                            +-----+-------+--+      +------^-------+
 CATH, ANOD, SHORT -------->| level_shifter x3|-------------+ SHORT_H
                            +-----------------+
```"""

PINS = [
    ["VDD", "supply", f"{VDD_RANGE[0]} to {VDD_RANGE[1]} V", "core supply"],
    ["VDDH", "supply", "3.0 to 3.6 V", "driver supply"],
    ["VSS", "supply", "0 V", "ground of the driver, level shifters and shorting switch"],
    ["VSSA", "supply", "0 V", "quiet return of the channel units and the generator diodes"],
    ["IREF", "input", "about 0.8 V", "25 uA reference, sourced from VDD"],
    ["VMID", "input", "VDDH/2", "return electrode"],
    ["ELEC", "output", "0.45 V to VDDH - 0.45 V", "electrode"],
    ["B0 to B4", "input", "core logic", "code, gated by the sequencer"],
    ["CATH, ANOD, SHORT", "input", "core logic", "phase enables, at most one high"],
    ["VB0 to VB4, VCD, VPC, VNC", "output", "bias", "shared lines to the further channels"],
]


def header(sheet: Datasheet):
    run = sheet.run
    sheet.add("# DERSA datasheet")
    sheet.add()
    sheet.add(f"Written by `make datasheet` (the module `dersa.datasheet`) from the CI run of "
              f"`.ci/run` on a clean clone of commit {run.commit}. Every figure below comes "
              f"from that run unless its line names another. Change the generator, never "
              f"this file.")
    sheet.add()
    sheet.add("DERSA is a 5-bit biphasic current-stimulator DAC in SKY130 for the electrodes "
              "of a cortical visual prosthesis. It drives 3.125 uA steps up to 96.875 uA into "
              "each electrode in both phases. A multibias generator, shared by every channel "
              "of an array, turns a 25 uA reference into five gate voltages (VB0 to VB4) at "
              "which five equal nfet_01v8 units carry 0.78125, 1.5625, 3.125, 6.25 and "
              "12.5 uA. Each channel holds those five units with their gate switches, one "
              "cascode and a capacitor on their summing node, an output driver that sources "
              "four times the DAC current in the "
              "anodic phase and sinks it in the cathodic phase, three level shifters and a "
              "shorting switch. A pulse sequencer orders the "
              "cathodic, interphase, anodic and short phases. There is no trim, so every "
              "figure is untrimmed.")
    sheet.add()
    sheet.add(BLOCK_DIAGRAM)
    sheet.add()
    verdicts = ", ".join(f"{configuration.name} {configuration.verdict}"
                         for configuration in run.configurations())
    sheet.add(f"Sign-off verdicts of that run: {verdicts}. Items still open are listed under "
              f"Open items.")
    sheet.add()


DRIVER_PATHS = [
    ["PMOS outputs, 4 x IDAC", "to ELEC", "to the NMOS diodes", "to the NMOS diodes"],
    ["NMOS outputs, 4 x IDAC", "none (their diodes carry nothing)", "from ELEC", "from VDDH"],
    ["current from VDDH", "5 x IDAC", "5 x IDAC", "9 x IDAC"],
    ["current returned on VSS", "none", "8 x IDAC", "8 x IDAC"],
]


def driver(sheet: Datasheet):
    run = sheet.run
    areas = gate_areas(run.schematic("output_driver"), "output_driver")
    sheet.add("## Output driver")
    sheet.add()
    sheet.add("The output driver takes IDAC, the channel DAC's sink current, into a cascoded "
              "PMOS input unit. Four PMOS output units copy it 1:4 and run whenever the bits "
              "are on. A pair of steering cascodes sends their current to ELEC in the anodic "
              "phase and, in every other phase, through a level-drop PMOS into four cascoded "
              "NMOS diode units, which four NMOS output units mirror 4:4. A second steering "
              "pair takes the NMOS outputs' current from ELEC in the cathodic phase, and from "
              "VDDH through dump cascodes in every other phase, so their drains never leave "
              "their level. The gain from IDAC is 4 in both phases. Both phases pass through "
              "the same PMOS output units, whose mismatch therefore moves full scale but not "
              "the anodic-to-cathodic ratio.")
    sheet.add()
    sheet.table(["path", "anodic", "cathodic", "SETUP and interphase"], DRIVER_PATHS)
    sheet.add("SETUP and the interphase draw 9 x IDAC from VDDH, against 5 x IDAC in either "
              "phase, because the NMOS outputs dump their current there. The cathodic phase "
              "returns 8 x IDAC on VSS and the anodic phase almost none. Each steering pair "
              "switches make-before-break, so no output unit leaves saturation at a phase "
              "edge. The driver needs no control beyond the CATH and ANOD enables and their "
              "level shifters.")
    sheet.add()
    drawn = run.driver.figure("output_driver.area_um2")
    sheet.add(f"The driver holds {len(areas)} devices and {sum(areas.values()):,.0f} um2 of "
              f"gate, and its drawn cell takes {drawn:,.0f} um2 (see Layout).")
    sheet.add()


def vmid_text(rows: dict[str, dict]) -> tuple[float, str]:
    """The most electrode current a channel may carry, and VMID's rating for an example array."""
    per_channel = max(rows["fullscale_anodic"]["max"], rows["fullscale_cathodic"]["max"])
    total = per_channel * VMID_CHANNELS / 1000
    return per_channel, (f"{VMID_CHANNELS} channels active at once need about "
                         f"{total:.1f} mA")


def pins(sheet: Datasheet):
    rows = read_rows(sheet.run.root, "dersa")
    per_channel, _ = vmid_text(rows)
    table = [[pin, direction, level,
              f"{function}, sources and sinks up to {per_channel:g} uA for each active "
              f"channel" if pin == "VMID" else function]
             for pin, direction, level, function in PINS]
    sheet.add("## Pins")
    sheet.add()
    sheet.table(["pin", "direction", "level", "function"], table)
    sheet.add("The shared lines are brought out because one generator serves every channel. "
              "In the benches each carries the gates of 1023 further channels and 2 pF of "
              "line (estimated).")
    sheet.add()


def conditions(sheet: Datasheet):
    sheet.add("## Operating conditions")
    sheet.add()
    sheet.table(["condition", "value"], [
        ["core supply VDD", f"{VDD_RANGE[0]} to {VDD_RANGE[1]} V"],
        ["driver supply VDDH", "3.0 to 3.6 V"],
        ["temperature", "0 to 70 C"],
        ["reference IREF", "25 uA"],
        ["load", "9.88 kOhm to VMID = VDDH/2, 2 pF of pad"],
        ["sequencer clock", "1 MHz"],
    ])
    sheet.add("Every figure is given at the three corners below. Mismatch figures use the "
              "kit's statistical models with the sign-off tool's fixed seeds.")
    sheet.add()
    sheet.table(["corner", "process, temperature, supplies"],
                [[corner, CORNER_TEXT[corner]] for corner in CORNERS])


def pulse(sheet: Datasheet):
    run = sheet.run
    rows = read_rows(run.root, "dersa")
    sheet.add("## Biphasic pulse")
    sheet.add()
    sheet.add("The whole circuit runs with the pulse sequencer co-simulated (Icarus through "
              "ngspice's d_cosim), its outputs reaching the analog cells through the kit's "
              "sky130_fd_sc_hd__buf_2. The pulse is code 21 with widths of 10, 5, 10 and "
              "10 cycles at 1 MHz (cathodic, interphase, anodic, short). The charge error is "
              "each phase's charge against code times 3.125 uA times its width, and the "
              "imbalance is anodic minus cathodic charge.")
    sheet.add()
    table = []
    excess = []
    for corner in CORNERS:
        folder = run.dersa.run("pulse", corner)
        printed = run.dersa.printed(folder, "cathodic_error_pct", "anodic_error_pct",
                                    "imbalance_pc", "cathodic_peak_ua", "cathodic_settled_ua",
                                    "anodic_peak_ua", "anodic_settled_ua")
        table.append([corner, number(printed["cathodic_error_pct"]),
                      number(printed["anodic_error_pct"]), number(printed["imbalance_pc"]),
                      f"{number(printed['cathodic_settled_ua'])} "
                      f"({number(printed['cathodic_peak_ua'])})",
                      f"{number(printed['anodic_settled_ua'])} "
                      f"({number(printed['anodic_peak_ua'])})"])
        excess += [printed[f"{phase}_peak_ua"] / printed[f"{phase}_settled_ua"] - 1
                   for phase in PHASES]
    sheet.table(["corner", "cathodic charge error, %", "anodic charge error, %",
                 "imbalance, pC", "cathodic current, uA (turn-on peak)",
                 "anodic current, uA (turn-on peak)"], table)
    sheet.add(f"The specification's limit on the worse charge error is "
              f"{limit_text(rows['function'])} at every corner. No turn-on peak stands more "
              f"than {number(max(excess) * 100, 2)}% above the settled current (section "
              f"Turn-on).")
    sheet.add()

    folder = run.dersa.run("pulse", "tt")
    time, current, cathodic, anodic, short = run.dersa.table(
        folder, "pulse.dat", "time", "i_elec", "cath", "anod", "short")
    figure, axes = sheet.plots.figure(2, 1, height=4.0)
    top, bottom = axes[0][0], axes[1][0]
    top.plot(time * 1e6, current * 1e6, color="black", linewidth=1)
    top.set_ylabel("ELEC current, uA")
    top.grid(True, linewidth=0.3)
    for offset, (name, level) in enumerate((("CATH", cathodic), ("ANOD", anodic),
                                            ("SHORT", short))):
        bottom.plot(time * 1e6, level / max(level.max(), 1e-3) + 1.5 * offset, linewidth=1,
                    label=name)
    bottom.set_yticks([0.5, 2.0, 3.5], ["CATH", "ANOD", "SHORT"])
    bottom.set_xlabel("time, us")
    for axis in (top, bottom):
        axis.set_xlim(time[0] * 1e6, time[-1] * 1e6)
    name = sheet.plots.save(figure, "pulse")
    sheet.add(f"![Co-simulated pulse at tt, code 21](datasheet/{name})")
    sheet.add()
    sheet.add("Electrode current of the co-simulated pulse at tt, with the phase enables at "
              "the cell inputs. Cathodic current is negative.")
    sheet.add()


def post_option(bench: dict, option: str) -> str:
    """The value of one option of a bench's post command."""
    match = re.search(rf"(?:^|\s){re.escape(option)}[ =](\S+)", bench.get("post", ""))
    if not match:
        raise DataError(f"bench {bench.get('name')}: its post command gives no {option}")
    return match.group(1)


def delivered_rows(configuration: Configuration, codes: list[int]) -> list[list[str]]:
    """Delivered value of each code in each phase at every corner."""
    names = [f"code{code}_{phase}_delivered" for code in codes for phase in PHASES]
    printed = {corner: configuration.printed(configuration.run("delivered_code", corner),
                                             "code_misses", *names)
               for corner in CORNERS}
    table = []
    for code in codes:
        for phase in PHASES:
            table.append([str(code), phase, *[number(printed[corner]
                                                     [f"code{code}_{phase}_delivered"], 4)
                                              for corner in CORNERS]])
    table.append(["misses", "both", *[str(int(printed[corner]["code_misses"]))
                                      for corner in CORNERS]])
    return table


def delivered(sheet: Datasheet):
    run = sheet.run
    rows = read_rows(run.root, "dersa")
    bench = read_bench(run.root, "dersa", "delivered_code")
    codes = parse_codes(post_option(bench, "--codes"))
    scale = parse_codes(post_option(bench, "--scale"))
    table = delivered_rows(run.dersa, codes)
    sheet.add("## Delivered code")
    sheet.add()
    sheet.add(f"The code path from the co-simulated sequencer to the electrode is checked on "
              f"three pulses with 5 us phases at codes {listed(codes)} "
              f"({run.source(run.dersa, 'delivered_code')}). The code given to the sequencer "
              f"changes halfway through each of the first two cathodic phases, so a sequencer "
              f"that did not hold its sampled code would show it. The delivered code of a "
              f"pulse in a phase is {sum(scale)} times its charge over the sum of the charges "
              f"of the pulses at codes {listed(scale)} in that phase, so the "
              f"channel's gain error cancels. A miss is a delivered code that rounds to other "
              f"than the code given, and the limit of the project's row delivered_code is "
              f"{limit_text(rows['delivered_code'])} misses at every corner.")
    sheet.add()
    sheet.table(["code given", "phase", *[f"delivered, {corner}" for corner in CORNERS]],
                table)


TURN_ON_FIGURES = ("peak_ratio", *[f"{phase}_{figure}" for phase in PHASES
                                   for figure in ("peak_ua", "settled_ua", "extra_pc")])


def turn_on_runs(configuration: Configuration, codes: list[int]) -> dict[tuple[str, int], Path]:
    """The turn_on run folder of every corner and code, each present exactly once."""
    runs: dict[tuple[str, int], Path] = {}
    for swept in configuration.runs_at("turn_on", "code"):
        if swept.corner not in CORNERS:
            raise DataError(f"{swept.path}: corner {swept.corner} is not one of the datasheet's")
        if swept.value != int(swept.value):
            raise DataError(f"{swept.path}: code {swept.value:g} is not a whole number")
        runs[(swept.corner, int(swept.value))] = swept.path
    missing = [f"{corner} code {code}" for code in codes for corner in CORNERS
               if (corner, code) not in runs]
    if missing:
        raise DataError(f"{configuration.name}: bench turn_on has no run at "
                        f"{', '.join(missing)}")
    return runs


def turn_on_rows(configuration: Configuration, codes: list[int]) -> list[list[str]]:
    runs = turn_on_runs(configuration, codes)
    table = []
    for code in codes:
        for corner in CORNERS:
            printed = configuration.printed(runs[(corner, code)], *TURN_ON_FIGURES)
            line = [str(code), corner]
            for phase in PHASES:
                line += [number(printed[f"{phase}_peak_ua"], 4),
                         number(printed[f"{phase}_settled_ua"], 4),
                         f"{printed[f'{phase}_extra_pc']:.2f}"]
            line.append(number(printed["peak_ratio"], 5))
            table.append(line)
    return table


def turn_on(sheet: Datasheet):
    run = sheet.run
    rows = read_rows(run.root, "dersa")
    definition = rows["turn_on_peak"]
    codes = [int(code) for code in definition["at"]["code"]]
    table = turn_on_rows(run.dersa, codes)
    worst = worst_of([value.value for value in run.dersa.values("turn_on_peak")], definition)
    sheet.add("## Turn-on")
    sheet.add()
    sheet.add(f"The whole circuit runs one pulse with 5 us phases at each of codes "
              f"{listed(codes)} at every corner, with the pulse sequencer co-simulated "
              f"({run.source(run.dersa, 'turn_on_peak')}). The peak is the largest electrode "
              f"current of a phase in its own direction, the settled current the mean over "
              f"the last {FINAL_SHARE:.0%} of the phase enable, and the extra charge the "
              f"phase's charge less the settled current times the enable's length. "
              f"The limit of the project's row turn_on_peak on the worse phase's peak over its "
              f"settled current is {limit_text(definition)} at every code and corner, and the largest in the "
              f"run is {number(worst, 5)}.")
    sheet.add()
    sheet.table(["code", "corner", "cathodic peak, uA", "cathodic settled, uA",
                 "cathodic extra charge, pC", "anodic peak, uA", "anodic settled, uA",
                 "anodic extra charge, pC", "peak over settled, worse phase"], table)
    sheet.add("The steered driver keeps its output units in saturation while their phase is "
              "off, so none of them leaves triode at the edge and hands charge to its mirror "
              "gate, and the phases turn on without a peak (design note \"Output driver "
              "topology\"). The extra charge is negative because the load and pad take some "
              "tens of nanoseconds to follow the step.")
    sheet.add()

    runs = turn_on_runs(run.dersa, codes)
    reverse = 0.0
    figure, axes = sheet.plots.figure(1, 2)
    for axis, phase in zip(axes[0], PHASES):
        for code in codes:
            folder = runs[("tt", code)]
            settled = run.dersa.printed(folder, f"{phase}_settled_ua")[f"{phase}_settled_ua"]
            time, current, enable = run.dersa.table(folder, "turn_on.dat", "time", "i_elec",
                                                    phase[:4])
            rise = time[np.argmax(enable > enable.max() / 2)]
            keep = (time >= rise - 0.05e-6) & (time <= rise + 0.25e-6)
            direction = -1 if phase == "cathodic" else 1
            reverse = max(reverse, float(np.max(-direction * current[keep])))
            axis.plot((time[keep] - rise) * 1e9, direction * current[keep] * 1e6 / settled,
                      linewidth=1, label=f"code {code}")
        axis.axhline(1.0, color="gray", linewidth=0.6, linestyle="--")
        axis.set_title(f"{phase} turn-on", fontsize=9)
        axis.set_xlabel("time from enable, ns")
        axis.grid(True, linewidth=0.3)
    axes[0][0].set_ylabel("current over settled")
    axes[0][0].legend(fontsize=7)
    name = sheet.plots.save(figure, "turn_on")
    sheet.add(f"![Turn-on at tt, codes {listed(codes)}](datasheet/{name})")
    sheet.add()
    sheet.add(f"Electrode current over its settled current at each phase's turn-on at tt, "
              f"from the 50% point of the enable at the cell input. At each edge the current "
              f"first moves the other way for a few nanoseconds, by up to "
              f"{number(reverse * 1e6, 2)} uA.")
    sheet.add()


def settling(sheet: Datasheet):
    run = sheet.run
    rows = read_rows(run.root, "dersa")
    folder = run.dersa.run("settle", "slow_cold")
    printed = run.dersa.printed(folder, "cath_ns", "anod_ns", "time_ns")
    sheet.add("## Settling")
    sheet.add()
    sheet.add(f"The bits step from 0 to 31 on the same edge as a phase enable, so the drawn "
              f"cells move during the measured step. Settling runs from the 50% point of the "
              f"enable to the last time the current leaves a 1 LSB band around its final "
              f"value. At slow_cold the cathodic step settles in "
              f"{number(printed['cath_ns'])} ns and the anodic step in "
              f"{number(printed['anod_ns'])} ns ({run.source(run.dersa, 'settling')}), "
              f"against the specification's {limit_text(rows['settling'])}.")
    sheet.add()
    time, current, cathodic, anodic = run.dersa.table(folder, "settle.dat", "time", "i_elec",
                                                      "cath", "anod")
    figure, axes = sheet.plots.figure(1, 2)
    for axis, level, title in ((axes[0][0], cathodic, "cathodic step"),
                               (axes[0][1], anodic, "anodic step")):
        rise = time[np.argmax(level > level.max() / 2)]
        keep = (time >= rise - 0.2e-6) & (time <= rise + 1.5e-6)
        final = current[keep][-1]
        axis.plot((time[keep] - rise) * 1e9, current[keep] * 1e6, color="black",
                  linewidth=1)
        for edge in (-1, 1):
            axis.axhline((final + edge * LSB) * 1e6, color="gray", linewidth=0.6,
                         linestyle="--")
        axis.set_title(title, fontsize=9)
        axis.set_xlabel("time from enable, ns")
        axis.grid(True, linewidth=0.3)
    axes[0][0].set_ylabel("ELEC current, uA")
    name = sheet.plots.save(figure, "settling")
    sheet.add(f"![Full-scale step at slow_cold](datasheet/{name})")
    sheet.add()
    sheet.add("Full-scale steps at slow_cold, with the 1 LSB band around the final current "
              "dashed.")
    sheet.add()


def charge_balance(sheet: Datasheet):
    run = sheet.run
    rows = read_rows(run.root, "dersa")
    values = run.by_corner(run.dersa, "charge_balance")
    sheet.add("## Charge balance")
    sheet.add()
    sheet.add(f"A full-scale pulse with 20 us phases and 5 us of interphase is integrated at "
              f"the electrode over each phase, edges included, before the short. The "
              f"imbalance is the magnitude of anodic minus cathodic charge, against the "
              f"specification's {limit_text(rows['charge_balance'])} at every corner with "
              f"mismatch ({run.source(run.dersa, 'charge_balance')}). A phase carries "
              f"about 1,940 pC, so the limit is 4.85% of it.")
    sheet.add()
    table = []
    for corner in CORNERS:
        if corner not in values:
            raise DataError(f"charge_balance has no value at {corner}")
        samples = np.asarray(values[corner])
        table.append([corner, str(samples.size), number(samples.mean()),
                      number(samples.std(ddof=1), 2), number(samples.max())])
    sheet.table(["corner", "samples", "mean, pC", "sigma, pC", "worst, pC"], table)

    figure, axes = sheet.plots.figure()
    axis = axes[0][0]
    for position, corner in enumerate(CORNERS):
        samples = np.asarray(values[corner])
        spread = np.linspace(-0.15, 0.15, samples.size)
        axis.plot(position + spread, samples, "o", markersize=3, color="black")
    axis.axhline(rows["charge_balance"]["max"], color="gray", linestyle="--", linewidth=0.8)
    axis.set_xticks(range(len(CORNERS)), CORNERS)
    axis.set_ylabel("imbalance, pC")
    axis.set_ylim(0, rows["charge_balance"]["max"] * 1.1)
    axis.grid(True, axis="y", linewidth=0.3)
    name = sheet.plots.save(figure, "charge")
    sheet.add(f"![Charge imbalance of every sample](datasheet/{name})")
    sheet.add()
    sheet.add("Imbalance of every mismatch sample at each corner, with the limit dashed.")
    sheet.add()


def power(sheet: Datasheet):
    run = sheet.run
    rows = read_rows(run.root, "dersa")
    folder = run.dersa.run("power", "tt")
    printed = run.dersa.printed(folder, "cathodic_w", "anodic_w", "total_uw")
    idle = run.dersa.printed(run.dersa.run("idle", "fast_hot"), "core_a", "driver_a",
                             "channel_na")
    sheet.add("## Power and idle current")
    sheet.add()
    sheet.add("Power is drawn from both supplies by the generator and one channel at code 31, "
              "with the reference source hung from VDD. Idle current is one channel's own "
              "supply current after 20 us of idle, taken from a transient.")
    sheet.add()
    sheet.table(["figure", "corner", "value", "limit"], [
        ["power, cathodic phase", "tt", f"{number(printed['cathodic_w'] * 1e6)} uW", ""],
        ["power, anodic phase", "tt", f"{number(printed['anodic_w'] * 1e6)} uW",
         limit_text(rows["power"])],
        ["idle channel, VDD", "fast_hot", f"{number(idle['core_a'] * 1e9)} nA", ""],
        ["idle channel, VDDH", "fast_hot", f"{number(idle['driver_a'] * 1e9)} nA", ""],
        ["idle channel, both supplies", "fast_hot", f"{number(idle['channel_na'])} nA",
         f"{limit_text(rows['idle_current'])} (stretch)"],
    ])
    sheet.add("SETUP and the interphase draw more than either phase, because the driver then "
              "takes 9 x IDAC from VDDH against 5 x IDAC, and their power is not given here.")
    sheet.add()
    sheet.add("In an array the generator's share is paid once, and every idle channel adds "
              "only its leakage.")
    sheet.add()


def layout(sheet: Datasheet):
    run = sheet.run
    sheet.add("## Layout")
    sheet.add()
    table = []
    for configuration, cell in ((run.array, "multibias_array"), (run.tile, "channel_dac"),
                                (run.driver, "output_driver"), (run.switch, "short_switch"),
                                (run.shifter, "level_shifter")):
        area = configuration.figure(f"{cell}.area_um2")
        wiring = configuration.figure(f"{cell}.wiring_fF")
        table.append([cell, f"{area:,.0f} um2", f"{number(wiring)} fF", configuration.verdict,
                      f"![{cell}]({cell}.png)"])
    width, height = run.column["column"]
    table.append(["channel column", f"{width * height:,.0f} um2", "",
                  "placed from the leaves, Magic DRC of the joins",
                  "![channel column](channel_column.png)"])
    flow = run.dersa.printed(single_run(run.dersa, "flow"), "die_area_um2", "cells")
    table.append(["pulse_sequencer", f"{flow['die_area_um2']:,.0f} um2",
                  "", "routed by the OpenROAD flow", "![pulse_sequencer](pulse_sequencer.png)"])
    sheet.table(["cell", "area", "extracted wiring capacitance", "sign-off", "picture"], table)
    sheet.add("Every analog cell except the generator's bias_reference is drawn by a Magic Tcl "
              "script, passes Magic's and the kit's KLayout DRC, matches its schematic in "
              "netgen and is simulated as its extraction in every whole-circuit row. Each has "
              "a sign-off configuration of its own, and a sign-off of OPEN means that every "
              "failing row is listed under Open items. The sequencer is placed and routed by "
              "the stock OpenROAD flow on sky130hd.")
    sheet.add()
    sheet.add(f"The leaves of one channel abut as a column {width:.2f} um wide and "
              f"{height:.2f} um high, with no routing between them: the channel_dac tile at the "
              f"south, where the bits enter, the output_driver on its IDAC, and a control strip "
              f"of three level_shifter and the short_switch, each a quarter of the pitch wide, "
              f"on the driver's phase inputs and ELEC. The phase enables enter the strip from "
              f"the north and ELEC leaves it there towards the pad. The rails and shared lines "
              f"of each leaf run across its whole width, so columns abut east to west as the "
              f"array row. The column is placed for its picture, its bounding box and the DRC "
              f"of its joins, and is not a signed-off cell.")
    sheet.add()


# blocks of one channel column and their count in it
COLUMN_LEAVES = ["channel_dac", "output_driver", "short_switch", "level_shifter"]
COLUMN_COUNTS = {"channel_dac": 1, "output_driver": 1, "short_switch": 1, "level_shifter": 3}

# array design's site: the tile grown to its budget and a per-channel logic cell
ARRAY_TILE_UM2 = 950
LOGIC_CELL_UM2 = 300


def site_rows(areas: dict[str, float], column: float,
              sequencer: float) -> tuple[list[list[str]], float]:
    """Area of each block of one channel site, and the site's area today."""
    if column <= 0 or sequencer <= 0:
        raise DataError("a drawn or routed area is not positive")
    for cell in COLUMN_LEAVES:
        if areas.get(cell, 0) <= 0:
            raise DataError(f"no drawn area of {cell}")
    leaves = sum(COLUMN_COUNTS[cell] * areas[cell] for cell in COLUMN_LEAVES)
    if column < leaves - 1:
        raise DataError(f"the column's {column:.0f} um2 is less than its leaves' {leaves:.0f} um2")
    table = []
    for cell in COLUMN_LEAVES:
        count = COLUMN_COUNTS[cell]
        area = f"{areas[cell]:,.0f}" if count == 1 else \
            f"{count * areas[cell]:,.0f} ({areas[cell]:,.0f} each)"
        table.append([cell, str(count), area, "drawn cell"])
    table.append(["channel column", "1", f"{column:,.0f}",
                  f"bounding box of the leaves as placed, {column - leaves:,.0f} um2 of it "
                  f"outside every leaf"])
    table.append(["pulse_sequencer", "1", f"{sequencer:,.0f}",
                  "routed die, one per channel today"])
    return table, column + sequencer


def budget_rows(areas: dict[str, float], column: float) -> list[list[str]]:
    """The site's budgets beside the drawn figures."""
    strip = areas["short_switch"] + 3 * areas["level_shifter"]
    site = column - areas["channel_dac"] + ARRAY_TILE_UM2 + LOGIC_CELL_UM2
    rows = [
        ["channel column: the channel_dac tile, output_driver, short_switch and three "
         "level_shifter at one pitch, well spacings included", 3000, column, "drawn"],
        ["output_driver, drawn with its guard rings", 2000, areas["output_driver"], "drawn"],
        ["short_switch and three level_shifter, drawn", 400, strip, "drawn"],
        [f"site after the array design: the column with the channel_dac tile grown to "
         f"{ARRAY_TILE_UM2} um2, and a per-channel logic cell of about {LOGIC_CELL_UM2} um2",
         3800, site, "estimate from the drawn column"],
    ]
    return [[part, f"at most {budget:,} um2", f"{figure:,.0f} um2 ({kind})",
             "within" if figure <= budget else "over"]
            for part, budget, figure, kind in rows]


def site_area(sheet: Datasheet):
    run = sheet.run
    configurations = {"channel_dac": run.tile, "output_driver": run.driver,
                      "short_switch": run.switch, "level_shifter": run.shifter}
    areas = {cell: configuration.figure(f"{cell}.area_um2")
             for cell, configuration in configurations.items()}
    width, height = run.column["column"]
    column = width * height
    sequencer = run.dersa.printed(single_run(run.dersa, "flow"),
                                  "die_area_um2")["die_area_um2"]
    table, site = site_rows(areas, column, sequencer)
    sheet.add("## Channel site area")
    sheet.add()
    sheet.add("A channel site holds one channel column and, today, its own pulse sequencer. "
              "Every block of the column is drawn, and its area is that of its sign-off. The "
              "column's area is the bounding box of the leaves as they abut.")
    sheet.add()
    sheet.table(["block", "in a site", "area, um2", "what the area is"], table)
    sheet.add(f"A site takes {site:,.0f} um2 today, of which the column is {column:,.0f} um2 "
              f"and the routed sequencer {sequencer:,.0f} um2. Pads and ESD lie outside the "
              f"site.")
    sheet.add()
    sheet.add("The site is planned against the budgets below.")
    sheet.add()
    sheet.table(["part of the site", "budget", "today", "against the budget"],
                budget_rows(areas, column))
    sheet.add(f"The site budget holds a per-channel logic cell of about {LOGIC_CELL_UM2} um2, "
              f"not a routed sequencer in every channel, which alone takes {sequencer:,.0f} um2 "
              f"today. The replicated channel of Multibias DAC Stimulator (abstract), its DAC and "
              f"output amplifier in a 0.35 um process, takes 29 um by 83.2 um, 2,246 um2.")
    sheet.add()


def open_items(sheet: Datasheet):
    sheet.add("## Open items")
    sheet.add()
    if not sheet.run.pending:
        sheet.add("Nothing is open.")
        sheet.add()
        return
    sheet.add("These items of `signoff/pending` were open at the datasheet's run. Keys with "
              "colons are judged by the sign-off tool, the others are the project's own.")
    sheet.add()
    sheet.table(["item", "state"], [[f"`{key}`", reason] for key, reason in sheet.run.pending])


SEQUENCER_PORTS = [
    ["clk", "in", "1", "1 MHz, so every width is in microseconds"],
    ["rst_n", "in", "1", "asynchronous power-on reset, active low; outputs as in IDLE"],
    ["start", "in", "1", "request for one pulse, sampled on the clock"],
    ["abort", "in", "1", "ends the pulse with balanced charge, sampled on the clock"],
    ["code", "in", "5", "amplitude, sampled at the start"],
    ["cathodic_width, interphase_width, anodic_width, short_width", "in", "8 each",
     "cycles, sampled at the start"],
    ["bits", "out", "5", "code from SETUP to the end of ANODIC, else 0"],
    ["cathodic, anodic, short", "out", "1 each", "phase enables, never two at once"],
    ["busy", "out", "1", "high from the start to the end of the short phase"],
    ["refused", "out", "1", "one-cycle pulse when a start is refused"],
]


def single_run(configuration: Configuration, bench: str):
    runs = configuration.runs(bench)
    if len(runs) != 1:
        raise DataError(f"{configuration.name}: bench {bench} has {len(runs)} runs, "
                        f"expected one")
    return runs[0].path


def sdc_conditions(text: str) -> dict:
    """Clock, port budgets, input driver, output load and derates of an SDC file."""
    variables = {}
    for line in text.splitlines():
        match = re.match(r"^\s*set (\w+) (.+?)\s*$", line)
        if match:
            variables[match.group(1)] = match.group(2)

    def value(token: str, depth: int = 0) -> float:
        if depth > 5:
            raise DataError(f"constraint value {token!r} refers to itself")
        if token.startswith("$"):
            if token[1:] not in variables:
                raise DataError(f"constraint variable {token} is never set")
            return value(variables[token[1:]], depth + 1)
        product = re.fullmatch(r"\[expr \{(\S+) \* (\S+)\}\]", token)
        if product:
            return value(product.group(1), depth + 1) * value(product.group(2), depth + 1)
        try:
            return float(token)
        except ValueError:
            raise DataError(f"constraint value {token!r} is not a number") from None

    def lines(command: str) -> list[str]:
        found = [line for line in text.splitlines() if line.split()[:1] == [command]]
        if not found:
            raise DataError(f"the constraints hold no {command}")
        return found

    def option(line: str, name: str) -> str:
        match = re.search(rf"\s{re.escape(name)} (\[[^\]]*\]|\S+)", line)
        if not match:
            raise DataError(f"constraint line {line.strip()!r} gives no {name}")
        return match.group(1)

    def delays(command: str) -> tuple[float, float, bool]:
        found = lines(command)
        maximum = [value(option(line, "-max")) for line in found if " -max " in line]
        minimum = [value(option(line, "-min")) for line in found if " -min " in line]
        if len(maximum) != 1 or len(minimum) != 1:
            raise DataError(f"the constraints need one {command} -max and one -min")
        return maximum[0], minimum[0], all("-reference_pin" in line for line in found)

    derates = {}
    for line in lines("set_timing_derate"):
        match = re.search(r"-(early|late) (\S+) -(cell|net)_delay", line)
        if not match:
            raise DataError(f"constraint line {line.strip()!r} is not read")
        derates[(match.group(1), match.group(3))] = value(match.group(2))
    for edge in ("early", "late"):
        cell, net = derates.get((edge, "cell")), derates.get((edge, "net"))
        if cell is None or cell != net:
            raise DataError(f"the {edge} derate is not set alike on cells and nets")
    clock = lines("create_clock")[0]
    uncertainty = lines("set_clock_uncertainty")[0].split()
    load = lines("set_load")[0].split()
    if len(uncertainty) < 2 or len(load) < 2:
        raise DataError("set_clock_uncertainty or set_load gives no value")
    return {
        "clock": option(clock, "-name"),
        "period_ns": value(option(clock, "-period")),
        "uncertainty_ns": value(uncertainty[1]),
        "input": delays("set_input_delay"),
        "output": delays("set_output_delay"),
        "driver": option(lines("set_driving_cell")[0], "-lib_cell"),
        # the kit's Liberty files count capacitance in pF
        "load_ff": value(load[1]) * 1000,
        "early": derates[("early", "cell")],
        "late": derates[("late", "cell")],
    }


def flow_libraries(text: str) -> dict[str, str]:
    """The Liberty file of each flow corner in a flow configuration, by its name."""
    libraries = {}
    for corner in RCX_RULES:
        match = re.search(rf"^export {corner.upper()}_LIB_FILES = \S*?(\w+)\.lib\s*$", text,
                          re.MULTILINE)
        if not match:
            raise DataError(f"the flow configuration gives no single {corner} Liberty file")
        libraries[corner] = match.group(1)
    return libraries


def library_corner(name: str) -> tuple[str, float, float]:
    """Process, temperature in C and supply in V of a kit Liberty name."""
    match = re.search(r"__([a-z]+)_(n?)(\d+)C_(\d+)v(\d+)$", name)
    if not match:
        raise DataError(f"Liberty {name} names no process, temperature and supply")
    process, negative, degrees, volts, hundredths = match.groups()
    temperature = -float(degrees) if negative else float(degrees)
    return process, temperature, float(f"{volts}.{hundredths}")


def extraction_rule(corner: str) -> str:
    match = re.search(r"\.(max|min|nom)\.", RCX_RULES[corner])
    if not match:
        raise DataError(f"the {corner} extraction rules name no max, min or nom")
    return match.group(1)


def timing_conditions(root: Path) -> tuple[dict, dict[str, str]]:
    paths = [root / "flow" / "constraint.sdc", root / "flow" / "config.mk"]
    texts = []
    for path in paths:
        try:
            texts.append(path.read_text())
        except FileNotFoundError:
            raise DataError(f"{path}: no such file") from None
    return sdc_conditions(texts[0]), flow_libraries(texts[1])


def sequencer(sheet: Datasheet):
    run = sheet.run
    rows = read_rows(run.root, "dersa")
    logic = run.dersa.printed(single_run(run.dersa, "logic"), "failures", "reset_unknowns",
                              "lint_warnings", "checks")
    flow = run.dersa.printed(single_run(run.dersa, "flow"), "violations", "setup_slack_ns",
                             "hold_slack_ns", "setup_slack_slow_ns", "setup_slack_fast_ns",
                             "hold_slack_slow_ns", "hold_slack_fast_ns", "die_width_um",
                             "die_height_um", "cells")
    sheet.add("## Pulse sequencer")
    sheet.add()
    sheet.add("The sequencer (`rtl/pulse_sequencer.sv`) runs at 1 MHz. A start runs SETUP "
              "(4 cycles, bits driven, short open), CATHODIC, INTERPHASE, ANODIC and SHORT for "
              "their programmed widths, then IDLE, where the electrode stays shorted and the "
              "bits are 0. A zero interphase or short width skips that phase.")
    sheet.add()
    sheet.table(["port", "direction", "width", "function"], SEQUENCER_PORTS)
    sheet.add("A start is refused when the cathodic and anodic widths differ or either is "
              "zero, because one cycle at full scale (96.9 pC) exceeds the charge-balance "
              "limit, and when it arrives while busy. An abort after n cycles of CATHODIC "
              "moves to ANODIC for exactly n cycles, then SHORT. An abort in INTERPHASE "
              "starts ANODIC at once, one in SETUP returns to IDLE, and one in ANODIC or SHORT "
              "changes nothing. rst_n is for power-on only.")
    sheet.add()
    sheet.add(f"The self-checking testbench, with Verilator's lint, made "
              f"{int(logic['checks']):,} checks and gave {int(logic['failures'])} failures "
              f"({int(logic['lint_warnings'])} lint warnings among them) and "
              f"{int(logic['reset_unknowns'])} unknown output bits after reset (RTL in "
              f"Icarus; limits {limit_text(rows['logic_bench'])} and "
              f"{limit_text(rows['logic_reset'])}). The lint waives only Verilator's warning "
              f"that the port names abort and short are C++ words.")
    sheet.add()
    constraints, libraries = timing_conditions(run.root)
    corners = {corner: library_corner(name) for corner, name in libraries.items()}

    def budget(delays: tuple[float, float, bool], origin: str) -> str:
        maximum, minimum, _ = delays
        return f"at most {maximum:g} ns and at least {minimum:g} ns {origin}"

    reference = constraints["input"][2] and constraints["output"][2]
    sheet.add(f"The stock OpenROAD flow on sky130hd places and routes the sequencer in "
              f"{number(flow['die_width_um'])} um by {number(flow['die_height_um'])} um with "
              f"{int(flow['cells'])} cells, fill and taps excluded. It is timed under these "
              f"conditions:")
    sheet.add()
    sheet.table(["condition", "value"], [
        ["clock", f"{constraints['clock']}, {constraints['period_ns']:g} ns, "
                  f"uncertainty {constraints['uncertainty_ns']:g} ns"],
        ["input delay", budget(constraints["input"],
                               "from the clock at a register of the block" if reference
                               else "from the clock")],
        ["output delay", budget(constraints["output"],
                                "from the same pin" if reference else "from the clock")],
        ["input driver", constraints["driver"]],
        ["output load", f"{constraints['load_ff']:g} fF"],
        ["derate", f"{constraints['early']:g} early and {constraints['late']:g} late, on "
                   f"cells and nets"],
        *[[f"{corner} corner", f"{libraries[corner]}, {extraction_rule(corner)} RC "
                               f"extraction"] for corner in libraries],
    ])
    fast_volts = corners["fast"][2]
    hold = ("Hold slack assumes that the inputs are launched from registers on the block's "
            "own clock tree, because the port delays count from the clock at one of its "
            "registers." if reference else
            "The port delays count from the ideal clock.")
    sheet.add(f"The fast library is characterized at {fast_volts:.2f} V, while VDD may reach "
              f"{VDD_RANGE[1]:.2f} V, so hold is timed {(VDD_RANGE[1] - fast_volts) * 1000:.0f} "
              f"mV below the top of the supply. {hold} The figures are read on the final "
              f"database with one corner loaded at a time.")
    sheet.add()

    def heading(corner: str) -> str:
        process, temperature, volts = corners[corner]
        return f"{corner} ({process}, {temperature:g} C, {volts:.2f} V)"

    sheet.table(["figure", heading("slow"), heading("fast"), "limit"], [
        ["setup slack", f"{number(flow['setup_slack_slow_ns'])} ns",
         f"{number(flow['setup_slack_fast_ns'])} ns", limit_text(rows["flow_setup"])],
        ["hold slack", f"{number(flow['hold_slack_slow_ns'])} ns",
         f"{number(flow['hold_slack_fast_ns'])} ns", limit_text(rows["flow_hold"])],
    ])
    sheet.add(f"Routing DRC and antenna violations: {int(flow['violations'])}, against "
              f"{limit_text(rows['flow_violations'])}.")
    sheet.add()


# rows whose values lie too close together for three digits
DIGITS = {"turn_on_peak": 5}

# parameter, configuration, row, condition
CHARACTERISTICS = [
    ("full-scale current, anodic", "dersa", "fullscale_anodic", "code 31"),
    ("full-scale current, cathodic", "dersa", "fullscale_cathodic", "code 31"),
    ("channel DAC sink current", "channel_dac", "dac_fullscale", "code 31, IDAC at 1.75 V"),
    ("generator bit-weight error", "multibias_array", "bit_weight_error",
     "worst bit, against its binary share of IARR"),
    ("charge imbalance", "dersa", "charge_balance", "code 31, 20 us phases, 10 samples"),
    ("charge imbalance on a shared return", "dersa", "charge_shared_return",
     "as above, VSS on 0.45 Ohm shared with 99 channels"),
    ("charge error of a co-simulated pulse", "dersa", "function", "code 21, worse phase"),
    ("settling of a full-scale step", "dersa", "settling", "to 1 LSB, worse phase"),
    ("power, both supplies", "dersa", "power", "code 31, worse phase"),
    ("idle channel current", "dersa", "idle_current", "both supplies (stretch)"),
    ("least saturation margin", "dersa", "headroom", "vds - vdsat, codes 15, 16, 31"),
    ("driver anodic-to-cathodic ratio error", "output_driver", "driver_ratio",
     "sigma of 30 samples"),
    ("shorting switch on-resistance", "short_switch", "short_resistance", "ELEC at VMID"),
    ("level shifter delay", "level_shifter", "level_shift_delay",
     "worse edge, one phase switch"),
    ("model against transistors", "dersa", "model_agreement", "largest error, 32 codes"),
    ("model's load loss against the transistors'", "dersa", "model_load",
     "largest difference, 32 codes, ELEC at VMID less into 9.88 kOhm"),
    ("share of samples with DNL within 0.8 LSB", "dersa", "linearity",
     "40 samples, both phases and full scales"),
    ("delivered code misses", "dersa", "delivered_code",
     "codes 21, 10 and 4, both phases, 5 us phases"),
    ("turn-on peak over settled current", "dersa", "turn_on_peak",
     "worse phase, worst of codes 1, 2 and 31"),
    ("largest drain-source voltage of the channel units", "dersa", "unit_drain_peak",
     "code 31 pulse started from idle"),
]


def characteristics(sheet: Datasheet):
    run = sheet.run
    configurations = {"dersa": run.dersa, "multibias_array": run.array,
                      "channel_dac": run.tile, "output_driver": run.driver,
                      "short_switch": run.switch, "level_shifter": run.shifter}
    rows = {name: read_rows(run.root, name) for name in configurations}
    sheet.add("## Electrical characteristics")
    sheet.add()
    library = read_library(run.root, "dersa")
    sheet.add("Where a row has mismatch samples, a cell gives their mean, sigma and worst "
              "value, and where it is run at several codes, the worst of them. A dash marks a "
              "corner at which the row is not run.")
    sheet.add()
    sheet.add(f"The column from names the cells that the row's testbench simulates as drawn, "
              f"each as its Magic extraction with wiring capacitance, and those it simulates "
              f"as schematics. The lines from the generator to the channel and the electrode's "
              f"route to its pad carry estimated loads. \"The rest\" means every cell of "
              f"dersa's library ({', '.join(library)}) that is not named as drawn. The kit's "
              f"sky130_fd_sc_hd__buf_2 is always the kit's own netlist.")
    sheet.add()
    table = []
    for label, name, row, condition in CHARACTERISTICS:
        configuration = configurations[name]
        definition = rows[name][row]
        values = run.by_corner(configuration, row)
        if "at" in definition:
            cells = [number(worst_of(values[corner], definition), DIGITS.get(row, 3))
                     if corner in values else "-" for corner in CORNERS]
        else:
            cells = [spread_text(values[corner], definition) if corner in values else "-"
                     for corner in CORNERS]
        source = run.source(configuration, row)
        unit = definition.get("unit", "")
        text = f"{label}, {unit}" if unit else label
        table.append([text, condition, *cells, limit_text(definition), source])
    sheet.table(["parameter", "condition", *CORNERS, "limit", "from"], table)


# recorded outside CI by make array-record: the worst corner of each start, in pC at the
# electrode of a full-scale channel, over the first 19 us after the start and its whole loss
ARRAY_RECORD = "`make array-record` on commit cdd2bdd, outside CI"
LOSS_PER_START = [
    ("bit 0", 0.189, 0.227),
    ("bit 1", 0.229, 0.249),
    ("bit 2", 0.260, 0.278),
    ("bit 3", 0.294, 0.320),
    ("bit 4", 0.339, 0.384),
    ("code 31", 1.206, 1.323),
]


# the channel VSS budget, from nominal runs of the shared-return bench at three return
# resistances outside CI
VSS_RECORD = ("nominal runs of the shared-return bench at 0.15, 0.45 and 1.0 Ohm on commit "
              "cdd2bdd, outside CI")
VSS_PC_PER_MV = "4.3 to 4.7 pC"


def array_use(sheet: Datasheet):
    run = sheet.run
    rows = read_rows(run.root, "dersa")
    starts = run.by_corner(run.dersa, "array_starts")
    dips = run.by_corner(run.dersa, "array_vb_dip")
    far = run.by_corner(run.dersa, "array_far_tile")
    shared = run.by_corner(run.dersa, "charge_shared_return")
    counts = {run.dersa.printed(folder.path, "start_count")["start_count"]
              for folder in run.dersa.runs("array")}
    if len(counts) != 1:
        raise DataError(f"array runs started {sorted(counts)} channels, expected one count")
    count = int(counts.pop())

    sheet.add("## Array use")
    sheet.add()
    sheet.add("One generator serves every channel of an array through the shared lines. A "
              "start charges the enabled unit gates of the starting channel from the VB lines, "
              "and every unit on a line then loses the same charge while the generator diode "
              "replaces it, whatever the line capacitance. The loss of a pulsing channel is "
              "therefore set by the number of starts that fall within its phase.")
    sheet.add()
    sheet.add(f"**Start rule.** At most {count} channels may start in any window as long as "
              f"the longest phase in use, and never shorter than 20 us. Nothing on chip "
              f"enforces the rule, so the system's scheduler must.")
    sheet.add()
    sheet.table(["figure", *CORNERS, "limit"], [
        [f"charge lost by a full-scale channel in its 20 us cathodic phase, {count} "
         f"whole-channel starts on one edge, pC",
         *[number(max(starts[corner])) if corner in starts else "-" for corner in CORNERS],
         limit_text(rows["array_starts"])],
        ["least dip of the VB lines in the same runs, mV",
         *[number(min(dips[corner])) if corner in dips else "-" for corner in CORNERS],
         limit_text(rows["array_vb_dip"])],
    ])
    sheet.add(f"The loss per start at lower codes follows from the table below, "
              f"{ARRAY_RECORD}. Each bit was started alone in eight channels in a 100 us "
              f"phase, and each figure is the worst corner.")
    sheet.add()
    sheet.table(["start", "first 19 us, pC", "whole loss, pC"],
                [[name, f"{early:.3f}", f"{whole:.3f}"] for name, early, whole in
                 LOSS_PER_START])
    sheet.add(f"**VSSA strap.** Every active channel returns its DAC current on VSSA, and "
              f"full scale falls as a channel's VSSA rises above the generator diodes' "
              f"sources. The resistance from any tile to those sources must be at most "
              f"20 mOhm for phases up to 100 us, and its product with the longest phase in "
              f"use at most 2 Ohm us beyond that, so VSSA must be strapped on upper metal "
              f"across the array. A channel at the far end of 20 mOhm with 1023 further "
              f"full-scale channels on the strap keeps a cathodic full scale of "
              f"{number(min(far['slow_cold']))} uA at slow_cold, against "
              f"{limit_text(rows['array_far_tile'])}.")
    sheet.add()
    rise = [run.dersa.printed(folder.path, "cathodic_return_mv")["cathodic_return_mv"]
            for folder in run.dersa.runs("charge_return")]
    worst = max(value for values in shared.values() for value in values)
    counts = {len(values) for values in shared.values()}
    if len(counts) != 1:
        raise DataError("charge_shared_return has unlike sample counts at its corners")
    count = counts.pop()
    left = rows["charge_shared_return"]["max"] - worst - rows["array_starts"]["max"]
    sheet.add(f"**Channel VSS.** The units' and diodes' bulks are on VSS, so a channel's VSS "
              f"rise in its cathodic phase adds cathodic charge. The output driver returns "
              f"eight times the DAC current on VSS in the cathodic phase and almost none in "
              f"the anodic phase. The rise costs {VSS_PC_PER_MV} of imbalance per mV "
              f"({VSS_RECORD}). A channel's VSS may rise at most {max(rise):.1f} mV above the "
              f"generator's ground in its cathodic phase, from every cause, including the "
              f"cathodic currents of channels that start beside it. That is the highest rise of "
              f"the case that row charge_shared_return holds, the channel's VSS on 0.45 Ohm of "
              f"return shared with 99 further full-scale channels, which rises by "
              f"{min(rise):.1f} to {max(rise):.1f} mV over the run's samples. The worst imbalance of "
              f"{count} mismatch samples at each corner is "
              + ", ".join(f"{number(max(shared[corner]))} pC at {corner}"
                          for corner in CORNERS if corner in shared)
              + f", against {limit_text(rows['charge_shared_return'])}. The worst of all "
              f"{count * len(shared)} samples, {number(worst)} pC, and the start rule's "
              f"{rows['array_starts']['max']:g} pC leave about {left:.0f} pC of the limit.")
    sheet.add()
    per_channel, rating = vmid_text(rows)
    sheet.add(f"**VMID.** VMID must source and sink the sum of the electrode currents of "
              f"every active channel, up to {per_channel:g} uA a channel at full scale (the "
              f"upper limit of the full-scale rows), so {rating}.")
    sheet.add()
    sheet.add("**Row ends.** The first tile of a row has no cascode beside its bit 0 unit, so "
              "every row of channel_dac tiles starts and ends with a dummy tile whose bits are "
              "tied to VSS.")
    sheet.add()


def linearity_samples(run: Run) -> list[tuple[np.ndarray, np.ndarray]]:
    """Anodic and cathodic currents by code of every linearity sample."""
    sweeps = []
    for folder in run.dersa.samples("linearity", "slow_cold"):
        code, anodic, cathodic = run.dersa.table(folder, "linearity.dat", "code", "anodic",
                                                 "cathodic")
        order = np.argsort(code)
        if not np.array_equal(code[order], np.arange(32)):
            raise DataError(f"{folder}: linearity.dat does not hold codes 0 to 31 once each")
        sweeps.append((anodic[order], -cathodic[order]))
    return sweeps


MODEL_TABLE = [
    ("model against transistors, largest error", "error_lsb", "LSB"),
    ("model's load loss against the transistors', largest difference", "load_error_lsb",
     "LSB"),
    ("transistors' largest load loss", "load_loss_lsb", "LSB"),
    ("bit 0 error against 0.78125 uA", "bit0_error_pct", "%"),
    ("bit 1 error against 1.5625 uA", "bit1_error_pct", "%"),
    ("bit 2 error against 3.125 uA", "bit2_error_pct", "%"),
    ("bit 3 error against 6.25 uA", "bit3_error_pct", "%"),
    ("bit 4 error against 12.5 uA", "bit4_error_pct", "%"),
    ("driver gain G, anodic, code 31", "anodic_gain_code31", ""),
    ("driver gain G, cathodic, code 31", "cathodic_gain_code31", ""),
    ("output resistance Rout, anodic, code 31", "anodic_rout_code31_mohm", "MOhm"),
    ("output resistance Rout, cathodic, code 31", "cathodic_rout_code31_mohm", "MOhm"),
    ("share of 2000 draws with DNL within 1 LSB", "dnl_yield", ""),
    ("predicted DNL, median", "dnl_median_lsb", "LSB"),
    ("predicted DNL, 95th percentile", "dnl_p95_lsb", "LSB"),
    ("predicted DNL, worst of 2000", "dnl_worst_lsb", "LSB"),
]


def linearity(sheet: Datasheet):
    run = sheet.run
    rows = read_rows(run.root, "dersa")
    model = {corner: run.dersa.printed(run.dersa.run("model", corner),
                                       *[name for _, name, _ in MODEL_TABLE])
             for corner in CORNERS}
    sweeps = linearity_samples(run)
    dnl = np.array([[dnl_inl(phase).dnl for phase in sweep] for sweep in sweeps])
    inl = np.array([[dnl_inl(phase).inl for phase in sweep] for sweep in sweeps])
    sample_dnl = np.abs(dnl).max(axis=(1, 2))
    sample_inl = np.abs(inl).max(axis=(1, 2))
    share = np.mean(run.by_corner(run.dersa, "linearity")["slow_cold"])

    sheet.add("## Linearity and the model")
    sheet.add()
    sheet.add("DNL and INL use the endpoint LSB, (I31 - I0)/31, in each phase. The "
              f"specification asks that at least 38 of 40 mismatch samples at slow_cold have "
              f"DNL within 0.8 LSB in both phases and both full scales within 88 to 106 uA. "
              f"In the run, the share was {share:.3f} of {len(sweeps)} samples "
              f"(limit {limit_text(rows['linearity'])}), with the worst DNL "
              f"{sample_dnl.max():.2f} LSB and the worst INL {sample_inl.max():.2f} LSB "
              f"({run.source(run.dersa, 'linearity')}).")
    sheet.add()
    sheet.add("The model predicts I(code, phase) = G(phase, Idac) x Idac / (1 + 9.88 kOhm / "
              "Rout(phase, Idac)), where Idac is the sum of the enabled bit currents, each "
              "taken at the summing node's real voltage. Its parameters come from block runs "
              "of the same corner (generator with channel_dac for the bit currents, "
              "output_driver alone for G and Rout, a mismatch run of the units, diodes, "
              "array units and mirror units for the sigmas of the draws), and it is judged "
              "against a separate 32-code transistor sweep of the whole circuit. A code's "
              "load loss is its current with ELEC held at VMID less its current into "
              "9.88 kOhm, and the model's is judged against that of a second sweep with ELEC "
              "held, because the loaded sweep alone says little about Rout.")
    sheet.add()
    table = []
    for label, name, unit in MODEL_TABLE:
        text = f"{label}, {unit}" if unit else label
        table.append([text, *[number(model[corner][name]) for corner in CORNERS]])
    sheet.table(["model figure", *CORNERS], table)
    sheet.add(f"The specification holds the model within {limit_text(rows['model_agreement'])} "
              f"of the transistors at every corner, its load loss within "
              f"{limit_text(rows['model_load'])} of theirs, and its predicted DNL within "
              f"1 LSB in {limit_text(rows['model_dnl_yield'])} of 2000 draws (stretch).")
    sheet.add()

    # transfer, model over transistors
    figure, axes = sheet.plots.figure(1, 2)
    left, right = axes[0][0], axes[0][1]
    markers = {"tt": "o", "slow_cold": "s", "fast_hot": "^"}
    differences = []
    for corner in CORNERS:
        folder = run.dersa.run("model", corner)
        code, *columns = run.dersa.table(folder, "model_transfer.dat", "code",
                                         "anodic_sweep", "cathodic_sweep", "anodic_model",
                                         "cathodic_model")
        anodic_sweep, cathodic_sweep, anodic_model, cathodic_model = columns
        if corner == "tt":
            left.plot(code, anodic_sweep * 1e6, "o", markersize=3, color="black",
                      label="transistors, anodic")
            left.plot(code, -cathodic_sweep * 1e6, "s", markersize=3, color="gray",
                      label="transistors, cathodic")
            left.plot(code, anodic_model * 1e6, color="black", linewidth=0.8, label="model")
            left.plot(code, -cathodic_model * 1e6, color="black", linewidth=0.8)
        for phase, model_current, sweep_current in (
                ("anodic", anodic_model, anodic_sweep),
                ("cathodic", cathodic_model, cathodic_sweep)):
            difference = (model_current - sweep_current) / LSB * 1e3
            differences.append(difference)
            right.plot(code, difference, markers[corner],
                       markersize=3, fillstyle="none" if phase == "cathodic" else "full",
                       label=f"{corner}, {phase}")
    left.set_xlabel("code")
    left.set_ylabel("ELEC current at tt, uA")
    left.legend(fontsize=7)
    right.set_xlabel("code")
    right.set_ylabel("model minus transistors, mLSB")
    # headroom above the points keeps the legend off them
    low, high = float(np.min(differences)), float(np.max(differences))
    span = max(high - low, 1e-3)
    right.set_ylim(low - 0.05 * span, high + 0.45 * span)
    right.legend(fontsize=6, ncol=2, loc="upper left")
    for axis in (left, right):
        axis.grid(True, linewidth=0.3)
    name = sheet.plots.save(figure, "transfer")
    sheet.add(f"![Model over transistors](datasheet/{name})")
    sheet.add()
    sheet.add("Transfer curve of the transistors and the model at tt (cathodic current "
              "negative), and the model's error at every code and corner, filled for the "
              "anodic phase and open for the cathodic phase.")
    sheet.add()

    # DNL and INL by code, the 40 samples
    figure, axes = sheet.plots.figure(1, 2)
    for axis, values, title in ((axes[0][0], dnl, "DNL"), (axes[0][1], inl, "INL")):
        start = 1 if title == "DNL" else 0
        codes = np.arange(start, 32)
        for sample in values:
            for phase in sample:
                axis.plot(codes, phase, color="black", linewidth=0.3, alpha=0.5)
        axis.set_xlabel("code")
        axis.set_ylabel(f"{title}, LSB")
        axis.grid(True, linewidth=0.3)
    axes[0][0].axhline(0.8, color="gray", linestyle="--", linewidth=0.8)
    axes[0][0].axhline(-0.8, color="gray", linestyle="--", linewidth=0.8)
    name = sheet.plots.save(figure, "dnl_inl")
    sheet.add(f"![DNL and INL of the 40 samples](datasheet/{name})")
    sheet.add()
    sheet.add(f"DNL and INL by code of the {len(sweeps)} mismatch samples at slow_cold, both "
              f"phases, with the DNL limit of 0.8 LSB dashed.")
    sheet.add()

    # worst DNL, samples beside the model's draws
    draws = run.dersa.table(run.dersa.run("model", "slow_cold"), "model_dnl.dat",
                            "dnl_lsb")[0]
    figure, axes = sheet.plots.figure()
    axis = axes[0][0]
    top = max(draws.max(), sample_dnl.max()) * 1.05
    bins = np.linspace(0, top, 30)
    axis.hist(draws, bins=bins, density=True, color="lightgray", edgecolor="gray",
              label=f"model, {draws.size} draws")
    axis.hist(sample_dnl, bins=bins, density=True, histtype="step", color="black",
              linewidth=1.2, label=f"transistors, {sample_dnl.size} samples")
    axis.set_xlabel("worst DNL of a channel, both phases, LSB")
    axis.set_ylabel("density")
    axis.legend(fontsize=8)
    name = sheet.plots.save(figure, "dnl_spread")
    sheet.add(f"![Worst DNL, samples and model draws](datasheet/{name})")
    sheet.add()
    sheet.add(f"Worst DNL of each channel at slow_cold: the model's 2000 draws (median "
              f"{number(np.median(draws))}, 95th percentile "
              f"{number(np.percentile(draws, 95))} LSB) beside the {sample_dnl.size} "
              f"transistor samples (median {number(np.median(sample_dnl))}, largest "
              f"{number(sample_dnl.max())} LSB). The samples come from the sign-off tool's "
              f"mismatch draws of the whole circuit, the model's from the measured sigmas.")
    sheet.add()


SECTIONS = (header, driver, pins, conditions, characteristics, linearity, pulse, turn_on,
            delivered, settling, charge_balance, power, sequencer, array_use, layout,
            site_area, open_items)


def write(root: Path, output: Path) -> list[Path]:
    run = Run(root)
    folder = output.parent / output.stem
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("*.png"):
        old.unlink()
    sheet = Datasheet(run, Plots(folder, ""))
    for section in SECTIONS:
        section(sheet)
    output.write_text(sheet.text())
    return [output, *sheet.plots.written]


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m dersa.datasheet")
    parser.add_argument("--run", type=Path, default=Path("."),
                        help="clean checkout in which .ci/run has finished")
    parser.add_argument("--output", type=Path, default=Path("doc/datasheet.md"))
    options = parser.parse_args(argv)
    try:
        written = write(options.run.resolve(), options.output)
    except (DataError, ValueError) as error:
        print(f"dersa.datasheet: {error}", file=sys.stderr)
        return 1
    for path in written:
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
