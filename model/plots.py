# ==============================================================================
# plots.py  datasheet plots from the sign-off run
# ==============================================================================

import math
import pathlib
import re
import sys
import textwrap

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
from matplotlib.lines import Line2D

from benches.startup_deck import CODES, RAMPS
from model.measure import printed_values, read_columns
from model.noise import integrate_rms

CORNERS = ("typ", "slow_cold", "fast_hot", "sf_hot", "fs_hot")
MODEL_RUN = "{corner}_vdd_1.2"
STARTUP_CORNER = "slow_cold"
NOISE_CORNER = "typ"
SUPPLY_CORNER = "typ"
NOISE_BAND_HZ = (0.1, 10.0)
REFERENCE_C = 27.0

RUN = "signoff run signoff/vref.toml"
MODEL = "model"
TRANSISTORS = "every leaf cell extracted"

SIZE_IN = (6.0, 3.6)
DPI = 100
COLOURS = ("tab:blue", "tab:orange", "tab:green", "tab:red", "tab:purple")
STYLES = ("-", "--", ":")

_MEASURE = re.compile(r"^\s*meas\s+dc\s+(\w+)\s+find\s+v\(vout\)\s+at\s*=\s*(\S+)\s*$", re.IGNORECASE)
_SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


# ------------------------------------------------------------------------------
# Readers
# ------------------------------------------------------------------------------

def read_table(path, columns):
    """Named columns of a comma-separated file with a header line, as numpy arrays.

    The first named column must rise from row to row, as every sweep here does."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ValueError(f"{path} is missing")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise ValueError(f"{path} is empty")
    header = [name.strip() for name in lines[0].split(",")]
    missing = [name for name in columns if name not in header]
    if missing:
        raise ValueError(f"{path} has no column {', '.join(missing)} (header: {', '.join(header)})")

    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split(",")
        if len(fields) != len(header):
            raise ValueError(f"{path}:{number} has {len(fields)} fields, not {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise ValueError(f"{path}:{number} is not a row of numbers: {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise ValueError(f"{path}:{number} holds a value that is not finite: {line.strip()!r}")
        rows.append(values)
    if len(rows) < 2:
        raise ValueError(f"{path} holds {len(rows)} rows, fewer than two")

    table = np.array(rows)
    result = {name: table[:, header.index(name)] for name in columns}
    if np.any(np.diff(result[columns[0]]) <= 0):
        raise ValueError(f"{path}: {columns[0]} does not rise from row to row")
    return result


def read_model(spec, corner, name, columns):
    return read_table(pathlib.Path(spec) / "model" / MODEL_RUN.format(corner=corner) / name, columns)


def read_line_points(folder):
    """(supply in V, vout in V) of the line bench, from its deck's measurements and its log."""
    folder = pathlib.Path(folder)
    for name in ("run.sp", "run.log"):
        if not (folder / name).is_file():
            raise ValueError(f"{folder / name} is missing")
    measures = [_MEASURE.match(line) for line in (folder / "run.sp").read_text().splitlines()]
    measures = [(match[1], float(match[2])) for match in measures if match]
    if len(measures) < 2:
        raise ValueError(f"{folder / 'run.sp'} measures vout at {len(measures)} supplies, fewer than two")

    log = (folder / "run.log").read_text()
    points = []
    for name, supply in measures:
        found = printed_values(log, name)
        if len(found) != 1:
            raise ValueError(f"{folder / 'run.log'} prints {name} {len(found)} times, not once")
        points.append((supply, found[0]))
    return sorted(points)


def spice_number(text):
    """'10u' or '1e-3' as a float."""
    text = text.strip().lower()
    scale = _SUFFIX.get(text[-1:], None)
    try:
        return float(text[:-1]) * scale if scale else float(text)
    except ValueError:
        raise ValueError(f"{text!r} is not a SPICE number") from None


