# =============================================================================
# model.py    Amplitude, calibration and phase-noise model of ikatank
# =============================================================================

import argparse
import json
import math
import sys
from pathlib import Path

import numpy as np
from scipy.constants import Boltzmann, zero_Celsius
from scipy.interpolate import CubicSpline

CODE_BITS = 5
FULL_CODE = 2 ** CODE_BITS - 1
BAND_CODES = 8
OFFSET_HZ = 1e6
TUNE_RANGE = (0.2, 1.6)
TUNE_STEP = 0.01
SWING_NODES = 64

PARAMETERS = {
    "temperature_c":        "bench temperature",
    "f0_hz":                "tank resonance with its loads, pairs off",
    "r_tank_ohm":           "differential tank resistance at resonance",
    "q_loaded":             "loaded Q from the -3 dB bandwidth",
    "tail_base_a":          "tail current at code 0",
    "tail_bits_a":          "tail current of each code bit, LSB first",
    "held_code":            "tail code of the held transient",
    "held_amplitude_v":     "differential peak amplitude at the held code",
    "vpk_ref_v":            "peak reference",
    "vcm_ref_v":            "common-mode reference",
    "detector_error_v":     "detector error, referred to the differential amplitude",
    "comparator_offset_v":  "comparator offset at its inputs",
    "angle_n_deg":          "NMOS pair conduction angle at the held code",
    "angle_p_deg":          "PMOS pair conduction angle at the held code",
    "noise_n_a2hz":         "NMOS drain noise at the conduction point, at f0",
    "noise_p_a2hz":         "PMOS drain noise at the conduction point, at f0",
    "noise_tail_a2hz":      "tail DAC output noise at 2 f0, after the tail capacitor",
    "isf_rms2_n":           "mean square of the NMOS effective ISF",
    "isf_rms2_p":           "mean square of the PMOS effective ISF",
    "isf_dc_n":             "DC coefficient of the NMOS effective ISF",
    "isf_dc_p":             "DC coefficient of the PMOS effective ISF",
    "corner_n_hz":          "NMOS flicker corner at the conduction point",
    "corner_p_hz":          "PMOS flicker corner at the conduction point",
    "resistor_noise_ratio": "bias resistor noise over 4kT/R in .noise",
    "r_bias_n_ohm":         "NMOS gate bias resistor",
    "r_bias_p_ohm":         "PMOS gate bias resistor",
}

# The fine-tuning varactors' figures sit in a table of their own under
# "tuning", because they hold lists, tables and names.
TUNING = {
    "tank_band":            "band code of the tank runs",
    "tune_point_v":         "tuning node of the held run and of the noise runs",
    "cm_point_v":           "output common mode of the tank runs",
    "coil_l_h":             "coil inductance",
    "coil_r_ohm":           "coil series resistance",
    "running_f_hz":         "frequency of the held transient",
    "cm_slope_hz_per_v":    "frequency against output common mode, across the held run's VCM_REF step",
    "vbn_slope_hz_per_v":   "frequency against the pair's gate bias VBN, across the held run's VBN step",
    "cv_frequency_hz":      "frequency of the C-V and loss tables",
    "cv_tune_v":            "tuning voltages of the C-V table",
    "cv_cm_v":              "output common modes of the C-V table",
    "cv_c_f":               "differential tank capacitance, pairs off, by tuning voltage and common mode",
    "cv_g_s":               "differential tank conductance, coil aside, by tuning voltage and common mode",
    "band_c_f":             "differential tank capacitance of each band code at the tuning point",
    "band_g_s":             "differential tank conductance of each band code at the tuning point",
    "bias_ports":           "other varactor bias ports of the core",
    "port_levels_v":        "level of each bias port at every tuning voltage of the table",
    "port_slopes_f_per_v":  "capacitance slope against each bias port, by tuning voltage and common mode",
    "fm_code":              "tail code of the noise runs",
    "fm_nodes":             "varactor terminal nodes of the noise runs, in order",
    "fm_cross_v2":          "cross density of the nodes at 1 MHz, by source group",
    "tone_gains":           "real and imaginary transfer of a 1 MHz tone on each source to each node",
}
TUNING_KINDS = {
    "cv_tune_v": "list", "cv_cm_v": "list", "cv_c_f": "table", "cv_g_s": "table", "band_c_f": "list",
    "band_g_s": "list", "bias_ports": "names", "port_levels_v": "rows", "port_slopes_f_per_v": "tables",
    "fm_nodes": "names", "fm_cross_v2": "tables by name", "tone_gains": "tables by name",
}

# Carrier window in which a loop locks a BLE channel
LOCK_RANGE_HZ = (2.390e9, 2.490e9)
AMPLITUDE_ITERATIONS = 6


class ModelError(Exception):
    """Parameters that the model cannot use."""


# -----------------------------------------------------------------------------
# Tank
# -----------------------------------------------------------------------------

def resonance_hz(inductance, capacitance):
    return 1.0 / (2 * math.pi * math.sqrt(inductance * capacitance))


def tank_q(r_parallel, inductance, f0):
    return r_parallel / (2 * math.pi * f0 * inductance)


