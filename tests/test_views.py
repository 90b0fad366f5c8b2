import importlib.util
from pathlib import Path

import klayout.db as db
import pytest

from edkeep import datasheet, lef
from edkeep.char import liberty
from edkeep.char.errors import CharError
from edkeep.draw import Break, Cell, Diff, Gate, ROOT


def build(cell):
    spec = importlib.util.spec_from_file_location(cell, ROOT / "cells" / cell / "layout.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module.build()


@pytest.fixture(scope="module")
def inverter_gds(tmp_path_factory):
    return build("edk_inv_1").write(tmp_path_factory.mktemp("gds") / "edk_inv_1.gds")


def test_inverter_pitch_by_hand():
    # contact to gate 0.08 + 0.11 + 0.225, activ end 0.15 and side margin 0.105
    cell = build("edk_inv_1")
    source, gate, drain = cell.columns
    assert gate.x - source.x == pytest.approx(0.415)
    assert drain.x - gate.x == pytest.approx(0.415)
    assert cell.width == pytest.approx(1.44)


def test_series_gates_keep_poly_space():
    cell = Cell("pair")
    cell.place([Diff("VSS", "VDD"), Gate("A", 0.45, 1.0, 2.0), Diff("n", "p", False, False),
                Gate("B", 0.45, 1.0, 2.0), Diff("Y", "Y")])
    first, second = cell.columns[1], cell.columns[3]
    assert second.x - first.x == pytest.approx(0.45 + 0.25)


def test_narrow_gate_beside_wide_diffusion_keeps_gat_d():
    cell = Cell("jog")
    cell.place([Diff("VSS", "VDD"), Gate("A", 0.45, 1.0, 1.0), Diff("Y", "Y"), Gate("B", 0.45, 0.3, 0.3),
                Diff("VSS", "VDD")])
    contact, narrow = cell.columns[2], cell.columns[3]
    assert narrow.x - contact.x == pytest.approx(0.08 + 0.07 + 0.07 + 0.225)


def test_nothing_placed_is_one_site():
    cell = build("edk_tap_1")
    assert cell.width == pytest.approx(0.48)
    assert cell.columns == []


def test_buffer_width_by_hand():
    # eight steps of 0.415, one of them 0.03 longer for the jog to the narrower input gate
    cell = build("edk_buf_4")
    first, last = cell.columns[0], cell.columns[-1]
    assert last.x - first.x == pytest.approx(8 * 0.415 + 0.03)
    assert cell.width == pytest.approx(4.32)


def strap_cell():
    cell = Cell("strap")
    cell.place([Diff("VSS", "VDD"), Gate("A", 0.45, 1.0, 2.0), Diff("Y", "Y"), Gate("A", 0.45, 1.0, 2.0),
                Diff("VSS", "VDD"), Gate("B", 0.45, 1.0, 2.0), Diff("Z", "Z")])
    cell.frame()
    cell.draw_devices()
    return cell


def test_poly_strap_joins_gates():
    cell = strap_cell()
    first, second = cell.gate_column("A"), cell.gate_column("A", 1)
    box = cell.poly_strap([first, second], 2.60)
    assert (box.left, box.right) == pytest.approx((first.x - 0.225, second.x + 0.225))
    assert box.height() == pytest.approx(0.30)
    poly = db.Region(cell.top.shapes(cell.layers["GatPoly"])).merged()
    assert poly.count() == 2


def test_poly_strap_near_activ_fails():
    # NMOS Activ ends at 1.58, so a strap 0.30 high needs its centre at 1.80 or above
    cell = strap_cell()
    columns = [cell.gate_column("A"), cell.gate_column("A", 1)]
    cell.poly_strap(columns, 1.80)
    with pytest.raises(ValueError, match="within 0.07 um of Activ"):
        cell.poly_strap(columns, 1.795)


def test_poly_strap_across_another_gate_fails():
    cell = strap_cell()
    with pytest.raises(ValueError, match="would short A, B"):
        cell.poly_strap([cell.gate_column("A"), cell.gate_column("B")], 2.60)


def split_cell(first=(2.97, 3.22), second=(2.42, 2.67)):
    # two split gates beside a shared drain, crossed like the clocks of a latch
    cell = Cell("split")
    cell.place([Diff("VSS", "VDD"), Gate("D", 0.45, 1.0, 2.0), Diff("n", "p", False, False),
                Gate("G", 0.45, 1.0, 2.0, p_net="GN"), Diff("Y", "Y"), Gate("GN", 0.45, 1.0, 2.0, p_net="G"),
                Diff("a", "b", False, False), Gate("E", 0.45, 1.0, 2.0), Diff("VSS", "VDD")])
    cell.split_gate(cell.columns[3], *first)
    cell.split_gate(cell.columns[5], *second)
    cell.frame()
    cell.draw_devices()
    return cell


def test_split_gate_draws_two_pieces():
    cell = split_cell()
    column = cell.columns[3]
    poly = db.Region(cell.top.shapes(cell.layers["GatPoly"])).merged()
    assert poly.count() == 6
    pieces = sorted(box for box in (p.bbox() for p in poly.each()) if box.center().x == round(column.x / 0.001))
    ends = [value * 0.001 for box in pieces for value in (box.bottom, box.top)]
    assert ends == pytest.approx([0.40, 2.97, 3.22, 6.74])


def test_split_gate_with_short_space_fails():
    # 2.40 to 2.60 leaves 0.20 um of poly space, and Gat.b1 needs 0.25 um
    cell = Cell("split")
    cell.place([Diff("VSS", "VDD"), Gate("G", 0.45, 1.0, 2.0, p_net="GN"), Diff("Y", "Y")])
    with pytest.raises(ValueError, match="leaves 0.200 um between its pieces"):
        cell.split_gate(cell.columns[1], 2.40, 2.60)
    cell.split_gate(cell.columns[1], 2.40, 2.65)


def test_split_gate_needs_end_cap():
    # NMOS Activ ends at 1.58, so the NMOS piece must reach 1.76 (Gat.c)
    cell = Cell("split")
    cell.place([Diff("VSS", "VDD"), Gate("G", 0.45, 1.0, 2.0, p_net="GN"), Diff("Y", "Y")])
    with pytest.raises(ValueError, match="less than 0.18 um past its Activ"):
        cell.split_gate(cell.columns[1], 1.75, 3.00)


def test_split_gate_without_ends_fails():
    cell = Cell("split")
    cell.place([Diff("VSS", "VDD"), Gate("G", 0.45, 1.0, 2.0, p_net="GN"), Diff("Y", "Y")])
    cell.frame()
    with pytest.raises(ValueError, match="has no split_gate"):
        cell.draw_devices()


def test_contact_between_split_pieces_fails():
    cell = split_cell()
    column = cell.columns[3]
    cell.poly_contact(column, 1.85)
    cell.poly_contact(column, 3.37)
    with pytest.raises(ValueError, match="not enclosed by either piece"):
        cell.poly_contact(column, 3.10)


def test_poly_strap_crosses_between_split_gates():
    # the strap joins the NMOS piece of G to the PMOS piece of the second column, both on G
    cell = split_cell()
    cell.poly_strap([cell.columns[3], cell.columns[5]], 2.82)
    poly = db.Region(cell.top.shapes(cell.layers["GatPoly"])).merged()
    assert poly.count() == 5


def test_poly_strap_near_split_piece_fails():
    # the strap from 2.67 to 2.97 comes 0.12 um above the G piece, which ends at 2.55
    cell = split_cell(first=(2.55, 3.22))
    with pytest.raises(ValueError, match="0.120 um from the G piece"):
        cell.poly_strap([cell.columns[3], cell.columns[5]], 2.82)


def test_poly_strap_across_split_nets_fails():
    cell = split_cell(first=(2.40, 3.25))
    with pytest.raises(ValueError, match="meets neither piece"):
        cell.poly_strap([cell.columns[3], cell.columns[5]], 2.82)


def test_double_cut_poly_contact():
    cell = split_cell()
    cell.poly_contact(cell.columns[1], 2.60, cuts=2)
    cuts = [box for box in (shape.dbox for shape in cell.top.shapes(cell.layers["Cont"]).each())
            if abs(box.center().x - cell.columns[1].x) < 1e-6 and 2.0 < box.center().y < 3.0]
    assert sorted(box.center().y for box in cuts) == pytest.approx([2.43, 2.77])
    pads = [shape.dbox for shape in cell.top.shapes(cell.layers["Metal1"]).each()
            if abs(shape.dbox.center().x - cell.columns[1].x) < 1e-6]
    assert any(abs(box.height() - 0.60) < 1e-6 for box in pads)


def test_break_keeps_activ_space():
    # 0.15 of Activ past each contact and 0.21 um between the strips (Act.b)
    cell = Cell("break")
    cell.place([Diff("VSS", "VDD"), Gate("A", 0.45, 1.0, 2.0), Diff("Y", "Y"), Break(),
                Diff("VSS", "VDD"), Gate("B", 0.45, 1.0, 2.0), Diff("Z", "Z")])
    assert cell.columns[3].x - cell.columns[2].x == pytest.approx(0.51)
    cell.frame()
    cell.draw_devices()
    activ = db.Region(cell.top.shapes(cell.layers["Activ"])).merged()
    bands = [box for box in (p.bbox() for p in activ.each()) if box.bottom > 0 and box.top < 7000]
    assert len(bands) == 4


@pytest.mark.parametrize("items", [
    [Diff("VSS", "VDD"), Gate("A", 0.45, 1.0, 2.0), Break(), Diff("Y", "Y")],
    [Diff("VSS", "VDD"), Gate("A", 0.45, 1.0, 2.0), Diff("Y", "Y"), Break()],
])
def test_break_beside_a_gate_fails(items):
    with pytest.raises(ValueError, match="a break must"):
        Cell("break").place(items)


def test_narrow_gate_beside_uncontacted_diffusion_keeps_gat_d():
    cell = Cell("jog")
    cell.place([Diff("VSS", "VDD"), Gate("A", 0.45, 1.0, 2.0), Diff("n", "p", False, False),
                Gate("B", 0.45, 0.6, 1.2), Diff("VSS", "VDD")])
    wide, inner, narrow = cell.columns[1], cell.columns[2], cell.columns[3]
    assert inner.x - wide.x == pytest.approx(0.35)
    assert narrow.x - inner.x == pytest.approx(0.08 + 0.07 + 0.07 + 0.225)


def test_two_cut_drain_beside_narrow_gate():
    # two cuts need 0.64 um of Activ, which ends Gat.d short of the 0.3 um keeper gate
    cell = Cell("keeper")
    cell.place([Diff("Y", "Y", min_cuts=2), Gate("yb", 1.5, 0.3, 0.3), Diff("VSS", "VDD")])
    drain, gate = cell.columns[0], cell.columns[1]
    assert gate.x - drain.x == pytest.approx(0.08 + 0.07 + 0.07 + 0.75)
    cell.frame()
    cell.draw_devices()
    assert drain.n_cuts == pytest.approx([0.73, 1.07])
    assert drain.p_cuts == pytest.approx([6.07, 6.41])
    poly = db.Region(cell.top.shapes(cell.layers["GatPoly"]))
    channels = [box.height() * 0.001 for box in (polygon.bbox() for polygon in (activ_in_band(cell, 0.5, 6.7) & poly).each())]
    assert channels == pytest.approx([0.3, 0.3])
    wide = activ_in_band(cell, 0.89, 6.25)
    assert not wide.is_empty()
    assert wide.separation_check(poly, 70).is_empty()
    assert not wide.separation_check(poly, 71).is_empty()


def test_two_cut_drain_without_room_fails():
    cell = Cell("keeper")
    cell.place([Diff("Y", "Y", n_window=(0.90, None), min_cuts=2), Gate("yb", 1.5, 0.3, 0.3), Diff("VSS", "VDD")])
    cell.frame()
    with pytest.raises(ValueError, match="room for 1 of its 2 contacts"):
        cell.draw_devices()


def test_latch_width_by_hand():
    # nine steps of 0.415, four of 0.35 across stacks, 0.445 at the jog to the clock inverter, 0.51 at the break
    cell = build("edk_dlat_1")
    first, last = cell.columns[0], cell.columns[-1]
    assert last.x - first.x == pytest.approx(9 * 0.415 + 4 * 0.35 + 0.445 + 0.51)
    assert cell.width == pytest.approx(6.72)


def test_device_outside_band_fails():
    cell = Cell("wide")
    cell.place([Diff("VSS", "VDD"), Gate("A", 0.45, 1.6, 2.0), Diff("Y", "Y")])
    cell.frame()
    with pytest.raises(ValueError, match="leaves the NMOS band"):
        cell.draw_devices()


def activ_in_band(cell, bottom, top):
    band = db.Region(db.DBox(0, bottom, cell.width, top).to_itype(0.001))
    return db.Region(cell.top.shapes(cell.layers["Activ"])) & band


def test_diffusion_break_keeps_activ_space():
    # two activ ends of 0.15 and Act.b of 0.21
    cell = Cell("break")
    cell.place([Diff("VSS", "VDD"), Gate("A", 0.45, 1.0, 2.0), Diff("Y", "Y"), Diff("Z", "Z"),
                Gate("B", 0.45, 1.0, 2.0), Diff("VSS", "VDD")])
    cell.frame()
    cell.draw_devices()
    assert cell.columns[3].x - cell.columns[2].x == pytest.approx(0.51)
    nmos = activ_in_band(cell, 0.5, 2.2).merged()
    assert nmos.count() == 2
    assert nmos.space_check(210).is_empty()
    assert not nmos.space_check(211).is_empty()


def test_contact_window_keeps_metal_inside():
    cell = Cell("window")
    cell.place([Diff("VSS", "VDD"), Gate("A", 0.45, 1.0, 2.0), Diff("Y", "Y", n_window=(0.78, None), p_window=(None, 6.36))])
    cell.frame()
    cell.draw_devices()
    free, windowed = cell.columns[0], cell.columns[2]
    assert free.n_cuts == [0.74, 1.08, 1.42]
    assert windowed.n_cuts == [1.0, 1.34]
    assert windowed.n_span[0] >= 0.78 and windowed.p_span[1] <= 6.36


def test_contact_window_without_room_fails():
    cell = Cell("window")
    cell.place([Diff("VSS", "VDD"), Gate("A", 0.45, 1.0, 2.0), Diff("Y", "Y", n_window=(1.40, None))])
    cell.frame()
    with pytest.raises(ValueError, match="no room for a contact"):
        cell.draw_devices()


def cut_cell(cut=2.60, p_net="ten"):
    cell = Cell("split")
    cell.place([Diff("sn", "sp"), Gate("TE", 0.45, 1.0, 2.0, p_net=p_net, cut=cut), Diff("Y", "Y")])
    cell.frame()
    cell.draw_devices()
    return cell


def test_cut_gate_has_two_poly_parts():
    cell = cut_cell()
    column = cell.gate_column("ten")
    assert column is cell.gate_column("TE")
    poly = db.Region(cell.top.shapes(cell.layers["GatPoly"])).merged()
    assert poly.count() == 2
    below, above = sorted(poly.each(), key=lambda polygon: polygon.bbox().bottom)
    assert (above.bbox().bottom - below.bbox().top) * 0.001 == pytest.approx(0.25)
    cell.poly_contact(column, 1.95)
    cell.poly_contact(column, 3.25)


@pytest.mark.parametrize("y", [2.60, 2.35, 2.85])
def test_contact_across_the_cut_fails(y):
    cell = cut_cell()
    with pytest.raises(ValueError, match="not enclosed by either piece"):
        cell.poly_contact(cell.gate_column("TE"), y)


def test_cut_inside_the_end_cap_fails():
    # NMOS Activ ends at 1.58 and its poly at 1.76, so the cut's centre must be 1.885 or above
    cut_cell(cut=1.885)
    with pytest.raises(ValueError, match="end cap"):
        cut_cell(cut=1.88)


def test_cut_without_a_second_net_fails():
    with pytest.raises(ValueError, match="needs p_net, cut"):
        cut_cell(p_net=None)


def test_test_enable_celem_width_by_hand():
    # a diffusion break of 0.51 between the stack and the keeper, 15 sites in all
    cell = build("edk_celemt_1")
    assert cell.columns[9].x - cell.columns[8].x == pytest.approx(0.51)
    assert cell.width == pytest.approx(7.20)


@pytest.mark.parametrize("name", ["edk_and2_1", "edk_or2_1"])
def test_enable_gate_width_by_hand(name):
    # four steps of 0.415 and two of 0.445 at the jogs to narrower gates, 7 sites
    cell = build(name)
    first, last = cell.columns[0], cell.columns[-1]
    assert last.x - first.x == pytest.approx(4 * 0.415 + 2 * 0.445)
    assert cell.width == pytest.approx(3.36)


def test_abstract_size_and_pins(inverter_gds):
    lines = lef.abstract(inverter_gds, ROOT / "cells/edk_inv_1/edk_inv_1.cdl", "edk_inv_1")
    assert "  SIZE 1.44 BY 7.14 ;" in lines
    assert [line.split()[1] for line in lines if line.startswith("  PIN ")] == ["A", "Y", "VDD", "VSS"]


def test_tap_abstract_is_a_spacer(tmp_path):
    gds = build("edk_tap_1").write(tmp_path / "edk_tap_1.gds")
    lines = lef.abstract(gds, ROOT / "cells/edk_tap_1/edk_tap_1.cdl", "edk_tap_1", spacer=True)
    assert "  CLASS CORE SPACER ;" in lines
    assert "  SIZE 0.48 BY 7.14 ;" in lines
    assert [line.split()[1] for line in lines if line.startswith("  PIN ")] == ["VDD", "VSS"]


def test_spacer_with_signal_pins_fails(inverter_gds):
    with pytest.raises(lef.LefError, match="signal pins A Y, which a spacer cannot have"):
        lef.abstract(inverter_gds, ROOT / "cells/edk_inv_1/edk_inv_1.cdl", "edk_inv_1", spacer=True)


def test_block_and_spacer_fail(inverter_gds, capsys):
    with pytest.raises(lef.LefError, match="either a block or a spacer"):
        lef.abstract(inverter_gds, ROOT / "cells/edk_inv_1/edk_inv_1.cdl", "edk_inv_1", block=True, spacer=True)
    with pytest.raises(SystemExit):
        lef.main(["--gds", str(inverter_gds), "--block", "--spacer", "--out", "unused.lef"])
    assert "not allowed with argument" in capsys.readouterr().err


def test_abstract_label_off_metal_fails(tmp_path, inverter_gds):
    layout = db.Layout()
    layout.read(str(inverter_gds))
    cell = layout.cell("edk_inv_1")
    cell.shapes(layout.layer(8, 25)).insert(db.DText("A", 0.05, 5.0))
    broken = tmp_path / "broken.gds"
    layout.write(str(broken))
    with pytest.raises(lef.LefError, match="label A on Metal1 is not on metal"):
        lef.abstract(broken, ROOT / "cells/edk_inv_1/edk_inv_1.cdl", "edk_inv_1")


@pytest.mark.parametrize("text, message", [
    (".SUBCKT edk_x A Y VDD VSS\n.ENDS\n", "no .SUBCKT edk_x with a"),
    (".SUBCKT edk_x A Y VDD VSS\n*.PININFO A:I Y:Q VDD:B VSS:B\n.ENDS\n", "pin Y:Q has no known direction"),
    (".SUBCKT edk_x A Y VDD VSS\n*.PININFO A:I VDD:B VSS:B\n.ENDS\n", "differ in Y"),
])
def test_garbled_pininfo_fails(tmp_path, text, message):
    path = tmp_path / "edk_x.cdl"
    path.write_text(text)
    with pytest.raises(lef.LefError, match=message):
        lef.pin_info(path, "edk_x")


def table_group(rows):
    text = "library (x) { cell (c) { pin (Y) { timing () { cell_rise (t) { values ( %s ); } } } } }" % \
        ", ".join(f'"{", ".join(str(v) for v in row)}"' for row in rows)
    return liberty.parse(text).first("cell").first("pin").first("timing").first("cell_rise")


def test_datasheet_reads_the_middle_entry():
    rows = [[10 * row + column for column in range(5)] for row in range(5)]
    assert datasheet.middle(table_group(rows), "x") == 22
    rows[2][2], rows[2][3] = 23, 22
    assert datasheet.middle(table_group(rows), "x") == 23


def test_datasheet_small_table_fails():
    with pytest.raises(datasheet.DatasheetError, match="not a table of at least 3 by 3"):
        datasheet.middle(table_group([[1, 2], [3, 4]]), "x")


def test_datasheet_without_about_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="about.rst: missing"):
        datasheet.render("edk_inv_1", root=tmp_path)


