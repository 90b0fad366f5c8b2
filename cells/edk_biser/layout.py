import sys

from edkeep.slice import Drop, Slice

WIDTH = 39.36
TAP = "edk_tap_1"
SPACING = 4.0

# instance, leaf cell, x, row; the system group at the left, the C-element column, the scan group at the right
PLACEMENT = [
    ("xph1", "edk_dlat2_1", 0.00, 0),
    ("xsys", "edk_inv_1", 0.00, 1),
    ("xph2", "edk_dlat_1", 1.44, 1),
    ("xcel", "edk_celemt_1", 14.40, 1),
    ("xand", "edk_and2_1", 25.44, 0),
    ("xla", "edk_dlat2_1", 28.80, 0),
    ("xscan", "edk_inv_1", 25.44, 1),
    ("xor", "edk_or2_1", 26.88, 1),
    ("xlb", "edk_dlat_1", 30.24, 1),
    ("xso", "edk_inv_1", 37.92, 1),
]

# redundant groups, kept apart by [slice] group_spacing on every Activ of their nets
GROUPS = {
    "system": ["xph2", "xph1", "xsys"],
    "C-element": ["xcel"],
    "scan": ["xla", "xlb", "xscan", "xand", "xor", "xso"],
}

# critical nets, two cuts at every layer change
CRITICAL = [
    "xph2_m", "xph2_mb",
    "xph1_m", "xph1_mb",
    "xla_m", "xla_mb",
    "xlb_m", "xlb_mb",
    "o1", "o2", "Q", "xcel_yb",
]

# tap cells between and beside the groups, as (x from, x to, row)
FILLERS = [
    (10.56, 25.44, 0),
    (8.16, 14.40, 1),
    (21.60, 25.44, 1),
    (36.96, 37.92, 1),
]

# net, Metal3 track, drops as (instance, pin, preferred pad height); None takes the track of [slice.tracks]
CONNECTIONS = [
    ("D", 9, [("xph2", "D", None), ("xla", "D2", None)]),
    ("la_q", 10, [("xla", "Q", 4.0), ("xlb", "D", None)]),
    ("clkn_scan", 11, [("xand", "B", None, "left"), ("xscan", "Y", 8.1, "left")]),
    ("o2", 16, [("xph1", "D2", None), ("xcel", "B", None), ("xlb", "QN", 8.1), ("xso", "A", None, "left")]),
    ("ph2_qn", 17, [("xph1", "D1", None), ("xph2", "QN", 8.1)]),
    ("o1", 18, [("xph1", "Q", 6.2), ("xcel", "A", None)]),
    ("la_en", 2, [("xand", "X", 0.9), ("xla", "G2", None)]),
    ("clkn_sys", 31, [("xsys", "Y", 13.2), ("xph2", "G", None)]),
    ("lb_en", 31, [("xor", "X", 13.2), ("xlb", "G", None)]),
]

CONTROLS = [
    ("CAPTURE", [("xand", "A", None)]),
    ("SCA", [("xla", "G1", None)]),
    ("UPDATE", [("xph1", "G2", None)]),
    ("TEST", [("xcel", "TE", None)]),
    ("CLK_SYS", [("xph1", "G1", None), ("xsys", "A", None)]),
    ("CLK_SCAN", [("xscan", "A", None), ("xor", "B", None)]),
    ("SCB", [("xor", "A", None)]),
]

# inner nets of the leaves that carry labels in the top cell
INNER = {
    "xph2": ["gn", "m", "mb"],
    "xph1": ["g1n", "g2n", "m", "mb"],
    "xla": ["g1n", "g2n", "m", "mb"],
    "xlb": ["gn", "m", "mb"],
    "xcel": ["ten", "sn", "sp", "yb"],
    "xand": ["xb"],
    "xor": ["xb"],
}

# VSS straps join the two outer rails in the gaps between the groups
VSS_STRAPS = [12.48, 23.52]


def build(gds=None):
    biser = Slice("edk_biser", gds=gds) if gds else Slice("edk_biser")
    for name, cell, x, row in PLACEMENT:
        biser.place(name, cell, x, row)
    for left, right, row in FILLERS:
        biser.fill(TAP, left, right, row, f"xfill_{row}_{left:g}_")
    biser.check_rows(WIDTH)

    tracks = biser.template["slice"]["tracks"]
    for net, track, drops in CONNECTIONS:
        biser.route(net, track, [Drop(*drop) for drop in drops])
    for net, drops in CONTROLS:
        wire = biser.route(net, tracks[net], [Drop(*drop) for drop in drops], span=(0, WIDTH))
        biser.edge_pin(net, wire, "left")

    # scan input and output share one track, so abutted slices chain SO to SI
    scan = tracks["SCAN"]
    wire = biser.route("SI", scan, [Drop("xla", "D1")], span=(0, 30.0))
    biser.edge_pin("SI", wire, "left")
    wire = biser.route("SO", scan, [Drop("xso", "Y", 7.6)], span=(38.4, WIDTH))
    biser.edge_pin("SO", wire, "right")

    # data pins at the top edge
    biser.extend_to_top("D", 3.03)
    biser.top_pin("Q", "xcel", "Y", prefer=13.3)

    biser.frame(("VSS", "VDD"))
    for x in VSS_STRAPS:
        biser.strap("VSS", x, 0.0, biser.height, rails=(0.0, biser.height))

    for name, nets in INNER.items():
        biser.label_inner(biser.instances[name], nets)
    for net in ("o1", "o2", "ph2_qn", "la_q", "clkn_sys", "clkn_scan", "la_en", "lb_en"):
        biser.label_wire(net)
    return biser


if __name__ == "__main__":
    build().write(sys.argv[1])
