# ==============================================================================
# measure.py  settling time and simulator output readers
# ==============================================================================

import math
import re

_VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


# ------------------------------------------------------------------------------
# Simulator output
# ------------------------------------------------------------------------------

def printed_values(text, name):
    """Every number printed as 'name = number' in a log, in order."""
    found = []
    for line in text.splitlines():
        match = _VALUE.match(line)
        if match and match[1].lower() == name.lower():
            try:
                value = float(match[2])
            except ValueError:
                raise ValueError(f"'{line.strip()}' does not hold a number") from None
            if not math.isfinite(value):
                raise ValueError(f"'{line.strip()}' is not finite")
            found.append(value)
    return found


def read_columns(path):
    """A wrdata file written with wr_singlescale and wr_vecnames, as {name: [values]}."""
    with open(path) as stream:
        lines = [line.split() for line in stream if line.strip()]
    if len(lines) < 3:
        raise ValueError(f"{path} holds fewer than two samples")
    names, rows = lines[0], lines[1:]
    columns = {name: [] for name in names}
    for number, row in enumerate(rows, 2):
        if len(row) != len(names):
            raise ValueError(f"{path}:{number} has {len(row)} columns, not {len(names)}")
        for name, word in zip(names, row):
            value = float(word)
            if not math.isfinite(value):
                raise ValueError(f"{path}:{number} holds {word}")
            columns[name].append(value)
    return columns


# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------

def settle_time(times, values, final, tolerance=0.01, start=0.0):
    """Time from start until values stay within tolerance * |final| of final.

    final is the settled value known from elsewhere (not the record's last
    sample), so a record that sticks at a wrong level never settles. Raises
    ValueError when the record ends outside the band.
    """
    if len(times) != len(values) or len(times) < 2:
        raise ValueError("times and values must be of one length, two samples or more")
    for series in (times, values, (final, tolerance, start)):
        if not all(isinstance(item, (int, float)) and math.isfinite(item) for item in series):
            raise ValueError("a time, value or setting is not a finite number")
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise ValueError("times are not in order")
    if final == 0 or tolerance <= 0:
        raise ValueError("the final value must be non-zero and the tolerance positive")
    if not times[0] <= start <= times[-1]:
        raise ValueError(f"start {start} lies outside the record")
    band = tolerance * abs(final)
    outside = [index for index, value in enumerate(values) if abs(value - final) > band]
    if outside and outside[-1] == len(values) - 1:
        raise ValueError(f"the record ends {values[-1] - final:+.4g} from {final:.6g}, outside +-{band:.3g}")
    if not outside:
        return 0.0
    index = outside[-1]
    before, after = values[index] - final, values[index + 1] - final
    edge = band if before > 0 else -band
    share = (before - edge) / (before - after) if before != after else 1.0
    crossing = times[index] + share * (times[index + 1] - times[index])
    return max(0.0, crossing - start)
