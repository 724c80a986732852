# ------------------------------------------------------------------------------
# test_model.py              front-end model, its extraction and records
# ------------------------------------------------------------------------------

import json
import math
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT/"tests"/"cases"/"model"
sys.path.insert(0, str(ROOT))

from model import blocks, bench, frontend, sweep_histogram

PF = 1e-12


def ideal_params(**changes):
    """Infinite gain, no offset, no injection, a linear OTA of 300 uS."""
    base = frontend.Params(balance_vout=(0.0, 1.8), balance_vin=(0.0, 0.0),
                           iout_vid=(-1.0, 1.0), iout_amp=(-300e-6, 300e-6),
                           gm=300e-6, gm_loop=300e-6)
    return replace(base, **changes)


# ------------------------------------------------------------------------------
# Settled output
# ------------------------------------------------------------------------------

def test_settled_ideal_transfer():
    p = ideal_params()
    assert frontend.settled(p, 1*PF) == pytest.approx(0.5, abs=1e-9)
    assert frontend.settled(p, 3*PF) == pytest.approx(0.9, abs=1e-9)
    assert frontend.settled(p, 5*PF) == pytest.approx(1.3, abs=1e-9)


def test_settled_finite_gain():
    gain = 1000.0
    p = ideal_params(balance_vin=(0.9/gain, -0.9/gain))
    ctot = frontend.c_total(p, 5*PF)
    expected = 0.9 + (0.4 - 0.0)/(1 + ctot/(gain*p.cf))
    assert frontend.settled(p, 5*PF) == pytest.approx(expected, abs=1e-9)


def test_offset_and_injection_signs():
    p = ideal_params(balance_vin=(1e-3, 1e-3), r_reset=0.0)
    ctot = frontend.c_total(p, 3*PF)
    assert frontend.settled(p, 3*PF) - 0.9 == pytest.approx(1e-3*ctot/p.cf, rel=1e-6)
    p = ideal_params(q_inj=40e-15)
    assert frontend.settled(p, 3*PF) - 0.9 == pytest.approx(-40e-15/p.cf, rel=1e-6)


def test_reset_level_follows_ota_current():
    p = ideal_params(balance_vin=(1e-3, 1e-3), r_reset=1e3)
    assert frontend.reset_level(p) == pytest.approx(0.9 + 1e3*300e-6*1e-3, rel=1e-9)


def test_selftest_levels():
    down, zero, up = frontend.selftest_levels(ideal_params())
    assert (down, zero, up) == pytest.approx((0.7, 0.9, 1.1), abs=1e-9)


def test_settled_out_of_range_fails():
    with pytest.raises(ValueError):
        frontend.settled(ideal_params(), 40*PF)


# ------------------------------------------------------------------------------
# Transfer, settling and slew
# ------------------------------------------------------------------------------

def test_linear_transfer_is_one_pole():
    p = ideal_params()
    tau = frontend.time_constant(p, 5*PF)
    time, vout = frontend.transfer(p, 5*PF, t_stop=10*tau, dt=tau/2000)
    at_tau = np.interp(tau, time, vout)
    assert at_tau == pytest.approx(1.3 - 0.4*math.exp(-1), abs=1e-3)
    assert frontend.slew_rate(time, vout) == pytest.approx(0.6*0.4/(tau*math.log(4)), rel=0.01)


def test_boosted_current_slews_faster():
    p = ideal_params()
    expanding = replace(p, iout_vid=(-1.0, -0.01, 0.0, 0.01, 1.0),
                        iout_amp=(-3e-3, -3e-6, 0.0, 3e-6, 3e-3))
    rate = frontend.slew_rate(*frontend.transfer(p, 5*PF))
    assert frontend.slew_rate(*frontend.transfer(expanding, 5*PF)) > 2*rate


def test_settle_time_known_answer():
    tau = 100e-9
    time = np.arange(0, 5e-6, 1e-9)
    vout = 1.3 - 0.4*np.exp(-time/tau)
    assert frontend.settle_time(time, vout, 0.2e-3) == pytest.approx(tau*math.log(0.4/0.2e-3), rel=0.01)


def test_falling_slew_is_positive():
    tau = 100e-9
    time = np.arange(0, 5e-6, 1e-9)
    vout = 0.5 + 0.4*np.exp(-time/tau)
    assert frontend.slew_rate(time, vout) == pytest.approx(0.24/(tau*math.log(4)), rel=0.01)


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------

def test_plate_term_is_kt_over_c():
    p = ideal_params(temp_c=26.85)
    plates = frontend.noise_terms(p, 5*PF)[2]
    assert plates == pytest.approx(1.380649e-23*300*10e-12/(4e-12)**2, rel=1e-9)


def test_noise_samples_are_seeded_and_sized():
    p = ideal_params()
    first = sweep_histogram.noise_samples(p)
    assert np.array_equal(first, sweep_histogram.noise_samples(p))
    assert sweep_histogram.rms(first) == pytest.approx(math.sqrt(sum(frontend.noise_terms(p, 5*PF))), rel=0.05)
    assert len(first) == 4096


def test_noise_farads_scale():
    p = ideal_params()
    volts = math.sqrt(sum(frontend.noise_terms(p, 5*PF)))
    assert frontend.noise_farads(p, 5*PF) == pytest.approx(volts*4e-12/0.8, rel=1e-9)


