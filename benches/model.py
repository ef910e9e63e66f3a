#!/usr/bin/env python3
# ==============================================================================
# model.py  model from block runs, against the transistors
# ==============================================================================
"""Run as a sign-off command bench at one corner and 1.2 V: the block runs
feed the model, the production procedure trims the whole reference on
transistors with the model's help, and the model's trimmed curve, mismatch
sigma and noise are printed beside the transistors' curve."""

import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from benches.trim import DECK, PINS, ROOT, TESTER_SEED, read_at
from model.blocks import mismatch_runs
from model.devices import thermal_voltage
from model.noise import buffer_noise, core_noise, integrate_rms, known_answer, output_density
from model.post import check_bias
from model.production import (ACCURACY, NOMINAL_TEMP, TEST_TEMPS, candidates, model_slopes, reader_with_error,
                              summary, trim)
from model.spice import Session
from model.trim import CODES, box_tc_ppm, split_code
from model.vref import CORE_UNITS, SWEEP_TEMPS, Model

SUPPLY_SWEEP = np.round(np.arange(1.08, 1.3201, 0.02), 3)
SUPPLY_TEMPS = (0.0, 27.0, 70.0)
DRAWS = 400
OFFSET_LIMIT = 5e-3         # V, a follower further off is at a false operating point
SEED = 1


# ------------------------------------------------------------------------------
# Mismatch
# ------------------------------------------------------------------------------
# Each sampled unit's current factor is split into a part that holds over
# temperature (current factor) and one that scales with 1/phi_T (threshold),
# from its currents at 0 and 70 C. The trim array's units are drawn afresh
# from those spreads, every draw is trimmed by the production procedure on its
# own curves, and its output at 27 C is kept.

def unit_spreads(samples):
    """Per side: covariance of (ln current factor, threshold term in V) of one unit.

    samples holds the copies' currents at a cold and a hot temperature,
    {temp: {"t": top currents, "b": bottom currents}}.
    """
    cold, hot = min(samples), max(samples)
    spreads = {}
    for side, label in (("top", "t"), ("bottom", "b")):
        low, high = np.log(samples[cold][label]), np.log(samples[hot][label])
        low, high = low - low.mean(), high - high.mean()
        inverse = 1 / thermal_voltage(cold), 1 / thermal_voltage(hot)
        threshold = (low - high) / (inverse[0] - inverse[1])
        factor = low - threshold * inverse[0]
        spreads[side] = np.cov(np.vstack([factor, threshold]))
    return spreads


def unit_masks():
    """On units of every code, top and bottom, core units first then bits 0 to 3."""
    sizes = [CORE_UNITS, 1, 2, 4, 8]
    masks = {"top": np.zeros((CODES, sum(sizes))), "bottom": np.zeros((CODES, sum(sizes)))}
    for code in range(CODES):
        for side, value in zip(("top", "bottom"), split_code(code)):
            masks[side][code, :CORE_UNITS] = 1
            start = CORE_UNITS
            for bit in range(4):
                if (value >> bit) & 1:
                    masks[side][code, start:start + sizes[bit + 1]] = 1
                start += sizes[bit + 1]
    return masks, sum(sizes)


