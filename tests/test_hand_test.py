import re
import shutil
from pathlib import Path

import pytest

from edkeep import modes
from edkeep.char import liberty
from edkeep.char.netlist import read_netlist

ROOT = Path(__file__).resolve().parents[1]
LIBERTY = ROOT / "lib/edkeep_tt_3p30V_25C.lib"
DECK = ROOT / "tests/cases/hand/mbiser_test_q.sp"
CORNER = modes.CORNERS["tt"]
PORTS = ("D", "Q", "SDI", "SDO", "TEST", "CAPTURE", "SHIFT", "UPDATE", "SCA", "SCB", "CLK_SYS", "CLK_SCAN", "VDD",
         "VSS")
# within 5 % or 2 ps, whichever is larger, as the sign-off arcs check allows
RELATIVE = 0.05
ABSOLUTE = 2e-12
TABLES = {"rise": ("cell_rise", "rise_transition"), "fall": ("cell_fall", "fall_transition")}
THRESHOLDS = {
    "delay_pct": ("input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise",
                  "output_threshold_pct_fall"),
    "lower_pct": ("slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall"),
    "upper_pct": ("slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall"),
}


def attribute(group, name, where):
    value = group.get(name)
    assert value is not None, f"{LIBERTY}: {where} has no {name}"
    return value


def number(group, name, where):
    return float(str(attribute(group, name, where)).strip('"'))


def header(library):
    """Thresholds in percent, one set for TEST and Q, and the slew derate."""
    assert str(attribute(library, "time_unit", "the library")).strip('"') == "1ns", f"{LIBERTY}: time unit is not 1ns"
    load_unit = attribute(library, "capacitive_load_unit", "the library")
    assert tuple(load_unit) == ("1", "pf"), f"{LIBERTY}: capacitive load unit is {load_unit}, not (1, pf)"
    thresholds = {}
    for setting, names in THRESHOLDS.items():
        found = {name: number(library, name, "the library") for name in names}
        # the deck takes one set of thresholds for both pins and both edges
        assert len(set(found.values())) == 1, f"{LIBERTY}: thresholds differ between edges or pins: {found}"
        thresholds[setting] = found[names[0]]
    return thresholds, number(library, "slew_derate_from_library", "the library")


def breakpoints(library, table, name, where):
    entry = table.get(name)
    if entry is None:
        template = library.first("lu_table_template", table.name)
        assert template is not None, f"{LIBERTY}: {where} has no {name} and no template {table.name}"
        entry = attribute(template, name, f"template {table.name}")
    return [float(word) for word in ",".join(entry).split(",") if word.strip()]


def arc(library, edge):
    """Slew and load of the middle point in s and F, and the delay and Q transition there in s."""
    cell = library.first("cell", "edk_mbiser")
    assert cell is not None, f"{LIBERTY}: no cell edk_mbiser"
    pin = cell.first("pin", "Q")
    assert pin is not None, f"{LIBERTY}: edk_mbiser has no pin Q"
    timings = [timing for timing in pin.all("timing") if str(timing.get("related_pin")).strip('"') == "TEST"
               and timing.get("timing_type", "combinational") == "combinational"]
    assert len(timings) == 1, f"{LIBERTY}: edk_mbiser Q has {len(timings)} combinational arcs from TEST, not 1"

    figures = []
    for kind in TABLES[edge]:
        where = f"edk_mbiser TEST-Q {kind}"
        table = timings[0].first(kind)
        assert table is not None, f"{LIBERTY}: edk_mbiser Q from TEST has no {kind}"
        slews = breakpoints(library, table, "index_1", where)
        loads = breakpoints(library, table, "index_2", where)
        rows = liberty.values(table)
        assert len(rows) == len(slews) and all(len(row) == len(loads) for row in rows), \
            f"{LIBERTY}: {where} is not {len(slews)} by {len(loads)}"
        row, column = len(slews) // 2, len(loads) // 2
        figures.append((slews[row] * 1e-9, loads[column] * 1e-12, rows[row][column] * 1e-9))
    (slew, load, delay), (same_slew, same_load, transition) = figures
    assert (slew, load) == (same_slew, same_load), f"{LIBERTY}: {TABLES[edge]} of TEST-Q have other breakpoints"
    return slew, load, delay, transition


def simulate(folder, netlist, rising, slew, load, thresholds):
    """Delay and Q transition in s, between the thresholds, from one run of the hand-written deck."""
    folder.mkdir(parents=True, exist_ok=True)
    _, spiceinit = modes.standalone_header(CORNER, folder)
    shutil.copyfile(netlist, folder / "slice.spice")

    settings = {"q_rising": str(rising), "slew": f"{slew * 1e12:.4f}p", "load": f"{load * 1e15:.4f}f"}
    settings |= {name: f"{value:g}" for name, value in thresholds.items()}
    text = DECK.read_text()
    for name, value in settings.items():
        text, count = re.subn(rf"^\.param {name}=\S+$", f".param {name}={value}", text, flags=re.M)
        assert count == 1, f"{DECK}: no .param {name} line"
    (folder / "deck.sp").write_text(text)
    output = modes.run_deck(folder, 2, spiceinit)

    found = {}
    for name in ("q_start", "o1_start", "o2_start", "delay", "transition", "q_end"):
        match = re.search(rf"^{name}\s*=\s*(\S+)", output, re.M)
        assert match, f"{folder}: no {name} measure\n{output[-2000:]}"
        found[name] = float(match[1])

    # the forced start must survive until TEST moves, and Q must end at the other rail
    expected = {"q_start": 1 - rising, "o1_start": 1 - rising, "o2_start": rising, "q_end": rising}
    for name, level in expected.items():
        seen = modes.classify(found[name], CORNER.vdd)
        assert seen == level, f"{folder}: {name} is {found[name]:.4g} V, not level {level}"
    return found["delay"], found["transition"]


def close(measured, table):
    return abs(measured - table) <= max(RELATIVE * abs(table), ABSOLUTE)


@pytest.mark.parametrize("edge", sorted(TABLES))
def test_test_to_q_matches_the_liberty(mbiser_netlist, tmp_path, edge):
    # the deck connects the slice by position
    assert read_netlist(mbiser_netlist, "edk_mbiser").ports == PORTS
    library = liberty.read(LIBERTY)
    thresholds, derate = header(library)
    slew, load, delay, transition = arc(library, edge)

    # a Liberty slew times the derate is the time between the slew thresholds
    measured_delay, measured_slew = simulate(tmp_path, mbiser_netlist, int(edge == "rise"), slew * derate, load,
                                             thresholds)
    measured_transition = measured_slew / derate

    report = (f"Q {edge} at slew {slew * 1e12:.0f} ps, load {load * 1e15:g} fF: delay {delay * 1e12:.2f} ps in the "
              f"Liberty, {measured_delay * 1e12:.2f} ps in ngspice; transition {transition * 1e12:.2f} ps in the "
              f"Liberty, {measured_transition * 1e12:.2f} ps in ngspice")
    assert close(measured_delay, delay) and close(measured_transition, transition), report