def indexed_group(rows, slews, loads):
    text = ('library (x) { cell (c) { pin (Y) { timing () { cell_rise (t) { index_1 ("%s"); index_2 ("%s"); '
            'values ( %s ); } } } } }') % (", ".join(map(str, slews)), ", ".join(map(str, loads)),
                                          ", ".join(f'"{", ".join(str(v) for v in row)}"' for row in rows))
    return liberty.parse(text).first("cell").first("pin").first("timing").first("cell_rise")


def test_interpolation_by_hand():
    # a quarter of the way in slew and half way in load: 1 + 0.25 * 2 + 0.5 * 4
    group = indexed_group([[1, 5], [3, 7]], [0.1, 0.5], [0.001, 0.003])
    assert datasheet.interpolate(group, 0.2, 0.002, "x") == pytest.approx(3.5)
    # the same steps with the axes exchanged: 1 + 0.25 * 4 + 0.5 * 2
    swapped = indexed_group([[1, 3], [5, 7]], [0.1, 0.5], [0.001, 0.003])
    assert datasheet.interpolate(swapped, 0.2, 0.002, "x") == pytest.approx(3.0)


def test_interpolation_outside_the_table_fails():
    group = indexed_group([[1, 5], [3, 7]], [0.1, 0.5], [0.001, 0.003])
    with pytest.raises(datasheet.DatasheetError, match="outside the table"):
        datasheet.interpolate(group, 0.6, 0.002, "x")


