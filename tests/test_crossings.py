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
PSR = BLOCKS + [("Supply ripple", "psr")]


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


def cells(text, figure, count):
    lines = text.splitlines()
    start = lines.index(f"   * - {figure}")
    return [line.removeprefix("     - ") for line in lines[start + 1:start + 1 + count]]


def test_record_psr_known_answer():
    text, problems = crossings.record(CASE / "config.toml", CASE / "crossings.log", "30", "x", NAMES, PSR)
    assert "``signoff sim build/crossings.toml ota_dc settling psr --corner" in text
    assert "2.3 Supply ripple, ``psr``" in text
    assert cells(text, "error_50k_mv", 3) == ["", "0.121", "0.094"]
    assert cells(text, "error_1meg_mv", 3) == ["", "0.087", "0.139"]
    assert cells(text, "error_mv", 3) == ["psr_ripple at most 0.2", "0.121", "0.139"]
    assert cells(text, "gain_db", 3) == ["psr_gain at most -50", "-58.2", "-55.1"]
    assert cells(text, "psr_ripple", 2) == ["met", "0.139 mV (at most 0.2) at ff_cold"]
    assert not [problem for problem in problems if problem.startswith("psr")]


def test_record_psr_crossing_order():
    reverse = list(reversed(NAMES))
    text, _ = crossings.record(CASE / "config.toml", CASE / "crossings.log", "30", "x", reverse, PSR)
    assert cells(text, "error_50k_mv", 3) == ["", "0.094", "0.121"]
    assert cells(text, "error_1meg_mv", 3) == ["", "0.139", "0.087"]
    assert cells(text, "error_mv", 3) == ["psr_ripple at most 0.2", "0.139", "0.121"]


def test_record_psr_garbled():
    text, problems = crossings.record(CASE / "config.toml", CASE / "psr_garbled.log", "30", "x", NAMES,
                                      [("Supply ripple", "psr")])
    assert cells(text, "error_mv", 3) == ["psr_ripple at most 0.2", "0.121", "run failed"]
    assert "psr ff_cold: run failed" in problems


def test_record_psr_figure_missing():
    text, problems = crossings.record(CASE / "config.toml", CASE / "psr_short.log", "30", "x", NAMES,
                                      [("Supply ripple", "psr")])
    assert cells(text, "error_mv", 3) == ["psr_ripple at most 0.2", "0.121", "not printed"]
    assert "psr error_mv at ff_cold: not printed" in problems


def test_record_psr_absent(tmp_path):
    log = tmp_path / "crossings.log"
    log.write_text("".join(line for line in (CASE / "crossings.log").open() if not line.startswith("psr ")))
    _, problems = crossings.record(CASE / "config.toml", log, "30", "x", NAMES, PSR)
    assert "psr: no run in the log" in problems


def test_record_default_blocks_run_psr():
    assert ("Supply ripple", "psr") in crossings.BLOCKS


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
