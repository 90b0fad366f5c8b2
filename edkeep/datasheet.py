import argparse
import importlib.util
import io
import os
import re
import tomllib
import sys
from pathlib import Path

from edkeep.char import liberty
from edkeep.char.errors import CharError
from edkeep.char.netlist import lef_size
from edkeep.lef import SUPPLIES, pin_info
from edkeep.verilog import constraint

ROOT = Path(__file__).resolve().parent.parent
CORNERS = (
    ("tt", "lib/edkeep_tt_3p30V_25C.lib"),
    ("ss", "lib/edkeep_ss_3p00V_125C.lib"),
)
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
CHECKS = ("setup_falling", "hold_falling", "setup_rising", "hold_rising")
KIT_LIBRARY = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
# the latch enable that each gating cell drives in a slice
ENABLE_LOADS = {"edk_and2_1": ("edk_dlat2_1", "G2"), "edk_or2_1": ("edk_dlat_1", "G")}
KIT_PEERS = {"edk_inv_1": "sg13g2_inv_1", "edk_buf_4": "sg13g2_buf_4", "edk_and2_1": "sg13g2_and2_1",
             "edk_or2_1": "sg13g2_or2_1", "edk_mux2_1": "sg13g2_mux2_1"}


class DatasheetError(Exception):
    pass


def find_cell(library, name, where):
    cell = library.first("cell", name)
    if cell is None:
        raise DatasheetError(f"{where}: no cell {name}")
    return cell


