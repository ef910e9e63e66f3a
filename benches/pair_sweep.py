#!/usr/bin/env python3
# ==============================================================================
# pair_sweep.py  threshold extraction and zero-TC sweeps of 2T pairs
# ==============================================================================
"""Run from the project folder as `python3 benches/pair_sweep.py OUTDIR`."""

import math
import os
import pathlib
import sys

import numpy as np

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model.devices import K_OVER_Q, KELVIN, constant_current_threshold
from model.spice import SpiceError, read_table, run_deck
from model.trim import box_tc_ppm

PDK_ROOT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice"

EXTRACT_TEMPS = (0.0, 27.0, 70.0)
SWEEP_TEMPS = np.arange(0.0, 70.1, 5.0)
I_REF = 1e-9                # A per square, constant-current threshold
TOP_DRAIN = 1.0             # V, top V_DS while extracting, as in the bare pair
RATIOS = np.logspace(-3.0, 3.0, 25)
RATIO_TOLERANCE = 0.01
MAX_UNITS = 20000

# Subthreshold current per um of the kit's lv NMOS still grows 3.5x from 22 um
# to 264 um of single-finger width. Every device is therefore built of fingers
# of one unit width, the ratio is a ratio of unit counts, and the thresholds
# are extracted on one unit.
TOP_UNIT = 22.0             # um, as in vref_core
BOTTOM_UNIT = 5.0           # um, as in vref_core
TOP_COUNT = 12              # design-point top, 264 um as in vref_core
AC_FREQ = 100.0

# The MOS model has no n-well to substrate junction. A PMOS bottom is charged
# with the same estimate as the cells: 0.24 fF per um2 of well, where the well
# is W by L + 2.6 um (diffusions and enclosure).
WELL_CAP = 0.24e-15
WELL_EXTRA_LENGTH = 2.6

# Lowest-current code of a 12-unit core with 8/4/2/1 trim units, against the
# zero-TC point at mid code (20 units a side): current scales with size.
LOWEST_CODE_SCALE = 12.0 / 20.0
FLOOR = 10.0                # pA per pF of C_vcore at slow_cold, the same in A/F
VR_WINDOW = (0.08, 0.20)

TOPS = {"lvn 0.5": 0.5, "lvn 1": 1.0, "lvn 2": 2.0, "lvn 5": 5.0}
BOTTOMS = {
    "lvp 5":    ("sg13_lv_pmos", 5.0),
    "lvp 0.13": ("sg13_lv_pmos", 0.13),
    "hvn 0.45": ("sg13_hv_nmos", 0.45),
    "hvp 0.4":  ("sg13_hv_pmos", 0.4),
}
CASCODED = ("lvn 0.5 casc", "hvp 0.4")      # the cells' own unit structure

CORNERS = {
    "typ":       ("mos_tt", "cap_typ", 27.0, 1.20),
    "slow_cold": ("mos_ss", "cap_wcs", 0.0, 1.08),
    "fast_hot":  ("mos_ff", "cap_bcs", 70.0, 1.32),
}
CELL_CODES = {"core": None, "code 0/0": (0, 0), "code 0/15": (0, 15), "code 8/8": (8, 8),
              "code 15/0": (15, 0), "code 15/15": (15, 15)}
WIDTH_CHECK = (2.0, 10.0, 22.0, 100.0, 264.0)

class SweepError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# ngspice set-up and runs
# ------------------------------------------------------------------------------

def write_spiceinit(folder):
    osdi = KIT / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"):
        if not (osdi / name).is_file():
            raise SweepError(f"missing OSDI model {osdi / name}")
        lines.append(f"osdi '{osdi / name}'")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def header(corner, temp=None, vdd=None):
    mos, cap, corner_temp, corner_vdd = CORNERS[corner]
    models = KIT / "models"
    return "\n".join([
        f".lib {models / 'cornerMOSlv.lib'} {mos}",
        f".lib {models / 'cornerMOShv.lib'} {mos}",
        f".lib {models / 'cornerCAP.lib'} {cap}",
        ".option abstol=1e-15 gmin=1e-15 reltol=1e-4 method=gear",
        f".temp {corner_temp if temp is None else temp:g}",
        f".param vdd={corner_vdd if vdd is None else vdd:g}",
    ])


