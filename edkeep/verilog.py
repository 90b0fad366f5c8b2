import argparse
import math
import re
import shlex
import sys
from dataclasses import dataclass
from pathlib import Path

from edkeep.char import liberty
from edkeep.char.errors import CharError

SLEW_ENTRY = 2
LOAD_ENTRY = 1
CONSTRAINT_AXES = ("related_pin_transition", "constrained_pin_transition")


def largest(values):
    """The largest of several delays for one edge of one path."""
    if not values:
        raise CharError("no delay to choose from")
    return max(values)


def entry(group, where):
    rows = liberty.values(group)
    # a slice's 3 by 3 table is read at its middle slew and load
    slew, load = (1, 1) if len(rows) == 3 and all(len(row) == 3 for row in rows) else (SLEW_ENTRY, LOAD_ENTRY)
    if len(rows) <= slew or any(len(row) <= load for row in rows):
        raise CharError(f"{where}: {group.kind} is smaller than {slew + 1} by {load + 1}")
    return rows[slew][load], min(map(min, rows)), max(map(max, rows))


def delays(library, cell_name, where):
    """{(related pin, output): {"rise": (delay, low, high), "fall": ...}} in ns, from cell_rise and cell_fall."""
    cell = find_cell(library, cell_name, where)
    found = {}
    for pin in cell.all("pin"):
        for timing in pin.all("timing"):
            related = timing.get("related_pin")
            if not related:
                raise CharError(f"{where}: a timing group of {cell_name}/{pin.name} has no related_pin")
            for edge in ("rise", "fall"):
                table = timing.first(f"cell_{edge}")
                if table is not None:
                    for source in str(related).split():
                        found.setdefault((source, pin.name), {}).setdefault(edge, []).append(
                            entry(table, f"{where}: {cell_name}/{pin.name} from {source}"))
    if not found:
        signals = [pin.name for pin in cell.all("pin")]
        if signals:
            raise CharError(f"{where}: cell {cell_name} has the pins {' '.join(signals)} but no cell_rise "
                            f"or cell_fall table")
        return {}
    paths = {}
    for key, edges in found.items():
        paths[key] = {}
        for edge, entries in edges.items():
            chosen = largest([value for value, _, _ in entries])
            paths[key][edge] = (chosen, min(low for _, low, _ in entries), max(high for _, _, high in entries))
    return paths


def figure(value, low, high):
    for digits in (4, 6, 9):
        text = f"{value:.{digits}f}"
        if low <= float(text) <= high:
            return text
    raise CharError(f"{value} ns cannot be written inside its table's range {low} to {high}")


def find_cell(library, cell_name, where):
    cell = next((group for group in library.all("cell") if group.name == cell_name), None)
    if cell is None:
        raise CharError(f"{where}: no cell {cell_name}")
    return cell


