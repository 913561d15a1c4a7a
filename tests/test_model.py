# =============================================================================
# test_model.py    Known answers of the oscillator model
# =============================================================================

import json
import math

import numpy as np
import pytest

from ikatank import model
from ikatank.measure import MeasureError
from ikatank.modelbench import density_at, flicker_corner, read_columns

BITS = [50e-6, 100e-6, 200e-6, 400e-6, 800e-6]


# -----------------------------------------------------------------------------
# Tank
# -----------------------------------------------------------------------------

def test_tank_of_known_r_l_c():
    inductance, capacitance, resistance = 3e-9, 1.4e-12, 370.0
    f0 = model.resonance_hz(inductance, capacitance)
    assert f0 == pytest.approx(2.4558e9, rel=1e-4)
    assert model.tank_q(resistance, inductance, f0) == pytest.approx(7.99, rel=1e-3)

    frequency = np.linspace(1.6e9, 3.2e9, 1601)
    omega = 2 * np.pi * frequency
    admittance = 1 / resistance + 1j * (omega * capacitance - 1 / (omega * inductance))
    found_f0, found_r, found_q = model.tank_from_impedance(frequency, np.abs(1 / admittance))
    assert found_f0 == pytest.approx(f0, rel=1e-4)
    assert found_r == pytest.approx(resistance, rel=1e-3)
    assert found_q == pytest.approx(model.tank_q(resistance, inductance, f0), rel=1e-2)


def test_tank_sweep_that_misses_the_peak_fails():
    frequency = np.linspace(1e9, 2e9, 50)
    with pytest.raises(model.ModelError):
        model.tank_from_impedance(frequency, frequency / 1e9)


# -----------------------------------------------------------------------------
# Leeson's equation
# -----------------------------------------------------------------------------

def test_leeson_hand_value():
    # F = 2, 300.15 K, 0.6 V peak across 368 ohm (0.4891 mW), Q = 7 at
    # 2.44 GHz, 1 MHz offset: 2FkT/Ps = 3.3889e-17, (f0 / 2 Q df)^2 = 30375.5,
    # 10 log(3.3889e-17 x 30376.5) = -119.87 dBc/Hz
    power = model.signal_power(0.6, 368.0)
    value = model.leeson_dbc(1e6, 2.44e9, 7.0, power, 2.0, 27.0)
    assert value == pytest.approx(-119.87, abs=0.1)


def test_leeson_flicker_corner_at_the_offset_adds_3_db():
    power = model.signal_power(0.6, 368.0)
    white = model.leeson_dbc(1e6, 2.44e9, 7.0, power, 2.0, 27.0)
    assert model.leeson_dbc(1e6, 2.44e9, 7.0, power, 2.0, 27.0, 1e6) - white == pytest.approx(3.01, abs=0.01)


def test_noise_factor_doubles_with_pair_noise_equal_to_the_tank():
    tank = 4 * model.Boltzmann * 300.15 / 400.0
    assert model.noise_factor(400.0, 27.0, 0, 0, 0.5, 0.5, 0, 1.6, 1.0, 5e3, 6e3) == pytest.approx(1.0)
    assert model.noise_factor(400.0, 27.0, tank, tank, 0.5, 0.5, 0, 1.6, 1.0, 5e3, 6e3) == pytest.approx(2.0)


def test_effective_isf_of_a_window_at_the_peak():
    phase = np.linspace(0, 2 * np.pi, 36000, endpoint=False)
    gamma = -np.sin(phase)
    rms2, dc = model.effective_isf(gamma, np.ones_like(phase))
    assert rms2 == pytest.approx(0.5, rel=1e-4)
    assert dc == pytest.approx(0.0, abs=1e-6)

    # conduction for 150 deg around the peak: (theta - sin theta) / 4 pi
    angle = math.radians(150)
    window = (np.abs(np.angle(np.exp(1j * phase))) < angle / 2).astype(float)
    rms2, dc = model.effective_isf(gamma, window)
    assert rms2 == pytest.approx((angle - math.sin(angle)) / (4 * math.pi), rel=1e-3)
    assert dc == pytest.approx(0.0, abs=1e-3)

    # a window late by 30 deg meets the falling slope and gains a DC part
    late = (np.abs(np.angle(np.exp(1j * (phase - math.radians(30))))) < angle / 2).astype(float)
    assert model.effective_isf(gamma, late)[1] < -0.1


