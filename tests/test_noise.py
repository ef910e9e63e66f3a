# ==============================================================================
# test_noise.py  tests of the noise integration and noise decks
# ==============================================================================

import math
import os
import pathlib

import numpy as np
import pytest

from model import noise
from model.spice import SpiceError

ROOT = pathlib.Path(__file__).resolve().parents[1]
PDK = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
GRID = np.logspace(-2, 3, 51)


# ------------------------------------------------------------------------------
# Band integration
# ------------------------------------------------------------------------------

def test_white_density():
    rms = noise.integrate_rms(GRID, np.full(GRID.shape, 1e-6))
    assert rms == pytest.approx(1e-6 * math.sqrt(9.9), rel=1e-9)


def test_flicker_density_between_points():
    # band edges fall inside segments, and log-log interpolation is exact for K/f
    freqs = np.array([0.03, 0.2, 0.7, 4.1, 25.0])
    power = 4e-12
    rms = noise.integrate_rms(freqs, np.sqrt(power / freqs))
    assert rms == pytest.approx(math.sqrt(power * math.log(100)), rel=1e-9)


def test_steep_density_on_sub_band():
    freqs = np.array([0.5, 2.2, 3.3, 9.0])
    power = 1e-10
    rms = noise.integrate_rms(freqs, math.sqrt(power) / freqs, low=1.0, high=4.0)
    assert rms == pytest.approx(math.sqrt(power * (1 / 1.0 - 1 / 4.0)), rel=1e-9)


def test_band_edges_on_printed_frequencies():
    freqs = np.array([0.1 * (1 + 1e-12), 1.0, 10.0 * (1 - 1e-12)])
    assert noise.integrate_rms(freqs, np.full(3, 1e-6)) == pytest.approx(1e-6 * math.sqrt(9.9), rel=1e-9)


@pytest.mark.parametrize("freqs", [np.logspace(-0.5, 3, 30), np.logspace(-2, 0.9, 30)])
def test_band_outside_data_fails(freqs):
    with pytest.raises(ValueError, match="outside"):
        noise.integrate_rms(freqs, np.full(freqs.shape, 1e-6))


@pytest.mark.parametrize("low, high", [(10.0, 0.1), (1.0, 1.0), (-1.0, 10.0)])
def test_bad_band_fails(low, high):
    with pytest.raises(ValueError, match="band"):
        noise.integrate_rms(GRID, np.full(GRID.shape, 1e-6), low, high)


def garbled(kind):
    freqs, density = GRID.copy(), np.full(GRID.shape, 1e-6)
    if kind == "nan":
        density[7] = np.nan
    elif kind == "inf":
        freqs[-1] = np.inf
    elif kind == "negative":
        density[20] = -1e-6
    elif kind == "zero":
        density[20] = 0.0
    elif kind == "unsorted":
        freqs[[10, 11]] = freqs[[11, 10]]
    elif kind == "repeated":
        freqs[11] = freqs[10]
    elif kind == "short":
        density = density[:-1]
    elif kind == "table":
        density = np.vstack([density, density])
    elif kind == "text":
        density = ["1e-6"] * (len(GRID) - 1) + ["none"]
    return freqs, density


@pytest.mark.parametrize("kind", ["nan", "inf", "negative", "zero", "unsorted", "repeated", "short", "table",
                                  "text"])
def test_garbled_spectrum_fails(kind):
    with pytest.raises(ValueError):
        noise.integrate_rms(*garbled(kind))


# ------------------------------------------------------------------------------
# Output density
# ------------------------------------------------------------------------------

def flat(value, freqs=GRID):
    return dict(freq=freqs, density=np.full(freqs.shape, value))


def test_output_density_scales_core_only():
    core, buffer = flat(3e-6), flat(4e-6) | dict(gain=2.0)
    result = noise.output_density(core, buffer)
    assert np.allclose(result["density"], math.sqrt(52) * 1e-6, rtol=1e-12)
    core, buffer = flat(4e-6), flat(3e-6) | dict(gain=2.0)
    assert np.allclose(noise.output_density(core, buffer)["density"], math.sqrt(73) * 1e-6, rtol=1e-12)


