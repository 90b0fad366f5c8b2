import contextlib
import itertools
from dataclasses import dataclass
from pathlib import Path

from . import measure, spice
from .errors import CharError
from .logic import Pins, QuietEdge, Sensitization, condition

# the pulse width: six halvings of a bracket that must hold the flip point, (failing end, passing end) in s
STEPS = 6
PULSE_BRACKET = (0.0, 0.8e-9)

# pulse width runs, and the edge that opens a latch before a setup or hold, use the sharpest edge of the grid;
# every run loads the outputs with the smallest load
CONSTRAINT_SLEW = 0.05e-9
OPEN_SECONDS = 1.5e-9
SETTLE_SECONDS = 3.0e-9
STORED_SHARE = 0.1

# setup and hold are found on a 1 ps lattice between these leads of the data edge over the closing edge
LATTICE = 1e-12
LEAD_LIMIT = 2.0e-9
# the data edge starts this long after the latch has opened, so that it always moves into an open latch
DATA_GAP = 0.2e-9
# a setup or hold must hold from a latch closed on the old level and from one open at the operating point
STARTS = ("closed", "open")
# setup and hold runs only: the time step is left to the truncation error between edges, up to this cap
TABLE_OPTIONS = ".option method=gear reltol=1e-3 chgtol=1e-16 trtol=1"
MAX_STEP = 100e-12


def bisect(passes, failing, passing, steps=STEPS):
    """The passing end of the bracket after a fixed count of halvings.

    Both ends are tried first, so a bracket that does not hold the flip point is an error, never a result at its edge.
    """
    if passes(failing):
        raise CharError(f"the bracket ({failing:.4g}, {passing:.4g}) does not hold the flip point: it passes at {failing:.4g}")
    if not passes(passing):
        raise CharError(f"the bracket ({failing:.4g}, {passing:.4g}) does not hold the flip point: it fails at {passing:.4g}")
    for _ in range(steps):
        middle = (failing + passing) / 2
        if passes(middle):
            passing = middle
        else:
            failing = middle
    return passing


def lattice_search(passes, seed, limit=LEAD_LIMIT, step=LATTICE):
    """The least passing lattice point next to a failing one, walked to from the seed with doubling steps and then
    halved down, so an exact seed costs two trials. A flip point that does not lie inside the limits is an error."""
    lowest, highest = -round(limit / step), round(limit / step)
    start = min(max(round(seed / step), lowest + 1), highest)
    tried = {}

    def verdict(point):
        if point not in tried:
            tried[point] = passes(point * step)
        return tried[point]

    stride = 1
    if verdict(start):
        passing = start
        while True:
            point = max(passing - stride, lowest)
            if not verdict(point):
                failing = point
                break
            if point == lowest:
                raise CharError(f"it passes at the lower limit {lowest * step:.4g}")
            passing, stride = point, stride * 2
    else:
        failing = start
        while True:
            point = min(failing + stride, highest)
            if verdict(point):
                passing = point
                break
            if point == highest:
                raise CharError(f"it fails at the upper limit {highest * step:.4g}")
            failing, stride = point, stride * 2
    while passing - failing > 1:
        middle = (passing + failing) // 2
        if verdict(middle):
            passing = middle
        else:
            failing = middle
    return passing * step


