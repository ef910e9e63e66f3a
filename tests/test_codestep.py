# ==============================================================================
# test_codestep.py  tests of the trim code-step settling measurement
# ==============================================================================

import math

import pytest

from model.post import EDGE_S as EDGE, QUIET_S, TAIL_S, code_step, codestep_figures, codestep_worst as worst, main, settle_within

STOP = EDGE + 40e-3


def response(before, after, tau, stop=STOP, steps=14000, jump=None, rise=0.0):
    """vout held at before up to EDGE, then at after plus jump decaying with tau.

    With rise (s) the record starts at zero and reaches before linearly at rise,
    as a power-up does."""
    jump = before - after if jump is None else jump
    times = [stop * index / steps for index in range(steps + 1)]
    return times, [before * min(1.0, time / rise) if rise and time < rise else
                   before if time < EDGE else after + jump * math.exp(-(time - EDGE) / tau) for time in times]


def write_copy(folder, label, before, after, tau, jump=None):
    times, volts = response(before, after, tau, jump=jump)
    rows = "".join(f"{time:.6e} {value:.9e}\n" for time, value in zip(times, volts))
    (folder / f"codestep_{label}.dat").write_text(f"time v(vout_{label})\n" + rows)
    return f"before_{label}_mv = {before * 1000:.6f}\nafter_{label}_mv = {after * 1000:.6f}\n"


# ------------------------------------------------------------------------------
# Settling of one copy
# ------------------------------------------------------------------------------

def test_exponential_settles_in_log_of_step_over_band():
    # 10 mV decaying with 2 ms is within 0.1 mV after ln(100) time constants, not a share of vout
    times, volts = response(0.18, 0.17, 2e-3)
    assert code_step(times, volts, 0.18, 0.17) == pytest.approx(math.log(10e-3 / 1e-4) * 2e-3, rel=0.01)


def test_upward_and_downward_steps():
    times, volts = response(0.160, 0.185, 1e-3)
    assert code_step(times, volts, 0.160, 0.185) == pytest.approx(math.log(250) * 1e-3, rel=0.01)
    times, volts = response(0.185, 0.160, 0.5e-3)
    assert code_step(times, volts, 0.185, 0.160) == pytest.approx(math.log(250) * 0.5e-3, rel=0.01)


def test_overshoot_past_the_final_value():
    # 0 to 15 at slow_cold overshoots its final value, and the settling counts from the far side
    times, volts = response(0.1736, 0.1619, 3e-3, jump=0.006)
    assert code_step(times, volts, 0.1736, 0.1619) == pytest.approx(math.log(60) * 3e-3, rel=0.01)


def test_band_is_absolute():
    times, volts = response(0.18, 0.17, 2e-3)
    assert settle_within(times, volts, 0.17, 1e-3, EDGE) == pytest.approx(math.log(10) * 2e-3, rel=0.01)
    with pytest.raises(ValueError, match="not positive"):
        settle_within(times, volts, 0.17, 0.0, EDGE)


def test_record_ending_outside_the_band_fails():
    times, volts = response(0.18, 0.17, 20e-3)
    with pytest.raises(ValueError, match="record ends"):
        code_step(times, volts, 0.18, 0.17)


def test_copy_not_settled_before_the_edge_fails():
    times, volts = response(0.18, 0.17, 2e-3)
    with pytest.raises(ValueError, match="did not start settled"):
        code_step(times, volts, 0.1795, 0.17)
    with pytest.raises(ValueError, match="span"):
        code_step(times, volts, 0.18, 0.17, edge=STOP - TAIL_S / 2)


def test_power_up_before_the_quiet_time_is_not_judged():
    # the supply's rise ends before the quiet time; a rise into it fails
    times, volts = response(0.18, 0.17, 2e-3, rise=EDGE - QUIET_S - 1e-3)
    assert code_step(times, volts, 0.18, 0.17) == pytest.approx(math.log(100) * 2e-3, rel=0.01)
    times, volts = response(0.18, 0.17, 2e-3, rise=EDGE - QUIET_S / 2)
    with pytest.raises(ValueError, match="did not start settled"):
        code_step(times, volts, 0.18, 0.17)


