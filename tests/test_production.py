# ==============================================================================
# test_production.py  tests of the production trim procedure
# ==============================================================================

import numpy as np
import pytest

from model.production import (ACCURACY, SLOPE_SPAN, TEST_TEMPS, box_tcs, candidates, load_slope, model_slopes,
                              range_end, reader_with_error, reading_error, trim)
from model.trim import CODES

TEMPS = tuple(sorted({*range(0, 71, 5), 27}))


# ------------------------------------------------------------------------------
# Synthetic parts
# ------------------------------------------------------------------------------
# Code c has slope (c - 100) x 0.4 uV/K and a curvature of -0.1 uV/K^2 about
# 35 C, on 180 mV. The part adds its own slope shift.

def model_curves(curvature=-1e-7):
    temps = np.array(TEMPS, dtype=float)
    slopes = (np.arange(CODES) - 100) * 0.4e-6
    curves = 0.18 + slopes[:, None] * (temps[None, :] - 35.0) + curvature * (temps[None, :] - 35.0) ** 2
    return curves, slopes


def part(shift, curvature=-1e-7):
    curves, slopes = model_curves(curvature)
    count = {"reads": 0}

    def read(code, temp):
        count["reads"] += 1
        return float(0.18 + (slopes[code] + shift) * (temp - 35.0) + curvature * (temp - 35.0) ** 2)
    return read, count


def best_code(shift, curvature=-1e-7):
    curves, slopes = model_curves(curvature)
    temps = np.array(TEMPS, dtype=float)
    truth = curves + shift * (temps[None, :] - 35.0)
    return int(np.argmin(box_tcs(truth, TEMPS)))


MIDDLE = sum(TEST_TEMPS) / 2


# ------------------------------------------------------------------------------
# Choice
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("shift", [0.0, 2.3e-6, -4.1e-6])
def test_the_part_best_code_is_chosen(shift):
    read, count = part(shift)
    curves, _ = model_curves()
    choice = trim(read, curves, TEMPS)
    assert choice["code"] == best_code(shift)
    assert choice["trusted"] and choice["covered"] and not choice["fallback"]
    assert choice["shift"] == pytest.approx(shift, abs=1e-8)
    assert count["reads"] == 2 * len(choice["read"]) < 2 * CODES // 4


def test_curvature_moves_the_choice_off_the_two_point_zero():
    # with a cubic term the flattest box is not where the two readings agree
    temps = np.array(TEMPS, dtype=float)
    curves, slopes = model_curves()
    curves = curves + 4e-9 * (temps[None, :] - 35.0) ** 3
    model = model_slopes(curves, TEMPS)
    choice = trim(lambda code, temp: float(curves[code, TEMPS.index(temp)]), curves, TEMPS)
    two_point = int(np.argmin(np.abs(model)))
    assert choice["code"] == int(np.argmin(box_tcs(curves, TEMPS)))
    assert choice["code"] != two_point


def test_candidates_cover_the_span():
    curves, _ = model_curves()
    codes = candidates(curves, TEMPS, model_slopes(curves, TEMPS), MIDDLE)
    for shift in (-SLOPE_SPAN, 0.0, SLOPE_SPAN):
        assert best_code(shift) in codes
    assert len(codes) < CODES // 4


def test_part_that_does_not_follow_the_model_falls_back():
    # every read code carries its own slope error of 20 uV/K in alternating sign
    curves, slopes = model_curves()
    errors = {}

    def read(code, temp):
        error = errors.setdefault(code, 20e-6 * (-1) ** len(errors))
        return float(0.18 + (slopes[code] + error) * (temp - 35.0))
    choice = trim(read, curves, TEMPS)
    assert not choice["trusted"] and choice["fallback"] and len(choice["read"]) == 256
    measured = {code: (choice["readings"][65.0][code] - choice["readings"][5.0][code]) / 60.0
                for code in choice["read"]}
    assert choice["code"] == min(measured, key=lambda code: (abs(measured[code]), code))


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_the_flatter_of_two_read_codes_wins_in_either_order(order):
    temps = np.array(TEMPS, dtype=float)
    curves, _ = model_curves()
    flat, steep = (40, 41) if order == (0, 1) else (41, 40)
    curves[flat] = 0.18 + 1e-8 * (temps - 35.0)
    curves[steep] = 0.18 + 2e-7 * (temps - 35.0)
    choice = trim(lambda code, temp: float(curves[code, TEMPS.index(temp)]), curves, TEMPS,
                  codes=[order[0] + 40, order[1] + 40])
    assert choice["code"] == flat


