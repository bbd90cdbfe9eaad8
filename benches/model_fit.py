"""Fits of the real-number model's law to transistor frequencies."""

import math

MID_CODE = 32
TOP_CODE = 63
TEMPERATURE_CODES = (10, 32, 56)
TRIM_TEMP = 25.0
TRIM_SUPPLY = 3.3

# the law's parameters, as the SystemVerilog model names them
LAW_KEYS = ("F0_MHZ", "LADDER_A", "LADDER_B", "TC1_10", "TC1_32", "TC1_56", "TC2_10", "TC2_32", "TC2_56",
            "SUPPLY_COEFF", "GAP_NS", "START_NS")


class FitError(ValueError):
    """Frequencies that give no law."""


def ladder_ratio(a, b, code):
    return (a + code) / (b - code)


def _checked(*frequencies):
    for value in frequencies:
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise FitError(f"frequency {value!r} is not a positive number")


def fit_ladder(by_code, start=(103.0, 166.0), iterations=100):
    """(a, b) of r(code) = (a + code) / (b - code) from {code: frequency}, by Gauss-Newton.

    The ratios to code 32 are fitted in logarithms, least squares over every other code, so two
    codes beside 32 give the exact solution."""
    if MID_CODE not in by_code or len(by_code) < 3:
        raise FitError("the ladder fit needs code 32 and two other codes")
    _checked(*by_code.values())
    codes = sorted(code for code in by_code if code != MID_CODE)
    frequencies = [by_code[code] for code in sorted(by_code)]
    if any(low >= high for low, high in zip(frequencies, frequencies[1:])):
        raise FitError(f"frequencies don't rise with the code: {by_code}")
    targets = [math.log(by_code[code] / by_code[MID_CODE]) for code in codes]

    def residuals(a, b):
        reference = ladder_ratio(a, b, MID_CODE)
        return [math.log(ladder_ratio(a, b, code) / reference) - target for code, target in zip(codes, targets)]

    a, b = start
    for _ in range(iterations):
        base = residuals(a, b)
        step = 1e-6 * max(abs(a), abs(b))
        da = [(value - r) / step for value, r in zip(residuals(a + step, b), base)]
        db = [(value - r) / step for value, r in zip(residuals(a, b + step), base)]
        aa, ab, bb = (sum(x * y for x, y in zip(u, v)) for u, v in ((da, da), (da, db), (db, db)))
        ga, gb = sum(x * r for x, r in zip(da, base)), sum(x * r for x, r in zip(db, base))
        determinant = aa * bb - ab * ab
        if determinant == 0:
            raise FitError("the ladder fit is singular")
        move_a, move_b = (ga * bb - gb * ab) / determinant, (aa * gb - ab * ga) / determinant
        a, b = a - move_a, b - move_b
        if not (a > 0 and b > TOP_CODE):
            raise FitError(f"the ladder fit left its range: a = {a}, b = {b}")
        if abs(move_a) < 1e-10 * a and abs(move_b) < 1e-10 * b:
            return a, b
    raise FitError("the ladder fit did not converge")


def fit_temperature(cold, trim, hot, cold_temp, hot_temp):
    """(tc1, tc2) of 1 + tc1 (T - 25) + tc2 (T - 25)^2 through three temperatures at one code and supply."""
    _checked(cold, trim, hot)
    x1, x2 = cold_temp - TRIM_TEMP, hot_temp - TRIM_TEMP
    if x1 == 0 or x2 == 0 or x1 == x2:
        raise FitError("the temperature fit needs two temperatures apart from 25 C and from each other")
    y1, y2 = cold / trim - 1, hot / trim - 1
    determinant = x1 * x2 * x2 - x2 * x1 * x1
    return (y1 * x2 * x2 - y2 * x1 * x1) / determinant, (x1 * y2 - x2 * y1) / determinant


def fit_supply(by_supply):
    """Coefficient k of 1 + k (V - 3.3), least squares through the 3.3 V point, from {supply: frequency}."""
    if TRIM_SUPPLY not in by_supply or len(by_supply) < 2:
        raise FitError("the supply fit needs 3.3 V and another supply")
    _checked(*by_supply.values())
    reference = by_supply[TRIM_SUPPLY]
    pairs = [(supply - TRIM_SUPPLY, value / reference - 1) for supply, value in by_supply.items()
             if supply != TRIM_SUPPLY]
    return sum(x * y for x, y in pairs) / sum(x * x for x, _ in pairs)


def across_code(code, values):
    """The parabola through values at codes 10, 32 and 56, at this code."""
    total = 0.0
    for index, (node, value) in enumerate(zip(TEMPERATURE_CODES, values)):
        weight = value
        for other_index, other in enumerate(TEMPERATURE_CODES):
            if other_index != index:
                weight *= (code - other) / (node - other)
        total += weight
    return total


def model_frequency(law, code, temperature, supply):
    """The model's equation, as written in the SystemVerilog model, in Hz."""
    ratio = ladder_ratio(law["LADDER_A"], law["LADDER_B"], code) / ladder_ratio(law["LADDER_A"], law["LADDER_B"], MID_CODE)
    tc1 = across_code(code, [law[f"TC1_{node}"] for node in TEMPERATURE_CODES])
    tc2 = across_code(code, [law[f"TC2_{node}"] for node in TEMPERATURE_CODES])
    offset = temperature - TRIM_TEMP
    return (law["F0_MHZ"] * 1e6 * ratio * (1 + tc1 * offset + tc2 * offset * offset)
            * (1 + law["SUPPLY_COEFF"] * (supply - TRIM_SUPPLY)))


def errors_pct(model, transistor):
    """100 (model / transistor - 1) at each point of transistor, a dict keyed by point; model must hold them all."""
    if not transistor:
        raise FitError("no point to compare")
    missing = set(transistor) - set(model)
    if missing:
        raise FitError(f"the model gave no frequency at {sorted(missing)}")
    _checked(*transistor.values(), *(model[point] for point in transistor))
    return {point: 100 * (model[point] / transistor[point] - 1) for point in transistor}
