import pytest

from conftest import ROOT, extracted
from edkeep import modes, setuphold
from edkeep.char import liberty
from edkeep.modes import Failure

LATCH = setuphold.ARCS["edk_dlat_1"][0]
SLICE = setuphold.ARCS["edk_biser"][0]
INDEX = "0.05, 0.12, 0.3, 0.8, 2"

# rows of the related pin slew, columns of the data slew; unequal neighbours around (1.1, 0.4)
ROWS = [[0.11, 0.12, 0.13, 0.14, 0.15],
        [0.21, 0.22, 0.23, 0.24, 0.25],
        [0.31, 0.32, 0.33, 0.34, 0.35],
        [0.41, 0.42, 0.10, 0.20, 0.45],
        [0.51, 0.52, 0.30, 0.60, 0.55]]


def table_text(kind, rows, template="constraint_template_5x5"):
    if template == "scalar":
        return f'{kind} (scalar) {{ values ("{rows}"); }}'
    lines = ", ".join(f'"{", ".join(map(str, row))}"' for row in rows)
    return f"{kind} ({template}) {{ values ({lines}); }}"


def library_text(rise=ROWS, fall=ROWS, hold_rise="-0.125", hold_fall="-0.1", swapped=False, cell="edk_dlat_1",
                 pin="D", related="G"):
    first, second = ("constrained_pin_transition", "related_pin_transition") if swapped else \
        ("related_pin_transition", "constrained_pin_transition")
    setup = "".join(table_text(kind, rows) for kind, rows in (("rise_constraint", rise), ("fall_constraint", fall))
                    if rows is not None)
    return f"""library (test) {{
  time_unit : "1ns";
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  lu_table_template (constraint_template_5x5) {{
    variable_1 : {first};
    variable_2 : {second};
    index_1 ("{INDEX}");
    index_2 ("{INDEX}");
  }}
  cell ({cell}) {{
    pin ({pin}) {{
      direction : input;
      timing () {{
        related_pin : "{related}";
        timing_type : setup_falling;
        {setup}
      }}
      timing () {{
        related_pin : "{related}";
        timing_type : hold_falling;
        {table_text("rise_constraint", hold_rise, "scalar")}
        {table_text("fall_constraint", hold_fall, "scalar")}
      }}
    }}
  }}
}}
"""


def limits(text, tmp_path):
    path = tmp_path / "test.lib"
    path.write_text(text)
    library, _ = setuphold.read_library(path)
    return {(limit.kind, limit.rising, limit.clock_slew, limit.data_slew): limit.value
            for limit in setuphold.limits(library, [LATCH], path)}


def transposed(rows):
    return [list(column) for column in zip(*rows)]


# liberty

def test_interpolation_matches_a_hand_worked_value():
    library = liberty.parse(library_text())
    table = setuphold.constraint_table(library, LATCH, "setup", True, "test")
    # t = (1.1 - 0.8) / 1.2 = 0.25 and u = (0.4 - 0.3) / 0.5 = 0.2 between 0.10, 0.30 (down) and 0.20, 0.60 (right)
    hand = 0.75 * 0.8 * 0.10 + 0.25 * 0.8 * 0.30 + 0.75 * 0.2 * 0.20 + 0.25 * 0.2 * 0.60
    assert setuphold.interpolate(table, library, 1.1, 0.4, "test") == pytest.approx(hand, abs=1e-12)
    assert setuphold.interpolate(table, library, 0.8, 2.0, "test") == 0.45
    # beyond the last index the last pair is extended: 0.55 + (0.55 - 0.45) / 1.2 * 1.0
    assert setuphold.interpolate(table, library, 3.0, 2.0, "test") == pytest.approx(0.55 + 0.1 / 1.2)


def test_interpolation_in_both_orders():
    # falling neighbours, and the template with its variables swapped over the transposed table
    falling = [[1 - value for value in row] for row in ROWS]
    library = liberty.parse(library_text(rise=falling))
    table = setuphold.constraint_table(library, LATCH, "setup", True, "test")
    hand = 0.75 * 0.8 * 0.90 + 0.25 * 0.8 * 0.70 + 0.75 * 0.2 * 0.80 + 0.25 * 0.2 * 0.40
    assert setuphold.interpolate(table, library, 1.1, 0.4, "test") == pytest.approx(hand, abs=1e-12)

    library = liberty.parse(library_text(rise=transposed(ROWS), swapped=True))
    table = setuphold.constraint_table(library, LATCH, "setup", True, "test")
    hand = 0.75 * 0.8 * 0.10 + 0.25 * 0.8 * 0.30 + 0.75 * 0.2 * 0.20 + 0.25 * 0.2 * 0.60
    assert setuphold.interpolate(table, library, 1.1, 0.4, "test") == pytest.approx(hand, abs=1e-12)


