# =============================================================================
# test_model.py    Known answers of the oscillator model
# =============================================================================

import json
import math
from pathlib import Path

import numpy as np
import pytest

from ikatank import model
from ikatank.measure import MeasureError
from ikatank import modelbench
from ikatank.modelbench import (CV_CM, CV_FREQUENCY, CV_TUNE, channel, cross_densities, density_at, flicker_corner,
                                fm_guesses, guessed, read_columns, read_guesses, source_densities, source_groups,
                                tuning_table, varactor_ports)

CASES = Path(__file__).parent / "cases"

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


# -----------------------------------------------------------------------------
# Fine tuning
# -----------------------------------------------------------------------------

INDUCTANCE = 3e-9
TUNE_V = [round(0.15 + 0.1 * row, 2) for row in range(16)]
CM_V = [round(0.55 + 0.1 * column, 2) for column in range(9)]
NODES = ["tune", "vtuned", "cm", "vbn"]


def linear_tuning(base=1.3e-12, slope=40e-15, gain=0.8, port_slope=30e-15, loss=0.3e-3):
    """Varactors whose capacitance falls linearly with well voltage less gate voltage.

    The tuning node's own group has slope, and a group on a port that sits
    at gain times the tuning node less 0.6 V has port_slope, both in F/V.
    The loss table is flat.
    """
    table = [[base - slope * (tune - cm) - port_slope * (gain * tune - 0.6 - cm + 0.35) for cm in CM_V]
             for tune in TUNE_V]
    return {
        "tank_band": 3, "tune_point_v": 0.95, "cm_point_v": 0.95, "coil_l_h": INDUCTANCE, "coil_r_ohm": 0.0,
        "running_f_hz": model.resonance_hz(INDUCTANCE, base + 0.1e-12), "cm_slope_hz_per_v": -50e6,
        "vbn_slope_hz_per_v": -20e6, "cv_frequency_hz": 2.44e9, "cv_tune_v": TUNE_V, "cv_cm_v": CM_V,
        "cv_c_f": table, "cv_g_s": [[loss] * len(CM_V) for _ in TUNE_V],
        "band_c_f": [base + 0.1e-12 * (band - 3) for band in range(8)],
        "band_g_s": [0.5e-3] * 8,
        "bias_ports": ["VTUNED"], "port_levels_v": [[gain * tune - 0.6 for tune in TUNE_V]],
        "port_slopes_f_per_v": [[[-port_slope] * len(CM_V) for _ in TUNE_V]],
        "fm_code": 5, "fm_nodes": NODES,
        "fm_cross_v2": {"tune": [[1e-16, 0.8e-16, 0, 0], [0.8e-16, 0.64e-16, 0, 0], [0, 0, 0, 0], [0, 0, 0, 0]],
                        "vtuned": [[0, 0, 0, 0], [0, 4e-16, 0, 0], [0, 0, 0, 0], [0, 0, 0, 0]],
                        "vbn": [[0, 0, 0, 0], [0, 0, 0, 0], [0, 0, 0, 0], [0, 0, 0, 25e-16]],
                        "cm": [[0, 0, 0, 0], [0, 0, 0, 0], [0, 0, 9e-16, 0], [0, 0, 0, 0]]},
        "tone_gains": {"vtune": [[1.0, 0.0], [0.8, 0.0], [0.0, 0.0], [0.0, 0.0]],
                       "vcm_ref": [[0.0, 0.0], [0.0, 0.0], [1.0, 0.0], [0.0, 0.0]],
                       "vbn": [[0.0, 0.0], [0.0, 0.0], [0.0, 0.0], [1.0, 0.0]]},
    }


def tuned_parameters(**changes):
    p = parameters()
    p["tuning"] = linear_tuning(**changes)
    return p


def test_swing_average_of_known_curves():
    grid = np.linspace(-1, 1, 41)
    # a straight line averages to its centre value, a parabola v^2 to a^2/4
    assert model.swing_average(2 + 3 * grid, grid, 0.2, 0.5) == pytest.approx(2.6, rel=1e-9)
    assert model.swing_average(grid ** 2, grid, 0.0, 0.6) == pytest.approx(0.09, rel=1e-6)
    assert model.swing_average(grid ** 2, grid, 0.3, 0.0) == pytest.approx(0.09, rel=1e-9)
    with pytest.raises(model.ModelError):
        model.swing_average(grid, grid, 0.8, 0.3)

    # each row at its own swing
    rows = np.array([grid ** 2, grid ** 2 + 1])
    assert model.swing_rows(rows, grid, 0.0, [0.6, 0.4]) == pytest.approx([0.09, 1.04], rel=1e-6)
    with pytest.raises(model.ModelError):
        model.swing_rows(rows, grid, 0.0, [0.6, 2.4])


