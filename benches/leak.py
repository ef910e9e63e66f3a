#!/usr/bin/env python3
# ==============================================================================
# leak.py  core-node leakage bench on the netlist under test
# ==============================================================================
"""Run as a sign-off command bench. The deck is written from the netlist that
signoff hands over, so extracted cells, whose devices are renumbered, are read
by their wiring like the schematic ones."""

import os
import pathlib
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from benches.leak_deck import ROOT, deck, subcircuits
from model.measure import printed_values
from model.post import check_bias
from model.spice import SESSION_ERROR

FIGURES = ("leak_low_pct", "gate_low_pct", "core_low_na", "leak_nominal_pct", "gate_nominal_pct",
           "core_nominal_na", "leak_high_pct", "gate_high_pct", "core_high_na", "leak_pct", "gate_pct")


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ["SIGNOFF_CORNER"]
    netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
    if not netlist.is_file():
        raise OSError(f"no netlist {netlist}")
    top = ROOT / "cells" / "vref_top.spice"
    includes = [os.environ["SIGNOFF_HEADER"], netlist, top,
                ROOT / "benches" / "fixture.inc", ROOT / "benches" / "nominal.inc"]
    path = folder / "leak.sp"
    path.write_text(deck(subcircuits(netlist, top), includes))

    run = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, text=True,
                         stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    (folder / "ngspice.log").write_text(run.stdout)
    failed = [line for line in run.stdout.splitlines() if SESSION_ERROR.search(line)]
    if run.returncode or failed:
        raise RuntimeError(f"ngspice exit {run.returncode}: {failed[0].strip() if failed else 'no message'}")

    values = {}
    for name in FIGURES:
        found = printed_values(run.stdout, name)
        if len(found) != 1:
            raise RuntimeError(f"the deck printed {name} {len(found)} times, not once")
        values[name] = found[0]
    ratio = check_bias(printed_values(run.stdout, "ib_na"), corner)
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    print(f"ib_ratio = {ratio:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (KeyError, OSError, RuntimeError, ValueError) as error:
        print(f"leak failed: {error}", file=sys.stderr)
        sys.exit(1)
