import dataclasses
import importlib.util
import tomllib

import pytest

from edkeep.char import block, latch
from edkeep.char.errors import CharError
from edkeep.draw import ROOT

BISER = block.Biser()
SYSTEM = {"D": 0, "SI": 0, "TEST": 0, "CAPTURE": 1, "UPDATE": 0, "SCA": 0, "SCB": 0, "CLK_SYS": 0, "CLK_SCAN": 0}


def settle(levels, state):
    return BISER.settle(levels, state)


def test_statetable_rows_give_the_model_for_every_legal_state():
    BISER.check_rows()
    assert 50 < len(BISER.rows()) < 150


def test_statetable_check_finds_a_wrong_row():
    class Broken(block.Biser):
        def rows(self):
            rows = list(super().rows())
            inputs, before, after = rows[0].split(":")
            flipped = after.replace("L", "x").replace("H", "L").replace("x", "H").replace("N", "L")
            return tuple([f"{inputs}:{before}:{flipped}"] + rows[1:])

    with pytest.raises(CharError, match="the statetable gives"):
        Broken().check_rows()


def test_system_edge_takes_d_to_q():
    # D = 1 written with the clocks low, then both clocks rise
    state = dict.fromkeys(BISER.nodes, 0)
    state = settle(dict(SYSTEM, D=1), state)
    assert state["IPH2"] == 0 and state["ILA"] == 1
    state = settle(dict(SYSTEM, D=1, CLK_SYS=1, CLK_SCAN=1), state)
    assert BISER.evaluate(SYSTEM, state) == {"Q": 1, "SO": 1}


def test_one_upset_latch_leaves_q():
    state = settle(dict(SYSTEM, D=1, CLK_SYS=1, CLK_SCAN=1), settle(dict(SYSTEM, D=1), dict.fromkeys(BISER.nodes, 0)))
    state["IPH1"] = 1 - state["IPH1"]
    assert settle(dict(SYSTEM, D=1, CLK_SYS=1, CLK_SCAN=1), state)["IQ"] == 1


def test_shift_and_update_do_not_invert():
    shift = dict(SYSTEM, TEST=1, CAPTURE=0)
    state = settle(shift, dict.fromkeys(BISER.nodes, 0))
    for pins in ({"SI": 1}, {"SI": 1, "SCA": 1}, {"SI": 1}, {"SI": 1, "SCB": 1}, {"SI": 1}):
        state = settle(dict(shift, **pins), state)
    assert BISER.evaluate(shift, state)["SO"] == 1
    state = settle(dict(shift, UPDATE=1), state)
    assert BISER.evaluate(shift, state)["Q"] == 1


def test_arc_edges_are_the_sixteen_of_the_legal_space():
    edges = {(arc.pin, arc.rising, arc.output, arc.output_rising) for arc in BISER.sensitizations()}
    pins = {(pin, output) for pin, _, output, _ in edges}
    assert pins == {("CLK_SYS", "Q"), ("CLK_SYS", "SO"), ("CLK_SCAN", "Q"), ("CLK_SCAN", "SO"), ("SCB", "Q"),
                    ("SCB", "SO"), ("TEST", "Q"), ("UPDATE", "Q")}
    assert len(edges) == 16 and all(rising for _, rising, _, _ in edges)


def test_clocks_switch_together():
    assert BISER.moves("CLK_SCAN") == ("CLK_SCAN", "CLK_SYS")
    assert BISER.toggled(SYSTEM, "CLK_SYS") == dict(SYSTEM, CLK_SYS=1, CLK_SCAN=1)
    assert not BISER.allowed(dict(SYSTEM, CLK_SYS=1))


def test_legal_space_is_the_one_signed_off():
    with open(ROOT / "signoff/edkeep.toml", "rb") as handle:
        config = tomllib.load(handle)
    (entry,) = [cell for cell in config["cell"] if cell["name"] == "edk_biser"]
    assert entry["legal"] == BISER.legal


