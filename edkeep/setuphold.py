import argparse
import concurrent.futures
import contextlib
import dataclasses
import math
import os
import shutil
import sys
from pathlib import Path

from edkeep import modes
from edkeep.char import liberty, spice
from edkeep.char.errors import CharError
from edkeep.modes import Failure

# (clock or enable slew, data slew) in ns: grid points, the point that the upset window, the Verilog model and the
# ratios read, and four points between grid points on both axes, two of them in the middle of the widest steps
SLEWS = ((0.8, 0.05), (2.0, 0.05), (0.8, 2.0), (2.0, 2.0), (0.3, 0.3), (0.55, 0.2), (1.4, 0.55), (0.65, 0.2),
         (1.65, 0.55))

LIBERTY = {"tt": Path("lib/edkeep_tt_3p30V_25C.lib"), "ss": Path("lib/edkeep_ss_3p00V_125C.lib")}
LOAD_F = 1e-15
TOLERANCE = 0.05
TOLERANCE_FLOOR_NS = 0.002
STORED_SHARE = 0.1

# in-use sequence, ns
SHARP_SLEW_NS = 0.05
FIRST_CLOSE_NS = 0.5
CLOSED_NS = 2.0
OPEN_BEFORE_DATA_NS = 0.5
OPEN_BEFORE_CLOSE_NS = 1.5
SETTLE_NS = 3.0
OPTIONS = ".option method=gear reltol=1e-3 chgtol=1e-16 trtol=1"
# the sequence in use, and the enable open from the start as the sign-off arcs check starts
STARTS = ("in_use", "open")
MAX_STEP = "100p"


@dataclasses.dataclass(frozen=True)
class Arc:
    """Data pin against the edge that closes its latch; each judged net holds the inverse of the data if it inverts."""

    cell: str
    data: str
    clock: str
    closing_rising: bool
    moving: tuple
    levels: tuple
    nets: tuple

    @property
    def name(self):
        return f"{self.data}_{self.clock}"


SYSTEM = (("TEST", 0), ("CAPTURE", 1), ("UPDATE", 0), ("SCA", 0), ("SCB", 0))
SHIFT = (("TEST", 1), ("CAPTURE", 0), ("UPDATE", 0), ("SCB", 0), ("CLK_SYS", 0), ("CLK_SCAN", 0), ("D", 0))
SLICE_NETS = (("xdut.xph2_m", True), ("xdut.xla_m", True))
LA_NET = (("xdut.xla_m", True),)

ARCS = {
    "edk_dlat_1": (
        Arc("edk_dlat_1", "D", "G", False, ("G",), (), (("qn", True),)),
    ),
    "edk_dlat2_1": (
        Arc("edk_dlat2_1", "D1", "G1", False, ("G1",), (("G2", 0), ("D2", 0)), (("q", False),)),
        Arc("edk_dlat2_1", "D2", "G2", False, ("G2",), (("G1", 0), ("D1", 0)), (("q", False),)),
    ),
    "edk_biser": (
        Arc("edk_biser", "D", "CLK_SYS", True, ("CLK_SYS", "CLK_SCAN"), SYSTEM + (("SI", 0),), SLICE_NETS),
        Arc("edk_biser", "SI", "SCA", False, ("SCA",), SHIFT, LA_NET),
    ),
    "edk_mbiser": (
        Arc("edk_mbiser", "D", "CLK_SYS", True, ("CLK_SYS", "CLK_SCAN"), SYSTEM + (("SHIFT", 0), ("SDI", 0)),
            SLICE_NETS),
        Arc("edk_mbiser", "SDI", "SCA", False, ("SCA",), SHIFT + (("SHIFT", 1),), LA_NET),
    ),
}


# liberty

@dataclasses.dataclass(frozen=True)
class Limit:
    arc: Arc
    kind: str
    rising: bool
    clock_slew: float
    data_slew: float
    value: float

    @property
    def tolerance(self):
        return max(TOLERANCE * abs(self.value), TOLERANCE_FLOOR_NS)

    @property
    def edge(self):
        return "rise" if self.rising else "fall"


