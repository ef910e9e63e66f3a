# ==============================================================================
# test_production.py  tests of the production trim procedure
# ==============================================================================

import numpy as np
import pytest

from model.production import ACCURACY, SLOPE_SPAN, TEST_TEMPS, box_tcs, candidates, model_slopes, reader_with_error, trim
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


def test_part_outside_the_span_reads_every_code():
    read, count = part(1.5 * SLOPE_SPAN)
    curves, _ = model_curves()
    choice = trim(read, curves, TEMPS)
    assert not choice["covered"] and choice["fallback"]
    assert count["reads"] == 2 * 256 and len(choice["read"]) == 256
    measured = {code: choice["readings"][65.0][code] - choice["readings"][5.0][code] for code in range(256)}
    assert choice["code"] == min(measured, key=lambda code: (abs(measured[code]), code))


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
    curves = np.tile(0.18 + 1e-5 * (temps - 35.0), (CODES, 1))
    flat, steep = (40, 41) if order == (0, 1) else (41, 40)
    curves[flat] = 0.18 + 1e-8 * (temps - 35.0)
    curves[steep] = 0.18 + 2e-7 * (temps - 35.0)
    choice = trim(lambda code, temp: float(curves[code, TEMPS.index(temp)]), curves, TEMPS,
                  codes=[order[0] + 40, order[1] + 40])
    assert choice["code"] == flat


# ------------------------------------------------------------------------------
# Refusals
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
    values = np.array([first(0, 5.0) for _ in range(2000)])
    assert values[0] == second(0, 5.0)
    assert np.std(values) == pytest.approx(ACCURACY, rel=0.1)
    assert np.mean(values) == pytest.approx(0.18, abs=5 * ACCURACY / np.sqrt(2000))


def test_noisy_readings_keep_the_choice_near_the_best():
    # the fitted slope, not each code's noisy one, turns the curves
    curves, _ = model_curves()
    best = box_tcs(curves, TEMPS)[best_code(0.0)]
    tcs = []
    for seed in range(20):
        read = reader_with_error(part(0.0)[0], ACCURACY, [7, seed])
        tcs.append(box_tcs(curves, TEMPS)[trim(read, curves, TEMPS)["code"]])
    assert max(tcs) < best + 2.0
