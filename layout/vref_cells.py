# ==============================================================================
# vref_cells.py  vref_core and vref_trim layouts, common centroid
# ==============================================================================
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kit import BUS_PITCH, NTAP_SIZE, TAP_GAP, TAP_WIDTH, WELL_EDGE, Canvas, Device, snap, write  # noqa: E402

# ------------------------------------------------------------------------------
# Units
# ------------------------------------------------------------------------------
CASCODE     = {"kind": "nmos",   "w": 132.0, "l": 3.0}
TOP         = {"kind": "nmos",   "w": 22.0,  "l": 0.5}
BOTTOM      = {"kind": "pmosHV", "w": 5.0,   "l": 0.4}
SWITCH      = {"kind": "nmosHV", "w": 0.15,  "l": 0.45}
DRIVER_NMOS = {"kind": "nmosHV", "w": 0.3,   "l": 1.0}
DRIVER_PMOS = {"kind": "pmosHV", "w": 0.3,   "l": 1.0}

CORE_UNITS = 12
TRIM_BITS  = 4
DUMMIES    = 1

# ------------------------------------------------------------------------------
# Spacings (um)
# ------------------------------------------------------------------------------
NTAP_GAP   = 0.9     # P+ Activ to the well tie above it, clear of NBL.f

# ------------------------------------------------------------------------------
# Bit drivers (um, heights from the NMOS Activ of a slice)
# ------------------------------------------------------------------------------
SLICE         = 7.6
INVERTER_STEP = 2.6
SWITCH_X      = 5.2
DRIVER_GATE   = 1.25
DRIVER_PMOS_Y = 2.2
DRIVER_VDD    = 3.44
DRIVER_VSS    = -1.15
DRIVER_WELL   = (1.58, 3.82)
RAIL_ABOVE    = 5.2   # bottom-unit wells clear the driver ties' nBuLay by NBL.d

# driver row and vcore bus, from the bottom edge of vref_trim
DRIVER_Y      = 2.5
VCORE_Y       = 0.65

# ------------------------------------------------------------------------------
# Unit order
# ------------------------------------------------------------------------------
def binary_order(bits):
    """Bit of each of the 2**bits - 1 units, symmetric about the centre unit.

    Unit i (from 1) belongs to the bit set by its trailing zeros, so the
    largest bit takes every other place and the smallest the centre.
    """
    order = []
    for place in range(1, 2 ** bits):
        zeros = (place & -place).bit_length() - 1
        order.append(bits - 1 - zeros)
    return order


