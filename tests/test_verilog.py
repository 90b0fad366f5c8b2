import re
from pathlib import Path

import pytest

from edkeep import verilog
from edkeep.char import liberty
from edkeep.char.errors import CharError

CASES = Path(__file__).parent / "cases" / "char"


def run(tmp_path, cell="edk_buf_1", source="edk_buf_1.v", lib="edk_buf_1.lib"):
    out = tmp_path / "out.v"
    status = verilog.main(["--lib", str(CASES / lib), "--cell", cell, "--source", str(CASES / source), "--out", str(out)])
    return status, out


def test_largest_in_both_orders():
    assert verilog.largest([0.6, 0.65]) == 0.65
    assert verilog.largest([0.65, 0.6]) == 0.65


def test_delays_take_the_named_entry_and_the_slower_group():
    paths = verilog.delays(liberty.read(CASES / "edk_buf_1.lib"), "edk_buf_1", "edk_buf_1.lib")
    assert paths[("A", "Y")]["rise"] == (0.65, 0.10, 0.65)
    assert paths[("A", "Y")]["fall"] == (0.61, 0.11, 0.61)


def test_only_the_specify_body_changes(tmp_path):
    status, out = run(tmp_path)
    assert status == 0
    source = (CASES / "edk_buf_1.v").read_text().splitlines()
    made = out.read_text().splitlines()
    assert made[:source.index("  specify") + 1] == source[:source.index("  specify") + 1]
    assert made[made.index("  endspecify"):] == source[source.index("  endspecify"):]
    body = made[made.index("  specify") + 1:made.index("  endspecify")]
    assert re.match(r"\s*// generated from the typical Liberty by: python3 -m edkeep.verilog --lib .*edk_buf_1.lib", body[0])
    assert body[1:] == ["    (A => Y) = (0.6500, 0.6100);"]


def test_rounding_stays_inside_the_table():
    assert verilog.figure(0.65, 0.1, 0.65) == "0.6500"
    assert verilog.figure(0.123456, 0.1, 0.12346) == "0.123456"
    with pytest.raises(CharError):
        verilog.figure(0.7, 0.1, 0.65)


@pytest.mark.parametrize("cell, source, message", [
    ("edk_nand2_1", "edk_buf_1.v", "no cell edk_nand2_1"),
    ("edk_buf_1", "twice.v", "2 specify blocks"),
    ("edk_buf_1", "nosuch.v", "Verilog model not found"),
])
def test_errors_exit_non_zero(tmp_path, capsys, cell, source, message):
    status, out = run(tmp_path, cell, source)
    assert status == 1
    assert message in capsys.readouterr().err
    assert not out.exists()


def test_missing_liberty_fails(tmp_path, capsys):
    status, _ = run(tmp_path, lib="nosuch.lib")
    assert status == 1
    assert "nosuch.lib: Liberty file not found" in capsys.readouterr().err


def test_cell_without_arcs_is_copied_unchanged(tmp_path):
    status, out = run(tmp_path, "edk_tap_1", "edk_tap_1.v", "noarcs.lib")
    assert status == 0
    assert out.read_text() == (CASES / "edk_tap_1.v").read_text()
    assert "specify" not in out.read_text()


@pytest.mark.parametrize("cell, source, message", [
    ("edk_buf_1", "edk_buf_1.v", "has the pins A Y but no cell_rise or cell_fall table"),
    ("edk_tap_1", "tap_specify.v", "has a specify block, but its Liberty cell has no arc"),
    ("edk_tap_1", "tap_ports.v", "has ports, but its Liberty cell has no arc"),
])
def test_missing_arcs_fail(tmp_path, capsys, cell, source, message):
    status, out = run(tmp_path, cell, source, "noarcs.lib")
    assert status == 1
    assert message in capsys.readouterr().err
    assert not out.exists()


def test_slice_checks_keep_their_clock_edge():
    constraints = [("setuphold", "D", "CLK_SYS", (0.08, 0.08, 0.08), (-0.01, -0.01, -0.01), "posedge"),
                   ("setuphold", "SI", "SCA", (0.18, 0.18, 0.18), (-0.12, -0.12, -0.12), "negedge")]
    paths = {("CLK_SYS", "Q"): {"rise": (0.63, 0.1, 0.9), "fall": (0.41, 0.1, 0.9)},
             ("UPDATE", "Q"): {"rise": (0.61, 0.1, 0.9), "fall": (0.41, 0.1, 0.9)}}
    lines = verilog.specify_lines(paths, "  ", edges={("CLK_SYS", "Q"), ("UPDATE", "Q")}, constraints=constraints)
    assert lines == ["  (posedge CLK_SYS => (Q : D)) = (0.6300, 0.4100);",
                     "  (UPDATE => Q) = (0.6100, 0.4100);",
                     "  $setuphold(posedge CLK_SYS, D, 0.0800, -0.0100);",
                     "  $setuphold(negedge SCA, SI, 0.1800, -0.1200);"]


