# ==============================================================================
# blocks.py  block simulations that feed the model
# ==============================================================================

import pathlib

import numpy as np

from model.spice import SpiceError, read_table, run_deck

FIXTURE = pathlib.Path(__file__).resolve().parents[1] / "benches" / "fixture.inc"

BLOCK_TEMPS = (0.0, 10.0, 20.0, 30.0, 40.0, 50.0, 60.0, 70.0)
SUPPLIES = (1.08, 1.20, 1.32)
NOMINAL_SUPPLY = 1.20
SWEEP = (0.08, 0.30, 0.002)         # V at the core node
MISMATCH_COPIES = 100
MISMATCH_TEMPS = (0.0, 70.0)
FOLLOWER_TEMP = 27.0
TRIM_PINS = 8


def _control(temps, sweep_source, name, vectors, sweep=SWEEP):
    start, stop, step = sweep
    lines = [".control", "set wr_singlescale", "set wr_vecnames"]
    for temp in temps:
        lines += [f"option temp={temp:g}", f"dc {sweep_source} {start:g} {stop:g} {step:g}",
                  f"wrdata {name}_{temp:g}.dat " + " ".join(vectors)]
    return lines + [".endc", ".end", ""]


def _tables(folder, name, temps, vectors):
    tables = {}
    for temp in temps:
        table = read_table(pathlib.Path(folder) / f"{name}_{temp:g}.dat", vectors)
        sweep = table.get("v-sweep")
        if sweep is None:
            raise SpiceError(f"{name}_{temp:g}.dat has no sweep column")
        tables[temp] = {"v": sweep, **{vector: table[vector] for vector in vectors}}
    return tables


# ------------------------------------------------------------------------------
# Units
# ------------------------------------------------------------------------------
# One top unit under its cascode at each supply, one bottom unit, and one top
# with drain and source both on the core node. The last carries no channel
# current, so its gate current is the tunnelling of both overlaps at V_GS = -V,
# and half of it is what the source overlap of a working top draws from vcore.

def unit_runs(folder, header, units, temps=BLOCK_TEMPS):
    """{temp: {v, top_<k>, bottom, gate, cas}} per unit, A and V, sources into vcore."""
    cascode, top, bottom = (units[role] for role in ("cascode", "top", "bottom"))
    lines = ["units: one top unit at each supply, one bottom unit, one top at V_DS = 0",
             f'.include "{header}"', "", "vs  s  0  0.15"]
    for index, supply in enumerate(SUPPLIES):
        lines += [f"vdd{index}  vdd{index}  0  {supply:g}",
                  f"vm{index}  s  s{index}  0",
                  f"xc{index}  vdd{index}  0  cas{index}  0  {cascode[0]}  {cascode[1]}",
                  f"xt{index}  cas{index}  0  s{index}  0  {top[0]}  {top[1]}"]
    lines += ["vmb  s  sb  0", f"xb  0  0  sb  sb  {bottom[0]}  {bottom[1]}",
              "vmz  s  z  0", "vgz  gz  0  0", f"xz  z  gz  z  0  {top[0]}  {top[1]}", ""]
    middle = SUPPLIES.index(NOMINAL_SUPPLY)
    vectors = [f"top_{index}" for index in range(len(SUPPLIES))] + ["bottom", "gate", "cas"]
    lets = [f"let top_{index} = -i(vm{index})" for index in range(len(SUPPLIES))]
    lets += ["let bottom = i(vmb)", "let gate = i(vgz)", f"let cas = v(cas{middle}) - v(s)"]
    control = _control(temps, "vs", "units", vectors)
    for index, line in enumerate(control):
        if line.startswith("wrdata"):
            control[index] = "\n".join(lets + [line])
    run_deck(folder, "units", "\n".join(lines + control))
    return _tables(folder, "units", temps, vectors)


