import itertools
import math
from dataclasses import dataclass
from pathlib import Path

from . import latch, measure, spice
from .errors import CharError
from .logic import Pins, QuietEdge, Sensitization, condition, parse

LEVELS = "LH"


@dataclass(frozen=True)
class Storage:
    """An inner node of a block's statetable and the netlist nodes that hold it: (net, 1 if it equals the node)."""

    node: str
    nets: tuple


class Block(Pins):
    """A slice of latches whose settled next state is given by step(); Liberty describes it by one statetable."""

    name = None
    inputs = ()
    functions = ()
    storage = ()
    legal = None
    together = ()
    supplies = ("VDD", "VSS")
    state = None
    settle_seconds = 3e-9

    @property
    def nodes(self):
        return tuple(item.node for item in self.storage)

    def step(self, levels, state):
        """Next value of each node once the inputs have settled, or None where the node holds."""
        raise NotImplementedError

    def allowed(self, levels):
        return self.legal is None or bool(parse(self.legal)(levels))

    def moves(self, pin):
        """The pins that switch together with pin, itself first."""
        for pair in self.together:
            if pin in pair:
                return (pin,) + tuple(other for other in pair if other != pin)
        return (pin,)

    def toggled(self, levels, pin):
        return dict(levels, **{moving: 1 - levels[pin] for moving in self.moves(pin)})

    def vectors(self):
        for vector in itertools.product((0, 1), repeat=len(self.inputs)):
            levels = dict(zip(self.inputs, vector))
            if self.allowed(levels):
                yield levels

    def settle(self, levels, state):
        seen = [dict(state)]
        for _ in range(2 * len(self.nodes) + 2):
            after = self.step(levels, seen[-1])
            state = {node: seen[-1][node] if after[node] is None else after[node] for node in self.nodes}
            if state == seen[-1]:
                return state
            seen.append(state)
        raise CharError(f"{self.name}: the state does not settle for {levels}")

    def evaluate(self, levels, state):
        known = dict(levels, **state)
        return {pin: parse(function)(known) for pin, function in self.functions}

    def stable_states(self):
        """Every (input levels, node levels) that the block rests in, with its outputs."""
        found = []
        for levels in self.vectors():
            for values in itertools.product((0, 1), repeat=len(self.nodes)):
                state = dict(zip(self.nodes, values))
                if self.settle(levels, state) == state:
                    found.append((levels, state, self.evaluate(levels, state)))
        return found

    # liberty
    def rows(self):
        """Statetable rows over the legal inputs, each input or node left '-' where the next state ignores it."""
        found = []
        controls = [pin for pin in self.inputs if pin not in self.data]
        seen = set()
        for levels in self.vectors():
            key = tuple(levels[pin] for pin in controls)
            if key in seen:
                continue
            seen.add(key)
            fixed = dict(zip(controls, key))
            free = list(self.data) + list(self.nodes)
            for part, after in self._split(fixed, free, {}):
                inputs = " ".join(LEVELS[fixed[pin]] if pin in fixed else
                                  (LEVELS[part[pin]] if pin in part else "-") for pin in self.inputs)
                before = " ".join(LEVELS[part[node]] if node in part else "-" for node in self.nodes)
                found.append(f"{inputs} : {before} : {' '.join(after)}")
        return tuple(found)

    def _next(self, fixed, assigned):
        levels = {pin: assigned.get(pin, fixed.get(pin)) for pin in self.inputs}
        state = {node: assigned[node] for node in self.nodes}
        after = self.step(levels, state)
        return tuple("N" if after[node] is None else LEVELS[after[node]] for node in self.nodes)

    def _outcomes(self, fixed, free, part):
        open_names = [name for name in free if name not in part]
        found = set()
        for values in itertools.product((0, 1), repeat=len(open_names)):
            assigned = dict(part, **dict(zip(open_names, values)))
            found.add(self._next(fixed, assigned))
        return found

    def _split(self, fixed, free, part):
        outcomes = self._outcomes(fixed, free, part)
        if len(outcomes) == 1:
            return [(dict(part), outcomes.pop())]
        best = None
        for name in free:
            if name in part:
                continue
            score = sum(len(self._outcomes(fixed, free, dict(part, **{name: value}))) for value in (0, 1))
            if best is None or score < best[0]:
                best = (score, name)
        found = []
        for value in (0, 1):
            found += self._split(fixed, free, dict(part, **{best[1]: value}))
        return found

    def check_rows(self):
        """Every legal input vector and node state meets exactly one row, and that row gives step()'s answer."""
        parsed = [[part.split() for part in row.split(":")] for row in self.rows()]
        for levels in self.vectors():
            for values in itertools.product((0, 1), repeat=len(self.nodes)):
                state = dict(zip(self.nodes, values))
                hits = [after for inputs, before, after in parsed
                        if all(mark == "-" or LEVELS[levels[pin]] == mark for pin, mark in zip(self.inputs, inputs))
                        and all(mark == "-" or LEVELS[state[node]] == mark for node, mark in zip(self.nodes, before))]
                expected = [self._next(levels, state)]
                if [tuple(hit) for hit in hits] != expected:
                    raise CharError(f"{self.name}: the statetable gives {hits} for {levels} and {state}, "
                                    f"not {expected}")

    # arcs
    def sensitizations(self):
        found = []
        for levels, state, outputs in self.stable_states():
            for pin in self.inputs:
                after = self.toggled(levels, pin)
                if not self.allowed(after):
                    continue
                moved = self.evaluate(after, self.settle(after, state))
                rises = tuple(output for output in self.outputs if moved[output] > outputs[output])
                for output in self.outputs:
                    if moved[output] != outputs[output]:
                        side = tuple((other, levels[other]) for other in self.inputs if other not in self.moves(pin))
                        start = tuple(levels.items()) + tuple(outputs.items()) + tuple(state.items())
                        found.append(Sensitization(pin, output, bool(after[pin]), bool(moved[output]), side, start,
                                                   rises))
        return found

    def initial(self, start, vdd, suffix=""):
        """.ic lines that put every closed storage loop in the start state; open ones are left to the inputs."""
        levels = {pin: start[pin] for pin in self.inputs}
        state = {node: start[node] for node in self.nodes}
        after = self.step(levels, state)
        lines = []
        for item in self.storage:
            if after[item.node] is not None:
                continue
            for net, same in item.nets:
                level = state[item.node] if same else 1 - state[item.node]
                where = f"{net.lower()}{suffix}" if net in self.ports else f"xdut{suffix}.{net}"
                lines.append(f".ic v({where})={vdd * level:.6g}")
        return lines


