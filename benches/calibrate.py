# ==============================================================================
# calibrate.py  -  trim search by ts_cal, co-simulated on the whole circuit
# ==============================================================================

import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tsense import measure  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
READ_TEMPS_C = [0.0, 35.0, 70.0]
TARGET_CODES = [8, 56]
CLOCK_S = 100e-6
SEARCH_S = 2.4e-3
FIRST_START_S = 0.2e-3


# ------------------------------------------------------------------------------
# ngspice
# ------------------------------------------------------------------------------

def run(folder, name, body):
    """Run one deck on the sign-off header and cells; returns the log text."""
    deck = folder / f"{name}.sp"
    deck.write_text(
        f"* calibrate {name}\n"
        f".include {os.environ['SIGNOFF_HEADER']}\n"
        f".include {os.environ['SIGNOFF_NETLIST']}\n"
        f".include {ROOT}/spice/ts_top.spice\n"
        f"{body}\n.end\n")
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    failed = [line for line in text.splitlines() if line.lower().startswith(("error", "fatal")) or "aborted" in line.lower()
              or "timestep too small" in line.lower()]
    if done.returncode or failed:
        raise RuntimeError(f"ngspice failed on {deck}: exit {done.returncode}; {failed[:2]}")
    return text


# ------------------------------------------------------------------------------
# Output of every code at the reading temperatures
# ------------------------------------------------------------------------------

SWEEP = f"""
.include {ROOT}/benches/drivers.spice
vdd   vdd   0 {{vdd}}
vdig  vdig  0 {{vdd}}
vcode code  0 40
ven   en_in 0 0
xcode code en_in vdig trim5 trim4 trim3 trim2 trim1 trim0 cal_en code_drivers
vsref vref_src 0 0.30815
rref  vref_src vref 10k
cload out 0 1p
xdut vdd 0 trim5 trim4 trim3 trim2 trim1 trim0 cal_en out vref cmp ts_top
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc temp 0 70 35 vcode 0 63 1
wrdata sweep.txt v(out)
.endc
"""


def sweep(folder):
    run(folder, "sweep", SWEEP)
    table = measure.read_table(folder / "sweep.txt", ["temp-sweep", "v(out)"], len(READ_TEMPS_C) * measure.CODES)
    if [round(temp, 6) for temp in table["temp-sweep"][:len(READ_TEMPS_C)]] != READ_TEMPS_C:
        raise ValueError(f"temperatures {table['temp-sweep'][:3]}, expected {READ_TEMPS_C}")
    count = len(READ_TEMPS_C)
    return [table["v(out)"][code * count:(code + 1) * count] for code in range(measure.CODES)]
