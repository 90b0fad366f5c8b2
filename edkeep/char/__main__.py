import argparse
import sys
import time
from pathlib import Path

from . import cells as table
from .characterise import characterise, library, read_seeds
from .corners import corners, read_config
from .errors import CharError
from .liberty import dump
from .netlist import lef_area, read_netlist


def arguments(argv):
    parser = argparse.ArgumentParser(prog="python3 -m edkeep.char", description="Characterise the edkeep cells into Liberty.")
    parser.add_argument("--corner", action="append", required=True,
                        help="corner name from the configuration (tt, ss); every corner runs in one pool")
    parser.add_argument("--out", action="append", required=True, help="Liberty file to write, one for each corner")
    parser.add_argument("--config", default="signoff/edkeep.toml", help="sign-off configuration with the corners and cells")
    parser.add_argument("--cells", help="comma-separated cells (default: the configuration's [library] cells and its blocks)")
    parser.add_argument("--schematic", action="store_true",
                        help="simulate the schematic (CDL) in place of build/extracted/CELL.spice, for work before layout")
    parser.add_argument("--work", default="build/char", help="folder for the ngspice runs")
    parser.add_argument("--workers", type=int, default=None, help="parallel ngspice runs (default: every core)")
    parser.add_argument("--seed", action="append", default=[],
                        help="Liberty file whose setup and hold start the searches of its corner, such as the "
                             "committed one; it changes the count of trials, not the points found")
    return parser.parse_args(argv)


def main(argv=None):
    options = arguments(argv)
    began = time.monotonic()
    try:
        config = read_config(options.config)
        known = corners(config, options.config)
        for name in options.corner:
            if name not in known:
                raise CharError(f"{options.config}: no corner {name} (known: {', '.join(known) or 'none'})")
        if len(options.out) != len(options.corner) or len(set(options.corner)) != len(options.corner):
            raise CharError("give one --out for each --corner, and each corner once")
        chosen_corners = [known[name] for name in options.corner]
        settings = config.get("library", {})
        blocks = [entry["name"] for entry in config.get("cell", []) if entry.get("row") is False]
        names = options.cells.split(",") if options.cells else settings.get("cells", []) + blocks
        if not names:
            raise CharError(f"{options.config}: [library] lists no cells, and --cells is not given")
        chosen = [table.cell(name) for name in names]
        netlists, areas = {}, {}
        for name, cell in zip(names, chosen):
            if options.schematic:
                path = settings.get("schematic", "cells/{cell}/{cell}.cdl").format(cell=name)
            else:
                path = f"build/extracted/{name}.spice"
            netlists[name] = read_netlist(path, name, empty=not cell.signals)
            areas[name] = lef_area(f"build/lef/{name}.lef", name)
        seeds = read_seeds(options.seed, chosen_corners)
        results = characterise(chosen, chosen_corners, netlists, areas, options.work, workers=options.workers,
                               seeds=seeds)
        source = "schematics" if options.schematic else "extracted netlists"
        for corner, out in zip(chosen_corners, map(Path, options.out)):
            text = dump(library(f"edkeep_{corner.label}", corner, results[corner.name], netlists=source))
            out.parent.mkdir(parents=True, exist_ok=True)
            out.write_text(text)
            print(f"edkeep.char: wrote {out} ({len(chosen)} cells, corner {corner.name})")
    except CharError as error:
        print(f"edkeep.char: error: {error}", file=sys.stderr)
        return 1
    print(f"edkeep.char: {len(chosen_corners)} corners in {time.monotonic() - began:.1f} s wall time")
    return 0


if __name__ == "__main__":
    sys.exit(main())