# ------------------------------------------------------------------------------
# Cascode, top and bottom rows
# ------------------------------------------------------------------------------
def draw_array(canvas, columns, buses_ab, buses_bc, y_rail):
    """Three rows of units over the Metal1 rail at y_rail.

    columns holds one dict a column: cas, source and bottom nets, or None for a
    dummy. buses_ab and buses_bc list the Metal2 buses below each gap, from the
    bottom up. Returns the extents that the rest of the cell needs.
    """
    layout = canvas.layout
    cascode, top, bottom = (Device(layout, spec) for spec in (CASCODE, TOP, BOTTOM))
    pitch = snap(cascode.width + 2 * TAP_GAP + TAP_WIDTH)
    x0 = snap(TAP_GAP + TAP_WIDTH + 1.0)
    centre_top = snap((cascode.width - top.width) / 2)
    centre_bottom = snap((cascode.width - bottom.width) / 2)

    # heights
    y_bottom = snap(y_rail + 1.2)
    y_ntap = snap(y_bottom + bottom.active.height() + NTAP_GAP)
    well_top = y_ntap + NTAP_SIZE + WELL_EDGE
    y_bc = [snap(well_top + 0.5 + BUS_PITCH * i) for i in range(len(buses_bc))]
    y_top = snap(y_bc[-1] + 1.0)
    y_ab = [snap(y_top + top.active.height() + 1.2 + BUS_PITCH * i) for i in range(len(buses_ab))]
    y_cascode = snap(y_ab[-1] + 1.5)
    y_vdd = snap(y_cascode + cascode.active.height() + 0.8)
    y_vss = snap(y_vdd + 0.8)
    x_first, x_last = x0 - TAP_GAP - TAP_WIDTH, x0 + pitch * (len(columns) - 1) + cascode.width + TAP_GAP + TAP_WIDTH
    bus_ab = dict(zip(buses_ab, y_ab))
    bus_bc = dict(zip(buses_bc, y_bc))
    landings = {name: [] for name in [*buses_ab, *buses_bc]}

    # substrate tie columns
    for index in range(len(columns) + 1):
        x = x0 + pitch * index - TAP_GAP - TAP_WIDTH
        canvas.tap("ptap1", x, y_rail, TAP_WIDTH, y_vss - y_rail)
        canvas.rect("m1", x + 0.07, y_rail, x + 0.23, y_vss)

    for index, nets in enumerate(columns):
        x = x0 + pitch * index
        tap_left, tap_right = x - TAP_GAP - TAP_WIDTH + 0.07, x + cascode.width + TAP_GAP + 0.23

        # cascode, gate tied right
        unit = canvas.place(CASCODE, x, y_cascode)
        pad = canvas.gate_contact(unit, unit.active.bottom - 0.34)
        reach = unit.left.left if nets is None else pad.left
        canvas.rect("m1", reach, pad.bottom, tap_right, pad.top)
        if nets is None:
            canvas.strip(unit.right, pad.top)
        else:
            canvas.strip(unit.right, y_vdd)
            canvas.via1(unit.right.center().x, y_vdd)

        # top unit under it, drain joined to the cascode source
        unit_top = canvas.place(TOP, x + centre_top, y_top)
        y_jog = unit.active.bottom - 1.0
        canvas.strip(unit.left, y_jog)
        canvas.rect("m1", unit.left.left, y_jog - 0.13, unit_top.left.right, y_jog + 0.13)
        canvas.strip(unit_top.left, y_jog)
        if nets is not None:
            canvas.via1(unit_top.left.center().x, bus_ab[nets["cas"]])
            landings[nets["cas"]].append(unit_top.left.center().x)
        pad = canvas.gate_contact(unit_top, unit_top.active.bottom - 0.34)
        reach = unit_top.right.right if nets is None else pad.right
        canvas.rect("m1", tap_left, pad.bottom, reach, pad.top)
        if nets is None:
            canvas.strip(unit_top.right, pad.bottom)
        else:
            canvas.strip(unit_top.right, bus_bc[nets["source"]] - 0.145)
            canvas.via1(unit_top.right.center().x, bus_bc[nets["source"]])
            landings[nets["source"]].append(unit_top.right.center().x)

        # bottom diode and its own n-well, tie above the device
        diode = canvas.place(BOTTOM, x + centre_bottom, y_bottom)
        x_ntap = snap(diode.active.center().x - NTAP_SIZE / 2)
        canvas.tap("ntap1", x_ntap, y_ntap, NTAP_SIZE, NTAP_SIZE)
        well = (diode.active.left - WELL_EDGE, diode.active.bottom - WELL_EDGE,
                diode.active.right + WELL_EDGE, y_ntap + NTAP_SIZE + WELL_EDGE)
        canvas.rect("nwell", *well)
        canvas.rect("tgo", *well)
        pad = canvas.gate_contact(diode, diode.active.bottom - 0.34)
        reach = diode.left.left if nets is None else pad.left
        canvas.rect("m1", reach, pad.bottom, diode.right.right, pad.top)
        canvas.strip(diode.right, y_rail)
        if nets is None:
            canvas.rect("m1", diode.left.left, pad.bottom, diode.left.right, y_ntap + 0.5)
        else:
            canvas.strip(diode.left, bus_bc[nets["bottom"]] + 0.145)
            canvas.via1(diode.left.center().x, bus_bc[nets["bottom"]])
            landings[nets["bottom"]].append(diode.left.center().x)

    canvas.bus(y_vdd, x_first, x_last)
    canvas.bus(y_rail, x_first, x_last, "m1")
    canvas.bus(y_vss, x_first, x_last, "m1")
    return {"x_first": x_first, "x_last": x_last, "y_vdd": y_vdd, "y_vss": y_vss,
            "buses": {**bus_ab, **bus_bc}, "landings": landings}


