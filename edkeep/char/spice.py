import os
import re
import resource
import shutil
import subprocess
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


def run(deck, folder, name="run"):
    """Run one deck in batch mode in its own folder; {name: value} of what it printed as 'name = value'."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.log").unlink(missing_ok=True)
    setup = (kit_root() / "libs.tech/ngspice/.spiceinit").read_text()
    (folder / ".spiceinit").write_text(setup + "\nset num_threads=1\n")
    (folder / f"{name}.sp").write_text(deck)
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise CharError("ngspice is not on the PATH")
    environment = dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(folder.resolve()))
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
