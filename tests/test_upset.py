import contextlib
import io
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from edkeep import modes, upset
from edkeep.char import liberty
from edkeep.modes import Failure

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/upset"
LATCH_CDL = ROOT / "cells/edk_dlat_1/edk_dlat_1.cdl"
STRIKE = re.compile(r"^strike\s+(\w+)\s+(\w+)\s+\w+\s+(\d) (\w+) (\w+)([-+][0-9.]+)\s+qcrit\s+(.+?) fC\s+extreme\s+(\S+) V")
FIGURE = re.compile(r"^(\w+) = (-?[0-9.]+)$")


def run(*arguments):
    clean = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    return subprocess.run([sys.executable, "-m", "edkeep.upset", *map(str, arguments)], cwd=ROOT, env=clean,
                          capture_output=True, text=True, timeout=600)


def figures(done):
    return {match[1]: float(match[2]) for match in map(FIGURE.match, done.stdout.splitlines()) if match}


def strikes(done):
    found = {}
    for line in done.stdout.splitlines():
        match = STRIKE.match(line)
        if match:
            found[match[2], int(match[3])] = (match[7], float(match[8]))
    return found


@pytest.fixture(scope="module")
def latch(tmp_path_factory):
    """The reference latch from its schematic at tt, struck on both storage nodes with both values."""
    folder = tmp_path_factory.mktemp("latch")
    netlist = modes.schematic_netlist(LATCH_CDL, folder / "netlist")
    done = run("--cell", "edk_dlat_1", "--corner", "tt", "--netlist", netlist, "--dir", folder / "bench", "--jobs", "2")
    assert done.returncode == 0, done.stdout + done.stderr
    return folder, netlist, done


# bench against a second simulation

def hand_strike(folder, netlist, charge):
    folder.mkdir(parents=True, exist_ok=True)
    header, spiceinit = modes.standalone_header(modes.CORNERS["tt"], folder)
    shutil.copyfile(netlist, folder / "schematic.spice")
    text = (CASES / "latch_strike.sp").read_text().replace(".param charge_fc=100", f".param charge_fc={charge:g}")
    (folder / "deck.sp").write_text(text)
    output = modes.run_deck(folder, 2, spiceinit)
    match = re.search(r"qn_end\s*=\s*(\S+)", output)
    assert match, output[-2000:]
    return float(match[1])


def test_latch_critical_charge_matches_a_hand_written_deck(latch):
    folder, netlist, done = latch
    charge, _ = strikes(done)["m", 0]
    qcrit = float(charge)
    assert 5 < qcrit < upset.CEILING_FC
    assert hand_strike(folder / "below", netlist, 0.9 * qcrit) > 0.9 * 3.3
    assert hand_strike(folder / "above", netlist, 1.1 * qcrit) < 0.1 * 3.3


def test_latch_prints_the_least_of_its_nodes(latch):
    _, _, done = latch
    charges = [float(charge) for charge, _ in strikes(done).values()]
    assert len(charges) == 4
    assert figures(done)["qcrit_min_fc"] == pytest.approx(min(charges), abs=0.06)


def test_strike_sense_follows_the_stored_value(latch):
    _, _, done = latch
    seen = strikes(done)
    # m holds 1 with value 0 and is discharged past ground; with value 1 it holds 0 and is charged past VDD
    assert seen["m", 0][1] < 0
    assert seen["m", 1][1] > 3.3
    assert seen["mb", 0][1] > 3.3
    assert seen["mb", 1][1] < 0


def test_strike_source_polarity_in_the_deck():
    case = upset.Case(0, "held", "fall", 2.0)
    setting = dict(vdd=3.3, header=Path("h.spice"), netlist=Path("n.spice"))
    drive = upset.Drive(0.3, 0.007, 0.5)
    ports = ["D", "G", "QN", "VDD", "VSS"]
    down = upset.deck(upset.LATCH, case, setting, ports, set(), drive, ("m", "discharge"), 90.0)
    up = upset.deck(upset.LATCH, case, setting, ports, set(), drive, ("m", "charge"), 90.0)
    assert "istrike xdut.m nstrike exp(0 0.001 10.0000n 10p 10.0000n 100p)\nvstrike nstrike 0 0" in down
    assert "istrike 0 nstrike exp(0 0.001 10.0000n 10p 10.0000n 100p)\nvstrike nstrike xdut.m 0" in up
    assert ".meas tran injected integ i(vstrike) from=0 to=11.8n" in down
    assert "let source = @istrike[exp]" in down and "print strike_charge" in down
    control = upset.deck(upset.LATCH, case, setting, ports, set(), drive)
    assert "istrike" not in control and "injected" not in control and "strike_charge" not in control
    assert "vgrid" not in control


def test_strike_forces_time_points_through_its_rise():
    case = upset.Case(0, "held", "fall", 2.0)
    setting = dict(vdd=3.3, header=Path("h.spice"), netlist=Path("n.spice"))
    text = upset.deck(upset.LATCH, case, setting, ["D", "G", "QN", "VDD", "VSS"], set(), upset.Drive(0.3, 0.007, 0.5),
                      ("m", "discharge"), 30.0)
    line = next(line for line in text.splitlines() if line.startswith("vgrid"))
    times = [float(word[:-1]) for word in line.split("(")[1].rstrip(")").split()[2::2]]
    steps = [1000 * (later - earlier) for earlier, later in zip(times, times[1:])]
    assert times[0] == pytest.approx(case.time)
    assert max(steps[:9]) <= 2.5 + 1e-9 and times[-1] >= case.time + 0.1 - 1e-9


@pytest.mark.parametrize("integral, ok", [(4.751e-13, True), (4.749e-13, False), (5.249e-13, True),
                                          (5.251e-13, False), (0.0, False)])