class Biser(Block):
    """The BISER cell of Fig. 1: latches PH2 and PH1, LA and LB, and the C-element with keeper and TEST."""

    name = "edk_biser"
    inputs = ("D", "SI", "TEST", "CAPTURE", "UPDATE", "SCA", "SCB", "CLK_SYS", "CLK_SCAN")
    data = ("D", "SI")
    edges = ("CLK_SYS", "CLK_SCAN", "SCB", "UPDATE")
    clocks = ("CLK_SYS", "CLK_SCAN", "SCA", "SCB", "UPDATE")
    functions = (("Q", "IQ"), ("SO", "!ILB"))
    storage = (
        Storage("IPH2", (("ph2_qn", 1), ("xph2_m", 1), ("xph2_mb", 0))),
        Storage("IPH1", (("o1", 1), ("xph1_m", 0), ("xph1_mb", 1))),
        Storage("ILA", (("la_q", 1), ("xla_m", 0), ("xla_mb", 1))),
        Storage("ILB", (("o2", 1), ("xlb_m", 1), ("xlb_mb", 0))),
        Storage("IQ", (("Q", 1), ("xcel_yb", 0))),
    )
    # both clocks come from one CLK, scan clocks never run with it (Section 2 of the CSER paper), UPDATE only
    # with the clock low, neither latch of two ports opens both, and TEST is high whenever CAPTURE is low, as the
    # control column drives it (TEST | !CAPTURE), because O1 and O2 then change apart at one edge
    legal = ("!(CLK_SYS ^ CLK_SCAN) & !(CLK_SYS & UPDATE) & !(SCA & CAPTURE) & !(SCB & CAPTURE) & !(SCA & SCB) "
             "& !(SCA & CLK_SYS) & (TEST | CAPTURE)")
    together = (("CLK_SYS", "CLK_SCAN"),)
    # system mode with the clock low: the start of the checks and of the sampled states
    system = {"D": 0, "SI": 0, "TEST": 0, "CAPTURE": 1, "UPDATE": 0, "SCA": 0, "SCB": 0, "CLK_SYS": 0, "CLK_SCAN": 0}
    # levels that move the scan data into LA while SCA is high
    shift = {"TEST": 1, "CAPTURE": 0}

    @property
    def scan_in(self):
        return self.data[1]

    def scan_data(self, levels, state):
        """The level that LA's scan port takes."""
        return levels["SI"]

    def scan_opened(self, levels):
        """Inputs that LA's scan port takes in."""
        return {"SI": bool(levels["SCA"])}

    def lb_open(self, levels):
        return levels["SCB"] or levels["CLK_SCAN"]

    def step(self, levels, state):
        after = dict.fromkeys(self.nodes)
        if not levels["CLK_SYS"]:
            after["IPH2"] = 1 - levels["D"]
        if levels["SCA"]:
            after["ILA"] = self.scan_data(levels, state)
        elif levels["CAPTURE"] and not levels["CLK_SCAN"]:
            after["ILA"] = levels["D"]
        la = state["ILA"] if after["ILA"] is None else after["ILA"]
        if self.lb_open(levels):
            after["ILB"] = 1 - la
        lb = state["ILB"] if after["ILB"] is None else after["ILB"]
        if levels["CLK_SYS"]:
            after["IPH1"] = state["IPH2"]
        elif levels["UPDATE"]:
            after["IPH1"] = lb
        o1 = state["IPH1"] if after["IPH1"] is None else after["IPH1"]
        if levels["TEST"] or o1 == lb:
            after["IQ"] = 1 - o1
        return after


