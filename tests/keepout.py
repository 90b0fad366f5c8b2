import argparse
import json
import os
import shutil
import subprocess
import sys
import tomllib
from collections import Counter
from pathlib import Path

import klayout.db as db
import klayout.rdb as rdb

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2"
KIT_GDS = KIT / "libs.ref" / "sg13g2_stdcell" / "gds" / "sg13g2_stdcell.gds"
RUN_DRC = KIT / "libs.tech" / "klayout" / "tech" / "drc" / "run_drc.py"
DBU = 0.001
STEP = 10
OUTLINE = (189, 4)
NWELL = (31, 0)
MINUTES = 30

PAIRS = ("side_to_side", "vdd_to_vdd", "vdd_to_vss", "vss_to_vdd", "vss_to_vss")
MIRRORED = {"vdd_to_vdd", "vss_to_vss"}
NAMED = {"side_to_side": "NW.b1", "vdd_to_vdd": "NW.b1", "vdd_to_vss": "NW.f",
         "vss_to_vdd": "NW.f1", "vss_to_vss": "TGO.b"}

# The deck joins source and drain through the channel and every ptap through the substrate, so it
# puts both cells' NWells on one net and checks NW.b (0.62 um) instead of NW.b1. Every placement is
# therefore run again with the NWell shapes alone, where each well is a net of its own.
VARIANTS = ("full", "wells")
FINISHED = {"main": "KLayout DRC run for tables 'main' completed",
            "sg13g2_maximal": "KLayout DRC run for maximum ruleSet completed"}


class DrcError(Exception):
    pass


class Study:
    def __init__(self, work, reuse=False):
        self.work = work
        self.reuse = reuse
        self.sources = {}
        self.lone = {}
        self.runs = {}

    # layouts
    def source(self, path, name):
        if path not in self.sources:
            layout = db.Layout()
            layout.read(str(path))
            if abs(layout.dbu - DBU) > 1e-12:
                raise DrcError(f"{path} has a database unit of {layout.dbu}, not {DBU}")
            self.sources[path] = layout
        layout = self.sources[path]
        if not layout.has_cell(name):
            raise DrcError(f"{path} holds no cell {name}")
        cell = layout.cell(name)
        outline = db.Region(cell.begin_shapes_rec(layout.find_layer(*OUTLINE))).bbox()
        if outline.empty():
            raise DrcError(f"{name} in {path} has no outline on {OUTLINE[0]}/{OUTLINE[1]}")
        return cell, outline

    def scratch(self, name, parts, variant):
        layout = db.Layout()
        layout.dbu = DBU
        top = layout.create_cell(name)
        for cell, trans in parts:
            copy = layout.create_cell(cell.name)
            copy.copy_tree(cell)
            top.insert(db.CellInstArray(copy.cell_index(), trans))

        # flat, so that every marker is in the top cell's coordinates
        top.flatten(True)
        if variant == "wells":
            for layer in layout.layer_indexes():
                info = layout.get_info(layer)
                if (info.layer, info.datatype) != NWELL:
                    layout.clear_layer(layer)
        folder = self.work / name
        folder.mkdir(parents=True, exist_ok=True)
        path = folder / f"{name}.gds"
        options = db.SaveLayoutOptions()
        options.gds2_write_timestamps = False
        options.write_context_info = False
        fresh = path.with_suffix(".new")
        layout.write(str(fresh), options)
        same = path.is_file() and path.read_bytes() == fresh.read_bytes()
        fresh.replace(path)
        return path, same

    # kit DRC
    def drc(self, scratch, top):
        gds, same = scratch
        if self.reuse and same:
            try:
                found = self.report(gds, top)
                print(f"{top}: reusing the report on an identical layout", flush=True)
                return found
            except DrcError:
                pass
        folder = gds.parent / "drc"
        command = [sys.executable, str(RUN_DRC), f"--path={gds}", f"--topcell={top}", f"--run_dir={folder}",
                   "--no_density", "--density_thr=2"]
        shutil.rmtree(folder, ignore_errors=True)
        (gds.parent / "status").unlink(missing_ok=True)
        folder.mkdir(parents=True)
        with open(gds.parent / "run_drc.out", "w") as output:
            try:
                status = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, cwd=folder,
                                        timeout=MINUTES * 60).returncode
            except subprocess.TimeoutExpired:
                raise DrcError(f"run_drc.py on {top} ran past {MINUTES} minutes") from None
        if status not in (0, 1):
            raise DrcError(f"run_drc.py on {top} stopped with status {status}; see {gds.parent}/run_drc.out")
        (gds.parent / "status").write_text(f"{status}\n")
        return self.report(gds, top)

    def report(self, gds, top):
        folder = gds.parent / "drc"
        status = int((gds.parent / "status").read_text()) if (gds.parent / "status").is_file() else None
        if status not in (0, 1):
            raise DrcError(f"no exit status of run_drc.py on {top} in {gds.parent}")
        for deck, line in FINISHED.items():
            log = folder / f"{gds.stem}_{top}_{deck}.log"
            if not log.is_file() or line not in log.read_text():
                raise DrcError(f"the {deck} deck did not finish on {top}; see {log}")

        report = folder / f"{gds.stem}_{top}_full.lyrdb"
        if not report.is_file():
            raise DrcError(f"run_drc.py left no merged report for {top} in {folder}")
        database = rdb.ReportDatabase("")
        try:
            database.load(str(report))
        except RuntimeError as error:
            raise DrcError(f"{report} cannot be read: {error}") from None
        if database.top_cell_name != top:
            raise DrcError(f"{report} is a report on {database.top_cell_name}, not {top}")
        names, declared = {}, set()
        pending = list(database.each_category())
        while pending:
            category = pending.pop()
            names[category.rdb_id()] = category.name()
            declared.add(category.name())
            pending.extend(category.each_sub_category())
        markers = Counter()
        for item in database.each_item():
            cell = database.cell_by_id(item.cell_id()).name()
            if cell != top:
                raise DrcError(f"{report} has a marker in {cell}, which is not the flat top cell {top}")
            box = db.DBox()
            for value in item.each_value():
                box += marker_box(value)
            markers[(names[item.category_id()], to_dbu(box))] += 1
        if (status == 1) != bool(markers):
            raise DrcError(f"run_drc.py on {top} gave status {status} with {sum(markers.values())} markers")
        return declared, markers

    def alone(self, cell, trans, variant):
        name = f"alone_{cell.name}" + ("_mirrored" if trans.is_mirror() else "")
        name += "_wells" if variant == "wells" else ""
        if name not in self.lone:
            self.lone[name] = self.drc(self.scratch(name, [(cell, trans)], variant), name)[1]
        return self.lone[name]

    # one placement
    def between(self, pair, edkeep_gds, edkeep_name, kit_name, distance, variant):
        key = (pair, edkeep_name, kit_name, distance, variant)
        if key in self.runs:
            return self.runs[key]
        edkeep, edkeep_outline = self.source(edkeep_gds, edkeep_name)
        kit, kit_outline = self.source(KIT_GDS, kit_name)
        orientation = db.Trans(db.Trans.M0 if pair in MIRRORED else db.Trans.R0)
        shift = placement(pair, edkeep_outline, orientation * kit_outline, distance)

        name = f"{pair}_{edkeep_name}_{kit_name}_{distance}" + ("_wells" if variant == "wells" else "")
        gds = self.scratch(name, [(edkeep, db.Trans()), (kit, shift * orientation)], variant)
        declared, markers = self.drc(gds, name)
        wanted = NAMED[pair] if variant == "full" else "NW.b1"
        if wanted not in declared:
            raise DrcError(f"the kit's decks did not run {wanted} on {name}")

        # markers that each cell also has alone do not count
        known = Counter(self.alone(edkeep, db.Trans(), variant))
        for (rule, box), count in self.alone(kit, orientation, variant).items():
            known[(rule, moved(box, shift))] += count
        left = markers - known
        rules = Counter()
        for (rule, _), count in left.items():
            rules[rule] += count
        self.runs[key] = dict(sorted(rules.items()))
        print(f"{name}: {format_rules(self.runs[key])}", flush=True)
        return self.runs[key]


