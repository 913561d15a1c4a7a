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
    "cv_tune_v":            "tuning voltages of the C-V table",
    "cv_cm_v":              "output common modes of the C-V table",
    "cv_c_f":               "differential tank capacitance, pairs off, by tuning voltage and common mode",
    "band_c_f":             "differential tank capacitance of each band code at the tuning point",
    "bias_ports":           "other varactor bias ports of the core",
    "bias_slopes_f_per_v":  "capacitance slope against each bias port, by common mode",
    "bias_tune_gains":      "move of each bias port per volt of tuning node",
    "bias_cm_gains":        "move of each bias port per volt of output common mode",
    "fm_code":              "tail code of the noise runs",
    "fm_weights_hz_per_v":  "sensitivities that weight the noise runs' frequency node",
    "fm_density_hz2":       "frequency noise at 1 MHz by source group",
    "node_density_v2":      "voltage noise at 1 MHz on each weighted node",
    "tone_hz_per_v":        "frequency deviation per volt of a 1 MHz tone on each source",
}
TUNING_KINDS = {
    "cv_tune_v": "list", "cv_cm_v": "list", "cv_c_f": "table", "band_c_f": "list",
    "bias_ports": "names", "bias_slopes_f_per_v": "table", "bias_tune_gains": "list",
    "bias_cm_gains": "list", "fm_weights_hz_per_v": "map", "fm_density_hz2": "map",
    "node_density_v2": "map", "tone_hz_per_v": "map",
}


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
    return 10 * math.log10(2 * factor * thermal / power * shaping * (1 + flicker_corner / offset))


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


def swing_average(values, grid, centre, swing, derivative=0):
    """Describing-function average of values tabulated along grid (last axis)."""
    grid = np.asarray(grid, dtype=float)
    x, weights = swing_nodes()
    points = centre + swing * x
    if swing < 0 or points.min() < grid[0] - 1e-9 or points.max() > grid[-1] + 1e-9:
        raise ModelError(f"a swing of {swing:.3f} V about {centre:.3f} V leaves the table "
                         f"({grid[0]:.3f} V to {grid[-1]:.3f} V)")
    return CubicSpline(grid, np.asarray(values, dtype=float), axis=-1)(points, derivative) @ weights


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


def effective_capacitance(t, amplitude):
    """Large-signal tank capacitance, pairs off, at every tuning voltage of the table."""
    return swing_average(t["cv_c_f"], t["cv_cm_v"], t["cm_point_v"], amplitude / 2)


def running_capacitance(p, amplitude):
    """Running tank capacitance of the tank band against tuning voltage.

    The pairs' own capacitance and the harmonics' pull count as one constant,
    set so that the held transient's frequency comes out at the tuning point
    with the held amplitude.
    """
    t = p["tuning"]
    held = CubicSpline(t["cv_tune_v"], effective_capacitance(t, p["held_amplitude_v"]))
    extra = capacitance_of_f(t["running_f_hz"], t["coil_l_h"], t["coil_r_ohm"]) - held(t["tune_point_v"])
    return CubicSpline(t["cv_tune_v"], effective_capacitance(t, amplitude) + extra)


def band_offset(t, band):
    if not 0 <= band < BAND_CODES:
        raise ModelError(f"band code {band} outside 0 to {BAND_CODES - 1}")
    return t["band_c_f"][band] - t["band_c_f"][int(t["tank_band"])]


def tuning_curve(p, amplitude, band):
    """Frequency and KVCO over the tuning range at one band code."""
    t = p["tuning"]
    if t["cv_tune_v"][0] > TUNE_RANGE[0] or t["cv_tune_v"][-1] < TUNE_RANGE[1]:
        raise ModelError("the C-V table does not span the tuning range")
    capacitance = running_capacitance(p, amplitude)
    volts = np.arange(TUNE_RANGE[0], TUNE_RANGE[1] + TUNE_STEP / 2, TUNE_STEP)
    total = capacitance(volts) + band_offset(t, band)
    inductance, resistance = t["coil_l_h"], t["coil_r_ohm"]
    kvco = frequency_slope(total, inductance, resistance) * capacitance(volts, 1)
    return volts, f_of_capacitance(total, inductance, resistance), kvco


