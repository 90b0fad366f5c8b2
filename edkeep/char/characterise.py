import bisect
import csv
import os
from concurrent.futures import FIRST_COMPLETED, ProcessPoolExecutor, wait
from dataclasses import dataclass, field
from pathlib import Path

from . import block, latch, measure
from .errors import CharError
from .liberty import Complex, Group, Text, number, numbers, read, table
from .logic import condition
from ..verilog import constraint

SLEWS_NS = (0.05, 0.12, 0.3, 0.8, 2.0)
LOADS_PF = (0.001, 0.003, 0.007, 0.02, 0.05)
GRID = measure.Grid(tuple(ns * 1e-9 for ns in SLEWS_NS), tuple(pf * 1e-12 for pf in LOADS_PF))
# a slice takes the first, middle and last slew and load of the leaf grid
BLOCK_GRID = measure.Grid(tuple(GRID.slews[k] for k in (0, 2, 4)), tuple(GRID.loads[k] for k in (0, 2, 4)))
DELAY_TEMPLATE = "delay_template_5x5"
ENERGY_TEMPLATE = "energy_template_5x5"
INPUT_ENERGY_TEMPLATE = "input_energy_template_5"
BLOCK_TEMPLATES = ("delay_template_3x3", "energy_template_3x3", "input_energy_template_3")
# setup and hold of every cell, over the slews of the closing edge and of the data edge; the clock axis has two
# more points than the delay tables, because the two halves of a slice, and a latch's own enable gate, close along
# curves that a straight line between 0.3 and 0.8 ns or between 0.8 and 2 ns misses by more than 5 %
CONSTRAINT_CLOCK_SLEWS = (0.05e-9, 0.12e-9, 0.3e-9, 0.5e-9, 0.8e-9, 1.3e-9, 2.0e-9)
CONSTRAINT_TEMPLATE = "constraint_template_7x5"
CONSTRAINT_KINDS = {"setup_rising": "setup", "setup_falling": "setup", "hold_rising": "hold", "hold_falling": "hold"}
ESTIMATES = Path(__file__).with_name("estimates.csv")
PROFILE_KINDS = {"arc": "table", "charge": "quiet"}


@dataclass
class Timing:
    output: str
    pin: str
    when: str | None
    tables: dict


@dataclass
class CellResult:
    cell: object
    area: float
    timing: list
    capacitance: dict
    leakage: list
    constraints: dict = field(default_factory=dict)
    input_power: dict = field(default_factory=dict)


def worst(tables):
    """Point by point, the largest of several equal-sized tables."""
    if not tables:
        raise CharError("no table to take the worst of")
    shapes = {(len(rows), tuple(len(row) for row in rows)) for rows in tables}
    if len(shapes) != 1:
        raise CharError("tables of different shapes cannot be merged")
    return [[max(values) for values in zip(*rows)] for rows in zip(*tables)]


@dataclass
class Task:
    """One job of the stage: a search, a table, a quiet edge, a leakage run or a constraint search."""

    corner: object
    cell: object
    kind: str
    function: object
    job: object
    estimate: float = 0.0

    @property
    def key(self):
        return (self.corner.name, self.cell.name, str(self.job.folder))


def jobs(cell, netlist, corner, grid, folder, seeds=None):
    """(kind, function, job) for every run that characterises one row cell."""
    folder = Path(folder)
    tasks = []
    for arc in cell.sensitizations():
        side = "".join(f"_{pin}{level}" for pin, level in arc.side)
        name = f"{arc.pin}{'r' if arc.rising else 'f'}_{arc.output}{'r' if arc.output_rising else 'f'}{side}"
        tasks.append(("arc", measure.run_arc, measure.ArcJob(cell, netlist, corner, arc, grid, str(folder / name))))

    # an input edge that moves no output still needs its capacitance
    for edge in cell.quiet_edges():
        start = "".join(f"_{pin}{level}" for pin, level in edge.start if pin != edge.pin)
        name = f"{edge.pin}{'r' if edge.rising else 'f'}_quiet{start}"
        tasks.append(("charge", measure.run_charge, measure.ChargeJob(cell, netlist, corner, edge, grid,
                                                                      str(folder / name))))
    tasks.append(("leakage", measure.run_leakage, measure.LeakageJob(cell, netlist, corner, str(folder / "leakage"))))

    if isinstance(cell, latch.Latch):
        for pair in cell.pairs:
            for level in (1, 0):
                job = latch.ConstraintJob(cell, netlist, corner, "pulse", pair, level,
                                          str(folder / f"pulse_{pair[0]}{level}"))
                tasks.append(("constraint", latch.run_constraint, job))
                for kind in ("setup", "hold"):
                    for row, slew in enumerate(CONSTRAINT_CLOCK_SLEWS):
                        known = latch.seed_row(seeds, corner, cell, pair, kind, level, slew, grid.slews)
                        job = latch.ConstraintJob(cell, netlist, corner, kind, pair, level,
                                                  str(folder / f"{kind}_{pair[0]}{level}_{row}"), slew, grid.slews,
                                                  known)
                        tasks.append(("constraint", latch.run_constraint, job))
    return tasks