def test_kit_inverter_delay_by_hand():
    # bilinear by hand from the kit's sg13g2_inv_1 cell_rise at 0.3 ns and 7 fF: 97.8 ps
    lines = datasheet.kit_comparison("edk_inv_1", liberty.read(ROOT / "lib/edkeep_tt_3p30V_25C.lib"),
                                     "lib/edkeep_tt_3p30V_25C.lib")
    rise = lines[lines.index("   * - Rise delay (ps)") + 2]
    assert rise == "     - 98"


SMALL_LIBRARY = """library (%s) {
  leakage_power_unit : "1nW";
  lu_table_template (delay_template_5x5) {
    index_1 ("0.05, 0.12, 0.3, 0.8, 2");
    index_2 ("0.001, 0.003, 0.007, 0.02, 0.05");
  }
  cell (%s) {
    area : 3.4272;
    %s
  }
}
"""


def datasheet_root(tmp_path, cell, body):
    (tmp_path / "cells" / cell).mkdir(parents=True)
    (tmp_path / "lef").mkdir()
    (tmp_path / "lib").mkdir()
    (tmp_path / "cells" / cell / "about.rst").write_text("about\n")
    (tmp_path / "cells" / cell / f"{cell}.cdl").write_text((ROOT / "cells" / cell / f"{cell}.cdl").read_text())
    (tmp_path / "lef" / f"{cell}.lef").write_text((ROOT / "lef" / f"{cell}.lef").read_text())
    for _, path in datasheet.CORNERS:
        (tmp_path / path).write_text(SMALL_LIBRARY % (Path(path).stem, cell, body))
    return tmp_path


