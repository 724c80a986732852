# ------------------------------------------------------------------------------
# test_logic.py              figures read by the logic bench script
# ------------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "logic"
sys.path.insert(0, str(ROOT / "tb"))

import logic

GOOD_ENVIRONMENT = {"SIGNOFF_FS": "50000.0", "SIGNOFF_VTHL": "0.85", "SIGNOFF_VTHH": "0.95"}


# ------------------------------------------------------------------------------
# Readers
# ------------------------------------------------------------------------------

def test_levels_in_order():
    levels = logic.read_figures((CASES / "levels.txt").read_text(), logic.LEVELS)
    assert levels == {"vout_down_v": pytest.approx(0.700623, abs=1e-9),
                      "vout_zero_v": pytest.approx(0.9, abs=1e-9),
                      "vout_up_v": pytest.approx(1.099377, abs=1e-9)}


# bench output on the sequencer whose start request was a level, not an edge
def test_failures_of_a_failing_bench():
    assert logic.read_count((CASES / "bench_start_level.log").read_text(), "failures") == 14


@pytest.mark.parametrize("text", ["vout_down_v = 0.7\nvout_zero_v = 0.9\n",
                                  "vout_down_v = 0.7\nvout_zero_v = 0.9\nvout_up_v = abc\n",
                                  "vout_down_v = 0.7\nvout_zero_v = 0.9\nvout_up_v = nan\n",
                                  "vout_down_v = 0.7\nvout_zero_v = 0.9\nvout_up_v =\n",
                                  "vout_down_v = 0.7\nvout_down_v = 0.7\nvout_zero_v = 0.9\nvout_up_v = 1.1\n",
                                  ""])
def test_levels_garbled(text):
    with pytest.raises(ValueError):
        logic.read_figures(text, logic.LEVELS)


@pytest.mark.parametrize("text", ["failures = 1.5\n", "failures = -1\n", "failures = 2 cases\n",
                                  "case pass: no failed check\n", "failures = 0\nfailures = 0\n"])
def test_count_garbled(text):
    with pytest.raises(ValueError):
        logic.read_count(text, "failures")


@pytest.mark.parametrize("name", ["SIGNOFF_FS", "SIGNOFF_VTHL", "SIGNOFF_VTHH"])
def test_corner_parameter_absent(tmp_path, capsys, name):
    environment = dict(GOOD_ENVIRONMENT, SIGNOFF_DIR=str(tmp_path))
    del environment[name]
    with pytest.raises(logic.BenchError, match=name):
        logic.main(environment)
    assert capsys.readouterr().out == ""


def test_corner_parameter_garbled(tmp_path):
    environment = dict(GOOD_ENVIRONMENT, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VTHL="0.85 V")
    with pytest.raises(logic.BenchError):
        logic.main(environment)


# ------------------------------------------------------------------------------
# Benches with a plusarg missing
# ------------------------------------------------------------------------------

PLUSARGS = {"period_ns": "20000", "vout_down_v": "0.7", "vout_zero_v": "0.9", "vout_up_v": "1.1",
            "vthl_v": "0.85", "vthh_v": "0.95"}


@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    folder = tmp_path_factory.mktemp("logic")
    for bench, sources in logic.SOURCES.items():
        subprocess.run(["iverilog", "-g2012", "-o", folder / f"{bench}.vvp", *sources], cwd=ROOT, check=True)
    return folder


@pytest.mark.parametrize("bench, name", [("logic_tb", name) for name in PLUSARGS] + [("reset_tb", "period_ns")])
def test_bench_without_plusarg(compiled, bench, name):
    plusargs = [f"+{key}={value}" for key, value in PLUSARGS.items() if key != name]
    result = subprocess.run(["vvp", "-n", compiled / f"{bench}.vvp", *plusargs], capture_output=True, text=True)
    assert result.returncode != 0
    assert f"+{name} missing" in result.stdout
    assert " = " not in result.stdout


def test_bench_with_garbled_plusarg(compiled):
    plusargs = [f"+{key}={value}" for key, value in dict(PLUSARGS, vthl_v="low").items()]
    result = subprocess.run(["vvp", "-n", compiled / "logic_tb.vvp", *plusargs], capture_output=True, text=True)
    assert result.returncode != 0
    assert " = " not in result.stdout