def test_upconversion_corner():
    assert model.upconversion_corner(1e6, 0.1, 0.25) == pytest.approx(2e4)


# -----------------------------------------------------------------------------
# Amplitude, detector and search
# -----------------------------------------------------------------------------

def test_amplitude_rises_with_code():
    values = [model.amplitude(code, 1.6, 340.0, 0.9e-3, BITS) for code in range(32)]
    assert np.all(np.diff(values) > 0)
    assert values[0] == pytest.approx(1.6 * 340.0 * 0.9e-3)


def test_search_ends_one_lsb_above_the_last_code_below_the_trip():
    def amplitude_of(code):
        return 0.35 + 0.05 * code

    result, final = model.search(amplitude_of, 0.57)
    assert (result, final) == (4, 5)
    assert model.search(amplitude_of, 10.0) == (31, 31)
    assert model.search(amplitude_of, 0.1) == (0, 1)


def test_trip_counts_the_offset_twice():
    assert model.trip_amplitude(1.142, 0.95, 0.175, 0.0) == pytest.approx(0.559)
    assert model.trip_amplitude(1.142, 0.95, 0.0, 0.01) == pytest.approx(0.404)


# -----------------------------------------------------------------------------
# Parameter files
# -----------------------------------------------------------------------------

def parameters():
    return {
        "temperature_c": 27.0, "f0_hz": 2.45e9, "r_tank_ohm": 340.0, "q_loaded": 7.0,
        "tail_base_a": 0.9e-3, "tail_bits_a": BITS, "held_code": 4, "held_amplitude_v": 0.56,
        "vpk_ref_v": 1.142, "vcm_ref_v": 0.95, "detector_error_v": 0.175, "comparator_offset_v": 0.0,
        "angle_n_deg": 150.0, "angle_p_deg": 180.0, "noise_n_a2hz": 6e-22, "noise_p_a2hz": 3e-22,
        "noise_tail_a2hz": 1e-23, "isf_rms2_n": 0.14, "isf_rms2_p": 0.19, "isf_dc_n": 0.01,
        "isf_dc_p": 0.0, "corner_n_hz": 5e7, "corner_p_hz": 1e6, "resistor_noise_ratio": 1.0,
        "r_bias_n_ohm": 6e3, "r_bias_p_ohm": 7e3,
    }


def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(parameters()))
    result = model.evaluate(model.load_parameters(path))
    assert result["code"] == result["search_result"] + 1
    assert result["amp_v"] >= result["trip_v"]
    assert -130 < result["pn_1mhz_dbc"] < -100


@pytest.mark.parametrize("damage", ["missing_file", "not_json", "missing_key", "text_value", "nan_value",
                                    "short_bits"])
def test_missing_or_garbled_parameter_file_fails(tmp_path, damage):
    path = tmp_path / "parameters.json"
    data = parameters()
    if damage == "not_json":
        path.write_text('{"f0_hz": 2.45e9, "r_tank')
    elif damage != "missing_file":
        if damage == "missing_key":
            del data["q_loaded"]
        elif damage == "text_value":
            data["r_tank_ohm"] = "340"
        elif damage == "nan_value":
            data["noise_n_a2hz"] = float("nan")
        elif damage == "short_bits":
            data["tail_bits_a"] = BITS[:4]
        path.write_text(json.dumps(data))
    with pytest.raises(model.ModelError):
        model.load_parameters(path)


# -----------------------------------------------------------------------------
# Noise spectra written by ngspice
# -----------------------------------------------------------------------------

def test_flicker_corner_of_a_known_spectrum(tmp_path):
    frequency = np.logspace(3, 10, 71)
    white, corner = 1e-22, 2e6
    path = tmp_path / "spectrum.txt"
    np.savetxt(path, np.column_stack([frequency, np.sqrt(white * (1 + corner / frequency))]))
    assert flicker_corner(path, 1e9) == pytest.approx(corner, rel=0.05)
    assert density_at(path, 1e9) == pytest.approx(white, rel=0.01)


def test_missing_or_garbled_spectrum_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_columns(tmp_path / "absent.txt")
    path = tmp_path / "garbled.txt"
    path.write_text("1e3 2e-11\n1e4 x\n")
    with pytest.raises(MeasureError):
        read_columns(path)
