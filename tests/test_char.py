import os
import re
import stat
from pathlib import Path

import pytest

from edkeep.char import characterise, corners, liberty, logic, measure, netlist, spice
from edkeep.char.__main__ import main
from edkeep.char.cells import CELLS
from edkeep.char.errors import CharError

CASES = Path(__file__).parent / "cases" / "char"
MODELS = Path(os.environ.get("PDK_ROOT", "PDK_ROOT-is-unset"), "ihp-sg13g2/libs.tech/ngspice/models")
TT = corners.Corner("tt", "tt", 3.3, 25.0)
COX_F_PER_UM2 = 3.9 * 8.854e-12 / 7.4e-9 * 1e-12
GRID = measure.Grid((0.1e-9, 0.5e-9), (5e-15, 20e-15))


def inverter():
    return netlist.read_netlist(CASES / "edk_inv_1.cdl", "edk_inv_1")


# netlists and views

def test_missing_netlist_fails():
    with pytest.raises(CharError, match="nosuch.spice: netlist not found"):
        netlist.read_netlist(CASES / "nosuch.spice", "edk_inv_1")


def test_cdl_devices_become_calls():
    found = inverter()
    assert found.ports == ("A", "Y", "VDD", "VSS")
    assert re.search(r"^XN0 Y A VSS VSS sg13_hv_nmos", found.text, re.M)
    assert not re.search(r"^M", found.text, re.M)


@pytest.mark.parametrize("case, message", [("garbled.spice", "cannot read the line"), ("unended.spice", "has no .ends")])
def test_garbled_netlist_fails(case, message):
    with pytest.raises(CharError, match=message):
        netlist.read_netlist(CASES / case, "edk_inv_1")


def test_empty_subcircuit_fails_unless_allowed():
    with pytest.raises(CharError, match="is empty"):
        netlist.read_netlist(CASES / "edk_tap_1.cdl", "edk_tap_1")
    found = netlist.read_netlist(CASES / "edk_tap_1.cdl", "edk_tap_1", empty=True)
    assert found.ports == ("VDD", "VSS")
    assert found.devices == 0


def test_devices_are_counted():
    assert inverter().devices == 2
    assert netlist.read_netlist(CASES / "edk_tap_1.spice", "edk_tap_1").devices == 0


def test_netlist_without_the_cell_fails():
    with pytest.raises(CharError, match="no .subckt edk_nand2_1"):
        netlist.read_netlist(CASES / "edk_inv_1.cdl", "edk_nand2_1")


def test_lef_area():
    assert netlist.lef_area(CASES / "edk_inv_1.lef", "edk_inv_1") == pytest.approx(1.44 * 7.14)


@pytest.mark.parametrize("case, message", [("nosuch.lef", "LEF not found"), ("nosize.lef", "no SIZE line")])
def test_missing_or_garbled_lef_fails(case, message):
    with pytest.raises(CharError, match=message):
        netlist.lef_area(CASES / case, "edk_inv_1")


