import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from edkeep import modes

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/modes"
CELL = "edk_celem_1"
DIRECTIONS = {"A": "I", "B": "I", "Y": "O", "VDD": "B", "VSS": "B"}
KIT_SPICEINIT = Path(os.environ.get("PDK_ROOT", "/nonexistent"), "ihp-sg13g2/libs.tech/ngspice/.spiceinit")


def run(*arguments, environment=None, cell=CELL):
    clean = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, "-m", "edkeep.modes", "--cell", cell, *map(str, arguments)],
                          cwd=ROOT, env=environment or clean, capture_output=True, text=True, timeout=300)
    return done


def standalone(folder, *arguments):
    return run("--table", CASES / "table1.csv", "--corner", "tt", "--dir", folder, *arguments)


def mismatch_lines(done):
    return [line.split() for line in done.stdout.splitlines() if line.startswith("mismatch ")]


def total(done):
    lines = [line for line in done.stdout.splitlines() if line.startswith("mismatches = ")]
    assert len(lines) == 1, done.stdout + done.stderr
    return int(lines[0].split("=")[1])


# sequences

@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_table1_passes_on_schematic(tmp_path, corner):
    done = run("--table", CASES / "table1.csv", "--corner", corner, "--schematic", "--dir", tmp_path)
    assert done.returncode == 0, done.stderr
    assert total(done) == 0
    assert "9 steps, 9 checks" in done.stdout


def test_one_wrong_value_is_one_mismatch_in_each_simulator(tmp_path):
    done = run("--table", CASES / "table1_one_wrong.csv", "--corner", "tt", "--schematic", "--dir", tmp_path)
    assert done.returncode == 0, done.stderr
    lines = mismatch_lines(done)
    assert sorted(line[5] for line in lines) == ["icarus", "ngspice"]
    assert all(line[3:5] == ["7", "q0_hold_10"] for line in lines)
    assert total(done) == 2


def test_wrong_model_shows_in_icarus_only(tmp_path):
    done = standalone(tmp_path, "--schematic", "--verilog", CASES / "celem_nand.v")
    lines = mismatch_lines(done)
    assert done.returncode == 0, done.stderr
    assert [(line[4], line[5]) for line in lines] == [("q0_hold_01", "icarus"), ("q0_hold_10", "icarus")]
    assert total(done) == 2


def test_blank_and_dash_keep_inputs(tmp_path):
    done = run("--table", CASES / "table1_unchanged.csv", "--corner", "tt", "--schematic", "--dir", tmp_path)
    assert done.returncode == 0, done.stderr
    assert total(done) == 0
    deck = (tmp_path / "table1_unchanged/ngspice/deck.sp").read_text()
    assert "v_a n_a 0 pwl(0n 0 40n 0 40.1n 3.3 60n 3.3 60.1n 0 70n 0 70.1n 3.3 90n 3.3 90.1n 0)" in deck


def test_mid_rail_output_is_a_mismatch(tmp_path):
    done = standalone(tmp_path, "--netlist", CASES / "celem_midrail.spice")
    lines = mismatch_lines(done)
    assert done.returncode == 0, done.stderr
    assert len(lines) == 9
    assert all(line[5] == "ngspice" and "undecided" in line for line in lines)
    assert total(done) == 9


def test_several_tables_add_up(tmp_path):
    done = run("--table", CASES / "table1_one_wrong.csv", "--table", CASES / "table1.csv",
               "--corner", "tt", "--schematic", "--verilog", CASES / "celem_nand.v", "--dir", tmp_path)
    assert done.returncode == 0, done.stderr
    found = sorted((line[1], line[4], line[5]) for line in mismatch_lines(done))
    assert found == [("table1", "q0_hold_01", "icarus"), ("table1", "q0_hold_10", "icarus"),
                     ("table1_one_wrong", "q0_hold_01", "icarus"), ("table1_one_wrong", "q0_hold_10", "ngspice")]
    assert total(done) == 4


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_test_mode_table_passes_on_schematic(tmp_path, corner):
    done = run("--table", CASES / "table1_te.csv", "--corner", corner, "--schematic", "--dir", tmp_path,
               cell="edk_celemt_1")
    assert done.returncode == 0, done.stderr
    assert total(done) == 0
    assert "24 steps, 24 checks" in done.stdout