def test_tap_datasheet_has_leakage_and_no_timing(tmp_path):
    root = datasheet_root(tmp_path, "edk_tap_1", "cell_leakage_power : 0;")
    text = datasheet.render("edk_tap_1", root=root)
    assert "(3.43 um2, 1 site)" in text
    assert "Timing at" not in text and "Capacitance" not in text
    assert "     - 0 nW" in text.splitlines()


@pytest.mark.parametrize("cell, body, message", [
    ("edk_tap_1", "cell_leakage_power : 0; pin (A) { direction : input; }", "has the pins A, which its schematic"),
    ("edk_tap_1", "", "has no cell_leakage_power"),
    ("edk_tap_1", "cell_leakage_power : low;", "is no number"),
    ("edk_inv_1", "cell_leakage_power : 0.1; pin (A) { direction : input; } pin (Y) { direction : output; }",
     "has the signal pins A Y but no timing table"),
])
def test_garbled_supplies_or_arcs_fail(tmp_path, cell, body, message):
    root = datasheet_root(tmp_path, cell, body)
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.render(cell, root=root)


def test_enable_load_reads_the_latch_pin(monkeypatch):
    monkeypatch.setitem(datasheet.ENABLE_LOADS, "edk_buf_4", ("edk_dlat_1", "G"))
    libraries = {corner: (liberty.read(ROOT / path), path) for corner, path in datasheet.CORNERS}
    lines = datasheet.enable_load("edk_buf_4", libraries)
    library, path = libraries["tt"]
    load = float(library.first("cell", "edk_dlat_1").first("pin", "G").get("capacitance"))
    rise, fall = datasheet.edge_delays(library.first("cell", "edk_buf_4"), 0.3, load, path,
                                       datasheet.delay_template(library, path))
    assert f"     - {load * 1000:.2f}" in lines
    assert f"     - {rise * 1000:.0f}" in lines and f"     - {(rise - fall) * 1000:+.0f}" in lines


