import copy
import json
import math
import re
import subprocess
import sys

import pytest
import sympy

from mantle.build import ROOT
from mantle.sizing import (BOLTZMANN, CHARGE, FACTOR_RANGE, SLOPE, SPECIFIC, TEMPERATURE, USAGE, VB, VD, VG, VS,
                           VT0, FitError, ParameterTable, SizingError, TableError, celsius, fit_weak_inversion,
                           inverter_unity_supply, main, read_table, ring_stage_gain, schmitt_unity_supply,
                           specific_current, thermal_voltage, threshold_gm_ratio, threshold_voltage,
                           weak_inversion_current)

TABLE = ROOT / "ulvro" / "acm_lvt_tt.json"
PHI_300 = 1.380649e-23 * 300 / 1.602176634e-19  # V, kT/q from the SI constants
FIT_KELVIN = 300.15


def phi_of(kelvin):
    return 1.380649e-23 * kelvin / 1.602176634e-19


# LIMITS OF A RING, from "Analysis, Design and Test of Ultra-Low-Voltage CMOS Ring Oscillators"
def test_inverter_limit_at_300_k():
    # section 2.2: 2 phi_t ln(1 + n), 36 mV at 300 K with n = 1
    assert inverter_unity_supply(300, number=True) == pytest.approx(35.84e-3, abs=0.1e-3)


def test_schmitt_limit_at_300_k():
    # section 2.3.2: 2 phi_t ln((8 + sqrt 73)/9), 31.5 mV at 300 K
    assert schmitt_unity_supply(300, number=True) == pytest.approx(31.48e-3, abs=0.05e-3)


def test_stage_gain_of_13_and_of_3():
    # section 2.4: sqrt(1 + tan^2(pi/N)) = 1/cos(pi/N)
    assert ring_stage_gain(13, number=True) == pytest.approx(1.0299, abs=1e-4)
    assert ring_stage_gain(13, number=True) == pytest.approx(math.sqrt(1 + math.tan(math.pi / 13) ** 2), rel=1e-12)
    three = ring_stage_gain(3)
    assert isinstance(three, sympy.Integer) and three == sympy.Integer(2)


@pytest.mark.parametrize("formula, arguments", [
    (thermal_voltage, (300,)),
    (inverter_unity_supply, (300,)),
    (schmitt_unity_supply, (300,)),
    (ring_stage_gain, (13,)),
])
def test_number_gives_a_float_and_the_default_an_expression(formula, arguments):
    exact = formula(*arguments)
    value = formula(*arguments, number=True)
    assert isinstance(exact, sympy.Expr)
    assert type(value) is float
    assert value == pytest.approx(float(exact), rel=1e-15)


def test_thermal_voltage_against_the_si_constants():
    assert thermal_voltage(300) == BOLTZMANN * 300 / CHARGE
    assert thermal_voltage(300, number=True) == pytest.approx(PHI_300, rel=1e-12)
    assert thermal_voltage(300, number=True) == pytest.approx(25.852e-3, abs=0.001e-3)


def test_limits_at_290_k_scale_with_the_temperature():
    """Both limits are proportional to phi_t, so a phi_t taken at another temperature breaks the ratio."""
    assert sympy.simplify(inverter_unity_supply(290) / inverter_unity_supply(300)) == sympy.Rational(29, 30)
    assert sympy.simplify(schmitt_unity_supply(290) / schmitt_unity_supply(300)) == sympy.Rational(29, 30)
    assert inverter_unity_supply(290, number=True) == pytest.approx(2 * phi_of(290) * math.log(2), rel=1e-12)


def test_celsius_adds_273_15():
    assert celsius(27) == sympy.Rational(30015, 100)


@pytest.mark.parametrize("degrees, shown", [
    (-300, "-300"),
    (-273.15, "-273.15"),  # exactly 0 K, which thermal_voltage refuses too
    (-273.1500001, "-273.1500001"),
    (sympy.Rational(-27315, 100), "-5463/20"),
    (-1e300, "-1e+300"),
])
def test_celsius_at_or_under_absolute_zero_is_refused(degrees, shown):
    with pytest.raises(SizingError, match=re.escape(f"must be above -273.15 C (0 K), not {shown} C")):
        celsius(degrees)