@dataclass(frozen=True)
class Latch(Pins):
    """A level-sensitive latch with one or more (data, enable) ports, of which at most one is enabled."""

    name: str
    pairs: tuple
    output: str
    inverting: bool
    storage: str = "m"
    storage_inverts: bool = False
    supplies: tuple = ("VDD", "VSS")
    state = None

    @property
    def inputs(self):
        return tuple(pin for pair in self.pairs for pin in pair)

    @property
    def functions(self):
        if len(self.pairs) == 1:
            return ((self.output, "IQN" if self.inverting else "IQ"),)
        return ((self.output, "!IQ" if self.inverting else "IQ"),)

    @property
    def enables(self):
        return tuple(enable for _, enable in self.pairs)

    @property
    def datas(self):
        return tuple(data for data, _ in self.pairs)

    def stored(self, data):
        """Output level once a data level is written."""
        return 1 - data if self.inverting else data

    def initial(self, levels, output_level, vdd, suffix=""):
        """.ic lines for the start of a run. A closed latch gets its storage node and output set, because the
        output alone does not set the loop. An open one gets none, because its inputs set every node, and a forced
        node there has sent the operating point into gmin stepping failures."""
        if any(levels[enable] for enable in self.enables):
            return []
        level = 1 - output_level if self.storage_inverts else output_level
        return [f".ic v(xdut{suffix}.{self.storage})={vdd * level:.6g}",
                f".ic v({measure.node(self.output, suffix)})={vdd * output_level:.6g}"]

    def quiet_edges(self):
        """Every single input edge, from every stable state, that leaves the output where it was."""
        found = []
        for _, levels, outputs in self.leakage_states():
            for pin in self.inputs:
                after = dict(levels, **{pin: 1 - levels[pin]})
                opened = [data for data, enable in self.pairs if after[enable]]
                if len(opened) > 1:
                    continue
                output = self.stored(after[opened[0]]) if opened else outputs[self.output]
                if output == outputs[self.output]:
                    found.append(QuietEdge(pin, not levels[pin], tuple(levels.items()) + tuple(outputs.items())))
        return found

    def legal(self):
        """Liberty expression of the allowed enables: never two at once."""
        if len(self.pairs) == 1:
            return None
        return " & ".join(f"!({first} & {second})" for first, second in itertools.combinations(self.enables, 2))

    def others(self, pair):
        """Every level of the other ports' data, with their enables off."""
        rest = [other for other in self.pairs if other != pair]
        for levels in itertools.product((0, 1), repeat=len(rest)):
            side = {}
            for (data, enable), level in zip(rest, levels):
                side[data], side[enable] = level, 0
            yield side

    def sensitizations(self):
        found = []
        for pair in self.pairs:
            data, enable = pair
            for side in self.others(pair):
                for level in (0, 1):
                    after = self.stored(level)

                    # enable opens onto a data level that the latch does not hold
                    start = dict(side, **{data: level, enable: 0})
                    found.append(Sensitization(enable, self.output, True, bool(after),
                                               tuple((pin, start[pin]) for pin in self.inputs if pin != enable),
                                               tuple(start.items()) + ((self.output, 1 - after),),
                                               (self.output,) if after else ()))

                    # data moves while the enable is open
                    start = dict(side, **{data: 1 - level, enable: 1})
                    found.append(Sensitization(data, self.output, bool(level), bool(after),
                                               tuple((pin, start[pin]) for pin in self.inputs if pin != data),
                                               tuple(start.items()) + ((self.output, 1 - after),),
                                               (self.output,) if after else ()))
        return found

    def leakage_states(self):
        found = []
        for datas in itertools.product((0, 1), repeat=len(self.pairs)):
            for open_port in (None, *range(len(self.pairs))):
                levels = {}
                for index, ((data, enable), level) in enumerate(zip(self.pairs, datas)):
                    levels[data], levels[enable] = level, int(index == open_port)
                if open_port is None:
                    for held in (0, 1):
                        found.append((condition(dict(levels, **{self.output: held})), levels, {self.output: held}))
                else:
                    outputs = {self.output: self.stored(datas[open_port])}
                    found.append((condition(levels), levels, outputs))
        return found


def seed_row(seeds, corner, cell, pair, kind, level, clock_slew, data_slews):
    """Seeds in s of one row of a setup or hold table: a known table read at each point, a known scalar at the
    row's first point, or none."""
    known = seeds.get((corner.name, cell.name, *pair, kind, level)) if seeds else None
    if known is None:
        return ()
    if known.clock_slews is None:
        return (known.rows[0][0] * 1e-9,) + (None,) * (len(data_slews) - 1)
    where = f"seed of {cell.name} {kind} of {pair[0]} against {pair[1]}"
    return tuple(known.at(clock_slew * 1e9, slew * 1e9, where) * 1e-9 for slew in data_slews)