def draw_buses(canvas, array):
    """Each gap bus runs only between its outermost vias, to keep its load low."""
    for name, y in array["buses"].items():
        places = array["landings"][name]
        canvas.bus(y, min(places) - 0.3, max(places) + 0.3)


def with_dummies(units):
    """Dummy columns at both ends. Every terminal of a dummy is on vss, and the
    PMOS dummies sit in n-wells of their own tied to vss, so they put no
    junction on vcore."""
    return [None] * DUMMIES + units + [None] * DUMMIES


# ------------------------------------------------------------------------------
# vref_core
# ------------------------------------------------------------------------------
def draw_core(layout):
    canvas = Canvas(layout, "vref_core")
    columns = with_dummies([{"cas": "cas", "source": "vcore", "bottom": "vcore"}] * CORE_UNITS)
    array = draw_array(canvas, columns, ["cas"], ["vcore"], 0.5)
    x_mid = (array["x_first"] + array["x_last"]) / 2
    canvas.label("vdd", "m2", x_mid, array["y_vdd"])
    canvas.label("vss", "m1", x_mid, array["y_vss"])
    draw_buses(canvas, array)

    # vcore carried down to the bottom edge
    y_bus, y_edge = array["buses"]["vcore"], canvas.cell.dbbox().bottom
    canvas.via2(x_mid, y_bus)
    canvas.rect("m3", x_mid - 0.145, y_edge, x_mid + 0.145, y_bus + 0.19)
    canvas.edge_label("vcore", "m3", x_mid, y_edge)
    return canvas.cell


# ------------------------------------------------------------------------------
# Bit drivers and switches
# ------------------------------------------------------------------------------
def draw_slice(canvas, x, y, pin, source, y_source, y_vcore):
    """Two inverters from pin to the switch gate, the switch from source to vcore."""
    y_gate, y_pmos, y_vdd, y_vss = (y + offset for offset in (DRIVER_GATE, DRIVER_PMOS_Y, DRIVER_VDD, DRIVER_VSS))
    inverters = []
    for index in range(2):
        x_inverter = x + INVERTER_STEP * index
        nmos = canvas.place(DRIVER_NMOS, x_inverter, y)
        pmos = canvas.place(DRIVER_PMOS, x_inverter, y_pmos)
        canvas.rect("poly", nmos.gate.left, nmos.gate.top, nmos.gate.right, pmos.gate.bottom)
        canvas.rect("cont", nmos.gate.center().x - 0.08, y_gate - 0.08, nmos.gate.center().x + 0.08, y_gate + 0.08)
        canvas.rect("m1", nmos.gate.center().x - 0.13, y_gate - 0.13, nmos.gate.center().x + 0.13, y_gate + 0.13)
        canvas.rect("m1", nmos.right.left, nmos.right.bottom, nmos.right.right, pmos.right.top)
        canvas.strip(nmos.left, y_vss)
        canvas.strip(pmos.left, y_vdd)
        inverters.append((nmos, pmos))

    # pin into the first gate
    first = inverters[0][0].gate.center().x
    canvas.stack(first, y_gate)
    canvas.rect("m3", first - 0.145, 0.0, first + 0.145, y_gate + 0.19)
    canvas.label(pin, "m3", first, 0.15)

    # first output to the second gate
    second = inverters[1][0]
    canvas.rect("m1", inverters[0][0].right.left, y_gate - 0.13, second.gate.center().x + 0.13, y_gate + 0.13)

    # switch, gate from the second output
    switch = canvas.place(SWITCH, x + SWITCH_X, y)
    pad = canvas.gate_contact(switch, y_gate)
    canvas.rect("m1", second.right.left, y_gate - 0.13, pad.right, y_gate + 0.13)
    for strip in (switch.left, switch.right):
        canvas.rect("m1", strip.center().x - 0.13, y - 0.04, strip.center().x + 0.13, y + 0.34)
    x_drain, x_source = switch.left.center().x, switch.right.center().x
    canvas.via1(x_drain, y + 0.15)
    canvas.rect("m2", x_drain - 0.145, y_vcore, x_drain + 0.145, y + 0.3)
    canvas.stack(x_source, y + 0.15)
    canvas.rect("m3", x_source - 0.145, y + 0.15 - 0.19, x_source + 0.145, y_source + 0.19)
    canvas.via2(x_source, y_source)

    # n-well tie over the switch
    canvas.tap("ntap1", x + SWITCH_X, y_pmos, NTAP_SIZE, NTAP_SIZE)
    canvas.rect("m1", x + SWITCH_X + 0.08, y_pmos + 0.5, x + SWITCH_X + NTAP_SIZE - 0.08, y_vdd)
    return x_source


