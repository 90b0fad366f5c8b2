import os
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from . import block, latch, measure
from .errors import CharError
from .liberty import Complex, Group, Text, number, numbers, table
from .logic import condition

SLEWS_NS = (0.05, 0.12, 0.3, 0.8, 2.0)
LOADS_PF = (0.001, 0.003, 0.007, 0.02, 0.05)
GRID = measure.Grid(tuple(ns * 1e-9 for ns in SLEWS_NS), tuple(pf * 1e-12 for pf in LOADS_PF))
# a slice takes the first, middle and last slew and load of the leaf grid
BLOCK_GRID = measure.Grid(tuple(GRID.slews[k] for k in (0, 2, 4)), tuple(GRID.loads[k] for k in (0, 2, 4)))
DELAY_TEMPLATE = "delay_template_5x5"
ENERGY_TEMPLATE = "energy_template_5x5"
INPUT_ENERGY_TEMPLATE = "input_energy_template_5"
BLOCK_TEMPLATES = ("delay_template_3x3", "energy_template_3x3", "input_energy_template_3")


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


def jobs(cell, netlist, corner, grid, folder):
    """(kind, function, job) for every run that characterises one cell."""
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
            for kind in latch.CONSTRAINTS:
                for level in (1, 0):
                    job = latch.ConstraintJob(cell, netlist, corner, kind, pair, level,
                                              str(folder / f"{kind}_{pair[0]}{level}"))
                    tasks.append(("constraint", latch.run_constraint, job))
    return tasks


def run_all(tasks, workers=None):
    """Run (function, job) pairs on a process pool; results in the same order."""
    workers = workers or len(os.sched_getaffinity(0))
    if not tasks:
        return []
    if workers == 1 or len(tasks) == 1:
        return [function(job) for function, job in tasks]
    with ProcessPoolExecutor(max_workers=min(workers, len(tasks))) as pool:
        futures = [pool.submit(function, job) for function, job in tasks]
        return [future.result() for future in futures]


def collect(cell, area, tasks, results):
    done = {}
    for (kind, _, job), result in zip(tasks, results):
        done.setdefault(kind, []).append((job, result))
    arcs = done.get("arc", [])

    timing, groups = [], {}
    for job, tables in arcs:
        arc = job.arc
        when = condition(dict(arc.side)) if cell.state is not None and arc.side else None
        groups.setdefault((arc.output, arc.pin, when), {}).setdefault(arc.output_rising, []).append(tables)
    for (output, pin, when), edges in sorted(groups.items(), key=lambda item: (item[0][0], item[0][1], item[0][2] or "")):
        merged = {rising: {kind: worst([tables[kind] for tables in found]) for kind in ("delay", "slew", "energy")}
                  for rising, found in sorted(edges.items(), reverse=True)}
        timing.append(Timing(output, pin, when, merged))

    capacitance = {}
    for pin in cell.inputs:
        edges = {}
        for rising in (True, False):
            found = [tables["capacitance"][0][0] for job, tables in arcs
                     if job.arc.pin == pin and job.arc.rising == rising]
            found = found or [quiet["capacitance"] for job, quiet in done.get("charge", [])
                              if job.edge.pin == pin and job.edge.rising == rising]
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
        known = {pin: level for pin, level in start.items()
                 if pin != edge.pin and (pin in cell.inputs or stateful(cell))}
        group = quiet.setdefault(edge.pin, {}).setdefault(condition(known) if known else None, {})
        group.setdefault(edge.rising, []).append(measured["energy"])
    input_power = {pin: {when: {rising: [max(values) for values in zip(*found)] for rising, found in edges.items()}
                         for when, edges in groups.items()}
                   for pin, groups in quiet.items()}

    constraints = {}
    for job, seconds in done.get("constraint", []):
        constraints.setdefault((job.kind, job.pair), {})[bool(job.level)] = seconds
    (leakage,) = [result for _, result in done["leakage"]]
    return CellResult(cell, area, timing, capacitance, leakage, constraints, input_power)


def characterise(cells, corner, netlists, areas, folder, grid=GRID, workers=None):
    """CellResult for each cell at one corner; netlists and areas are keyed by cell name.

    A block first searches for the slowest side state of each arc, alongside the row cells, and then runs its
    tables in those states."""
    blocks = [cell for cell in cells if isinstance(cell, block.Block)]
    plan = [(cell, jobs(cell, netlists[cell.name], corner, grid, Path(folder) / cell.name))
            for cell in cells if cell not in blocks]
    searches = [(cell, block.search(cell, netlists[cell.name], corner, BLOCK_GRID, Path(folder) / cell.name))
                for cell in blocks]
    first = [task for _, tasks in plan + searches for task in tasks]
    results = run_all([(function, job) for _, function, job in first], workers)
    done = dict(zip(map(id, first), results))

    later = []
    for cell, tasks in searches:
        arcs = block.slowest(tasks, [done[id(task)] for task in tasks])
        later.append((cell, block.jobs(cell, netlists[cell.name], corner, BLOCK_GRID, Path(folder) / cell.name,
                                       arcs)))
    second = [task for _, tasks in later for task in tasks]
    done.update(zip(map(id, second), run_all([(function, job) for _, function, job in second], workers)))

    return [collect(cell, areas[cell.name], tasks, [done[id(task)] for task in tasks]) for cell, tasks in plan + later]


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
    top.set("comment", Text(f"characterised with ngspice from {netlists} by python3 -m edkeep.char"))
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
            table(check, f"{'rise' if rising else 'fall'}_constraint", "scalar",
                  [[constraints[(kind, pair)][rising] * 1e9]])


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
                    table(found, f"{'rise' if rising else 'fall'}_constraint", "scalar",
                          [[constraints[(kind, (check.data, check.clock))][rising] * 1e9]])


def scaled(rows, factor):
    return [[value * factor for value in row] for row in rows]
