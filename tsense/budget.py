# ==============================================================================
# budget.py  -  error budget after trim, against the simulations
# ==============================================================================

import math
import re
import statistics
import sys
from dataclasses import dataclass
from pathlib import Path

from .measure import CODES, KELVIN, SLOPE_V_PER_K, TYPICAL_REFERENCE_A

# ------------------------------------------------------------------------------
# Sensor and physics
# ------------------------------------------------------------------------------

T0_K = KELVIN + 35.0
READ_TEMPS_C = (0.0, 70.0)
BOLTZMANN_V_PER_K = 8.617333e-5
CORNER_LIMIT_C = 2.0
MISMATCH_LIMIT_C = 3.0
MISMATCH_SIGMAS = 3.1
DISAGREE_FACTOR = 2.0

# ------------------------------------------------------------------------------
# Inputs, typed once
# ------------------------------------------------------------------------------

UNIT_A = TYPICAL_REFERENCE_A
DESIGN_CODE = 39
DAC_STEERED_UNITS = 63.5
DAC_FIXED_UNITS = 12
DAC_HEAD_UNITS = 2

# core devices: (W, L, nf) in um
CORE = {
    "MA1": (40, 2.36, 10), "MB1": (144, 2, 36),
    "MA2": (16, 2.36, 4),  "MB2": (96, 2, 24),
    "MA3": (8, 2.36, 2),   "MB3": (96, 2, 24),
}

# mismatch of the combined models, vth0 only (mV um)
AVT_N_MV_UM = 3.36
AVT_P_MV_UM = 5.86

# gate areas in um2, one side of each matched pair
FEED_AREA = 2 * 4
BUFFER_PAIR_AREA = 4 * 5 * 8
BUFFER_LOAD_AREA = 20 * 4 + 1.5 * 16
CMP_PAIR_AREA = 32 * 20
CMP_LOAD_AREA = 16 * 10 + 16 * 10

# Both comparator stages run below threshold, where gm = I/(n UT), so the
# load reaches the input at about the ratio of slope factors, taken as 1.
CMP_LOAD_GAIN = 1.0
PFET_SLOPE_FACTOR = 1.3

# allowances of the budget's own design rules
CORE_FLATNESS = 0.001
CMP_SYSTEMATIC_V = 0.1e-3

# The DC models of nfet_01v8 hold toxe fixed at every corner. The kit's
# oxide corner (4.148 +- 0.152 nm) is taken as the spread of n - 1.
TOX_SPREAD = 0.152 / 4.148

# Early voltage of the L = 4 um pfet_01v8 units below threshold, assumed
PFET_EARLY_V = 50.0
SUPPLY_RANGE_V = 0.4

# junctions of the kit's BSIM4 cards: A/m2, A/m, emission, xtis, tnom
NFET_JUNCTION = (2.75e-3, 6e-10, 1.2928, 2.0, 303.15)
PFET_JUNCTION = (2.1483e-5, 8.04e-10, 1.3632, 5.2, 303.15)

# p-well to deep n-well pockets: 1.6 pA per 500 um2 at ff, 70 C, 2.0 V, and
# the areas (um2) of each pocket in both rows, as in ts_pockets
POCKET_A_PER_UM2_70C = 1.6e-12 / 500
POCKETS_UM2 = {"n1": 2 * 467.39, "n2": 2 * 386.88, "ptat": 2 * 224.91}

# drain junctions (AD um2, PD um, W um) from the schematics
CORE_DRAINS = {
    "MA1": (11.6, 85.8, 40), "MB1": (41.76, 308.88, 144),
    "MA2": (4.64, 34.32, 16), "MB2": (27.84, 205.92, 96),
    "MA3": (2.32, 17.16, 8),  "MB3": (27.84, 205.92, 96),
}
FEED_DRAIN = (0.58, 4.58, 2)
DAC_UNIT_DRAIN = (1.16, 8.58, 4)
DAC_SWITCH_DRAIN = (0.1218, 1.42, 0.42)

# Reference branch at ss, 1.6 V and 0 C: PMOS diode, NMOS gate-source
# voltage and resistor drop, the middle of the 1.35 to 1.55 V found by hand
# in the architecture's budgets (section 4).
HEADROOM_VDD = 1.6
HEADROOM_TEMP_C = 0.0
HEADROOM_STACK_V = 1.45