def placement(pair, edkeep, kit, distance):
    """Displacement that puts the kit outline distance dbu from the facing edkeep edge."""
    if pair == "side_to_side":
        return db.Trans(edkeep.left - distance - kit.right, edkeep.bottom - kit.bottom)
    if pair.startswith("vdd"):
        return db.Trans(edkeep.left - kit.left, edkeep.top + distance - kit.bottom)
    return db.Trans(edkeep.left - kit.left, edkeep.bottom - distance - kit.top)


def marker_box(value):
    for test, getter in (("is_box", "box"), ("is_polygon", "polygon"), ("is_edge_pair", "edge_pair"),
                         ("is_edge", "edge"), ("is_path", "path"), ("is_text", "text")):
        if getattr(value, test)():
            shape = getattr(value, getter)()
            return shape if isinstance(shape, db.DBox) else shape.bbox()
    return db.DBox()


def to_dbu(box):
    if box.empty():
        return None
    return tuple(round(coordinate / DBU) for coordinate in (box.left, box.bottom, box.right, box.top))


def moved(box, shift):
    if box is None:
        return None
    dx, dy = shift.disp.x, shift.disp.y
    return (box[0] + dx, box[1] + dy, box[2] + dx, box[3] + dy)


def format_rules(rules):
    return ", ".join(f"{rule} {count}" for rule, count in rules.items()) or "clean"


def least_clean(clean, start):
    """Smallest clean distance on the STEP grid, searched from the table's figure."""
    if clean(start):
        high, reach = start, STEP
        low = start - reach
        while clean(low):
            if low == 0:
                return 0
            high, reach = low, reach * 2
            low = max(start - reach, 0)
    else:
        low, reach = start, STEP
        high = start + reach
        while not clean(high):
            if reach > 1000 * STEP:
                raise DrcError(f"still not clean at {high * DBU:.2f} um")
            low, reach = high, reach * 2
            high = start + reach

    # bisection, which assumes that every distance above a clean one is clean too
    while high - low > STEP:
        middle = low + (high - low) // (2 * STEP) * STEP
        if clean(middle):
            high = middle
        else:
            low = middle
    return high