def test_output_density_on_buffer_frequencies():
    core = dict(freq=np.array([0.01, 1.0, 100.0]), density=np.array([1e-5, 1e-6, 1e-7]))
    freqs = np.array([0.1, 0.5, 3.0, 10.0])
    buffer = dict(freq=freqs, density=np.full(4, 2e-7), gain=-1j)
    result = noise.output_density(core, buffer)
    assert np.array_equal(result["freq"], freqs)
    assert np.allclose(result["density"], np.sqrt(1e-12 / freqs + 4e-14), rtol=1e-9)


def test_output_density_needs_core_over_buffer_band():
    with pytest.raises(ValueError, match="cover"):
        noise.output_density(flat(1e-6, np.logspace(-1, 3, 9)), flat(1e-6) | dict(gain=1.0))


@pytest.mark.parametrize("gain", [float("nan"), float("inf"), "one"])
def test_output_density_bad_gain_fails(gain):
    with pytest.raises(ValueError):
        noise.output_density(flat(1e-6), flat(1e-6) | dict(gain=gain))


def test_output_density_missing_gain_fails():
    with pytest.raises(KeyError):
        noise.output_density(flat(1e-6), flat(1e-6))


# ------------------------------------------------------------------------------
# Device line
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("line", ["", "sg13_hv_nmos w=5u l=0.4u", "sg13_hv_pmos w 5u", None])
def test_garbled_device_line_fails(tmp_path, line):
    with pytest.raises(ValueError, match="device line"):
        noise.known_answer(tmp_path, tmp_path / "header.spice", line)


# ------------------------------------------------------------------------------
# Decisions on written tables
# ------------------------------------------------------------------------------
# run_deck is replaced by a writer of the tables that ngspice would leave.

def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([np.atleast_1d(columns[name]) for name in names])
    text = " ".join(names) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows)
    pathlib.Path(path).write_text(text + "\n")


def fake_unit(monkeypatch, scale, current=20e-12, corner=10.0, zero=False):
    conductance, capacitance = 5e-10, 4e-15
    freqs = np.logspace(-2, 6, 81)
    admittance = conductance + 2j * math.pi * freqs * capacitance
    density = scale * math.sqrt(2 * noise.CHARGE * current) / np.abs(admittance) * np.sqrt(1 + corner / freqs)
    if zero:
        density[:] = 0.0

    def run(folder, name, text):
        assert f"dc {current:g}" in text
        impedance = 1 / admittance
        write_table(folder / "unit_ac.dat", dict(frequency=freqs, z_re=impedance.real, z_im=impedance.imag))
        write_table(folder / "unit_noise.dat", dict(frequency=freqs, onoise_spectrum=density))
        return ""

    monkeypatch.setattr(noise, "run_deck", run)


@pytest.mark.parametrize("scale", [1.0, 1.2, 0.85])
def test_known_answer_ratio(tmp_path, monkeypatch, scale):
    fake_unit(monkeypatch, scale)
    result = noise.known_answer(tmp_path, fake_header(tmp_path), "sg13_hv_pmos w=5u l=0.4u ng=1")
    assert result["ratio"] == pytest.approx(scale, rel=0.01)
    assert result["conductance"] == pytest.approx(5e-10, rel=1e-6)
    assert 100 < result["frequency"] < 2000


