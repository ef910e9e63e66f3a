# ==============================================================================
# test_measure.py  tests of settling, readers and the bias guard
# ==============================================================================

import math

import pytest

from model.measure import printed_values, read_columns, settle_time
from model.post import bias_start_ms, check_bias, check_reference, drift, parse_ramps, startup_settle_ms, step_figures, step_response

CASES = __import__("pathlib").Path(__file__).with_name("cases")


# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------

def exponential(tau, final, stop, steps=4000):
    times = [stop * index / steps for index in range(steps + 1)]
    return times, [final * (1 - math.exp(-time / tau)) for time in times]


def test_settle_of_an_exponential():
    # 1 % of an exponential takes ln(100) time constants
    times, volts = exponential(2e-3, 0.15, 40e-3)
    assert settle_time(times, volts, 0.15) == pytest.approx(math.log(100) * 2e-3, rel=2e-3)


def test_settle_of_a_falling_edge():
    times, volts = exponential(1e-3, 0.15, 20e-3)
    volts = [0.3 - volt for volt in volts]
    assert settle_time(times, volts, 0.15) == pytest.approx(math.log(100) * 1e-3, rel=2e-3)


def test_settle_counts_from_start():
    times, volts = exponential(1e-3, 0.15, 20e-3)
    assert settle_time(times, volts, 0.15, start=1e-3) == pytest.approx(math.log(100) * 1e-3 - 1e-3, rel=3e-3)


def test_settle_waits_for_last_excursion():
    times = [0, 1, 2, 3, 4, 5]
    volts = [0, 1.0, 1.0, 1.5, 1.0, 1.0]
    assert settle_time(times, volts, 1.0) == pytest.approx(3.0 + 0.49 / 0.5, rel=1e-6)


def test_stuck_output_never_settles():
    # an output resting at a wrong level looks flat, but the settled value comes from elsewhere
    times = [0, 1e-3, 2e-3, 3e-3]
    volts = [0.0, 0.02, 0.02, 0.02]
    with pytest.raises(ValueError, match="record ends"):
        settle_time(times, volts, 0.15)


@pytest.mark.parametrize("times, volts, final", [
    ([0, 1], [0.1], 0.1),
    ([0], [0.1], 0.1),
    ([0, 2, 1], [0.1, 0.1, 0.1], 0.1),
    ([0, 1], [0.1, float("nan")], 0.1),
    ([0, 1], [0.1, 0.1], 0.0),
])
def test_settle_bad_input_fails(times, volts, final):
    with pytest.raises(ValueError):
        settle_time(times, volts, final)


# ------------------------------------------------------------------------------
# Readers
# ------------------------------------------------------------------------------

def test_printed_values_finds_each_line():
    text = "ib_na = 0.52\nother = 3\n  IB_NA =  4.1e-1 \nib_na_x = 9\n"
    assert printed_values(text, "ib_na") == [0.52, 0.41]


def test_printed_values_garbled_fails():
    with pytest.raises(ValueError):
        printed_values("ib_na = 0.5.2\n", "ib_na")


def test_read_columns_garbled_fails(tmp_path):
    path = tmp_path / "wave.dat"
    path.write_text("time v(a)\n0 1\n1\n")
    with pytest.raises(ValueError):
        read_columns(path)
    with pytest.raises(OSError):
        read_columns(tmp_path / "missing.dat")


# ------------------------------------------------------------------------------
# Bias guard and start-up post-processing
# ------------------------------------------------------------------------------

def test_bias_guard(tmp_path):
    table = tmp_path / "expected.toml"
    table.write_text("[ib_na]\ntyp = 0.5\nfast_hot = 2.0\n")
    assert check_bias([0.45, 0.6], "typ", table) == pytest.approx(0.9)
    # the same current that passes at typ is dead at fast_hot
    assert check_bias([0.21], "fast_hot", table) == pytest.approx(0.105)
    with pytest.raises(ValueError, match="not started"):
        check_bias([0.19], "fast_hot", table)
    with pytest.raises(ValueError, match="not started"):
        check_bias([0.5, 0.001], "typ", table)
    with pytest.raises(ValueError, match="no ib_na"):
        check_bias([], "typ", table)

    # a false state far above the expected current, in either order
    assert check_bias([4.9], "typ", table) == pytest.approx(9.8)
    with pytest.raises(ValueError, match="false state"):
        check_bias([5.1], "typ", table)
    with pytest.raises(ValueError, match="false state"):
        check_bias([0.5, 37.0], "typ", table)
    with pytest.raises(ValueError, match="false state"):
        check_bias([37.0, 0.5], "typ", table)
    # the same current that is false at typ passes at fast_hot
    assert check_bias([5.1], "fast_hot", table) == pytest.approx(2.55)
    with pytest.raises(ValueError, match="nokit_corner"):
        check_bias([0.5], "nokit_corner", table)


