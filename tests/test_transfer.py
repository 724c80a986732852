# ------------------------------------------------------------------------------
# test_transfer.py           sensor value check and transfer table reader
# ------------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import transfer


# sensor value check

def test_cs_in_range():
    assert transfer.check_cs("2.5") == 2.5
    assert transfer.check_cs("0.5") == 0.5
    assert transfer.check_cs("6") == 6.0


def test_cs_empty_is_sweep():
    assert transfer.check_cs("") is None


@pytest.mark.parametrize("text", ["0.49", "6.01", "-3", "abc", "2.5p", "nan", "inf"])
def test_cs_rejected(text):
    with pytest.raises(ValueError):
        transfer.check_cs(text)


@pytest.mark.parametrize("text", ["7", "x"])
def test_make_run_rejects_before_building(text, tmp_path):
    result = subprocess.run(["make", "-s", "run", f"CS={text}", f"BUILD={tmp_path}/build"],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert "error: CS=" in result.stderr
    assert not (tmp_path / "build").exists()


# transfer table

def test_table_known_answer():
    cs_pf, vout = transfer.read_transfer(CASES / "transfer_table.txt")
    assert cs_pf == pytest.approx([1.0, 3.0, 5.0])
    assert vout == pytest.approx([0.501, 0.900, 1.297])


@pytest.mark.parametrize("name", ["transfer_garbled.txt", "transfer_swapped.txt"])
def test_table_garbled(name):
    with pytest.raises(ValueError):
        transfer.read_transfer(CASES / name)


def test_table_missing(tmp_path):
    with pytest.raises(FileNotFoundError):
        transfer.read_transfer(tmp_path / "absent.txt")