# ------------------------------------------------------------------------------
# Equations
# ------------------------------------------------------------------------------

def thermal_voltage(temp_k):
    return BOLTZMANN_V_PER_K * temp_k


def kelvin(temp_c):
    return temp_c + KELVIN


def trim_point_error_c(error_c, temp_c):
    """An error fixed at the trim point, scaled through absolute zero."""
    return error_c * kelvin(temp_c) / T0_K


def offset_error_c(offset_v, temp_c):
    """A constant offset after the trim has scaled the slope to absorb it."""
    return offset_v * (1 - kelvin(temp_c) / T0_K) / SLOPE_V_PER_K


def leak_error_c(shift_c, shift_t0_c, temp_c):
    """A shift that the trim sees only in its value at T0."""
    return shift_c - trim_point_error_c(shift_t0_c, temp_c)


def sigma_vt_v(avt_mv_um, area_um2):
    if area_um2 <= 0:
        raise ValueError(f"gate area {area_um2} um2")
    return avt_mv_um / math.sqrt(area_um2) * 1e-3


def rss(values):
    return math.sqrt(sum(value * value for value in values))


def dac_unit_a():
    return DAC_HEAD_UNITS * UNIT_A / (DAC_STEERED_UNITS + DAC_FIXED_UNITS)


def full_scale_a():
    return dac_unit_a() * DAC_STEERED_UNITS


def steered_a(code):
    """Current steered to n1 at a code with cal_en low (half unit to n1)."""
    return (code + 0.5) * dac_unit_a()


def pair_currents(code):
    """Channel currents (A, B) of the three pairs."""
    full = full_scale_a()
    return {1: (3 * UNIT_A + full, UNIT_A + full - steered_a(code)), 2: (2 * UNIT_A, UNIT_A), 3: (UNIT_A, UNIT_A)}


def density_ratios(code):
    ratios = {}
    for pair, (current_a, current_b) in pair_currents(code).items():
        width_a, length_a, _ = CORE[f"MA{pair}"]
        width_b, length_b, _ = CORE[f"MB{pair}"]
        ratios[pair] = (current_a / (width_a / length_a)) / (current_b / (width_b / length_b))
    return ratios


def slope_factor(code=DESIGN_CODE):
    """eta that gives the nominal slope at the design code."""
    total = sum(math.log(ratio) for ratio in density_ratios(code).values())
    return SLOPE_V_PER_K * T0_K / (thermal_voltage(T0_K) * total)


def reading_step_c(code_low, code_high, eta, temp_k=T0_K):
    """Reading change from code_low to code_high, in kelvin."""
    full = full_scale_a()
    low = UNIT_A + full - steered_a(code_low)
    high = UNIT_A + full - steered_a(code_high)
    return eta * thermal_voltage(temp_k) * math.log(low / high) / SLOPE_V_PER_K


def lsb_c(code, eta):
    """Mean step on either side of a code, as the trim bench takes it."""
    low, high = max(code - 1, 0), min(code + 1, CODES - 1)
    return reading_step_c(low, high, eta) / (high - low)


def junction_leak_a(junction, area_um2, perimeter_um, width_um, temp_k):
    """Reverse saturation current of a BSIM4 drain junction (perimeter
    less the gate edge)."""
    area_density, edge_density, emission, xtis, tnom = junction
    base = area_density * area_um2 * 1e-12 + edge_density * (perimeter_um - width_um) * 1e-6
    return base * math.exp((_gap_over_vt(tnom) - _gap_over_vt(temp_k) + xtis * math.log(temp_k / tnom)) / emission)


def _gap_over_vt(temp_k):
    gap = 1.16 - 7.02e-4 * temp_k ** 2 / (temp_k + 1108)
    return gap / thermal_voltage(temp_k)


def pocket_leak_a(area_um2, temp_k):
    """Pocket leak from its 70 C density, with the silicon gap's law."""
    hot = kelvin(70.0)
    scale = (temp_k / hot) ** 3 * math.exp(_gap_over_vt(hot) - _gap_over_vt(temp_k))
    return POCKET_A_PER_UM2_70C * area_um2 * scale