def test_start_state_is_node_zero_in_every_loop():
    with open(ROOT / "signoff/edkeep.toml", "rb") as handle:
        config = tomllib.load(handle)
    (entry,) = [cell for cell in config["cell"] if cell["name"] == "edk_biser"]
    expected = {}
    for item in BISER.storage:
        for net, same in item.nets:
            if net in entry["start"] or net in ("ph2_qn", "o1", "la_q", "o2"):
                expected[net] = "0" if same else "vdd"
    assert {net: level for net, level in expected.items() if net in entry["start"]} == entry["start"]


def test_storage_nets_are_labelled_in_the_slice():
    spec = importlib.util.spec_from_file_location("edk_biser_layout", ROOT / "cells/edk_biser/layout.py")
    layout = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(layout)
    labelled = {f"{name}_{net}" for name, nets in layout.INNER.items() for net in nets}
    labelled |= {"o1", "o2", "ph2_qn", "la_q", "Q"}
    assert {net for item in BISER.storage for net, _ in item.nets} <= labelled


def test_initial_sets_only_closed_loops():
    start = dict(SYSTEM, Q=1, SO=1, IPH2=1, IPH1=0, ILA=0, ILB=0, IQ=1)
    lines = block.Biser().initial(start, 3.3)
    # with the clocks low PH2 and LA are open, and O1 = O2 drives Q, so only PH1 and LB are set
    nets = {line.split("(")[1].split(")")[0] for line in lines}
    assert nets == {"xdut.o1", "xdut.xph1_m", "xdut.xph1_mb", "xdut.o2", "xdut.xlb_m", "xdut.xlb_mb"}
    assert ".ic v(xdut.xph1_m)=3.3" in lines and ".ic v(xdut.o1)=0" in lines
    held = dict(start, IPH1=1, IQ=1)
    assert ".ic v(q)=3.3" in block.Biser().initial(held, 3.3)


def test_search_keeps_one_candidate_per_ignored_data_level():
    plan = block.BiserPlan(BISER)
    candidates = plan.candidates()
    keys = {(arc.pin, arc.output, arc.output_rising) for arc in candidates}
    # the CLK_SCAN edges are the CLK_SYS ones, so only CLK_SYS is searched
    assert len(keys) == 12 and not any(arc.pin == "CLK_SCAN" for arc in candidates)
    assert len(candidates) < len(BISER.sensitizations()) / 2


def test_slowest_takes_the_longest_delay_of_each_edge():
    arcs = [arc for arc in BISER.sensitizations() if arc.pin == "UPDATE" and arc.output_rising][:2]

    class Job:
        def __init__(self, arc):
            self.arc = arc
            self.cell = BISER

    for delays in ((1e-10, 2e-10), (2e-10, 1e-10)):
        tasks = [("search", None, Job(arc)) for arc in arcs]
        results = [{"delay": [[value]]} for value in delays]
        ((chosen, point),) = block.slowest(tasks, results)
        assert chosen == arcs[delays.index(max(delays))] and point == ()


