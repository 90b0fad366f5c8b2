import importlib.util

import klayout.db as db
import pytest

from edkeep import datasheet, lef
from edkeep.draw import ROOT
from edkeep.slice import Drop, Slice, SliceError

LEAVES = ("edk_inv_1", "edk_celemt_1", "edk_and2_1", "edk_or2_1", "edk_dlat_1", "edk_dlat2_1", "edk_tap_1",
          "edk_mux2_1")
SLICES = {
    "edk_biser": "D Q SI SO TEST CAPTURE UPDATE SCA SCB CLK_SYS CLK_SCAN VDD VSS",
    "edk_mbiser": "D Q SDI SDO TEST CAPTURE SHIFT UPDATE SCA SCB CLK_SYS CLK_SCAN VDD VSS",
}


def module(path, name):
    spec = importlib.util.spec_from_file_location(name, path)
    loaded = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(loaded)
    return loaded


@pytest.fixture(scope="module")
def leaves(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gds")
    for cell in LEAVES:
        module(ROOT / "cells" / cell / "layout.py", cell).build().write(folder / f"{cell}.gds")
    return folder


@pytest.fixture(scope="module", params=sorted(SLICES))
def biser(leaves, tmp_path_factory, request):
    cell = request.param
    built = module(ROOT / "cells" / cell / "layout.py", f"{cell}_layout").build(leaves)
    return built, built.write(tmp_path_factory.mktemp(cell) / f"{cell}.gds")


def two_inverters(leaves):
    block = Slice("pair", gds=leaves)
    block.place("xa", "edk_inv_1", 0.0, 0)
    block.place("xb", "edk_inv_1", 1.44, 0)
    block.fill("edk_tap_1", 0.0, 2.88, 1, "xt")
    block.check_rows(2.88)
    return block


# placement

def test_rows_must_be_covered(leaves):
    block = Slice("gap", gds=leaves)
    block.place("xa", "edk_inv_1", 0.0, 0)
    block.place("xb", "edk_inv_1", 1.92, 0)
    block.fill("edk_tap_1", 0.0, 3.36, 1, "xt")
    with pytest.raises(SliceError, match="gap or an overlap at x = 1.440"):
        block.check_rows(3.36)


def test_rows_must_reach_the_width(leaves):
    block = two_inverters(leaves)
    with pytest.raises(SliceError, match="row 0 ends at 2.880, not 3.360"):
        block.check_rows(3.36)


def test_filler_must_fit_whole_cells(leaves):
    block = Slice("odd", gds=leaves)
    with pytest.raises(SliceError, match="not a whole number"):
        block.fill("edk_tap_1", 0.0, 1.00, 0, "xt")


def test_instance_names_are_unique(leaves):
    block = Slice("twice", gds=leaves)
    block.place("xa", "edk_inv_1", 0.0, 0)
    with pytest.raises(SliceError, match="placed twice"):
        block.place("xa", "edk_inv_1", 1.44, 1)


def test_missing_leaf_layout_fails(tmp_path):
    with pytest.raises(SliceError, match="leaf layout not built"):
        Slice("none", gds=tmp_path).place("xa", "edk_inv_1", 0.0, 0)


def test_mirrored_row_shares_the_vdd_rail(leaves):
    block = two_inverters(leaves)
    rails = db.Region(block.top.begin_shapes_rec(block.layers["Metal1.pin"])).merged()
    rails &= db.Region(db.Box(0, -300, 2880, 14580))
    heights = sorted({round(polygon.bbox().center().y * 0.001, 3) for polygon in rails.each()
                      if polygon.bbox().width() == 2880})
    assert heights == [0.0, 7.14, 14.28]


# wiring

def test_two_nets_on_one_track_must_not_meet(leaves):
    block = Slice("four", gds=leaves)
    for k, name in enumerate(("xa", "xb", "xc", "xd")):
        block.place(name, "edk_inv_1", 1.44 * k, 0)
    block.fill("edk_tap_1", 0.0, 5.76, 1, "xt")
    block.check_rows(5.76)
    block.route("n1", 10, [Drop("xa", "A"), Drop("xc", "A")])
    with pytest.raises(SliceError, match="Metal3 of n2 on track 10 meets another net"):
        block.route("n2", 10, [Drop("xb", "Y"), Drop("xd", "A")])


def test_straps_of_two_nets_must_keep_metal2_space(leaves):
    block = two_inverters(leaves)
    block.route("n1", 10, [Drop("xa", "A"), Drop("xb", "A")])
    # the Y strap of the same inverter passes 0.215 um from A's strap but crosses its Via2 landing
    with pytest.raises(SliceError, match="Metal2 of n2 at xa/Y"):
        block.route("n2", 12, [Drop("xa", "Y"), Drop("xb", "Y")])


def test_pin_without_room_for_two_cuts_fails(leaves):
    block = two_inverters(leaves)
    # cuts 2 um apart need a strip of 4.5 um, longer than any input pin
    block.rules["via1_space"] = 2.0
    with pytest.raises(SliceError, match="no room for a two-cut Via1 on xa/A"):
        block.route("n1", 10, [Drop("xa", "A"), Drop("xb", "A")])


def test_unknown_pin_fails(leaves):
    block = two_inverters(leaves)
    with pytest.raises(SliceError, match="edk_inv_1 has no pin X"):
        block.route("n1", 10, [Drop("xa", "X")])


def test_unknown_inner_net_fails(leaves):
    block = two_inverters(leaves)
    with pytest.raises(SliceError, match="marks no net zz"):
        block.label_inner(block.instances["xa"], ["zz"])


# the built slice

def test_every_via_of_the_slice_wiring_comes_in_pairs(biser):
    built, _ = biser
    for layer in ("Via1", "Via2"):
        cuts = db.Region(built.top.shapes(built.layers[layer]))
        merged = cuts.sized(110).merged()
        counts = [len(list((cuts & db.Region(polygon)).each())) for polygon in merged.each()]
        assert counts and min(counts) >= 2, layer


def test_groups_keep_the_spacing_in_outlines(biser):
    built, _ = biser
    script = module(ROOT / "cells" / built.name / "layout.py", f"{built.name}_groups")
    spans = {}
    for name, cell, x, row in script.PLACEMENT:
        for group, names in script.GROUPS.items():
            if name in names:
                low, high = spans.get(group, (x, x + built.instances[name].width))
                spans[group] = (min(low, x), max(high, x + built.instances[name].width))
    order = sorted(spans.values())
    gaps = [right[0] - left[1] for left, right in zip(order, order[1:])]
    # 0.105 um of each leaf's side margin adds to the outline gap
    assert all(gap + 2 * 0.105 >= script.SPACING - 1e-9 for gap in gaps)
    assert gaps == pytest.approx([3.84, 3.84])


def test_labels_name_flat_nets(biser):
    built, _ = biser
    texts = {shape.text_string for shape in built.top.shapes(built.layers["Metal1.text"]).each() if shape.is_text()}
    for net in ("xph2_m", "xph2_mb", "xph1_m", "xph1_mb", "xla_m", "xla_mb", "xlb_m", "xlb_mb", "xcel_yb"):
        assert net in texts
    wires = {shape.text_string for shape in built.top.shapes(built.layers["Metal2.text"]).each() if shape.is_text()}
    assert {"o1", "o2", "D", "Q"} <= wires


def test_block_lef_takes_only_top_labels_as_pins(biser, tmp_path):
    built, gds = biser
    lines = lef.abstract(gds, ROOT / "cells" / built.name / f"{built.name}.cdl", built.name, block=True)
    pins = [line.split()[1] for line in lines if line.startswith("  PIN ")]
    assert pins == SLICES[built.name].split()
    assert "  CLASS BLOCK ;" in lines and not any("SITE" in line for line in lines)


def test_block_pin_places_in_words():
    shapes = [("Metal3", 0.0, 5.15, 39.36, 5.35)]
    assert datasheet.place(shapes, 39.36, 14.28) == "Metal3 across the slice at y = 5.25 um"
    assert datasheet.place([("Metal2", 2.93, 13.78, 3.13, 14.28)], 39.36, 14.28) == "Metal2 at the top edge, x = 3.03 um"
    with pytest.raises(datasheet.DatasheetError):
        datasheet.place([("Metal2", 2.0, 2.0, 3.0, 3.0)], 39.36, 14.28)


def test_wiring_waits_for_the_row_check(leaves):
    block = Slice("early", gds=leaves)
    block.place("xa", "edk_inv_1", 0.0, 0)
    with pytest.raises(SliceError, match="check the rows before wiring"):
        block.route("n1", 10, [Drop("xa", "A")])


@pytest.fixture(scope="module")
def mbiser(leaves):
    return module(ROOT / "cells/edk_mbiser/layout.py", "edk_mbiser_own").build(leaves)


def test_scan_data_input_and_o1_inverter_are_labelled_in_mbiser(mbiser):
    built = mbiser
    wires = {shape.text_string for shape in built.top.shapes(built.layers["Metal2.text"]).each() if shape.is_text()}
    assert {"o1n", "la_si", "clk_cap"} <= wires


def test_pad_is_centred_where_it_keeps_its_space_and_flush_otherwise(mbiser):
    # A1 of edk_mux2_1 has room for a centred pad; A0 has a neighbour 0.18 to 0.205 um away, so its pad is flush
    # with the far edge of the pin
    built = mbiser
    placed = built.instances["xmux"]
    metal1 = built.leaf_metal1()
    half = round((built.rules["via1_size"] / 2 + built.rules["m1_over_via1"]) * 1000)
    for pin, net, shift in (("A1", "SDI", 0), ("A0", "o1n", 25)):
        strip = built.pin_metal(placed, pin, metal1).bbox()
        (pad,) = [box.bbox() for box in built.nets[net].metal1.each() if box.bbox().overlaps(strip)]
        assert pad.width() == 2 * half
        assert abs(pad.center().x - strip.center().x) == shift, pin
        if shift:
            assert pad.left == strip.left or pad.right == strip.right


def test_control_without_a_track_fails(leaves):
    tables = dict(module(ROOT / "cells/edk_mbiser/layout.py", "edk_mbiser_tracks").__dict__)
    tables["CONTROLS"] = tables["CONTROLS"] + [("LOAD", [("xmux", "S", None)])]
    from edkeep.slice import assemble
    with pytest.raises(SliceError, match="the control LOAD has no track"):
        assemble("edk_mbiser", tables, leaves)