def _number(library, key, where):
    try:
        return float(library.get(key))
    except (TypeError, ValueError):
        raise Failure(f"{where}: the library gives no number for {key}") from None


def ramp_factor(library, where):
    """Rail-to-rail ramp over the slew that the Liberty states, from its thresholds and derate."""
    factors = set()
    for edge in ("rise", "fall"):
        lower = _number(library, f"slew_lower_threshold_pct_{edge}", where)
        upper = _number(library, f"slew_upper_threshold_pct_{edge}", where)
        if not 0 <= lower < upper <= 100:
            raise Failure(f"{where}: slew thresholds {lower:g} and {upper:g} of {edge} are not in order")
        factors.add(_number(library, "slew_derate_from_library", where) * 100 / (upper - lower))
        if _number(library, f"input_threshold_pct_{edge}", where) != 50:
            raise Failure(f"{where}: input_threshold_pct_{edge} is not 50")
    if len(factors) != 1:
        raise Failure(f"{where}: the rise and fall slew thresholds differ")
    unit = str(library.get("time_unit", ""))
    if unit != "1ns":
        raise Failure(f"{where}: time_unit is '{unit}', not 1ns")
    return factors.pop()


def _axis(group, key, where):
    entry = group.get(key)
    if entry is None:
        return None
    try:
        axis = [float(word) for part in entry for word in str(part).split(",") if word.strip()]
    except ValueError:
        raise Failure(f"{where}: {key} of {group.kind} ({group.name}) is not a list of numbers") from None
    if not axis or any(later <= earlier for earlier, later in zip(axis, axis[1:])):
        raise Failure(f"{where}: {key} of {group.kind} ({group.name}) does not rise strictly")
    return axis


def _segment(axis, value):
    """Lower index and fraction of the pair of index values that interpolate, or extrapolate, to value."""
    if len(axis) == 1:
        return 0, 0.0
    low = len(axis) - 2
    for index in range(len(axis) - 1):
        if value <= axis[index + 1]:
            low = index
            break
    return low, (value - axis[low]) / (axis[low + 1] - axis[low])


def interpolate(table, library, clock_slew, data_slew, where):
    """The table at the two slews, bilinear as a timing tool reads it; a scalar as it is."""
    try:
        rows = liberty.values(table)
    except CharError as error:
        raise Failure(f"{where}: {error}") from None
    if table.name == "scalar":
        if len(rows) != 1 or len(rows[0]) != 1:
            raise Failure(f"{where}: {table.kind} (scalar) holds {sum(map(len, rows))} values, not one")
        return rows[0][0]

    template = library.first("lu_table_template", table.name)
    if template is None:
        raise Failure(f"{where}: no lu_table_template {table.name}")
    slews = {"related_pin_transition": clock_slew, "constrained_pin_transition": data_slew}
    axes = []
    for number in (1, 2, 3):
        variable = template.get(f"variable_{number}")
        if variable is None:
            break
        if number == 3 or variable not in slews:
            raise Failure(f"{where}: template {table.name} has variable_{number} {variable}, which a constraint "
                          f"does not take")
        axis = _axis(table, f"index_{number}", where) or _axis(template, f"index_{number}", where)
        if axis is None:
            raise Failure(f"{where}: template {table.name} has no index_{number}")
        axes.append((axis, slews[variable]))
    if not axes:
        raise Failure(f"{where}: template {table.name} has no variable_1")

    if len(axes) == 1:
        (axis, value), = axes
        if len(rows) != 1 or len(rows[0]) != len(axis):
            raise Failure(f"{where}: {table.kind} ({table.name}) is not one row of {len(axis)} values")
        low, fraction = _segment(axis, value)
        high = min(low + 1, len(axis) - 1)
        return rows[0][low] + fraction * (rows[0][high] - rows[0][low])

    (first, x), (second, y) = axes
    if len(rows) != len(first) or any(len(row) != len(second) for row in rows):
        raise Failure(f"{where}: {table.kind} ({table.name}) is not {len(first)} rows of {len(second)} values")
    row, t = _segment(first, x)
    column, u = _segment(second, y)
    below, right = min(row + 1, len(first) - 1), min(column + 1, len(second) - 1)
    return ((1 - t) * (1 - u) * rows[row][column] + t * (1 - u) * rows[below][column]
            + (1 - t) * u * rows[row][right] + t * u * rows[below][right])