def test_startup_case(tmp_path):
    # a 2 ms exponential settles in 9.21 ms; a stuck copy never does
    for name in ("run.log", "startup_good.dat", "startup_stuck.dat"):
        (tmp_path / name).write_text((CASES / "startup" / name).read_text())
    assert startup_settle_ms(tmp_path, ["good"]) == pytest.approx(math.log(100) * 2, rel=5e-3)
    with pytest.raises(ValueError):
        startup_settle_ms(tmp_path, ["good", "stuck"])
    with pytest.raises(ValueError, match="once"):
        startup_settle_ms(tmp_path, ["absent"])


def test_bias_start_case(tmp_path):
    # 10 % of a 0.4 ms exponential takes ln(10) time constants; the slow copy starts 3 ms late
    (tmp_path / "run.log").write_text("ib_fast_na = 0.5\nib_slow_na = 0.5\n")
    for name, delay in (("fast", 0.0), ("slow", 3e-3)):
        times = [index * 1e-5 for index in range(1001)]
        current = [0.0 if time < delay else 0.5e-9 * (1 - math.exp(-(time - delay) / 4e-4)) for time in times]
        rows = "".join(f"{time:.6e} {value:.9e}\n" for time, value in zip(times, current))
        (tmp_path / f"bias_{name}.dat").write_text(f"time ib_{name}\n" + rows)
    assert bias_start_ms(tmp_path, {"fast": 0.0}) == pytest.approx(math.log(10) * 0.4, rel=2e-3)
    assert bias_start_ms(tmp_path, {"fast": 0.0, "slow": 0.0}) == pytest.approx(3 + math.log(10) * 0.4, rel=2e-3)
    assert bias_start_ms(tmp_path, {"slow": 0.0, "fast": 0.0}) == pytest.approx(3 + math.log(10) * 0.4, rel=2e-3)
    # counted from the end of each ramp
    assert bias_start_ms(tmp_path, {"fast": 0.5e-3, "slow": 1e-3}) == pytest.approx(2 + math.log(10) * 0.4, rel=3e-3)


def test_bias_start_still_moving_at_the_end_fails(tmp_path):
    # with 2 ms the record ends 0.7% short of 0.5 nA, inside the 10% band, but
    # 5 ms earlier it was 8% short, more than a tenth of the band
    (tmp_path / "run.log").write_text("ib_late_na = 0.5\n")
    times = [index * 1e-5 for index in range(1001)]
    rows = "".join(f"{time:.6e} {0.5e-9 * (1 - math.exp(-time / 2e-3)):.9e}\n" for time in times)
    (tmp_path / "bias_late.dat").write_text("time ib_late\n" + rows)
    with pytest.raises(ValueError, match="still moving"):
        bias_start_ms(tmp_path, {"late": 0.0})
    # judged over its last 0.5 ms only, where it stays within 0.9%, it passes
    assert bias_start_ms(tmp_path, {"late": 0.0}, tail=0.5e-3) == pytest.approx(math.log(10) * 2, rel=3e-3)


def test_bias_start_stuck_fails(tmp_path):
    # a bias that rests at 1 pA while the operating point holds 0.5 nA never starts
    (tmp_path / "run.log").write_text("ib_dead_na = 0.5\n")
    rows = "".join(f"{index * 1e-4:.6e} 1e-12\n" for index in range(100))
    (tmp_path / "bias_dead.dat").write_text("time ib_dead\n" + rows)
    with pytest.raises(ValueError, match="record ends"):
        bias_start_ms(tmp_path, {"dead": 0.0})
    with pytest.raises(ValueError, match="once"):
        bias_start_ms(tmp_path, {"absent": 0.0})


