# ==============================================================================
# post.py  bench post-processing: bias guard and start-up settling
# ==============================================================================

import argparse
import os
import pathlib
import sys
import tomllib

from model.measure import printed_values, read_columns, settle_time

EXPECTED = pathlib.Path(__file__).with_name("expected_ib.toml")
FLOOR_SHARE = 0.1


# ------------------------------------------------------------------------------
# Bias guard
# ------------------------------------------------------------------------------
# A self-biased generator can rest at zero current, and a bench that reads the
# buffer then still passes, so every bench fails when I_B is under a tenth of
# the value expected at its corner.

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
    """The lowest ratio of I_B to its expected value; raises below FLOOR_SHARE."""
    if not currents_na:
        raise ValueError("the run printed no ib_na, so the bias can't be judged")
    expected = expected_ib_na(corner, path)
    lowest = min(currents_na) / expected
    if lowest < FLOOR_SHARE:
        raise ValueError(f"I_B = {min(currents_na):.4g} nA at {corner}, under {FLOOR_SHARE:g} of the expected "
                         f"{expected:.4g} nA: the bias generator has not started")
    return lowest


# ------------------------------------------------------------------------------
# Start-up
# ------------------------------------------------------------------------------

def startup_settle_ms(folder, labels, tolerance=0.01):
    """Worst settling time in ms, from the start of the supply ramp, over the
    labelled runs of the start-up bench.

    Each label has a waveform file startup_LABEL.dat (time, vout) and a
    settled output vref_LABEL_mv printed in run.log from the operating point.
    """
    log = (folder / "run.log").read_text()
    worst = 0.0
    for label in labels:
        settled = printed_values(log, f"vref_{label}_mv")
        if len(settled) != 1:
            raise ValueError(f"run.log prints vref_{label}_mv {len(settled)} times, not once")
        columns = read_columns(folder / f"startup_{label}.dat")
        times, volts = columns.get("time"), columns.get("v(vout_" + label + ")")
        if times is None or volts is None:
            raise ValueError(f"startup_{label}.dat lacks time or v(vout_{label}): {sorted(columns)}")
        worst = max(worst, settle_time(times, volts, settled[0] / 1000, tolerance, start=0.0) * 1000)
    return worst


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("task", choices=("guard", "startup"))
    parser.add_argument("--labels", default="low,nominal,high")
    args = parser.parse_args(argv)
    try:
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        corner = os.environ["SIGNOFF_CORNER"]
        log = (folder / "run.log").read_text()
        ratio = check_bias(printed_values(log, "ib_na"), corner)
        print(f"ib_ratio = {ratio:.4g}")
        if args.task == "startup":
            worst = startup_settle_ms(folder, args.labels.split(","))
            print(f"settle_ms = {worst:.6g}")
    except (KeyError, OSError, ValueError) as error:
        print(f"Error: post-processing failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
