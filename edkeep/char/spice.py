import os
import re
import resource
import shutil
import subprocess
import threading
import time
from pathlib import Path

from .corners import KIT, kit_root
from .errors import CharError

GUARD_SECONDS = 900
OPTIONS = ".option method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15"
PROBLEM = re.compile(r"\berror\b|\bfailed\b|\bfatal\b|aborted|timestep too small|singular matrix|no such|unable to|"
                     r"could not|not found|unknown|undefined|ignored|no convergence|cannot", re.I)
STEPPING_FAILED = re.compile(r"^\s*Warning: (Dynamic gmin|True gmin|source) stepping failed\s*$", re.I)
STEPPING_DONE = re.compile(r"^\s*Note: (Dynamic gmin|True gmin|source) stepping completed\s*$", re.I)
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\b")


def prepare(deck, folder, name):
    """The run folder with the deck and the kit's start-up file for one thread; the command's environment."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for stale in (f"{name}.log", f"{name}.time"):
        (folder / stale).unlink(missing_ok=True)
    setup = (kit_root() / "libs.tech/ngspice/.spiceinit").read_text()
    (folder / ".spiceinit").write_text(setup + "\nset num_threads=1\n")
    (folder / f"{name}.sp").write_text(deck)
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise CharError("ngspice is not on the PATH")
    environment = dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(folder.resolve()))
    return folder, ngspice, environment


def run(deck, folder, name="run"):
    """Run one deck in batch mode in its own folder; {name: value} of what it printed as 'name = value'."""
    folder, ngspice, environment = prepare(deck, folder, name)
    log = folder / f"{name}.log"
    clock = Clock()
    try:
        result = subprocess.run([ngspice, "-b", f"{name}.sp"], cwd=folder, env=environment, stdin=subprocess.DEVNULL,
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, errors="replace",
                                timeout=GUARD_SECONDS)
    except subprocess.TimeoutExpired:
        raise CharError(f"{log}: ngspice ran past the {GUARD_SECONDS} s guard") from None
    clock.write(folder / f"{name}.time", 1)
    log.write_text(result.stdout)
    if result.returncode != 0:
        raise CharError(f"{log}: ngspice exited with {result.returncode}")
    check(result.stdout, log)
    return values(result.stdout, log)


class Clock:
    """Wall and CPU seconds of the ngspice processes that this worker runs from here on."""

    def __init__(self):
        self.wall = time.monotonic()
        self.cpu = self._children()

    @staticmethod
    def _children():
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        return usage.ru_utime + usage.ru_stime

    def write(self, path, trials):
        """wall s, CPU s and the count of trials in the process, for the profile"""
        path.write_text(f"{time.monotonic() - self.wall:.3f} {self._children() - self.cpu:.3f} {trials}\n")


class Session:
    """One ngspice process in pipe mode, loaded with a deck once, that runs command after command.

    Each step ends with an echo of a marker, and its output up to the marker is checked like a batch run's."""

    def __init__(self, deck, folder, name="session"):
        self.folder, ngspice, environment = prepare(deck, folder, name)
        self.name = name
        self.log = self.folder / f"{name}.log"
        self.steps = 0
        self.expired = False
        self.clock = Clock()
        self.process = subprocess.Popen([ngspice, "-p", f"{name}.sp"], cwd=self.folder, env=environment,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                        text=True, errors="replace", bufsize=1)
        self.guard = threading.Timer(GUARD_SECONDS, self._expire)
        self.guard.start()
        self.transcript = open(self.log, "w")
        try:
            check(self._exchange([], "loading the deck"), f"{self.log}, loading the deck")
        except CharError:
            self.close()
            raise

    def _expire(self):
        self.expired = True
        self.process.kill()

    def _exchange(self, lines, what):
        marker = f"@@edkeep {self.steps}"
        try:
            self.process.stdin.write("".join(f"{line}\n" for line in lines) + f"echo {marker}\n")
            self.process.stdin.flush()
        except (BrokenPipeError, OSError):
            raise CharError(self._ended(what)) from None
        found = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                raise CharError(self._ended(what))
            if line.strip() == marker:
                break
            found.append(line)
        text = "".join(found)
        self.transcript.write(text)
        self.transcript.flush()
        return text

    def _ended(self, what):
        if self.expired:
            return f"{self.log}: ngspice ran past the {GUARD_SECONDS} s guard, during {what}"
        return f"{self.log}: ngspice ended during {what}"

    def step(self, lines, names, what):
        """Run the command lines; {name: value} of the names that they printed, or an error that names the step."""
        text = self._exchange(lines, what)
        where = f"{self.log}, {what}"
        check(text, where)
        self.steps += 1
        return dict(zip(names, need(values(text, where), names, where)))

    def close(self):
        self.guard.cancel()
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
                self.process.wait(timeout=60)
            except (BrokenPipeError, OSError, subprocess.TimeoutExpired):
                self.process.kill()
                self.process.wait()
        self.transcript.close()
        if self.steps:
            self.clock.write(self.folder / f"{self.name}.time", self.steps)

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()


def check(text, where):
    """Every problem line is an error, except a failed gmin stepping that a later stepping method completes.

    A stack node between two off transistors floats at the operating point, and ngspice then falls back from
    dynamic gmin stepping to true gmin or source stepping."""
    stepping = None
    for line in text.splitlines():
        if STEPPING_FAILED.match(line):
            stepping = stepping or line.strip()
        elif STEPPING_DONE.match(line):
            stepping = None
        elif PROBLEM.search(line):
            raise CharError(f"{where}: ngspice says {line.strip()!r}")
    if stepping:
        raise CharError(f"{where}: ngspice says {stepping!r}, and no later stepping completed")


def initial_solution(text):
    """(node, volts) of the first operating point that a transient printed, branch currents left out."""
    found, inside = [], False
    for line in text.splitlines():
        words = line.split()
        if line.startswith("Initial Transient Solution"):
            inside = True
        elif inside and found and not words:
            break
        elif inside and len(words) == 2 and words[0] != "Node" and "#" not in words[0] and not words[0].startswith("-"):
            try:
                found.append((words[0], float(words[1])))
            except ValueError:
                raise CharError(f"unparsed line of the operating point: '{line.strip()}'") from None
    return tuple(found)


def values(text, where):
    found = {}
    for line in text.splitlines():
        if match := VALUE.match(line):
            if match[1] in found:
                raise CharError(f"{where}: {match[1]} is printed twice")
            found[match[1]] = float(match[2])
    return found


def need(found, names, where):
    missing = [name for name in names if name not in found]
    if missing:
        raise CharError(f"{where}: ngspice printed no {', '.join(missing[:5])}{' ...' if len(missing) > 5 else ''}")
    return [found[name] for name in names]