def test_reference_start_case(tmp_path):
    # I_R read from its own records: 10% of a 0.2 ms exponential after 1 ms, beside a bias that takes 3 ms
    (tmp_path / "run.log").write_text("ib_fast_na = 0.5\nir_fast_na = 0.48\n")
    times = [index * 1e-5 for index in range(1001)]
    for record, current, final, delay, tau in (("bias", "ib", 0.5e-9, 3e-3, 4e-4), ("ref", "ir", 0.48e-9, 1e-3, 2e-4)):
        values = [0.0 if time < delay else final * (1 - math.exp(-(time - delay) / tau)) for time in times]
        rows = "".join(f"{time:.6e} {value:.9e}\n" for time, value in zip(times, values))
        (tmp_path / f"{record}_fast.dat").write_text(f"time {current}_fast\n" + rows)
    assert bias_start_ms(tmp_path, {"fast": 0.0}, record="ref", current="ir") == pytest.approx(
        1 + math.log(10) * 0.2, rel=3e-3)
    assert bias_start_ms(tmp_path, {"fast": 0.0}) == pytest.approx(3 + math.log(10) * 0.4, rel=2e-3)
    with pytest.raises(ValueError, match="once"):
        bias_start_ms(tmp_path, {"fast": 0.0}, record="ref", current="iq")


def test_check_reference():
    # the lowest current is judged, whichever copy holds it
    assert check_reference([0.45, 0.52]) == pytest.approx(0.45)
    assert check_reference([0.52, 0.45]) == pytest.approx(0.45)
    with pytest.raises(ValueError, match="not started"):
        check_reference([0.5, 0.004])
    with pytest.raises(ValueError, match="not started"):
        check_reference([0.004, 0.5])
    with pytest.raises(ValueError, match="no settled I_R"):
        check_reference([])


@pytest.mark.parametrize("text", ["fast", "fast=x", "=1e-3", "fast=-1"])
def test_parse_ramps_garbled_fails(text):
    with pytest.raises(ValueError):
        parse_ramps(text)


def test_startup_ramps_count_from_each_ramp_end(tmp_path):
    # one code behind a 1 ms and a 10 ms ramp, each a 2 ms exponential after its ramp
    (tmp_path / "run.log").write_text("vref_good_mv = 150\n")
    for ramp, delay in (("mid", 1e-3), ("slow", 10e-3)):
        times = [index * 2e-5 for index in range(2001)]
        volts = [0.0 if time < delay else 0.15 * (1 - math.exp(-(time - delay) / 2e-3)) for time in times]
        rows = "".join(f"{time:.6e} {value:.9e}\n" for time, value in zip(times, volts))
        (tmp_path / f"startup_good_{ramp}.dat").write_text(f"time v(vout_good_{ramp})\n" + rows)
    settled = math.log(100) * 2
    assert startup_settle_ms(tmp_path, ["good"], ramps={"mid": 1e-3}) == pytest.approx(settled, rel=5e-3)
    assert startup_settle_ms(tmp_path, ["good"], ramps={"mid": 1e-3, "slow": 10e-3}) == pytest.approx(settled, rel=5e-3)
    # counted from the start of the record, the slow copy is 10 ms late
    assert startup_settle_ms(tmp_path, ["good"], ramps={"slow": 0.0, "mid": 0.0}) == pytest.approx(10 + settled, rel=5e-3)
    (tmp_path / "startup_good_fast.dat").write_text("time v(other)\n0 0\n1 1\n")
    with pytest.raises(ValueError, match="lacks"):
        startup_settle_ms(tmp_path, ["good"], ramps={"fast": 0.0})


# ------------------------------------------------------------------------------
# Supply steps
# ------------------------------------------------------------------------------

def dip(depth, tau, final, start, stop, steps=8000, sign=-1):
    """A step of depth (share of final) at start that decays with tau."""
    times = [stop * index / steps for index in range(steps + 1)]
    return times, [final if time < start else final * (1 + sign * depth * math.exp(-(time - start) / tau))
                   for time in times]


def test_step_of_a_decaying_dip():
    # a 2 % dip that decays with 0.5 ms is back within 0.1 % after ln(20) time constants
    times, volts = dip(0.02, 0.5e-3, 0.17, 5e-3, 25e-3)
    peak, recovery = step_response(times, volts, 0.17, 5e-3, 25e-3, 1e-3)
    assert peak == pytest.approx(2.0, rel=1e-3)
    assert recovery == pytest.approx(math.log(20) * 0.5, rel=5e-3)