def read_seeds(paths, corners):
    """{(corner, cell, data pin, clock pin, kind, data level): Constraint in ns} of the setup and hold in Liberty
    files, each file taken for the corner that its operating conditions name."""
    labels = {corner.label: corner.name for corner in corners}
    found = {}
    for path in paths:
        library = read(path)
        label = str(library.get("default_operating_conditions", "")).strip('"')
        if label not in labels:
            raise CharError(f"{path}: its operating conditions {label or '(none)'} are none of the corners "
                            f"{', '.join(labels)}")
        for cell in library.all("cell"):
            for pin in cell.all("pin"):
                for timing in pin.all("timing"):
                    kind = CONSTRAINT_KINDS.get(timing.get("timing_type"))
                    if kind is None:
                        continue
                    clock = str(timing.get("related_pin", "")).strip('"')
                    for level, edge in ((1, "rise_constraint"), (0, "fall_constraint")):
                        group = timing.first(edge)
                        if group is not None:
                            where = f"{path}: {cell.name}/{pin.name} {timing.get('timing_type')} {edge}"
                            found[labels[label], cell.name, pin.name, clock, kind, level] = constraint(group, library,
                                                                                                      where)
    return found


def read_estimates(path=ESTIMATES):
    """Seconds of one job by (cell, kind), from the profile of an earlier run."""
    found = {}
    try:
        lines = Path(path).read_text().splitlines()
    except FileNotFoundError:
        raise CharError(f"{path}: no estimates (python3 -m edkeep.char.profile --estimates writes them)") from None
    rows = [(number, line) for number, line in enumerate(lines, 1) if line.strip() and not line.startswith("#")]
    if not rows or rows[0][1] != "cell,kind,seconds":
        raise CharError(f"{path}: no header line cell,kind,seconds")
    for number, line in rows[1:]:
        try:
            cell, kind, seconds = next(csv.reader([line]))
            found[cell, kind] = float(seconds)
        except ValueError:
            raise CharError(f"{path}:{number}: not a row of cell, kind and seconds") from None
    return found


def estimate(task, estimates):
    """A cell or kind missing from the profile ranks by its kind's longest known job."""
    kind = PROFILE_KINDS.get(task.kind, task.kind)
    known = estimates.get((task.cell.name, kind))
    if known is not None:
        return known
    return max((seconds for (_, other), seconds in estimates.items() if other == kind), default=0.0)


def order(task):
    return (-task.estimate, task.key)


def schedule(tasks, follow=None, workers=None):
    """Run tasks on one process pool, the longest estimate first; follow(task, results) may give more tasks.

    Only as many tasks as there are workers are handed to the pool, so a new task can still go ahead of a
    shorter one that is waiting."""
    workers = workers or len(os.sched_getaffinity(0))
    waiting = sorted(tasks, key=order)
    results = {}

    def finished(task, result):
        results[task.key] = result
        for new in follow(task, results) if follow else []:
            bisect.insort(waiting, new, key=order)

    if workers == 1:
        while waiting:
            task = waiting.pop(0)
            finished(task, task.function(task.job))
        return results
    with ProcessPoolExecutor(max_workers=workers) as pool:
        running = {}
        try:
            while waiting or running:
                while waiting and len(running) < workers:
                    task = waiting.pop(0)
                    running[pool.submit(task.function, task.job)] = task
                done, _ = wait(running, return_when=FIRST_COMPLETED)
                for future in sorted(done, key=lambda future: order(running[future])):
                    finished(running.pop(future), future.result())
        except BaseException:
            pool.shutdown(wait=True, cancel_futures=True)
            raise
    return results


