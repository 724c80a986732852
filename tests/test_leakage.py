# ------------------------------------------------------------------------------
# test_leakage.py            leaking-sensor formula and record
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "leakage"
sys.path.insert(0, str(ROOT / "scripts"))

import leakage

TIMES = {"t_ph1ex_us": 9.5, "t_ph1x_us": 9.6, "t_ph2_us": 10.0, "t_adc_us": 19.5, "t_early_us": 18.5}


def run(resistance=1e8, vexc=0.8, shift=13.7, early=12.2):
    return dict(TIMES, rleak_ohm=resistance, vcm_v=0.6, vexc_v=vexc, shift_mv=shift, shift_early_mv=early)


# formula

def test_transfer_term_known_answer():
    # 0.6 V x 9.5 us / (100 Mohm x 4 pF)
    assert leakage.transfer_term_mv(run()) == pytest.approx(14.25, rel=1e-9)


def test_interval_term_lowers_the_shift():
    assert leakage.interval_term_mv(run()) == pytest.approx(-0.25, rel=1e-9)
    assert leakage.interval_term_mv(run(), "t_ph1x_us") == pytest.approx(-0.2, rel=1e-9)
    assert leakage.interval_term_mv(run(vexc=0.6)) == 0


def test_predicted_known_answer():
    assert leakage.predicted_mv(run()) == pytest.approx(14.0, rel=1e-9)
    assert leakage.predicted_mv(run(resistance=1e9)) == pytest.approx(1.4, rel=1e-9)


def test_slope_and_lag():
    assert leakage.slope_mv_per_us(run()) == pytest.approx(1.5)
    assert leakage.ideal_slope_mv_per_us(run()) == pytest.approx(1.5)
    assert leakage.lag_ns(run()) == pytest.approx(200)
    assert leakage.lag_ns(run(shift=14.15, early=12.65)) == pytest.approx(-100)


@pytest.mark.parametrize("measured, nearer", [(0.274, "ph1e"), (0.21, "ph1")])
def test_nearer_start_both_orders(measured, nearer):
    farther = {"ph1e": "ph1", "ph1": "ph1e"}[nearer]
    assert leakage.nearer_start(measured, 0.25, 0.2) == nearer
    assert leakage.nearer_start(measured, 0.2, 0.25) == farther


# reading the runs

def test_read_runs():
    runs = leakage.read_runs((CASES / "sim.log").read_text())
    assert [(r["rleak_ohm"], r["vexc_v"]) for r in runs] == [(1e9, 0.8), (1e9, 0.6), (1e8, 0.8), (1e8, 0.6)]
    assert runs[2]["shift_mv"] == 13.7


def test_interval_checks():
    checks = leakage.interval_checks(leakage.read_runs((CASES / "sim.log").read_text()))
    assert [check[:2] for check in checks] == [(1e9, 0.8), (1e8, 0.8)]
    resistance, vexc, measured, from_ph1e, from_ph1 = checks[1]
    assert measured == pytest.approx(-0.25)
    assert from_ph1e == pytest.approx(-0.25)
    assert from_ph1 == pytest.approx(-0.2)


def test_interval_checks_need_the_run_at_vcm():
    text = "\n".join(line for line in (CASES / "sim.log").read_text().splitlines()
                     if "rleak=100meg vexc=0.6" not in line)
    with pytest.raises(ValueError):
        leakage.interval_checks(leakage.read_runs(text))


@pytest.mark.parametrize("old, new", [
    (", shift_early_mv=12.2", ""),
    ("shift_mv=13.7", "shift_mv=nan"),
    ("shift_mv=13.7", "shift_mv 13.7"),
    ("rleak_ohm=1e+08, vcm_v=0.6, vexc_v=0.8", "rleak_ohm=0, vcm_v=0.6, vexc_v=0.8"),
    ("leakage tt rleak=100meg vexc=0.8: vleak=0.91345", "leakage tt rleak=100meg vexc=0.8: ngspice: Error"),
])
def test_garbled_log_fails(old, new):
    text = (CASES / "sim.log").read_text()
    assert old in text
    with pytest.raises(ValueError):
        leakage.read_runs(text.replace(old, new))


def test_no_runs_fails():
    with pytest.raises(ValueError):
        leakage.read_runs("row settling, met on the schematic: 0.7 us (at most 2) at tt\n")


def test_record():
    text = leakage.record((CASES / "sim.log").read_text(), "60", "abc1234", "tt")
    assert "written by scripts/leakage.py" in text.splitlines()[1]
    assert "commit abc1234" in text
    assert "     - 14\n" in text
    assert "     - -2.14\n" in text
    assert "The run confirms the formula of section 2" in text
    assert "     - 68.5\n" in text


def test_main_missing_log(tmp_path, capsys):
    assert leakage.main([str(tmp_path / "sim.log"), "1", "abc1234", "tt"]) == 1
    assert "was not written" in capsys.readouterr().err


def test_spread_prints_one_value_when_the_ends_agree():
    assert leakage.spread([9.61, 9.64], "+.1f") == "+9.6"
    assert leakage.spread([9.7, 9.6], "+.1f") == "+9.6 to +9.7"
