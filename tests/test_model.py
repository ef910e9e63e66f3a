# ==============================================================================
# test_model.py  tests of the model, its fits and its netlist reading
# ==============================================================================

import math
import pathlib
import re

import numpy as np
import pytest

from model.blocks import BLOCK_TEMPS, SUPPLIES, mismatch_header
from model.devices import constant_current_threshold, exponential_fit, thermal_voltage
from model.mismatch import unit_masks, unit_spreads
from model.netlist import core_units, devices
from model.vref import I_REF, Model, unit_counts

CASES = pathlib.Path(__file__).with_name("cases") / "model"
SQUARES_TOP, SQUARES_BOTTOM = 44.0, 12.5


# ------------------------------------------------------------------------------
# Device fits
# ------------------------------------------------------------------------------

def exponential(voltage, threshold, slope_factor, temp, squares=1.0, sign=1.0):
    return I_REF * squares * np.exp(sign * (voltage - threshold) / (slope_factor * thermal_voltage(temp)))


def test_constant_current_threshold_of_an_exponential():
    voltage = np.linspace(0.0, 0.8, 401)
    current = exponential(voltage, 0.43, 1.47, 27.0, squares=12.5)
    threshold, slope_factor = constant_current_threshold(voltage, current, 12.5, 27.0)
    assert threshold == pytest.approx(0.43, abs=1e-4)
    assert slope_factor == pytest.approx(1.47, rel=1e-3)


def test_exponential_fit_rising_and_falling():
    voltage = np.linspace(0.1, 0.3, 101)
    rising = exponential(voltage, 0.45, 1.5, 70.0, squares=SQUARES_BOTTOM)
    origin, slope_factor, residual = exponential_fit(voltage, rising, SQUARES_BOTTOM, 70.0, (0.15, 0.25))
    assert (origin, slope_factor) == (pytest.approx(0.45, abs=1e-6), pytest.approx(1.5, rel=1e-6))
    assert residual < 1e-9
    falling = exponential(voltage, -0.02, 1.07, 0.0, squares=SQUARES_TOP, sign=-1.0)
    origin, slope_factor, _ = exponential_fit(voltage, falling, SQUARES_TOP, 0.0, (0.15, 0.25))
    assert (origin, slope_factor) == (pytest.approx(-0.02, abs=1e-6), pytest.approx(-1.07, rel=1e-6))


@pytest.mark.parametrize("voltage, current, window", [
    ([0.1, 0.2, 0.3, 0.4], [1e-12, 2e-12, float("nan"), 8e-12], (0.0, 1.0)),
    ([0.1, 0.3, 0.2, 0.4], [1e-12, 2e-12, 4e-12, 8e-12], (0.0, 1.0)),
    ([0.1, 0.2, 0.3, 0.4], [1e-12, 2e-12, 4e-12], (0.0, 1.0)),
    ([0.1, 0.2, 0.3, 0.4], [1e-12, 2e-12, 4e-12, 8e-12], (0.25, 1.0)),
    ([0.1, 0.2, 0.3, 0.4], [1e-12, 0.0, 4e-12, 8e-12], (0.0, 1.0)),
])
def test_exponential_fit_refuses_bad_input(voltage, current, window):
    with pytest.raises(ValueError):
        exponential_fit(voltage, current, 1.0, 27.0, window)


def test_threshold_not_crossed_fails():
    voltage = np.linspace(0.0, 0.2, 51)
    with pytest.raises(ValueError):
        constant_current_threshold(voltage, exponential(voltage, 0.45, 1.5, 27.0), 1.0, 27.0)


# ------------------------------------------------------------------------------
# Netlist reading
# ------------------------------------------------------------------------------

def test_core_units_take_the_majority_of_each_kind():
    units = core_units(CASES / "core_odd_unit.spice")
    assert units["top"][1] == "w=22u l=0.5u ng=1"
    assert units["top"][2] == 12
    assert units["bottom"][1].endswith("w=5u l=0.4u pre_layout=0")
    assert units["bottom"][3] == pytest.approx(12.5)
    assert units["cascode"][3] == pytest.approx(44.0)


