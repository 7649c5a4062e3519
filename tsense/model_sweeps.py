# ==============================================================================
# model_sweeps.py  -  mismatch and code linearity on the model
# ==============================================================================

import argparse
import json
import math
import random
import re
import statistics
import subprocess
import sys
from pathlib import Path

from . import measure

ROOT = Path(__file__).resolve().parent.parent

# combined-model AVT per device, mV um (the architecture, section 4)
AVT_MV_UM = {"nfet_01v8": 3.36, "nfet_01v8_lvt": 5.46, "pfet_01v8": 5.86, "pfet_01v8_lvt": 10.9}

PAIRS = [("MA1", "MB1"), ("MA2", "MB2"), ("MA3", "MB3")]
FEEDS = ["MF1", "MF2", "MF3"]
HEADS = ["MH0", "MH1"]
BUFFER_PAIR = [[f"MP1_{i}" for i in range(4)], [f"MP2_{i}" for i in range(4)]]
BUFFER_LOAD = [["MN1T", "MN1B"], ["MN2T", "MN2B"]]
TEMPS_C = [5.0 * step for step in range(15)]
CHUNK = 200


# ------------------------------------------------------------------------------
# Devices of the schematics
# ------------------------------------------------------------------------------

DEVICE = re.compile(r"^C \{sky130_fd_pr/(\w+)\.sym\} .*\{name=(\S+) L=(\S+) W=(\S+) ")


def devices(path):
    """{name: (model, W, L)} of an xschem schematic's kit devices."""
    found = {}
    for line in Path(path).read_text().splitlines():
        match = DEVICE.match(line)
        if match:
            model, name, length, width = match.groups()
            found[name] = (model, float(width), float(length))
    if not found:
        raise ValueError(f"{path}: no kit device")
    return found


def vth_sigma_v(device):
    model, width, length = device
    if model not in AVT_MV_UM:
        raise ValueError(f"no AVT for {model}")
    return AVT_MV_UM[model] * 1e-3 / math.sqrt(width * length)


def _need(found, names, path):
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"{path} lacks {missing}")
    return [found[name] for name in names]


def design(xschem=ROOT / "xschem"):
    """The sigmas that the mismatch sweep draws from, in volts of threshold."""
    core = devices(xschem / "ts_core.sch")
    dac = devices(xschem / "ts_dac.sch")
    buffer = devices(xschem / "ts_buf.sch")
    pairs = [[vth_sigma_v(device) for device in _need(core, pair, "ts_core.sch")] for pair in PAIRS]
    units = {bit: sorted(name for name in dac if re.fullmatch(fr"MU{bit}_\d+", name)) for bit in range(6)}
    if [len(units[bit]) for bit in range(6)] != [2 ** bit for bit in range(6)]:
        raise ValueError(f"ts_dac.sch has {[len(units[bit]) for bit in range(6)]} units a bit, not binary")
    dump = sorted(name for name in dac if re.fullmatch(r"MUD\d+", name))
    return {
        "pairs": pairs,
        "feeds": [vth_sigma_v(device) for device in _need(core, FEEDS, "ts_core.sch")],
        "heads": [vth_sigma_v(device) for device in _need(dac, HEADS, "ts_dac.sch")],
        "bits": [[vth_sigma_v(dac[name]) for name in units[bit]] for bit in range(6)],
        "dump": [vth_sigma_v(dac[name]) for name in dump],
        "half": vth_sigma_v(_need(dac, ["MUH"], "ts_dac.sch")[0]),
        "buffer": _buffer_sigma(buffer),
    }


def _buffer_sigma(buffer):
    """Input-referred offset sigma of the buffer: each side's pair devices in
    parallel, and each side's self-cascode load referred with unit gain."""
    sides = []
    for pair, load in zip(BUFFER_PAIR, BUFFER_LOAD):
        pair_devices = _need(buffer, pair, "ts_buf.sch")
        area = sum(width * length for _, width, length in pair_devices)
        pair_sigma = AVT_MV_UM[pair_devices[0][0]] * 1e-3 / math.sqrt(area)
        load_sigma = math.sqrt(sum(vth_sigma_v(device) ** 2 for device in _need(buffer, load, "ts_buf.sch")))
        sides.append(pair_sigma ** 2 + load_sigma ** 2)
    return math.sqrt(sum(sides))


# ------------------------------------------------------------------------------
# Samples
# ------------------------------------------------------------------------------