@pytest.mark.parametrize("degrees, kelvin", [
    (-273.14, sympy.Rational(1, 100)),
    (-273.1499999, sympy.Rational(1, 10 ** 7)),
    (sympy.Rational(-27314, 100), sympy.Rational(1, 100)),
    (-40, sympy.Rational(23315, 100)),
])
def test_celsius_just_above_absolute_zero_passes(degrees, kelvin):
    assert celsius(degrees) == kelvin
    assert thermal_voltage(celsius(degrees)) > 0


@pytest.mark.parametrize("degrees, message", [
    (math.nan, "finite real number"),
    (-math.inf, "finite real number"),
    (sympy.nan, "finite real number"),
    (sympy.zoo, "must be a real number"),
    ("27", "must be a real number"),
    (None, "must be a real number"),
    (True, "must be a real number"),
])
def test_garbled_celsius_is_refused(degrees, message):
    with pytest.raises(SizingError, match=message):
        celsius(degrees)


# REFUSED ARGUMENTS
@pytest.mark.parametrize("count, message", [
    (2, "odd number of stages, at least 3"),
    (14, "odd number of stages, at least 3"),
    (1, "odd number of stages, at least 3"),
    (13.0, "must be a whole number"),
    (True, "must be a whole number"),
    ("13", "must be a whole number"),
])
def test_bad_stage_count_is_refused(count, message):
    with pytest.raises(SizingError, match=message):
        ring_stage_gain(count)


@pytest.mark.parametrize("formula", [thermal_voltage, inverter_unity_supply, schmitt_unity_supply])
@pytest.mark.parametrize("kelvin, message", [
    (0, "above 0 K"),
    (-10, "above 0 K"),
    (-1e-9, "above 0 K"),
    (math.nan, "finite real number"),
    (math.inf, "finite real number"),
    (sympy.oo, "finite real number"),
    (sympy.nan, "finite real number"),
    ("300", "must be a real number"),
    (True, "must be a real number"),
])
def test_bad_temperature_is_refused(formula, kelvin, message):
    with pytest.raises(SizingError, match=message):
        formula(kelvin)


@pytest.mark.parametrize("n, message", [
    (0.99, "at least 1"),
    (0, "at least 1"),
    (math.nan, "finite real number"),
    (math.inf, "finite real number"),
    ("1", "must be a real number"),
])
def test_bad_slope_factor_is_refused(n, message):
    with pytest.raises(SizingError, match=message):
        inverter_unity_supply(300, n=n)


def test_values_just_inside_the_limits_pass():
    assert inverter_unity_supply(300, n=1) == 2 * thermal_voltage(300) * sympy.log(2)
    assert inverter_unity_supply(300, n=sympy.Integer(1)) == inverter_unity_supply(300)
    assert ring_stage_gain(3) == 2
    assert ring_stage_gain(sympy.Integer(13)) == ring_stage_gain(13)
    assert thermal_voltage(1e-3, number=True) == pytest.approx(phi_of(1e-3), rel=1e-12)
    assert thermal_voltage(1e-3) > 0


# WEAK-INVERSION CURRENT
def reference_current(vg, vs, vd, vb, specific, slope, vt0, kelvin):
    """(2.11) with I_x of (2.12) written as 2e I_S exp(-(V_T0 - (n - 1) V_B)/(n phi_t)), voltages to ground."""
    phi = BOLTZMANN * kelvin / CHARGE
    strength = 2 * sympy.E * specific * sympy.exp(-(vt0 - (slope - 1) * vb) / (slope * phi))
    return strength * (sympy.exp((vg - slope * vs) / (slope * phi)) - sympy.exp((vg - slope * vd) / (slope * phi)))


def test_current_with_the_body_on_ground_is_the_reference_form():
    # "Analysis, Design and Test of Ultra-Low-Voltage CMOS Ring Oscillators", section 2.1, (2.11)
    model = weak_inversion_current(vb=0)
    reference = reference_current(VG, VS, VD, 0, SPECIFIC, SLOPE, VT0, TEMPERATURE)
    assert sympy.simplify(model - reference) == 0