def tank_from_impedance(frequency, magnitude):
    """Resonance, peak resistance and -3 dB loaded Q of an impedance sweep."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.asarray(magnitude, dtype=float)
    if frequency.size < 5 or frequency.shape != magnitude.shape:
        raise ModelError("impedance sweep too short or misshapen")
    if not (np.all(np.isfinite(magnitude)) and np.all(np.diff(frequency) > 0)):
        raise ModelError("impedance sweep is not finite or not ascending")

    peak = int(np.argmax(magnitude))
    if peak in (0, frequency.size - 1):
        raise ModelError("resonance lies at an edge of the sweep")
    half = magnitude[peak] / math.sqrt(2)
    below = np.flatnonzero(magnitude[:peak] < half)
    above = peak + np.flatnonzero(magnitude[peak:] < half)
    if below.size == 0 or above.size == 0:
        raise ModelError("sweep does not reach the -3 dB points")

    lower, upper = below[-1], above[0]
    f_low = np.interp(half, magnitude[lower:lower + 2], frequency[lower:lower + 2])
    f_high = np.interp(half, magnitude[upper - 1:upper + 1][::-1], frequency[upper - 1:upper + 1][::-1])

    # parabola through the three points around the peak
    f3, z3 = frequency[peak - 1:peak + 2], magnitude[peak - 1:peak + 2]
    a, b, c = np.polyfit(f3, z3, 2)
    f0 = -b / (2 * a)
    return float(f0), float(np.polyval((a, b, c), f0)), float(f0 / (f_high - f_low))


# -----------------------------------------------------------------------------
# Amplitude against code
# -----------------------------------------------------------------------------

def code_bits(code):
    if not 0 <= code <= FULL_CODE:
        raise ModelError(f"code {code} outside 0 to {FULL_CODE}")
    return [(code >> bit) & 1 for bit in range(CODE_BITS)]


def tail_current(code, base, bits):
    return base + sum(weight * on for weight, on in zip(bits, code_bits(code)))


def current_efficiency(amplitude, tail, r_tank):
    """Fundamental tank current over tail current, I1 / I_tail."""
    return amplitude / (tail * r_tank)


def amplitude(code, efficiency, r_tank, base, bits):
    """Class-C amplitude, current-limited: A = alpha_I I_tail R_tank."""
    return efficiency * r_tank * tail_current(code, base, bits)


# -----------------------------------------------------------------------------
# Detector, comparator and search
# -----------------------------------------------------------------------------

def trip_amplitude(vpk_ref, vcm_ref, detector_error, comparator_offset):
    """The held voltage moves by A/2, so an input offset counts twice."""
    return 2 * (vpk_ref - vcm_ref) + detector_error + 2 * comparator_offset


def search(amplitude_of, trip):
    """Binary search of the logic, MSB first, and its final code one LSB up."""
    result = 0
    for bit in reversed(range(CODE_BITS)):
        trial = result | (1 << bit)
        if amplitude_of(trial) < trip:
            result = trial
    return result, min(result + 1, FULL_CODE)


def quantisation_step(code, amplitude_of):
    return amplitude_of(code) - amplitude_of(max(code - 1, 0))


# -----------------------------------------------------------------------------
# Phase noise
# -----------------------------------------------------------------------------

def effective_isf(gamma, alpha):
    """Mean square and DC coefficient of Gamma alpha, sampled evenly over whole cycles."""
    product = np.asarray(gamma, dtype=float) * np.asarray(alpha, dtype=float)
    return float(np.mean(product ** 2)), float(2 * np.mean(product))


def noise_factor(r_tank, temperature_c, noise_n, noise_p, isf_rms2_n, isf_rms2_p, noise_tail,
                 efficiency, resistor_ratio, r_bias_n, r_bias_p):
    """Tank noise plus the excess of pairs, tail and bias resistors, over the tank's.

    A device between one output and AC ground puts a quarter of its density
    across the differential port, so four pair devices count as two, each
    weighted by its effective ISF against the tank's mean square of 1/2. The
    tail noise near 2 f0 is commuted to f0 by the NMOS pair at alpha_I / 4.

    ngspice gives the kit varactor's behavioural series resistor no noise, so
    .noise cannot supply the varactors' loss noise. 4kT/R_tank counts it,
    because R_tank comes from an AC run of the tank with the varactors in it.
    """
    thermal = 4 * Boltzmann * (temperature_c + zero_Celsius)
    tank = thermal / r_tank
    pairs = (noise_n * 2 * isf_rms2_n + noise_p * 2 * isf_rms2_p) / 2
    tail = noise_tail * (efficiency / 4) ** 2
    resistors = (resistor_ratio - 1) * thermal * (1 / r_bias_n + 1 / r_bias_p) / 2
    return 1 + (pairs + tail + resistors) / tank


def upconversion_corner(device_corner, isf_dc, isf_rms2):
    """1/f^3 corner of the phase noise: f_1/f c0^2 / (2 Gamma_rms^2)."""
    return device_corner * isf_dc ** 2 / (2 * isf_rms2)


def signal_power(amplitude_v, r_tank):
    return amplitude_v ** 2 / (2 * r_tank)


def leeson_dbc(offset, f0, q_loaded, power, factor, temperature_c, flicker_corner=0.0):
    """L(df) = 10 log[2FkT/Ps (1 + (f0 / 2 Q df)^2) (1 + f_c / df)]."""
    thermal = Boltzmann * (temperature_c + zero_Celsius)
    shaping = 1 + (f0 / (2 * q_loaded * offset)) ** 2
    return 10 * np.log10(2 * factor * thermal / power * shaping * (1 + flicker_corner / offset))


# -----------------------------------------------------------------------------
# Fine tuning
# -----------------------------------------------------------------------------

def swing_nodes(count=SWING_NODES):
    """Nodes and weights of the describing-function average over one cycle.

    A capacitance C(v) driven by v0 + a sin(theta) passes a fundamental
    current set by (1/pi) integral of C(v0 + a sin theta) cos^2 theta over
    the cycle, which is Gauss-Chebyshev quadrature of the second kind in
    x = sin(theta).
    """
    k = np.arange(1, count + 1)
    return np.cos(k * np.pi / (count + 1)), 2 / (count + 1) * np.sin(k * np.pi / (count + 1)) ** 2


def _check_swing(grid, points, swing):
    if np.any(np.asarray(swing) < 0) or points.min() < grid[0] - 1e-9 or points.max() > grid[-1] + 1e-9:
        raise ModelError(f"a swing of up to {np.max(swing):.3f} V leaves the table "
                         f"({grid[0]:.3f} V to {grid[-1]:.3f} V)")


def swing_average(values, grid, centre, swing, derivative=0):
    """Describing-function average of values tabulated along grid (last axis)."""
    grid = np.asarray(grid, dtype=float)
    x, weights = swing_nodes()
    points = centre + swing * x
    _check_swing(grid, points, swing)
    return CubicSpline(grid, np.asarray(values, dtype=float), axis=-1)(points, derivative) @ weights


def swing_rows(rows, grid, centre, swings, derivative=0):
    """Describing-function average of each row along grid, every row at its own swing."""
    rows = np.atleast_2d(np.asarray(rows, dtype=float))
    count = rows.shape[0]
    swings = np.broadcast_to(np.asarray(swings, dtype=float), (count,))
    grid = np.asarray(grid, dtype=float)
    x, weights = swing_nodes()
    points = centre + np.outer(swings, x)
    _check_swing(grid, points, swings)
    # each row's own piece of the spline, evaluated at that row's points only
    spline = CubicSpline(grid, rows, axis=1)
    if derivative:
        spline = spline.derivative(derivative)
    interval = np.clip(np.searchsorted(grid, points, side="right") - 1, 0, grid.size - 2)
    offset = points - grid[interval]
    row = np.arange(count)[:, None]
    values = np.zeros_like(points)
    for power in range(spline.c.shape[0]):
        values = values * offset + spline.c[power][interval, row]
    return values @ weights


def capacitance_of_f(f, inductance, resistance):
    """Capacitance that resonates at f with a coil of series loss."""
    omega = 2 * np.pi * np.asarray(f, dtype=float)
    return inductance / (resistance ** 2 + (omega * inductance) ** 2)


def f_of_capacitance(capacitance, inductance, resistance):
    omega2 = 1 / (inductance * np.asarray(capacitance, dtype=float)) - (resistance / inductance) ** 2
    if np.any(omega2 <= 0):
        raise ModelError("the coil's loss leaves no resonance")
    return np.sqrt(omega2) / (2 * np.pi)


def frequency_slope(capacitance, inductance, resistance):
    """df/dC at the resonance of the given capacitance."""
    capacitance = np.asarray(capacitance, dtype=float)
    omega = 2 * np.pi * f_of_capacitance(capacitance, inductance, resistance)
    return -1 / (2 * omega * inductance * capacitance ** 2) / (2 * np.pi)


def coil_conductance(f, inductance, resistance):
    """Parallel conductance of the coil's series loss at f."""
    omega = 2 * np.pi * np.asarray(f, dtype=float)
    return resistance / (resistance ** 2 + (omega * inductance) ** 2)