def test_core_units_of_a_renumbered_netlist():
    # extracted order: drain and source swapped, X names, no ng
    units = core_units(CASES / "core_extracted.spice")
    assert units["top"][2] == 3 and units["bottom"][2] == 3 and units["cascode"][2] == 3


def test_core_units_fail_without_a_kind(tmp_path):
    path = tmp_path / "core.spice"
    path.write_text(".subckt vref_core vdd vcore vss\n"
                    "xt1 cas vss vcore vss sg13_lv_nmos w=22u l=0.5u\n"
                    "xc1 vdd vss cas vss sg13_lv_nmos w=132u l=3u\n.ends\n")
    with pytest.raises(ValueError, match="bottom"):
        core_units(path)
    with pytest.raises(ValueError):
        devices(tmp_path / "missing.spice")


def test_mismatch_header_swaps_both_mos_sections(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".lib /kit/cornerMOSlv.lib mos_ss\n.lib /kit/cornerMOShv.lib mos_ss\n"
                      ".lib /kit/cornerCAP.lib cap_wcs\n.temp 0\n")
    text = mismatch_header(header)
    assert "cornerMOSlv.lib mos_ss_mismatch" in text and "cornerMOShv.lib mos_ss_mismatch" in text
    assert "cap_wcs\n" in text
    header.write_text(".lib /kit/cornerMOSlv.lib mos_ss\n.temp 0\n")
    with pytest.raises(RuntimeError):
        mismatch_header(header)


# ------------------------------------------------------------------------------
# Model on ideal exponential units
# ------------------------------------------------------------------------------
# With V_T linear in T and constant slope factors the 2T relation is exact:
#   V_R = n_b m_t/(n_b + m_t) (V_Tb/n_b - V_Tt/m_t + phi_T ln(N_t S_t / N_b S_b))
# and dV_R/dT = 0 where ln(N_t S_t / N_b S_b) = -(q/k) d/dT (V_Tb/n_b - V_Tt/m_t).

TOP_SLOPE, BOTTOM_SLOPE = 1.07, 1.5
ZERO_TC = (4, 0)            # tcode and bcode whose ratio has zero TC


def ideal_thresholds(temp):
    bottom = 0.45 - 1.6e-3 * (temp - 27.0)
    ratio = (12 + ZERO_TC[0]) * SQUARES_TOP / ((12 + ZERO_TC[1]) * SQUARES_BOTTOM)
    # d/dT (V_Tb/n_b - V_Tt/m_t) = -(k/q) ln ratio fixes the top's drift
    drift = (-1.6e-3 / BOTTOM_SLOPE + 8.617333e-5 * math.log(ratio)) * TOP_SLOPE
    top = 0.02 + drift * (temp - 27.0)
    return top, bottom


def ideal_tables(gate=0.0, off=0.0, offset=0.0):
    voltage = np.arange(0.08, 0.3001, 0.002)
    units, array = {}, {}
    for temp in BLOCK_TEMPS:
        top, bottom = ideal_thresholds(temp)
        channel = exponential(voltage, -top, TOP_SLOPE, temp, SQUARES_TOP, sign=-1.0)
        table = {"v": voltage, "bottom": exponential(voltage, bottom, BOTTOM_SLOPE, temp, SQUARES_BOTTOM),
                 "gate": np.full_like(voltage, 2 * gate), "cas": np.full_like(voltage, 0.09)}
        for index in range(len(SUPPLIES)):
            table[f"top_{index}"] = channel - gate
        units[temp] = table
        array[temp] = {"v": voltage, "off": np.full_like(voltage, off), "input": np.zeros_like(voltage),
                       **{f"offset_{index}": np.full_like(voltage, offset) for index in range(len(SUPPLIES))},
                       **{f"ib_{index}": np.full_like(voltage, 5e-10) for index in range(len(SUPPLIES))}}
    return units, array


