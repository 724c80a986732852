# ------------------------------------------------------------------------------
# test_schematics.py         generated schematics match their generators
# ------------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
XSCHEM = ROOT / "xschem"

GENERATORS = {
    "ota_bias": ["ota", "bias"],
    "switches": ["switches"],
    "testmux": ["testmux"],
}


def run(generator, *args):
    # -B keeps byte code out of the source tree
    return subprocess.run([sys.executable, "-B", str(XSCHEM / "gen" / f"{generator}.py"), *args],
                          cwd=ROOT, capture_output=True, text=True)


@pytest.mark.parametrize("generator", GENERATORS)
def test_committed_schematic_is_current(generator, tmp_path):
    result = run(generator, str(tmp_path))
    assert result.returncode == 0, result.stderr
    for cell in GENERATORS[generator]:
        text = (tmp_path / f"{cell}.sch").read_bytes()
        assert text == (XSCHEM / f"{cell}.sch").read_bytes(), f"{cell}.sch is stale"
    written_names = sorted(path.name for path in tmp_path.iterdir())
    assert written_names == sorted(f"{cell}.sch" for cell in GENERATORS[generator])


@pytest.mark.parametrize("generator", GENERATORS)
def test_missing_output_folder(generator):
    result = run(generator)
    assert result.returncode != 0
    assert "usage" in result.stderr
