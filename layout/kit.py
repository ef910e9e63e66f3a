# ==============================================================================
# kit.py  SG13G2 device placement, ties and labels for cell scripts
# ==============================================================================
import os

import pya

GRID       = 0.005
BUS_WIDTH  = 0.3     # Metal2, kept under the 0.39 um wide-metal limit
RAIL_WIDTH = 0.28    # Metal1, kept under the 0.3 um wide-metal limit
BUS_PITCH  = 0.7
TAP_GAP    = 0.51    # NMOS Activ to substrate tie column
TAP_WIDTH  = 0.3
WELL_EDGE  = 0.62    # NW.c1 and NW.e1 inside ThickGateOx
NTAP_SIZE  = 1.0     # NBL.a

LAYERS = {
    "activ": (1, 0), "psd": (14, 0), "poly": (5, 0), "cont": (6, 0),
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0),
    "via3": (49, 0), "m4": (50, 0), "via4": (66, 0), "m5": (67, 0), "topvia1": (125, 0), "tm1": (126, 0),
    "nwell": (31, 0), "tgo": (44, 0),
    "m1pin": (8, 2), "m2pin": (10, 2), "m3pin": (30, 2), "m4pin": (50, 2), "m5pin": (67, 2),
    "m1text": (8, 25), "m2text": (10, 25), "m3text": (30, 25), "m4text": (50, 25), "m5text": (67, 25),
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

    def pcell(self, name, params, x, y):
        """Any kit PCell by name, parameters as strings; returns its box in cell coordinates."""
        cell = self.layout.create_cell(name, "SG13_dev", params)
        self.cell.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(snap(x), snap(y))))
        return cell.dbbox().moved(pya.DVector(snap(x), snap(y)))

    def mim(self, x, y, side):
        """Square cap_cmim of the given side; returns its box."""
        return self.pcell("cmim", {"w": f"{snap(side):g}u", "l": f"{snap(side):g}u"}, x, y)

    def label(self, name, metal, x, y, width=0.2):
        self.rect(f"{metal}pin", x - width / 2, y - width / 2, x + width / 2, y + width / 2)
        self.cell.shapes(self.layout.layer(*LAYERS[f"{metal}text"])).insert(pya.DText(name, snap(x), snap(y)))

    def edge_label(self, name, metal, x, y, width=0.2):
        """Label at a point of the cell boundary, its pin just inside."""
        box = self.cell.dbbox().enlarged(-width / 2, -width / 2)
        self.label(name, metal, min(max(x, box.left), box.right), min(max(y, box.bottom), box.top), width)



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


def write(draw):
    """Draw one cell into build/gds and its picture into doc."""
    os.makedirs("build/gds", exist_ok=True)
    os.makedirs("doc", exist_ok=True)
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