class Mbiser(Biser):
    """The MBISER slice of Figs. 2 and 3: edk_biser with LB clocked by SCB | (CLK_SCAN & CAPTURE), so the scan
    latches can hold while the system runs, and a MUX that gives LA SDI or the inverse of O1."""

    name = "edk_mbiser"
    inputs = ("D", "SDI", "TEST", "CAPTURE", "SHIFT", "UPDATE", "SCA", "SCB", "CLK_SYS", "CLK_SCAN")
    data = ("D", "SDI")
    # CAPTURE rising while CLK_SCAN is high opens LB
    edges = ("CLK_SYS", "CLK_SCAN", "SCB", "UPDATE", "CAPTURE")
    clocks = ("CLK_SYS", "CLK_SCAN", "SCA", "SCB", "UPDATE", "CAPTURE")
    functions = (("Q", "IQ"), ("SDO", "!ILB"))
    # as edk_biser, but the scan clocks may run with the clock while CAPTURE = 0 (snapshot, Table 2)
    legal = ("!(CLK_SYS ^ CLK_SCAN) & !(CLK_SYS & UPDATE) & !(SCA & CAPTURE) & !(SCB & CAPTURE) & !(SCA & SCB) "
             "& (TEST | CAPTURE)")
    system = {"D": 0, "SDI": 0, "TEST": 0, "CAPTURE": 1, "SHIFT": 0, "UPDATE": 0, "SCA": 0, "SCB": 0,
              "CLK_SYS": 0, "CLK_SCAN": 0}
    shift = {"TEST": 1, "CAPTURE": 0, "SHIFT": 1}

    def scan_data(self, levels, state):
        return levels["SDI"] if levels["SHIFT"] else 1 - state["IPH1"]

    def scan_opened(self, levels):
        # the MUX select only matters while LA's scan port is open
        return {"SHIFT": bool(levels["SCA"]), "SDI": bool(levels["SCA"] and levels["SHIFT"])}

    def lb_open(self, levels):
        return levels["SCB"] or (levels["CLK_SCAN"] and levels["CAPTURE"])


# measurement plan

def resting_state(state):
    """O1 = O2 and Q = !O1, as after normal operation."""
    return state["IPH1"] == state["ILB"] and state["IQ"] == 1 - state["IPH1"]


@dataclass(frozen=True)
class Check:
    """A setup or hold of data against a clock edge, judged on the storage nets that the edge closes; each net
    holds the inverse of the data when it inverts."""

    data: str
    clock: str
    closing_rising: bool
    side: tuple
    nets: tuple


