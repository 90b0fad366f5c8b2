import argparse
import bisect
import concurrent.futures
import csv
import dataclasses
import math
import os
import random
import re
import shutil
import sys
from pathlib import Path

from edkeep import modes
from edkeep.char import liberty
from edkeep.char.errors import CharError
from edkeep.modes import Failure
from edkeep.verilog import constraint

CEILING_FC = 500.0
STEPS = 10
RISE_PS = 10.0
FALL_PS = 100.0

# timeline of every case, as 50 % points in ns
RISE_EDGE = 4.0
FALL_EDGE = 8.0
CHECK = 11.7
DATA_LEAD = 0.5
OFFSETS = (-2.0, -1.0, -0.4, -0.2, -0.1, 0.0, 0.2, 0.5, 1.0, 1.5, 2.0)
EDGES = {"rise": RISE_EDGE, "fall": FALL_EDGE}
DATA = ("held", "toggled")
# integration method, reltol, time step and maximum step in ps, tried in turn on a time step too small
NUMERICS = (("trap", 1e-4, 10, 20), ("gear", 1e-4, 5, 10))
SETTLE_NS = 1.0
INJECTED_SHARE = 0.05
# forced time points after the start of a strike, in ps
GRID_PS = (0, 2, 4, 6, 8, 10, 12.5, 15, 17.5, 20, 25, 30, 35, 40, 50, 60, 70, 80, 100)

# missed-update band: strikes every 50 ps up to the capturing edge, D toggling, at the ceiling
BAND_OFFSETS = tuple(round(-0.6 + 0.05 * step, 2) for step in range(13))
BAND_CLASSES = ("ph2", "la", "clock_sys", "clock_scan")
PERIOD_NS = 25.0

HOLD_MS = 5.0
HOLD_CLASSES = ("ph1", "o1", "lb", "o2")
WORST = Path("tests/cases/upset")


@dataclasses.dataclass(frozen=True)
class Node:
    name: str
    group: str
    kind: str  # storage, clock, logic, output, reference


@dataclasses.dataclass(frozen=True)
class Fixture:
    cell: str
    output: str
    clocks: tuple
    data: str
    levels: dict
    nodes: tuple
    state: dict  # node: level as a function of the stored value, "v" or "!v"
    expect: str  # how the output follows D: "flop" or "latch"
    reference: bool = False

    def node(self, name):
        for node in self.nodes:
            if node.name == name:
                return node
        raise Failure(f"{self.cell}: no struck node {name}")


def _nodes(kind, groups):
    return tuple(Node(name, group, kind) for group, names in groups.items() for name in names)


BISER_NODES = {
    "storage": {
        "ph2": ["xph2_m", "xph2_mb", "ph2_qn"],
        "ph1": ["xph1_m", "xph1_mb"],
        "o1": ["o1"],
        "la": ["xla_m", "xla_mb", "la_q"],
        "lb": ["xlb_m", "xlb_mb"],
        "o2": ["o2"],
    },
    # a strike on a stack node of the C-element acts on Q's drain, as one on Q does
    "output": {"q": ["Q"], "keeper": ["xcel_yb"], "celem": ["xcel_sn", "xcel_sp", "xcel_ten"]},
    "clock": {
        "clock_sys": ["clkn_sys", "xph2_gn", "xph1_g1n", "xph1_g2n"],
        "clock_scan": ["clkn_scan", "xand_xb", "la_en", "xor_xb", "lb_en", "xla_g1n", "xla_g2n", "xlb_gn"],
    },
}
BISER_STATE = {"xph2_m": "!v", "xph2_mb": "v", "ph2_qn": "!v", "xph1_m": "v", "xph1_mb": "!v", "o1": "!v",
               "xla_m": "!v", "xla_mb": "v", "la_q": "v", "xlb_m": "!v", "xlb_mb": "v", "o2": "!v",
               "Q": "v", "xcel_yb": "!v"}


def _slice_nodes(extra=None):
    found = ()
    for kind in ("storage", "output", "clock", "logic"):
        groups = {group: list(names) for group, names in BISER_NODES.get(kind, {}).items()}
        for group, names in (extra or {}).get(kind, {}).items():
            groups.setdefault(group, []).extend(names)
        found += _nodes(kind, groups)
    return found


BISER = Fixture(
    cell="edk_biser",
    output="Q",
    clocks=("CLK_SYS", "CLK_SCAN"),
    data="D",
    levels={"SI": 0, "TEST": 0, "CAPTURE": 1, "UPDATE": 0, "SCA": 0, "SCB": 0},
    nodes=_slice_nodes(),
    state=BISER_STATE,
    expect="flop",
)

# the snapshot AND, the MUX of LA's scan data and the O1 inverter, with SHIFT low as in system mode
MBISER = Fixture(
    cell="edk_mbiser",
    output="Q",
    clocks=("CLK_SYS", "CLK_SCAN"),
    data="D",
    levels={"SDI": 0, "TEST": 0, "CAPTURE": 1, "SHIFT": 0, "UPDATE": 0, "SCA": 0, "SCB": 0},
    nodes=_slice_nodes({
        "clock": {"clock_scan": ["xcap_sn", "xcap_xb", "clk_cap"]},
        "logic": {"o1n": ["o1n"], "mux": ["xmux_sb", "xmux_xb", "xmux_n0", "xmux_n1", "xmux_p0", "xmux_p1",
                                          "la_si"]},
    }),
    state=dict(BISER_STATE, o1n="v", la_si="v"),
    expect="flop",
)

# the unprotected latch, open while G is high and struck while it holds
LATCH = Fixture(
    cell="edk_dlat_1",
    output="QN",
    clocks=("G",),
    data="D",
    levels={},
    nodes=_nodes("reference", {"latch": ["m", "mb"]}),
    state={"m": "!v", "mb": "v", "QN": "!v"},
    expect="latch",
    reference=True,
)

FIXTURES = {fixture.cell: fixture for fixture in (BISER, MBISER, LATCH)}


@dataclasses.dataclass(frozen=True)
class Case:
    value: int
    data: str
    edge: str
    offset: float

    @property
    def time(self):
        return EDGES[self.edge] + self.offset

    def label(self):
        return f"{self.value} {self.data} {self.edge}{self.offset:+g}"


@dataclasses.dataclass
class Window:
    setup: float
    clk_to_q: float

    def holds(self, time):
        return RISE_EDGE - self.setup <= time <= RISE_EDGE + self.clk_to_q


@dataclasses.dataclass
class Drive:
    slew: float
    load: float
    ramp: float


