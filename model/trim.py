# ==============================================================================
# trim.py  production trim choice and box temperature coefficient
# ==============================================================================

import math

TOP_BITS = 4
BOTTOM_BITS = 4
CODES = 1 << (TOP_BITS + BOTTOM_BITS)
PINS = [f"tmod{bit}" for bit in range(TOP_BITS - 1, -1, -1)] + [f"bmod{bit}" for bit in range(BOTTOM_BITS - 1, -1, -1)]


# ------------------------------------------------------------------------------
# Trim code
# ------------------------------------------------------------------------------
# One code is 16 * tcode + bcode, where tcode drives tmod[3:0] and bcode bmod[3:0].

def split_code(code):
    if not isinstance(code, int) or isinstance(code, bool) or not 0 <= code < CODES:
        raise ValueError(f"trim code {code!r} is not an integer from 0 to {CODES - 1}")
    return code >> BOTTOM_BITS, code & ((1 << BOTTOM_BITS) - 1)


def join_code(tcode, bcode):
    for name, value, bits in (("tcode", tcode, TOP_BITS), ("bcode", bcode, BOTTOM_BITS)):
        if not isinstance(value, int) or isinstance(value, bool) or not 0 <= value < (1 << bits):
            raise ValueError(f"{name} {value!r} is not an integer from 0 to {(1 << bits) - 1}")
    return (tcode << BOTTOM_BITS) | bcode


def pin_levels(code):
    """Levels of tmod3..tmod0 and bmod3..bmod0, 1 for a connected unit."""
    tcode, bcode = split_code(code)
    top = {f"tmod{bit}": (tcode >> bit) & 1 for bit in range(TOP_BITS)}
    bottom = {f"bmod{bit}": (bcode >> bit) & 1 for bit in range(BOTTOM_BITS)}
    return top | bottom


# ------------------------------------------------------------------------------
# Readings
# ------------------------------------------------------------------------------

def _reading(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{what}: reading {value!r} is not a finite number")
    return float(value)


def _temperature(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{what} {value!r} is not a finite temperature")
    return float(value)


# ------------------------------------------------------------------------------
# Production choice
# ------------------------------------------------------------------------------

def pick_code(first, second, first_temp, second_temp):
    """The code whose output moves least between the two test temperatures.

    first and second map every code 0..255 to the output read at first_temp and
    second_temp. Equal differences go to the lower code.
    """
    first_temp = _temperature(first_temp, "first test temperature")
    second_temp = _temperature(second_temp, "second test temperature")
    if first_temp == second_temp:
        raise ValueError(f"both test temperatures are {first_temp:g} C, so no slope can be read")
    for readings, name in ((first, "first"), (second, "second")):
        missing = sorted(set(range(CODES)) - set(readings))
        extra = sorted(set(readings) - set(range(CODES)), key=str)
        if missing:
            raise ValueError(f"{name} readings lack {len(missing)} codes, the first being {missing[0]}")
        if extra:
            raise ValueError(f"{name} readings hold codes outside 0 to {CODES - 1}: {extra[:3]}")
    best, best_step = None, math.inf
    for code in range(CODES):
        step = abs(_reading(second[code], f"code {code} at {second_temp:g} C")
                   - _reading(first[code], f"code {code} at {first_temp:g} C"))
        if step < best_step:
            best, best_step = code, step
    return best


# ------------------------------------------------------------------------------
# Box temperature coefficient
# ------------------------------------------------------------------------------

def box_tc_ppm(temps, volts, nominal_temp=27.0):
    """(max - min) / (V at nominal_temp * temperature span), in ppm/C.

    V at nominal_temp is interpolated linearly between the nearest points.
    """
    if len(temps) != len(volts):
        raise ValueError(f"{len(temps)} temperatures against {len(volts)} readings")
    if len(temps) < 2:
        raise ValueError("a box needs at least two temperatures")
    points = sorted((_temperature(temp, "temperature"), _reading(volt, f"reading at {temp} C"))
                    for temp, volt in zip(temps, volts))
    if len({temp for temp, _ in points}) != len(points):
        raise ValueError("a temperature is given twice")
    low, high = points[0][0], points[-1][0]
    nominal_temp = _temperature(nominal_temp, "nominal temperature")
    if not low <= nominal_temp <= high:
        raise ValueError(f"nominal temperature {nominal_temp:g} C lies outside {low:g} to {high:g} C")
    for (temp_a, volt_a), (temp_b, volt_b) in zip(points, points[1:]):
        if temp_a <= nominal_temp <= temp_b:
            nominal = volt_a + (volt_b - volt_a) * (nominal_temp - temp_a) / (temp_b - temp_a)
            break
    if nominal == 0:
        raise ValueError("the output at the nominal temperature is zero")
    values = [volt for _, volt in points]
    return (max(values) - min(values)) / (abs(nominal) * (high - low)) * 1e6
