import math
from dataclasses import dataclass
from pathlib import Path

from . import spice
from .errors import CharError

DELAY_PCT = 50
SLEW_PCT = (20, 80)
SLEW_DERATE = 1.0
START = 0.05e-9
RAMP_STEPS = 20
SETTLE_SECONDS = 1.5e-9
SETTLE_OHMS = 100e3
SETTLED_SHARE = 0.02
HELD_SECONDS = 1e-6
ENTRY_RAMP = 0.1e-9
HOLD_SECONDS = 2e-9


@dataclass(frozen=True)
class Grid:
    slews: tuple
    loads: tuple

    def points(self):
        return [(row, column) for row in range(len(self.slews)) for column in range(len(self.loads))]


@dataclass(frozen=True)
class ArcJob:
    cell: object
    netlist: object
    corner: object
    arc: object
    grid: Grid
    folder: str
    nodesets: tuple = ()

    @property
    def title(self):
        arc = self.arc
        side = " ".join(f"{pin}={level}" for pin, level in arc.side)
        entry = ""
        if arc.entry:
            pin, level = arc.entry
            entry = f", held state entered by {pin} {'fall' if level else 'rise'}"
        return (f"{self.cell.name} {arc.pin} {'rise' if arc.rising else 'fall'} to {arc.output} "
                f"{'rise' if arc.output_rising else 'fall'}{', ' + side if side else ''}{entry}, corner {self.corner.name}")


@dataclass(frozen=True)
class ChargeJob:
    cell: object
    netlist: object
    corner: object
    edge: object
    grid: Grid
    folder: str

    @property
    def title(self):
        edge = self.edge
        start = " ".join(f"{pin}={level}" for pin, level in edge.start if pin != edge.pin)
        return (f"{self.cell.name} {edge.pin} {'rise' if edge.rising else 'fall'} with no output edge, "
                f"from {start}, corner {self.corner.name}")


@dataclass(frozen=True)
class LeakageJob:
    cell: object
    netlist: object
    corner: object
    folder: str


def ramp(slew):
    """Length of a straight rail-to-rail ramp whose slew thresholds are slew apart."""
    return slew * SLEW_DERATE * 100 / (SLEW_PCT[1] - SLEW_PCT[0])


def node(pin, suffix=""):
    return f"{pin.lower()}{suffix}"


def instance(job, suffix=""):
    ports = job.netlist.ports
    missing = set(job.cell.ports) ^ set(ports)
    if missing:
        raise CharError(f"{job.netlist.path}: ports {' '.join(ports)} differ from {' '.join(job.cell.ports)} "
                        f"of the cell table")
    return f"xdut{suffix} {' '.join(node(port, suffix) for port in ports)} {job.cell.name}"


def header(job, title, options=None):
    corner = job.corner
    return [f"* {title}", *corner.models(), options or spice.OPTIONS, f".temp {corner.temp:g}",
            job.netlist.text.rstrip()]


def lead(arc):
    """Time from the start of the run to the start of the measured edge, less START."""
    return ENTRY_RAMP + HOLD_SECONDS if arc.entry else 0.0


def window(slew, load, before=0.0, settle=SETTLE_SECONDS):
    end = START + before + ramp(slew) + settle + SETTLE_OHMS * load
    return end, min(ramp(slew), end) / RAMP_STEPS


def moves(cell, pin):
    """The input and any pin that the cell's legal space makes switch with it."""
    return cell.moves(pin) if hasattr(cell, "moves") else (pin,)


def settling(cell):
    """Time after the input edge that an output is given to settle; a slice passes several gates."""
    return getattr(cell, "settle_seconds", SETTLE_SECONDS)


def initial(cell, start, vdd):
    """.ic lines for the outputs at the start levels; a cell with a storage loop gives its own."""
    if hasattr(cell, "nodes"):
        return cell.initial(start, vdd)
    if hasattr(cell, "initial"):
        return [line for pin in cell.outputs for line in cell.initial(start, start[pin], vdd)]
    return [f".ic v({node(pin)})={vdd * start[pin]:.6g}" for pin in cell.outputs]


