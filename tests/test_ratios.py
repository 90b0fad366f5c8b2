import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from edkeep import modes, ratios
from edkeep.char.netlist import read_netlist

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/ratios"
DECK = ROOT / "tests/cases/hand/biser_energy.sp"
TT, SS = (file for _, file in ratios.CORNERS)
PORTS = ("D", "Q", "SI", "SO", "TEST", "CAPTURE", "UPDATE", "SCA", "SCB", "CLK_SYS", "CLK_SCAN", "VDD", "VSS")

# by hand from the test inputs, energy tables in pJ, leakage in nW, times in ns
# edk_biser: area 40 x 14 = 560, leakage 200
#   energy (1.0 + 1.2) / 2 + 0.8 + (0.4 + 0.6) / 2 pJ + 200 nW x 25 ns = 2400 + 5 = 2405 fJ
#   CLK to Q max(0.6, 0.7) = 0.7, D to Q max(0.1, 0.08) + 0.7 = 0.8, each setup the middle of its 5 by 5 table,
#   whose other entries are all larger
# edk_mbiser: area 45 x 14 = 630, leakage 300
#   energy (1.1 + 1.3) / 2 + max(0.9, 1.0) + (0.5 + 0.7) / 2 pJ + 300 nW x 25 ns = 2800 + 7.5 = 2807.5 fJ
#   CLK to Q max(0.9, 0.75) = 0.9, D to Q max(0.12, 0.15) + 0.9 = 1.05
HAND = {"area": 630 / 560, "leakage": 300 / 200, "energy": 2807.5 / 2405, "clk_to_q": 0.9 / 0.7, "d_to_q": 1.05 / 0.8}

# the tables of SO, SDO and CLK_SCAN (6 to 8 pJ) describe the same runs as those of Q and CLK_SYS, and the
# groups under TEST, or with the clocks apart (4 to 9 pJ), are not system mode, so none of them may show here
BISER_PARTS = {"clk_rise_q_rise": 1000, "clk_rise_q_fall": 1200, "clk_fall": 800, "d_rise": 400, "d_fall": 600,
               "leakage": 5}
MBISER_PARTS = {"clk_rise_q_rise": 1100, "clk_rise_q_fall": 1300, "clk_fall": 1000, "d_rise": 500, "d_fall": 700,
                "leakage": 7.5}

# the direct run must agree within this share, which a factor of 2, a lost CLK fall (a third of the cycle) or an
# SO table added to Q's (two fifths) all exceed
AGREEMENT = 0.15
# share of the supply figure that the ideal input sources may deliver over whole cycles
INPUT_SHARE = 0.05