def test_test_mode_one_wrong_value_is_one_mismatch_in_each_simulator(tmp_path):
    done = run("--table", CASES / "table1_te_one_wrong.csv", "--corner", "tt", "--schematic", "--dir", tmp_path,
               cell="edk_celemt_1")
    assert done.returncode == 0, done.stderr
    lines = mismatch_lines(done)
    assert sorted(line[5] for line in lines) == ["icarus", "ngspice"]
    assert all(line[3:5] == ["15", "te_a1_b0"] for line in lines)
    assert total(done) == 2


def test_model_without_bypass_shows_in_icarus_only(tmp_path):
    done = run("--table", CASES / "table1_te.csv", "--corner", "tt", "--schematic", "--verilog",
               CASES / "celemt_no_bypass.v", "--dir", tmp_path, cell="edk_celemt_1")
    assert done.returncode == 0, done.stderr
    found = [(line[4], line[5]) for line in mismatch_lines(done)]
    assert found == [("te_on_a0_b1", "icarus"), ("te_a0_b1", "icarus"), ("te_a1_b0", "icarus"),
                     ("te_off_keeps_0", "icarus"), ("te_on_a1_b0", "icarus")]
    assert total(done) == 5


def test_test_mode_table_needs_the_te_column(tmp_path):
    done = run("--table", CASES / "table1.csv", "--corner", "tt", "--schematic", "--dir", tmp_path,
               cell="edk_celemt_1")
    assert done.returncode != 0
    assert f"{CASES / 'table1.csv'}:4: the cell's input TE has no column" in done.stderr


# the modes_biser bench of signoff runs the extracted slice at tt and ss; both tables of one call run side by side
@pytest.fixture(scope="module")
def biser_tables(tmp_path_factory):
    done = run("--table", CASES / "biser.csv", "--table", CASES / "biser_one_wrong.csv", "--corner", "tt",
               "--schematic", "--dir", tmp_path_factory.mktemp("biser"), cell="edk_biser")
    assert done.returncode == 0, done.stderr
    return done


def test_biser_sequence_passes_on_schematic(biser_tables):
    assert "biser on edk_biser at tt (schematic, not extracted): 78 steps, 154 checks, icarus 0 and ngspice 0 " \
           "mismatching" in biser_tables.stdout
    assert not [line for line in mismatch_lines(biser_tables) if line[1] == "biser"]


def test_biser_one_wrong_value_is_one_mismatch_in_each_simulator(biser_tables):
    lines = [line for line in mismatch_lines(biser_tables) if line[1] == "biser_one_wrong"]
    assert sorted(line[5] for line in lines) == ["icarus", "ngspice"]
    assert all(line[3:5] == ["56", "economy_edge1"] and line[6] == "Q" for line in lines)
    assert total(biser_tables) == 2


# the modes_mbiser bench of signoff runs the extracted slice at tt and ss, and the snapshot_and_bypassed fault of
# signoff/edkeep.toml must make it fail
def test_mbiser_sequence_passes_on_schematic(tmp_path):
    done = run("--table", CASES / "mbiser.csv", "--corner", "tt", "--schematic", "--dir", tmp_path,
               cell="edk_mbiser")
    assert done.returncode == 0, done.stderr
    assert "mbiser on edk_mbiser at tt (schematic, not extracted): 160 steps, 311 checks, icarus 0 and ngspice 0 " \
           "mismatching" in done.stdout
    assert total(done) == 0


def test_biser_garbled_row_fails(tmp_path):
    done = run("--table", CASES / "biser_garbled.csv", "--corner", "tt", "--schematic", "--dir", tmp_path,
               cell="edk_biser")
    assert done.returncode == 2
    assert f"{CASES / 'biser_garbled.csv'}:25: 12 fields, the header has 13" in done.stderr
    assert "mismatches" not in done.stdout


def test_schematic_takes_leaf_subcircuits_once(tmp_path):
    text = modes.schematic_netlist(ROOT / "cells/edk_biser/edk_biser.cdl", tmp_path).read_text()
    defined = [line.split()[1] for line in text.splitlines() if line.upper().startswith(".SUBCKT")]
    assert sorted(defined) == ["edk_and2_1", "edk_biser", "edk_celemt_1", "edk_dlat2_1", "edk_dlat_1",
                               "edk_inv_1", "edk_or2_1"]
    assert not [line for line in text.splitlines() if line.startswith(("M", "m"))]


