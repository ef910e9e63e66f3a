# ==============================================================================
# vref_buf.py  vref_buf layout, matched rows beside its MIM caps
# ==============================================================================
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import pya  # noqa: E402

from kit import BUS_PITCH, BUS_WIDTH, Canvas, Device, snap, write  # noqa: E402

# ------------------------------------------------------------------------------
# Units
# ------------------------------------------------------------------------------
# Each pair and mirror device is drawn as two halves in parallel, so that the
# pair can sit in ABBA and the mirror interdigitated.
PAIR   = {"kind": "pmosHV", "w": 2.0,  "l": 12.5}
MIRROR = {"kind": "nmosHV", "w": 10.0, "l": 20.0}
TAIL   = {"kind": "pmos",   "w": 1.0,  "l": 10.0}

LOAD_SIDE = 36.5
CIBN_SIDE = 28.3

# ------------------------------------------------------------------------------
# Placement (um)
# ------------------------------------------------------------------------------
MIRROR_PITCH = 21.48
PAIR_PITCH   = 14.18
TAIL_PITCH   = 11.68
ROW_SHIFT    = 1.0     # pair drain risers miss the mirror's between the rows
GATE_REACH   = 0.34    # gate contact from the Activ edge
NTAP_HEIGHT  = 1.0     # NBL.a
NTAP_GAP     = 0.9     # P+ Activ to the well tie above it, clear of NBL.f
NBL_EDGE     = 0.24    # nBuLay of the kit's ntap1 around its Activ
HV_EDGE      = 0.62    # NWell and ThickGateOx around hv Activ
LV_EDGE      = 0.4
WELL_APART   = 2.2     # NBL.d, pair tie to the tail row's n-well
NWELL_APART  = 1.8     # NW.b1, pair well to the tail row's n-well

# heights
Y_VSS        = 0.3
Y_MIRROR     = 1.5

# MIM caps
X_LEFT       = 0.4     # outer edge of the ring around xcibn
CAPS_APART   = 2.6     # room for the out landing beside the load
MIRROR_GAP   = 1.0     # ibn cap's Metal5 to the mirror's Activ
Y_CAPS       = 1.0
MIM_BORDER   = 0.6     # Metal5 around the MIM in the kit's PCell
LANDING      = 0.62    # Metal5 under one TopVia1
TOP_WIDTH    = 1.64    # TM1.a

# ibn shielding
WELL_BELOW   = 2.4     # n-well under the tail units, which catches their gate ends
IBN_RISE     = 0.2     # ibn above the unit tie's centre
GUARD_GAP    = 0.25    # ibn to its vdd guard, clear of the 0.38 um landing pad
FLOOR_GAP    = 0.39    # gate contact row to the vdd floor, M1.e
IBN_LANDING  = 1.2     # ibn cap's Metal5 edge to the ibn landing
HOLE_GAP     = 0.6     # landing to the vdd Metal5, M5.f
TOP_SPACE    = 1.64    # TM1.b
RING_GAP     = 0.75    # the PCell's top plate sits 0.89 um inside its Metal5
RING_VIAS    = 4


