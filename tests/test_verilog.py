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
