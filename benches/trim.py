#!/usr/bin/env python3
# ==============================================================================
# trim.py  production trim search and trimmed temperature sweep
# ==============================================================================
"""Run as a sign-off command bench: all 256 codes are read at vout at two test
temperatures, the production choice picks the code, and the output is swept
over 0 to 70 C at that code, all in one ngspice session."""

import os
import pathlib
import re
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from model.post import check_bias
from model.trim import CODES, box_tc_ppm, pick_code, pin_levels

ROOT = pathlib.Path(__file__).resolve().parents[1]
TEST_TEMPS = (5.0, 65.0)
SWEEP_TEMPS = sorted({*range(0, 71, 5), 27})
NOMINAL_TEMP = 27.0
IB_PROBE = "@n.xdut.xbias.xout.nsg13_lv_nmos[ids]"
PINS = [f"tmod{bit}" for bit in range(3, -1, -1)] + [f"bmod{bit}" for bit in range(3, -1, -1)]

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

ERROR = re.compile(r"^\s*(error|fatal)\b|timestep too small|singular matrix|no convergence|"
                   r"simulation\(s\) aborted|unknown vector|no such vector", re.I)
VALUE = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")


# ------------------------------------------------------------------------------
# ngspice session
# ------------------------------------------------------------------------------

class Session:
    """One interactive ngspice process fed on its standard input."""

    def __init__(self, deck, folder):
        self.log = open(folder / "ngspice.log", "w")
        self.process = subprocess.Popen(["ngspice", "-p", str(deck)], cwd=folder, text=True,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        self.marker = 0
        self.fallbacks = 0

    def run(self, commands):
        """Send commands, return the values printed as 'name = number', in order."""
        self.marker += 1
        sentinel = f"@@done{self.marker}"
        self.process.stdin.write("\n".join(commands) + f"\necho {sentinel}\n")
        self.process.stdin.flush()
        values = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                raise RuntimeError(f"ngspice ended early (exit {self.process.wait()})")
            self.log.write(line)
            text = line.split("->", 1)[-1] if line.startswith("ngspice") else line
            if text.strip() == sentinel:
                return values
            if ERROR.search(text):
                raise RuntimeError(f"ngspice: {text.strip()}")
            if "Transient op finished" in text:
                self.fallbacks += 1
            match = VALUE.match(text)
            if match:
                values.append(float(match[2]))

    def close(self):
        self.process.stdin.write("quit\n")
        self.process.stdin.close()
        self.process.wait()
        self.log.close()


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
        raise RuntimeError(f"{len(values)} readings at {temp:g} C for {len(codes)} codes")
    return [values[index * width:(index + 1) * width] for index in range(len(codes))]


# ------------------------------------------------------------------------------
# Production procedure and sweep
# ------------------------------------------------------------------------------

def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ["SIGNOFF_CORNER"]
    corner_temp = float(os.environ["SIGNOFF_TEMP"])
    supply = float(os.environ["SIGNOFF_VDD"])
    netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
    deck = folder / "trim.sp"
    if not netlist.is_file():
        raise OSError(f"no netlist {netlist}")
    pins = "\n".join(f"v{pin}  {pin}_drive  0  dc 0\nr{pin}  {pin}_drive  {pin}  10k" for pin in PINS)
    deck.write_text(DECK.format(header=os.environ["SIGNOFF_HEADER"], netlist=netlist,
                                top=ROOT / "cells" / "vref_top.spice", pins=pins, pin_nodes=" ".join(PINS)))

    session = Session(deck, folder)
    try:
        codes = list(range(CODES))
        readings = {temp: {code: row[0] for code, row in zip(codes, read_at(session, temp, codes, supply))}
                    for temp in TEST_TEMPS}
        code = pick_code(readings[TEST_TEMPS[0]], readings[TEST_TEMPS[1]], *TEST_TEMPS)
        sweep = {temp: read_at(session, temp, [code], supply, with_bias=True)[0] for temp in SWEEP_TEMPS + [corner_temp]}
    finally:
        session.close()

    with open(folder / "trim_readings.csv", "w") as table:
        table.write(f"code,vout_{TEST_TEMPS[0]:g}c_v,vout_{TEST_TEMPS[1]:g}c_v\n")
        for index in range(CODES):
            table.write(f"{index},{readings[TEST_TEMPS[0]][index]:.9e},{readings[TEST_TEMPS[1]][index]:.9e}\n")
    with open(folder / "trim_sweep.csv", "w") as table:
        table.write("temp_c,vout_v,ib_a\n")
        for temp in SWEEP_TEMPS:
            table.write(f"{temp:g},{sweep[temp][0]:.9e},{sweep[temp][1]:.9e}\n")

    tc = box_tc_ppm(SWEEP_TEMPS, [sweep[temp][0] for temp in SWEEP_TEMPS], NOMINAL_TEMP)
    ib_na = sweep[corner_temp][1] * 1e9
    check_bias([ib_na], corner)
    print(f"code = {code}")
    print(f"tcode = {code >> 4}")
    print(f"bcode = {code & 15}")
    print(f"tc_ppm_per_c = {tc:.6g}")
    print(f"vref_mv = {sweep[NOMINAL_TEMP][0] * 1000:.6f}")
    print(f"ib_na = {ib_na:.6g}")
    print(f"fallback_ops = {session.fallbacks}")


if __name__ == "__main__":
    try:
        main()
    except (KeyError, OSError, RuntimeError, ValueError) as error:
        print(f"trim failed: {error}", file=sys.stderr)
        sys.exit(1)
