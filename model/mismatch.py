# ==============================================================================
# mismatch.py  unit mismatch propagated to the trimmed output
# ==============================================================================

import numpy as np

from model.devices import thermal_voltage
from model.production import ACCURACY, NOMINAL_TEMP, TEST_TEMPS, candidates, model_slopes, trim
from model.trim import CODES, split_code
from model.vref import CORE_UNITS, SWEEP_TEMPS

DRAWS = 400
SEED = 1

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
    """Sigma (V) at 27 C of the trimmed output over DRAWS draws of the array's units, and the refused draws.

    curves are the production model's curves, from which the procedure takes
    its candidates, and every draw is read with the tester's error. A refused
    draw is counted and left out of the sigma.
    """
    generator = np.random.default_rng(SEED)
    masks, count = unit_masks()
    temps = np.array(SWEEP_TEMPS, dtype=float)
    inverse = 1 / thermal_voltage(temps)
    codes = candidates(curves, SWEEP_TEMPS, model_slopes(curves, SWEEP_TEMPS), sum(TEST_TEMPS) / 2)
    results, refused = [], 0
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
        if choice["refused"]:
            refused += 1
        else:
            results.append(sample[choice["code"], SWEEP_TEMPS.index(NOMINAL_TEMP)])
    if len(results) < 2:
        raise ValueError(f"{refused} of {DRAWS} draws were refused, so no sigma can be taken")
    return float(np.std(results, ddof=1)), refused
