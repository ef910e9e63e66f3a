# ==============================================================================
# noise.py  output noise of the reference from ngspice .noise
# ==============================================================================

import math
import pathlib
import re

import numpy as np
from scipy import integrate

from model.spice import SpiceError, read_table, run_deck
from model.trim import PINS, pin_levels

ROOT = pathlib.Path(__file__).resolve().parents[1]
TOP = ROOT / "cells" / "vref_top.spice"
FIXTURE = ROOT / "benches" / "fixture.inc"

CHARGE = 1.602176634e-19
SWEEP = "dec 20 0.01 1k"
UNIT_SWEEP = "dec 10 0.01 1meg"
UNIT_CURRENT = 20e-12
FLAT_SLOPE = 0.05
RATIO_RANGE = (0.8, 1.25)
SUM_TOLERANCE = 0.02
EDGE_TOLERANCE = 1e-9
QUAD_TOLERANCE = 1e-11

DEVICE = re.compile(r"^\w*pmos$", re.I)
PARAMETER = re.compile(r"^\w+=\S+$")


# ------------------------------------------------------------------------------
# Band integration
# ------------------------------------------------------------------------------

def _spectrum(freqs, density):
    freqs = np.asarray(freqs, dtype=float)
    density = np.asarray(density, dtype=float)
    if freqs.ndim != 1 or freqs.shape != density.shape or len(freqs) < 2:
        raise ValueError("frequencies and densities must be one-dimensional, of one length, two points or more")
    if not (np.all(np.isfinite(freqs)) and np.all(np.isfinite(density))):
        raise ValueError("a frequency or density is not finite")
    if freqs[0] <= 0 or np.any(np.diff(freqs) <= 0):
        raise ValueError("frequencies must be positive and rising")
    if np.any(density <= 0):
        raise ValueError("densities must be positive for log-log interpolation")
    return freqs, density


def _at(freqs, density, points):
    """Density at points inside the data, interpolated in log-log."""
    return np.exp(np.interp(np.log(points), np.log(freqs), np.log(density)))


def integrate_rms(freqs, density, low=0.1, high=10.0):
    """RMS in V of a density in V/sqrt(Hz) over low to high, log-log between points."""
    freqs, density = _spectrum(freqs, density)
    if not (0 < low < high):
        raise ValueError(f"band {low:g} to {high:g} Hz is not a positive rising band")

    # printed frequencies may miss a band edge in the last digit
    if abs(low - freqs[0]) <= EDGE_TOLERANCE * low:
        low = freqs[0]
    if abs(high - freqs[-1]) <= EDGE_TOLERANCE * high:
        high = freqs[-1]
    if low < freqs[0] or high > freqs[-1]:
        raise ValueError(f"band {low:g} to {high:g} Hz lies outside the data, {freqs[0]:g} to {freqs[-1]:g} Hz")

    # power density per unit of ln f, exponential on each segment in log-log
    log_freqs, log_density = np.log(freqs), np.log(density)

    def power(log_freq):
        return math.exp(2 * np.interp(log_freq, log_freqs, log_density) + log_freq)

    inside = log_freqs[(freqs > low) & (freqs < high)]
    total = integrate.quad(power, math.log(low), math.log(high), points=inside if len(inside) else None,
                           limit=2 * len(inside) + 50, epsabs=0.0, epsrel=QUAD_TOLERANCE)[0]
    if not (math.isfinite(total) and total > 0):
        raise ValueError(f"the band integral {total!r} is not a positive number")
    return math.sqrt(total)


# ------------------------------------------------------------------------------
# Output density
# ------------------------------------------------------------------------------

def output_density(core, buffer):
    """sqrt(|gain|^2 S_core + S_buffer) on the buffer's frequencies, as dict(freq, density)."""
    core_freqs, core_density = _spectrum(core["freq"], core["density"])
    freqs, buffer_density = _spectrum(buffer["freq"], buffer["density"])
    gain = complex(buffer["gain"])
    if not (math.isfinite(gain.real) and math.isfinite(gain.imag)):
        raise ValueError(f"buffer gain {buffer['gain']!r} is not finite")
    if freqs[0] < core_freqs[0] * (1 - EDGE_TOLERANCE) or freqs[-1] > core_freqs[-1] * (1 + EDGE_TOLERANCE):
        raise ValueError("the core's frequencies do not cover the buffer's")
    core_on_buffer = _at(core_freqs, core_density, np.clip(freqs, core_freqs[0], core_freqs[-1]))
    return dict(freq=freqs, density=np.sqrt(abs(gain) ** 2 * core_on_buffer ** 2 + buffer_density ** 2))


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def _includes(header, netlist=None):
    header = pathlib.Path(header)
    files = [header] + ([pathlib.Path(netlist), TOP, FIXTURE] if netlist is not None else [])
    for path in files:
        if not path.is_file():
            raise OSError(f"no file {path}")
    return "\n".join(f'.include "{path.resolve()}"' for path in files)


