# ------------------------------------------------------------------------------
# test_mismatch.py           mismatch record
# ------------------------------------------------------------------------------

import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "mismatch"
sys.path.insert(0, str(ROOT / "scripts"))

import mismatch


@pytest.mark.parametrize("values", [[-70.07135, -45.42585], [-45.42585, -70.07135]])
def test_spread_known_answer(values):
    mean, sigma, three = mismatch.spread(values)
    assert mean == pytest.approx(-57.7486, abs=1e-4)
    assert sigma == pytest.approx(4.10758, abs=1e-4)
    assert three == pytest.approx(12.32275, abs=1e-4)


@pytest.mark.parametrize("values", [[], [1.0], [1.0, 2.0, 3.0]])
def test_spread_needs_two_values(values):
    with pytest.raises(ValueError):
        mismatch.spread(values)


@pytest.mark.parametrize("values", [[0.84, 0.90], [0.90, 0.84]])
def test_margins_sign_and_order(values):
    low, high = mismatch.margins(values, 0.85, 0.95)
    assert low == pytest.approx(-0.01)
    assert high == pytest.approx(0.05)


def test_seed_text():
    assert mismatch.seed_text([1, 2, 3]) == "1 to 3"
    assert mismatch.seed_text([1, 3]) == "1, 3"
    assert mismatch.seed_text([]) == "none found"


def test_record_known_answer():
    text, problems = mismatch.record(CASE / "config.toml", [(CASE, CASE / "mismatch.log")], "60", "abc1234")
    assert problems == []
    lines = text.splitlines()
    offset_at = lines.index("   * - offset_mismatch") if "   * - offset_mismatch" in lines else None
    assert offset_at is not None
    assert lines[offset_at + 1:offset_at + 6] == ["     - tt", "     - 20", "     - -10", "     - 10", "     - 30"]
    assert "     - -57.75" in lines
    # ss_cold zero step: 10 mV below vthl, 50 mV to vthh
    ss_zero = lines.index("   * - ss_cold", lines.index("4 Self-test zero step"))
    assert lines[ss_zero + 1:ss_zero + 6] == ["     - 0.87", "     - 10", "     - 30", "     - -10", "     - 50"]
    assert text.count("     - 1 to 2") == 6
    assert "commit abc1234" in text


def test_record_missing_value(tmp_path):
    case = tmp_path / "case"
    shutil.copytree(CASE, case)
    values = (case / "spec" / "values.csv").read_text().splitlines()
    (case / "spec" / "values.csv").write_text("\n".join(v for v in values if not v.startswith("comparator_lo_mismatch,\"tt")) + "\n")
    text, problems = mismatch.record(case / "config.toml", [(case, case / "mismatch.log")], "60", "abc1234")
    assert "comparator_lo_mismatch at tt: no value" in problems
    assert "missing" in text


def test_record_garbled_values(tmp_path):
    case = tmp_path / "case"
    shutil.copytree(CASE, case)
    (case / "spec" / "values.csv").write_text("row,where,value\noffset_mismatch,\"tt, 3sigma\",x\n")
    with pytest.raises(ValueError):
        mismatch.record(case / "config.toml", [(case, case / "mismatch.log")], "60", "abc1234")


def test_record_unknown_corner(tmp_path):
    case = tmp_path / "case"
    shutil.copytree(CASE, case)
    with open(case / "spec" / "values.csv", "a") as handle:
        handle.write('offset_mismatch,"nowhere, 3sigma of 20 samples",1,mV,schematic\n')
    with pytest.raises(ValueError):
        mismatch.record(case / "config.toml", [(case, case / "mismatch.log")], "60", "abc1234")


def test_main_fails_without_run(tmp_path, capsys):
    assert mismatch.main([str(CASE / "config.toml"), "1", "x", str(tmp_path), str(tmp_path / "absent.log")]) == 1
    assert "was not written" in capsys.readouterr().err


def test_main_usage():
    assert mismatch.main([str(CASE / "config.toml"), "1", "x", str(CASE)]) == 2


def test_record_two_runs(tmp_path):
    first = tmp_path / "first"
    second = tmp_path / "second"
    shutil.copytree(CASE, first)
    shutil.copytree(CASE, second)
    lines = (CASE / "spec" / "values.csv").read_text().splitlines()
    (first / "spec" / "values.csv").write_text("\n".join(v for v in lines if not v.startswith("comparator")) + "\n")
    (second / "spec" / "values.csv").write_text("\n".join(v for v in lines if v.startswith(("row,", "comparator"))) + "\n")
    text, problems = mismatch.record(CASE / "config.toml", [(first, first / "mismatch.log"), (second, second / "mismatch.log")],
                                     "60", "abc1234")
    assert problems == []
