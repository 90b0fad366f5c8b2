import re
import shutil
from pathlib import Path

import pytest

from edkeep import modes
from edkeep.char import liberty
from edkeep.char.netlist import read_netlist

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests/cases/hand/biser_si_sca.sp"
LIBERTY = ROOT / "lib/edkeep_tt_3p30V_25C.lib"
CORNER = modes.CORNERS["tt"]
PORTS = ("D", "Q", "SI", "SO", "TEST", "CAPTURE", "UPDATE", "SCA", "SCB", "CLK_SYS", "CLK_SCAN", "VDD", "VSS")

# At tt the setup figures lie 6 to 14 ps before the SI time at which SO flips, but the hold of SI rising lies
# 41 ps after it, because the characteriser also rejects a dip of xla_m past half swing that SO never shows.
# Four bisection steps (62.5 ps) cover that and one more step, and stay far below the 263 ps that a sign
# swap of this hold moves it.
MARGIN = 4 * 15.625e-12


def constraint(pin, kind, edge):
    for timing in pin.all("timing"):
        if timing.get("timing_type") == kind and str(timing.get("related_pin")).strip('"') == "SCA":
            group = timing.first(edge)
            assert group is not None, f"{LIBERTY}: {kind} of SI against SCA has no {edge}"
            rows = liberty.values(group)
            assert len(rows) == 1 and len(rows[0]) == 1, f"{LIBERTY}: {kind} {edge} of SI is not a scalar"
            return rows[0][0] * 1e-9
    raise AssertionError(f"{LIBERTY}: SI has no {kind} against SCA")


def figures(path):
    """Setup of SI falling and hold of SI rising against the SCA fall, in s."""
    library = liberty.read(path)
    assert str(library.get("time_unit")).strip('"') == "1ns", f"{path}: the time unit is not 1ns"
    cell = library.first("cell", "edk_biser")
    assert cell is not None, f"{path}: no cell edk_biser"
    pin = cell.first("pin", "SI")
    assert pin is not None, f"{path}: edk_biser has no pin SI"
    return constraint(pin, "setup_falling", "fall_constraint"), constraint(pin, "hold_falling", "rise_constraint")


def trials(setup, hold):
    """SI time less SCA fall time, 1 for SI rising, and the SO level expected, of each run."""
    return {
        "setup_earlier": (-setup - MARGIN, 0, 0),
        "setup_later": (-setup + MARGIN, 0, 1),
        "hold_later": (hold + MARGIN, 1, 0),
        "hold_earlier": (hold - MARGIN, 1, 1),
    }


def shift(folder, netlist, offset, rising):
    """SO level after SCB has copied LA into LB, from one run of the hand-written deck."""
    folder.mkdir(parents=True, exist_ok=True)
    _, spiceinit = modes.standalone_header(CORNER, folder)
    shutil.copyfile(netlist, folder / "slice.spice")

    text = DECK.read_text()
    for name, value in (("si_offset", f"{offset * 1e12:.3f}p"), ("si_rising", str(rising))):
        text, count = re.subn(rf"^\.param {name}=\S+$", f".param {name}={value}", text, flags=re.M)
        assert count == 1, f"{DECK}: no .param {name} line"
    (folder / "deck.sp").write_text(text)
    output = modes.run_deck(folder, 2, spiceinit)

    levels = {}
    for name in ("so_loaded", "so_end"):
        match = re.search(rf"^{name}\s*=\s*(\S+)", output, re.M)
        assert match, f"{folder}: no {name} measure\n{output[-2000:]}"
        levels[name] = modes.classify(float(match[1]), CORNER.vdd)
        assert levels[name] is not None, f"{folder}: {name} is {match[1]} V, in neither band"
    assert levels["so_loaded"] == rising, f"{folder}: the first pulses did not load the new value into LB"
    return levels["so_end"]


@pytest.fixture(scope="module")
def netlist(biser_netlist):
    # the deck connects the slice by position
    assert read_netlist(biser_netlist, "edk_biser").ports == PORTS
    return biser_netlist


@pytest.mark.parametrize("name", ["setup_earlier", "setup_later", "hold_later", "hold_earlier"])
def test_si_against_sca_fall_matches_the_liberty(netlist, tmp_path, name):
    offset, rising, expected = trials(*figures(LIBERTY))[name]
    assert shift(tmp_path, netlist, offset, rising) == expected