@dataclass(frozen=True)
class ConstraintJob:
    """A pulse width, or one row of a setup or hold table: every data slew at one enable slew, each searched from
    its seed (None: from the row's results so far)."""

    cell: Latch
    netlist: object
    corner: object
    kind: str
    pair: tuple
    level: int
    folder: str
    clock_slew: float = CONSTRAINT_SLEW
    data_slews: tuple = (CONSTRAINT_SLEW,)
    seeds: tuple = ()

    @property
    def title(self):
        data, enable = self.pair
        edge = "rise" if self.level else "fall"
        what = {"setup": f"setup of {data} {edge}", "hold": f"hold of {data} {edge}",
                "pulse": f"pulse width of {enable} writing {self.level}"}[self.kind]
        slew = "" if self.kind == "pulse" else f" at an enable slew of {self.clock_slew * 1e9:.3g} ns"
        return f"{self.cell.name} {what} against {enable}{slew}, corner {self.corner.name}"

    def bracket(self):
        return PULSE_BRACKET


@dataclass
class Trial:
    """One trial of a bisection: the sources that its value sets, the lines that run and measure it, the levels
    that a stored value leaves on the judged nets, and the names that those lines print."""

    moving: list
    fixed: list
    analysis: list
    nets: list
    wanted: list

    @property
    def names(self):
        return [f"{kind}{index}" for index in range(len(self.nets)) for kind in ("final", "lowest", "highest")]

    def commands(self):
        """The lines that give a loaded circuit this trial's sources and run it."""
        alters = [f"alter @v{measure.node(pin)}[pwl] = [ {measure.pwl(points)} ]" for pin, points in self.moving]
        return alters + self.analysis + ["destroy all"]


def source(pin, points):
    return f"v{measure.node(pin)} {measure.node(pin)} 0 pwl({measure.pwl(points)})"


def edge(start, at, low, high, slew):
    """PWL points of one edge whose middle is at the given time."""
    ramp = measure.ramp(slew)
    return [(0, low), (max(at - ramp / 2, start), low), (at + ramp / 2, high)]


def pulse(start, width, vdd, ramp):
    """PWL points of a high pulse that starts to rise at start and is width wide at half swing."""
    if width >= ramp:
        return [(0, 0), (start, 0), (start + ramp, vdd), (start + width, vdd), (start + ramp + width, 0)]
    width = max(width, 0)
    return [(0, 0), (start, 0), (start + (ramp + width) / 2, vdd * (ramp + width) / (2 * ramp)),
            (start + ramp + width, 0)]


def analysis(ramp, end, nets, since, longest=None):
    """The transient to end and, for each judged net, its final level and its extremes after since."""
    lines = [f"tran {ramp / 4:.6g} {end + ramp:.6g}" + (f" 0 {longest:.6g}" if longest else "")]
    for index, net in enumerate(nets):
        lines += [f"meas tran final{index} find v({net}) at={end:.6g}",
                  f"meas tran lowest{index} min v({net}) from={since:.6g} to={end:.6g}",
                  f"meas tran highest{index} max v({net}) from={since:.6g} to={end:.6g}"]
    return lines


def pulse_trial(job, value):
    """One trial of a pulse width search: the old value is written first, so the stack nodes carry their real
    charge into the pulse, and the output level at the end tells whether the new value was stored."""
    cell, vdd = job.cell, job.corner.vdd
    data, enable = job.pair
    ramp = measure.ramp(CONSTRAINT_SLEW)
    opened = measure.START + OPEN_SECONDS
    side = next(iter(cell.others(job.pair)))
    fixed = [f"v{measure.node(pin)} {measure.node(pin)} 0 {vdd * level:.6g}" for pin, level in side.items()]
    closed = measure.START + OPEN_SECONDS / 3
    points = [(0, vdd), (closed - ramp / 2, vdd), (closed + ramp / 2, 0)] + pulse(opened, value, vdd, ramp)[1:]
    fixed.append(source(data, edge(0, closed + OPEN_SECONDS / 3, vdd * (1 - job.level), vdd * job.level,
                                   CONSTRAINT_SLEW)))
    end = opened + ramp + max(value, 0) + ramp + SETTLE_SECONDS
    output = measure.node(cell.output)
    return Trial([(enable, points)], fixed, analysis(ramp, end, [output], 0), [cell.output],
                 [cell.stored(job.level)])


