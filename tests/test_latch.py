import dataclasses
import itertools
import os
from pathlib import Path

import pytest

from edkeep.char import characterise, latch, liberty, measure, netlist, spice
from edkeep.char.cells import CELLS
from edkeep.char.corners import Corner
from edkeep.char.errors import CharError

TT = Corner("tt", "tt", 3.3, 25)
ROOT = Path(__file__).resolve().parent.parent
MODELS = Path(os.environ.get("PDK_ROOT", "PDK_ROOT-is-unset"), "ihp-sg13g2/libs.tech/ngspice/models")


# bisection

@pytest.mark.parametrize("flip", [0.137, -0.61, 1.333])
def test_flip_point_found_within_one_step(flip):
    failing, passing = -1.0, 1.6
    step = (passing - failing) / 2 ** latch.STEPS
    found = latch.bisect(lambda value: value >= flip, failing, passing)
    assert flip <= found <= flip + step


def test_falling_bracket_is_searched_the_other_way():
    found = latch.bisect(lambda value: value <= 0.3, 1.0, 0.0)
    assert 0.3 - 1.0 / 2 ** latch.STEPS <= found <= 0.3


def test_fixed_count_of_runs():
    tried = []
    latch.bisect(lambda value: tried.append(value) or value > 0.5, 0.0, 1.0)
    assert len(tried) == 2 + latch.STEPS


@pytest.mark.parametrize("flip, message", [(-2.0, "passes at -1"), (2.0, "fails at 1.6")])
def test_bracket_without_the_flip_point_fails(flip, message):
    with pytest.raises(CharError, match=message):
        latch.bisect(lambda value: value >= flip, -1.0, 1.6)


def test_failed_run_inside_the_search_fails_it():
    def passes(value):
        if 0.2 < value < 0.9:
            raise CharError("ngspice exited with 1")
        return value > 0.5

    with pytest.raises(CharError, match="ngspice exited"):
        latch.bisect(passes, 0.0, 1.0)


def test_failed_run_names_the_search(monkeypatch, tmp_path):
    def broken(self, lines, names, what):
        raise CharError(f"bisection.log, {what}: ngspice says 'Error: measure final'")

    monkeypatch.setattr(spice.Session, "step", broken)
    schematic = netlist.read_netlist(ROOT / "cells" / "edk_dlat_1" / "edk_dlat_1.cdl", "edk_dlat_1")
    job = latch.ConstraintJob(CELLS["edk_dlat_1"], schematic, TT, "setup", ("D", "G"), 1, str(tmp_path))
    with pytest.raises(CharError, match="edk_dlat_1 setup of D rise against G, corner tt: bisection.log, trial 0 at"):
        latch.run_constraint(job)


# stimulus

@pytest.mark.parametrize("width", [0.0, 0.1e-9, 0.25e-9, 1.0e-9])
def test_pulse_is_as_wide_as_asked_at_half_swing(width):
    ramp, vdd = 0.5e-9, 3.3
    points = latch.pulse(1e-9, width, vdd, ramp)
    crossings = []
    for (t1, v1), (t2, v2) in zip(points, points[1:]):
        if (v1 - vdd / 2) * (v2 - vdd / 2) < 0 or (v2 == vdd / 2 and v1 != v2):
            crossings.append(t1 + (vdd / 2 - v1) * (t2 - t1) / (v2 - v1))
    if width == 0:
        assert max(volts for _, volts in points) == pytest.approx(vdd / 2)
    else:
        assert crossings[1] - crossings[0] == pytest.approx(width)


def test_edge_is_centred_on_its_time():
    (_, low), (start, _), (end, high) = latch.edge(0, 2e-9, 0, 3.3, 0.3e-9)
    assert (start + end) / 2 == pytest.approx(2e-9)
    assert (low, high) == (0, 3.3)


# cell description

def test_one_port_latch_arcs():
    cell = CELLS["edk_dlat_1"]
    arcs = cell.sensitizations()
    assert {(arc.pin, arc.rising, arc.output_rising) for arc in arcs} == {
        ("G", True, True), ("G", True, False), ("D", True, False), ("D", False, True)}
    opening = next(arc for arc in arcs if arc.pin == "G" and arc.output_rising)
    assert dict(opening.start) == {"D": 0, "G": 0, "QN": 0}