@dataclass
class Constraint:
    """A rise_constraint or fall_constraint in ns, rows over the clock or enable slew and columns over the data
    slew, or a scalar of one row and no index."""
    rows: list
    clock_slews: list | None = None
    data_slews: list | None = None

    @property
    def middle(self):
        """The value at the middle data slew on both axes (0.3 ns in the library), where the delays are read too."""
        if self.clock_slews is None:
            return self.rows[0][0]
        slew = self.data_slews[len(self.data_slews) // 2]
        return self.at(slew, slew, "the middle slew")

    @property
    def low(self):
        return min(map(min, self.rows))

    @property
    def high(self):
        return max(map(max, self.rows))

    def at(self, clock_slew, data_slew, where):
        """Bilinear value at one clock and one data slew, inside the index."""
        if self.clock_slews is None:
            return self.rows[0][0]
        i, u = bracket(self.clock_slews, clock_slew, f"{where}: clock slew")
        j, v = bracket(self.data_slews, data_slew, f"{where}: data slew")
        rows = self.rows
        return ((1 - u) * (1 - v) * rows[i][j] + u * (1 - v) * rows[i + 1][j]
                + (1 - u) * v * rows[i][j + 1] + u * v * rows[i + 1][j + 1])


def bracket(points, value, where):
    """The entry at or below value and the share of the step to the next one."""
    if len(points) == 1 and value == points[0]:
        return 0, 0.0
    for k in range(len(points) - 1):
        if points[k] <= value <= points[k + 1]:
            return k, (value - points[k]) / (points[k + 1] - points[k])
    raise CharError(f"{where} {value:g} ns lies outside the index {points[0]:g} to {points[-1]:g} ns")


def index(group, key, where):
    entry = group.get(key)
    if entry is None or len(entry) != 1:
        raise CharError(f"{where}: {group.kind} ({group.name}) has no {key}")
    try:
        points = [float(word) for word in str(entry[0]).split(",")]
    except ValueError:
        raise CharError(f"{where}: {key} of {group.kind} ({group.name}) is not a list of numbers") from None
    if not all(math.isfinite(point) and point > 0 for point in points) or points != sorted(set(points)):
        raise CharError(f"{where}: {key} of {group.kind} ({group.name}) is not a rising list of slews")
    return points


def constraint(group, library, where):
    """A setup or hold table, checked against its template, or a scalar."""
    if group is None:
        raise CharError(f"{where}: no constraint table")
    try:
        rows = liberty.values(group)
    except CharError as error:
        raise CharError(f"{where}: {error}") from None
    if not rows or not all(rows) or not all(math.isfinite(value) for row in rows for value in row):
        raise CharError(f"{where}: {group.kind} has no values or a value that is not finite")
    if group.name == "scalar" and group.get("index_1") is None:
        if len(rows) != 1 or len(rows[0]) != 1:
            raise CharError(f"{where}: {group.kind} (scalar) is not one value")
        return Constraint(rows)
    template = library.first("lu_table_template", group.name)
    if template is None:
        raise CharError(f"{where}: {group.kind} has no lu_table_template {group.name}")
    variables = (template.get("variable_1"), template.get("variable_2"))
    if tuple(str(variable) for variable in variables) != CONSTRAINT_AXES:
        raise CharError(f"{where}: template {group.name} is indexed by {variables[0]} and {variables[1]}, not "
                        f"{CONSTRAINT_AXES[0]} and {CONSTRAINT_AXES[1]}")
    clock_slews, data_slews = (index(group if group.get(key) is not None else template, key, where)
                               for key in ("index_1", "index_2"))
    if len(rows) != len(clock_slews) or any(len(row) != len(data_slews) for row in rows):
        raise CharError(f"{where}: {group.kind} has rows of {', '.join(str(len(row)) for row in rows)} values, "
                        f"where {group.name} needs {len(clock_slews)} rows of {len(data_slews)}")
    return Constraint(rows, clock_slews, data_slews)


def checks(library, cell_name, where):
    """Clock edges of the delay paths, and the setup, hold and pulse width checks of a latch, in ns."""
    cell = find_cell(library, cell_name, where)
    edges, found = set(), []
    for pin in cell.all("pin"):
        closing = {}
        if pin.get("min_pulse_width_high") is not None:
            width = float(pin.get("min_pulse_width_high"))
            found.append(("width", pin.name, None, (width, width, width)))
        pairs = {}
        for timing in pin.all("timing"):
            kind, related = timing.get("timing_type"), str(timing.get("related_pin", ""))
            if kind == "rising_edge":
                edges.add((related, pin.name))
            elif kind in ("setup_falling", "hold_falling", "setup_rising", "hold_rising"):
                tables = [constraint(timing.first(f"{edge}_constraint"), library,
                                     f"{where}: {cell_name}/{pin.name} {kind} {edge}_constraint")
                          for edge in ("rise", "fall") if timing.first(f"{edge}_constraint") is not None]
                if not tables:
                    raise CharError(f"{where}: {cell_name}/{pin.name} has a {kind} check with no constraint")
                check, edge = kind.split("_")
                pairs[check, related] = (largest([table.middle for table in tables]),
                                         min(table.low for table in tables), max(table.high for table in tables))
                closing.setdefault(related, set()).add("posedge" if edge == "rising" else "negedge")
            elif kind not in (None, "combinational"):
                raise CharError(f"{where}: {cell_name}/{pin.name} has a timing type {kind} that the model cannot carry")
        for related in sorted({related for _, related in pairs}):
            if ("setup", related) not in pairs or ("hold", related) not in pairs:
                raise CharError(f"{where}: {cell_name}/{pin.name} needs both setup and hold against {related}")
            if len(closing[related]) != 1:
                raise CharError(f"{where}: {cell_name}/{pin.name} is checked against both edges of {related}")
            (edge,) = closing[related]
            found.append(("setuphold", pin.name, related, pairs["setup", related], pairs["hold", related], edge))
    return edges, found


def specify_lines(paths, indent, edges=(), constraints=()):
    lines = []
    data = {related: pin for kind, pin, related, *_ in constraints if kind == "setuphold"}
    for (source, output), timing in paths.items():
        if "rise" in timing and "fall" in timing:
            text = f"({figure(*timing['rise'])}, {figure(*timing['fall'])})"
        else:
            text = figure(*next(iter(timing.values())))
        # an edge that no data pin is checked against (a scan or update clock of a slice) gets a plain path
        if (source, output) in edges and source in data:
            lines.append(f"{indent}(posedge {source} => ({output} : {data[source]})) = {text};")
        else:
            lines.append(f"{indent}({source} => {output}) = {text};")
    for kind, pin, related, *values in constraints:
        if kind == "width":
            lines.append(f"{indent}$width(posedge {pin}, {figure(*values[0])});")
        else:
            setup, hold, edge = values
            lines.append(f"{indent}$setuphold({edge} {related}, {pin}, {figure(*setup)}, {figure(*hold)});")
    return lines


def find_module(source_text, cell_name, where):
    """The match of module cell_name, from its header to its endmodule."""
    module = re.search(rf"^\s*module\s+{re.escape(cell_name)}\b.*?^\s*endmodule\b", source_text, re.M | re.S)
    if not module:
        raise CharError(f"{where}: no module {cell_name}")
    return module


def rewrite(source_text, cell_name, paths, command, where, edges=(), constraints=()):
    module = find_module(source_text, cell_name, where)
    body = module[0]
    blocks = list(re.finditer(r"^([ \t]*)specify\b[^\n]*\n(.*?)^([ \t]*)endspecify\b", body, re.M | re.S))
    if not paths:
        return unchanged(source_text, body, cell_name, blocks, where)
    if len(blocks) != 1:
        raise CharError(f"{where}: module {cell_name} has {len(blocks)} specify blocks, where one is needed")
    block = blocks[0]
    indent = block[1] + "  "
    old = [line for line in block[2].splitlines() if line.strip()]
    if old:
        indent = re.match(r"[ \t]*", old[0])[0]
    inner = [f"{indent}// generated from the typical Liberty by: {command}", *specify_lines(paths, indent, edges, constraints)]
    start, end = module.start() + block.start(2), module.start() + block.end(2)
    return source_text[:start] + "\n".join(inner) + "\n" + source_text[end:]


def unchanged(source_text, body, cell_name, blocks, where):
    """The model of a cell without arcs, which must have neither ports nor a specify block."""
    if blocks:
        raise CharError(f"{where}: module {cell_name} has a specify block, but its Liberty cell has no arc")
    header = re.match(rf"\s*module\s+{re.escape(cell_name)}\s*(?:\((.*?)\))?\s*;", body, re.S)
    if header is None:
        raise CharError(f"{where}: cannot read the header of module {cell_name}")
    if (header[1] or "").strip() or re.search(r"^\s*(input|output|inout)\b", body, re.M):
        raise CharError(f"{where}: module {cell_name} has ports, but its Liberty cell has no arc")
    return source_text


def untimed(source_text, library, cell_name, where, source):
    """The model of a block that is not characterised yet, copied as it is: Liberty must not have the cell, and the
    model must have no specify block, so that no delay is written that no run measured."""
    if any(group.name == cell_name for group in library.all("cell")):
        raise CharError(f"{where}: {cell_name} is characterised, so its model takes its delays from it "
                        f"(drop --untimed)")
    module = find_module(source_text, cell_name, source)
    if re.search(r"^\s*specify\b", module[0], re.M):
        raise CharError(f"{source}: module {cell_name} has a specify block, but {where} has no cell {cell_name}")
    return source_text


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m edkeep.verilog",
                                     description="Copy a cell's Verilog model with its specify block taken from Liberty.")
    parser.add_argument("--lib", required=True, help="typical-corner Liberty file")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--source", required=True, help="hand-written Verilog model")
    parser.add_argument("--out", required=True)
    parser.add_argument("--untimed", action="store_true",
                        help="the cell is not characterised yet: copy the model, which must have no specify block")
    options = parser.parse_args(argv)
    command = shlex.join(["python3", "-m", "edkeep.verilog", "--lib", options.lib, "--cell", options.cell,
                          "--source", options.source, "--out", options.out])
    try:
        library = liberty.read(options.lib)
        source = Path(options.source)
        if not source.is_file():
            raise CharError(f"{source}: Verilog model not found")
        if options.untimed:
            text = untimed(source.read_text(), library, options.cell, options.lib, source)
        else:
            paths = delays(library, options.cell, options.lib)
            edges, constraints = checks(library, options.cell, options.lib)
            text = rewrite(source.read_text(), options.cell, paths, command, options.source, edges, constraints)
        out = Path(options.out)
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(text)
    except CharError as error:
        print(f"edkeep.verilog: error: {error}", file=sys.stderr)
        return 1
    print(f"edkeep.verilog: wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