def temperature_sweep(folder, name, lines, nodes):
    """Run a deck over SWEEP_TEMPS and return its table and temperatures."""
    lines = lines + [".control", "set wr_singlescale", "set wr_vecnames",
                     f"dc temp {SWEEP_TEMPS[0]:g} {SWEEP_TEMPS[-1]:g} {SWEEP_TEMPS[1] - SWEEP_TEMPS[0]:g}",
                     f"wrdata {name}.dat " + " ".join(nodes), ".endc", ".end", ""]
    run_deck(folder, name, "\n".join(lines))
    table = read_table(folder / f"{name}.dat", nodes + ["temp-sweep"])
    temps = table["temp-sweep"]
    if len(temps) != len(SWEEP_TEMPS) or not np.allclose(temps, SWEEP_TEMPS):
        raise SweepError(f"{name}.dat: temperatures {temps} are not the sweep's")
    return table, temps


# ------------------------------------------------------------------------------
# Netlist pieces
# ------------------------------------------------------------------------------

def bottom_line(name, node, fingers, instance):
    model, length = BOTTOMS[name]
    size = f"w={fingers * BOTTOM_UNIT:g}u  l={length:g}u  ng={fingers}"
    if model.endswith("nmos"):
        return f"{instance}  {node}  {node}  0  0  {model}  {size}"
    return f"{instance}  0  0  {node}  {node}  {model}  {size}"


def top_lines(name, drain, node, fingers, index):
    length = TOPS[name.replace(" casc", "")]
    width = fingers * TOP_UNIT
    if name.endswith("casc"):
        return [f"xc{index}  {drain}  0  cas{index}  0  sg13_lv_nmos  w={6 * width:g}u  l=3u  ng={fingers}",
                f"xt{index}  cas{index}  0  {node}  0  sg13_lv_nmos  w={width:g}u  l={length:g}u  ng={fingers}"]
    return [f"xt{index}  {drain}  0  {node}  0  sg13_lv_nmos  w={width:g}u  l={length:g}u  ng={fingers}"]


def squares(top, bottom):
    return TOP_UNIT / TOPS[top.replace(" casc", "")], BOTTOM_UNIT / BOTTOMS[bottom][1]


def unit_counts(top, bottom, ratio):
    """Whole unit counts whose (W/L)top / (W/L)bottom is nearest the target ratio."""
    top_squares, bottom_squares = squares(top, bottom)
    best = None
    for bottom_count in range(1, MAX_UNITS + 1):
        top_count = max(1, round(ratio * bottom_count * bottom_squares / top_squares))
        if top_count > MAX_UNITS:
            break
        error = abs(math.log(top_count * top_squares / (bottom_count * bottom_squares) / ratio))
        if best is None or error < best[0] - 1e-12:
            best = (error, top_count, bottom_count)
        if error < RATIO_TOLERANCE:
            break
    _, top_count, bottom_count = best
    return top_count, bottom_count, top_count * top_squares / (bottom_count * bottom_squares)


def pair_list():
    pairs = [(top, bottom) for top in TOPS for bottom in BOTTOMS]
    return pairs + [CASCODED]


# ------------------------------------------------------------------------------
# Threshold and slope extraction
# ------------------------------------------------------------------------------

def extract(folder):
    devices = [(name, "top", "sg13_lv_nmos", length) for name, length in TOPS.items()]
    devices += [(name, "bottom", model, length) for name, (model, length) in BOTTOMS.items()]
    lines = ["vt: constant-current threshold of every candidate device", header("typ"), "",
             "vgate  gate  0  0", f"vdrain  drain  0  {TOP_DRAIN}"]
    for index, (name, side, model, length) in enumerate(devices):
        width = TOP_UNIT if side == "top" else BOTTOM_UNIT
        if side == "top":
            lines.append(f"xd{index}  drain  gate  s{index}  0  {model}  w={width:g}u  l={length:g}u")
            lines.append(f"vm{index}  s{index}  0  0")
        elif model.endswith("nmos"):
            lines.append(f"vm{index}  gate  s{index}  0")
            lines.append(f"xd{index}  s{index}  s{index}  0  0  {model}  w={width:g}u  l={length:g}u")
        else:
            lines.append(f"vm{index}  gate  s{index}  0")
            lines.append(f"xd{index}  0  0  s{index}  s{index}  {model}  w={width:g}u  l={length:g}u")
    probes = " ".join(f"i(vm{index})" for index in range(len(devices)))
    lines += [".control", "set wr_singlescale", "set wr_vecnames"]
    for temp in EXTRACT_TEMPS:
        lines += [f"option temp={temp:g}", "dc vgate -0.6 1.0 0.002",
                  f"wrdata vt_{temp:g}.dat {probes}"]
    lines += [".endc", ".end", ""]
    run_deck(folder, "vt", "\n".join(lines))

    result = {}
    for temp in EXTRACT_TEMPS:
        table = read_table(folder / f"vt_{temp:g}.dat", [f"i(vm{index})" for index in range(len(devices))])
        gate = table["v-sweep"] if "v-sweep" in table else next(iter(table.values()))
        for index, (name, side, model, length) in enumerate(devices):
            width = TOP_UNIT if side == "top" else BOTTOM_UNIT
            try:
                result[(name, temp)] = constant_current_threshold(
                    gate, table[f"i(vm{index})"], width / length, temp, I_REF, -1.0 if side == "top" else 0.02)
            except ValueError as error:
                raise SweepError(f"{name}: {error}")
    return result