def tank_sensitivities(p, amplitude):
    """Frequency against each varactor terminal node of the pairs-off tank, the others held, in Hz/V.

    The table gives the slope against the tuning node (with every bias port
    that follows it) and against the output common mode (with every bias
    port that follows that). The ports' own slopes are taken out of both.
    """
    t = p["tuning"]
    swing, centre, point = amplitude / 2, t["cm_point_v"], t["tune_point_v"]
    table = CubicSpline(t["cv_tune_v"], np.asarray(t["cv_c_f"], dtype=float), axis=0)
    ports = {port: swing_average(slopes, t["cv_cm_v"], centre, swing)
             for port, slopes in zip(t["bias_ports"], t["bias_slopes_f_per_v"])}
    tune = swing_average(table(point, 1), t["cv_cm_v"], centre, swing)
    common = swing_average(table(point), t["cv_cm_v"], centre, swing, derivative=1)
    tune -= sum(gain * ports[port] for port, gain in zip(t["bias_ports"], t["bias_tune_gains"]))
    common -= sum(gain * ports[port] for port, gain in zip(t["bias_ports"], t["bias_cm_gains"]))

    capacitance = running_capacitance(p, amplitude)(point)
    slope = float(frequency_slope(capacitance, t["coil_l_h"], t["coil_r_ohm"]))
    return {"tune": slope * tune, **{port.lower(): slope * value for port, value in ports.items()},
            "cm": slope * common}


def node_sensitivities(p, amplitude):
    """Sensitivities that weight the FM noise of each terminal node, in Hz/V.

    The output common mode takes its slope from the held transient. When it
    moves, the common-mode loop moves VBP and TAIL with it and the pairs
    reshape the waveform that the varactors see, which the pairs-off tank
    leaves out; its slope read 13 % to 17 % high at ff_hot against a 1 MHz tone.
    """
    return {**tank_sensitivities(p, amplitude), "cm": p["tuning"]["cm_slope_hz_per_v"]}


def fm_noise(density_hz2, offset=OFFSET_HZ):
    """L(fm) = S_f / (2 fm^2) of a frequency noise density, as a power ratio."""
    return density_hz2 / (2 * offset ** 2)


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


def check_tuning(t, path):
    """Kinds and shapes of the fine-tuning table."""
    if not isinstance(t, dict):
        raise ModelError(f"{path}: tuning is not a table")
    missing = sorted(set(TUNING) - set(t))
    if missing:
        raise ModelError(f"{path}: tuning lacks {', '.join(missing)}")
    for name in TUNING:
        value, kind = t[name], TUNING_KINDS.get(name, "number")
        if kind == "number":
            good = _number(value)
        elif kind == "list":
            good = isinstance(value, list) and len(value) > 0 and all(_number(item) for item in value)
        elif kind == "table":
            good = (isinstance(value, list) and all(isinstance(row, list) and all(_number(item) for item in row)
                                                    for row in value))
        elif kind == "names":
            good = isinstance(value, list) and all(isinstance(item, str) and item for item in value)
        else:
            good = isinstance(value, dict) and all(_number(item) for item in value.values())
        if not good:
            raise ModelError(f"{path}: tuning {name} is not a {kind} of finite numbers" if kind != "names"
                             else f"{path}: tuning {name} is not a list of names")

    rows, columns = len(t["cv_tune_v"]), len(t["cv_cm_v"])
    if len(t["cv_c_f"]) != rows or any(len(row) != columns for row in t["cv_c_f"]):
        raise ModelError(f"{path}: cv_c_f is not {rows} by {columns}")
    if rows < 4 or columns < 4 or np.any(np.diff(t["cv_tune_v"]) <= 0) or np.any(np.diff(t["cv_cm_v"]) <= 0):
        raise ModelError(f"{path}: the C-V table needs four or more ascending points a side")
    ports = len(t["bias_ports"])
    for name in ("bias_tune_gains", "bias_cm_gains"):
        if len(t[name]) != ports:
            raise ModelError(f"{path}: {name} needs {ports} values")
    if len(t["bias_slopes_f_per_v"]) != ports or any(len(row) != columns for row in t["bias_slopes_f_per_v"]):
        raise ModelError(f"{path}: bias_slopes_f_per_v is not {ports} by {columns}")
    if len(t["band_c_f"]) != BAND_CODES or not 0 <= t["tank_band"] < BAND_CODES:
        raise ModelError(f"{path}: band_c_f needs {BAND_CODES} values and tank_band one of them")
    for name in ("coil_l_h", "running_f_hz"):
        if t[name] <= 0:
            raise ModelError(f"{path}: tuning {name} must be positive")
    if min(t["cv_c_f"][0] + t["band_c_f"]) <= 0 or min(t["fm_density_hz2"].values(), default=0) <= 0:
        raise ModelError(f"{path}: capacitances and noise densities must be positive")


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