def run(*arguments):
    return subprocess.run([sys.executable, "-m", "edkeep.ratios", *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True, timeout=120)


def copy_cases(tmp_path):
    folder = tmp_path / "cases"
    shutil.copytree(CASES, folder)
    return folder


def edit(path, old, new):
    text = path.read_text()
    assert text.count(old) == 1, f"{path}: {old!r} is not there exactly once"
    path.write_text(text.replace(old, new))


def swap(path, first, second):
    text = path.read_text()
    assert text.count(first) == 1 and text.count(second) == 1, f"{path}: {first!r} or {second!r} is not unique"
    path.write_text(text.replace(first, "\0").replace(second, first).replace("\0", second))


# ratios of the test inputs

def test_hand_worked_ratios():
    found = ratios.compare(CASES / "lib", CASES / "lef")
    tt = found["tt"]
    assert ratios.ratio(tt["edk_mbiser"], tt["edk_biser"]) == pytest.approx(HAND, rel=1e-12)
    assert tt["edk_biser"].parts == pytest.approx(BISER_PARTS, rel=1e-12)
    assert tt["edk_mbiser"].parts == pytest.approx(MBISER_PARTS, rel=1e-12)
    assert (tt["edk_biser"].slew, tt["edk_biser"].load) == (0.3, 0.007)

    # ss differs in leakage only: 2000 and 2600 nW, so 2400 + 50 and 2800 + 65 fJ a cycle
    ss = ratios.ratio(found["ss"]["edk_mbiser"], found["ss"]["edk_biser"])
    assert ss["leakage"] == pytest.approx(2600 / 2000, rel=1e-12)
    assert ss["energy"] == pytest.approx(2865 / 2450, rel=1e-12)


def test_command_prints_both_corners_beside_table_6():
    done = run("--lib", CASES / "lib", "--lef", CASES / "lef")
    assert done.returncode == 0, done.stderr
    assert done.stderr == ""
    rows = re.findall(r"^  (area|energy|d_to_q)\s+(?:um2|fJ|ns)\s", done.stdout, re.M)
    assert rows == ["area", "energy", "d_to_q"] * 2
    assert re.search(r"^  energy\s+fJ\s+2405\s+2807\.5\s+1\.1674\s+1\.02\s+1\.02$", done.stdout, re.M)
    assert re.search(r"^  area\s+um2\s+560\s+630\s+1\.1250\s+1\.05\s+1\.14$", done.stdout, re.M)
    assert re.search(r"^  clk_to_q\s+ns\s+0\.7\s+0\.9\s+1\.2857\s+-\s+-$", done.stdout, re.M)
    assert done.stdout.count("CLK_SYS fall_power applies to system mode in 2 groups") == 2
    assert "not built, so not reported: edk_cbiser (Fig. 4), edk_dtbiser (Fig. 5)" in done.stdout


@pytest.mark.parametrize("swapped", [False, True])
@pytest.mark.parametrize("cell, figure, first, second, expected", [
    ("edk_biser", "clk_to_q", '"0.55, 0.6, 0.95"', '"0.65, 0.7, 0.85"', 0.7),
    ("edk_mbiser", "clk_to_q", '"0.85, 0.9, 1.35"', '"0.66, 0.75, 1.06"', 0.9),
    ("edk_biser", "d_to_q", '"0.22, 0.221, 0.1, 0.223, 0.224"', '"0.32, 0.321, 0.08, 0.323, 0.324"', 0.8),
    ("edk_mbiser", "d_to_q", '"0.42, 0.421, 0.12, 0.423, 0.424"', '"0.52, 0.521, 0.15, 0.523, 0.524"', 1.05),
])
def test_larger_of_rise_and_fall_in_both_orders(tmp_path, swapped, cell, figure, first, second, expected):
    folder = copy_cases(tmp_path)
    if swapped:
        swap(folder / "lib" / TT, first, second)
    found = ratios.compare(folder / "lib", folder / "lef")["tt"][cell]
    assert getattr(found, figure) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("swapped", [False, True])
def test_larger_of_two_when_groups_in_both_orders(tmp_path, swapped):
    folder = copy_cases(tmp_path)
    if swapped:
        swap(folder / "lib" / TT, '"0.82, 0.9, 1.72"', '"0.83, 1, 1.73"')
    found = ratios.compare(folder / "lib", folder / "lef")["tt"]["edk_mbiser"]
    assert found.parts["clk_fall"] == pytest.approx(1000, rel=1e-12)
    assert len(found.notes) == 1 and "the larger is taken" in found.notes[0]


def replace_table(path, start, new):
    """Put new in place of the constraint table that opens at the first start in path."""
    text = path.read_text()
    begin = text.index(start)
    end = text.index("        }\n", begin) + len("        }\n")
    path.write_text(text[:begin] + new + text[end:])


def test_scalar_setup_is_read_as_it_is(tmp_path):
    folder = copy_cases(tmp_path)
    replace_table(folder / "lib" / TT, "        rise_constraint (constraint_template_5x5)",
                  '        rise_constraint (scalar) { values ("0.25"); }\n')
    assert ratios.compare(folder / "lib", folder / "lef")["tt"]["edk_biser"].d_to_q == pytest.approx(0.95)


def test_setup_between_index_points_is_interpolated(tmp_path):
    # D fall of edk_mbiser on its own index: 0.3 ns is half way from 0.2 to 0.4 on both axes, so
    # (0.522 + 0.523 + 0.532 + 0.533) / 4 = 0.5275, above the rise's 0.12
    folder = copy_cases(tmp_path)
    rows = ", \\\n".join(f'"{", ".join(f"{0.5 + 0.01 * i + 0.001 * j:.5g}" for j in range(5))}"' for i in range(5))
    replace_table(folder / "lib" / TT, '        fall_constraint (constraint_template_5x5) {\n          values ( \\\n'
                  '          "0.5,', '        fall_constraint (constraint_template_5x5) {\n'
                  '          index_1 ("0.05, 0.12, 0.2, 0.4, 2");\n          index_2 ("0.05, 0.12, 0.2, 0.4, 2");\n'
                  f'          values ({rows});\n        }}\n')
    found = ratios.compare(folder / "lib", folder / "lef")["tt"]["edk_mbiser"]
    assert found.d_to_q == pytest.approx(0.5275 + 0.9, rel=1e-12)


# failures

@pytest.mark.parametrize("case, file, old, new, reason", [
    ("missing from the LEF", "lef/edk_mbiser.lef", None, None, "edk_mbiser.lef: not found"),
    ("missing from the tt Liberty", f"lib/{TT}", "cell (edk_mbiser)", "cell (edk_other)", "no cell edk_mbiser"),
    ("missing from the ss Liberty", f"lib/{SS}", "cell (edk_mbiser)", "cell (edk_other)", "no cell edk_mbiser"),
    ("garbled Liberty", f"lib/{TT}", "cell_leakage_power : 300;", "cell_leakage_power : 300", "expected ;"),
    ("value that is no number", f"lib/{SS}", '"0.51, 0.6, 1.11"', '"0.51, 0.6x, 1.11"', "no number"),
    ("garbled LEF", "lef/edk_mbiser.lef", "SIZE 45 BY 14 ;", "SIZE 45 BY 1a4 ;", "cannot read the SIZE line"),
    ("LEF without the macro", "lef/edk_biser.lef", "MACRO edk_biser", "MACRO edk_other", "no MACRO edk_biser"),
    ("setup table of the wrong shape", f"lib/{TT}", '"0.22, 0.221, 0.1, 0.223, 0.224"',
     '"0.22, 0.221, 0.1, 0.223"', "needs 5 rows of 5"),
    ("setup table without its template", f"lib/{SS}", "lu_table_template (constraint_template_5x5)",
     "lu_table_template (other_template_5x5)", "no lu_table_template constraint_template_5x5"),
    ("setup table without values", f"lib/{TT}", 'values ( \\\n          "0.3, 0.301',
     'other ( \\\n          "0.3, 0.301', "has no values"),
    ("setup without its fall table", f"lib/{TT}", 'fall_constraint (constraint_template_5x5) {\n          values ( \\\n'
     '          "0.3, 0.301', 'fall_other (constraint_template_5x5) {\n          values ( \\\n          "0.3, 0.301',
     "edk_biser D setup_rising on CLK_SYS has no fall_constraint"),
    ("setup value that is no number", f"lib/{TT}", '"0.42, 0.421, 0.12, 0.423, 0.424"',
     '"0.42, 0.421, 0.12x, 0.423, 0.424"', "no number"),
    ("no CLK fall table in system mode", f"lib/{TT}",
     '"!D & !SI & !TEST & CAPTURE & !UPDATE & !SCA & !SCB & CLK_SCAN"',
     '"!D & !SI & TEST & !CAPTURE & !UPDATE & !SCA & !SCB & CLK_SCAN"',
     "edk_biser has no CLK_SYS fall_power that applies to system mode"),
])
def test_failure_exits_2_with_one_line(tmp_path, case, file, old, new, reason):
    folder = copy_cases(tmp_path)
    if old is None:
        (folder / file).unlink()
    else:
        edit(folder / file, old, new)
    done = run("--lib", folder / "lib", "--lef", folder / "lef")
    assert done.returncode == 2, case
    assert done.stdout == ""
    assert len(done.stderr.splitlines()) == 1 and reason in done.stderr, done.stderr


# second simulation of edk_biser's cycle energy at tt

@pytest.fixture(scope="module")
def netlist(biser_netlist):
    # the deck connects the slice by position
    assert read_netlist(biser_netlist, "edk_biser").ports == PORTS
    return biser_netlist


def measures(output, names, where):
    found = {}
    for name in names:
        match = re.search(rf"^{name}\s*=\s*(\S+)", output, re.M)
        assert match, f"{where}: no {name} measure"
        found[name] = float(match[1])
    return found


def test_biser_cycle_energy_matches_a_direct_run_at_tt(netlist):
    corner = modes.CORNERS["tt"]
    library, path = ratios.read_library(ROOT / "lib", TT)
    composed = ratios.figures(library, path, "edk_biser", ROOT / "lef")

    folder = ROOT / "build/ratios/biser_energy_tt"
    shutil.rmtree(folder, ignore_errors=True)
    _, spiceinit = modes.standalone_header(corner, folder)
    shutil.copyfile(netlist, folder / "slice.spice")
    text = DECK.read_text()
    for name, value in (("slew", f"{composed.slew * 1e3:g}p"), ("load", f"{composed.load * 1e3:g}f")):
        text, count = re.subn(rf"^\.param {name}=\S+$", f".param {name}={value}", text, flags=re.M)
        assert count == 1, f"{DECK}: no .param {name} line"
    (folder / "deck.sp").write_text(text)
    output = modes.run_deck(folder, 10, spiceinit)

    cycles = range(1, 5)
    names = ([f"{pin}_{k}" for pin in ("q", "so") for k in range(5)] + ["supply"]
             + [f"{kind}_{k}" for kind in ("rise", "fall", "data") for k in cycles]
             + [f"input_{pin}" for pin in ("d", "clk", "capture")])
    found = measures(output, names, folder / "ngspice.log")
    levels = {}
    for pin in ("q", "so"):
        levels[pin] = [modes.classify(found[f"{pin}_{k}"], corner.vdd) for k in range(5)]
        assert None not in levels[pin], f"{pin} is in neither band: {levels[pin]}"
    # system mode: Q and SO take D at every rise, and D toggles every cycle
    assert levels["q"] == levels["so"] == [0, 1, 0, 1, 0]

    # the characteriser takes VDD's energy less C V^2 for each output that rises, and turns the input charge
    # into pin capacitance, so the deck's figure is VDD's alone in the same way
    femto = 1e15
    load = composed.load * 1e-12
    switched = load * corner.vdd ** 2 * femto
    rises = [sum(levels[pin][k] > levels[pin][k - 1] for pin in ("q", "so")) for k in cycles]
    drawn = -corner.vdd * found["supply"] * femto / len(cycles)
    direct = drawn - switched * sum(rises) / len(cycles)
    inputs = sum(found[f"input_{pin}"] for pin in ("d", "clk", "capture")) * femto / len(cycles)
    parts = sum(found[f"{kind}_{k}"] for kind in ("rise", "fall", "data") for k in cycles)
    assert parts == pytest.approx(found["supply"], rel=1e-3)

    events = {}
    for k in cycles:
        rise = "clk_rise_q_rise" if levels["q"][k] else "clk_rise_q_fall"
        data = "d_fall" if levels["q"][k] else "d_rise"
        for key, value in ((rise, -corner.vdd * found[f"rise_{k}"] * femto - switched * rises[k - 1]),
                           ("clk_fall", -corner.vdd * found[f"fall_{k}"] * femto),
                           (data, -corner.vdd * found[f"data_{k}"] * femto)):
            events.setdefault(key, []).append(value)
    print(f"edk_biser tt energy per cycle: composed from the Liberty {composed.energy:.1f} fJ, direct run "
          f"{direct:.1f} fJ ({direct / composed.energy - 1:+.1%}), {drawn:.1f} fJ from VDD with the loads, "
          f"{inputs:.1f} fJ from the inputs")
    for key, values in sorted(events.items(), key=lambda item: list(composed.parts).index(item[0])):
        print(f"  {key}: Liberty {composed.parts[key]:.1f} fJ, direct run {sum(values) / len(values):.1f} fJ")

    assert abs(direct / composed.energy - 1) < AGREEMENT
    assert abs(inputs) < INPUT_SHARE * drawn
