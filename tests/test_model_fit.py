# ==============================================================================
# test_model_fit.py  -  known answers for the model's fit
# ==============================================================================

import math

import pytest

from tsense import model_fit

TRUE = {
    "eta": 1.53, "eta_tc": 2e-4, "k1": 3.8, "n23": 105.0, "vos": 0.018, "curv": -9e-8,
    "iunit": 27e-9, "iunit_tc": 1.5e-4, "ifs": 42e-9, "idump": 8e-9,
}
TEMPS_C = [0.0, 17.5, 35.0, 52.5, 70.0]
DELTAS = [-16e-9, -8e-9, 0.0, 8e-9, 16e-9, 24e-9, 32e-9]


def synthetic_vn1(params, temp_k, b1, a1):
    """V(n1) of the model's law for given B1 and A1 currents."""
    ut = model_fit.thermal_voltage(temp_k)
    slope = model_fit.slope_factor(params, temp_k)
    vn1 = slope * ut * math.log(params["k1"] * a1 / b1)
    for _ in range(60):
        vn1 = slope * ut * (math.log(params["k1"] * a1 / b1) - model_fit.log_drain_factor(vn1, temp_k))
    return vn1


def synthetic_block(params):
    """What the block run would give for a core that follows the model exactly."""
    block = {}
    unit = params["ifs"] / model_fit.SWITCHED_UNITS
    ig1 = unit * model_fit.units_to_g1(40, cal_en=False)
    in1 = params["ifs"] + params["idump"] - ig1
    for temp in TEMPS_C:
        temp_k = model_fit.kelvin(temp)
        dt = temp_k - model_fit.T0_K
        feed = params["iunit"] * (1 + params["iunit_tc"] * dt)
        a1 = 3 * feed + params["ifs"] + params["idump"]
        vn1s = [synthetic_vn1(params, temp_k, feed + ig1 + delta, a1) for delta in DELTAS]
        rest = (model_fit.slope_factor(params, temp_k) * model_fit.thermal_voltage(temp_k) * math.log(params["n23"])
                + params["vos"] + params["curv"] * dt * dt)
        block[temp] = {"delta": list(DELTAS), "vn1": vn1s, "ptat": [vn1 + rest for vn1 in vn1s],
                       "ig1": ig1, "in1": in1, "vsg": 0.93 - 1.7e-3 * dt}
    return block


# ------------------------------------------------------------------------------
# DAC codes and the drain factor
# ------------------------------------------------------------------------------

def test_units_to_g1():
    assert model_fit.units_to_g1(40, cal_en=False) == 23.0
    assert model_fit.units_to_g1(40, cal_en=True) == 23.5
    assert model_fit.units_to_g1(0, cal_en=False) == 63.0
    assert model_fit.units_to_g1(63, cal_en=False) == 0.0


@pytest.mark.parametrize("code", [-1, 64])
def test_units_to_g1_rejects_codes(code):
    with pytest.raises(ValueError):
        model_fit.units_to_g1(code, cal_en=False)


def test_drain_factor_known_answer():
    temp_k = 300.0
    vn1 = model_fit.thermal_voltage(temp_k) * math.log(2.0)
    assert model_fit.log_drain_factor(vn1, temp_k) == pytest.approx(-math.log(2.0))


def test_drain_factor_needs_positive_drain():
    with pytest.raises(ValueError):
        model_fit.log_drain_factor(-0.01, 300.0)


# ------------------------------------------------------------------------------
# Least squares
# ------------------------------------------------------------------------------

def test_least_squares_line():
    (slope, offset), rms = model_fit.least_squares([[x, 1.0] for x in (0.0, 1.0, 2.0)], [1.0, 3.0, 5.0])
    assert (slope, offset) == pytest.approx((2.0, 1.0))
    assert rms == pytest.approx(0.0, abs=1e-12)


def test_least_squares_singular_and_short():
    with pytest.raises(ValueError):
        model_fit.least_squares([[1.0, 2.0], [2.0, 4.0], [3.0, 6.0]], [1.0, 2.0, 3.0])
    with pytest.raises(ValueError):
        model_fit.least_squares([[1.0, 2.0]], [1.0])


# ------------------------------------------------------------------------------
# Pair 1 and the whole core
# ------------------------------------------------------------------------------

def test_pair1_recovers_slope_and_current():
    temp_k = 308.15
    params = dict(TRUE, eta_tc=0.0)
    vn1s = [synthetic_vn1(params, temp_k, 40e-9 + delta, 140e-9) for delta in DELTAS]
    fit = model_fit.fit_pair1(DELTAS, vn1s, temp_k)
    assert fit["eta"] == pytest.approx(1.53, rel=1e-4)
    assert fit["b1"] == pytest.approx(40e-9, rel=1e-3)
    assert fit["log_k1_a1"] == pytest.approx(math.log(3.8 * 140e-9), abs=1e-3)


