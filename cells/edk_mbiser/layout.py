import sys

from edkeep.slice import assemble

WIDTH = 44.16
TAP = "edk_tap_1"
SPACING = 4.0

# instance, leaf cell, x, row; the system group at the left, the C-element column, the scan group at the right
PLACEMENT = [
    ("xph1", "edk_dlat2_1", 0.00, 0),
    ("xsys", "edk_inv_1", 0.00, 1),
    ("xph2", "edk_dlat_1", 1.44, 1),
    ("xo1n", "edk_inv_1", 8.16, 1),
    ("xcel", "edk_celemt_1", 14.40, 1),
    ("xand", "edk_and2_1", 25.44, 0),
    ("xcap", "edk_and2_1", 28.80, 0),
    ("xla", "edk_dlat2_1", 32.16, 0),
    ("xscan", "edk_inv_1", 25.44, 1),
    ("xor", "edk_or2_1", 26.88, 1),
    ("xlb", "edk_dlat_1", 30.24, 1),
    ("xmux", "edk_mux2_1", 36.96, 1),
    ("xso", "edk_inv_1", 42.72, 1),
]

# redundant groups, kept apart by [slice] group_spacing on every Activ of their nets
GROUPS = {
    "system": ["xph2", "xph1", "xsys", "xo1n"],
    "C-element": ["xcel"],
    "scan": ["xla", "xlb", "xscan", "xand", "xcap", "xor", "xmux", "xso"],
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
    (42.72, 44.16, 0),
    (9.60, 14.40, 1),
    (21.60, 25.44, 1),
]

# net, Metal3 track, drops as (instance, pin, preferred pad height); None takes the track of [slice.tracks]
CONNECTIONS = [
    ("D", 9, [("xph2", "D", None), ("xla", "D2", None)]),
    ("la_q", 10, [("xla", "Q", 4.0), ("xlb", "D", None)]),
    ("clkn_scan", 11, [("xand", "B", None, "left"), ("xscan", "Y", 8.1, "left")]),
    ("clk_cap", 4, [("xcap", "X", None), ("xor", "A", None)]),
    ("o2", 16, [("xph1", "D2", None), ("xcel", "B", None), ("xlb", "QN", 8.1), ("xso", "A", None, "left")]),
    ("ph2_qn", 17, [("xph1", "D1", None), ("xph2", "QN", 8.1)]),
    ("o1", 18, [("xph1", "Q", 6.2), ("xo1n", "A", None), ("xcel", "A", None)]),
    ("o1n", 24, [("xo1n", "Y", 10.3, "right"), ("xmux", "A0", None)]),
    ("la_si", 25, [("xmux", "X", 10.7), ("xla", "D1", None)]),
    ("la_en", 2, [("xand", "X", 0.9), ("xla", "G2", None)]),
    ("clkn_sys", 31, [("xsys", "Y", 13.2), ("xph2", "G", None)]),
    ("lb_en", 31, [("xor", "X", 13.2), ("xlb", "G", None)]),
]

CONTROLS = [
    ("CAPTURE", [("xand", "A", None), ("xcap", "B", None)]),
    ("SCA", [("xla", "G1", None)]),
    ("UPDATE", [("xph1", "G2", None)]),
    ("TEST", [("xcel", "TE", None)]),
    ("CLK_SYS", [("xph1", "G1", None), ("xsys", "A", None)]),
    ("CLK_SCAN", [("xscan", "A", None), ("xcap", "A", None)]),
    ("SCB", [("xor", "B", None)]),
    ("SHIFT", [("xmux", "S", None)]),
]

# inner nets of the leaves that carry labels in the top cell
INNER = {
    "xph2": ["gn", "m", "mb"],
    "xph1": ["g1n", "g2n", "m", "mb"],
    "xla": ["g1n", "g2n", "m", "mb"],
    "xlb": ["gn", "m", "mb"],
    "xcel": ["ten", "sn", "sp", "yb"],
    "xand": ["xb"],
    "xcap": ["xb"],
    "xor": ["xb"],
    "xmux": ["sb", "xb"],
}

# slice nets that carry labels in the top cell
WIRE_LABELS = ["o1", "o2", "o1n", "ph2_qn", "la_q", "la_si", "clkn_sys", "clkn_scan", "clk_cap", "la_en", "lb_en"]

# scan input and output on the SCAN track as (net, drop, span), data input and output pins at the top edge
SCAN_IN = ("SDI", ("xmux", "A1"), (0, 39.0))
SCAN_OUT = ("SDO", ("xso", "Y", 7.6), (43.2, WIDTH))
DATA_PIN = ("D", 3.03)
OUTPUT_PIN = ("Q", "xcel", "Y", 13.3)

# VSS straps join the two outer rails in the gaps between the groups
VSS_STRAPS = [12.48, 23.52]


def build(gds=None):
    return assemble("edk_mbiser", globals(), gds)


if __name__ == "__main__":
    build().write(sys.argv[1])
