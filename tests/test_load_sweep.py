# ------------------------------------------------------------------------------
# test_load_sweep.py         figures read by the load sweep
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import load_sweep

OUTPUT = """\
settling ss_cold cs=1p cxl=10p: vstart=0.90221, vfinal=0.47839, settle_us=0.28024, slew_v_per_us=11.961
settling ss_cold cs=5p cxl=10p: vstart=0.90236, vfinal=1.1883, settle_us=0.31202, slew_v_per_us=8.0741
row settling, met on the schematic: 0.312023 us (at most 2) at ss_cold cs=5p
Not a sign-off. Schematic of bias, ota; runs in build/signoff/khucap.sim.settling/spec
"""


def test_figures_by_run():
    runs = load_sweep.figures(OUTPUT, "settling")
    assert load_sweep.one(runs, "cs=1p")["slew_v_per_us"] == 11.961
    assert load_sweep.one(runs, "cs=5p")["slew_v_per_us"] == 8.0741
    assert load_sweep.one(runs, "cs=5p")["settle_us"] == 0.31202


def test_figures_of_another_bench_are_not_taken():
    with pytest.raises(ValueError):
        load_sweep.figures(OUTPUT, "noise")


def test_garbled_run_fails():
    text = OUTPUT.replace("slew_v_per_us=8.0741", "slew_v_per_us 8.0741")
    with pytest.raises(ValueError):
        load_sweep.figures(text, "settling")


def test_unreadable_value_fails():
    text = OUTPUT.replace("settle_us=0.28024", "settle_us=nan?")
    with pytest.raises(ValueError):
        load_sweep.figures(text, "settling")


@pytest.mark.parametrize("key", ["cs=2p", "ss_cold"])
def test_one_needs_a_single_match(key):
    runs = load_sweep.figures(OUTPUT, "settling")
    with pytest.raises(ValueError):
        load_sweep.one(runs, key)


def test_one_leaves_out_the_reference_sweep():
    runs = {"ss_cold cs=1p": {"settle_us": 0.5},
            "ss_cold cs=1p iref=0.8u": {"settle_us": 0.9},
            "ss_cold cs=1p iref=1.2u": {"settle_us": 0.3}}
    assert load_sweep.one(runs, "cs=1p") == {"settle_us": 0.5}
