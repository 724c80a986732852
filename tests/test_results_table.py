# ------------------------------------------------------------------------------
# test_results_table.py      README results table
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import results_table


@pytest.mark.parametrize("values", [[3.0, 5.0], [5.0, 3.0]])
def test_worst_of_a_max_row(values):
    assert results_table.worst({"name": "a", "max": 9}, values) == 5.0


@pytest.mark.parametrize("values", [[3.0, 5.0], [5.0, 3.0]])
def test_worst_of_a_min_row(values):
    assert results_table.worst({"name": "a", "min": 1}, values) == 3.0


@pytest.mark.parametrize("values", [[-1.5, 1.0], [1.0, -1.5]])
def test_worst_of_a_window_row(values):
    assert results_table.worst({"name": "a", "min": -2, "max": 2}, values) == -1.5


@pytest.mark.parametrize("values", [[-66.0, 79.0], [79.0, -66.0], [-80.0, 79.0]])
def test_worst_of_a_report(values):
    assert results_table.worst({"name": "a"}, values) == max(values, key=abs)


def test_worst_needs_values():
    with pytest.raises(ValueError):
        results_table.worst({"name": "a", "max": 1}, [])


def test_read_values(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n"
                    "settling,tt cs=1p,0.25,us,schematic\n"
                    "settling,tt cs=5p,0.33,us,schematic\n"
                    "settling,ss_cold cs=5p,0.31,us,schematic\n"
                    'offset_mismatch,"tt, 3sigma of 20 samples",40.8,mV,schematic\n')
    table = results_table.read_values(path)
    assert table["settling"] == {"tt": [0.25, 0.33], "ss_cold": [0.31]}
    assert table["offset_mismatch"] == {"samples": [40.8]}


@pytest.mark.parametrize("text", ["row,where,value\nsettling,nowhere,1\n",
                                  "row,where,value\nsettling,tt,abc\n", "a,b\n"])
def test_read_values_garbled(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(ValueError):
        results_table.read_values(path)


def test_read_netlists(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n"
                    "slew,tt cs=1p,9.1,V/us,extracted\n"
                    "slew,tt cs=5p,8.2,V/us,schematic\n"
                    "noise,tt cs=5p,0.9,fF rms,schematic\n")
    assert results_table.read_netlists(path) == {"slew": ["extracted", "schematic"], "noise": ["schematic"]}


@pytest.mark.parametrize("text", ["row,where,value\nslew,tt,1\n", "row,where,value,unit,netlist\nslew,tt,1,V,\n"])
def test_read_netlists_garbled(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(ValueError):
        results_table.read_netlists(path)


def test_status_uses_the_configuration_name():
    row = {"name": "phase_margin", "min": 55}
    assert results_table.status(row, {"status": "fail"}, {"core:spec:phase_margin"}, 50, "core") == "pending"
    assert results_table.status(row, {"status": "fail"}, {"core:spec:phase_margin"}, 50, "khucap") == "FAILED"


def test_read_values_of_a_drawn_cell(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n"
                    "ota_area,the bounding box of ota,7185.8,um2,layout\n"
                    "phase_margin,tt cs=1p,77.9,deg,layout\n")
    assert results_table.read_values(path) == {"ota_area": {"layout": [7185.8]}, "phase_margin": {"tt": [77.9]}}


@pytest.mark.parametrize("bench, kinds, expected", [
    ("ota_dc", ["configured"], "extracted core"),
    ("core_loop", ["layout"], "extracted core"),
    ("settling", ["schematic"], "extracted core, schematic front end"),
    ("model", ["configured"], "model"),
    ("flow", [], "routed logic"),
    ("logic", [], "logic (RTL)"),
])
def test_source(bench, kinds, expected):
    assert results_table.source(bench, kinds) == expected


def test_source_unknown_kind():
    with pytest.raises(ValueError):
        results_table.source("settling", ["netlist"])