def closed_form(temp, tcode, bcode):
    top, bottom = ideal_thresholds(temp)
    ratio = (12 + tcode) * SQUARES_TOP / ((12 + bcode) * SQUARES_BOTTOM)
    weight = BOTTOM_SLOPE * TOP_SLOPE / (BOTTOM_SLOPE + TOP_SLOPE)
    return weight * (bottom / BOTTOM_SLOPE - top / TOP_SLOPE + thermal_voltage(temp) * math.log(ratio))


@pytest.fixture(scope="module")
def ideal():
    return Model.from_blocks(*ideal_tables(), SQUARES_TOP, SQUARES_BOTTOM)


@pytest.mark.parametrize("temp, tcode, bcode", [(0.0, 0, 0), (27.0, 15, 0), (65.0, 0, 15), (70.0, 7, 9)])
def test_ideal_units_give_the_closed_form(ideal, temp, tcode, bcode):
    assert ideal.core(temp, 1.2, 16 * tcode + bcode) == pytest.approx(closed_form(temp, tcode, bcode), abs=2e-6)


def test_ideal_units_zero_tc_at_the_predicted_ratio(ideal):
    flat = [16 * 4 + 0, 16 * 8 + 3, 16 * 12 + 6]
    for code in flat:
        assert ideal.box_tc(code) < 0.5
    tcs = [ideal.box_tc(code) for code in range(256)]
    assert int(np.argmin(tcs)) in flat


def test_more_top_units_raise_the_slope(ideal):
    # a swapped sign would make the top-heavy code fall with temperature
    curves = ideal.curves([16 * 15, 15], temps=(0.0, 70.0))
    assert curves[0, 1] > curves[0, 0]
    assert curves[1, 1] < curves[1, 0]


def test_gate_share_and_off_leakage_lower_the_core():
    base = Model.from_blocks(*ideal_tables(), SQUARES_TOP, SQUARES_BOTTOM)
    loaded = Model.from_blocks(*ideal_tables(gate=1e-13, off=8e-14), SQUARES_TOP, SQUARES_BOTTOM)
    shift = loaded.core(27.0, 1.2, 0) - base.core(27.0, 1.2, 0)
    # small-signal: the extra sink N_t I_gs + I_off over the node conductance
    voltage = base.core(27.0, 1.2, 0)
    top_current = 12 * exponential(voltage, -ideal_thresholds(27.0)[0], TOP_SLOPE, 27.0, SQUARES_TOP, sign=-1.0)
    conductance = top_current / thermal_voltage(27.0) * (1 / TOP_SLOPE + 1 / BOTTOM_SLOPE)
    assert shift == pytest.approx(-(12 * 1e-13 + 8e-14) / conductance, rel=0.02)


def test_follower_offset_adds_to_vout():
    model = Model.from_blocks(*ideal_tables(offset=1.5e-3), SQUARES_TOP, SQUARES_BOTTOM)
    assert model.vout(40.0, 1.2, 77) - model.core(40.0, 1.2, 77) == pytest.approx(1.5e-3, abs=1e-9)


def test_unit_counts_of_codes():
    assert unit_counts(0) == (12, 12, 8)
    assert unit_counts(16) == (13, 12, 7)
    assert unit_counts(1) == (12, 13, 7)
    assert unit_counts(255) == (27, 27, 0)


@pytest.mark.parametrize("damage", ["nan", "missing", "temps"])
def test_garbled_block_data_fails(damage):
    units, array = ideal_tables()
    if damage == "nan":
        units[30.0]["bottom"][40] = float("nan")
    elif damage == "missing":
        del array[50.0]["off"]
    else:
        del array[70.0]
    with pytest.raises((ValueError, KeyError)):
        Model.from_blocks(units, array, SQUARES_TOP, SQUARES_BOTTOM)


