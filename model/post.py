# ==============================================================================
# post.py  bench post-processing: bias guard, settling and steps
# ==============================================================================

import argparse
import os
import pathlib
import sys
import tomllib

from model.measure import printed_values, read_columns, settle_time

EXPECTED = pathlib.Path(__file__).with_name("expected_ib.toml")
FLOOR_SHARE = 0.1
CEILING_SHARE = 10.0
BAND_MV = 0.1               # settling band of a trim reading after a code step
EDGE_S = 30e-3              # code edge of the codestep bench, 30 ms after power-up
QUIET_S = 5e-3              # before its edge a copy must hold its first code's output this long
TAIL_S = 10e-3              # and at the end of its record hold its second code's output this long
BIAS_TAIL_S = 5e-3          # a bias start-up record holds its settled current this long at its end
REFERENCE_FLOOR_NA = 0.1    # I_R of the ADC follower, 0.44 to 0.61 nA over the corners


# ------------------------------------------------------------------------------
# Bias guard
# ------------------------------------------------------------------------------
# A self-biased generator can rest at zero current, and a bench that reads the
# buffer then still passes, so every bench fails when I_B is under a tenth of
# the value expected at its corner. ngspice's transient fallback has also left
# the bias in a false state at 25 to 37 nA, so ten times the value fails too.

def expected_ib_na(corner, path=EXPECTED):
    table = tomllib.loads(pathlib.Path(path).read_text())
    corners = table.get("ib_na", {})
    if corner not in corners:
        raise ValueError(f"{path} gives no expected I_B for corner {corner!r}")
    value = corners[corner]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
        raise ValueError(f"{path}: expected I_B of {corner} is {value!r}, not a positive number")
    return float(value)


def check_bias(currents_na, corner, path=EXPECTED):
    """The lowest ratio of I_B to its expected value; raises outside FLOOR_SHARE to CEILING_SHARE."""
    if not currents_na:
        raise ValueError("the run printed no ib_na, so the bias can't be judged")
    expected = expected_ib_na(corner, path)
    lowest = min(currents_na) / expected
    if lowest < FLOOR_SHARE:
        raise ValueError(f"I_B = {min(currents_na):.4g} nA at {corner}, under {FLOOR_SHARE:g} of the expected "
                         f"{expected:.4g} nA: the bias generator has not started")
    highest = max(currents_na) / expected
    if highest > CEILING_SHARE:
        raise ValueError(f"I_B = {max(currents_na):.4g} nA at {corner}, over {CEILING_SHARE:g} times the expected "
                         f"{expected:.4g} nA: the bias sits in a false state")
    return lowest


def check_reference(currents_na):
    """The lowest I_R in nA; raises under REFERENCE_FLOOR_NA, the state with no current."""
    if not currents_na:
        raise ValueError("the run printed no settled I_R, so the reference can't be judged")
    lowest = min(currents_na)
    if lowest < REFERENCE_FLOOR_NA:
        raise ValueError(f"I_R = {lowest:.4g} nA, under {REFERENCE_FLOOR_NA:g} nA: the ADC follower's reference "
                         f"has not started")
    return lowest


# ------------------------------------------------------------------------------
# Start-up and bias start-up
# ------------------------------------------------------------------------------

def worst_settle_ms(folder, runs, tolerance):
    """Worst settling time in ms over the copies under test.

    runs holds (file, column, final, start) for each copy: its waveform file in
    folder (written by wrdata with wr_singlescale and wr_vecnames), its settled
    value as the bench prints it, and the time in s from which settling is
    counted. A settled value read from the end of the same record must be
    checked with drift() as well, since a record still moving at its end
    settles against itself.
    """
    worst = 0.0
    for name, column, final, start in runs:
        columns = read_columns(folder / name)
        if "time" not in columns or column not in columns:
            raise ValueError(f"{name} lacks time or {column}: {sorted(columns)}")
        worst = max(worst, settle_time(columns["time"], columns[column], final, tolerance, start) * 1000)
    return worst


