import json
import math
import numbers
import pathlib
import sys

import sympy

BOLTZMANN = sympy.Rational("1.380649e-23")  # J/K, exact in SI since 2019
CHARGE = sympy.Rational("1.602176634e-19")  # C, exact in SI since 2019
ZERO_CELSIUS = sympy.Rational("273.15")

# SYMBOLS OF THE WEAK-INVERSION CURRENT
VG, VS, VD, VB = sympy.symbols("V_G V_S V_D V_B", real=True)
SPECIFIC = sympy.Symbol("I_S", positive=True)
SLOPE = sympy.Symbol("n", positive=True)
VT0 = sympy.Symbol("V_T0", real=True)
TEMPERATURE = sympy.Symbol("T", positive=True)

FACTOR_RANGE = (0.5, 2.5)  # the search range of m in a fit


class SizingError(ValueError):
    """An argument that a sizing formula refuses."""


class FitError(ValueError):
    """Simulated data that the weak-inversion model cannot be fitted to."""


class TableError(ValueError):
    """A parameter table that cannot be used, named with its file."""


# ARGUMENTS

def _number(value, name):
    if isinstance(value, bool) or not isinstance(value, (numbers.Real, sympy.Number)):
        raise SizingError(f"{name} must be a real number, not {value!r}")
    if isinstance(value, sympy.Number):
        if not value.is_finite or not value.is_real:
            raise SizingError(f"{name} must be a finite real number, not {value}")
        return value
    if not math.isfinite(value):
        raise SizingError(f"{name} must be a finite real number, not {value!r}")
    return sympy.Rational(repr(value)) if isinstance(value, float) else sympy.Integer(value)


def _temperature(kelvin):
    value = _number(kelvin, "the temperature")
    if value <= 0:
        raise SizingError(f"the temperature must be above 0 K, not {kelvin} K")
    return value


def _slope(n):
    value = _number(n, "the slope factor n")
    if value < 1:
        raise SizingError(f"the slope factor n must be at least 1, not {n}")
    return value


def _stages(count):
    if isinstance(count, bool) or not isinstance(count, (numbers.Integral, sympy.Integer)):
        raise SizingError(f"the stage count must be a whole number, not {count!r}")
    if count < 3 or count % 2 == 0:
        raise SizingError(f"a ring needs an odd number of stages, at least 3, not {count}")
    return sympy.Integer(count)


def _result(expression, number):
    return float(expression) if number else expression


# LIMITS OF A RING

def celsius(degrees):
    """A temperature in K from degrees Celsius, which must be above 0 K as in every formula here."""
    kelvin = _number(degrees, "the temperature") + ZERO_CELSIUS
    if kelvin <= 0:
        raise SizingError(f"the temperature must be above -273.15 C (0 K), not {degrees} C")
    return kelvin


def thermal_voltage(kelvin, number=False):
    """kT/q in V."""
    return _result(BOLTZMANN * _temperature(kelvin) / CHARGE, number)


def inverter_unity_supply(kelvin, n=1, number=False):
    """The least supply at which a balanced CMOS inverter in weak inversion has a gain of 1."""
    phi = thermal_voltage(kelvin)
    return _result(2 * phi * sympy.log(1 + _slope(n)), number)


def schmitt_unity_supply(kelvin, number=False):
    """The least supply at which a balanced 6T Schmitt trigger with the best ratios has a gain of 1, for n = 1."""
    phi = thermal_voltage(kelvin)
    return _result(2 * phi * sympy.log((8 + sympy.sqrt(73)) / 9), number)


def ring_stage_gain(stages, number=False):
    """The least gain per stage at which a ring of single-pole stages oscillates."""
    return _result(1 / sympy.cos(sympy.pi / _stages(stages)), number)


# WEAK-INVERSION CURRENT

def _symbol_or(value, check):
    """A symbolic expression as it is, or a number through its check."""
    return value if isinstance(value, sympy.Expr) and not value.is_number else check(value)


def _positive(value, name):
    checked = _number(value, name)
    if checked <= 0:
        raise SizingError(f"{name} must be positive, not {value}")
    return checked