# Current into a node flows down through the A devices below it, and a
# junction at a device's own drain bypasses only that device's channel.
BELOW = {"g1": ("B1", "A1"), "n1": ("A1",), "g2": ("B2", "A2", "A1"), "n2": ("A2", "A1"),
         "g3": ("B3", "A3", "A2", "A1"), "ptat": ("A3", "A2", "A1")}


def leak_shift_c(bypass, inject, eta, code, temp_k):
    """Output shift in kelvin from bypass currents {device: A} and injected
    currents {node: A}; each pair gives eta UT (dJa/Ja - dJb/Jb)."""
    currents = pair_currents(code)
    change = {f"{side}{pair}": 0.0 for pair in currents for side in "AB"}
    for device, leak in bypass.items():
        change[device] -= leak
    for node, leak in inject.items():
        for device in BELOW[node]:
            change[device] += leak
    total = 0.0
    for pair, (current_a, current_b) in currents.items():
        total += change[f"A{pair}"] / current_a - change[f"B{pair}"] / current_b
    return eta * thermal_voltage(temp_k) * total / SLOPE_V_PER_K


def sample_sigma(values):
    if len(values) < 2:
        raise ValueError(f"{len(values)} samples, a sigma needs two or more")
    return statistics.stdev(values)


def worst(errors):
    """Largest magnitude, with its sign."""
    if not errors:
        raise ValueError("no errors to compare")
    return max(errors, key=abs)


# ------------------------------------------------------------------------------
# Simulation figures
# ------------------------------------------------------------------------------

class BudgetError(Exception):
    pass


CONFIG = "signoff/tsense.toml"
SAMPLES = 30
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


@dataclass(frozen=True)
class Run:
    bench: str
    corner: str
    at_35: bool = False
    samples: bool = False

    @property
    def folder(self):
        return Path("build/signoff") / f"tsense.sim.{self.bench}.{self.corner}"

    @property
    def command(self):
        words = ["signoff sim -j 1", CONFIG, self.bench, "--corner", self.corner]
        if self.bench == "cmp":
            words += ["--samples", str(SAMPLES)]
        elif not self.samples:
            words += ["--samples", "0"]
        return " ".join(words + ["--out", str(self.folder)])

    def case(self, sample=None):
        name = self.corner + ("_temp_35" if self.at_35 else "")
        if sample is not None:
            name += f"_sample_{sample}"
        return self.folder / "spec" / self.bench / name


