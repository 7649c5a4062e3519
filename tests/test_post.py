# ==============================================================================
# test_post.py  -  bench posts on tables with known answers
# ==============================================================================

import math
import pathlib
import shutil

import pytest

from tsense import measure, post

TEMPS = post.TEMPS_C
CASES = pathlib.Path(__file__).parent / "cases"


# ------------------------------------------------------------------------------
# Synthetic sensor: ideal slope, trim moves the output by a fixed step a code
# ------------------------------------------------------------------------------

def output(code, temp, best=40, step=0.001):
    """An ideal reading at the best code, offset by step a code away from it."""
    return (temp + measure.KELVIN) * measure.SLOPE_V_PER_K + (code - best) * step


def write_trim(folder, best=40, cmp_shift=0.0, trip_out=0.30815, trip_at=0.30765, temp_codes=None):
    lines = [" v-sweep v(out)"]
    lines += [f" {code} {output(code, 35.0, best):.9f}" for code in range(64)]
    (folder / "trim_codes.txt").write_text("\n".join(lines) + "\n")

    # the search as the bench runs it: cmp is high while out lies above vref
    # plus the comparator's shift, and a bit stays set while cmp is low
    lines, picked = [], 0
    for bit in (32, 16, 8, 4, 2, 1):
        code = picked | bit
        out = output(code, 35.0, best)
        high = out > measure.VREF_35C + cmp_shift
        lines += [" v-sweep v(out) v(cmp) v(vdd) code", f" {code} {out:.9f} {1.8 if high else 0.0} 1.8 {code}"]
        if not high:
            picked = code
    (folder / "trim_decisions.txt").write_text("\n".join(lines) + "\n")

    lines = [" v-sweep v(out) v(cmp) v(vdd)"]
    for step in range(21):
        vref = trip_out - 0.001 + 0.0001 * step
        lines.append(f" {vref:.6f} {trip_out} {1.8 if vref < trip_at else 0.0} 1.8")
    (folder / "trim_trip.txt").write_text("\n".join(lines) + "\n")

    # blocks as the bench appends them: the best, picked and reset codes
    if temp_codes is None:
        temp_codes = list(dict.fromkeys([best, picked, 40]))
    lines = []
    for code in temp_codes:
        lines.append(" temp-sweep v(out) code")
        lines += [f" {temp:.1f} {output(code, temp, best):.9f} {code}" for temp in TEMPS]
    (folder / "trim_temps.txt").write_text("\n".join(lines) + "\n")


def test_trim_best_code_and_errors(tmp_path):
    write_trim(tmp_path, best=37)
    figures = post.trim(tmp_path)
    assert figures["best_code"] == 37
    assert figures["search_code"] == 37
    assert figures["error_c"] == pytest.approx(0.0, abs=1e-6)
    # the reset code sits 3 codes above the best, 3 mV, 3 K of reading
    assert figures["untrimmed_c"] == pytest.approx(3.0, rel=1e-3)
    assert figures["lsb_max_c"] == pytest.approx(1.0, rel=1e-3)


def test_trim_comparator_shift_moves_picked_code(tmp_path):
    # a comparator that trips 2.5 mV high makes the search pick 2 or 3 codes up
    write_trim(tmp_path, best=30, cmp_shift=0.0025)
    figures = post.trim(tmp_path)
    assert figures["search_code"] in (32, 33)
    assert figures["error_cmp_c"] == pytest.approx(figures["search_code"] - 30, rel=1e-3)


def test_trim_offset_sign(tmp_path):
    # cmp falls at vref = 307.65 mV while out is 308.15 mV: +0.5 mV
    write_trim(tmp_path)
    assert post.trim(tmp_path)["cmp_offset_mv"] == pytest.approx(0.5, abs=0.06)


def test_trim_missing_table_fails(tmp_path):
    write_trim(tmp_path)
    (tmp_path / "trim_trip.txt").unlink()
    with pytest.raises(OSError):
        post.trim(tmp_path)