def _fresh(folder, *names):
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name in names:
        (folder / name).unlink(missing_ok=True)
    return folder


def _supply(vdd):
    vdd = float(vdd)
    if not (math.isfinite(vdd) and vdd > 0):
        raise ValueError(f"supply {vdd!r} is not a positive voltage")
    return vdd


def core_noise(folder, header, netlist, code, vdd):
    """Density at vcore of the whole reference at one trim code, and vcore DC.

    vref_top is placed whole, so vcore carries the buffer input and the
    estimated well and wire loads of vref_loads.
    """
    vdd = _supply(vdd)
    levels = pin_levels(code)
    folder = _fresh(folder, "core_op.dat", "core_noise.dat")
    pins = " ".join("vdd" if levels[pin] else "0" for pin in PINS)
    text = f"""core_noise: density at vcore of vref_top at code {code}
{_includes(header, netlist)}

vsup  vdd  0  dc {vdd:g}  ac 1
xdut  vdd  0  vout  vadc  0  {pins}  vref_top
xsense  vdd  xdut.ibn  ib_sense

.control
set wr_singlescale
set wr_vecnames
op
let ib = abs(i(v.xsense.vmeter))
wrdata core_op.dat v(xdut.vcore) ib
noise v(xdut.vcore) vsup {SWEEP}
setplot noise1
wrdata core_noise.dat onoise_spectrum
.endc
.end
"""
    run_deck(folder, "core_noise", text)
    point = read_table(folder / "core_op.dat", ["v(xdut.vcore)", "ib"])
    table = read_table(folder / "core_noise.dat", ["frequency", "onoise_spectrum"])
    freqs, density = _spectrum(table["frequency"], table["onoise_spectrum"])
    return dict(freq=freqs, density=density, vcore=float(point["v(xdut.vcore)"][0]),
                ib=float(point["ib"][0]))


def _device_totals(table):
    """Output density of each device, without the generators inside it."""
    names = [name for name in table if name.startswith("onoise_") and name != "onoise_spectrum"]
    return {name[len("onoise_"):]: table[name] for name in names
            if not any(other != name and name.startswith(other + "_") for other in names)}


def buffer_noise(folder, header, netlist, vin, vdd):
    """Density at vout of vref_bias and vref_buf in unity gain, input held at vin.

    Returns the gain vout/vin at the lowest frequency, the bias current (ib, A)
    and bias_share, the share of the output noise power over 0.1 to 10 Hz that
    comes from vref_bias devices.
    """
    vdd = _supply(vdd)
    vin = float(vin)
    if not (math.isfinite(vin) and 0 <= vin < vdd):
        raise ValueError(f"input {vin!r} V is not inside the supply")
    folder = _fresh(folder, "buffer_op.dat", "buffer_gain.dat", "buffer_noise.dat")
    text = f"""buffer_noise: density at vout of vref_bias and vref_buf in unity gain
{_includes(header, netlist)}

vsup    vdd  0  dc {vdd:g}
vin     inp  0  dc {vin:.9g}  ac 1
xbias   vdd  0  ibn  vref_bias
xsense  vdd  ibn  ib_sense
xbuf    vdd  0  inp  out  out  ibn  vref_buf
xloads  inp  ibn  out  0  0  vref_loads  $ no ADC follower here, so its pin load is grounded

.control
set wr_singlescale
set wr_vecnames
op
let ib = abs(i(v.xsense.vmeter))
wrdata buffer_op.dat v(out) ib
ac {SWEEP}
let gain_re = real(v(out))
let gain_im = imag(v(out))
wrdata buffer_gain.dat gain_re gain_im
noise v(out) vin {SWEEP} 1
setplot noise1
wrdata buffer_noise.dat all
.endc
.end
"""
    run_deck(folder, "buffer_noise", text)
    point = read_table(folder / "buffer_op.dat", ["v(out)", "ib"])
    gain = read_table(folder / "buffer_gain.dat", ["frequency", "gain_re", "gain_im"])
    table = read_table(folder / "buffer_noise.dat", ["frequency", "onoise_spectrum"])
    freqs, density = _spectrum(table["frequency"], table["onoise_spectrum"])
    result = dict(freq=freqs, density=density, gain=float(gain["gain_re"][0]),
                  vout=float(point["v(out)"][0]), ib=float(point["ib"][0]))

    # ngspice writes a density per device only when it has them
    devices = _device_totals(table)
    if devices:
        power = sum(values ** 2 for values in devices.values())
        error = np.max(np.abs(power / density ** 2 - 1))
        if error > SUM_TOLERANCE:
            raise SpiceError(f"device densities add up to the output within {error:.1%}, "
                             f"not {SUM_TOLERANCE:.0%}")
        bias = [name for name in devices if name.split(".")[1:2] == ["xbias"]]
        if not bias:
            raise SpiceError("no vref_bias device among the noise contributions")
        bias_density = np.sqrt(sum(devices[name] ** 2 for name in bias))
        result["bias_share"] = (integrate_rms(freqs, bias_density) / integrate_rms(freqs, density)) ** 2
    return result