# ------------------------------------------------------------------------------
# V_R equation
# ------------------------------------------------------------------------------

def formula_vr(extracted, top, bottom, ratio, temp):
    """V_R = n_b/(n_b+1) (V_Tb/n_b - V_Tt/n_t + phi_T ln ratio), at an extraction temperature."""
    top = top.replace(" casc", "")
    threshold_top, slope_top = extracted[(top, temp)]
    threshold_bottom, slope_bottom = extracted[(bottom, temp)]
    thermal = K_OVER_Q * (temp + KELVIN)
    inner = threshold_bottom / slope_bottom - threshold_top / slope_top + thermal * np.log(ratio)
    return slope_bottom / (slope_bottom + 1.0) * inner


def formula_zero_tc(extracted, top, bottom):
    """Ratio with V_R(0 C) = V_R(70 C), and V_R at 27 C there."""
    cold, hot = EXTRACT_TEMPS[0], EXTRACT_TEMPS[-1]
    at_one = formula_vr(extracted, top, bottom, 1.0, hot) - formula_vr(extracted, top, bottom, 1.0, cold)
    per_log = (formula_vr(extracted, top, bottom, math.e, hot) - formula_vr(extracted, top, bottom, math.e, cold)
               - at_one)
    ratio = math.exp(-at_one / per_log)
    return ratio, float(formula_vr(extracted, top, bottom, ratio, 27.0))


# ------------------------------------------------------------------------------
# Ratio and length sweep over temperature
# ------------------------------------------------------------------------------

def ratio_sweep(folder):
    pairs = pair_list()
    lines = ["ratio: bare pairs swept in width ratio over 0 to 70 C", header("typ"), "",
             "vdd  vdd  0  {vdd}"]
    nodes = []
    ratios = {}
    for index_pair, (top, bottom) in enumerate(pairs):
        ratios[(top, bottom)] = []
        for index_ratio, ratio in enumerate(RATIOS):
            index = index_pair * len(RATIOS) + index_ratio
            top_count, bottom_count, actual = unit_counts(top, bottom, ratio)
            ratios[(top, bottom)].append(actual)
            lines += top_lines(top, "vdd", f"vc{index}", top_count, index)
            lines.append(bottom_line(bottom, f"vc{index}", bottom_count, f"xb{index}"))
            nodes.append(f"v(vc{index})")
    table, temps = temperature_sweep(folder, "ratio", lines, nodes)
    curves = {}
    for index_pair, pair in enumerate(pairs):
        block = np.array([table[f"v(vc{index_pair * len(RATIOS) + k})"] for k in range(len(RATIOS))])
        curves[pair] = (np.array(ratios[pair]), block)
    return temps, curves


def tc_ppm(curve, temps):
    nominal = np.interp(27.0, temps, curve)
    return (curve[-1] - curve[0]) / (temps[-1] - temps[0]) / nominal * 1e6


def box_ppm(curve, temps):
    return box_tc_ppm(list(temps), list(curve))


def zero_tc(sweep, temps):
    """Zero of the end-to-end slope in ln ratio, V_R at 27 C and box TC there."""
    ratios, curves = sweep
    slopes = np.array([tc_ppm(curve, temps) for curve in curves])
    crossings = np.where(np.diff(np.sign(slopes)) != 0)[0]
    if not len(crossings):
        return None
    k = crossings[0]
    weight = slopes[k] / (slopes[k] - slopes[k + 1])
    log_ratio = (1 - weight) * math.log(ratios[k]) + weight * math.log(ratios[k + 1])
    curve = (1 - weight) * curves[k] + weight * curves[k + 1]
    return math.exp(log_ratio), float(np.interp(27.0, temps, curve)), box_ppm(curve, temps)


