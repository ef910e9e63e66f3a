#!/usr/bin/env python3
# ==============================================================================
# trim.py  production trim search and trimmed temperature sweep
# ==============================================================================
"""Run as a sign-off command bench: all 256 codes are read at vout at two test
temperatures, the production procedure picks its code from a few of them with
the model's help, the all-codes search picks the code whose two readings differ
least, and the output is swept over 0 to 70 C at both codes."""

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from model.post import check_bias
from model.spice import SpiceError, Session
from model.production import ACCURACY, NOMINAL_TEMP, TEST_TEMPS, reader_with_error, summary, trim
from model.trim import CODES, PINS, box_tc_ppm, pick_code, pin_levels
from model.vref import SWEEP_TEMPS, Model

ROOT = pathlib.Path(__file__).resolve().parents[1]
IB_PROBE = "@n.xdut.xbias.xout.nsg13_lv_nmos[ids]"
TESTER_SEED = 7             # tester noise, combined with the sample's seed

DECK = """trim: whole reference with its trim pins on DC sources
.include "{header}"
.include "{netlist}"
.include "{top}"

vsup   supply  0    {{vdd}}
rsup   supply  vdd  10
{pins}
xdut   vdd  0  vout  {pin_nodes}  vref_top
.end
"""

def write_deck(path, header, netlist):
    """The whole reference with every trim pin on its own DC source through 10 k."""
    if not pathlib.Path(netlist).is_file():
        raise OSError(f"no netlist {netlist}")
    pins = "\n".join(f"v{pin}  {pin}_drive  0  dc 0\nr{pin}  {pin}_drive  {pin}  10k" for pin in PINS)
    path.write_text(DECK.format(header=header, netlist=netlist, top=ROOT / "cells" / "vref_top.spice",
                                pins=pins, pin_nodes=" ".join(PINS)))
    return path


def set_code(code, current, supply):
    """alter lines for the pins that differ from the current code."""
    levels = pin_levels(code)
    old = pin_levels(current) if current is not None else {}
    return [f"alter v{pin} dc={levels[pin] * supply:g}" for pin in PINS if old.get(pin) != levels[pin]]


def read_at(session, temp, codes, supply, with_bias=False):
    """vout (and I_B) at each code, at one temperature."""
    commands, current = [f"option temp={temp:g}"], None
    for code in codes:
        commands += set_code(code, current, supply) + ["op", "print v(vout)" + (f" {IB_PROBE}" if with_bias else "")]
        current = code
    values = session.run(commands)
    width = 2 if with_bias else 1
    if len(values) != width * len(codes):
        raise SpiceError(f"{len(values)} readings at {temp:g} C for {len(codes)} codes")
    return [values[index * width:(index + 1) * width] for index in range(len(codes))]


# ------------------------------------------------------------------------------
# Production procedure, all-codes search and sweeps
# ------------------------------------------------------------------------------
# Every code is read at both test temperatures with the tester's error added
# (seeded). The procedure asks for its few codes from those readings, and the
# all-codes search uses all of them.

def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ["SIGNOFF_CORNER"]
    corner_temp = float(os.environ["SIGNOFF_TEMP"])
    supply = float(os.environ["SIGNOFF_VDD"])
    seed = int(os.environ["SIGNOFF_SEED"] or 0)
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
    netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
    deck = write_deck(folder / "trim.sp", header, netlist)

    # model of this corner and sample
    model = Model.characterise(folder, header, netlist)
    curves = model.curves(supply=supply)

    session = Session(deck, folder)
    try:
        codes = list(range(CODES))
        exact = {temp: {code: row[0] for code, row in zip(codes, read_at(session, temp, codes, supply))}
                 for temp in TEST_TEMPS}
        noisy = reader_with_error(lambda code, temp: exact[temp][code], ACCURACY, [TESTER_SEED, seed])
        readings = {temp: {code: noisy(code, temp) for code in codes} for temp in TEST_TEMPS}
        choice = trim(lambda code, temp: readings[temp][code], curves, SWEEP_TEMPS)
        code = choice["code"]
        search = pick_code(readings[TEST_TEMPS[0]], readings[TEST_TEMPS[1]], *TEST_TEMPS)
        sweeps = {chosen: {temp: read_at(session, temp, [chosen], supply, with_bias=True)[0]
                           for temp in SWEEP_TEMPS + (corner_temp,)} for chosen in {code, search}}
    finally:
        session.close()

    with open(folder / "trim_readings.csv", "w") as table:
        table.write(f"code,vout_{TEST_TEMPS[0]:g}c_v,vout_{TEST_TEMPS[1]:g}c_v,"
                    f"read_{TEST_TEMPS[0]:g}c_v,read_{TEST_TEMPS[1]:g}c_v,read_by_procedure\n")
        for index in range(CODES):
            table.write(f"{index},{exact[TEST_TEMPS[0]][index]:.9e},{exact[TEST_TEMPS[1]][index]:.9e},"
                        f"{readings[TEST_TEMPS[0]][index]:.9e},{readings[TEST_TEMPS[1]][index]:.9e},"
                        f"{int(index in choice['read'])}\n")
    for chosen, name in ((code, "trim_sweep.csv"), (search, "trim_search_sweep.csv")):
        with open(folder / name, "w") as table:
            table.write("temp_c,vout_v,ib_a\n")
            for temp in SWEEP_TEMPS:
                table.write(f"{temp:g},{sweeps[chosen][temp][0]:.9e},{sweeps[chosen][temp][1]:.9e}\n")

    tc, tc_search = (box_tc_ppm(SWEEP_TEMPS, [sweeps[chosen][temp][0] for temp in SWEEP_TEMPS], NOMINAL_TEMP)
                     for chosen in (code, search))
    ib_na = sweeps[code][corner_temp][1] * 1e9
    check_bias([ib_na, model.lowest_ib * 1e9], corner)
    for name, value in summary(choice).items():
        print(f"{name} = {value}")
    print(f"tc_ppm_per_c = {tc:.6g}")
    print(f"vref_mv = {sweeps[code][NOMINAL_TEMP][0] * 1000:.6f}")
    print(f"search_code = {search}")
    print(f"tc_search_ppm_per_c = {tc_search:.6g}")
    print(f"ib_na = {ib_na:.6g}")
    print(f"fallback_ops = {session.fallbacks}")


if __name__ == "__main__":
    try:
        main()
    except (KeyError, OSError, RuntimeError, ValueError) as error:
        print(f"trim failed: {error}", file=sys.stderr)
        sys.exit(1)
