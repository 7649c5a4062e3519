# ==============================================================================
# post.py  -  figures from the tables that the benches write
# ==============================================================================

import os
import sys
from pathlib import Path

from . import measure

TEMPS_C = [5.0 * step for step in range(15)]
VOLTS = [1.6 + 0.05 * step for step in range(9)]

# largest difference between two dc solutions of one operating point
SAME_POINT_V = 20e-6

# wake bench: sleeps in the order the deck runs them, and the settling band
SLEEPS = ["long", "short"]
WAKE_BAND_V = 0.1 * measure.SLOPE_V_PER_K

# sleep bench: the whole circuit, then ts_dac and ts_cmp alone
SLEEP_FIGURES = ["idd_na", "dac_pa", "dac_pushed_pa", "cmp_pa", "cmp_pushed_pa"]

# acquisition bench: precharges in the order the deck samples them, and how
# near its level the capacitor must sit when the switch closes
PRECHARGES = ["low", "high"]
PRECHARGE_V = 0.01


def trim(folder):
    codes = measure.read_table(folder / "trim_codes.txt", ["v-sweep", "v(out)"], measure.CODES)
    decisions = measure.read_blocks(folder / "trim_decisions.txt", ["v-sweep", "v(out)", "v(cmp)", "v(vdd)", "code"], 1)
    trip = measure.read_table(folder / "trim_trip.txt", ["v-sweep", "v(out)", "v(cmp)", "v(vdd)"])
    temps = measure.read_blocks(folder / "trim_temps.txt", ["temp-sweep", "v(out)", "code"], len(TEMPS_C))
    _check_sweep(codes["v-sweep"], list(range(measure.CODES)), "codes")

    at_35 = codes["v(out)"]
    best = measure.best_code(at_35)
    above = {code: table["v(cmp)"][0] > table["v(vdd)"][0] / 2 for code, table in decisions.items()}
    picked = measure.search_code(above)
    if sorted(above) != sorted(_tested_codes(picked)):
        raise ValueError(f"the bench decided at codes {sorted(above)}, the search tests {sorted(_tested_codes(picked))}")
    trip_above = [cmp > vdd / 2 for cmp, vdd in zip(trip["v(cmp)"], trip["v(vdd)"])]
    offset = measure.trip_offset_v(trip["v-sweep"], trip_above, trip["v(out)"][0])

    by_code = {}
    for code in (best, picked, measure.RESET_CODE):
        if code not in temps:
            raise ValueError(f"code {code} was not read from 0 to 70 C; the bench read codes {sorted(temps)}")
        _check_sweep(temps[code]["temp-sweep"], TEMPS_C, f"temperatures of code {code}")
        outs = temps[code]["v(out)"]
        # the 35 C point of the temperature sweep is the same operating point
        # as the code sweep's, to within the solver's tolerance
        if abs(outs[TEMPS_C.index(35.0)] - at_35[code]) > SAME_POINT_V:
            raise ValueError(f"code {code} reads {outs[TEMPS_C.index(35.0)]:.6f} V at 35 C in the temperature sweep "
                             f"and {at_35[code]:.6f} V in the code sweep")
        by_code[code] = outs

    return {
        "best_code": best,
        "search_code": picked,
        "lsb_max_c": measure.largest_lsb_c(at_35),
        "lsb_best_c": measure.lsb_at_code_c(at_35, best),
        "cmp_offset_mv": offset * 1e3,
        "error_c": abs(measure.worst_error_c(TEMPS_C, by_code[best])),
        "error_cmp_c": abs(measure.worst_error_c(TEMPS_C, by_code[picked])),
        "untrimmed_c": abs(measure.worst_error_c(TEMPS_C, by_code[measure.RESET_CODE])),
    }


def supply(folder):
    codes = measure.read_table(folder / "supply_codes.txt", ["v-sweep", "v(out)"], measure.CODES)
    sweeps = measure.read_blocks(folder / "supply_vdd.txt", ["v-sweep", "v(out)", "code"], len(VOLTS))
    _check_sweep(codes["v-sweep"], list(range(measure.CODES)), "codes")
    best = measure.best_code(codes["v(out)"])
    shifts = {}
    for code in (best, 0, measure.CODES - 1):
        if code not in sweeps:
            raise ValueError(f"code {code} was not swept over the supply; the bench swept codes {sorted(sweeps)}")
        _check_sweep(sweeps[code]["v-sweep"], VOLTS, f"supply of code {code}")
        outs = sweeps[code]["v(out)"]
        shifts[code] = (max(outs) - min(outs)) / measure.SLOPE_V_PER_K
    return {"best_code": best, "shift_best_c": shifts[best], "shift_c": max(shifts.values())}


def startup(folder):
    out, current = _echoed(folder, "target", 2)
    ramp = measure.read_table(folder / "startup_ramp.txt", ["time", "v(out)", "i(vmon)"])
    figures = _reference_start(ramp["time"], ramp["i(vmon)"], current)
    settle = measure.settle_time(ramp["time"], ramp["v(out)"], out, 1e-3)
    figures["out_target_mv"] = out * 1e3
    figures["settle_ms"] = ramp["time"][-1] * 1e3 if settle is None else settle * 1e3
    return figures