# ------------------------------------------------------------------------------
# vref_trim
# ------------------------------------------------------------------------------
def draw_trim(layout):
    canvas = Canvas(layout, "vref_trim")
    order = binary_order(TRIM_BITS)
    columns = with_dummies([{"cas": f"tcas{bit}", "source": f"tsrc{bit}", "bottom": f"bsrc{bit}"} for bit in order])
    bits = list(range(TRIM_BITS))
    buses_bc = [f"bsrc{bit}" for bit in bits] + [f"tsrc{bit}" for bit in bits]
    y_driver = DRIVER_Y
    y_rail = snap(y_driver + RAIL_ABOVE)
    array = draw_array(canvas, columns, [f"tcas{bit}" for bit in bits], buses_bc, y_rail)

    # drivers, highest bit first, top bits then bottom bits
    slices = [(f"tmod{bit}", f"tsrc{bit}") for bit in reversed(bits)] + [(f"bmod{bit}", f"bsrc{bit}") for bit in reversed(bits)]
    x_mid = (array["x_first"] + array["x_last"]) / 2
    x_slices = snap(x_mid - SLICE * len(slices) / 2)
    y_vcore = VCORE_Y
    for index, (pin, source) in enumerate(slices):
        riser = draw_slice(canvas, x_slices + SLICE * index, y_driver, pin, source, array["buses"][source], y_vcore - 0.15)
        array["landings"][source].append(riser)
    draw_buses(canvas, array)
    x_end = x_slices + SLICE * len(slices)

    # driver supplies and well
    y_vdd, y_vss = y_driver + DRIVER_VDD, y_driver + DRIVER_VSS
    canvas.rect("nwell", x_slices - 0.8, y_driver + DRIVER_WELL[0], x_end, y_driver + DRIVER_WELL[1])
    canvas.rect("tgo", x_slices - 0.8, y_driver - 0.55, x_end, y_driver + DRIVER_WELL[1])
    canvas.bus(y_vdd, x_slices - 1.6, x_end - 0.6, "m1")
    canvas.tap("ptap1", array["x_first"], y_vss - 0.15, array["x_last"] - array["x_first"], TAP_WIDTH)
    canvas.bus(y_vss, array["x_first"], array["x_last"], "m1")
    for x in (array["x_first"], array["x_last"] - TAP_WIDTH):
        canvas.tap("ptap1", x, y_vss + 0.15, TAP_WIDTH, y_rail - y_vss - 0.15)
        canvas.rect("m1", x + 0.07, y_vss, x + 0.23, y_rail)
    canvas.bus(y_vcore, x_slices - 0.8, x_end, "m2")

    # vdd from the cascode drains down to the drivers
    x_vdd = x_slices - 1.4
    canvas.stack(x_vdd, y_vdd)
    canvas.rect("m3", x_vdd - 0.145, y_vdd - 0.19, x_vdd + 0.145, array["y_vdd"] + 0.19)
    canvas.via2(x_vdd, array["y_vdd"])

    canvas.label("vdd", "m2", x_mid, array["y_vdd"])
    canvas.label("vss", "m1", x_mid, array["y_vss"])
    canvas.label("vcore", "m2", x_mid, y_vcore)
    return canvas.cell


# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------


def main():
    for draw in (draw_core, draw_trim):
        write(draw)


main()