@pytest.mark.parametrize("deltas, vn1s", [
    (DELTAS[:3], [0.10, 0.09, 0.08]),
    ([0.0, 0.0, 1e-8, 2e-8], [0.10, 0.10, 0.09, 0.08]),
    (DELTAS, [0.1, 0.09, -0.01, 0.08, 0.07, 0.06, 0.05]),
])
def test_pair1_rejects_garbled_runs(deltas, vn1s):
    with pytest.raises(ValueError):
        model_fit.fit_pair1(deltas, vn1s, 308.15)


def test_pair1_rejects_a_rising_law():
    # V(n1) rising with B1's current has the sign of the law swapped
    temp_k = 308.15
    vn1s = [0.2 - synthetic_vn1(dict(TRUE, eta_tc=0.0), temp_k, 40e-9 + delta, 140e-9) + 0.1 for delta in DELTAS]
    with pytest.raises(ValueError):
        model_fit.fit_pair1(DELTAS, vn1s, temp_k)


def test_core_fit_recovers_every_parameter():
    params, fit = model_fit.fit_core(synthetic_block(TRUE))
    for name, value in TRUE.items():
        assert params[name] == pytest.approx(value, rel=1e-3), name
    assert params["vsg0"] == pytest.approx(0.93)
    assert params["vsg1"] == pytest.approx(-1.7e-3)
    assert fit["pair1_rms_v"] < 1e-7


def test_core_fit_needs_35_c():
    block = synthetic_block(TRUE)
    del block[35.0]
    with pytest.raises(ValueError):
        model_fit.fit_core(block)


def test_core_fit_rejects_a_dead_dac():
    block = synthetic_block(TRUE)
    block[35.0]["ig1"] = 0.0
    with pytest.raises(ValueError):
        model_fit.fit_core(block)


def test_core_fit_rejects_a_missing_column():
    block = synthetic_block(TRUE)
    del block[0.0]["vn1"]
    with pytest.raises(KeyError):
        model_fit.fit_core(block)


# ------------------------------------------------------------------------------
# The model's law
# ------------------------------------------------------------------------------

def test_output_rises_with_code_and_falls_with_cal_en():
    low, centre, high = (model_fit.model_ptat(TRUE, 308.15, code) for code in (0, 40, 63))
    assert low < centre < high
    step = model_fit.model_ptat(TRUE, 308.15, 41) - centre
    half = centre - model_fit.model_ptat(TRUE, 308.15, 40, cal_en=True)
    assert half == pytest.approx(step / 2, rel=0.1)


def test_drain_factor_lowers_the_code_step_at_the_top():
    # with A1's current fixed, V(n1) = eta UT (ln N1 - ln d): d rises with
    # V(n1), so the drain factor shrinks the steps at high codes
    ut = model_fit.thermal_voltage(308.15)
    span = model_fit.model_vn1(TRUE, 308.15, 63) - model_fit.model_vn1(TRUE, 308.15, 0)
    ideal = TRUE["eta"] * ut * math.log((TRUE["iunit"] + TRUE["ifs"] * 63 / 63.5) / TRUE["iunit"])
    assert span < ideal
    assert span == pytest.approx(ideal, rel=0.1)


# ------------------------------------------------------------------------------
# Buffer, gm/ID and agreement
# ------------------------------------------------------------------------------

def test_buffer_fit():
    ptats = [0.27, 0.31, 0.35]
    buffer, rms = model_fit.fit_buffer(ptats, [0.999 * ptat + 4e-4 for ptat in ptats])
    assert buffer["bgain"] == pytest.approx(0.999)
    assert buffer["boffset"] == pytest.approx(4e-4)
    with pytest.raises(ValueError):
        model_fit.fit_buffer([0.3], [0.3])


def test_gm_over_id():
    assert model_fit.gm_over_id(1e-9, 1e-9 * math.exp(0.025), 1e-3) == pytest.approx(25.0)
    with pytest.raises(ValueError):
        model_fit.gm_over_id(0.0, 1e-9, 1e-3)


@pytest.mark.parametrize("order", [1, -1])
def test_largest_difference_in_both_orders(order):
    keys = [(39, 0.0), (39, 70.0)][::order]
    model = dict(zip(keys, [0.2734, 0.3432][::order]))
    circuit = dict(zip(keys, [0.2736, 0.3437][::order]))
    difference, key = model_fit.largest_difference_c(model, circuit)
    assert difference == pytest.approx(0.5)
    assert key == (39, 70.0)


def test_largest_difference_needs_matching_points():
    with pytest.raises(ValueError):
        model_fit.largest_difference_c({(39, 0.0): 0.27}, {(39, 35.0): 0.27})
    with pytest.raises(ValueError):
        model_fit.largest_difference_c({}, {})