def sense(folder):
    current = _echoed(folder, "target")
    ramp = measure.read_table(folder / "sense_ramp.txt", ["time", "i(vmon)"])
    return _reference_start(ramp["time"], ramp["i(vmon)"], current)


def wake(folder):
    _operating_point_held(folder)
    out = _echoed(folder, "target")
    run = measure.read_table(folder / "wake.txt", ["time", "v(out)", "v(en)"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    times = measure.wake_times(run["time"], run["v(out)"], run["v(en)"], vdd / 2, out, WAKE_BAND_V)
    if len(times) != len(SLEEPS):
        raise ValueError(f"en rose {len(times)} times, expected {len(SLEEPS)}")
    figures = {f"wake_{name}_ms": seconds * 1e3 for name, seconds in zip(SLEEPS, times)}
    figures["wake_ms"] = max(times) * 1e3
    return figures


def acquire(folder):
    _operating_point_held(folder)
    out = _echoed(folder, "target")
    run = measure.read_table(folder / "acquire.txt", ["time", "v(out)", "v(take)", "v(sample)"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    high = [level > 0.5 for level in run["v(take)"]]
    closes = [index for index in range(1, len(high)) if high[index] and not high[index - 1]]
    if len(closes) != len(PRECHARGES):
        raise ValueError(f"the switch closed {len(closes)} times, expected {len(PRECHARGES)}")
    for name, index, level in zip(PRECHARGES, closes, (0.0, vdd)):
        held = run["v(sample)"][index - 1]
        if abs(held - level) > PRECHARGE_V:
            raise ValueError(f"the capacitor held {held:.4f} V when the {name} sample began, not {level:.4f} V")
    times = measure.wake_times(run["time"], run["v(out)"], run["v(take)"], 0.5, out, WAKE_BAND_V)
    figures = {f"acquire_{name}_us": seconds * 1e6 for name, seconds in zip(PRECHARGES, times)}
    figures["acquire_us"] = max(times) * 1e6
    figures["dip_mv"] = max(abs(value - out) for value, taking in zip(run["v(out)"], high) if taking) * 1e3
    return figures


def sleep(folder):
    _operating_point_held(folder)
    lines = (folder / "run.log").read_text().splitlines()
    figures = {}
    for name in SLEEP_FIGURES:
        found = [line.split() for line in lines if line.startswith(name + " ")]
        if len(found) != 1 or len(found[0]) != 3 or found[0][1] != "=":
            raise ValueError(f"run.log holds {len(found)} lines '{name} = value', expected one")
        figures[name] = float(found[0][2])
    return figures


# dip bench: the supply's level and length in the dip, the band, and how
# long after the return it is judged
DIP_LEVEL_V = 1.0
DIP_HOLD_S = 10e-3
DIP_SUPPLY_V = 0.01
DIP_BAND_V = 1.0 * measure.SLOPE_V_PER_K
DIP_AFTER_S = 2e-3


def dip(folder):
    _operating_point_held(folder)
    out, current = _echoed(folder, "target", 2)
    if current < measure.TYPICAL_REFERENCE_A / 2:
        raise ValueError(f"the working-state operating point holds {current:.3g} A, under half the typical reference current")
    run = measure.read_table(folder / "dip.txt", ["time", "v(out)", "v(vdd)", "i(vmon)"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    times, outs, supply, currents = run["time"], run["v(out)"], run["v(vdd)"], run["i(vmon)"]

    # the supply must start full, sit at the dip's level for the whole hold,
    # and come back
    if abs(supply[0] - vdd) > DIP_SUPPLY_V:
        raise ValueError(f"the supply starts at {supply[0]:.4f} V, not {vdd:.4f} V")
    held = [index for index, level in enumerate(supply) if abs(level - DIP_LEVEL_V) <= DIP_SUPPLY_V]
    if not held or any(abs(level - DIP_LEVEL_V) > DIP_SUPPLY_V for level in supply[held[0]:held[-1] + 1]):
        raise ValueError(f"the supply does not sit at {DIP_LEVEL_V} V in one stretch")
    if times[held[-1]] - times[held[0]] < DIP_HOLD_S * (1 - 1e-6):
        raise ValueError(f"the supply sits at {DIP_LEVEL_V} V for {(times[held[-1]] - times[held[0]]) * 1e3:.4g} ms, "
                         f"not {DIP_HOLD_S * 1e3:g} ms")
    back = next((index for index in range(held[-1], len(supply)) if abs(supply[index] - vdd) <= DIP_SUPPLY_V), None)
    if back is None:
        raise ValueError("the supply never returns")
    judged = times[back] + DIP_AFTER_S
    if times[-1] < judged:
        raise ValueError(f"the run ends {(judged - times[-1]) * 1e3:.4g} ms before out is judged")

    # out at the judging time, interpolated, and every point after it
    after = next(index for index, time in enumerate(times) if time >= judged)
    share = (judged - times[after - 1]) / (times[after] - times[after - 1])
    late = [outs[after - 1] + share * (outs[after] - outs[after - 1])] + outs[after:]

    # recovery after the return, the whole rest of the run where never
    settle = measure.settle_time(times[back:], outs[back:], out, DIP_BAND_V)
    bias = measure.settle_time(times[back:], currents[back:], current, 0.05 * current)
    return {
        "dip_error_c": max(abs(value - out) for value in late) / measure.SLOPE_V_PER_K,
        "dip_settle_ms": ((times[-1] if settle is None else settle) - times[back]) * 1e3,
        "dip_bias_ms": ((times[-1] if bias is None else bias) - times[back]) * 1e3,
        "dip_out_mv": outs[held[-1]] * 1e3,
        "dip_bias_na": currents[held[-1]] * 1e9,
    }


def _reference_start(times, currents, current):
    """bias_ms of a supply ramp: when the reference current is within 5 % of
    a working-state operating point, or the whole run if it never gets there."""
    if current < measure.TYPICAL_REFERENCE_A / 2:
        raise ValueError(f"the working-state operating point holds {current:.3g} A, under half the typical reference current")
    ramp_s = float(os.environ["SIGNOFF_RAMP"])
    bias = measure.settle_time(times, currents, current, 0.05 * current)
    return {
        "bias_target_na": current * 1e9,
        "bias_ms": times[-1] * 1e3 if bias is None else max(bias - ramp_s, 0.0) * 1e3,
    }


def loop(folder):
    _operating_point_held(folder)
    margins, peaks = {}, {}
    for state in ("idle", "search"):
        _echoed(folder, f"vref_{state}")
        freqs, (fbs,) = _complex_table(folder / f"loop_{state}_voltage.txt", ["fb"])
        current_freqs, (ties,) = _complex_table(folder / f"loop_{state}_current.txt", ["tie"])
        closed_freqs, (closed,) = _complex_table(folder / f"loop_{state}_closed.txt", ["closed"])
        if not freqs == current_freqs == closed_freqs:
            raise ValueError(f"the {state} runs of the loop bench differ in frequency")
        tie_ohm = _tie_ohm(folder, state, ties[0])
        gains = measure.return_ratio(tie_ohm, fbs, ties)
        margins[state] = measure.phase_margin_deg(freqs, gains)
        peaks[state] = measure.peaking(closed)
    return {
        "pm_idle_deg": margins["idle"], "pm_search_deg": margins["search"], "pm_deg": min(margins.values()),
        "peaking_idle": peaks["idle"], "peaking_search": peaks["search"], "peaking": max(peaks.values()),
    }


def _tie_ohm(folder, state, lowest):
    """The tie's resistance at the bench's temperature, from the current run's
    lowest frequency, where the gates take none of the injected current. The
    kit's value that ngspice reports leaves out the temperature coefficient,
    so it only bounds the figure."""
    tie_ohm = -lowest.real
    reported = _echoed(folder, f"tie_{state}")
    if not 0.5 * reported < tie_ohm < 2 * reported or abs(lowest.imag) > 1e-3 * tie_ohm:
        raise ValueError(f"the {state} probe's tie reads {lowest:.6g} ohm at the lowest frequency, "
                         f"ngspice reports {reported:.6g} ohm")
    return tie_ohm


def _complex_table(path, names):
    """Frequencies and complex columns of a wrdata table of real and imag parts."""
    columns = [f"{part}({name})" for name in names for part in ("real", "imag")]
    table = measure.read_table(path, ["frequency"] + columns)
    values = [[complex(re, im) for re, im in zip(table[f"real({name})"], table[f"imag({name})"])] for name in names]
    return table["frequency"], values


def _operating_point_held(folder):
    """A failed operating point becomes a transient one without an error,
    which leaves a target that the circuit never reaches."""
    if "transient op started" in (folder / "run.log").read_text().lower():
        raise ValueError("ngspice found no operating point and fell back to a transient one")


def _echoed(folder, name, count=1):
    """Values that the deck echoed into run.log as one line 'name value ...'."""
    found = [line.split()[1:] for line in (folder / "run.log").read_text().splitlines() if line.startswith(name + " ")]
    if len(found) != 1 or len(found[0]) != count:
        raise ValueError(f"run.log holds {[len(words) for words in found]} values under '{name}', expected one line of {count}")
    values = [float(word) for word in found[0]]
    return values[0] if count == 1 else values


def _tested_codes(picked):
    """The six codes that a search ending on picked tests."""
    tested, code = [], 0
    for bit in (32, 16, 8, 4, 2, 1):
        tested.append(code | bit)
        code |= picked & bit
    return tested


def _check_sweep(values, expected, what):
    if [round(value, 6) for value in values] != [round(value, 6) for value in expected]:
        raise ValueError(f"{what} {values}, expected {expected}")


BENCHES = {"trim": trim, "supply": supply, "startup": startup, "sense": sense, "loop": loop, "wake": wake,
           "acquire": acquire, "sleep": sleep, "dip": dip}


def main(argv, benches=BENCHES, module="tsense.post"):
    if len(argv) != 2 or argv[1] not in benches:
        print(f"usage: python3 -m {module} {{{','.join(benches)}}}", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    for name, value in benches[argv[1]](folder).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
