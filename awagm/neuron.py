# ----------------------------------------------------------------------------
# neuron.py    R_AB and derivative of the sigmoid neuron
# ----------------------------------------------------------------------------

import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq, least_squares

from awagm.design import Device
from awagm.tables import TABLES, load, lookup

# ----------------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------------

TRIODE_LIMIT  = 0.3                    # V, |V_B - V_A| that the triode grid holds
INPUT_RANGE   = (-5e-6, 5e-6)          # A, IIN
INPUT_POINTS  = 21
WINDOW        = 2.2                    # n*UT either side of VREF1
WINDOW_POINTS = 41
TOLERANCE     = 1e-9                   # V, grid edges and node voltages


class SizingError(Exception):
    pass


@dataclass(frozen=True)
class Rab:
    nmos: Device        # gate VN
    pmos: Device        # gate VP
    vref1: float        # V, node A


def rab_of(neuron):
    devices = {device.name: device for device in neuron.devices}
    return Rab(devices["rab_n"], devices["rab_p"], neuron.vref1)


def label(corner, setting):
    return f"R_AB at {corner}, setting {setting.name} (VN {setting.vn:g} V, VP {setting.vp:g} V)"


# ----------------------------------------------------------------------------
# Bias
# ----------------------------------------------------------------------------


def well_bias(pmos, vdd, v_a):
    """VBS of R_AB's PMOS, whose well sits on VDD or on node A."""
    return vdd - v_a if pmos.body == "VDD" else 0.0


def biases(rab, setting, corner, v_b, tables=TABLES):
    """(VGS, VDS, VSB) of the NMOS and the PMOS in the tables' frame, source at A."""
    v_a = rab.vref1
    if abs(v_b - v_a) > TRIODE_LIMIT + TOLERANCE:
        raise SizingError(f"{label(corner, setting)}: V_B = {v_b:.4f} V lies {1e3 * (v_b - v_a):+.1f} mV "
                          f"from VREF1, outside the triode grid of +-{1e3 * TRIODE_LIMIT:g} mV")
    vdd = load(rab.pmos.flavour, corner, tables).vdd

    # The terminal named source stays at A on both sides of V_B = V_A. The
    # triode grid holds negative VDS in the terminals' frame, so this equals
    # taking the lower node as the NMOS source and the higher as the PMOS's.
    nmos = (setting.vn - v_a, v_b - v_a, v_a)
    pmos = (v_a - setting.vp, v_a - v_b, well_bias(rab.pmos, vdd, v_a))
    return nmos, pmos


def conductances(rab, setting, corner, v_b=None, tables=TABLES):
    """dI/dV_B of the NMOS and the PMOS in S, each clipped at zero."""
    v_b = rab.vref1 if v_b is None else v_b
    result = []
    for device, (vgs, vds, vsb) in zip((rab.nmos, rab.pmos), biases(rab, setting, corner, v_b, tables)):
        gds = lookup(device.flavour, corner, "gds", vgs=vgs, vds=vds, vsb=vsb, length=device.length,
                     tables=tables)
        result.append(max(gds * device.total_width, 0.0))
    return tuple(result)


def thresholds(rab, setting, corner, tables=TABLES):
    """Threshold magnitudes of the NMOS and the PMOS at IIN = 0, from the main grid at VDS = 0."""
    result = []
    for device, (vgs, _, vsb) in zip((rab.nmos, rab.pmos), biases(rab, setting, corner, rab.vref1, tables)):
        result.append(lookup(device.flavour, corner, "vth", vgs=vgs, vds=0.0, vsb=vsb, length=device.length,
                             tables=tables))
    return tuple(result)


def overdrives(rab, setting, corner, tables=TABLES):
    """VGS - VT of the NMOS and VSG - |VT| of the PMOS at IIN = 0."""
    (vgs_n, _, _), (vsg_p, _, _) = biases(rab, setting, corner, rab.vref1, tables)
    vt_n, vt_p = thresholds(rab, setting, corner, tables)
    return vgs_n - vt_n, vsg_p - vt_p