def test_enable_load_without_the_pin_fails(monkeypatch):
    monkeypatch.setitem(datasheet.ENABLE_LOADS, "edk_buf_4", ("edk_dlat_1", "G7"))
    libraries = {corner: (liberty.read(ROOT / path), path) for corner, path in datasheet.CORNERS}
    with pytest.raises(datasheet.DatasheetError, match="no capacitance on G7"):
        datasheet.enable_load("edk_buf_4", libraries)


def test_edge_delays_take_the_slowest_group():
    text = """library (x) {
  lu_table_template (t) { variable_1 : input_net_transition; variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.5"); index_2 ("0.01, 0.02"); }
  cell (c) { pin (X) {
    timing () { related_pin : "A"; cell_rise (t) { values ("0.1, 0.2", "0.3, 0.4"); } cell_fall (t) { values ("0.5, 0.5", "0.5, 0.5"); } }
    timing () { related_pin : "B"; cell_rise (t) { values ("0.2, 0.3", "0.4, 0.5"); } cell_fall (t) { values ("0.1, 0.1", "0.1, 0.1"); } }
  } }
}
"""
    library = liberty.parse(text)
    rise, fall = datasheet.edge_delays(library.first("cell", "c"), 0.1, 0.01, "x", library.first("lu_table_template"))
    assert (rise, fall) == (pytest.approx(0.2), pytest.approx(0.5))


