#!/usr/bin/env python3
# ==============================================================================
# leak_deck.py  core-node leakage deck written from the netlist
# ==============================================================================
"""Writes the leakage deck from the netlist that is simulated, schematic or
extracted, so every MOS terminal on the core node is listed by its wiring and
not by its name. Run as a sign-off command bench (benches/leak.py), or as
`python3 benches/leak_deck.py OUT.sp` to see the deck of the schematic cells."""

import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
CELLS = ROOT / "cells"
TOP = "vref_top"
NODE = "vcore"
SUPPLIES = ("vdd", "vss")
COPIES = (("low", "0"), ("nominal", "{nominal}"), ("high", "255"))
TERMINALS = ("d", "g", "s", "b")
MOS = re.compile(r"sg13_(lv|hv)_(nmos|pmos)")
NO_DC = {"cparasitic", "cap_cmim"}


# ------------------------------------------------------------------------------
# Netlist reading
# ------------------------------------------------------------------------------

def subcircuits(*sources):
    """Ports and MOS or subcircuit instances of every subcircuit, by name.

    sources are netlist files or folders of *.spice files. Capacitors carry no
    DC current and are skipped; any other element fails, because its current
    at the core node can't be read."""
    paths = []
    for source in sources or (CELLS,):
        source = pathlib.Path(source)
        paths += sorted(source.glob("*.spice")) if source.is_dir() else [source]
    found = {}
    for path in paths:
        name = None
        for raw in path.read_text().splitlines():
            line = raw.split("$")[0].strip()
            if not line or line.startswith("*"):
                continue
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                name = words[1]
                ports = [word for word in words[2:] if "=" not in word]
                found[name] = {"ports": ports, "devices": []}
            elif keyword == ".ends":
                name = None
            elif name and keyword[0] == "x":
                nodes = [word for word in words[1:] if "=" not in word]
                found[name]["devices"].append((keyword, nodes[:-1], nodes[-1]))
            elif name and keyword[0] == "c" and len(words) == 4:
                continue
            elif name and not keyword.startswith("."):
                raise ValueError(f"{path.name}: {words[0]} is not a subcircuit instance, so its current can't be read")
    return found


# ------------------------------------------------------------------------------
# Devices on the core node
# ------------------------------------------------------------------------------

def _mos(cell, device, nodes, model):
    if not MOS.fullmatch(model) or len(nodes) != 4:
        raise ValueError(f"{cell}: {device} ({model}) on {NODE} has no terminal currents in the bench")


def core_terminals(cells):
    """(path, model, terminals, far, role, near, gate) for every device on the core node.

    near is the net on which the listed terminals sit: the core node, or the
    net behind a trim switch. far is the device's other channel net, for the
    choice between ide and ise. role is "unit" for a device on the core node,
    "switch" for a trim switch and "switched" for a device behind one. gate is
    the switch's gate net, which gives the on state. Nets are given as
    ("port", name) for a port of vref_top, else ("inner", instance.name).

    A trim switch is a MOS with one channel terminal on the core node and its
    gate on a net that is neither a supply nor the core node."""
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
        outer = dict(zip(ports, nodes))
        inner = {port for port, node in outer.items() if node == NODE}
        quiet = inner | {port for port, node in outer.items() if node in SUPPLIES}

        def net(name):
            return ("port", outer[name]) if name in outer else ("inner", f"{instance}.{name}")

        switched = {}
        devices = [entry for entry in cells[cell]["devices"] if entry[2] not in NO_DC]
        for device, device_nodes, model in devices:
            channel = [device_nodes[0], device_nodes[2]] if len(device_nodes) == 4 else []
            if not (set(channel) & inner) or device_nodes[1] in quiet:
                continue
            _mos(cell, device, device_nodes, model)
            if not model.endswith("nmos") or all(node in inner for node in channel):
                raise ValueError(f"{cell}: switch {device} must be an NMOS with exactly one channel terminal on {NODE}")
            behind = next(node for node in channel if node not in inner)
            if behind in outer:
                raise ValueError(f"{cell}: switch {device} joins {NODE} to the port {behind}")
            switched[behind] = (device, net(device_nodes[1]))
            listed.append((f"{instance}.{device}", model, ["d" if device_nodes[0] in inner else "s"],
                           net(behind), "switch", ("port", NODE), net(device_nodes[1])))
        for device, device_nodes, model in devices:
            if device in {entry[0] for entry in switched.values()}:
                continue
            on_node = [letter for letter, node in zip(TERMINALS, device_nodes) if node in inner]
            role, near, gate = "unit", ("port", NODE), None
            if not on_node:
                behind = {node for node in device_nodes if node in switched}
                if not behind:
                    continue
                if len(behind) > 1:
                    raise ValueError(f"{cell}: {device} sits behind two trim switches")
                name = behind.pop()
                on_node = [letter for letter, node in zip(TERMINALS, device_nodes) if node == name]
                role, near, gate = "switched", net(name), switched[name][1]
            _mos(cell, device, device_nodes, model)
            channel = [letter for letter in on_node if letter in "ds"]
            if len(channel) == 2:
                raise ValueError(f"{cell}: {device} has both channel terminals on one net")
            far = net(device_nodes[2] if channel == ["d"] else device_nodes[0]) if channel else None
            listed.append((f"{instance}.{device}", model, on_node, far, role, near, gate))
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