def test_injected_charge_must_agree_with_the_source(integral, ok):
    output = f"strike_charge = 5.0e-13\ninjected = {integral:.4e} from= 0 to= 1.18e-08\n"
    if ok:
        assert upset.injected_charge(output, "log") == pytest.approx(500.0)
    else:
        with pytest.raises(Failure, match="but the run injected"):
            upset.injected_charge(output, "log")


@pytest.mark.parametrize("output, message", [("injected = 5e-13\n", "no strike_charge"),
                                             ("strike_charge = 5e-13\n", "no injected"),
                                             ("strike_charge = 5e-13\ninjected = failed\n", "unparsed measure")])
def test_missing_or_garbled_injected_charge_fails(output, message):
    with pytest.raises(Failure, match=message):
        upset.injected_charge(output, "log")


def test_latch_set_prints_the_charge_its_runs_injected(latch):
    _, _, done = latch
    assert figures(done)["ceiling_fc"] == upset.CEILING_FC


def latch_bench(tmp_path, hold_ms=1.0, cell=upset.LATCH, schematic=LATCH_CDL, corner="tt"):
    netlist = modes.schematic_netlist(schematic, tmp_path / "netlist")
    header, spiceinit = modes.standalone_header(modes.CORNERS[corner], tmp_path)
    setting = dict(corner=corner, vdd=modes.CORNERS[corner].vdd, header=header, spiceinit=spiceinit,
                   netlist=netlist, folder=tmp_path)
    return upset.Bench(cell, setting, None, upset.Drive(0.3, 0.007, 0.5), 1, 5, hold_ms)


def test_halved_strike_amplitude_prints_the_lower_ceiling(tmp_path, monkeypatch):
    bench = latch_bench(tmp_path)
    case = upset.Case(0, "held", "fall", 2.0)
    node = upset.LATCH.node("m")
    full = bench.strike(node, case, upset.CEILING_FC, tmp_path / "full")
    assert full.injected == pytest.approx(upset.CEILING_FC, abs=0.05)
    # a small strike moves the node little, so only the forced points keep the steps short: without them this
    # run injected 0.48 % less than its source
    bench.strike(node, case, upset.CEILING_FC / 16, tmp_path / "small")
    log = tmp_path / "small" / "ngspice.log"
    integral = upset.measures(log.read_text(), "injected", log)[""]
    assert integral * 1e15 == pytest.approx(upset.CEILING_FC / 16, rel=0.001)
    monkeypatch.setattr(upset, "amplitude", lambda charge: charge * 1e-15 / ((upset.FALL_PS - upset.RISE_PS) * 1e-12) / 2)
    half = bench.strike(node, case, upset.CEILING_FC, tmp_path / "half")
    assert half.injected == pytest.approx(upset.CEILING_FC / 2, abs=0.05)

    rows = [upset.Row("tt", node, case, None, outcome, outcome, True, False) for outcome in (half, half)]
    out = io.StringIO()
    with contextlib.redirect_stdout(out):
        upset.report(rows, upset.BISER, {"corner": "tt"}, None, 5.0, False)
    assert "ceiling_fc = 250.0" in out.getvalue().splitlines()


@pytest.mark.parametrize("order", [1, -1])
def test_ceiling_is_the_largest_charge_run(order):
    rows = [leak_row(outcome(injected=charge), window=False) for charge in (499.94, 500.0, 250.0)][::order]
    assert upset.largest_charge(rows) == 500.0
    with pytest.raises(Failure, match="ceiling is not known"):
        upset.largest_charge(rows + [leak_row(outcome(injected=None), window=False)])
    with pytest.raises(Failure, match="ceiling is not known"):
        upset.largest_charge([])


# bisection

def threshold(limit):
    return lambda charge: charge, lambda charge: charge >= limit


@pytest.mark.parametrize("limit", [upset.CEILING_FC + 0.01, upset.CEILING_FC + 50])
def test_bracket_just_past_the_ceiling_finds_nothing(limit):
    attempt, hit = threshold(limit)
    tried = []
    qcrit, _, _ = upset.bisection(lambda charge: tried.append(charge) or attempt(charge), hit)
    assert qcrit is None
    assert tried == [upset.CEILING_FC]


def test_bracket_just_inside_the_ceiling_is_found():
    attempt, hit = threshold(upset.CEILING_FC - 0.01)
    qcrit, _, _ = upset.bisection(attempt, hit)
    step = upset.CEILING_FC / 2 ** upset.STEPS
    assert upset.CEILING_FC - 0.01 <= qcrit <= upset.CEILING_FC
    assert qcrit - step <= upset.CEILING_FC - 0.01


@pytest.mark.parametrize("limit", [0.3, 77.7, 250.0, 499.0])
def test_bisection_brackets_the_threshold(limit):
    attempt, hit = threshold(limit)
    tried = []
    qcrit, _, _ = upset.bisection(lambda charge: tried.append(charge) or attempt(charge), hit)
    assert tried[0] == upset.CEILING_FC
    assert len(tried) == upset.STEPS + 1
    assert limit <= qcrit < limit + upset.CEILING_FC / 2 ** upset.STEPS


def test_ceiling_only_without_search():
    attempt, hit = threshold(10)
    qcrit, _, _ = upset.bisection(attempt, hit, search=False)
    assert qcrit == upset.CEILING_FC


# judging

def outcome(**given):
    fields = dict(charge=500, final=0.0, right=True, glitch=False, transient_ns=0.0, extreme=-1.0, split=False,
                  injected=500.0)
    fields.update(given)
    return upset.Outcome(**fields)


def test_what_counts_as_an_upset():
    assert not outcome().upset("storage")
    assert outcome(right=False).upset("storage")
    assert outcome(right=False).upset("output")
    assert outcome(glitch=True).upset("storage")
    assert outcome(glitch=True).upset("clock")
    assert outcome(glitch=True).upset("logic")
    assert not outcome(glitch=True).upset("output")
    assert outcome(split=True, held=False).upset("output")
    assert not outcome(split=True, held=True).upset("storage")