def collect(cell, area, tasks, results):
    done = {}
    for (kind, _, job), result in zip(tasks, results):
        done.setdefault(kind, []).append((job, result))
    arcs = done.get("arc", [])

    # a pin that the legal space moves with the searched one takes the same run, and its own gate charge
    timing, groups = [], {}
    for job, tables in arcs:
        arc = job.arc
        when = condition(dict(arc.side)) if cell.state is not None and arc.side else None
        for pin in measure.moves(cell, arc.pin):
            groups.setdefault((arc.output, pin, when), {}).setdefault(arc.output_rising, []).append(tables)
    for (output, pin, when), edges in sorted(groups.items(), key=lambda item: (item[0][0], item[0][1], item[0][2] or "")):
        merged = {rising: {kind: worst([tables[kind] for tables in found]) for kind in ("delay", "slew", "energy")}
                  for rising, found in sorted(edges.items(), reverse=True)}
        timing.append(Timing(output, pin, when, merged))

    capacitance = {}
    for pin in cell.inputs:
        edges = {}
        for rising in (True, False):
            found = [tables["capacitance"][pin][0][0] for job, tables in arcs
                     if pin in measure.moves(cell, job.arc.pin) and job.arc.rising == rising]
            found = found or [quiet["capacitance"][pin] for job, quiet in done.get("charge", [])
                              if pin in measure.moves(cell, job.edge.pin) and job.edge.rising == rising]
            if not found:
                raise CharError(f"{cell.name}: no run moves {pin} {'up' if rising else 'down'}, "
                                f"so its capacitance is not measured")
            edges[rising] = max(found)
        capacitance[pin] = edges

    # input edges that move no output, grouped by the state of the other pins
    quiet = {}
    for job, measured in done.get("charge", []):
        edge = job.edge
        start = dict(edge.start)
        for pin in measure.moves(cell, edge.pin):
            known = {other: level for other, level in start.items()
                     if other != pin and (other in cell.inputs or stateful(cell))}
            group = quiet.setdefault(pin, {}).setdefault(condition(known) if known else None, {})
            group.setdefault(edge.rising, []).append(measured["energy"])
    input_power = {pin: {when: {rising: [max(values) for values in zip(*found)] for rising, found in edges.items()}
                         for when, edges in groups.items()}
                   for pin, groups in quiet.items()}

    # a setup or hold row goes into its table at the row of its clock slew
    constraints = {}
    for job, seconds in done.get("constraint", []):
        if job.kind == "pulse":
            constraints.setdefault((job.kind, job.pair), {})[bool(job.level)] = seconds
            continue
        rows = constraints.setdefault((job.kind, job.pair), {}).setdefault(bool(job.level), {})
        rows[job.clock_slew] = list(seconds)
    for (kind, _), edges in constraints.items():
        if kind != "pulse":
            for level, rows in edges.items():
                edges[level] = [rows[slew] for slew in sorted(rows)]
    leakage = [state for _, result in done["leakage"] for state in result]
    return CellResult(cell, area, timing, capacitance, leakage, constraints, input_power)


def plan(cells, corners, netlists, folder, grid, estimates, seeds=None):
    """Every task that can start at once, and the follow-up that turns a slice's finished searches into its
    tables; a slice's constraints, quiet edges and leakage start with its searches."""
    tasks, searches = [], {}
    for corner in corners:
        for cell in cells:
            where = Path(folder) / corner.name / cell.name
            netlist = netlists[cell.name]
            if isinstance(cell, block.Block):
                found = block.search(cell, netlist, corner, BLOCK_GRID, where)
                searches[corner.name, cell.name] = [Task(corner, cell, "search", function, job)
                                                    for _, function, job in found]
                tasks += searches[corner.name, cell.name]
                found = block.side_jobs(cell, netlist, corner, BLOCK_GRID, where, CONSTRAINT_CLOCK_SLEWS,
                                        grid.slews, seeds)
            else:
                found = jobs(cell, netlist, corner, grid, where, seeds)
            tasks += [Task(corner, cell, kind, function, job) for kind, function, job in found]
    for task in tasks:
        task.estimate = estimate(task, estimates)

    def follow(task, results):
        if task.kind != "search":
            return []
        group = searches[task.corner.name, task.cell.name]
        if not all(other.key in results for other in group):
            return []
        arcs = block.slowest([("search", None, other.job) for other in group],
                             [results[other.key] for other in group])
        where = Path(folder) / task.corner.name / task.cell.name
        tables = [Task(task.corner, task.cell, kind, function, job)
                  for kind, function, job in block.tables(task.cell, netlists[task.cell.name], task.corner,
                                                          BLOCK_GRID, where, arcs)]
        for table in tables:
            table.estimate = estimate(table, estimates)
        return tables

    return tasks, follow


