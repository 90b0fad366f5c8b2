import argparse
import concurrent.futures
import csv
import dataclasses
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

STEP_NS = 10.0
EDGE_NS = 0.1
HIGH = 0.9
LOW = 0.1
SUPPLIES = {"VDD": "supply", "VSS": "0"}
STEP_NAME = re.compile(r"[A-Za-z0-9_.-]+")


class Failure(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    section: str
    vdd: float
    temp: float


CORNERS = {
    "tt": Corner("tt", "mos_tt", 3.3, 25),
    "ss": Corner("ss", "mos_ss", 3.0, 125),
}


@dataclasses.dataclass
class Step:
    name: str
    line: int
    sets: dict
    checks: dict


@dataclasses.dataclass
class Table:
    name: str
    path: Path
    inputs: list
    outputs: list
    steps: list


@dataclasses.dataclass
class Mismatch:
    table: str
    index: int
    step: str
    simulator: str
    port: str
    expected: int
    seen: str

    def __str__(self):
        return (f"mismatch  {self.table}  step {self.index} {self.step}  {self.simulator}  "
                f"{self.port}  expected {self.expected}  seen {self.seen}")


@dataclasses.dataclass
class Timing:
    step_ns: float = STEP_NS
    edge_ns: float = EDGE_NS

    def start(self, index):
        return index * self.step_ns

    def sample(self, index):
        return (index + 1) * self.step_ns - self.edge_ns

    def check(self):
        if not 0 < self.edge_ns < self.step_ns / 4:
            raise Failure(f"the edge ({self.edge_ns:g} ns) must be positive and shorter than a quarter of the step "
                          f"({self.step_ns:g} ns)")


# cell pins

def subcircuit_ports(text, cell, source):
    lines = _joined(text)
    for number, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == cell.lower():
            return [word for word in words[2:] if "=" not in word], lines[number + 1:]
    raise Failure(f"{source}: no .subckt {cell}")


def _joined(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def pin_directions(schematic, cell):
    if not schematic.is_file():
        raise Failure(f"{schematic}: no such schematic")
    ports, body = subcircuit_ports(schematic.read_text(), cell, schematic)
    directions = {}
    for line in body:
        if line.split()[:1] and line.split()[0].lower() == ".ends":
            break
        if line.upper().startswith("*.PININFO"):
            for item in line.split()[1:]:
                name, _, kind = item.rpartition(":")
                directions[name] = kind.upper()
    missing = [port for port in ports if port not in directions]
    if missing:
        raise Failure(f"{schematic}: *.PININFO of {cell} does not give the direction of {', '.join(missing)}")
    return {port: directions[port] for port in ports}


# tables

def read_table(path, directions):
    path = Path(path)
    if not path.is_file():
        raise Failure(f"{path}: no such table")

    def error(line, message):
        return Failure(f"{path}:{line}: {message}")

    header, steps, names = None, [], set()
    for number, text in enumerate(path.read_text().splitlines(), 1):
        if not text.strip() or text.lstrip().startswith("#"):
            continue
        fields = [field.strip() for field in next(csv.reader([text]))]

        if header is None:
            header = _read_header(fields, directions, lambda message: error(number, message))
            header_line = number
            continue

        if len(fields) != len(header):
            raise error(number, f"{len(fields)} fields, the header has {len(header)}")
        row = dict(zip(header, fields))
        name = row["step"]
        if not name:
            raise error(number, "no step name")
        if not STEP_NAME.fullmatch(name):
            raise error(number, f"step name '{name}' has characters other than letters, digits, '_', '.' and '-'")
        if name in names:
            raise error(number, f"step '{name}' is named twice")
        names.add(name)

        sets, checks = {}, {}
        for column in header:
            value = row[column]
            if column in ("step", "note"):
                continue
            if directions[column] == "I":
                if value not in ("0", "1", "", "-"):
                    raise error(number, f"input {column} is '{value}', not 0, 1, '-' or blank")
                if value in ("0", "1"):
                    sets[column] = int(value)
            else:
                if value not in ("0", "1", "-"):
                    raise error(number, f"output {column} is '{value}', not 0, 1 or '-'")
                if value != "-":
                    checks[column] = int(value)
        if not steps:
            unset = [column for column in header if directions.get(column) == "I" and column not in sets]
            if unset:
                raise error(number, f"the first step leaves {', '.join(unset)} unset")
        steps.append(Step(name, number, sets, checks))

    if header is None:
        raise Failure(f"{path}: no header line")
    if not steps:
        raise error(header_line, "no steps under the header")
    if not any(step.checks for step in steps):
        raise error(header_line, "no step checks an output")
    inputs = [column for column in header if directions.get(column) == "I"]
    outputs = [column for column in header if directions.get(column) == "O"]
    return Table(path.stem, path, inputs, outputs, steps)


def _read_header(fields, directions, error):
    if not fields or fields[0] != "step":
        raise error("the header must start with the column 'step'")
    seen = set()
    for column in fields:
        if column in seen:
            raise error(f"column '{column}' appears twice")
        seen.add(column)
        if column in ("step", "note"):
            continue
        if column not in directions:
            raise error(f"unknown column '{column}', the cell's pins are {', '.join(directions)}")
        if directions[column] not in ("I", "O"):
            raise error(f"column '{column}' is a {'supply' if column.upper() in SUPPLIES else 'bidirectional'} pin")
    absent = [port for port, kind in directions.items() if kind == "I" and port not in fields]
    if absent:
        raise error(f"the cell's input {', '.join(absent)} has no column")
    return fields


def levels(table):
    state, result = {}, []
    for step in table.steps:
        state.update(step.sets)
        result.append(dict(state))
    return result


# judging

def classify(volts, vdd):
    if volts > HIGH * vdd:
        return 1
    if volts < LOW * vdd:
        return 0
    return None


def compare(table, simulator, seen):
    found = []
    for index, step in enumerate(table.steps):
        for port, expected in step.checks.items():
            value, text = seen[index, port]
            if value != expected:
                found.append(Mismatch(table.name, index, step.name, simulator, port, expected, text))
    return found


def _run(command, folder, log, minutes, environment=None):
    try:
        done = subprocess.run(command, cwd=folder, env=environment, stdout=subprocess.PIPE,
                              stderr=subprocess.STDOUT, text=True, timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise Failure(f"{command[0]} ran past {minutes:g} min, see {folder / log}") from None
    (folder / log).write_text(done.stdout)
    return done


# icarus

def testbench(table, cell, timing):
    lines = ["`timescale 1ps/1ps", "module modes_tb;"]
    lines += [f"  reg {port};" for port in table.inputs]
    lines += [f"  wire {port};" for port in table.outputs]
    connections = ", ".join(f".{port}({port})" for port in table.inputs + table.outputs)
    lines += [f"  {cell} dut ({connections});", "", "  initial begin"]
    now = 0
    for index, step in enumerate(table.steps):
        start = round(timing.start(index) * 1000)
        if start > now:
            lines.append(f"    #{start - now};")
        lines += [f"    {port} = 1'b{value};" for port, value in step.sets.items()]
        sample = round(timing.sample(index) * 1000)
        lines.append(f"    #{sample - start};")
        lines += [f'    $display("sample {index} {port} %b", {port});' for port in step.checks]
        now = sample
    lines += ['    $display("done");', "    $finish;", "  end", "endmodule", ""]
    return "\n".join(lines)


def run_icarus(table, cell, sources, libraries, folder, timing, minutes):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "tb.v").write_text(testbench(table, cell, timing))
    for source in sources:
        if not source.is_file():
            raise Failure(f"{source}: no such Verilog model")

    command = ["iverilog", "-g2012", "-gspecify", "-s", "modes_tb", "-o", "tb.vvp", "tb.v"]
    command += [str(source.resolve()) for source in sources]
    for library in libraries:
        command += ["-y", str(library.resolve())]
    command += ["-Y", ".v"]
    done = _run(command, folder, "iverilog.log", minutes)
    if done.returncode:
        raise Failure(f"iverilog failed on {table.name}, see {folder / 'iverilog.log'}")

    done = _run(["vvp", "-n", "tb.vvp"], folder, "vvp.log", minutes)
    if done.returncode or "done" not in done.stdout.split("\n"):
        raise Failure(f"vvp did not finish {table.name}, see {folder / 'vvp.log'}")

    seen = {}
    for line in done.stdout.splitlines():
        words = line.split()
        if len(words) == 4 and words[0] == "sample":
            value = words[3].lower()
            seen[int(words[1]), words[2]] = ({"0": 0, "1": 1}.get(value), value)
    _require_samples(table, seen, "vvp", folder / "vvp.log")
    return compare(table, "icarus", seen)


def _require_samples(table, seen, tool, log):
    wanted = [(index, port) for index, step in enumerate(table.steps) for port in step.checks]
    absent = [key for key in wanted if key not in seen]
    if absent:
        index, port = absent[0]
        raise Failure(f"{tool} gave no value of {port} at step {index} of {table.name} "
                      f"({len(absent)} missing), see {log}")


# ngspice

NGSPICE_ERROR = re.compile(r"(?i)^\s*(error|fatal)\b|timestep too small|aborted|unable to open|could not find|"
                           r"unknown subckt|unknown model|no such (file|vector|command)|failed!")


def schematic_netlist(schematic, folder):
    if not schematic.is_file():
        raise Failure(f"{schematic}: no such schematic")
    texts, wanted = [], [(schematic, None)]
    defined, read = set(), set()
    while wanted:
        source, caller = wanted.pop(0)
        if source in read:
            continue
        if not source.is_file():
            raise Failure(f"{source}: no such schematic for the subcircuit {source.stem} called by {caller}")
        read.add(source)
        text = source.read_text()
        texts.append(text)
        lines = _joined(text)
        defined |= {line.split()[1].lower() for line in lines
                    if len(line.split()) >= 2 and line.split()[0].lower() == ".subckt"}
        if caller and source.stem.lower() not in defined:
            raise Failure(f"{source}: no .subckt {source.stem}, called by {caller}")
        for line in lines:
            words = [word for word in line.split() if "=" not in word and word != "/"]
            if len(words) >= 2 and words[0][0] in "Xx" and words[-1].lower() not in defined:
                wanted.append((source.parents[1] / words[-1] / f"{words[-1]}.cdl", f"{words[0]} in {source}"))

    # the kit's MOS models are subcircuits
    folder.mkdir(parents=True, exist_ok=True)
    text = re.sub(r"(?m)^([Mm])", r"X\1", "\n".join(texts))
    path = folder / "schematic.spice"
    path.write_text(text)
    return path


def standalone_header(corner, folder):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise Failure("PDK_ROOT is not set")
    models = Path(root, "ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib")
    spiceinit = Path(root, "ihp-sg13g2/libs.tech/ngspice/.spiceinit")
    for path in (models, spiceinit):
        if not path.is_file():
            raise Failure(f"{path}: not found")
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(f".lib {models} {corner.section}\n.temp {corner.temp:g}\n.param vdd={corner.vdd:g}\n")
    return header, spiceinit


def deck(table, cell, ports, header, netlist, vdd, timing, title):
    nodes = []
    for port in ports:
        nodes.append(SUPPLIES.get(port.upper()) or f"n_{port.lower()}")
    lines = [f"* {title}", f'.include "{header}"', f'.include "{netlist}"', "",
             f"vsupply supply 0 {vdd:g}", f"xdut {' '.join(nodes)} {cell}", ""]

    states = levels(table)
    for port in table.inputs:
        trace = [state[port] for state in states]
        pairs, previous = [(0.0, trace[0])], trace[0]
        for index, value in enumerate(trace[1:], 1):
            if value != previous:
                pairs += [(timing.start(index), previous), (timing.start(index) + timing.edge_ns, value)]
                previous = value
        points = " ".join(f"{time:g}n {value * vdd:g}" for time, value in pairs)
        lines.append(f"v_{port.lower()} n_{port.lower()} 0 pwl({points})")

    stop = timing.start(len(table.steps))
    lines += ["", f".tran {timing.edge_ns / 4:g}n {stop:g}n"]
    for index, step in enumerate(table.steps):
        for port in step.checks:
            lines.append(f".meas tran s{index}_{port.lower()} find v(n_{port.lower()}) at={timing.sample(index):g}n")
    lines += [".end", ""]
    return "\n".join(lines)


def run_deck(folder, minutes, spiceinit=None, refuse=None, what=""):
    """Run deck.sp of the folder in ngspice batch mode, one thread, and fail on any error line."""
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    if spiceinit:
        # own start-up file here, so an outer SPICE_USERINIT_DIR cannot load another one
        shutil.copyfile(spiceinit, folder / ".spiceinit")
        with open(folder / ".spiceinit", "a") as file:
            file.write("\nset num_threads=1\n")
        environment |= {"SPICE_USERINIT_DIR": str(folder.resolve()), "PDK": "ihp-sg13g2"}
    done = _run(["ngspice", "-b", "deck.sp"], folder, "ngspice.log", minutes, environment)
    errors = [line.strip() for line in done.stdout.splitlines()
              if NGSPICE_ERROR.search(line) or (refuse and refuse.search(line))]
    if done.returncode or errors:
        reason = errors[0] if errors else f"exit status {done.returncode}"
        raise Failure(f"ngspice failed{what}: {reason}, see {folder / 'ngspice.log'}")
    return done.stdout


def run_ngspice(table, cell, directions, header, netlist, vdd, folder, timing, minutes, spiceinit=None, title=""):
    folder.mkdir(parents=True, exist_ok=True)
    if not netlist.is_file():
        raise Failure(f"{netlist}: no such netlist")
    ports, _ = subcircuit_ports(netlist.read_text(), cell, netlist)
    extra = sorted({port.lower() for port in ports} ^ {port.lower() for port in directions})
    if extra:
        raise Failure(f"{netlist}: the ports of {cell} differ from the schematic's pins at {', '.join(extra)}")
    lowered = [port.lower() for port in ports]
    if len(set(lowered)) != len(lowered):
        raise Failure(f"{netlist}: two ports of {cell} differ only in case")
    unknown = [port for port, kind in directions.items() if kind == "B" and port.upper() not in SUPPLIES]
    if unknown:
        raise Failure(f"{netlist}: the bench does not know how to bias {', '.join(unknown)}")

    (folder / "deck.sp").write_text(deck(table, cell, ports, header.resolve(), netlist.resolve(), vdd, timing, title))
    output = run_deck(folder, minutes, spiceinit, what=f" on {table.name}")

    log = folder / "ngspice.log"

    seen = {}
    for line in output.splitlines():
        match = re.match(r"\s*s(\d+)_(\w+)\s*=\s*(\S+)", line)
        if not match:
            continue
        index, node = int(match[1]), match[2]
        port = next((port for port in table.outputs if port.lower() == node), None)
        try:
            volts = float(match[3])
        except ValueError:
            volts = math.nan
        if port is None or not math.isfinite(volts):
            raise Failure(f"ngspice printed an unusable sample '{line.strip()}', see {log}")
        value = classify(volts, vdd)
        text = f"{'undecided' if value is None else value} ({volts:.3f} V)"
        seen[index, port] = (value, text)
    _require_samples(table, seen, "ngspice", log)
    return compare(table, "ngspice", seen)


# entry

def _arguments(argv):
    parser = argparse.ArgumentParser(prog="python3 -m edkeep.modes")
    parser.add_argument("--table", action="append", required=True, type=Path)
    parser.add_argument("--cell", required=True)
    parser.add_argument("--corner", choices=sorted(CORNERS))
    parser.add_argument("--netlist", type=Path)
    parser.add_argument("--schematic", action="store_true", help="simulate the CDL in place of the extracted netlist")
    parser.add_argument("--verilog", type=Path)
    parser.add_argument("--dir", type=Path)
    parser.add_argument("--step-ns", type=float, default=STEP_NS)
    parser.add_argument("--edge-ns", type=float, default=EDGE_NS)
    parser.add_argument("--minutes", type=float, default=10)
    return parser.parse_args(argv)


def signoff_setting():
    """Corner, supply, header, netlist and run folder that a signoff bench command is given."""
    environment = os.environ
    missing = [name for name in ("SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_DIR", "SIGNOFF_CORNER")
               if not environment.get(name)]
    if missing:
        raise Failure(f"SIGNOFF_HEADER is set but {', '.join(missing)} is not")
    try:
        vdd = float(environment["SIGNOFF_VDD"])
    except ValueError:
        raise Failure(f"SIGNOFF_VDD is '{environment['SIGNOFF_VDD']}', not a number") from None
    header = Path(environment["SIGNOFF_HEADER"])
    if not header.is_file():
        raise Failure(f"{header}: no such header")
    return dict(corner=environment["SIGNOFF_CORNER"], vdd=vdd, header=header, spiceinit=None,
                netlist=Path(environment["SIGNOFF_NETLIST"]), kind="netlist from signoff",
                folder=Path(environment["SIGNOFF_DIR"]))


def _setting(arguments):
    environment = os.environ

    # under signoff
    if "SIGNOFF_HEADER" in environment:
        if arguments.corner or arguments.netlist or arguments.schematic or arguments.dir:
            raise Failure("under signoff the corner, netlist and folder come from its environment, "
                          "so --corner, --netlist, --schematic and --dir are refused")
        return signoff_setting()

    # by hand
    if not arguments.corner:
        raise Failure("no corner: give --corner, or run under signoff")
    if arguments.netlist and arguments.schematic:
        raise Failure("--netlist and --schematic exclude each other")
    corner = CORNERS[arguments.corner]
    folder = arguments.dir or Path("build/modes", arguments.cell, corner.name)
    header, spiceinit = standalone_header(corner, folder)
    if arguments.schematic:
        netlist = schematic_netlist(Path(f"cells/{arguments.cell}/{arguments.cell}.cdl"), folder)
        kind = "schematic, not extracted"
    else:
        netlist = arguments.netlist or Path(f"build/extracted/{arguments.cell}.spice")
        kind = "extracted" if not arguments.netlist else f"netlist {netlist}"
        if not netlist.is_file():
            hint = "" if arguments.netlist else f" (run signoff extract signoff/edkeep.toml {arguments.cell}, or use --schematic)"
            raise Failure(f"{netlist}: no such netlist{hint}")
    return dict(corner=corner.name, vdd=corner.vdd, header=header, spiceinit=spiceinit,
                netlist=netlist, kind=kind, folder=folder)


def main(argv=None):
    arguments = _arguments(argv)
    try:
        timing = Timing(arguments.step_ns, arguments.edge_ns)
        timing.check()
        for tool in ("iverilog", "vvp", "ngspice"):
            if not shutil.which(tool):
                raise Failure(f"{tool} is not on PATH")

        schematic = Path(f"cells/{arguments.cell}/{arguments.cell}.cdl")
        directions = pin_directions(schematic, arguments.cell)
        tables = [read_table(path, directions) for path in arguments.table]
        names = [table.name for table in tables]
        if len(set(names)) != len(names):
            raise Failure("two tables have the same file name")

        setting = _setting(arguments)
        verilog = arguments.verilog or Path(f"cells/{arguments.cell}/{arguments.cell}.v")
        libraries = sorted(path for path in Path("cells").iterdir() if path.is_dir())

        with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, min(2 * len(tables), len(os.sched_getaffinity(0))))) as pool:
            jobs = []
            for table in tables:
                where = setting["folder"] / table.name
                title = f"mode table {table.name} on {arguments.cell} at {setting['corner']}"
                jobs.append(pool.submit(run_icarus, table, arguments.cell, [verilog], libraries,
                                        where / "icarus", timing, arguments.minutes))
                jobs.append(pool.submit(run_ngspice, table, arguments.cell, directions, setting["header"],
                                        setting["netlist"], setting["vdd"], where / "ngspice", timing,
                                        arguments.minutes, setting["spiceinit"], title))
            results, failures = [], []
            for job in jobs:
                try:
                    results.append(job.result())
                except Failure as failure:
                    failures.append(str(failure))
        if failures:
            raise Failure("\n".join(failures))
    except Failure as failure:
        print(f"modes: {failure}", file=sys.stderr)
        return 2

    total = 0
    for table, icarus, ngspice in zip(tables, results[0::2], results[1::2]):
        for mismatch in icarus + ngspice:
            print(mismatch)
        checks = sum(len(step.checks) for step in table.steps)
        print(f"{table.name} on {arguments.cell} at {setting['corner']} ({setting['kind']}): "
              f"{len(table.steps)} steps, {checks} checks, icarus {len(icarus)} and ngspice {len(ngspice)} mismatching")
        total += len(icarus) + len(ngspice)
    print(f"mismatches = {total}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