def check_bias(corner, setting, overdrive_pair, conductance_pair):
    for name, overdrive in zip(("NMOS", "PMOS"), overdrive_pair):
        if not overdrive > 0:
            raise SizingError(f"{label(corner, setting)}: the {name} overdrive is {1e3 * overdrive:.1f} mV, "
                              f"not positive")
    total = sum(conductance_pair)
    if not total > 0:
        raise SizingError(f"{label(corner, setting)}: the conductance is {total:.3g} S, not positive")


def resistance(rab, setting, corner, tables=TABLES):
    """R_AB in ohm at IIN = 0, both devices checked to be above threshold."""
    conductance_pair = conductances(rab, setting, corner, tables=tables)
    check_bias(corner, setting, overdrives(rab, setting, corner, tables), conductance_pair)
    return 1.0 / sum(conductance_pair)


# ----------------------------------------------------------------------------
# Equal-beta estimate
# ----------------------------------------------------------------------------


def equal_beta_resistance(beta, vn, vp, vt1, vt2):
    """Eq. 8, R = 1/(beta*((VN - VP) - (VT1 + |VT2|))) in ohm, beta in A/V^2."""
    bracket = (vn - vp) - (vt1 + abs(vt2))
    if not bracket > 0:
        raise SizingError(f"(VN - VP) - (VT1 + |VT2|) = {1e3 * bracket:.1f} mV at VN {vn:g} V, VP {vp:g} V "
                          f"is not positive")
    return 1.0 / (beta * bracket)


@dataclass(frozen=True)
class EqualBeta:
    beta_n: float       # A/V^2
    beta_p: float       # A/V^2
    beta: float         # A/V^2, mean of the two
    resistance: float   # ohm


def equal_beta(rab, setting, corner, tables=TABLES):
    """Eq. 8 with each beta taken as its device's conductance over its overdrive."""
    conductance_pair = conductances(rab, setting, corner, tables=tables)
    overdrive_pair = overdrives(rab, setting, corner, tables)
    check_bias(corner, setting, overdrive_pair, conductance_pair)
    beta_n, beta_p = (g / overdrive for g, overdrive in zip(conductance_pair, overdrive_pair))
    beta = 0.5 * (beta_n + beta_p)
    vt1, vt2 = thresholds(rab, setting, corner, tables)
    return EqualBeta(beta_n, beta_p, beta, equal_beta_resistance(beta, setting.vn, setting.vp, vt1, vt2))


# ----------------------------------------------------------------------------
# Large signal
# ----------------------------------------------------------------------------


def triode_current(device, corner, vgs, vds, vsb, tables=TABLES):
    """Drain current of a device in A."""
    return lookup(device.flavour, corner, "id", vgs=vgs, vds=vds, vsb=vsb, length=device.length,
                  tables=tables) * device.total_width


def branch_currents(rab, setting, corner, v_b, tables=TABLES):
    """Currents from B to A through the NMOS and the PMOS, in A."""
    nmos, pmos = biases(rab, setting, corner, v_b, tables)

    # PMOS id is source-referred, from A into B
    return (triode_current(rab.nmos, corner, *nmos, tables=tables),
            -triode_current(rab.pmos, corner, *pmos, tables=tables))


def node_voltage(rab, setting, corner, current, tables=TABLES):
    """V_B in V at which R_AB carries IIN from B to A."""
    def excess(v_b):
        return sum(branch_currents(rab, setting, corner, v_b, tables)) - current

    # ends of the triode grid
    low, high = rab.vref1 - TRIODE_LIMIT, rab.vref1 + TRIODE_LIMIT
    below, above = excess(low), excess(high)
    if not below <= 0 <= above:
        raise SizingError(f"{label(corner, setting)}: IIN of {1e6 * current:+.3f} uA drives V_B beyond "
                          f"VREF1 +-{1e3 * TRIODE_LIMIT:g} mV, outside the triode grid")
    return brentq(excess, low, high, xtol=TOLERANCE)


def transfer(rab, setting, corner, currents=None, tables=TABLES):
    """V_B in V over IIN, by default over the input range."""
    if currents is None:
        currents = np.linspace(*INPUT_RANGE, INPUT_POINTS)
    return np.array([node_voltage(rab, setting, corner, float(current), tables) for current in currents])


