# ==============================================================================
# spread.py  trim code and TC spread over mismatch samples
# ==============================================================================

import pathlib
import re
import statistics
import sys

from model.measure import printed_values
from model.trim import split_code

SAMPLE = re.compile(r"_sample_(\d+)$")
FIGURES = ("code", "tc_ppm_per_c", "vref_mv")
ALWAYS = ("refused", "codes_read", "tc_search_ppm_per_c")


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def _once(text, name, run):
    found = printed_values(text, name)
    if len(found) != 1:
        raise ValueError(f"{run} prints {name} {len(found)} times, not once")
    return found[0]


def read_samples(folder):
    """{sample: {figure: value}} from the trim runs of one `signoff sim --samples` folder.

    A refused sample prints refused = 1 and no code, TC or V_R.
    """
    runs = sorted(pathlib.Path(folder).glob("spec/trim/*_sample_*"))
    if not runs:
        raise ValueError(f"{folder} holds no trim sample runs")
    samples = {}
    for run in runs:
        log = run / "command.log"
        if not log.is_file():
            raise ValueError(f"{run.name} has no command.log, so the sample did not finish")
        text = log.read_text()
        values = {name: _once(text, name, run.name) for name in ALWAYS}
        if values["refused"] not in (0, 1):
            raise ValueError(f"{run.name} prints refused = {values['refused']}, not 0 or 1")
        values["refused"] = bool(values["refused"])
        for name in FIGURES:
            if values["refused"]:
                if printed_values(text, name):
                    raise ValueError(f"{run.name} is refused but prints {name}")
            else:
                values[name] = _once(text, name, run.name)
        if not values["refused"]:
            if values["code"] != int(values["code"]):
                raise ValueError(f"{run.name} prints code {values['code']}, not a whole number")
            values["code"] = int(values["code"])
            split_code(values["code"])
        samples[int(SAMPLE.search(run.name)[1])] = values
    return samples


# ------------------------------------------------------------------------------
# Spread
# ------------------------------------------------------------------------------

def spread(samples):
    """Ranges of tcode, bcode, TC and V_R over the trimmed samples, the refused samples, and
    the samples whose code sits at an end of a range."""
    if len(samples) < 2:
        raise ValueError(f"{len(samples)} samples give no spread")
    refused = sorted(sample for sample, values in samples.items() if values["refused"])
    trimmed = {sample: values for sample, values in samples.items() if not values["refused"]}
    if len(trimmed) < 2:
        raise ValueError(f"{len(refused)} of {len(samples)} samples were refused, so the rest give no spread")
    codes = [split_code(values["code"]) for values in trimmed.values()]
    tcs = [values["tc_ppm_per_c"] for values in trimmed.values()]
    searches = [values["tc_search_ppm_per_c"] for values in samples.values()]
    vrefs = [values["vref_mv"] for values in trimmed.values()]
    edge = sorted(sample for sample, (tcode, bcode) in zip(trimmed, codes) if {tcode, bcode} & {0, 15})
    return {"samples": len(samples), "refused": refused,
            "tcode": (min(code[0] for code in codes), max(code[0] for code in codes)),
            "bcode": (min(code[1] for code in codes), max(code[1] for code in codes)),
            "tc_ppm_per_c": (min(tcs), statistics.median(tcs), max(tcs)),
            "tc_search_ppm_per_c": (min(searches), statistics.median(searches), max(searches)),
            "codes_read": max(values["codes_read"] for values in samples.values()),
            "vref_mv": (statistics.mean(vrefs), statistics.stdev(vrefs)),
            "at_range_end": edge}


def report(folder):
    figures = spread(read_samples(folder))
    low, middle, high = figures["tc_ppm_per_c"]
    search_low, search_middle, search_high = figures["tc_search_ppm_per_c"]
    mean, sigma = figures["vref_mv"]
    refused = figures["refused"]
    return (f"{pathlib.Path(folder).name}: {figures['samples']} samples, "
            f"refused {len(refused)}{' (' + ', '.join(map(str, refused)) + ')' if refused else ''}, "
            f"tcode {figures['tcode'][0]} to {figures['tcode'][1]}, bcode {figures['bcode'][0]} to {figures['bcode'][1]}, "
            f"TC {low:.1f} / {middle:.1f} / {high:.1f} ppm/C (least, median, most), "
            f"all-codes search TC {search_low:.1f} / {search_middle:.1f} / {search_high:.1f} ppm/C, "
            f"at most {figures['codes_read']:.0f} codes read, "
            f"V_R {mean:.2f} mV sigma {sigma:.2f} mV, "
            f"samples at a tcode or bcode end: {figures['at_range_end'] or 'none'}")


if __name__ == "__main__":
    try:
        if len(sys.argv) < 2:
            raise ValueError("name one or more `signoff sim --samples` folders")
        for argument in sys.argv[1:]:
            print(report(argument))
    except (OSError, ValueError) as error:
        sys.exit(f"spread: {error}")