def test_current_with_a_body_voltage_carries_the_body_term():
    # same reference, (2.12): I_x grows by exp((n - 1) V_B/(n phi_t))
    model = weak_inversion_current()
    reference = reference_current(VG, VS, VD, VB, SPECIFIC, SLOPE, VT0, TEMPERATURE)
    assert sympy.simplify(model - reference) == 0


@pytest.mark.parametrize("vg, vs, vd, vb", [
    (0.03, 0.0, 0.014, 0.0),
    (0.06, 0.014, 0.06, 0.0),
    (0.03, 0.014, 0.03, 0.03),
    (0.0, 0.02, 0.05, -0.04),
])
def test_current_against_the_reference_at_bias_points(vg, vs, vd, vb):
    model = weak_inversion_current(vg, vs, vd, vb, specific=2e-7, slope=1.35, vt0=0.45, kelvin=FIT_KELVIN,
                                   number=True)
    exact = [sympy.Rational(repr(value)) for value in (vg, vs, vd, vb, 2e-7, 1.35, 0.45, 300.15)]
    reference = float(reference_current(*exact))
    assert model == pytest.approx(reference, rel=1e-12)


def test_body_voltage_scales_the_current_by_the_body_term():
    arguments = dict(specific=1e-7, slope=1.4, vt0=0.45, kelvin=300, number=True)
    grounded = weak_inversion_current(0.03, 0.0, 0.03, 0.0, **arguments)
    raised = weak_inversion_current(0.03, 0.0, 0.03, 0.02, **arguments)
    assert raised / grounded == pytest.approx(math.exp((1.4 - 1) * 0.02 / (1.4 * PHI_300)), rel=1e-12)


def test_current_at_one_bias_point_by_hand():
    # V_P = (0.2 - 0.4)/1.25 = -0.16 V, and I = 2e I_S exp(V_P/phi_t) (1 - exp(-V_DS/phi_t)) with
    # phi_t = 25.852 mV: 5.4366e-6 A x 2.0526e-3 x 0.97911 = 1.0921e-8 A
    value = weak_inversion_current(0.2, 0.0, 0.1, 0.0, specific=1e-6, slope=1.25, vt0=0.4, kelvin=300, number=True)
    assert value == pytest.approx(1.0921e-8, rel=1e-4)
    assert value == pytest.approx(2 * math.e * 1e-6 * math.exp(-0.16 / PHI_300) * (1 - math.exp(-0.1 / PHI_300)),
                                  rel=1e-12)


def test_current_is_zero_with_the_drain_on_the_source():
    value = weak_inversion_current(0.03, 0.02, 0.02, 0.01, specific=1e-7, slope=1.4, vt0=0.45, kelvin=300,
                                   dibl=-0.05, factor=1.3, number=True)
    assert value == 0
    assert weak_inversion_current(vd=VS) == 0


def test_swapping_source_and_drain_negates_the_current():
    arguments = dict(specific=1e-7, slope=1.4, vt0=0.45, kelvin=300, dibl=-0.05, factor=1.3, number=True)
    forward = weak_inversion_current(0.03, 0.01, 0.05, 0.02, **arguments)
    backward = weak_inversion_current(0.03, 0.05, 0.01, 0.02, **arguments)
    assert forward > 0
    assert backward == pytest.approx(-forward, rel=1e-12)
    symbolic = weak_inversion_current(dibl=sympy.Symbol("lambda"), factor=sympy.Symbol("m", positive=True))
    swapped = symbolic.subs({VS: VD, VD: VS}, simultaneous=True)
    assert sympy.simplify(symbolic + swapped) == 0


@pytest.mark.parametrize("change, message", [
    (dict(slope=0.99), "at least 1"),
    (dict(specific=0), "specific current must be positive"),
    (dict(specific=-1e-7), "specific current must be positive"),
    (dict(factor=0), "factor m must be positive"),
    (dict(factor=-1), "factor m must be positive"),
    (dict(kelvin=0), "above 0 K"),
    (dict(vg=math.nan), "finite real number"),
    (dict(vd="0.03"), "must be a real number"),
])
def test_bad_current_argument_is_refused(change, message):
    arguments = dict(vg=0.03, vs=0.0, vd=0.03, vb=0.0, specific=1e-7, slope=1.4, vt0=0.45, kelvin=300)
    arguments.update(change)
    with pytest.raises(SizingError, match=message):
        weak_inversion_current(**arguments, number=True)


