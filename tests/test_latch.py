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
    with pytest.raises(CharError, match="edk_dlat_1 setup of D rise against G at an enable slew of 0.05 ns, corner tt: "
                                        "bisection.log, trial 0, data slew 0.05 ns, at"):
        latch.run_constraint(job)


# lattice search

@pytest.mark.parametrize("flip", [137.2e-12, -0.61e-9, 1.3331e-9, 0.5e-12])
@pytest.mark.parametrize("seed", [0.0, 137e-12, -1.9e-9, 1.9e-9, 2.5e-9])
def test_lattice_search_finds_the_first_passing_point_from_any_seed(flip, seed):
    found = latch.lattice_search(lambda value: value >= flip, seed)
    assert found >= flip and found - latch.LATTICE < flip
    assert found == pytest.approx(round(found / latch.LATTICE) * latch.LATTICE, abs=1e-18)


@pytest.mark.parametrize("seed", [41e-12, 40.4e-12])
def test_exact_seed_costs_two_trials(seed):
    tried = []
    found = latch.lattice_search(lambda value: tried.append(value) or value >= 40.5e-12, seed)
    assert found == pytest.approx(41e-12)
    assert len(tried) == 2


@pytest.mark.parametrize("error", [-300, -7, 7, 300])
def test_seed_off_either_side_walks_and_halves(error):
    tried = []
    flip = 100.5e-12
    found = latch.lattice_search(lambda value: tried.append(value) or value >= flip, flip + error * 1e-12)
    assert found == pytest.approx(101e-12)
    assert len(tried) == len(set(tried)) <= 2 * (abs(error).bit_length() + 1) + 1


@pytest.mark.parametrize("flip, message", [(-2.5e-9, "passes at the lower limit"), (2.5e-9, "fails at the upper limit")])
def test_flip_point_outside_the_limits_fails(flip, message):
    with pytest.raises(CharError, match=message):
        latch.lattice_search(lambda value: value >= flip, 0.0)


def test_failed_run_inside_the_lattice_search_fails_it():
    def passes(value):
        if value > 10e-12:
            raise CharError("ngspice exited with 1")
        return value > 20e-12

    with pytest.raises(CharError, match="ngspice exited"):
        latch.lattice_search(passes, 0.0)


def test_row_seed_lies_on_the_line_through_the_last_two_results():
    assert latch.extrapolated((0.05, 0.12, 0.3), [10.0, 17.0]) == pytest.approx(35.0)
    assert latch.extrapolated((0.05, 0.12, 0.3), [17.0, 10.0]) == pytest.approx(-8.0)
    assert latch.extrapolated((0.05, 0.12), [4.0]) == 4.0
    assert latch.extrapolated((0.05,), []) == 0.0


# seeds from a Liberty file

def test_seeds_read_a_known_table_at_each_point_and_a_scalar_at_the_first():
    from edkeep.verilog import Constraint

    clocks, datas = [0.05, 0.3, 2.0], [0.05, 2.0]
    seeds = {("tt", "edk_dlat_1", "D", "G", "setup", 1): Constraint([[0.1, 0.3], [0.2, 0.5], [0.4, 0.9]], clocks,
                                                                    datas),
             ("tt", "edk_dlat_1", "D", "G", "setup", 0): Constraint([[0.07]])}
    cell = CELLS["edk_dlat_1"]
    found = latch.seed_row(seeds, TT, cell, ("D", "G"), "setup", 1, 0.3e-9, (0.05e-9, 1.025e-9, 2e-9))
    assert found == pytest.approx((0.2e-9, 0.35e-9, 0.5e-9))
    # between two rows and two columns
    (middle,) = latch.seed_row(seeds, TT, cell, ("D", "G"), "setup", 1, 1.15e-9, (1.025e-9,))
    assert middle == pytest.approx(((0.2 + 0.5) / 2 + (0.4 + 0.9) / 2) / 2 * 1e-9)
    assert latch.seed_row(seeds, TT, cell, ("D", "G"), "setup", 0, 0.3e-9, (0.05e-9, 2e-9)) == (
        pytest.approx(0.07e-9), None)
    assert latch.seed_row(seeds, TT, cell, ("D", "G"), "hold", 1, 0.3e-9, (0.05e-9,)) == ()
    assert latch.seed_row(None, TT, cell, ("D", "G"), "setup", 1, 0.3e-9, (0.05e-9,)) == ()