@pytest.mark.parametrize("vdd", [3.3, 3.0])
def test_right_just_past_each_limit(vdd):
    assert upset.right(0.9 * vdd + 1e-6, 1, vdd)
    assert not upset.right(0.9 * vdd - 1e-6, 1, vdd)
    assert upset.right(0.1 * vdd - 1e-6, 0, vdd)
    assert not upset.right(0.1 * vdd + 1e-6, 0, vdd)


def test_window_just_past_each_limit():
    window = upset.Window(0.15, 1.2)
    assert window.holds(upset.RISE_EDGE - 0.15 + 1e-6)
    assert not window.holds(upset.RISE_EDGE - 0.15 - 1e-6)
    assert window.holds(upset.RISE_EDGE + 1.2 - 1e-6)
    assert not window.holds(upset.RISE_EDGE + 1.2 + 1e-6)


def test_crossings_and_wrong_time():
    points = [(0.0, 0.0), (1.0, 3.0), (2.0, 0.0), (3.0, 0.0)]
    assert upset.crossings(points, 1.65) == 2
    assert upset.crossings(points[2:], 1.65) == 0
    control = upset.Wave([0.0, 3.0], {"out": [0.0, 0.0]})
    run_wave = upset.Wave([0.0, 1.0, 1.5, 2.0, 3.0], {"out": [0.0, 3.0, 3.0, 0.0, 0.0]})
    assert upset.wrong_time(run_wave, control, 0.0, 3.0, 1.65) == pytest.approx(1.25)
    assert upset.wrong_time(control, control, 0.0, 3.0, 1.65) == 0


def test_expected_output():
    assert upset.expected(upset.BISER, upset.Case(0, "held", "rise", 0.0)) == 0
    assert upset.expected(upset.BISER, upset.Case(0, "toggled", "rise", 0.0)) == 1
    assert upset.expected(upset.BISER, upset.Case(1, "toggled", "fall", 0.0)) == 1
    assert upset.expected(upset.LATCH, upset.Case(1, "held", "fall", 2.0)) == 0


# liberty

LIBRARY = """library (test) {
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_derate_from_library : 1;
  lu_table_template (c5) { variable_1 : related_pin_transition; variable_2 : constrained_pin_transition;
    index_1 ("0.05, 0.12, 0.3, 0.8, 2"); index_2 ("0.05, 0.12, 0.3, 0.8, 2"); }
  lu_table_template (t3) { variable_1 : input_net_transition; variable_2 : total_output_net_capacitance;
    index_1 ("0.05, 0.3, 2"); index_2 ("0.001, 0.007, 0.05"); }
  cell (edk_biser) {
    pin (D) { direction : input;
      timing () { related_pin : "CLK_SYS"; timing_type : setup_rising;
        rise_constraint (c5) { values (SETUP_RISE); }
        fall_constraint (c5) { values (SETUP_FALL); } }
    }
    pin (Q) { direction : output;
      timing () { related_pin : "CLK_SYS"; timing_type : rising_edge;
        cell_rise (t3) { values ("1, 1, 1", "1, DELAY_RISE, 1", "1, 1, 1"); }
        cell_fall (t3) { values ("1, 1, 1", "1, DELAY_FALL, 1", "1, 1, 1"); } }
    }
  }
}
"""


