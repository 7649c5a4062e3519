# ==============================================================================
# model_fit.py  -  parameters of the core and DAC model
# ==============================================================================

import math

from . import measure

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
T0_K = 308.15
DESIGN_CODE = 40
UNIT_WEIGHTS = [1.0, 2.0, 4.0, 8.0, 16.0, 32.0]
HALF_UNIT = 0.5
SWITCHED_UNITS = sum(UNIT_WEIGHTS) + HALF_UNIT


def thermal_voltage(temp_k):
    return BOLTZMANN * temp_k / CHARGE


def kelvin(temp_c):
    return temp_c + measure.KELVIN


def units_to_g1(code, cal_en):
    """DAC units that a code sends to g1; the half unit goes there while cal_en is high."""
    if not 0 <= code < measure.CODES:
        raise ValueError(f"code {code} is outside 0 to {measure.CODES - 1}")
    to_n1 = sum(weight for bit, weight in enumerate(UNIT_WEIGHTS) if code >> bit & 1)
    return SWITCHED_UNITS - to_n1 - (0.0 if cal_en else HALF_UNIT)


def log_drain_factor(vn1, temp_k):
    """ln d of A1, with d = 1 - exp(-V(n1)/UT)."""
    ratio = vn1 / thermal_voltage(temp_k)
    if ratio <= 0:
        raise ValueError(f"V(n1) = {vn1} V leaves A1 with no drain factor")
    return math.log(-math.expm1(-ratio))


# ------------------------------------------------------------------------------
# Least squares
# ------------------------------------------------------------------------------

def least_squares(rows, values):
    """Coefficients minimising |rows . c - values|, and the rms residual."""
    if len(rows) != len(values) or len(rows) < len(rows[0]):
        raise ValueError(f"{len(values)} points for {len(rows[0]) if rows else 0} unknowns")
    size = len(rows[0])
    normal = [[sum(row[i] * row[j] for row in rows) for j in range(size)] for i in range(size)]
    right = [sum(row[i] * value for row, value in zip(rows, values)) for i in range(size)]
    solution = _solve(normal, right)
    residuals = [sum(c * r for c, r in zip(solution, row)) - value for row, value in zip(rows, values)]
    return solution, math.sqrt(sum(r * r for r in residuals) / len(residuals))


def _solve(matrix, right):
    size = len(right)
    work = [list(row) + [value] for row, value in zip(matrix, right)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(work[row][column]))
        if abs(work[pivot][column]) < 1e-300:
            raise ValueError("the fit is singular")
        work[column], work[pivot] = work[pivot], work[column]
        for row in range(size):
            if row != column:
                factor = work[row][column] / work[column][column]
                work[row] = [a - factor * b for a, b in zip(work[row], work[column])]
    solution = [work[row][size] / work[row][row] for row in range(size)]
    scale = max(abs(value) for row in matrix for value in row)
    if any(not math.isfinite(value) for value in solution) or scale == 0:
        raise ValueError("the fit is singular")
    return solution


# ------------------------------------------------------------------------------
# Pair 1 against the current injected into B1
# ------------------------------------------------------------------------------