def test_partner_clock_takes_its_tables_from_the_same_runs():
    from edkeep.char import characterise

    (arc,) = [arc for arc in BISER.sensitizations() if arc.pin == "CLK_SYS" and arc.output == "Q"][:1]

    class Job:
        cell = BISER

        def __init__(self, arc):
            self.arc = arc

    point = (("xdut.o1", 3.3), ("q", 0.0))
    found = block.slowest([("search", None, Job(arc))], [{"delay": [[1e-10]], "operating_point": point}])
    assert [(item.pin, nodes) for item, nodes in found] == [("CLK_SYS", point)]

    tasks = block.tables(BISER, None, None, None, "unused", found) + block.side_jobs(BISER, None, None, None, "unused",
                                                                                      (0.05e-9, 2e-9), (0.05e-9, 2e-9))
    assert tasks[0][2].nodesets == point
    assert not any(job.edge.pin == "CLK_SCAN" for kind, _, job in tasks if kind == "charge")
    results = []
    for kind, _, job in tasks:
        if kind == "arc":
            results.append({"delay": [[2e-10]], "slew": [[1e-10]], "energy": [[1e-14]],
                            "capacitance": {"CLK_SYS": [[20e-15]], "CLK_SCAN": [[30e-15]]}})
        elif kind == "charge":
            farads = {pin: 10e-15 for pin in BISER.moves(job.edge.pin)}
            results.append({"capacitance": farads, "energy": [1e-15, 2e-15, 3e-15]})
        elif kind == "leakage":
            results.append([("", 1e-12)])
        else:
            results.append((1e-10, 2e-10))
    result = characterise.collect(BISER, 500.0, tasks, results)
    assert result.constraints[("setup", ("D", "CLK_SYS"))][True] == [[1e-10, 2e-10]] * 2
    pins = {timing.pin: timing for timing in result.timing}
    assert pins["CLK_SCAN"].tables == pins["CLK_SYS"].tables and pins["CLK_SCAN"].when == pins["CLK_SYS"].when
    assert result.capacitance["CLK_SYS"][arc.rising] == 20e-15
    assert result.capacitance["CLK_SCAN"][arc.rising] == 30e-15
    assert set(result.input_power["CLK_SCAN"]) != set(result.input_power["CLK_SYS"])


def test_quiet_edges_cover_both_edges_of_every_input():
    edges = block.BiserPlan(BISER).quiet_edges()
    covered = {(pin, edge.rising) for edge in edges for pin in BISER.moves(edge.pin)}
    assert covered == {(pin, rising) for pin in BISER.inputs for rising in (True, False)}
    assert not any(edge.pin == "CLK_SCAN" for edge in edges)


def test_leakage_states_have_distinct_conditions():
    states = block.BiserPlan(BISER).leakage_states()
    whens = [when for when, *_ in states]
    assert len(whens) == len(set(whens)) >= 6


# judging a setup or hold trial

VDD = 3.3
BAND = 0.1 * VDD
SMALL = 1e-6


def check_job(tmp_path, kind, level=1):
    from edkeep.char import netlist
    from edkeep.char.corners import Corner

    schematic = netlist.Netlist("edk_biser.cdl", "edk_biser", tuple(BISER.ports), ".subckt edk_biser\n.ends")
    check = block.BiserPlan(BISER).checks()[0]
    return block.CheckJob(BISER, schematic, Corner("tt", "tt", VDD, 25), kind, check, level, str(tmp_path))


def judged(monkeypatch, job, finals, lowest=None, highest=None):
    printed = {}
    for index, final in enumerate(finals):
        printed |= {f"final{index}": final, f"lowest{index}": final if lowest is None else lowest,
                    f"highest{index}": final if highest is None else highest}
    return latch.judge(job, block.check_trial(job, 0, 0.1e-9), printed, "trial 0")


@pytest.mark.parametrize("kind", ["setup", "hold"])
def test_check_trial_final_level_either_side_of_each_band_edge(tmp_path, monkeypatch, kind):
    job = check_job(tmp_path, kind)
    wanted = block.check_trial(job, 0, 0.1e-9).wanted
    assert len(wanted) == 2
    for net in range(2):
        kept, other = VDD * wanted[net], VDD * (1 - wanted[net])
        toward = 1 if wanted[net] == 0 else -1
        good = [VDD * level for level in wanted]
        for final in (kept + toward * (BAND - SMALL), kept - toward * (BAND - SMALL)):
            assert judged(monkeypatch, job, good[:net] + [final] + good[net + 1:])
        for final in (other - toward * (BAND - SMALL), other + toward * (BAND - SMALL)):
            assert not judged(monkeypatch, job, good[:net] + [final] + good[net + 1:])
        for final in (kept + toward * (BAND + SMALL), other - toward * (BAND + SMALL)):
            with pytest.raises(CharError, match="neither level"):
                judged(monkeypatch, job, good[:net] + [final] + good[net + 1:])


