import math
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from edkeep import rules as rule_table

ROOT = Path(__file__).resolve().parent.parent
TEMPLATE = ROOT / "tech" / "template.toml"
DBU = 0.001

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Metal3.pin": (30, 2),
    "Metal3.text": (30, 25),
    "NWell": (31, 0),
    "ThickGateOx": (44, 0),
    "prBoundary": (189, 4),
}


def load_template(path=TEMPLATE):
    with open(path, "rb") as handle:
        return tomllib.load(handle)


@dataclass
class Gate:
    net: str
    length: float
    wn: float = 0.0
    wp: float = 0.0
    p_net: str = None
    cut: float = None

    @property
    def split(self):
        return self.p_net is not None and self.p_net != self.net

    @property
    def nets(self):
        return (self.net, self.p_net) if self.split else (self.net,)


@dataclass
class Diff:
    n: str = None
    p: str = None
    n_contact: bool = True
    p_contact: bool = True
    n_window: tuple = None
    p_window: tuple = None
    min_cuts: int = 1


class Break:
    """Ends one diffusion strip and starts the next at Activ spacing."""


@dataclass
class Column:
    item: object
    x: float = 0.0
    n_span: tuple = None
    p_span: tuple = None
    n_cuts: list = field(default_factory=list)
    p_cuts: list = field(default_factory=list)
    n_top: float = None
    p_bottom: float = None


