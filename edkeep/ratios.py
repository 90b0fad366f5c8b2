import argparse
import itertools
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

from edkeep.char import liberty
from edkeep.char.errors import CharError
from edkeep.char.logic import parse, tokens
from edkeep.char.netlist import lef_size
from edkeep.verilog import constraint

ROOT = Path(__file__).resolve().parent.parent
REFERENCE = "edk_biser"

# CSER slices, the figures of that paper which each one builds, and whether it is built yet
SLICES = (
    ("edk_mbiser", ("Fig. 2", "Fig. 3"), True),
    ("edk_cbiser", ("Fig. 4",), False),
    ("edk_dtbiser", ("Fig. 5",), False),
)

# Table 6 of "CSER: BISER-Based Concurrent Soft-Error Resilience" (Section 5): area, power and D-to-Q delay
# against BISER, printed for context only
TABLE_6 = {
    "Fig. 2": (1.05, 1.02, 1.00),
    "Fig. 3": (1.14, 1.02, 1.00),
    "Fig. 4": (1.18, 1.02, 1.00),
    "Fig. 5": (1.08, 1.01, 1.00),
}
PAPER_COLUMN = {"area": 0, "energy": 1, "d_to_q": 2}

CORNERS = (("tt", "edkeep_tt_3p30V_25C.lib"), ("ss", "edkeep_ss_3p00V_125C.lib"))
UNITS = {"time_unit": "1ns", "voltage_unit": "1V", "leakage_power_unit": "1nW"}
SLEW_AXES = ("input_net_transition", "input_transition_time")
LOAD_AXIS = "total_output_net_capacitance"

PERIOD_NS = 25.0
SYSTEM = {"TEST": 0, "CAPTURE": 1, "UPDATE": 0, "SCA": 0, "SCB": 0}
CLOCKS = ("CLK_SYS", "CLK_SCAN")
CLOCK, DATA, OUTPUT = "CLK_SYS", "D", "Q"

FIGURES = (
    ("area", "um2"),
    ("leakage", "nW"),
    ("energy", "fJ"),
    ("clk_to_q", "ns"),
    ("d_to_q", "ns"),
)


class RatioError(Exception):
    pass


@dataclass
class Figures:
    cell: str
    area: float
    leakage: float
    energy: float
    clk_to_q: float
    d_to_q: float
    parts: dict
    slew: float
    load: float
    notes: list = field(default_factory=list)


def built():
    return [name for name, _, ready in SLICES if ready]


# liberty

def check_units(library, where):
    for key, wanted in UNITS.items():
        found = library.get(key)
        if found is None or str(found) != wanted:
            raise RatioError(f"{where}: {key} is {found}, not {wanted}")
    load = library.get("capacitive_load_unit")
    if load is None or tuple(load) != ("1", "pf"):
        raise RatioError(f"{where}: capacitive_load_unit is {load}, not (1, pf)")


def templates(library):
    return {group.name: group for kind in ("lu_table_template", "power_lut_template") for group in library.all(kind)}


def axis(group, key, where):
    entry = group.get(key)
    try:
        return [float(word) for word in entry[0].split(",")]
    except (TypeError, IndexError, ValueError):
        raise RatioError(f"{where}: {group.kind} ({group.name}) has no readable {key}") from None


