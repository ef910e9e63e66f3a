# ==============================================================================
# vref.py  model of the trimmed 2T reference, vout(T, vdd, code)
# ==============================================================================

import math
import pathlib
import tomllib

import numpy as np
from scipy import interpolate, optimize, stats

from model.blocks import NOMINAL_SUPPLY, SUPPLIES, array_runs, unit_runs
from model.netlist import core_units
from model.devices import exponential_fit, thermal_voltage
from model.trim import CODES, box_tc_ppm, split_code

I_REF = 1e-9                # A per square, where V_T is read, as in the design note
CORE_UNITS = 12
TRIM_BITS = 8
WINDOW = 0.03               # V either side of the balance, for the fits
DEGREE = 3                  # of every parameter in temperature
CENTRE_TEMP = 35.0
ROOT_TOLERANCE = 1e-12       # V, last Newton step of the core balance
ROOT_STEPS = 50
SWEEP_TEMPS = tuple(sorted({*range(0, 71, 5), 27}))

# Parameters of one temperature, each later fitted as a cubic in T. Names:
#   vt_top, m_top        top channel, I = I_REF S_t exp(-(V + vt_top) / (m_top phi_T))
#   vt_bottom, n_bottom  bottom diode, I = I_REF S_b exp((V - vt_bottom) / (n_bottom phi_T))
#   supply_1, supply_2   top current against supply, ln I gains s1 dv + s2 dv^2
#   gate_0, gate_1       source-overlap current of a top unit, g0 + g1 (V - centre)
#   off_0, off_1         all eight off trim switches, the same form
#   input_0, input_1     follower input
#   offset_<k>_0, _1     follower vout - vin at supply k, the same form
#   ib_<k>               bias current at supply k (printed only)


def unit_counts(code):
    """Top units, bottom units and off switches of a code."""
    tcode, bcode = split_code(code)
    return CORE_UNITS + tcode, CORE_UNITS + bcode, TRIM_BITS - bin(code).count("1")


def _line(voltage, values, centre):
    inside = np.abs(voltage - centre) <= WINDOW
    if inside.sum() < 3:
        raise ValueError(f"fewer than three points within {WINDOW * 1e3:g} mV of {centre:.4f} V")
    fit = stats.linregress(voltage[inside] - centre, values[inside])
    return float(fit.intercept), float(fit.slope)


def _balance(voltage, top, bottom):
    """Node voltage where equal counts of top and bottom units carry equal current."""
    usable = (top > 0) & (bottom > 0)
    difference = np.log(top[usable]) - np.log(bottom[usable])
    voltage = voltage[usable]
    if not (difference[0] > 0 > difference[-1]):
        raise ValueError("the unit currents do not cross within the swept node voltage")
    return float(np.interp(0.0, -difference, voltage))


# ------------------------------------------------------------------------------
# Parameters from the block runs
# ------------------------------------------------------------------------------

def fit_point(temp, units, array, squares_top, squares_bottom):
    """Parameters at one block temperature from its unit and array tables."""
    voltage = np.asarray(units["v"])
    if not np.allclose(voltage, array["v"]):
        raise ValueError(f"unit and array runs at {temp:g} C are on different node voltages")
    nominal = SUPPLIES.index(NOMINAL_SUPPLY)
    source_share = np.asarray(units["gate"]) / 2.0
    channels = [np.asarray(units[f"top_{index}"]) + source_share for index in range(len(SUPPLIES))]
    bottom = np.asarray(units["bottom"])
    centre = _balance(voltage, channels[nominal] - source_share, bottom)
    window = (centre - WINDOW, centre + WINDOW)

    origin, slope_factor, _ = exponential_fit(voltage, channels[nominal], squares_top, temp, window, I_REF)
    vt_bottom, n_bottom, _ = exponential_fit(voltage, bottom, squares_bottom, temp, window, I_REF)
    if slope_factor >= 0 or n_bottom <= 0:
        raise ValueError(f"at {temp:g} C the top current does not fall or the bottom does not rise with V")
    point = {"centre": centre, "vt_top": -origin, "m_top": -slope_factor,
             "vt_bottom": vt_bottom, "n_bottom": n_bottom}

    at_centre = [math.log(np.interp(centre, voltage, channel)) for channel in channels]
    supply_1, supply_2 = _supply_terms(at_centre)
    point.update(supply_1=supply_1, supply_2=supply_2)
    for name, values in (("gate", source_share), ("off", array["off"]), ("input", array["input"])):
        point[f"{name}_0"], point[f"{name}_1"] = _line(voltage, np.asarray(values), centre)
    for index in range(len(SUPPLIES)):
        point[f"offset_{index}_0"], point[f"offset_{index}_1"] = _line(
            voltage, np.asarray(array[f"offset_{index}"]), centre)
        point[f"ib_{index}"] = float(np.interp(centre, voltage, array[f"ib_{index}"]))
    return point