def constraint_table(library, arc, kind, rising, where):
    cell = library.first("cell", arc.cell)
    if cell is None:
        raise Failure(f"{where}: no cell {arc.cell}")
    pin = cell.first("pin", arc.data)
    if pin is None:
        raise Failure(f"{where}: {arc.cell} has no pin {arc.data}")
    timing_type = f"{kind}_{'rising' if arc.closing_rising else 'falling'}"
    found = [timing for timing in pin.all("timing")
             if timing.get("timing_type") == timing_type and str(timing.get("related_pin", "")).split() == [arc.clock]]
    if len(found) != 1:
        raise Failure(f"{where}: {arc.cell}/{arc.data} has {len(found) or 'no'} {timing_type} arc"
                      f"{'s' if len(found) > 1 else ''} against {arc.clock}")
    kind_of_table = "rise_constraint" if rising else "fall_constraint"
    table = found[0].first(kind_of_table)
    if table is None:
        raise Failure(f"{where}: the {timing_type} arc of {arc.cell}/{arc.data} against {arc.clock} has no "
                      f"{kind_of_table}")
    return table


def limits(library, arcs, where):
    found = []
    for arc in arcs:
        for kind in ("setup", "hold"):
            for rising in (True, False):
                table = constraint_table(library, arc, kind, rising, where)
                for clock_slew, data_slew in SLEWS:
                    value = interpolate(table, library, clock_slew, data_slew,
                                        f"{where}: {arc.cell}/{arc.data} {kind} {'rise' if rising else 'fall'}")
                    if not math.isfinite(value):
                        raise Failure(f"{where}: {arc.cell}/{arc.data} {kind} gives {value}")
                    found.append(Limit(arc, kind, rising, clock_slew, data_slew, value))
    return found


def read_library(path):
    try:
        library = liberty.read(path)
    except CharError as error:
        raise Failure(str(error)) from None
    return library, ramp_factor(library, path)


# stimulus

@dataclasses.dataclass(frozen=True)
class Trial:
    sources: tuple
    nets: tuple
    wanted: tuple
    hold: bool
    closing: float
    end: float
    step: float


def trial(limit, value, factor, vdd, start="in_use"):
    """The in-use sequence: the latch writes and holds the old data, opens again, then the data edge and the
    closing edge under test. value puts the data edge that far before (setup) or after (hold) the closing edge.
    Start "open" keeps the enable open from time 0 to the same closing edge."""
    arc = limit.arc
    sharp = SHARP_SLEW_NS * factor
    clock_ramp, data_ramp = limit.clock_slew * factor, limit.data_slew * factor
    lead = value if limit.kind == "setup" else -value

    # enable levels
    opened, shut = (0.0, vdd) if arc.closing_rising else (vdd, 0.0)
    reopened = FIRST_CLOSE_NS + CLOSED_NS + sharp / 2
    closing = reopened + max(OPEN_BEFORE_CLOSE_NS + clock_ramp / 2, OPEN_BEFORE_DATA_NS + data_ramp / 2 + lead)
    enable = [(0.0, opened), (FIRST_CLOSE_NS - sharp / 2, opened), (FIRST_CLOSE_NS + sharp / 2, shut),
              (reopened - sharp, shut), (reopened, opened), (closing - clock_ramp / 2, opened),
              (closing + clock_ramp / 2, shut)]
    if start == "open":
        enable = [enable[0]] + enable[5:]

    # data edge
    old, new = (0, 1) if limit.rising else (1, 0)
    middle = closing - lead
    data = [(0.0, old * vdd), (middle - data_ramp / 2, old * vdd), (middle + data_ramp / 2, new * vdd)]

    sources = tuple((pin, tuple(enable)) for pin in arc.moving) + ((arc.data, tuple(data)),)
    kept = new if limit.kind == "setup" else old
    wanted = tuple(1 - kept if inverts else kept for _, inverts in arc.nets)
    end = max(closing + clock_ramp / 2, middle + data_ramp / 2) + SETTLE_NS
    return Trial(sources, tuple(net for net, _ in arc.nets), wanted, limit.kind == "hold", closing, end, sharp / 4)