def test_two_port_latch_keeps_the_other_enable_off():
    cell = CELLS["edk_dlat2_1"]
    for arc in cell.sensitizations():
        start = dict(arc.start)
        assert not (start["G1"] and start["G2"])
    assert cell.legal() == "!(G1 & G2)"
    states = cell.leakage_states()
    assert len(states) == 16
    assert all(not (levels["G1"] and levels["G2"]) for _, levels, _ in states)


def test_held_state_pins_the_storage_node():
    cell = CELLS["edk_dlat2_1"]
    held = cell.initial({"D1": 0, "G1": 0, "D2": 1, "G2": 0}, 1, 3.3, "_4")
    assert held == [".ic v(xdut_4.m)=0", ".ic v(q_4)=3.3"]
    assert cell.initial({"D1": 0, "G1": 1, "D2": 1, "G2": 0}, 0, 3.3) == []


# liberty

def latch_result(name):
    cell = CELLS[name]
    tables = {"delay": [[0.3e-9]], "slew": [[0.1e-9]], "energy": [[1e-14]]}
    timing = [characterise.Timing(cell.output, pin, None, {True: tables, False: tables}) for pin in cell.inputs]
    capacitance = {pin: {True: 5e-15, False: 6e-15} for pin in cell.inputs}
    leakage = [(when, 1e-12) for when, _, _ in cell.leakage_states()]
    constraints = {}
    for pair in cell.pairs:
        constraints[("setup", pair)] = {True: 0.2e-9, False: 0.125e-9}
        constraints[("hold", pair)] = {True: -0.1e-9, False: -0.175e-9}
        constraints[("pulse", pair)] = {True: 0.1e-9, False: 0.175e-9}
    return characterise.CellResult(cell, 20.0, timing, capacitance, leakage, constraints)


def written(name):
    grid = characterise.GRID
    text = liberty.dump(characterise.library("edkeep_tt_3p30V_25C", TT, [latch_result(name)], grid))
    return liberty.parse(text).first("cell", name)


def test_one_port_latch_is_a_latch_group():
    cell = written("edk_dlat_1")
    group = cell.first("latch")
    assert group.get("enable") == "G" and group.get("data_in") == "D"
    assert cell.first("pin", "QN").get("function") == "IQN"
    gate = cell.first("pin", "G")
    assert gate.get("clock") == "true"
    assert float(gate.get("min_pulse_width_high")) == pytest.approx(0.175)
    checks = {timing.get("timing_type"): timing for timing in cell.first("pin", "D").all("timing")}
    assert liberty.values(checks["setup_falling"].first("rise_constraint")) == [[0.2]]
    assert liberty.values(checks["hold_falling"].first("fall_constraint")) == [[-0.175]]
    kinds = {timing.get("related_pin"): timing.get("timing_type") for timing in cell.first("pin", "QN").all("timing")}
    assert kinds == {"D": "combinational", "G": "rising_edge"}


def test_two_port_latch_is_a_statetable():
    cell = written("edk_dlat2_1")
    assert cell.first("latch") is None
    table = cell.first("statetable")
    assert table.name == "D1 G1 D2 G2, IQ"
    rows = table.get("table").split(", ")
    assert "L H - L : - : L" in rows and "- L H H : - : H" in rows and "- L - L : - : N" in rows
    assert not any(row.split(":")[0].split()[1::2] == ["H", "H"] for row in rows)
    assert cell.first("pin", "Q").get("state_function") == "IQ"


# pulse width against a second simulation