@pytest.mark.parametrize("data", [0, 1])
def test_check_trial_hold_glitch_either_side_of_half_swing(tmp_path, monkeypatch, data):
    job = check_job(tmp_path, "hold", data)
    wanted = block.check_trial(job, 0, 0.1e-9).wanted
    finals = [VDD * level for level in wanted]
    assert wanted == [data] * 2
    if wanted[0]:
        assert judged(monkeypatch, job, finals, lowest=VDD / 2 + SMALL, highest=VDD)
        assert not judged(monkeypatch, job, finals, lowest=VDD / 2 - SMALL, highest=VDD)
    else:
        assert judged(monkeypatch, job, finals, lowest=0.0, highest=VDD / 2 - SMALL)
        assert not judged(monkeypatch, job, finals, lowest=0.0, highest=VDD / 2 + SMALL)
    setup = check_job(tmp_path, "setup", data)
    wanted = block.check_trial(setup, 0, 0.1e-9).wanted
    finals = [VDD * level for level in wanted]
    assert judged(monkeypatch, setup, finals, lowest=0.0, highest=VDD)


# the in-use start

@pytest.mark.parametrize("index", [0, 1])
def test_check_starts_from_a_closed_slice_that_holds_the_old_value(tmp_path, index):
    job = check_job(tmp_path, "setup", 1)
    job = dataclasses.replace(job, check=block.BiserPlan(BISER).checks()[index])
    trial = block.check_trial(job, 0, 0.1e-9)
    moving = dict(trial.moving)
    clocks = BISER.moves(job.check.clock)
    assert set(moving) == {*clocks, job.check.data}
    shut = VDD if job.check.closing_rising else 0.0
    for clock in clocks:
        assert moving[clock][0][1] == shut and moving[clock][-1][1] == shut and moving[clock][2][1] == VDD - shut
    assert moving[job.check.data][0][1] == 0.0
    # the closed loop of every latch that the edge closes holds the old data level
    held = dict(line.removeprefix(".ic v(").split(")=") for line in trial.fixed if line.startswith(".ic"))
    for net, inverts in job.check.nets:
        assert float(held[f"xdut.{net}"]) == (VDD if inverts else 0.0)


# one process per row

def test_one_process_check_gives_the_point_of_separate_runs(tmp_path, biser_netlist, monkeypatch):
    from concurrent.futures import ThreadPoolExecutor

    from edkeep.char import netlist, spice
    from edkeep.char.corners import Corner

    extracted = netlist.read_netlist(biser_netlist, "edk_biser")
    check = block.BiserPlan(BISER).checks()[1]
    job = block.CheckJob(BISER, extracted, Corner("tt", "tt", VDD, 25), "hold", check, 1, str(tmp_path / "session"),
                         seeds=(-0.25e-9,))
    verdicts, judge = [], latch.judge
    monkeypatch.setattr(latch, "judge", lambda *given: verdicts.append(judge(*given)) or verdicts[-1])
    tried = []
    (found,) = latch.search_row(job, lambda job, index, value: tried.append(value) or block.check_trial(job, index,
                                                                                                         value))
    monkeypatch.undo()
    tried = tried[1:]

    # the same trials as runs of their own, side by side
    def separate(item):
        index, value = item
        trial = block.check_trial(job, 0, value)
        ran = spice.run(latch.deck(job, trial, trial.analysis, latch.TABLE_OPTIONS), tmp_path / f"{index:02d}",
                        "trial")
        return latch.judge(job, trial, ran, "separate run")

    with ThreadPoolExecutor(max_workers=4) as pool:
        alone = list(pool.map(separate, enumerate(tried)))
    assert alone == verdicts
    assert found == latch.lattice_search(dict(zip(tried, alone)).__getitem__, -0.25e-9)