def characterise(cells, corners, netlists, areas, folder, grid=GRID, workers=None, estimates=None, seeds=None):
    """{corner name: [CellResult]} for every cell at every corner, from one pool of ngspice runs."""
    tasks, follow = plan(cells, corners, netlists, folder, grid, read_estimates() if estimates is None else estimates,
                         seeds)
    made = []

    def kept(task, done):
        new = follow(task, done)
        made.extend(new)
        return new

    results = schedule(tasks, kept, workers)
    every = [task for task in tasks + made if task.kind != "search"]
    found = {}
    for corner in corners:
        for cell in cells:
            mine = [task for task in every if task.corner is corner and task.cell is cell]
            found.setdefault(corner.name, []).append(
                collect(cell, areas[cell.name], [(task.kind, task.function, task.job) for task in mine],
                        [results[task.key] for task in mine]))
    return found


def stateful(cell):
    return cell.state is not None or isinstance(cell, latch.Latch)


def sense(cell, output, pin, when=None):
    """Timing sense of the edges from pin to output, only those under when if it is given."""
    pairs = {(arc.rising, arc.output_rising) for arc in cell.sensitizations() if arc.output == output and arc.pin == pin
             and (when is None or condition(dict(arc.side)) == when)}
    if not pairs:
        raise CharError(f"{cell.name}: no edge of {pin} moves {output}{' when ' + when if when else ''}")
    if all(rising == moved for rising, moved in pairs):
        return "positive_unate"
    if all(rising != moved for rising, moved in pairs):
        return "negative_unate"
    return "non_unate"


def library(name, corner, results, grid=GRID, netlists="extracted netlists"):
    vdd = corner.vdd
    top = Group("library", name)
    shared = [f"{pair[1]} of {result.cell.name} from those of {pair[0]}" for result in results
              for pair in getattr(result.cell, "together", ())]
    comment = f"characterised with ngspice from {netlists} by python3 -m edkeep.char"
    if shared:
        comment += f"; tables from the runs that move both pins: {', '.join(shared)}"
    top.set("comment", Text(comment))
    top.set("delay_model", "table_lookup")
    top.set("technology", Complex(["cmos"]))
    top.set("revision", Text("1.0"))
    for key, unit in (("time_unit", "1ns"), ("voltage_unit", "1V"), ("current_unit", "1uA"),
                      ("pulling_resistance_unit", "1kohm"), ("leakage_power_unit", "1nW")):
        top.set(key, Text(unit))
    top.set("capacitive_load_unit", Complex(["1", "pf"]))
    top.set("nom_process", 1.0)
    top.set("nom_voltage", vdd)
    top.set("nom_temperature", corner.temp)
    top.set("voltage_map", Complex(["VDD", number(vdd)]))
    top.set("voltage_map", Complex(["VSS", "0"]))
    top.set("default_operating_conditions", corner.label)
    for edge in ("rise", "fall"):
        top.set(f"input_threshold_pct_{edge}", float(measure.DELAY_PCT))
        top.set(f"output_threshold_pct_{edge}", float(measure.DELAY_PCT))
        top.set(f"slew_lower_threshold_pct_{edge}", float(measure.SLEW_PCT[0]))
        top.set(f"slew_upper_threshold_pct_{edge}", float(measure.SLEW_PCT[1]))
    top.set("slew_derate_from_library", measure.SLEW_DERATE)
    top.set("default_max_transition", grid.slews[-1] * 1e9)
    top.set("default_fanout_load", 1.0)
    top.set("default_input_pin_cap", 0.0)
    top.set("default_output_pin_cap", 0.0)
    top.set("default_inout_pin_cap", 0.0)
    top.set("default_leakage_power_density", 0.0)
    top.set("default_cell_leakage_power", 0.0)

    conditions = top.add("operating_conditions", corner.label)
    conditions.set("process", 1.0)
    conditions.set("voltage", vdd)
    conditions.set("temperature", corner.temp)
    conditions.set("tree_type", "balanced_tree")

    slews = [slew * 1e9 for slew in grid.slews]
    loads = [load * 1e12 for load in grid.loads]
    add_templates(top, (DELAY_TEMPLATE, ENERGY_TEMPLATE, INPUT_ENERGY_TEMPLATE), slews, loads)
    if any(isinstance(result.cell, block.Block) for result in results):
        add_templates(top, BLOCK_TEMPLATES, [slew * 1e9 for slew in BLOCK_GRID.slews],
                      [load * 1e12 for load in BLOCK_GRID.loads])

    if any(result.constraints for result in results):
        template = top.add("lu_table_template", CONSTRAINT_TEMPLATE)
        template.set("variable_1", "related_pin_transition")
        template.set("variable_2", "constrained_pin_transition")
        template.set("index_1", Complex([Text(numbers([slew * 1e9 for slew in CONSTRAINT_CLOCK_SLEWS]))]))
        template.set("index_2", Complex([Text(numbers(slews))]))

    for result in sorted(results, key=lambda result: result.cell.name):
        write_cell(top, result, vdd, loads)
    return top