class Reader:
    """Middle-point values of one cell's tables, every one checked against the same slew and load."""

    def __init__(self, library, path, name):
        self.path, self.name, self.library = path, name, library
        self.templates = templates(library)
        self.cell = library.first("cell", name)
        if self.cell is None:
            raise RatioError(f"{path}: no cell {name}")
        self.slews, self.loads, self.notes = set(), set(), []

    def where(self, text=""):
        return f"{self.path}: {self.name}{' ' + text if text else ''}"

    def pin(self, name):
        found = self.cell.first("pin", name)
        if found is None:
            raise RatioError(self.where(f"has no pin {name}"))
        return found

    def middle(self, table, what):
        rows = liberty.values(table)
        if table.name == "scalar" and table.get("index_1") is None:
            if len(rows) != 1 or len(rows[0]) != 1:
                raise RatioError(self.where(f"{what} {table.kind} is not a scalar"))
            return rows[0][0]
        source = table if table.get("index_1") is not None else self.templates.get(table.name)
        if source is None:
            raise RatioError(self.where(f"{what} {table.kind} has no index and no template {table.name}"))
        slews = axis(source, "index_1", self.where(what))
        if source.get("variable_1") is not None and str(source.get("variable_1")) not in SLEW_AXES:
            raise RatioError(self.where(f"{what} {table.kind}: variable_1 is {source.get('variable_1')}, no slew"))
        loads = axis(source, "index_2", self.where(what)) if source.get("index_2") is not None else None
        if loads is not None and source.get("variable_2") is not None and str(source.get("variable_2")) != LOAD_AXIS:
            raise RatioError(self.where(f"{what} {table.kind}: variable_2 is {source.get('variable_2')}, no load"))
        shape = [len(loads)] * len(slews) if loads else [len(slews)]
        if [len(row) for row in rows] != shape:
            raise RatioError(self.where(f"{what} {table.kind} does not fit its index"))
        if any(len(index) % 2 == 0 for index in (slews, loads or [0])):
            raise RatioError(self.where(f"{what} {table.kind} has an even index and so no middle point"))
        self.slews.add(slews[len(slews) // 2])
        if loads:
            self.loads.add(loads[len(loads) // 2])
            return rows[len(slews) // 2][len(loads) // 2]
        return rows[0][len(slews) // 2]

    def worst(self, groups, kinds, what, unit, read=None):
        """The largest middle value of the tables kinds over the groups that apply to system mode."""
        found = []
        for group in groups:
            for kind in kinds:
                table = group.first(kind)
                if table is None:
                    raise RatioError(self.where(f"{what} has no {kind}"))
                found.append(((read or self.middle)(table, what), group.get("when")))
        if not found:
            raise RatioError(self.where(f"has no {what} that applies to system mode"))
        value = max(number for number, _ in found)
        if len(groups) > 1:
            listed = ", ".join(f'{number:.5g} {unit} when "{when}"' for number, when in found)
            self.notes.append(f"{self.name} {what} applies to system mode in {len(groups)} groups, and the "
                              f"larger is taken ({listed})")
        return value

    def input_energy(self, pin, rising):
        kind = "rise_power" if rising else "fall_power"
        groups = [group for group in self.pin(pin).all("internal_power") if group.get("related_pin") is None
                  and group.first(kind) is not None and applies(group.get("when"), pin, rising)]
        return self.worst(groups, [kind], f"{pin} {kind}", "pJ")

    def output_energy(self, output, related, rising):
        kind = "rise_power" if rising else "fall_power"
        groups = [group for group in self.pin(output).all("internal_power")
                  if str(group.get("related_pin")) == related and group.first(kind) is not None
                  and applies(group.get("when"), related, True)]
        return self.worst(groups, [kind], f"{output} {kind} from {related}", "pJ")

    def clk_to_q(self):
        groups = [group for group in self.pin(OUTPUT).all("timing") if str(group.get("related_pin")) == CLOCK
                  and group.get("timing_type") == "rising_edge" and applies(group.get("when"), CLOCK, True)]
        return self.worst(groups, ["cell_rise", "cell_fall"], f"{OUTPUT} rising_edge from {CLOCK}", "ns")

    def setup(self, slew):
        """Setup of D with clock and data at the slew of the delays."""
        groups = [group for group in self.pin(DATA).all("timing") if str(group.get("related_pin")) == CLOCK
                  and group.get("timing_type") == "setup_rising" and applies(group.get("when"), CLOCK, True)]

        def read(table, what):
            where = self.where(f"{what} {table.kind}")
            return constraint(table, self.library, where).at(slew, slew, where)

        return self.worst(groups, ["rise_constraint", "fall_constraint"], f"{DATA} setup_rising on {CLOCK}", "ns",
                          read)

    def guard(self):
        """Fail on an output that moves at the clock fall or on a D edge, which the cycle does not compose."""
        for pin in self.cell.all("pin"):
            if pin.get("direction") != "output":
                continue
            for group in pin.all("timing") + pin.all("internal_power"):
                related = str(group.get("related_pin"))
                if related == DATA or (related in CLOCKS and group.get("timing_type") == "falling_edge"):
                    raise RatioError(self.where(f"pin {pin.name} moves on {related} "
                                                f"{'edges' if related == DATA else 'falling edges'}"))

    def point(self):
        if len(self.slews) != 1 or len(self.loads) != 1:
            raise RatioError(self.where(f"tables have middle slews {sorted(self.slews)} and loads "
                                        f"{sorted(self.loads)}, not one point"))
        return self.slews.copy().pop(), self.loads.copy().pop()


def applies(when, moving, rising):
    """Whether a when can hold in system mode just before an edge of moving, with both clocks at one level."""
    if when is None:
        return True
    text = str(when)
    expression = parse(text)
    names = sorted({value for kind, value in tokens(text) if kind == "name"})
    before = 0 if rising else 1
    fixed = dict(SYSTEM)
    fixed[moving] = before
    clock_levels = (before,) if moving in CLOCKS else (0, 1)
    free = [name for name in names if name not in fixed and name not in CLOCKS]
    for clock in clock_levels:
        for values in itertools.product((0, 1), repeat=len(free)):
            levels = dict(dict.fromkeys(CLOCKS, clock), **fixed, **dict(zip(free, values)))
            if expression(levels):
                return True
    return False


def leakage(reader):
    value = reader.cell.get("cell_leakage_power")
    try:
        return float(value)
    except (TypeError, ValueError):
        raise RatioError(reader.where(f"cell_leakage_power is {value}")) from None


def figures(library, path, name, lef_folder):
    reader = Reader(library, path, name)
    reader.guard()

    # energy tables in pJ, leakage in nW, times in ns
    parts = {
        "clk_rise_q_rise": reader.output_energy(OUTPUT, CLOCK, True) * 1e3,
        "clk_rise_q_fall": reader.output_energy(OUTPUT, CLOCK, False) * 1e3,
        "clk_fall": reader.input_energy(CLOCK, False) * 1e3,
        "d_rise": reader.input_energy(DATA, True) * 1e3,
        "d_fall": reader.input_energy(DATA, False) * 1e3,
        "leakage": leakage(reader) * PERIOD_NS * 1e-3,
    }
    energy = ((parts["clk_rise_q_rise"] + parts["clk_rise_q_fall"]) / 2 + parts["clk_fall"]
              + (parts["d_rise"] + parts["d_fall"]) / 2 + parts["leakage"])
    clk_to_q = reader.clk_to_q()
    slew, load = reader.point()
    d_to_q = reader.setup(slew) + clk_to_q
    width, height = lef_outline(lef_folder, name)
    found = Figures(name, width * height, leakage(reader), energy, clk_to_q, d_to_q, parts, slew, load, reader.notes)
    for key, _ in FIGURES:
        value = getattr(found, key)
        if not math.isfinite(value) or value <= 0:
            raise RatioError(reader.where(f"gives {key} {value:.5g}, which makes no ratio"))
    return found


def lef_outline(folder, name):
    path = Path(folder) / f"{name}.lef"
    if not path.is_file():
        raise RatioError(f"{path}: not found")
    try:
        return lef_size(path, name)
    except CharError as error:
        raise RatioError(str(error)) from None


def read_library(folder, file):
    path = Path(folder) / file
    try:
        library = liberty.read(path)
    except CharError as error:
        raise RatioError(str(error)) from None
    check_units(library, path)
    return library, path


def compare(lib_folder, lef_folder, corners=CORNERS):
    """{corner: {cell: Figures}} for edk_biser and every built slice."""
    found = {}
    for corner, file in corners:
        library, path = read_library(lib_folder, file)
        cells = {}
        try:
            for name in [REFERENCE] + built():
                cells[name] = figures(library, path, name, lef_folder)
        except CharError as error:
            raise RatioError(f"{path}: {error}") from None
        points = {(cell.slew, cell.load) for cell in cells.values()}
        if len(points) != 1:
            raise RatioError(f"{path}: the cells' tables have different middle points {sorted(points)}")
        found[corner] = cells
    return found


def ratio(slice_figures, reference):
    return {key: getattr(slice_figures, key) / getattr(reference, key) for key, _ in FIGURES}


# report

def shown(path):
    path = Path(path).resolve()
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def paper_figures(name):
    return next(figures for slice_name, figures, _ in SLICES if slice_name == name)


def paper(name, key):
    column = PAPER_COLUMN.get(key)
    return [f"{TABLE_6[figure][column]:.2f}" if column is not None else "-" for figure in paper_figures(name)]


def report(found, lib_folder):
    lines = []
    for corner, file in CORNERS:
        cells = found[corner]
        reference = cells[REFERENCE]
        lines.append(f"corner {corner}: {shown(Path(lib_folder) / file)}, middle point {reference.slew:g} ns and "
                     f"{reference.load:g} pF, CLK period {PERIOD_NS:g} ns")
        for name in built():
            header = ["figure", "unit", REFERENCE, name, "ratio"] + [f"Table 6 {figure}"
                                                                      for figure in paper_figures(name)]
            rows = [header]
            against = ratio(cells[name], reference)
            for key, unit in FIGURES:
                rows.append([key, unit, f"{getattr(reference, key):.5g}", f"{getattr(cells[name], key):.5g}",
                             f"{against[key]:.4f}"] + paper(name, key))
            widths = [max(len(row[k]) for row in rows) for k in range(len(header))]
            lines += ["  " + "  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip()
                      for row in rows]
        for cell in cells.values():
            parts = "  ".join(f"{label} {value:.5g}" for label, value in cell.parts.items())
            lines.append(f"  energy of {cell.cell} in fJ  {parts}  cycle {cell.energy:.5g}")
        lines += [f"  note {note}" for note in (note for cell in cells.values() for note in cell.notes)]
        lines.append("")
    waiting = [f"{name} ({', '.join(figures)})" for name, figures, ready in SLICES if not ready]
    if waiting:
        lines.append(f"not built, so not reported: {', '.join(waiting)}")
    lines.append('The Table 6 columns are the Area, Power and D-to-Q delay of Table 6 of "CSER: BISER-Based '
                 'Concurrent Soft-Error Resilience" (Section 5), 45 nm cells against BISER, printed as context and '
                 'never as a pass mark.')
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m edkeep.ratios",
                                     description="Area, leakage, energy and delay of the CSER slices against "
                                                 "edk_biser, from the committed Liberty and LEF.")
    parser.add_argument("--lib", type=Path, default=ROOT / "lib", help="folder of the Liberty files")
    parser.add_argument("--lef", type=Path, default=ROOT / "lef", help="folder of the LEF files")
    arguments = parser.parse_args(argv)
    try:
        found = compare(arguments.lib, arguments.lef)
    except RatioError as error:
        print(f"ratios: {error}", file=sys.stderr)
        return 2
    sys.stdout.write(report(found, arguments.lib))
    return 0


if __name__ == "__main__":
    sys.exit(main())