class BiserPlan:
    """Which runs characterise edk_biser: a search for the slowest side state of each arc, then tables in it."""

    def __init__(self, cell):
        self.cell = cell

    def opened(self, levels):
        """Data inputs that an open latch port takes in."""
        return {"D": (not levels["CLK_SYS"]) or (levels["CAPTURE"] and not levels["CLK_SCAN"]),
                **self.cell.scan_opened(levels)}

    def candidates(self):
        """One sensitization for each arc edge and side state, with data levels that no open port sees merged."""
        chosen = {}
        for arc in self.cell.sensitizations():
            # the second pin of a pair that switches together moves exactly as the first, so it is searched once
            if arc.pin != min(self.cell.moves(arc.pin), key=self.cell.inputs.index):
                continue
            levels = {pin: level for pin, level in arc.start if pin in self.cell.inputs}
            after = self.cell.toggled(levels, arc.pin)
            before, later = self.opened(levels), self.opened(after)
            key = tuple((pin, level if pin not in before or before[pin] or later[pin] else None)
                        for pin, level in arc.side)
            key = (arc.pin, arc.rising, arc.output, arc.output_rising, key)
            # a start with O1 and O2 apart moves only half of the slice, so a resting start is taken where one exists
            if key not in chosen or (self.rests(arc) and not self.rests(chosen[key])):
                chosen[key] = arc
        return list(chosen.values())

    @staticmethod
    def rests(arc):
        """O1 = O2 and Q = !O1 at the start, as after normal operation."""
        return resting_state(dict(arc.start))

    def checks(self):
        system = self.cell.system
        shift = dict(system, **self.cell.shift)
        # one clock edge closes PH2 and LA together, so D must reach both in time
        return [Check("D", "CLK_SYS", True, tuple(system.items()), (("xph2_m", True), ("xla_m", True))),
                Check(self.cell.scan_in, "SCA", False, tuple(shift.items()), (("xla_m", True),))]

    def leakage_vectors(self):
        system = self.cell.system
        shift = dict(system, **self.cell.shift)
        return [system, dict(system, D=1), dict(system, CLK_SYS=1, CLK_SCAN=1),
                dict(system, D=1, CLK_SYS=1, CLK_SCAN=1), shift, dict(shift, SCB=1)]

    def resting(self, levels):
        """Stable states of a vector in which O1 = O2 and Q = !O1, as after normal operation."""
        found = [(state, outputs) for vector, state, outputs in self.cell.stable_states()
                 if vector == levels and resting_state(state)]
        if not found:
            raise CharError(f"{self.cell.name}: no resting state for {levels}")
        return found

    def leakage_states(self):
        """(when, input levels, output levels, node levels) of the sampled states."""
        found = {}
        for levels in self.leakage_vectors():
            for state, outputs in self.resting(levels):
                when = condition(dict(levels, **outputs))
                found.setdefault(when, (when, levels, outputs, state))
        return list(found.values())

    def quiet_edges(self):
        """For each input, a rise and the fall back that move no output, from the first sampled vector that has
        both, so both edges share one when. A pin that switches with an earlier one shares its runs."""
        found = []
        for pin in self.cell.inputs:
            if pin != min(self.cell.moves(pin), key=self.cell.inputs.index):
                continue
            for vector in self.leakage_vectors():
                low = dict(vector, **{moving: 0 for moving in self.cell.moves(pin)})
                high = dict(vector, **{moving: 1 for moving in self.cell.moves(pin)})
                if not (self.cell.allowed(low) and self.cell.allowed(high)):
                    continue
                pair = self._there_and_back(pin, low, high)
                if pair:
                    found += pair
                    break
            else:
                raise CharError(f"{self.cell.name}: no sampled state lets {pin} move without an output")
        return found

    def _there_and_back(self, pin, low, high):
        for state, outputs in self.resting(low) if low in self.leakage_vectors() else []:
            raised = self.cell.settle(high, state)
            if self.cell.evaluate(high, raised) != outputs:
                continue
            if self.cell.evaluate(low, self.cell.settle(low, raised)) != outputs:
                continue
            return [QuietEdge(pin, True, tuple(low.items()) + tuple(outputs.items()) + tuple(state.items())),
                    QuietEdge(pin, False, tuple(high.items()) + tuple(outputs.items()) + tuple(raised.items()))]
        return None


