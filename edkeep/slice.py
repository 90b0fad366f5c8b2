import importlib.util
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from edkeep import rules as rule_table
from edkeep.draw import DBU, LAYERS, ROOT, load_template, write_layout

ALIGNMENTS = ("centre", "left", "right")


class SliceError(Exception):
    pass


def um(value):
    return round(value / DBU)


def box(x1, y1, x2, y2):
    return db.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2)))


def leaf_marks(cell):
    """Points on the inner nets of a leaf cell, from its own layout script."""
    script = ROOT / "cells" / cell / "layout.py"
    spec = importlib.util.spec_from_file_location(f"{cell}_layout", script)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module.build().marks


@dataclass
class Placed:
    name: str
    cell: str
    x: float
    row: int
    trans: db.Trans
    width: float


@dataclass
class Drop:
    """Where a net leaves a leaf pin: two Via1 cuts on a Metal1 pad, and a Metal2 strap to its track."""
    instance: str
    pin: str
    prefer: float = None
    align: str = None


@dataclass
class Net:
    name: str
    metal1: db.Region = field(default_factory=db.Region)
    metal2: db.Region = field(default_factory=db.Region)
    metal3: db.Region = field(default_factory=db.Region)


class Slice:
    """A block of leaf-cell instances in abutted rows, wired on Metal1 to Metal3 by the script that builds it."""

    def __init__(self, name, rows=2, gds=ROOT / "build" / "gds"):
        self.name = name
        self.rules = rule_table.load()
        self.template = load_template()
        self.row_height = self.template["site"]["height"]
        self.height = rows * self.row_height
        self.rows = rows
        self.gds = Path(gds)
        self.layout = db.Layout()
        self.layout.dbu = DBU
        self.top = self.layout.create_cell(name)
        self.layers = {key: self.layout.layer(*value) for key, value in LAYERS.items()}
        self.masters = {}
        self.marks = {}
        self.instances = {}
        self.nets = {}
        self.width = None
        self.landings = {}

    # placement
    def master(self, cell):
        if cell not in self.masters:
            path = self.gds / f"{cell}.gds"
            if not path.is_file():
                raise SliceError(f"{path}: leaf layout not built")
            self.layout.read(str(path))
            found = self.layout.cell(cell)
            if found is None:
                raise SliceError(f"{path}: no cell {cell}")
            self.masters[cell] = found
            self.marks[cell] = leaf_marks(cell)
        return self.masters[cell]

    def cell_width(self, cell):
        boundary = db.Region(self.master(cell).begin_shapes_rec(self.layers["prBoundary"]))
        if boundary.is_empty():
            raise SliceError(f"{cell}: no prBoundary")
        return boundary.bbox().width() * DBU

    def place(self, name, cell, x, row):
        """An instance at x in a row; odd rows are mirrored about their lower edge, so rows share rails."""
        if name in self.instances:
            raise SliceError(f"{self.name}: instance {name} is placed twice")
        if not 0 <= row < self.rows:
            raise SliceError(f"{self.name}: row {row} does not exist")
        master = self.master(cell)
        if row % 2:
            trans = db.Trans(db.Trans.M0, um(x), um((row + 1) * self.row_height))
        else:
            trans = db.Trans(db.Trans.R0, um(x), um(row * self.row_height))
        self.top.insert(db.CellInstArray(master.cell_index(), trans))
        placed = Placed(name, cell, x, row, trans, self.cell_width(cell))
        self.instances[name] = placed
        return placed

    def fill(self, cell, x1, x2, row, prefix):
        """Tap cells from x1 to x2 in one row."""
        width = self.cell_width(cell)
        count = round((x2 - x1) / width)
        if abs(count * width - (x2 - x1)) > 1e-6 or count < 0:
            raise SliceError(f"{self.name}: {x2 - x1:.3f} um is not a whole number of {cell}")
        for k in range(count):
            self.place(f"{prefix}{k}", cell, x1 + k * width, row)

    def check_rows(self, width):
        """Every row is covered from 0 to width by abutted instances with no overlap."""
        self.width = width
        for row in range(self.rows):
            spans = sorted((p.x, p.x + p.width, p.name) for p in self.instances.values() if p.row == row)
            edge = 0.0
            for left, right, name in spans:
                if abs(left - edge) > 1e-6:
                    raise SliceError(f"{self.name}: row {row} has a gap or an overlap at x = {edge:.3f} ({name})")
                edge = right
            if abs(edge - width) > 1e-6:
                raise SliceError(f"{self.name}: row {row} ends at {edge:.3f}, not {width:.3f}")

    # leaf geometry in slice coordinates
    def leaf_metal1(self):
        return db.Region(self.top.begin_shapes_rec(self.layers["Metal1"])).merged()

    def pin_metal(self, placed, pin, metal1):
        master = self.masters[placed.cell]
        for shape in master.shapes(self.layers["Metal1.text"]).each():
            if shape.is_text() and shape.text_string == pin:
                point = placed.trans * db.Point(shape.text_pos.x, shape.text_pos.y)
                found = metal1.interacting(db.Region(db.Box(point, point).enlarged(1)))
                if found.is_empty():
                    raise SliceError(f"{placed.cell}: label {pin} is not on Metal1")
                return found
        raise SliceError(f"{placed.cell} has no pin {pin}")

    def mark_point(self, placed, net):
        marks = self.marks[placed.cell]
        if net not in marks:
            raise SliceError(f"{placed.cell} marks no net {net}")
        x, y = marks[net]
        return placed.trans * db.Point(um(x), um(y))

    # wiring
    def net(self, name):
        if name not in self.nets:
            self.nets[name] = Net(name)
        return self.nets[name]

    def track_y(self, index):
        tracks = self.template["slice"]
        y = tracks["metal3_offset"] + index * tracks["metal3_pitch"]
        if not 0 < y < self.height:
            raise SliceError(f"{self.name}: Metal3 track {index} lies outside the slice")
        return y

    def _clear(self, layer, net, shape, space):
        """True when shape keeps space from every other net's drawn shapes on layer."""
        grown = (shape if isinstance(shape, db.Region) else db.Region(shape)).sized(um(space) - 1)
        for other in self.nets.values():
            if other.name != net and not (getattr(other, layer) & grown).is_empty():
                return False
        return True

    def _pad(self, drop, metal1, net):
        """The Metal1 pad for two Via1 cuts stacked on a vertical strip of the pin."""
        if self.width is None:
            raise SliceError(f"{self.name}: check the rows before wiring")
        r = self.rules
        placed = self.instances[drop.instance]
        pin = self.pin_metal(placed, drop.pin, metal1)
        others = (metal1 - pin)
        for name, other in self.nets.items():
            if name != net:
                others += other.metal1
        half_x = r["via1_size"] / 2 + r["m1_over_via1"]
        half_y = r["via1_size"] + r["via1_space"] / 2 + r["m1_endcap_via1"]
        half_rail = um(self.template["rails"]["width"] / 2)
        rails = db.Region()
        for row in range(self.rows + 1):
            y = um(row * self.row_height)
            rails.insert(db.Box(-um(1), y - half_rail, um(self.width) + um(1), y + half_rail))
        # pads centred on the strip come first; a pad flush with one edge of a narrower strip is tried only when
        # no centred pad keeps its space, because it widens the pin towards one neighbour only
        candidates = []
        for strip in pin.decompose_trapezoids_to_region(db.Polygon.TD_vtrapezoids).each():
            strip = strip.bbox()
            if strip.height() < um(2 * half_y) or not um(r["m1_width"]) <= strip.width() <= um(2 * half_x):
                continue
            centre = strip.center().x
            overhang = um(half_x) - strip.width() // 2
            low, high = strip.bottom + um(half_y), strip.top - um(half_y)
            for shifted, x in ((0, centre), (1, centre - overhang), (1, centre + overhang)):
                if shifted and not overhang:
                    continue
                for y in range(low, high + 1, 5):
                    candidates.append((shifted, x, y))
        if drop.prefer is not None:
            candidates.sort(key=lambda point: (point[0], abs(point[2] - um(drop.prefer)), point))
        else:
            candidates.sort(key=lambda point: point[0])
        for _, x, y in candidates:
            pad = db.Box(x - um(half_x), y - um(half_y), x + um(half_x), y + um(half_y))
            near = others & db.Region(pad).sized(um(r["m1_space"]) - 1)
            near_rail = rails & db.Region(pad).sized(um(r["m1_space_wide"]) - 1)
            if near.is_empty() and near_rail.is_empty():
                return pad
        raise SliceError(f"{self.name}: no room for a two-cut Via1 on {drop.instance}/{drop.pin}")

    def drop(self, net, drop, track, metal1):
        """Pad, Via1 pair and Metal2 strap from a leaf pin to a Metal3 track, with a Via2 pair there."""
        r = self.rules
        wires = self.net(net)
        pad = self._pad(drop, metal1, net)
        y = um(self.track_y(track))
        x = pad.center().x
        half2 = um(self.rules["m2_width"] / 2)
        strap = db.Box(x - half2, min(pad.bottom, y - half2), x + half2, max(pad.top, y + half2))

        long = um(2 * r["via2_size"] + r["via2_space"] + 2 * r["m2_endcap_via2"])
        offsets = {"centre": -long // 2, "left": half2 - long, "right": -half2}
        aligns = [drop.align] if drop.align else ALIGNMENTS
        for align in aligns:
            landing = db.Box(x + offsets[align], y - half2, x + offsets[align] + long, y + half2)
            metal2 = db.Region(strap) + db.Region(landing)
            if self._clear("metal2", net, metal2, r["m2_space"]):
                break
        else:
            raise SliceError(f"{self.name}: the Metal2 of {net} at {drop.instance}/{drop.pin} "
                             f"comes within {r['m2_space']} um of another net")

        # a second drop of the net close to an earlier one shares its Via2 pair
        space = um(r["via2_space"])
        shared = [earlier for earlier in self.landings.get(net, [])
                  if earlier.enlarged(space, space).overlaps(landing) or earlier.enlarged(space, space).touches(landing)]
        wires.metal1.insert(pad)
        wires.metal2.insert(strap)
        wires.metal2.insert(landing)
        self._cuts("Via1", pad.center(), vertical=True)
        if shared:
            joined = shared[0] + landing
            wires.metal2.insert(db.Box(joined.left, landing.bottom, joined.right, landing.top))
        else:
            self._cuts("Via2", landing.center(), vertical=False)
            self.landings.setdefault(net, []).append(landing)
        return landing

    def _cuts(self, layer, centre, vertical):
        size = um(self.rules["via1_size"] if layer == "Via1" else self.rules["via2_size"])
        pitch = size + um(self.rules["via1_space"] if layer == "Via1" else self.rules["via2_space"])
        for k in (-1, 1):
            dx, dy = (0, k * pitch // 2) if vertical else (k * pitch // 2, 0)
            cx, cy = centre.x + dx, centre.y + dy
            self.top.shapes(self.layers[layer]).insert(db.Box(cx - size // 2, cy - size // 2,
                                                              cx + size - size // 2, cy + size - size // 2))

    def route(self, net, track, drops, span=None):
        """A net on one Metal3 track: each drop reaches it, and the track runs over all drops or over span."""
        metal1 = self.leaf_metal1()
        landings = [self.drop(net, item, track, metal1) for item in drops]
        y = um(self.track_y(track))
        half3 = um(self.rules["m3_width"] / 2)
        if span is not None:
            left, right = um(span[0]), um(span[1])
        else:
            left, right = min(b.left for b in landings), max(b.right for b in landings)
        for landing in landings:
            left, right = min(left, landing.left), max(right, landing.right)
        wire = db.Box(left, y - half3, right, y + half3)
        if wire.width() * wire.height() < self.rules["m3_area"] / DBU ** 2:
            raise SliceError(f"{self.name}: the Metal3 of {net} is below the minimum area")
        if not self._clear("metal3", net, db.Region(wire), self.rules["m3_space"]):
            raise SliceError(f"{self.name}: the Metal3 of {net} on track {track} meets another net")
        self.net(net).metal3.insert(wire)
        return wire

    def top_pin(self, net, instance, pin, prefer=None):
        """A Metal2 pin at the top edge, joined by a strap to a Via1 pair on the leaf pin."""
        metal1 = self.leaf_metal1()
        pad = self._pad(Drop(instance, pin, prefer), metal1, net)
        half2 = um(self.rules["m2_width"] / 2)
        x = pad.center().x
        strap = db.Box(x - half2, pad.bottom, x + half2, um(self.height))
        if not self._clear("metal2", net, db.Region(strap), self.rules["m2_space"]):
            raise SliceError(f"{self.name}: the Metal2 pin {net} comes too close to another net")
        wires = self.net(net)
        wires.metal1.insert(pad)
        wires.metal2.insert(strap)
        self._cuts("Via1", pad.center(), vertical=True)
        length = um(self.template["slice"]["pin_length"])
        self.pin_shape(net, "Metal2", db.Box(strap.left, strap.top - length, strap.right, strap.top))
        return strap

    def extend_to_top(self, net, x):
        """Carry a net's Metal2 strap at x up to a pin at the top edge."""
        wires = self.net(net)
        straps = [b for b in wires.metal2.each() if b.bbox().left <= um(x) <= b.bbox().right]
        if not straps:
            raise SliceError(f"{self.name}: {net} has no Metal2 at x = {x}")
        half2 = um(self.rules["m2_width"] / 2)
        bottom = min(b.bbox().bottom for b in straps)
        strap = db.Box(um(x) - half2, bottom, um(x) + half2, um(self.height))
        if not self._clear("metal2", net, db.Region(strap), self.rules["m2_space"]):
            raise SliceError(f"{self.name}: the Metal2 pin {net} comes too close to another net")
        wires.metal2.insert(strap)
        length = um(self.template["slice"]["pin_length"])
        self.pin_shape(net, "Metal2", db.Box(strap.left, strap.top - length, strap.right, strap.top))

    def edge_pin(self, net, wire, side):
        """A Metal3 pin where a track meets the left or right edge."""
        length = um(self.template["slice"]["pin_length"])
        if side == "left":
            shape = db.Box(wire.left, wire.bottom, wire.left + length, wire.top)
        else:
            shape = db.Box(wire.right - length, wire.bottom, wire.right, wire.top)
        self.pin_shape(net, "Metal3", shape)

    def pin_shape(self, net, layer, shape):
        self.top.shapes(self.layers[f"{layer}.pin"]).insert(shape)
        self.top.shapes(self.layers[f"{layer}.text"]).insert(db.Text(net, shape.center().x, shape.center().y))

    def strap(self, net, x, y1, y2, rails):
        """A vertical Metal2 strap joining rails of one supply, with two Via1 cuts side by side on each."""
        r = self.rules
        half2 = um(r["m2_width"] / 2)
        long = um(2 * r["via1_size"] + r["via1_space"] + 2 * r["m2_endcap_via1"])
        wires = self.net(net)
        wires.metal2.insert(db.Box(um(x) - half2, um(y1) - half2, um(x) + half2, um(y2) + half2))
        for y in rails:
            landing = db.Box(um(x) - long // 2, um(y) - half2, um(x) - long // 2 + long, um(y) + half2)
            wires.metal2.insert(landing)
            self._cuts("Via1", landing.center(), vertical=False)
        if not self._clear("metal2", net, wires.metal2, r["m2_space"]):
            raise SliceError(f"{self.name}: the {net} strap at x = {x} comes too close to another net")

    def label(self, net, layer, point):
        self.top.shapes(self.layers[f"{layer}.text"]).insert(db.Text(net, point.x, point.y))

    def label_inner(self, placed, nets):
        """Labels on a leaf's inner nets, named as the flat netlist names them (instance_net)."""
        metal1 = self.leaf_metal1()
        for net in nets:
            point = self.mark_point(placed, net)
            if metal1.interacting(db.Region(db.Box(point, point).enlarged(1))).is_empty():
                raise SliceError(f"{placed.cell}: the mark of {net} is not on Metal1")
            self.label(f"{placed.name}_{net}", "Metal1", point)

    def label_wire(self, net):
        """A label on the Metal2 of a slice net, at the middle of its first strap."""
        wires = self.nets.get(net)
        if wires is None or wires.metal2.is_empty():
            raise SliceError(f"{self.name}: {net} has no Metal2 to label")
        first = min(wires.metal2.each(), key=lambda polygon: (polygon.bbox().left, polygon.bbox().bottom))
        self.label(net, "Metal2", first.bbox().center())

    # frame
    def frame(self, supplies):
        """Boundary, rails drawn again in the top cell so that its labels lie on its own shapes."""
        width, height = um(self.width), um(self.height)
        self.top.shapes(self.layers["prBoundary"]).insert(db.Box(0, 0, width, height))
        half = um(self.template["rails"]["width"] / 2)
        for row in range(self.rows + 1):
            net = supplies[row % 2]
            y = um(row * self.row_height)
            rail = db.Box(0, y - half, width, y + half)
            self.net(net).metal1.insert(rail)
            self.pin_shape(net, "Metal1", rail)

    def write(self, path):
        for wires in self.nets.values():
            for layer in ("metal1", "metal2", "metal3"):
                region = getattr(wires, layer).merged()
                name = layer.capitalize()
                self.top.shapes(self.layers[name]).insert(region)
        return write_layout(self.layout, path)


def assemble(name, tables, gds=None):
    """A slice from the tables of its layout script, given as a dict of the script's names.

    WIDTH, TAP, PLACEMENT (instance, leaf, x, row), FILLERS (x from, x to, row), CONNECTIONS (net, track, drops),
    CONTROLS (net, drops; on the net's track of [slice.tracks], over the whole width, pinned at the left edge),
    SCAN_IN and SCAN_OUT (net, drop, span; on the SCAN track, pinned at the left and right edge), DATA_PIN (net, x
    of its Metal2 strap) and OUTPUT_PIN (net, instance, pin, preferred pad height), both at the top edge, INNER
    (instance, inner nets to label), WIRE_LABELS (slice nets to label) and VSS_STRAPS (x of each strap).
    """
    block = Slice(name, gds=gds) if gds else Slice(name)
    for instance, cell, x, row in tables["PLACEMENT"]:
        block.place(instance, cell, x, row)
    for left, right, row in tables["FILLERS"]:
        block.fill(tables["TAP"], left, right, row, f"xfill_{row}_{left:g}_")
    width = tables["WIDTH"]
    block.check_rows(width)

    tracks = block.template["slice"]["tracks"]
    for net, track, drops in tables["CONNECTIONS"]:
        block.route(net, track, [Drop(*drop) for drop in drops])
    for net, drops in tables["CONTROLS"]:
        if net not in tracks:
            raise SliceError(f"{name}: the control {net} has no track in [slice.tracks]")
        wire = block.route(net, tracks[net], [Drop(*drop) for drop in drops], span=(0, width))
        block.edge_pin(net, wire, "left")

    # scan input and output share one track, so abutted slices chain the output of one to the input of the next
    for (net, drop, span), side in ((tables["SCAN_IN"], "left"), (tables["SCAN_OUT"], "right")):
        wire = block.route(net, tracks["SCAN"], [Drop(*drop)], span=span)
        block.edge_pin(net, wire, side)

    # data pins at the top edge
    block.extend_to_top(*tables["DATA_PIN"])
    net, instance, pin, prefer = tables["OUTPUT_PIN"]
    block.top_pin(net, instance, pin, prefer=prefer)

    block.frame(("VSS", "VDD"))
    for x in tables["VSS_STRAPS"]:
        block.strap("VSS", x, 0.0, block.height, rails=(0.0, block.height))

    for instance, nets in tables["INNER"].items():
        block.label_inner(block.instances[instance], nets)
    for net in tables["WIRE_LABELS"]:
        block.label_wire(net)
    return block