# ------------------------------------------------------------------------------
# Known answer of one bottom unit
# ------------------------------------------------------------------------------

def known_answer(folder, header, device_line, current=UNIT_CURRENT):
    """Simulated against shot-noise density, sqrt(2 q I)/g, of one diode-connected unit.

    The unit is fed from an ideal current source (20 pA by default), and g is
    the real part of its admittance at the lowest frequency of the same run.
    Raises when the unit makes no noise or the ratio lies outside 0.5 to 2.
    """
    words = str(device_line).split()
    if not words or not DEVICE.match(words[0]) or not all(PARAMETER.match(word) for word in words[1:]):
        raise ValueError(f"device line {device_line!r} is not a PMOS model with name=value parameters")
    current = float(current)
    if not (math.isfinite(current) and current > 0):
        raise ValueError(f"unit current {current!r} is not positive")
    folder = _fresh(folder, "unit_ac.dat", "unit_noise.dat")
    text = f"""known_answer: white noise of one diode-connected bottom unit
{_includes(header)}

iunit  0  node  dc {current:g}  ac 1
xunit  0  0  node  node  {" ".join(words)}

.control
set wr_singlescale
set wr_vecnames
ac {UNIT_SWEEP}
let z_re = real(v(node))
let z_im = imag(v(node))
wrdata unit_ac.dat z_re z_im
noise v(node) iunit {UNIT_SWEEP}
setplot noise1
wrdata unit_noise.dat onoise_spectrum
.endc
.end
"""
    run_deck(folder, "known_answer", text)
    impedance = read_table(folder / "unit_ac.dat", ["frequency", "z_re", "z_im"])
    table = read_table(folder / "unit_noise.dat", ["frequency", "onoise_spectrum"])
    freqs = table["frequency"]
    density = table["onoise_spectrum"]
    if not np.all(density > 0):
        raise SpiceError("the unit gives no noise at some frequencies: its devices make no noise")
    freqs, density = _spectrum(freqs, density)

    admittance = 1 / complex(impedance["z_re"][0], impedance["z_im"][0])
    conductance = admittance.real
    capacitance = admittance.imag / (2 * math.pi * impedance["frequency"][0])
    if not (conductance > 0 and capacitance > 0):
        raise SpiceError(f"unit admittance {admittance:.4g} S is not a conductance with a capacitance")

    # flattest point a decade under the node pole
    pole = conductance / (2 * math.pi * capacitance)
    slope = np.gradient(np.log(density), np.log(freqs))
    usable = np.flatnonzero(freqs < pole / 10)[1:-1]
    if not len(usable):
        raise SpiceError(f"the sweep holds no point a decade under the unit pole, {pole:.3g} Hz")
    flat = usable[np.argmin(np.abs(slope[usable]))]
    if abs(slope[flat]) > FLAT_SLOPE:
        raise SpiceError(f"no white floor under {pole / 10:.3g} Hz, flattest slope {slope[flat]:.3g}")

    expected = math.sqrt(2 * CHARGE * current) / conductance
    ratio = density[flat] / expected
    figures = dict(ratio=float(ratio), current=current, conductance=conductance, capacitance=capacitance,
                   pole=pole, frequency=float(freqs[flat]), slope=float(slope[flat]),
                   simulated=float(density[flat]), expected=expected)
    if not RATIO_RANGE[0] <= ratio <= RATIO_RANGE[1]:
        raise SpiceError(f"unit white density {density[flat]:.4g} V/sqrt(Hz) at {freqs[flat]:.3g} Hz is "
                         f"{ratio:.3g} times the shot-noise value {expected:.4g}")
    return figures