def test_step_of_an_overshoot():
    times, volts = dip(0.04, 1e-3, 0.17, 5e-3, 25e-3, sign=+1)
    peak, recovery = step_response(times, volts, 0.17, 5e-3, 25e-3, 1e-3)
    assert peak == pytest.approx(4.0, rel=1e-3)
    assert recovery == pytest.approx(math.log(40) * 1.0, rel=5e-3)


def test_step_only_reads_its_window():
    # a large excursion after the window must not count
    times, volts = dip(0.02, 0.5e-3, 0.17, 5e-3, 40e-3)
    volts = [value * (1.5 if time > 30e-3 else 1) for time, value in zip(times, volts)]
    peak, _ = step_response(times, volts, 0.17, 5e-3, 25e-3, 1e-3)
    assert peak == pytest.approx(2.0, rel=1e-3)


def test_step_that_never_recovers_fails():
    times, volts = dip(0.02, 50e-3, 0.17, 5e-3, 25e-3)
    with pytest.raises(ValueError, match="record ends"):
        step_response(times, volts, 0.17, 5e-3, 25e-3, 1e-3)
    with pytest.raises(ValueError, match="empty"):
        step_response(times, volts, 0.17, 25e-3, 5e-3, 1e-3)


def write_step(folder, label, pieces):
    """step_LABEL.dat from (depth, tau, start, end) pieces, final 0.17 V."""
    times = [index * 5e-6 for index in range(9001)]
    volts = []
    for time in times:
        value = 0.17
        for depth, tau, start, end in pieces:
            if start <= time < end:
                value = 0.17 * (1 - depth * math.exp(-(time - start) / tau))
        volts.append(value)
    rows = "".join(f"{time:.6e} {value:.9e}\n" for time, value in zip(times, volts))
    (folder / f"step_{label}.dat").write_text(f"time v(vout_{label})\n" + rows)


def test_step_figures_take_the_worst_of_codes_and_edges(tmp_path):
    # unequal dips on either edge and either code, in both orders
    log = "".join(f"{label}_at_{supply}_mv = 170\n" for label in ("low", "nominal") for supply in ("low", "high"))
    (tmp_path / "run.log").write_text(log)
    edges = (("low", 5e-3, 24.99e-3), ("high", 25e-3, 45e-3))
    write_step(tmp_path, "low", [(0.01, 0.2e-3, 5e-3, 25e-3), (0.03, 0.4e-3, 25e-3, 46e-3)])
    write_step(tmp_path, "nominal", [(0.02, 1.0e-3, 5e-3, 25e-3), (0.005, 0.1e-3, 25e-3, 46e-3)])
    for labels in (["low", "nominal"], ["nominal", "low"]):
        peak, recovery = step_figures(tmp_path, labels, edges=edges)
        assert peak == pytest.approx(3.0, rel=2e-3)
        assert recovery == pytest.approx(math.log(20) * 1.0, rel=5e-3)


def test_step_figures_missing_inputs_fail(tmp_path):
    (tmp_path / "run.log").write_text("low_at_low_mv = 170\n")
    write_step(tmp_path, "low", [])
    with pytest.raises(ValueError, match="once"):
        step_figures(tmp_path, ["low"])
    with pytest.raises(FileNotFoundError):
        step_figures(tmp_path, ["absent"])


def test_committed_startup_deck_matches_its_writer():
    import benches.startup_deck as startup_deck
    assert (startup_deck.ROOT / "benches" / "startup.sp").read_text() == startup_deck.deck()


def test_drift_is_the_largest_distance_in_its_window():
    times = [0.0, 1.0, 2.0, 3.0, 4.0]
    # +0.3 inside the window and -0.5 outside it, in either order
    assert drift(times, [1.0, 1.3, 1.1, 0.5, 1.0], 1.0, 1.0, 3.0) == pytest.approx(0.3)
    assert drift(times, [1.0, 0.5, 1.1, 1.3, 1.0], 1.0, 2.0, 4.0) == pytest.approx(0.3)
    # the stop time is left out
    assert drift(times, [1.0, 1.0, 1.0, 2.0, 1.0], 1.0, 0.0, 3.0) == 0.0
    with pytest.raises(ValueError, match="no samples"):
        drift(times, [1.0] * 5, 1.0, 4.5, 5.0)