def tuning_grid():
    return np.round(np.arange(TUNE_RANGE[0], TUNE_RANGE[1] + TUNE_STEP / 2, TUNE_STEP), 6)


def at_tuning(t, table, volts, derivative=0):
    """Rows of a table over the common mode, at each tuning voltage."""
    return CubicSpline(t["cv_tune_v"], np.asarray(table, dtype=float), axis=0)(np.atleast_1d(volts), derivative)


def swung(t, table, volts, amplitude, derivative=0):
    """A table's value at each tuning voltage, averaged over the swing of its amplitude."""
    volts = np.atleast_1d(np.asarray(volts, dtype=float))
    swings = np.broadcast_to(np.asarray(amplitude, dtype=float) / 2, volts.shape)
    return swing_rows(at_tuning(t, table, volts, derivative), t["cv_cm_v"], t["cm_point_v"], swings)


def band_offset(t, band):
    if not 0 <= band < BAND_CODES:
        raise ModelError(f"band code {band} outside 0 to {BAND_CODES - 1}")
    return t["band_c_f"][band] - t["band_c_f"][int(t["tank_band"])]


def pair_capacitance(p):
    """Capacitance of the running pairs and the harmonics' pull, as one constant.

    It is set so that the held transient's frequency comes out at the tuning
    point with the held amplitude.
    """
    t = p["tuning"]
    held = swung(t, t["cv_c_f"], t["tune_point_v"], p["held_amplitude_v"])[0]
    return capacitance_of_f(t["running_f_hz"], t["coil_l_h"], t["coil_r_ohm"]) - held


