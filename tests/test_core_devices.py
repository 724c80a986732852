# ------------------------------------------------------------------------------
# test_core_devices.py       reader of the OTA and bias device table
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "core_devices"
sys.dont_write_bytecode = True
sys.path.insert(0, str(ROOT / "xschem" / "gen"))

import ota_bias


def test_known_answer():
    cells = ota_bias.read_devices(CASES / "table.txt")
    assert list(cells) == ["ota", "bias"]
    (title, devices), = cells["ota"]
    assert title == "first column"
    ma, rka = devices
    assert ma == ota_bias.Device("ota", "Ma", "pfet_01v8_lvt", "20", "1", 2, "fa", "inp", "xa", "xa",
                                 "follower, weak inversion")
    assert (rka.drain, rka.gate, rka.source, rka.bulk) == ("ka", "-", "ka_1", "vss")
    assert rka.reason == "sink degeneration, unit 1 of 3"
    assert cells["bias"] == [("only column", [ota_bias.Device(
        "bias", "Mn1", "nfet_01v8", "2", "4", 1, "pb", "iref", "rn", "vss", "pb branch")])]


# each edit of the good table must be refused
GARBLED = [
    ("20    1     2", "2x    1     2"),
    ("20    1     2", "0     1     2"),
    ("20    1     2", "20    1     0"),
    ("pfet_01v8_lvt", "pfet_01v8_xvt"),
    ("ka     -     ka_1", "ka     kb    ka_1"),
    ("fa     inp   xa", "fa     -     xa"),
    ("Rka_1", "Ma   "),
    ("section bias only column\n", ""),
    ("section ota first column\n", "section ota\n"),
    ("section bias only column\n", "section bias only column\nsection bias empty\n"),
]


@pytest.mark.parametrize("old, new", GARBLED)
def test_garbled_table_fails(old, new, tmp_path):
    text = (CASES / "table.txt").read_text()
    assert old in text
    path = tmp_path / "table.txt"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(ValueError):
        ota_bias.read_devices(path)


@pytest.mark.parametrize("case", ["ragged.txt", "missing.txt"])
def test_ragged_or_missing_fails(case):
    with pytest.raises((ValueError, OSError)):
        ota_bias.read_devices(CASES / case)


def test_empty_table_fails(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text("# nothing here\n")
    with pytest.raises(ValueError):
        ota_bias.read_devices(path)


def test_generator_stops_on_a_bad_table(monkeypatch, tmp_path):
    monkeypatch.setattr(ota_bias, "TABLE", str(CASES / "ragged.txt"))
    with pytest.raises(SystemExit) as stop:
        ota_bias.main(["ota_bias.py", str(tmp_path)])
    assert "ragged.txt:3" in str(stop.value.code)
    assert list(tmp_path.iterdir()) == []
