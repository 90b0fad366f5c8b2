import re
import subprocess
import tomllib

import pytest

from edkeep.draw import ROOT, load_template

PLATFORM = ROOT / "flow" / "platform"


def tracks():
    found = {}
    for line in (PLATFORM / "make_tracks.tcl").read_text().splitlines():
        words = line.split()
        if words[:1] == ["make_tracks"]:
            options = dict(zip(words[2::2], map(float, words[3::2])))
            found[words[1]] = options
    return found


def test_tracks_follow_the_template():
    template = load_template()
    found = tracks()
    height = template["site"]["height"]
    for metal in ("Metal1", "Metal3"):
        pitch = template["tracks"][f"{metal.lower()}_pitch"]
        assert found[metal]["-y_pitch"] == pitch
        assert found[metal]["-y_offset"] == 0
        assert height / pitch == pytest.approx(round(height / pitch))
    assert found["Metal2"]["-x_pitch"] == template["tracks"]["metal2_pitch"]
    assert found["Metal2"]["-x_offset"] == template["tracks"]["metal2_offset"]
    assert found["Metal2"]["-x_pitch"] == template["site"]["width"]


def test_rails_and_site_match_the_template():
    template = load_template()
    pdn = (PLATFORM / "pdn.tcl").read_text()
    followpins = [line for line in pdn.splitlines() if "-followpins" in line]
    assert len(followpins) == 1
    assert "-layer {%s}" % template["rails"]["layer"] in followpins[0]
    assert float(re.search(r"-width \{([\d.]+)\}", followpins[0]).group(1)) == template["rails"]["width"]
    config = (PLATFORM / "config.mk").read_text()
    assert re.search(r"^export PLACE_SITE = (\S+)$", config, re.M).group(1) == template["site"]["name"]



def miss_lists(logs, benches="upset_biser"):
    return subprocess.run(["make", "--no-print-directory", "miss-lists", f"SIGNOFF_LOGS={logs}",
                           f"UPSET_BENCHES={benches}"], cwd=ROOT, capture_output=True, text=True, timeout=60)


def write_log(logs, corner, text, bench="upset_biser"):
    folder = logs / bench / corner
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)


def test_miss_lists_print_every_leak_and_count(tmp_path):
    write_log(tmp_path, "tt", "strike  tt  xph2_m ...\nmiss  tt  xph2_m 0 toggled rise-0.1 persistent at <= 500.0 fC\n"
                              "leaks = 1\n")
    write_log(tmp_path, "ss", "leaks = 0\n")
    done = miss_lists(tmp_path)
    assert done.returncode == 0, done.stderr
    assert "miss  tt  xph2_m 0 toggled" in done.stdout and "strike" not in done.stdout
    assert done.stdout.count("leaks = ") == 2


@pytest.mark.parametrize("ss_log", [None, "miss  ss  xph2_m 0 toggled rise-0.1 persistent at <= 500.0 fC\n"])
def test_miss_lists_fail_without_a_log_or_its_count(tmp_path, ss_log):
    write_log(tmp_path, "tt", "leaks = 0\n")
    if ss_log is not None:
        write_log(tmp_path, "ss", ss_log)
    done = miss_lists(tmp_path)
    assert done.returncode != 0
    assert "no leak count" in done.stderr


def test_every_fault_patch_applies():
    with open(ROOT / "signoff" / "edkeep.toml", "rb") as handle:
        faults = tomllib.load(handle)["fault"]
    assert faults
    for fault in faults:
        patch = ROOT / fault["patch"]
        done = subprocess.run(["patch", "-p1", "--dry-run", "-s", "-i", str(patch)], cwd=ROOT, capture_output=True,
                              text=True, timeout=60)
        assert done.returncode == 0, f"{patch}: {done.stdout}{done.stderr}"


def test_signoff_target_prints_the_miss_lists_after_the_verdict(tmp_path):
    write_log(tmp_path, "tt", "miss  tt  xph2_m 0 toggled rise-0.1 persistent at <= 500.0 fC\nleaks = 1\n")
    write_log(tmp_path, "ss", "leaks = 0\n")
    arguments = ["make", "--no-print-directory", "signoff", f"SIGNOFF_LOGS={tmp_path}", "UPSET_BENCHES=upset_biser"]
    for stand_in, status in (("true", 0), ("false", 1)):
        done = subprocess.run(arguments + [f"SIGNOFF={stand_in}"], cwd=ROOT, capture_output=True, text=True, timeout=60)
        assert "miss  tt  xph2_m 0 toggled" in done.stdout
        assert (done.returncode == 0) == (status == 0), done.stderr