def add_templates(top, names, slews, loads):
    delay, energy, inputs = names
    # opensta's internal power model reads only input_transition_time as the slew axis
    for kind, template, slew_axis in (("lu_table_template", delay, "input_net_transition"),
                                      ("power_lut_template", energy, "input_transition_time")):
        group = top.add(kind, template)
        group.set("variable_1", slew_axis)
        group.set("variable_2", "total_output_net_capacitance")
        group.set("index_1", Complex([Text(numbers(slews))]))
        group.set("index_2", Complex([Text(numbers(loads))]))
    group = top.add("power_lut_template", inputs)
    group.set("variable_1", "input_transition_time")
    group.set("index_1", Complex([Text(numbers(slews))]))


def write_cell(top, result, vdd, loads):
    cell = result.cell
    sliced = isinstance(cell, block.Block)
    delay_template, energy_template, input_template = (
        BLOCK_TEMPLATES if sliced else (DELAY_TEMPLATE, ENERGY_TEMPLATE, INPUT_ENERGY_TEMPLATE))
    if sliced:
        loads = [load * 1e12 for load in BLOCK_GRID.loads]
    group = top.add("cell", cell.name)
    group.set("area", result.area)
    watts = [power for _, power in result.leakage]
    group.set("cell_leakage_power", sum(watts) / len(watts) * 1e9)
    for when, power in result.leakage:
        if not when:
            continue
        leak = group.add("leakage_power")
        leak.set("when", Text(when))
        leak.set("value", power * 1e9)
    for pin, pg_type in zip(cell.supplies, ("primary_power", "primary_ground")):
        supply = group.add("pg_pin", pin)
        supply.set("voltage_name", pin)
        supply.set("pg_type", pg_type)
    if cell.state is not None:
        state = group.add("statetable", f'"{" ".join(cell.state.inputs)}", "{cell.state.node}"')
        state.set("table", Text(", ".join(cell.state.rows)))
    if sliced:
        inputs, nodes = " ".join(cell.inputs), " ".join(cell.nodes)
        state = group.add("statetable", f'"{inputs}", "{nodes}"')
        state.set("table", Text(", ".join(cell.rows())))
    sequential = isinstance(cell, latch.Latch)
    if sequential:
        write_storage(group, cell)

    for pin in cell.inputs:
        entry = group.add("pin", pin)
        entry.set("direction", "input")
        entry.set("related_power_pin", cell.supplies[0])
        entry.set("related_ground_pin", cell.supplies[1])
        edges = result.capacitance[pin]
        entry.set("capacitance", max(edges.values()) * 1e12)
        entry.set("rise_capacitance", edges[True] * 1e12)
        entry.set("fall_capacitance", edges[False] * 1e12)
        if sequential:
            write_constraints(entry, cell, pin, result.constraints)
        if sliced:
            write_block_constraints(entry, cell, pin, result.constraints)
        for when, edges in sorted(result.input_power.get(pin, {}).items(), key=lambda item: item[0] or ""):
            power = entry.add("internal_power")
            if when:
                power.set("when", Text(when))
            for rising, energies in sorted(edges.items(), reverse=True):
                table(power, f"{'rise' if rising else 'fall'}_power", input_template,
                      [[value * 1e12 for value in energies]])

    for output, function in cell.functions:
        entry = group.add("pin", output)
        entry.set("direction", "output")
        entry.set("related_power_pin", cell.supplies[0])
        entry.set("related_ground_pin", cell.supplies[1])
        if sequential:
            entry.set("state_function" if len(cell.pairs) > 1 else "function", Text(function))
        elif sliced:
            entry.set("state_function", Text(function))
        elif cell.state is not None and cell.state.node in function:
            entry.set("state_function", Text(function))
        else:
            entry.set("function", Text(function))
        entry.set("max_capacitance", loads[-1])
        timings = [timing for timing in result.timing if timing.output == output]
        for timing in timings:
            arc = entry.add("timing")
            arc.set("related_pin", Text(timing.pin))
            if (sequential and timing.pin in cell.enables) or (sliced and timing.pin in cell.edges):
                arc.set("timing_type", "rising_edge")
            else:
                arc.set("timing_sense", sense(cell, output, timing.pin, timing.when))
                arc.set("timing_type", "combinational")
            if timing.when:
                arc.set("when", Text(timing.when))
            for rising, tables in timing.tables.items():
                edge = "rise" if rising else "fall"
                table(arc, f"cell_{edge}", delay_template, scaled(tables["delay"], 1e9))
                table(arc, f"{edge}_transition", delay_template, scaled(tables["slew"], 1e9))
        for timing in timings:
            power = entry.add("internal_power")
            power.set("related_pin", Text(timing.pin))
            if timing.when:
                power.set("when", Text(timing.when))
            for rising, tables in timing.tables.items():
                table(power, f"{'rise' if rising else 'fall'}_power", energy_template, scaled(tables["energy"], 1e12))


