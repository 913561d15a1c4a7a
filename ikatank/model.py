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

CODE_BITS = 5
FULL_CODE = 2 ** CODE_BITS - 1
OFFSET_HZ = 1e6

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
    return data


def amplitude_against_code(p):
    """Current efficiency from the held code, and amplitude as a function of code."""
    base, bits, r_tank = p["tail_base_a"], p["tail_bits_a"], p["r_tank_ohm"]
    held_tail = tail_current(int(p["held_code"]), base, bits)
    efficiency = current_efficiency(p["held_amplitude_v"], held_tail, r_tank)

    def amplitude_of(code):
        return amplitude(code, efficiency, r_tank, base, bits)

    return efficiency, amplitude_of


def evaluate(p):
    """Calibrated code and amplitude, and the phase-noise estimate at 1 MHz."""
    r_tank = p["r_tank_ohm"]
    efficiency, amplitude_of = amplitude_against_code(p)
    trip = trip_amplitude(p["vpk_ref_v"], p["vcm_ref_v"], p["detector_error_v"], p["comparator_offset_v"])
    result, code = search(amplitude_of, trip)
    calibrated = amplitude_of(code)

    factor = noise_factor(r_tank, p["temperature_c"], p["noise_n_a2hz"], p["noise_p_a2hz"],
                          p["isf_rms2_n"], p["isf_rms2_p"], p["noise_tail_a2hz"], efficiency,
                          p["resistor_noise_ratio"], p["r_bias_n_ohm"], p["r_bias_p_ohm"])
    corner = max(upconversion_corner(p["corner_n_hz"], p["isf_dc_n"], p["isf_rms2_n"]),
                 upconversion_corner(p["corner_p_hz"], p["isf_dc_p"], p["isf_rms2_p"]))
    power = signal_power(calibrated, r_tank)
    pn = leeson_dbc(OFFSET_HZ, p["f0_hz"], p["q_loaded"], power, factor, p["temperature_c"], corner)
    return {
        "efficiency": efficiency,
        "trip_v": trip,
        "search_result": result,
        "code": code,
        "amp_v": calibrated,
        "step_v": quantisation_step(code, amplitude_of),
        "noise_factor": factor,
        "corner_hz": corner,
        "power_dbm": 10 * math.log10(power / 1e-3),
        "pn_1mhz_dbc": pn,
    }


def amplitude_curve(p):
    """Amplitude at every code, for plots."""
    amplitude_of = amplitude_against_code(p)[1]
    return [amplitude_of(code) for code in range(FULL_CODE + 1)]


def phase_noise_curve(p, offsets):
    """Estimate against offset, at the calibrated amplitude."""
    result = evaluate(p)
    power = signal_power(result["amp_v"], p["r_tank_ohm"])
    return [leeson_dbc(offset, p["f0_hz"], p["q_loaded"], power, result["noise_factor"],
                       p["temperature_c"], result["corner_hz"]) for offset in offsets]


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
        for name, meaning in PARAMETERS.items():
            value = parameters[name]
            shown = ", ".join(f"{item:.4g}" for item in value) if isinstance(value, list) else f"{value:.6g}"
            print(f"{name:22s} {shown:>40s}   {meaning}")
    print("Phase noise at 1 MHz is an estimate from Leeson's equation.")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
