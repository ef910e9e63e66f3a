# ==============================================================================
# test_trim.py  tests of the production trim choice and box TC
# ==============================================================================

import io
import math

import pytest

from benches.trim import TrimSession, check_operating_points, readout_load, write_deck
from model.spice import Session

from model.nominal import nominal_include
from model.trim import CODES, box_tc_ppm, join_code, pick_code, pin_levels, split_code


# ------------------------------------------------------------------------------
# Code mapping
# ------------------------------------------------------------------------------

def test_code_round_trip_and_pins():
    assert split_code(0x5A) == (5, 10)
    assert join_code(5, 10) == 0x5A
    levels = pin_levels(join_code(0b1000, 0b0001))
    assert levels["tmod3"] == 1 and levels["tmod0"] == 0
    assert levels["bmod0"] == 1 and levels["bmod3"] == 0


@pytest.mark.parametrize("code", [-1, 256, 3.0, True, "7"])
def test_bad_code_fails(code):
    with pytest.raises(ValueError):
        split_code(code)


# ------------------------------------------------------------------------------
# Production choice
# ------------------------------------------------------------------------------

def linear_part(slope_per_code, zero_code):
    """Readings whose temperature slope crosses zero at zero_code."""
    first = {code: 0.150 for code in range(CODES)}
    second = {code: 0.150 + slope_per_code * (code - zero_code) for code in range(CODES)}
    return first, second


@pytest.mark.parametrize("zero_code", [37, 200])
def test_pick_finds_flat_code(zero_code):
    first, second = linear_part(1e-5, zero_code)
    assert pick_code(first, second, 5, 65) == zero_code


def test_pick_reads_sign_not_size():
    # code 3 rises by 1 mV and code 9 falls by 0.4 mV: the smaller move wins either way
    first = {code: 0.2 for code in range(CODES)}
    second = {code: 0.21 for code in range(CODES)}
    second[3], second[9] = 0.201, 0.1996
    assert pick_code(first, second, 5, 65) == 9
    second[3], second[9] = 0.1996, 0.201
    assert pick_code(first, second, 5, 65) == 3


def test_pick_ties_go_to_lower_code():
    first = {code: 0.1 for code in range(CODES)}
    second = dict(first)
    assert pick_code(first, second, 5, 65) == 0


def test_pick_equal_temperatures_fail():
    first, second = linear_part(1e-5, 10)
    with pytest.raises(ValueError, match="both test temperatures"):
        pick_code(first, second, 27, 27)


def test_pick_missing_code_fails():
    first, second = linear_part(1e-5, 10)
    del second[123]
    with pytest.raises(ValueError, match="lack"):
        pick_code(first, second, 5, 65)


@pytest.mark.parametrize("bad", ["0.15", float("nan"), None, float("inf")])
def test_pick_garbled_reading_fails(bad):
    first, second = linear_part(1e-5, 10)
    first[77] = bad
    with pytest.raises(ValueError):
        pick_code(first, second, 5, 65)


# ------------------------------------------------------------------------------
# Box TC
# ------------------------------------------------------------------------------

def test_box_tc_of_a_line():
    # 100 ppm/C about 0.15 V at 27 C, over 0 to 70 C
    temps = list(range(0, 75, 5))
    volts = [0.15 * (1 + 100e-6 * (temp - 27)) for temp in temps]
    assert box_tc_ppm(temps, volts) == pytest.approx(100, rel=1e-9)


def test_box_tc_of_a_bow_is_its_height():
    temps = list(range(0, 75, 5))
    volts = [0.15 - 2e-6 * (temp - 35) ** 2 for temp in temps]
    height = 2e-6 * 35 ** 2
    nominal = 0.15 - 2e-6 * (100 + 0.4 * (25 - 100))  # linear between 25 and 30 C
    assert box_tc_ppm(temps, volts) == pytest.approx(height / nominal / 70 * 1e6, rel=1e-9)


def test_box_tc_ignores_order_and_interpolates_nominal():
    temps = [70, 0, 20, 30]
    volts = [0.1007, 0.1, 0.1002, 0.1003]
    expected = 0.0007 / (0.10027 * 70) * 1e6
    assert box_tc_ppm(temps, volts) == pytest.approx(expected, rel=1e-9)
    assert box_tc_ppm(temps[::-1], volts[::-1]) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("temps, volts", [
    ([0, 70], [0.1]),
    ([27], [0.1]),
    ([0, 0, 70], [0.1, 0.1, 0.1]),
    ([30, 70], [0.1, 0.1]),
    ([0, 70], [0.1, float("nan")]),
    ([0, 70], [0.1, "0.1"]),
])
def test_box_tc_bad_input_fails(temps, volts):
    with pytest.raises(ValueError):
        box_tc_ppm(temps, volts)


# ------------------------------------------------------------------------------
# Nominal code include
# ------------------------------------------------------------------------------

def test_nominal_include_from_trim_run():
    text = "trim typ vdd=1.2: code=137, tcode=8, bcode=9, tc_ppm_per_c=20.1\nrow tc_trimmed, met\n"
    assert ".param nominal=137  $ tcode 8, bcode 9\n" in nominal_include(text)