def drift(times, values, final, start, stop):
    """Largest distance of values from final over start <= time < stop."""
    window = [value for time, value in zip(times, values) if start <= time < stop]
    if not window:
        raise ValueError(f"the record holds no samples between {start:g} and {stop:g} s")
    return max(abs(value - final) for value in window)


def _settled(log, name):
    found = printed_values(log, name)
    if len(found) != 1:
        raise ValueError(f"run.log prints {name} {len(found)} times, not once")
    return found[0]


def startup_settle_ms(folder, labels, tolerance=0.01, ramps=None):
    """Output settling of the start-up bench: startup_LABEL.dat against vref_LABEL_mv.

    With ramps ({ramp label: ramp time in s}) every code label is run behind
    every ramp, as startup_LABEL_RAMP.dat with column v(vout_LABEL_RAMP), and
    settling counts from the end of that ramp against the code's vref_LABEL_mv.
    """
    log = (folder / "run.log").read_text()
    if ramps is None:
        runs = [(f"startup_{label}.dat", f"v(vout_{label})", _settled(log, f"vref_{label}_mv") / 1000, 0.0)
                for label in labels]
    else:
        runs = [(f"startup_{label}_{ramp}.dat", f"v(vout_{label}_{ramp})",
                 _settled(log, f"vref_{label}_mv") / 1000, time)
                for label in labels for ramp, time in ramps.items()]
    return worst_settle_ms(folder, runs, tolerance)


def bias_start_ms(folder, ramps, tolerance=0.1, tail=BIAS_TAIL_S, record="bias", current="ib"):
    """Bias settling of the bias start-up bench: bias_LABEL.dat against ib_LABEL_na.

    ramps maps each label to its ramp time in s. A bias can't reach its final
    current before the supply does, so settling counts from the end of the ramp.
    ib_LABEL_na is the mean over the end of the same record, so each record must
    also stay within a tenth of the band of it over its last tail seconds, or it
    was still moving when the record ended. record and current name another
    current of the same bench, as RECORD_LABEL.dat against CURRENT_LABEL_na.
    """
    log = (folder / "run.log").read_text()
    runs = [(f"{record}_{label}.dat", f"{current}_{label}", _settled(log, f"{current}_{label}_na") * 1e-9, ramp)
            for label, ramp in ramps.items()]
    worst = worst_settle_ms(folder, runs, tolerance)
    for name, column, final, _ in runs:
        columns = read_columns(folder / name)
        end = columns["time"][-1]
        moved = drift(columns["time"], columns[column], final, end - tail, end + 1) / abs(final)
        if moved > tolerance / 10:
            raise ValueError(f"{name} moves {moved * 100:.3g}% from its settled {final:.4g} A over the last "
                             f"{tail * 1000:g} ms, so it was still moving when the record ended")
    return worst


# ------------------------------------------------------------------------------
# Supply steps
# ------------------------------------------------------------------------------

def step_response(times, values, final, start, end, tolerance):
    """Peak deviation from final in % of final, and recovery time in ms, over start..end.

    final is the settled output at the supply after the edge, from an operating
    point. Recovery counts from start until the output stays within
    tolerance * |final|, and a record still outside at end fails."""
    if not start < end:
        raise ValueError(f"step window {start:g} to {end:g} s is empty")
    window = [(time, value) for time, value in zip(times, values) if start <= time <= end]
    if len(window) < 2 or window[0][0] > start + 1e-9 * max(1.0, abs(start)):
        window.insert(0, (start, _at(times, values, start)))
    if len(window) < 2:
        raise ValueError(f"the record holds no samples between {start:g} and {end:g} s")
    peak = max(abs(value - final) for _, value in window) / abs(final) * 100
    recovery = settle_time([time for time, _ in window], [value for _, value in window], final, tolerance, start)
    return peak, recovery * 1000