def write_storage(group, cell):
    """A latch group for one port, a statetable for several, whose enables are never on together."""
    if len(cell.pairs) == 1:
        ((data, enable),) = cell.pairs
        storage = group.add("latch", '"IQ", "IQN"')
        storage.set("enable", Text(enable))
        storage.set("data_in", Text(data))
        return
    rows = []
    for index, (data, enable) in enumerate(cell.pairs):
        for level in ("L", "H"):
            entries = []
            for other, (_, other_enable) in enumerate(cell.pairs):
                entries += [level if other == index else "-", "H" if other == index else "L"]
            rows.append(f"{' '.join(entries)} : - : {level}")
    rows.append(" ".join("- L" for _ in cell.pairs) + " : - : N")
    state = group.add("statetable", f'"{" ".join(cell.inputs)}", "IQ"')
    state.set("table", Text(", ".join(rows)))


def write_constraints(entry, cell, pin, constraints):
    if pin in cell.enables:
        pair = cell.pairs[cell.enables.index(pin)]
        entry.set("clock", "true")
        entry.set("min_pulse_width_high", max(constraints[("pulse", pair)].values()) * 1e9)
        return
    pair = cell.pairs[cell.datas.index(pin)]
    for kind in ("setup", "hold"):
        check = entry.add("timing")
        check.set("related_pin", Text(pair[1]))
        check.set("timing_type", f"{kind}_falling")
        for rising in (True, False):
            table(check, f"{'rise' if rising else 'fall'}_constraint", CONSTRAINT_TEMPLATE,
                  scaled(constraints[(kind, pair)][rising], 1e9))


def write_block_constraints(entry, cell, pin, constraints):
    if pin in cell.clocks:
        entry.set("clock", "true")
    for check in block.BiserPlan(cell).checks():
        if check.data != pin:
            continue
        # a clock that switches with the checked one closes the same latches at the same edge
        for clock in cell.moves(check.clock):
            for kind in ("setup", "hold"):
                found = entry.add("timing")
                found.set("related_pin", Text(clock))
                found.set("timing_type", f"{kind}_{'rising' if check.closing_rising else 'falling'}")
                for rising in (True, False):
                    table(found, f"{'rise' if rising else 'fall'}_constraint", CONSTRAINT_TEMPLATE,
                          scaled(constraints[(kind, (check.data, check.clock))][rising], 1e9))


def scaled(rows, factor):
    return [[value * factor for value in row] for row in rows]