def _supply_terms(log_currents):
    offsets = np.array(SUPPLIES) - NOMINAL_SUPPLY
    second, first, _ = np.polyfit(offsets, np.array(log_currents) - log_currents[SUPPLIES.index(NOMINAL_SUPPLY)], 2)
    return float(first), float(second)


def _lagrange(supply, values):
    """Quadratic through the values at the three block supplies."""
    basis = interpolate.BarycentricInterpolator(SUPPLIES, np.eye(len(SUPPLIES)))
    weights = basis(np.asarray(supply, dtype=float))
    return sum(weights[..., index] * value for index, value in enumerate(values))


def _toml_value(value):
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, (bool, np.bool_)):
        return "true" if value else "false"
    if isinstance(value, (int, np.integer)):
        return str(int(value))
    return repr(float(value))


def _number(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{what} {value!r} is not a finite number")
    return float(value)


# ------------------------------------------------------------------------------
# Model
# ------------------------------------------------------------------------------

class Model:
    def __init__(self, points, squares_top, squares_bottom):
        temps = sorted(points)
        if len(temps) <= DEGREE:
            raise ValueError(f"{len(temps)} block temperatures can't carry a degree-{DEGREE} fit")
        names = points[temps[0]].keys()
        for temp in temps:
            if points[temp].keys() != names:
                raise ValueError(f"block parameters at {temp:g} C differ in name from the others")
        self.points = points
        self.squares_top = squares_top
        self.squares_bottom = squares_bottom
        offsets = np.array(temps) - CENTRE_TEMP
        self.fits = {name: np.polyfit(offsets, [points[temp][name] for temp in temps], DEGREE) for name in names}

    @classmethod
    def from_blocks(cls, units, array, squares_top, squares_bottom):
        missing = sorted(set(units) ^ set(array))
        if missing:
            raise ValueError(f"unit and array runs differ in temperatures: {missing}")
        points = {temp: fit_point(temp, units[temp], array[temp], squares_top, squares_bottom) for temp in units}
        return cls(points, squares_top, squares_bottom)

    @classmethod
    def characterise(cls, folder, header, netlist):
        """Block runs of the netlist's units, trim array, follower and bias, and the model fitted to them."""
        units = core_units(netlist)
        unit_tables = unit_runs(folder, header, units)
        array_tables = array_runs(folder, header, netlist)
        model = cls.from_blocks(unit_tables, array_tables, units["top"][3], units["bottom"][3])
        model.units = units
        model.lowest_ib = min(float(np.min(table[f"ib_{index}"])) for table in array_tables.values()
                              for index in range(len(SUPPLIES)))
        return model

    # --------------------------------------------------------------------------
    # Parameter file
    # --------------------------------------------------------------------------
    # The parameters of every block temperature are written with full float
    # precision, so a loaded model refits the same cubics and gives the same
    # curves as the characterised one.

    def save(self, path, header="", **record):
        """Write the block parameters, unit squares and lowest I_B as TOML, record fields first."""
        fields = dict(record, squares_top=self.squares_top, squares_bottom=self.squares_bottom)
        if hasattr(self, "lowest_ib"):
            fields["lowest_ib"] = self.lowest_ib
        width = max(len(name) for name in [*fields, *next(iter(self.points.values()))])
        lines = [header.rstrip("\n"), ""] if header else []
        lines += [f"{name:<{width}} = {_toml_value(value)}" for name, value in fields.items()]
        for temp in sorted(self.points):
            lines += ["", f'[points."{float(temp)!r}"]']
            lines += [f"{name:<{width}} = {_toml_value(value)}" for name, value in self.points[temp].items()]
        pathlib.Path(path).write_text("\n".join(lines) + "\n")

    @classmethod
    def from_file(cls, path):
        """The model saved in path, with its record fields as model.record."""
        path = pathlib.Path(path)
        if not path.is_file():
            raise FileNotFoundError(f"no model file {path}")
        try:
            data = tomllib.loads(path.read_text())
        except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
            raise ValueError(f"{path} is not a readable parameter file: {error}") from None
        try:
            squares = [_number(data.pop(name), name) for name in ("squares_top", "squares_bottom")]
            table = data.pop("points")
            if not isinstance(table, dict) or not table:
                raise ValueError("points holds no block temperature")
            points = {}
            for temp, values in table.items():
                if not isinstance(values, dict):
                    raise ValueError(f"points at {temp} is not a table")
                try:
                    key = float(temp)
                except ValueError:
                    raise ValueError(f"block temperature {temp!r} is not a number") from None
                points[_number(key, "block temperature")] = {
                    name: _number(value, f"{name} at {temp} C") for name, value in values.items()}
            if min(squares) <= 0:
                raise ValueError("unit squares must be positive")
            model = cls(points, *squares)
            if "lowest_ib" in data:
                model.lowest_ib = _number(data.pop("lowest_ib"), "lowest_ib")
        except KeyError as error:
            raise ValueError(f"{path} has no {error.args[0]}") from None
        except ValueError as error:
            raise ValueError(f"{path}: {error}") from None
        model.record = data
        return model

    def parameter(self, name, temp):
        return np.polyval(self.fits[name], np.asarray(temp, dtype=float) - CENTRE_TEMP)

    # --------------------------------------------------------------------------
    # Core node
    # --------------------------------------------------------------------------
    # N_t (I_ch - I_gs) = N_b I_b + N_off I_off / 8 + I_in, with the closed-form
    # 2T relation as the first guess:
    #   V_R = n_b m_t / (n_b + m_t) (V_Tb / n_b - V_Tt / m_t + phi_T (ln(N_t S_t / N_b S_b) + s1 dv + s2 dv^2))

    def core(self, temp, supply, code, top_weight=None, bottom_weight=None):
        """V_R at temp (C), supply (V) and code; arrays broadcast.

        top_weight and bottom_weight replace the unit counts, for samples whose
        units differ (a weight is the sum of the units' current factors).
        """
        code = np.asarray(code)
        counts = np.vectorize(unit_counts, otypes=[float, float, float])(code)
        top_units = counts[0] if top_weight is None else top_weight
        bottom_units = counts[1] if bottom_weight is None else bottom_weight
        off_units = counts[2]
        temp = np.asarray(temp, dtype=float)
        parameter = lambda name: self.parameter(name, temp)
        thermal = thermal_voltage(temp)
        dv = np.asarray(supply, dtype=float) - NOMINAL_SUPPLY
        vt_top, m_top, vt_bottom, n_bottom = (parameter(name) for name in ("vt_top", "m_top", "vt_bottom", "n_bottom"))
        supply_gain = parameter("supply_1") * dv + parameter("supply_2") * dv ** 2
        centre = parameter("centre")

        def top_channel(voltage):
            return I_REF * self.squares_top * np.exp(-(voltage + vt_top) / (m_top * thermal) + supply_gain)

        def bottom_diode(voltage):
            return I_REF * self.squares_bottom * np.exp((voltage - vt_bottom) / (n_bottom * thermal))

        def linear(name, voltage):
            return parameter(f"{name}_0") + parameter(f"{name}_1") * (voltage - centre)

        def balance(voltage):
            return (top_units * (top_channel(voltage) - linear("gate", voltage)) - bottom_units * bottom_diode(voltage)
                    - off_units / TRIM_BITS * linear("off", voltage) - linear("input", voltage))

        def slope(voltage):
            return (-top_units * (top_channel(voltage) / (m_top * thermal) + parameter("gate_1"))
                    - bottom_units * bottom_diode(voltage) / (n_bottom * thermal)
                    - off_units / TRIM_BITS * parameter("off_1") - parameter("input_1"))

        ratio = np.log(top_units * self.squares_top / (bottom_units * self.squares_bottom))
        guess = n_bottom * m_top / (n_bottom + m_top) * (
            vt_bottom / n_bottom - vt_top / m_top + thermal * (ratio + supply_gain))
        guess = np.broadcast_arrays(guess, top_units, bottom_units, off_units, centre)[0].astype(float)
        result = optimize.newton(balance, guess, fprime=slope, tol=ROOT_TOLERANCE, maxiter=ROOT_STEPS,
                                 full_output=True, disp=False)
        voltage, state = result[0], result[1]
        if not np.all(getattr(state, "converged", state)) or not np.all(np.isfinite(voltage)):
            raise ValueError("the core balance did not converge")
        return voltage

    def bottom_unit_current(self, temp, supply, code):
        """Channel current of one bottom unit at the code's V_R."""
        voltage = self.core(temp, supply, code)
        return I_REF * self.squares_bottom * np.exp(
            (voltage - self.parameter("vt_bottom", temp)) / (self.parameter("n_bottom", temp) * thermal_voltage(temp)))

    def follower(self, temp, supply, vin):
        """vout of the unity-gain follower for an input vin."""
        centre = self.parameter("centre", temp)
        offsets = [self.parameter(f"offset_{index}_0", temp)
                   + self.parameter(f"offset_{index}_1", temp) * (vin - centre) for index in range(len(SUPPLIES))]
        return vin + _lagrange(np.asarray(supply, dtype=float), offsets)

    def vout(self, temp, supply, code, **weights):
        return self.follower(temp, supply, self.core(temp, supply, code, **weights))

    # --------------------------------------------------------------------------
    # Trimmed curves
    # --------------------------------------------------------------------------

    def curves(self, codes=range(CODES), temps=SWEEP_TEMPS, supply=NOMINAL_SUPPLY, **weights):
        """vout of every code (rows) at every temperature (columns)."""
        codes = np.asarray(list(codes))[:, None]
        temps = np.asarray(temps, dtype=float)[None, :]
        return self.vout(temps, supply, codes, **weights)

    def box_tc(self, code, temps=SWEEP_TEMPS, supply=NOMINAL_SUPPLY):
        return box_tc_ppm(list(temps), list(self.curves([code], temps, supply)[0]))

    def bias(self, temp):
        return [float(self.parameter(f"ib_{index}", temp)) for index in range(len(SUPPLIES))]