class Cell:
    """A row cell on the edk_hv_site template, drawn with klayout.db."""

    def __init__(self, name, rules=None, template=None):
        self.name = name
        self.rules = rules or rule_table.load()
        self.template = template or load_template()
        self.layout = db.Layout()
        self.layout.dbu = DBU
        self.top = self.layout.create_cell(name)
        self.layers = {key: self.layout.layer(*value) for key, value in LAYERS.items()}
        self.height = self.template["site"]["height"]
        self.site = self.template["site"]["width"]
        self.width = None
        self.columns = []
        self.marks = {}

    # geometry
    def snap(self, value):
        grid = self.rules["grid"]
        return round(round(value / grid) * grid, 3)

    def rect(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((self.snap(x1), self.snap(x2)))
        y1, y2 = sorted((self.snap(y1), self.snap(y2)))
        box = db.DBox(x1, y1, x2, y2)
        self.top.shapes(self.layers[layer]).insert(box)
        return box

    def label(self, layer, text, x, y):
        self.top.shapes(self.layers[layer]).insert(db.DText(text, self.snap(x), self.snap(y)))

    def mark(self, net, x, y):
        """A point on the Metal1 of an inner net, where a slice can label it. Nothing is drawn."""
        if net in self.marks:
            raise ValueError(f"{self.name}: net {net} is marked twice")
        self.marks[net] = (self.snap(x), self.snap(y))

    def pin(self, net, layer, x1, y1, x2, y2):
        self.rect(layer, x1, y1, x2, y2)
        self.rect(f"{layer}.pin", x1, y1, x2, y2)
        self.label(f"{layer}.text", net, (x1 + x2) / 2, (y1 + y2) / 2)

    # devices
    def place(self, items):
        """Place diffusion and gate columns left to right at the closest legal pitch."""
        r = self.rules
        if not items:
            self.width = self.site
            self.columns = []
            return []
        cont = r["cont_size"]
        contact_to_gate = cont / 2 + r["cont_to_gate"]
        jog_to_gate = cont / 2 + r["activ_over_cont"] + r["gate_to_activ"]
        end = cont / 2 + r["activ_over_cont"]

        columns, breaks = [], set()
        for item in items:
            if isinstance(item, Break):
                if not columns or not isinstance(columns[-1].item, Diff) or len(columns) in breaks:
                    raise ValueError(f"{self.name}: a break must follow a diffusion column")
                breaks.add(len(columns))
            else:
                columns.append(Column(item))
        if any(index == len(columns) or not isinstance(columns[index].item, Diff) for index in breaks):
            raise ValueError(f"{self.name}: a break must be followed by a diffusion column")
        x = self.template["margins"]["activ_to_side"] + end
        for index, column in enumerate(columns):
            if index:
                previous = columns[index - 1].item
                item = column.item
                if index in breaks:
                    step = 2 * end + r["activ_space"]
                elif isinstance(item, Gate) and isinstance(previous, Gate):
                    step = previous.length / 2 + r["gate_space"] + item.length / 2
                elif isinstance(item, Gate):
                    step = self._diff_to_gate(previous, item, columns, index - 1,
                                              contact_to_gate, jog_to_gate)
                elif isinstance(previous, Gate):
                    step = self._diff_to_gate(item, previous, columns, index,
                                              contact_to_gate, jog_to_gate)
                else:
                    step = 2 * end + r["activ_space"]
                x = self.snap(x + step)
            column.x = x
        used = x + end + self.template["margins"]["activ_to_side"]
        self.width = round(math.ceil(used / self.site - 1e-6) * self.site, 3)
        shift = self.snap((self.width - used) / 2)
        for column in columns:
            column.x = self.snap(column.x + shift)
        self.columns = columns
        return columns

    def _neighbour_widths(self, columns, index, side):
        widths = []
        for neighbour in (index - 1, index + 1):
            if 0 <= neighbour < len(columns) and isinstance(columns[neighbour].item, Gate):
                widths.append(getattr(columns[neighbour].item, side))
        return widths

    def contact_height(self, cuts):
        """Activ height that holds a column of cuts with its Cnt.c enclosure."""
        r = self.rules
        return cuts * r["cont_size"] + (cuts - 1) * r["cont_space"] + 2 * r["activ_over_cont"]

    def _diff_height(self, diff, widths, contacted):
        """Activ height of a diffusion in one band: its widest gate, or more where its contacts need it."""
        height = max(widths)
        if contacted and diff.min_cuts > 1:
            height = max(height, self.snap(self.contact_height(diff.min_cuts)))
        return height

    def _diff_to_gate(self, diff, gate, columns, diff_index, contact_to_gate, jog_to_gate):
        step = gate.length / 2 + self.rules["gate_space"] / 2
        for side, net, contacted in (("wn", diff.n, diff.n_contact), ("wp", diff.p, diff.p_contact)):
            if not net:
                continue
            widths = self._neighbour_widths(columns, diff_index, side)
            wider = self._diff_height(diff, widths, contacted) > getattr(gate, side) + 1e-9
            if contacted:
                step = max(step, gate.length / 2 + (jog_to_gate if wider else contact_to_gate))
            elif wider:
                # the wider Activ still ends Gat.d short of this gate, as at a contacted jog
                step = max(step, gate.length / 2 + jog_to_gate)
        return step

    def draw_devices(self):
        """Activ, contacts and gate poly for the placed columns."""
        r = self.rules
        bands = self.template["bands"]
        cont = r["cont_size"]
        end = cont / 2 + r["activ_over_cont"]
        columns = self.columns

        for side, bottom_aligned in (("wn", True), ("wp", False)):
            net_attr, contact_attr = ("n", "n_contact") if side == "wn" else ("p", "p_contact")
            for index, column in enumerate(columns):
                item = column.item
                if isinstance(item, Gate):
                    width = getattr(item, side)
                    if width <= 0:
                        continue
                    y1, y2 = self._band(bottom_aligned, width)
                    self.rect("Activ", column.x - item.length / 2, y1, column.x + item.length / 2, y2)
                    continue
                net = getattr(item, net_attr)
                if net is None:
                    continue
                left = columns[index - 1] if index > 0 and isinstance(columns[index - 1].item, Gate) \
                    and getattr(columns[index - 1].item, side) > 0 else None
                right = columns[index + 1] if index + 1 < len(columns) and isinstance(columns[index + 1].item, Gate) \
                    and getattr(columns[index + 1].item, side) > 0 else None
                if left is None and right is None:
                    raise ValueError(f"{self.name}: diffusion {net} has no gate beside it")
                widths = [getattr(c.item, side) for c in (left, right) if c]
                contacted = getattr(item, contact_attr)
                width = self._diff_height(item, widths, contacted)
                y1, y2 = self._band(bottom_aligned, width)
                x1 = column.x - end if left is None else column.x
                x2 = column.x + end if right is None else column.x
                if left is not None:
                    gate_edge = left.x + left.item.length / 2
                    if getattr(left.item, side) < width - 1e-9:
                        ly1, ly2 = self._band(bottom_aligned, getattr(left.item, side))
                        self.rect("Activ", gate_edge, ly1, column.x - end, ly2)
                        x1 = column.x - end
                    else:
                        x1 = gate_edge
                if right is not None:
                    gate_edge = right.x - right.item.length / 2
                    if getattr(right.item, side) < width - 1e-9:
                        ry1, ry2 = self._band(bottom_aligned, getattr(right.item, side))
                        self.rect("Activ", column.x + end, ry1, gate_edge, ry2)
                        x2 = column.x + end
                    else:
                        x2 = gate_edge
                self.rect("Activ", x1, y1, x2, y2)
                if contacted:
                    cuts = self._cuts(y1, y2, getattr(item, f"{net_attr}_window"))
                    if len(cuts) < item.min_cuts:
                        raise ValueError(f"{self.name}: diffusion {net} has room for {len(cuts)} of its "
                                         f"{item.min_cuts} contacts")
                    for cy in cuts:
                        self.rect("Cont", column.x - cont / 2, cy - cont / 2, column.x + cont / 2, cy + cont / 2)
                    setattr(column, f"{net_attr}_cuts", cuts)
                    span = (cuts[0] - cont / 2 - r["m1_endcap_cont"], cuts[-1] + cont / 2 + r["m1_endcap_cont"])
                    setattr(column, f"{net_attr}_span", span)
                    half = r["m1_width"] / 2
                    self.rect("Metal1", column.x - half, span[0], column.x + half, span[1])

        # gate poly through both bands, or in two pieces for a split gate
        for column in columns:
            item = column.item
            if not isinstance(item, Gate):
                continue
            if item.cut is not None and not item.split:
                raise ValueError(f"{self.name}: gate {item.net} needs p_net, cut and both widths to be split")
            if item.split:
                if item.cut is not None:
                    column.n_top, column.p_bottom = self._cut_ends(item)
                if column.n_top is None:
                    raise ValueError(f"{self.name}: split gate {item.net}/{item.p_net} has no split_gate() ends")
                left, right = column.x - item.length / 2, column.x + item.length / 2
                self.rect("GatPoly", left, bands["nmos_bottom"] - r["gate_endcap"], right, column.n_top)
                self.rect("GatPoly", left, column.p_bottom, right, bands["pmos_top"] + r["gate_endcap"])
                continue
            bottom = bands["nmos_bottom"] if item.wn > 0 else self._band(False, item.wp)[0]
            top = bands["pmos_top"] if item.wp > 0 else self._band(True, item.wn)[1]
            self.rect("GatPoly", column.x - item.length / 2, bottom - r["gate_endcap"],
                      column.x + item.length / 2, top + r["gate_endcap"])

    def _cut_ends(self, item):
        """Poly ends either side of the cut in a column whose N and P gates are on different nets."""
        r = self.rules
        if item.cut is None or item.p_net is None or item.wn <= 0 or item.wp <= 0:
            raise ValueError(f"{self.name}: gate {item.net} needs p_net, cut and both widths to be split")
        below, above = self.snap(item.cut - r["gate_space"] / 2), self.snap(item.cut + r["gate_space"] / 2)
        n_top = self._band(True, item.wn)[1] + r["gate_endcap"]
        p_bottom = self._band(False, item.wp)[0] - r["gate_endcap"]
        if below < n_top - 1e-9 or above > p_bottom + 1e-9:
            raise ValueError(f"{self.name}: cut at y = {item.cut:g} in gate {item.net}/{item.p_net} "
                             f"leaves less than the end cap of {r['gate_endcap']} um on a device")
        return below, above

    def _band(self, bottom_aligned, width):
        bands = self.template["bands"]
        if bottom_aligned:
            y1, y2 = bands["nmos_bottom"], bands["nmos_bottom"] + width
            if y2 > bands["nmos_top"] + 1e-9:
                raise ValueError(f"{self.name}: NMOS width {width} leaves the NMOS band")
        else:
            y1, y2 = bands["pmos_top"] - width, bands["pmos_top"]
            if y1 < bands["pmos_bottom"] - 1e-9:
                raise ValueError(f"{self.name}: PMOS width {width} leaves the PMOS band")
        return self.snap(y1), self.snap(y2)

    def _cuts(self, y1, y2, window=None):
        """Contact centres in a diffusion from y1 to y2, with their Metal1 inside window (bottom, top) if given."""
        r = self.rules
        cont, space, margin = r["cont_size"], r["cont_space"], r["activ_over_cont"]
        room = y2 - y1 - 2 * margin
        middle = (y1 + y2) / 2
        if window is not None:
            low, high = window
            bottom, top = y1 + margin, y2 - margin
            if low is not None:
                bottom = max(bottom, low + r["m1_endcap_cont"])
            if high is not None:
                top = min(top, high - r["m1_endcap_cont"])
            room, middle = top - bottom, (bottom + top) / 2
        count = int(math.floor((room + space) / (cont + space) + 1e-6))
        if count < 1:
            raise ValueError(f"{self.name}: diffusion of {y2 - y1:.3f} um has no room for a contact")
        pitch = cont + space
        first = middle - (count - 1) * pitch / 2
        return [self.snap(first + k * pitch) for k in range(count)]

    def gate_column(self, net, occurrence=0):
        found = [c for c in self.columns if isinstance(c.item, Gate) and net in c.item.nets]
        return found[occurrence]

    def diff_columns(self, net):
        return [c for c in self.columns if isinstance(c.item, Diff) and net in (c.item.n, c.item.p)]

    # wiring
    def poly_contact(self, column, y, cuts=1):
        """Contact on a gate column in the gap, centred on y, with its cuts stacked vertically."""
        r = self.rules
        cont = r["cont_size"]
        half = cont / 2
        item = column.item
        if item.length < cont + 2 * r["poly_over_cont"] - 1e-9:
            raise ValueError(f"{self.name}: gate {item.net} too short for a contact")
        pitch = cont + r["cont_space"]
        centres = [y + (k - (cuts - 1) / 2) * pitch for k in range(cuts)]
        if item.split:
            if column.n_top is None:
                raise ValueError(f"{self.name}: split gate {item.net}/{item.p_net} has no split_gate() ends")
            low, high = centres[0] - half - r["poly_over_cont"], centres[-1] + half + r["poly_over_cont"]
            bands = self.template["bands"]
            on_n = low >= bands["nmos_bottom"] - 1e-9 and high <= column.n_top + 1e-9
            on_p = low >= column.p_bottom - 1e-9 and high <= bands["pmos_top"] + 1e-9
            if not (on_n or on_p):
                raise ValueError(f"{self.name}: contact at y = {y:g} is not enclosed by either piece of "
                                 f"split gate {item.net}/{item.p_net}")
        for cy in centres:
            self.rect("Cont", column.x - half, cy - half, column.x + half, cy + half)
        self.rect("Metal1", column.x - half, centres[0] - half - r["m1_endcap_cont"], column.x + half,
                  centres[-1] + half + r["m1_endcap_cont"])
        return column.x, y

    def split_gate(self, column, n_top, p_bottom):
        """Ends of the two poly pieces of a split gate column, set before draw_devices()."""
        r = self.rules
        item = column.item
        if not isinstance(item, Gate) or not item.split:
            raise ValueError(f"{self.name}: split_gate() needs a gate with its own p_net")
        if item.wn <= 0 or item.wp <= 0:
            raise ValueError(f"{self.name}: split gate {item.net}/{item.p_net} needs a device in each band")
        n_activ = self._band(True, item.wn)[1]
        p_activ = self._band(False, item.wp)[0]
        if n_top < n_activ + r["gate_endcap"] - 1e-9 or p_bottom > p_activ - r["gate_endcap"] + 1e-9:
            raise ValueError(f"{self.name}: split gate {item.net}/{item.p_net} ends less than "
                             f"{r['gate_endcap']} um past its Activ")
        gap = p_bottom - n_top
        if gap < r["gate_space"] - 1e-9:
            raise ValueError(f"{self.name}: split gate {item.net}/{item.p_net} leaves {gap:.3f} um between "
                             f"its pieces, less than {r['gate_space']} um")
        column.n_top, column.p_bottom = self.snap(n_top), self.snap(p_bottom)
        return column

    def poly_strap(self, columns, y, height=None):
        """Horizontal GatPoly joining gate columns of one net in the gap between the bands."""
        r = self.rules
        height = height or r["cont_size"] + 2 * r["poly_over_cont"]
        gates = sorted(columns, key=lambda column: column.x)
        if len(gates) < 2 or any(not isinstance(column.item, Gate) for column in gates):
            raise ValueError(f"{self.name}: a poly strap joins two or more gate columns")
        x1 = gates[0].x - gates[0].item.length / 2
        x2 = gates[-1].x + gates[-1].item.length / 2
        y1, y2 = y - height / 2, y + height / 2
        nets = set()
        for column in self.columns:
            if not isinstance(column.item, Gate) or not gates[0].x <= column.x <= gates[-1].x:
                continue
            if not column.item.split:
                nets.add(column.item.net)
                continue
            touched = self._strap_pieces(column, y1, y2)
            if not touched:
                raise ValueError(f"{self.name}: poly strap at y = {y:g} meets neither piece of split gate "
                                 f"{column.item.net}/{column.item.p_net}")
            nets.update(touched)
        if len(nets) > 1:
            raise ValueError(f"{self.name}: a poly strap would short {', '.join(sorted(nets))}")

        strap = db.DBox(self.snap(x1), self.snap(y1), self.snap(x2), self.snap(y2))
        activ = db.Region(self.top.shapes(self.layers["Activ"]))
        if activ.is_empty():
            raise ValueError(f"{self.name}: draw the devices before the poly strap")
        reach = round(r["gate_to_activ"] / DBU) - 1
        near = db.Region(strap.to_itype(DBU)).sized(reach)
        if not (activ & near).is_empty():
            raise ValueError(f"{self.name}: poly strap at y = {y:g} comes within {r['gate_to_activ']} um of Activ")
        return self.rect("GatPoly", strap.left, strap.bottom, strap.right, strap.top)

    def _strap_pieces(self, column, y1, y2):
        """Nets of the pieces of a split gate that a strap from y1 to y2 joins."""
        space = self.rules["gate_space"]
        item = column.item
        touched = []
        for net, gap in ((item.net, y1 - column.n_top), (item.p_net, column.p_bottom - y2)):
            if gap <= 1e-9:
                touched.append(net)
            elif gap < space - 1e-9:
                raise ValueError(f"{self.name}: poly strap comes {gap:.3f} um from the {net} piece of split gate "
                                 f"{item.net}/{item.p_net}, less than {space} um")
        return touched

    def metal1(self, x1, y1, x2, y2):
        return self.rect("Metal1", x1, y1, x2, y2)

    def hwire(self, y, x1, x2, width=None):
        half = (width or self.rules["m1_width"]) / 2
        x1, x2 = sorted((x1, x2))
        return self.metal1(x1 - half, y - half, x2 + half, y + half)

    def vwire(self, x, y1, y2, width=None):
        half = (width or self.rules["m1_width"]) / 2
        y1, y2 = sorted((y1, y2))
        return self.metal1(x - half, y1, x + half, y2)

    def to_rail(self, column, side):
        rail = self.template["rails"]["width"] / 2
        half = self.rules["m1_width"] / 2
        if side == "n":
            self.metal1(column.x - half, 0, column.x + half, column.n_span[1])
        else:
            self.metal1(column.x - half, column.p_span[0], column.x + half, self.height)

    # template
    def frame(self):
        t, r = self.template, self.rules
        width, height = self.width, self.height
        wells = t["wells"]

        self.rect("prBoundary", 0, 0, width, height)

        rail = t["rails"]["width"] / 2
        self.pin("VSS", "Metal1", 0, -rail, width, rail)
        self.pin("VDD", "Metal1", 0, height - rail, width, height + rail)

        tap = t["taps"]["activ_height"] / 2
        cont = r["cont_size"] / 2
        self.rect("Activ", 0, -tap, width, tap)
        self.rect("Activ", 0, height - tap, width, height + tap)
        x = t["taps"]["offset"]
        while x < width:
            self.rect("Cont", x - cont, -cont, x + cont, cont)
            self.rect("Cont", x - cont, height - cont, x + cont, height + cont)
            x += t["taps"]["pitch"]
        self.rect("pSD", -wells["psd_beyond_side"], -wells["psd_tap_half_height"],
                  width + wells["psd_beyond_side"], wells["psd_tap_half_height"])

        self.rect("pSD", -wells["psd_beyond_side"], wells["psd_bottom"],
                  width + wells["psd_beyond_side"], wells["psd_top"])
        self.rect("NWell", -wells["nwell_beyond_side"], wells["nwell_bottom"],
                  width + wells["nwell_beyond_side"], wells["nwell_top"])
        self.rect("ThickGateOx", -wells["tgo_beyond_side"], -wells["tgo_beyond_edge"],
                  width + wells["tgo_beyond_side"], height + wells["tgo_beyond_edge"])

    def write(self, path):
        return write_layout(self.layout, path)


def write_layout(layout, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    layout.write(str(path), options)
    return path