# edk_mbiser

MBISER = block.Mbiser()
MBISER_SYSTEM = dict(MBISER.system)


def loaded(value):
    """edk_mbiser after a system edge that wrote value to Q, with TEST high for the scan modes."""
    state = MBISER.settle(dict(MBISER_SYSTEM, D=value), dict.fromkeys(MBISER.nodes, 0))
    state = MBISER.settle(dict(MBISER_SYSTEM, D=value, CLK_SYS=1, CLK_SCAN=1), state)
    return MBISER.settle(dict(MBISER_SYSTEM, D=value), state)


def test_mbiser_statetable_rows_give_the_model_for_every_legal_state():
    MBISER.check_rows()
    assert MBISER.allowed(dict(MBISER_SYSTEM, TEST=1, CAPTURE=0, SCA=1, CLK_SYS=1, CLK_SCAN=1))
    assert not BISER.allowed(dict(SYSTEM, TEST=1, CAPTURE=0, SCA=1, CLK_SYS=1, CLK_SCAN=1))


@pytest.mark.parametrize("value", [0, 1])
def test_mbiser_load_o1_shifts_out_q(value):
    state = loaded(value)
    load = dict(MBISER_SYSTEM, D=value, TEST=1, CAPTURE=0)
    for pins in ({"SCA": 1}, {}, {"SCB": 1}, {}):
        state = MBISER.settle(dict(load, **pins), state)
    assert MBISER.evaluate(load, state) == {"Q": value, "SDO": value}


@pytest.mark.parametrize("value", [0, 1])
def test_mbiser_snapshot_holds_lb_while_the_clock_runs(value):
    state = loaded(value)
    snapshot = dict(MBISER_SYSTEM, D=1 - value, TEST=1, CAPTURE=0)
    for pins in ({}, {"CLK_SYS": 1, "CLK_SCAN": 1}, {}):
        state = MBISER.settle(dict(snapshot, **pins), state)
    assert MBISER.evaluate(snapshot, state) == {"Q": 1 - value, "SDO": value}


def test_mbiser_shift_takes_sdi_only_with_shift_high():
    state = loaded(0)
    shift = dict(MBISER_SYSTEM, TEST=1, CAPTURE=0, SDI=1)
    for pins in ({"SCA": 1, "SHIFT": 1}, {"SHIFT": 1}, {"SCB": 1}, {}):
        state = MBISER.settle(dict(shift, **pins), state)
    assert MBISER.evaluate(shift, state)["SDO"] == 1
    plan = block.BiserPlan(MBISER)
    assert plan.opened(dict(shift, SCA=1)) == {"D": True, "SDI": False, "SHIFT": True}
    assert plan.opened(dict(shift, SCA=1, SHIFT=1))["SDI"]
    assert plan.checks()[1].data == "SDI" and dict(plan.checks()[1].side)["SHIFT"] == 1


def test_mbiser_capture_opens_lb_with_the_scan_clock():
    arcs = [arc for arc in MBISER.sensitizations() if arc.pin == "CAPTURE"]
    assert arcs and all(arc.output == "SDO" and arc.rising and dict(arc.side)["CLK_SCAN"] for arc in arcs)
    assert "CAPTURE" in MBISER.edges


@pytest.mark.parametrize("cell", [BISER, MBISER])
def test_clock_arcs_start_from_a_resting_state(cell):
    plan = block.BiserPlan(cell)
    clock = [arc for arc in plan.candidates() if arc.pin == "CLK_SYS"]
    assert clock and all(plan.rests(arc) for arc in clock)
    # the first stable state found for CLK_SYS to Q rising has O1 and O2 apart
    first = next(arc for arc in cell.sensitizations() if arc.pin == "CLK_SYS" and arc.output == "Q" and arc.output_rising)
    assert not plan.rests(first)
