import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

from .errors import CharError

KINDS = ("search", "table", "quiet", "leakage", "constraint")
NAMES = {"arc": "table", "charge": "quiet", "leakage": "leakage", "trial": "constraint", "bisection": "constraint"}


@dataclass
class Run:
    kind: str
    job: Path
    wall: float
    cpu: float
    trials: int


@dataclass
class Cell:
    corner: str
    name: str
    runs: list = field(default_factory=list)

    def jobs(self, kind):
        """Wall time of each job of a kind: a job is one folder, and the trials under it ran one after another."""
        found = {}
        for run in self.runs:
            if run.kind == kind:
                found[run.job] = found.get(run.job, 0.0) + run.wall
        return found

    def longest(self, kind):
        return max(self.jobs(kind).values(), default=0.0)

    def chain(self):
        """A slice's tables wait for its searches; every other job can start at once."""
        return max(self.longest("search") + self.longest("table"),
                   *(self.longest(kind) for kind in KINDS))


def classify(path, cell_folder):
    stem = path.stem
    if stem not in NAMES:
        raise CharError(f"{path}: no run kind for a file named {path.name}")
    kind = NAMES[stem]
    if kind == "table" and "search" in path.relative_to(cell_folder).parts:
        kind = "search"
    # the trials of one bisection each have a folder of their own below the search's folder
    job = path.parent.parent if stem == "trial" else path.parent
    return kind, job


def read_time(path):
    words = path.read_text().split()
    try:
        wall, cpu, trials = float(words[0]), float(words[1]), int(words[2])
    except (IndexError, ValueError):
        raise CharError(f"{path}: not 'wall cpu trials'") from None
    if len(words) != 3 or wall < 0 or cpu < 0 or trials < 1:
        raise CharError(f"{path}: not 'wall cpu trials'")
    return wall, cpu, trials


def read(work):
    work = Path(work)
    if not work.is_dir():
        raise CharError(f"{work}: no characterisation folder")
    cells = []
    for corner in sorted(path for path in work.iterdir() if path.is_dir()):
        for folder in sorted(path for path in corner.iterdir() if path.is_dir()):
            cell = Cell(corner.name, folder.name)
            for path in sorted(folder.rglob("*.time")):
                kind, job = classify(path, folder)
                cell.runs.append(Run(kind, job, *read_time(path)))
            if not cell.runs:
                raise CharError(f"{folder}: no timed ngspice run")
            cells.append(cell)
    if not cells:
        raise CharError(f"{work}: no cell was characterised")
    return cells


def table(cells):
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Cell", "     - Corner"]
    lines += [f"     - {kind} (runs, trials, CPU s)" for kind in KINDS]
    lines += ["     - CPU s", "     - longest chain (s)"]
    rows = sorted(cells, key=lambda cell: (cell.name, cell.corner))
    for cell in rows + [None]:
        chosen = cells if cell is None else [cell]
        runs = [run for item in chosen for run in item.runs]
        lines += [f"   * - {'all' if cell is None else cell.name}", f"     - {'both' if cell is None else cell.corner}"]
        for kind in KINDS:
            mine = [run for run in runs if run.kind == kind]
            cpu = sum(run.cpu for run in mine)
            lines.append(f"     - {len(mine)}, {sum(run.trials for run in mine)}, {cpu:.0f}" if mine else "     - ")
        chain = max(item.chain() for item in chosen)
        lines += [f"     - {sum(run.cpu for run in runs):.0f}", f"     - {chain:.1f}"]
    return "\n".join(lines) + "\n"


def estimates(cells, source):
    """Mean wall seconds of one job by cell and kind over the corners, as the characteriser's plan reads them."""
    jobs = {}
    for cell in cells:
        for kind in KINDS:
            jobs.setdefault((cell.name, kind), []).extend(cell.jobs(kind).values())
    lines = [f"# mean wall time of one job, written by python3 -m edkeep.char.profile --estimates from {source}",
             "cell,kind,seconds"]
    lines += [f"{name},{kind},{sum(found) / len(found):.2f}" for (name, kind), found in sorted(jobs.items()) if found]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m edkeep.char.profile",
                                     description="Runs, trials and times of a characterisation, by cell and kind.")
    parser.add_argument("--work", default="build/char", help="the characteriser's run folder")
    parser.add_argument("--estimates", type=Path, help="also write the mean time of a job by cell and kind here")
    parser.add_argument("--source", default="a characterisation run", help="the run, as the estimates name it")
    arguments = parser.parse_args(argv)
    try:
        cells = read(arguments.work)
        print(table(cells), end="")
        if arguments.estimates:
            arguments.estimates.write_text(estimates(cells, arguments.source))
    except CharError as error:
        print(f"edkeep.char.profile: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
