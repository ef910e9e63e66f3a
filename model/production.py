# ==============================================================================
# production.py  production trim from two test temperatures
# ==============================================================================

import math

import numpy as np
from scipy import stats

from model.trim import BOTTOM_BITS, CODES, TOP_BITS, box_tc_ppm, pick_code, split_code

TEST_TEMPS = (5.0, 65.0)
NOMINAL_TEMP = 27.0
ACCURACY = 50e-6            # V, one reading of the tester, one sigma
WAIT = 20e-3                # s after every code change before a reading
SLOPE_SPAN = 12e-6          # V/K either side of the model's slope, covered by the candidates
SLOPE_STEP = 0.5e-6         # V/K between the corrections that pick candidates
CONSISTENCY = 4.0           # sigmas of a slope reading, beyond which the model is not trusted
MODEL_SLOPE = 1.0e-6        # V/K, the model's own slope error allowed beside the tester's
SLOPE_SIGMA = 1.5e-6        # V/K, largest slope uncertainty of a code, about half a trim step
LSB_MOVES = (1 << TOP_BITS) - 1 + (1 << BOTTOM_BITS) - 1    # one-LSB moves from one end of the range to the other
KELVIN = 273.15


# ------------------------------------------------------------------------------
# Part curves from the model
# ------------------------------------------------------------------------------
# A part differs from the model mainly by a ratio or threshold-slope error,
# which adds a nearly constant slope to every code. The part's slope is taken
# as shift + scale * s_model(code), and its curve as the model's curve plus
# the slope difference times (T - middle), so the model's curvature is kept.

def model_slopes(curves, temps, test_temps=TEST_TEMPS):
    """Slope of every code's model curve between the test temperatures, V/K."""
    temps = np.asarray(temps, dtype=float)
    first, second = test_temps
    if not (temps[0] <= min(first, second) and max(first, second) <= temps[-1]):
        raise ValueError(f"test temperatures {first:g} and {second:g} C lie outside the model's "
                         f"{temps[0]:g} to {temps[-1]:g} C")
    at = np.array([[np.interp(temp, temps, curve) for temp in (first, second)] for curve in curves])
    return (at[:, 1] - at[:, 0]) / (second - first)


def corrected(curves, temps, slopes, shift, scale, middle):
    """Curves of every code with its slope moved to shift + scale * slopes."""
    temps = np.asarray(temps, dtype=float)
    change = shift + (scale - 1.0) * slopes
    return curves + change[:, None] * (temps[None, :] - middle)


def box_tcs(curves, temps):
    return np.array([box_tc_ppm(list(temps), list(curve), NOMINAL_TEMP) for curve in curves])


def candidates(curves, temps, slopes, middle):
    """Codes that minimise the box TC for some slope shift within +-SLOPE_SPAN."""
    chosen = []
    for shift in np.arange(-SLOPE_SPAN, SLOPE_SPAN + SLOPE_STEP / 2, SLOPE_STEP):
        code = int(np.argmin(box_tcs(corrected(curves, temps, slopes, shift, 1.0, middle), temps)))
        if code not in chosen:
            chosen.append(code)
    return chosen


def range_end(slopes, code):
    """Which end of the trim range a code's model slope lies within one trim step of, or None.

    One trim step is the span of the model's slopes over its LSB_MOVES
    one-LSB moves from the lowest-slope code to the highest.
    """
    step = (np.max(slopes) - np.min(slopes)) / LSB_MOVES
    if slopes[code] >= np.max(slopes) - step:
        return "top"
    if slopes[code] <= np.min(slopes) + step:
        return "bottom"
    return None


# ------------------------------------------------------------------------------
# Procedure
# ------------------------------------------------------------------------------

def _reading(value, code, temp):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"code {code} at {temp:g} C: reading {value!r} is not a finite number")
    return float(value)