# ------------------------------------------------------------------------------
# Simulation output
# ------------------------------------------------------------------------------

def test_figures_known_answer():
    found = blocks.parse_figures((CASES/"figures.log").read_text(), ["c_b", "c_f", "c_t"])
    assert found == {"c_b": 3.1e-12, "c_f": 4.2e-12, "c_t": 1.05e-12}


@pytest.mark.parametrize("case", ["figures_garbled.log", "figures_twice.log"])
def test_figures_garbled_fail(case):
    with pytest.raises(blocks.SimulationError):
        blocks.parse_figures((CASES/case).read_text(), ["c_b", "c_f", "c_t"])


def test_figures_missing_fail():
    with pytest.raises(blocks.SimulationError):
        blocks.parse_figures((CASES/"figures.log").read_text(), ["c_b", "c_node"])


def test_simulator_error_fails():
    with pytest.raises(blocks.SimulationError):
        blocks.check_log((CASES/"simulator_error.log").read_text())
    blocks.check_log((CASES/"balance.log").read_text())


def test_balance_rows():
    vout, balance = blocks.read_rows((CASES/"balance.log").read_text(), "balance_row")
    assert list(vout) == [0.4, 0.9, 1.4]
    assert list(balance) == [0.0002, -0.0001, -0.0004]
    with pytest.raises(blocks.SimulationError):
        blocks.read_rows((CASES/"balance_ragged.log").read_text(), "balance_row")
    with pytest.raises(blocks.SimulationError):
        blocks.read_rows("", "balance_row")


def test_transconductance_known_answer():
    vid = np.arange(-0.02, 0.0201, 0.5e-3)
    iout = 2e-4*(vid - 1e-3) + 5e-3*(vid - 1e-3)**3
    assert blocks.transconductance(vid, iout) == pytest.approx(2e-4, rel=0.01)


def test_failed_deck_fails(tmp_path):
    corner = {"header": tmp_path/"missing_header.spice", "netlist": tmp_path/"missing_cells.spice"}
    with pytest.raises(blocks.SimulationError):
        blocks.run_deck(tmp_path, "broken", blocks.head("broken", corner) + ".end\n", ["c_in"])


def test_bench_needs_its_corner(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(blocks.SimulationError):
        bench.environment()


# ------------------------------------------------------------------------------
# Agreement and records
# ------------------------------------------------------------------------------

def test_worst_error_both_orders():
    assert bench.worst_error([0.5, 0.9, 1.3], [0.501, 0.897, 1.3]) == pytest.approx(0.003)
    assert bench.worst_error([0.501, 0.897, 1.3], [0.5, 0.9, 1.3]) == pytest.approx(0.003)
    assert bench.worst_error([0.5, 0.9], [0.5, 0.8]) == pytest.approx(0.1)
    assert bench.worst_error([0.5, 0.8], [0.5, 0.9]) == pytest.approx(0.1)


@pytest.mark.parametrize("model, transistors", [([0.5, 0.9], [0.5]), ([0.5, math.nan], [0.5, 0.9]), ([], [])])
def test_worst_error_garbled_fails(model, transistors):
    with pytest.raises(ValueError):
        bench.worst_error(model, transistors)


def test_sweep_gain_error():
    result = sweep_histogram.sweep(ideal_params())
    assert len(result["cs"]) == 41
    assert result["inl_pct"] == pytest.approx(0, abs=1e-9)
    assert result["gain_error_pct"] == pytest.approx(0, abs=1e-9)
    low = sweep_histogram.sweep(ideal_params(cf=4.4e-12))
    assert low["gain_error_pct"] == pytest.approx(100*(4/4.4 - 1), rel=1e-6)


def test_params_round_trip(tmp_path):
    path = tmp_path/"params.json"
    path.write_text(bench.params_json(ideal_params(cf=4.1e-12)))
    assert sweep_histogram.load_params(path) == ideal_params(cf=4.1e-12)


@pytest.mark.parametrize("change", [{"cf": None}, {"cf": float("nan")}, {"balance_vin": []}])
def test_params_garbled_fail(tmp_path, change):
    data = json.loads(bench.params_json(ideal_params()))
    for name, value in change.items():
        if value is None:
            del data[name]
        else:
            data[name] = value
    path = tmp_path/"params.json"
    path.write_text(json.dumps(data))
    with pytest.raises(ValueError):
        sweep_histogram.load_params(path)


def test_run_labels_and_order(tmp_path):
    import model.__main__ as commands
    for name in ["ff_hot_temp_85.0", "tt_temp_85.0", "ss_cold_temp_85.0", "empty"]:
        (tmp_path/name).mkdir()
    for name in ["ff_hot_temp_85.0", "tt_temp_85.0", "ss_cold_temp_85.0"]:
        (tmp_path/name/"params.json").write_text("{}")
    assert list(commands.corner_runs(tmp_path)) == ["tt, 85 C", "ss_cold, 85 C", "ff_hot, 85 C"]
    assert commands.label("ss_cold") == "ss_cold"
    with pytest.raises(ValueError):
        commands.corner_runs(tmp_path/"empty")