def test_currents_that_never_cross_fail():
    units, array = ideal_tables()
    units[10.0]["bottom"] = units[10.0]["bottom"] * 1e-6
    with pytest.raises(ValueError, match="cross"):
        Model.from_blocks(units, array, SQUARES_TOP, SQUARES_BOTTOM)


# ------------------------------------------------------------------------------
# Mismatch pieces
# ------------------------------------------------------------------------------

def test_unit_masks_count_the_on_units():
    masks, count = unit_masks()
    assert count == 27
    assert masks["top"][0].sum() == 12 and masks["bottom"][0].sum() == 12
    assert masks["top"][16 * 8].sum() == 20 and masks["bottom"][16 * 8].sum() == 12
    assert masks["top"][3].sum() == 12 and masks["bottom"][3].sum() == 15
    assert masks["top"][255].sum() == 27 and masks["bottom"][255].sum() == 27


def test_unit_spreads_split_factor_and_threshold():
    generator = np.random.default_rng(3)
    factor = generator.normal(0.0, 0.05, 400)
    threshold = generator.normal(0.0, 1e-3, 400)
    samples = {temp: {side: np.exp(factor + threshold / thermal_voltage(temp)) * 1e-11
                      for side in ("t", "b")} for temp in (0.0, 70.0)}
    spreads = unit_spreads(samples)
    assert math.sqrt(spreads["top"][0, 0]) == pytest.approx(0.05, rel=0.1)
    assert math.sqrt(spreads["top"][1, 1]) == pytest.approx(1e-3, rel=0.1)
    samples = {temp: {side: np.exp(factor) * 1e-11 for side in ("t", "b")} for temp in (0.0, 70.0)}
    spreads = unit_spreads(samples)
    assert math.sqrt(spreads["bottom"][1, 1]) < 1e-9


def test_bottom_unit_current_at_the_balance(ideal):
    voltage = closed_form(27.0, 3, 2)
    _, bottom = ideal_thresholds(27.0)
    expected = exponential(voltage, bottom, BOTTOM_SLOPE, 27.0, SQUARES_BOTTOM)
    assert ideal.bottom_unit_current(27.0, 1.2, 16 * 3 + 2) == pytest.approx(expected, rel=1e-4)


# ------------------------------------------------------------------------------
# Parameter file
# ------------------------------------------------------------------------------

@pytest.fixture()
def saved(tmp_path):
    model = Model.from_blocks(*ideal_tables(gate=1e-13, off=8e-14, offset=1.5e-3), SQUARES_TOP, SQUARES_BOTTOM)
    model.lowest_ib = 4.9e-10
    path = tmp_path / "typ_model.toml"
    model.save(path, "# generated for the test", corner="typ", seed=0)
    return model, path


def test_loaded_model_gives_the_same_curves(saved):
    model, path = saved
    loaded = Model.from_file(path)
    for supply in (1.08, 1.2, 1.32):
        assert np.array_equal(loaded.curves(supply=supply), model.curves(supply=supply))
    assert loaded.record == {"corner": "typ", "seed": 0}
    assert loaded.lowest_ib == 4.9e-10


def test_loaded_model_follows_the_file(saved):
    # a bottom slope factor doubled at one block temperature must reach the curves
    model, path = saved
    text = path.read_text()
    start = text.index('[points."30.0"]')
    found = re.search(r"(?m)^n_bottom\s*=\s*(\S+)$", text[start:])
    changed = text[start:].replace(found[0], f"n_bottom = {2 * float(found[1])!r}", 1)
    path.write_text(text[:start] + changed)
    assert np.max(np.abs(Model.from_file(path).curves() - model.curves())) > 1e-3


def test_missing_model_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="no model file"):
        Model.from_file(tmp_path / "typ_model.toml")


def field(name, replacement):
    return lambda text: re.sub(rf"(?m)^{name}\s*=.*$", replacement, text, count=1)


