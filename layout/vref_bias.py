# ==============================================================================
# vref_bias.py  vref_bias layout, matched stacks and MIM caps
# ==============================================================================
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kit import LAYERS, Canvas, Device, snap, write  # noqa: E402

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------
MIRROR  = {"kind": "pmos",   "w": 1.0,  "l": 10.0}
SHIFT   = {"kind": "nmos",   "w": 1.0,  "l": 40.0}
TUNNEL  = {"kind": "pmos",   "w": 6.25, "l": 6.25}
LEVEL   = {"kind": "pmosHV", "w": 1.0,  "l": 10.0}
KICK    = {"kind": "nmosHV", "w": 1.0,  "l": 1.0}
CLEAR   = {"kind": "nmosHV", "w": 0.3,  "l": 10.0}

CSHIFT  = 36.5
CLEVEL  = 26.0
CSTART  = 10.0

# ------------------------------------------------------------------------------
# Spacings (um)
# ------------------------------------------------------------------------------
PITCH_GAP   = 1.2     # device to device in a stack, over the width
TAB_DROP    = 0.34    # gate contact centre under the Activ edge
TAB_INSET   = 0.6     # gate contact from the drain end of the poly
NARROW_DROP = 0.6     # under a 0.3 um device, clear of the drain's Metal2
ROW_GAP     = 0.72    # tunnelling devices side by side, pSD.b
NTAP_GAP    = 0.9     # P+ Activ to its well tie, clear of NBL.f
WELL_EDGE   = 0.5
HV_EDGE     = 0.62    # NW.c1 and NW.e1 inside ThickGateOx
RAIL_PITCH  = 0.7
RAIL_OFFSET = 1.0     # column edge to the first rail
CAP_GAP     = 2.0

# ibn spine in Metal4 over a vdd Metal3 shield, with vdd Metal4 flanks. Shield
# and flanks are given from the spine's centre, the shield openings at the ibn
# landings as half sizes.
SPINE_GAP   = 0.82    # device edge to the spine centre
SHIELD      = (1.4, 0.76)
FLANKS      = ((-0.96, -0.39), (0.39, 0.66))
HOLE        = (0.4, 0.5)



