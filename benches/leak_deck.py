#!/usr/bin/env python3
# ==============================================================================
# leak_deck.py  writes the core-node leakage bench from the cells
# ==============================================================================
"""Writes benches/leak.sp (or the file named) from cells/vref_top.spice and
the cells that it places. Every MOS terminal on the core node is listed, so a
device added to a cell enters the bench when the deck is written again."""

import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
CELLS = ROOT / "cells"
TOP = "vref_top"
NODE = "vcore"
COPIES = (("low", "0"), ("nominal", "{nominal}"), ("high", "255"))
TERMINALS = ("d", "g", "s", "b")
MOS = re.compile(r"sg13_(lv|hv)_(nmos|pmos)")
NO_DC = {"cparasitic", "cap_cmim"}
TRIM_UNIT = re.compile(r"x([tb])(\d)\d\d$")
SWITCH = re.compile(r"xs([tb])(\d)")


# ------------------------------------------------------------------------------
# Netlist reading
# ------------------------------------------------------------------------------

def subcircuits(folder=CELLS):
    """Ports and instance lines of every subcircuit in the cells, by name."""
    found = {}
    for path in sorted(folder.glob("*.spice")):
        name = None
        for raw in path.read_text().splitlines():
            line = raw.split("$")[0].strip()
            if not line or line.startswith("*"):
                continue
            words = line.split()
            if words[0].lower() == ".subckt":
                name = words[1]
                ports = [word for word in words[2:] if "=" not in word]
                found[name] = {"ports": ports, "devices": []}
            elif words[0].lower() == ".ends":
                name = None
            elif name and words[0][0].lower() == "x":
                nodes = [word for word in words[1:] if "=" not in word]
                found[name]["devices"].append((words[0].lower(), nodes[:-1], nodes[-1]))
            elif name and not words[0].startswith("."):
                raise ValueError(f"{path.name}: {words[0]} is not a subcircuit instance, so its current can't be read")
    return found


def _net(instance, name, outer, top):
    """A cell's net as seen from vref_top: ("port", name), ("net", name) or ("inner", path)."""
    if name in outer:
        net = outer[name]
        return ("port", net) if net in top["ports"] else ("net", net)
    return ("inner", f"{instance}.{name}")


def switched_nets(cell, devices, inner):
    """{net: switch instance} for every trim switch between the core node and a bit's units.

    A switch is a MOS named xs<t|b><bit> with one channel terminal on the core
    node. The net on its other channel terminal carries that bit's units."""
    found = {}
    for device, device_nodes, model in devices:
        if not SWITCH.fullmatch(device):
            continue
        if not MOS.fullmatch(model) or len(device_nodes) != 4:
            raise ValueError(f"{cell}: switch {device} ({model}) is not a four-terminal MOS")
        drain, _, source, _ = device_nodes
        if (drain in inner) == (source in inner):
            raise ValueError(f"{cell}: switch {device} must have exactly one channel terminal on {NODE}")
        found[source if drain in inner else drain] = device
    return found