HAND_PULSE = """* edk_dlat_1 by hand: write 0 with a long pulse, then a pulse of {width} s at half swing writes 1
.lib {models}/cornerMOShv.lib mos_tt
.temp 25
{netlist}
vdd vdd 0 3.3
vd d 0 pwl(0 0 3n 0 3.05n 3.3)
vg g 0 pwl(0 0 0.5n 0 0.55n 3.3 1.5n 3.3 1.55n 0)
vp p 0 pulse(0 3.3 5n {edge} {edge} {flat} 100n)
x1 d gate qn vdd 0 edk_dlat_1
bgate gate 0 v=max(v(g), v(p))
.control
tran 2p 9n
meas tran written find v(qn) at=8.9n
quit
.endc
.end
"""


def test_pulse_width_against_a_hand_deck(tmp_path):
    cell = CELLS["edk_dlat_1"]
    schematic = netlist.read_netlist(ROOT / "cells" / "edk_dlat_1" / "edk_dlat_1.cdl", "edk_dlat_1")
    job = latch.ConstraintJob(cell, schematic, TT, "pulse", ("D", "G"), 1, str(tmp_path / "search"))
    width = latch.run_constraint(job)
    assert 0 < width < latch.PULSE_BRACKET[1]

    edge = measure.ramp(latch.CONSTRAINT_SLEW)
    written = {}
    for share in (1.0, 0.5):
        deck = HAND_PULSE.format(models=MODELS, netlist=schematic.text, width=width * share, edge=edge,
                                 flat=width * share - edge)
        (written[share],) = spice.need(spice.run(deck, tmp_path / f"hand{share}"), ["written"], "hand deck")
    assert written[1.0] < 0.33
    assert written[0.5] > 3.3 - 0.33


# judging a constraint trial

VDD = 3.3
BAND = latch.STORED_SHARE * VDD
SMALL = 1e-6


def trial_job(tmp_path, kind):
    cell = CELLS["edk_dlat_1"]
    schematic = netlist.read_netlist(ROOT / "cells" / "edk_dlat_1" / "edk_dlat_1.cdl", "edk_dlat_1")
    return latch.ConstraintJob(cell, schematic, TT, kind, ("D", "G"), 1, str(tmp_path))


def judged(monkeypatch, job, final, lowest=0.0, highest=VDD):
    trial = latch.constraint_trial(job, 0.1e-9)
    return latch.judge(job, trial, {"final0": final, "lowest0": lowest, "highest0": highest}, "trial 0")


@pytest.mark.parametrize("kind", ["setup", "hold"])
def test_trial_final_level_either_side_of_each_band_edge(tmp_path, monkeypatch, kind):
    job = trial_job(tmp_path, kind)
    (wanted,) = latch.constraint_trial(job, 0.1e-9).wanted
    kept, other = VDD * wanted, VDD * (1 - wanted)
    quiet = {"lowest": VDD, "highest": 0.0} if wanted else {"lowest": 0.0, "highest": 0.0}
    toward = 1 if wanted == 0 else -1
    for final in (kept + toward * (BAND - SMALL), kept - toward * (BAND - SMALL)):
        assert judged(monkeypatch, job, final, **quiet)
    for final in (other - toward * (BAND - SMALL), other + toward * (BAND - SMALL)):
        assert not judged(monkeypatch, job, final, **quiet)
    for final in (kept + toward * (BAND + SMALL), kept - toward * (BAND + SMALL),
                  other - toward * (BAND + SMALL), other + toward * (BAND + SMALL)):
        with pytest.raises(CharError, match="neither level"):
            judged(monkeypatch, job, final, **quiet)


@pytest.mark.parametrize("wanted", [0, 1])
def test_hold_glitch_either_side_of_half_swing(tmp_path, monkeypatch, wanted):
    job = trial_job(tmp_path, "hold")
    monkeypatch.setattr(latch.Latch, "stored", lambda self, data: wanted)
    final = VDD * wanted
    if wanted:
        assert judged(monkeypatch, job, final, lowest=VDD / 2 + SMALL, highest=VDD)
        assert not judged(monkeypatch, job, final, lowest=VDD / 2 - SMALL, highest=VDD)
    else:
        assert judged(monkeypatch, job, final, lowest=0.0, highest=VDD / 2 - SMALL)
        assert not judged(monkeypatch, job, final, lowest=0.0, highest=VDD / 2 + SMALL)
    # a setup trial ignores the glitch
    setup = trial_job(tmp_path, "setup")
    monkeypatch.setattr(latch.Latch, "stored", lambda self, data: wanted)
    assert judged(monkeypatch, setup, final, lowest=VDD / 2 - SMALL if wanted else 0.0,
                  highest=VDD / 2 + SMALL if not wanted else VDD)