def running_capacitance(p, volts, band, amplitude):
    t = p["tuning"]
    return swung(t, t["cv_c_f"], volts, amplitude) + pair_capacitance(p) + band_offset(t, band)


def tuning_curve(p, amplitude, band, volts=None):
    """Frequency and KVCO over the tuning range at one band code."""
    t = p["tuning"]
    if t["cv_tune_v"][0] > TUNE_RANGE[0] or t["cv_tune_v"][-1] < TUNE_RANGE[1]:
        raise ModelError("the C-V table does not span the tuning range")
    volts = tuning_grid() if volts is None else np.atleast_1d(np.asarray(volts, dtype=float))
    total = running_capacitance(p, volts, band, amplitude)
    inductance, resistance = t["coil_l_h"], t["coil_r_ohm"]
    kvco = frequency_slope(total, inductance, resistance) * swung(t, t["cv_c_f"], volts, amplitude, 1)
    return volts, f_of_capacitance(total, inductance, resistance), kvco


def tank_resistance(p, volts, band, amplitude, f):
    """Differential tank resistance at each tuning voltage of one band code.

    The measured resistance at the tuning point and tank band is moved by
    the loss table (the varactors' series loss), by each band code's own
    loss and by the coil's loss at the running frequency.
    """
    t = p["tuning"]
    volts = np.atleast_1d(np.asarray(volts, dtype=float))
    amplitude = np.broadcast_to(np.asarray(amplitude, dtype=float), volts.shape)
    point = np.full(volts.shape, t["tune_point_v"])
    inductance, resistance = t["coil_l_h"], t["coil_r_ohm"]
    reference_f = f_of_capacitance(running_capacitance(p, point, int(t["tank_band"]), amplitude),
                                   inductance, resistance)
    conductance = (1 / p["r_tank_ohm"]
                   + swung(t, t["cv_g_s"], volts, amplitude) - swung(t, t["cv_g_s"], point, amplitude)
                   + t["band_g_s"][band] - t["band_g_s"][int(t["tank_band"])]
                   + coil_conductance(f, inductance, resistance) - coil_conductance(reference_f, inductance, resistance))
    if np.any(conductance <= 0):
        raise ModelError("the tank's conductance comes out negative")
    return 1 / conductance


def operating_points(p, band, code, volts):
    """Frozen-code amplitude, frequency, tank resistance and capacitance at each tuning voltage.

    A = alpha_I R_tank I_tail, where R_tank depends on A through the swing
    and on the frequency through the coil, so a few substitutions settle it.
    """
    t = p["tuning"]
    volts = np.atleast_1d(np.asarray(volts, dtype=float))
    efficiency = amplitude_against_code(p)[0]
    tail = tail_current(code, p["tail_base_a"], p["tail_bits_a"])
    amplitude = np.full(volts.shape, efficiency * p["r_tank_ohm"] * tail)
    for _ in range(AMPLITUDE_ITERATIONS):
        capacitance = running_capacitance(p, volts, band, amplitude)
        f = f_of_capacitance(capacitance, t["coil_l_h"], t["coil_r_ohm"])
        amplitude = efficiency * tank_resistance(p, volts, band, amplitude, f) * tail
    capacitance = running_capacitance(p, volts, band, amplitude)
    f = f_of_capacitance(capacitance, t["coil_l_h"], t["coil_r_ohm"])
    return amplitude, f, tank_resistance(p, volts, band, amplitude, f), capacitance


def group_sensitivities(p, volts, amplitude, capacitance):
    """Frequency against the wells of each varactor group, in Hz/V, the other nodes held.

    A bias port's group comes from its probe. The tuning node's own group is
    what the table's slope leaves after every port that follows the tuning
    node, each at its gain there.
    """
    t = p["tuning"]
    slope = frequency_slope(capacitance, t["coil_l_h"], t["coil_r_ohm"])
    own = swung(t, t["cv_c_f"], volts, amplitude, 1)
    groups = {}
    for port, levels, slopes in zip(t["bias_ports"], t["port_levels_v"], t["port_slopes_f_per_v"]):
        groups[port.lower()] = swung(t, slopes, volts, amplitude)
        own = own - CubicSpline(t["cv_tune_v"], levels)(volts, 1) * groups[port.lower()]
    return {"tune": slope * own, **{name: slope * value for name, value in groups.items()}}


def held_point(p):
    """Tuning voltage, band code, amplitude and tank capacitance of the held run's point."""
    t = p["tuning"]
    point, band, amplitude = [t["tune_point_v"]], int(t["tank_band"]), p["held_amplitude_v"]
    return point, band, amplitude, running_capacitance(p, point, band, amplitude)