def test_untimed_datasheet_is_refused_for_a_characterised_slice():
    with pytest.raises(datasheet.DatasheetError, match="edk_biser is characterised"):
        datasheet.render("edk_biser", untimed=True)


def test_untimed_datasheet_is_refused_for_a_row_cell():
    with pytest.raises(datasheet.DatasheetError, match="row cell"):
        datasheet.render("edk_inv_1", untimed=True)


def test_untimed_slice_says_it_has_no_timing():
    libraries = {corner: (liberty.read(ROOT / path), path) for corner, path in datasheet.CORNERS}
    lines = datasheet.no_timing("edk_slice_1", libraries, "!(A & B)")
    assert "``!(A & B)``" in lines
    assert any(line.startswith("edk_slice_1 is not characterised yet") for line in lines)


# setup and hold in the datasheet

CONSTRAINT_TEMPLATE = """  lu_table_template (constraint_template_5x5) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.05, 0.12, 0.3, 0.8, 2");
    index_2 ("0.05, 0.12, 0.3, 0.8, 2");
  }
"""

LATCH_LIBRARY = """library (x) {
%s  lu_table_template (delay_template_5x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.05, 0.12, 0.3, 0.8, 2");
    index_2 ("0.001, 0.003, 0.007, 0.02, 0.05");
  }
  cell (edk_dlat_1) {
    latch (IQ, IQN) { enable : "G"; data_in : "D"; }
    pin (D) {
      direction : input;
      timing () { related_pin : "G"; timing_type : setup_falling;
        rise_constraint (constraint_template_5x5) { values (SETUP_RISE); }
        fall_constraint (constraint_template_5x5) { values (SETUP_FALL); } }
      timing () { related_pin : "G"; timing_type : hold_falling;
        rise_constraint (constraint_template_5x5) { values (HOLD_RISE); }
        fall_constraint (constraint_template_5x5) { values (HOLD_FALL); } }
    }
    pin (G) { direction : input; min_pulse_width_high : 0.1875; }
  }
}
""" % CONSTRAINT_TEMPLATE