def main(argv=None):
    parser = argparse.ArgumentParser(description="Place edkeep cells beside thin-oxide kit cells at the "
                                                 "keep-out and one step closer, and run the kit's DRC on each.")
    parser.add_argument("--cells", nargs="+", default=["edk_inv_1", "edk_dlat2_1"])
    parser.add_argument("--kit", nargs="+", default=["sg13g2_dlhq_1", "sg13g2_inv_1"])
    parser.add_argument("--pairs", nargs="+", default=list(PAIRS), choices=PAIRS)
    parser.add_argument("--work", type=Path, default=Path("/tmp/keepout"))
    parser.add_argument("--reuse", action="store_true",
                        help="take the report of an earlier run on a byte-identical layout")
    args = parser.parse_args(argv)

    for path in (KIT_GDS, RUN_DRC):
        if not path.is_file():
            print(f"error: {path} is missing (is PDK_ROOT set?)", file=sys.stderr)
            return 2
    with open(ROOT / "tech" / "template.toml", "rb") as handle:
        keepout = tomllib.load(handle)["keepout"]
    args.work.mkdir(parents=True, exist_ok=True)

    # edkeep layouts as the Makefile builds them
    gds = {}
    for cell in args.cells:
        target = f"build/gds/{cell}.gds"
        subprocess.run(["make", "--no-print-directory", f"PYTHON={sys.executable}", target], cwd=ROOT, check=True)
        gds[cell] = ROOT / target

    study, results, verdicts = Study(args.work, args.reuse), [], {}
    try:
        for pair in args.pairs:
            table = round(keepout[pair] / DBU)
            for cell in args.cells:
                for kit in args.kit:
                    def run(distance):
                        found = Counter()
                        for variant in VARIANTS:
                            found.update(study.between(pair, gds[cell], cell, kit, distance, variant))
                        return dict(sorted(found.items()))

                    at, closer = run(table), run(table - STEP)
                    found = table if not at and closer else least_clean(lambda distance: not run(distance), table)
                    results.append({
                        "pair": pair, "edkeep": cell, "kit": kit, "mirrored": pair in MIRRORED,
                        "table_um": round(table * DBU, 3), "named": NAMED[pair],
                        "by_variant": {variant: {"at": study.runs[(pair, cell, kit, table, variant)],
                                                 "closer": study.runs[(pair, cell, kit, table - STEP, variant)]}
                                       for variant in VARIANTS},
                        "clean_from_um": round(found * DBU, 3),
                        "inside": closer if found == table else run(found - STEP) if found else {},
                    })

            # the table holds the worst kit cell, so at least one must need exactly the table's figure
            rows = [result for result in results if result["pair"] == pair]
            worst = max(result["clean_from_um"] for result in rows)
            setting = [result for result in rows if result["clean_from_um"] == worst]
            verdicts[pair] = {
                "table_um": round(table * DBU, 3), "clean_from_um": worst,
                "set_by": sorted({result["kit"] for result in setting}),
                "inside": sorted({rule for result in setting for rule in result["inside"]}),
            }
            verdicts[pair]["confirmed"] = (worst == verdicts[pair]["table_um"]
                                           and all(NAMED[pair] in result["inside"] for result in setting))
    except DrcError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    finally:
        (args.work / "results.json").write_text(json.dumps({"placements": results, "pairs": verdicts}, indent=1) + "\n")

    print(f"\n{'edge pair':13} {'edkeep':12} {'kit':14} {'variant':7} {'table':>6}  at the table / 0.01 um closer")
    for result in results:
        for variant, found in result["by_variant"].items():
            print(f"{result['pair']:13} {result['edkeep']:12} {result['kit']:14} {variant:7} {result['table_um']:6.2f}  "
                  f"{format_rules(found['at'])} / {format_rules(found['closer'])}")
        if result["clean_from_um"] != result["table_um"]:
            print(f"{'':13} clean from {result['clean_from_um']:.2f} um, "
                  f"{format_rules(result['inside'])} 0.01 um inside")
    print(f"\n{'edge pair':13} {'table':>6} {'found':>6}  rule 0.01 um inside, kit cells that set it")
    for pair, verdict in verdicts.items():
        print(f"{pair:13} {verdict['table_um']:6.2f} {verdict['clean_from_um']:6.2f}  {', '.join(verdict['inside'])}, "
              f"{', '.join(verdict['set_by'])}" + ("" if verdict["confirmed"] else "  (not confirmed)"))
    lone = {name: format_rules(Counter(rule for rule, _ in markers.elements())) for name, markers in study.lone.items()}
    (args.work / "alone.json").write_text(json.dumps(lone, indent=1) + "\n")
    print("\nalone: " + "; ".join(f"{name} {rules}" for name, rules in lone.items()))
    return 0 if all(verdict["confirmed"] for verdict in verdicts.values()) else 1


if __name__ == "__main__":
    sys.exit(main())