def common_mode_ratio(p):
    """Held run's common-mode slope over the varactors' own at the tuning point.

    The common mode moves every group's gate alike, so the varactors' slope
    is the groups' slopes summed with the sign turned. The running pairs
    and the loop add their share, which the pairs-off tank leaves out; the
    held run's VCM_REF step measures it as this ratio at the tuning point.
    """
    t = p["tuning"]
    point, _, amplitude, capacitance = held_point(p)
    groups = group_sensitivities(p, point, amplitude, capacitance)
    ratio = t["cm_slope_hz_per_v"] / -float(sum(groups.values())[0])
    if not ratio > 0:
        raise ModelError(f"the held run's common-mode slope {t['cm_slope_hz_per_v']:.4g} Hz/V has the wrong sign")
    return ratio


def vbn_capacitance_slope(p):
    """dC/dVBN of the running pairs, from the held run's VBN step at the tuning point.

    VBN sets the NMOS pair's bias and with it the pair's mean capacitance over
    the cycle: K_VBN = (df/dC) dC/dVBN.
    """
    t = p["tuning"]
    capacitance = held_point(p)[3]
    return t["vbn_slope_hz_per_v"] / float(frequency_slope(capacitance, t["coil_l_h"], t["coil_r_ohm"])[0])


def node_sensitivities(p, volts, amplitude, capacitance):
    """Frequency against each node of the FM runs, in Hz/V, at each tuning voltage.

    The varactors' terminals come from the tank's tables, and VBN from the
    pairs' dC/dVBN of the held run, which is taken alike at every point.
    """
    t = p["tuning"]
    groups = group_sensitivities(p, volts, amplitude, capacitance)
    vbn = frequency_slope(capacitance, t["coil_l_h"], t["coil_r_ohm"]) * vbn_capacitance_slope(p)
    return {**groups, "cm": -common_mode_ratio(p) * sum(groups.values()), "vbn": vbn}


def fm_noise(density_hz2, offset=OFFSET_HZ):
    """L(fm) = S_f / (2 fm^2) of a frequency noise density, as a power ratio."""
    return density_hz2 / (2 * offset ** 2)


def fm_terms(t, sensitivities, offset=OFFSET_HZ):
    """L = K' S_v K / (2 fm^2) of each source group, as power ratios.

    S_v is the group's cross density of the terminal nodes, so a group on
    one node gives (K v)^2 / (2 fm^2), and one on several nodes adds its
    nodes' deviations with their signs.
    """
    k = np.array([np.asarray(sensitivities[node], dtype=float) for node in t["fm_nodes"]])
    return {group: fm_noise(np.einsum("i...,ij,j...->...", k, np.asarray(cross, dtype=float), k), offset)
            for group, cross in t["fm_cross_v2"].items()}


def node_fm_term(t, sensitivities, node, offset=OFFSET_HZ):
    """L = K^2 S / (2 fm^2) of one node's whole density, every group's share on it summed."""
    index = t["fm_nodes"].index(node)
    density = sum(np.asarray(cross, dtype=float)[index, index] for cross in t["fm_cross_v2"].values())
    return fm_noise(np.asarray(sensitivities[node], dtype=float) ** 2 * density, offset)


def tone_deviation(t, sensitivities, source):
    """Peak deviation per volt of a 1 MHz tone on a source, |sum of K H| over the nodes."""
    gains = t["tone_gains"][source]
    return np.abs(sum(np.asarray(sensitivities[node]) * complex(*gain) for node, gain in zip(t["fm_nodes"], gains)))


def tone_sideband_dbc(deviation_hz, offset=OFFSET_HZ):
    """Narrow-band FM sideband of a tone, 20 log(beta / 2)."""
    if not deviation_hz > 0:
        raise ModelError(f"deviation {deviation_hz!r} Hz is not positive")
    return 20 * math.log10(deviation_hz / offset / 2)


# -----------------------------------------------------------------------------
# Whole model
# -----------------------------------------------------------------------------

def load_parameters(path):
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise ModelError(f"{path}: {error}") from error
    if not isinstance(data, dict):
        raise ModelError(f"{path}: not a table of parameters")
    missing = sorted(set(PARAMETERS) - set(data))
    if missing:
        raise ModelError(f"{path}: missing {', '.join(missing)}")
    for name in PARAMETERS:
        values = data[name] if name == "tail_bits_a" else [data[name]]
        if name == "tail_bits_a" and (not isinstance(values, list) or len(values) != CODE_BITS):
            raise ModelError(f"{path}: tail_bits_a needs {CODE_BITS} values")
        for value in values:
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ModelError(f"{path}: {name} = {value!r} is not a finite number")
    for name in ("r_tank_ohm", "q_loaded", "f0_hz", "held_amplitude_v", "tail_base_a"):
        if data[name] <= 0:
            raise ModelError(f"{path}: {name} must be positive")
    if "tuning" in data:
        check_tuning(data["tuning"], path)
    return data


def _number(value):
    return not isinstance(value, bool) and isinstance(value, (int, float)) and math.isfinite(value)


def _table(value):
    return (isinstance(value, list) and len(value) > 0
            and all(isinstance(row, list) and len(row) > 0 and all(_number(item) for item in row) for row in value))