def pwl(points):
    return " ".join(f"{time * 1e-9:.9g} {volts:.6g}" for time, volts in points)


def commands(run):
    lines = [f"alter @vin_{pin.lower()}[pwl] = [ {pwl(points)} ]" for pin, points in run.sources]
    lines.append(f"tran {run.step * 1e-9:.6g} {(run.end + 0.1) * 1e-9:.9g} 0 {MAX_STEP}")
    for index, net in enumerate(run.nets):
        window = f"from={run.closing * 1e-9:.9g} to={run.end * 1e-9:.9g}"
        lines += [f"meas tran final{index} find v({net}) at={run.end * 1e-9:.9g}",
                  f"meas tran lowest{index} min v({net}) {window}",
                  f"meas tran highest{index} max v({net}) {window}"]
    return lines + ["destroy all"]


def names(run):
    return [f"{kind}{index}" for index in range(len(run.nets)) for kind in ("final", "lowest", "highest")]


def judge(run, found, vdd, where):
    """True when every judged net ends at the wanted rail (and a held net never crossed half swing after the
    closing edge), False when one ends at the other rail, an error when one ends at neither."""
    stored = True
    for index, (net, level) in enumerate(zip(run.nets, run.wanted)):
        try:
            final, lowest, highest = (found[f"{kind}{index}"] for kind in ("final", "lowest", "highest"))
        except KeyError as missing:
            raise Failure(f"{where}: no {missing.args[0]} for {net}") from None
        if not all(map(math.isfinite, (final, lowest, highest))):
            raise Failure(f"{where}: {net} has no finite level")
        if abs(final - vdd * level) <= STORED_SHARE * vdd:
            if run.hold and not (lowest > vdd / 2 if level else highest < vdd / 2):
                stored = False
        elif abs(final - vdd * (1 - level)) <= STORED_SHARE * vdd:
            stored = False
        else:
            raise Failure(f"{where}: {net} ends at {final:.4g} V, at neither level")
    return stored


# points

@dataclasses.dataclass(frozen=True)
class Outcome:
    """Whether the wanted value is stored with the data edge one tolerance beyond the Liberty value and one
    tolerance inside it."""

    limit: Limit
    beyond: bool
    inside: bool

    @property
    def reasons(self):
        found = []
        if not self.beyond:
            found.append(f"fails {self.limit.tolerance * 1e3:.1f} ps beyond the Liberty value, which is optimistic "
                         f"by more than the tolerance")
        if self.inside:
            found.append(f"still passes {self.limit.tolerance * 1e3:.1f} ps inside it, so the Liberty value is "
                         f"pessimistic by more than the tolerance")
        return found

    def line(self):
        limit = self.limit
        arc = limit.arc
        closing = "rise" if arc.closing_rising else "fall"

        def word(stored):
            return "stored" if stored else "lost"

        return (f"{arc.cell}  {limit.kind} {arc.data} {limit.edge} against {arc.clock} {closing}  "
                f"slews {limit.clock_slew:g} {limit.data_slew:g} ns  L {limit.value:.4f} ns  "
                f"at L+tol {limit.value + limit.tolerance:.4f} ns {word(self.beyond)}  "
                f"at L-tol {limit.value - limit.tolerance:.4f} ns {word(self.inside)}")


