# ------------------------------------------------------------------------------
# test_crossings.py          crossing record
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "crossings"
sys.path.insert(0, str(ROOT / "scripts"))

import crossings

BLOCKS = [("OTA and bias", "ota_dc"), ("Switches and conversion", "settling")]
NAMES = ["ss_hot", "ff_cold"]


def record():
    return crossings.record(CASE / "config.toml", CASE / "crossings.log", "30", "abc1234", NAMES, BLOCKS)


def test_limit_text():
    assert crossings.limit_text({"min": 60}) == "at least 60"
    assert crossings.limit_text({"max": 2.0}) == "at most 2.0"
    assert crossings.limit_text({"min": -2, "max": 2}) == "-2 to 2"
    assert crossings.limit_text({}) == "reported"


def test_split_where():
    assert crossings.split_where("ss_hot cs=1p", NAMES) == ("ss_hot", "cs=1p")
    assert crossings.split_where("ff_cold", NAMES) == ("ff_cold", "")
    with pytest.raises(ValueError):
        crossings.split_where("tt cs=1p", NAMES)


def test_record_known_answer():
    text, problems = record()
    lines = text.splitlines()
    gain = lines.index("   * - gain_min_db")
    assert lines[gain + 1:gain + 4] == ["     - ota_gain at least 60", "     - 58.2", "     - 61.5"]
    vsd = lines.index("   * - m1_vsd_v")
    assert lines[vsd + 2:vsd + 4] == ["     - 0.31", "     - 0.42"]
    settle = lines.index("   * - settle_us (cs=1p)")
    assert lines[settle + 1:settle + 4] == ["     - settling at most 2.0", "     - 0.35", "     - run failed"]
    assert "settling ff_cold cs=1p: run failed" in problems


def test_record_missing_bench():
    text, problems = crossings.record(CASE / "config.toml", CASE / "crossings.log", "30", "x", NAMES,
                                      BLOCKS + [("Test mux", "testmux")])
    assert "testmux: no run in the log" in problems


def test_record_unknown_crossing():
    with pytest.raises(ValueError):
        crossings.record(CASE / "config.toml", CASE / "crossings.log", "30", "x", ["nokit_corner"], BLOCKS)


def test_record_absent_log(tmp_path):
    text, problems = crossings.record(CASE / "config.toml", tmp_path / "absent.log", "30", "x", NAMES, BLOCKS)
    assert any("was not written" in p for p in problems)


def test_main_exit_code(capsys):
    assert crossings.main([str(CASE / "config.toml"), str(CASE / "crossings.log"), "30", "x", ",".join(NAMES)]) == 1