def test_missing_leaf_schematic_fails(tmp_path):
    for cell in (ROOT / "cells").iterdir():
        if cell.name != "edk_dlat2_1":
            shutil.copytree(cell, tmp_path / "cells" / cell.name)
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment["PYTHONPATH"] = str(ROOT)
    done = subprocess.run([sys.executable, "-m", "edkeep.modes", "--cell", "edk_biser", "--table", CASES / "biser.csv",
                           "--corner", "tt", "--schematic", "--dir", tmp_path / "run"], cwd=tmp_path, env=environment,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 2
    assert "cells/edk_dlat2_1/edk_dlat2_1.cdl: no such schematic for the subcircuit edk_dlat2_1" in done.stderr
    assert "mismatches" not in done.stdout


def test_signoff_environment(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(f".lib {os.environ['PDK_ROOT']}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_ss\n"
                      ".temp 125\n.param vdd=3.0\n")
    netlist = modes.schematic_netlist(ROOT / f"cells/{CELL}/{CELL}.cdl", tmp_path / "cells")
    start = tmp_path / "start"
    start.mkdir()
    shutil.copyfile(KIT_SPICEINIT, start / ".spiceinit")
    environment = dict(os.environ, PDK="ihp-sg13g2", SPICE_USERINIT_DIR=str(start), SIGNOFF_HEADER=str(header),
                       SIGNOFF_NETLIST=str(netlist), SIGNOFF_VDD="3.0", SIGNOFF_DIR=str(tmp_path / "run"),
                       SIGNOFF_CORNER="ss")
    done = run("--table", CASES / "table1.csv", environment=environment)
    assert done.returncode == 0, done.stderr
    assert total(done) == 0
    assert f'.include "{header}"' in (tmp_path / "run/table1/ngspice/deck.sp").read_text()

    refused = run("--table", CASES / "table1.csv", "--corner", "tt", environment=environment)
    assert refused.returncode != 0 and "refused" in refused.stderr

    del environment["SIGNOFF_NETLIST"]
    incomplete = run("--table", CASES / "table1.csv", environment=environment)
    assert incomplete.returncode != 0 and "SIGNOFF_NETLIST" in incomplete.stderr


# failures

GARBLED = {
    "garbled_unknown_column.csv": (1, "unknown column 'C'"),
    "garbled_value_2.csv": (3, "'2'"),
    "garbled_no_step_name.csv": (3, "no step name"),
    "garbled_column_count.csv": (3, "3 fields"),
    "garbled_column_count_long.csv": (3, "5 fields"),
    "garbled_blank_output.csv": (3, "output Y"),
    "garbled_first_step_unset.csv": (2, "leaves B unset"),
    "garbled_duplicate_step.csv": (3, "named twice"),
    "garbled_missing_input.csv": (1, "input B has no column"),
    "garbled_supply_column.csv": (1, "supply pin"),
    "garbled_no_check.csv": (1, "no step checks"),
    "garbled_step_not_first.csv": (1, "'step'"),
}


@pytest.mark.parametrize("name", sorted(GARBLED))
def test_garbled_table_fails_with_file_and_line(tmp_path, name):
    line, words = GARBLED[name]
    done = run("--table", CASES / name, "--corner", "tt", "--schematic", "--dir", tmp_path)
    assert done.returncode != 0
    assert f"{CASES / name}:{line}: " in done.stderr and words in done.stderr
    assert "mismatches" not in done.stdout


def test_missing_table_fails(tmp_path):
    done = run("--table", tmp_path / "none.csv", "--corner", "tt", "--schematic", "--dir", tmp_path)
    assert done.returncode != 0 and "no such table" in done.stderr


def test_missing_netlist_fails(tmp_path):
    done = standalone(tmp_path, "--netlist", tmp_path / "none.spice")
    assert done.returncode != 0 and "no such netlist" in done.stderr
    assert "mismatches" not in done.stdout


def test_failing_ngspice_run_fails(tmp_path):
    done = standalone(tmp_path, "--netlist", CASES / "celem_broken.spice")
    assert done.returncode != 0 and "ngspice failed" in done.stderr
    assert "mismatches" not in done.stdout


def test_time_out_fails(tmp_path):
    done = standalone(tmp_path, "--schematic", "--minutes", "0.0001")
    assert done.returncode != 0 and "ran past" in done.stderr


def test_missing_tool_fails(tmp_path):
    tools = tmp_path / "bin"
    tools.mkdir()
    for tool in ("vvp", "ngspice"):
        (tools / tool).symlink_to(shutil.which(tool))
    environment = dict(os.environ, PATH=str(tools))
    done = subprocess.run([sys.executable, "-m", "edkeep.modes", "--cell", CELL, "--table", CASES / "table1.csv",
                           "--corner", "tt", "--schematic", "--dir", tmp_path], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode != 0 and "iverilog is not on PATH" in done.stderr


@pytest.mark.parametrize("edge_ns", [0.0, -1e-9, 2.5, 2.5 + 1e-9, float("nan")])
def test_edge_past_its_limits_fails(edge_ns):
    with pytest.raises(modes.Failure, match="must be positive and shorter than a quarter"):
        modes.Timing(10.0, edge_ns).check()


@pytest.mark.parametrize("edge_ns", [1e-9, 2.5 - 1e-9])
def test_edge_just_inside_its_limits_passes(edge_ns):
    modes.Timing(10.0, edge_ns).check()


@pytest.mark.parametrize("edge_ns", ["0", "2.5"])
def test_command_refuses_an_edge_past_its_limits(tmp_path, edge_ns):
    done = standalone(tmp_path, "--schematic", "--edge-ns", edge_ns)
    assert done.returncode == 2 and "shorter than a quarter of the step" in done.stderr


def test_no_corner_fails(tmp_path):
    done = run("--table", CASES / "table1.csv", "--schematic", "--dir", tmp_path)
    assert done.returncode != 0 and "no corner" in done.stderr


def test_missing_kit_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment["PDK_ROOT"] = str(tmp_path / "nokit")
    done = run("--table", CASES / "table1.csv", "--corner", "tt", "--schematic", "--dir", tmp_path,
               environment=environment)
    assert done.returncode != 0 and "not found" in done.stderr


def test_undefined_verilog_output_is_a_mismatch(tmp_path):
    table = tmp_path / "held_start.csv"
    table.write_text("step,A,B,Y\nheld,0,1,1\nset,0,0,1\n")
    found = modes.run_icarus(modes.read_table(table, DIRECTIONS), CELL, [ROOT / f"cells/{CELL}/{CELL}.v"], [],
                             tmp_path / "icarus", modes.Timing(), 1)
    assert [(mismatch.step, mismatch.seen) for mismatch in found] == [("held", "x")]


def test_pin_directions_need_pininfo(tmp_path):
    schematic = tmp_path / "cell.cdl"
    schematic.write_text(".SUBCKT edk_celem_1 A B Y VDD VSS\n*.PININFO A:I B:I Y:O\n.ENDS\n")
    with pytest.raises(modes.Failure, match="VDD, VSS"):
        modes.pin_directions(schematic, CELL)
    assert modes.pin_directions(ROOT / f"cells/{CELL}/{CELL}.cdl", CELL) == DIRECTIONS


def test_netlist_ports_must_match_schematic(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt edk_celem_1 A B Y VDD VSS SUB\n.ends\n")
    table = modes.read_table(CASES / "table1.csv", DIRECTIONS)
    with pytest.raises(modes.Failure, match="sub"):
        modes.run_ngspice(table, CELL, DIRECTIONS, tmp_path / "header.spice", netlist, 3.3, tmp_path, modes.Timing(), 1)


# levels

@pytest.mark.parametrize("vdd", [3.3, 3.0])
def test_levels_just_past_each_limit(vdd):
    assert modes.classify(0.901 * vdd, vdd) == 1
    assert modes.classify(0.899 * vdd, vdd) is None
    assert modes.classify(0.9 * vdd, vdd) is None
    assert modes.classify(0.5 * vdd, vdd) is None
    assert modes.classify(0.101 * vdd, vdd) is None
    assert modes.classify(0.099 * vdd, vdd) == 0
    assert modes.classify(-0.05, vdd) == 0
    assert modes.classify(vdd + 0.05, vdd) == 1