def grid(middle, base=0.5, rows=5, columns=5):
    """Rows of a table whose middle entry is middle and every other entry base plus a step of its own."""
    values = [[base + 0.1 * row + 0.01 * column for column in range(columns)] for row in range(rows)]
    values[rows // 2][columns // 2] = middle
    return ", ".join(f'"{", ".join(f"{value:.6g}" for value in row)}"' for row in values)


def library(text=LIBRARY, **values):
    for key, value in values.items():
        value = grid(value) if key.startswith("setup") and isinstance(value, float) else value
        text = text.replace(key.upper(), str(value))
    return liberty.parse(text)


@pytest.mark.parametrize("rise, fall", [(0.1, 0.2), (0.2, 0.1)])
def test_window_takes_the_larger_setup_and_delay(rise, fall):
    # every other entry of the setup tables is larger than both middles
    window = upset.window(library(setup_rise=rise, setup_fall=fall, delay_rise=rise * 5, delay_fall=fall * 5),
                          upset.BISER, "test")
    assert window.setup == pytest.approx(0.2)
    assert window.clk_to_q == pytest.approx(1.0)


def test_window_takes_a_scalar_setup():
    text = LIBRARY.replace("rise_constraint (c5) { values (SETUP_RISE); }",
                           'rise_constraint (scalar) { values ("0.3"); }')
    window = upset.window(library(text, setup_fall=0.2, delay_rise=1, delay_fall=1), upset.BISER, "test")
    assert window.setup == pytest.approx(0.3)


def test_window_setup_between_index_points_by_hand():
    # 0.3 ns lies half way from 0.2 to 0.4 ns on both axes of the fall table's own index:
    # (0.72 + 0.73 + 0.82 + 0.83) / 4 = 0.775, above the rise's middle 0.1
    text = LIBRARY.replace("fall_constraint (c5) {", 'fall_constraint (c5) { index_1 ("0.05, 0.12, 0.2, 0.4, 2"); '
                           'index_2 ("0.05, 0.12, 0.2, 0.4, 2");')
    window = upset.window(library(text, setup_rise=0.1, setup_fall=0.72, delay_rise=1, delay_fall=1),
                          upset.BISER, "test")
    assert window.setup == pytest.approx(0.775)


def test_drive_is_the_middle_point_with_its_ramp():
    drive = upset.drive(library(setup_rise=0.1, setup_fall=0.1, delay_rise=1, delay_fall=1), upset.BISER, "test")
    assert (drive.slew, drive.load) == (0.3, 0.007)
    assert drive.ramp == pytest.approx(0.5)


def test_library_without_setup_fails():
    text = LIBRARY.replace("setup_rising", "hold_rising")
    with pytest.raises(Failure, match="no setup"):
        upset.window(library(text, setup_rise=0.1, setup_fall=0.1, delay_rise=1, delay_fall=1), upset.BISER, "test")


@pytest.mark.parametrize("text, values, message", [
    (LIBRARY, {"setup_rise": grid(0.1, columns=4)}, "c5 needs 5 rows of 5"),
    (LIBRARY, {"setup_rise": grid(0.1, rows=6)}, "c5 needs 5 rows of 5"),
    (LIBRARY.replace("fall_constraint (c5) { values (SETUP_FALL); }", ""), {}, "no constraint table"),
    (LIBRARY.replace("lu_table_template (c5)", "lu_table_template (c7)"), {}, "no lu_table_template c5"),
    (LIBRARY.replace("{ values (SETUP_FALL); }", "{ }"), {}, "has no values"),
    (LIBRARY, {"setup_fall": grid(0.1).replace("0.1,", "0.1x,")}, "no number"),
])
def test_garbled_setup_table_fails(text, values, message):
    values = {"setup_rise": 0.1, "setup_fall": 0.1, "delay_rise": 1, "delay_fall": 1, **values}
    with pytest.raises(Failure, match=message):
        upset.window(library(text, **values), upset.BISER, "test")


def test_library_with_reversed_thresholds_fails():
    text = LIBRARY.replace(": 20;", ": 90;")
    with pytest.raises(Failure, match="not in order"):
        upset.drive(library(text, setup_rise=0.1, setup_fall=0.1, delay_rise=1, delay_fall=1), upset.BISER, "test")


# worst strike times

def row(group, node, offset, qcrit=None, leak_value=False, split=False, transient=0.0, window=False):
    top = outcome(right=not leak_value, split=split, transient_ns=transient)
    return upset.Row("tt", upset.Node(node, group, "storage"), upset.Case(0, "held", "rise", offset),
                     qcrit, top, top, True, window)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_time_ranks_leak_then_split_then_transient(order):
    rows = [row("ph1", "xph1_m", -1.0, transient=0.3), row("ph1", "xph1_m", 1.0, split=True),
            row("ph1", "xph1_mb", 1.5, qcrit=200.0, leak_value=True), row("ph1", "xph1_mb", 2.0, qcrit=100.0, leak_value=True),
            row("o1", "o1", -1.0, transient=0.3), row("o1", "o1", -2.0, transient=0.6),
            row("o2", "o2", 0.0, qcrit=50.0, leak_value=True, window=True), row("o2", "o2", 1.0, split=True)][::order]
    chosen = upset.worst_times(rows, upset.BISER)
    assert chosen["tt", "ph1"].case.offset == 2.0
    assert chosen["tt", "o1"].case.offset == -2.0
    assert chosen["tt", "o2"].case.offset == 1.0


def q_row(offset, qcrit, transient):
    top = outcome(glitch=True, transient_ns=transient)
    return upset.Row("tt", upset.BISER.node("Q"), upset.Case(0, "toggled", "rise", offset), qcrit, top, top, True,
                     False)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_time_of_q_is_its_least_charge(order):
    rows = [q_row(-0.2, 90.0, 1.0), q_row(0.5, 60.0, 0.4), q_row(1.0, None, 0.0)][::order]
    assert upset.worst_times(rows, upset.BISER)["tt", "q"].case.offset == 0.5


def test_worst_file_round_trip(tmp_path):
    rows = [row(node.group, node.name, 1.0, split=True) for node in upset.BISER.nodes]
    path = tmp_path / "worst.csv"
    upset.write_worst(path, rows, upset.BISER, "test")
    worst = upset.read_worst(path, "tt", upset.BISER)
    assert worst["ph1"] == ("rise", 1.0, "held")
    with pytest.raises(Failure, match="at ss"):
        upset.read_worst(path, "ss", upset.BISER)


@pytest.mark.parametrize("fixture", [upset.BISER, upset.MBISER])
def test_committed_worst_file_names_every_class_at_both_corners(fixture):
    for corner in ("tt", "ss"):
        worst = upset.read_worst(ROOT / upset.WORST / f"{fixture.cell}_worst.csv", corner, fixture)
        assert set(worst) == {node.group for node in fixture.nodes}


def test_mbiser_strikes_the_nodes_of_edk_biser_and_its_own():
    biser = {node.name for node in upset.BISER.nodes}
    mbiser = {node.name for node in upset.MBISER.nodes}
    assert {"xcel_sn", "xcel_sp", "xcel_ten"} <= biser
    assert mbiser - biser == {"xcap_sn", "xcap_xb", "clk_cap", "o1n", "xmux_sb", "xmux_xb", "xmux_n0", "xmux_n1",
                              "xmux_p0", "xmux_p1", "la_si"}


# missed-update band

def band_row(offset, right=True, corner="tt", edge="rise", data="toggled"):
    top = outcome(right=right)
    return upset.Row(corner, upset.Node("xph2_m", "ph2", "storage"), upset.Case(0, data, edge, offset),
                     None if right else upset.CEILING_FC, top, top, False, False)


@pytest.mark.parametrize("order", [1, -1])
def test_band_starts_at_the_earliest_missed_update(order):
    rows = [band_row(-0.5), band_row(-0.4, right=False), band_row(-0.2, right=False), band_row(-0.05, right=False),
            band_row(-0.55, right=False, edge="fall"), band_row(-0.6, right=False, data="held"),
            band_row(-0.6, right=False, corner="ss")][::order]
    found = upset.band(rows, "tt")
    assert found.earliest_ps == pytest.approx(400)
    assert found.width_ps(84.0) == pytest.approx(316)
    assert found.fraction(84.0) == pytest.approx(0.316 / 25)
    assert found.missed == 3
    assert not found.open_ended


def test_band_follows_the_setup_time_it_is_given():
    found = upset.band([band_row(-0.4, right=False)], "tt")
    assert found.width_ps(84.0) == pytest.approx(316)
    assert found.width_ps(150.0) == pytest.approx(250)
    assert found.width_ps(400.0) == 0.0
    assert found.width_ps(450.0) == 0.0


def test_band_inside_the_window_is_zero_wide():
    found = upset.band([band_row(-0.05, right=False)], "tt")
    assert found.width_ps(84.0) == 0.0
    assert upset.band([band_row(-0.3)], "tt").earliest_ps is None
    assert upset.band([band_row(-0.3)], "tt").width_ps(84.0) == 0.0


def test_band_at_the_first_offset_is_open_ended():
    found = upset.band([band_row(upset.BAND_OFFSETS[0], right=False)], "tt")
    assert found.open_ended
    assert not upset.band([band_row(upset.BAND_OFFSETS[1], right=False)], "tt").open_ended


def test_band_report_takes_the_setup_of_the_window(capsys):
    rows = [band_row(-0.4, right=False), band_row(-0.2, right=False)]
    found = upset.report_band(rows, upset.BISER, "tt", upset.Window(0.15, 0.8))
    assert (found.earliest_ps, found.missed) == (400, 2)
    printed = capsys.readouterr().out.splitlines()
    assert "band: earliest missed update 400 ps before the rising edge, setup 150.0 ps" in printed
    assert printed[-2:] == ["band_ps = 250.0", "band_period_share = 0.01000"]


def test_band_report_without_a_window_fails():
    with pytest.raises(Failure, match="no capture window"):
        upset.report_band([band_row(-0.3, right=False)], upset.BISER, "tt", None)


def test_band_file_round_trip(tmp_path):
    path = tmp_path / "band.csv"
    bands = [upset.Band("tt", 300.0, 12), upset.Band("ss", None, 0)]
    upset.write_band(path, bands, "test")
    assert path.read_text().splitlines()[2:] == ["corner,earliest_ps,missed", "tt,300,12", "ss,none,0"]
    found = upset.read_band(path)
    assert (found["tt"].earliest_ps, found["tt"].missed) == (300, 12)
    assert found["tt"].width_ps(84.4) == pytest.approx(215.6)
    assert (found["ss"].earliest_ps, found["ss"].missed) == (None, 0)


@pytest.mark.parametrize("line, message", [
    ("tt,300", "2 fields, 3 expected"),
    ("tt,300,84.4,215.6,0.00862,3", "6 fields, 3 expected"),
    ("nokit,300,3", "unknown or repeated corner"),
    ("tt,300,3\ntt,300,3", "unknown or repeated corner"),
    ("tt,soon,3", "unparsed line"),
    ("tt,300,three", "unparsed line"),
    ("tt,300,2.5", "unparsed line"),
    ("tt,nan,3", "no strike time of the band set"),
    ("tt,325,3", "no strike time of the band set"),
    ("tt,650,3", "no strike time of the band set"),
    ("tt,-50,3", "no strike time of the band set"),
    ("tt,300,0", "do not go with"),
    ("tt,300,-1", "do not go with"),
    ("tt,none,1", "do not go with"),
])
def test_garbled_band_file_fails(tmp_path, line, message):
    path = tmp_path / "band.csv"
    path.write_text(",".join(upset.BAND_FIELDS) + "\n" + line + "\n")
    with pytest.raises(Failure, match=message):
        upset.read_band(path)


def test_band_file_at_each_end_of_the_strike_times_passes(tmp_path):
    path = tmp_path / "band.csv"
    path.write_text(",".join(upset.BAND_FIELDS) + "\ntt,600,1\nss,0,1\n")
    found = upset.read_band(path)
    assert found["tt"].open_ended and not found["ss"].open_ended


def test_missing_or_empty_band_file_fails(tmp_path):
    with pytest.raises(Failure, match="no missed-update band"):
        upset.read_band(tmp_path / "absent.csv")
    (tmp_path / "empty.csv").write_text(",".join(upset.BAND_FIELDS) + "\n")
    with pytest.raises(Failure, match="no band"):
        upset.read_band(tmp_path / "empty.csv")


@pytest.mark.parametrize("cell, measured", [
    ("edk_biser", {"tt": (600, 80), "ss": (600, 106)}),
    ("edk_mbiser", {"tt": (550, 78), "ss": (600, 105)}),
])
def test_committed_band_files_hold_the_scan(cell, measured):
    found = upset.read_band(CASES / f"{cell}_band.csv")
    assert {corner: (band.earliest_ps, band.missed) for corner, band in found.items()} == measured


def test_reference_latch_has_no_band(tmp_path):
    done = run("--cell", "edk_dlat_1", "--set", "band", "--corner", "tt", "--dir", tmp_path)
    assert done.returncode == 2
    assert "no capturing edge" in done.stderr


@pytest.mark.parametrize("line, message", [
    ("tt,ph1,rise,1.0,held", "5 fields"),
    ("tt,ph1,middle,1.0,held,x", "unknown edge"),
    ("tt,ph1,rise,soon,held,x", "no number"),
    ("nokit,ph1,rise,1.0,held,split on xph1_m", "unknown corner"),
    ("tt,ph3,rise,1.0,held,split on xph1_m", "no node class 'ph3'"),
    ("tt,ph1,rise,1.0,held,upset on xph1_m", "unknown reason"),
    ("tt,ph1,rise,1.0,held,split on xla_m", "unknown reason"),
    ("tt,ph1,rise,1.0,held,split", "unknown reason"),
    ("tt,ph1,rise,1.0,held,split on xph1_m\ntt,ph1,fall,-2,held,transient on xph1_mb", "second worst strike time"),
])
def test_garbled_worst_file_fails(tmp_path, line, message):
    path = tmp_path / "worst.csv"
    path.write_text("corner,class,edge,offset_ns,data,reason\n" + line + "\n")
    with pytest.raises(Failure, match=message):
        upset.read_worst(path, "tt", upset.BISER)


def test_same_class_at_two_corners_is_no_duplicate(tmp_path):
    path = tmp_path / "worst.csv"
    lines = [f"{corner},{node.group},rise,1.0,held,split on {node.name}"
             for corner in ("tt", "ss") for node in upset.BISER.nodes]
    path.write_text("corner,class,edge,offset_ns,data,reason\n" + "\n".join(
        {",".join(line.split(",")[:2]): line for line in lines}.values()) + "\n")
    assert upset.read_worst(path, "ss", upset.BISER)["ph1"] == ("rise", 1.0, "held")


def test_missing_worst_file_fails(tmp_path):
    with pytest.raises(Failure, match="no worst strike times"):
        upset.read_worst(tmp_path / "absent.csv", "tt", upset.BISER)


# inputs that must fail

def test_missing_node_fails(tmp_path):
    netlist = modes.schematic_netlist(LATCH_CDL, tmp_path / "netlist")
    netlist.write_text(re.sub(r"\bmb\b", "mbar", netlist.read_text()))
    done = run("--cell", "edk_dlat_1", "--corner", "tt", "--netlist", netlist, "--dir", tmp_path / "bench")
    assert done.returncode == 2
    assert "no node mb" in done.stderr


def test_failed_ngspice_run_fails(tmp_path):
    netlist = modes.schematic_netlist(LATCH_CDL, tmp_path / "netlist")
    netlist.write_text(netlist.read_text().replace("sg13_hv_nmos", "nokit_nmos", 1))
    done = run("--cell", "edk_dlat_1", "--corner", "tt", "--netlist", netlist, "--dir", tmp_path / "bench")
    assert done.returncode == 2
    assert "ngspice failed" in done.stderr


def test_unparsed_measure_fails():
    with pytest.raises(Failure, match="unparsed measure"):
        upset.measures("state_m = failed\n", "state_", "log")
    with pytest.raises(Failure, match="unparsed measure"):
        upset.measures("state_m = nan\n", "state_", "log")
    assert upset.measures("state_m = 1.5\nother = 2\n", "state_", "log") == {"m": 1.5}


@pytest.mark.parametrize("text, message", [
    ("", "no points"),
    (" time v(a)\n 0 1\n 1e-9 garbled\n 2e-9 1\n", "unparsed line"),
    (" time v(a) v(b)\n 0 1 2\n 1e-9 1 2\n", "columns"),
])
def test_garbled_waveform_fails(tmp_path, text, message):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(Failure, match=message):
        upset.read_wave(path, ["a"])


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(Failure, match="no waveform"):
        upset.read_wave(tmp_path / "wave.txt", ["a"])


def test_wrong_control_run_fails(tmp_path, monkeypatch):
    netlist = modes.schematic_netlist(LATCH_CDL, tmp_path / "netlist")
    header, spiceinit = modes.standalone_header(modes.CORNERS["tt"], tmp_path)
    setting = dict(corner="tt", vdd=3.3, header=header, spiceinit=spiceinit, netlist=netlist, folder=tmp_path)
    bench = upset.Bench(upset.LATCH, setting, None, upset.Drive(0.3, 0.007, 0.5), 1, 5, 1.0)
    monkeypatch.setattr(upset, "expected", lambda fixture, case: case.value)
    with pytest.raises(Failure, match="0 fC control run"):
        bench.control(upset.Case(0, "held", "fall", 2.0))


def test_no_corner_fails():
    done = run("--cell", "edk_dlat_1")
    assert done.returncode == 2
    assert "no corner" in done.stderr


def test_signoff_environment_refuses_a_corner(tmp_path):
    environment = dict(os.environ, SIGNOFF_HEADER=str(tmp_path / "h.spice"))
    done = subprocess.run([sys.executable, "-m", "edkeep.upset", "--cell", "edk_dlat_1", "--corner", "tt"],
                          cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60)
    assert done.returncode == 2
    assert "refused" in done.stderr


@pytest.mark.parametrize("line", ["Warning: Dynamic gmin stepping failed", "Warning: source stepping failed",
                                  "Warning: True gmin stepping failed"])
def test_operating_point_found_by_stepping_is_refused(line):
    assert upset.STEPPING.search(line)


def test_hold_deck_restarts_every_net_with_the_clock_low():
    case = upset.Case(0, "toggled", "rise", 1.0)
    setting = dict(vdd=3.0, header=Path("h.spice"), netlist=Path("n.spice"))
    ports = ["D", "Q", "CLK_SYS", "CLK_SCAN", "TEST", "VDD", "VSS"]
    fixture = upset.Fixture("edk_biser", "Q", ("CLK_SYS", "CLK_SCAN"), "D", {"TEST": 0}, (), {}, "flop")
    text = upset.hold_deck(fixture, case, setting, ports, {"o1": 3.0, "Q": 2.9}, upset.Drive(0.3, 0.007, 0.5), 5.0)
    assert "v_clk_sys n_clk_sys 0 0" in text and "v_clk_scan n_clk_scan 0 0" in text
    assert "v_d n_d 0 3" in text
    assert ".ic v(xdut.o1)=3" in text and ".ic v(n_q)=2.9" in text
    assert ".tran 50000n 5m" in text
    assert ".meas tran held find v(n_q) at=5m" in text
    shorter = upset.hold_deck(fixture, case, setting, ports, {"Q": 2.9}, upset.Drive(0.3, 0.007, 0.5), 0.25)
    assert ".tran 2500n 0.25m" in shorter and ".meas tran held find v(n_q) at=0.25m" in shorter


def result_rows(tmp_path, lines):
    path = tmp_path / "full.csv"
    header = "corner,node,class,value,data,edge,offset_ns,qcrit_fc,window,cause,extreme_v,out_v,split,held_v,transient_ns"
    path.write_text(header + "\n" + "\n".join(lines) + "\n")
    return upset.read_rows(path)


@pytest.mark.parametrize("order", [1, -1])
def test_summary_takes_the_least_charge_on_each_side_of_the_window(tmp_path, order):
    lines = ["tt,o1,o1,0,held,rise,-1,120.5,0,glitch,-3,0,0,,0.2",
             "tt,o1,o1,1,held,rise,-1,80.25,0,glitch,-3,0,0,,0.2",
             "tt,o1,o1,0,toggled,rise,0,30.0,1,persistent,-3,0,0,,0.2",
             "tt,o1,o1,1,toggled,rise,0,45.0,1,persistent,-3,0,0,,0.2",
             "tt,o2,o2,0,held,rise,-1,,0,,-3,0,0,,0"][::order]
    latch = result_rows(tmp_path, ["tt,m,latch,0,held,fall,2,70.0,0,persistent,-4,0,0,,1.6",
                                   "tt,m,latch,1,held,fall,2,60.0,0,persistent,-4,0,0,,1.6"][::order])
    text = upset.summary(result_rows(tmp_path, lines), latch)
    assert "``o1``\n     - 80.2\n     - 30.0" in text.replace("80.25", "80.2")
    assert "``o2``\n     - > 500\n     - > 500" in text
    assert "``m`` of edk_dlat_1\n     - 60.0" in text


def test_garbled_results_fail(tmp_path):
    with pytest.raises(Failure, match="unparsed row"):
        result_rows(tmp_path, ["tt,o1,o1,0,held,rise,-1,many,0,glitch,-3,0,0,,0.2"])
    (tmp_path / "other.csv").write_text("a,b\n1,2\n")
    with pytest.raises(Failure, match="not a table"):
        upset.read_rows(tmp_path / "other.csv")
    with pytest.raises(Failure, match="no strike results"):
        upset.read_rows(tmp_path / "absent.csv")


def test_time_step_too_small_goes_on_to_the_next_numerics(monkeypatch):
    seen = []

    def fake(text, folder, setting, minutes):
        seen.append(text)
        if text == "deck 0":
            raise Failure("ngspice failed: doAnalyses: TRAN:  Timestep too small; time = 3.8e-09")
        return "output"

    monkeypatch.setattr(upset, "ngspice", fake)
    assert upset.simulate(lambda k: f"deck {k}", Path("."), {}, 1) == ("output", 1)
    assert seen == ["deck 0", "deck 1"]


def test_other_failures_and_the_last_numerics_fail(monkeypatch):
    def fake(text, folder, setting, minutes):
        raise Failure("ngspice failed: Timestep too small" if text != "deck 0" else "ngspice failed: unknown subckt")

    monkeypatch.setattr(upset, "ngspice", fake)
    with pytest.raises(Failure, match="unknown subckt"):
        upset.simulate(lambda k: f"deck {k}", Path("."), {}, 1)
    with pytest.raises(Failure, match="too small"):
        upset.simulate(lambda k: f"deck {k + 1}", Path("."), {}, 1)


# leaks and holds

def leak_row(top, window=False, kind="storage", qcrit=upset.CEILING_FC, corner="tt"):
    node = upset.Node("Q" if kind == "output" else "xph2_m", "q" if kind == "output" else "ph2", kind)
    return upset.Row(corner, node, upset.Case(0, "toggled", "rise", -0.2), qcrit, top, top, False, window)


def reported(rows, corner="tt", holding=False):
    out = io.StringIO()
    with contextlib.redirect_stdout(out):
        upset.report(rows, upset.BISER, {"corner": corner}, upset.Window(0.1, 0.8), 5.0, holding)
    return {match[1]: float(match[2]) for match in map(FIGURE.match, out.getvalue().splitlines()) if match}


def test_glitch_outside_the_window_is_a_leak():
    row = leak_row(outcome(glitch=True))
    assert row.leak
    assert reported([row])["leaks"] == 1


def test_glitch_inside_the_window_is_no_leak():
    row = leak_row(outcome(glitch=True), window=True)
    assert not row.leak
    assert reported([row])["leaks"] == 0


def test_output_transient_is_no_leak():
    row = leak_row(outcome(glitch=True), kind="output")
    assert not row.leak
    assert reported([row])["leaks"] == 0


def test_strike_below_nothing_is_no_leak():
    assert not leak_row(outcome(glitch=True), qcrit=None).leak


@pytest.mark.parametrize("order", [1, -1])
def test_hold_with_q_wrong_counts_once(order):
    lost = leak_row(outcome(split=True, held=False, held_volts=2.94), corner="ss")
    kept = leak_row(outcome(split=True, held=True, held_volts=0.01), corner="ss")
    figures_now = reported([lost, kept][::order], "ss", holding=True)
    assert figures_now["hold_upsets"] == 1
    assert figures_now["leaks"] == 1
    assert reported([kept, kept], "ss", holding=True)["hold_upsets"] == 0


def test_set_with_no_split_fails():
    with pytest.raises(Failure, match="no strike split O1 and O2 at ss"):
        reported([leak_row(outcome())], "ss", holding=True)
    assert "hold_upsets" not in reported([leak_row(outcome())], "tt", holding=False)


# hold case against the keeper

CELEMT = upset.Fixture("edk_celemt_1", "Y", (), "A", {"B": 0, "TE": 0}, (), {}, "flop")
CELEMT_CDL = ROOT / "cells/edk_celemt_1/edk_celemt_1.cdl"


def keeper_removed(tmp_path):
    """The keeper_removed fault's schematic, patched into a copy of the cells."""
    copy = tmp_path / "tree"
    shutil.copytree(ROOT / "cells", copy / "cells")
    patch = ROOT / "tests/faults/keeper_removed.patch"
    done = subprocess.run(["git", "apply", "--include=cells/edk_celemt_1/edk_celemt_1.cdl", str(patch)],
                          cwd=copy, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    schematic = copy / "cells/edk_celemt_1/edk_celemt_1.cdl"
    assert "MN5" not in schematic.read_text()
    return schematic


def held_apart(tmp_path, schematic, hold_ms):
    """Y = 0 stored with A = 1 and B = 0, so neither stack drives it, held for hold_ms at ss."""
    bench = latch_bench(tmp_path, hold_ms, CELEMT, schematic, "ss")
    vdd = bench.setting["vdd"]
    state = {"Y": 0.0, "sn": 0.0, "sp": 0.0, "ten": vdd, "yb": vdd}
    state = {net: volts for net, volts in state.items() if net == "Y" or net in bench.nets}
    case = upset.Case(1, "held", "rise", 0.0)
    volts, right_now = bench.hold(case, state, 0, tmp_path / "hold", "O1 and O2 apart")
    top = outcome(split=True, held=right_now, held_volts=volts)
    return volts, (tmp_path / "hold/deck.sp").read_text(), leak_row(top, corner="ss", qcrit=None)


def test_keeper_holds_y_and_its_removal_loses_it(tmp_path):
    volts, text, row = held_apart(tmp_path / "kept", CELEMT_CDL, upset.HOLD_MS)
    assert volts < 0.1 * 3.0
    assert ".tran 50000n 5m" in text and ".meas tran held find v(n_y) at=5m" in text
    assert reported([row], "ss", holding=True)["hold_upsets"] == 0

    schematic = keeper_removed(tmp_path)
    volts, text, row = held_apart(tmp_path / "removed", schematic, upset.HOLD_MS)
    assert volts > 0.9 * 3.0
    assert reported([row], "ss", holding=True)["hold_upsets"] == 1

    # an unkept 0 drifts up over tens of microseconds, so a 10 us hold still reads it right
    volts, text, _ = held_apart(tmp_path / "short", schematic, 0.01)
    assert ".tran 100n 0.01m" in text and ".meas tran held find v(n_y) at=0.01m" in text
    assert volts < 0.1 * 3.0


# operating points found by stepping

FAKE_NGSPICE = """#!/bin/sh
{warning}
echo "Note: Transient op finished successfully"
printf ' time v(n_qn)\\n 0 0\\n 1e-9 0\\n 2e-9 0\\n' > wave.txt
echo "held = 0.0"
"""


def fake_ngspice(tmp_path, monkeypatch, warning):
    folder = tmp_path / "bin"
    folder.mkdir(exist_ok=True)
    script = folder / "ngspice"
    script.write_text(FAKE_NGSPICE.format(warning=f'echo "{warning}"' if warning else ""))
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")


@pytest.mark.parametrize("warning", ["Warning: source stepping failed", "Warning: Dynamic gmin stepping failed"])
def test_strike_and_hold_runs_refuse_a_stepped_operating_point(tmp_path, monkeypatch, warning):
    bench = latch_bench(tmp_path)
    fake_ngspice(tmp_path, monkeypatch, warning)
    with pytest.raises(Failure, match=warning):
        upset.simulate(lambda numerics: "* deck\n.end\n", tmp_path / "strike", bench.setting, 1)
    with pytest.raises(Failure, match=warning):
        bench.hold(upset.Case(0, "held", "fall", 2.0), {"m": 0.0}, 1, tmp_path / "hold", "a strike")


def test_same_runs_without_the_warning_pass(tmp_path, monkeypatch):
    bench = latch_bench(tmp_path)
    fake_ngspice(tmp_path, monkeypatch, "")
    assert upset.simulate(lambda numerics: "* deck\n.end\n", tmp_path / "strike", bench.setting, 1)[1] == 0
    assert bench.hold(upset.Case(0, "held", "fall", 2.0), {"m": 0.0}, 0, tmp_path / "hold", "a strike") == (0.0, True)


# limits of the hold time

@pytest.mark.parametrize("hold_ms", [0.0, -1e-9, math.nan, math.inf])
def test_hold_time_past_its_limit_fails(hold_ms):
    with pytest.raises(Failure, match="positive number of ms"):
        upset.check_hold(hold_ms)


def test_hold_time_just_inside_its_limit_passes():
    upset.check_hold(1e-9)


def test_command_refuses_a_zero_hold_time():
    done = run("--cell", "edk_dlat_1", "--corner", "tt", "--hold-ms", "0")
    assert done.returncode == 2
    assert "positive number of ms" in done.stderr


# worst strike times from a finished scan's table

def test_worst_times_read_back_from_the_table(tmp_path):
    rows = [row("ph1", "xph1_m", 1.0, split=True), row("ph2", "xph2_m", -0.1, qcrit=80.0, leak_value=True),
            row("ph2", "xph2_mb", -0.2, qcrit=60.0, leak_value=True, window=True), q_row(0.5, 60.0, 0.4),
            q_row(-0.2, 90.0, 1.0)]
    for item in rows:
        # a wrong Q sits at the other rail, from which the table's reader tells it
        want = upset.expected(upset.BISER, item.case)
        item.top.final = 3.3 * (want if item.top.right else 1 - want)
    persistent = outcome(right=False, final=0.0)
    rows.append(upset.Row("tt", upset.BISER.node("xcel_yb"), upset.Case(1, "held", "fall", 2.0), 200.0, persistent,
                          persistent, True, False))
    path = tmp_path / "full.csv"
    upset.write_rows(path, rows)
    back = upset.table_rows(path, upset.BISER)
    assert [item.leak for item in back] == [item.leak for item in rows] == [False, True, False, False, False, True]
    chosen = {key: (item.node.name, item.case.offset) for key, item in upset.worst_times(back, upset.BISER).items()}
    assert chosen == {key: (item.node.name, item.case.offset)
                      for key, item in upset.worst_times(rows, upset.BISER).items()}


def test_table_with_an_unknown_node_fails(tmp_path):
    path = tmp_path / "full.csv"
    upset.write_rows(path, [row("ph1", "xph1_m", 1.0, split=True)])
    with pytest.raises(Failure, match="unparsed row"):
        upset.table_rows(path, upset.LATCH)
    path.write_text(path.read_text().replace(",rise,", ",middle,"))
    with pytest.raises(Failure, match="unparsed row"):
        upset.table_rows(path, upset.BISER)
