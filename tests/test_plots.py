# ------------------------------------------------------------------------------
# test_plots.py              datasheet curve readers
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT/"tests"/"cases"/"plots"
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT/"scripts"))

import plots
from model import plotting


def test_columns_known_answer():
    frequency, gain, phase = plots.read_columns(CASES/"loop_gain.txt", ["frequency", "tdb", "tph"])
    assert frequency == [10.0, 100.0, 1e6]
    assert gain == [52.0, 51.0, 0.0]
    assert phase == [-0.15, -2.0, -98.0]


@pytest.mark.parametrize("case", ["loop_ragged.txt", "loop_no_phase.txt", "missing.txt"])
def test_columns_garbled_fail(case):
    with pytest.raises((ValueError, OSError)):
        plots.read_columns(CASES/case, ["frequency", "tdb", "tph"])


def test_runs_tt_first(tmp_path):
    for name in ["ss_cold_cs_5p", "ff_hot_cs_5p", "tt_cs_5p"]:
        (tmp_path/"loop"/name).mkdir(parents=True)
        (tmp_path/"loop"/name/"loop_gain.txt").write_text("x")
    assert list(plots.runs(tmp_path, "loop", "loop_gain.txt")) == ["tt_cs_5p", "ff_hot_cs_5p", "ss_cold_cs_5p"]
    with pytest.raises(ValueError):
        plots.runs(tmp_path, "settling", "settling_wave.txt")


def test_runs_leave_out_reference_sweep(tmp_path):
    for name in ["tt_cs_5p_iref_1.2u", "tt_cs_5p", "ss_cold_cs_5p_iref_0.8u", "ss_cold_cs_5p"]:
        (tmp_path/"loop"/name).mkdir(parents=True)
        (tmp_path/"loop"/name/"loop_gain.txt").write_text("x")
    assert list(plots.runs(tmp_path, "loop", "loop_gain.txt")) == ["tt_cs_5p", "ss_cold_cs_5p"]


def test_finish_writes_png(tmp_path):
    plt = plotting.pyplot()
    figure, (top, bottom) = plt.subplots(2, 1)
    top.plot([0, 1], [0, 1], label="tt")
    bottom.plot([0, 1], [1, 0])
    plotting.finish(plt, figure, [top, bottom], "time (us)", ["vout (V)", "sns (mV)"], tmp_path/"a.png", "caption")
    assert (tmp_path/"a.png").read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert top.get_ylabel() == "vout (V)" and bottom.get_ylabel() == "sns (mV)"
    assert bottom.get_xlabel() == "time (us)" and top.get_xlabel() == ""


def test_finish_label_count(tmp_path):
    plt = plotting.pyplot()
    figure, axes = plt.subplots()
    with pytest.raises(ValueError):
        plotting.finish(plt, figure, [axes], "x", ["a", "b"], tmp_path/"a.png", "caption")
    plt.close(figure)
