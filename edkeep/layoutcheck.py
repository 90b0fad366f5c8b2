import argparse
import importlib.util
import itertools
import math
import os
import sys
import traceback
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from edkeep.draw import LAYERS, ROOT

SUPPLIES = ("VDD", "VSS")
CONDUCTORS = ("diffusion", "GatPoly", "Metal1", "Metal2", "Metal3")

# cut layer: layers it joins below, layer above
CUTS = {
    "Cont": (("diffusion", "GatPoly"), "Metal1"),
    "Via1": (("Metal1",), "Metal2"),
    "Via2": (("Metal2",), "Metal3"),
}

# text layers read in the top cell only, so the leaves' own pin labels never name a slice net
LABELS = {
    "Metal1": ("Metal1.text", "Metal1.pin"),
    "Metal2": ("Metal2.text", "Metal2.pin"),
    "Metal3": ("Metal3.text", "Metal3.pin"),
}


class CheckError(Exception):
    pass


# schematic

@dataclass
class Schematic:
    nets: set
    diffusion: dict
    instances: dict


def read_cdl(path):
    """Subcircuits of a CDL file as name -> (ports, elements)."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise CheckError(f"{path}: cannot read the schematic ({error})")

    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+"):
            if not lines:
                raise CheckError(f"{path}:{number}: continuation with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((number, line))

    subckts, current = {}, None
    for number, line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None or len(words) < 2:
                raise CheckError(f"{path}:{number}: cannot read '{line.strip()}'")
            current = words[1]
            subckts[current] = ([word for word in words[2:] if "=" not in word], [])
        elif keyword == ".ends":
            if current is None:
                raise CheckError(f"{path}:{number}: .ENDS without .SUBCKT")
            current = None
        elif current is None:
            raise CheckError(f"{path}:{number}: '{line.strip()}' lies outside a subcircuit")
        elif keyword.startswith("m") and len(words) >= 6:
            drain, gate, source, bulk = words[1:5]
            subckts[current][1].append(("m", words[0], [drain, gate, source, bulk]))
        elif keyword.startswith("x") and len(words) >= 3:
            names = [word for word in words[1:] if "=" not in word]
            subckts[current][1].append(("x", words[0], names[:-1], names[-1]))
        else:
            raise CheckError(f"{path}:{number}: cannot read '{line.strip()}'")
    if current is not None:
        raise CheckError(f"{path}: .SUBCKT {current} has no .ENDS")
    return subckts


def read_schematic(cell, path, library=None):
    """The flat schematic of cell: leaf-internal nets as instance_net, slice nets by their own name.

    Subcircuits missing from path are read from library/NAME/NAME.cdl."""
    subckts = read_cdl(path)
    if cell not in subckts:
        raise CheckError(f"{path}: no .SUBCKT {cell}")

    def lookup(name, caller):
        if name not in subckts:
            source = Path(library) / name / f"{name}.cdl" if library else None
            if source is None or not source.is_file():
                raise CheckError(f"no schematic for {name}, called by {caller}")
            found = read_cdl(source)
            if name not in found:
                raise CheckError(f"{source}: no .SUBCKT {name}")
            subckts.update({key: value for key, value in found.items() if key not in subckts})
        return subckts[name]

    nets, diffusion, instances = set(), defaultdict(set), {}

    def expand(name, mapping, prefix, owner, depth):
        if depth > 20:
            raise CheckError(f"{cell}: subcircuit {name} calls itself")
        _, elements = lookup(name, prefix.rstrip("_") or cell)

        def flat(net):
            return mapping[net] if net in mapping else f"{prefix}{net}"

        for element in elements:
            if element[0] == "m":
                _, device, terminals = element
                drain, gate, source, bulk = (flat(net) for net in terminals)
                nets.update((drain, gate, source, bulk))
                for net in (drain, source):
                    diffusion[net].add(owner or device)
            else:
                _, instance, actuals, child = element
                child_ports, _ = lookup(child, instance)
                if len(actuals) != len(child_ports):
                    raise CheckError(f"{instance} connects {len(actuals)} nets to {child}, which has "
                                     f"{len(child_ports)} ports")
                if owner is None:
                    instances[instance] = child
                inner = {port: flat(actual) for port, actual in zip(child_ports, actuals)}
                nets.update(inner.values())
                expand(child, inner, f"{prefix}{instance}_", owner or instance, depth + 1)

    top_ports, _ = lookup(cell, cell)
    nets.update(top_ports)
    expand(cell, {port: port for port in top_ports}, "", None, 0)
    return Schematic(nets, dict(diffusion), instances)


def net_groups(schematic, groups):
    """The group of every net with a source or drain in a group's instance; supplies and gate-only nets have none."""
    owner, problems = {}, []
    for group, names in groups.items():
        for name in names:
            if name in owner:
                problems.append(f"instance {name} is in groups {owner[name]} and {group}")
            elif name not in schematic.instances:
                problems.append(f"group {group} names {name}, which is no instance of the schematic")
            owner[name] = group

    found = {}
    for net, places in sorted(schematic.diffusion.items()):
        if net in SUPPLIES:
            continue
        strays = sorted(place for place in places if place not in owner)
        if strays:
            problems.append(f"net {net} has diffusion in {', '.join(strays)}, which belongs to no group")
            continue
        kinds = sorted({owner[place] for place in places})
        if len(kinds) > 1:
            problems.append(f"net {net} has diffusion in two groups ({' and '.join(kinds)}, "
                            f"through {', '.join(sorted(places))})")
            continue
        found[net] = kinds[0]
    if problems:
        raise CheckError("\n".join(problems))
    return found


