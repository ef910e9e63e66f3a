# ==============================================================================
# devices.py  threshold and slope factor of one device
# ==============================================================================

import math

import numpy as np
from scipy import stats

K_OVER_Q = 8.617333e-5
KELVIN = 273.15


def thermal_voltage(temp):
    return K_OVER_Q * (temp + KELVIN)


def _series(voltage, current):
    voltage = np.asarray(voltage, dtype=float)
    current = np.asarray(current, dtype=float)
    if voltage.shape != current.shape or voltage.ndim != 1 or len(voltage) < 3:
        raise ValueError("voltage and current must be one-dimensional, of one length, three points or more")
    if not (np.all(np.isfinite(voltage)) and np.all(np.isfinite(current))):
        raise ValueError("a voltage or current is not finite")
    if np.any(np.diff(voltage) <= 0):
        raise ValueError("voltages are not rising")
    return voltage, current


# ------------------------------------------------------------------------------
# Constant-current threshold
# ------------------------------------------------------------------------------
# V_T is the control voltage at which the device carries i_ref per square, and
# n comes from the slope of ln I there, so I = i_ref W/L exp((V - V_T)/(n phi_T))
# holds near V_T.

def constant_current_threshold(voltage, current, squares, temp, i_ref=1e-9, floor=None):
    """(V_T, n) of a current that rises with voltage, at i_ref per square.

    Points at or below floor (a voltage) are left out, to skip a leakage
    plateau. Raises when i_ref is not crossed cleanly.
    """
    voltage, current = _series(voltage, current)
    density = np.abs(current) / squares
    usable = density > 0
    if floor is not None:
        usable &= voltage > floor
    if usable.sum() < 3:
        raise ValueError("fewer than three points carry current")
    log_current = np.log(density[usable])
    voltage = voltage[usable]
    window = np.abs(log_current - math.log(i_ref)) < math.log(100.0)
    if not (log_current[0] < math.log(i_ref) < log_current[-1]) or np.any(np.diff(log_current[window]) <= 0):
        raise ValueError(f"{i_ref:g} A per square is not crossed cleanly at {temp:g} C")
    threshold = float(np.interp(math.log(i_ref), log_current, voltage))
    slope = float(np.interp(threshold, voltage, np.gradient(log_current, voltage)))
    return threshold, 1.0 / (slope * thermal_voltage(temp))


# ------------------------------------------------------------------------------
# Exponential fit over a window
# ------------------------------------------------------------------------------

def exponential_fit(voltage, current, squares, temp, window, i_ref=1e-9):
    """(V_0, n, residual) of ln I = ln(i_ref W/L) + s (V - V_0)/(n phi_T), s = +-1.

    The line is fitted over low <= V <= high of window. V_0 is where it
    reaches i_ref per square (extrapolated), n is positive and s is the sign
    of the slope, returned as the sign of n's slope: n < 0 for a current that
    falls with V. residual is the largest misfit of ln I in the window.
    """
    voltage, current = _series(voltage, current)
    low, high = window
    inside = (voltage >= low) & (voltage <= high)
    if inside.sum() < 3:
        raise ValueError(f"fewer than three points within {low:g} to {high:g} V")
    if np.any(current[inside] <= 0):
        raise ValueError(f"a current within {low:g} to {high:g} V is not positive")
    log_density = np.log(current[inside] / squares)
    fit = stats.linregress(voltage[inside], log_density)
    slope, intercept = float(fit.slope), float(fit.intercept)
    if slope == 0:
        raise ValueError("the current does not change with voltage")
    residual = float(np.max(np.abs(np.polyval((slope, intercept), voltage[inside]) - log_density)))
    origin = (math.log(i_ref) - intercept) / slope
    return float(origin), float(1.0 / (slope * thermal_voltage(temp))), residual