def weak_inversion_current(vg=VG, vs=VS, vd=VD, vb=VB, specific=SPECIFIC, slope=SLOPE, vt0=VT0,
                           kelvin=TEMPERATURE, dibl=0, factor=1, number=False):
    """Drain current of an n-channel device in weak inversion, in the ACM model, with voltages to ground.

    I_D = 2e I_S exp(V_P/phi) [exp(-V_SB/(m phi)) - exp(-V_DB/(m phi))], where
    V_P = (V_GB - V_T0 + dibl (V_SB + V_DB))/n. With dibl = 0 and factor m = 1 this is the reference's own
    weak-inversion current. A p-channel device takes every voltage and the current with the sign reversed.
    Numbers are checked; symbols are left as they are.
    """
    values = {}
    for name, value in (("vg", vg), ("vs", vs), ("vd", vd), ("vb", vb), ("vt0", vt0), ("dibl", dibl)):
        values[name] = _symbol_or(value, lambda number, name=name: _number(number, name))
    values["specific"] = _symbol_or(specific, lambda number: _positive(number, "the specific current"))
    values["slope"] = _symbol_or(slope, _slope)
    values["factor"] = _symbol_or(factor, lambda number: _positive(number, "the factor m"))

    phi = BOLTZMANN * _symbol_or(kelvin, _temperature) / CHARGE
    source = values["vs"] - values["vb"]
    drain = values["vd"] - values["vb"]
    pinch = (values["vg"] - values["vb"] - values["vt0"] + values["dibl"] * (source + drain)) / values["slope"]
    edge = values["factor"] * phi
    current = 2 * sympy.E * values["specific"] * sympy.exp(pinch / phi) * (sympy.exp(-source / edge)
                                                                          - sympy.exp(-drain / edge))
    return _result(current, number)


def threshold_gm_ratio(vds_over_phi):
    """g_m/I_D at V_G = V_T0, over its weak-inversion value, at a drain voltage of vds_over_phi thermal voltages.

    The full ACM gives g_m/I_D = 2/(n phi (sqrt(1 + i_f) + sqrt(1 + i_r))). At V_G = V_T0 with the source on
    the body, the source's charge is 1, and the drain's charge q solves q - 1 + ln q = -V_DS/phi.
    """
    value = _number(vds_over_phi, "the drain voltage")
    if value <= 0:
        raise SizingError(f"the drain voltage must be above 0, not {vds_over_phi} thermal voltages")
    x = sympy.Symbol("x", real=True)  # ln q, which keeps the root well scaled at a large drain voltage
    try:
        logarithm = sympy.nsolve(sympy.exp(x) - 1 + x + value, x, (-value - 1, 0), solver="bisect")
    except (ValueError, ZeroDivisionError) as error:
        raise SizingError(f"the drain charge at {vds_over_phi} thermal voltages has no solution: {error}") from None
    return float(2 / (2 + 1 + sympy.exp(logarithm)))


# FIT TO SIMULATED CURRENTS

def _flat(spread, rows, column):
    """True where a column's spread about its mean is rounding noise of its values."""
    return spread <= 1e-12 * sum(r[column] ** 2 for r in rows)


def _least_squares(rows):
    """Coefficients of y = c + a u + s w by least squares, with rows of (u, w, y)."""
    count = len(rows)
    mean_u = sum(r[0] for r in rows) / count
    mean_w = sum(r[1] for r in rows) / count
    mean_y = sum(r[2] for r in rows) / count
    uu = sum((r[0] - mean_u) ** 2 for r in rows)
    ww = sum((r[1] - mean_w) ** 2 for r in rows)
    uw = sum((r[0] - mean_u) * (r[1] - mean_w) for r in rows)
    uy = sum((r[0] - mean_u) * (r[2] - mean_y) for r in rows)
    wy = sum((r[1] - mean_w) * (r[2] - mean_y) for r in rows)
    determinant = uu * ww - uw * uw
    if _flat(uu, rows, 0) or _flat(ww, rows, 1) or determinant <= 1e-9 * uu * ww:
        raise FitError("the fit points do not vary the gate and the source and drain apart: the fit has no "
                       "single answer")
    a = (uy * ww - wy * uw) / determinant
    s = (wy * uu - uy * uw) / determinant
    return [mean_y - a * mean_u - s * mean_w, a, s]