def test_points_read_both_edge_tables_and_scalars(tmp_path):
    found = limits(library_text(fall=transposed(ROWS)), tmp_path)
    assert len(found) == 2 * 2 * len(setuphold.SLEWS)
    assert found["setup", True, 2.0, 0.05] == 0.51
    assert found["setup", False, 2.0, 0.05] == 0.15
    assert found["setup", True, 1.4, 0.55] == pytest.approx((0.10 + 0.30 + 0.20 + 0.60) / 4)
    assert found["hold", True, 0.8, 2.0] == -0.125
    assert found["hold", False, 1.4, 0.55] == -0.1


@pytest.mark.parametrize("text, message", [
    (library_text(cell="edk_other"), "no cell edk_dlat_1"),
    (library_text(pin="D1"), "edk_dlat_1 has no pin D"),
    (library_text(related="G1"), "has no setup_falling arc against G"),
    (library_text(fall=None), "has no fall_constraint"),
    (library_text(rise=ROWS[:4]), "is not 5 rows of 5 values"),
    (library_text(rise=[row[:4] for row in ROWS]), "is not 5 rows of 5 values"),
    (library_text(hold_rise="0.1, 0.2"), "holds 2 values, not one"),
    (library_text(hold_fall="x"), "no number"),
    (library_text().replace('index_2 ("0.05, 0.12, 0.3, 0.8, 2")', 'index_2 ("0.05, 0.3, 0.12, 0.8, 2")'),
     "does not rise strictly"),
    (library_text().replace("constraint_template_5x5 {", "other_template {").replace(
        "lu_table_template (constraint_template_5x5)", "lu_table_template (other)"), "no lu_table_template"),
    (library_text().replace("related_pin_transition", "input_net_transition"), "which a constraint does not take"),
])
def test_a_missing_or_garbled_liberty_entry_is_an_error(tmp_path, text, message):
    with pytest.raises(Failure, match=message):
        limits(text, tmp_path)