def seed_library(label, rise="0.1, 0.2", fall="-0.3"):
    return f"""library (edkeep) {{
  default_operating_conditions : {label};
  lu_table_template (t) {{
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.05, 2");
    index_2 ("0.05, 2");
  }}
  cell (edk_dlat_1) {{
    pin (D) {{
      timing () {{
        related_pin : "G";
        timing_type : setup_falling;
        rise_constraint (t) {{ values ("{rise}", "0.3, 0.4"); }}
        fall_constraint (scalar) {{ values ("{fall}"); }}
      }}
    }}
  }}
}}
"""


def test_seeds_are_read_for_the_corner_of_the_file(tmp_path):
    path = tmp_path / "seed.lib"
    path.write_text(seed_library("tt_3p30V_25C"))
    seeds = characterise.read_seeds([path], [TT])
    table = seeds[("tt", "edk_dlat_1", "D", "G", "setup", 1)]
    assert table.rows == [[0.1, 0.2], [0.3, 0.4]] and table.clock_slews == [0.05, 2.0]
    assert seeds[("tt", "edk_dlat_1", "D", "G", "setup", 0)].rows == [[-0.3]]


@pytest.mark.parametrize("text, message", [(seed_library("ss_3p00V_125C"), "none of the corners"),
                                           (seed_library("tt_3p30V_25C", rise="0.1, fast"), "no number"),
                                           (seed_library("tt_3p30V_25C", rise="0.1"), "rows of"),
                                           ("library (edkeep) {", "ends early")])
def test_seed_file_of_another_corner_or_garbled_fails(tmp_path, text, message):
    path = tmp_path / "seed.lib"
    path.write_text(text)
    with pytest.raises(CharError, match=message):
        characterise.read_seeds([path], [TT])


def test_missing_seed_file_fails(tmp_path):
    with pytest.raises(CharError, match="not found"):
        characterise.read_seeds([tmp_path / "none.lib"], [TT])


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

def table(corner):
    """A 7 by 5 constraint table that grows by 1 ps a clock slew step and 10 ps a data slew step."""
    return [[corner + row * 1e-12 + column * 10e-12 for column in range(5)] for row in range(7)]


def latch_result(name):
    cell = CELLS[name]
    tables = {"delay": [[0.3e-9]], "slew": [[0.1e-9]], "energy": [[1e-14]]}
    timing = [characterise.Timing(cell.output, pin, None, {True: tables, False: tables}) for pin in cell.inputs]
    capacitance = {pin: {True: 5e-15, False: 6e-15} for pin in cell.inputs}
    leakage = [(when, 1e-12) for when, _, _ in cell.leakage_states()]
    constraints = {}
    for pair in cell.pairs:
        constraints[("setup", pair)] = {True: table(0.2e-9), False: table(0.125e-9)}
        constraints[("hold", pair)] = {True: table(-0.1e-9), False: table(-0.175e-9)}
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
    setup = checks["setup_falling"].first("rise_constraint")
    assert setup.name == "constraint_template_7x5"
    assert sum(liberty.values(setup), []) == pytest.approx([value * 1e9 for row in table(0.2e-9) for value in row])
    assert liberty.values(checks["hold_falling"].first("fall_constraint"))[6][0] == pytest.approx(-0.169)
    kinds = {timing.get("related_pin"): timing.get("timing_type") for timing in cell.first("pin", "QN").all("timing")}
    assert kinds == {"D": "combinational", "G": "rising_edge"}


def test_constraint_template_indexes_the_clock_then_the_data_slew():
    text = liberty.dump(characterise.library("edkeep_tt_3p30V_25C", TT, [latch_result("edk_dlat_1")],
                                             characterise.GRID))
    template = liberty.parse(text).first("lu_table_template", "constraint_template_7x5")
    assert template.get("variable_1") == "related_pin_transition"
    assert template.get("variable_2") == "constrained_pin_transition"
    clocks = ", ".join(f"{slew * 1e9:g}" for slew in characterise.CONSTRAINT_CLOCK_SLEWS)
    slews = ", ".join(f"{slew * 1e9:g}" for slew in characterise.GRID.slews)
    assert template.get("index_1") == (clocks,) and template.get("index_2") == (slews,)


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
    trial = latch.table_trial(job, 0, 0.1e-9)
    return latch.judge(job, trial, {"final0": final, "lowest0": lowest, "highest0": highest}, "trial 0")