def _good(value, kind):
    if kind == "number":
        return _number(value)
    if kind == "list":
        return isinstance(value, list) and len(value) > 0 and all(_number(item) for item in value)
    if kind == "table":
        return _table(value)
    if kind == "rows":
        return isinstance(value, list) and all(_table([row]) for row in value)
    if kind == "tables":
        return isinstance(value, list) and all(_table(item) for item in value)
    if kind == "names":
        return isinstance(value, list) and all(isinstance(item, str) and item for item in value)
    return isinstance(value, dict) and len(value) > 0 and all(_table(item) for item in value.values())


def _shape(value, rows, columns):
    return len(value) == rows and all(len(row) == columns for row in value)


def check_tuning(t, path):
    """Kinds and shapes of the fine-tuning table."""
    if not isinstance(t, dict):
        raise ModelError(f"{path}: tuning is not a table")
    missing = sorted(set(TUNING) - set(t))
    if missing:
        raise ModelError(f"{path}: tuning lacks {', '.join(missing)}")
    for name in TUNING:
        kind = TUNING_KINDS.get(name, "number")
        if not _good(t[name], kind):
            raise ModelError(f"{path}: tuning {name} is not a {kind} of finite numbers" if kind != "names"
                             else f"{path}: tuning {name} is not a list of names")

    rows, columns = len(t["cv_tune_v"]), len(t["cv_cm_v"])
    for name in ("cv_c_f", "cv_g_s"):
        if not _shape(t[name], rows, columns):
            raise ModelError(f"{path}: {name} is not {rows} by {columns}")
    if rows < 4 or columns < 4 or np.any(np.diff(t["cv_tune_v"]) <= 0) or np.any(np.diff(t["cv_cm_v"]) <= 0):
        raise ModelError(f"{path}: the C-V table needs four or more ascending points a side")
    ports = len(t["bias_ports"])
    if not _shape(t["port_levels_v"], ports, rows):
        raise ModelError(f"{path}: port_levels_v is not {ports} by {rows}")
    if len(t["port_slopes_f_per_v"]) != ports or not all(_shape(table, rows, columns)
                                                         for table in t["port_slopes_f_per_v"]):
        raise ModelError(f"{path}: port_slopes_f_per_v is not {ports} by {rows} by {columns}")
    nodes = ["tune", *(port.lower() for port in t["bias_ports"]), "cm", "vbn"]
    if t["fm_nodes"] != nodes:
        raise ModelError(f"{path}: fm_nodes are {', '.join(t['fm_nodes'])}, expected {', '.join(nodes)}")
    for group, cross in t["fm_cross_v2"].items():
        if not _shape(cross, len(nodes), len(nodes)) or not np.allclose(
                cross, np.transpose(cross), rtol=1e-6, atol=1e-6 * np.max(np.abs(cross))):
            raise ModelError(f"{path}: fm_cross_v2 {group} is not a symmetric {len(nodes)} by {len(nodes)} table")
        if np.any(np.diag(cross) < 0) or np.linalg.eigvalsh(np.asarray(cross) / max(np.max(np.diag(cross)), 1e-300)).min() < -1e-6:
            raise ModelError(f"{path}: fm_cross_v2 {group} is not a density")
    for source, gains in t["tone_gains"].items():
        if not _shape(gains, len(nodes), 2):
            raise ModelError(f"{path}: tone_gains {source} needs a real and an imaginary part for each node")
    if len(t["band_c_f"]) != BAND_CODES or len(t["band_g_s"]) != BAND_CODES or not 0 <= t["tank_band"] < BAND_CODES:
        raise ModelError(f"{path}: band_c_f and band_g_s need {BAND_CODES} values and tank_band one of them")
    for name in ("coil_l_h", "running_f_hz", "cv_frequency_hz"):
        if t[name] <= 0:
            raise ModelError(f"{path}: tuning {name} must be positive")
    if min(t["cv_c_f"][0] + t["band_c_f"]) <= 0:
        raise ModelError(f"{path}: capacitances must be positive")


def amplitude_against_code(p):
    """Current efficiency from the held code, and amplitude as a function of code."""
    base, bits, r_tank = p["tail_base_a"], p["tail_bits_a"], p["r_tank_ohm"]
    held_tail = tail_current(int(p["held_code"]), base, bits)
    efficiency = current_efficiency(p["held_amplitude_v"], held_tail, r_tank)

    def amplitude_of(code):
        return amplitude(code, efficiency, r_tank, base, bits)

    return efficiency, amplitude_of


def calibration(p):
    """Trip, search result, final code and calibrated amplitude."""
    amplitude_of = amplitude_against_code(p)[1]
    trip = trip_amplitude(p["vpk_ref_v"], p["vcm_ref_v"], p["detector_error_v"], p["comparator_offset_v"])
    result, code = search(amplitude_of, trip)
    return trip, result, code, amplitude_of(code)


def band_code(p, band):
    """Final code of a search at one band code, which runs at the tuning point.

    The band's tank resistance is taken at the calibrated amplitude, because
    the trial codes' swings can leave the C-V table.
    """
    t = p["tuning"]
    trip, _, _, calibrated = calibration(p)
    point = [t["tune_point_v"]]
    f = f_of_capacitance(running_capacitance(p, point, band, calibrated), t["coil_l_h"], t["coil_r_ohm"])
    r_band = tank_resistance(p, point, band, calibrated, f)[0]
    efficiency = amplitude_against_code(p)[0]
    return search(lambda code: amplitude(code, efficiency, r_band, p["tail_base_a"], p["tail_bits_a"]), trip)[1]