# layout

@dataclass
class Node:
    layer: str
    polygon: db.Polygon
    net: int = None


@dataclass
class Cut:
    layer: str
    polygon: db.Polygon
    below: tuple
    above: tuple


@dataclass
class Net:
    names: set = field(default_factory=set)
    nodes: list = field(default_factory=list)
    cuts: list = field(default_factory=list)

    @property
    def name(self):
        return next(iter(self.names)) if self.names else None

    def pieces(self, layer="diffusion"):
        return [node for node in self.nodes if node.layer == layer]


class Grid:
    """Polygons bucketed by their bounding boxes, for interaction look-ups."""

    def __init__(self, polygons, size=2000):
        self.polygons = polygons
        self.size = size
        self.buckets = defaultdict(list)
        for index, polygon in enumerate(polygons):
            for key in self._keys(polygon.bbox()):
                self.buckets[key].append(index)

    def _keys(self, box):
        size = self.size
        return itertools.product(range(box.left // size, box.right // size + 1),
                                 range(box.bottom // size, box.top // size + 1))

    def overlapping(self, polygon):
        """Indices of the polygons that share area with polygon."""
        box = polygon.bbox()
        candidates = {index for key in self._keys(box) for index in self.buckets.get(key, ())}
        found = []
        for index in sorted(candidates):
            other = self.polygons[index]
            if other.bbox().overlaps(box) and not (db.Region(other) & db.Region(polygon)).is_empty():
                found.append(index)
        return found

    def containing(self, point):
        box = db.Box(point, point)
        candidates = {index for key in self._keys(box) for index in self.buckets.get(key, ())}
        return [index for index in sorted(candidates) if self.polygons[index].inside(point)]


class Extraction:
    """Nets of a GDS cell, flattened, named only by the labels of the cell itself."""

    def __init__(self, path, cell):
        path = Path(path)
        if not path.is_file():
            raise CheckError(f"{path}: no such GDS")
        self.layout = db.Layout()
        try:
            self.layout.read(str(path))
        except RuntimeError as error:
            raise CheckError(f"{path}: cannot read the GDS ({error})")
        self.top = self.layout.cell(cell)
        if self.top is None:
            raise CheckError(f"{path}: no cell {cell}")
        self.path = path
        self.dbu = self.layout.dbu

        regions = {name: self.region(name) for name in ("Activ", "GatPoly", "Metal1", "Metal2", "Metal3")}
        regions["diffusion"] = regions["Activ"] - regions["GatPoly"]
        self.nodes = {layer: [Node(layer, polygon) for polygon in regions[layer].merged().each()]
                      for layer in CONDUCTORS}
        self.grids = {layer: Grid([node.polygon for node in nodes]) for layer, nodes in self.nodes.items()}

        # connected nodes
        parent = {}

        def find(key):
            while parent.setdefault(key, key) != key:
                parent[key] = parent[parent[key]]
                key = parent[key]
            return key

        self.cuts, problems = [], []
        for layer, (lower, upper) in CUTS.items():
            for polygon in self.region(layer).merged().each():
                below = tuple((name, index) for name in lower for index in self.grids[name].overlapping(polygon))
                above = tuple((upper, index) for index in self.grids[upper].overlapping(polygon))
                if not below or not above:
                    missing = "/".join(lower) if not below else upper
                    problems.append(f"{layer} at {self.place(polygon)} has no {missing} "
                                    f"{'below' if not below else 'above'} it")
                    continue
                self.cuts.append(Cut(layer, polygon, below, above))
                first = find(below[0])
                for key in below[1:] + above:
                    parent[find(key)] = first
        if problems:
            raise CheckError("\n".join(problems))

        roots = {}
        self.nets = []
        for layer, nodes in self.nodes.items():
            for index, node in enumerate(nodes):
                root = find((layer, index))
                if root not in roots:
                    roots[root] = len(self.nets)
                    self.nets.append(Net())
                node.net = roots[root]
                self.nets[node.net].nodes.append(node)
        for cut in self.cuts:
            layer, index = cut.above[0]
            self.nets[self.nodes[layer][index].net].cuts.append(cut)

        # labels
        for metal, layers in LABELS.items():
            for name in layers:
                index = self.layout.find_layer(*LAYERS[name])
                if index is None:
                    continue
                for shape in self.top.shapes(index).each():
                    if not shape.is_text():
                        continue
                    point = db.Point(shape.text_pos.x, shape.text_pos.y)
                    hits = self.grids[metal].containing(point)
                    if not hits:
                        problems.append(f"label {shape.text_string} on {name} at {self.point(point)} "
                                        f"is not on {metal}")
                        continue
                    net = self.nodes[metal][hits[0]].net
                    self.nets[net].names.add(shape.text_string)
        for net in self.nets:
            if len(net.names) > 1:
                problems.append(f"labels {', '.join(sorted(net.names))} name one net")
        if problems:
            raise CheckError("\n".join(problems))

    def region(self, name):
        index = self.layout.find_layer(*LAYERS[name])
        if index is None:
            return db.Region()
        return db.Region(self.top.begin_shapes_rec(index))

    def um(self, value):
        return f"{value * self.dbu:.3f}"

    def point(self, point):
        return f"({self.um(point.x)}, {self.um(point.y)})"

    def place(self, polygon):
        return self.point(polygon.bbox().center())

    def shape(self, polygon):
        box = polygon.bbox()
        text = f"({self.um(box.left)}, {self.um(box.bottom)}; {self.um(box.right)}, {self.um(box.top)})"
        return text if polygon.is_box() else f"{text}, {polygon.num_points()}-point polygon"

    def named(self, name):
        return [net for net in self.nets if name in net.names]

    def outlines(self, placement):
        """Outline of each placed instance as name -> (cell, box), checked against the instances in the GDS."""
        boundary = self.layout.find_layer(*LAYERS["prBoundary"])
        drawn = []
        for instance in self.top.each_inst():
            cell = self.layout.cell(instance.cell_index)
            outline = db.Region(cell.begin_shapes_rec(boundary)).bbox() if boundary is not None else db.Box()
            if outline.empty():
                raise CheckError(f"{self.path}: {cell.name} has no prBoundary")
            for trans in instance.cell_inst.each_cplx_trans():
                drawn.append((cell.name, outline.transformed(trans)))

        found = {}
        for entry in placement:
            name, cell, x, row = entry[:4]
            left = round(x / self.dbu)
            matches = [box for drawn_cell, box in drawn
                       if drawn_cell == cell and box.left == left and box.bottom == row * box.height()]
            if len(matches) != 1:
                raise CheckError(f"{self.path}: {name} ({cell}) is not placed once at x = {x} in row {row}")
            found[name] = (cell, matches[0])
        return found


def within(outlines, polygon):
    box = polygon.bbox()
    return [name for name, (_, outline) in sorted(outlines.items()) if outline.contains(box.p1)
            and outline.contains(box.p2)]


# spacing

@dataclass
class Piece:
    net: str
    polygon: db.Polygon
    note: str = ""


@dataclass
class Closest:
    first: str
    second: str
    distance: float
    near: Piece
    far: Piece


def _segment2(point, edge):
    x, y = point.x, point.y
    x1, y1, x2, y2 = edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y
    dx, dy = x2 - x1, y2 - y1
    length2 = dx * dx + dy * dy
    t = 0.0 if length2 == 0 else max(0.0, min(1.0, ((x - x1) * dx + (y - y1) * dy) / length2))
    px, py = x1 + t * dx - x, y1 + t * dy - y
    return px * px + py * py


def distance2(first, second):
    """Squared Euclidean distance between two polygons, in database units; zero where they touch or overlap."""
    if first.bbox().touches(second.bbox()) and not db.Region(first).interacting(db.Region(second)).is_empty():
        return 0
    best = math.inf
    for near, far in ((first, second), (second, first)):
        points = [edge.p1 for edge in near.each_edge()]
        for edge in far.each_edge():
            for point in points:
                best = min(best, _segment2(point, edge))
    return best


def _box2(first, second):
    a, b = first.bbox(), second.bbox()
    dx = max(0, b.left - a.right, a.left - b.right)
    dy = max(0, b.bottom - a.top, a.bottom - b.top)
    return dx * dx + dy * dy


def group_pieces(extraction, schematic, groups, outlines):
    """Every diffusion piece of every grouped net, and notes on the pieces that took a group from their outline."""
    grouped = net_groups(schematic, groups)
    owner = {name: group for group, names in groups.items() for name in names}
    names = {label for net in extraction.nets for label in net.names}
    problems, notes = [], []

    unknown = sorted(names - schematic.nets)
    for name in unknown:
        problems.append(f"unknown net name: label {name} names no net of the schematic")

    unlabelled = sorted(net for net in schematic.diffusion if net not in names and net not in SUPPLIES)
    expected = defaultdict(list)
    for net in unlabelled:
        places = sorted(schematic.diffusion[net])
        if len(places) > 1:
            problems.append(f"missing net label: {net} has diffusion in {', '.join(places)} and no label")
        else:
            expected[places[0]].append(net)

    pieces = defaultdict(list)
    loose = defaultdict(list)
    for net in extraction.nets:
        diffusion = net.pieces()
        if net.name is not None:
            if net.name in unknown:
                continue
            has = net.name in schematic.diffusion
            if diffusion and not has:
                problems.append(f"net {net.name} has diffusion at {extraction.place(diffusion[0].polygon)} "
                                f"but no source or drain in the schematic")
            elif has and not diffusion and net.name not in SUPPLIES and len(extraction.named(net.name)) == 1:
                problems.append(f"net {net.name} has a source or drain in the schematic but no diffusion "
                                f"in the layout")
            if net.name in grouped:
                pieces[grouped[net.name]] += [Piece(net.name, node.polygon) for node in diffusion]
            continue
        if not diffusion:
            continue
        if net.cuts:
            inside = within(outlines, diffusion[0].polygon)
            candidates = [name for instance in inside for name in expected.get(instance, [])]
            hint = f"; nets of {inside[0]} with diffusion and no label: {', '.join(candidates) or 'none'}" \
                if inside else ""
            problems.append(f"missing net label: unlabelled contacted diffusion at "
                            f"{extraction.shape(diffusion[0].polygon)}{hint}")
            continue
        inside = within(outlines, diffusion[0].polygon)
        if len(inside) != 1:
            problems.append(f"unlabelled diffusion without contact at {extraction.shape(diffusion[0].polygon)} "
                            f"lies in no single instance outline")
            continue
        loose[inside[0]].append(diffusion[0].polygon)

    for instance in sorted(set(loose) | set(expected)):
        found, wanted = loose.get(instance, []), expected.get(instance, [])
        if len(found) != len(wanted):
            problems.append(f"missing net label: {instance} has {len(found)} unlabelled diffusion pieces without "
                            f"contact, for {len(wanted)} unlabelled schematic nets with diffusion "
                            f"({', '.join(wanted) or 'none'})")
            continue
        group = owner.get(instance)
        if group is None:
            problems.append(f"{instance} has unlabelled diffusion but belongs to no group")
            continue
        pieces[group] += [Piece(None, polygon, f"unlabelled diffusion in {instance}") for polygon in found]
        count = f"{len(found)} diffusion piece{'s' if len(found) != 1 else ''}"
        notes.append(f"{instance}: {count} without contact or label, put in the {group} group by the "
                     f"instance outline ({', '.join(wanted)})")

    for group in groups:
        if not pieces[group]:
            problems.append(f"group {group} has no diffusion in the layout")
    if problems:
        raise CheckError("\n".join(problems))
    return {group: pieces[group] for group in groups}, notes


def spacing(pieces, dbu):
    """The closest pair of diffusion pieces for every pair of groups, in table order."""
    found = []
    for first, second in itertools.combinations(pieces, 2):
        best, pair = math.inf, None
        for near in pieces[first]:
            for far in pieces[second]:
                if _box2(near.polygon, far.polygon) > best:
                    continue
                value = distance2(near.polygon, far.polygon)
                if value < best:
                    best, pair = value, (near, far)
        found.append(Closest(first, second, math.sqrt(best) * dbu, *pair))
    return found


# cuts

@dataclass
class Connection:
    net: str
    layer: str
    below: str
    cuts: list


def connections(extraction, critical):
    """Cuts of the critical nets, grouped by the lower and upper shapes they join."""
    problems, found = [], []
    for name in critical:
        nets = extraction.named(name)
        if not nets:
            problems.append(f"critical net {name} has no label in the layout")
        elif not any(net.cuts for net in nets):
            problems.append(f"critical net {name} has no cut")
        for net in nets:
            joined = defaultdict(list)
            for cut in net.cuts:
                joined[(cut.layer, cut.below, cut.above)].append(cut.polygon)
            for (layer, below, _), polygons in joined.items():
                lower = "/".join(sorted({key[0] for key in below}))
                found.append(Connection(name, layer, lower, polygons))
    if problems:
        raise CheckError("\n".join(problems))
    order = list(CUTS)
    return sorted(found, key=lambda item: (critical.index(item.net), order.index(item.layer),
                                           item.cuts[0].bbox().left, item.cuts[0].bbox().bottom))


# report

def check(extraction, schematic, groups, critical, outlines, out=None):
    """Both checks on one extraction; returns the figures and the closest pair of each two groups."""
    out = out or sys.stdout
    unknown = [name for name in critical if name not in schematic.nets]
    if unknown:
        raise CheckError(f"critical nets {', '.join(unknown)} are no nets of the schematic")
    pieces, notes = group_pieces(extraction, schematic, groups, outlines)
    closest = spacing(pieces, extraction.dbu)
    joined = connections(extraction, critical)

    def describe(piece):
        name = piece.note or piece.net
        return f"{name} Activ {extraction.shape(piece.polygon)}"

    for note in notes:
        print(note, file=out)
    for pair in closest:
        print(f"spacing {pair.first} to {pair.second}: {pair.distance:.3f} um, from {describe(pair.near)} "
              f"to {describe(pair.far)}", file=out)
    spacing_um = min(pair.distance for pair in closest)
    print(f"spacing_um = {spacing_um:.3f}", file=out)

    singles = [connection for connection in joined if len(connection.cuts) == 1]
    print(f"cut check: {len(joined)} connections on {len(critical)} critical nets", file=out)
    for connection in singles:
        polygon = connection.cuts[0]
        inside = within(outlines, polygon)
        where = f"in {inside[0]} ({outlines[inside[0]][0]})" if inside else "outside every instance"
        print(f"single cut: {connection.net} {connection.layer} at {extraction.place(polygon)}, "
              f"{connection.below} to {CUTS[connection.layer][1]}, {where}", file=out)
    print(f"single_cuts = {len(singles)}", file=out)
    return {"spacing_um": round(spacing_um, 3), "single_cuts": len(singles),
            "pairs": [(pair.first, pair.second, pair.distance, pair.near.note or pair.near.net,
                       pair.far.note or pair.far.net) for pair in closest]}


def load_script(cell):
    path = ROOT / "cells" / cell / "layout.py"
    if not path.is_file():
        raise CheckError(f"{path}: no layout script")
    spec = importlib.util.spec_from_file_location(f"{cell}_layout_check", path)
    module = importlib.util.module_from_spec(spec)
    try:
        spec.loader.exec_module(module)
    except Exception as error:
        raise CheckError(f"{path}: cannot read the layout script ({type(error).__name__}: {error})")
    missing = [name for name in ("GROUPS", "CRITICAL", "PLACEMENT") if not hasattr(module, name)]
    if missing:
        raise CheckError(f"{path}: no {', '.join(missing)}")
    return module


def netlist_nets(path, cell):
    """Node names of the cell's subcircuit in an extracted netlist, lower case."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no such netlist")
    lines, inside, nets = [], False, set()
    for line in path.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1].lower() == cell.lower()
            if inside:
                nets.update(word.lower() for word in words[2:] if "=" not in word)
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if inside and words[0][0].lower() in "mcrdx":
            nodes = [word for word in words[1:] if "=" not in word]
            count = {"m": 4, "c": 2, "r": 2, "d": 2}.get(words[0][0].lower(), len(nodes) - 1)
            nets.update(word.lower() for word in nodes[:count])
    if not nets:
        raise CheckError(f"{path}: no subcircuit {cell}")
    return nets


def match_netlist(path, cell, names, out=None):
    """Every net that the layout check names must be a net of the netlist that sign-off simulates."""
    nets = netlist_nets(path, cell)
    missing = sorted(name for name in names if name.lower() not in nets)
    if missing:
        raise CheckError(f"{path}: the netlist of {cell} has no net {', '.join(missing)}")
    print(f"netlist {path}: the {len(names)} nets named by the check are nets of it", file=out or sys.stdout)


def run(cell, gds, netlist=None, out=None):
    """Both checks on a slice's GDS, with its layout script and schematic; prints to out and returns the figures."""
    out = out or sys.stdout
    script = load_script(cell)
    schematic = read_schematic(cell, ROOT / "cells" / cell / f"{cell}.cdl", ROOT / "cells")
    extraction = Extraction(gds, cell)
    outlines = extraction.outlines(script.PLACEMENT)
    print(f"{cell} from {gds}", file=out)
    if netlist is not None:
        match_netlist(netlist, cell, list(script.CRITICAL), out)
    return check(extraction, schematic, script.GROUPS, list(script.CRITICAL), outlines, out)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m edkeep.layoutcheck")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--gds", type=Path, help="default build/gds/CELL.gds")
    parser.add_argument("--netlist", type=Path,
                        help="extracted netlist whose nets the checked names must be (default $SIGNOFF_NETLIST)")
    arguments = parser.parse_args(argv)
    cell = arguments.cell
    gds = arguments.gds or ROOT / "build" / "gds" / f"{cell}.gds"
    netlist = arguments.netlist or (Path(os.environ["SIGNOFF_NETLIST"]) if os.environ.get("SIGNOFF_NETLIST") else None)
    if netlist is None:
        print("layoutcheck: no netlist (give --netlist, or run under signoff), so the checked nets cannot be "
              "matched against the simulated netlist; nothing was checked", file=sys.stderr)
        return 2
    try:
        run(cell, gds, netlist)
    except CheckError as error:
        print(f"layoutcheck: {error}", file=sys.stderr)
        return 2
    except Exception:
        # a crash must not read as a result
        traceback.print_exc()
        print(f"layoutcheck: {cell} could not be checked", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