@dataclass(frozen=True)
class CheckJob:
    """One row of a setup or hold table: every data slew at one clock slew, each searched from its seed (None: from
    the row's results so far)."""

    cell: Block
    netlist: object
    corner: object
    kind: str
    check: Check
    level: int
    folder: str
    clock_slew: float = latch.CONSTRAINT_SLEW
    data_slews: tuple = (latch.CONSTRAINT_SLEW,)
    seeds: tuple = ()

    @property
    def pair(self):
        return (self.check.data, self.check.clock)

    @property
    def title(self):
        edge = "rise" if self.level else "fall"
        closing = "rise" if self.check.closing_rising else "fall"
        return (f"{self.cell.name} {self.kind} of {self.check.data} {edge} against {self.check.clock} {closing} at a "
                f"clock slew of {self.clock_slew * 1e9:.3g} ns, corner {self.corner.name}")


def held(cell, check, level):
    """Input levels and node levels of the slice closed by the check's clock with the data at level, after normal
    operation has stored that level."""
    open_level = 0 if check.closing_rising else 1
    clocks = {pin: open_level for pin in cell.moves(check.clock)}
    opened = dict(check.side, **clocks, **{check.data: level})
    closed = dict(opened, **{pin: 1 - open_level for pin in clocks})
    state, _ = BiserPlan(cell).resting(opened)[0]
    return closed, cell.settle(closed, cell.settle(opened, state))


def check_trial(job, index, value, start="closed"):
    """One trial of a slice's setup or hold table: the storage nets that the closing edge leaves tell which level
    was kept. Each judged net holds the inverse of the data where it inverts."""
    cell, check, vdd = job.cell, job.check, job.corner.vdd
    levels, state = held(cell, check, 1 - job.level)
    moved = set(cell.moves(check.clock)) | {check.data}
    fixed = [f"v{measure.node(pin)} {measure.node(pin)} 0 {vdd * levels[pin]:.6g}" for pin in cell.inputs
             if pin not in moved]
    judged = [(f"xdut.{net}", net, 1 - job.level if inverts else job.level) for net, inverts in check.nets]
    trial = latch.in_use(job, index, value, cell.moves(check.clock), 0 if check.closing_rising else 1, judged,
                         cell.initial(dict(levels, **state), vdd), start)
    trial.fixed = fixed + trial.fixed
    return trial


def run_check(job):
    return latch.search_row(job, check_trial, [{"start": start} for start in latch.STARTS])


@dataclass(frozen=True)
class LeakageJob:
    cell: Block
    netlist: object
    corner: object
    states: tuple
    folder: str


