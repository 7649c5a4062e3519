# ==============================================================================
# cosim.py  -  command-bench decks, with ts_cal in Icarus
# ==============================================================================

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from . import measure

ROOT = Path(__file__).resolve().parent.parent


# ------------------------------------------------------------------------------
# ngspice on the sign-off header
# ------------------------------------------------------------------------------

# A failed operating point becomes a transient one without an error
FAILURES = ("aborted", "timestep too small", "unknown model", "singular matrix", "transient op started")


def run(folder, bench, name, body, top=True, netlist=None):
    """Run one deck on the sign-off header and cells (or the cells of netlist),
    with ts_top's levels unless top is false; returns the log text."""
    includes = [os.environ["SIGNOFF_HEADER"], netlist or os.environ["SIGNOFF_NETLIST"]]
    if top:
        includes.append(ROOT / "spice" / "ts_top.spice")
    deck = folder / f"{name}.sp"
    deck.write_text(f"* {bench} {name}\n" + "".join(f".include {path}\n" for path in includes) + f"{body}\n.end\n")
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    failed = [line for line in text.splitlines() if line.lower().startswith(("error", "fatal"))
              or any(words in line.lower() for words in FAILURES)]
    if done.returncode or failed:
        raise RuntimeError(f"ngspice failed on {deck}: exit {done.returncode}; {failed[:2]}")
    return text


def measured(text):
    """The 'name = value' lines of ngspice's meas, as {name: value}."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 3 and words[1] == "=":
            try:
                found[words[0].lower()] = float(words[2])
            except ValueError:
                continue
    return found


# ------------------------------------------------------------------------------
# Host held still: supplies, the code through the logic's buffers, vref
# ------------------------------------------------------------------------------

STILL_HOST = f"""
.include {ROOT}/benches/drivers.spice
vdd   vdd      0 {{vdd}}
vdig  vdig     0 {{vdd}}
vcode code     0 {measure.RESET_CODE}
vcal   cal_in   0 0
vawake awake    0 1
xcode code cal_in awake vdig trim5 trim4 trim3 trim2 trim1 trim0 cal_en en code_drivers
vsref vref_src 0 {measure.VREF_35C}
rref  vref_src vref 10k
"""


# ------------------------------------------------------------------------------
# Host signals that move
# ------------------------------------------------------------------------------

def steps(changes, vdd):
    """PWL points of a host signal from (time, level) changes, 1 us edges."""
    points, level = ["0 0"], 0
    for time, new in changes:
        points += [f"{time:.6g} {level * vdd:.6g}", f"{time + 1e-6:.6g} {new * vdd:.6g}"]
        level = new
    return " ".join(points)


# ------------------------------------------------------------------------------
# ts_cal
# ------------------------------------------------------------------------------

# ngspice's ivlng runs a .vvp in the Icarus runtime (libvvp.so) that lies
# beside it, and refuses one compiled by an Icarus of another version, so
# ts_cal is compiled by the first iverilog on PATH whose version matches.
VERSION = re.compile(rb"(\d+\.\d+) \((?:stable|devel)\)")


def runtime_version(library=None):
    """Version of the Icarus runtime that ngspice's d_cosim loads."""
    if library is None:
        ngspice = shutil.which("ngspice")
        if not ngspice:
            raise RuntimeError("ngspice is not on PATH")
        library = Path(ngspice).resolve().parent.parent / "lib" / "ngspice" / "libvvp.so"
    if not Path(library).is_file():
        raise RuntimeError(f"no Icarus runtime for d_cosim at {library}")
    found = set(VERSION.findall(Path(library).read_bytes()))
    if len(found) != 1:
        raise RuntimeError(f"{len(found)} Icarus versions named in {library}")
    return found.pop().decode()


def compiler_version(iverilog):
    """Version that an iverilog prints with -V, or None if it prints none."""
    done = subprocess.run([iverilog, "-V"], capture_output=True, text=True)
    found = re.match(r"Icarus Verilog version (\d+\.\d+)", done.stdout)
    return found.group(1) if found else None


