import argparse
import re
import sys
from pathlib import Path

import klayout.db as db

from edkeep.draw import LAYERS, load_template

METALS = ("Metal1", "Metal2", "Metal3")
DIRECTIONS = {"I": "INPUT", "O": "OUTPUT", "B": "INOUT"}
SUPPLIES = {"VDD": "POWER", "VSS": "GROUND"}


class LefError(Exception):
    pass


def pin_info(cdl, cell):
    """Port order and directions from the schematic's .SUBCKT and *.PININFO lines."""
    text = Path(cdl).read_text()
    subckt = re.search(rf"^\.SUBCKT\s+{cell}\s+(.*)$", text, re.M | re.I)
    info = re.search(r"^\*\.PININFO\s+(.*)$", text, re.M)
    if not subckt or not info:
        raise LefError(f"{cdl}: no .SUBCKT {cell} with a *.PININFO line")
    ports = subckt.group(1).split()
    directions = {}
    for entry in info.group(1).split():
        name, _, kind = entry.partition(":")
        if kind not in DIRECTIONS:
            raise LefError(f"{cdl}: pin {entry} has no known direction")
        directions[name] = DIRECTIONS[kind]
    missing = set(ports) ^ set(directions)
    if missing:
        raise LefError(f"{cdl}: ports and *.PININFO differ in {', '.join(sorted(missing))}")
    return ports, directions


def number(value):
    return f"{value:.3f}".rstrip("0").rstrip(".") if value else "0"


def rects(region, dbu):
    out = []
    for polygon in region.each():
        for part in db.Region(polygon).decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids).each():
            if not part.is_box():
                raise LefError("only Manhattan shapes can be written")
            box = part.bbox()
            out.append((box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu))
    return sorted(out)


def abstract(gds, cdl, cell_name, site=None, block=False, spacer=False):
    if block and spacer:
        raise LefError(f"{cell_name}: a cell is either a block or a spacer")
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell(cell_name)
    if cell is None:
        raise LefError(f"{gds}: no cell {cell_name}")
    dbu = layout.dbu
    template = load_template()
    site = site or template["site"]["name"]
    ports, directions = pin_info(cdl, cell_name)
    signals = [port for port in ports if port not in SUPPLIES]
    if spacer and signals:
        raise LefError(f"{cdl}: {cell_name} has the signal pins {' '.join(signals)}, which a spacer cannot have")

    boundary = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS["prBoundary"])))
    if boundary.is_empty():
        raise LefError(f"{gds}: {cell_name} has no prBoundary")
    frame = boundary.bbox()
    if frame.left != 0 or frame.bottom != 0:
        raise LefError(f"{gds}: {cell_name} does not start at the origin")

    pins = {}
    obstructions = {}
    for metal in METALS:
        drawn = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[metal]))).merged()
        taken = db.Region()
        for text in cell.begin_shapes_rec(layout.layer(*LAYERS[f"{metal}.text"])):
            shape = text.shape()
            if not shape.is_text():
                continue
            net = shape.text_string
            # a block's pins are labelled in its top cell, and its other labels name inner nets
            if block and (not text.cell_index() == cell.cell_index() or net not in ports):
                continue
            point = text.trans() * db.Point(shape.text_pos)
            probe = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
            piece = drawn.interacting(probe)
            if piece.is_empty():
                raise LefError(f"{gds}: label {net} on {metal} is not on metal")
            pins.setdefault(net, []).append((metal, piece))
            taken += piece
        rest = drawn - taken
        if not rest.is_empty():
            obstructions[metal] = rest

    unknown = set(pins) - set(ports)
    absent = set(ports) - set(pins)
    if unknown or absent:
        raise LefError(f"{gds}: labels and schematic ports differ in {', '.join(sorted(unknown | absent))}")

    lines = [
        f"MACRO {cell_name}",
        f"  CLASS {'BLOCK' if block else 'CORE SPACER' if spacer else 'CORE'} ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {cell_name} 0 0 ;",
        f"  SIZE {number(frame.width() * dbu)} BY {number(frame.height() * dbu)} ;",
        "  SYMMETRY X Y ;",
    ]
    if not block:
        lines.append(f"  SITE {site} ;")
    for port in ports:
        lines.append(f"  PIN {port}")
        lines.append(f"    DIRECTION {directions[port]} ;")
        lines.append(f"    USE {SUPPLIES.get(port, 'SIGNAL')} ;")
        if port in SUPPLIES:
            lines.append("    SHAPE ABUTMENT ;")
        lines.append("    PORT")
        for metal, piece in pins[port]:
            lines.append(f"      LAYER {metal} ;")
            for x1, y1, x2, y2 in rects(piece, dbu):
                lines.append(f"        RECT {number(x1)} {number(y1)} {number(x2)} {number(y2)} ;")
        lines.append("    END")
        lines.append(f"  END {port}")
    if obstructions:
        lines.append("  OBS")
        for metal, region in obstructions.items():
            lines.append(f"    LAYER {metal} ;")
            for x1, y1, x2, y2 in rects(region, dbu):
                lines.append(f"      RECT {number(x1)} {number(y1)} {number(x2)} {number(y2)} ;")
        lines.append("  END")
    lines.append(f"END {cell_name}")
    return lines


def header():
    return ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', ""]


def site_lef():
    site = load_template()["site"]
    return header() + [
        f"SITE {site['name']}",
        "  CLASS CORE ;",
        "  SYMMETRY Y ;",
        f"  SIZE {number(site['width'])} BY {number(site['height'])} ;",
        f"END {site['name']}",
        "",
        "END LIBRARY",
        "",
    ]


def main(argv=None):
    parser = argparse.ArgumentParser(description="write a LEF abstract from a cell's GDS")
    parser.add_argument("--gds")
    parser.add_argument("--cdl")
    parser.add_argument("--cell")
    kind = parser.add_mutually_exclusive_group()
    kind.add_argument("--block", action="store_true")
    kind.add_argument("--spacer", action="store_true", help="CLASS CORE SPACER, for a filler with supply pins only")
    parser.add_argument("--site", action="store_true", help="write the site LEF instead")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        if args.site:
            text = site_lef()
        else:
            macro = abstract(args.gds, args.cdl, args.cell, block=args.block, spacer=args.spacer)
            text = header() + macro + ["", "END LIBRARY", ""]
    except (LefError, OSError) as error:
        print(f"lef: {error}", file=sys.stderr)
        return 1
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(text))
    return 0


if __name__ == "__main__":
    sys.exit(main())