# G_M/I_D AT THRESHOLD
def charge_of(x):
    """q of q - 1 + ln q = x, by bisection on ln q."""
    low, high = -200.0, 10.0
    for _ in range(200):
        middle = (low + high) / 2
        if math.exp(middle) - 1 + middle < x:
            low = middle
        else:
            high = middle
    return math.exp((low + high) / 2)


def test_threshold_ratio_at_half_a_thermal_voltage():
    # q - 1 + ln q = -1/2 gives q = 0.7663, and the ratio is 2/(2 + 1 + q)
    q = charge_of(-0.5)
    assert q - 1 + math.log(q) == pytest.approx(-0.5, abs=1e-15)
    assert q == pytest.approx(0.7663, abs=1e-4)
    assert threshold_gm_ratio(0.5) == pytest.approx(2 / (3 + q), rel=1e-9)
    assert threshold_gm_ratio(0.5) == pytest.approx(0.531, abs=1e-3)


def test_threshold_ratio_at_two_thermal_voltages():
    assert threshold_gm_ratio(2) == pytest.approx(2 / (3 + charge_of(-2)), rel=1e-9)


def test_threshold_ratio_tends_to_two_thirds_at_a_large_drain_voltage():
    # q is near exp(-29) at 30 thermal voltages (0.78 V at 300 K)
    assert threshold_gm_ratio(30) == pytest.approx(2 / (3 + charge_of(-30)), rel=1e-9)
    assert threshold_gm_ratio(30) == pytest.approx(2 / 3, rel=1e-9)


@pytest.mark.parametrize("value", [0, -0.5, math.nan])
def test_bad_threshold_drain_voltage_is_refused(value):
    with pytest.raises(SizingError):
        threshold_gm_ratio(value)


# FIT TO SIMULATED CURRENTS
KNOWN = dict(slope=1.4, dibl=-0.05, factor=1.2, specific=1e-7, vt0=0.45)
MILLIVOLTS = (0.0, 0.01, 0.02, 0.03, 0.04, 0.05, 0.06)


def synthetic_points(slope=1.4, dibl=-0.05, factor=1.2, specific=1e-7, vt0=0.45):
    """Fit points from the model itself: body at 0 and on the gate, drain above source, 0 to 60 mV."""
    points = []
    for gate in MILLIVOLTS:
        for source in (0.0, 0.01, 0.02, 0.03):
            for drain in MILLIVOLTS:
                if drain <= source:
                    continue
                for body in (0.0, gate):
                    current = weak_inversion_current(gate, source, drain, body, specific=specific, slope=slope,
                                                     vt0=vt0, kelvin=FIT_KELVIN, dibl=dibl, factor=factor,
                                                     number=True)
                    points.append((gate, source, drain, body, current))
    return points


@pytest.fixture(scope="module")
def known_points():
    return synthetic_points(**KNOWN)


def test_fit_recovers_the_parameters_of_its_own_model(known_points):
    fitted = fit_weak_inversion(known_points, FIT_KELVIN)
    phi = phi_of(FIT_KELVIN)
    assert fitted["slope"] == pytest.approx(1.4, rel=1e-4)
    assert fitted["factor"] == pytest.approx(1.2, rel=1e-3)
    assert fitted["dibl"] == pytest.approx(-0.05, abs=1e-3)
    assert fitted["log_prefactor"] == pytest.approx(math.log(2 * math.e * 1e-7) - 0.45 / (1.4 * phi), abs=1e-6)
    assert fitted["max_pct"] < 1e-6
    assert fitted["rms_pct"] < 1e-6
    assert specific_current(fitted["log_prefactor"], 0.45, fitted["slope"], FIT_KELVIN) == pytest.approx(1e-7,
                                                                                                        rel=1e-5)