def parse_figures(text):
    """Every 'name = value' line, as {name: [text of each value]}."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found.setdefault(match.group(1), []).append(match.group(2))
    return found


def figure_value(found, name, where):
    values = found.get(name)
    if not values:
        raise BudgetError(f"{where}: no figure '{name}'")
    if len(set(values)) != 1:
        raise BudgetError(f"{where}: figure '{name}' printed {len(values)} times with different values {values}")
    try:
        value = float(values[0])
    except ValueError:
        raise BudgetError(f"{where}: figure '{name}' reads '{values[0]}', not a number") from None
    if not math.isfinite(value):
        raise BudgetError(f"{where}: figure '{name}' reads '{values[0]}'")
    return value


def read_case(folder, names):
    logs = [folder / "run.log", folder / "post.log"]
    present = [log for log in logs if log.is_file()]
    if not present:
        raise BudgetError(f"{folder}: no run.log")
    found = parse_figures("\n".join(log.read_text(errors="replace") for log in present))
    return {name: figure_value(found, name, folder) for name in names}


def netlist_kind(run_folder):
    folder = run_folder / "netlists"
    names = [path.name for path in folder.glob("*.spice")]
    if not names:
        raise BudgetError(f"{folder}: no netlists")
    if all(name.endswith(".schematic.spice") for name in names):
        return "schematic"
    if "ts_sense.spice" in names:
        return "extracted"
    raise BudgetError(f"{folder}: netlists {sorted(names)} are neither schematic nor extracted")


class Figures:
    """Figures of the runs, read once, each failing with the command that makes it."""

    def __init__(self, root=Path(".")):
        self.root = root
        self.used = {}

    def _guard(self, run, action):
        try:
            return action()
        except (BudgetError, OSError, ValueError) as error:
            raise BudgetError(f"{error}\n  missing or unreadable run; make it with:\n    {run.command}") from None

    def nominal(self, run, names):
        values = self._guard(run, lambda: read_case(self.root / run.case(), names))
        self.used[run] = self._guard(run, lambda: netlist_kind(self.root / run.folder))
        return values

    def samples(self, run, names):
        def read():
            cases = [read_case(self.root / run.case(sample), names) for sample in range(1, SAMPLES + 1)]
            extra = self.root / run.case(SAMPLES + 1)
            if extra.exists():
                raise BudgetError(f"{extra}: more than {SAMPLES} samples")
            return {name: [case[name] for case in cases] for name in names}
        values = self._guard(run, read)
        self.used[run] = self._guard(run, lambda: netlist_kind(self.root / run.folder))
        return values

    def codes(self, run):
        def read():
            path = self.root / run.case() / "trim_codes.txt"
            rows = [line.split() for line in path.read_text().splitlines()[1:] if line.strip()]
            outs = [float(row[1]) for row in rows]
            if len(outs) != 64:
                raise BudgetError(f"{path}: {len(outs)} codes, expected 64")
            return outs
        return self._guard(run, read)


def crossing_untrimmed(root=Path(".")):
    """Untrimmed errors of the crossed corners, where make crossings has left them."""
    found = []
    for table in sorted((root / "build/crossings").glob("trim.*/spec/values.csv")):
        for line in table.read_text().splitlines()[1:]:
            fields = line.split(",")
            if len(fields) == 5 and fields[0] == "untrimmed_error":
                try:
                    found.append((fields[1], float(fields[2]), fields[4]))
                except ValueError:
                    raise BudgetError(f"{table}: untrimmed_error reads '{fields[2]}'") from None
    return found


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

TRIM = {corner: Run("trim", corner, at_35=True, samples=corner == "tt") for corner in ("tt", "ss_cold", "ff_hot")}
SUPPLY = {corner: Run("supply", corner, at_35=True) for corner in ("tt", "ss_cold", "ff_hot")}
CMP = Run("cmp", "tt")
HEADROOM = Run("headroom", "ss_cold")
LEAK = Run("leak", "ff_hot")
RUNS = [*TRIM.values(), *SUPPLY.values(), CMP, HEADROOM, LEAK]


# ------------------------------------------------------------------------------
# Terms
# ------------------------------------------------------------------------------

@dataclass
class Term:
    name: str
    cold_c: float
    hot_c: float
    sigma: bool
    estimate: float
    simulated: float
    check: str
    runs: list
    note: str = ""
    allowance: bool = False

    @property
    def worst_c(self):
        return max(abs(self.cold_c), abs(self.hot_c))

    @property
    def ratio(self):
        if self.estimate == 0:
            return math.inf if self.simulated else 1.0
        return self.simulated / self.estimate


def offset_sigma_v():
    core = rss(sigma_vt_v(AVT_N_MV_UM, width * length) for width, length, _ in CORE.values())
    buffer = math.sqrt(2) * rss([sigma_vt_v(AVT_P_MV_UM, BUFFER_PAIR_AREA), sigma_vt_v(AVT_N_MV_UM, BUFFER_LOAD_AREA)])
    return core, buffer


def feed_ratio_sigma(eta):
    """Reading spread before trim from the three feeds, in kelvin at T0."""
    spread = sigma_vt_v(AVT_P_MV_UM, FEED_AREA) / (PFET_SLOPE_FACTOR * thermal_voltage(T0_K))
    full = full_scale_a() / UNIT_A
    top, bottom = 3 + full, 1 + full - steered_a(DESIGN_CODE) / UNIT_A
    sensitivity = [1 / top - 1 / bottom, 1 / top - 0.5, 1 / top + 0.5]
    return eta * thermal_voltage(T0_K) * rss(sensitivity) * spread / SLOPE_V_PER_K


def cmp_sigma_v():
    pair = sigma_vt_v(AVT_P_MV_UM, CMP_PAIR_AREA)
    load = sigma_vt_v(AVT_N_MV_UM, CMP_LOAD_AREA) * CMP_LOAD_GAIN
    return math.sqrt(2) * rss([pair, load])


def leak_parts(eta, temp_k, code=DESIGN_CODE):
    """Shifts in kelvin from the pockets and from the device junctions."""
    pockets = {node: pocket_leak_a(area, temp_k) for node, area in POCKETS_UM2.items()}
    bypass = {device[1:]: junction_leak_a(NFET_JUNCTION, *drain, temp_k) for device, drain in CORE_DRAINS.items()}
    switch = junction_leak_a(PFET_JUNCTION, *DAC_SWITCH_DRAIN, temp_k)
    unit = junction_leak_a(PFET_JUNCTION, *DAC_UNIT_DRAIN, temp_k)
    feed = junction_leak_a(PFET_JUNCTION, *FEED_DRAIN, temp_k)
    steered = {"n1": [DAC_FIXED_UNITS * unit + 7 * switch], "g1": [feed + 7 * switch]}
    for bit in range(6):
        node = "n1" if code >> bit & 1 else "g1"
        steered[node].append(2 ** bit * unit + 2 * switch)
    steered["n1"].append(unit + 2 * switch)
    inject = {"g1": sum(steered["g1"]), "n1": sum(steered["n1"]), "g2": feed, "g3": feed}
    devices = leak_shift_c(bypass, inject, eta, code, temp_k)
    pocket = leak_shift_c({}, pockets, eta, code, temp_k)
    return pocket, devices


def build_terms(figures, root=Path(".")):
    eta = slope_factor()
    terms = []

    # eta spread
    untrimmed = {corner: figures.nominal(run, ["untrimmed_c"])["untrimmed_c"] for corner, run in TRIM.items()}
    spread = TOX_SPREAD * (eta - 1) / eta
    curvature = [CORE_FLATNESS * kelvin(temp) for temp in READ_TEMPS_C]
    crossings = crossing_untrimmed(root)
    note = ("the corners hold the slope factor fixed; crossed corners: " +
            (", ".join(f"{where} {value:.2f} ({kind})" for where, value, kind in crossings) if crossings
             else "none on file, see the design notes"))
    terms.append(Term("eta spread", -curvature[0], curvature[1], False,
                      spread * kelvin(READ_TEMPS_C[1]), max(untrimmed.values()),
                      "untrimmed_c, worst corner", list(TRIM.values()), note))

    # mismatch
    core, buffer = offset_sigma_v()
    offset = rss([core, buffer])
    sampled = figures.samples(TRIM["tt"], ["best_code", "lsb_best_c", "error_c", "error_cmp_c", "untrimmed_c"])
    lsb_design = lsb_c(DESIGN_CODE, eta)
    pretrim = rss([offset / SLOPE_V_PER_K, feed_ratio_sigma(eta)])
    terms.append(Term("mismatch", offset_error_c(offset, READ_TEMPS_C[0]), -offset_error_c(offset, READ_TEMPS_C[1]), True,
                      pretrim / lsb_design, sample_sigma(sampled["best_code"]),
                      "sigma of 30 best codes", [TRIM["tt"]],
                      f"error_c sigma {sample_sigma(sampled['error_c']):.3f}, "
                      f"estimate {abs(offset_error_c(offset, READ_TEMPS_C[1])):.3f}"))

    # quantization
    nominal = figures.nominal(TRIM["tt"], ["lsb_best_c", "lsb_max_c", "best_code"])
    half = lsb_design / 2
    terms.append(Term("quantization", trim_point_error_c(half, READ_TEMPS_C[0]), trim_point_error_c(half, READ_TEMPS_C[1]),
                      False, lsb_design, nominal["lsb_best_c"], f"lsb_best_c at code {nominal['best_code']:.0f}",
                      [TRIM["tt"]],
                      f"lsb_max_c {nominal['lsb_max_c']:.3f}, estimate {lsb_c(63, eta):.3f}"))

    # comparator offset
    cmp_sigma = cmp_sigma_v()
    bench = figures.samples(CMP, ["offset_mv"])
    in_circuit = sample_sigma(sampled_cmp(figures))
    cold = trim_point_error_c(cmp_sigma / SLOPE_V_PER_K, READ_TEMPS_C[0])
    hot = trim_point_error_c(cmp_sigma / SLOPE_V_PER_K, READ_TEMPS_C[1])
    terms.append(Term("comparator offset", cold, hot, True, cmp_sigma * 1e3, sample_sigma(bench["offset_mv"]),
                      "offset sigma (mV), cmp bench", [CMP, TRIM["tt"]],
                      f"trim bench cmp_offset_mv sigma {in_circuit:.3f}"))
    systematic = CMP_SYSTEMATIC_V / SLOPE_V_PER_K
    trim_offset = abs(figures.nominal(TRIM["tt"], ["cmp_offset_mv"])["cmp_offset_mv"])
    terms.append(Term("comparator, systematic", trim_point_error_c(systematic, READ_TEMPS_C[0]),
                      trim_point_error_c(systematic, READ_TEMPS_C[1]), False, CMP_SYSTEMATIC_V * 1e3, trim_offset,
                      "cmp_offset_mv at tt, allowance", [TRIM["tt"]], allowance=True))

    # supply
    full = full_scale_a() / UNIT_A
    top, bottom = 3 + full, 1 + full - steered_a(DESIGN_CODE) / UNIT_A
    sensitivity = abs(1 / top - 1 / bottom) * full
    supply = eta * thermal_voltage(T0_K) * sensitivity * SUPPLY_RANGE_V / PFET_EARLY_V / SLOPE_V_PER_K
    shifts = {corner: figures.nominal(run, ["shift_c"])["shift_c"] for corner, run in SUPPLY.items()}
    terms.append(Term("supply", trim_point_error_c(supply, READ_TEMPS_C[0]), trim_point_error_c(supply, READ_TEMPS_C[1]),
                      False, supply, max(shifts.values()), "shift_c, worst corner", list(SUPPLY.values())))

    # leakage at 70 C
    parts = {temp: leak_parts(eta, kelvin(temp)) for temp in (*READ_TEMPS_C, T0_K - KELVIN)}
    total = {temp: sum(part) for temp, part in parts.items()}
    leak = figures.nominal(LEAK, ["shift_c", "shift_35_c"])
    terms.append(Term("leakage", leak_error_c(total[0.0], total[T0_K - KELVIN], 0.0),
                      leak_error_c(total[70.0], total[T0_K - KELVIN], 70.0), False,
                      parts[70.0][0], leak["shift_c"], "leak.shift_c, pockets only", [LEAK],
                      f"device junctions {parts[70.0][1]:.4f} C, estimate only"))

    # headroom at 1.6 V, ss, 0 C
    margin = HEADROOM_VDD - HEADROOM_STACK_V - 4 * thermal_voltage(kelvin(HEADROOM_TEMP_C))
    simulated = figures.nominal(HEADROOM, ["margin_mv"])["margin_mv"]
    if margin <= 0 or simulated <= 0:
        raise BudgetError(f"headroom: a device leaves saturation at ss_cold (estimate {margin * 1e3:.1f} mV, "
                          f"simulated {simulated:.1f} mV), so no error in C can be given")
    terms.append(Term("headroom", 0.0, 0.0, False, margin * 1e3, simulated, "margin_mv, M4 of the reference",
                      [HEADROOM]))
    return terms, sampled


def sampled_cmp(figures):
    return figures.samples(TRIM["tt"], ["cmp_offset_mv"])["cmp_offset_mv"]


# ------------------------------------------------------------------------------
# Totals and table
# ------------------------------------------------------------------------------

def corner_total_c(terms):
    return sum(term.worst_c for term in terms if not term.sigma)


def mismatch_total_c(terms):
    systematic = sum(term.worst_c for term in terms if not term.sigma and term.name != "supply")
    sigma = rss(term.worst_c for term in terms if term.sigma)
    return systematic, sigma, systematic + MISMATCH_SIGMAS * sigma


def render(terms, sampled, figures):
    runs = list(dict.fromkeys(run for term in terms for run in term.runs))
    index = {run: number for number, run in enumerate(runs, 1)}
    lines = ["Error budget after a one-point trim at 35 C (C; sigma rows are one sigma)", ""]
    lines.append(f"{'Term':<22}{'0 C':>8}{'70 C':>8}  {'Kind':<7}{'Check':<34}{'Est.':>8}{'Sim.':>8}{'Ratio':>7}  "
                 f"{'Netlist':<10}Runs")
    flagged = []
    for term in terms:
        kind = "sigma" if term.sigma else "worst"
        sources = ", ".join(f"[{index[run]}]" for run in term.runs)
        kinds = "/".join(sorted({figures.used[run] for run in term.runs}))
        if term.allowance:
            mark = "" if abs(term.simulated) <= term.estimate else " *"
        else:
            mark = "" if 1 / DISAGREE_FACTOR <= abs(term.ratio) <= DISAGREE_FACTOR else " *"
        if mark:
            flagged.append(term.name)
        lines.append(f"{term.name:<22}{term.cold_c:>8.3f}{term.hot_c:>8.3f}  {kind:<7}{term.check:<34}"
                     f"{term.estimate:>8.3f}{term.simulated:>8.3f}{term.ratio:>7.2f}{mark:<2}{kinds:<10}{sources}")
        if term.note:
            lines.append(f"{'':<47}{term.note}")

    corner = corner_total_c(terms)
    systematic, sigma, mismatch = mismatch_total_c(terms)
    worst_trimmed = figures.nominal(TRIM["tt"], ["error_c"])["error_c"]
    for run in (TRIM["ss_cold"], TRIM["ff_hot"]):
        worst_trimmed = max(worst_trimmed, figures.nominal(run, ["error_c"])["error_c"])
    lines += ["",
              f"Corner column, worst cases added    {corner:6.3f} C  (limit {CORNER_LIMIT_C}), "
              f"trim bench error_c worst corner {worst_trimmed:.3f} C "
              + ", ".join(f"[{index[run]}]" for run in TRIM.values()),
              f"Mismatch row, {systematic:.3f} + {MISMATCH_SIGMAS} x {sigma:.3f}  {mismatch:6.3f} C  "
              f"(limit {MISMATCH_LIMIT_C}), trim bench error_cmp_c worst of {SAMPLES} "
              f"{max(sampled['error_cmp_c']):.3f} C [{index[TRIM['tt']]}]", ""]
    if flagged:
        lines.append("* estimate and simulation differ by more than 2 times, or a figure exceeds its allowance: "
                     + ", ".join(flagged) + "; the cause is in the design notes")
        lines.append("")
    lines.append("Runs:")
    lines += [f"  [{number}] {run.command}" for run, number in index.items()]
    return "\n".join(lines), corner, mismatch


def trim_range_lines(figures, sampled):
    eta = slope_factor()
    outs = figures.codes(TRIM["tt"])
    best = figures.nominal(TRIM["tt"], ["best_code"])["best_code"]
    best = int(best)
    down = (outs[best] - outs[0]) / SLOPE_V_PER_K
    up = (outs[63] - outs[best]) / SLOPE_V_PER_K
    spread = TOX_SPREAD * (eta - 1) / eta * T0_K
    needed = spread + max(sampled["untrimmed_c"])
    return [f"Trim range at 35 C about code {best}: -{down:.1f} to +{up:.1f} C; needed {needed:.1f} C "
            f"(slope-factor spread {spread:.1f} C left out by the corners, and the worst of "
            f"{SAMPLES} untrimmed samples {max(sampled['untrimmed_c']):.1f} C) [trim tt]"]


def main(argv):
    if argv[1:] == ["--commands"]:
        print("\n".join(run.command for run in RUNS))
        return 0
    figures = Figures()
    try:
        terms, sampled = build_terms(figures)
        table, corner, mismatch = render(terms, sampled, figures)
        extra = trim_range_lines(figures, sampled)
    except BudgetError as error:
        print(f"budget: {error}", file=sys.stderr)
        return 1
    print(table)
    print()
    print("\n".join(extra))
    failed = []
    if corner >= CORNER_LIMIT_C:
        failed.append(f"corner column {corner:.3f} C is not under {CORNER_LIMIT_C} C")
    if mismatch >= MISMATCH_LIMIT_C:
        failed.append(f"mismatch row {mismatch:.3f} C is not under {MISMATCH_LIMIT_C} C")
    for message in failed:
        print(f"budget: {message}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