def test_resonance_of_a_coil_with_and_without_loss():
    capacitance = 1.4e-12
    f = model.f_of_capacitance(capacitance, INDUCTANCE, 0.0)
    assert f == pytest.approx(model.resonance_hz(INDUCTANCE, capacitance), rel=1e-12)
    assert model.capacitance_of_f(f, INDUCTANCE, 0.0) == pytest.approx(capacitance, rel=1e-12)
    lossy = model.f_of_capacitance(capacitance, INDUCTANCE, 5.75)
    assert lossy < f
    assert model.capacitance_of_f(lossy, INDUCTANCE, 5.75) == pytest.approx(capacitance, rel=1e-12)
    # df/dC = -f / 2C without loss
    assert model.frequency_slope(capacitance, INDUCTANCE, 0.0) == pytest.approx(-f / (2 * capacitance), rel=1e-9)
    # 1 / Rs (1 + Q^2), Q = 8.0 at 2.44 GHz
    q = 2 * np.pi * 2.44e9 * INDUCTANCE / 5.75
    assert model.coil_conductance(2.44e9, INDUCTANCE, 5.75) == pytest.approx(1 / (5.75 * (1 + q ** 2)), rel=1e-9)


def test_kvco_of_linear_varactors():
    p = tuned_parameters()
    running = p["tuning"]["running_f_hz"]
    total = model.capacitance_of_f(running, INDUCTANCE, 0.0)
    volts, frequency, kvco = model.tuning_curve(p, p["held_amplitude_v"], 3)

    # the held run's frequency comes back at the tuning point, and a line of
    # 40 fF/V plus 0.8 times 30 fF/V gives df/dV = f/2C times 64 fF/V there
    assert np.interp(0.95, volts, frequency) == pytest.approx(running, rel=1e-9)
    assert np.interp(0.95, volts, kvco) == pytest.approx(running / (2 * total) * 64e-15, rel=1e-6)
    assert np.all(kvco > 0) and np.all(np.diff(frequency) > 0)

    # a lower band code adds 0.1 pF a step, so its KVCO is lower
    assert np.max(model.tuning_curve(p, p["held_amplitude_v"], 5)[2]) < np.min(kvco)


def test_node_sensitivities_of_linear_varactors():
    p = tuned_parameters()
    total = model.capacitance_of_f(p["tuning"]["running_f_hz"], INDUCTANCE, 0.0)
    slope = -p["tuning"]["running_f_hz"] / (2 * total)
    point = [0.95]
    found = model.node_sensitivities(p, point, 0.6, model.running_capacitance(p, point, 3, 0.6))
    assert found["tune"][0] == pytest.approx(slope * -40e-15, rel=1e-6)
    assert found["vtuned"][0] == pytest.approx(slope * -30e-15, rel=1e-6)

    # the common mode moves both gates: 70 fF/V with the sign turned, scaled
    # to the held run's -50 MHz/V at the tuning point
    assert model.common_mode_ratio(p) == pytest.approx(50e6 / (-slope * 70e-15), rel=1e-6)
    assert found["cm"][0] == pytest.approx(-50e6, rel=1e-6)

    # VBN keeps the held run's slope at the held point, and scales as df/dC
    # elsewhere, since the pairs' dC/dVBN is taken alike everywhere
    held = model.running_capacitance(p, point, 3, p["held_amplitude_v"])
    assert model.node_sensitivities(p, point, p["held_amplitude_v"], held)["vbn"][0] == pytest.approx(-20e6, rel=1e-9)
    lower = model.running_capacitance(p, point, 5, 0.6)
    ratio = model.frequency_slope(lower, INDUCTANCE, 0.0) / model.frequency_slope(held, INDUCTANCE, 0.0)
    assert model.node_sensitivities(p, point, 0.6, lower)["vbn"][0] == pytest.approx(-20e6 * ratio[0], rel=1e-9)

    # a held slope of the wrong sign fails
    p["tuning"]["cm_slope_hz_per_v"] = 50e6
    with pytest.raises(model.ModelError):
        model.common_mode_ratio(p)


