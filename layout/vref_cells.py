# ==============================================================================
# vref_cells.py  vref_core and vref_trim layouts, common centroid
# ==============================================================================
import os

import pya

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
GRID       = 0.005
TAP_GAP    = 0.51    # NMOS Activ to substrate tie column
TAP_WIDTH  = 0.3
BUS_PITCH  = 0.7
BUS_WIDTH  = 0.3     # Metal2, kept under the 0.39 um wide-metal limit
RAIL_WIDTH = 0.28    # Metal1, kept under the 0.3 um wide-metal limit
WELL_EDGE  = 0.62    # NW.c1 and NW.e1 inside ThickGateOx
NTAP_SIZE  = 1.0     # NBL.a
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

LAYERS = {
    "activ": (1, 0), "psd": (14, 0), "poly": (5, 0), "cont": (6, 0),
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0),
    "nwell": (31, 0), "tgo": (44, 0),
    "m1pin": (8, 2), "m2pin": (10, 2), "m3pin": (30, 2),
    "m1text": (8, 25), "m2text": (10, 25), "m3text": (30, 25),
}


def snap(value):
    return round(round(value / GRID) * GRID, 3)


# ------------------------------------------------------------------------------
# Kit devices
# ------------------------------------------------------------------------------
class Device:
    """One PCell variant and the boxes that wiring needs, in its own frame."""

    cache = {}

    def __init__(self, layout, spec):
        key = (spec["kind"], spec["w"], spec["l"])
        if key not in Device.cache:
            params = {"w": f"{spec['w']:g}u", "l": f"{spec['l']:g}u", "ng": "1"}
            Device.cache[key] = layout.create_cell(spec["kind"], "SG13_dev", params)
        self.cell = Device.cache[key]
        boxes = lambda name: [shape.dbox for shape in self.cell.shapes(layout.layer(*LAYERS[name])).each()
                              if shape.is_box() or shape.is_polygon()]
        strips = sorted(boxes("m1"), key=lambda box: box.left)
        self.left, self.right = strips[0], strips[-1]
        self.gate = boxes("poly")[0]
        self.active = self.cell.dbbox_per_layer(layout.layer(*LAYERS["activ"]))
        self.width = self.active.width()


class Placed:
    """A device at (x, y): its strips, gate and Activ in cell coordinates."""

    def __init__(self, device, x, y):
        move = pya.DVector(x, y)
        self.device = device
        self.left = device.left.moved(move)
        self.right = device.right.moved(move)
        self.gate = device.gate.moved(move)
        self.active = device.active.moved(move)


# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------
class Canvas:
    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)

    def rect(self, layer, x1, y1, x2, y2):
        box = pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(box)

    def place(self, spec, x, y):
        device = Device(self.layout, spec)
        self.cell.insert(pya.DCellInstArray(device.cell.cell_index(), pya.DTrans(snap(x), snap(y))))
        return Placed(device, snap(x), snap(y))

    def tap(self, kind, x, y, width, height):
        params = {"w": f"{snap(width):g}u", "l": f"{snap(height):g}u"}
        cell = self.layout.create_cell(kind, "SG13_dev", params)
        self.cell.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(snap(x), snap(y))))

    def strip(self, box, y):
        """Metal1 strip of a device drawn on to height y."""
        self.rect("m1", box.left, min(box.bottom, y), box.right, max(box.top, y))

    def via1(self, x, y):
        self.rect("m1", x - 0.105, y - 0.145, x + 0.105, y + 0.145)
        self.rect("via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    def via2(self, x, y):
        self.rect("m2", x - 0.19, y - 0.19, x + 0.19, y + 0.19)
        self.rect("via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    def stack(self, x, y):
        """Metal1 to Metal3 at one point."""
        self.rect("m1", x - 0.145, y - 0.16, x + 0.145, y + 0.16)
        self.rect("via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.via2(x, y)

    def gate_contact(self, placed, y):
        """Poly from the gate to a contact centred at height y; returns the Metal1 pad."""
        gate, active = placed.gate, placed.active
        x = gate.center().x
        if y < active.bottom:
            self.rect("poly", gate.left, y - 0.15, gate.right, gate.bottom)
        else:
            self.rect("poly", gate.left, gate.top, gate.right, y + 0.15)
        self.rect("cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
        pad = pya.DBox(x - 0.13, y - 0.13, x + 0.13, y + 0.13)
        self.rect("m1", pad.left, pad.bottom, pad.right, pad.top)
        return pad

    def bus(self, y, x1, x2, layer="m2"):
        width = BUS_WIDTH if layer == "m2" else RAIL_WIDTH
        self.rect(layer, x1, y - width / 2, x2, y + width / 2)

    def label(self, name, metal, x, y, width=0.2):
        self.rect(f"{metal}pin", x - width / 2, y - width / 2, x + width / 2, y + width / 2)
        self.cell.shapes(self.layout.layer(*LAYERS[f"{metal}text"])).insert(pya.DText(name, snap(x), snap(y)))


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
    canvas.label("vcore", "m2", x_mid, array["buses"]["vcore"])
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
def picture(path_gds, path_png):
    view = pya.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(path_gds, "sg13g2")
    view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    view.max_hier()
    box = view.active_cellview().cell.dbbox()
    view.zoom_box(box.enlarged(1.0, 1.0))
    height = 900
    view.save_image(path_png, int(height * (box.width() + 2.0) / (box.height() + 2.0)), height)


def main():
    os.makedirs("build/gds", exist_ok=True)
    os.makedirs("doc", exist_ok=True)
    for draw in (draw_core, draw_trim):
        layout = pya.Layout()
        layout.technology_name = "sg13g2"
        layout.dbu = 0.001
        Device.cache = {}
        cell = draw(layout)
        path = f"build/gds/{cell.name}.gds"
        layout.write(path)
        picture(path, f"doc/layout_{cell.name}.png")
        box = cell.dbbox()
        print(f"{cell.name}: {box.width():.2f} x {box.height():.2f} um, {path}")


main()
