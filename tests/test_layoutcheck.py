import importlib.util
import io
import math
import re

import klayout.db as db
import pytest

from edkeep import layoutcheck
from edkeep.draw import LAYERS, ROOT
from edkeep.layoutcheck import CheckError, Extraction

LEAVES = ("edk_inv_1", "edk_celemt_1", "edk_and2_1", "edk_or2_1", "edk_dlat_1", "edk_dlat2_1", "edk_tap_1")
FIGURE = re.compile(r"^(\w+) = (-?[0-9.]+)$")


def module(path, name):
    spec = importlib.util.spec_from_file_location(name, path)
    loaded = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(loaded)
    return loaded


# synthetic cells: one inverter per net, each net a drain with its contacts, Metal1 and label

def schematic(folder, drains):
    lines = [f".SUBCKT block A {' '.join(drains.values())} VDD VSS"]
    lines += [f"{instance} A {net} VDD VSS inv" for instance, net in drains.items()]
    lines += [".ENDS", ".SUBCKT inv A Y VDD VSS", "MN0 Y A VSS VSS sg13_hv_nmos w=1.0u l=0.45u", ".ENDS"]
    path = folder / "block.cdl"
    path.write_text("\n".join(lines) + "\n")
    return layoutcheck.read_schematic("block", path)


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("block")

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.layout.layer(*LAYERS[layer])).insert(db.DBox(x1, y1, x2, y2))

    def drain(self, net, x, y, cuts=2, label=True):
        """Activ 0.5 um wide and 1 um high at (x, y), with cuts stacked at 0.34 um pitch."""
        self.box("Activ", x, y, x + 0.5, y + 1.0)
        centres = [y + 0.5 + (k - (cuts - 1) / 2) * 0.34 for k in range(cuts)]
        for cy in centres:
            self.box("Cont", x + 0.17, cy - 0.08, x + 0.33, cy + 0.08)
        self.box("Metal1", x + 0.1, y + 0.1, x + 0.4, y + 0.9)
        if label and net:
            self.top.shapes(self.layout.layer(*LAYERS["Metal1.text"])).insert(db.DText(net, x + 0.25, y + 0.5))

    def write(self, path):
        self.layout.write(str(path))
        return path


def run(tmp_path, drawing, drains, groups, critical=()):
    path = drawing.write(tmp_path / "block.gds")
    out = io.StringIO()
    figures = layoutcheck.check(Extraction(path, "block"), schematic(tmp_path, drains), groups,
                                list(critical), {}, out)
    return figures, out.getvalue()


PAIR = {"xp": "P", "xq": "Q"}
SIDES = {"left": ["xp"], "right": ["xq"]}


# spacing

@pytest.mark.parametrize("gap", [3.995, 4.005])
def test_spacing_either_side_of_the_limit_is_exact(tmp_path, gap):
    drawing = Drawing()
    drawing.drain("P", 0.0, 0.0)
    drawing.drain("Q", 0.5 + gap, 0.0)
    figures, text = run(tmp_path, drawing, PAIR, SIDES)
    assert figures["spacing_um"] == gap
    assert f"spacing_um = {gap:.3f}" in text.splitlines()
    assert f"left to right: {gap:.3f} um, from P Activ (0.000, 0.000; 0.500, 1.000)" in text


@pytest.mark.parametrize("near_first", [True, False])
def test_smaller_of_two_pairs_is_reported(tmp_path, near_first):
    drawing = Drawing()
    pairs = [("P", "Q", 0.0, 4.5), ("R", "S", 10.0, 5.0)]
    for left, right, y, gap in (pairs if near_first else pairs[::-1]):
        drawing.drain(left, 0.0, y)
        drawing.drain(right, 0.5 + gap, y)
    drains = {"xp": "P", "xr": "R", "xq": "Q", "xs": "S"}
    groups = {"left": ["xp", "xr"], "right": ["xq", "xs"]}
    figures, text = run(tmp_path, drawing, drains, groups)
    assert figures["spacing_um"] == 4.5
    assert "from P Activ" in text and "to Q Activ" in text


def test_diagonal_distance_is_euclidean(tmp_path):
    drawing = Drawing()
    drawing.drain("P", 0.0, 0.0)
    drawing.drain("Q", 3.5, 4.0)
    figures, _ = run(tmp_path, drawing, PAIR, SIDES)
    assert figures["spacing_um"] == pytest.approx(math.hypot(3.0, 3.0), abs=5e-4)


# cuts

def test_single_cut_is_counted_with_its_place(tmp_path):
    drawing = Drawing()
    drawing.drain("P", 0.0, 0.0, cuts=2)
    drawing.drain("Q", 6.0, 0.0, cuts=1)
    figures, text = run(tmp_path, drawing, PAIR, SIDES, critical=["P", "Q"])
    assert figures["single_cuts"] == 1
    singles = [line for line in text.splitlines() if line.startswith("single cut:")]
    assert singles == ["single cut: Q Cont at (6.250, 0.500), diffusion to Metal1, outside every instance"]


# refusals

def test_missing_gds_fails(tmp_path, capsys):
    with pytest.raises(CheckError, match="no such GDS"):
        Extraction(tmp_path / "none.gds", "block")
    assert layoutcheck.main(["--cell", "edk_biser", "--gds", str(tmp_path / "none.gds"),
                             "--netlist", str(tmp_path / "none.spice")]) == 2
    captured = capsys.readouterr()
    assert "no such GDS" in captured.err and "spacing_um" not in captured.out