def test_fm_term_of_one_node_and_of_two_correlated_nodes():
    # K v = 1e8 Hz/V x 1e-8 V/rtHz = 1 Hz/rtHz at 1 MHz: 1 / (2 x 1e12), -123.01 dBc/Hz
    assert 10 * math.log10(model.fm_noise(1.0)) == pytest.approx(-123.01, abs=0.01)
    t = {"fm_nodes": ["tune", "cm"], "fm_cross_v2": {"alone": [[1e-16, 0.0], [0.0, 0.0]]}}
    alone = model.fm_terms(t, {"tune": 1e8, "cm": 5e7})["alone"]
    assert 10 * math.log10(alone) == pytest.approx(-123.01, abs=0.01)

    # one source on both nodes in phase: (3 - 1)^2 Hz^2/Hz, so -116.99
    # dBc/Hz; the deviations add with their signs, not in power
    t["fm_cross_v2"] = {"shared": [[1e-16, 1e-16], [1e-16, 1e-16]]}
    shared = model.fm_terms(t, {"tune": 3e8, "cm": -1e8})["shared"]
    assert 10 * math.log10(shared) == pytest.approx(-116.99, abs=0.01)
    flipped = model.fm_terms(t, {"tune": 3e8, "cm": 1e8})["shared"]
    assert 10 * math.log10(flipped) == pytest.approx(-110.97, abs=0.01)

    assert model.tone_sideband_dbc(1e6) == pytest.approx(-6.02, abs=0.01)
    gains = {"fm_nodes": ["tune", "cm"], "tone_gains": {"vtune": [[1.0, 0.0], [0.5, 0.5]]}}
    assert model.tone_deviation(gains, {"tune": 1e8, "cm": -5e7}, "vtune") == pytest.approx(math.hypot(7.5e7, 2.5e7))


def test_worst_point_is_picked_in_either_order():
    low = {"pn_1mhz_dbc": -112.5, "tune_v": 0.5, "band": 2}
    high = {"pn_1mhz_dbc": -109.5, "tune_v": 1.45, "band": 0}
    assert model.worst([low, high]) is high
    assert model.worst([high, low]) is high
    with pytest.raises(model.ModelError):
        model.worst([])


def test_sweep_over_the_lock_range():
    p = tuned_parameters()
    rows = model.phase_noise_sweep(p)
    assert rows and all(model.LOCK_RANGE_HZ[0] <= row["f_hz"] <= model.LOCK_RANGE_HZ[1] for row in rows)
    assert {row["band"] for row in rows} >= {3}
    for row in rows:
        terms = [row["pn_leeson_dbc"], row["pn_fm_tune_dbc"], row["pn_fm_vtuned_dbc"], row["pn_fm_cm_dbc"],
                 row["pn_fm_vbn_dbc"]]
        assert row["pn_1mhz_dbc"] == pytest.approx(10 * math.log10(sum(10 ** (term / 10) for term in terms)))
        # VBN's density is the vbn group's alone, so its own term is that group's:
        # (K_VBN 50 nV/rtHz)^2 / (2 fm^2)
        assert row["pn_vbn_alone_dbc"] == pytest.approx(row["pn_fm_vbn_dbc"], abs=1e-9)
        assert 10 ** (row["pn_vbn_alone_dbc"] / 10) == pytest.approx(
            (row["k_vbn_hz_per_v"] * 50e-9) ** 2 / 2e12, rel=1e-9)

    # at the tuning point of the tank band the frozen code keeps the calibrated amplitude
    calibrated = model.calibration(p)
    at_point = [row for row in rows if row["band"] == 3 and abs(row["tune_v"] - 0.95) < 1e-9][0]
    assert at_point["code"] == calibrated[2]
    assert at_point["amp_v"] == pytest.approx(calibrated[3], rel=1e-9)
    assert at_point["r_tank_ohm"] == pytest.approx(p["r_tank_ohm"], rel=1e-9)

    # the coil's loss falls as the frequency rises, so the amplitude rises with VTUNE
    p["tuning"]["coil_r_ohm"] = 5.75
    band = [row for row in model.phase_noise_sweep(p) if row["band"] == 3]
    assert np.all(np.diff([row["amp_v"] for row in band]) > 0)

    result = model.evaluate(p)
    assert result["pn_1mhz_dbc"] == max(row["pn_1mhz_dbc"] for row in model.phase_noise_sweep(p))
    assert result["worst_f_hz"] > 0 and result["kvco_max_hz_per_v"] >= result["kvco_band_max_hz_per_v"] > 0