def constraint_rows(offset):
    """Entry [row][column] is offset + row / 10 + column / 1000 ns, so every entry is its own."""
    return ", ".join('"%s"' % ", ".join(f"{offset + row / 10 + column / 1000:.6g}" for column in range(5))
                     for row in range(5))


def latch_constraints(text=LATCH_LIBRARY):
    for key, offset in (("SETUP_RISE", 0.1), ("SETUP_FALL", 0.2), ("HOLD_RISE", -0.3), ("HOLD_FALL", -0.4)):
        text = text.replace(key, constraint_rows(offset))
    library = liberty.parse(text)
    return datasheet.constraints(library.first("cell", "edk_dlat_1"), "lib", library)


def list_rows(lines, header):
    """The rows of the list table whose first header cell is header."""
    start = lines.index(f"   * - {header}")
    rows, row = [], None
    for line in lines[start:]:
        if line.startswith("   * - "):
            row = [line[len("   * - "):]]
            rows.append(row)
        elif line.startswith("     - "):
            row.append(line[len("     - "):])
        elif line.strip() == "" and rows:
            break
    return rows


def test_datasheet_constraint_table_by_hand():
    lines = latch_constraints()
    header, *rows = list_rows(lines, "Constraint")
    assert header == ["Constraint", "Against", "Data edge", "Data slew (ns)", "0.05 ns", "0.12 ns", "0.3 ns",
                      "0.8 ns", "2 ns"]
    assert [row[:4] for row in rows] == [[check, "G falling", edge, slew] for check in ("Setup of D", "Hold of D")
                                         for edge in ("rise", "fall") for slew in ("0.05", "0.3", "2")]
    # setup of D rising at a data slew of 0.3 ns, setup of D falling at 0.05 ns and hold of D falling at 2 ns
    assert rows[1][4:] == ["102.0", "202.0", "302.0", "402.0", "502.0"]
    assert rows[3][4:] == ["200.0", "300.0", "400.0", "500.0", "600.0"]
    assert rows[11][4:] == ["-396.0", "-296.0", "-196.0", "-96.0", "4.0"]
    assert list_rows(lines[lines.index(f"   * - {header[0]}") + 1:], "Constraint") == \
        [["Constraint", "Least (ps)"], ["Pulse width of G high", "187.5"]]
    text = " ".join(lines)
    assert "Setup and hold are tables over the slew of the closing enable or clock edge" in text
    assert "The Liberty file holds all 25 points of each table." in text
    assert "The pulse width was found by a bisection of six steps" in text
    assert "were found by a bisection" not in text


def test_datasheet_slice_constraints_have_no_pulse_width_sentence():
    text = LATCH_LIBRARY.replace("min_pulse_width_high : 0.1875;", "")
    lines = latch_constraints(text)
    assert "pulse width" not in " ".join(lines).lower()
    assert "Least (ps)" not in " ".join(lines)


def test_datasheet_scalar_constraints_keep_their_own_table():
    text = LATCH_LIBRARY
    for key, value in (("SETUP_RISE", "0.1375"), ("SETUP_FALL", "0.125"), ("HOLD_RISE", "-0.125"),
                       ("HOLD_FALL", "-0.1")):
        text = text.replace(f"(constraint_template_5x5) {{ values ({key}); }}", f'(scalar) {{ values ("{value}"); }}')
    lines = latch_constraints(text)
    assert list_rows(lines, "Constraint") == [["Constraint", "Against", "Data rise (ps)", "Data fall (ps)"],
                                              ["Setup of D", "G falling", "137.5", "125.0"],
                                              ["Hold of D", "G falling", "-125.0", "-100.0"],
                                              ["Pulse width of G high", "", "187.5", ""]]
    assert "with 50 ps edges on data and enable." in lines[0]


@pytest.mark.parametrize("change, error, message", [
    (lambda text: text.replace("fall_constraint (constraint_template_5x5) { values (HOLD_FALL); }", ""),
     datasheet.DatasheetError, "hold_falling has no fall_constraint"),
    (lambda text: text.replace("(constraint_template_5x5) { values (HOLD_FALL); }", '(scalar) { values ("0.1"); }'),
     datasheet.DatasheetError, "both scalar and table constraints"),
    (lambda text: text.replace("rise_constraint (constraint_template_5x5) { values (SETUP_RISE); }",
                               'rise_constraint (constraint_template_5x5) { index_1 ("0.05, 0.1, 0.3, 0.8, 2"); '
                               "values (SETUP_RISE); }"),
     datasheet.DatasheetError, "different clock slews"),
    (lambda text: text.replace("values (SETUP_FALL)", 'values ("0.1, 0.2, 0.3, 0.4, 0.5", "0.1, 0.2, 0.3, 0.4, 0.5")'),
     CharError, "constraint_template_5x5 needs 5 rows of 5"),
    (lambda text: text.replace("lu_table_template (constraint_template_5x5)", "lu_table_template (other_5x5)"),
     CharError, "no lu_table_template constraint_template_5x5"),
    (lambda text: text.replace("{ values (HOLD_RISE); }", "{ }"), CharError, "has no values"),
    (lambda text: text.replace("values (HOLD_RISE)", 'values ("0.1, 0.2, 0.3, 0.4, 0.5x", "1, 1, 1, 1, 1", '
                                                     '"1, 1, 1, 1, 1", "1, 1, 1, 1, 1", "1, 1, 1, 1, 1")'),
     CharError, "no number"),
])
def test_garbled_datasheet_constraints_fail(change, error, message):
    with pytest.raises(error, match=message):
        latch_constraints(change(LATCH_LIBRARY))