def read_startup(folder):
    """{(code label, ramp label): (time after the ramp end in s, vout in V)} of one start-up run.

    Settling counts from the end of each supply ramp, as the bench's own figure does."""
    folder = pathlib.Path(folder)
    records = {}
    for label, _ in CODES:
        for ramp, ramp_time in RAMPS:
            path = folder / f"startup_{label}_{ramp}.dat"
            column = f"v(vout_{label}_{ramp})"
            if not path.is_file():
                raise ValueError(f"{path} is missing")
            try:
                columns = read_columns(path)
            except ValueError as error:
                raise ValueError(f"{path}: {error}") from None
            if "time" not in columns or column not in columns:
                raise ValueError(f"{path} lacks time or {column} (columns: {', '.join(columns)})")
            times = np.array(columns["time"]) - spice_number(ramp_time)
            records[label, ramp] = (times, np.array(columns[column]))
    return records


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def _figure(columns=1):
    return plt.subplots(1, columns, figsize=SIZE_IN, dpi=DPI)


def _finish(figure, title, source, path, top=1.0):
    source = textwrap.fill(source, 115)
    figure.suptitle(title, fontsize=9)
    figure.text(0.01, 0.01, source, fontsize=6.5, color="0.3", ha="left", va="bottom")
    figure.tight_layout(rect=(0, 0.035 * (source.count("\n") + 1) + 0.02, 1, top))
    figure.savefig(path)
    plt.close(figure)
    return path


def _style(axis, xlabel, ylabel):
    axis.set_xlabel(xlabel, fontsize=8)
    axis.set_ylabel(ylabel, fontsize=8)
    axis.tick_params(labelsize=7)
    axis.grid(True, color="0.9", linewidth=0.6)


def _duration(seconds):
    return f"{seconds * 1e6:g} us" if seconds < 1e-3 else f"{seconds * 1e3:g} ms"


def plot_vout_temp(spec, out):
    curves = {corner: read_model(spec, corner, "model_curve.csv", ("temp_c", "model_v", "transistor_v"))
              for corner in CORNERS}
    figure, (absolute, change) = _figure(2)

    for corner, colour in zip(CORNERS, COLOURS):
        temps = curves[corner]["temp_c"]
        if not temps[0] <= REFERENCE_C <= temps[-1]:
            raise ValueError(f"model_curve.csv at {corner} covers {temps[0]:g} to {temps[-1]:g} C, "
                             f"not {REFERENCE_C:g} C")
        for axis in (absolute, change):
            model_mv = curves[corner]["model_v"] * 1000
            transistor_mv = curves[corner]["transistor_v"] * 1000
            if axis is change:
                model_mv = model_mv - np.interp(REFERENCE_C, temps, model_mv)
                transistor_mv = transistor_mv - np.interp(REFERENCE_C, temps, transistor_mv)
            axis.plot(temps, model_mv, color=colour, linewidth=1.2)
            axis.plot(temps, transistor_mv, "o", color=colour, markersize=3, markerfacecolor="none")

    _style(absolute, "Temperature (C)", "vout (mV)")
    _style(change, "Temperature (C)", "vout change from 27 C (mV)")
    handles = [Line2D([], [], color=colour) for colour in COLOURS]
    handles += [Line2D([], [], color="0.3"),
                Line2D([], [], color="0.3", marker="o", linestyle="", markersize=3, markerfacecolor="none")]
    figure.legend(handles, [*CORNERS, "model", "transistors"], fontsize=7, ncol=7, frameon=False,
                  loc="upper center", bbox_to_anchor=(0.5, 0.95), handlelength=1.5, columnspacing=1.2)
    return _finish(figure, "Trimmed vout against temperature at 1.2 V, chosen code of each corner",
                   f"{RUN}, model bench. Lines: {MODEL}. Markers: {TRANSISTORS}.",
                   pathlib.Path(out) / "datasheet_vout_temp.png", top=0.92)


def plot_vout_supply(spec, out):
    columns = ("vdd_v", "model_0c_v", "model_27c_v", "model_70c_v")
    model = read_model(spec, SUPPLY_CORNER, "model_supply.csv", columns)
    points = read_line_points(pathlib.Path(spec) / "line" / SUPPLY_CORNER)
    figure, axis = _figure()

    for column, colour, temp in zip(columns[1:], COLOURS, ("0 C", "27 C", "70 C")):
        axis.plot(model["vdd_v"], model[column] * 1000, color=colour, linewidth=1.2, label=f"model, {temp}")
    axis.plot([supply for supply, _ in points], [vout * 1000 for _, vout in points], "s", color="black",
              markersize=4, markerfacecolor="none", label="line bench, 27 C")

    _style(axis, "Supply (V)", "vout (mV)")
    axis.legend(fontsize=7, loc="best")
    return _finish(figure, f"vout against supply at {SUPPLY_CORNER}, model and line bench",
                   f"{RUN}, model bench ({MODEL}, chosen code) and line bench "
                   f"(markers, nominal code, {TRANSISTORS}).",
                   pathlib.Path(out) / "datasheet_vout_supply.png")


