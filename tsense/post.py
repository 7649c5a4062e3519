# ==============================================================================
# post.py  -  figures from the tables that the benches write
# ==============================================================================

import os
import sys
from pathlib import Path

from . import measure

TEMPS_C = [5.0 * step for step in range(15)]


def trim(folder):
    readings = measure.read_table(folder / "trim_readings.txt", ["temp-sweep", "v(out)"], len(TEMPS_C) * measure.CODES)
    decisions = measure.read_table(folder / "trim_decisions.txt", ["v-sweep", "v(out)", "v(cmp)", "v(vdd)"], measure.CODES)
    trip = measure.read_table(folder / "trim_trip.txt", ["v-sweep", "v(out)", "v(cmp)", "v(vdd)"])

    # temperature is the inner sweep
    by_code = [readings["v(out)"][code * len(TEMPS_C):(code + 1) * len(TEMPS_C)] for code in range(measure.CODES)]
    sweep = readings["temp-sweep"][:len(TEMPS_C)]
    if [round(temp, 6) for temp in sweep] != TEMPS_C:
        raise ValueError(f"temperatures {sweep}, expected {TEMPS_C}")
    at_35 = [outs[TEMPS_C.index(35.0)] for outs in by_code]

    best = measure.best_code(at_35)
    above = [cmp > vdd / 2 for cmp, vdd in zip(decisions["v(cmp)"], decisions["v(vdd)"])]
    picked = measure.search_code(above)
    trip_above = [cmp > vdd / 2 for cmp, vdd in zip(trip["v(cmp)"], trip["v(vdd)"])]
    offset = measure.trip_offset_v(trip["v-sweep"], trip_above, trip["v(out)"][0])

    return {
        "best_code": best,
        "search_code": picked,
        "lsb_max_c": measure.largest_lsb_c(at_35),
        "cmp_offset_mv": offset * 1e3,
        "error_c": abs(measure.worst_error_c(TEMPS_C, by_code[best])),
        "error_cmp_c": abs(measure.worst_error_c(TEMPS_C, by_code[picked])),
        "untrimmed_c": abs(measure.worst_error_c(TEMPS_C, by_code[measure.RESET_CODE])),
    }


def supply(folder):
    volts = [1.6 + 0.05 * step for step in range(9)]
    readings = measure.read_table(folder / "supply_readings.txt", ["v-sweep", "v(out)"], len(volts) * measure.CODES)
    if [round(volt, 6) for volt in readings["v-sweep"][:len(volts)]] != [round(volt, 6) for volt in volts]:
        raise ValueError(f"supply sweep {readings['v-sweep'][:len(volts)]}, expected {volts}")
    nominal = _echoed(folder, "nominal_vdd")
    by_code = [readings["v(out)"][code * len(volts):(code + 1) * len(volts)] for code in range(measure.CODES)]
    at_nominal = [_at(volts, outs, nominal) for outs in by_code]
    best = measure.best_code(at_nominal)
    shifts = {code: (max(by_code[code]) - min(by_code[code])) / measure.SLOPE_V_PER_K for code in (best, 0, measure.CODES - 1)}
    return {"best_code": best, "shift_best_c": shifts[best], "shift_c": max(shifts.values())}


def startup(folder):
    out, current = _echoed(folder, "target", 2)
    ramp = measure.read_table(folder / "startup_ramp.txt", ["time", "v(out)", "i(vmon)"])
    if current < measure.TYPICAL_REFERENCE_A / 2:
        raise ValueError(f"the working-state operating point holds {current:.3g} A, under half the typical reference current")
    ramp_s = float(os.environ["SIGNOFF_RAMP"])
    times, currents = ramp["time"], ramp["i(vmon)"]
    whole_ms = times[-1] * 1e3
    settle = measure.settle_time(times, ramp["v(out)"], out, 1e-3)
    bias = measure.settle_time(times, currents, current, 0.05 * current)
    return {
        "out_target_mv": out * 1e3,
        "bias_target_na": current * 1e9,
        "settle_ms": whole_ms if settle is None else settle * 1e3,
        "bias_ms": whole_ms if bias is None else max(bias - ramp_s, 0.0) * 1e3,
    }


def loop(folder):
    margins = {}
    for state in ("idle", "search"):
        table = measure.read_table(folder / f"loop_{state}.txt", ["frequency", "real(closed)", "imag(closed)"])
        closed = [complex(re, im) for re, im in zip(table["real(closed)"], table["imag(closed)"])]
        margins[state] = measure.phase_margin_deg(table["frequency"], [gain / (1 - gain) for gain in closed])
    return {"pm_idle_deg": margins["idle"], "pm_search_deg": margins["search"], "pm_deg": min(margins.values())}


def _echoed(folder, name, count=1):
    """Values that the deck echoed into run.log as one line 'name value ...'."""
    found = [line.split()[1:] for line in (folder / "run.log").read_text().splitlines() if line.startswith(name + " ")]
    if len(found) != 1 or len(found[0]) != count:
        raise ValueError(f"run.log holds {[len(words) for words in found]} values under '{name}', expected one line of {count}")
    values = [float(word) for word in found[0]]
    return values[0] if count == 1 else values


def _at(xs, ys, x):
    """ys linearly interpolated at x, inside the range of xs."""
    for index in range(1, len(xs)):
        if xs[index - 1] <= x <= xs[index]:
            share = (x - xs[index - 1]) / (xs[index] - xs[index - 1])
            return ys[index - 1] + share * (ys[index] - ys[index - 1])
    raise ValueError(f"{x} lies outside {xs[0]} to {xs[-1]}")


BENCHES = {"trim": trim, "supply": supply, "startup": startup, "loop": loop}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python3 -m tsense.post {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    for name, value in BENCHES[argv[1]](folder).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
