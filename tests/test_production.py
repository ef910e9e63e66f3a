# ==============================================================================
# test_production.py  tests of the production trim procedure
# ==============================================================================

import numpy as np
import pytest

from model.production import SLOPE_SPAN, TEST_TEMPS, box_tcs, candidates, trim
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


def model_slopes():
    curves, slopes = model_curves()
    at = [TEMPS.index(temp) for temp in TEST_TEMPS]
    return curves, (curves[:, at[1]] - curves[:, at[0]]) / (TEST_TEMPS[1] - TEST_TEMPS[0])


# ------------------------------------------------------------------------------
# Choice
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("shift", [0.0, 2.3e-6, -4.1e-6])
def test_the_part_best_code_is_chosen(shift):
    read, count = part(shift)
    curves, slopes = model_slopes()
    choice = trim(read, curves, TEMPS, slopes)
    assert choice["code"] == best_code(shift)
    assert choice["trusted"] and choice["covered"]
    assert choice["shift"] == pytest.approx(shift, abs=1e-8)
    assert count["reads"] == 2 * len(choice["read"]) < 2 * CODES // 4


def test_curvature_moves_the_choice_off_the_two_point_zero():
    # with a cubic term the flattest box is not where the two readings agree
    temps = np.array(TEMPS, dtype=float)
    curves, slopes = model_curves()
    curves = curves + 4e-9 * (temps[None, :] - 35.0) ** 3
    at = [TEMPS.index(temp) for temp in TEST_TEMPS]
    model = (curves[:, at[1]] - curves[:, at[0]]) / (TEST_TEMPS[1] - TEST_TEMPS[0])
    choice = trim(lambda code, temp: float(curves[code, TEMPS.index(temp)]), curves, TEMPS, model)
    two_point = int(np.argmin(np.abs(model)))
    assert choice["code"] == int(np.argmin(box_tcs(curves, TEMPS)))
    assert choice["code"] != two_point


def test_candidates_cover_the_span():
    curves, slopes = model_slopes()
    codes = candidates(curves, TEMPS, slopes)
    for shift in (-SLOPE_SPAN, 0.0, SLOPE_SPAN):
        assert best_code(shift) in codes
    assert len(codes) < CODES // 4


def test_part_outside_the_span_is_flagged():
    read, _ = part(3 * SLOPE_SPAN)
    curves, slopes = model_slopes()
    assert not trim(read, curves, TEMPS, slopes)["covered"]


def test_part_that_does_not_follow_the_model_falls_back():
    # every read code carries its own slope error of 20 uV/K in alternating sign
    curves, slopes = model_slopes()
    errors = {}

    def read(code, temp):
        error = errors.setdefault(code, 20e-6 * (-1) ** len(errors))
        return float(0.18 + (slopes[code] + error) * (temp - 35.0))
    choice = trim(read, curves, TEMPS, slopes)
    assert not choice["trusted"]
    measured = {code: (choice["readings"][65.0][code] - choice["readings"][5.0][code]) / 60.0
                for code in choice["read"]}
    assert choice["code"] == min(measured, key=lambda code: abs(measured[code]))


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_the_flatter_of_two_read_codes_wins_in_either_order(order):
    temps = np.array(TEMPS, dtype=float)
    curves = np.tile(0.18 + 1e-5 * (temps - 35.0), (CODES, 1))
    flat, steep = (40, 41) if order == (0, 1) else (41, 40)
    curves[flat] = 0.18 + 1e-8 * (temps - 35.0)
    curves[steep] = 0.18 + 2e-7 * (temps - 35.0)
    at = [TEMPS.index(temp) for temp in TEST_TEMPS]
    slopes = (curves[:, at[1]] - curves[:, at[0]]) / (TEST_TEMPS[1] - TEST_TEMPS[0])
    choice = trim(lambda code, temp: float(curves[code, TEMPS.index(temp)]), curves, TEMPS, slopes,
                  codes=[order[0] + 40, order[1] + 40])
    assert choice["code"] == flat


# ------------------------------------------------------------------------------
# Refusals
# ------------------------------------------------------------------------------

def test_equal_test_temperatures_fail():
    read, _ = part(0.0)
    curves, slopes = model_slopes()
    with pytest.raises(ValueError, match="temperatures"):
        trim(read, curves, TEMPS, slopes, test_temps=(27.0, 27.0))


@pytest.mark.parametrize("bad", [None, "0.18", float("nan"), True])
def test_a_garbled_reading_fails(bad):
    curves, slopes = model_slopes()
    with pytest.raises(ValueError, match="reading"):
        trim(lambda code, temp: bad, curves, TEMPS, slopes)


def test_a_missing_code_fails():
    curves, slopes = model_slopes()
    readings = {}
    with pytest.raises(KeyError):
        trim(lambda code, temp: readings[temp][code], curves, TEMPS, slopes)


def test_a_short_or_broken_model_fails():
    curves, slopes = model_slopes()
    with pytest.raises(ValueError, match="codes"):
        trim(part(0.0)[0], curves[:200], TEMPS, slopes)
    broken = curves.copy()
    broken[7, 3] = float("inf")
    with pytest.raises(ValueError, match="finite"):
        trim(part(0.0)[0], broken, TEMPS, slopes)
    with pytest.raises(ValueError, match="accuracy"):
        trim(part(0.0)[0], curves, TEMPS, slopes, accuracy=0.0)
