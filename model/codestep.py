# ==============================================================================
# codestep.py  vout settling after trim code changes
# ==============================================================================

import argparse
import os
import pathlib
import sys

from model.measure import printed_values, read_columns, settle_time
from model.post import check_bias

BAND_MV = 0.1
EDGE_S = 1e-3
LABELS = "0to255,255to0,15to240,240to15,0to8,0to128,0to15,7to8"


# ------------------------------------------------------------------------------
# Settling in an absolute band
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

    before and after are the settled outputs at the two codes, from operating
    points. Before the edge the record must hold before within the band, so a
    copy that did not start settled at its first code fails."""
    if not times or times[0] >= edge or times[-1] <= edge:
        raise ValueError(f"the record does not span the code edge at {edge:g} s")
    early = [value for time, value in zip(times, values) if time < edge]
    drift = max(abs(value - before) for value in early)
    if drift > band:
        raise ValueError(f"vout moves {drift * 1000:.4g} mV from its first code's {before * 1000:.6g} mV "
                         f"before the edge, so the copy did not start settled")
    return settle_within(times, values, after, band, edge)


# ------------------------------------------------------------------------------
# Bench figures
# ------------------------------------------------------------------------------

def _once(log, name):
    found = printed_values(log, name)
    if len(found) != 1:
        raise ValueError(f"run.log prints {name} {len(found)} times, not once")
    return found[0]


def codestep_figures(folder, labels, edge=EDGE_S, band=BAND_MV / 1000):
    """Settling (ms) and output change (mV, after - before) of every copy.

    codestep_LABEL.dat holds v(vout_LABEL), and run.log prints the settled
    outputs before_LABEL_mv and after_LABEL_mv at the two codes."""
    if not labels:
        raise ValueError("no copies given")
    log = (folder / "run.log").read_text()
    figures = {}
    for label in labels:
        before = _once(log, f"before_{label}_mv") / 1000
        after = _once(log, f"after_{label}_mv") / 1000
        columns = read_columns(folder / f"codestep_{label}.dat")
        column = f"v(vout_{label})"
        if "time" not in columns or column not in columns:
            raise ValueError(f"codestep_{label}.dat lacks time or {column}: {sorted(columns)}")
        settle = code_step(columns["time"], columns[column], before, after, edge, band)
        figures[label] = (settle * 1000, (after - before) * 1000)
    return figures


def worst(figures, band_mv=BAND_MV):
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


def main(argv=None):
    parser = argparse.ArgumentParser(description="vout settling after trim code changes")
    parser.add_argument("--labels", default=LABELS, help="copies, comma-separated")
    parser.add_argument("--edge", type=float, default=EDGE_S, help="start of the pin edge in s")
    parser.add_argument("--band-mv", type=float, default=BAND_MV, help="settling band in mV")
    args = parser.parse_args(argv)
    try:
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        corner = os.environ["SIGNOFF_CORNER"]
        log = (folder / "run.log").read_text()
        ratio = check_bias(printed_values(log, "ib_na"), corner)
        print(f"ib_ratio = {ratio:.4g}")
        labels = [label.strip() for label in args.labels.split(",")]
        if not all(labels):
            raise ValueError(f"labels {args.labels!r} hold an empty name")
        figures = codestep_figures(folder, labels, args.edge, args.band_mv / 1000)
        for label, (settle, change) in figures.items():
            print(f"settle_{label}_ms = {settle:.6g}")
            print(f"shift_{label}_mv = {change:.6g}")
        settle, change = worst(figures, args.band_mv)
        print(f"code_settle_ms = {settle:.6g}")
        print(f"code_step_mv = {change:.6g}")
    except (KeyError, OSError, ValueError) as error:
        print(f"Error: post-processing failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
