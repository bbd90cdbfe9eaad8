"""Fits of the real-number model's law to transistor frequencies."""

import math

from trim_search import RESET_CODE, position

# The law runs on the ladder position, 32 times the range plus the fine code (0 to 159), and is
# normalised at the reset code, range 1 and fine code 32.
MID_CODE = RESET_CODE
MID_POSITION = position(RESET_CODE)
TOP_POSITION = 159
TRIM_TEMP = 25.0
TRIM_SUPPLY = 3.3

# Positions where the temperature terms are fitted. The top one sits nine positions below the ladder's
# end, so that the top code at -40 and 125 C stays a compared point.
TEMPERATURE_POSITIONS = (0, 20, 64, 108, 150)

# the law's parameters, as the SystemVerilog model names them
LAW_KEYS = ("F0_MHZ", "LADDER_SLOPE", "LADDER_CURVE",
            *(f"TC1_{node}" for node in TEMPERATURE_POSITIONS), *(f"TC2_{node}" for node in TEMPERATURE_POSITIONS),
            "SUPPLY_COEFF", "GAP_NS", "START_NS", "SPREAD_STEP")

# spread code of the mode's centre, where the spread is off
SPREAD_CENTRE = 16


class FitError(ValueError):
    """Frequencies that give no law."""


def ladder_factor(slope, curve, place):
    """exp(slope x + curve x^2) with x the distance from position 64: the frequency against the reset code's."""
    offset = place - MID_POSITION
    return math.exp(slope * offset + curve * offset * offset)


def _checked(*frequencies):
    for value in frequencies:
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise FitError(f"frequency {value!r} is not a positive number")


def fit_ladder(by_position):
    """(slope, curve) of ln(f / f(64)) = slope x + curve x^2, x = n - 64, from {ladder position: frequency}.

    Least squares over every position but 64, so two positions beside 64 give the exact solution. The
    ring's gain falls as its current rises, so the slope falls along the ladder; a law that falls
    anywhere on the ladder is refused."""
    if MID_POSITION not in by_position or len(by_position) < 3:
        raise FitError(f"the ladder fit needs position {MID_POSITION} and two other positions")
    _checked(*by_position.values())
    frequencies = [by_position[place] for place in sorted(by_position)]
    if any(low >= high for low, high in zip(frequencies, frequencies[1:])):
        raise FitError(f"frequencies don't rise with the ladder position: {by_position}")
    offsets = [place - MID_POSITION for place in by_position if place != MID_POSITION]
    targets = [math.log(by_position[place] / by_position[MID_POSITION]) for place in by_position
               if place != MID_POSITION]

    xx = sum(x * x for x in offsets)
    xxx = sum(x ** 3 for x in offsets)
    xxxx = sum(x ** 4 for x in offsets)
    xy = sum(x * y for x, y in zip(offsets, targets))
    xxy = sum(x * x * y for x, y in zip(offsets, targets))
    determinant = xx * xxxx - xxx * xxx
    if determinant <= 0:
        raise FitError("the ladder fit is singular")
    slope = (xy * xxxx - xxy * xxx) / determinant
    curve = (xx * xxy - xxx * xy) / determinant
    for offset in (-MID_POSITION, TOP_POSITION - MID_POSITION):
        if slope + 2 * curve * offset <= 0:
            raise FitError(f"the fitted law falls at position {MID_POSITION + offset}: slope {slope}, curve {curve}")
    return slope, curve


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


def fit_spread(below, above, levels):
    """Step k of 1 + k (s - 16) from the frequencies levels below and levels above spread code 16."""
    _checked(below, above)
    if levels <= 0:
        raise FitError("the spread fit needs codes either side of 16")
    ratio = above / below
    return (ratio - 1) / (levels * (ratio + 1))


def across_position(place, values):
    """The polynomial through values at the temperature positions (a quartic), at this position."""
    total = 0.0
    for index, (node, value) in enumerate(zip(TEMPERATURE_POSITIONS, values)):
        weight = value
        for other_index, other in enumerate(TEMPERATURE_POSITIONS):
            if other_index != index:
                weight *= (place - other) / (node - other)
        total += weight
    return total


def model_frequency(law, code, temperature, supply, spread=SPREAD_CENTRE):
    """The model's equation at an 8-bit code and spread code, as written in the SystemVerilog model, in Hz."""
    place = position(code)
    ratio = ladder_factor(law["LADDER_SLOPE"], law["LADDER_CURVE"], place)
    tc1 = across_position(place, [law[f"TC1_{node}"] for node in TEMPERATURE_POSITIONS])
    tc2 = across_position(place, [law[f"TC2_{node}"] for node in TEMPERATURE_POSITIONS])
    offset = temperature - TRIM_TEMP
    return (law["F0_MHZ"] * 1e6 * ratio * (1 + tc1 * offset + tc2 * offset * offset)
            * (1 + law["SUPPLY_COEFF"] * (supply - TRIM_SUPPLY))
            * (1 + law["SPREAD_STEP"] * (spread - SPREAD_CENTRE)))


def errors_pct(model, transistor):
    """100 (model / transistor - 1) at each point of transistor, a dict keyed by point; model must hold them all."""
    if not transistor:
        raise FitError("no point to compare")
    missing = set(transistor) - set(model)
    if missing:
        raise FitError(f"the model gave no frequency at {sorted(missing)}")
    _checked(*transistor.values(), *(model[point] for point in transistor))
    return {point: 100 * (model[point] / transistor[point] - 1) for point in transistor}