def icarus():
    """The first iverilog on PATH that matches ngspice's Icarus runtime."""
    runtime = runtime_version()
    seen = []
    for folder in os.environ.get("PATH", "").split(os.pathsep):
        candidate = Path(folder or ".") / "iverilog"
        if not (candidate.is_file() and os.access(candidate, os.X_OK)) or candidate.resolve() in seen:
            continue
        seen.append(candidate.resolve())
        if compiler_version(candidate) == runtime:
            return candidate
    raise RuntimeError(f"no iverilog on PATH matches ngspice's Icarus runtime {runtime} "
                       f"(found {', '.join(str(path) for path in seen) or 'none'})")


def compile_logic(folder):
    """ts_cal.vvp in folder, from rtl/ts_cal.sv, for d_cosim."""
    done = subprocess.run([str(icarus()), "-g2012", "-o", str(folder / "ts_cal.vvp"), str(ROOT / "rtl/ts_cal.sv")],
                          capture_output=True, text=True)
    if done.returncode:
        raise RuntimeError(f"iverilog failed: {done.stderr.strip()[:300]}")


def logic(vdd):
    """ts_cal between the host nets (clk rst_n start load en_in tin5..tin0)
    and ts_top, with the kit's buf_2 on every output that reaches ts_top. The
    buffers run from vdig. valid and done come out as analog nodes of those
    names, and ts_top's out, vref and cmp keep their names."""
    return f"""
* ts_cal in Icarus, inputs then outputs in the module's port order. The
* bridge into the logic has one threshold at vdd/2, because between two
* thresholds it gives an unknown, and Icarus takes 0 to x and x to 1 each as
* a rising edge, so every clock edge would count twice.
aadc [clk rst_n start load en_in tin5 tin4 tin3 tin2 tin1 tin0 cmp]
+    [clk_d rst_d start_d load_d en_in_d tin5_d tin4_d tin3_d tin2_d tin1_d tin0_d cmp_d] to_logic
acal [clk_d rst_d start_d load_d en_in_d tin5_d tin4_d tin3_d tin2_d tin1_d tin0_d cmp_d]
+    [t5_d t4_d t3_d t2_d t1_d t0_d cal_d en_d valid_d done_d] ts_cal_logic
adac [t5_d t4_d t3_d t2_d t1_d t0_d cal_d en_d valid_d done_d]
+    [t5_a t4_a t3_a t2_a t1_a t0_a cal_a en_a valid done] to_analog
.model to_logic     adc_bridge (in_low={0.5 * vdd:.4g} in_high={0.5 * vdd:.4g} rise_delay=1n fall_delay=1n)
.model ts_cal_logic d_cosim    (simulation="ivlng" sim_args=["ts_cal.vvp"])
.model to_analog    dac_bridge (out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=1n t_fall=1n)

* the logic's output buffers
xbuf5  t5_a  0 0 vdig vdig trim5  sky130_fd_sc_hd__buf_2
xbuf4  t4_a  0 0 vdig vdig trim4  sky130_fd_sc_hd__buf_2
xbuf3  t3_a  0 0 vdig vdig trim3  sky130_fd_sc_hd__buf_2
xbuf2  t2_a  0 0 vdig vdig trim2  sky130_fd_sc_hd__buf_2
xbuf1  t1_a  0 0 vdig vdig trim1  sky130_fd_sc_hd__buf_2
xbuf0  t0_a  0 0 vdig vdig trim0  sky130_fd_sc_hd__buf_2
xbufc  cal_a 0 0 vdig vdig cal_en sky130_fd_sc_hd__buf_2
xbufen en_a  0 0 vdig vdig en     sky130_fd_sc_hd__buf_2

xdut vdd 0 en trim5 trim4 trim3 trim2 trim1 trim0 cal_en out vref cmp ts_top
"""


# python3 -m tsense.cosim icarus: the Icarus that the co-simulated benches use
if __name__ == "__main__":
    if sys.argv[1:] != ["icarus"]:
        sys.exit("usage: python3 -m tsense.cosim icarus")
    try:
        print(f"icarus: {icarus()} matches ngspice's runtime {runtime_version()}")
    except (RuntimeError, OSError) as error:
        sys.exit(f"icarus: {error}")