def evaluate(limit, stores):
    """stores(value) tells whether the wanted value is kept with the data edge at value."""
    return Outcome(limit, stores(limit.value + limit.tolerance), stores(limit.value - limit.tolerance))


@dataclasses.dataclass(frozen=True)
class Job:
    arc: Arc
    kind: str
    limits: tuple
    ports: tuple
    directions: tuple
    header: str
    netlist: str
    vdd: float
    factor: float
    folder: str

    @property
    def title(self):
        closing = "rise" if self.arc.closing_rising else "fall"
        return f"{self.kind} of {self.arc.data} against {self.arc.clock} {closing} on {self.arc.cell}"


def deck(job, first):
    directions = dict(job.directions)
    fixed = dict(job.arc.levels)
    driven = {pin for pin, _ in first.sources}
    lines = [f"* {job.title}", f'.include "{job.header}"', f'.include "{job.netlist}"', OPTIONS, "",
             f"vvdd vdd 0 {job.vdd:.6g}"]
    for pin, points in first.sources:
        lines.append(f"vin_{pin.lower()} {pin.lower()} 0 pwl({pwl(points)})")
    for pin, kind in directions.items():
        if kind == "I" and pin not in driven:
            lines.append(f"vin_{pin.lower()} {pin.lower()} 0 {job.vdd * fixed[pin]:.6g}")
    nodes = [{"VDD": "vdd", "VSS": "0"}.get(port.upper(), port.lower()) for port in job.ports]
    lines.append(f"xdut {' '.join(nodes)} {job.arc.cell}")
    lines += [f"cload_{pin.lower()} {pin.lower()} 0 {LOAD_F:g}" for pin, kind in directions.items() if kind == "O"]
    return "\n".join(lines + [".end", ""])


def run_job(job):
    """Every point of one arc, both data edges, from both starts, each start in one ngspice process. A data edge
    is stored only where it is stored from both starts."""
    count = 0
    try:
        with contextlib.ExitStack() as stack:
            sessions = {}
            for start in STARTS:
                first = trial(job.limits[0], job.limits[0].value, job.factor, job.vdd, start)
                folder = Path(job.folder) if start == STARTS[0] else Path(job.folder) / start
                sessions[start] = stack.enter_context(spice.Session(deck(job, first), folder, "setuphold"))

            def stores(limit):
                def run(value):
                    nonlocal count
                    for start, session in sessions.items():
                        what = f"trial {count}, {limit.kind} {limit.edge} at {value:.6g} ns, start {start}"
                        count += 1
                        current = trial(limit, value, job.factor, job.vdd, start)
                        found = session.step(commands(current), names(current), what)
                        if not judge(current, found, job.vdd, f"{session.log}, {what}"):
                            return False
                    return True
                return run

            return [evaluate(limit, stores(limit)) for limit in job.limits]
    except CharError as error:
        raise Failure(f"{job.title}: {error}") from None
    except Failure as failure:
        raise Failure(f"{job.title}: {failure}") from None


# setting

def _setting(arguments):
    if "SIGNOFF_HEADER" in os.environ:
        if arguments.corner or arguments.netlist or arguments.dir:
            raise Failure("under signoff the corner, netlist and folder come from its environment, "
                          "so --corner, --netlist and --dir are refused")
        return modes.signoff_setting()
    if not arguments.corner:
        raise Failure("no corner: give --corner, or run under signoff")
    corner = modes.CORNERS[arguments.corner]
    folder = arguments.dir or Path("build/setuphold", arguments.cell, corner.name)
    header, _ = modes.standalone_header(corner, folder)
    netlist = arguments.netlist or Path(f"build/extracted/{arguments.cell}.spice")
    if not netlist.is_file():
        raise Failure(f"{netlist}: no such netlist")
    return dict(corner=corner.name, vdd=corner.vdd, header=header, netlist=netlist, folder=folder)