def test_copy_still_moving_at_the_end_fails():
    # falling with 10 ms to 0.1 mV over 0.17 V at the end of the record, read
    # as settled at 0.17004 V: the end lies inside the band, but 10 ms earlier
    # vout was 0.23 mV from it, more than half the band
    times, volts = response(0.18, 0.17, 10e-3, jump=0.1e-3 * math.exp(4))
    with pytest.raises(ValueError, match="still moving"):
        code_step(times, volts, 0.18, 0.17 + 0.04e-3)
    # the same tail a tenth as large passes, settled ln(5.46) time constants
    # after the edge
    times, volts = response(0.18, 0.17, 10e-3, jump=0.01e-3 * math.exp(4))
    assert code_step(times, volts, 0.18, 0.17) == pytest.approx(math.log(0.1 * math.exp(4)) * 10e-3, rel=0.01)


# ------------------------------------------------------------------------------
# Bench figures
# ------------------------------------------------------------------------------

def test_worst_of_unequal_copies_in_both_orders(tmp_path):
    # the slowest copy has the smaller step, so settling and step come from different copies
    log = write_copy(tmp_path, "slow", 0.1670, 0.1663, 2e-3)
    log += write_copy(tmp_path, "large", 0.1619, 0.1852, 0.5e-3)
    (tmp_path / "run.log").write_text(log + "ib_na = 0.5\n")
    for labels in (["slow", "large"], ["large", "slow"]):
        figures = codestep_figures(tmp_path, labels)
        assert figures["slow"][1] == pytest.approx(-0.7, rel=1e-6)
        assert figures["large"][1] == pytest.approx(23.3, rel=1e-6)
        settle, step = worst(figures)
        assert settle == pytest.approx(math.log(7) * 2, rel=0.01)
        assert step == pytest.approx(23.3, rel=1e-6)


def test_worst_takes_the_magnitude_of_a_falling_step():
    for figures in ({"a": (1.0, -9.0), "b": (3.0, 4.0)}, {"b": (3.0, 4.0), "a": (1.0, -9.0)}):
        assert worst(figures) == (3.0, 9.0)
    with pytest.raises(ValueError):
        worst({})
    # pins that never moved leave every copy inside the band
    with pytest.raises(ValueError, match="no code was stepped"):
        worst({"a": (0.0, 0.002), "b": (0.0, -0.05)})


def test_missing_and_garbled_inputs_fail(tmp_path):
    (tmp_path / "run.log").write_text(write_copy(tmp_path, "good", 0.18, 0.17, 1e-3))
    with pytest.raises(ValueError, match="once"):
        codestep_figures(tmp_path, ["absent"])
    (tmp_path / "run.log").write_text("before_gone_mv = 180\nafter_gone_mv = 170\n")
    with pytest.raises(FileNotFoundError):
        codestep_figures(tmp_path, ["gone"])
    (tmp_path / "codestep_gone.dat").write_text("time v(vout_gone)\n0 0.18\n1e-3\n2e-3 0.17\n")
    with pytest.raises(ValueError, match="columns"):
        codestep_figures(tmp_path, ["gone"])
    (tmp_path / "codestep_gone.dat").write_text("time v(vout_other)\n0 0.18\n2e-3 0.17\n")
    with pytest.raises(ValueError, match="lacks"):
        codestep_figures(tmp_path, ["gone"])
    (tmp_path / "run.log").write_text("before_good_mv = 18O\nafter_good_mv = 170\n")
    with pytest.raises(ValueError, match="number"):
        codestep_figures(tmp_path, ["good"])


def test_main_prints_figures_and_guards_the_bias(tmp_path, monkeypatch, capsys):
    log = write_copy(tmp_path, "up", 0.1619, 0.1852, 1e-3) + write_copy(tmp_path, "down", 0.1736, 0.1663, 2e-3)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "typ")
    (tmp_path / "run.log").write_text(log + "ib_na = 0.49\n")
    assert main(["codestep", "--labels", "up,down"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["code_settle_ms"]) == pytest.approx(math.log(73) * 2, rel=0.01)
    assert float(printed["code_step_mv"]) == pytest.approx(23.3, rel=1e-6)
    assert float(printed["settle_up_ms"]) == pytest.approx(math.log(233), rel=0.01)
    assert float(printed["shift_down_mv"]) == pytest.approx(-7.3, rel=1e-6)
    # a bias resting near zero current fails the run
    (tmp_path / "run.log").write_text(log + "ib_na = 0.001\n")
    assert main(["codestep", "--labels", "up,down"]) == 1
    (tmp_path / "run.log").write_text(log)
    assert main(["codestep", "--labels", "up,down"]) == 1
