import itertools
from dataclasses import dataclass

from . import measure, spice
from .errors import CharError
from .logic import Pins, QuietEdge, Sensitization, condition

# six halvings of a bracket that must hold the flip point; each bracket is (failing end, passing end) in s
STEPS = 6
CONSTRAINTS = ("setup", "hold", "pulse")
SETUP_BRACKET = (-0.1e-9, 0.7e-9)
HOLD_BRACKET = (-0.7e-9, 0.1e-9)
PULSE_BRACKET = (0.0, 0.8e-9)

# constraint runs use the sharpest edge of the grid on data and enable, and the smallest load
CONSTRAINT_SLEW = 0.05e-9
OPEN_SECONDS = 1.5e-9
SETTLE_SECONDS = 3.0e-9
STORED_SHARE = 0.1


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



@dataclass(frozen=True)
class ConstraintJob:
    cell: Latch
    netlist: object
    corner: object
    kind: str
    pair: tuple
    level: int
    folder: str

    @property
    def title(self):
        data, enable = self.pair
        edge = "rise" if self.level else "fall"
        what = {"setup": f"setup of {data} {edge}", "hold": f"hold of {data} {edge}",
                "pulse": f"pulse width of {enable} writing {self.level}"}[self.kind]
        return f"{self.cell.name} {what} against {enable}, corner {self.corner.name}"

    def bracket(self):
        return {"setup": SETUP_BRACKET, "hold": HOLD_BRACKET, "pulse": PULSE_BRACKET}[self.kind]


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


def analysis(ramp, end, nets, since):
    """The transient to end and, for each judged net, its final level and its extremes after since."""
    lines = [f"tran {ramp / 4:.6g} {end + ramp:.6g}"]
    for index, net in enumerate(nets):
        lines += [f"meas tran final{index} find v({net}) at={end:.6g}",
                  f"meas tran lowest{index} min v({net}) from={since:.6g} to={end:.6g}",
                  f"meas tran highest{index} max v({net}) from={since:.6g} to={end:.6g}"]
    return lines


def constraint_trial(job, value):
    """One trial of a constraint search: the output level at the end tells whether the wanted value was stored.

    Every run starts with the enable high, so the inputs set the latch and no node needs an .ic."""
    cell, vdd = job.cell, job.corner.vdd
    data, enable = job.pair
    ramp = measure.ramp(CONSTRAINT_SLEW)
    opened = measure.START + OPEN_SECONDS
    side = next(iter(cell.others(job.pair)))
    fixed = [f"v{measure.node(pin)} {measure.node(pin)} 0 {vdd * level:.6g}" for pin, level in side.items()]

    if job.kind == "pulse":
        # the old value is written first, so the stack nodes carry their real charge into the pulse
        closed = measure.START + OPEN_SECONDS / 3
        points = [(0, vdd), (closed - ramp / 2, vdd), (closed + ramp / 2, 0)] + pulse(opened, value, vdd, ramp)[1:]
        moving = [(enable, points)]
        fixed.append(source(data, edge(0, closed + OPEN_SECONDS / 3, vdd * (1 - job.level), vdd * job.level,
                                       CONSTRAINT_SLEW)))
        wanted = cell.stored(job.level)
        last = opened + ramp + max(value, 0)
    else:
        closed = opened + ramp / 2
        fixed.append(source(enable, [(0, vdd), (closed - ramp / 2, vdd), (closed + ramp / 2, 0)]))
        first, second = 1 - job.level, job.level
        at = closed - value if job.kind == "setup" else closed + value
        moving = [(data, edge(0, at, vdd * first, vdd * second, CONSTRAINT_SLEW))]
        wanted = cell.stored(second) if job.kind == "setup" else cell.stored(first)
        last = max(closed, at)
    end = last + ramp + SETTLE_SECONDS
    output = measure.node(cell.output)
    return Trial(moving, fixed, analysis(ramp, end, [output], 0), [cell.output], [wanted])


def deck(job, trial, control=()):
    """The circuit with the trial's sources; control lines, if given, make it a batch deck of its own."""
    lines = measure.header(job, job.title)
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


def run_constraint(job):
    """The constraint in s."""
    return bisection(job, constraint_trial)