def pwl(points):
    return " ".join(f"{time:.6g} {volts:.6g}" for time, volts in points)


def arc_deck(job):
    cell, arc, vdd = job.cell, job.arc, job.corner.vdd
    start = dict(arc.start)
    before = lead(arc)
    lines = header(job, job.title)
    lines += ["vvdd vdd 0 {:.6g}".format(vdd), "vvss vss 0 0"]
    moving = moves(cell, arc.pin)
    for pin in cell.inputs:
        if pin in moving:
            lines.append(f"v{node(pin)} {node(pin)} 0 pwl({pwl([(0, vdd * start[pin]), (1e-9, vdd * start[pin])])})")
        elif arc.entry and pin == arc.entry[0]:
            # a held state is entered from its neighbour, which leaves its inner nodes as a real input sequence would
            was, now = vdd * arc.entry[1], vdd * start[pin]
            lines.append(f"v{node(pin)} {node(pin)} 0 pwl({pwl([(0, was), (START, was), (START + ENTRY_RAMP, now)])})")
        else:
            lines.append(f"v{node(pin)} {node(pin)} 0 {vdd * start[pin]:.6g}")
    lines.append(instance(job))
    lines += [f"cload_{node(pin)} {node(pin)} 0 1f" for pin in cell.outputs]
    lines += initial(cell, start, vdd)
    # an operating point found before in the same state saves the gmin stepping of every point
    lines += [f".nodeset v({name})={volts:.6g}" for name, volts in job.nodesets]
    lines.append(".control")
    source, output = node(arc.pin), node(arc.output)
    middle = vdd * DELAY_PCT / 100
    lower, upper = (vdd * pct / 100 for pct in SLEW_PCT)
    into, out = ("rise" if arc.rising else "fall"), ("rise" if arc.output_rising else "fall")
    first, second = (lower, upper) if arc.output_rising else (upper, lower)
    low, high = (0, vdd) if arc.rising else (vdd, 0)
    delayed = f" td={before:.6g}" if before else ""
    edge = START + before
    for row, column in job.grid.points():
        slew, load = job.grid.slews[row], job.grid.loads[column]
        end, step = window(slew, load, before, settling(cell))
        tag = f"{row}_{column}"
        lines += [*(f"alter @v{node(pin)}[pwl] = [ {pwl([(0, low), (edge, low), (edge + ramp(slew), high)])} ]"
                    for pin in moving),
                  *(f"alter cload_{node(pin)} = {load:.6g}" for pin in cell.outputs),
                  f"tran {step / 10:.6g} {end + step:.6g} 0 {step:.6g}",
                  f"meas tran delay_{tag} trig v({source}) val={middle:.6g} {into}=1 targ v({output}) val={middle:.6g}{delayed} {out}=1",
                  f"meas tran slew_{tag} trig v({output}) val={first:.6g}{delayed} {out}=1 targ v({output}) val={second:.6g}{delayed} {out}=1",
                  f"meas tran supply_{tag} integ i(vvdd) from={edge:.6g} to={end:.6g}",
                  f"meas tran standing_{tag} find i(vvdd) at={end:.6g}",
                  *(f"meas tran gate_{tag}_{node(pin)} integ i(v{node(pin)}) from={before:.6g} to={end:.6g}"
                    for pin in moving),
                  f"meas tran final_{tag} find v({output}) at={end:.6g}",
                  "destroy all"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_arc(job):
    """Delay, slew, internal energy, and the input charge of each moving pin, over the grid of one arc, with the
    operating point of its first point."""
    found = spice.run(arc_deck(job), job.folder, "arc")
    where = f"{job.folder}/arc.log"
    vdd, arc, grid = job.corner.vdd, job.arc, job.grid
    moving = moves(job.cell, arc.pin)
    tables = {kind: [[None] * len(grid.loads) for _ in grid.slews] for kind in ("delay", "slew", "energy")}
    tables["capacitance"] = {pin: [[None] * len(grid.loads) for _ in grid.slews] for pin in moving}
    for row, column in grid.points():
        tag = f"{row}_{column}"
        delay, slew, supply, standing, final = spice.need(
            found, [f"{kind}_{tag}" for kind in ("delay", "slew", "supply", "standing", "final")], where)
        gates = spice.need(found, [f"gate_{tag}_{node(pin)}" for pin in moving], where)
        if abs(final - vdd * arc.output_rising) > SETTLED_SHARE * vdd:
            raise CharError(f"{where}: {arc.output} has not settled at the end of point {tag} ({final:.4g} V)")
        if slew <= 0:
            raise CharError(f"{where}: point {tag} gives a slew of {slew:.4g} s")
        end, _ = window(grid.slews[row], grid.loads[column], lead(arc), settling(job.cell))
        drawn = -vdd * (supply - standing * (end - START - lead(arc)))
        energy = drawn - grid.loads[column] * vdd ** 2 * len(arc.rises)
        tables["delay"][row][column] = delay
        tables["slew"][row][column] = slew / SLEW_DERATE
        tables["energy"][row][column] = energy
        for pin, gate in zip(moving, gates):
            tables["capacitance"][pin][row][column] = abs(gate) / vdd
    fixed = {node(pin) for pin in (*job.cell.inputs, *job.cell.supplies)}
    tables["operating_point"] = tuple((name, volts) for name, volts in spice.initial_solution(Path(where).read_text())
                                      if name not in fixed)
    return tables


def charge_deck(job):
    """One input edge that leaves every output where it was, at every slew of the grid and the first load."""
    cell, edge, vdd = job.cell, job.edge, job.corner.vdd
    start = dict(edge.start)
    load = job.grid.loads[0]
    low, high = (0, vdd) if edge.rising else (vdd, 0)
    lines = header(job, job.title)
    lines += ["vvdd vdd 0 {:.6g}".format(vdd), "vvss vss 0 0"]
    moving = moves(cell, edge.pin)
    for pin in cell.inputs:
        if pin in moving:
            lines.append(f"v{node(pin)} {node(pin)} 0 pwl({pwl([(0, low), (1e-9, low)])})")
        else:
            lines.append(f"v{node(pin)} {node(pin)} 0 {vdd * start[pin]:.6g}")
    lines.append(instance(job))
    lines += [f"cload_{node(pin)} {node(pin)} 0 {load:.6g}" for pin in cell.outputs]
    lines += initial(cell, start, vdd)
    lines.append(".control")
    for row, slew in enumerate(job.grid.slews):
        end, step = window(slew, load, settle=settling(cell))
        lines += [*(f"alter @v{node(pin)}[pwl] = [ {pwl([(0, low), (START, low), (START + ramp(slew), high)])} ]"
                    for pin in moving),
                  f"tran {step / 10:.6g} {end + step:.6g} 0 {step:.6g}",
                  *(f"meas tran gate_{row}_{node(pin)} integ i(v{node(pin)}) from=0 to={end:.6g}" for pin in moving),
                  f"meas tran supply_{row} integ i(vvdd) from={START:.6g} to={end:.6g}",
                  f"meas tran standing_{row} find i(vvdd) at={end:.6g}",
                  *(f"meas tran final_{row}_{node(pin)} find v({node(pin)}) at={end:.6g}" for pin in cell.outputs),
                  "destroy all"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_charge(job):
    """Input capacitance in F of each moving pin (charge over swing at the first slew) and the energy from VDD in J
    at every slew, of an edge that moves no output."""
    found = spice.run(charge_deck(job), job.folder, "charge")
    where = f"{job.folder}/charge.log"
    vdd, start = job.corner.vdd, dict(job.edge.start)
    moving = moves(job.cell, job.edge.pin)
    energies, capacitance = [], {}
    for row, slew in enumerate(job.grid.slews):
        supply, standing = spice.need(found, [f"supply_{row}", f"standing_{row}"], where)
        gates = spice.need(found, [f"gate_{row}_{node(pin)}" for pin in moving], where)
        for pin in job.cell.outputs:
            (final,) = spice.need(found, [f"final_{row}_{node(pin)}"], where)
            if abs(final - vdd * start[pin]) > SETTLED_SHARE * vdd:
                raise CharError(f"{where}: {pin} moved on a {job.edge.pin} edge that should leave it ({final:.4g} V)")
        end, _ = window(slew, job.grid.loads[0], settle=settling(job.cell))
        energies.append(-vdd * (supply - standing * (end - START)))
        if row == 0:
            capacitance = {pin: abs(gate) / vdd for pin, gate in zip(moving, gates)}
    return {"capacitance": capacitance, "energy": energies}


def leakage_deck(job):
    cell, vdd = job.cell, job.corner.vdd
    lines = header(job, f"{cell.name} leakage, corner {job.corner.name}")
    lines.append(".option gmin=1e-15")
    held = hasattr(cell, "initial")
    prints = []
    for at, (_, levels, outputs) in enumerate(job.cell.leakage_states()):
        suffix = f"_{at}"
        lines += [f"vvdd{suffix} {node('VDD', suffix)} 0 {vdd:.6g}", f"vvss{suffix} {node('VSS', suffix)} 0 0"]
        lines += [f"v{node(pin, suffix)} {node(pin, suffix)} 0 {vdd * level:.6g}" for pin, level in levels.items()]
        lines.append(instance(job, suffix))
        sources = [(f"vvdd{suffix}", vdd)] + [(f"v{node(pin, suffix)}", vdd * level) for pin, level in levels.items() if level]
        if held:
            # a bistable cell is pinned by .ic and read once the run has settled
            lines += [line for pin, level in outputs.items() for line in cell.initial(levels, level, vdd, suffix)]
            prints += [f"meas tran current{suffix}_{index} find i({name}) at={HELD_SECONDS:.6g}"
                       for index, (name, _) in enumerate(sources)]
            currents = [f"current{suffix}_{index}" for index in range(len(sources))]
            prints += [f"meas tran level{suffix}_{node(pin)} find v({node(pin, suffix)}) at={HELD_SECONDS:.6g}"
                       for pin in outputs]
        else:
            lines += [f".nodeset v({node(pin, suffix)})={vdd * level:.6g}" for pin, level in outputs.items()]
            currents = [f"i({name})" for name, _ in sources]
            prints += [f"let level{suffix}_{node(pin)} = v({node(pin, suffix)})" for pin in outputs]
            prints += [f"print level{suffix}_{node(pin)}" for pin in outputs]
        prints += [f"let power{suffix} = " + " + ".join(f"-{volts:.6g} * {current}"
                                                       for (_, volts), current in zip(sources, currents)),
                   f"print power{suffix}"]
    analysis = f"tran {HELD_SECONDS / 1000:.6g} {HELD_SECONDS * 1.01:.6g}" if held else "op"
    lines += [".control", analysis, *prints, "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_leakage(job):
    """Static power from every source in each stable state, in W."""
    found = spice.run(leakage_deck(job), job.folder, "leakage")
    where = f"{job.folder}/leakage.log"
    vdd, powers = job.corner.vdd, []
    for at, (when, _, outputs) in enumerate(job.cell.leakage_states()):
        (power,) = spice.need(found, [f"power_{at}"], where)
        for pin, level in outputs.items():
            (volts,) = spice.need(found, [f"level_{at}_{node(pin)}"], where)
            if abs(volts - vdd * level) > 0.1 * vdd:
                raise CharError(f"{where}: state {when} lost {pin} ({volts:.4g} V)")
        # only a cell with no device, and so no leakage path, may give an exact zero
        if not math.isfinite(power) or power < 0 or (power == 0 and job.netlist.devices):
            raise CharError(f"{where}: state {when or 'of the cell'} gives a leakage of {power:.4g} W")
        powers.append((when, power))
    return powers