def draw(params, sigmas, gm_id, cmp_sigma, generator):
    """One sample: model parameters, buffer offset and comparator offset.

    Threshold shifts of the core pairs add to vos. A PMOS mirror's current
    moves by -gm/ID times its threshold shift. The feeds set B1's own current
    and the density ratios of pairs 1 and 2, the head sets the DAC's total,
    and the splitter units share the head by their own currents."""
    sample = dict(params)
    sample["vos"] += sum(generator.gauss(0, a) - generator.gauss(0, b) for a, b in sigmas["pairs"])

    def gain(sigma):
        return math.exp(-gm_id * generator.gauss(0, sigma))

    feeds = [params["iunit"] * gain(sigma) for sigma in sigmas["feeds"]]
    head = (params["ifs"] + params["idump"]) * statistics.mean(gain(sigma) for sigma in sigmas["heads"])
    bits = [sum(gain(sigma) for sigma in bit) for bit in sigmas["bits"]]
    half = 0.5 * gain(sigmas["half"])
    switched = (sum(bits) + half) / (sum(len(bit) for bit in sigmas["bits"]) + 0.5)
    dump = statistics.mean(gain(sigma) for sigma in sigmas["dump"])
    total = params["ifs"] * switched + params["idump"] * dump

    sample.update({f"w{bit}": weight for bit, weight in enumerate(bits)})
    sample["whalf"] = half
    sample["ifs"] = head * params["ifs"] * switched / total
    sample["idump"] = head * params["idump"] * dump / total
    sample["iunit"] = feeds[0]
    true_a1 = sum(feeds) + head
    model_a1 = 3 * feeds[0] + sample["ifs"] + sample["idump"]
    sample["k1"] = params["k1"] * true_a1 / model_a1
    sample["n23"] = params["n23"] * ((feeds[1] + feeds[2]) / feeds[1]) / 2.0
    return sample, generator.gauss(0, sigmas["buffer"]), generator.gauss(0, cmp_sigma)


# ------------------------------------------------------------------------------
# ngspice on the compiled model
# ------------------------------------------------------------------------------