@pytest.mark.parametrize("rise, fall", [(0.1e-9, 0.175e-9), (0.175e-9, 0.1e-9)])
def test_pulse_width_takes_the_larger_of_both_levels(rise, fall):
    result = latch_result("edk_dlat_1")
    result.constraints[("pulse", ("D", "G"))] = {True: rise, False: fall}
    text = liberty.dump(characterise.library("edkeep_tt_3p30V_25C", TT, [result], characterise.GRID))
    gate = liberty.parse(text).first("cell", "edk_dlat_1").first("pin", "G")
    assert float(gate.get("min_pulse_width_high")) == pytest.approx(0.175)


@pytest.mark.parametrize("rise, fall", [(5e-15, 6e-15), (6e-15, 5e-15)])
def test_input_capacitance_takes_the_larger_edge(rise, fall):
    result = latch_result("edk_dlat_1")
    result.capacitance["D"] = {True: rise, False: fall}
    text = liberty.dump(characterise.library("edkeep_tt_3p30V_25C", TT, [result], characterise.GRID))
    pin = liberty.parse(text).first("cell", "edk_dlat_1").first("pin", "D")
    assert float(pin.get("capacitance")) == pytest.approx(0.006)
    assert float(pin.get("rise_capacitance")) == pytest.approx(rise * 1e12)
    assert float(pin.get("fall_capacitance")) == pytest.approx(fall * 1e12)


# one process per search

def separate_runs(job, parts, folder):
    """The same bisection with every trial a batch run of its own."""
    count = itertools.count()
    tried = []

    def passes(value):
        trial = parts(job, value)
        found = spice.run(latch.deck(job, trial, trial.analysis), folder / f"{next(count):02d}", "trial")
        tried.append(value)
        return latch.judge(job, trial, found, "separate run")

    return latch.bisect(passes, *job.bracket()), tried


def dlat_job(tmp_path, kind="setup", schematic=None):
    schematic = schematic or netlist.read_netlist(ROOT / "cells" / "edk_dlat_1" / "edk_dlat_1.cdl", "edk_dlat_1")
    return latch.ConstraintJob(CELLS["edk_dlat_1"], schematic, TT, kind, ("D", "G"), 1, str(tmp_path / "session"))


def test_one_process_search_gives_the_bracket_of_separate_runs(tmp_path):
    job = dlat_job(tmp_path)
    found = latch.run_constraint(job)
    separate, tried = separate_runs(job, latch.constraint_trial, tmp_path / "separate")
    assert found == separate
    assert len(tried) == 2 + latch.STEPS
    log = (tmp_path / "session" / "bisection.log").read_text()
    assert log.count("meas tran final0") == 2 + latch.STEPS
    wall, cpu, trials = (tmp_path / "session" / "bisection.time").read_text().split()
    assert int(trials) == 2 + latch.STEPS


def test_missing_measure_fails_the_search_and_names_the_trial(tmp_path):
    def broken(job, value):
        trial = latch.constraint_trial(job, value)
        if value == job.bracket()[1]:
            trial.analysis[1] = trial.analysis[1].replace("final0", "other0")
        return trial

    with pytest.raises(CharError, match=r"corner tt: .*bisection.log, trial 1 at .* printed no final0"):
        latch.bisection(dlat_job(tmp_path), broken)


def test_unknown_model_fails_the_search(tmp_path):
    schematic = netlist.read_netlist(ROOT / "cells" / "edk_dlat_1" / "edk_dlat_1.cdl", "edk_dlat_1")
    broken = dataclasses.replace(schematic, text=schematic.text.replace("sg13_hv_nmos", "nokit_nmos"))
    with pytest.raises(CharError, match="loading the deck"):
        latch.run_constraint(dlat_job(tmp_path, schematic=broken))