# ------------------------------------------------------------------------------
# Refused parts
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("shift", [1.5 * SLOPE_SPAN, -1.2 * SLOPE_SPAN])
def test_part_outside_the_span_is_refused(shift):
    read, count = part(shift)
    curves, _ = model_curves()
    choice = trim(read, curves, TEMPS)
    assert choice["refused"] and choice["code"] is None and not choice["covered"]
    assert choice["shift"] == pytest.approx(shift, abs=1e-8)
    assert "outside" in choice["reason"]
    assert count["reads"] == 2 * len(choice["read"]) < 2 * CODES // 4


def test_part_inside_the_span_is_not_refused():
    read, _ = part(0.8 * SLOPE_SPAN)
    curves, _ = model_curves()
    choice = trim(read, curves, TEMPS)
    assert not choice["refused"] and choice["code"] == best_code(0.8 * SLOPE_SPAN)
    assert choice["reason"] == ""


def end_model(zero_code):
    """Curves whose zero slope lies at zero_code, so the candidates reach an end of the range."""
    temps = np.array(TEMPS, dtype=float)
    slopes = (np.arange(CODES) - zero_code) * 0.4e-6
    curves = 0.18 + slopes[:, None] * (temps[None, :] - 35.0) - 1e-7 * (temps[None, :] - 35.0) ** 2

    def part(shift):
        return lambda code, temp: float(curves[code, TEMPS.index(temp)] + shift * (temp - 35.0))
    return curves, part


@pytest.mark.parametrize("zero_code, shift, end", [(240, -8e-6, "top"), (10, 6e-6, "bottom")])
def test_part_needing_a_code_at_the_end_is_refused(zero_code, shift, end):
    # the part is trusted and covered, but its code is the array's last
    curves, part = end_model(zero_code)
    choice = trim(part(shift), curves, TEMPS)
    assert choice["trusted"] and choice["covered"] and not choice["fallback"]
    assert choice["refused"] and choice["code"] is None
    assert range_end(model_slopes(curves, TEMPS), choice["found"]) == end
    assert end in choice["reason"]
    # the same model with the part's need well inside the range
    assert not trim(part(-shift), curves, TEMPS)["refused"]


def test_fallback_to_an_end_code_is_refused():
    # the read codes carry slope errors of 21 uV/K in alternating sign, and
    # code 255 alone reads no slope, so the all-codes search lands on it
    curves, slopes = model_curves()
    errors = {}

    def read(code, temp):
        slope = 0.0 if code == 255 else slopes[code] + errors.setdefault(code, 21e-6 * (-1) ** len(errors))
        return float(0.18 + slope * (temp - 35.0))
    choice = trim(read, curves, TEMPS)
    assert choice["covered"] and not choice["trusted"] and choice["fallback"]
    assert choice["found"] == 255 and choice["refused"] and choice["code"] is None
    assert len(choice["read"]) == CODES


def test_range_end_in_either_order_and_mid_range():
    slopes = (np.arange(CODES) - 100) * 0.4e-6
    step = (slopes.max() - slopes.min()) / 30
    assert range_end(slopes, 255) == "top" and range_end(slopes, 0) == "bottom"
    assert range_end(slopes[::-1], 255) == "bottom" and range_end(slopes[::-1], 0) == "top"
    inside = int(np.ceil(step / 0.4e-6)) + 1
    assert range_end(slopes, 255 - inside) is None and range_end(slopes, inside) is None
    assert range_end(slopes, 128) is None


# ------------------------------------------------------------------------------
# Errors
# ------------------------------------------------------------------------------

def test_equal_or_close_test_temperatures_fail():
    read, _ = part(0.0)
    curves, _ = model_curves()
    with pytest.raises(ValueError, match="temperatures"):
        trim(read, curves, TEMPS, test_temps=(27.0, 27.0))
    # 50 uV readings 40 K apart give 1.77 uV/K, over the 1.5 uV/K allowed
    with pytest.raises(ValueError, match="uV/K"):
        trim(read, curves, TEMPS, test_temps=(10.0, 50.0))
    assert trim(read, curves, TEMPS, accuracy=10e-6, test_temps=(10.0, 50.0))["code"] == best_code(0.0)