def fine_tuning(p, amplitude):
    """Tuning range, KVCO and the FM terms at the calibrated amplitude."""
    t = p["tuning"]
    band = int(t["tank_band"])
    volts, frequency, kvco = tuning_curve(p, amplitude, band)
    largest = max(np.max(np.abs(tuning_curve(p, amplitude, code)[2])) for code in range(BAND_CODES))
    figures = {
        "f_tune_low_hz": frequency[0],
        "f_tune_high_hz": frequency[-1],
        "kvco_point_hz_per_v": np.interp(t["tune_point_v"], volts, kvco),
        "kvco_band_max_hz_per_v": np.max(np.abs(kvco)),
        "kvco_max_hz_per_v": largest,
    }
    for name, value in node_sensitivities(p, amplitude).items():
        figures[f"k_{name}_hz_per_v"] = value
    figures["k_cm_tank_hz_per_v"] = tank_sensitivities(p, amplitude)["cm"]
    for group, density in t["fm_density_hz2"].items():
        figures[f"pn_fm_{group}_dbc"] = 10 * math.log10(fm_noise(density))
    return {name: float(value) for name, value in figures.items()}


def evaluate(p):
    """Calibrated code and amplitude, and the phase-noise estimate at 1 MHz."""
    r_tank = p["r_tank_ohm"]
    efficiency, amplitude_of = amplitude_against_code(p)
    trip, result, code, calibrated = calibration(p)

    factor = noise_factor(r_tank, p["temperature_c"], p["noise_n_a2hz"], p["noise_p_a2hz"],
                          p["isf_rms2_n"], p["isf_rms2_p"], p["noise_tail_a2hz"], efficiency,
                          p["resistor_noise_ratio"], p["r_bias_n_ohm"], p["r_bias_p_ohm"])
    corner = max(upconversion_corner(p["corner_n_hz"], p["isf_dc_n"], p["isf_rms2_n"]),
                 upconversion_corner(p["corner_p_hz"], p["isf_dc_p"], p["isf_rms2_p"]))
    power = signal_power(calibrated, r_tank)
    leeson = leeson_dbc(OFFSET_HZ, p["f0_hz"], p["q_loaded"], power, factor, p["temperature_c"], corner)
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
        "pn_leeson_dbc": leeson,
    }
    fm = 0.0
    if "tuning" in p:
        figures.update(fine_tuning(p, calibrated))
        fm = sum(fm_noise(density) for density in p["tuning"]["fm_density_hz2"].values())
    figures["pn_1mhz_dbc"] = 10 * math.log10(10 ** (leeson / 10) + fm)
    return figures


def amplitude_curve(p):
    """Amplitude at every code, for plots."""
    amplitude_of = amplitude_against_code(p)[1]
    return [amplitude_of(code) for code in range(FULL_CODE + 1)]


def phase_noise_curve(p, offsets):
    """Estimate against offset, at the calibrated amplitude.

    The FM terms keep their 1 MHz frequency-noise density at every offset,
    so away from 1 MHz they are only a guide.
    """
    result = evaluate(p)
    power = signal_power(result["amp_v"], p["r_tank_ohm"])
    fm = sum(p["tuning"]["fm_density_hz2"].values()) if "tuning" in p else 0.0
    return [10 * math.log10(10 ** (leeson_dbc(offset, p["f0_hz"], p["q_loaded"], power, result["noise_factor"],
                                              p["temperature_c"], result["corner_hz"]) / 10)
                            + fm_noise(fm, offset)) for offset in offsets]


def shown(value):
    if isinstance(value, dict):
        return ", ".join(f"{name} {item:.4g}" for name, item in value.items())
    if isinstance(value, list):
        if value and isinstance(value[0], list):
            return f"{len(value)} by {len(value[0])} table, {min(map(min, value)):.4g} to {max(map(max, value)):.4g}"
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
    return 0


if __name__ == "__main__":
    sys.exit(main())