def device_lines(copy, path, model, on_node, far, role="unit", near=("port", NODE), gate=None):
    """Leakage of one device, the top gate current, and the core current of a bottom unit.

    An on switch leaks at its gate and bulk, an off one all that enters it from
    the core node. A device behind an off switch adds nothing, because all that
    it draws passes the switch, which is counted itself."""
    name = f"{copy}_{path.replace('.', '_')}"
    other = " + ".join(f"abs({probe(copy, path, model, f'i{letter}e')})" for letter in on_node if letter in "gb")
    lines = []
    if role != "unit":
        lines.append(f"let {name}_on = ({deck_node(copy, gate)} gt v(vdd)/2)")
    if far is not None:
        lines += [f"let {name}_high = {deck_node(copy, near)} ge {deck_node(copy, far)}",
                  f"let {name}_term = abs({name}_high * {probe(copy, path, model, 'ide')}"
                  f" + (1 - {name}_high) * {probe(copy, path, model, 'ise')})"]
    if role == "switch":
        rest = f"abs({probe(copy, path, model, 'ige')}) + abs({probe(copy, path, model, 'ibe')})"
        return lines + [f"let {copy}_leak = {copy}_leak + {name}_on * ({rest}) + (1 - {name}_on) * {name}_term"]
    share = f"{name}_on * " if role == "switched" else ""
    if far is None:
        return lines + [f"let {copy}_leak = {copy}_leak + {share}({other})"]
    excess = f"abs({name}_term - abs({probe(copy, path, model, 'ids')}))"
    own = f"{excess} + {other}" if other else f"abs({probe(copy, path, model, 'ibe')})"
    lines.append(f"let {copy}_leak = {copy}_leak + {share}({own})")
    if "b" not in on_node:
        lines.append(f"let {copy}_gate = {copy}_gate + {share}{excess}")
    if model.endswith("pmos"):
        lines.append(f"let {copy}_core = {copy}_core + {share}abs({probe(copy, path, model, 'ids')})")
    return lines


HEAD = """leak: leakage and gate current at the core node, three trim codes
* ==============================================================================
* leak  core-node leakage as a share of the core current
* ==============================================================================
* Written by benches/leak_deck.py from the netlist that is simulated.
{includes}
* ------------------------------------------------------------------------------
* Supply and units under test
* ------------------------------------------------------------------------------
vsup   supply  0    {{vdd}}
rsup   supply  vdd  10
"""

METHOD = """
* Every MOS terminal on vcore, and behind each trim switch, is read at the
* operating point. PSP names the channel terminals by potential, so ide
* belongs to whichever of drain and source is higher, and the deck picks by
* the node voltages. The core current is the channel current of the on bottom
* diodes. Leakage is the bulk current of every on unit, the gate and bulk
* current of every on trim switch, all that enters an off switch from vcore,
* and every gate on vcore. The source-side gate current of the on top units
* belongs to the top device itself and is printed apart as gate_pct.
"""


def deck(cells, includes):
    """The deck text; includes are the files that the deck reads first."""
    listed = core_terminals(cells)
    text = [HEAD.format(includes="".join(f'.include "{path}"\n' for path in includes))]
    for copy, code in COPIES:
        pins = " ".join(f"{copy}_{side}{bit}" for side in "tb" for bit in (3, 2, 1, 0))
        text.append(f"xpins_{copy}  vdd  {pins}  trim_pins  code={code}\n")
        text.append(f"x{copy}  vdd  0  vout_{copy}  vadc_{copy}  adc_low  {pins}  vref_top\n")
        text.append(f"x{copy}_ib  vdd  x{copy}.ibn  ib_sense\n")
        text.append(f"cadc_{copy}  vout_{copy}  0  0.2p\n")
        text.append(f"xadcin_{copy}  vadc_{copy}  0  vdd  adc_input\n")
    text.append("radc_low  adc_low  0  10k\n")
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
        text.append(f"let ib_na = @n.x{copy}_ib.xrep.nsg13_lv_pmos[ids] * 1e9\n")
        text.append(f"print leak_{copy}_pct gate_{copy}_pct core_{copy}_na ib_na\n")
    text.append("\n* worst code\n")
    for figure in ("leak", "gate"):
        text.append(f"let {figure}_pct = {figure}_low_pct\n")
        for copy, _ in COPIES[1:]:
            text.append(f"let {figure}_pct = {figure}_pct + ({figure}_{copy}_pct gt {figure}_pct)"
                        f" * ({figure}_{copy}_pct - {figure}_pct)\n")
    text.append("print leak_pct gate_pct\n.endc\n.end\n")
    return "".join(text)


def schematic_includes():
    return [CELLS / "vref_top.spice", CELLS / "vref_core.spice", CELLS / "vref_trim.spice",
            CELLS / "vref_bias.spice", CELLS / "vref_buf.spice", CELLS / "vref_adc.spice",
            ROOT / "benches" / "fixture.inc", ROOT / "benches" / "nominal.inc"]


if __name__ == "__main__":
    try:
        if len(sys.argv) != 2:
            raise ValueError("name the deck to write")
        pathlib.Path(sys.argv[1]).write_text(deck(subcircuits(), schematic_includes()))
    except (OSError, ValueError) as error:
        sys.exit(f"leak_deck: {error}")