def middle(group, where):
    """The table value at the middle slew and middle load."""
    rows = liberty.values(group)
    if len(rows) < 3 or any(len(row) < 3 for row in rows):
        raise DatasheetError(f"{where}: {group.kind} is not a table of at least 3 by 3")
    return rows[len(rows) // 2][len(rows[0]) // 2]


def delay_template(library, where):
    """The first lu_table_template that is not indexed by the slews of a constraint."""
    for template in library.all("lu_table_template"):
        if str(template.get("variable_1")) != "related_pin_transition":
            return template
    raise DatasheetError(f"{where}: no lu_table_template for delays")


def index(library, where):
    template = delay_template(library, where)
    slews, loads = axis(template, "index_1", where), axis(template, "index_2", where)
    return slews[len(slews) // 2], loads[len(loads) // 2]


def axis(group, name, where):
    entry = group.get(name)
    if entry is None:
        raise DatasheetError(f"{where}: {group.kind} has no {name}")
    return [float(value) for value in entry[0].split(",")]


def interpolate(group, slew, load, where, template=None):
    """Bilinear value of a delay table at one slew and load, inside its index."""
    source = group if group.get("index_1") is not None else template
    if source is None:
        raise DatasheetError(f"{where}: {group.kind} has no index")
    slews, loads = axis(source, "index_1", where), axis(source, "index_2", where)
    rows = liberty.values(group)
    if not (slews[0] <= slew <= slews[-1] and loads[0] <= load <= loads[-1]):
        raise DatasheetError(f"{where}: {slew} ns and {load} pF lie outside the table")

    def bracket(points, value):
        for k in range(len(points) - 1):
            if points[k] <= value <= points[k + 1]:
                return k, (value - points[k]) / (points[k + 1] - points[k])
        raise DatasheetError(f"{where}: index is not increasing")

    i, u = bracket(slews, slew)
    j, v = bracket(loads, load)
    return ((1 - u) * (1 - v) * rows[i][j] + u * (1 - v) * rows[i + 1][j]
            + (1 - u) * v * rows[i][j + 1] + u * v * rows[i + 1][j + 1])


def kit_comparison(cell, library, path):
    peer = KIT_PEERS.get(cell)
    if peer is None:
        return []
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise DatasheetError("PDK_ROOT is not set")
    kit_path = Path(root) / KIT_LIBRARY
    kit_library = liberty.read(kit_path)
    slew, load = index(library, path)
    ours, theirs = find_cell(library, cell, path), find_cell(kit_library, peer, kit_path)
    template = delay_template(library, path)

    def arc(cell_group, kind, where, template=None):
        pin = next(p for p in cell_group.all("pin") if p.all("timing"))
        values = [interpolate(t.first(kind), slew, load, where, template)
                  for t in pin.all("timing") if t.first(kind) is not None]
        if not values:
            raise DatasheetError(f"{where}: no {kind} table")
        return max(values)

    def leakage(cell_group, library_group):
        unit = str(library_group.get("leakage_power_unit")).strip('"')
        scale = {"1nW": 1.0, "1pW": 1e-3, "1uW": 1e3}.get(unit)
        if scale is None:
            raise DatasheetError(f"unknown leakage unit {unit}")
        return float(cell_group.get("cell_leakage_power")) * scale

    rows = [["Area (um2)", f"{float(ours.get('area')):.2f}", f"{float(theirs.get('area')):.2f}"]]
    for kind, label in (("cell_rise", "Rise delay (ps)"), ("cell_fall", "Fall delay (ps)")):
        rows.append([label, f"{arc(ours, kind, path, template) * 1000:.0f}", f"{arc(theirs, kind, kit_path) * 1000:.0f}"])
    rows.append(["Leakage (nW)", f"{leakage(ours, library):.3g}", f"{leakage(theirs, kit_library):.3g}"])
    title = "Beside the kit"
    return [title, "-" * len(title), "",
            f"The kit has no 3.3 V core cells. The nearest kit cell is {peer}, a thin-oxide cell for 1.2 V. The "
            f"table gives both at their typical corners ({library.name} and the kit's typical 1.2 V, 25 C library), "
            f"with delays interpolated to an input slew of {slew:g} ns and a load of {load * 1000:g} fF. Both "
            "libraries use 50 % delay and 20 % to 80 % transition thresholds.", ""] + \
        table(["Figure", cell, peer], rows) + [""]


def table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {value}" for value in row[1:]]
    return lines


def lef_pins(path, cell):
    """Layer and rectangles of each pin of MACRO cell, in the LEF's order."""
    text = Path(path).read_text()
    macro = re.search(rf"^MACRO {re.escape(cell)}$(.*?)^END {re.escape(cell)}$", text, re.M | re.S)
    if not macro:
        raise DatasheetError(f"{path}: no MACRO {cell}")
    pins = {}
    for name, body in re.findall(r"^  PIN (\S+)$(.*?)^  END \1$", macro[1], re.M | re.S):
        layer, shapes = None, []
        for line in body.splitlines():
            words = line.split()
            if words[:1] == ["LAYER"]:
                layer = words[1]
            elif words[:1] == ["RECT"]:
                shapes.append((layer, *map(float, words[1:5])))
        if not shapes:
            raise DatasheetError(f"{path}: pin {name} of {cell} has no shape")
        pins[name] = shapes
    return pins


def place(shapes, width, height):
    """Where a block's pin meets its edges or crosses it, in words."""
    found = []
    for layer, x1, y1, x2, y2 in shapes:
        across, up = x1 <= 0 and x2 >= width, y1 <= 0 and y2 >= height
        if across:
            words = f"{layer} across the slice at y = {(y1 + y2) / 2:g} um"
        elif up:
            words = f"{layer} from bottom to top at x = {(x1 + x2) / 2:g} um"
        elif layer == "Metal2" and y2 >= height:
            words = f"{layer} at the top edge, x = {(x1 + x2) / 2:g} um"
        elif x1 <= 0:
            words = f"{layer} at the left edge, y = {(y1 + y2) / 2:g} um"
        elif x2 >= width:
            words = f"{layer} at the right edge, y = {(y1 + y2) / 2:g} um"
        else:
            continue
        if words not in found:
            found.append(words)
    if not found:
        raise DatasheetError("a pin reaches no edge of the block")
    return ", ".join(found)


def floorplan(cell, root):
    """Placement and groups from the slice's layout script."""
    script = root / "cells" / cell / "layout.py"
    spec = importlib.util.spec_from_file_location(f"{cell}_floorplan", script)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    groups = {name: group for group, names in module.GROUPS.items() for name in names}
    rows = []
    for name, leaf, x, row in module.PLACEMENT:
        if name not in groups:
            raise DatasheetError(f"{script}: instance {name} is in no group")
        width, _ = lef_size(root / "lef" / f"{leaf}.lef", leaf)
        rows.append([name, leaf, groups[name], str(row), f"{x:.2f}", f"{x + width:.2f}"])
    for left, right, row in module.FILLERS:
        rows.append([f"{round((right - left) / 0.48)} taps", module.TAP, "", str(row), f"{left:.2f}", f"{right:.2f}"])
    rows.sort(key=lambda item: (int(item[3]), float(item[4])))
    return rows, module


def render_block(cell, root=ROOT, untimed=False):
    about = root / "cells" / cell / "about.rst"
    if not about.is_file():
        raise DatasheetError(f"{about}: missing")
    lef = root / "lef" / f"{cell}.lef"
    width, height = lef_size(lef, cell)
    ports, directions = pin_info(root / "cells" / cell / f"{cell}.cdl", cell)
    pins = lef_pins(lef, cell)
    missing = [port for port in ports if port not in pins]
    if missing:
        raise DatasheetError(f"{lef}: {cell} has no pin {', '.join(missing)}")

    placed, module = floorplan(cell, root)
    scan_in, scan_out = module.SCAN_IN[0], module.SCAN_OUT[0]
    lines = [".. generated by python3 -m edkeep.datasheet from the cell's about.rst, its layout script and the "
             "committed LEF", "", cell, "=" * len(cell), ""]
    lines += about.read_text().rstrip().splitlines()
    lines += ["", "Size and pins", "-------------", ""]
    lines += [f"The slice is {width:g} um wide and {height:g} um high ({width * height:.2f} um2), two rows of "
              f"edk_hv_site with row 1 mirrored onto the VDD rail of row 0. Its width is the bit pitch, "
              f"{round(width / 0.48)} sites. Slices abut left to right, and abutment joins the Metal3 tracks and "
              f"{scan_out} of one slice to {scan_in} of the next.", ""]
    rows = [[port, directions[port].lower(), place(pins[port], width, height)] for port in ports]
    lines += table(["Pin", "Direction", "Layer and place"], rows)

    libraries = {corner: (liberty.read(root / path), path) for corner, path in CORNERS}
    if untimed:
        lines += no_timing(cell, libraries, module_legal(cell, root))
    else:
        lines += block_timing(cell, libraries, module_legal(cell, root))
        lines += upset_window(cell, libraries, root)

    lines += ["", "Floorplan", "---------", ""]
    lines += [f"Positions are in um from the lower left corner of the slice. Row 0 runs from y = 0 to "
              f"{height / 2:g} um and row 1, mirrored, from {height / 2:g} to {height:g} um. The groups are kept "
              f"at least {module.SPACING:g} um apart on every Activ of their nets.", ""]
    lines += table(["Instance", "Leaf cell", "Group", "Row", "x from", "x to"], placed)
    lines += [""] + spacing(cell, root)
    timing = ("No figure is read from the Liberty files, which do not have the cell yet. " if untimed else
              "The timing, capacitance and leakage are read from the committed Liberty files, which the "
              "``make views`` run that last changed them wrote with the characteriser on the netlist that "
              "``signoff extract`` writes. ")
    lines += ["Source of the figures", "---------------------", "",
              "The outline, the pins and the positions are read from the committed LEF, which ``make views`` writes "
              "from the layout that the script builds, and from the placement table of the script itself. "
              f"{timing}The distances and cuts are printed by ``python3 -m edkeep.layoutcheck`` on the layout that "
              "``make`` builds. The ``signoff run`` lvs check reports the drawn extent of the layout, wells and "
              f"thick-oxide overhang included, as the figure {cell}.area_um2.", ""]
    return "\n".join(lines)


def module_legal(cell, root):
    """The legal input space of a block from the sign-off configuration."""
    with open(root / "signoff" / "edkeep.toml", "rb") as handle:
        config = tomllib.load(handle)
    entry = next((item for item in config.get("cell", []) if item.get("name") == cell), None)
    if entry is None or not entry.get("legal"):
        raise DatasheetError(f"signoff/edkeep.toml: {cell} has no [[cell]] with a legal input space")
    return entry["legal"]


def no_timing(cell, libraries, legal):
    """The legal inputs of a block that is not characterised yet, and a plain statement that it has no timing."""
    for corner, (library, path) in libraries.items():
        if any(group.name == cell for group in library.all("cell")):
            raise DatasheetError(f"{path}: {cell} is characterised, so its datasheet gives its timing "
                                 f"(drop --untimed)")
    return ["", "Legal inputs", "------------", "",
            "The slice is signed off for its function on the inputs that satisfy the expression below. CLK_SYS and "
            "CLK_SCAN switch together, UPDATE is never high with the clock, SCA and SCB are never high with CAPTURE "
            "or with each other, and TEST is high whenever CAPTURE is low.", "", f"``{legal}``", "",
            "Timing", "------", "",
            f"{cell} is not characterised yet. Neither Liberty file has the cell, its Verilog model has no specify "
            "block, and the upset window and the upset figures are not measured. Each is an open row of "
            "``signoff/pending``.", ""]


def scan_clocks(legal):
    if "!(SCA & CLK_SYS)" in legal.replace(" ", "").replace("&", " & "):
        return "the scan clocks never run with the clock"
    return "the scan clocks run with the clock only while CAPTURE is low (snapshot)"


def block_timing(cell, libraries, legal):
    lines = ["", "Legal inputs", "------------", "",
             "The slice is characterised and signed off for the inputs that satisfy the Liberty expression below. "
             f"CLK_SYS and CLK_SCAN switch together, {scan_clocks(legal)}, UPDATE rises only "
             "with the clock low, and no two-port latch opens both ports.", "", f"``{legal}``", ""]
    for corner, (library, path) in libraries.items():
        group = find_cell(library, cell, path)
        title = f"Timing at {corner}"
        lines += [title, "-" * len(title), ""]
        lines += [f"Figures are read from ``{path}`` at an input slew of 0.3 ns and a load of 7 fF, the middle "
                  "point of each 3 by 3 table, in the slowest side state of each arc. Thresholds are 50 % for delay "
                  "and 20 % to 80 % for transition.", ""]
        rows = []
        for pin in group.all("pin"):
            for timing in pin.all("timing"):
                figures = [f"{middle(timing.first(kind), path) * 1000:.0f}" if timing.first(kind) is not None else ""
                           for kind in TABLES]
                if any(figures):
                    kind = "rising edge" if timing.get("timing_type") == "rising_edge" else "level"
                    rows.append([f"{timing.get('related_pin')} to {pin.name}", kind] + figures)
        if not rows:
            raise DatasheetError(f"{path}: {cell} has no timing table")
        lines += table(["Arc", "Input", "Rise delay (ps)", "Fall delay (ps)", "Rise transition (ps)",
                        "Fall transition (ps)"], rows) + [""]
        lines += constraints(group, path, library)
        caps = []
        for pin in group.all("pin"):
            if pin.get("direction") == "input":
                caps.append([pin.name, f"{float(pin.get('capacitance')) * 1000:.2f}"])
        lines += table(["Input", "Capacitance (fF)"], caps) + [""]
        leakage, unit = cell_leakage(library, cell, path)
        lines += [f"The mean leakage over the sampled states listed in the Liberty file is {leakage:.4g} {unit}.", ""]
    return lines


def upset_window(cell, libraries, root):
    """The capture window of the upset bench, from the setup of D and the clock to Q delay, and the band of strike
    times before it that miss an update, less that setup."""
    from edkeep import upset

    fixture = upset.FIXTURES.get(cell)
    if fixture is None or fixture.reference:
        return []
    path = root / upset.WORST / f"{cell}_band.csv"
    try:
        bands = upset.read_band(path)
    except upset.Failure as error:
        raise DatasheetError(str(error)) from None
    rows, slews = [], set()
    for corner, (library, where) in libraries.items():
        try:
            window = upset.window(library, fixture, where)
            slews.add(upset.drive(library, fixture, where).slew)
        except upset.Failure as error:
            raise DatasheetError(str(error)) from None
        if corner not in bands:
            raise DatasheetError(f"{path}: no band at {corner}")
        band = bands[corner]
        setup = window.setup * 1000
        # a missed update at the first strike time only bounds the band from below
        least = "at least " if band.open_ended else ""
        rows.append([corner, f"{setup:.0f}", f"{window.clk_to_q * 1000:.0f}",
                     f"{least}{band.width_ps(setup):.0f}", f"{least}{band.fraction(setup) * 100:.2f}"])
    if len(slews) != 1:
        raise DatasheetError(f"{cell}: the upset bench drives different slews at the corners {sorted(slews)}")
    slew = slews.pop()
    return ["Upset window and missed updates", "-------------------------------", "",
            "The upset bench expects a single strike to reach Q only while a new value is being captured, from the "
            "rising clock edge less the setup time of D to the edge plus the CLK to Q delay, both the larger of "
            f"rise and fall. The setup time is read from the tables of D at a clock and data slew of {slew:g} ns, "
            "the slew at which the bench drives both, and the delay at the middle point of its table. The upset "
            "bench chapter gives the critical charges inside and outside this window.", "",
            "A strike on PH2, LA or a clock node shortly before an edge that captures a new value of D can leave the "
            "two halves with different values, and the C-element then keeps the old Q for one cycle. ``make "
            f"upset-scan`` strikes from {-upset.BAND_OFFSETS[0] * 1000:.0f} ps before the edge at the 500 fC "
            f"ceiling and records the earliest such strike in ``{upset.WORST / f'{cell}_band.csv'}``. The band is "
            "that time less the setup time in the table below. A register that holds D at its own Q except during "
            "a write loses the write when a strike in the band misses it. Holding the new value on D for a second "
            "rising edge recovers the write, because one strike misses one update. The share is that of a "
            f"{upset.PERIOD_NS:g} ns clock period.", ""] + \
        table(["Corner", "Before the edge (ps)", "After the edge (ps)", "Missed-update band (ps)",
               "Share of the period (%)"], rows) + [""]


def spacing(cell, root):
    """Smallest Activ distance of each pair of groups and the single-cut count, from the layout check."""
    from edkeep import layoutcheck

    gds = root / "build" / "gds" / f"{cell}.gds"
    try:
        result = layoutcheck.run(cell, gds, out=io.StringIO())
    except layoutcheck.CheckError as error:
        raise DatasheetError(f"{gds}: the layout check of {cell} failed: {error}") from None
    cuts = result["single_cuts"]
    rows = [[f"{first} to {second}", f"{distance:.3f}", near, far]
            for first, second, distance, near, far in result["pairs"]]
    return ["Redundant groups", "----------------", "",
            "The smallest distance between the Activ of two groups, over every net of each group, with the nets "
            f"whose Activ sets it. The limit is 4.0 um. {cuts} connection{'' if cuts == 1 else 's'} of a storage "
            f"net, O1, O2, Q or the keeper net {'has' if cuts == 1 else 'have'} a single cut.", ""] + \
        table(["Groups", "Distance (um)", "Net in the first group", "Net in the second group"], rows) + [""]


def render(cell, root=ROOT, untimed=False):
    about = root / "cells" / cell / "about.rst"
    if not about.is_file():
        raise DatasheetError(f"{about}: missing")
    if (root / "cells" / cell / "layout.py").is_file() and "CLASS BLOCK" in (root / "lef" / f"{cell}.lef").read_text():
        return render_block(cell, root, untimed)
    if untimed:
        raise DatasheetError(f"{cell} is a row cell: --untimed is for slices only")
    width, height = lef_size(root / "lef" / f"{cell}.lef", cell)
    ports, directions = pin_info(root / "cells" / cell / f"{cell}.cdl", cell)
    libraries = {}
    for corner, path in CORNERS:
        libraries[corner] = (liberty.read(root / path), path)

    lines = [
        ".. generated by python3 -m edkeep.datasheet from the cell's about.rst and the committed LEF and Liberty",
        "",
        cell,
        "=" * len(cell),
        "",
    ]
    lines += about.read_text().rstrip().splitlines()
    sites = round(width / 0.48)
    lines += ["", "Size and pins", "-------------", ""]
    lines += [f"The cell is {width:g} um wide and {height:g} um high ({width * height:.2f} um2, {sites} "
              f"site{'' if sites == 1 else 's'}).", ""]

    signals = [port for port in ports if port not in SUPPLIES]
    for corner, (library, path) in libraries.items():
        pins = [pin.name for pin in find_cell(library, cell, path).all("pin")]
        if not signals and pins:
            raise DatasheetError(f"{path}: {cell} has the pins {' '.join(pins)}, which its schematic does not have")
    if not signals:
        lines += table(["Pin", "Direction"], [[port, directions[port].lower()] for port in ports])
        lines += supplies_only(cell, libraries)
        return "\n".join(lines)

    rows = []
    for port in ports:
        caps = []
        for corner, (library, path) in libraries.items():
            pin = find_cell(library, cell, path).first("pin", port)
            value = pin.get("capacitance") if pin is not None else None
            caps.append(f"{float(value) * 1000:.2f}" if value is not None else "n/a")
        rows.append([port, directions[port].lower()] + caps)
    lines += table(["Pin", "Direction", "Capacitance tt (fF)", "Capacitance ss (fF)"], rows)

    for corner, (library, path) in libraries.items():
        slew, load = index(library, path)
        title = f"Timing at {corner}"
        lines += ["", title, "-" * len(title), ""]
        lines += [f"Figures are read from ``{path}`` at an input slew of {slew:g} ns and a load of "
                  f"{load * 1000:g} fF, the middle point of each 5 by 5 table. Thresholds are 50 % for delay "
                  "and 20 % to 80 % for transition.", ""]
        rows = []
        for pin in find_cell(library, cell, path).all("pin"):
            for timing in pin.all("timing"):
                related = timing.get("related_pin")
                when = timing.get("when") or ""
                figures = []
                for kind in TABLES:
                    group = timing.first(kind)
                    figures.append(f"{middle(group, path) * 1000:.0f}" if group is not None else "")
                if any(figures):
                    rows.append([f"{related} to {pin.name}", when or "any"] + figures)
        if not rows:
            raise DatasheetError(f"{path}: {cell} has the signal pins {' '.join(signals)} but no timing table")
        lines += table(["Arc", "When", "Rise delay (ps)", "Fall delay (ps)",
                        "Rise transition (ps)", "Fall transition (ps)"], rows)
        lines.append("")
        lines += constraints(find_cell(library, cell, path), path, library)
        leakage, unit = cell_leakage(library, cell, path)
        lines += [f"The mean leakage over the states listed in the Liberty file is {leakage:.4g} {unit}.", ""]

    tt_library, tt_path = libraries["tt"]
    lines += enable_load(cell, libraries)
    lines += kit_comparison(cell, tt_library, tt_path)
    lines += ["Source of the figures", "---------------------", "",
              "Every figure above is read from the committed Liberty files, which the ``make views`` run that "
              "last changed them wrote with the characteriser (``python3 -m edkeep.char``) on the netlists that "
              "``signoff extract`` writes from the layout. Each ``make check`` characterises the cell again, and "
              "the rebuilt check of ``signoff run signoff/edkeep.toml`` holds the committed figures within 1 % or "
              "0.5 ps of that run, while its arcs check simulates the tables again at both corners.", ""]
    return "\n".join(lines)


def edge_delays(cell_group, slew, load, where, template):
    """The slowest rise and fall delay of a cell's output at one slew and load, in ns."""
    found = {}
    for pin in cell_group.all("pin"):
        for timing in pin.all("timing"):
            for edge in ("rise", "fall"):
                group = timing.first(f"cell_{edge}")
                if group is not None:
                    found.setdefault(edge, []).append(interpolate(group, slew, load, where, template))
    if set(found) != {"rise", "fall"}:
        raise DatasheetError(f"{where}: {cell_group.name} lacks a rise or a fall delay")
    return max(found["rise"]), max(found["fall"])


def enable_load(cell, libraries):
    """Rise and fall delay into the latch enable that the cell drives in a slice."""
    if cell not in ENABLE_LOADS:
        return []
    latch, enable = ENABLE_LOADS[cell]
    rows = []
    for corner, (library, path) in libraries.items():
        slew, _ = index(library, path)
        pin = find_cell(library, latch, path).first("pin", enable)
        if pin is None or pin.get("capacitance") is None:
            raise DatasheetError(f"{path}: {latch} has no capacitance on {enable}")
        load = float(pin.get("capacitance"))
        rise, fall = edge_delays(find_cell(library, cell, path), slew, load, path, delay_template(library, path))
        rows.append([corner, f"{load * 1000:.2f}", f"{rise * 1000:.0f}", f"{fall * 1000:.0f}",
                     f"{(rise - fall) * 1000:+.0f}"])
    title = "Into a latch enable"
    return [title, "-" * len(title), "",
            f"In a slice the cell drives the {enable} input of one {latch}. The table gives the slowest rise and fall "
            f"delay into that pin's capacitance from the same Liberty file, at an input slew of {slew:g} ns. A "
            "difference between the edges moves the latch's setup and hold by the same amount.", ""] + \
        table(["Corner", "Load (fF)", "Rise delay (ps)", "Fall delay (ps)", "Rise less fall (ps)"], rows) + [""]


def picoseconds(value):
    text = f"{value * 1000:.1f}"
    return "0.0" if text == "-0.0" else text


def constraints(cell_group, path, library):
    """Setup, hold and pulse width of a latch, and the Liberty form of its storage."""
    checks, widths, scalar_rows = [], [], []
    for pin in cell_group.all("pin"):
        for timing in pin.all("timing"):
            kind = timing.get("timing_type")
            if kind not in CHECKS:
                continue
            where = f"{path}: {cell_group.name}/{pin.name} {kind}"
            tables = []
            for edge in ("rise", "fall"):
                group = timing.first(f"{edge}_constraint")
                if group is None:
                    raise DatasheetError(f"{where} has no {edge}_constraint")
                tables.append((edge, constraint(group, library, f"{where} {edge}_constraint")))
            check, edge = kind.split("_")
            label = [f"{check.capitalize()} of {pin.name}", f"{timing.get('related_pin')} {edge}"]
            checks.append((label, tables))
            scalar_rows.append(label + [picoseconds(table.rows[0][0]) for _, table in tables])
        width = pin.get("min_pulse_width_high")
        if width is not None:
            widths.append([f"Pulse width of {pin.name} high", picoseconds(float(width))])
            scalar_rows.append([widths[-1][0], "", widths[-1][1], ""])
    if not scalar_rows:
        return []
    if cell_group.first("latch") is not None:
        form = "a ``latch`` group"
    elif cell_group.first("statetable") is not None and " " in cell_group.first("statetable").name.split(",")[-1].strip():
        form = "a ``statetable`` with one internal node for each storage loop"
    elif cell_group.first("statetable") is not None:
        form = "a ``statetable`` whose rows leave out every state with two enables high"
    else:
        raise DatasheetError(f"{path}: {cell_group.name} has constraints but neither a latch group nor a statetable")
    lines = [f"The Liberty cell describes the storage with {form}. Setup and hold are taken against the edge that "
             "closes the latch, for a rising and a falling data edge."]

    scalars = {table.clock_slews is None for _, tables in checks for _, table in tables}
    if len(scalars) > 1:
        raise DatasheetError(f"{path}: {cell_group.name} has both scalar and table constraints")
    if scalars != {False}:
        lines[0] += (" They and the pulse width, where one is listed, were found by a bisection of six steps with "
                     "50 ps edges on data and enable.")
        header = ["Constraint", "Against", "Data rise (ps)", "Data fall (ps)"]
        return lines + [""] + table(header, scalar_rows) + [""]

    clock_slews = {tuple(table.clock_slews) for _, tables in checks for _, table in tables}
    if len(clock_slews) != 1:
        raise DatasheetError(f"{path}: the constraints of {cell_group.name} have different clock slews "
                             f"{sorted(clock_slews)}")
    (columns,) = clock_slews
    rows = []
    for label, tables in checks:
        for edge, found in tables:
            last = len(found.data_slews) - 1
            for column in sorted({0, last // 2, last}):
                rows.append(label + [edge, f"{found.data_slews[column]:g}"] +
                            [picoseconds(row[column]) for row in found.rows])
    sizes = {len(found.rows) * len(found.data_slews) for _, tables in checks for _, found in tables}
    lines[0] += (" Setup and hold are tables over the slew of the closing enable or clock edge and the slew of the "
                 "data edge. Each point is the least data lead (setup) or lag (hold) on a 1 ps grid at which the "
                 "latch stores the wanted value both from a start in which the latch is closed and holds the old "
                 "value and is then opened by its enable before the data edge, and from one with the enable open "
                 "from the start. The Liberty file holds "
                 f"{f'all {sizes.pop()} points' if len(sizes) == 1 else 'every point'} of each table.")
    if widths:
        lines[0] += " The pulse width was found by a bisection of six steps with 50 ps edges on data and enable."
    lines += ["", "The table gives the points at the first, middle and last data slew in ps, with one column for "
              "each slew of the closing edge.", ""]
    lines += table(["Constraint", "Against", "Data edge", "Data slew (ns)"] + [f"{slew:g} ns" for slew in columns],
                   rows) + [""]
    if widths:
        lines += table(["Constraint", "Least (ps)"], widths) + [""]
    return lines


def cell_leakage(library, cell, path):
    value = find_cell(library, cell, path).get("cell_leakage_power")
    if value is None:
        raise DatasheetError(f"{path}: {cell} has no cell_leakage_power")
    try:
        leakage = float(value)
    except ValueError:
        raise DatasheetError(f"{path}: the cell_leakage_power of {cell} is no number: {value!r}") from None
    return leakage, str(library.get("leakage_power_unit") or "").lstrip("1")


def supplies_only(cell, libraries):
    """Leakage and sources of a cell whose only pins are its supplies."""
    rows = []
    for corner, (library, path) in libraries.items():
        leakage, unit = cell_leakage(library, cell, path)
        rows.append([corner, f"``{path}``", f"{leakage:.4g} {unit}"])
    lines = ["", "Leakage", "-------", "",
             "The cell has no signal pin and no timing arc. Its Liberty cell holds the area, the supply pins and "
             "the leakage below.", ""]
    lines += table(["Corner", "Liberty file", "Leakage"], rows)
    lines += ["", "Source of the figures", "---------------------", "",
              "The figures are read from the committed Liberty files, which the ``make views`` run that last "
              "changed them wrote with the characteriser (``python3 -m edkeep.char``). It simulates the leakage "
              "on the netlist that ``signoff extract`` writes from the layout, and each ``make check`` repeats it "
              "for the rebuilt check of ``signoff run signoff/edkeep.toml``.", ""]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="write a cell datasheet from its committed views")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--untimed", action="store_true",
                        help="a slice that is not characterised yet: no timing, refused once Liberty has the cell")
    args = parser.parse_args(argv)
    try:
        text = render(args.cell, untimed=args.untimed)
    except (DatasheetError, CharError, OSError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
