# ------------------------------------------------------------------------------
# test_parasitic_sweep.py    sense-plate parasitic record
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "parasitic_sweep"
CONFIG = ROOT / "signoff" / "khucap.toml"
sys.path.insert(0, str(ROOT / "scripts"))

import parasitic_sweep
import run_records


@pytest.fixture
def rows(monkeypatch):
    monkeypatch.chdir(ROOT)
    return run_records.load_config(CONFIG)[0]


def row(rows, name):
    return next(r for r in rows if r["name"] == name)


# values and limits

def test_picofarads():
    assert parasitic_sweep.picofarads("0.5p") == 0.5
    assert parasitic_sweep.picofarads("2p") == 2.0
    for text in ["2", "0.5e-12", "p", "-1p", "0p", "twop"]:
        with pytest.raises(ValueError):
            parasitic_sweep.picofarads(text)


def test_split_where():
    assert parasitic_sweep.split_where("ss_cold temp=85 csns=2p cs=5p") == ("ss_cold", 2.0, "cs=5p temp=85")
    for where in ["", "ss_cold cs=1p", "ss_cold cs csns=1p"]:
        with pytest.raises(ValueError):
            parasitic_sweep.split_where(where)


def test_limits_keep_their_direction(rows):
    slew, settling, noise = (row(rows, name) for name in ["slew", "settling", "noise"])
    assert parasitic_sweep.holds(slew, 2.1) and not parasitic_sweep.holds(slew, 1.9)
    assert parasitic_sweep.holds(settling, 1.9) and not parasitic_sweep.holds(settling, 2.1)
    assert parasitic_sweep.holds(noise, 0.9) and not parasitic_sweep.holds(noise, 1.1)
    with pytest.raises(ValueError):
        parasitic_sweep.holds({"name": "offset"}, 1.0)


def test_conditions_of(rows):
    assert parasitic_sweep.conditions_of(row(rows, "slew")) == ["cs=1p", "cs=5p"]
    assert parasitic_sweep.conditions_of(row(rows, "noise")) == ["cs=5p temp=85"]


# gathering the figures

def test_gather_known_answer(rows):
    found = parasitic_sweep.gather(run_records.read_values(CASES / "values.csv"), rows, "ss_cold", [0.5, 2.0])
    assert sorted(found) == [0.5, 2.0]
    assert found[0.5] == [("slew", "cs=1p", 3.3, True), ("slew", "cs=5p", 3.045, True),
                          ("settling", "cs=1p", 0.62, True), ("settling", "cs=5p", 0.6256, True),
                          ("noise", "cs=5p temp=85", 0.7867, True)]
    assert ("slew", "cs=5p", 1.95, False) in found[2.0]
    assert ("settling", "cs=5p", 2.3, False) in found[2.0]


@pytest.mark.parametrize("order", ["ascending", "descending"])
def test_largest_holding_either_order(order):
    holding = {0.5: True, 1.0: True, 2.0: True, 3.0: False, 4.0: True}
    keys = sorted(holding, reverse=(order == "descending"))
    found = {p: [("slew", "cs=1p", 3.0, holding[p])] for p in keys}
    assert parasitic_sweep.largest_holding(found) == 2.0
    assert parasitic_sweep.failing(found) == [3.0]


def test_largest_holding_none():
    found = {1.0: [("noise", "cs=5p temp=85", 1.2, False)], 0.5: [("noise", "cs=5p temp=85", 1.1, False)]}
    assert parasitic_sweep.largest_holding(found) is None


@pytest.mark.parametrize("drop", ["slew,ss_cold cs=5p csns=2p", "noise,ss_cold cs=5p csns=0.5p temp=85"])
def test_missing_figure_fails(rows, drop):
    values = [v for v in run_records.read_values(CASES / "values.csv") if f"{v[0]},{v[1]}" != drop]
    with pytest.raises(ValueError):
        parasitic_sweep.gather(values, rows, "ss_cold", [0.5, 2.0])


def test_unswept_value_or_corner_fails(rows):
    values = run_records.read_values(CASES / "values.csv")
    with pytest.raises(ValueError):
        parasitic_sweep.gather(values, rows, "ss_cold", [0.5, 1.0, 2.0])
    with pytest.raises(ValueError):
        parasitic_sweep.gather(values, rows, "ss_cold", [0.5])
    with pytest.raises(ValueError):
        parasitic_sweep.gather(values, rows, "tt", [0.5, 2.0])


# the record

def test_record(monkeypatch):
    monkeypatch.chdir(ROOT)
    text = parasitic_sweep.record(CONFIG, CASES / "values.csv", CASES / "sim.log", "120", "abc1234",
                                  "ss_cold", [0.5, 2.0])
    assert "written by scripts/parasitic_sweep.py" in text.splitlines()[1]
    assert "commit abc1234" in text and "--at csns=0.5p,2p" in text
    assert "2.1 csns = 0.5 pF" in text and "2.2 csns = 2 pF" in text
    assert "Every row holds up to a parasitic of 0.5 pF" in text
    assert "fails at 2 pF" in text


def test_record_with_a_failed_run(monkeypatch, tmp_path):
    monkeypatch.chdir(ROOT)
    log = tmp_path / "sim.log"
    log.write_text((CASES / "sim.log").read_text().replace(
        "settling ss_cold cs=1p csns=2p: settle_us=0.71, slew_v_per_us=2.9",
        "settling ss_cold cs=1p csns=2p: ngspice: exit code 1; see run.log"))
    with pytest.raises(ValueError):
        parasitic_sweep.record(CONFIG, CASES / "values.csv", log, "1", "abc1234", "ss_cold", [0.5, 2.0])


def test_garbled_values_fail(monkeypatch, tmp_path):
    monkeypatch.chdir(ROOT)
    values = tmp_path / "values.csv"
    values.write_text((CASES / "values.csv").read_text().replace("2.9,V/us", "2.9.1,V/us"))
    with pytest.raises(ValueError):
        parasitic_sweep.record(CONFIG, values, CASES / "sim.log", "1", "abc1234", "ss_cold", [0.5, 2.0])


def test_main_missing_values(monkeypatch, tmp_path, capsys):
    monkeypatch.chdir(ROOT)
    argv = [str(CONFIG), str(tmp_path / "values.csv"), str(CASES / "sim.log"), "1", "abc1234", "ss_cold", "0.5", "2"]
    assert parasitic_sweep.main(argv) == 1
    assert "was not written" in capsys.readouterr().err


@pytest.mark.parametrize("reverse", [False, True])
def test_nearest_limit_either_order(rows, reverse):
    by_name = {r["name"]: r for r in rows}
    lines = [("slew", "cs=5p", 2.4, True), ("settling", "cs=5p", 1.7, True), ("noise", "cs=5p temp=85", 0.8, True)]
    lines = lines[::-1] if reverse else lines
    assert parasitic_sweep.nearest_limit(lines, by_name)[0] == "settling"
    lines = [("slew", "cs=5p", 2.2, True), ("settling", "cs=5p", 1.7, True)]
    lines = lines[::-1] if reverse else lines
    assert parasitic_sweep.nearest_limit(lines, by_name)[0] == "slew"