def test_sweep_with_no_carrier_in_the_lock_range_fails():
    p = tuned_parameters()
    p["tuning"]["running_f_hz"] = 3.5e9
    with pytest.raises(model.ModelError):
        model.evaluate(p)


@pytest.mark.parametrize("damage", ["missing_key", "short_row", "text_port", "band_count", "loss_rows",
                                    "levels", "nodes", "no_vbn", "no_vbn_slope", "asymmetric", "negative_density",
                                    "tone_shape"])
def test_garbled_tuning_table_fails(tmp_path, damage):
    data = parameters()
    tuning = linear_tuning()
    if damage == "missing_key":
        del tuning["cv_g_s"]
    elif damage == "short_row":
        tuning["cv_c_f"][3] = tuning["cv_c_f"][3][:-1]
    elif damage == "text_port":
        tuning["bias_ports"] = [7]
    elif damage == "band_count":
        tuning["band_g_s"] = tuning["band_g_s"][:7]
    elif damage == "loss_rows":
        tuning["cv_g_s"] = tuning["cv_g_s"][:-1]
    elif damage == "levels":
        tuning["port_levels_v"][0] = tuning["port_levels_v"][0][:-1]
    elif damage == "nodes":
        tuning["fm_nodes"] = ["tune", "cm", "vtuned", "vbn"]
    elif damage == "no_vbn":
        tuning["fm_nodes"] = NODES[:-1]
        tuning["fm_cross_v2"] = {group: [row[:-1] for row in cross[:-1]] for group, cross in tuning["fm_cross_v2"].items()}
        tuning["tone_gains"] = {source: gains[:-1] for source, gains in tuning["tone_gains"].items()}
    elif damage == "no_vbn_slope":
        del tuning["vbn_slope_hz_per_v"]
    elif damage == "asymmetric":
        tuning["fm_cross_v2"]["tune"][0][1] = 0.0
    elif damage == "negative_density":
        tuning["fm_cross_v2"]["cm"][2][2] = -1e-16
    else:
        tuning["tone_gains"]["vtune"] = [[1.0], [0.8], [0.0], [0.0]]
    data["tuning"] = tuning
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(data))
    with pytest.raises(model.ModelError):
        model.load_parameters(path)


def test_tuning_table_round_trip(tmp_path):
    data = tuned_parameters()
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(data))
    assert model.evaluate(model.load_parameters(path))["pn_1mhz_dbc"] < -100
    assert any(line.startswith("worst") for line in model.sweep_lines(data))


# -----------------------------------------------------------------------------
# Tank tables and noise printouts written by ngspice
# -----------------------------------------------------------------------------

