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
# Start-up and bias start-up
# ------------------------------------------------------------------------------

def worst_settle_ms(folder, runs, tolerance):
    """Worst settling time in ms over the copies under test.

    runs holds (file, column, final, start) for each copy: its waveform file in
    folder (written by wrdata with wr_singlescale and wr_vecnames), its settled
    value, taken from the operating point and not from the record, and the time
    in s from which settling is counted.
    """
    worst = 0.0
    for name, column, final, start in runs:
        columns = read_columns(folder / name)
        if "time" not in columns or column not in columns:
            raise ValueError(f"{name} lacks time or {column}: {sorted(columns)}")
        worst = max(worst, settle_time(columns["time"], columns[column], final, tolerance, start) * 1000)
    return worst


def _settled(log, name):
    found = printed_values(log, name)
    if len(found) != 1:
        raise ValueError(f"run.log prints {name} {len(found)} times, not once")
    return found[0]


def startup_settle_ms(folder, labels, tolerance=0.01):
    """Output settling of the start-up bench: startup_LABEL.dat against vref_LABEL_mv."""
    log = (folder / "run.log").read_text()
    runs = [(f"startup_{label}.dat", f"v(vout_{label})", _settled(log, f"vref_{label}_mv") / 1000, 0.0)
            for label in labels]
    return worst_settle_ms(folder, runs, tolerance)


def bias_start_ms(folder, ramps, tolerance=0.1):
    """Bias settling of the bias start-up bench: bias_LABEL.dat against ib_LABEL_na.

    ramps maps each label to its ramp time in s. A bias can't reach its final
    current before the supply does, so settling counts from the end of the ramp.
    """
    log = (folder / "run.log").read_text()
    runs = [(f"bias_{label}.dat", f"ib_{label}", _settled(log, f"ib_{label}_na") * 1e-9, ramp)
            for label, ramp in ramps.items()]
    return worst_settle_ms(folder, runs, tolerance)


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
    parser.add_argument("task", choices=("guard", "startup", "bias_start"))
    parser.add_argument("--labels", default="low,nominal,high", help="start-up copies, comma-separated")
    parser.add_argument("--ramps", default="fast=10e-6,slow=10e-3", help="bias start-up copies as label=ramp_s")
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
        elif args.task == "bias_start":
            worst = bias_start_ms(folder, parse_ramps(args.ramps))
            print(f"start_ms = {worst:.6g}")
    except (KeyError, OSError, ValueError) as error:
        print(f"Error: post-processing failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