def test_missing_cell_fails(tmp_path):
    path = Drawing().write(tmp_path / "block.gds")
    with pytest.raises(CheckError, match="no cell nocell"):
        Extraction(path, "nocell")


def test_missing_net_label_fails(tmp_path):
    drawing = Drawing()
    drawing.drain("P", 0.0, 0.0, label=False)
    drawing.drain("Q", 6.0, 0.0)
    with pytest.raises(CheckError, match="missing net label: unlabelled contacted diffusion"):
        run(tmp_path, drawing, PAIR, SIDES)


def test_unknown_net_name_fails(tmp_path):
    drawing = Drawing()
    drawing.drain("P", 0.0, 0.0)
    drawing.drain("Q", 6.0, 0.0)
    drawing.drain("Z", 12.0, 0.0)
    with pytest.raises(CheckError, match="unknown net name: label Z"):
        run(tmp_path, drawing, PAIR, SIDES)


def test_net_in_two_groups_fails(tmp_path):
    with pytest.raises(CheckError, match="net P has diffusion in two groups"):
        layoutcheck.net_groups(schematic(tmp_path, {"xp": "P", "xq": "P"}), SIDES)


# the built slice

@pytest.fixture(scope="module")
def biser(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gds")
    for cell in LEAVES:
        module(ROOT / "cells" / cell / "layout.py", cell).build().write(folder / f"{cell}.gds")
    script = module(ROOT / "cells/edk_biser/layout.py", "edk_biser_layout")
    return script, script.build(folder).write(folder / "edk_biser.gds")


def test_system_to_c_element_matches_the_drawn_columns(biser):
    script, gds = biser
    extraction = Extraction(gds, "edk_biser")
    out = io.StringIO()
    schematic = layoutcheck.read_schematic("edk_biser", ROOT / "cells/edk_biser/edk_biser.cdl", ROOT / "cells")
    layoutcheck.check(extraction, schematic, script.GROUPS, script.CRITICAL,
                      extraction.outlines(script.PLACEMENT), out)
    line = next(line for line in out.getvalue().splitlines() if line.startswith("spacing system to C-element:"))
    reported = float(line.split()[4])

    # o1 is the last drain of xph1 (row 0 at x = 0), xcel_ten the first of xcel (row 1 at x = 14.40, mirrored)
    latch = module(ROOT / "cells/edk_dlat2_1/layout.py", "latch").build()
    end = latch.rules["cont_size"] / 2 + latch.rules["activ_over_cont"]
    o1 = latch.columns[-1].x
    ten = module(ROOT / "cells/edk_celemt_1/layout.py", "celement").build().columns[0].x
    # as drawn, 14.40 + 0.285 - 0.15 - (10.185 + 0.15) = 4.20 um in x
    across = 14.40 + ten - end - (0.0 + o1 + end)
    # PMOS tops at 6.56 in row 0 and 14.28 - 6.56 = 7.72 in row 1, 1.16 um in y
    up = (14.28 - 6.56) - 6.56
    # sqrt(4.20^2 + 1.16^2) = 4.357 um
    assert reported == pytest.approx(math.hypot(across, up), abs=1.5e-3)
    assert "from o1 Activ" in line and "to xcel_ten Activ" in line
    assert "xph2: 4 diffusion pieces without contact or label, put in the system group" in out.getvalue()


def test_command_prints_two_figures(biser, capsys, tmp_path):
    script, gds = biser
    # a flat stand-in for the extracted netlist, with every critical net on a capacitor
    netlist = tmp_path / "edk_biser.spice"
    netlist.write_text(".subckt edk_biser D Q VDD VSS\n" + "".join(
        f"c{index} {net} VSS 1f\n" for index, net in enumerate(script.CRITICAL)) + ".ends\n")
    assert layoutcheck.main(["--cell", "edk_biser", "--gds", str(gds), "--netlist", str(netlist)]) == 0
    lines = capsys.readouterr().out.splitlines()
    figures = [FIGURE.match(line) for line in lines]
    assert sorted(match[1] for match in figures if match) == ["single_cuts", "spacing_um"]
    assert any(line.startswith(f"netlist {netlist}: the ") for line in lines)


def test_command_without_a_netlist_fails(biser, capsys, monkeypatch):
    _, gds = biser
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert layoutcheck.main(["--cell", "edk_biser", "--gds", str(gds)]) == 2
    captured = capsys.readouterr()
    assert "no netlist" in captured.err and "spacing_um" not in captured.out


def test_checked_nets_must_be_nets_of_the_simulated_netlist(tmp_path, capsys):
    netlist = tmp_path / "slice.spice"
    netlist.write_text(".subckt edk_biser D Q VDD VSS\nxm1 o1 D VSS VSS sg13_hv_nmos w=1u l=0.45u\n"
                       "+ m=1\nc1 o2 VSS 1f\n.ends\n")
    layoutcheck.match_netlist(netlist, "edk_biser", ["o1", "o2", "Q"])
    assert "the 3 nets named by the check are nets of it" in capsys.readouterr().out
    with pytest.raises(layoutcheck.CheckError, match="has no net xph1_m"):
        layoutcheck.match_netlist(netlist, "edk_biser", ["o1", "xph1_m"])
    with pytest.raises(layoutcheck.CheckError, match="no such netlist"):
        layoutcheck.match_netlist(tmp_path / "missing.spice", "edk_biser", ["o1"])
    with pytest.raises(layoutcheck.CheckError, match="no subcircuit edk_biser"):
        netlist.write_text(".subckt other A\n.ends\n")
        layoutcheck.match_netlist(netlist, "edk_biser", ["o1"])