def test_delay_index_skips_the_constraint_template():
    library = liberty.parse(LATCH_LIBRARY)
    assert datasheet.delay_template(library, "x").name == "delay_template_5x5"
    assert datasheet.index(library, "x") == (0.3, 0.007)
    with pytest.raises(datasheet.DatasheetError, match="no lu_table_template for delays"):
        datasheet.index(liberty.parse("library (x) {\n%s}\n" % CONSTRAINT_TEMPLATE), "x")


SLICE_LIBRARY = """library (x) {
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_derate_from_library : 1;
%s  lu_table_template (delay_template_3x3) { variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance; index_1 ("0.05, 0.3, 2"); index_2 ("0.001, 0.007, 0.05"); }
  cell (edk_biser) {
    pin (D) { direction : input;
      timing () { related_pin : "CLK_SYS"; timing_type : setup_rising;
        rise_constraint (constraint_template_5x5) { values (SETUP_RISE); }
        fall_constraint (constraint_template_5x5) { values (SETUP_FALL); } }
    }
    pin (Q) { direction : output;
      timing () { related_pin : "CLK_SYS"; timing_type : rising_edge;
        cell_rise (delay_template_3x3) { values ("1, 1, 1", "1, 0.8, 1", "1, 1, 1"); }
        cell_fall (delay_template_3x3) { values ("1, 1, 1", "1, 0.7, 1", "1, 1, 1"); } }
    }
  }
}
""" % CONSTRAINT_TEMPLATE


def slice_library(rise, fall):
    text = SLICE_LIBRARY
    for key, middle in (("SETUP_RISE", rise), ("SETUP_FALL", fall)):
        rows = [[0.5 + row / 10 + column / 100 for column in range(5)] for row in range(5)]
        rows[2][2] = middle
        text = text.replace(key, ", ".join('"%s"' % ", ".join(f"{value:.6g}" for value in row) for row in rows))
    return liberty.parse(text)


@pytest.mark.parametrize("rise, fall", [(0.15, 0.1), (0.1, 0.15)])
def test_upset_band_is_derived_from_the_setup_of_the_liberty(tmp_path, rise, fall):
    folder = tmp_path / "tests" / "cases" / "upset"
    folder.mkdir(parents=True)
    (folder / "edk_biser_band.csv").write_text("corner,earliest_ps,missed\ntt,400,3\nss,600,7\n")
    libraries = {"tt": (slice_library(rise, fall), "tt.lib"), "ss": (slice_library(0.3, 0.2), "ss.lib")}
    lines = datasheet.upset_window("edk_biser", libraries, tmp_path)
    rows = list_rows(lines, "Corner")
    # tt: 400 - 150 = 250 ps, 1 % of 25 ns; ss: at least 600 - 300 = 300 ps
    assert rows[1:] == [["tt", "150", "800", "250", "1.00"], ["ss", "300", "800", "at least 300", "at least 1.20"]]
    assert "at a clock and data slew of 0.3 ns" in " ".join(lines)


def test_upset_band_without_its_corner_fails(tmp_path):
    folder = tmp_path / "tests" / "cases" / "upset"
    folder.mkdir(parents=True)
    (folder / "edk_biser_band.csv").write_text("corner,earliest_ps,missed\ntt,400,3\n")
    libraries = {"tt": (slice_library(0.1, 0.1), "tt.lib"), "ss": (slice_library(0.1, 0.1), "ss.lib")}
    with pytest.raises(datasheet.DatasheetError, match="no band at ss"):
        datasheet.upset_window("edk_biser", libraries, tmp_path)


def test_upset_band_of_the_old_form_fails(tmp_path):
    folder = tmp_path / "tests" / "cases" / "upset"
    folder.mkdir(parents=True)
    (folder / "edk_biser_band.csv").write_text("corner,earliest_ps,setup_ps,band_ps,period_fraction,missed\n"
                                               "tt,600,84.4,515.6,0.02063,80\n")
    libraries = {"tt": (slice_library(0.1, 0.1), "tt.lib")}
    with pytest.raises(datasheet.DatasheetError, match="6 fields, 3 expected"):
        datasheet.upset_window("edk_biser", libraries, tmp_path)