@pytest.mark.parametrize("bad", [None, "0.18", float("nan"), True])
def test_a_garbled_reading_fails(bad):
    curves, _ = model_curves()
    with pytest.raises(ValueError, match="reading"):
        trim(lambda code, temp: bad, curves, TEMPS)


def test_a_missing_code_fails():
    curves, _ = model_curves()
    readings = {}
    with pytest.raises(KeyError):
        trim(lambda code, temp: readings[temp][code], curves, TEMPS)


def test_a_short_or_broken_model_fails():
    curves, _ = model_curves()
    with pytest.raises(ValueError, match="codes"):
        trim(part(0.0)[0], curves[:200], TEMPS)
    broken = curves.copy()
    broken[7, 3] = float("inf")
    with pytest.raises(ValueError, match="finite"):
        trim(part(0.0)[0], broken, TEMPS)
    with pytest.raises(ValueError, match="accuracy"):
        trim(part(0.0)[0], curves, TEMPS, accuracy=0.0)
    with pytest.raises(ValueError, match="outside"):
        trim(part(0.0)[0], curves, TEMPS, test_temps=(5.0, 85.0))


# ------------------------------------------------------------------------------
# Tester error
# ------------------------------------------------------------------------------

def test_tester_noise_is_seeded_and_of_its_accuracy():
    first = reader_with_error(lambda code, temp: 0.18, ACCURACY, [7, 1])
    second = reader_with_error(lambda code, temp: 0.18, ACCURACY, [7, 1])
    values = np.array([first(code, temp) for temp in (5.0, 27.0, 65.0) for code in range(CODES)])
    assert values[0] == second(0, 5.0)
    assert np.std(values) == pytest.approx(ACCURACY, rel=0.1)
    assert np.mean(values) == pytest.approx(0.18, abs=5 * ACCURACY / np.sqrt(len(values)))
    assert first(3, 5.0) != first(3, 65.0) and first(3, 5.0) != first(4, 5.0)
    assert reader_with_error(lambda code, temp: 0.18, ACCURACY, [7, 2])(0, 5.0) != values[0]


def test_tester_noise_does_not_depend_on_the_order_of_readings():
    # the trim bench reads every code and the model bench a few, in another order
    forward = [reading_error(code, 5.0, [7, 3]) for code in range(CODES)]
    backward = [reading_error(code, 5.0, [7, 3]) for code in reversed(range(CODES))][::-1]
    assert forward == backward
    assert reading_error(17, 65.0, [7, 3]) == reading_error(17, 65.0, [7, 3])


@pytest.mark.parametrize("code, temp", [(-1, 5.0), (2.5, 5.0), (True, 5.0), (3, -300.0), (3, float("nan"))])
def test_tester_noise_of_a_bad_code_or_temperature_fails(code, temp):
    with pytest.raises(ValueError):
        reading_error(code, temp, [7, 0])


def test_noisy_readings_keep_the_choice_near_the_best():
    # the fitted slope, not each code's noisy one, turns the curves
    curves, _ = model_curves()
    best = box_tcs(curves, TEMPS)[best_code(0.0)]
    tcs = []
    for seed in range(20):
        read = reader_with_error(part(0.0)[0], ACCURACY, [7, seed])
        tcs.append(box_tcs(curves, TEMPS)[trim(read, curves, TEMPS)["code"]])
    assert max(tcs) < best + 2.0


# ------------------------------------------------------------------------------
# Tester load
# ------------------------------------------------------------------------------

def test_load_slope_of_a_drop_that_grows_when_hot():
    # 1 uV drop at 5 C and 7 uV at 65 C read 0.1 uV/K low
    unloaded = {5.0: 0.18, 65.0: 0.1806}
    loaded = {5.0: 0.18 - 1e-6, 65.0: 0.1806 - 7e-6}
    assert load_slope(unloaded, loaded) == pytest.approx(-1e-7, rel=1e-6)
    assert load_slope(loaded, unloaded) == pytest.approx(1e-7, rel=1e-6)
    assert load_slope(unloaded, unloaded) == 0.0


@pytest.mark.parametrize("loaded", [{5.0: 0.18}, {5.0: 0.18, 65.0: float("nan")}, {5.0: "0.18", 65.0: 0.18}])
def test_load_slope_of_missing_or_garbled_readings_fails(loaded):
    with pytest.raises((KeyError, ValueError)):
        load_slope({5.0: 0.18, 65.0: 0.18}, loaded)