def test_three_by_three_table_is_read_at_its_middle(monkeypatch):
    monkeypatch.setattr(liberty, "values", lambda group: [[1, 2, 3], [4, 5, 6], [7, 8, 9]])
    assert verilog.entry(None, "case") == (5, 1, 9)


def run_untimed(tmp_path, cell, source, lib="edk_buf_1.lib"):
    out = tmp_path / "out.v"
    status = verilog.main(["--lib", str(CASES / lib), "--cell", cell, "--source", str(source), "--out", str(out),
                           "--untimed"])
    return status, out


def test_untimed_model_of_a_cell_not_in_liberty_is_copied(tmp_path):
    source = tmp_path / "edk_slice_1.v"
    source.write_text("module edk_slice_1 (A, Y);\n  input A;\n  output Y;\n  buf b (Y, A);\nendmodule\n")
    status, out = run_untimed(tmp_path, "edk_slice_1", source)
    assert status == 0
    assert out.read_text() == source.read_text()


@pytest.mark.parametrize("cell, text, message", [
    ("edk_buf_1", "module edk_buf_1 (A, Y);\n  input A;\n  output Y;\n  buf b (Y, A);\nendmodule\n",
     "edk_buf_1 is characterised"),
    ("edk_slice_1", "module edk_slice_1 (A, Y);\n  input A;\n  output Y;\n  buf b (Y, A);\n  specify\n"
     "    (A => Y) = (0.1, 0.1);\n  endspecify\nendmodule\n", "has a specify block, but"),
    ("edk_slice_1", "module edk_other_1 (A, Y);\nendmodule\n", "no module edk_slice_1"),
])
def test_untimed_model_refuses_timing_it_cannot_have(tmp_path, capsys, cell, text, message):
    source = tmp_path / "model.v"
    source.write_text(text)
    status, out = run_untimed(tmp_path, cell, source)
    assert status == 1
    assert message in capsys.readouterr().err
    assert not out.exists()


def test_untimed_model_needs_its_source(tmp_path, capsys):
    status, out = run_untimed(tmp_path, "edk_slice_1", tmp_path / "nosuch.v")
    assert status == 1
    assert "Verilog model not found" in capsys.readouterr().err


# setup and hold tables

LATCH = """library (x) {
  lu_table_template (constraint_template_5x5) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.05, 0.12, 0.3, 0.8, 2");
    index_2 ("0.05, 0.12, 0.3, 0.8, 2");
  }
  cell (edk_dlat_1) {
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
"""