def core_terminals(cells):
    """(path, cell, model, terminals, drain, role, net) for every device on the core node.

    terminals are those on the core node, or for a unit behind a trim switch
    those on the switched net. drain is the device's drain net as ("port",
    name) for a port of vref_top, ("net", name) for a net inside vref_top, or
    ("inner", instance.name) inside a cell. role is "unit" for a device on the
    core node, "switched" for a unit behind a trim switch and "switch" for the
    switch itself. net is the net that the terminals sit on, as drain is given."""
    if TOP not in cells:
        raise ValueError(f"the cells hold no subcircuit {TOP}")
    top = cells[TOP]
    listed = []
    for instance, nodes, cell in top["devices"]:
        if NODE not in nodes or cell in NO_DC:
            continue
        if MOS.fullmatch(cell) or cell not in cells:
            raise ValueError(f"{TOP}: {instance} ({cell}) on {NODE} is not one of the project's cells")
        ports = cells[cell]["ports"]
        if len(ports) != len(nodes):
            raise ValueError(f"{TOP}: {instance} has {len(nodes)} nodes, {cell} has {len(ports)} ports")
        inner = {ports[index] for index, node in enumerate(nodes) if node == NODE}
        outer = dict(zip(ports, nodes))
        devices = cells[cell]["devices"]
        switched = switched_nets(cell, devices, inner)
        for device, device_nodes, model in devices:
            on_node = [terminal for terminal, node in zip(TERMINALS, device_nodes) if node in inner]
            role, net = "unit", ("port", NODE)
            if device in switched.values():
                role = "switch"
                net = _net(instance, next(node for node in (device_nodes[0], device_nodes[2]) if node not in inner),
                           outer, top)
            elif not on_node:
                behind = {node for node in device_nodes if node in switched}
                if len(behind) > 1:
                    raise ValueError(f"{cell}: {device} sits behind two trim switches")
                if not behind:
                    continue
                net_name = behind.pop()
                on_node = [terminal for terminal, node in zip(TERMINALS, device_nodes) if node == net_name]
                role, net = "switched", _net(instance, net_name, outer, top)
            if model in NO_DC:
                continue
            if not MOS.fullmatch(model) or len(device_nodes) != 4:
                raise ValueError(f"{cell}: {device} ({model}) on {NODE} has no terminal currents in the bench")
            listed.append((f"{instance}.{device}", cell, model, on_node,
                           _net(instance, device_nodes[0], outer, top), role, net))
    if not listed:
        raise ValueError(f"no device of {TOP} touches {NODE}")
    return listed


# ------------------------------------------------------------------------------
# Deck text
# ------------------------------------------------------------------------------

def probe(copy, path, model, quantity):
    return f"@n.x{copy}.{path}.n{model}[{quantity}]"


def deck_node(copy, net):
    """The voltage of a net in one copy, as an expression of the deck."""
    kind, name = net
    if kind != "port":
        return f"v(x{copy}.{name})"
    if name == "vss":
        return "0"
    if name == NODE:
        return f"v(x{copy}.{NODE})"
    if name in ("vdd", "vout"):
        return "v(vdd)" if name == "vdd" else f"v(vout_{copy})"
    match = re.fullmatch(r"([tb])mod(\d)", name)
    if not match:
        raise ValueError(f"{TOP} port {name} has no net in the bench")
    return f"v({copy}_{match[1]}{match[2]})"


def unit_state(copy, path, cell, pattern=TRIM_UNIT):
    """'1' for a unit that is always on, else the test of its trim pin."""
    if cell != "vref_trim":
        return "1"
    match = pattern.fullmatch(path.split(".")[-1])
    if not match:
        raise ValueError(f"{path}: a trim device on {NODE} must be named x<t|b><bit><unit> or xs<t|b><bit>")
    side, bit = match.groups()
    return f"(v({copy}_{side}{bit}) gt v(vdd)/2)"


def switch_lines(copy, path, cell, model, net):
    """An on switch leaks at its gate and bulk, an off one all that enters it from the core node."""
    name = f"{copy}_{path.replace('.', '_')}"
    rest = f"abs({probe(copy, path, model, 'ige')}) + abs({probe(copy, path, model, 'ibe')})"
    return [f"let {name}_high = v(x{copy}.{NODE}) ge {deck_node(copy, net)}",
            f"let {name}_term = abs({name}_high * {probe(copy, path, model, 'ide')}"
            f" + (1 - {name}_high) * {probe(copy, path, model, 'ise')})",
            f"let {name}_on = {unit_state(copy, path, cell, SWITCH)}",
            f"let {copy}_leak = {copy}_leak + {name}_on * ({rest}) + (1 - {name}_on) * {name}_term"]