@pytest.mark.parametrize("factor", [0.55, 2.4])
def test_fit_recovers_a_factor_near_either_end_of_its_range(factor):
    fitted = fit_weak_inversion(synthetic_points(factor=factor), FIT_KELVIN)
    assert fitted["factor"] == pytest.approx(factor, rel=1e-3)
    assert fitted["slope"] == pytest.approx(1.4, rel=1e-4)


@pytest.mark.parametrize("factor", [0.4, 3.0])
def test_fit_with_its_best_factor_at_the_edge_of_the_range_fails(factor):
    assert not FACTOR_RANGE[0] <= factor <= FACTOR_RANGE[1]
    with pytest.raises(FitError, match="edge of its range"):
        fit_weak_inversion(synthetic_points(factor=factor), FIT_KELVIN)


@pytest.mark.parametrize("spoil, message", [
    (lambda points: points[:5] + [(math.nan, 0.0, 0.01, 0.0, 1e-12)], "not a finite number"),
    (lambda points: points[:5] + [(0.03, 0.0, 0.01, 1e-12)], "has 4 values"),
    (lambda points: points[:5] + [(0.03, 0.0, 0.01, 0.0, 0.0)], "carries 0.0 A"),
    (lambda points: points[:5] + [(0.03, 0.0, 0.01, 0.0, -1e-12)], "carries -1e-12 A"),
    (lambda points: points[:5] + [(0.03, 0.01, 0.01, 0.0, 1e-12)], "at or under its source"),
    (lambda points: points[:5] + [(0.03, 0.02, 0.01, 0.0, 1e-12)], "at or under its source"),
    (lambda points: points[:5] + [(0.03, 0.0, 0.01, 0.0, True)], "not a finite number"),
    (lambda points: points[:3], "3 fit points are too few"),
])
def test_bad_fit_points_fail(known_points, spoil, message):
    with pytest.raises(FitError, match=message):
        fit_weak_inversion(spoil(known_points), FIT_KELVIN)


@pytest.mark.parametrize("gate_of", [
    lambda source, drain: 0.0,
    lambda source, drain: 0.03,
    lambda source, drain: 0.051,
    lambda source, drain: source + drain,
], ids=["gate fixed at 0", "gate fixed at 30 mV", "gate fixed at 51 mV", "gate on source plus drain"])
def test_fit_of_a_gate_that_never_moves_apart_fails(gate_of):
    points = []
    for source in (0.0, 0.01, 0.02):
        for drain in (0.03, 0.04, 0.05, 0.06):
            gate = gate_of(source, drain)
            current = weak_inversion_current(gate, source, drain, 0.0, **KNOWN, kelvin=FIT_KELVIN, number=True)
            points.append((gate, source, drain, 0.0, current))
    with pytest.raises(FitError, match="do not vary the gate and the source and drain apart"):
        fit_weak_inversion(points, FIT_KELVIN)


def test_fit_of_a_current_that_falls_with_the_gate_fails(known_points):
    falling = [(0.06 - gate, source, drain, body, current)
               for gate, source, drain, body, current in known_points if body == 0.0]
    with pytest.raises(FitError, match="falls as the gate rises"):
        fit_weak_inversion(falling, FIT_KELVIN)


# THRESHOLD VOLTAGE
def full_acm_sweep(last_gate, vt0=0.45, slope=1.3, vds=None, step=0.005):
    """I_S (i_f - i_r) with i = (q + 1)^2 - 1 from the UCCM, source and body at 0."""
    phi = phi_of(FIT_KELVIN)
    vds = phi / 2 if vds is None else vds
    gates = [k * step for k in range(round(last_gate / step) + 1)]
    currents = []
    for gate in gates:
        pinch = (gate - vt0) / slope
        forward, reverse = charge_of(pinch / phi), charge_of((pinch - vds) / phi)
        currents.append(1e-7 * ((forward + 1) ** 2 - (reverse + 1) ** 2))
    return gates, currents, vds


def test_threshold_of_the_full_acm_model():
    gates, currents, vds = full_acm_sweep(0.8)
    assert threshold_voltage(gates, currents, vds, FIT_KELVIN) == pytest.approx(0.45, abs=0.5e-3)