# ------------------------------------------------------------------------------
# Array leakage, buffer and bias
# ------------------------------------------------------------------------------
# vref_trim at code 0 on a forced core node gives the off-bit leakage. The
# follower with its own bias, at each supply, follows the forced node.
#
# Each follower runs in a deck of its own: with two or three self-biased copies
# in one deck, gmin and source stepping failed at many points at slow_cold, and
# each failed point fell back to a 20 ms transient operating point. The bias
# does not see the core node, since the follower mirrors from ibn through gates
# alone, so at each temperature one operating point solves the closed loop with
# vs at its middle, and for the sweep a source through 1 Ohm holds ibn at the
# voltage that point gave. The current of that source, HOLD_SHARE of I_B at
# most at every point, shows that the held bias is the self-biased one. It is
# about 0.1% of I_B from the solver alone, because reltol lets ibn settle to
# 0.1 mV, a third of a percent of a subthreshold current, and 8% where a
# 20 ms transient operating point left the bias unsettled at 70 C.

HOLD_OPEN = 1e15            # Ohm, the holding resistor while the loop solves itself
HOLD_CLOSED = 1.0           # Ohm, while the sweep runs
HOLD_SHARE = 1e-2           # largest holding current at any point, as a share of I_B
SWEEP_MIDDLE = 0.15         # V at the core node for the closed-loop operating point


def _sweep_deck(folder, name, title, body, temps, lets, vectors, before=()):
    """Run body with vs swept at every temperature; before lists the control lines ahead of each sweep."""
    start, stop, step = SWEEP
    control = [".control", "set wr_singlescale", "set wr_vecnames"]
    for temp in temps:
        control += [f"option temp={temp:g}", *before, f"dc vs {start:g} {stop:g} {step:g}", *lets,
                    f"wrdata {name}_{temp:g}.dat " + " ".join(vectors)]
    lines = [f"{name}: {title}", *body, "", *control, ".endc", ".end", ""]
    run_deck(folder, name, "\n".join(lines), stepping=True)
    return _tables(folder, name, temps, vectors)


def follower_runs(folder, header, netlist, index, supply, temps=BLOCK_TEMPS):
    """{temp: {v, offset_<index>, ib_<index>, hold_<index>[, input]}} of the follower at one supply."""
    nominal = supply == NOMINAL_SUPPLY
    body = [f'.include "{header}"', f'.include "{netlist}"', f'.include "{FIXTURE}"', "",
            ".option itl1=500 itl2=500", f"vs  s  0  {SWEEP_MIDDLE:g}", "vmi  s  si  0",
            f"vdd  vdd  0  {supply:g}", "xbias  vdd  0  ibb  vref_bias", "xsense  vdd  ibb  ib_sense",
            "xbuf  vdd  0  si  out  out  ibb  vref_buf",
            "vhold  hold  0  0", f"rhold  ibb  hold  {HOLD_OPEN:g}"]
    lets = [f"let offset_{index} = v(out) - v(s)", f"let ib_{index} = abs(i(v.xsense.vmeter))",
            f"let hold_{index} = i(vhold)"] + (["let input = i(vmi)"] if nominal else [])
    vectors = [f"offset_{index}", f"ib_{index}", f"hold_{index}"] + (["input"] if nominal else [])
    before = [f"alter vs dc={SWEEP_MIDDLE:g}", f"alter rhold resistance={HOLD_OPEN:g}", "op",
              "let held = v(ibb)", "alter vhold dc = $&held", f"alter rhold resistance={HOLD_CLOSED:g}"]
    tables = _sweep_deck(folder, f"follower{index}", f"follower and its bias at {supply:g} V, core node forced",
                         body, temps, lets, vectors, before)
    for temp, table in tables.items():
        share = float(np.max(np.abs(table[f"hold_{index}"]) / table[f"ib_{index}"]))
        if not share <= HOLD_SHARE:
            raise SpiceError(f"follower{index} at {temp:g} C: the source holding ibn carries {share:.3g} of I_B, "
                             f"more than {HOLD_SHARE:g}, so the held bias is not the self-biased one")
    return tables


def array_runs(folder, header, netlist, temps=BLOCK_TEMPS):
    """{temp: {v, off, input, offset_<k>, ib_<k>, hold_<k>}}, currents in A out of vcore."""
    body = [f'.include "{header}"', f'.include "{netlist}"', "", f"vs  s  0  {SWEEP_MIDDLE:g}",
            "vdt  vdt  0  {vdd}", "vmo  s  so  0", "xtrim  vdt  so  0  " + "  ".join(["0"] * TRIM_PINS) + "  vref_trim"]
    tables = _sweep_deck(folder, "array", "vref_trim at code 0, core node forced", body, temps,
                         ["let off = i(vmo)"], ["off"])
    for index, supply in enumerate(SUPPLIES):
        for temp, table in follower_runs(folder, header, netlist, index, supply, temps).items():
            if not np.array_equal(table["v"], tables[temp]["v"]):
                raise SpiceError(f"follower{index} at {temp:g} C was swept over other points than the array")
            tables[temp].update({name: values for name, values in table.items() if name != "v"})
    return tables


