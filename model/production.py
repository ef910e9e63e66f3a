# ==============================================================================
# production.py  production trim from two test temperatures
# ==============================================================================

import math

import numpy as np

from model.trim import CODES, box_tc_ppm

TEST_TEMPS = (5.0, 65.0)
NOMINAL_TEMP = 27.0
ACCURACY = 50e-6            # V, one reading of the tester, one sigma
WAIT = 20e-3                # s after every code change before a reading
SLOPE_SPAN = 6e-6           # V/K either side of the model's slope, covered by the candidates
SLOPE_STEP = 0.5e-6         # V/K between the corrections that pick candidates
CONSISTENCY = 4.0           # sigmas of a slope reading, beyond which the model is not trusted
MODEL_SLOPE = 0.3e-6        # V/K, the model's own slope error allowed beside the tester's


# ------------------------------------------------------------------------------
# Chip curves from the model
# ------------------------------------------------------------------------------
# A part differs from the model mainly by a ratio or threshold-slope error,
# which adds a nearly constant slope to every code. The part's slope is taken
# as a + b s_model(code), and its curve as the model's curve plus the slope
# difference times (T - mid), so the model's curvature is kept.

def corrected(curves, temps, slopes, shift, scale):
    """Curves of every code with its slope moved to shift + scale * slopes."""
    temps = np.asarray(temps, dtype=float)
    middle = (TEST_TEMPS[0] + TEST_TEMPS[1]) / 2
    change = shift + (scale - 1.0) * slopes
    return curves + change[:, None] * (temps[None, :] - middle)


def box_tcs(curves, temps):
    return np.array([box_tc_ppm(list(temps), list(curve), NOMINAL_TEMP) for curve in curves])


def candidates(curves, temps, slopes):
    """Codes that minimise the box TC for some slope shift within +-SLOPE_SPAN."""
    chosen = []
    for shift in np.arange(-SLOPE_SPAN, SLOPE_SPAN + SLOPE_STEP / 2, SLOPE_STEP):
        code = int(np.argmin(box_tcs(corrected(curves, temps, slopes, shift, 1.0), temps)))
        if code not in chosen:
            chosen.append(code)
    return chosen


# ------------------------------------------------------------------------------
# Procedure
# ------------------------------------------------------------------------------

def _reading(value, code, temp):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"code {code} at {temp:g} C: reading {value!r} is not a finite number")
    return float(value)


def trim(read, curves, temps, model_slopes, accuracy=ACCURACY, test_temps=TEST_TEMPS, codes=None):
    """The code to fuse, and the record of how it was chosen.

    read(code, temp) returns vout in V read WAIT after the code was set.
    curves holds the model's vout of every code (rows) at temps (columns), and
    model_slopes its slope between the test temperatures in V/K. Every
    candidate is read at the first test temperature, then at the second.
    codes, when given, are the candidates already found for these curves.

    The choice is the read code whose model curve, turned to its own measured
    slope, has the least box TC. When the measured slopes don't follow the
    model's within the tester's accuracy (trusted false), the read code whose
    readings differ least is taken instead. covered is false when the part's
    slope shift lies outside the span that the candidates cover, so a better
    code may exist among those not read.
    """
    first, second = (float(temp) for temp in test_temps)
    if first == second:
        raise ValueError(f"both test temperatures are {first:g} C, so no slope can be read")
    if not (accuracy > 0 and math.isfinite(accuracy)):
        raise ValueError(f"tester accuracy {accuracy!r} is not a positive number")
    curves = np.asarray(curves, dtype=float)
    model_slopes = np.asarray(model_slopes, dtype=float)
    if curves.shape != (CODES, len(temps)) or model_slopes.shape != (CODES,):
        raise ValueError(f"the model gives curves {curves.shape} and slopes {model_slopes.shape}, "
                         f"not {CODES} codes at {len(temps)} temperatures")
    if not (np.all(np.isfinite(curves)) and np.all(np.isfinite(model_slopes))):
        raise ValueError("the model gives a value that is not finite")

    codes = candidates(curves, temps, model_slopes) if codes is None else list(codes)
    readings = {first: {}, second: {}}
    for temp in (first, second):
        for code in codes:
            readings[temp][code] = _reading(read(code, temp), code, temp)
    measured = np.array([(readings[second][code] - readings[first][code]) / (second - first) for code in codes])

    # slope correction, shift alone unless the candidates span the scale
    predicted = model_slopes[codes]
    sigma = math.sqrt(2.0) * accuracy / abs(second - first)
    if np.ptp(predicted) > 10 * sigma and len(codes) >= 3:
        scale, shift = np.polyfit(predicted, measured, 1)
    else:
        scale, shift = 1.0, float(np.mean(measured - predicted))
    residual = float(np.max(np.abs(measured - (shift + scale * predicted))))
    trusted = residual <= CONSISTENCY * sigma + MODEL_SLOPE
    covered = abs(shift) <= SLOPE_SPAN

    if trusted:
        tcs = box_tcs(corrected(curves[codes], temps, predicted, measured - predicted, 1.0), temps)
        code = codes[int(np.argmin(tcs))]
    else:
        code = codes[int(np.argmin(np.abs(measured)))]
    return {"code": code, "read": codes, "readings": readings, "shift": float(shift), "scale": float(scale),
            "residual": residual, "sigma": sigma, "trusted": trusted, "covered": covered}


def summary(choice):
    """Figures of a choice for a bench to print, beside its code."""
    return {"codes_read": len(choice["read"]), "model_trusted": int(choice["trusted"]),
            "model_covered": int(choice["covered"]), "slope_shift_uv_per_k": round(choice["shift"] * 1e6, 4)}