def test_a_missing_or_unreadable_liberty_file_is_an_error(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(Failure, match="Liberty file not found"):
        setuphold.read_library(tmp_path / "none.lib")
    path = tmp_path / "cut.lib"
    path.write_text(library_text()[:400])
    with pytest.raises(Failure):
        setuphold.read_library(path)
    assert setuphold.main(["--cell", "edk_dlat_1", "--corner", "tt", "--liberty", str(tmp_path / "none.lib"),
                           "--dir", str(tmp_path / "run")]) == 2


# judging

def limit(value, kind="setup", arc=LATCH):
    return setuphold.Limit(arc, kind, True, 0.8, 0.05, value)


def threshold(flip):
    """A stand-in cell that keeps the wanted value exactly when the data edge is at flip or beyond."""
    return lambda value: value >= flip


def test_tolerance_takes_the_larger_of_its_branches():
    assert limit(0.1).tolerance == pytest.approx(0.005)
    assert limit(-0.2).tolerance == pytest.approx(0.01)
    assert limit(0.039).tolerance == 0.002
    assert limit(-0.01).tolerance == 0.002
    assert limit(0.0).tolerance == 0.002


def placed(edge, kind, side):
    """A limit whose L + tol (side +1) or L - tol (side -1) lies exactly at edge."""
    value = edge
    for _ in range(50):
        value = edge - side * limit(value).tolerance
    return limit(value, kind)


@pytest.mark.parametrize("kind, flip", [("setup", 0.3), ("hold", 0.025), ("hold", -0.125), ("setup", 0.01)])
def test_each_limit_is_judged_just_inside_and_just_outside(kind, flip):
    nudge = 1e-4

    # exactly at the flip point: no miss
    outcome = setuphold.evaluate(limit(flip, kind), threshold(flip))
    assert (outcome.beyond, outcome.inside, outcome.reasons) == (True, False, [])

    # L + tol just passes: no miss
    outcome = setuphold.evaluate(placed(flip + nudge, kind, 1), threshold(flip))
    assert (outcome.beyond, outcome.inside, outcome.reasons) == (True, False, [])

    # L + tol just fails: optimistic
    outcome = setuphold.evaluate(placed(flip - nudge, kind, 1), threshold(flip))
    assert not outcome.beyond and not outcome.inside and "optimistic" in outcome.reasons[0]

    # L - tol just fails: no miss
    outcome = setuphold.evaluate(placed(flip - nudge, kind, -1), threshold(flip))
    assert (outcome.beyond, outcome.inside, outcome.reasons) == (True, False, [])

    # L - tol just passes: pessimistic
    outcome = setuphold.evaluate(placed(flip + nudge, kind, -1), threshold(flip))
    assert outcome.beyond and outcome.inside and "pessimistic" in outcome.reasons[0]


@pytest.mark.parametrize("value, tried", [(0.3, (0.315, 0.285)), (-0.125, (-0.11875, -0.13125)),
                                          (0.025, (0.027, 0.023)), (-0.01, (-0.008, -0.012))])
def test_the_runs_are_one_tolerance_either_side(value, tried):
    asked = []
    setuphold.evaluate(limit(value, "hold"), lambda at: asked.append(at) or True)
    assert asked == [pytest.approx(tried[0], abs=1e-12), pytest.approx(tried[1], abs=1e-12)]


def found(final, lowest=None, highest=None, index=0):
    return {f"final{index}": final, f"lowest{index}": final if lowest is None else lowest,
            f"highest{index}": final if highest is None else highest}


def test_judge_reads_both_rails_glitches_and_neither():
    setup = setuphold.trial(limit(0.2), 0.2, 1 / 0.6, 3.3)
    hold = setuphold.trial(limit(0.1, "hold"), 0.1, 1 / 0.6, 3.3)
    # QN of the latch holds the inverse: setup of a rising D wants 0, hold wants 1
    assert setup.wanted == (0,) and hold.wanted == (1,)
    assert setuphold.judge(setup, found(0.3), 3.3, "test")
    assert not setuphold.judge(setup, found(3.0), 3.3, "test")
    assert setuphold.judge(hold, found(3.2, lowest=1.7), 3.3, "test")
    assert not setuphold.judge(hold, found(3.2, lowest=1.6), 3.3, "test")
    # a setup may cross half swing on its way
    assert setuphold.judge(setup, found(0.1, highest=3.3), 3.3, "test")
    for volts in (0.34, 2.96, 1.65):
        with pytest.raises(Failure, match="at neither level"):
            setuphold.judge(setup, found(volts), 3.3, "test")


def test_judge_needs_every_net_of_a_slice():
    run = setuphold.trial(limit(0.1, arc=SLICE), 0.1, 1 / 0.6, 3.0)
    assert run.nets == ("xdut.xph2_m", "xdut.xla_m") and run.wanted == (0, 0)
    assert setuphold.judge(run, found(0.0) | found(0.1, index=1), 3.0, "test")
    assert not setuphold.judge(run, found(0.0) | found(2.9, index=1), 3.0, "test")
    assert not setuphold.judge(run, found(2.9) | found(0.0, index=1), 3.0, "test")
    with pytest.raises(Failure, match="xdut.xla_m ends at 1.5 V"):
        setuphold.judge(run, found(2.9) | found(1.5, index=1), 3.0, "test")
    with pytest.raises(Failure, match="no final1"):
        setuphold.judge(run, found(0.0), 3.0, "test")


def test_sequence_writes_holds_and_reopens_before_the_edges():
    factor = 1 / 0.6
    for kind, value, clock, data in (("setup", 0.5, 2.0, 2.0), ("hold", -0.125, 0.8, 0.05), ("hold", 0.3, 2.0, 0.55)):
        run = setuphold.trial(setuphold.Limit(SLICE, kind, False, clock, data, value), value, factor, 3.3)
        sources = dict(run.sources)
        enable, edge = sources["CLK_SYS"], sources["D"]
        assert sources["CLK_SCAN"] == enable
        # the clock is low (open) at the start, high for 2 ns, then low until the edge under test
        assert [volts for _, volts in enable] == [0, 0, 3.3, 3.3, 0, 0, 3.3]
        assert enable[3][0] - enable[1][0] == pytest.approx(2.0)
        reopened = enable[4][0]
        assert enable[5][0] >= reopened + 1.5 - 1e-9
        assert edge[1][0] >= reopened + 0.5 - 1e-9
        assert [volts for _, volts in edge] == [3.3, 3.3, 0]
        assert enable[6][0] - enable[5][0] == pytest.approx(clock * factor)
        assert edge[2][0] - edge[1][0] == pytest.approx(data * factor)
        middle = (edge[1][0] + edge[2][0]) / 2
        assert middle - run.closing == pytest.approx(value if kind == "hold" else -value)
        assert run.end == pytest.approx(max(enable[6][0], edge[2][0]) + 3.0)


# ngspice

def test_latch_stores_a_long_setup_and_loses_a_negative_one(tmp_path):
    netlist = extracted("edk_dlat_1")
    corner = modes.CORNERS["tt"]
    header, _ = modes.standalone_header(corner, tmp_path)
    directions = modes.pin_directions(ROOT / "cells/edk_dlat_1/edk_dlat_1.cdl", "edk_dlat_1")
    ports, _ = modes.subcircuit_ports(netlist.read_text(), "edk_dlat_1", netlist)
    points = (setuphold.Limit(LATCH, "setup", True, 2.0, 0.05, 1.0),
              setuphold.Limit(LATCH, "setup", False, 0.8, 2.0, -0.5))
    job = setuphold.Job(LATCH, "setup", points, tuple(ports), tuple(directions.items()), str(header.resolve()),
                        str(netlist), corner.vdd, 1 / 0.6, str(tmp_path / "session"))
    first, second = setuphold.run_job(job)
    assert (first.beyond, first.inside) == (True, True)
    assert (second.beyond, second.inside) == (False, False)
    assert "optimistic" in second.reasons[0] and "pessimistic" in first.reasons[0]
    assert (tmp_path / "session/setuphold.log").read_text().count("meas tran final0") == 4
    # the open start runs only where the in-use start stored the data
    assert (tmp_path / "session/open/setuphold.log").read_text().count("meas tran final0") == 2


def test_latch_bench_prints_every_point_and_its_figures(tmp_path, capsys, monkeypatch):
    # a setup and a hold of 1 ns at every point, pessimistic everywhere
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    wide = [[1.0] * 5] * 5
    path = tmp_path / "wide.lib"
    path.write_text(library_text(rise=wide, fall=wide, hold_rise="1.0", hold_fall="1.0"))
    assert setuphold.main(["--cell", "edk_dlat_1", "--corner", "tt", "--liberty", str(path),
                           "--netlist", str(extracted("edk_dlat_1")), "--dir", str(tmp_path / "run")]) == 0
    lines = capsys.readouterr().out.splitlines()
    points = [line for line in lines if line.startswith("edk_dlat_1  ")]
    count = 4 * len(setuphold.SLEWS)
    assert len(points) == count
    assert all(line.endswith("ns stored") and line.count(" stored") == 2 for line in points)
    assert sum(line.startswith("miss  edk_dlat_1 ") and "pessimistic" in line for line in lines) == count
    assert lines[-3:] == [f"misses = {count}", "optimistic = 0", f"points = {count}"]


def test_latch_bench_counts_the_optimistic_points(tmp_path, capsys, monkeypatch):
    # a setup and a hold of -1 ns at every point, far short of what the latch needs
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    short = [[-1.0] * 5] * 5
    path = tmp_path / "short.lib"
    path.write_text(library_text(rise=short, fall=short, hold_rise="-1.0", hold_fall="-1.0"))
    assert setuphold.main(["--cell", "edk_dlat_1", "--corner", "tt", "--liberty", str(path),
                           "--netlist", str(extracted("edk_dlat_1")), "--dir", str(tmp_path / "run")]) == 0
    lines = capsys.readouterr().out.splitlines()
    count = 4 * len(setuphold.SLEWS)
    assert sum(line.startswith("miss  edk_dlat_1 ") and "optimistic" in line for line in lines) == count
    assert lines[-3:] == [f"misses = {count}", f"optimistic = {count}", f"points = {count}"]


def test_open_start_keeps_the_enable_open_to_the_same_closing_edge():
    factor = 1 / 0.6
    limit = setuphold.Limit(SLICE, "setup", True, 0.8, 0.3, 0.2)
    used = setuphold.trial(limit, 0.2, factor, 3.3)
    opened = setuphold.trial(limit, 0.2, factor, 3.3, "open")
    enable = dict(opened.sources)["CLK_SYS"]
    assert [volts for _, volts in enable] == [0, 0, 3.3]
    assert enable[1:] == dict(used.sources)["CLK_SYS"][5:]
    assert dict(opened.sources)["D"] == dict(used.sources)["D"]
    assert (opened.closing, opened.end, opened.wanted) == (used.closing, used.end, used.wanted)