def _at(times, values, time):
    if not times[0] <= time <= times[-1]:
        raise ValueError(f"{time:g} s lies outside the record")
    for (time_a, value_a), (time_b, value_b) in zip(zip(times, values), zip(times[1:], values[1:])):
        if time_a <= time <= time_b:
            return value_a if time_b == time_a else value_a + (value_b - value_a) * (time - time_a) / (time_b - time_a)
    raise ValueError(f"times are not in order around {time:g} s")


STEP_EDGES = (("low", 5e-3, 24.99e-3), ("high", 25e-3, 45e-3))


def step_figures(folder, labels, tolerance=1e-3, edges=STEP_EDGES):
    """Worst peak deviation (%) and recovery (ms) of the supply-step bench.

    step_LABEL.dat holds v(vout_LABEL); after the edge at start the supply sits
    at SUPPLY, and LABEL_at_SUPPLY_mv in run.log is the settled output there."""
    log = (folder / "run.log").read_text()
    worst_peak, worst_recovery = 0.0, 0.0
    for label in labels:
        columns = read_columns(folder / f"step_{label}.dat")
        column = f"v(vout_{label})"
        if "time" not in columns or column not in columns:
            raise ValueError(f"step_{label}.dat lacks time or {column}: {sorted(columns)}")
        for supply, start, end in edges:
            final = _settled(log, f"{label}_at_{supply}_mv") / 1000
            peak, recovery = step_response(columns["time"], columns[column], final, start, end, tolerance)
            worst_peak, worst_recovery = max(worst_peak, peak), max(worst_recovery, recovery)
    return worst_peak, worst_recovery


# ------------------------------------------------------------------------------
# Trim code steps
# ------------------------------------------------------------------------------

def settle_within(times, values, final, band, start=0.0):
    """Time from start until values stay within +-band (V) of final.

    The band is absolute because a trim reading needs the same accuracy at
    every code. Raises ValueError when the record ends outside it."""
    if not band > 0:
        raise ValueError(f"band {band!r} V is not positive")
    if not final:
        raise ValueError("the settled value is zero, which vout never is")
    return settle_time(times, values, final, band / abs(final), start)


def code_step(times, values, before, after, edge=EDGE_S, band=BAND_MV / 1000):
    """Settling time in s from the code edge at edge, against after.

    before and after are the settled outputs at the two codes, read from the
    record itself: the mean over the millisecond before the edge and over the
    last millisecond. The record starts at power-up, so a copy must hold before
    within the band over the QUIET_S before the edge, or it did not start
    settled, and after within half the band over its last TAIL_S, or it was
    still moving when the record ended and after is not its settled value."""
    if not times or times[0] >= edge - QUIET_S or times[-1] <= edge + TAIL_S:
        raise ValueError(f"the record does not span {QUIET_S * 1000:g} ms before the code edge at {edge:g} s "
                         f"and {TAIL_S * 1000:g} ms after it")
    moved = drift(times, values, before, edge - QUIET_S, edge)
    if moved > band:
        raise ValueError(f"vout moves {moved * 1000:.4g} mV from its first code's {before * 1000:.6g} mV "
                         f"before the edge, so the copy did not start settled")
    settle = settle_within(times, values, after, band, edge)
    moved = drift(times, values, after, times[-1] - TAIL_S, times[-1] + 1)
    if moved > band / 2:
        raise ValueError(f"vout moves {moved * 1000:.4g} mV from {after * 1000:.6g} mV over the last "
                         f"{TAIL_S * 1000:g} ms, so it was still moving when the record ended")
    return settle