@pytest.mark.parametrize("damage, message", [
    (lambda text: text.replace("[points.", "[points", 1), "readable"),
    (field("squares_top", "squares_upper = 44.0"), "squares_top"),
    (field("squares_bottom", 'squares_bottom = "12.5"'), "squares_bottom"),
    (field("squares_bottom", "squares_bottom = -12.5"), "positive"),
    (field("n_bottom", "n_bottom = nan"), "n_bottom"),
    (field("vt_top", "vt_upper = 0.04"), "differ in name"),
    (lambda text: text.replace('[points."70.0"]', '[points."hot"]'), "temperature"),
    (lambda text: text[:text.index('[points."30.0"]')], "temperatures"),
    (lambda text: text[:text.index("[points.")], "points"),
])
def test_garbled_model_file_fails(saved, damage, message):
    _, path = saved
    text = path.read_text()
    path.write_text(damage(text))
    assert path.read_text() != text
    with pytest.raises(ValueError, match=message):
        Model.from_file(path)


# ------------------------------------------------------------------------------
# Follower runs with the bias held
# ------------------------------------------------------------------------------

def scripted_follower(monkeypatch, hold_shares, ib=1e-10):
    """run_deck replaced by one that writes a follower table whose holding
    current is hold_shares[temp] of I_B at the middle of the sweep, and checks
    that the deck solves the loop before it holds ibn."""
    import model.blocks as blocks
    decks = []

    def run_deck(folder, name, text, stepping=False):
        decks.append(text)
        start, stop, step = blocks.SWEEP
        sweep = np.arange(start, stop + step / 2, step)
        index = int(name[-1])
        for temp, share in hold_shares.items():
            hold = np.where(np.isclose(sweep, blocks.SWEEP_MIDDLE), share * ib, 0.0)
            rows = [f"{v:.6e} {1e-3:.6e} {ib:.6e} {h:.6e}" + (" 0" if "input" in text else "") for v, h in zip(sweep, hold)]
            header = f"v-sweep offset_{index} ib_{index} hold_{index}" + (" input" if "input" in text else "")
            (pathlib.Path(folder) / f"{name}_{temp:g}.dat").write_text(header + "\n" + "\n".join(rows) + "\n")
        return ""

    monkeypatch.setattr(blocks, "run_deck", run_deck)
    return blocks, decks


def test_held_bias_within_its_share_passes_and_the_deck_solves_before_holding(monkeypatch, tmp_path):
    blocks, decks = scripted_follower(monkeypatch, {0.0: 0.009, 70.0: -0.004})
    tables = blocks.follower_runs(tmp_path, "header.spice", "cells.spice", 1, 1.2, temps=(0.0, 70.0))
    assert sorted(tables) == [0.0, 70.0] and "input" in tables[0.0]
    control = decks[0].split(".control", 1)[1].splitlines()
    # open, solve, hold at the solved voltage, close, then sweep, at each temperature
    steps = [line for line in control if line == "op" or line.startswith(("alter rhold", "alter vhold", "dc vs"))]
    assert steps[:5] == [f"alter rhold resistance={blocks.HOLD_OPEN:g}", "op", "alter vhold dc = $&held",
                         f"alter rhold resistance={blocks.HOLD_CLOSED:g}", "dc vs 0.08 0.3 0.002"]


def test_held_bias_over_its_share_fails_in_either_sign_and_order(monkeypatch, tmp_path):
    for shares in ({0.0: 0.002, 70.0: 0.02}, {0.0: -0.02, 70.0: 0.002}):
        blocks, _ = scripted_follower(monkeypatch, shares)
        with pytest.raises(RuntimeError, match="not the self-biased one"):
            blocks.follower_runs(tmp_path, "header.spice", "cells.spice", 0, 1.08, temps=tuple(shares))


def test_follower_table_missing_a_temperature_fails(monkeypatch, tmp_path):
    blocks, _ = scripted_follower(monkeypatch, {0.0: 0.0})
    with pytest.raises(RuntimeError, match="no output"):
        blocks.follower_runs(tmp_path, "header.spice", "cells.spice", 2, 1.32, temps=(0.0, 70.0))
