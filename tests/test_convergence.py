# ------------------------------------------------------------------------------
# test_convergence.py        solver-tolerance comparison
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import convergence

HEADER = "row,where,value,unit,netlist\n"


def table(tmp_path, name, rows):
    path = tmp_path / name
    path.write_text(HEADER + "".join(f"{r},{w},{v},x,schematic\n" for r, w, v in rows))
    return path


def test_known_moves(tmp_path):
    base = table(tmp_path, "base.csv", [("settling", "tt cs=1p", 0.5), ("nonlinearity", "tt", 0.010),
                                        ("slew", "tt cs=1p", 10.0)])
    tight = table(tmp_path, "tight.csv", [("settling", "tt cs=1p", 0.505), ("nonlinearity", "tt", 0.013),
                                          ("slew", "tt cs=1p", 99.0)])
    result = convergence.moves(convergence.read_values(base), convergence.read_values(tight))
    assert [entry[0] for entry in result] == ["nonlinearity", "settling"]
    assert convergence.worst(result, "settling") == pytest.approx(1.0)
    assert convergence.worst(result, "nonlinearity") == pytest.approx(0.003)


@pytest.mark.parametrize("order", [(0.30, 0.33), (0.33, 0.30)])
def test_worst_either_order(tmp_path, order):
    first, second = order
    base = table(tmp_path, "base.csv", [("settling", "tt cs=1p", 1.0), ("settling", "tt cs=5p", 1.0)])
    tight = table(tmp_path, "tight.csv", [("settling", "tt cs=1p", 1.0 + first / 100),
                                          ("settling", "tt cs=5p", 1.0 + second / 100)])
    result = convergence.moves(convergence.read_values(base), convergence.read_values(tight))
    assert convergence.worst(result, "settling") == pytest.approx(0.33)


def test_exit_code_on_large_move(tmp_path):
    base = table(tmp_path, "base.csv", [("settling", "tt cs=1p", 1.0)])
    tight = table(tmp_path, "tight.csv", [("settling", "tt cs=1p", 1.03)])
    assert convergence.main([str(base), str(tight)]) == 1
    tight.write_text(HEADER + "settling,tt cs=1p,1.01,us,schematic\n")
    assert convergence.main([str(base), str(tight)]) == 0


def test_missing_figure(tmp_path):
    base = table(tmp_path, "base.csv", [("settling", "tt cs=1p", 1.0)])
    tight = table(tmp_path, "tight.csv", [("settling", "tt cs=5p", 1.0)])
    with pytest.raises(ValueError):
        convergence.moves(convergence.read_values(base), convergence.read_values(tight))


@pytest.mark.parametrize("text", ["row,where,value\nsettling,tt,abc\n", "a,b\n1,2\n", ""])
def test_garbled(tmp_path, text):
    path = tmp_path / "bad.csv"
    path.write_text(text)
    with pytest.raises(ValueError):
        convergence.read_values(path)


def test_absent(tmp_path):
    with pytest.raises(FileNotFoundError):
        convergence.read_values(tmp_path / "absent.csv")
