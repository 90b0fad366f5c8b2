import pytest

from edkeep.char import profile, spice
from edkeep.char.errors import CharError


def timed(folder, text):
    folder.parent.mkdir(parents=True, exist_ok=True)
    folder.write_text(text)


def tree(tmp_path, order=1):
    work = tmp_path / "char"
    slice_folder = work / "tt" / "edk_biser"
    searches = [("search/CLK_SYSr_Qr_000", "4.0 3.9 1"), ("search/CLK_SYSr_Qr_001", "6.0 5.8 1")][::order]
    for name, text in searches:
        timed(slice_folder / name / "arc.time", text)
    tables = [("CLK_SYSr_Qr_00", "20.0 19.0 1"), ("CLK_SYSr_SOr_01", "30.0 29.5 1")][::order]
    for name, text in tables:
        timed(slice_folder / name / "arc.time", text)
    timed(slice_folder / "Dr_quiet" / "charge.time", "2.0 2.0 1")
    timed(slice_folder / "leakage" / "leakage.time", "1.0 1.0 1")
    for count in range(8):
        timed(slice_folder / "setup_D1_CLK_SYS" / f"{count:02d}" / "trial.time", "4.5 4.4 1")
    timed(work / "tt" / "edk_dlat_1" / "setup_D1" / "bisection.time", "5.0 2.0 8")
    timed(work / "ss" / "edk_dlat_1" / "setup_D1" / "bisection.time", "7.0 2.5 8")
    return work


@pytest.mark.parametrize("order", [1, -1])
def test_kinds_counts_and_chain(tmp_path, order):
    cells = {(cell.corner, cell.name): cell for cell in profile.read(tree(tmp_path, order))}
    biser = cells["tt", "edk_biser"]
    assert len([run for run in biser.runs if run.kind == "search"]) == 2
    assert len(biser.jobs("constraint")) == 1
    assert biser.longest("constraint") == pytest.approx(36.0)
    # the longest search, then the longest table, against 8 trials of 4.5 s one after another
    assert biser.chain() == pytest.approx(36.0)
    assert biser.longest("search") + biser.longest("table") == pytest.approx(36.0)
    assert cells["ss", "edk_dlat_1"].chain() == pytest.approx(7.0)


def test_chain_takes_search_and_table_when_longer(tmp_path):
    work = tree(tmp_path)
    timed(work / "tt" / "edk_biser" / "CLK_SYSr_SOr_01" / "arc.time", "40.0 39.0 1")
    biser = next(cell for cell in profile.read(work) if cell.name == "edk_biser")
    assert biser.chain() == pytest.approx(46.0)


def test_table_sums_cpu_and_trials(tmp_path):
    text = profile.table(profile.read(tree(tmp_path)))
    rows = text.split("   * - ")
    biser = next(row for row in rows if row.startswith("edk_biser"))
    assert "- 2, 2, 10\n" in biser and "- 8, 8, 35\n" in biser
    last = rows[-1]
    assert last.startswith("all") and "- 10, 24, 40\n" in last


@pytest.mark.parametrize("text", ["", "1.0 2.0", "1.0 fast 1", "1.0 2.0 0", "-1 2 1", "1 2 3 4"])
def test_garbled_time_file_fails(tmp_path, text):
    work = tree(tmp_path)
    timed(work / "tt" / "edk_biser" / "leakage" / "leakage.time", text)
    with pytest.raises(CharError, match="not 'wall cpu trials'"):
        profile.read(work)


def test_unknown_run_and_empty_folders_fail(tmp_path):
    work = tree(tmp_path)
    timed(work / "tt" / "edk_biser" / "other" / "extra.time", "1 1 1")
    with pytest.raises(CharError, match="no run kind"):
        profile.read(work)
    with pytest.raises(CharError, match="no characterisation folder"):
        profile.read(tmp_path / "absent")
    (tmp_path / "empty" / "tt" / "edk_inv_1").mkdir(parents=True)
    with pytest.raises(CharError, match="no timed ngspice run"):
        profile.read(tmp_path / "empty")


def test_every_batch_run_leaves_its_time(tmp_path):
    found = spice.run("* time\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nlet level = v(a)\nprint level\nquit\n.endc\n.end\n",
                      tmp_path, "arc")
    assert found["level"] == pytest.approx(1.0)
    wall, cpu, trials = profile.read_time(tmp_path / "arc.time")
    assert wall > 0 and cpu >= 0 and trials == 1