def _checked_points(points):
    checked = []
    for index, point in enumerate(points):
        if len(point) != 5:
            raise FitError(f"fit point {index} has {len(point)} values, not vg, vs, vd, vb and the current")
        if any(isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value)
               for value in point):
            raise FitError(f"fit point {index} holds a value that is not a finite number: {point!r}")
        vg, vs, vd, vb, current = (float(value) for value in point)
        if vd <= vs:
            raise FitError(f"fit point {index} has its drain at or under its source ({vd} V against {vs} V)")
        if current <= 0:
            raise FitError(f"fit point {index} carries {current} A, not a current from drain to source")
        checked.append((vg, vs, vd, vb, current))
    if len(checked) < 4:
        raise FitError(f"{len(checked)} fit points are too few for four parameters")
    return checked


def _residuals(points, phi, factor, dibl=True):
    edge = factor * phi
    rows = []
    for vg, vs, vd, vb, current in points:
        source, drain = vs - vb, vd - vb
        rows.append((vg - vb, source + drain if dibl else 0.0,
                     math.log(current) - math.log(math.exp(-source / edge) - math.exp(-drain / edge))))
    c, a, s = _least_squares(rows) if dibl else _line(rows) + [0.0]
    residual = [c + a * u + s * w - y for u, w, y in rows]
    return sum(r * r for r in residual), (c, a, s), residual


def _line(rows):
    """Coefficients of y = c + a u by least squares, with rows of (u, w, y)."""
    count = len(rows)
    mean_u = sum(r[0] for r in rows) / count
    mean_y = sum(r[2] for r in rows) / count
    uu = sum((r[0] - mean_u) ** 2 for r in rows)
    if _flat(uu, rows, 0):
        raise FitError("the fit points do not vary the gate: the fit has no single answer")
    a = sum((r[0] - mean_u) * (r[2] - mean_y) for r in rows) / uu
    return [mean_y - a * mean_u, a]


def fit_weak_inversion(points, kelvin, reference=False):
    """Slope factor, DIBL coefficient, factor m and the weak-inversion prefactor of one device.

    points are (vg, vs, vd, vb, current) of an n-channel device, or of a p-channel one with every sign
    reversed, with the drain above the source. The log current is fitted by least squares, linear in the
    prefactor, 1/n and dibl/n for each m, and m is searched over FACTOR_RANGE. With reference set, dibl is
    held at 0 and m at 1, which is the reference's own weak-inversion current.
    """
    points = _checked_points(points)
    phi = float(thermal_voltage(kelvin))
    if reference:
        return _fitted(points, phi, 1.0, dibl=False)
    low, high = FACTOR_RANGE
    steps = 200
    grid = [low + (high - low) * k / steps for k in range(steps + 1)]
    scores = [_residuals(points, phi, m)[0] for m in grid]
    best = min(range(len(grid)), key=scores.__getitem__)
    if best in (0, len(grid) - 1):
        raise FitError(f"the best factor m is at the edge of its range ({grid[best]:g}): the weak-inversion model "
                       "does not fit these points")

    # GOLDEN SECTION AROUND THE BEST GRID POINT
    left, right = grid[best - 1], grid[best + 1]
    golden = (math.sqrt(5) - 1) / 2
    for _ in range(60):
        first = right - golden * (right - left)
        second = left + golden * (right - left)
        if _residuals(points, phi, first)[0] < _residuals(points, phi, second)[0]:
            right = second
        else:
            left = first
    return _fitted(points, phi, (left + right) / 2)


def _fitted(points, phi, factor, dibl=True):
    _, (c, a, s), residual = _residuals(points, phi, factor, dibl)
    if a <= 0:
        raise FitError("the current falls as the gate rises: these points are not of one device in weak inversion")
    slope = 1 / (a * phi)
    if slope < 1:
        raise FitError(f"the fitted slope factor is {slope:.4f}, under 1")
    errors = [math.expm1(r) for r in residual]  # model over simulation, minus 1, as at the check points
    return {
        "slope": slope,
        "dibl": s / a,
        "factor": factor,
        "log_prefactor": c,  # ln(2e I_S) - V_T0/(n phi)
        "rms_pct": 100 * math.sqrt(sum(e * e for e in errors) / len(errors)),
        "max_pct": 100 * max(abs(e) for e in errors),
    }