def codestep_figures(folder, labels, edge=EDGE_S, band=BAND_MV / 1000):
    """Settling (ms) and output change (mV, after - before) of every copy.

    codestep_LABEL.dat holds v(vout_LABEL), and run.log prints the settled
    outputs before_LABEL_mv and after_LABEL_mv at the two codes, read from the
    record by the bench."""
    if not labels:
        raise ValueError("no copies given")
    log = (folder / "run.log").read_text()
    figures = {}
    for label in labels:
        before = _settled(log, f"before_{label}_mv") / 1000
        after = _settled(log, f"after_{label}_mv") / 1000
        columns = read_columns(folder / f"codestep_{label}.dat")
        column = f"v(vout_{label})"
        if "time" not in columns or column not in columns:
            raise ValueError(f"codestep_{label}.dat lacks time or {column}: {sorted(columns)}")
        settle = code_step(columns["time"], columns[column], before, after, edge, band)
        figures[label] = (settle * 1000, (after - before) * 1000)
    return figures


def codestep_worst(figures, band_mv=BAND_MV):
    """Longest settling (ms) and largest output change in magnitude (mV).

    The copies include steps of several mV at every corner, so a largest
    change inside the band means the pins never moved, and that fails."""
    if not figures:
        raise ValueError("no copies measured")
    settle = max(settle for settle, _ in figures.values())
    change = max(abs(change) for _, change in figures.values())
    if change <= band_mv:
        raise ValueError(f"no copy changed vout by more than {band_mv:g} mV, so no code was stepped")
    return settle, change


def parse_ramps(text):
    """'fast=10e-6,slow=10e-3' as {label: ramp time in s}."""
    ramps = {}
    for item in text.split(","):
        label, _, value = item.partition("=")
        ramps[label.strip()] = float(value)
    if not all(ramps) or any(value < 0 for value in ramps.values()):
        raise ValueError(f"ramps {text!r} are not label=seconds pairs")
    return ramps


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("task", choices=("guard", "startup", "bias_start", "step", "codestep"))
    parser.add_argument("--labels", default="low,nominal,high", help="start-up copies, comma-separated")
    parser.add_argument("--ramps", default="fast=10e-6,slow=10e-3", help="ramp copies as label=ramp_s")
    parser.add_argument("--reference", action="store_true",
                        help="bias_start: also judge I_R of the ADC follower, ref_LABEL.dat against ir_LABEL_na")
    args = parser.parse_args(argv)
    try:
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        corner = os.environ["SIGNOFF_CORNER"]
        log = (folder / "run.log").read_text()
        ratio = check_bias(printed_values(log, "ib_na"), corner)
        print(f"ib_ratio = {ratio:.4g}")
        if args.task == "startup":
            worst = startup_settle_ms(folder, args.labels.split(","), ramps=parse_ramps(args.ramps))
            print(f"settle_ms = {worst:.6g}")
        elif args.task == "bias_start":
            ramps = parse_ramps(args.ramps)
            worst = bias_start_ms(folder, ramps)
            print(f"start_ms = {worst:.6g}")
            if args.reference:
                check_reference([_settled(log, f"ir_{label}_na") for label in ramps])
                worst = bias_start_ms(folder, ramps, record="ref", current="ir")
                print(f"ref_start_ms = {worst:.6g}")
        elif args.task == "step":
            peak, recovery = step_figures(folder, args.labels.split(","))
            print(f"step_peak_pct = {peak:.6g}")
            print(f"step_recovery_ms = {recovery:.6g}")
        elif args.task == "codestep":
            labels = args.labels.split(",")
            if not all(label.strip() for label in labels):
                raise ValueError(f"labels {args.labels!r} hold an empty name")
            figures = codestep_figures(folder, [label.strip() for label in labels])
            for label, (settle, change) in figures.items():
                print(f"settle_{label}_ms = {settle:.6g}")
                print(f"shift_{label}_mv = {change:.6g}")
            settle, change = codestep_worst(figures)
            print(f"code_settle_ms = {settle:.6g}")
            print(f"code_step_mv = {change:.6g}")
    except (KeyError, OSError, ValueError) as error:
        print(f"Error: post-processing failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