def trim(read, curves, temps, accuracy=ACCURACY, test_temps=TEST_TEMPS, codes=None):
    """The code to fuse, and the record of how it was chosen.

    read(code, temp) returns vout in V read WAIT after the code was set.
    curves holds the model's vout of every code (rows) at temps (columns).
    Every candidate is read at the first test temperature, then at the
    second. codes, when given, are the candidates already found for these
    curves and test temperatures.

    The measured slopes give the part's slope shift and scale against the
    model's, and the read code whose model curve, turned to that fitted
    slope, has the least box TC is chosen. When the measured slopes don't
    follow the fit within the tester's accuracy (trusted false), every code
    is read at both temperatures and the one whose readings differ least is
    taken (fallback).

    The part is refused (code None, refused true, reason given) when the
    shift lies outside the span that the candidates cover (covered false),
    or when the code found lies within one trim step of either end of the
    model's slopes (range_end), so the part may need more correction than
    the array has.
    """
    first, second = (float(temp) for temp in test_temps)
    if first == second:
        raise ValueError(f"both test temperatures are {first:g} C, so no slope can be read")
    if not (accuracy > 0 and math.isfinite(accuracy)):
        raise ValueError(f"tester accuracy {accuracy!r} is not a positive number")
    sigma = math.sqrt(2.0) * accuracy / abs(second - first)
    if sigma > SLOPE_SIGMA:
        raise ValueError(f"test temperatures {first:g} and {second:g} C read a slope to only "
                         f"{sigma * 1e6:.2g} uV/K with {accuracy * 1e6:g} uV readings, over {SLOPE_SIGMA * 1e6:g}")
    curves = np.asarray(curves, dtype=float)
    if curves.shape != (CODES, len(temps)):
        raise ValueError(f"the model gives curves {curves.shape}, not {CODES} codes at {len(temps)} temperatures")
    if not np.all(np.isfinite(curves)):
        raise ValueError("the model gives a value that is not finite")
    middle = (first + second) / 2
    slopes = model_slopes(curves, temps, (first, second))

    codes = candidates(curves, temps, slopes, middle) if codes is None else list(codes)
    readings = {first: {}, second: {}}
    for temp in (first, second):
        for code in codes:
            readings[temp][code] = _reading(read(code, temp), code, temp)
    measured = np.array([(readings[second][code] - readings[first][code]) / (second - first) for code in codes])

    # slope shift, and scale where the candidates span it
    predicted = slopes[codes]
    if np.ptp(predicted) > 10 * sigma and len(codes) >= 3:
        fit = stats.linregress(predicted, measured)
        scale, shift = float(fit.slope), float(fit.intercept)
    else:
        scale, shift = 1.0, float(np.mean(measured - predicted))
    residual = float(np.max(np.abs(measured - (shift + scale * predicted))))
    trusted = residual <= CONSISTENCY * sigma + MODEL_SLOPE
    covered = abs(shift) <= SLOPE_SPAN

    code, reason = None, ""
    if not covered:
        reason = (f"slope shift {shift * 1e6:+.2f} uV/K lies outside the +-{SLOPE_SPAN * 1e6:g} uV/K "
                  f"that the candidates cover")
    elif trusted:
        tcs = box_tcs(corrected(curves[codes], temps, predicted, shift, scale, middle), temps)
        code = codes[int(np.argmin(tcs))]
    else:
        for temp in (first, second):
            for other in range(CODES):
                if other not in readings[temp]:
                    readings[temp][other] = _reading(read(other, temp), other, temp)
        code = pick_code(readings[first], readings[second], first, second)
    end = range_end(slopes, code) if code is not None else None
    if end:
        tcode, bcode = split_code(code)
        reason = f"code {tcode}/{bcode} lies within one trim step of the {end} end of the trim range"
    return {"code": None if reason else code, "found": code, "refused": bool(reason), "reason": reason,
            "read": sorted(readings[first]), "readings": readings, "shift": float(shift),
            "scale": float(scale), "residual": residual, "sigma": sigma, "trusted": trusted,
            "covered": covered, "fallback": covered and not trusted}


def reading_error(code, temp, seed, accuracy=ACCURACY):
    """Seeded normal reading error (V) of one code at one temperature.

    The error is drawn from a generator seeded by seed (an integer or a list
    of them), the code and the temperature in millikelvin, so it does not
    depend on which codes were read before.
    """
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or code < 0:
        raise ValueError(f"code {code!r} is not a whole number")
    millikelvin = round((float(temp) + KELVIN) * 1000)
    if not millikelvin > 0:
        raise ValueError(f"temperature {temp!r} C is not above absolute zero")
    seeds = [int(value) for value in np.atleast_1d(seed)]
    return float(np.random.default_rng([*seeds, int(code), millikelvin]).normal(0.0, accuracy))


def reader_with_error(read, accuracy, seed):
    """read with the tester's error (reading_error) added to every reading."""
    return lambda code, temp: read(code, temp) + reading_error(code, temp, seed, accuracy)


def load_slope(unloaded, loaded, test_temps=TEST_TEMPS):
    """False slope (V/K) that a tester's load writes: the loaded readings' slope less the unloaded one.

    unloaded and loaded map each test temperature to a reading in V.
    """
    first, second = (float(temp) for temp in test_temps)
    if first == second:
        raise ValueError(f"both test temperatures are {first:g} C, so no slope can be read")
    values = {(name, temp): _reading(readings[temp], name, temp)
              for name, readings in (("unloaded", unloaded), ("loaded", loaded)) for temp in (first, second)}
    return ((values["loaded", second] - values["loaded", first])
            - (values["unloaded", second] - values["unloaded", first])) / (second - first)


def summary(choice):
    """Figures of a choice for a bench to print: the code and its pin groups, or the refusal, and how it was found."""
    code = choice["code"]
    figures = {"refused": int(choice["refused"])}
    if code is not None:
        figures.update(code=code, tcode=code >> BOTTOM_BITS, bcode=code & ((1 << BOTTOM_BITS) - 1))
    figures.update(codes_read=len(choice["read"]), model_trusted=int(choice["trusted"]),
                   model_covered=int(choice["covered"]), fallback=int(choice["fallback"]),
                   slope_shift_uv_per_k=round(choice["shift"] * 1e6, 4))
    return figures