def test_tuning_table_from_known_admittances(tmp_path):
    omega = 2 * np.pi * CV_FREQUENCY
    coil = complex(5.75, omega * INDUCTANCE)

    def impedance(capacitance, conductance=0.5e-3):
        return 1 / (conductance + 1j * omega * capacitance + 1 / coil)

    def capacitance(tune, cm):
        return 1.3e-12 - 40e-15 * (tune - cm)

    rows = []
    for tune in CV_TUNE[::-1]:
        for cm in CV_CM:
            z = impedance(capacitance(tune, cm), 0.5e-3 + 0.1e-3 * tune)
            rows.append([CV_FREQUENCY, tune, cm, z.real, z.imag, coil.real, coil.imag])
    np.savetxt(tmp_path / "cv.txt", rows)
    probes, figures = [], {}
    for row, tune in enumerate(CV_TUNE):
        figures[f"level_0_{row}"] = 0.8 * tune - 0.6
        figures[f"moved_0_{row}"] = 0.005
        for cm in CV_CM:
            z = impedance(capacitance(tune, cm) - 30e-15 * 0.005, 0.5e-3 + 0.1e-3 * tune)
            probes.append([CV_FREQUENCY, 0, row, cm, z.real, z.imag])
    np.savetxt(tmp_path / "probe.txt", probes[::-1])
    bands = [[CV_FREQUENCY, band, impedance(1.3e-12 + 0.1e-12 * (band - 3), 0.4e-3 + 0.05e-3 * band).real,
              impedance(1.3e-12 + 0.1e-12 * (band - 3), 0.4e-3 + 0.05e-3 * band).imag] for band in range(8)]
    np.savetxt(tmp_path / "band.txt", bands)

    table = tuning_table(tmp_path, ["VTUNED"], figures)
    assert table["coil_l_h"] == pytest.approx(INDUCTANCE, rel=1e-9)
    assert table["coil_r_ohm"] == pytest.approx(5.75, rel=1e-9)
    assert table["tank_band"] == 3
    assert table["cv_frequency_hz"] == pytest.approx(CV_FREQUENCY)
    assert table["cv_c_f"][2][7] == pytest.approx(capacitance(CV_TUNE[2], CV_CM[7]), rel=1e-9)
    assert table["cv_g_s"][2][7] == pytest.approx(0.5e-3 + 0.1e-3 * CV_TUNE[2], rel=1e-9)
    assert np.array(table["port_slopes_f_per_v"][0]) == pytest.approx(np.full((CV_TUNE.size, CV_CM.size), -30e-15),
                                                                      rel=1e-5)
    assert table["port_levels_v"][0][4] == pytest.approx(0.8 * CV_TUNE[4] - 0.6)
    assert table["band_c_f"][5] == pytest.approx(1.5e-12, rel=1e-9)
    assert table["band_g_s"][5] == pytest.approx(0.65e-3, rel=1e-9)

    # a probe that barely moved its port, a missing level, a probe file of
    # the wrong width, or a table cut short, fails
    for name, value in (("moved_0_3", 0.0001), ("level_0_3", None)):
        damaged = dict(figures)
        if value is None:
            del damaged[name]
        else:
            damaged[name] = value
        with pytest.raises(MeasureError):
            tuning_table(tmp_path, ["VTUNED"], damaged)
    np.savetxt(tmp_path / "probe.txt", np.array(probes)[:, :5])
    with pytest.raises(MeasureError):
        tuning_table(tmp_path, ["VTUNED"], figures)
    np.savetxt(tmp_path / "cv.txt", rows[:-1])
    with pytest.raises(MeasureError):
        tuning_table(tmp_path, [], figures)


def test_cross_densities_of_two_nodes(tmp_path):
    # rtune puts 2 and 1 (x 1e-8 V/rtHz) in phase on nodes 0 and 1, rcms 4 on node 1 alone
    printouts = {(0, 0): {"rtune": 2e-8}, (1, 1): {"rtune": 1e-8, "rcms": 4e-8},
                 (0, 1): {"rtune": 3e-8, "rcms": 4e-8}}
    for (first, second), shares in printouts.items():
        total = math.sqrt(sum(value ** 2 for value in shares.values()))
        lines = ["frequency = 1.000000e+06", f"onoise_spectrum = {total:.9e}",
                 *(f"onoise_{name} = {value:.9e}" for name, value in shares.items())]
        (tmp_path / f"fm_{first}_{second}.txt").write_text("\n".join(lines) + "\n")
    cross = cross_densities(tmp_path, 2, {"tune": {"rtune"}}, "cm")
    assert np.array(cross["tune"]) == pytest.approx(np.array([[4e-16, 2e-16], [2e-16, 1e-16]]), rel=1e-6)
    assert np.array(cross["cm"]) == pytest.approx(np.array([[0, 0], [0, 16e-16]]), abs=1e-22)

    (tmp_path / "fm_0_1.txt").unlink()
    with pytest.raises(MeasureError):
        cross_densities(tmp_path, 2, {"tune": {"rtune"}}, "cm")


