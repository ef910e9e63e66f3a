# ==============================================================================
# netlist.py  unit devices of the 2T core, read from a netlist
# ==============================================================================

import collections
import pathlib
import re

NUMBER = re.compile(r"^([0-9.eE+-]+)(meg|[fpnumk]?)$", re.I)
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
CELL = "vref_core"


def value(text):
    """A SPICE number with its scale letter, as a float."""
    match = NUMBER.match(text)
    if not match:
        raise ValueError(f"'{text}' is not a SPICE number")
    return float(match[1]) * SCALE[match[2].lower()]


def devices(path, cell=CELL):
    """(name, nodes, model, parameters) of every instance in one subcircuit."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ValueError(f"no netlist {path}")
    found, inside = [], False
    lines = []
    for raw in path.read_text().splitlines():
        line = raw.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = words[1] == cell
        elif keyword == ".ends":
            inside = False
        elif inside and keyword[0] == "x":
            nodes = [word for word in words[1:] if "=" not in word]
            parameters = " ".join(word for word in words[1:] if "=" in word)
            found.append((words[0], nodes[:-1], nodes[-1], parameters))
    if not found:
        raise ValueError(f"{path.name} holds no instances of subcircuit {cell}")
    return found


# ------------------------------------------------------------------------------
# Units of the core
# ------------------------------------------------------------------------------
# The model takes every unit of a kind as equal. The parameters that most units
# of a kind share stand for all of them, so one odd unit is not followed.

def _role(nodes, model):
    if len(nodes) != 4:
        return None
    drain, gate, source, bulk = nodes
    channel = {drain, source}
    if model == "sg13_lv_nmos" and gate == "vss" and bulk == "vss":
        if channel == {"vdd", "cas"}:
            return "cascode"
        if channel == {"cas", "vcore"}:
            return "top"
    if model == "sg13_hv_pmos" and gate == "vss" and channel == {"vss", "vcore"} and bulk == "vcore":
        return "bottom"
    return None


def core_units(path):
    """{role: (model, parameters, count, squares)} for cascode, top and bottom."""
    kinds = collections.defaultdict(collections.Counter)
    for name, nodes, model, parameters in devices(path):
        role = _role(nodes, model)
        if role:
            kinds[role][(model, parameters)] += 1
    units = {}
    for role in ("cascode", "top", "bottom"):
        if not kinds[role]:
            raise ValueError(f"{CELL} holds no {role} unit")
        (model, parameters), count = kinds[role].most_common(1)[0]
        sizes = dict(word.split("=", 1) for word in parameters.split())
        if "w" not in sizes or "l" not in sizes:
            raise ValueError(f"{CELL} {role} unit gives no w and l: {parameters}")
        units[role] = (model, parameters, sum(kinds[role].values()), value(sizes["w"]) / value(sizes["l"]))
    return units