def plateau_sweep():
    """Log-slope S over the first five steps, then S (2r - 1), which puts the crossing halfway between the
    middles of steps 4 and 5: 0.045 V + 0.01 V / 2 = 0.05 V."""
    vds = phi_of(FIT_KELVIN) / 2
    ratio = threshold_gm_ratio(0.5)
    top = 1 / (1.4 * phi_of(FIT_KELVIN))
    slopes = [top] * 5 + [top * (2 * ratio - 1), top * 0.05, top * 0.02, top * 0.01, top * 0.01]
    gates = [k * 0.01 for k in range(len(slopes) + 1)]
    logs = [math.log(1e-12)]
    for slope in slopes:
        logs.append(logs[-1] + slope * 0.01)
    return gates, [math.exp(value) for value in logs], vds


def test_threshold_of_a_plateau_sweep_by_hand():
    gates, currents, vds = plateau_sweep()
    assert threshold_voltage(gates, currents, vds, FIT_KELVIN) == pytest.approx(0.05, abs=1e-9)


def test_threshold_sweep_that_ends_too_soon_fails():
    gates, currents, vds = full_acm_sweep(0.3)
    with pytest.raises(FitError, match="sweep is too short"):
        threshold_voltage(gates, currents, vds, FIT_KELVIN)


def test_threshold_sweep_that_never_bends_fails():
    gates = [k * 0.01 for k in range(10)]
    currents = [1e-12 * math.exp(30 * gate) for gate in gates]
    with pytest.raises(FitError, match="never falls"):
        threshold_voltage(gates, currents, 0.013, FIT_KELVIN)


@pytest.mark.parametrize("spoil, message", [
    (lambda g, c: (g[:3] + [g[4], g[3]] + g[5:], c), "do not rise"),
    (lambda g, c: (g[:4] + [g[3]] + g[5:], c), "do not rise"),
    (lambda g, c: (g, c[:-1]), "at least five gate voltages"),
    (lambda g, c: (g[:4], c[:4]), "at least five gate voltages"),
    (lambda g, c: (g, c[:2] + [0.0] + c[3:]), "carries 0.0 A"),
    (lambda g, c: (g, c[:2] + [-1e-12] + c[3:]), "carries -1e-12 A"),
    (lambda g, c: (g, c[:2] + [math.nan] + c[3:]), "not a pair of finite numbers"),
    (lambda g, c: (g[:2] + [math.nan] + g[3:], c), "not a pair of finite numbers"),
])
def test_bad_threshold_sweep_fails(spoil, message):
    gates, currents, vds = plateau_sweep()
    gates, currents = spoil(gates, currents)
    with pytest.raises(FitError, match=message):
        threshold_voltage(gates, currents, vds, FIT_KELVIN)


# PARAMETER TABLE
def committed():
    return json.loads(TABLE.read_text())


def test_committed_table_reads():
    table = read_table(TABLE)
    assert table.generator == "python -m ulvro.fit"
    assert table.corner == "tt"
    assert table.kelvin == sympy.Rational(30015, 100)
    assert table.l_um == 0.5
    assert {device.kind for device in table.devices} == {"n", "p"}
    assert len(table.devices) == len(committed()["devices"])
    assert all(device.slope >= 1 and device.checks for device in table.devices)


def without(key):
    def spoil(data):
        del data[key]
    return spoil


def setting(value, *path):
    def spoil(data):
        place = data
        for step in path[:-1]:
            place = place[step]
        place[path[-1]] = value
    return spoil


def device_without(key):
    def spoil(data):
        del data["devices"][0][key]
    return spoil


def check_without(key):
    def spoil(data):
        del data["devices"][0]["checks"][0][key]
    return spoil


def doubled(data):
    data["devices"].append(copy.deepcopy(data["devices"][0]))