def test_varactor_ports_of_a_core_with_a_coupled_group():
    ports = ["OUTP", "OUTN", "VTUNE", "VTUNED", "VGL", "VSS"]
    lines = ["XV1 OUTP VTUNE VSS sky130_fd_pr__cap_var_lvt W=5 L=0.18",
             "XV2 OUTN VTUNED VSS sky130_fd_pr__cap_var_lvt W=5 L=0.18",
             "XV3 GLP VTUNE VSS sky130_fd_pr__cap_var_lvt W=5 L=0.18",
             "XC1 OUTP GLP sky130_fd_pr__cap_mim_m3_1 W=26 L=26",
             "XR1 GLP VGL VSS sky130_fd_pr__res_high_po W=0.35 L=1100"]
    assert varactor_ports((ports, lines)) == {"VGL": ["GLP"], "VTUNE": ["VTUNE"], "VTUNED": ["VTUNED"]}
    with pytest.raises(MeasureError):
        varactor_ports((ports, lines[:4]))
    assert channel("XM1 D G S B sky130_fd_pr__nfet_01v8_lvt W=4 L=0.18".split()) == ("D", "S")
    assert channel("XC1 OUTP GLP sky130_fd_pr__cap_mim_m3_1 W=26 L=26".split()) is None


def test_source_groups_follow_inner_nets_only():
    found = [("xrtune", {"VTUNES", "VTUNE"}), ("xtune.xmtn", {"TUNE", "VTUNE"}),
             ("xtune.xmhn", {"TUNE", "VCM_REF"}), ("rcms", {"VCMS", "VCM_REF"}),
             ("xtune.xmfl", {"XTUNE.FD", "TUNED"}), ("xtune.xmfd", {"XTUNE.FD", "VDD"}),
             ("xtune.xmfs", {"XTUNE.SF", "0"}), ("xtune.xmfe", {"TUNED", "XTUNE.SF"}),
             ("xcm.xmi1", {"XCM.OD", "XCM.OTAT"})]
    groups = source_groups(found, {"tune": {"TUNE", "VTUNE"}, "vtuned": {"TUNED"}})
    assert groups["tune"] == {"xrtune", "xtune.xmtn", "xtune.xmhn"}
    assert groups["vtuned"] == {"xtune.xmfl", "xtune.xmfd", "xtune.xmfs", "xtune.xmfe"}
    with pytest.raises(MeasureError):
        source_groups(found, {"vgl": {"VGL"}})


def test_source_densities_of_a_noise_printout(tmp_path):
    groups = {"tune": {"xrtune", "xtune.xmtn"}, "vtuned": {"xtune.xmfl", "xtune.xmfs"}}
    densities = source_densities(CASES / "fm_sources.txt", groups, "cm")
    assert densities["tune"] == pytest.approx(25e-14, rel=1e-6)
    assert densities["vtuned"] == pytest.approx(100e-14, rel=1e-6)
    assert densities["cm"] == pytest.approx(169e-14, rel=1e-6)

    # a printout whose parts do not add up to its total fails, as does none
    text = (CASES / "fm_sources.txt").read_text().replace("onoise_rcms = 5.000000e-07", "onoise_rcms = 9.0e-07")
    (tmp_path / "fm_sources.txt").write_text(text)
    with pytest.raises(MeasureError):
        source_densities(tmp_path / "fm_sources.txt", groups, "cm")
    with pytest.raises(MeasureError):
        source_densities(tmp_path / "absent.txt", groups, "cm")


def test_operating_point_guesses_skip_branches_and_device_nodes(tmp_path):
    path = tmp_path / "guess.txt"
    path.write_text("outp = 9.50000000e-01\nxcm.cms = 9.49e-01\nvdd#branch = -2.1e-03\n"
                    "m.xbuf.xm1.msky130_fd_pr__nfet_01v8#body = 0.0\nxcore.x6.p2 = 9.5e-01\n")
    guesses = read_guesses(path)
    assert guesses == {"outp": 0.95, "xcm.cms": 0.949, "xcore.x6.p2": 0.95}
    lines = guessed(guesses, per_line=2)
    assert lines == [".nodeset v(outp)=0.95 v(xcm.cms)=0.949", ".nodeset v(xcore.x6.p2)=0.95"]
    path.write_text("vdd#branch = -2.1e-03\n")
    with pytest.raises(MeasureError):
        read_guesses(path)