def fit_pair1(deltas, vn1s, temp_k):
    """Slope factor, ln(K1 A1) and B1's own current from V(n1) against an
    extra current delta through B1:
        V(n1) = eta UT (ln(K1 A1) - ln(B1 + delta) - ln d)."""
    if len(deltas) != len(vn1s) or len(deltas) < 4:
        raise ValueError("pair 1 needs four or more injected currents")
    if len(set(deltas)) != len(deltas):
        raise ValueError("injected currents repeat")
    ut = thermal_voltage(temp_k)
    logs = [log_drain_factor(vn1, temp_k) for vn1 in vn1s]
    scaled = [vn1 / ut for vn1 in vn1s]

    def residual(current):
        rows = [[1.0, -(math.log(current + delta) + log)] for delta, log in zip(deltas, logs)]
        return least_squares(rows, scaled)

    span = max(deltas) - min(deltas)
    low, high = -min(deltas) + 1e-3 * span, -min(deltas) + 20 * span
    points = [low + (high - low) * step / 400 for step in range(401)]
    errors = [residual(point)[1] for point in points]
    index = min(range(len(points)), key=errors.__getitem__)
    if index in (0, len(points) - 1):
        raise ValueError("B1's current lies at the edge of its search range; V(n1) does not follow the ln law")
    left, right = points[index - 1], points[index + 1]
    golden = (math.sqrt(5) - 1) / 2
    for _ in range(80):
        inner_left = right - golden * (right - left)
        inner_right = left + golden * (right - left)
        if residual(inner_left)[1] < residual(inner_right)[1]:
            right = inner_right
        else:
            left = inner_left
    current = (left + right) / 2
    (product, eta), rms = residual(current)
    if eta <= 0:
        raise ValueError(f"slope factor {eta:.4g} is not positive")
    return {"eta": eta, "log_k1_a1": product / eta, "b1": current, "rms_v": rms * ut}


# ------------------------------------------------------------------------------
# Core and DAC at the design-centre code
# ------------------------------------------------------------------------------

def fit_core(block):
    """Model parameters from the block run at code 40, cal_en low.

    block maps each temperature in C to {"delta": [...], "vn1": [...],
    "ptat": [...], "ig1": DAC current into g1, "in1": DAC current into n1,
    "vsg": vdd - vbp}, all at zero injected current except the lists."""
    temps = sorted(block)
    if len(temps) < 3 or 35.0 not in temps:
        raise ValueError(f"the core fit needs three or more temperatures with 35 C among them, got {temps}")
    pairs = {}
    for temp in temps:
        point = block[temp]
        if 0.0 not in point["delta"]:
            raise ValueError(f"no run without injected current at {temp} C")
        pairs[temp] = fit_pair1(point["delta"], point["vn1"], kelvin(temp))

    # slope factor, linear in temperature
    rows = [[1.0, kelvin(temp) - T0_K] for temp in temps]
    (eta, eta_slope), _ = least_squares(rows, [pairs[temp]["eta"] for temp in temps])

    # DAC unit from its current into g1, feed from B1's current less that
    currents = {}
    for temp in temps:
        point = block[temp]
        unit = point["ig1"] / units_to_g1(DESIGN_CODE, cal_en=False)
        full_scale = SWITCHED_UNITS * unit
        dump = point["ig1"] + point["in1"] - full_scale
        feed = pairs[temp]["b1"] - point["ig1"]
        if unit <= 0 or feed <= 0 or dump < 0:
            raise ValueError(f"at {temp} C the DAC unit ({unit:.4g} A), feed ({feed:.4g} A) "
                             f"and fixed DAC current ({dump:.4g} A) must be positive")
        currents[temp] = (feed, full_scale, dump)

    # scaled to the DAC at 35 C, the feed drifts linearly against it
    feed, full_scale, dump = currents[35.0]
    rows = [[1.0, kelvin(temp) - T0_K] for temp in temps]
    ratios = [currents[temp][0] / currents[temp][1] for temp in temps]
    (ratio, ratio_slope), _ = least_squares(rows, ratios)
    a1 = 3 * feed + full_scale + dump
    k1 = math.exp(pairs[35.0]["log_k1_a1"]) / a1

    params = {
        "eta": eta, "eta_tc": eta_slope / eta, "k1": k1, "n23": 1.0, "vos": 0.0, "curv": 0.0,
        "iunit": ratio * full_scale, "iunit_tc": ratio_slope / ratio, "ifs": full_scale, "idump": dump,
    }

    # pairs 2 and 3, offset and curvature, on the model's own V(n1)
    rows, values = [], []
    for temp in temps:
        point = block[temp]
        at_zero = point["delta"].index(0.0)
        temp_k = kelvin(temp)
        vn1 = model_vn1(params, temp_k, DESIGN_CODE, cal_en=False)
        rows.append([slope_factor(params, temp_k) * thermal_voltage(temp_k), 1.0, (temp_k - T0_K) ** 2])
        values.append(point["ptat"][at_zero] - vn1)
    (log_n23, vos, curv), ptat_rms = least_squares(rows, values)
    params.update({"n23": math.exp(log_n23), "vos": vos, "curv": curv})

    # vdd - vbp, quadratic in temperature
    rows = [[1.0, kelvin(temp) - T0_K, (kelvin(temp) - T0_K) ** 2] for temp in temps]
    (vsg0, vsg1, vsg2), _ = least_squares(rows, [block[temp]["vsg"] for temp in temps])
    params.update({"vsg0": vsg0, "vsg1": vsg1, "vsg2": vsg2})

    fit = {"pair1_rms_v": max(pairs[temp]["rms_v"] for temp in temps), "ptat_rms_v": ptat_rms}
    return params, fit