@pytest.mark.parametrize("spoil, message", [
    (lambda data: [data], "must hold a JSON object"),
    (without("generator"), "has no 'generator'"),
    (without("corner"), "has no 'corner'"),
    (without("temperature_c"), "has no 'temperature_c'"),
    (without("l_um"), "has no 'l_um'"),
    (without("devices"), "has no 'devices'"),
    (setting("mine", "owner"), "holds 'owner', which is not a key"),
    (setting([], "devices"), "devices must be a list"),
    (setting({}, "devices"), "devices must be a list"),
    (device_without("slope"), r"devices\[0\] has no 'slope'"),
    (device_without("checks"), r"devices\[0\] has no 'checks'"),
    (setting(1, "devices", 0, "width_um"), r"devices\[0\] holds 'width_um'"),
    (setting("x", "devices", 0, "kind"), r"devices\[0\].kind must be n or p"),
    (setting(0.99, "devices", 0, "slope"), r"devices\[0\].slope must be at least 1"),
    (setting(-3.325, "devices", 0, "finger_um"), r"devices\[0\].finger_um must be positive"),
    (setting(math.nan, "devices", 0, "dibl"), r"devices\[0\].dibl must be a finite number"),
    (setting(math.inf, "devices", 0, "vt0_v"), r"devices\[0\].vt0_v must be a finite number"),
    (setting("0.55", "devices", 0, "vt0_v"), r"devices\[0\].vt0_v must be a finite number"),
    (setting(True, "devices", 0, "factor"), r"devices\[0\].factor must be a finite number"),
    (setting("27", "temperature_c"), "temperature_c must be a finite number"),
    (setting(None, "temperature_c"), "temperature_c must be a finite number"),
    (setting(-300, "temperature_c"), re.escape("temperature_c must be above -273.15 (0 K), not -300")),
    (setting(-273.15, "temperature_c"), re.escape("temperature_c must be above -273.15 (0 K), not -273.15")),
    (setting([], "devices", 0, "checks"), r"devices\[0\].checks must list"),
    (check_without("model_a"), r"devices\[0\].checks\[0\] must give"),
    (setting(math.nan, "devices", 0, "checks", 0, "simulated_a"), r"checks\[0\].simulated_a must be a finite"),
    (doubled, r"holds the n device of [\d.]+ um fingers twice"),
])
def test_garbled_table_is_refused_with_its_path(tmp_path, spoil, message):
    data = committed()
    replaced = spoil(data)
    path = tmp_path / "acm.json"
    path.write_text(json.dumps(data if replaced is None else replaced))
    with pytest.raises(TableError, match=re.escape(str(path)) + ".*" + message):
        read_table(path)


def test_table_just_above_absolute_zero_reads(tmp_path):
    data = committed()
    data["temperature_c"] = -273.14
    path = tmp_path / "acm.json"
    path.write_text(json.dumps(data))
    assert read_table(path).kelvin == sympy.Rational(1, 100)


def test_missing_table_is_refused_with_its_path(tmp_path):
    path = tmp_path / "absent.json"
    with pytest.raises(TableError, match=re.escape(str(path)) + ": the parameter table is missing"):
        read_table(path)


def test_table_that_is_not_json_is_refused(tmp_path):
    path = tmp_path / "acm.json"
    path.write_text(TABLE.read_text()[:-40])
    with pytest.raises(TableError, match=re.escape(str(path)) + ": is not JSON"):
        read_table(path)


def test_table_that_is_not_utf8_is_refused(tmp_path):
    path = tmp_path / "acm.json"
    path.write_bytes(TABLE.read_bytes().replace(b'"tt"', b'"t\xff"'))
    with pytest.raises(TableError, match=re.escape(str(path)) + ": is not UTF-8 text"):
        read_table(path)


# LOOKUP
@pytest.fixture(scope="module")
def table():
    return read_table(TABLE)


# The limit is 1% of the finger asked for. The cases stay 0.01% clear of it, so they also hold if it were
# taken of the fitted finger.
@pytest.mark.parametrize("asked", [27.025, 27.025 * 1.0099, 27.025 / 1.0099])
def test_finger_within_one_percent_is_found(table, asked):
    found = table.lookup("n", asked)
    assert found.kind == "n" and found.finger_um == 27.025


@pytest.mark.parametrize("asked", [27.025 * 1.0102, 27.025 / 1.0102])
def test_finger_just_past_one_percent_is_refused(table, asked):
    with pytest.raises(TableError, match=re.escape(str(TABLE)) + r".*no n fit within 1%.*run python -m ulvro\.fit"):
        table.lookup("n", asked)