def test_trim_wrong_temperatures_fail(tmp_path):
    write_trim(tmp_path)
    path = tmp_path / "trim_temps.txt"
    path.write_text(path.read_text().replace(" 70.0 ", " 75.0 "))
    with pytest.raises(ValueError):
        post.trim(tmp_path)


def test_trim_picked_code_not_read_over_temperature_fails(tmp_path):
    # a comparator 2.5 mV high picks a code that the bench did not read over temperature
    write_trim(tmp_path, best=30, cmp_shift=0.0025, temp_codes=[30, 40])
    with pytest.raises(ValueError, match="not read"):
        post.trim(tmp_path)


def test_trim_decisions_off_the_search_fail(tmp_path):
    write_trim(tmp_path, best=37)
    path = tmp_path / "trim_decisions.txt"
    lines = path.read_text().splitlines()
    # the last decision taken at code 63 instead of the code the search tests
    code = lines[-1].split()[0]
    lines[-1] = lines[-1].replace(f" {code} ", " 63 ", 1)[:-len(code)] + "63"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        post.trim(tmp_path)


def test_trim_temperature_sweep_off_the_code_sweep_fails(tmp_path):
    write_trim(tmp_path, best=37)
    path = tmp_path / "trim_temps.txt"
    lines = path.read_text().splitlines()
    # move the 35 C point of the best code's block by 0.1 mV
    index = next(n for n, line in enumerate(lines) if line.split()[0] == "35.0" and line.split()[2] == "37")
    temp, out, code = lines[index].split()
    lines[index] = f" {temp} {float(out) + 1e-4:.9f} {code}"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match="35 C"):
        post.trim(tmp_path)


def test_trim_garbled_block_fails(tmp_path):
    write_trim(tmp_path)
    path = tmp_path / "trim_temps.txt"
    path.write_text(path.read_text().replace(" 40\n", " 40.5\n", 1))
    with pytest.raises(ValueError):
        post.trim(tmp_path)


# ------------------------------------------------------------------------------
# Supply
# ------------------------------------------------------------------------------

VOLTS = post.VOLTS


def write_supply(folder, slopes, codes=(0, 63, 40)):
    """slopes maps a code to its output change a volt of supply, about 1.8 V."""
    lines = [" v-sweep v(out)"]
    lines += [f" {code} {output(code, 35.0):.9f}" for code in range(64)]
    (folder / "supply_codes.txt").write_text("\n".join(lines) + "\n")
    lines = []
    for code in codes:
        lines.append(" v-sweep v(out) code")
        for volt in VOLTS:
            out = output(code, 35.0) + slopes.get(code, 0.0) * (volt - 1.8)
            lines.append(f" {volt:.2f} {out:.9f} {code}")
    (folder / "supply_vdd.txt").write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("slopes, expected", [
    ({0: 0.002, 63: 0.001}, 0.8),
    ({0: 0.001, 63: -0.002}, 0.8),
    ({40: 0.0025}, 1.0),
])
def test_supply_takes_largest_shift(tmp_path, slopes, expected):
    write_supply(tmp_path, slopes)
    figures = post.supply(tmp_path)
    assert figures["best_code"] == 40
    assert figures["shift_c"] == pytest.approx(expected, rel=1e-3)


def test_supply_missing_code_fails(tmp_path):
    write_supply(tmp_path, {}, codes=(0, 40))
    with pytest.raises(ValueError, match="code 63"):
        post.supply(tmp_path)


def test_supply_repeated_block_fails(tmp_path):
    write_supply(tmp_path, {}, codes=(0, 63, 40, 40))
    with pytest.raises(ValueError, match="two blocks"):
        post.supply(tmp_path)


# ------------------------------------------------------------------------------
# Start-up
# ------------------------------------------------------------------------------

def write_startup(folder, current=25e-9, tau=1e-4, delay=2e-4):
    lines = [" time v(out) i(vmon)"]
    for step in range(301):
        time = step * 1e-5
        rise = 0.0 if time < delay else 1.0 - math.exp(-(time - delay) / tau)
        lines.append(f" {time:.6e} {0.30815 * rise:.9e} {current * rise:.9e}")
    (folder / "startup_ramp.txt").write_text("\n".join(lines) + "\n")
    (folder / "run.log").write_text(f"target 0.30815 {current}\n")