def gm_over_id(current, stepped, step_v):
    """gm/ID of a device from its drain current at two gate voltages step_v apart."""
    if current == 0 or stepped / current <= 0 or step_v <= 0:
        raise ValueError(f"currents {current} and {stepped} A give no gm/ID")
    return math.log(stepped / current) / step_v


def fit_buffer(ptats, outs):
    """Gain and offset of the buffer, out = gain ptat + offset."""
    if len(ptats) != len(outs) or len(ptats) < 2:
        raise ValueError("the buffer fit needs two or more points")
    (gain, offset), rms = least_squares([[ptat, 1.0] for ptat in ptats], outs)
    return {"bgain": gain, "boffset": offset}, rms


# ------------------------------------------------------------------------------
# The model's equations, as in the Verilog-A
# ------------------------------------------------------------------------------

def slope_factor(params, temp_k):
    return params["eta"] * (1.0 + params["eta_tc"] * (temp_k - T0_K))


def model_vn1(params, temp_k, code, cal_en=False, weights=None):
    weights = weights or UNIT_WEIGHTS + [HALF_UNIT]
    total = sum(weights)
    to_n1 = sum(weight for bit, weight in enumerate(weights[:6]) if code >> bit & 1)
    to_n1 += 0.0 if cal_en else weights[6]
    x = params["ifs"] * to_n1 / total
    feed = params["iunit"] * (1.0 + params["iunit_tc"] * (temp_k - T0_K))
    a1 = 3 * feed + params["ifs"] + params["idump"]
    b1 = feed + params["ifs"] - x
    ut = thermal_voltage(temp_k)
    slope = slope_factor(params, temp_k)
    vn1 = slope * ut * math.log(params["k1"] * a1 / b1)
    for _ in range(30):
        vn1 = slope * ut * (math.log(params["k1"] * a1 / b1) - log_drain_factor(max(vn1, 0.5 * ut), temp_k))
    return vn1


def model_ptat(params, temp_k, code, cal_en=False, weights=None):
    dt = temp_k - T0_K
    return (model_vn1(params, temp_k, code, cal_en, weights)
            + slope_factor(params, temp_k) * thermal_voltage(temp_k) * math.log(params["n23"])
            + params["vos"] + params["curv"] * dt * dt)


# ------------------------------------------------------------------------------
# Agreement
# ------------------------------------------------------------------------------

def largest_difference_c(model, circuit):
    """Largest |model - circuit| of out, in kelvin of reading, with its key.
    Both map the same keys (code, temperature) to volts."""
    if not model or sorted(model) != sorted(circuit):
        raise ValueError(f"the model has points {sorted(model)}, the circuit {sorted(circuit)}")
    key = max(sorted(model), key=lambda point: abs(model[point] - circuit[point]))
    return abs(model[key] - circuit[key]) / measure.SLOPE_V_PER_K, key