class Drawing(Canvas):
    """Canvas with the upper metals, rails and the stack wiring of this cell."""

    def __init__(self, layout, name, width):
        super().__init__(layout, name)
        self.width = width
        self.rails = {}
        self.reach = {}
        self.spine = []
        self.x_spine = snap(width - 1.0 + SPINE_GAP)

    # rails and stubs
    def rail(self, net, x):
        self.rails[net] = x
        self.reach[net] = []

    def to_rail(self, net, x, y):
        """Metal2 from a Via1 at (x, y) to the net's Metal3 rail."""
        if net == "ibn":
            self.to_spine(x, y)
            return
        rail = self.rails[net]
        self.via1(x, y)
        self.rect("m1", x - 0.15, y - 0.16, x + 0.15, y + 0.16)
        self.rect("m2", min(x, rail) - 0.145, y - 0.15, max(x, rail) + 0.145, y + 0.15)
        self.via2(rail, y)
        self.reach[net].append(y)

    def to_spine(self, x, y):
        """Metal2 from a Via1 at (x, y) to a Via2 and Via3 under the ibn spine."""
        x_spine = self.x_spine
        self.via1(x, y)
        self.rect("m1", x - 0.15, y - 0.16, x + 0.15, y + 0.16)
        self.rect("m2", min(x, x_spine) - 0.145, y - 0.15, max(x, x_spine) + 0.145, y + 0.15)
        self.via2(x_spine, y)
        self.rect("m3", x_spine - 0.15, y - 0.25, x_spine + 0.15, y + 0.25)
        self.rect("via3", x_spine - 0.095, y - 0.095, x_spine + 0.095, y + 0.095)
        self.spine.append(y)

    def draw_spine(self, bottom, top):
        """ibn spine between its flanks, over a shield from bottom to top opened at each landing."""
        x = self.x_spine
        y_low, y_high = min(self.spine), max(self.spine)
        self.rect("m4", x - 0.15, y_low - 0.15, x + 0.15, y_high + 0.15)

        plate = pya.Region(pya.DBox(x - SHIELD[0], bottom, x + SHIELD[1], top).to_itype(self.layout.dbu))
        for y in self.spine:
            hole = pya.DBox(x - HOLE[0], y - HOLE[1], x + HOLE[0], y + HOLE[1])
            plate -= pya.Region(hole.to_itype(self.layout.dbu))
        self.cell.shapes(self.layout.layer(*LAYERS["m3"])).insert(plate)

        # flanks, each tied down between landings
        places = sorted(self.spine)
        for left, right in FLANKS:
            self.rect("m4", x + left, y_low - 0.6, x + right, y_high + 0.6)
            for lower, upper in zip(places, places[1:]):
                x_via, y_via = x + (left + right) / 2, (lower + upper) / 2
                self.rect("via3", x_via - 0.095, y_via - 0.095, x_via + 0.095, y_via + 0.095)

    def m4_to_rail(self, net, x, y):
        """Metal4 from (x, y) to the net's rail, with a Via3 there."""
        rail = self.rails[net]
        self.rect("m4", min(x, rail) - 0.15, y - 0.15, max(x, rail) + 0.15, y + 0.15)
        self.rect("m3", rail - 0.15, y - 0.15, rail + 0.15, y + 0.15)
        self.rect("via3", rail - 0.095, y - 0.095, rail + 0.095, y + 0.095)
        self.reach[net].append(y)

    # gate contact on a poly tab under the device
    def tab(self, placed, x, drop=TAB_DROP):
        y = placed.active.bottom - drop
        self.rect("poly", x - 0.23, y - 0.15, x + 0.23, placed.gate.bottom)
        self.rect("cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
        self.rect("m1", x - 0.15, y - 0.16, x + 0.15, y + 0.16)
        return x, y

    def tie_off(self, x, y, strips):
        """Gate pad at (x, y) joined to the given strips in Metal1 at its height."""
        x_left = min([strip.left for strip in strips] + [x - 0.13])
        x_right = max([strip.right for strip in strips] + [x + 0.13])
        self.rect("m1", x_left, y - 0.13, x_right, y + 0.13)
        for strip in strips:
            self.strip(strip, y)


# ------------------------------------------------------------------------------
# Stacks of long devices
# ------------------------------------------------------------------------------
def stack(canvas, spec, x, y_bottom, units):
    """Identical devices one above the other, gate contacts on tabs below each.

    units lists, from the bottom up, one dict a device with nets for left,
    right and gate, or None for a dummy whose every terminal joins its left
    strip. Returns the placed devices and the gate contacts.
    """
    pitch = snap(spec["w"] + PITCH_GAP + TAB_DROP)
    placed, tabs = [], []
    for index, nets in enumerate(units):
        device = canvas.place(spec, x, y_bottom + pitch * index)
        x_tab, y_tab = canvas.tab(device, device.gate.right - TAB_INSET)
        if nets is None:
            canvas.tie_off(x_tab, y_tab, [device.left, device.right])
        placed.append(device)
        tabs.append((x_tab, y_tab))
    return placed, tabs


def wire_stack(canvas, placed, tabs, units):
    """Strips and gates of the active devices to their rails."""
    for device, (x_tab, y_tab), nets in zip(placed, tabs, units):
        if nets is None:
            continue
        y_mid = device.active.center().y
        canvas.to_rail(nets["left"], device.left.center().x, y_mid)
        canvas.to_rail(nets["right"], device.right.center().x, y_mid)
        canvas.to_rail(nets["gate"], x_tab, y_tab)


def ptap_row(canvas, x1, x2, y):
    """Substrate tie row, its Metal1 carried to both vss rails."""
    canvas.tap("ptap1", x1, y, x2 - x1, 0.3)
    for x in (x1 + 0.3, x2 - 0.3):
        canvas.to_rail("vss_left" if x < (x1 + x2) / 2 else "vss_right", x, y + 0.15)


# ------------------------------------------------------------------------------
# MIM caps
# ------------------------------------------------------------------------------
def mim(canvas, x, y, side, top, bottom, facing):
    """cap_cmim with its plates brought to Metal4 on the side facing the rails.

    The bottom plate (Metal5) gets a tab with a Via4. The top plate's
    TopMetal1 runs out past the bottom plate onto a Metal5 island, down
    through TopVia1 and Via4. Returns the cap's extent and the Metal4 landings.
    """
    box = canvas.mim(x, y, side)
    sign = 1 if facing == "right" else -1
    edge = box.right if facing == "right" else box.left
    y_bottom = snap(box.bottom + 2.0)
    y_top = snap(box.top - 2.0)

    # bottom plate tab
    x_tab = edge + sign * 1.0
    canvas.rect("m5", edge - sign * 0.5, y_bottom - 0.5, x_tab + sign * 0.3, y_bottom + 0.5)
    canvas.rect("via4", x_tab - 0.095, y_bottom - 0.095, x_tab + 0.095, y_bottom + 0.095)
    canvas.rect("m4", x_tab - 0.2, y_bottom - 0.2, x_tab + 0.2, y_bottom + 0.2)

    # top plate out to an island
    x_island = edge + sign * 1.0
    x_top_via = x_island + sign * 0.75
    x_via = x_island + sign * 1.6
    canvas.rect("tm1", edge - sign * 2.0, y_top - 0.82, x_top_via + sign * 0.63, y_top + 0.82)
    canvas.rect("m5", x_island, y_top - 0.82, x_via + sign * 0.3, y_top + 0.82)
    canvas.rect("topvia1", x_top_via - 0.21, y_top - 0.21, x_top_via + 0.21, y_top + 0.21)
    canvas.rect("via4", x_via - 0.095, y_top - 0.095, x_via + 0.095, y_top + 0.095)
    canvas.rect("m4", x_via - 0.2, y_top - 0.2, x_via + 0.2, y_top + 0.2)
    return box, {top: (x_via, y_top), bottom: (x_tab, y_bottom)}


# ------------------------------------------------------------------------------
# vref_bias
# ------------------------------------------------------------------------------
LEFT_RAILS  = ["tunnel", "level", "vdd", "vss_left"]
RIGHT_RAILS = ["shift", "start", "vss_right"]


def draw_tunnel_row(canvas, y_tab):
    """xgate1..4 side by side in one n-well at tunnel, a dummy at each end.

    The dummies have their gates on tunnel, so they neither tunnel nor add to
    I_B. Returns the top of the well.
    """
    device = Device(canvas.layout, TUNNEL)
    y = snap(y_tab + TAB_DROP)
    placed = []
    for index in range(6):
        unit = canvas.place(TUNNEL, index * (device.width + ROW_GAP), y)
        x_tab, _ = canvas.tab(unit, unit.gate.center().x)
        if index in (0, 5):
            canvas.tie_off(x_tab, y_tab, [unit.left])
        else:
            canvas.via1(x_tab, y_tab)
        placed.append((unit, x_tab))
    x_end = placed[-1][0].active.right

    # gates on a vss bus under the row
    last_gate = placed[4][1]
    canvas.rect("m2", canvas.rails["vss_left"] - 0.15, y_tab - 0.15, last_gate + 0.145, y_tab + 0.15)
    canvas.via2(canvas.rails["vss_left"], y_tab)
    canvas.reach["vss_left"].append(y_tab)

    # strips up to the well tie, which is tunnel too
    y_ntap = snap(y + TUNNEL["w"] + NTAP_GAP)
    canvas.tap("ntap1", 0.0, y_ntap, x_end, 1.0)
    canvas.rect("m1", 0.07, y_ntap + 0.3, x_end - 0.07, y_ntap + 0.7)
    for unit, _ in placed:
        for strip in (unit.left, unit.right):
            canvas.strip(strip, y_ntap + 0.5)
    canvas.to_rail("tunnel", 0.5, y_ntap + 0.5)
    well_top = y_ntap + 1.0 + WELL_EDGE
    canvas.rect("nwell", -WELL_EDGE, y - WELL_EDGE, x_end + WELL_EDGE, well_top)
    return well_top


def draw_start_and_level(canvas, y_tie, x_right):
    """xkick, xclear and xlevel right-aligned at x_right under one ThickGateOx.

    xlevel sits in its own n-well, tied to its drain (level) by a tie on its
    left. Returns the top of that well.
    """
    ptap_row(canvas, 0.0, canvas.width, y_tie)
    y_kick = snap(y_tie + 1.6)
    y_clear = snap(y_kick + KICK["w"] + PITCH_GAP + TAB_DROP)
    y_level = snap(y_clear + CLEAR["w"] + 1.6)

    kick = canvas.place(KICK, x_right - Device(canvas.layout, KICK).width, y_kick)
    clear = canvas.place(CLEAR, x_right - Device(canvas.layout, CLEAR).width, y_clear)
    level = canvas.place(LEVEL, x_right - Device(canvas.layout, LEVEL).width, y_level)

    # sources on the tie row below
    for device in (kick, clear):
        canvas.strip(device.left, y_tie + 0.15)
    for device, drain, gate in ((kick, "ibn", "start"), (clear, "start", "shift")):
        x_tab, y_tab = canvas.tab(device, device.gate.right - TAB_INSET, NARROW_DROP)
        canvas.to_rail(drain, device.right.center().x, device.active.center().y)
        canvas.to_rail(gate, x_tab, y_tab)

    # xlevel, well tie on the left joined to the drain strip
    x_ntap = snap(level.active.left - NTAP_GAP - 1.0)
    canvas.tap("ntap1", x_ntap, y_level, 1.0, 1.0)
    y_mid = level.active.center().y
    canvas.rect("m1", x_ntap + 0.5, y_mid - 0.13, level.left.right, y_mid + 0.13)
    canvas.to_rail("level", x_ntap + 0.5, y_mid)
    x_tab, y_tab = canvas.tab(level, level.gate.right - TAB_INSET)
    canvas.tie_off(x_tab, y_tab, [level.right])
    canvas.to_rail("vss_right", level.right.center().x, y_mid)
    well = (x_ntap - HV_EDGE, y_level - HV_EDGE, level.active.right + HV_EDGE, y_level + 1.0 + HV_EDGE)
    canvas.rect("nwell", *well)

    canvas.rect("tgo", well[0], y_kick - TAB_DROP - 0.5, well[2], well[3])
    return well[3]


def draw_bias(layout):
    width = snap(6 * Device(layout, TUNNEL).width + 5 * ROW_GAP)
    canvas = Drawing(layout, "vref_bias", width)
    for index, net in enumerate(LEFT_RAILS):
        canvas.rail(net, snap(-RAIL_OFFSET - RAIL_PITCH * index))
    for index, net in enumerate(RIGHT_RAILS):
        canvas.rail(net, snap(width + RAIL_OFFSET + RAIL_PITCH * index))
    x_right = snap(width - 1.0)

    # tunnelling devices, start-up and xlevel
    well_top = draw_tunnel_row(canvas, 0.5)
    well_top = draw_start_and_level(canvas, snap(well_top + 0.6), x_right)

    # xshift over xout, dummies joined to the tie rows
    shift = Device(layout, SHIFT)
    y_below = snap(well_top + 0.7)
    ptap_row(canvas, 0.0, width, y_below)
    units = [None, {"left": "tunnel", "right": "ibn", "gate": "shift"},
             {"left": "level", "right": "shift", "gate": "shift"}, None]
    placed, tabs = stack(canvas, SHIFT, snap((width - shift.width) / 2), snap(y_below + 1.1), units)
    wire_stack(canvas, placed, tabs, units)
    y_tie = snap(placed[-1].active.top + 0.8)
    ptap_row(canvas, 0.0, width, y_tie)
    canvas.strip(placed[0].left, y_below + 0.15)
    canvas.strip(placed[-1].left, y_tie + 0.15)

    # xdiode over xmirror in the vdd well, sources on one Metal1 bar up to the tie
    mirror = Device(layout, MIRROR)
    x = snap(x_right - mirror.width)
    y = snap(y_tie + 0.3 + 1.0)
    units = [None, {"left": "vdd", "right": "shift", "gate": "ibn"},
             {"left": "vdd", "right": "ibn", "gate": "ibn"}, None]
    placed, tabs = stack(canvas, MIRROR, x, y, units)
    for device, (x_tab, y_tab), nets in zip(placed, tabs, units):
        if nets is None:
            continue
        canvas.to_rail(nets["right"], device.right.center().x, device.active.center().y)
        if nets["right"] == "ibn":
            # diode gate to its drain in Metal1
            canvas.rect("m1", x_tab, y_tab - 0.16, device.right.right, y_tab + 0.16)
            canvas.strip(device.right, y_tab)
        else:
            canvas.to_rail(nets["gate"], x_tab, y_tab)
    y_ntap = snap(placed[-1].active.top + NTAP_GAP)
    canvas.tap("ntap1", x, y_ntap, mirror.width, 1.0)
    canvas.rect("m1", placed[0].left.left, tabs[0][1] - 0.13, placed[0].left.right, y_ntap + 0.5)
    canvas.to_rail("vdd", x + 0.5, y_ntap + 0.5)
    column_top = y_ntap + 1.0 + WELL_EDGE
    canvas.rect("nwell", x - WELL_EDGE, y - TAB_DROP - 0.3, x + mirror.width + WELL_EDGE, column_top)

    # ibn spine, its shield tied to vdd at the top dummy
    x_spine, y_dummy = canvas.x_spine, tabs[-1][1]
    x_dummy = placed[-1].right.center().x
    canvas.via1(x_dummy, y_dummy)
    canvas.rect("m2", x_dummy - 0.145, y_dummy - 0.15, x_spine + 0.19, y_dummy + 0.15)
    canvas.via2(x_spine, y_dummy)
    canvas.draw_spine(min(canvas.spine) - 1.0, y_dummy + 0.19)

    # caps: clevel and cstart left of the rails, cshift right of them
    x_left = canvas.rails["vss_left"] - 0.5 - CAP_GAP
    x_right_caps = canvas.rails["vss_right"] + 0.5 + CAP_GAP
    level_box, level_land = mim(canvas, x_left - 0.6 - CLEVEL, 0.6, CLEVEL, "level", "vss_left", "right")
    start_box, start_land = mim(canvas, x_left - 0.6 - CSTART, level_box.top + CAP_GAP + 0.6, CSTART,
                                "start", "vdd", "right")
    shift_box, shift_land = mim(canvas, x_right_caps + 0.6, 0.6, CSHIFT, "shift", "vss_right", "left")
    for landings in (level_land, start_land, shift_land):
        for net, (x_land, y_land) in landings.items():
            canvas.m4_to_rail(net, x_land, y_land)

    # rails, each between its outermost landings
    for net, x in canvas.rails.items():
        places = canvas.reach[net]
        canvas.rect("m3", x - 0.15, min(places) - 0.19, x + 0.15, max(places) + 0.19)

    # vdd and vss rails carried to the cell edge
    edge = canvas.cell.dbbox()
    for name, net, y_edge in (("vdd", "vdd", edge.top), ("vss", "vss_left", edge.bottom)):
        x, places = canvas.rails[net], canvas.reach[net]
        canvas.rect("m3", x - 0.15, y_edge, x + 0.15, snap((min(places) + max(places)) / 2))
        canvas.edge_label(name, "m3", x, y_edge)

    # ibn up to the top edge on Metal5, because the start strap crosses the
    # spine's Metal4 above it
    y_spine = max(canvas.spine)
    canvas.rect("via4", x_spine - 0.095, y_spine - 0.095, x_spine + 0.095, y_spine + 0.095)
    canvas.rect("m5", x_spine - 0.15, y_spine - 0.2, x_spine + 0.15, edge.top)
    canvas.edge_label("ibn", "m5", x_spine, edge.top)
    return canvas.cell


def main():
    write(draw_bias)


main()