# ----------------------------------------------------------------------------
# Incremental resistance
# ----------------------------------------------------------------------------


@dataclass(frozen=True)
class Flatness:
    centre: float       # ohm, at IIN = 0
    above: float        # %, largest incremental R over the centre
    below: float        # %, smallest incremental R over the centre


def incremental_resistances(rab, setting, corner, slope_voltage, points=WINDOW_POINTS, tables=TABLES):
    """V_B and dV_B/dIIN in ohm over VREF1 +- 2.2 n*UT, slope_voltage being n*UT."""
    span = WINDOW * slope_voltage
    voltages = rab.vref1 + np.linspace(-span, span, points)
    values = []
    for v_b in voltages:
        total = sum(conductances(rab, setting, corner, float(v_b), tables))
        if not total > 0:
            raise SizingError(f"{label(corner, setting)}: the conductance at V_B = {v_b:.4f} V is not positive")
        values.append(1.0 / total)
    return voltages, np.array(values)


def spread(resistances, centre):
    """Greatest and least of the resistances as a percentage above or below the centre."""
    resistances = np.asarray(resistances, dtype=float)
    return (float(100.0 * (resistances.max() - centre) / centre),
            float(100.0 * (resistances.min() - centre) / centre))


def flatness(rab, setting, corner, slope_voltage, points=WINDOW_POINTS, tables=TABLES):
    """Spread of dV_B/dIIN over the window about its value at IIN = 0."""
    centre = resistance(rab, setting, corner, tables)
    _, values = incremental_resistances(rab, setting, corner, slope_voltage, points, tables)
    above, below = spread(values, centre)
    return Flatness(centre, above, below)


# ----------------------------------------------------------------------------
# Derivative
# ----------------------------------------------------------------------------


def logistic(x):
    return 0.5 * (1.0 + np.tanh(0.5 * np.asarray(x, dtype=float)))


def derivative(current, gain, step, swing=1.0):
    """D = (S/2)*(sigma(A*IIN + d/2) - sigma(A*IIN - d/2)), gain A in 1/A."""
    x = gain * np.asarray(current, dtype=float)
    return swing / 2 * (logistic(x + step / 2) - logistic(x - step / 2))


def derivative_peak(step, swing=1.0):
    """Peak of D over IIN, reached at IIN = 0: (S/2)*tanh(d/4)."""
    return swing / 2 * math.tanh(step / 4)


def shape_error(step, span, points=8001):
    """Largest gap between D and k*dsigma/dx over x = +-span, k by least squares without shift, in % of its peak.

    The mean of the two stages is not a logistic itself, so the slope is
    that of the logistic fitted to it over the same span.
    """
    x = np.linspace(-span, span, points)
    mean = 0.5 * (logistic(x + step / 2) + logistic(x - step / 2))
    difference = 0.5 * (logistic(x + step / 2) - logistic(x - step / 2))
    gain = fitted_gain(x, mean)
    slope = logistic(gain * x) * (1 - logistic(gain * x))
    scale = np.dot(difference, slope) / np.dot(slope, slope)
    ideal = scale * slope
    return float(100.0 * np.max(np.abs(difference - ideal)) / np.max(ideal))


def fitted_gain(x, values):
    """Slope factor of the logistic offset + S*sigma(g*x) that fits values symmetric about x = 0."""
    def residual(parameters):
        offset, swing, gain = parameters
        return offset + swing * logistic(gain * x) - values

    return float(least_squares(residual, [0.0, 1.0, 1.0]).x[2])


# ----------------------------------------------------------------------------
# Pair
# ----------------------------------------------------------------------------


def pair_step(gm_id, ratio):
    """Step d = ln K and shift of stage 2 in V, gm_id being the pair's at balance in 1/V."""

    # A K:1 pair balances at dV = n*UT*ln K only in weak inversion. Taking
    # the pair's own gm/ID for 1/(n*UT) holds that shift to first order in
    # moderate inversion, and leaves d = g*dV = ln K unchanged.
    step = math.log(ratio)
    return step, step / gm_id


def normalised_gain(r_ab, gm_id):
    """A = R_AB*g in 1/A, so that x = A*IIN."""
    return r_ab * gm_id