# ------------------------------------------------------------------------------
# Design points at corners: V_R, I_core and C_vcore
# ------------------------------------------------------------------------------

def cell_lines(label, index, code):
    """vref_core alone, or with vref_trim at a code, on its own supply."""
    supply = f"vdd{index}"
    lines = [f"xcore{index}  {supply}  vc{index}  0  vref_core"]
    if code is not None:
        pins = []
        for prefix, value in zip(("t", "b"), code):
            for bit in range(3, -1, -1):
                pin = f"{prefix}m{bit}_{index}"
                level = "{vdd}" if (value >> bit) & 1 else "0"
                lines.append(f"v{pin}  {pin}  0  {level}")
                pins.append(pin)
        lines.append(f"xtrim{index}  {supply}  vc{index}  0  {' '.join(pins)}  vref_trim")
    return lines


def design_points(folder, corner, designs, ac):
    lines = [f"point_{corner}: pairs at their zero-TC ratio and the cells", header(corner),
             f".include {ROOT / 'cells' / 'vref_core.spice'}",
             f".include {ROOT / 'cells' / 'vref_trim.spice'}", ""]
    for index, (label, top, bottom, ratio) in enumerate(designs):
        lines.append(f"vdd{index}  vdd{index}  0  {{vdd}}")
        if top == "cells":
            lines += cell_lines(label, index, CELL_CODES[label])
        else:
            bottom_count, _ = design_counts(top, bottom, ratio)
            lines += top_lines(top, f"vdd{index}", f"vc{index}", TOP_COUNT, index)
            lines.append(bottom_line(bottom, f"vc{index}", bottom_count, f"xb{index}"))
        if ac:
            lines.append(f"iac{index}  0  vc{index}  dc 0  ac 1")
    count = len(designs)
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "op"]
    lines += [f"let icore{k} = -i(vdd{k})" for k in range(count)]
    lines.append("wrdata " + f"point_{corner}_op.dat " + " ".join(f"v(vc{k}) icore{k}" for k in range(count)))
    if ac:
        lines.append(f"ac lin 1 {AC_FREQ:g} {AC_FREQ:g}")
        lines += [f"let cv{k} = imag(1/v(vc{k})) / (2*pi*{AC_FREQ:g})" for k in range(count)]
        lines.append("wrdata " + f"point_{corner}_ac.dat " + " ".join(f"cv{k}" for k in range(count)))
    lines += [".endc", ".end", ""]
    run_deck(folder, f"point_{corner}", "\n".join(lines))
    table = read_table(folder / f"point_{corner}_op.dat",
                       [f"v(vc{k})" for k in range(count)] + [f"icore{k}" for k in range(count)])
    result = {k: {"vr": float(table[f"v(vc{k})"][0]), "icore": float(table[f"icore{k}"][0])}
              for k in range(count)}
    if ac:
        capacitance = read_table(folder / f"point_{corner}_ac.dat", [f"cv{k}" for k in range(count)])
        for k in range(count):
            result[k]["cv"] = float(capacitance[f"cv{k}"][0])
    return result


def design_counts(top, bottom, ratio):
    top_squares, bottom_squares = squares(top, bottom)
    bottom_count = max(1, round(TOP_COUNT * top_squares / (bottom_squares * ratio)))
    return bottom_count, TOP_COUNT * top_squares / (bottom_count * bottom_squares)


def well_cap(top, bottom, ratio):
    model, length = BOTTOMS[bottom]
    if top == "cells" or model.endswith("nmos"):
        return 0.0              # the cells carry their own well loads
    bottom_count, _ = design_counts(top, bottom, ratio)
    return WELL_CAP * bottom_count * BOTTOM_UNIT * (length + WELL_EXTRA_LENGTH)