def deck(instances, osdi, vdd, sweeps):
    """A deck of model instances on shared trim inputs. instances is a list of
    parameter maps; sweeps a list of (cal_en, temperatures, file)."""
    lines = ["* model sweep", f"vdd vdd 0 {vdd}", "vcode code 0 0", "vcal cal 0 0"]
    for bit in range(6):
        lines.append(f"bt{bit} t{bit} 0 v = {vdd} * (floor((v(code) + 0.5) / {2 ** bit}) - 2 * floor((v(code) + 0.5) / {2 ** (bit + 1)}))")
    for index, params in enumerate(instances):
        lines.append(f"nsense{index} vdd 0 vbp{index} t5 t4 t3 t2 t1 t0 cal n1_{index} ptat{index} out{index} model{index}")
        lines.append(f".model model{index} ts_sense_model " + " ".join(f"{name}={value:.12g}" for name, value in params.items()))
    outs = " ".join(f"v(out{index})" for index in range(len(instances)))
    lines += [".control", f"pre_osdi {osdi}", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", f"save {outs}"]
    for cal_en, temps, name in sweeps:
        step = temps[1] - temps[0] if len(temps) > 1 else 1
        lines += [f"alter vcal dc = {vdd if cal_en else 0}", f"dc vcode 0 63 1 temp {temps[0]} {temps[-1]} {step}", f"wrdata {name} {outs}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(folder, name, instances, osdi, vdd, sweeps):
    """{file: [instance][temperature index][code] -> out} for each sweep."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(deck(instances, osdi, vdd, sweeps))
    with open(folder / f"{name}.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / f"{name}.log").read_text(errors="replace")
    if done.returncode or re.search(r"^(error|fatal)|aborted|singular matrix", text, re.I | re.M):
        raise RuntimeError(f"ngspice failed on {folder / name}.sp; see its log")
    results = {}
    for _, temps, file in sweeps:
        names = ["v-sweep"] + [f"v(out{index})" for index in range(len(instances))]
        table = measure.read_table(folder / file, names, len(temps) * measure.CODES)
        if [round(code) for code in table["v-sweep"]] != list(range(measure.CODES)) * len(temps):
            raise ValueError(f"{file}: codes out of order")
        results[file] = [[table[f"v(out{index})"][step * measure.CODES:(step + 1) * measure.CODES] for step in range(len(temps))]
                         for index in range(len(instances))]
    return results


# ------------------------------------------------------------------------------
# Figures of one sample and of a code sweep
# ------------------------------------------------------------------------------

def trim(outs_by_temp, searching, cmp_offset):
    """Search code with the comparator's offset, best code, and the worst
    reading errors over TEMPS_C at each and at the reset code."""
    at_35 = outs_by_temp[TEMPS_C.index(35.0)]
    picked = measure.search_code([out - measure.VREF_35C > cmp_offset for out in searching])
    best = measure.best_code(at_35)

    def worst(code):
        return measure.worst_error_c(TEMPS_C, [outs[code] for outs in outs_by_temp])

    return {"picked": picked, "best": best, "error_cmp_c": worst(picked), "error_c": worst(best),
            "untrimmed_c": worst(measure.RESET_CODE)}


def linearity(outs):
    """LSB of each step in kelvin of reading, its spread and monotonicity."""
    if len(outs) != measure.CODES:
        raise ValueError(f"{len(outs)} codes, expected {measure.CODES}")
    steps = [(outs[code + 1] - outs[code]) / measure.SLOPE_V_PER_K for code in range(measure.CODES - 1)]
    mean = (outs[-1] - outs[0]) / measure.SLOPE_V_PER_K / (measure.CODES - 1)
    return {"steps": steps, "lsb_min_c": min(steps), "lsb_max_c": max(steps),
            "dnl_lsb": max(abs(step / mean - 1) for step in steps), "monotonic": all(step > 0 for step in steps),
            "range_c": (outs[-1] - outs[0]) / measure.SLOPE_V_PER_K}


def comparator_offsets(folder):
    """offset_mv of each sample's log of a cmp bench run, in volts."""
    offsets = []
    for log in sorted(Path(folder).glob("spec/cmp/*_sample_*/run.log")):
        values = re.findall(r"^offset_mv\s*=\s*(\S+)", log.read_text(errors="replace"), re.M)
        if len(values) != 1:
            raise ValueError(f"{log}: {len(values)} offset_mv lines")
        offsets.append(float(values[0]) * 1e-3)
    if len(offsets) < 2:
        raise ValueError(f"{folder}: {len(offsets)} comparator samples")
    return offsets


def read_fit(path):
    record = json.loads(Path(path).read_text())
    for key in ("params", "vdd", "gm_id_pmos", "corner"):
        if key not in record:
            raise ValueError(f"{path} lacks {key}")
    return record


# ------------------------------------------------------------------------------
# Commands
# ------------------------------------------------------------------------------

def mismatch(args):
    fit = read_fit(args.fit)
    sigmas = design()
    offsets = comparator_offsets(args.cmp_runs)
    cmp_sigma = statistics.stdev(offsets)
    generator = random.Random(args.seed)
    drawn = [draw(fit["params"], sigmas, fit["gm_id_pmos"], cmp_sigma, generator) for _ in range(args.samples)]

    results = []
    for start in range(0, len(drawn), CHUNK):
        chunk = drawn[start:start + CHUNK]
        instances = [dict(sample, boffset=sample["boffset"] + buffer) for sample, buffer, _ in chunk]
        sweeps = [(False, TEMPS_C, "reading.txt"), (True, [35.0], "search.txt")]
        outs = simulate(Path(args.work), f"chunk{start // CHUNK}", instances, args.osdi, fit["vdd"], sweeps)
        for index, (_, buffer, offset) in enumerate(chunk):
            figures = trim(outs["reading.txt"][index], outs["search.txt"][index][0], offset)
            results.append(dict(figures, sample=start + index + 1, buffer_mv=buffer * 1e3, cmp_mv=offset * 1e3))

    errors = [abs(result["error_cmp_c"]) for result in results]
    worst = max(results, key=lambda result: abs(result["error_cmp_c"]))
    lines = [
        f"Samples: {len(results)}, seed {args.seed}, corner {fit['corner']}, model fitted by {args.fit}",
        f"Comparator offset sigma {cmp_sigma * 1e3:.3f} mV from {len(offsets)} samples of {args.cmp_runs}",
        f"Buffer offset sigma {sigmas['buffer'] * 1e3:.3f} mV, core pair sigmas "
        + ", ".join(f"{math.hypot(a, b) * 1e3:.3f}" for a, b in sigmas["pairs"]) + f" mV, PMOS gm/ID {fit['gm_id_pmos']:.2f} /V",
        "",
        f"{'Figure':58s} {'Value':>10}",
        f"{'worst error after trim, code picked by the comparator (C)':58s} {abs(worst['error_cmp_c']):10.3f}   (sample {worst['sample']})",
        f"{'mean of that error (C)':58s} {statistics.mean(errors):10.3f}",
        f"{'samples over 1.5 C':58s} {sum(error > 1.5 for error in errors):10d}",
        f"{'samples over 2.0 C':58s} {sum(error > 2.0 for error in errors):10d}",
        f"{'samples over 3.0 C':58s} {sum(error > 3.0 for error in errors):10d}",
        f"{'worst error after trim at the best code (C)':58s} {max(abs(result['error_c']) for result in results):10.3f}",
        f"{'worst error before trim at code 40 (C)':58s} {max(abs(result['untrimmed_c']) for result in results):10.3f}",
        f"{'best codes':58s} {min(r['best'] for r in results):4d} to {max(r['best'] for r in results)}",
        f"{'picked codes':58s} {min(r['picked'] for r in results):4d} to {max(r['picked'] for r in results)}",
        f"{'samples whose picked code is 0 or 63':58s} {sum(r['picked'] in (0, 63) for r in results):10d}",
        "",
        f"{'sample':>6} {'best':>5} {'picked':>7} {'cmp (mV)':>9} {'buf (mV)':>9} {'error_c':>8} {'error_cmp_c':>12} {'untrimmed_c':>12}",
    ]
    lines += [f"{r['sample']:6d} {r['best']:5d} {r['picked']:7d} {r['cmp_mv']:9.3f} {r['buffer_mv']:9.3f} "
              f"{r['error_c']:8.3f} {r['error_cmp_c']:12.3f} {r['untrimmed_c']:12.3f}" for r in results]
    Path(args.out).write_text("\n".join(lines) + "\n")
    print("\n".join(lines[:16]))
    return 0 if max(errors) <= 3.0 else 1


def linearity_command(args):
    lines, failed = [], False
    tables = {}
    for entry in args.fit:
        corner, _, path = entry.partition("=")
        fit = read_fit(path)
        if fit["corner"] != corner:
            raise ValueError(f"{path} was fitted at {fit['corner']}, not {corner}")
        temps = [0.0, 35.0, 70.0]
        outs = simulate(Path(args.work), f"linearity_{corner}", [fit["params"]], args.osdi, fit["vdd"],
                        [(False, temps, f"linearity_{corner}.txt")])[f"linearity_{corner}.txt"][0]
        for temp, values in zip(temps, outs):
            figures = linearity(values)
            tables[corner, temp] = figures
            failed |= not figures["monotonic"]
    lines.append(f"{'corner':8s} {'temp (C)':>8} {'range (C)':>10} {'LSB min (C)':>12} {'LSB max (C)':>12} {'DNL against mean (LSB)':>23} {'monotonic':>10}")
    for (corner, temp), figures in tables.items():
        lines.append(f"{corner:8s} {temp:8.1f} {figures['range_c']:10.2f} {figures['lsb_min_c']:12.3f} {figures['lsb_max_c']:12.3f} "
                     f"{figures['dnl_lsb']:23.3f} {'yes' if figures['monotonic'] else 'NO':>10}")
    lines += ["", "LSB of each step at 35 C (C):", f"{'step':>7} " + " ".join(f"{corner:>8s}" for corner, temp in tables if temp == 35.0)]
    columns = [figures["steps"] for (corner, temp), figures in tables.items() if temp == 35.0]
    for step in range(measure.CODES - 1):
        lines.append(f"{step:3d}-{step + 1:<3d} " + " ".join(f"{column[step]:8.3f}" for column in columns))
    Path(args.out).write_text("\n".join(lines) + "\n")
    print("\n".join(lines[:1 + len(tables)]))
    return 1 if failed else 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tsense.model_sweeps")
    commands = parser.add_subparsers(dest="command", required=True)
    sweep = commands.add_parser("mismatch")
    sweep.add_argument("--fit", required=True)
    sweep.add_argument("--cmp-runs", required=True)
    sweep.add_argument("--samples", type=int, default=1000)
    sweep.add_argument("--seed", type=int, default=1)
    codes = commands.add_parser("linearity")
    codes.add_argument("--fit", action="append", required=True, help="CORNER=model_fit.json")
    for command in (sweep, codes):
        command.add_argument("--osdi", required=True)
        command.add_argument("--work", required=True)
        command.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        return mismatch(args) if args.command == "mismatch" else linearity_command(args)
    except (RuntimeError, ValueError, OSError, KeyError) as error:
        print(f"model_sweeps: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