@pytest.mark.parametrize("text", ["no figures here", "code=12, code=13", "code = 300\n", "code = x\n"])
def test_nominal_include_garbled_fails(text):
    with pytest.raises(ValueError):
        nominal_include(text)


# ------------------------------------------------------------------------------
# Trim bench deck and session
# ------------------------------------------------------------------------------

def test_deck_drives_every_pin_and_adc_en_through_10k(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    text = write_deck(tmp_path / "trim.sp", "header.spice", netlist).read_text()
    assert "vadc_en  adc_en_drive  0  dc 0" in text and "radc_en  adc_en_drive  adc_en  10k" in text
    assert "iload  vadc  0  dc 0" in text and text.count("10k") == 9
    with pytest.raises(OSError, match="netlist"):
        write_deck(tmp_path / "none.sp", "header.spice", tmp_path / "missing.spice")


def test_readout_load_from_the_environment(monkeypatch):
    monkeypatch.delenv("TRIM_TESTER_LOAD", raising=False)
    assert readout_load() == 100e-12
    monkeypatch.setenv("TRIM_TESTER_LOAD", "1e-9")
    assert readout_load() == 1e-9
    monkeypatch.setenv("TRIM_TESTER_LOAD", "-2e-9")
    assert readout_load() == -2e-9
    for bad in ("-1e-6", "2e-6", "nan", "many"):
        monkeypatch.setenv("TRIM_TESTER_LOAD", bad)
        with pytest.raises(ValueError):
            readout_load()


class ScriptedSession(TrimSession):
    """A session whose operating points fall back, or meet a singular matrix, as
    scripted, one entry for each run."""

    def __init__(self, falls, tmp_path, singulars=()):
        self.fallbacks, self.retried, self.unresolved, self.singular = 0, 0, 0, 0
        self.falls, self.singulars, self.sent = list(falls), list(singulars), []
        self.log = tmp_path / "ngspice.log"

    def run(self, commands):
        self.sent.append(list(commands))
        self.fallbacks += self.falls.pop(0)
        self.singular += self.singulars.pop(0) if self.singulars else 0
        return [0.18]


def test_a_point_that_falls_back_is_solved_again_with_raised_limits(tmp_path):
    commands = ["alter vtmod0 dc=1.2", "op", "print v(vadc)"]
    clean = ScriptedSession([0], tmp_path)
    clean.solve(commands)
    assert clean.sent == [commands] and clean.retried == 0
    check_operating_points(clean)

    once = ScriptedSession([1, 0], tmp_path)
    once.solve(commands)
    assert once.sent[1] == ["option itl1=500 itl2=500", "op", "print v(vadc)", "option itl1=100 itl2=50"]
    assert (once.retried, once.unresolved) == (1, 0)
    check_operating_points(once)

    twice = ScriptedSession([1, 1, 0, 1, 1], tmp_path)
    for _ in range(3):
        twice.solve(commands)
    assert (twice.retried, twice.unresolved) == (2, 2)
    with pytest.raises(RuntimeError, match="2 operating points"):
        check_operating_points(twice)


def test_a_point_that_met_a_singular_matrix_is_solved_again(tmp_path):
    commands = ["alter vbmod0 dc=1.2", "op", "print v(vadc)"]
    session = ScriptedSession([0, 0], tmp_path, singulars=[1, 0])
    session.solve(commands)
    assert session.sent[1][1:3] == ["op", "print v(vadc)"]
    assert (session.retried, session.unresolved) == (1, 0)
    # a second warning on the retry is taken, since ngspice then converged
    again = ScriptedSession([0, 0], tmp_path, singulars=[1, 1])
    again.solve(commands)
    assert (again.retried, again.unresolved) == (1, 0)
    check_operating_points(again)


class PipedProcess:
    """stdin and stdout of an ngspice session, the output scripted."""

    def __init__(self, output):
        self.stdin = io.StringIO()
        self.stdout = io.StringIO(output)

    def wait(self):
        return 1


def piped_session(output):
    session = Session.__new__(Session)
    session.process, session.log = PipedProcess(output), io.StringIO()
    session.marker, session.fallbacks, session.singular = 0, 0, 0
    return session


def test_session_counts_a_singular_matrix_and_fails_on_an_error():
    session = piped_session("Warning: singular matrix:  check node xdut.xtrim.tsrc0\n"
                            "Note: Dynamic gmin stepping completed\nv(vadc) = 1.7e-01\n@@done1\n")
    assert session.run(["op", "print v(vadc)"]) == [0.17]
    assert session.singular == 1
    failed = piped_session("Warning: singular matrix:  check node x\n"
                           "Error: The operating point could not be simulated successfully.\n@@done1\n")
    with pytest.raises(RuntimeError, match="operating point"):
        failed.run(["op"])
    ended = piped_session("v(vadc) = 1.7e-01\n")
    with pytest.raises(RuntimeError, match="ended early"):
        ended.run(["op"])