def cells_sweep(folder):
    """vref_core alone and with vref_trim at three codes, over 0 to 70 C."""
    lines = ["cells: vref_core and vref_trim over 0 to 70 C", header("typ"),
             f".include {ROOT / 'cells' / 'vref_core.spice'}",
             f".include {ROOT / 'cells' / 'vref_trim.spice'}", ""]
    for index, label in enumerate(CELL_CODES):
        lines.append(f"vdd{index}  vdd{index}  0  {{vdd}}")
        lines += cell_lines(label, index, CELL_CODES[label])
    nodes = [f"v(vc{k})" for k in range(len(CELL_CODES))]
    nodes.append("v(xcore0.cas)")
    table, temps = temperature_sweep(folder, "cells", lines, nodes)
    top_drain = float(np.interp(27.0, temps, table["v(xcore0.cas)"] - table["v(vc0)"]))
    return {label: (tc_ppm(table[nodes[k]], temps), box_ppm(table[nodes[k]], temps))
            for k, label in enumerate(CELL_CODES)}, top_drain


def width_check(folder):
    """Subthreshold current per um of a 0.5 um lv NMOS against single-finger width."""
    lines = ["width: lv NMOS current per um against finger width at V_GS = 0", header("typ"), "",
             f"vdrain  drain  0  {TOP_DRAIN}"]
    for index, width in enumerate(WIDTH_CHECK):
        lines.append(f"xw{index}  drain  0  s{index}  0  sg13_lv_nmos  w={width:g}u  l=0.5u")
        lines.append(f"vm{index}  s{index}  0  0")
    probes = [f"i(vm{index})" for index in range(len(WIDTH_CHECK))]
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "op",
              "wrdata width.dat " + " ".join(probes), ".endc", ".end", ""]
    run_deck(folder, "width", "\n".join(lines))
    table = read_table(folder / "width.dat", probes)
    return [abs(float(table[probe][0])) / width for probe, width in zip(probes, WIDTH_CHECK)]


# ------------------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------------------

