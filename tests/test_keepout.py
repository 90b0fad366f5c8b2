import klayout.db as db
import klayout.rdb as rdb
import pytest

import keepout

TOP = "pair"


def finished_run(tmp_path, markers=(), status=None):
    """The files that run_drc.py leaves for a layout pair.gds, with a merged report holding the given markers."""
    gds = tmp_path / "pair.gds"
    folder = tmp_path / "drc"
    folder.mkdir(parents=True)
    (tmp_path / "status").write_text(f"{int(bool(markers)) if status is None else status}\n")
    for deck, line in keepout.FINISHED.items():
        (folder / f"pair_{TOP}_{deck}.log").write_text(f"some output\n{line}\n")
    database = rdb.ReportDatabase("drc")
    database.top_cell_name = TOP
    cell = database.create_cell(TOP)
    category = database.create_category("NW.b1")
    for box in markers:
        database.create_item(cell.rdb_id(), category.rdb_id()).add_value(db.DBox(*box))
    database.save(str(folder / f"pair_{TOP}_full.lyrdb"))
    return gds


def test_clean_and_marked_reports_read(tmp_path):
    declared, markers = keepout.Study(tmp_path).report(finished_run(tmp_path / "clean"), TOP)
    assert "NW.b1" in declared and not markers
    declared, markers = keepout.Study(tmp_path).report(finished_run(tmp_path / "marked", [(0, 0, 1, 1)]), TOP)
    assert markers == {("NW.b1", (0, 0, 1000, 1000)): 1}


def test_missing_report_fails(tmp_path):
    gds = finished_run(tmp_path)
    (tmp_path / "drc" / f"pair_{TOP}_full.lyrdb").unlink()
    with pytest.raises(keepout.DrcError, match="no merged report"):
        keepout.Study(tmp_path).report(gds, TOP)


def test_garbled_report_fails(tmp_path):
    gds = finished_run(tmp_path)
    (tmp_path / "drc" / f"pair_{TOP}_full.lyrdb").write_text("<report-database><categories>")
    with pytest.raises(keepout.DrcError, match="cannot be read"):
        keepout.Study(tmp_path).report(gds, TOP)


def test_unfinished_deck_and_missing_status_fail(tmp_path):
    gds = finished_run(tmp_path / "unfinished")
    (tmp_path / "unfinished" / "drc" / f"pair_{TOP}_main.log").write_text("some output\n")
    with pytest.raises(keepout.DrcError, match="did not finish"):
        keepout.Study(tmp_path).report(gds, TOP)
    gds = finished_run(tmp_path / "status")
    (tmp_path / "status" / "status").unlink()
    with pytest.raises(keepout.DrcError, match="no exit status"):
        keepout.Study(tmp_path).report(gds, TOP)


@pytest.mark.parametrize("markers, status", [([(0, 0, 1, 1)], 0), ([], 1)])
def test_status_that_disagrees_with_the_markers_fails(tmp_path, markers, status):
    gds = finished_run(tmp_path, markers, status)
    with pytest.raises(keepout.DrcError, match=f"gave status {status}"):
        keepout.Study(tmp_path).report(gds, TOP)