def plot_startup(spec, out):
    records = read_startup(pathlib.Path(spec) / "startup" / STARTUP_CORNER)
    figure, axis = _figure()

    for (label, code), colour in zip(CODES, COLOURS):
        for (ramp, _), style in zip(RAMPS, STYLES):
            times, volts = records[label, ramp]
            axis.plot(times * 1000, volts * 1000, color=colour, linestyle=style, linewidth=1.0)

    codes = [Line2D([], [], color=colour) for colour, _ in zip(COLOURS, CODES)]
    ramps = [Line2D([], [], color="0.3", linestyle=style) for style, _ in zip(STYLES, RAMPS)]
    names = ["nominal code" if label == "nominal" else f"code {code}" for label, code in CODES]
    names += [f"{_duration(spice_number(time))} ramp" for _, time in RAMPS]
    _style(axis, "Time after the supply ramp ends (ms)", "vout (mV)")
    axis.legend(codes + ramps, names, fontsize=7, ncol=2, loc="lower right")
    return _finish(figure, f"vout after the supply ramp at {STARTUP_CORNER}, four codes and three ramps",
                   f"{RUN}, startup bench. {TRANSISTORS.capitalize()}.",
                   pathlib.Path(out) / "datasheet_startup.png")


def plot_noise(spec, out):
    columns = ("freq_hz", "core_v_rthz", "buffer_v_rthz", "total_v_rthz")
    noise = read_model(spec, NOISE_CORNER, "model_noise.csv", columns)
    low, high = NOISE_BAND_HZ
    rms = {}
    for column in columns[1:]:
        try:
            rms[column] = integrate_rms(noise["freq_hz"], noise[column], low, high)
        except ValueError as error:
            raise ValueError(f"model_noise.csv at {NOISE_CORNER}, {column}: {error}") from None

    # the band edge may be printed a last digit above low
    shown = noise["freq_hz"] >= low * (1 - 1e-9)
    figure, axis = _figure()
    for column, colour, name in zip(columns[1:], COLOURS, ("core", "buffer", "total")):
        axis.loglog(noise["freq_hz"][shown], noise[column][shown] * 1e6, color=colour,
                    linewidth=1.6 if name == "total" else 1.0, label=f"{name}, {rms[column] * 1e6:.1f} uVrms")

    _style(axis, "Frequency (Hz)", "Output noise (uV/sqrt(Hz))")
    axis.grid(True, which="minor", color="0.95", linewidth=0.4)
    axis.legend(fontsize=7, loc="best", title=f"{low:g} to {high:g} Hz", title_fontsize=7)
    return _finish(figure, f"Output noise density at {NOISE_CORNER}, 1.2 V, model",
                   f"{RUN}, model bench. {MODEL.capitalize()}, estimated from .noise.",
                   pathlib.Path(out) / "datasheet_noise.png")


PLOTS = (plot_vout_temp, plot_vout_supply, plot_startup, plot_noise)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
# Every plot is tried, so one missing run does not hide the state of the others.

def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 -m model.plots BUILD_SPEC_FOLDER OUT_FOLDER", file=sys.stderr)
        return 2
    spec, out = (pathlib.Path(arg) for arg in argv)
    if not spec.is_dir():
        print(f"Error: plots: {spec} is not a folder", file=sys.stderr)
        return 1
    out.mkdir(parents=True, exist_ok=True)

    failed = 0
    for plot in PLOTS:
        try:
            print(f"wrote {plot(spec, out)}")
        except (OSError, ValueError) as error:
            print(f"Error: plots: {plot.__name__}: {error}", file=sys.stderr)
            failed += 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
