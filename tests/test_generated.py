# ==============================================================================
# test_generated.py  -  committed schematics equal their generators' output
# ==============================================================================

import subprocess
import sys
from pathlib import Path

import pytest

XSCHEM = Path(__file__).resolve().parent.parent / "xschem"


@pytest.mark.parametrize("cell", ["ts_dac", "ts_buf"])
def test_schematic_is_generated(cell):
    typed = subprocess.run([sys.executable, str(XSCHEM / f"gen_{cell}.py")], capture_output=True, text=True, check=True).stdout
    assert typed == (XSCHEM / f"{cell}.sch").read_text()
