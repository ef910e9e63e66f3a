#!/usr/bin/env python3
# ==============================================================================
# model.py  model from block runs, against the transistors
# ==============================================================================
"""Run as a sign-off command bench at one corner and 1.2 V: the block runs
feed this corner's model, the production procedure trims the whole reference
on transistors with the committed typ model's help, exactly as the trim bench
does, and this corner's model curve at that code, its mismatch sigma and its
noise are printed beside the transistors' curve."""

import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from benches.trim import (TEST_ADC_EN, TrimSession, check_operating_points, print_choice, production_curves,
                          production_trim, read_at, readout_load, set_readout, write_deck)
from model.blocks import mismatch_runs
from model.mismatch import trimmed_sigma, unit_spreads
from model.noise import buffer_noise, core_noise, integrate_rms, known_answer, output_density
from model.post import check_bias
from model.production import NOMINAL_TEMP
from model.trim import box_tc_ppm
from model.vref import SWEEP_TEMPS, Model

SUPPLY_SWEEP = np.round(np.arange(1.08, 1.3201, 0.02), 3)
SUPPLY_TEMPS = (0.0, 27.0, 70.0)
OFFSET_LIMIT = 5e-3         # V, a follower further off is at a false operating point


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

    # block runs and this corner's model
    model = Model.characterise(folder, header, netlist)
    check_bias([model.lowest_ib * 1e9], corner)
    curves = model.curves(supply=supply)
    typ_curves = production_curves(supply)

    # production procedure on transistors, as in the trim bench, then vout unloaded
    deck = write_deck(folder / "model_chip.sp", header, netlist)
    load = readout_load()
    session = TrimSession(deck, folder)
    exact = {}
    try:
        set_readout(session, supply, TEST_ADC_EN, load)

        def read(code, temp):
            if (code, temp) not in exact:
                exact[code, temp] = read_at(session, temp, [code], supply, node="vadc")[0][0]
            return exact[code, temp]
        choice = production_trim(read, typ_curves, seed)

        # a refused part is compared at the code found, or else at this model's flattest
        code = choice["code"]
        if code is None:
            code = choice["found"] if choice["found"] is not None else int(np.argmin(
                [box_tc_ppm(list(SWEEP_TEMPS), list(curve)) for curve in curves]))
        set_readout(session, supply, False)
        sweep = {temp: read_at(session, temp, [code], supply, with_bias=True)[0]
                 for temp in SWEEP_TEMPS + (corner_temp,)}
    finally:
        session.close()
    check_operating_points(session)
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
    core_sigma, refused_draws = trimmed_sigma(model, spreads, typ_curves)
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
    with open(folder / "model_readings.csv", "w") as table:
        table.write("code,temp_c,read_v\n")
        for (read_code, temp), value in sorted(exact.items()):
            table.write(f"{read_code},{temp:g},{value:.9e}\n")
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
    print(f"model_refused_draws = {refused_draws}")
    print_choice(choice)
    print(f"agree_code = {code}")
    print(f"model_tc_ppm_per_c = {box_tc_ppm(list(SWEEP_TEMPS), list(predicted)):.6g}")
    print(f"transistor_tc_ppm_per_c = {box_tc_ppm(list(SWEEP_TEMPS), list(transistors)):.6g}")
    print(f"vout_mv = {transistors[SWEEP_TEMPS.index(NOMINAL_TEMP)] * 1e3:.6f}")
    for name in ("vt_top", "vt_bottom"):
        print(f"{name}_mv = {float(model.parameter(name, NOMINAL_TEMP)) * 1e3:.6g}")
    for name in ("m_top", "n_bottom"):
        print(f"{name} = {float(model.parameter(name, NOMINAL_TEMP)):.6g}")
    print(f"ib_na = {sweep[corner_temp][1] * 1e9:.6g}")
    print(f"fallback_ops = {session.retried}")


if __name__ == "__main__":
    try:
        main()
    except (KeyError, OSError, RuntimeError, ValueError) as error:
        print(f"model failed: {error}", file=sys.stderr)
        sys.exit(1)