@dataclasses.dataclass
class Wave:
    time: list
    columns: dict

    def at(self, name, when):
        values = self.columns[name]
        k = bisect.bisect_left(self.time, when)
        if k <= 0:
            return values[0]
        if k >= len(self.time):
            return values[-1]
        t0, t1 = self.time[k - 1], self.time[k]
        share = 0 if t1 == t0 else (when - t0) / (t1 - t0)
        return values[k - 1] + share * (values[k] - values[k - 1])

    def span(self, name, start, stop):
        return [(t, v) for t, v in zip(self.time, self.columns[name]) if start <= t <= stop]


@dataclasses.dataclass
class Outcome:
    charge: float
    final: float
    right: bool
    glitch: bool
    transient_ns: float
    extreme: float
    split: bool
    held: bool | None = None
    held_volts: float | None = None
    numerics: int = 0
    injected: float | None = None

    def upset(self, kind):
        return bool(self.cause(kind))

    def cause(self, kind):
        if not self.right:
            return "persistent"
        if self.held is False:
            return "hold"
        if self.glitch and kind in ("storage", "clock", "logic"):
            return "glitch"
        return ""


# setting

def _setting(arguments):
    environment = os.environ
    if "SIGNOFF_HEADER" in environment:
        if arguments.corner or arguments.netlist or arguments.dir:
            raise Failure("under signoff the corner, netlist and folder come from its environment, "
                          "so --corner, --netlist and --dir are refused")
        return [modes.signoff_setting()]

    if not arguments.corner:
        raise Failure("no corner: give --corner, or run under signoff")
    settings = []
    for name in arguments.corner:
        corner = modes.CORNERS[name]
        folder = (arguments.dir or Path("build/upset", arguments.cell)) / corner.name
        header, spiceinit = modes.standalone_header(corner, folder)
        netlist = arguments.netlist or Path(f"build/extracted/{arguments.cell}.spice")
        settings.append(dict(corner=corner.name, vdd=corner.vdd, header=header, spiceinit=spiceinit,
                             netlist=netlist, folder=folder))
    return settings


def netlist_nets(netlist, cell):
    if not netlist.is_file():
        raise Failure(f"{netlist}: no such netlist")
    ports, body = modes.subcircuit_ports(netlist.read_text(), cell, netlist)
    nets = set()
    for line in body:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".ends":
            break
        first = words[0][0].lower()
        if first in "xm":
            terminals = [word for word in words[1:] if "=" not in word][:4]
        elif first in "cr":
            terminals = words[1:3]
        else:
            continue
        nets.update(terminals)
    return ports, nets


# liberty

def library_path(corner, root=Path(".")):
    found = sorted((root / "lib").glob(f"edkeep_{corner}_*.lib"))
    if len(found) != 1:
        raise Failure(f"lib/edkeep_{corner}_*.lib: {len(found)} files, one expected")
    return found[0]


def _cell(library, name, where):
    cell = library.first("cell", name)
    if cell is None:
        raise Failure(f"{where}: no cell {name}")
    return cell


def _axis(group, key, where):
    entry = group.get(key)
    if entry is None:
        raise Failure(f"{where}: {group.kind} {group.name} has no {key}")
    try:
        return [float(word) for word in entry[0].split(",")]
    except ValueError:
        raise Failure(f"{where}: {key} of {group.kind} {group.name} is not a list of numbers") from None


def _header(library, key, where):
    value = library.get(key)
    try:
        return float(value)
    except (TypeError, ValueError):
        raise Failure(f"{where}: the library gives no number for {key}") from None


