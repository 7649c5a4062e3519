# ==============================================================================
# test_budget.py  -  error budget arithmetic and its simulation inputs
# ==============================================================================

import math

import pytest

from tsense import budget


# ------------------------------------------------------------------------------
# Error laws after a one-point trim at 35 C
# ------------------------------------------------------------------------------

def test_trim_point_error_scales_through_absolute_zero():
    assert budget.trim_point_error_c(1.0, 70.0) == pytest.approx(343.15 / 308.15)
    assert budget.trim_point_error_c(1.0, 0.0) == pytest.approx(273.15 / 308.15)
    assert budget.trim_point_error_c(-0.5, 35.0) == pytest.approx(-0.5)


def test_constant_offset_leaves_one_minus_t_over_t0():
    # 1 mV that is not PTAT reads 0.1136 C high at 0 C and as much low at 70 C
    assert budget.offset_error_c(1e-3, 0.0) == pytest.approx(35.0 / 308.15)
    assert budget.offset_error_c(1e-3, 70.0) == pytest.approx(-35.0 / 308.15)
    assert budget.offset_error_c(1e-3, 35.0) == pytest.approx(0.0, abs=1e-12)


def test_leak_error_subtracts_the_part_trimmed_at_t0():
    assert budget.leak_error_c(0.10, 0.01, 70.0) == pytest.approx(0.10 - 0.01 * 343.15 / 308.15)
    assert budget.leak_error_c(0.0, 0.01, 0.0) == pytest.approx(-0.01 * 273.15 / 308.15)


# ------------------------------------------------------------------------------
# Matching
# ------------------------------------------------------------------------------

def test_sigma_vt_is_avt_over_root_area():
    assert budget.sigma_vt_v(3.36, 100.0) == pytest.approx(0.336e-3)
    assert budget.sigma_vt_v(5.86, 4.0) == pytest.approx(2.93e-3)
    with pytest.raises(ValueError):
        budget.sigma_vt_v(3.36, 0.0)


def test_root_sum_square():
    assert budget.rss([3.0, 4.0]) == pytest.approx(5.0)
    assert budget.rss([-3.0, 4.0]) == pytest.approx(5.0)
    assert budget.rss([2.0]) == pytest.approx(2.0)


def test_sample_sigma_and_worst():
    assert budget.sample_sigma([1.0, 3.0]) == pytest.approx(math.sqrt(2.0))
    with pytest.raises(ValueError):
        budget.sample_sigma([1.0])
    assert budget.worst([0.5, -0.9]) == -0.9
    assert budget.worst([-0.9, 0.5]) == -0.9
    assert budget.worst([0.3, 0.7]) == 0.7


# ------------------------------------------------------------------------------
# Core, DAC and leakage
# ------------------------------------------------------------------------------

def test_slope_factor_gives_the_nominal_slope():
    eta = budget.slope_factor()
    ratios = budget.density_ratios(budget.DESIGN_CODE)
    slope = eta * budget.BOLTZMANN_V_PER_K * sum(math.log(ratio) for ratio in ratios.values())
    assert slope == pytest.approx(1.000e-3)
    assert 1.3 < eta < 1.7


def test_lsb_rises_with_code():
    eta = 1.5
    assert budget.lsb_c(63, eta) > budget.lsb_c(39, eta) > budget.lsb_c(0, eta) > 0
    # a step is eta UT ln of the ratio of B1 currents
    full = budget.full_scale_a()
    low = budget.UNIT_A + full - budget.steered_a(10)
    high = budget.UNIT_A + full - budget.steered_a(11)
    expected = eta * budget.thermal_voltage(budget.T0_K) * math.log(low / high) / 1e-3
    assert budget.reading_step_c(10, 11, eta) == pytest.approx(expected)


def test_full_scale_is_63_5_of_75_5_units_of_2i():
    assert budget.full_scale_a() == pytest.approx(2 * 25e-9 * 63.5 / 75.5)


def test_junction_leak_grows_with_temperature_and_drops_the_gate_edge():
    junction = (1e-3, 1e-9, 1.0, 0.0, 300.0)
    # at tnom: 1e-3 A/m2 * 10 um2 + 1e-9 A/m * (30 - 10) um
    assert budget.junction_leak_a(junction, 10.0, 30.0, 10.0, 300.0) == pytest.approx(1e-14 + 2e-14)
    assert budget.junction_leak_a(junction, 10.0, 30.0, 10.0, 343.0) > 20 * budget.junction_leak_a(junction, 10.0, 30.0, 10.0, 300.0)


def test_leak_shift_signs():
    eta, code, temp = 1.5, 39, 343.15
    scale = eta * budget.thermal_voltage(temp) / 1e-3
    current_a, current_b = budget.pair_currents(code)[3]
    # current into ptat adds to A3, A2 and A1 and raises the reading
    shift = budget.leak_shift_c({}, {"ptat": 1e-12}, eta, code, temp)
    a1, _ = budget.pair_currents(code)[1]
    a2, _ = budget.pair_currents(code)[2]
    assert shift == pytest.approx(scale * 1e-12 * (1 / current_a + 1 / a2 + 1 / a1))
    # a B device's own junction starves its channel and raises its pair
    assert budget.leak_shift_c({"B3": 1e-12}, {}, eta, code, temp) == pytest.approx(scale * 1e-12 / current_b)
    # an A device's own junction lowers it
    assert budget.leak_shift_c({"A3": 1e-12}, {}, eta, code, temp) == pytest.approx(-scale * 1e-12 / current_a)