# ------------------------------------------------------------------------------
# Mismatch of single units
# ------------------------------------------------------------------------------
# The corner's MOS sections are swapped for their mismatch sections, and every
# copy is its own instance, so each draws its own sample under one fixed seed.

def mismatch_header(header):
    text = pathlib.Path(header).read_text()
    lines, swapped = [], 0
    for line in text.splitlines():
        words = line.split()
        if len(words) == 3 and words[0].lower() == ".lib" and pathlib.Path(words[1]).name in (
                "cornerMOSlv.lib", "cornerMOShv.lib"):
            if not words[2].endswith("_mismatch"):
                words[2] += "_mismatch"
            line = " ".join(words)
            swapped += 1
        lines.append(line)
    if swapped != 2:
        raise SpiceError(f"{header}: {swapped} MOS library lines found, not 2")
    return "\n".join(lines) + "\n"


def _mismatch_deck(folder, name, title, netlist, voltage, copies, temps, placed, measured):
    lines = [f"{name}: {title}, one sample each", '.include "mismatch_header.spice"', f'.include "{netlist}"', "",
             ".option itl1=500 itl2=500", f"vs  s  0  {voltage:.6g}", "vdd  vdd  0  {vdd}"]
    for index in range(copies):
        lines += placed(index)
    lines += ["", ".control", "set wr_singlescale", "set wr_vecnames"]
    values = {}
    for temp in temps:
        names = [f"{label}{index}" for index in range(copies) for label, _ in measured]
        lines += [f"option temp={temp:g}", "op"]
        lines += [f"let {label}{index} = {expression.format(index=index)}"
                  for index in range(copies) for label, expression in measured]
        lines.append(f"wrdata {name}_{temp:g}.dat " + " ".join(names))
    lines += [".endc", ".end", ""]
    run_deck(folder, name, "\n".join(lines), stepping=True)
    for temp in temps:
        table = read_table(pathlib.Path(folder) / f"{name}_{temp:g}.dat", names)
        values[temp] = {label: np.array([float(table[f"{label}{index}"][0]) for index in range(copies)])
                        for label, _ in measured}
    return values


def mismatch_runs(folder, header, units, netlist, voltage, copies=MISMATCH_COPIES, temps=MISMATCH_TEMPS):
    """{temp: {t: array, b: array}} unit currents at voltage, and the follower offsets at 27 C.

    The followers are run at 27 C alone, because with forty self-biased copies
    an operating point at a far temperature can fall back to a transient one
    and leave them at a false state.
    """
    folder = pathlib.Path(folder)
    (folder / "mismatch_header.spice").write_text(mismatch_header(header))
    cascode, top, bottom = (units[role] for role in ("cascode", "top", "bottom"))

    def unit(index):
        return [f"vmt{index}  s  st{index}  0",
                f"xc{index}  vdd  0  cas{index}  0  {cascode[0]}  {cascode[1]}",
                f"xt{index}  cas{index}  0  st{index}  0  {top[0]}  {top[1]}",
                f"vmb{index}  s  sb{index}  0",
                f"xb{index}  0  0  sb{index}  sb{index}  {bottom[0]}  {bottom[1]}"]

    def follower(index):
        return [f"xbias{index}  vdd  0  ib{index}  vref_bias",
                f"xbuf{index}  vdd  0  s  out{index}  out{index}  ib{index}  vref_buf"]

    currents = _mismatch_deck(folder, "mismatch_units", "single units", netlist, voltage, copies, temps, unit,
                              [("t", "-i(vmt{index})"), ("b", "i(vmb{index})")])
    offsets = _mismatch_deck(folder, "mismatch_followers", "followers with their own bias", netlist, voltage,
                             copies, (FOLLOWER_TEMP,), follower, [("o", "v(out{index}) - v(s)")])
    return currents, offsets[FOLLOWER_TEMP]["o"]