def test_startup_times(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_RAMP", "1e-5")
    write_startup(tmp_path)
    figures = post.startup(tmp_path)
    # 5 % of the current after 3 tau, 1 mV of 308 mV after ln(308) tau
    assert figures["bias_ms"] == pytest.approx((2e-4 + 3.0 * 1e-4 - 1e-5) * 1e3, abs=0.011)
    assert figures["settle_ms"] == pytest.approx((2e-4 + math.log(308.15) * 1e-4) * 1e3, abs=0.011)


def test_startup_dead_target_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_RAMP", "1e-5")
    write_startup(tmp_path, current=1e-9)
    with pytest.raises(ValueError):
        post.startup(tmp_path)


def test_startup_never_settled_is_whole_run(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_RAMP", "1e-5")
    write_startup(tmp_path, tau=1e-2)
    figures = post.startup(tmp_path)
    assert figures["settle_ms"] == pytest.approx(3.0)


# ------------------------------------------------------------------------------
# Wake
# ------------------------------------------------------------------------------

def write_wake(folder, long_tau=2e-5, short_tau=1e-5, target=0.30084, rises=2):
    """Awake, asleep 0.1 to 2.1 ms, awake, asleep 3.6 to 3.8 ms, awake to
    5.3 ms; out recovers exponentially after each rise."""
    sleeps = [(1e-4, 2.1e-3, long_tau), (3.6e-3, 3.8e-3, short_tau)][:rises]
    lines = [" time v(out) v(en)"]
    for step in range(5301):
        time = step * 1e-6
        out, enable = target, 1.8
        for fall, rise, tau in sleeps:
            if fall <= time < rise:
                out, enable = 0.0, 0.0
            elif time >= rise:
                out = target * (1 - math.exp(-(time - rise) / tau))
        lines.append(f" {time:.6e} {out:.9e} {enable:.4f}")
    (folder / "wake.txt").write_text("\n".join(lines) + "\n")
    (folder / "run.log").write_text(f"target {target}\n")


def test_wake_times_of_both_sleeps(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    write_wake(tmp_path)
    figures = post.wake(tmp_path)
    # 0.1 mV of 300.84 mV after ln(3008.4) tau
    assert figures["wake_long_ms"] == pytest.approx(2e-2 * math.log(3008.4), abs=0.002)
    assert figures["wake_short_ms"] == pytest.approx(1e-2 * math.log(3008.4), abs=0.002)
    assert figures["wake_ms"] == figures["wake_long_ms"]


def test_wake_takes_the_slower_sleep(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    write_wake(tmp_path, long_tau=1e-5, short_tau=3e-5)
    figures = post.wake(tmp_path)
    assert figures["wake_ms"] == figures["wake_short_ms"]
    assert figures["wake_ms"] == pytest.approx(3e-2 * math.log(3008.4), abs=0.002)


def test_wake_missing_second_sleep_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    write_wake(tmp_path, rises=1)
    with pytest.raises(ValueError):
        post.wake(tmp_path)


def test_wake_after_a_failed_operating_point_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    write_wake(tmp_path)
    with open(tmp_path / "run.log", "a") as log:
        log.write("Warning: source stepping failed\nNote: Transient op started\n")
    with pytest.raises(ValueError):
        post.wake(tmp_path)


def test_wake_garbled_table_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    write_wake(tmp_path)
    (tmp_path / "wake.txt").write_text(" time v(out) v(en)\n 0 0.3 nan\n")
    with pytest.raises(ValueError):
        post.wake(tmp_path)


# ------------------------------------------------------------------------------
# Loop
# ------------------------------------------------------------------------------

def write_loop(folder, states=("idle", "search")):
    """The search state measured at tt and 35 C, every fourth frequency, for each state."""
    for state in states:
        for run in ("voltage", "current", "closed"):
            shutil.copy(CASES / f"loop_search_{run}.txt", folder / f"loop_{state}_{run}.txt")
    shutil.copy(CASES / "loop_log.txt", folder / "run.log")


def test_loop_margin_and_peaking_of_measured_case(tmp_path):
    write_loop(tmp_path)
    figures = post.loop(tmp_path)
    # 67.4 degrees on the whole table; the case keeps every fourth point
    assert figures["pm_deg"] == pytest.approx(67.0, abs=1.0)
    assert figures["peaking"] == pytest.approx(1.0555, abs=1e-4)
    assert figures["peaking"] == max(figures["peaking_idle"], figures["peaking_search"])


def test_loop_takes_the_worse_state(tmp_path):
    write_loop(tmp_path)
    path = tmp_path / "loop_idle_closed.txt"
    lines = path.read_text().splitlines()
    freq, real, imag = lines[5].split()
    lines[5] = f" {freq} 1.2 {imag}"
    path.write_text("\n".join(lines) + "\n")
    figures = post.loop(tmp_path)
    assert figures["peaking_idle"] == pytest.approx(math.hypot(1.2, float(imag)))
    assert figures["peaking"] == figures["peaking_idle"]


def test_loop_missing_state_fails(tmp_path):
    write_loop(tmp_path, states=("idle",))
    with pytest.raises(OSError):
        post.loop(tmp_path)


def test_loop_wrong_tie_fails(tmp_path):
    # a probe on the wrong node reads no tie at the lowest frequency
    write_loop(tmp_path)
    path = tmp_path / "loop_idle_current.txt"
    lines = path.read_text().splitlines()
    lines[1] = " 1.0000000000e+01  1.0e-09  0.0"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match="tie"):
        post.loop(tmp_path)


def test_loop_unaltered_vref_fails(tmp_path):
    write_loop(tmp_path)
    log = tmp_path / "run.log"
    log.write_text("".join(line + "\n" for line in log.read_text().splitlines() if not line.startswith("vref_search")))
    with pytest.raises(ValueError, match="vref_search"):
        post.loop(tmp_path)


def test_loop_after_a_failed_operating_point_fails(tmp_path):
    write_loop(tmp_path)
    with open(tmp_path / "run.log", "a") as log:
        log.write("Note: Transient op started\n")
    with pytest.raises(ValueError):
        post.loop(tmp_path)


# ------------------------------------------------------------------------------
# Acquisition
# ------------------------------------------------------------------------------

def write_acquire(folder):
    """The tt run, every twentieth time point."""
    shutil.copy(CASES / "acquire_run.txt", folder / "acquire.txt")
    shutil.copy(CASES / "acquire_log.txt", folder / "run.log")


def test_acquire_times_of_measured_case(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    write_acquire(tmp_path)
    figures = post.acquire(tmp_path)
    # the full table gives 18.21 and 30.39 us
    assert figures["acquire_low_us"] == pytest.approx(18.2, abs=0.3)
    assert figures["acquire_high_us"] == pytest.approx(30.4, abs=0.3)
    assert figures["acquire_us"] == figures["acquire_high_us"]
    assert 500 < figures["dip_mv"] < 700


def test_acquire_exponential_recovery(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    target, lines = 0.3, [" time v(out) v(take) v(sample)"]
    for step in range(10001):
        time = step * 1e-8
        take = 1.0 if 10e-6 <= time < 50e-6 or 60e-6 <= time < 100e-6 else 0.0
        sample = 0.0 if time < 50e-6 else 1.8
        out = target
        if 10e-6 <= time < 60e-6:
            out = target - 0.13 * math.exp(-(time - 10e-6) / 2e-6)
        elif time >= 60e-6:
            out = target + 0.6 * math.exp(-(time - 60e-6) / 4e-6)
        lines.append(f" {time:.6e} {out:.9e} {take} {sample}")
    (tmp_path / "acquire.txt").write_text("\n".join(lines) + "\n")
    (tmp_path / "run.log").write_text(f"target {target}\n")
    figures = post.acquire(tmp_path)
    assert figures["acquire_low_us"] == pytest.approx(2 * math.log(1300), abs=0.02)
    assert figures["acquire_high_us"] == pytest.approx(4 * math.log(6000), abs=0.02)
    assert figures["dip_mv"] == pytest.approx(600, abs=1)


def test_acquire_missing_precharge_fails(tmp_path, monkeypatch):
    # a capacitor left at out's level gives no kick, so the run proves nothing
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    write_acquire(tmp_path)
    path = tmp_path / "acquire.txt"
    lines = path.read_text().splitlines()
    fixed = [lines[0]] + [" ".join(line.split()[:3] + ["0.300873"]) for line in lines[1:]]
    path.write_text("\n".join(fixed) + "\n")
    with pytest.raises(ValueError, match="capacitor held"):
        post.acquire(tmp_path)


def test_acquire_one_sample_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    write_acquire(tmp_path)
    path = tmp_path / "acquire.txt"
    lines = path.read_text().splitlines()
    cut = [lines[0]] + [line for line in lines[1:] if float(line.split()[0]) < 55e-6]
    path.write_text("\n".join(cut) + "\n")
    with pytest.raises(ValueError, match="closed 1 times"):
        post.acquire(tmp_path)


def test_acquire_garbled_or_failed_point_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    write_acquire(tmp_path)
    with open(tmp_path / "run.log", "a") as log:
        log.write("Note: Transient op started\n")
    with pytest.raises(ValueError):
        post.acquire(tmp_path)
    write_acquire(tmp_path)
    (tmp_path / "acquire.txt").write_text(" time v(out) v(take) v(sample)\n 0 0.3 nan 0\n")
    with pytest.raises(ValueError):
        post.acquire(tmp_path)


# ------------------------------------------------------------------------------
# Drawn reference start-up
# ------------------------------------------------------------------------------


def write_sense(folder, target):
    shutil.copy(CASES / "sense_ramp.txt", folder / "sense_ramp.txt")
    (folder / "run.log").write_text(f"target {target}\n")


def test_sense_time_after_ramp(tmp_path, monkeypatch):
    # the case rises from 0.2 to 0.4 ms and is first within 5 % at 0.4 ms
    monkeypatch.setenv("SIGNOFF_RAMP", "1e-5")
    write_sense(tmp_path, 25e-9)
    figures = post.sense(tmp_path)
    assert figures["bias_ms"] == pytest.approx(0.39, abs=1e-6)
    assert figures["bias_target_na"] == pytest.approx(25.0)


def test_sense_never_there_is_whole_run(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_RAMP", "1e-5")
    write_sense(tmp_path, 30e-9)
    assert post.sense(tmp_path)["bias_ms"] == pytest.approx(1.0)


def test_sense_dead_target_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_RAMP", "1e-5")
    write_sense(tmp_path, 1e-9)
    with pytest.raises(ValueError, match="half the typical"):
        post.sense(tmp_path)


def test_sense_garbled_inputs_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_RAMP", "1e-5")
    write_sense(tmp_path, 25e-9)
    (tmp_path / "run.log").write_text("target\n")
    with pytest.raises(ValueError):
        post.sense(tmp_path)
    (tmp_path / "sense_ramp.txt").unlink()
    (tmp_path / "run.log").write_text("target 2.5e-08\n")
    with pytest.raises(OSError):
        post.sense(tmp_path)


# ------------------------------------------------------------------------------
# Sleep
# ------------------------------------------------------------------------------

SLEEP_LOG = """Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed
idd                 =  -1.268530e-11 from=  4.000000e-03 to=  5.000000e-03
idd_na = 1.2685300000e-02
dac_pa = 1.1205300000e+01
dac_pushed_pa = 1.1900973603e+01
cmp_pa = 6.5865600000e-01
cmp_pushed_pa = 6.8352448486e-01
"""


def test_sleep_figures(tmp_path):
    (tmp_path / "run.log").write_text(SLEEP_LOG)
    figures = post.sleep(tmp_path)
    assert figures["idd_na"] == pytest.approx(0.0126853)
    assert figures["dac_pushed_pa"] == pytest.approx(11.900973603)
    assert set(figures) == set(post.SLEEP_FIGURES)


def test_sleep_after_a_failed_operating_point_fails(tmp_path):
    (tmp_path / "run.log").write_text("Warning: source stepping failed\nNote: Transient op started\n" + SLEEP_LOG)
    with pytest.raises(ValueError):
        post.sleep(tmp_path)


def test_sleep_missing_figure_fails(tmp_path):
    (tmp_path / "run.log").write_text(SLEEP_LOG.replace("cmp_pa = 6.5865600000e-01\n", ""))
    with pytest.raises(ValueError):
        post.sleep(tmp_path)


# ------------------------------------------------------------------------------
# Long supply dip
# ------------------------------------------------------------------------------

def write_dip(folder, hold=10e-3, end=12.32e-3, kick=0.02, tau=4e-4, target=0.30087, current=25e-9):
    """Full supply, 10 us down to 1.0 V, held, 10 us back; out and the
    reference current recover exponentially from the return."""
    fall, edge = 1e-4, 1e-5
    back = fall + 2 * edge + hold
    lines = [" time v(out) v(vdd) i(vmon)"]
    for step in range(round(end / 1e-5) + 1):
        time = step * 1e-5
        if time < fall:
            vdd = 1.8
        elif time < fall + edge:
            vdd = 1.8 - 0.8 * (time - fall) / edge
        elif time <= back - edge + 1e-12:
            vdd = 1.0
        elif time < back:
            vdd = 1.0 + 0.8 * (time - back + edge) / edge
        else:
            vdd = 1.8
        if time < fall:
            out, bias = target, current
        elif time < back:
            out, bias = 0.28, 1e-9
        else:
            decay = math.exp(-(time - back) / tau)
            out, bias = target + kick * decay, current * (1 - decay)
        lines.append(f" {time:.9e} {out:.9e} {vdd:.6f} {bias:.9e}")
    (folder / "dip.txt").write_text("\n".join(lines) + "\n")
    (folder / "run.log").write_text(f"target {target} {current}\n")


def test_dip_error_and_recovery(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    write_dip(tmp_path)
    figures = post.dip(tmp_path)
    # 20 mV decaying with 0.4 ms, read 2 ms after the return
    assert figures["dip_error_c"] == pytest.approx(20 * math.exp(-5), rel=1e-3)
    # within 1 mV after ln(20) tau, within 5 % after ln(20) tau as well
    assert figures["dip_settle_ms"] == pytest.approx(0.4 * math.log(20), abs=0.011)
    assert figures["dip_bias_ms"] == pytest.approx(0.4 * math.log(20), abs=0.011)
    assert figures["dip_out_mv"] == pytest.approx(280)


def test_dip_never_back_is_whole_run(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    write_dip(tmp_path, tau=1e-1)
    figures = post.dip(tmp_path)
    assert figures["dip_error_c"] > 19
    assert figures["dip_settle_ms"] == pytest.approx(2.2)


def test_dip_short_hold_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    write_dip(tmp_path, hold=5e-3, end=7.32e-3)
    with pytest.raises(ValueError, match="for 5 ms"):
        post.dip(tmp_path)


def test_dip_run_ending_early_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    write_dip(tmp_path, end=11e-3)
    with pytest.raises(ValueError, match="before out is judged"):
        post.dip(tmp_path)


def test_dip_garbled_or_missing_inputs_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    write_dip(tmp_path)
    with open(tmp_path / "run.log", "a") as log:
        log.write("Note: Transient op started\n")
    with pytest.raises(ValueError):
        post.dip(tmp_path)
    write_dip(tmp_path)
    (tmp_path / "run.log").write_text("target 0.30087\n")
    with pytest.raises(ValueError):
        post.dip(tmp_path)
    write_dip(tmp_path)
    path = tmp_path / "dip.txt"
    path.write_text(path.read_text().replace("1.000000", "nan", 1))
    with pytest.raises(ValueError):
        post.dip(tmp_path)
    (tmp_path / "dip.txt").unlink()
    with pytest.raises(OSError):
        post.dip(tmp_path)


def test_dip_dead_target_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    write_dip(tmp_path, current=1e-9)
    with pytest.raises(ValueError, match="half the typical"):
        post.dip(tmp_path)