def leakage_deck(job):
    """Every sampled state in one run, each in its own copy of the block, its loops set by .ic."""
    cell, vdd = job.cell, job.corner.vdd
    lines = measure.header(job, f"{cell.name} leakage, corner {job.corner.name}")
    lines.append(".option gmin=1e-15")
    prints = []
    for at, (_, levels, outputs, state) in enumerate(job.states):
        suffix = f"_{at}"
        lines += [f"vvdd{suffix} {measure.node('VDD', suffix)} 0 {vdd:.6g}", f"vvss{suffix} {measure.node('VSS', suffix)} 0 0"]
        lines += [f"v{measure.node(pin, suffix)} {measure.node(pin, suffix)} 0 {vdd * level:.6g}"
                  for pin, level in levels.items()]
        lines.append(measure.instance(job, suffix))
        start = dict(levels, **outputs, **state)
        lines += cell.initial(start, vdd, suffix)
        sources = [(f"vvdd{suffix}", vdd)] + [(f"v{measure.node(pin, suffix)}", vdd * level)
                                               for pin, level in levels.items() if level]
        prints += [f"meas tran current{suffix}_{index} find i({name}) at={measure.HELD_SECONDS:.6g}"
                   for index, (name, _) in enumerate(sources)]
        prints += [f"meas tran level{suffix}_{measure.node(pin)} find v({measure.node(pin, suffix)}) "
                   f"at={measure.HELD_SECONDS:.6g}" for pin in outputs]
        prints += [f"let power{suffix} = " + " + ".join(f"-{volts:.6g} * current{suffix}_{index}"
                                                       for index, (_, volts) in enumerate(sources)),
                   f"print power{suffix}"]
    lines += [".control", f"tran {measure.HELD_SECONDS / 1000:.6g} {measure.HELD_SECONDS * 1.01:.6g}", *prints,
              "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_leakage(job):
    found = spice.run(leakage_deck(job), job.folder, "leakage")
    where = f"{job.folder}/leakage.log"
    vdd, powers = job.corner.vdd, []
    for at, (when, _, outputs, _) in enumerate(job.states):
        (power,) = spice.need(found, [f"power_{at}"], where)
        for pin, level in outputs.items():
            (volts,) = spice.need(found, [f"level_{at}_{measure.node(pin)}"], where)
            if abs(volts - vdd * level) > 0.1 * vdd:
                raise CharError(f"{where}: state {when} lost {pin} ({volts:.4g} V)")
        if not math.isfinite(power) or power <= 0:
            raise CharError(f"{where}: state {when} gives a leakage of {power:.4g} W")
        powers.append((when, power))
    return powers


def search(cell, netlist, corner, grid, folder):
    """One run at the middle point of the grid for every candidate side state of every arc."""
    plan = BiserPlan(cell)
    point = measure.Grid((grid.slews[len(grid.slews) // 2],), (grid.loads[len(grid.loads) // 2],))
    tasks = []
    for index, arc in enumerate(plan.candidates()):
        name = f"search/{arc.pin}{'r' if arc.rising else 'f'}_{arc.output}{'r' if arc.output_rising else 'f'}_{index:03d}"
        tasks.append(("search", measure.run_arc, measure.ArcJob(cell, netlist, corner, arc, point,
                                                                 str(Path(folder) / name))))
    return tasks


# side states whose delay at the middle point is this close to the slowest get their own table, because
# another of them can be the slowest at a corner of the grid
NEAR_SLOWEST = 0.85
TABLES_PER_EDGE = 3


def slowest(tasks, results):
    """For each arc edge, the candidates whose delay at the middle point is longest, each with the operating point
    of its search run. A pin that switches together with the searched one takes its tables from the same runs."""
    ranked = {}
    for (_, _, job), tables in zip(tasks, results):
        arc = job.arc
        key = (arc.pin, arc.rising, arc.output, arc.output_rising)
        ranked.setdefault(key, []).append((tables["delay"][0][0], arc, tables.get("operating_point", ())))
    found = []
    for candidates in ranked.values():
        candidates.sort(key=lambda item: -item[0])
        top = candidates[0][0]
        found += [(arc, point) for delay, arc, point in candidates[:TABLES_PER_EDGE] if delay >= NEAR_SLOWEST * top]
    return found


def tables(cell, netlist, corner, grid, folder, chosen):
    """Tables in the slowest side states, each run starting from its search's operating point."""
    tasks = []
    for index, (arc, point) in enumerate(chosen):
        name = f"{arc.pin}{'r' if arc.rising else 'f'}_{arc.output}{'r' if arc.output_rising else 'f'}_{index:02d}"
        tasks.append(("arc", measure.run_arc, measure.ArcJob(cell, netlist, corner, arc, grid,
                                                             str(Path(folder) / name), point)))
    return tasks


def side_jobs(cell, netlist, corner, grid, folder, clock_slews, data_slews, seeds=None):
    """Input edges with no output edge, leakage and a constraint row at each clock slew, none of which waits for
    the searches."""
    plan, folder = BiserPlan(cell), Path(folder)
    tasks = []
    for edge in plan.quiet_edges():
        name = f"{edge.pin}{'r' if edge.rising else 'f'}_quiet"
        tasks.append(("charge", measure.run_charge, measure.ChargeJob(cell, netlist, corner, edge, grid,
                                                                      str(folder / name))))
    # one run for each sampled state, so that no run of the slice is many times longer than the others
    for index, state in enumerate(plan.leakage_states()):
        tasks.append(("leakage", run_leakage, LeakageJob(cell, netlist, corner, (state,),
                                                         str(folder / f"leakage_{index:02d}"))))
    for check in plan.checks():
        for kind in ("setup", "hold"):
            for level in (1, 0):
                for row, slew in enumerate(clock_slews):
                    known = latch.seed_row(seeds, corner, cell, (check.data, check.clock), kind, level, slew,
                                           data_slews)
                    job = CheckJob(cell, netlist, corner, kind, check, level,
                                   str(folder / f"{kind}_{check.data}{level}_{check.clock}_{row}"), slew, data_slews,
                                   known)
                    tasks.append(("constraint", run_check, job))
    return tasks