@pytest.mark.parametrize("kind", ["setup", "hold"])
def test_trial_final_level_either_side_of_each_band_edge(tmp_path, monkeypatch, kind):
    job = trial_job(tmp_path, kind)
    (wanted,) = latch.table_trial(job, 0, 0.1e-9).wanted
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
    # the data level whose old value leaves the output at the wanted level
    job = dataclasses.replace(trial_job(tmp_path, "hold"), level=wanted)
    assert latch.table_trial(job, 0, 0.1e-9).wanted == [wanted]
    final = VDD * wanted
    if wanted:
        assert judged(monkeypatch, job, final, lowest=VDD / 2 + SMALL, highest=VDD)
        assert not judged(monkeypatch, job, final, lowest=VDD / 2 - SMALL, highest=VDD)
    else:
        assert judged(monkeypatch, job, final, lowest=0.0, highest=VDD / 2 - SMALL)
        assert not judged(monkeypatch, job, final, lowest=0.0, highest=VDD / 2 + SMALL)
    # a setup trial ignores the glitch
    setup = dataclasses.replace(trial_job(tmp_path, "setup"), level=1 - wanted)
    assert latch.table_trial(setup, 0, 0.1e-9).wanted == [wanted]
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


# the in-use start

@pytest.mark.parametrize("kind, value", [("setup", latch.LEAD_LIMIT), ("setup", -latch.LEAD_LIMIT),
                                         ("hold", -latch.LEAD_LIMIT), ("hold", latch.LEAD_LIMIT)])
@pytest.mark.parametrize("clock, data", [(0.05e-9, 2e-9), (2e-9, 0.05e-9)])
def test_trial_opens_a_closed_latch_before_the_data_moves(tmp_path, kind, value, clock, data):
    job = dataclasses.replace(trial_job(tmp_path, kind), clock_slew=clock, data_slews=(data,))
    trial = latch.table_trial(job, 0, value)
    moving = dict(trial.moving)
    enable, data_edge = moving["G"], moving["D"]
    assert [volts for _, volts in enable] == [0, 0, VDD, VDD, 0]
    opened, closing = enable[2][0], enable[3][0]
    assert data_edge[1][0] >= opened + latch.DATA_GAP - 1e-15
    assert closing - opened >= latch.OPEN_SECONDS - 1e-15
    assert enable[4][0] - enable[3][0] == pytest.approx(measure.ramp(clock))
    assert data_edge[2][0] - data_edge[1][0] == pytest.approx(measure.ramp(data))
    middle = (enable[3][0] + enable[4][0]) / 2
    assert (data_edge[1][0] + data_edge[2][0]) / 2 == pytest.approx(middle - value if kind == "setup" else middle + value)
    # the start holds the old level in the closed latch
    assert [volts for _, volts in data_edge[:2]] == [0, 0]
    assert ".ic v(xdut.m)=3.3" in trial.fixed and ".ic v(qn)=3.3" in trial.fixed


# one process per row

def separate_runs(job, folder, seed):
    """The same search with every trial of every variant a batch run of its own."""
    count = itertools.count()
    tried = []

    def passes(value):
        verdicts = []
        for variant in latch.table_variants(job):
            trial = latch.table_trial(job, 0, value, **variant)
            deck = latch.deck(job, trial, trial.analysis, latch.TABLE_OPTIONS)
            found = spice.run(deck, folder / f"{next(count):02d}", "trial")
            verdicts.append(latch.judge(job, trial, found, "separate run"))
        tried.append(value)
        return all(verdicts)

    return latch.lattice_search(passes, seed), tried


def dlat_job(tmp_path, kind="setup", schematic=None, seeds=()):
    schematic = schematic or netlist.read_netlist(ROOT / "cells" / "edk_dlat_1" / "edk_dlat_1.cdl", "edk_dlat_1")
    return latch.ConstraintJob(CELLS["edk_dlat_1"], schematic, TT, kind, ("D", "G"), 1, str(tmp_path / "session"),
                               seeds=seeds)


def test_one_process_search_gives_the_point_of_separate_runs(tmp_path):
    job = dlat_job(tmp_path, seeds=(0.1e-9,))
    (found,) = latch.run_constraint(job)
    separate, tried = separate_runs(job, tmp_path / "separate", 0.1e-9)
    assert found == separate
    # every variant keeps its own process and log
    logs = sorted((tmp_path / "session").rglob("bisection.log"))
    assert [log.parent.name for log in logs] == ["session", "open"]
    for log in logs:
        steps = log.read_text().count("meas tran final0")
        wall, cpu, trials = (log.parent / "bisection.time").read_text().split()
        assert int(trials) == steps <= len(tried)