def device_lines(copy, path, cell, model, on_node, drain, role="unit", net=("port", NODE)):
    """Leakage of one device, the top gate current, and the core current of a bottom unit.

    A unit behind an off trim switch adds nothing, because all that it draws
    passes the switch, which is counted itself."""
    if role == "switch":
        return switch_lines(copy, path, cell, model, net)
    name = f"{copy}_{path.replace('.', '_')}"
    if "d" in on_node:
        raise ValueError(f"{path}: a drain on {NODE} is not a unit of the core")
    other = " + ".join(f"abs({probe(copy, path, model, f'i{letter}e')})" for letter in on_node if letter in "gb")
    if "s" not in on_node:
        return [f"let {copy}_leak = {copy}_leak + {other}"]
    lines = [f"let {name}_high = {deck_node(copy, net)} ge {deck_node(copy, drain)}",
             f"let {name}_term = abs({name}_high * {probe(copy, path, model, 'ide')}"
             f" + (1 - {name}_high) * {probe(copy, path, model, 'ise')})"]
    whole = f"{name}_term + {other}" if other else f"{name}_term"
    excess = f"abs({name}_term - abs({probe(copy, path, model, 'ids')}))"
    on_leak = f"{excess} + {other}" if other else f"abs({probe(copy, path, model, 'ibe')})"
    on = unit_state(copy, path, cell)
    if on == "1":
        share, rest = "", ""
    else:
        lines.append(f"let {name}_on = {on}")
        share = f"{name}_on * "
        rest = "" if role == "switched" else f" + (1 - {name}_on) * ({whole})"
    lines.append(f"let {copy}_leak = {copy}_leak + {share}({on_leak}){rest}")
    if "b" not in on_node:
        lines.append(f"let {copy}_gate = {copy}_gate + {share}{excess}")
    if model.endswith("pmos"):
        lines.append(f"let {copy}_core = {copy}_core + {share}abs({probe(copy, path, model, 'ids')})")
    return lines


HEAD = """leak: leakage and gate current at the core node, three trim codes
* ==============================================================================
* leak.sp  core-node leakage as a share of the core current
* ==============================================================================
* Generated by benches/leak_deck.py from the cells. Do not edit.
.include ../cells/vref_top.spice
.include fixture.inc
.include nominal.inc

* ------------------------------------------------------------------------------
* Supply and units under test
* ------------------------------------------------------------------------------
vsup   supply  0    {vdd}
rsup   supply  vdd  10
"""

METHOD = """
* Every MOS terminal on vcore is read at the operating point. PSP names the
* channel terminals by potential, so ide belongs to whichever of drain and
* source is higher, and the deck picks by the node voltages. The core current
* is the channel current of the on bottom diodes. Leakage is the bulk current
* of every on unit, the gate and bulk current of every on trim switch, all
* that enters an off switch from vcore, and every gate on vcore. The
* source-side gate current of the on top units belongs to the top device
* itself and is printed apart as gate_pct.
"""


def deck(cells):
    listed = core_terminals(cells)
    text = [HEAD]
    for copy, code in COPIES:
        pins = " ".join(f"{copy}_{side}{bit}" for side in "tb" for bit in (3, 2, 1, 0))
        text.append(f"xpins_{copy}  vdd  {pins}  trim_pins  code={code}\n")
        text.append(f"x{copy}  vdd  0  vout_{copy}  {pins}  vref_top\n")
        text.append(f"cadc_{copy}  vout_{copy}  0  0.2p\n")
    text.append(METHOD)
    text.append(".control\nop\n")
    for copy, _ in COPIES:
        text.append(f"\n* {copy} code\n")
        text.append(f"let {copy}_leak = 0\nlet {copy}_gate = 0\nlet {copy}_core = 0\n")
        for entry in listed:
            text.extend(line + "\n" for line in device_lines(copy, *entry))
        text.append(f"let leak_{copy}_pct = 100 * {copy}_leak / {copy}_core\n")
        text.append(f"let gate_{copy}_pct = 100 * {copy}_gate / {copy}_core\n")
        text.append(f"let core_{copy}_na = {copy}_core * 1e9\n")
        text.append(f"let ib_na = @n.x{copy}.xbias.xout.nsg13_lv_nmos[ids] * 1e9\n")
        text.append(f"print leak_{copy}_pct gate_{copy}_pct core_{copy}_na ib_na\n")
    text.append("\n* worst code\n")
    for figure in ("leak", "gate"):
        text.append(f"let {figure}_pct = {figure}_low_pct\n")
        for copy, _ in COPIES[1:]:
            text.append(f"let {figure}_pct = {figure}_pct + ({figure}_{copy}_pct gt {figure}_pct)"
                        f" * ({figure}_{copy}_pct - {figure}_pct)\n")
    text.append("print leak_pct gate_pct\n.endc\n.end\n")
    return "".join(text)


if __name__ == "__main__":
    target = pathlib.Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "benches" / "leak.sp"
    try:
        target.write_text(deck(subcircuits()))
    except (OSError, ValueError) as error:
        sys.exit(f"leak_deck: {error}")