def grid(middle, base, rows=5, columns=5):
    """Rows of a table whose middle entry is middle and every other entry base plus a step of its own."""
    values = [[base + 0.1 * row + 0.01 * column for column in range(columns)] for row in range(rows)]
    values[rows // 2][columns // 2] = middle
    return ", ".join(f'"{", ".join(f"{value:.6g}" for value in row)}"' for row in values)


def latch_library(setup_rise=grid(0.12, 0.5), setup_fall=grid(0.14, -0.5), hold_rise=grid(-0.1, 0.3),
                  hold_fall=grid(-0.12, -0.9), text=LATCH):
    for key, value in (("SETUP_RISE", setup_rise), ("SETUP_FALL", setup_fall), ("HOLD_RISE", hold_rise),
                       ("HOLD_FALL", hold_fall)):
        text = text.replace(key, value)
    return liberty.parse(text)


def setuphold(library):
    _, found = verilog.checks(library, "edk_dlat_1", "case")
    return next(values for kind, *values in found if kind == "setuphold")


@pytest.mark.parametrize("order", [1, -1])
def test_setuphold_takes_the_larger_middle_entry_and_both_ranges(order):
    # one setup table holds the largest entries, but its middle is the smaller one
    setups = [grid(0.12, 0.5), grid(0.14, -0.5)][::order]
    holds = [grid(-0.1, 0.3), grid(-0.12, -0.9)][::order]
    pin, related, setup, hold, edge = setuphold(latch_library(*setups, *holds))
    assert (pin, related, edge) == ("D", "G", "negedge")
    assert setup == pytest.approx((0.14, -0.5, 0.5 + 0.4 + 0.04))
    assert hold == pytest.approx((-0.1, -0.9, 0.3 + 0.4 + 0.04))


def test_setuphold_is_written_inside_the_tables_range():
    _, found = verilog.checks(latch_library(), "edk_dlat_1", "case")
    lines = verilog.specify_lines({("G", "QN"): {"rise": (0.3, 0.1, 0.9), "fall": (0.3, 0.1, 0.9)}}, "  ",
                                  constraints=found)
    assert "  $setuphold(negedge G, D, 0.1400, -0.1000);" in lines
    assert "  $width(posedge G, 0.1875);" in lines


def test_seven_row_table_is_read_at_the_middle_data_slew_on_both_axes():
    # the enable axis of the library has two points more than the data axis, so its middle row is 0.5 ns
    text = LATCH.replace('index_1 ("0.05, 0.12, 0.3, 0.8, 2");', 'index_1 ("0.05, 0.12, 0.3, 0.5, 0.8, 1.3, 2");', 1)
    assert text != LATCH
    rows = [[0.5 + 0.1 * row + 0.01 * column for column in range(5)] for row in range(7)]
    table = ", ".join(f'"{", ".join(f"{value:.6g}" for value in row)}"' for row in rows)
    library = latch_library(setup_rise=table, setup_fall=table, hold_rise=table, hold_fall=table, text=text)
    pin, related, setup, hold, edge = setuphold(library)
    assert setup == pytest.approx((rows[2][2], 0.5, rows[6][4]))


def test_scalar_constraints_are_still_read():
    text = LATCH.replace("(constraint_template_5x5) { values (SETUP_RISE)", '(scalar) { values ("0.2")')
    _, _, setup, _, _ = setuphold(latch_library(text=text))
    assert setup == pytest.approx((0.2, -0.5, 0.2))


def test_constraint_between_index_points_by_hand():
    table = verilog.constraint(latch_library().first("cell").first("pin").first("timing").first("rise_constraint"),
                               latch_library(), "case")
    # rows step 0.1 and columns 0.01: a quarter of the way from 0.05 to 0.12 ns and half way from 0.8 to 2 ns
    assert table.at(0.0675, 1.4, "case") == pytest.approx(0.5 + 0.025 + 0.035)
    assert table.at(0.3, 0.3, "case") == pytest.approx(0.12)
    with pytest.raises(CharError, match="clock slew 2.1 ns lies outside the index 0.05 to 2 ns"):
        table.at(2.1, 0.3, "case")
    with pytest.raises(CharError, match="data slew 0.04 ns lies outside"):
        table.at(0.3, 0.04, "case")


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("SETUP_RISE", grid(0.12, 0.5, columns=4)), "constraint_template_5x5 needs 5 rows of 5"),
    (lambda text: text.replace("SETUP_RISE", grid(0.12, 0.5, rows=4)), "constraint_template_5x5 needs 5 rows of 5"),
    (lambda text: text.replace("rise_constraint (constraint_template_5x5) { values (HOLD_RISE); }", "")
     .replace("fall_constraint (constraint_template_5x5) { values (HOLD_FALL); }", ""),
     "hold_falling check with no constraint"),
    (lambda text: text.replace("timing_type : hold_falling", "timing_type : combinational"),
     "needs both setup and hold"),
    (lambda text: text.replace("lu_table_template (constraint_template_5x5)", "lu_table_template (other)"),
     "has no lu_table_template constraint_template_5x5"),
    (lambda text: text.replace("variable_1 : related_pin_transition;\n    variable_2 : constrained_pin_transition;",
                               "variable_1 : constrained_pin_transition;\n    variable_2 : related_pin_transition;"),
     "not related_pin_transition and constrained_pin_transition"),
    (lambda text: text.replace('index_2 ("0.05, 0.12, 0.3, 0.8, 2")', 'index_2 ("0.05, 0.3, 0.12, 0.8, 2")'),
     "not a rising list of slews"),
    (lambda text: text.replace("{ values (SETUP_FALL); }", "{ }"), "has no values"),
    (lambda text: text.replace("SETUP_FALL", grid(0.14, -0.5).replace("0.14", "0.1x4")), "no number"),
    (lambda text: text.replace("SETUP_FALL", grid(0.14, -0.5).replace("0.14", "nan")), "not finite"),
    (lambda text: text.replace("(constraint_template_5x5) { values (SETUP_RISE)", '(scalar) { values ("0.2, 0.3")'),
     "is not one value"),
])
def test_garbled_constraint_fails(change, message):
    with pytest.raises(CharError, match=message):
        verilog.checks(latch_library(text=change(LATCH)), "edk_dlat_1", "case")


def test_specify_block_of_the_committed_latch_lies_in_its_range():
    # the committed typical Liberty holds scalars until the characteriser writes tables, and both must pass
    library = liberty.read(Path(__file__).resolve().parents[1] / "lib/edkeep_tt_3p30V_25C.lib")
    _, found = verilog.checks(library, "edk_dlat_1", "lib")
    (_, pin, related, setup, hold, edge), = [item for item in found if item[0] == "setuphold"]
    assert (pin, related, edge) == ("D", "G", "negedge")
    for value, low, high in (setup, hold):
        assert low <= float(verilog.figure(value, low, high)) <= high
