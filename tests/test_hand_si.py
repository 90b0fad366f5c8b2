import re
import shutil
from pathlib import Path

import pytest

from edkeep import modes
from edkeep.char import liberty
from edkeep.char.netlist import read_netlist
from edkeep.verilog import constraint as read_constraint

ROOT = Path(__file__).resolve().parents[1]
LIBERTY = ROOT / "lib/edkeep_tt_3p30V_25C.lib"
CORNER = modes.CORNERS["tt"]
# deck, scan input and ports in the order of the extracted slice
SLICES = {
    "edk_biser": (ROOT / "tests/cases/hand/biser_si_sca.sp", "SI",
                  ("D", "Q", "SI", "SO", "TEST", "CAPTURE", "UPDATE", "SCA", "SCB", "CLK_SYS", "CLK_SCAN", "VDD",
                   "VSS")),
    "edk_mbiser": (ROOT / "tests/cases/hand/mbiser_sdi_sca.sp", "SDI",
                   ("D", "Q", "SDI", "SDO", "TEST", "CAPTURE", "SHIFT", "UPDATE", "SCA", "SCB", "CLK_SYS",
                    "CLK_SCAN", "VDD", "VSS")),
}

# At tt the setup figures lie 5 to 37 ps before the time at which the scan output flips, because these decks load
# the old bit by a fresh write where the characteriser starts from a closed latch that holds it, and the hold of the
# scan input rising lies 40 ps after it, because the characteriser also rejects a dip of xla_m past half swing that
# the output never shows. A margin of 62.5 ps covers both, and stays far below the 264 ps (edk_biser) and 646 ps
# (edk_mbiser) that a sign swap of this hold moves it.
MARGIN = 62.5e-12


def deck_slew(deck):
    """Slew in ns of the one ramp with which the deck drives SCA, SCB and the scan input."""
    match = re.search(r"^\.param ramp=\{([0-9.]+)p/0\.6\}$", deck.read_text(), re.M)
    assert match, f"{deck}: no .param ramp={{Sp/0.6}} line"
    return float(match[1]) * 1e-3


def constraint(library, pin, kind, edge, slew):
    for timing in pin.all("timing"):
        if timing.get("timing_type") == kind and str(timing.get("related_pin")).strip('"') == "SCA":
            where = f"{LIBERTY}: {kind} {edge} of {pin.name}"
            return read_constraint(timing.first(edge), library, where).at(slew, slew, where) * 1e-9
    raise AssertionError(f"{LIBERTY}: {pin.name} has no {kind} against SCA")


def figures(path, name, scan_in, slew):
    """Setup of the scan input falling and its hold rising against the SCA fall, in s, at one slew of both."""
    library = liberty.read(path)
    assert str(library.get("time_unit")).strip('"') == "1ns", f"{path}: the time unit is not 1ns"
    cell = library.first("cell", name)
    assert cell is not None, f"{path}: no cell {name}"
    pin = cell.first("pin", scan_in)
    assert pin is not None, f"{path}: {name} has no pin {scan_in}"
    return (constraint(library, pin, "setup_falling", "fall_constraint", slew),
            constraint(library, pin, "hold_falling", "rise_constraint", slew))


def trials(setup, hold):
    """Scan input time less SCA fall time, 1 for the input rising, and the scan output level expected, of each run."""
    return {
        "setup_earlier": (-setup - MARGIN, 0, 0),
        "setup_later": (-setup + MARGIN, 0, 1),
        "hold_later": (hold + MARGIN, 1, 0),
        "hold_earlier": (hold - MARGIN, 1, 1),
    }


def shift(deck, folder, netlist, offset, rising):
    """Scan output level after SCB has copied LA into LB, from one run of the hand-written deck."""
    folder.mkdir(parents=True, exist_ok=True)
    _, spiceinit = modes.standalone_header(CORNER, folder)
    shutil.copyfile(netlist, folder / "slice.spice")

    text = deck.read_text()
    for name, value in (("si_offset", f"{offset * 1e12:.3f}p"), ("si_rising", str(rising))):
        text, count = re.subn(rf"^\.param {name}=\S+$", f".param {name}={value}", text, flags=re.M)
        assert count == 1, f"{deck}: no .param {name} line"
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
def netlists(biser_netlist, mbiser_netlist):
    return {"edk_biser": biser_netlist, "edk_mbiser": mbiser_netlist}


@pytest.mark.parametrize("cell", sorted(SLICES))
@pytest.mark.parametrize("name", ["setup_earlier", "setup_later", "hold_later", "hold_earlier"])
def test_scan_input_against_sca_fall_matches_the_liberty(netlists, tmp_path, cell, name):
    deck, scan_in, ports = SLICES[cell]
    # the deck connects the slice by position
    assert read_netlist(netlists[cell], cell).ports == ports
    offset, rising, expected = trials(*figures(LIBERTY, cell, scan_in, deck_slew(deck)))[name]
    assert shift(deck, tmp_path, netlists[cell], offset, rising) == expected