def opening(vdd, open_level, clock_slew, data_slew):
    """PWL points of an enable that opens a closed latch with a sharp edge and closes it with the clock slew, and
    the middle of the closing edge. The latch stays open long enough for the data edge of any lead inside the
    search's limits to start after it has opened."""
    sharp, ramp = measure.ramp(CONSTRAINT_SLEW), measure.ramp(clock_slew)
    opened = measure.START + sharp
    closed = opened + max(OPEN_SECONDS + ramp / 2, DATA_GAP + LEAD_LIMIT + measure.ramp(data_slew) / 2)
    shut, open_ = vdd * (1 - open_level), vdd * open_level
    points = [(0, shut), (measure.START, shut), (opened, open_), (closed - ramp / 2, open_), (closed + ramp / 2, shut)]
    return points, closed


def in_use(job, index, value, enables, open_level, judged, initial, start="closed"):
    """A setup or hold trial from the state the latch has in use (start "closed"): closed and holding the old data
    level, opened by its enable before the data edge and closed again by an edge of the row's clock slew. Start
    "open" has the enable open from the operating point on, as the sign-off arcs check starts, and no .ic.

    judged is [(probe, net, level once the new data is stored)], initial the .ic lines of the closed start."""
    vdd = job.corner.vdd
    data_slew = job.data_slews[index]
    points, closed = opening(vdd, open_level, job.clock_slew, data_slew)
    if start == "open":
        points, initial = [(0, points[2][1])] + points[3:], []
    first, second = 1 - job.level, job.level
    at = closed - value if job.kind == "setup" else closed + value
    moving = [(pin, points) for pin in enables]
    moving.append((job.pair[0], edge(0, at, vdd * first, vdd * second, data_slew)))
    end = max(closed + measure.ramp(job.clock_slew) / 2, at + measure.ramp(data_slew) / 2) + SETTLE_SECONDS
    # a setup must store the new level, a hold must keep the old one
    wanted = [level if job.kind == "setup" else 1 - level for _, _, level in judged]
    lines = analysis(measure.ramp(CONSTRAINT_SLEW), end, [probe for probe, _, _ in judged], closed, MAX_STEP)
    return Trial(moving, list(initial), lines, [net for _, net, _ in judged], wanted)


def table_trial(job, index, value, start="closed", side=None):
    """One trial of a latch's setup or hold table; the other ports stay closed, their data at the side levels."""
    cell, vdd = job.cell, job.corner.vdd
    data, enable = job.pair
    side = next(iter(cell.others(job.pair))) if side is None else side
    fixed = [f"v{measure.node(pin)} {measure.node(pin)} 0 {vdd * level:.6g}" for pin, level in side.items()]
    first = 1 - job.level
    held = cell.initial(dict(side, **{data: first, enable: 0}), cell.stored(first), vdd)
    trial = in_use(job, index, value, (enable,), 1, [(measure.node(cell.output), cell.output, cell.stored(job.level))],
                   held, start)
    trial.fixed = fixed + trial.fixed
    return trial


def table_variants(job):
    """Both starts, and every data level of the other ports, all of which a table entry must cover."""
    return [{"start": start, "side": side} for start in STARTS for side in job.cell.others(job.pair)]


def deck(job, trial, control=(), options=None):
    """The circuit with the trial's sources; control lines, if given, make it a batch deck of its own."""
    lines = measure.header(job, job.title, options)
    lines += [f"vvdd vdd 0 {job.corner.vdd:.6g}", "vvss vss 0 0", *trial.fixed]
    lines += [source(pin, points) for pin, points in trial.moving]
    lines.append(measure.instance(job))
    lines += [f"cload_{measure.node(pin)} {measure.node(pin)} 0 {1e-15:.6g}" for pin in job.cell.outputs]
    if control:
        lines += [".control", *control, "quit", ".endc"]
    return "\n".join(lines + [".end"]) + "\n"