def excess_noise(p, r_tank):
    efficiency = amplitude_against_code(p)[0]
    return noise_factor(r_tank, p["temperature_c"], p["noise_n_a2hz"], p["noise_p_a2hz"],
                        p["isf_rms2_n"], p["isf_rms2_p"], p["noise_tail_a2hz"], efficiency,
                        p["resistor_noise_ratio"], p["r_bias_n_ohm"], p["r_bias_p_ohm"])


def flicker_corner(p):
    return max(upconversion_corner(p["corner_n_hz"], p["isf_dc_n"], p["isf_rms2_n"]),
               upconversion_corner(p["corner_p_hz"], p["isf_dc_p"], p["isf_rms2_p"]))


def point_q(p, f, r_tank):
    """Loaded Q at a tuning point, f0 / 2Q scaled from the tank's as f^2 / R_tank.

    The carrier term keeps the pairs-off resonance of the impedance run, as
    at the calibrated point, so the estimate stays on the high side there.
    """
    reference_f = p["tuning"]["running_f_hz"]
    return p["q_loaded"] * (r_tank / p["r_tank_ohm"]) * reference_f ** 2 / (f * p["f0_hz"])


def phase_noise_sweep(p):
    """Phase noise at 1 MHz at every tuning voltage and band code that puts the carrier in the lock range.

    At each point the code is the one that the search found at that band
    code, and Leeson's term takes the amplitude and tank loss there.
    """
    t = p["tuning"]
    volts = tuning_grid()
    corner = flicker_corner(p)
    rows = []
    for band in range(BAND_CODES):
        code = band_code(p, band)
        amplitude_v, f, r_tank, capacitance = operating_points(p, band, code, volts)
        inside = (f >= LOCK_RANGE_HZ[0]) & (f <= LOCK_RANGE_HZ[1])
        if not inside.any():
            continue
        factor = excess_noise(p, r_tank)
        power = signal_power(amplitude_v, r_tank)
        leeson = leeson_dbc(OFFSET_HZ, p["f0_hz"], point_q(p, f, r_tank), power, factor, p["temperature_c"], corner)
        sensitivities = node_sensitivities(p, volts, amplitude_v, capacitance)
        terms = fm_terms(t, sensitivities)
        vbn_alone = node_fm_term(t, sensitivities, "vbn")
        total = 10 * np.log10(10 ** (leeson / 10) + sum(terms.values()))
        for index in np.flatnonzero(inside):
            rows.append({
                "band": band, "tune_v": float(volts[index]), "code": code, "f_hz": float(f[index]),
                "amp_v": float(amplitude_v[index]), "r_tank_ohm": float(r_tank[index]),
                "noise_factor": float(factor[index]), "power_dbm": float(10 * np.log10(power[index] / 1e-3)),
                "pn_leeson_dbc": float(leeson[index]),
                **{f"pn_fm_{group}_dbc": float(10 * np.log10(term[index])) for group, term in terms.items()},
                "pn_vbn_alone_dbc": float(10 * np.log10(vbn_alone[index])),
                **{f"k_{node}_hz_per_v": float(value[index]) for node, value in sensitivities.items()},
                **{f"tone_{source}_hz_per_v": float(tone_deviation(t, sensitivities, source)[index])
                   for source in t["tone_gains"]},
                "pn_1mhz_dbc": float(total[index]),
            })
    if not rows:
        raise ModelError(f"no tuning point puts the carrier between {LOCK_RANGE_HZ[0] / 1e9:.3f} GHz "
                         f"and {LOCK_RANGE_HZ[1] / 1e9:.3f} GHz")
    return rows


def worst(rows):
    """The point of the highest phase noise."""
    if not rows:
        raise ModelError("no tuning points to judge")
    return max(rows, key=lambda row: row["pn_1mhz_dbc"])


def fine_tuning(p, amplitude_v):
    """Tuning range and KVCO at the calibrated amplitude."""
    t = p["tuning"]
    band = int(t["tank_band"])
    volts, frequency, kvco = tuning_curve(p, amplitude_v, band)
    largest = max(np.max(np.abs(tuning_curve(p, amplitude_v, code)[2])) for code in range(BAND_CODES))
    point = [t["tune_point_v"]]
    capacitance = running_capacitance(p, point, band, amplitude_v)
    return {
        "f_tune_low_hz": float(frequency[0]),
        "f_tune_high_hz": float(frequency[-1]),
        "kvco_point_hz_per_v": float(np.interp(t["tune_point_v"], volts, kvco)),
        "kvco_band_max_hz_per_v": float(np.max(np.abs(kvco))),
        "kvco_max_hz_per_v": float(largest),
        "cm_ratio": common_mode_ratio(p),
        "k_cm_point_hz_per_v": float(node_sensitivities(p, point, amplitude_v, capacitance)["cm"][0]),
    }