# ------------------------------------------------------------------------------
# Vias
# ------------------------------------------------------------------------------
def up_to_metal5(canvas, x, y, from_metal1=False):
    """Via2 to Via4 at one point, from Metal2 (or Metal1) to a Metal5 pad."""
    if from_metal1:
        canvas.via1(x, y)
    canvas.via2(x, y)
    for via, metal in (("via3", "m3"), ("via4", "m4")):
        canvas.rect(metal, x - 0.19, y - 0.19, x + 0.19, y + 0.19)
        canvas.rect(via, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    half = LANDING / 2
    canvas.rect("m5", x - half, y - half, x + half, y + half)


def top_plate_landing(canvas, x, y):
    """Metal2 at (x, y) up to TopMetal1 through a Metal5 island."""
    up_to_metal5(canvas, x, y)
    canvas.rect("topvia1", x - 0.21, y - 0.21, x + 0.21, y + 0.21)


# ------------------------------------------------------------------------------
# Device rows
# ------------------------------------------------------------------------------
def draw_row(canvas, spec, x0, pitch, y, units, y_gate, dummy_target):
    """One row of devices with their gate contacts at y_gate.

    units holds a dict a device, the target of its gate, source (left strip)
    and drain (right strip), or None for a dummy. A target is (height, on_bus):
    an M2 bus takes a via1, and Metal1 at that height is met by the strip.
    Every terminal of a dummy goes to dummy_target. Returns the x of each bus
    landing by height, and the row's first and last Activ edges.
    """
    landings = []
    placed = []
    for index, nets in enumerate(units):
        unit = canvas.place(spec, x0 + pitch * index, y)
        placed.append(unit)
        pad = canvas.gate_contact(unit, y_gate)
        if nets is None:
            canvas.strip(unit.left, y_gate)
            canvas.strip(unit.right, y_gate)
            canvas.rect("m1", unit.left.left, pad.bottom, unit.right.right, pad.top)
            nets = {"source": dummy_target}
        else:
            x_gate = pad.center().x
            y_bus, on_bus = nets["gate"]
            # a bare gate pad is under M1.d, so the riser always passes it
            canvas.rect("m1", x_gate - 0.13, min(y_gate, y_bus) - 0.2, x_gate + 0.13, max(y_gate, y_bus) + 0.2)
            if on_bus:
                canvas.via1(x_gate, y_bus)
                landings.append((y_bus, x_gate))
        for side, strip in (("source", unit.left), ("drain", unit.right)):
            if side not in nets:
                continue
            y_bus, on_bus = nets[side]
            canvas.strip(strip, y_bus)
            if on_bus:
                canvas.via1(strip.center().x, y_bus)
                landings.append((y_bus, strip.center().x))
    return landings, placed[0].active.left, placed[-1].active.right


def row_start(canvas, spec, count, pitch, x_centre):
    """Left edge of a row of count devices centred on x_centre."""
    width = pitch * (count - 1) + Device(canvas.layout, spec).width
    return snap(x_centre - width / 2)


# ------------------------------------------------------------------------------
# vref_buf
# ------------------------------------------------------------------------------
def draw_buffer(layout):
    canvas = Canvas(layout, "vref_buf")
    landings = []

    # heights, bottom up; the well ties double as the tail and vdd rails
    y_mir = snap(Y_MIRROR + MIRROR["w"] + GATE_REACH)
    y_out = snap(y_mir + BUS_PITCH)
    y_inn = snap(y_out + BUS_PITCH)
    y_inp = snap(y_inn + BUS_PITCH)
    y_pair = snap(y_inp + GATE_REACH)
    y_pair_tie = snap(y_pair + PAIR["w"] + NTAP_GAP)
    pair_well_top = y_pair_tie + NTAP_HEIGHT + HV_EDGE
    units_well = snap(max(y_pair_tie + NTAP_HEIGHT + NBL_EDGE + WELL_APART, pair_well_top + NWELL_APART))
    y_units = snap(units_well + WELL_BELOW)
    y_units_gate = snap(y_units + TAIL["w"] + GATE_REACH)
    y_units_tie = snap(y_units + TAIL["w"] + NTAP_GAP)
    y_vdd = snap(y_units_tie + NTAP_HEIGHT / 2)
    y_tail = snap(y_pair_tie + NTAP_HEIGHT / 2)
    vss, vdd, tail = (Y_VSS, False), (y_vdd, False), (y_tail, False)
    mir, out, inp, inn = ((y, True) for y in (y_mir, y_out, y_inp, y_inn))
    ibn = (y_units_gate, True)

    # ibn cap at the left end, centred on the load's height
    x_cibn = snap(X_LEFT + TOP_WIDTH + RING_GAP + MIM_BORDER)
    y_cibn = snap(Y_CAPS + MIM_BORDER + (LOAD_SIDE - CIBN_SIDE) / 2)
    cibn = canvas.mim(x_cibn, y_cibn, CIBN_SIDE)
    x_mirror = snap(cibn.right + MIRROR_GAP)

    # mirror, common centroid 3 4 4 3 between dummies
    xm3 = {"gate": mir, "source": vss, "drain": mir}
    xm4 = {"gate": mir, "source": vss, "drain": out}
    mirror = [None, xm3, xm4, xm4, xm3, None]
    found, mirror_left, mirror_right = draw_row(canvas, MIRROR, x_mirror, MIRROR_PITCH, Y_MIRROR, mirror, y_mir, vss)
    landings += found
    x_centre = (mirror_left + mirror_right) / 2
    x_first, x_last = mirror_left - 0.5, mirror_right + 0.5
    canvas.tap("ptap1", x_first, Y_VSS - 0.15, x_last - x_first, 0.3)

    # input pair, common centroid 1 2 2 1 between dummies, one n-well at tail
    xm1 = {"gate": inp, "source": tail, "drain": mir}
    xm2 = {"gate": inn, "source": tail, "drain": out}
    pair = [None, xm1, xm2, xm2, xm1, None]
    x_pair = row_start(canvas, PAIR, len(pair), PAIR_PITCH, x_centre) + ROW_SHIFT
    found, pair_left, pair_right = draw_row(canvas, PAIR, x_pair, PAIR_PITCH, y_pair, pair, y_inp, tail)
    landings += found
    canvas.tap("ntap1", pair_left, y_pair_tie, pair_right - pair_left, NTAP_HEIGHT)
    canvas.rect("nwell", pair_left - HV_EDGE, y_pair - HV_EDGE, pair_right + HV_EDGE, pair_well_top)

    # thick oxide over both hv rows
    canvas.rect("tgo", mirror_left - HV_EDGE, Y_MIRROR - HV_EDGE, mirror_right + HV_EDGE, pair_well_top)

    # tail units a to f in one row between dummies, n-well at vdd; the drains
    # land on the pair's well tie, which is tail
    unit = {"gate": ibn, "source": vdd, "drain": tail}
    units = [None] + [unit] * 6 + [None]
    x_units = row_start(canvas, TAIL, len(units), TAIL_PITCH, x_centre)
    gates, units_left, units_right = draw_row(canvas, TAIL, x_units, TAIL_PITCH, y_units, units, y_units_gate, vdd)
    canvas.tap("ntap1", units_left, y_units_tie, units_right - units_left, NTAP_HEIGHT)
    canvas.rect("nwell", units_left - LV_EDGE, units_well, units_right + LV_EDGE, y_units_tie + NTAP_HEIGHT + LV_EDGE)

    # ibn on Metal2 in a vdd Metal2 guard, over a vdd Metal1 floor that joins
    # the unit tie. Magic sends a wire's fringe to the substrate unless a
    # neighbour on its own layer or a wide plate under it catches it, and the
    # supply-step coupling into V_SG follows every such capacitance.
    y_ibn = snap(y_vdd + IBN_RISE)
    x_ibn = snap(cibn.right + IBN_LANDING)
    x_gates = [x for _, x in gates]
    x_end = max(x_gates) + 0.3
    guard = BUS_WIDTH / 2 + GUARD_GAP
    y_low, y_high = snap(y_ibn - guard - BUS_WIDTH / 2), snap(y_ibn + guard + BUS_WIDTH / 2)
    canvas.rect("m1", x_ibn - 1.5, snap(y_units_gate + FLOOR_GAP), x_end + 1.5, y_high + 0.5)
    canvas.bus(y_ibn, x_ibn - 0.3, x_end)
    for x in x_gates:
        canvas.rect("m2", x - BUS_WIDTH / 2, y_units_gate - 0.15, x + BUS_WIDTH / 2, y_ibn)

    # guard ring, broken only where the gate stubs pass
    x_first_guard, x_last_guard = x_ibn - 0.3 - GUARD_GAP - BUS_WIDTH, x_end + GUARD_GAP
    canvas.bus(y_high, x_first_guard, x_last_guard + BUS_WIDTH)
    canvas.rect("m2", x_first_guard, y_low, x_first_guard + BUS_WIDTH, y_high)
    canvas.rect("m2", x_last_guard, y_low, x_last_guard + BUS_WIDTH, y_high)
    edges = [x_first_guard] + [x for gate in x_gates for x in (gate - guard, gate + guard)] + [x_last_guard + BUS_WIDTH]
    for left, right in zip(edges[::2], edges[1::2]):
        canvas.bus(y_low, left, right)
        canvas.via1(snap((left + right) / 2), y_low)
    for x in (x_first_guard + 1.0, (x_first_guard + x_last_guard) / 2, x_last_guard - 1.0):
        canvas.via1(snap(x), y_high)

    # ibn up to the top plate of xcibn, through a hole in the vdd Metal5
    top_plate_landing(canvas, x_ibn, y_ibn)
    canvas.rect("tm1", cibn.right - MIM_BORDER - 2.0, y_ibn - TOP_WIDTH / 2, x_ibn + 0.63, y_ibn + TOP_WIDTH / 2)

    # TopMetal1 vdd ring around the top plate and its strip, on a Metal5 skirt
    # that also joins the bottom plate to vdd
    inner = pya.DBox(cibn.left - RING_GAP, cibn.bottom - RING_GAP, x_ibn + 0.63 + TOP_SPACE, cibn.top + RING_GAP)
    outer = inner.enlarged(TOP_WIDTH, TOP_WIDTH)
    canvas.rect("tm1", outer.left, outer.bottom, outer.right, inner.bottom)
    canvas.rect("tm1", outer.left, inner.top, outer.right, outer.top)
    canvas.rect("tm1", outer.left, inner.bottom, inner.left, inner.top)
    canvas.rect("tm1", inner.right, inner.bottom, outer.right, inner.top)
    hole = LANDING / 2 + HOLE_GAP
    canvas.rect("m5", outer.left, outer.bottom, cibn.right, outer.top)
    canvas.rect("m5", x_ibn + hole, outer.bottom, outer.right, outer.top)
    canvas.rect("m5", cibn.right, outer.bottom, x_ibn + hole, y_ibn - hole)
    canvas.rect("m5", cibn.right, y_ibn + hole, x_ibn + hole, outer.top)
    for index in range(RING_VIAS):
        y = snap(inner.bottom + (index + 0.5) * inner.height() / RING_VIAS)
        for x in (outer.left + TOP_WIDTH / 2, outer.right - TOP_WIDTH / 2):
            canvas.rect("topvia1", x - 0.21, y - 0.21, x + 0.21, y + 0.21)
    up_to_metal5(canvas, snap(x_ibn + hole + 0.7), y_high, from_metal1=True)

    # load cap beyond the mirror
    x_load = snap(mirror_right + HV_EDGE + CAPS_APART)
    load = canvas.mim(x_load + MIM_BORDER, Y_CAPS + MIM_BORDER, LOAD_SIDE)

    # out to the top plate of xload, beside the mirror
    x_out = snap(x_load - CAPS_APART / 2)
    top_plate_landing(canvas, x_out, y_out)
    canvas.rect("tm1", x_out - 0.63, y_out - TOP_WIDTH / 2, x_load + MIM_BORDER + 2.0, y_out + TOP_WIDTH / 2)
    landings.append((y_out, x_out))

    # bottom plate of xload down to vss by a Metal5 tab
    x_tab_load = snap(x_load + 1.0)
    canvas.rect("m5", x_tab_load - 0.5, Y_VSS - 0.31, x_tab_load + 0.5, load.bottom + 0.1)
    up_to_metal5(canvas, x_tab_load, Y_VSS, from_metal1=True)

    # buses between their outermost landings
    for y in sorted({y for y, _ in landings}):
        places = [x for y_bus, x in landings if y_bus == y]
        canvas.bus(y, min(places) - 0.3, max(places) + 0.3)

    # rails
    canvas.bus(Y_VSS, x_first, x_tab_load + 0.2, "m1")

    # ports on the cell edge, vdd and vss on the Metal5 that already reaches it
    edge = canvas.cell.dbbox()
    canvas.edge_label("vdd", "m5", edge.left, y_cibn + CIBN_SIDE / 2)
    canvas.edge_label("vss", "m5", x_tab_load, edge.bottom)

    # out, inn and inp down to the bottom edge on Metal3, out from its landing
    x_inp = snap(min(x for y, x in landings if y == y_inp) + 1.0)
    for x, y in ((x_centre, y_inn), (x_inp, y_inp)):
        canvas.via2(x, y)
    for name, x, y in (("out", x_out, y_out), ("inn", x_centre, y_inn), ("inp", x_inp, y_inp)):
        canvas.rect("m3", x - 0.15, edge.bottom, x + 0.15, y + 0.2)
        canvas.edge_label(name, "m3", x, edge.bottom)

    # ibn up to the top edge from its landing, under the vdd Metal5
    canvas.rect("m3", x_ibn - 0.15, y_ibn - 0.2, x_ibn + 0.15, edge.top)
    canvas.edge_label("ibn", "m3", x_ibn, edge.top)
    return canvas.cell


write(draw_buffer)