def stand_in_sessions(monkeypatch, runs, flips):
    """Sessions, decks and a judge that pass a trial of a variant at its flip point or after, with no ngspice."""

    class Session:
        def __init__(self, deck, folder, name):
            self.log = f"{folder}/{name}.log"

        def __enter__(self):
            return self

        def __exit__(self, *exception):
            return False

        def step(self, lines, names, what):
            return {}

    monkeypatch.setattr(latch.spice, "Session", Session)
    monkeypatch.setattr(latch, "deck", lambda job, trial, options=None: "")
    monkeypatch.setattr(latch, "judge", lambda job, trial, result, where: runs[-1][1] * 1e-12 >= flips[trial.fixed[0]] - 1e-15)


@pytest.mark.parametrize("flips", [{"closed": 20e-12, "open": 30e-12}, {"closed": 30e-12, "open": 20e-12}])
def test_a_point_needs_every_variant_to_pass(tmp_path, monkeypatch, flips):
    runs = []

    def parts(job, index, value, start="closed"):
        runs.append((start, round(value * 1e12)))
        return latch.Trial([], [start], [], [], [])

    stand_in_sessions(monkeypatch, runs, flips)
    job = dataclasses.replace(dlat_job(tmp_path), seeds=(0.0,))
    assert latch.search_row(job, parts, [{"start": "closed"}, {"start": "open"}]) == pytest.approx((30e-12,))


def test_the_variant_that_failed_last_runs_first(tmp_path, monkeypatch):
    runs = []

    def parts(job, index, value, start="closed"):
        runs.append((start, round(value * 1e12)))
        return latch.Trial([], [start], [], [], [])

    # the open start needs 30 ps and the closed one 20 ps
    stand_in_sessions(monkeypatch, runs, {"closed": 20e-12, "open": 30e-12})
    job = dataclasses.replace(dlat_job(tmp_path), seeds=(25e-12,))
    variants = [{"start": "closed"}, {"start": "open"}]
    assert latch.search_row(job, parts, variants) == pytest.approx((30e-12,))
    checked = runs[2:]
    assert checked[:2] == [("closed", 25), ("open", 25)]
    # once the open start has failed, it is tried first and the closed start is not run at a failing point
    assert checked[2] == ("open", 26)
    assert all(start == "open" for start, value in checked[2:] if value < 30)
    assert ("closed", 30) in checked


def test_missing_measure_fails_the_search_and_names_the_trial(tmp_path):
    def broken(job, index, value):
        trial = latch.table_trial(job, index, value)
        if value != 0.1e-9:
            trial.analysis[1] = trial.analysis[1].replace("final0", "other0")
        return trial

    with pytest.raises(CharError, match=r"corner tt: .*bisection.log, trial 1, data slew .* printed no final0"):
        latch.search_row(dlat_job(tmp_path, seeds=(0.1e-9,)), broken)


def test_unknown_model_fails_the_search(tmp_path):
    schematic = netlist.read_netlist(ROOT / "cells" / "edk_dlat_1" / "edk_dlat_1.cdl", "edk_dlat_1")
    broken = dataclasses.replace(schematic, text=schematic.text.replace("sg13_hv_nmos", "nokit_nmos"))
    with pytest.raises(CharError, match="loading the deck"):
        latch.run_constraint(dlat_job(tmp_path, schematic=broken))


def test_open_start_keeps_the_timing_and_drops_the_initial_conditions(tmp_path):
    job = trial_job(tmp_path, "setup")
    closed = latch.table_trial(job, 0, 0.1e-9)
    opened = latch.table_trial(job, 0, 0.1e-9, start="open")
    enable = dict(opened.moving)["G"]
    assert [volts for _, volts in enable] == [VDD, VDD, 0]
    assert enable[1:] == dict(closed.moving)["G"][3:]
    assert dict(opened.moving)["D"] == dict(closed.moving)["D"]
    assert not any(line.startswith(".ic") for line in opened.fixed)
    assert opened.analysis == closed.analysis and opened.wanted == closed.wanted
    sides = [variant["side"] for variant in latch.table_variants(
        dataclasses.replace(job, cell=CELLS["edk_dlat2_1"], pair=("D1", "G1")))]
    assert sorted(side["D2"] for side in sides) == [0, 0, 1, 1] and all(side["G2"] == 0 for side in sides)