def test_command_fails_on_missing_netlist(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    status = main(["--config", str(CASES / "edkeep.toml"), "--corner", "tt", "--out", str(tmp_path / "tt.lib")])
    assert status == 1
    assert "build/extracted/edk_inv_1.spice: netlist not found" in capsys.readouterr().err
    assert not (tmp_path / "tt.lib").exists()


def test_command_fails_on_missing_lef(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "build/extracted").mkdir(parents=True)
    (tmp_path / "build/extracted/edk_inv_1.spice").write_text((CASES / "edk_inv_1.cdl").read_text())
    status = main(["--config", str(CASES / "edkeep.toml"), "--corner", "tt", "--out", str(tmp_path / "tt.lib")])
    assert status == 1
    assert "build/lef/edk_inv_1.lef: LEF not found" in capsys.readouterr().err


def test_command_fails_on_unknown_cell(tmp_path, capsys):
    status = main(["--config", str(CASES / "edkeep.toml"), "--corner", "tt", "--cells", "edk_nand2_1",
                   "--out", str(tmp_path / "tt.lib")])
    assert status == 1
    assert "edk_nand2_1 is not in the characteriser's cell table" in capsys.readouterr().err


def test_command_fails_on_unknown_corner(tmp_path, capsys):
    status = main(["--config", str(CASES / "edkeep.toml"), "--corner", "ff", "--out", str(tmp_path / "ff.lib")])
    assert status == 1
    assert "no corner ff" in capsys.readouterr().err


# corners

def test_corners_and_names():
    found = corners.corners(corners.read_config(CASES / "edkeep.toml"))
    assert found["tt"].label == "tt_3p30V_25C"
    assert found["ss"].label == "ss_3p00V_125C"
    assert any(line.endswith("cornerRES.lib res_wcs") for line in found["ss"].models())
    assert any(line.endswith("cornerMOShv.lib mos_tt") for line in found["tt"].models())


def test_wrong_kit_fails():
    with pytest.raises(CharError, match="nokit"):
        corners.read_config(CASES / "nokit.toml")


# logic

def test_expressions():
    expression = logic.Expression("!(A & B) | C'")
    assert expression({"A": 1, "B": 1, "C": 1}) == 0
    assert expression({"A": 1, "B": 1, "C": 0}) == 1
    assert logic.Expression("A B")({"A": 1, "B": 0}) == 0
    assert logic.Expression("A ^ B")({"A": 1, "B": 0}) == 1


@pytest.mark.parametrize("text", ["A &", "(A | B", "A $ B"])
def test_garbled_expression_fails(text):
    with pytest.raises(CharError):
        logic.Expression(text)({"A": 0, "B": 0})


def test_celem_arcs_and_states():
    cell = CELLS["edk_celem_1"]
    arcs = {(arc.pin, arc.rising, arc.side, arc.output_rising) for arc in cell.sensitizations()}
    assert arcs == {("A", True, (("B", 1),), False), ("A", False, (("B", 0),), True),
                    ("B", True, (("A", 1),), False), ("B", False, (("A", 0),), True)}
    states = [when for when, _, _ in cell.leakage_states()]
    assert states == ["!A & !B", "!A & B & !Y", "!A & B & Y", "A & !B & !Y", "A & !B & Y", "A & B"]


def test_test_enable_celem_arcs_and_states():
    cell = CELLS["edk_celemt_1"]
    arcs = {(arc.pin, arc.rising, logic.condition(dict(arc.side)), arc.output_rising) for arc in cell.sensitizations()}
    assert arcs == {("A", True, "!B & TE", False), ("A", False, "!B & TE", True),
                    ("A", True, "B & TE", False), ("A", False, "B & TE", True),
                    ("A", True, "B & !TE", False), ("A", False, "!B & !TE", True),
                    ("B", True, "A & !TE", False), ("B", False, "!A & !TE", True),
                    ("TE", True, "!A & B", True), ("TE", True, "A & !B", False)}
    states = [when for when, _, _ in cell.leakage_states()]
    assert states == ["!A & !B & !TE", "!A & !B & TE", "!A & B & !TE & !Y", "!A & B & !TE & Y", "!A & B & TE",
                      "A & !B & !TE & !Y", "A & !B & !TE & Y", "A & !B & TE", "A & B & !TE", "A & B & TE"]


def test_quiet_edges():
    assert all(CELLS[name].quiet_edges() == [] for name in ("edk_inv_1", "edk_buf_4", "edk_tap_1"))
    edges = {(edge.pin, edge.rising, tuple(sorted(edge.start))) for edge in CELLS["edk_celem_1"].quiet_edges()}
    assert ("A", True, (("A", 0), ("B", 0), ("Y", 1))) in edges
    assert ("A", False, (("A", 1), ("B", 0), ("Y", 1))) in edges
    assert ("A", True, (("A", 0), ("B", 1), ("Y", 1))) not in edges
    assert len(edges) == 8
    falls = [edge for edge in CELLS["edk_celemt_1"].quiet_edges() if edge.pin == "TE" and not edge.rising]
    assert sorted(dict(edge.start)["Y"] for edge in falls) == [0, 0, 1, 1]
    assert all(dict(edge.start)["Y"] != dict(edge.start)["A"] for edge in falls)


@pytest.mark.parametrize("name, enabling", [("edk_and2_1", 1), ("edk_or2_1", 0)])
def test_two_input_gate_arcs(name, enabling):
    cell = CELLS[name]
    arcs = {(arc.pin, arc.rising, arc.side, arc.output_rising) for arc in cell.sensitizations()}
    assert arcs == {(pin, rising, ((other, enabling),), rising)
                    for pin, other in (("A", "B"), ("B", "A")) for rising in (True, False)}
    quiet = cell.quiet_edges()
    assert len(quiet) == 4
    assert all(dict(edge.start)["B" if edge.pin == "A" else "A"] == 1 - enabling for edge in quiet)


def test_sense_follows_the_when_condition():
    cell = CELLS["edk_celemt_1"]
    assert characterise.sense(cell, "Y", "TE", "!A & B") == "positive_unate"
    assert characterise.sense(cell, "Y", "TE", "A & !B") == "negative_unate"
    assert characterise.sense(cell, "Y", "TE") == "non_unate"
    assert characterise.sense(cell, "Y", "A", "!B & TE") == "negative_unate"
    with pytest.raises(CharError, match="no edge of TE moves Y when A & B"):
        characterise.sense(cell, "Y", "TE", "A & B")


def test_mux_arcs_and_senses():
    cell = CELLS["edk_mux2_1"]
    sides = {}
    for arc in cell.sensitizations():
        assert arc.output_rising == arc.rising or arc.pin == "S"
        sides.setdefault(arc.pin, set()).add(logic.condition(dict(arc.side)))
    assert sides == {"A0": {"!A1 & !S", "A1 & !S"}, "A1": {"!A0 & S", "A0 & S"}, "S": {"!A0 & A1", "A0 & !A1"}}
    assert [characterise.sense(cell, "X", pin) for pin in cell.inputs] == ["positive_unate", "positive_unate",
                                                                          "non_unate"]
    quiet = cell.quiet_edges()
    assert len(quiet) == 12
    assert all(dict(edge.start)["A0"] == dict(edge.start)["A1"] for edge in quiet if edge.pin == "S")
    assert all(dict(edge.start)["S"] == (edge.pin == "A0") for edge in quiet if edge.pin != "S")


def test_tap_has_no_arcs_and_one_state():
    cell = CELLS["edk_tap_1"]
    assert cell.signals == ()
    assert cell.sensitizations() == []
    assert cell.leakage_states() == [("", {}, {})]


# pickers

def test_worst_takes_the_larger_in_both_orders():
    low, high = [[1.0, 5.0]], [[2.0, 4.0]]
    assert characterise.worst([low, high]) == [[2.0, 5.0]]
    assert characterise.worst([high, low]) == [[2.0, 5.0]]


def test_worst_refuses_unequal_shapes():
    with pytest.raises(CharError):
        characterise.worst([[[1.0, 2.0]], [[1.0]]])


# ngspice runs

def fake_ngspice(tmp_path, monkeypatch, text, status):
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text(f"#!/bin/sh\ncat <<'END'\n{text}\nEND\nexit {status}\n")
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")


def test_ngspice_exit_status_fails(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "delay = 1e-10", 3)
    with pytest.raises(CharError, match="exited with 3"):
        spice.run("* deck\n.end\n", tmp_path / "run")


def test_failed_measure_in_output_fails(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "meas tran delay trig v(a) val=1 rise=1 targ v(y) val=1 fall=3 failed!", 0)
    with pytest.raises(CharError, match="failed"):
        spice.run("* deck\n.end\n", tmp_path / "run")


def test_real_failed_measure_fails(tmp_path):
    deck = "\n".join(["* failed measure", "va a 0 pwl(0 0 1n 0 1.1n 1)", "r1 a 0 1k", ".control", "tran 10p 2n",
                      "meas tran delay trig v(a) val=0.5 rise=1 targ v(a) val=0.5 rise=3", "quit", ".endc", ".end"])
    with pytest.raises(CharError, match="run.log"):
        spice.run(deck, tmp_path / "run")


def test_broken_deck_fails(tmp_path):
    with pytest.raises(CharError, match="run.log"):
        spice.run("* broken\nx1 a 0 nosuchcell\n.control\nop\n.endc\n.end\n", tmp_path / "run")


def test_missing_value_is_an_error():
    with pytest.raises(CharError, match="printed no slew_0_0"):
        spice.need({"delay_0_0": 1e-10}, ["delay_0_0", "slew_0_0"], "arc.log")


def test_printed_twice_is_an_error():
    with pytest.raises(CharError, match="twice"):
        spice.values("delay = 1\ndelay = 2\n", "arc.log")


def arc_values(final):
    found = {}
    for row, column in GRID.points():
        tag = f"{row}_{column}"
        found |= {f"delay_{tag}": 1e-10, f"slew_{tag}": 1e-10, f"supply_{tag}": -1e-14, f"standing_{tag}": 0.0,
                  f"gate_{tag}_a": 1e-14, f"final_{tag}": final}
    return found


def arc_job(tmp_path):
    cell = CELLS["edk_inv_1"]
    arc = next(arc for arc in cell.sensitizations() if arc.rising)
    return measure.ArcJob(cell, inverter(), TT, arc, GRID, str(tmp_path))


@pytest.mark.parametrize("final, ok", [(0.02 * 3.3 - 0.001, True), (0.02 * 3.3 + 0.001, False)])
def test_unsettled_output_fails(tmp_path, monkeypatch, final, ok):
    def fake(deck, folder, name):
        (Path(folder) / f"{name}.log").write_text("")
        return arc_values(final)

    monkeypatch.setattr(spice, "run", fake)
    if ok:
        assert measure.run_arc(arc_job(tmp_path))["delay"][0][0] == 1e-10
    else:
        with pytest.raises(CharError, match="not settled"):
            measure.run_arc(arc_job(tmp_path))


def charge_job(tmp_path, grid=GRID):
    cell = CELLS["edk_celemt_1"]
    edge = next(edge for edge in cell.quiet_edges()
                if edge.pin == "TE" and dict(edge.start)["B"] == 1 and dict(edge.start)["A"] == 0)
    schematic = netlist.read_netlist(Path(__file__).parents[1] / "cells/edk_celemt_1/edk_celemt_1.cdl", cell.name)
    return measure.ChargeJob(cell, schematic, TT, edge, grid, str(tmp_path))


@pytest.mark.parametrize("final, ok", [(3.3 * 0.98 + 0.001, True), (3.3 * 0.98 - 0.001, False)])
def test_quiet_edge_that_moves_the_output_fails(tmp_path, monkeypatch, final, ok):
    printed = {"gate_0_te": -1.65e-14, "supply_0": -1e-15, "standing_0": 0.0, "final_0_y": 3.3,
               "gate_1_te": -1.65e-14, "supply_1": -1e-15, "standing_1": 0.0, "final_1_y": final}
    monkeypatch.setattr(spice, "run", lambda deck, folder, name: printed)
    if ok:
        measured = measure.run_charge(charge_job(tmp_path))
        assert measured["capacitance"] == {"TE": pytest.approx(5e-15)}
        assert measured["energy"] == pytest.approx([3.3e-15, 3.3e-15])
    else:
        with pytest.raises(CharError, match="Y moved on a TE edge"):
            measure.run_charge(charge_job(tmp_path))


def test_quiet_edge_gives_the_missing_capacitance():
    cell = CELLS["edk_celemt_1"]
    tasks = characterise.jobs(cell, None, TT, GRID, "unused")
    charges = iter([4e-15, 5e-15, 4.5e-15, 4.2e-15] * 10)
    results = [{"delay": [[1e-10] * 2] * 2, "slew": [[1e-10] * 2] * 2, "energy": [[1e-14] * 2] * 2,
                "capacitance": {job.arc.pin: [[6e-15] * 2] * 2}} if kind == "arc"
               else {"capacitance": {job.edge.pin: next(charges)}, "energy": [1e-15, 2e-15]}
               if kind == "charge" else [] for kind, _, job in tasks]
    result = characterise.collect(cell, 51.408, tasks, results)
    falls = [found["capacitance"]["TE"] for (kind, _, job), found in zip(tasks, results)
             if kind == "charge" and job.edge.pin == "TE" and not job.edge.rising]
    assert result.capacitance["TE"] == {True: 6e-15, False: max(falls)}
    kept = [(task, found) for task, found in zip(tasks, results) if task[0] != "charge"]
    with pytest.raises(CharError, match="no run moves TE down"):
        characterise.collect(cell, 51.408, [task for task, _ in kept], [found for _, found in kept])


@pytest.mark.parametrize("order", [1, -1])
def test_capacitance_is_the_largest_of_the_runs_of_one_edge(order):
    cell = CELLS["edk_celemt_1"]
    tasks = characterise.jobs(cell, None, TT, GRID, "unused")
    rising_a = [index for index, (kind, _, job) in enumerate(tasks)
                if kind == "arc" and job.arc.pin == "A" and job.arc.rising]
    assert len(rising_a) >= 2
    picks = iter([6e-15, 7e-15][::order] + [6.5e-15] * len(rising_a))
    results = []
    for index, (kind, _, job) in enumerate(tasks):
        farads = next(picks) if index in rising_a else 5e-15
        if kind == "arc":
            results.append({"delay": [[1e-10] * 2] * 2, "slew": [[1e-10] * 2] * 2, "energy": [[1e-14] * 2] * 2,
                            "capacitance": {job.arc.pin: [[farads] * 2] * 2}})
        else:
            results.append({"capacitance": {job.edge.pin: 4e-15}, "energy": [1e-15, 2e-15]} if kind == "charge"
                           else [])
    result = characterise.collect(cell, 51.408, tasks, results)
    assert result.capacitance["A"] == {True: 7e-15, False: 5e-15}


def test_quiet_edge_simulated_on_the_schematic(tmp_path):
    # TE reaches three gates: 0.5 and 1.0 um in the inverter, 1.0 um in the stack, all 0.45 um long
    farads = measure.run_charge(charge_job(tmp_path))["capacitance"]["TE"]
    estimate = COX_F_PER_UM2 * (0.5 + 1.0 + 1.0) * 0.45
    assert estimate / 1.5 < farads < estimate * 1.5


@pytest.mark.parametrize("level, ok", [(3.3 - 0.32, True), (3.3 - 0.34, False)])
def test_lost_leakage_state_fails(tmp_path, monkeypatch, level, ok):
    cell = CELLS["edk_inv_1"]
    found = {"power_0": 1e-12, "level_0_y": level, "power_1": 1e-12, "level_1_y": 0.0}
    monkeypatch.setattr(spice, "run", lambda deck, folder, name: found)
    job = measure.LeakageJob(cell, inverter(), TT, str(tmp_path))
    if ok:
        assert measure.run_leakage(job) == [("!A", 1e-12), ("A", 1e-12)]
    else:
        with pytest.raises(CharError, match="lost Y"):
            measure.run_leakage(job)


def tap_job(tmp_path):
    return measure.LeakageJob(CELLS["edk_tap_1"], netlist.read_netlist(CASES / "edk_tap_1.spice", "edk_tap_1"), TT,
                              str(tmp_path))


def test_zero_leakage_only_without_devices(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "run", lambda deck, folder, name: {"power_0": 0.0})
    assert measure.run_leakage(tap_job(tmp_path)) == [("", 0.0)]
    found = {"power_0": 0.0, "level_0_y": 3.3, "power_1": 1e-12, "level_1_y": 0.0}
    monkeypatch.setattr(spice, "run", lambda deck, folder, name: found)
    with pytest.raises(CharError, match="state !A gives a leakage of 0 W"):
        measure.run_leakage(measure.LeakageJob(CELLS["edk_inv_1"], inverter(), TT, str(tmp_path)))


@pytest.mark.parametrize("power", [-1e-15, float("nan")])
def test_negative_or_unread_tap_leakage_fails(tmp_path, monkeypatch, power):
    monkeypatch.setattr(spice, "run", lambda deck, folder, name: {"power_0": power})
    with pytest.raises(CharError, match="state of the cell gives a leakage"):
        measure.run_leakage(tap_job(tmp_path))


def test_tap_leakage_simulated(tmp_path):
    assert measure.run_leakage(tap_job(tmp_path)) == [("", 0.0)]


# Liberty

def sample_result():
    cell = CELLS["edk_celem_1"]
    tables = {"delay": [[0.1e-9, 0.2e-9], [0.3e-9, 0.4e-9]], "slew": [[0.05e-9, 0.1e-9], [0.15e-9, 0.2e-9]],
              "energy": [[1e-14, 2e-14], [3e-14, 4e-14]]}
    timing = [characterise.Timing("Y", "A", "B", {False: tables}), characterise.Timing("Y", "A", "!B", {True: tables})]
    capacitance = {"A": {True: 6e-15, False: 5.9e-15}, "B": {True: 6.1e-15, False: 6e-15}}
    leakage = [(when, 1e-12 * (at + 1)) for at, (when, _, _) in enumerate(cell.leakage_states())]
    return characterise.CellResult(cell, 34.272, timing, capacitance, leakage)


def test_liberty_parses_back_and_is_deterministic():
    texts = [liberty.dump(characterise.library("edkeep_tt_3p30V_25C", TT, [sample_result()], GRID)) for _ in range(2)]
    assert texts[0] == texts[1]
    top = liberty.parse(texts[0])
    assert top.name == "edkeep_tt_3p30V_25C"
    assert top.get("slew_lower_threshold_pct_rise") == "20"
    assert top.get("nom_voltage") == "3.3"
    cell = top.first("cell", "edk_celem_1")
    assert cell.get("area") == "34.272"
    assert [group.get("when") for group in cell.all("leakage_power")][1] == "!A & B & !Y"
    assert float(cell.get("cell_leakage_power")) == pytest.approx(3.5e-3)
    output = cell.first("pin", "Y")
    falls = output.all("timing")[0]
    assert falls.get("when") == "B"
    assert falls.first("cell_rise") is None
    assert liberty.values(falls.first("cell_fall")) == [[0.1, 0.2], [0.3, 0.4]]
    power = output.all("internal_power")[1]
    assert liberty.values(power.first("rise_power")) == [[0.01, 0.02], [0.03, 0.04]]
    assert top.first("power_lut_template").get("variable_1") == "input_transition_time"
    assert top.first("lu_table_template").get("variable_1") == "input_net_transition"
    assert float(cell.first("pin", "A").get("rise_capacitance")) == pytest.approx(0.006)


def test_tap_liberty_has_supplies_only():
    result = characterise.CellResult(CELLS["edk_tap_1"], 3.4272, [], {}, [("", 0.0)])
    cell = liberty.parse(liberty.dump(characterise.library("edkeep_tt_3p30V_25C", TT, [result], GRID))) \
        .first("cell", "edk_tap_1")
    assert cell.get("area") == "3.4272"
    assert cell.get("cell_leakage_power") == "0"
    assert cell.all("leakage_power") == [] and cell.all("pin") == []
    assert [pin.name for pin in cell.all("pg_pin")] == ["VDD", "VSS"]


@pytest.mark.parametrize("text", ["library (x) {\n  cell (a) {\n    area : 1;\n", "library (x) { area 1; }", "cell (a) { }"])
def test_garbled_liberty_fails(text):
    with pytest.raises(CharError):
        liberty.parse(text, "garbled.lib")


# against hand-built figures

HAND_DECK = """* inverter by hand, A rising at {slew} s 20-80, load {load} F
.lib {models}/cornerMOShv.lib mos_tt
.temp 25
.subckt inv A Y VDD VSS
XN0 Y A VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
XP0 Y A VDD VDD sg13_hv_pmos w=2.0u l=0.45u ng=1 m=1
.ends
vdd vdd 0 3.3
va a 0 pwl(0 0 1n 0 {end} 3.3)
x1 a y vdd 0 inv
cl y 0 {load}
.control
tran 1p 8n
meas tran fall trig v(a) val=1.65 rise=1 targ v(y) val=1.65 fall=1
quit
.endc
.end
"""


def test_inverter_against_hand_deck(tmp_path):
    cell = CELLS["edk_inv_1"]
    (result,) = characterise.characterise([cell], [TT], {cell.name: inverter()}, {cell.name: 10.0},
                                          tmp_path / "char", grid=GRID, workers=2, estimates={})[TT.name]
    (timing,) = result.timing
    row, column = 1, 0
    slew, load = GRID.slews[row], GRID.loads[column]
    deck = HAND_DECK.format(slew=slew, load=load, models=MODELS, end=1e-9 + slew / 0.6)
    (fall,) = spice.need(spice.run(deck, tmp_path / "hand"), ["fall"], "hand deck")
    assert timing.tables[False]["delay"][row][column] == pytest.approx(fall, rel=0.03)
    assert timing.tables[True]["delay"][row][column] != pytest.approx(fall, rel=0.1)

    gate_area = (1.0 + 2.0) * 0.45
    estimate = COX_F_PER_UM2 * gate_area
    for farads in result.capacitance["A"].values():
        assert estimate / 1.5 < farads < estimate * 1.5
    assert all(power > 0 for _, power in result.leakage)


@pytest.mark.parametrize("log, ok", [
    ("Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
     "Note: Starting true gmin stepping\nNote: True gmin stepping completed\nfinal = 1\n", True),
    ("Warning: Dynamic gmin stepping failed\nWarning: True gmin stepping failed\n"
     "Note: Starting source stepping\nNote: Source stepping completed\n", True),
    ("Warning: Dynamic gmin stepping failed\nWarning: True gmin stepping failed\nfinal = 1\n", False),
    ("Warning: Dynamic gmin stepping failed\nNote: True gmin stepping completed\nError: no convergence\n", False),
])
def test_gmin_fallback_must_complete(log, ok):
    if ok:
        spice.check(log, "run.log")
    else:
        with pytest.raises(CharError):
            spice.check(log, "run.log")


def test_held_states_are_entered_from_a_setting_neighbour():
    def entries(name):
        return {(arc.pin, arc.rising, logic.condition(dict(arc.side))): arc.entry for arc in CELLS[name].sensitizations()}

    assert entries("edk_celem_1") == {("A", True, "B"): ("B", 0), ("A", False, "!B"): ("B", 1),
                                      ("B", True, "A"): ("A", 0), ("B", False, "!A"): ("A", 1)}
    found = entries("edk_celemt_1")
    assert found[("A", True, "B & !TE")] == ("B", 0)
    assert found[("TE", True, "!A & B")] == ("A", 1)
    assert found[("TE", True, "A & !B")] == ("A", 0)
    assert all(found[key] == () for key in found if key[2].endswith("& TE") and key[0] == "A")
    assert all(arc.entry == () for arc in CELLS["edk_inv_1"].sensitizations())


def test_entered_state_deck():
    cell = CELLS["edk_celemt_1"]
    arc = next(arc for arc in cell.sensitizations() if arc.pin == "A" and dict(arc.side) == {"B": 1, "TE": 0})
    schematic = netlist.read_netlist(Path(__file__).parents[1] / "cells/edk_celemt_1/edk_celemt_1.cdl", cell.name)
    deck = measure.arc_deck(measure.ArcJob(cell, schematic, TT, arc, GRID, "unused"))
    assert "vb b 0 pwl(0 0 5e-11 0 1.5e-10 3.3)" in deck
    assert "vte te 0 0" in deck
    assert "alter @va[pwl] = [ 0 0 2.15e-09 0 2.31667e-09 3.3 ]" in deck
    assert "targ v(y) val=1.65 td=2.1e-09 fall=1" in deck
    assert "integ i(vvdd) from=2.15e-09" in deck
    plain = measure.arc_deck(arc_job("unused"))
    assert "td=" not in plain and "integ i(vvdd) from=5e-11" in plain and "integ i(va) from=0 " in plain


CELEM_DECK = """* edk_celem_1 by hand, B rises into a held 1, then A rises at {slew} s 20-80, load {load} F
.lib {models}/cornerMOShv.lib mos_tt
.temp 25
{subcircuit}
vdd vdd 0 3.3
va a 0 pwl(0 0 {begin} 0 {end} 3.3)
vb b 0 pwl(0 0 50p 0 150p 3.3)
x1 a b y vdd 0 edk_celem_1
cl y 0 {load}
.ic v(y)=3.3
.control
tran 1p 8n
meas tran fall trig v(a) val=1.65 rise=1 targ v(y) val=1.65 fall=1
quit
.endc
.end
"""


def test_held_celem_against_hand_deck(tmp_path):
    cell = CELLS["edk_celem_1"]
    schematic = netlist.read_netlist(Path(__file__).parents[1] / "cells/edk_celem_1/edk_celem_1.cdl", cell.name)
    arc = next(arc for arc in cell.sensitizations() if arc.pin == "A" and arc.rising)
    tables = measure.run_arc(measure.ArcJob(cell, schematic, TT, arc, GRID, str(tmp_path / "arc")))
    row, column = 1, 1
    slew, load = GRID.slews[row], GRID.loads[column]
    begin = 2.15e-9
    deck = CELEM_DECK.format(slew=slew, load=load, models=MODELS, subcircuit=schematic.text.rstrip(), begin=begin,
                             end=begin + slew / 0.6)
    (fall,) = spice.need(spice.run(deck, tmp_path / "hand"), ["fall"], "hand deck")
    assert tables["delay"][row][column] == pytest.approx(fall, rel=0.02)


HAND_QUIET = """* edk_celem_1 by hand: A {edge} with B = 0 while Y holds 1, energy from VDD
.lib {models}/cornerMOShv.lib mos_tt
.temp 25
{netlist}
vdd vdd 0 3.3
va a 0 pwl(0 {before} 0.2n {before} {end} {after})
x1 a 0 y vdd 0 edk_celem_1
cy y 0 1f
.ic v(y)=3.3
.control
tran 1p 3n
meas tran charge integ i(vdd) from=0.2n to=2.9n
meas tran standing find i(vdd) at=2.9n
meas tran held find v(y) at=2.9n
quit
.endc
.end
"""


def test_input_energy_against_a_hand_deck(tmp_path):
    # A falling recharges the node between the pull-up devices from VDD, and A rising hands the gate charge
    # of the pull-up device back to VDD, so the two edges have opposite signs
    cell = CELLS["edk_celem_1"]
    schematic = netlist.read_netlist(Path(__file__).parents[1] / "cells/edk_celem_1/edk_celem_1.cdl", cell.name)
    grid = measure.Grid((0.1e-9,), (1e-15,))
    ours, hand = {}, {}
    for rising in (True, False):
        edge = next(edge for edge in cell.quiet_edges() if edge.pin == "A" and edge.rising == rising
                    and dict(edge.start)["B"] == 0)
        job = measure.ChargeJob(cell, schematic, TT, edge, grid, str(tmp_path / f"ours{rising}"))
        (ours[rising],) = measure.run_charge(job)["energy"]
        before, after = (0, 3.3) if rising else (3.3, 0)
        deck = HAND_QUIET.format(edge="rising" if rising else "falling", models=MODELS, netlist=schematic.text,
                                 before=before, after=after, end=0.2e-9 + 0.1e-9 / 0.6)
        charge, standing, held = spice.need(spice.run(deck, tmp_path / f"hand{rising}"),
                                            ["charge", "standing", "held"], "hand deck")
        assert held > 3.2
        hand[rising] = -3.3 * (charge - standing * 2.7e-9)
    assert ours[False] == pytest.approx(hand[False], rel=0.1)
    assert abs(ours[True] - hand[True]) < 0.1 * hand[False]
    assert ours[False] > 0 > ours[True]


def test_input_energy_is_written_on_the_input_pin():
    result = sample_result()
    result.input_power = {"A": {"!B & Y": {True: [-4e-14, -3e-14], False: [4.3e-14, 4.1e-14]}}}
    top = liberty.parse(liberty.dump(characterise.library("edkeep_tt_3p30V_25C", TT, [result], GRID)))
    template = top.first("power_lut_template", characterise.INPUT_ENERGY_TEMPLATE)
    assert template.get("variable_1") == "input_transition_time"
    (power,) = top.first("cell", "edk_celem_1").first("pin", "A").all("internal_power")
    assert power.get("when") == "!B & Y"
    assert liberty.values(power.first("rise_power")) == [[-0.04, -0.03]]
    assert liberty.values(power.first("fall_power")) == [[0.043, 0.041]]
    assert top.first("cell", "edk_celem_1").first("pin", "B").all("internal_power") == []


# one plan of jobs

def scheduled(estimates, after=None):
    """Folders of the tasks in the order they ran; after maps a task's folder to the (folder, seconds) it adds."""
    ran = []
    cell = CELLS["edk_inv_1"]

    def task(name, seconds):
        return characterise.Task(TT, cell, "leakage", ran.append, measure.LeakageJob(cell, None, TT, name), seconds)

    def follow(done, results):
        return [task(*added) for added in (after or {}).get(done.job.folder, [])]

    characterise.schedule([task(name, seconds) for name, seconds in estimates], follow, workers=1)
    return [job.folder for job in ran]


@pytest.mark.parametrize("order", [1, -1])
def test_longest_estimate_runs_first(order):
    assert scheduled([("short", 1.0), ("long", 9.0), ("middle", 4.0)][::order]) == ["long", "middle", "short"]


@pytest.mark.parametrize("order", [1, -1])
def test_follow_up_task_goes_ahead_of_shorter_waiting_ones(order):
    ran = scheduled([("search", 9.0), ("quiet", 1.0), ("leakage", 2.0)][::order], {"search": [("table", 5.0)]})
    assert ran == ["search", "table", "leakage", "quiet"]


def test_estimates_by_cell_and_kind(tmp_path):
    path = tmp_path / "estimates.csv"
    path.write_text("# written by hand for the test\ncell,kind,seconds\nedk_inv_1,table,2.5\nedk_biser,table,40\n")
    estimates = characterise.read_estimates(path)
    cell = CELLS["edk_inv_1"]
    arc = characterise.Task(TT, cell, "arc", None, None)
    assert characterise.estimate(arc, estimates) == 2.5
    # a cell that the profile has not seen ranks with the longest job of its kind
    other = characterise.Task(TT, CELLS["edk_buf_4"], "arc", None, None)
    assert characterise.estimate(other, estimates) == 40.0
    assert characterise.estimate(characterise.Task(TT, cell, "leakage", None, None), estimates) == 0.0


@pytest.mark.parametrize("text, message", [("", "no header"), ("cell,kind,seconds\nedk_inv_1,table,fast\n", "not a row"),
                                           ("cell,kind,seconds\nedk_inv_1,table\n", "not a row")])
def test_garbled_or_missing_estimates_fail(tmp_path, text, message):
    path = tmp_path / "estimates.csv"
    path.write_text(text)
    with pytest.raises(CharError, match=message):
        characterise.read_estimates(path)
    with pytest.raises(CharError, match="no estimates"):
        characterise.read_estimates(tmp_path / "absent.csv")


def test_committed_estimates_read():
    estimates = characterise.read_estimates()
    assert estimates[("edk_biser", "table")] > estimates[("edk_inv_1", "table")]


def test_operating_point_of_the_first_transient():
    log = ("Initial Transient Solution\n--------------------------\n\nNode                Voltage\n"
           "----                -------\nvdd                    3.3\nxdut.o1               3.29\n"
           "vvdd#branch    -1.3e-13\n\nNo. of Data Rows : 10\nInitial Transient Solution\n\nNode Voltage\n"
           "xdut.o1 0.1\n\n")
    assert spice.initial_solution(log) == (("vdd", 3.3), ("xdut.o1", 3.29))
    assert spice.initial_solution("no transient\n") == ()
    with pytest.raises(CharError, match="unparsed line of the operating point"):
        spice.initial_solution("Initial Transient Solution\nxdut.o1 high\n")


def test_table_starts_from_the_search_operating_point(tmp_path):
    cell = CELLS["edk_inv_1"]
    arc = next(arc for arc in cell.sensitizations() if arc.rising)
    job = measure.ArcJob(cell, inverter(), TT, arc, GRID, str(tmp_path), (("y", 3.3),))
    assert ".nodeset v(y)=3.3" in measure.arc_deck(job)
    tables = measure.run_arc(job)
    assert dict(tables["operating_point"]) == {"y": pytest.approx(3.3, abs=1e-3)}
