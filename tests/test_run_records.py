# ------------------------------------------------------------------------------
# test_run_records.py        readers shared by the run records
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import run_records


def test_read_values_in_order():
    values = run_records.read_values(CASES / "mismatch" / "spec" / "values.csv")
    assert values[0] == ("offset", "tt", pytest.approx(-0.3044))
    assert values[1][0] == "offset_mismatch"
    assert len(values) == 19


@pytest.mark.parametrize("text", ["row,where,value\noffset,tt,abc\n", "row,where,value\noffset,tt,nan\n",
                                  "a,b\n1,2\n", "", "row,where,value\noffset,tt,\n"])
def test_read_values_garbled(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(ValueError):
        run_records.read_values(path)


def test_read_values_absent(tmp_path):
    with pytest.raises(FileNotFoundError):
        run_records.read_values(tmp_path / "values.csv")


def test_corner_of():
    assert run_records.corner_of("ss_cold, 3sigma of 20 samples") == "ss_cold"
    assert run_records.corner_of("tt cs=1p") == "tt"
    with pytest.raises(ValueError):
        run_records.corner_of(" , ")


def test_read_log():
    statuses, runs = run_records.read_log(CASES / "crossings" / "crossings.log", {"ota_dc", "settling"})
    assert statuses["ota_gain"][0] == "FAILED"
    assert statuses["settling"] == ("met", "0.41 us (at most 2.0) at ss_hot cs=5p")
    assert runs[("ota_dc", "ss_hot")]["m1_vsd_v"] == "0.31"
    assert runs[("settling", "ff_cold cs=1p")] is None
    assert statuses["settling ff_cold cs=1p"][0] == "run failed"


def test_read_log_skips_mismatch_summary():
    statuses, runs = run_records.read_log(CASES / "mismatch" / "mismatch.log", {"offset"})
    assert list(runs) == [("offset", "tt")]
    assert statuses["selftest_zero_window"][0] == "missed"


def test_load_config_with_include(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "base.toml").write_text('[[corner]]\nname = "tt"\n[[spec]]\nname = "a"\nfigure = "b.c"\n')
    (tmp_path / "top.toml").write_text('include = "base.toml"\n[[corner]]\nname = "hot"\n'
                                       '[[spec]]\nname = "d"\nfigure = "b.e"\n')
    rows, corners = run_records.load_config("top.toml")
    assert [r["name"] for r in rows] == ["a", "d"]
    assert [c["name"] for c in corners] == ["tt", "hot"]


def test_table():
    text = run_records.table(["A", "B"], [[1, "x"]])
    assert text.splitlines()[3:] == ["   * - A", "     - B", "   * - 1", "     - x"]


def test_read_log_failed_samples(tmp_path):
    path = tmp_path / "sim.log"
    path.write_text("comparator tt mismatch: 3 of 10 runs failed: ngspice: exit code -15; see x\n"
                    "offset tt mismatch: offset_mv=-24.2..20.2(sigma 11.3)\n")
    statuses, runs = run_records.read_log(path, {"comparator", "offset"})
    assert statuses == {"comparator tt mismatch": ("run failed", "3 of 10 runs failed: ngspice: exit code -15; see x")}
    assert runs == {}


def test_read_log_not_measured():
    statuses, _ = run_records.read_log(CASES / "mismatch" / "mismatch.log", {"offset"})
    assert statuses["comparator_spare"][0] == "not measured"
    assert statuses["selftest_mismatch"] == ("met", "1 1 = pass (at least 1) at tt")