def fake_header(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text("* header\n")
    return path


# a slip of 4 q I for 2 q I is a factor of sqrt(2) either way
@pytest.mark.parametrize("scale", [1.414, 0.707, 2.5, 0.3])
def test_known_answer_far_ratio_fails(tmp_path, monkeypatch, scale):
    fake_unit(monkeypatch, scale)
    with pytest.raises(SpiceError, match="times the shot-noise"):
        noise.known_answer(tmp_path, fake_header(tmp_path), "sg13_hv_pmos w=5u l=0.4u")


def test_known_answer_silent_device_fails(tmp_path, monkeypatch):
    fake_unit(monkeypatch, 1.0, zero=True)
    with pytest.raises(SpiceError, match="no noise"):
        noise.known_answer(tmp_path, fake_header(tmp_path), "sg13_hv_pmos w=5u l=0.4u")


def test_known_answer_without_floor_fails(tmp_path, monkeypatch):
    fake_unit(monkeypatch, 1.0, corner=1e5)
    with pytest.raises(SpiceError, match="no white floor"):
        noise.known_answer(tmp_path, fake_header(tmp_path), "sg13_hv_pmos w=5u l=0.4u")


def test_known_answer_missing_table_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(noise, "run_deck", lambda folder, name, text: "")
    with pytest.raises(SpiceError, match="no output"):
        noise.known_answer(tmp_path, fake_header(tmp_path), "sg13_hv_pmos w=5u l=0.4u")


def fake_buffer(monkeypatch, bias, pair, total=None, devices=True):
    freqs = np.logspace(-2, 3, 41)
    columns = dict(frequency=freqs, inoise_spectrum=np.full(41, 1e-9))
    if devices:
        columns |= {"onoise_n.xbias.xout.nsg13_lv_nmos": np.full(41, bias),
                    "onoise_n.xbias.xout.nsg13_lv_nmos_flicker": np.full(41, bias),
                    "onoise_n.xbuf.xm1.nsg13_hv_pmos": np.full(41, pair),
                    "onoise_n.xbuf.xm1.nsg13_hv_pmos_idid": np.full(41, pair)}
    columns["onoise_spectrum"] = np.full(41, total or math.hypot(bias, pair))

    def run(folder, name, text):
        write_table(folder / "buffer_op.dat", {"v(out)": 0.177, "ib": 0.5e-9})
        write_table(folder / "buffer_gain.dat", dict(frequency=freqs, gain_re=np.full(41, 0.999),
                                                     gain_im=np.zeros(41)))
        write_table(folder / "buffer_noise.dat", columns)
        return ""

    monkeypatch.setattr(noise, "run_deck", run)


@pytest.mark.parametrize("bias, pair, share", [(1e-6, 3e-6, 0.1), (3e-6, 1e-6, 0.9)])
def test_buffer_bias_share(tmp_path, monkeypatch, bias, pair, share):
    fake_buffer(monkeypatch, bias, pair)
    result = noise.buffer_noise(tmp_path, fake_header(tmp_path), fake_header(tmp_path), 0.177, 1.2)
    assert result["bias_share"] == pytest.approx(share, rel=1e-6)
    assert result["gain"] == pytest.approx(0.999)
    assert np.allclose(result["density"], math.sqrt(10) * 1e-6)


def test_buffer_contributions_must_add_up(tmp_path, monkeypatch):
    fake_buffer(monkeypatch, 1e-6, 3e-6, total=4e-6)
    with pytest.raises(SpiceError, match="add up"):
        noise.buffer_noise(tmp_path, fake_header(tmp_path), fake_header(tmp_path), 0.177, 1.2)


def test_buffer_without_contributions_has_no_share(tmp_path, monkeypatch):
    fake_buffer(monkeypatch, 1e-6, 3e-6, devices=False)
    result = noise.buffer_noise(tmp_path, fake_header(tmp_path), fake_header(tmp_path), 0.177, 1.2)
    assert "bias_share" not in result


# ------------------------------------------------------------------------------
# ngspice runs at typ
# ------------------------------------------------------------------------------

@pytest.fixture
def kit(tmp_path, monkeypatch):
    """Header of typ at 27 C and a .spiceinit that loads the kit's OSDI models."""
    init = tmp_path / "init"
    init.mkdir()
    models = sorted((PDK / "osdi").glob("*.osdi"))
    assert models, f"no OSDI models under {PDK}"
    init.joinpath(".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n"
                                           + "".join(f"osdi {path}\n" for path in models))
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(init))
    header = tmp_path / "header.spice"
    header.write_text(f".lib {PDK}/models/cornerMOSlv.lib mos_tt\n"
                      f".lib {PDK}/models/cornerMOShv.lib mos_tt\n"
                      f".lib {PDK}/models/cornerCAP.lib cap_typ\n"
                      ".option abstol=1e-15 gmin=1e-15 reltol=1e-4 method=gear\n.temp 27\n")
    return header


def test_unit_makes_shot_noise(tmp_path, kit):
    result = noise.known_answer(tmp_path / "unit", kit, "sg13_hv_pmos w=5u l=0.4u ng=1")
    assert result["ratio"] == pytest.approx(1.0, abs=0.1)
    assert result["current"] == 20e-12


def test_buffer_follows_with_bias_contributions(tmp_path, kit):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join((ROOT / "cells" / f"{name}.spice").read_text()
                               for name in ("vref_core", "vref_trim", "vref_bias", "vref_buf")))
    result = noise.buffer_noise(tmp_path / "buffer", kit, netlist, 0.176, 1.2)
    assert result["gain"] == pytest.approx(1.0, abs=0.01)
    assert result["ib"] > 0.1e-9
    assert 0 < result["bias_share"] < 0.01