def _pins(arc, ports, directions, netlist):
    if {port.lower() for port in ports} != {pin.lower() for pin in directions}:
        raise Failure(f"{netlist}: the ports of {arc.cell} differ from the schematic's pins")
    inputs = {pin for pin, kind in directions.items() if kind == "I"}
    named = {arc.data, *arc.moving, *(pin for pin, _ in arc.levels)}
    if named - inputs:
        raise Failure(f"{arc.cell} has no input {', '.join(sorted(named - inputs))}")
    if inputs - named:
        raise Failure(f"the {arc.data} arc of {arc.cell} leaves {', '.join(sorted(inputs - named))} undriven")
    others = [pin for pin, kind in directions.items() if kind not in ("I", "O") and pin.upper() not in ("VDD", "VSS")]
    if others:
        raise Failure(f"{arc.cell}: the bench does not know how to bias {', '.join(others)}")


def jobs(cell, setting, library_path):
    arcs = ARCS[cell]
    library, factor = read_library(library_path)
    found = limits(library, arcs, library_path)

    netlist = Path(setting["netlist"])
    if not netlist.is_file():
        raise Failure(f"{netlist}: no such netlist")
    ports, _ = modes.subcircuit_ports(netlist.read_text(), cell, netlist)
    directions = modes.pin_directions(Path(f"cells/{cell}/{cell}.cdl"), cell)
    work = []
    for arc in arcs:
        _pins(arc, ports, directions, netlist)
        for kind in ("setup", "hold"):
            chosen = tuple(limit for limit in found if limit.arc == arc and limit.kind == kind)
            work.append(Job(arc, kind, chosen, tuple(ports), tuple(directions.items()),
                            str(Path(setting["header"]).resolve()), str(netlist.resolve()), setting["vdd"], factor,
                            str(Path(setting["folder"]) / f"{kind}_{arc.name}")))
    return work


def _arguments(argv):
    parser = argparse.ArgumentParser(prog="python3 -m edkeep.setuphold")
    parser.add_argument("--cell", required=True, choices=sorted(ARCS))
    parser.add_argument("--corner", choices=sorted(modes.CORNERS))
    parser.add_argument("--netlist", type=Path)
    parser.add_argument("--liberty", type=Path)
    parser.add_argument("--dir", type=Path)
    return parser.parse_args(argv)


def main(argv=None):
    arguments = _arguments(argv)
    try:
        if not shutil.which("ngspice"):
            raise Failure("ngspice is not on PATH")
        setting = _setting(arguments)
        if setting["corner"] not in LIBERTY and not arguments.liberty:
            raise Failure(f"no Liberty file for corner {setting['corner']}")
        work = jobs(arguments.cell, setting, arguments.liberty or LIBERTY[setting["corner"]])

        workers = max(1, min(len(work), len(os.sched_getaffinity(0))))
        with concurrent.futures.ProcessPoolExecutor(max_workers=workers) as pool:
            futures = [pool.submit(run_job, job) for job in work]
            results, failures = [], []
            for future in futures:
                try:
                    results.append(future.result())
                except (Failure, CharError) as failure:
                    failures.append(str(failure))
        if failures:
            raise Failure("\n".join(failures))
    except (Failure, CharError) as failure:
        print(f"setuphold: {failure}", file=sys.stderr)
        return 2

    outcomes = [outcome for result in results for outcome in result]
    misses = [outcome for outcome in outcomes if outcome.reasons]
    for outcome in outcomes:
        print(outcome.line())
    for outcome in misses:
        limit = outcome.limit
        print(f"miss  {limit.arc.cell} {limit.kind} {limit.arc.data} {limit.edge} at slews {limit.clock_slew:g} "
              f"{limit.data_slew:g} ns, corner {setting['corner']}, L {limit.value:.4f} ns: "
              f"{' and '.join(outcome.reasons)}")
    print(f"misses = {len(misses)}")
    print(f"optimistic = {sum(not outcome.beyond for outcome in outcomes)}")
    print(f"points = {len(outcomes)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