def drive(library, fixture, where):
    """Slew and load at the middle of the output's delay table, with the ramp that gives that slew."""
    cell = _cell(library, fixture.cell, where)
    pin = cell.first("pin", fixture.output)
    if pin is None:
        raise Failure(f"{where}: {fixture.cell} has no pin {fixture.output}")
    table = next((group for timing in pin.all("timing") for group in timing.groups
                  if group.kind in ("cell_rise", "cell_fall")), None)
    if table is None:
        raise Failure(f"{where}: {fixture.cell}/{fixture.output} has no delay table")
    template = library.first("lu_table_template", table.name)
    if template is None:
        raise Failure(f"{where}: no lu_table_template {table.name}")
    slews, loads = _axis(template, "index_1", where), _axis(template, "index_2", where)
    lower = _header(library, "slew_lower_threshold_pct_rise", where)
    upper = _header(library, "slew_upper_threshold_pct_rise", where)
    derate = _header(library, "slew_derate_from_library", where)
    if not 0 <= lower < upper <= 100:
        raise Failure(f"{where}: slew thresholds {lower} and {upper} are not in order")
    slew = slews[len(slews) // 2]
    return Drive(slew, loads[len(loads) // 2], slew * derate * 100 / (upper - lower))


def _clock_tables(pin, kind, edges, clocks, where):
    """The tables of both edges of every arc of one timing type from one of the clocks."""
    tables = []
    for timing in pin.all("timing") if pin else []:
        if timing.get("timing_type") != kind or str(timing.get("related_pin")).strip('"') not in clocks:
            continue
        for edge in edges:
            group = timing.first(edge)
            if group is None:
                raise Failure(f"{where}: {kind} arc of {pin.name} has no {edge}")
            try:
                tables.append(liberty.values(group))
            except CharError as error:
                raise Failure(str(error)) from None
    return tables


def setups(library, fixture, slew, where):
    """Setup of D against each clock and data edge, at the slew that the bench drives clock and data with."""
    cell = _cell(library, fixture.cell, where)
    pin = cell.first("pin", fixture.data)
    found = []
    for timing in pin.all("timing") if pin else []:
        related = str(timing.get("related_pin")).strip('"')
        if timing.get("timing_type") != "setup_rising" or related not in fixture.clocks:
            continue
        for edge in ("rise_constraint", "fall_constraint"):
            label = f"{where}: {fixture.cell}/{fixture.data} setup_rising {edge} against {related}"
            try:
                found.append(constraint(timing.first(edge), library, label).at(slew, slew, label))
            except CharError as error:
                raise Failure(str(error)) from None
    if not found:
        raise Failure(f"{where}: no setup of {fixture.data} against {', '.join(fixture.clocks)}")
    return found


def window(library, fixture, where):
    """Setup of D at the bench's slew and the clock to output delay at the middle point, both the larger of rise
    and fall."""
    cell = _cell(library, fixture.cell, where)
    setup = max(setups(library, fixture, drive(library, fixture, where).slew, where))
    delays = _clock_tables(cell.first("pin", fixture.output), "rising_edge", ("cell_rise", "cell_fall"),
                           fixture.clocks, where)
    if not delays:
        raise Failure(f"{where}: no delay from {', '.join(fixture.clocks)} to {fixture.output}")
    middle = [rows[len(rows) // 2][len(rows[0]) // 2] for rows in delays]
    return Window(setup, max(middle))


# decks

def level(word, value):
    return value if word == "v" else 1 - value


def expected(fixture, case):
    """Output at the check, as a logic value."""
    data = case.value
    if fixture.expect == "latch":
        return 1 - data
    if case.data == "toggled" and case.edge == "rise":
        return 1 - data
    return data


def _pwl(points, vdd, ramp):
    pairs = [(0.0, points[0][1])]
    for when, value in points[1:]:
        pairs += [(when - ramp / 2, pairs[-1][1]), (when + ramp / 2, value)]
    return "pwl(" + " ".join(f"{time:.4f}n {value * vdd:g}" for time, value in pairs) + ")"


def node_name(node, ports):
    for port in ports:
        if port.lower() == node.lower():
            return f"n_{port.lower()}"
    return f"xdut.{node}"


def _inputs(fixture, ports, clock, data, vdd):
    """Sources of every input pin: the clock and D as given, the other pins at their levels."""
    lines = []
    for port in ports:
        if port.upper() in modes.SUPPLIES or port == fixture.output:
            continue
        if port in fixture.clocks:
            source = clock
        elif port == fixture.data:
            source = data
        elif port in fixture.levels:
            source = f"{fixture.levels[port] * vdd:g}"
        else:
            continue
        lines.append(f"v_{port.lower()} n_{port.lower()} 0 {source}")
    return lines


def probe_names(fixture, nets):
    """Columns of a run's waveform: the output, every struck node, then O1 and O2 where the cell has them."""
    names = ["out"] + [node.name for node in fixture.nodes]
    return names + [extra for extra in ("o1", "o2") if extra in nets and extra not in names]


def _top(fixture, setting, ports, drive, title):
    nodes = [modes.SUPPLIES.get(port.upper()) or f"n_{port.lower()}" for port in ports]
    return [f"* {title}", f'.include "{Path(setting["header"]).resolve()}"',
            f'.include "{Path(setting["netlist"]).resolve()}"', "",
            f"vsupply supply 0 {setting['vdd']:g}", f"xdut {' '.join(nodes)} {fixture.cell}",
            f"cload n_{fixture.output.lower()} 0 {drive.load * 1000:g}f", ""]


def deck(fixture, case, setting, ports, nets, drive, strike=None, charge=0.0, state=False, title="", numerics=0):
    """A strike run: strike is (node, sense) with sense 'discharge' or 'charge'."""
    vdd = setting["vdd"]
    lines = _top(fixture, setting, ports, drive, title)

    clock = [(0.0, 0), (RISE_EDGE, 1), (FALL_EDGE, 0)]
    data = [(0.0, case.value)]
    if case.data == "toggled":
        data.append((EDGES[case.edge] - DATA_LEAD, 1 - case.value))
    lines += _inputs(fixture, ports, _pwl(clock, vdd, drive.ramp), _pwl(data, vdd, drive.ramp), vdd)

    striking = bool(strike) and charge > 0
    if striking:
        node, sense = strike
        name = node_name(node, ports)
        plus, minus = (name, "0") if sense == "discharge" else ("0", name)
        # the charge that the run injects is measured through a 0 V source in series
        lines += [f"istrike {plus} nstrike exp(0 {amplitude(charge):.6g} {case.time:.4f}n {RISE_PS:g}p "
                  f"{case.time:.4f}n {FALL_PS:g}p)", f"vstrike nstrike {minus} 0"]
        # the corners of an idle pwl source are breakpoints, so the steps resolve the pulse; at the largest step
        # alone a 31 fC strike on Q at ss injected 5 % less than its source carries
        points = " ".join(f"{case.time + offset / 1000:.4f}n {0.001 * (index % 2):g}"
                          for index, offset in enumerate(GRID_PS))
        lines += [f"vgrid ngrid 0 pwl(0 0 {points})", "rgrid ngrid 0 1meg"]

    initial = " ".join(f"v({node_name(node, ports)})={level(word, case.value) * vdd:g}"
                       for node, word in fixture.state.items())
    method, reltol, step, longest = NUMERICS[numerics]
    lines += ["", f".ic {initial}", f".option method={method} reltol={reltol:g}",
              f".tran {step}p {CHECK + 0.1:g}n 0 {longest}p"]
    if striking:
        lines.append(f".meas tran injected integ i(vstrike) from=0 to={CHECK + 0.1:g}n")
    if state:
        for net in sorted(nets - set(ports)):
            lines.append(f".meas tran state_{net} find v(xdut.{net}) at={CHECK:g}n")
    probes = [f"v({node_name(fixture.output if name == 'out' else name, ports)})"
              for name in probe_names(fixture, nets)]
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=7", "run"]
    if striking:
        # charge of the exp source as ngspice read it: (v2 - v1) (td2 - td1 + tau2 - tau1)
        lines += ["let source = @istrike[exp]",
                  "let strike_charge = (source[1] - source[0]) * (source[4] - source[2] + source[5] - source[3])",
                  "print strike_charge"]
    lines += [f"wrdata wave.txt {' '.join(probes)}", "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def amplitude(charge):
    """Peak current in A of the double exponential that carries charge fC."""
    return charge * 1e-15 / ((FALL_PS - RISE_PS) * 1e-12)


def check_hold(hold_ms):
    if not (math.isfinite(hold_ms) and hold_ms > 0):
        raise Failure(f"the hold time must be a positive number of ms, not {hold_ms:g}")


def hold_deck(fixture, case, setting, ports, state, drive, hold_ms, title=""):
    """The run after a strike that split O1 and O2: the clock stays low and only the keeper holds Q."""
    vdd = setting["vdd"]
    lines = _top(fixture, setting, ports, drive, title)
    data = case.value if case.data == "held" else 1 - case.value
    lines += _inputs(fixture, ports, "0", f"{data * vdd:g}", vdd)
    initial = [f"v({node_name(net, ports)})={volts:.6g}" for net, volts in sorted(state.items())]
    lines += [""] + [f".ic {item}" for item in initial]
    lines += [f".tran {hold_ms * 1e6 / 100:g}n {hold_ms:g}m",
              f".meas tran held find v(n_{fixture.output.lower()}) at={hold_ms:g}m", ".end", ""]
    return "\n".join(lines)


# running

# an operating point found only by stepping can leave the restart of a hold case off its state
STEPPING = re.compile(r"(?i)(gmin|source) stepping failed")


def simulate(build, folder, setting, minutes):
    """Run the deck that build(k) gives with the k-th numerics, going on to the next on a time step too small."""
    for numerics in range(len(NUMERICS)):
        try:
            return ngspice(build(numerics), folder, setting, minutes), numerics
        except Failure as failure:
            if "timestep too small" not in str(failure).lower() or numerics == len(NUMERICS) - 1:
                raise


def ngspice(text, folder, setting, minutes):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(text)
    for stale in ("wave.txt", "ngspice.log"):
        (folder / stale).unlink(missing_ok=True)
    return modes.run_deck(folder, minutes, setting.get("spiceinit"), STEPPING)


def read_wave(path, names):
    if len(set(names)) != len(names):
        raise Failure(f"{path}: a probe is named twice")
    if not path.is_file():
        raise Failure(f"{path}: ngspice wrote no waveform")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise Failure(f"{path}: the waveform has no points")
    header = lines[0].split()
    if len(header) != len(names) + 1:
        raise Failure(f"{path}: {len(header)} columns, {len(names) + 1} expected")
    time, columns = [], {name: [] for name in names}
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise Failure(f"{path}:{number}: unparsed line '{line.strip()}'") from None
        if len(values) != len(header) or not all(math.isfinite(value) for value in values):
            raise Failure(f"{path}:{number}: unparsed line '{line.strip()}'")
        time.append(values[0] * 1e9)
        for name, value in zip(names, values[1:]):
            columns[name].append(value)
    return Wave(time, columns)


MEASURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)")


def measures(text, prefix, log):
    found = {}
    for line in text.splitlines():
        match = MEASURE.match(line)
        if not match or not match[1].lower().startswith(prefix):
            continue
        try:
            value = float(match[2])
        except ValueError:
            raise Failure(f"unparsed measure '{line.strip()}', see {log}") from None
        if not math.isfinite(value):
            raise Failure(f"unparsed measure '{line.strip()}', see {log}")
        found[match[1].lower()[len(prefix):]] = value
    return found


def injected_charge(output, log):
    """Charge in fC of the run's strike source, once its integral over the run agrees with it."""
    source = measures(output, "strike_charge", log).get("")
    integral = measures(output, "injected", log).get("")
    if source is None or integral is None:
        raise Failure(f"ngspice printed no {'strike_charge' if source is None else 'injected'} figure, see {log}")
    source, integral = source * 1e15, integral * 1e15
    # the circuit takes the pulse at the same time points as this sum, so a short sum means a smaller strike;
    # with the forced points of the deck it agrees within 0.01 % on a 31 fC strike
    if not source > 0 or abs(integral - source) > INJECTED_SHARE * source:
        raise Failure(f"the strike source carries {source:.2f} fC but the run injected {integral:.2f} fC, "
                      f"see {log}")
    return source


def crossings(points, middle):
    count, side = 0, None
    for _, volts in points:
        now = volts > middle
        if side is not None and now != side:
            count += 1
        side = now
    return count


def wrong_time(run, control, start, stop, middle):
    """Time that the struck output spends on the other side of mid-rail from the control's."""
    total, previous = 0.0, None
    for when, volts in run.span("out", start, stop):
        differs = (volts > middle) != (control.at("out", when) > middle)
        if previous is not None:
            total += (when - previous[0]) * (differs + previous[1]) / 2
        previous = (when, differs)
    return total


def right(volts, value, vdd):
    return modes.classify(volts, vdd) == value


class Bench:
    def __init__(self, fixture, setting, window, drive, workers, minutes, hold_ms, keep=False):
        self.fixture = fixture
        self.setting = setting
        self.window = window
        self.drive = drive
        self.minutes = minutes
        self.hold_ms = hold_ms
        self.keep = keep
        self.workers = workers
        self.ports, self.nets = netlist_nets(Path(setting["netlist"]), fixture.cell)
        wanted = [node.name for node in fixture.nodes] + list(fixture.state)
        known = {net.lower() for net in self.nets} | {port.lower() for port in self.ports}
        missing = [name for name in wanted if name.lower() not in known]
        if missing:
            raise Failure(f"{setting['netlist']}: no node {', '.join(missing)} in {fixture.cell}")
        for port in (fixture.output, fixture.data, *fixture.clocks, *fixture.levels):
            if port not in self.ports:
                raise Failure(f"{setting['netlist']}: {fixture.cell} has no port {port}")
        self.controls = {}
        self.runs = 0

    def folder(self, *parts):
        return Path(self.setting["folder"]).joinpath(*parts)

    def title(self, what):
        return f"upset bench, {what}, {self.fixture.cell} at {self.setting['corner']}"

    def control(self, case):
        key = (case.value, case.data, case.edge)
        if key not in self.controls:
            where = self.folder("control", f"{case.value}_{case.data}_{case.edge}")
            title = self.title(f"0 fC control, value {case.value}, D {case.data} at the {case.edge} edge")
            simulate(lambda numerics: deck(self.fixture, case, self.setting, self.ports, self.nets, self.drive,
                                           title=title, numerics=numerics), where, self.setting, self.minutes)
            self.runs += 1
            wave = read_wave(where / "wave.txt", probe_names(self.fixture, self.nets))
            final = wave.at("out", CHECK)
            want = expected(self.fixture, case)
            if not right(final, want, self.setting["vdd"]):
                raise Failure(f"{self.fixture.cell} at {self.setting['corner']}: the 0 fC control run leaves "
                              f"{self.fixture.output} at {final:.3f} V where {want} is right "
                              f"(value {case.value}, D {case.data}, {case.edge} edge), see {where}")
            self.controls[key] = wave
        return self.controls[key]

    def sense(self, node, case):
        volts = self.control(case).at(node, case.time)
        return "discharge" if volts > self.setting["vdd"] / 2 else "charge"

    def strike(self, node, case, charge, where, hold=False):
        control = self.control(case)
        sense = self.sense(node.name, case)
        vdd = self.setting["vdd"]
        title = self.title(f"{charge:g} fC on {node.name}, {case.label()}")

        def build(numerics):
            return deck(self.fixture, case, self.setting, self.ports, self.nets, self.drive,
                        (node.name, sense), charge, state=hold, title=title, numerics=numerics)

        output, numerics = simulate(build, where, self.setting, self.minutes)
        self.runs += 1
        wave = read_wave(where / "wave.txt", probe_names(self.fixture, self.nets))
        start = case.time
        want = expected(self.fixture, case)
        final = wave.at("out", CHECK)
        before = crossings(control.span("out", start, CHECK), vdd / 2)
        after = crossings(wave.span("out", start, CHECK), vdd / 2)
        struck = [volts for _, volts in wave.span(node.name, start, min(CHECK, start + SETTLE_NS))]
        extreme = (min(struck) if sense == "discharge" else max(struck)) if struck else math.nan
        split = False
        if "o1" in wave.columns and "o2" in wave.columns:
            o1, o2 = (modes.classify(wave.at(name, CHECK), vdd) for name in ("o1", "o2"))
            split = o1 is None or o2 is None or o1 != o2
        injected = injected_charge(output, where / "ngspice.log")
        outcome = Outcome(charge, final, right(final, want, vdd), after > before,
                          wrong_time(wave, control, start, CHECK, vdd / 2), extreme, split, numerics=numerics,
                          injected=injected)
        if hold and split and outcome.right:
            state = measures(output, "state_", where / "ngspice.log")
            internal = {net.lower() for net in self.nets if net not in self.ports}
            absent = sorted(internal - set(state))
            if absent:
                raise Failure(f"ngspice printed no state of {', '.join(absent[:3])}, see {where / 'ngspice.log'}")
            state[self.fixture.output] = final
            outcome.held_volts, outcome.held = self.hold(case, state, want, where / "hold",
                                                         f"{charge:g} fC on {node.name}")
        if not self.keep:
            (where / "wave.txt").unlink(missing_ok=True)
        return outcome

    def hold(self, case, state, want, where, after):
        """Output volts at the end of the hold from the given node voltages, and whether it is still right."""
        text = hold_deck(self.fixture, case, self.setting, self.ports, state, self.drive, self.hold_ms,
                         title=self.title(f"hold of {self.hold_ms:g} ms after {after}"))
        held = measures(ngspice(text, where, self.setting, self.minutes), "held", where / "ngspice.log")
        self.runs += 1
        if "" not in held:
            raise Failure(f"ngspice printed no held value, see {where / 'ngspice.log'}")
        return held[""], right(held[""], want, self.setting["vdd"])

    def criterion(self, node):
        if node.kind == "output":
            return lambda outcome: outcome.upset(node.kind) or outcome.glitch
        if node.kind == "reference":
            return lambda outcome: not outcome.right
        return lambda outcome: outcome.upset(node.kind)

    def sweep(self, node, case, search, hold):
        where = self.folder("strike", node.name, case.label().replace(" ", "_"))

        def attempt(charge):
            return self.strike(node, case, charge, where / f"{charge:.3f}", hold)

        return bisection(attempt, self.criterion(node), search)


def bisection(attempt, hit, search=True, ceiling=CEILING_FC, steps=STEPS):
    """Ceiling first, then halving between 0 and the ceiling; the result is the least charge that hit."""
    top = attempt(ceiling)
    if not hit(top):
        return None, top, top
    if not search:
        return ceiling, top, top
    low, high, found = 0.0, ceiling, top
    for _ in range(steps):
        middle = (low + high) / 2
        outcome = attempt(middle)
        if hit(outcome):
            high, found = middle, outcome
        else:
            low = middle
    return high, top, found


# sets

@dataclasses.dataclass
class Row:
    corner: str
    node: Node
    case: Case
    qcrit: float | None
    top: Outcome
    found: Outcome
    searched: bool
    in_window: bool

    def line(self):
        charge = "none" if self.qcrit is None else (f"{self.qcrit:.1f}" if self.searched else f"<= {CEILING_FC:g}")
        held = "" if self.top.held is None else f" held {self.top.held_volts:.3f} V"
        cause = self.found.cause(self.node.kind) if self.qcrit is not None else ""
        return (f"strike  {self.corner}  {self.node.name:10s} {self.node.group:10s} {self.case.label():24s} "
                f"qcrit {charge:>8s} fC  extreme {self.top.extreme:7.3f} V  out {self.top.final:6.3f} V"
                f"{'  split' if self.top.split else ''}{held}  transient {self.top.transient_ns:.3f} ns"
                f"{'  window' if self.in_window else ''}{'  ' + cause if cause else ''}"
                f"{'  ' + NUMERICS[self.top.numerics][0] if self.top.numerics else ''}")

    @property
    def leak(self):
        return self.qcrit is not None and not self.in_window and self.top.upset(self.node.kind)


REASON = re.compile(r"(leak|split|transient) on (\w+)")


def read_worst(path, corner, fixture):
    if not path.is_file():
        raise Failure(f"{path}: no worst strike times (make upset-scan writes them)")
    rows, seen = {}, set()
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        fields = [field.strip() for field in next(csv.reader([line]))]
        if fields[0] == "corner":
            continue
        if len(fields) != 6:
            raise Failure(f"{path}:{number}: {len(fields)} fields, 6 expected")
        where, group, edge, offset, data, reason = fields
        if edge not in EDGES or data not in DATA:
            raise Failure(f"{path}:{number}: unknown edge '{edge}' or data '{data}'")
        try:
            offset = float(offset)
        except ValueError:
            raise Failure(f"{path}:{number}: offset '{offset}' is no number") from None
        if where not in modes.CORNERS:
            raise Failure(f"{path}:{number}: unknown corner '{where}'")
        members = [node.name for node in fixture.nodes if node.group == group]
        if not members:
            raise Failure(f"{path}:{number}: {fixture.cell} has no node class '{group}'")
        match = REASON.fullmatch(reason)
        if not match or match[2] not in members:
            raise Failure(f"{path}:{number}: unknown reason '{reason}', not a leak, split or transient on a "
                          f"{group} node")
        if (where, group) in seen:
            raise Failure(f"{path}:{number}: a second worst strike time of {group} at {where}")
        seen.add((where, group))
        if where == corner:
            rows[group] = (edge, offset, data)
    groups = sorted({node.group for node in fixture.nodes})
    absent = [group for group in groups if group not in rows]
    if absent:
        raise Failure(f"{path}: no worst strike time of {', '.join(absent)} at {corner}")
    return rows


def run_ci(bench, worst):
    """Every node at the ceiling once per stored value at its class's worst time; Q is bisected."""
    corner = bench.setting["corner"]
    jobs = []
    for node in bench.fixture.nodes:
        edge, offset, data = worst[node.group]
        for value in (0, 1):
            case = Case(value, data, edge, offset)
            hold = corner == "ss" and node.group in HOLD_CLASSES
            jobs.append((node, case, node.kind in ("output", "reference") and node.group in ("q", "latch"), hold))
    return _run_jobs(bench, jobs)


def run_full(bench):
    jobs = []
    for node in bench.fixture.nodes:
        for value in (0, 1):
            for data in DATA:
                for edge in EDGES:
                    for offset in OFFSETS:
                        jobs.append((node, Case(value, data, edge, offset), True, True))
    return _run_jobs(bench, jobs)


def run_random(bench, seed, draws):
    generator = random.Random(seed)
    jobs = []
    for _ in range(draws):
        node = generator.choice(bench.fixture.nodes)
        edge = generator.choice(sorted(EDGES))
        case = Case(generator.randrange(2), generator.choice(DATA), edge, round(generator.uniform(-2.0, 2.0), 3))
        jobs.append((node, case, False, True))
    return _run_jobs(bench, jobs)


def run_reference(bench):
    jobs = [(node, Case(value, "held", "fall", 2.0), True, False)
            for node in bench.fixture.nodes for value in (0, 1)]
    return _run_jobs(bench, jobs)


def run_band(bench):
    jobs = [(node, Case(value, "toggled", "rise", offset), False, False)
            for node in bench.fixture.nodes if node.group in BAND_CLASSES
            for value in (0, 1) for offset in BAND_OFFSETS]
    return _run_jobs(bench, jobs)


@dataclasses.dataclass
class Band:
    corner: str
    earliest_ps: float | None
    missed: int

    def width_ps(self, setup_ps):
        """The earliest missed strike less the setup time, never below zero."""
        if self.earliest_ps is None:
            return 0.0
        return max(0.0, self.earliest_ps - setup_ps)

    def fraction(self, setup_ps):
        return self.width_ps(setup_ps) / (PERIOD_NS * 1000)

    @property
    def open_ended(self):
        return self.earliest_ps is not None and self.earliest_ps >= -BAND_OFFSETS[0] * 1000 - 1e-6


def band(rows, corner):
    """The earliest strike before the capturing edge that left Q on the old value, and the count of such strikes."""
    missed = [row for row in rows if row.corner == corner and row.case.edge == "rise"
              and row.case.data == "toggled" and row.case.offset <= 0 and not row.top.right]
    earliest = max((-row.case.offset * 1000 for row in missed), default=None)
    return Band(corner, earliest, len(missed))


BAND_FIELDS = ["corner", "earliest_ps", "missed"]
BAND_TIMES_PS = {round(-offset * 1000) for offset in BAND_OFFSETS if offset <= 0}


def write_band(path, bands, command):
    lines = [f"# earliest strike before the capturing edge that missed the update, and the count of missed "
             f"updates, at each corner, as written by {command}",
             f"# the band is the earliest strike less the setup time of D, which is read from the Liberty of the "
             f"corner where the band is used",
             ",".join(BAND_FIELDS)]
    for item in bands:
        earliest = "none" if item.earliest_ps is None else f"{item.earliest_ps:.0f}"
        lines.append(f"{item.corner},{earliest},{item.missed}")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def read_band(path):
    """{corner: Band} from a band file."""
    if not path.is_file():
        raise Failure(f"{path}: no missed-update band (make upset-scan writes it)")
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        fields = [field.strip() for field in line.split(",")]
        if fields == BAND_FIELDS:
            continue
        if len(fields) != len(BAND_FIELDS):
            raise Failure(f"{path}:{number}: {len(fields)} fields, {len(BAND_FIELDS)} expected")
        corner, earliest, missed = fields
        if corner not in modes.CORNERS or corner in found:
            raise Failure(f"{path}:{number}: unknown or repeated corner '{corner}'")
        try:
            item = Band(corner, None if earliest == "none" else float(earliest), int(missed))
        except ValueError:
            raise Failure(f"{path}:{number}: unparsed line") from None
        if item.earliest_ps is not None and item.earliest_ps not in BAND_TIMES_PS:
            raise Failure(f"{path}:{number}: {earliest} ps is no strike time of the band set")
        if item.missed < 0 or (item.missed == 0) != (item.earliest_ps is None):
            raise Failure(f"{path}:{number}: {missed} missed updates do not go with the earliest strike "
                          f"{earliest}")
        found[corner] = item
    if not found:
        raise Failure(f"{path}: no band")
    return found


def report_band(rows, fixture, corner, window):
    for row in rows:
        print(row.line())
    for row in rows:
        if not row.top.right:
            print(f"missed  {row.corner}  {row.node.name} {row.case.label()} at the {CEILING_FC:g} fC ceiling")
    if window is None:
        raise Failure(f"no capture window at {corner}, so the band has no setup time to start from")
    found = band(rows, corner)
    setup_ps = window.setup * 1000
    if found.earliest_ps is None:
        print(f"band: no strike missed the update at {corner}")
    else:
        print(f"band: earliest missed update {found.earliest_ps:.0f} ps before the rising edge, setup "
              f"{setup_ps:.1f} ps")
    if found.open_ended:
        print(f"band: a strike at the first offset ({BAND_OFFSETS[0]:g} ns) missed the update, so the band may "
              f"reach further")
    print(f"band_ps = {found.width_ps(setup_ps):.1f}")
    print(f"band_period_share = {found.fraction(setup_ps):.5f}")
    return found


def _run_jobs(bench, jobs):
    corner = bench.setting["corner"]
    cases = {(case.value, case.data, case.edge): case for _, case, _, _ in jobs}
    with concurrent.futures.ThreadPoolExecutor(max_workers=bench.workers) as pool:
        for future in [pool.submit(bench.control, case) for case in cases.values()]:
            future.result()
        futures = [pool.submit(bench.sweep, node, case, search, hold) for node, case, search, hold in jobs]
        rows, failures = [], []
        for (node, case, search, hold), future in zip(jobs, futures):
            try:
                qcrit, top, found = future.result()
            except Failure as failure:
                failures.append(f"{node.name} {case.label()}: {failure}")
                continue
            inside = bench.window.holds(case.time) if bench.window else False
            rows.append(Row(corner, node, case, qcrit, top, found, search, inside))
    return rows, failures


def worst_times(rows, fixture):
    """Per class and corner, the strike outside the window closest to an upset.

    A leak ranks first, by its charge. On Q a transient comes next, by its least charge, because the sign-off set
    bisects Q at that time. Then comes a strike that leaves O1 and O2 apart at the check, because only the keeper
    holds Q through it, and last the largest time Q spent on the wrong side.
    """
    best = {}
    for row in rows:
        if row.in_window:
            continue
        key = (row.corner, row.node.group)
        if row.leak:
            rank = (0, row.qcrit, 0.0)
        elif row.node.group == "q" and row.qcrit is not None and row.searched:
            rank = (1, row.qcrit, -row.top.transient_ns)
        elif row.top.split:
            rank = (2, 0.0, -row.top.transient_ns)
        else:
            rank = (3, 0.0, -row.top.transient_ns)
        order = (rank, row.case.edge, row.case.offset, row.case.data, row.node.name, row.case.value)
        if key not in best or order < best[key][0]:
            best[key] = (order, row)
    return {key: row for key, (_, row) in sorted(best.items())}


def write_worst(path, rows, fixture, command):
    chosen = worst_times(rows, fixture)
    lines = [f"# worst strike time of each node class outside the capture window, written by {command}",
             "# rank: a leak by its charge, then a transient on Q by its least charge, then a strike that leaves "
             "O1 and O2 apart, then the time Q is wrong",
             "corner,class,edge,offset_ns,data,reason"]
    for (corner, group), row in chosen.items():
        reason = ("leak" if row.leak else "split" if row.top.split else "transient") + f" on {row.node.name}"
        lines.append(f"{corner},{group},{row.case.edge},{row.case.offset:g},{row.case.data},{reason}")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def write_rows(path, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as file:
        writer = csv.writer(file)
        writer.writerow(["corner", "node", "class", "value", "data", "edge", "offset_ns", "qcrit_fc", "window",
                         "cause", "extreme_v", "out_v", "split", "held_v", "transient_ns"])
        for row in rows:
            writer.writerow([row.corner, row.node.name, row.node.group, row.case.value, row.case.data,
                             row.case.edge, f"{row.case.offset:g}",
                             "" if row.qcrit is None else f"{row.qcrit:.2f}", int(row.in_window),
                             row.found.cause(row.node.kind) if row.qcrit is not None else "",
                             f"{row.top.extreme:.3f}", f"{row.top.final:.3f}", int(row.top.split),
                             "" if row.top.held_volts is None else f"{row.top.held_volts:.3f}",
                             f"{row.top.transient_ns:.3f}"])


def read_rows(path):
    if not path.is_file():
        raise Failure(f"{path}: no strike results")
    with open(path, newline="") as file:
        rows = list(csv.DictReader(file))
    wanted = {"corner", "node", "class", "value", "data", "edge", "offset_ns", "qcrit_fc", "window", "cause",
              "extreme_v", "transient_ns"}
    if not rows or not wanted <= set(rows[0]):
        raise Failure(f"{path}: not a table of strike results")
    for number, row in enumerate(rows, 2):
        try:
            row["qcrit"] = float(row["qcrit_fc"]) if row["qcrit_fc"] else None
            row["extreme"] = float(row["extreme_v"])
            row["transient"] = float(row["transient_ns"])
        except ValueError:
            raise Failure(f"{path}:{number}: unparsed row") from None
    return rows


def table_rows(path, fixture):
    """Rows of a finished full scan read back from its table, for its worst strike times."""
    found = []
    for number, entry in enumerate(read_rows(path), 2):
        try:
            node = fixture.node(entry["node"])
            case = Case(int(entry["value"]), entry["data"], entry["edge"], float(entry["offset_ns"]))
            vdd = modes.CORNERS[entry["corner"]].vdd
            final = float(entry["out_v"])
            held_volts = float(entry["held_v"]) if entry["held_v"] else None
        except (KeyError, ValueError, Failure) as error:
            raise Failure(f"{path}:{number}: unparsed row ({error})") from None
        if case.edge not in EDGES or case.data not in DATA or entry["split"] not in ("0", "1") \
                or entry["window"] not in ("0", "1"):
            raise Failure(f"{path}:{number}: unparsed row")
        want = expected(fixture, case)
        held = None if held_volts is None else right(held_volts, want, vdd)
        # the table keeps the cause of the least charge that hit; any hit at the ceiling was an upset or, on an
        # output node, a transient, which the final and held levels tell apart
        top = Outcome(CEILING_FC, final, right(final, want, vdd), entry["cause"] == "glitch", entry["transient"],
                      entry["extreme"], entry["split"] == "1", held, held_volts)
        found.append(Row(entry["corner"], node, case, entry["qcrit"], top, top, True, entry["window"] == "1"))
    return found


def summary(biser, latch):
    """Least bisected charge of each node, outside and inside the window, by corner, as a list-table."""
    corners = sorted({row["corner"] for row in biser}, reverse=True)

    def least(rows):
        found = [row["qcrit"] for row in rows if row["qcrit"] is not None]
        return f"{min(found):.1f}" if found else f"> {CEILING_FC:g}"

    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Node"]
    for corner in corners:
        lines += [f"     - {corner} outside (fC)", f"     - {corner} inside (fC)"]
    nodes = list(dict.fromkeys(row["node"] for row in biser))
    for node in nodes:
        lines.append(f"   * - ``{node}``")
        for corner in corners:
            mine = [row for row in biser if row["node"] == node and row["corner"] == corner]
            outside = [row for row in mine if row["window"] == "0"]
            inside = [row for row in mine if row["window"] == "1"]
            lines += [f"     - {least(outside)}", f"     - {least(inside)}"]
    for node in dict.fromkeys(row["node"] for row in latch):
        lines.append(f"   * - ``{node}`` of edk_dlat_1")
        for corner in corners:
            mine = [row for row in latch if row["node"] == node and row["corner"] == corner]
            lines += [f"     - {least(mine)}", "     -"]
    return "\n".join(lines) + "\n"


def largest_charge(rows):
    """The largest charge in fC of any strike that the set ran, as ngspice read its source."""
    charges = [outcome.injected for row in rows for outcome in (row.top, row.found)]
    if not charges or None in charges:
        raise Failure("no strike run gave its injected charge, so the ceiling is not known")
    return max(charges)


def report(rows, fixture, setting, window, hold_ms, holding):
    for row in rows:
        print(row.line())
    print(f"ceiling_fc = {largest_charge(rows):.1f}")
    if fixture.reference:
        found = [row.qcrit for row in rows if row.qcrit is not None]
        for row in rows:
            if row.qcrit is None:
                print(f"{row.node.name} with value {row.case.value} kept its state at the {CEILING_FC:g} fC ceiling")
        if not found:
            print(f"upset: no storage node of {fixture.cell} flipped at the ceiling", file=sys.stderr)
            return 1
        print(f"qcrit_min_fc = {min(found):.2f}")
        return 0
    leaks = [row for row in rows if row.leak]
    for row in leaks:
        print(f"miss  {row.corner}  {row.node.name} {row.case.label()} "
              f"{row.top.cause(row.node.kind)} at {'<= ' if not row.searched else ''}{row.qcrit:.1f} fC")
    outputs = [row for row in rows if row.node.group == "q"]
    transients = [row.qcrit for row in outputs if row.qcrit is not None and row.searched]
    if window:
        print(f"window: {window.setup * 1000:.1f} ps before the rising edge to {window.clk_to_q * 1000:.1f} ps after it")
    if holding:
        holds = [row for row in rows if row.top.held is not None]
        print(f"hold: {hold_ms:g} ms with the clock stopped low after {len(holds)} strikes that split O1 and O2")
        if not holds:
            raise Failure(f"no strike split O1 and O2 at {setting['corner']}, so no hold case ran")
        print(f"hold_upsets = {sum(row.top.held is False for row in holds)}")
    else:
        print(f"hold: not run at {setting['corner']} in this set")
    if transients:
        print(f"q_transient_fc = {min(transients):.2f}")
        print(f"q_transient_ns = {max(row.top.transient_ns for row in outputs):.3f}")
    else:
        print(f"no output transient on Q below the {CEILING_FC:g} fC ceiling")
    print(f"leaks = {len(leaks)}")
    return 0


# entry

def _arguments(argv):
    parser = argparse.ArgumentParser(prog="python3 -m edkeep.upset")
    parser.add_argument("--cell", required=True, choices=sorted(FIXTURES))
    parser.add_argument("--set", default="ci", choices=("ci", "full", "band", "random"))
    parser.add_argument("--corner", action="append", choices=sorted(modes.CORNERS))
    parser.add_argument("--netlist", type=Path)
    parser.add_argument("--dir", type=Path)
    parser.add_argument("--worst", type=Path)
    parser.add_argument("--band", type=Path)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--draws", type=int, default=40)
    parser.add_argument("--jobs", type=int, default=0)
    parser.add_argument("--hold-ms", type=float, default=HOLD_MS)
    parser.add_argument("--minutes", type=float, default=5)
    parser.add_argument("--keep", action="store_true", help="keep every run's waveform")
    parser.add_argument("--worst-from", type=Path, action="append",
                        help="rewrite the worst strike times from the full.csv tables of finished full scans")
    parser.add_argument("--summary", action="store_true",
                        help="print the table of the full scan and the reference from their results under build/upset")
    return parser.parse_args(argv)


def main(argv=None):
    arguments = _arguments(argv)
    fixture = FIXTURES[arguments.cell]
    status = 0
    try:
        if arguments.summary:
            corners = arguments.corner or sorted(modes.CORNERS)
            folder = arguments.dir or Path("build/upset")
            biser = [row for corner in corners for row in read_rows(folder / fixture.cell / corner / "full.csv")]
            latch = [row for corner in corners for row in read_rows(folder / LATCH.cell / corner / "ci.csv")]
            print(summary(biser, latch), end="")
            return 0
        if arguments.worst_from:
            rows = [row for path in arguments.worst_from for row in table_rows(path, fixture)]
            if fixture.reference or not rows:
                raise Failure("no strike results of a slice to take worst strike times from")
            command = f"python3 -m edkeep.upset --cell {fixture.cell} " + \
                " ".join(f"--worst-from {path}" for path in arguments.worst_from)
            write_worst(arguments.worst or WORST / f"{fixture.cell}_worst.csv", rows, fixture, command)
            return 0
        if not shutil.which("ngspice"):
            raise Failure("ngspice is not on PATH")
        check_hold(arguments.hold_ms)
        settings = _setting(arguments)
        workers = arguments.jobs or len(os.sched_getaffinity(0))
        worst_path = arguments.worst or WORST / f"{fixture.cell}_worst.csv"
        band_path = arguments.band or WORST / f"{fixture.cell}_band.csv"
        if arguments.set == "band" and fixture.reference:
            raise Failure(f"{fixture.cell} is the reference latch, which has no capturing edge to miss")
        every, bands = [], []
        for setting in settings:
            corner = setting["corner"]
            path = library_path(corner)
            try:
                library = liberty.read(path)
            except CharError as error:
                raise Failure(str(error)) from None
            drive_now = drive(library, fixture, path)
            window_now = None if fixture.reference else window(library, fixture, path)
            bench = Bench(fixture, setting, window_now, drive_now, workers, arguments.minutes,
                          arguments.hold_ms, arguments.keep)
            if fixture.reference:
                rows, failures = run_reference(bench)
            elif arguments.set == "ci":
                rows, failures = run_ci(bench, read_worst(worst_path, corner, fixture))
            elif arguments.set == "full":
                rows, failures = run_full(bench)
            elif arguments.set == "band":
                rows, failures = run_band(bench)
            else:
                rows, failures = run_random(bench, arguments.seed, arguments.draws)
            if failures:
                write_rows(Path(setting["folder"]) / f"{arguments.set}.csv", rows)
                raise Failure(f"{len(failures)} strike cases failed at {corner}:\n" + "\n".join(failures))
            holding = arguments.set != "ci" or corner == "ss"
            print(f"{fixture.cell} at {corner}: {bench.runs} ngspice runs, set {arguments.set}")
            if arguments.set == "random" and not fixture.reference:
                for row in rows:
                    print(row.line())
                leaks = sum(row.leak for row in rows)
                print(f"score: {leaks} leaks in {len(rows)} random strikes at the ceiling (seed {arguments.seed})")
            elif arguments.set == "band":
                bands.append(report_band(rows, fixture, corner, window_now))
            else:
                status = max(status, report(rows, fixture, setting, window_now, arguments.hold_ms, holding))
            write_rows(Path(setting["folder"]) / f"{arguments.set}.csv", rows)
            every += rows
        command = f"python3 -m edkeep.upset --cell {fixture.cell} --set {arguments.set} " + \
            " ".join(f"--corner {setting['corner']}" for setting in settings)
        if arguments.set == "full" and not fixture.reference:
            write_worst(worst_path, every, fixture, command)
        if arguments.set == "band":
            write_band(band_path, bands, command)
    except Failure as failure:
        print(f"upset: {failure}", file=sys.stderr)
        return 2
    return status


if __name__ == "__main__":
    sys.exit(main())