def plot_thresholds(extracted, path):
    figure, (left, right) = plt.subplots(1, 2, figsize=(7.0, 3.2), dpi=100)
    for name in list(TOPS) + list(BOTTOMS):
        style = "--" if name in TOPS else "-"
        left.plot(EXTRACT_TEMPS, [extracted[(name, t)][0] * 1e3 for t in EXTRACT_TEMPS], style, marker="o",
                  markersize=3, label=name)
        right.plot(EXTRACT_TEMPS, [extracted[(name, t)][1] for t in EXTRACT_TEMPS], style, marker="o",
                   markersize=3, label=name)
    left.set(xlabel="T (C)", ylabel=f"|V_T| at {I_REF * 1e9:g} nA x W/L (mV)")
    right.set(xlabel="T (C)", ylabel="slope factor n")
    left.legend(fontsize=6, ncol=2)
    for axis in (left, right):
        axis.grid(alpha=0.3)
    figure.suptitle("V_T(T) and n, benches/pair_sweep.py, schematic, typ", fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def plot_ratio(extracted, temps, curves, path):
    figure, axis = plt.subplots(figsize=(6.0, 3.6), dpi=100)
    top = "lvn 0.5"
    for bottom in BOTTOMS:
        ratios, block = curves[(top, bottom)]
        slopes = [tc_ppm(curve, temps) for curve in block]
        line, = axis.semilogx(ratios, slopes, marker="o", markersize=3, label=f"{bottom}, simulated")
        nominal = np.array([formula_vr(extracted, top, bottom, r, 27.0) for r in RATIOS])
        model = [(formula_vr(extracted, top, bottom, r, 70.0) - formula_vr(extracted, top, bottom, r, 0.0))
                 / 70.0 / v * 1e6 if v > 0.02 else np.nan for r, v in zip(RATIOS, nominal)]
        axis.semilogx(RATIOS, model, "--", color=line.get_color(), linewidth=0.8)
    ratios, block = curves[CASCODED]
    slopes = [tc_ppm(curve, temps) for curve in block]
    axis.semilogx(ratios, slopes, "k:", marker="x", markersize=3, label="hvp 0.4 under cascoded top")
    axis.axhline(0.0, color="grey", linewidth=0.6)
    axis.set(xlabel="(W/L)top / (W/L)bottom", ylabel="TC, 0 to 70 C end points (ppm/C)", ylim=(-3000, 3000))
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=6)
    axis.set_title("Ratio sweep under lvn 0.5 top, 0 to 70 C (dashed: V_R equation)\n"
                   "benches/pair_sweep.py, schematic, typ", fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def plot_length(rows, path):
    figure, (left, right) = plt.subplots(1, 2, figsize=(7.0, 3.2), dpi=100)
    lengths = list(TOPS.values())
    for bottom in BOTTOMS:
        simulated = [rows[(top, bottom)]["ratio_sim"] for top in TOPS]
        predicted = [rows[(top, bottom)]["ratio_eq"] for top in TOPS]
        vr = [rows[(top, bottom)]["vr_sim"] for top in TOPS]
        line, = left.loglog(lengths, [np.nan if s is None else s for s in simulated], marker="o",
                            markersize=3, label=bottom)
        left.loglog(lengths, predicted, "--", color=line.get_color(), linewidth=0.8)
        right.semilogx(lengths, [np.nan if v is None else v * 1e3 for v in vr], marker="o", markersize=3,
                       label=bottom)
    right.axhspan(VR_WINDOW[0] * 1e3, VR_WINDOW[1] * 1e3, color="green", alpha=0.1)
    left.set(xlabel="top L (um)", ylabel="zero-TC ratio (dashed: equation)")
    right.set(xlabel="top L (um)", ylabel="V_R at zero TC, 27 C (mV)")
    right.legend(fontsize=6)
    for axis in (left, right):
        axis.grid(alpha=0.3, which="both")
        axis.set_xticks(lengths, [f"{length:g}" for length in lengths])
        axis.minorticks_off()
    figure.suptitle("Length sweep, benches/pair_sweep.py, schematic, typ", fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    if len(sys.argv) != 2:
        raise SweepError("usage: pair_sweep.py OUTDIR")
    folder = pathlib.Path(sys.argv[1]).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)

    # thresholds
    extracted = extract(folder)
    print(f"V_T at {I_REF * 1e9:g} nA x W/L and n, typ (top at V_DS = {TOP_DRAIN:g} V, diodes at V_DS = V_GS)")
    print(f"{'device':<10}" + "".join(f"{f'V_T {t:g} C':>10}{f'n {t:g} C':>8}" for t in EXTRACT_TEMPS)
          + f"{'dV_T/dT':>10}")
    for name in list(TOPS) + list(BOTTOMS):
        cells = "".join(f"{extracted[(name, t)][0] * 1e3:10.1f}{extracted[(name, t)][1]:8.3f}"
                        for t in EXTRACT_TEMPS)
        drift = (extracted[(name, 70.0)][0] - extracted[(name, 0.0)][0]) / 70.0 * 1e3
        print(f"{name:<10}{cells}{drift:10.3f}")
    print("(V_T in mV, magnitude for PMOS; dV_T/dT in mV/K from 0 to 70 C)")

    # ratio and length sweep
    temps, curves = ratio_sweep(folder)
    rows = {}
    for pair in pair_list():
        found = zero_tc(curves[pair], temps)
        ratio_eq, vr_eq = formula_zero_tc(extracted, *pair)
        rows[pair] = {"ratio_eq": ratio_eq, "vr_eq": vr_eq,
                      "ratio_sim": found[0] if found else None,
                      "vr_sim": found[1] if found else None,
                      "box_sim": found[2] if found else None}

    # design points at corners
    designs = [(f"{top} / {bottom}", top, bottom, rows[(top, bottom)]["ratio_sim"])
               for top, bottom in pair_list() if rows[(top, bottom)]["ratio_sim"]]
    for label, code in CELL_CODES.items():
        top_units, bottom_units = (12, 12) if code is None else (12 + code[0], 12 + code[1])
        designs.append((label, "cells", "hvp 0.4", 528.0 / 150.0 * top_units / bottom_units))
    points = {corner: design_points(folder, corner, designs, corner == "typ") for corner in CORNERS}
    cell_tc, top_drain = cells_sweep(folder)
    per_um = width_check(folder)
    unit = per_um[WIDTH_CHECK.index(TOP_UNIT)]
    print()
    print(f"lv NMOS 0.5 um, V_GS = 0, V_DS = {TOP_DRAIN:g} V, typ: current per um against single-finger width")
    for width, current in zip(WIDTH_CHECK, per_um):
        print(f"W = {width:6g} um   {current * 1e12:9.1f} pA/um   {current / unit:6.2f} x the 22 um unit")

    print()
    print("Width-ratio sweep, typ, 0 to 70 C: end-point TC in ppm/C and V_R at 27 C in mV, under each top")
    for top in list(TOPS) + [CASCODED[0]]:
        bottoms = [bottom for bottom in BOTTOMS if (top, bottom) in curves]
        print(f"{top:<13}" + "".join(f"{bottom:>20}" for bottom in bottoms))
        for k, target in enumerate(RATIOS):
            text = "".join(f"{tc_ppm(curves[(top, b)][1][k], temps):11.0f}"
                           f"{np.interp(27.0, temps, curves[(top, b)][1][k]) * 1e3:9.1f}" for b in bottoms)
            print(f"{target:<13.3g}{text}")

    print()
    print(f"Zero-TC ratio (W/L)top/(W/L)bottom, typ, bare pair with top drain at vdd; "
          f"I_core and C_vcore at top W = {TOP_COUNT * TOP_UNIT:g} um")
    print(f"{'top':<13}{'bottom':<10}{'ratio eq':>9}{'ratio sim':>10}{'V_R eq':>8}{'V_R sim':>8}"
          f"{'box':>7}{'I typ':>8}{'I sc':>8}{'I fh':>8}{'C_vc':>7}{'floor':>7}{'W @0.35':>9}{'meets':>6}")
    for index, (label, top, bottom, ratio) in enumerate(designs):
        typ, cold, hot = (points[c][index] for c in CORNERS)
        if top != "cells":
            ratio = design_counts(top, bottom, ratio)[1]
        capacitance = typ["cv"] + well_cap(top, bottom, ratio)
        floor = cold["icore"] * (1.0 if top == "cells" else LOWEST_CODE_SCALE) / capacitance
        meets = VR_WINDOW[0] <= typ["vr"] <= VR_WINDOW[1] and floor >= FLOOR
        if top == "cells":
            tc, box = cell_tc[label]
            text = f"{'cells':<13}{label:<10}{'':>9}{ratio:10.3g}{'':>8}{typ['vr'] * 1e3:8.1f}{box:7.0f}"
            width = ""
        else:
            row = rows[(top, bottom)]
            row.update(typ=typ["icore"], cold=cold["icore"], hot=hot["icore"], cv=capacitance, floor=floor)
            text = (f"{top:<13}{bottom:<10}{row['ratio_eq']:9.3g}{ratio:10.3g}{row['vr_eq'] * 1e3:8.1f}"
                    f"{row['vr_sim'] * 1e3:8.1f}{row['box_sim']:7.0f}")
            width = f"{TOP_COUNT * TOP_UNIT * 0.35e-9 / typ['icore']:9.0f}"
        print(text + f"{typ['icore'] * 1e9:8.3f}{cold['icore'] * 1e9:8.3f}{hot['icore'] * 1e9:8.2f}"
              f"{capacitance * 1e12:7.2f}{floor:7.0f}" + width
              + ("" if top == "cells" else f"{'yes' if meets else 'no':>6}"))
    for top, bottom in pair_list():
        if not rows[(top, bottom)]["ratio_sim"]:
            print(f"{top:<13}{bottom:<10}{rows[(top, bottom)]['ratio_eq']:9.3g}"
                  f"  no zero-TC ratio within {RATIOS[0]:g} to {RATIOS[-1]:g}")
    print("(V_R in mV at 27 C, box TC in ppm/C at the zero-slope ratio, I in nA at typ, slow_cold, fast_hot,"
          " C_vcore in pF at typ,")
    print(" floor in pA/pF at slow_cold for the lowest code, W @0.35 = top width in um for 0.35 nA at typ,")
    print(f" meets = V_R within {VR_WINDOW[0]:g} to {VR_WINDOW[1]:g} V and floor at least {FLOOR:g} pA/pF)")

    print()
    print("Cells at typ, 0 to 70 C: end-point TC and box TC in ppm/C")
    for label, (tc, box) in cell_tc.items():
        print(f"{label:<12}{tc:9.1f}{box:9.1f}")
    print(f"top V_DS under the cascode in vref_core at 27 C: {top_drain * 1e3:.1f} mV")

    # plots
    plot_thresholds(extracted, folder / "pair_vt.png")
    plot_ratio(extracted, temps, curves, folder / "pair_ratio.png")
    plot_length(rows, folder / "pair_length.png")
    print()
    print(f"plots in {folder}: pair_vt.png pair_ratio.png pair_length.png")


if __name__ == "__main__":
    try:
        main()
    except (SweepError, SpiceError) as error:
        print(f"pair_sweep: {error}", file=sys.stderr)
        sys.exit(1)