# ------------------------------------------------------------------------------
# Simulation figures
# ------------------------------------------------------------------------------

RUN = budget.Run("trim", "tt", at_35=True)


def write_run(root, text, name="run.log", sample=None):
    case = root / RUN.case(sample)
    case.mkdir(parents=True, exist_ok=True)
    (case / name).write_text(text)
    netlists = root / RUN.folder / "netlists"
    netlists.mkdir(parents=True, exist_ok=True)
    (netlists / "ts_core.schematic.spice").write_text("* netlist\n")


def test_reads_a_figure_and_its_netlist(tmp_path):
    write_run(tmp_path, "Doing analysis\nuntrimmed_c = 0.915757\n", name="post.log")
    figures = budget.Figures(tmp_path)
    assert figures.nominal(RUN, ["untrimmed_c"]) == {"untrimmed_c": pytest.approx(0.915757)}
    assert figures.used[RUN] == "schematic"


def test_extracted_core_is_named(tmp_path):
    write_run(tmp_path, "untrimmed_c = 0.9\n")
    (tmp_path / RUN.folder / "netlists" / "ts_sense.spice").write_text("* extracted\n")
    figures = budget.Figures(tmp_path)
    figures.nominal(RUN, ["untrimmed_c"])
    assert figures.used[RUN] == "extracted"


def test_missing_figure_fails_with_the_command(tmp_path):
    write_run(tmp_path, "lsb_max_c = 0.97\n")
    with pytest.raises(budget.BudgetError) as error:
        budget.Figures(tmp_path).nominal(RUN, ["untrimmed_c"])
    assert "untrimmed_c" in str(error.value)
    assert RUN.command in str(error.value)


def test_missing_run_fails(tmp_path):
    with pytest.raises(budget.BudgetError) as error:
        budget.Figures(tmp_path).nominal(RUN, ["untrimmed_c"])
    assert "signoff sim -j 1 signoff/tsense.toml trim --corner tt" in str(error.value)


@pytest.mark.parametrize("value", ["nan", "0.9x", "-", "inf"])
def test_garbled_figure_fails(tmp_path, value):
    write_run(tmp_path, f"untrimmed_c = {value}\n")
    with pytest.raises(budget.BudgetError):
        budget.Figures(tmp_path).nominal(RUN, ["untrimmed_c"])


def test_conflicting_figures_fail(tmp_path):
    write_run(tmp_path, "error_c = 0.2\nerror_c = 0.3\n")
    with pytest.raises(budget.BudgetError):
        budget.Figures(tmp_path).nominal(RUN, ["error_c"])


def test_samples_need_all_thirty(tmp_path):
    for sample in range(1, budget.SAMPLES + 1):
        write_run(tmp_path, f"best_code = {30 + sample}\n", name="post.log", sample=sample)
    figures = budget.Figures(tmp_path)
    codes = figures.samples(RUN, ["best_code"])["best_code"]
    assert codes == [30.0 + sample for sample in range(1, 31)]

    (tmp_path / RUN.case(17) / "post.log").unlink()
    with pytest.raises(budget.BudgetError):
        budget.Figures(tmp_path).samples(RUN, ["best_code"])


def test_unknown_netlist_fails(tmp_path):
    write_run(tmp_path, "error_c = 0.2\n")
    netlists = tmp_path / RUN.folder / "netlists"
    (netlists / "ts_core.schematic.spice").unlink()
    (netlists / "ts_core.spice").write_text("* netlist\n")
    with pytest.raises(budget.BudgetError):
        budget.Figures(tmp_path).nominal(RUN, ["error_c"])


# ------------------------------------------------------------------------------
# Totals
# ------------------------------------------------------------------------------

def term(name, cold, hot, sigma=False):
    return budget.Term(name, cold, hot, sigma, 1.0, 1.0, "", [])


def test_corner_column_adds_worst_cases():
    terms = [term("a", -0.3, 0.2), term("b", 0.1, -0.4), term("c", 0.5, 0.5, sigma=True)]
    assert budget.corner_total_c(terms) == pytest.approx(0.7)


def test_mismatch_row_is_systematic_plus_3_1_sigma():
    terms = [term("a", 0.3, 0.2), term("supply", 0.2, 0.2), term("m", 0.3, 0.3, sigma=True),
             term("c", 0.1, -0.4, sigma=True)]
    systematic, sigma, total = budget.mismatch_total_c(terms)
    assert systematic == pytest.approx(0.3)
    assert sigma == pytest.approx(0.5)
    assert total == pytest.approx(0.3 + 3.1 * 0.5)