def test_fm_guesses_fall_back_on_the_nearest_clean_code(tmp_path, monkeypatch):
    tried = []

    def fake_ngspice(folder, name, deck):
        code = int(deck.split()[2])
        tried.append(code)
        if code in (4, 3):
            raise MeasureError("fm_guess: Error: -855.188 out of range for cosh")
        (folder / "fm_guess.txt").write_text(f"outp = 9.5e-01\ntail = {0.4 + 0.01 * code}\n")
        return {}

    monkeypatch.setattr(modelbench, "ngspice", fake_ngspice)

    def deck_of(code):
        return f"* fm {code}\n.control\nop\n.endc\n"

    assert fm_guesses(tmp_path, deck_of, 4, 1.62) == {"outp": 0.95, "tail": pytest.approx(0.45)}
    assert tried == [4, 3, 5]
    tried.clear()
    monkeypatch.setattr(modelbench, "ngspice", lambda folder, name, deck: (_ for _ in ()).throw(MeasureError("no")))
    with pytest.raises(MeasureError):
        fm_guesses(tmp_path, deck_of, 4, 1.62)


def test_peak_deficit_of_a_sine_is_zero_and_of_a_class_c_wave_is_known():
    f0 = 2.4e9
    time = np.arange(0, 20 / f0, 1 / (f0 * 400))
    sine = 0.3 * np.sin(2 * np.pi * f0 * time)
    # a common-mode second harmonic at its trough on each output's peak
    common = 0.95 + 0.01 * np.cos(4 * np.pi * f0 * time)
    edges = np.arange(1, 19) / f0
    assert modelbench.peak_deficit(time, 0.95 + sine, 0.95 - sine, edges, 0.6) == pytest.approx(0, abs=1e-4)
    deficit = modelbench.peak_deficit(time, common + sine, common - sine, edges, 0.6)
    assert deficit == pytest.approx(0.02, abs=1e-3)


def test_peak_deficit_needs_a_cycle():
    time = np.linspace(0, 1e-9, 100)
    with pytest.raises(MeasureError):
        modelbench.peak_deficit(time, time, time, np.array([0.5e-9]), 0.6)


def test_vbn_split_moves_the_core_port_alone():
    cells, _ = modelbench.cell_library(Path(__file__).resolve().parent.parent / "circuits/ikatank.sp")
    blocks = modelbench.analog_blocks(cells, modelbench.VBN_SPLIT, ground="VSS")
    core = modelbench.block_of(blocks, "osc_core")
    dac = modelbench.block_of(blocks, "tail_dac")
    assert modelbench.net_of(core, "VBN") == modelbench.VBN_PORT
    assert modelbench.net_of(dac, "VBN") == "VBN"
    assert modelbench.net_of(core, "VSS") == "VSS"
    # at the top level VSS is the bench's ground
    top = modelbench.analog_blocks(cells, modelbench.VBN_SPLIT)
    assert modelbench.net_of(modelbench.block_of(top, "osc_core"), "VSS") == "0"


def test_step_slopes_split_the_two_nodes():
    # the carrier follows -40 MHz/V of common mode and -10 MHz/V of VBN; the
    # common mode's step carries VBN by 0.6 and VBN's step moves the common
    # mode by a tenth
    time = np.arange(0, modelbench.VBN_WINDOW[1] + 1e-12, 2e-12)
    cm_step, vbn_step = modelbench.HELD_WINDOW[1], modelbench.STEPPED_WINDOW[1]
    cm = 0.95 + 0.02 * (time > cm_step) + 0.002 * (time > vbn_step)
    vbn = 1.18 + 0.012 * (time > cm_step) + 0.02 * (time > vbn_step)
    frequency = 2.45e9 - 40e6 * (cm - 0.95) - 10e6 * (vbn - 1.18)
    phase = 2 * np.pi * np.concatenate(([0.0], np.cumsum((frequency[1:] + frequency[:-1]) / 2 * np.diff(time))))
    amplitude = 0.6 - 0.1 * (vbn - 1.18)
    found = modelbench.step_slopes(time, amplitude * np.sin(phase), {"cm": cm, "vbn": vbn})
    assert found["cm_slope"] == pytest.approx(-40e6, rel=0.01)
    assert found["vbn_slope"] == pytest.approx(-10e6, rel=0.01)
    assert found["vbn_amp_slope"] == pytest.approx(-0.1, rel=0.05)

    # a step that does not move its own node fails
    with pytest.raises(MeasureError):
        modelbench.step_slopes(time, amplitude * np.sin(phase), {"cm": cm * 0 + 0.95, "vbn": vbn})
