import re
import shutil
from pathlib import Path

import pytest

from edkeep import modes
from edkeep.char import liberty
from edkeep.char.netlist import read_netlist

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

# At tt the setup figures lie 2 to 19 ps before the time at which the scan output flips, but the hold of the
# scan input rising lies 41 to 44 ps after it, because the characteriser also rejects a dip of xla_m past half
# swing that the output never shows. Four bisection steps (62.5 ps) cover that and one more step, and stay far
# below the 263 ps (edk_biser) and 638 ps (edk_mbiser) that a sign swap of this hold moves it.
MARGIN = 4 * 15.625e-12


def constraint(pin, kind, edge):
    for timing in pin.all("timing"):
        if timing.get("timing_type") == kind and str(timing.get("related_pin")).strip('"') == "SCA":
            group = timing.first(edge)
            assert group is not None, f"{LIBERTY}: {kind} of {pin.name} against SCA has no {edge}"
            rows = liberty.values(group)
            assert len(rows) == 1 and len(rows[0]) == 1, f"{LIBERTY}: {kind} {edge} of {pin.name} is not a scalar"
            return rows[0][0] * 1e-9
    raise AssertionError(f"{LIBERTY}: {pin.name} has no {kind} against SCA")


def figures(path, name, scan_in):
    """Setup of the scan input falling and its hold rising against the SCA fall, in s."""
    library = liberty.read(path)
    assert str(library.get("time_unit")).strip('"') == "1ns", f"{path}: the time unit is not 1ns"
    cell = library.first("cell", name)
    assert cell is not None, f"{path}: no cell {name}"
    pin = cell.first("pin", scan_in)
    assert pin is not None, f"{path}: {name} has no pin {scan_in}"
    return constraint(pin, "setup_falling", "fall_constraint"), constraint(pin, "hold_falling", "rise_constraint")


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
    offset, rising, expected = trials(*figures(LIBERTY, cell, scan_in))[name]
    assert shift(deck, tmp_path, netlists[cell], offset, rising) == expected