def judge(job, trial, found, where):
    """True when every judged net keeps the wanted level, and for a hold never glitches past half swing."""
    vdd, passed = job.corner.vdd, True
    for index, (net, level) in enumerate(zip(trial.nets, trial.wanted)):
        final, lowest, highest = (found[f"{kind}{index}"] for kind in ("final", "lowest", "highest"))
        if abs(final - vdd * level) <= STORED_SHARE * vdd:
            # a held output must not even glitch across half swing
            if job.kind == "hold" and not (lowest > vdd / 2 if level else highest < vdd / 2):
                passed = False
        elif abs(final - vdd * (1 - level)) <= STORED_SHARE * vdd:
            passed = False
        else:
            raise CharError(f"{where}: {net} ends at {final:.4g} V, neither level")
    return passed


def bisection(job, parts):
    """The bracketed bisection of a constraint, every trial in one ngspice process, so the models load once."""
    failing, passing = job.bracket()
    count = itertools.count()
    try:
        with spice.Session(deck(job, parts(job, failing)), job.folder, "bisection") as session:
            def passes(value):
                trial = parts(job, value)
                what = f"trial {next(count)} at {value:.6g} s"
                found = session.step(trial.commands(), trial.names, what)
                return judge(job, trial, found, f"{session.log}, {what}")

            return bisect(passes, failing, passing)
    except CharError as error:
        raise CharError(f"{job.title}: {error}") from None


def extrapolated(slews, found):
    """A seed for the point at slews[-1] from the results at the slews before it: along the line through the last
    two, else the last one, else zero."""
    if len(found) < 2:
        return found[-1] if found else 0.0
    return found[-1] + (found[-1] - found[-2]) * (slews[-1] - slews[-2]) / (slews[-2] - slews[-3])


def variant_folder(folder, index, variant):
    """The first variant runs in the row's folder, each other one in a folder of its own below it."""
    if index == 0:
        return Path(folder)
    side = "".join(f"_{pin}{level}" for pin, level in (variant.get("side") or {}).items())
    return Path(folder) / f"{variant['start']}{side}"


def search_row(job, parts, variants=({},)):
    """Setup or hold in s at each data slew of one row, each point searched from its seed or else from the row's
    results so far. A point passes only where every variant of the trial passes; each variant runs all its trials
    in one ngspice process, and the one that failed last is tried first."""
    found, count = [], itertools.count()
    try:
        with contextlib.ExitStack() as stack:
            sessions = [stack.enter_context(spice.Session(deck(job, parts(job, 0, 0.0, **variant), options=TABLE_OPTIONS),
                                                          variant_folder(job.folder, number, variant), "bisection"))
                        for number, variant in enumerate(variants)]
            order = list(range(len(variants)))
            for index, slew in enumerate(job.data_slews):
                def passes(value):
                    for number in list(order):
                        trial = parts(job, index, value, **variants[number])
                        what = f"trial {next(count)}, data slew {slew * 1e9:.3g} ns, at {value:.6g} s"
                        result = sessions[number].step(trial.commands(), trial.names, what)
                        if not judge(job, trial, result, f"{sessions[number].log}, {what}"):
                            order.remove(number)
                            order.insert(0, number)
                            return False
                    return True

                seed = job.seeds[index] if index < len(job.seeds) else None
                if seed is None:
                    seed = extrapolated(job.data_slews[:index + 1], found)
                found.append(lattice_search(passes, seed))
    except CharError as error:
        raise CharError(f"{job.title}: {error}") from None
    return tuple(found)


def run_constraint(job):
    """A pulse width in s, or a row of a setup or hold table."""
    if job.kind == "pulse":
        return bisection(job, pulse_trial)
    return search_row(job, table_trial, table_variants(job))