def threshold_voltage(gates, currents, vds, kelvin):
    """V_T0 from a gate sweep at a small drain voltage, with source and body at 0.

    The gate voltage at which g_m/I_D falls to threshold_gm_ratio of its largest value in the sweep,
    read by linear interpolation.
    """
    if len(gates) != len(currents) or len(gates) < 5:
        raise FitError(f"the threshold sweep needs at least five gate voltages with a current each, "
                       f"not {len(gates)} and {len(currents)}")
    for index, (gate, current) in enumerate(zip(gates, currents)):
        if not all(isinstance(v, numbers.Real) and math.isfinite(v) for v in (gate, current)):
            raise FitError(f"threshold sweep point {index} is not a pair of finite numbers: {gate!r}, {current!r}")
        if current <= 0:
            raise FitError(f"threshold sweep point {index} carries {current} A, not a current from drain to source")
    if any(b <= a for a, b in zip(gates, gates[1:])):
        raise FitError("the gate voltages of the threshold sweep do not rise")

    ratio = threshold_gm_ratio(vds / float(thermal_voltage(kelvin)))
    logs = [math.log(current) for current in currents]
    middles = [(a + b) / 2 for a, b in zip(gates, gates[1:])]
    slopes = [(y2 - y1) / (x2 - x1) for x1, x2, y1, y2 in zip(gates, gates[1:], logs, logs[1:])]
    peak = max(range(len(slopes)), key=slopes.__getitem__)
    level = ratio * slopes[peak]
    for k in range(peak, len(slopes) - 1):
        if slopes[k] > level >= slopes[k + 1]:
            return middles[k] + (middles[k + 1] - middles[k]) * (slopes[k] - level) / (slopes[k] - slopes[k + 1])
    raise FitError(f"g_m/I_D never falls to {ratio:.3f} of its largest value in the sweep, which ends at "
                   f"{gates[-1]} V: the sweep is too short to read V_T0")


def specific_current(log_prefactor, vt0, slope, kelvin):
    """I_S from the fitted prefactor ln(2e I_S) - V_T0/(n phi) and V_T0."""
    phi = float(thermal_voltage(kelvin))
    return math.exp(log_prefactor + vt0 / (slope * phi)) / (2 * math.e)


# PARAMETER TABLE

TABLE_KEYS = ("generator", "corner", "temperature_c", "l_um", "devices")
DEVICE_KEYS = ("kind", "model", "finger_um", "slope", "dibl", "factor", "vt0_v", "specific_a_per_um",
               "fit_range_v", "rms_pct", "max_pct", "checks")
CHECK_KEYS = ("vg", "vs", "vd", "vb", "simulated_a", "model_a", "error_pct")
KINDS = ("n", "p")


class Parameters:
    """The fitted weak-inversion parameters of one device model at one finger width."""

    def __init__(self, entry):
        self.kind = entry["kind"]
        self.model = entry["model"]
        self.finger_um = entry["finger_um"]
        self.slope = entry["slope"]
        self.dibl = entry["dibl"]
        self.factor = entry["factor"]
        self.vt0 = entry["vt0_v"]
        self.specific_per_um = entry["specific_a_per_um"]
        self.fit_range = entry["fit_range_v"]
        self.checks = entry["checks"]

    def current(self, vg, vs, vd, vb, width_um, kelvin, number=False):
        """Drain current of a device of this finger, width_um wide in all, with voltages to ground.

        A p-channel device is taken with every sign reversed, so that the current is the one into its drain.
        """
        sign = 1 if self.kind == "n" else -1
        current = weak_inversion_current(sign * vg, sign * vs, sign * vd, sign * vb,
                                         specific=self.specific_per_um * width_um, slope=self.slope, vt0=self.vt0,
                                         kelvin=kelvin, dibl=self.dibl, factor=self.factor)
        return _result(sign * current, number)