def trimmed_sigma(model, spreads, curves):
    generator = np.random.default_rng(SEED)
    masks, count = unit_masks()
    temps = np.array(SWEEP_TEMPS, dtype=float)
    inverse = 1 / thermal_voltage(temps)
    codes = candidates(curves, SWEEP_TEMPS, model_slopes(curves, SWEEP_TEMPS), sum(TEST_TEMPS) / 2)
    results = []
    for _ in range(DRAWS):
        weights = {}
        for side in ("top", "bottom"):
            draws = generator.multivariate_normal([0.0, 0.0], spreads[side], size=count)
            factors = np.exp(draws[:, :1] + draws[:, 1:] * inverse[None, :])
            weights[side] = masks[side] @ factors
        sample = model.curves(temps=SWEEP_TEMPS, top_weight=weights["top"], bottom_weight=weights["bottom"])
        at = {temp: sample[:, SWEEP_TEMPS.index(temp)] for temp in TEST_TEMPS}
        read = lambda code, temp: float(at[temp][code]) + float(generator.normal(0.0, ACCURACY))
        choice = trim(read, curves, SWEEP_TEMPS, codes=codes)
        results.append(sample[choice["code"], SWEEP_TEMPS.index(NOMINAL_TEMP)])
    return float(np.std(results, ddof=1))


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ["SIGNOFF_CORNER"]
    corner_temp = float(os.environ["SIGNOFF_TEMP"])
    supply = float(os.environ["SIGNOFF_VDD"])
    seed = int(os.environ["SIGNOFF_SEED"] or 0)
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
    netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
    if not netlist.is_file():
        raise OSError(f"no netlist {netlist}")

    # block runs and model
    model = Model.characterise(folder, header, netlist)
    check_bias([model.lowest_ib * 1e9], corner)
    curves = model.curves(supply=supply)

    # production procedure and sweep on transistors
    deck = folder / "model_chip.sp"
    pins = "\n".join(f"v{pin}  {pin}_drive  0  dc 0\nr{pin}  {pin}_drive  {pin}  10k" for pin in PINS)
    deck.write_text(DECK.format(header=header, netlist=netlist, top=ROOT / "cells" / "vref_top.spice",
                                pins=pins, pin_nodes=" ".join(PINS)))
    session = Session(deck, folder)
    try:
        read = reader_with_error(lambda code, temp: read_at(session, temp, [code], supply)[0][0], ACCURACY,
                                 [TESTER_SEED, seed])
        choice = trim(read, curves, SWEEP_TEMPS)
        code = choice["code"]
        sweep = {temp: read_at(session, temp, [code], supply, with_bias=True)[0]
                 for temp in SWEEP_TEMPS + (corner_temp,)}
    finally:
        session.close()
    check_bias([sweep[corner_temp][1] * 1e9], corner)
    transistors = np.array([sweep[temp][0] for temp in SWEEP_TEMPS])
    predicted = curves[code]
    agree_mv = float(np.max(np.abs(predicted - transistors))) * 1e3

    # mismatch
    centre = float(model.parameter("centre", NOMINAL_TEMP))
    currents, offsets = mismatch_runs(folder, header, model.units, netlist, centre)
    if np.any(np.abs(offsets) > OFFSET_LIMIT):
        raise RuntimeError(f"a mismatch follower is {np.max(np.abs(offsets)) * 1e3:.1f} mV off, "
                           f"so it sits at a false operating point")
    spreads = unit_spreads(currents)
    core_sigma = trimmed_sigma(model, spreads, curves)
    follower_sigma = float(np.std(offsets, ddof=1))

    # noise
    core = core_noise(folder, header, netlist, code, supply)
    buffer = buffer_noise(folder, header, netlist, core["vcore"], supply)
    check_bias([core["ib"] * 1e9, buffer["ib"] * 1e9], corner)
    total = output_density(core, buffer)
    noise_uvrms = integrate_rms(total["freq"], total["density"]) * 1e6
    bottom_model, bottom_parameters, *_ = model.units["bottom"]
    unit_current = float(model.bottom_unit_current(corner_temp, supply, code))
    check = known_answer(folder, header, f"{bottom_model} {bottom_parameters}", current=unit_current)

    # records
    with open(folder / "model_curve.csv", "w") as table:
        table.write("temp_c,model_v,transistor_v\n")
        for temp, model_v, chip_v in zip(SWEEP_TEMPS, predicted, transistors):
            table.write(f"{temp:g},{model_v:.9e},{chip_v:.9e}\n")
    with open(folder / "model_supply.csv", "w") as table:
        table.write("vdd_v," + ",".join(f"model_{temp:g}c_v" for temp in SUPPLY_TEMPS) + "\n")
        for vdd in SUPPLY_SWEEP:
            values = [float(model.vout(temp, vdd, code)) for temp in SUPPLY_TEMPS]
            table.write(f"{vdd:g}," + ",".join(f"{value:.9e}" for value in values) + "\n")
    core_on_buffer = np.exp(np.interp(np.log(buffer["freq"]), np.log(core["freq"]), np.log(core["density"])))
    with open(folder / "model_noise.csv", "w") as table:
        table.write("freq_hz,core_v_rthz,buffer_v_rthz,total_v_rthz\n")
        for values in zip(buffer["freq"], core_on_buffer * abs(buffer["gain"]), buffer["density"], total["density"]):
            table.write(",".join(f"{value:.6e}" for value in values) + "\n")

    # figures
    tcode, bcode = split_code(code)
    print(f"agree_mv = {agree_mv:.6g}")
    print(f"noise_uvrms = {noise_uvrms:.6g}")
    print(f"noise_core_uvrms = {integrate_rms(core['freq'], core['density']) * 1e6:.6g}")
    print(f"noise_buffer_uvrms = {integrate_rms(buffer['freq'], buffer['density']) * 1e6:.6g}")
    print(f"noise_bias_share = {buffer['bias_share']:.4g}")
    print(f"noise_check_ratio = {check['ratio']:.4g}")
    print(f"noise_check_current_pa = {unit_current * 1e12:.4g}")
    print(f"model_sigma_mv = {np.hypot(core_sigma, follower_sigma) * 1e3:.6g}")
    print(f"model_core_sigma_mv = {core_sigma * 1e3:.6g}")
    print(f"model_follower_sigma_mv = {follower_sigma * 1e3:.6g}")
    for side in ("top", "bottom"):
        print(f"{side}_factor_sigma_pct = {np.sqrt(spreads[side][0, 0]) * 100:.4g}")
        print(f"{side}_threshold_sigma_mv = {np.sqrt(spreads[side][1, 1]) * 1e3:.4g}")
    print(f"code = {code}")
    print(f"tcode = {tcode}")
    print(f"bcode = {bcode}")
    for name, value in summary(choice).items():
        print(f"{name} = {value}")
    print(f"model_tc_ppm_per_c = {box_tc_ppm(list(SWEEP_TEMPS), list(predicted)):.6g}")
    print(f"transistor_tc_ppm_per_c = {box_tc_ppm(list(SWEEP_TEMPS), list(transistors)):.6g}")
    print(f"vout_mv = {transistors[SWEEP_TEMPS.index(NOMINAL_TEMP)] * 1e3:.6f}")
    for name in ("vt_top", "vt_bottom"):
        print(f"{name}_mv = {float(model.parameter(name, NOMINAL_TEMP)) * 1e3:.6g}")
    for name in ("m_top", "n_bottom"):
        print(f"{name} = {float(model.parameter(name, NOMINAL_TEMP)):.6g}")
    print(f"ib_na = {sweep[corner_temp][1] * 1e9:.6g}")
    print(f"fallback_ops = {session.fallbacks}")


if __name__ == "__main__":
    try:
        main()
    except (KeyError, OSError, RuntimeError, ValueError) as error:
        print(f"model failed: {error}", file=sys.stderr)
        sys.exit(1)