def evaluate(p):
    """Calibrated code and amplitude, and the phase-noise estimate at 1 MHz.

    With the fine-tuning table the estimate is the worst over the lock
    range, and its point's figures come with it.
    """
    r_tank = p["r_tank_ohm"]
    efficiency, amplitude_of = amplitude_against_code(p)
    trip, result, code, calibrated = calibration(p)
    factor = excess_noise(p, r_tank)
    corner = flicker_corner(p)
    power = signal_power(calibrated, r_tank)
    figures = {
        "efficiency": efficiency,
        "trip_v": trip,
        "search_result": result,
        "code": code,
        "amp_v": calibrated,
        "step_v": quantisation_step(code, amplitude_of),
        "noise_factor": factor,
        "corner_hz": corner,
        "power_dbm": 10 * math.log10(power / 1e-3),
        "pn_leeson_dbc": leeson_dbc(OFFSET_HZ, p["f0_hz"], p["q_loaded"], power, factor, p["temperature_c"], corner),
    }
    figures["pn_1mhz_dbc"] = figures["pn_leeson_dbc"]
    if "tuning" in p:
        figures.update(fine_tuning(p, calibrated))
        point = worst(phase_noise_sweep(p))
        figures.update({f"worst_{name}" if name in ("band", "tune_v", "code", "f_hz", "amp_v", "r_tank_ohm")
                        else name: value for name, value in point.items()})
    return {name: float(value) for name, value in figures.items()}


def amplitude_curve(p):
    """Amplitude at every code, for plots."""
    amplitude_of = amplitude_against_code(p)[1]
    return [amplitude_of(code) for code in range(FULL_CODE + 1)]


def phase_noise_curve(p, offsets):
    """Estimate against offset at the worst point, or at the calibrated amplitude without tuning.

    The FM terms keep their 1 MHz frequency-noise density at every offset,
    so away from 1 MHz they are only a guide.
    """
    result = evaluate(p)
    corner = result["corner_hz"]
    if "tuning" not in p:
        power = signal_power(result["amp_v"], p["r_tank_ohm"])
        return [float(leeson_dbc(offset, p["f0_hz"], p["q_loaded"], power, result["noise_factor"],
                                 p["temperature_c"], corner)) for offset in offsets]
    r_tank = result["worst_r_tank_ohm"]
    power = signal_power(result["worst_amp_v"], r_tank)
    q = point_q(p, result["worst_f_hz"], r_tank)
    fm = sum(10 ** (value / 10) for name, value in result.items() if name.startswith("pn_fm_")) * 2 * OFFSET_HZ ** 2
    return [float(10 * np.log10(10 ** (leeson_dbc(offset, p["f0_hz"], q, power, result["noise_factor"],
                                                  p["temperature_c"], corner) / 10) + fm_noise(fm, offset)))
            for offset in offsets]


def sweep_lines(p):
    """L(1 MHz) against VTUNE, one column a band code in the lock range."""
    rows = phase_noise_sweep(p)
    bands = sorted({row["band"] for row in rows})
    table = {(row["band"], round(row["tune_v"], 3)): row for row in rows}
    lines = [f"{'VTUNE':>6}" + "".join(f"  {f'band {band}':>10}" for band in bands)]
    for volts in tuning_grid()[::5]:
        cells = [table.get((band, round(float(volts), 3))) for band in bands]
        if any(cells):
            lines.append(f"{volts:6.2f}" + "".join(f"  {cell['pn_1mhz_dbc']:10.2f}" if cell else f"  {'':>10}"
                                                   for cell in cells))
    point = worst(rows)
    lines.append(f"worst {point['pn_1mhz_dbc']:.2f} dBc/Hz at VTUNE {point['tune_v']:.2f} V, band code "
                 f"{point['band']}, tail code {point['code']}, {point['f_hz'] / 1e9:.4f} GHz")
    return lines


def shown(value):
    if isinstance(value, dict):
        return "; ".join(f"{name} {shown(item)}" for name, item in value.items())
    if isinstance(value, list):
        if value and isinstance(value[0], list):
            items = np.asarray(value, dtype=float)
            return f"{' by '.join(map(str, items.shape))} table, {items.min():.4g} to {items.max():.4g}"
        return ", ".join(item if isinstance(item, str) else f"{item:.4g}" for item in value)
    return f"{value:.6g}"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Model of ikatank from a parameter file")
    parser.add_argument("parameters")
    parser.add_argument("--inputs", action="store_true", help="print the parameters first")
    args = parser.parse_args(argv)
    try:
        parameters = load_parameters(args.parameters)
        result = evaluate(parameters)
    except ModelError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    if args.inputs:
        tables = [(PARAMETERS, parameters)]
        if "tuning" in parameters:
            tables.append((TUNING, parameters["tuning"]))
        for meanings, values in tables:
            for name, meaning in meanings.items():
                print(f"{name:22s} {shown(values[name]):>40s}   {meaning}")
    print("Phase noise at 1 MHz is an estimate: Leeson's equation and the FM terms of .noise at 1 MHz.")
    if "tuning" not in parameters:
        print("The parameters hold no fine-tuning table, so the estimate has no FM terms.")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    if "tuning" in parameters:
        print("\nL(1 MHz) in dBc/Hz against VTUNE, where the carrier lies in "
              f"{LOCK_RANGE_HZ[0] / 1e9:.3f} GHz to {LOCK_RANGE_HZ[1] / 1e9:.3f} GHz")
        for line in sweep_lines(parameters):
            print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