class ParameterTable:
    def __init__(self, data, origin):
        self.origin = str(origin)
        if not isinstance(data, dict):
            self._fail("must hold a JSON object")
        missing = [key for key in TABLE_KEYS if key not in data]
        if missing:
            self._fail(f"has no {missing[0]!r}")
        unknown = sorted(set(data) - set(TABLE_KEYS) - {"note"})
        if unknown:
            self._fail(f"holds {unknown[0]!r}, which is not a key of a parameter table")
        self.generator = self._text(data["generator"], "generator")
        self.corner = self._text(data["corner"], "corner")
        self.kelvin = self._kelvin(data["temperature_c"])
        self.l_um = self._positive(data["l_um"], "l_um")
        if not isinstance(data["devices"], list) or not data["devices"]:
            self._fail("devices must be a list of fitted devices")
        self.devices = [self._device(entry, f"devices[{index}]") for index, entry in enumerate(data["devices"])]
        seen = set()
        for device in self.devices:
            key = (device.kind, device.finger_um)
            if key in seen:
                self._fail(f"holds the {device.kind} device of {device.finger_um} um fingers twice")
            seen.add(key)

    def _fail(self, text):
        raise TableError(f"{self.origin}: {text}")

    def _text(self, value, key):
        if not isinstance(value, str) or not value.strip():
            self._fail(f"{key} must be a string")
        return value

    def _real(self, value, key):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            self._fail(f"{key} must be a finite number, not {value!r}")
        return value

    def _positive(self, value, key):
        if self._real(value, key) <= 0:
            self._fail(f"{key} must be positive, not {value!r}")
        return value

    def _kelvin(self, value):
        degrees = self._real(value, "temperature_c")
        try:
            return celsius(degrees)
        except SizingError:
            raise TableError(f"{self.origin}: temperature_c must be above -273.15 (0 K), not {value!r}") from None

    def _device(self, entry, where):
        if not isinstance(entry, dict):
            self._fail(f"{where} must be an object")
        missing = [key for key in DEVICE_KEYS if key not in entry]
        if missing:
            self._fail(f"{where} has no {missing[0]!r}")
        unknown = sorted(set(entry) - set(DEVICE_KEYS))
        if unknown:
            self._fail(f"{where} holds {unknown[0]!r}, which is not a key of a fitted device")
        if entry["kind"] not in KINDS:
            self._fail(f"{where}.kind must be n or p, not {entry['kind']!r}")
        self._text(entry["model"], f"{where}.model")
        for key in ("finger_um", "slope", "factor", "specific_a_per_um", "fit_range_v"):
            self._positive(entry[key], f"{where}.{key}")
        for key in ("dibl", "vt0_v", "rms_pct", "max_pct"):
            self._real(entry[key], f"{where}.{key}")
        if entry["slope"] < 1:
            self._fail(f"{where}.slope must be at least 1, not {entry['slope']!r}")
        if not isinstance(entry["checks"], list) or not entry["checks"]:
            self._fail(f"{where}.checks must list the bias points at which the fit was checked")
        for index, check in enumerate(entry["checks"]):
            if not isinstance(check, dict) or any(key not in check for key in CHECK_KEYS):
                self._fail(f"{where}.checks[{index}] must give {', '.join(CHECK_KEYS)}")
            for key in CHECK_KEYS:
                self._real(check[key], f"{where}.checks[{index}].{key}")
        return Parameters(entry)

    def lookup(self, kind, finger_um, tolerance=0.01):
        """The fit of one kind at the finger width nearest finger_um, which must lie within tolerance of it."""
        found = [device for device in self.devices if device.kind == kind]
        if not found:
            self._fail(f"holds no {kind} device")
        nearest = min(found, key=lambda device: (abs(math.log(device.finger_um / finger_um)), device.finger_um))
        if abs(nearest.finger_um / finger_um - 1) > tolerance:
            widths = ", ".join(f"{device.finger_um:g}" for device in sorted(found, key=lambda d: d.finger_um))
            self._fail(f"has no {kind} fit within {100 * tolerance:g}% of a {finger_um:g} um finger (fitted: "
                       f"{widths} um); run {self.generator}")
        return nearest


def read_table(path):
    path = pathlib.Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise TableError(f"{path}: the parameter table is missing") from None
    except OSError as error:
        raise TableError(f"{path}: cannot be read ({error.strerror})") from None
    except UnicodeDecodeError:
        raise TableError(f"{path}: is not UTF-8 text") from None
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise TableError(f"{path}: is not JSON ({error})") from None
    return ParameterTable(data, path)


# NO COMMAND

USAGE = ("usage: import mantle.sizing (a library of the sizing formulas and the fit table reader, used by "
         "python -m ulvro.size and python -m ulvro.fit, with no command of its own)")


def main(argv):
    if argv[:1] in (["-h"], ["--help"]):
        print(USAGE)
        return 0
    print(USAGE, file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