def test_infinite_tolerance_takes_the_nearest_fit(table):
    widest = max(entry["finger_um"] for entry in committed()["devices"] if entry["kind"] == "n")
    assert table.lookup("n", 1000.0, tolerance=math.inf).finger_um == widest
    assert table.lookup("p", 0.01, tolerance=math.inf).finger_um == 1.68


def synthetic_table(fingers):
    """A table of the committed table's first n entry at each (kind, finger), in the order given."""
    data = committed()
    template = data["devices"][0]
    data["devices"] = [dict(copy.deepcopy(template), kind=kind, finger_um=finger) for kind, finger in fingers]
    return ParameterTable(data, "synthetic.json")


@pytest.mark.parametrize("fingers", [
    [("n", 10.0), ("n", 10.1), ("p", 10.04), ("p", 10.07)],
    [("p", 10.07), ("p", 10.04), ("n", 10.1), ("n", 10.0)],
], ids=["narrow first", "wide first"])
@pytest.mark.parametrize("asked, nearest", [(10.04, 10.0), (10.07, 10.1)], ids=["nearer below", "nearer above"])
def test_nearer_of_two_fits_is_picked(fingers, asked, nearest):
    found = synthetic_table(fingers).lookup("n", asked)
    assert found.kind == "n" and found.finger_um == nearest


def test_kind_with_no_device_is_refused():
    with pytest.raises(TableError, match="synthetic.json: holds no p device"):
        synthetic_table([("n", 10.0)]).lookup("p", 10.0)


# CURRENT OF A FITTED DEVICE
def test_n_device_current_is_the_model_current(table):
    device = table.lookup("n", 27.025)
    value = device.current(0.03, 0.0, 0.03, 0.0, 55.0, table.kelvin, number=True)
    expected = weak_inversion_current(0.03, 0.0, 0.03, 0.0, specific=device.specific_per_um * 55.0,
                                      slope=device.slope, vt0=device.vt0, kelvin=table.kelvin, dibl=device.dibl,
                                      factor=device.factor, number=True)
    assert value > 0
    assert value == pytest.approx(expected, rel=1e-12)


def test_p_device_current_is_the_n_model_with_every_sign_reversed(table):
    device = table.lookup("p", 3.36)
    value = device.current(0.03, 0.06, 0.03, 0.06, 6.72, table.kelvin, number=True)
    expected = -weak_inversion_current(-0.03, -0.06, -0.03, -0.06, specific=device.specific_per_um * 6.72,
                                       slope=device.slope, vt0=device.vt0, kelvin=table.kelvin,
                                       dibl=device.dibl, factor=device.factor, number=True)
    assert value < 0
    assert value == pytest.approx(expected, rel=1e-12)

    # negated voltages to the body: source 0, drain 30 mV, gate 30 mV
    phi = phi_of(300.15)
    pinch = (0.03 - device.vt0 + device.dibl * 0.03) / device.slope
    by_hand = (2 * math.e * device.specific_per_um * 6.72 * math.exp(pinch / phi)
               * (1 - math.exp(-0.03 / (device.factor * phi))))
    assert value == pytest.approx(-by_hand, rel=1e-12)


# NO COMMAND
@pytest.mark.parametrize("argv", [[], ["st"], ["--bogus"], ["-x", "-h"]])
def test_command_is_refused_as_a_library(argv, capsys):
    assert main(argv) == 2
    out, error = capsys.readouterr()
    assert (out, error) == ("", USAGE + "\n")
    assert error.startswith("usage: import mantle.sizing") and "no command" in error


@pytest.mark.parametrize("argv", [["-h"], ["--help"], ["--help", "st"]])
def test_help_says_that_it_is_a_library(argv, capsys):
    assert main(argv) == 0
    assert capsys.readouterr() == (USAGE + "\n", "")


def test_module_run_as_a_command_exits_2():
    result = subprocess.run([sys.executable, "-m", "mantle.sizing"], cwd=ROOT, capture_output=True, text=True)
    assert (result.returncode, result.stdout, result.stderr) == (2, "", USAGE + "\n")
