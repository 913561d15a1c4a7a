# =============================================================================
# test_measure.py    Tests of the waveform measurements
# =============================================================================

import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

from ikatank.measure import (MeasureError, crossings, cycle_peaks, emit,
                             envelope_deviation_pct, frequency_hz, half_swing_v,
                             peak_amplitude_v, read_raw, t90_s, window_mean, worst)

CASES = Path(__file__).parent / "cases"
F0 = 2.44e9
AMPLITUDE = 0.6
PHASE = 0.4


def uneven_time(stop, seed=7):
    # Steps of 1 ps to 12 ps in random order, about as uneven as ngspice's.
    steps = np.random.default_rng(seed).uniform(1e-12, 12e-12, int(2 * stop / 6e-12))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < stop - 1e-12], stop)


def sine(time, envelope=AMPLITUDE):
    return envelope * np.sin(2 * np.pi * F0 * time + PHASE)


# -----------------------------------------------------------------------------
# Frequency, crossings and amplitude
# -----------------------------------------------------------------------------

def test_frequency_and_amplitude_of_a_sine():
    t = uneven_time(20e-9)
    v = sine(t)
    assert frequency_hz(t, v, 2e-9, 18e-9) == pytest.approx(F0, rel=1e-3)
    assert peak_amplitude_v(t, v, 2e-9, 18e-9) == pytest.approx(AMPLITUDE, rel=1e-3)


def test_half_swing_of_a_sine_and_of_a_stopped_oscillator():
    t = uneven_time(20e-9)
    assert half_swing_v(t, sine(t), 2e-9, 18e-9) == pytest.approx(AMPLITUDE, rel=1e-3)
    assert half_swing_v(t, sine(t) * 0 + 0.3, 2e-9, 18e-9) == pytest.approx(0.0, abs=1e-12)
    with pytest.raises(MeasureError):
        half_swing_v(t, sine(t), 18e-9, 2e-9)


def test_frequency_over_a_window_of_partial_cycles():
    t = uneven_time(20e-9)
    v = sine(t) + 0.05
    assert frequency_hz(t, v, 1.3e-9, 11.7e-9) == pytest.approx(F0, rel=1e-3)


def test_rising_and_falling_crossings():
    t = uneven_time(5e-9)
    v = sine(t)
    period = 1 / F0
    rising = (np.arange(1, 20) * 2 * np.pi - PHASE) / (2 * np.pi * F0)
    rising = rising[rising < t[-1]]
    assert crossings(t, v) == pytest.approx(rising, abs=1e-13)
    falling = crossings(t, v, rising=False)
    assert falling == pytest.approx(rising[: falling.size] - period / 2, abs=1e-13)
    assert crossings(t, -v) == pytest.approx(falling, abs=1e-13)


def test_crossings_of_a_level():
    t = uneven_time(5e-9)
    v = sine(t)
    first = (np.pi / 6 - PHASE) / (2 * np.pi * F0)
    assert crossings(t, v, level=AMPLITUDE / 2)[0] == pytest.approx(first, abs=1e-13)


def test_cycle_peaks_give_one_value_a_cycle():
    t = uneven_time(10e-9)
    times, peaks = cycle_peaks(t, sine(t), 1e-9, 9e-9)
    edges = crossings(t, sine(t))
    inside = edges[(edges >= 1e-9) & (edges <= 9e-9)]
    assert peaks.size == inside.size - 1
    assert times == pytest.approx((inside[:-1] + inside[1:]) / 2)
    assert peaks == pytest.approx(np.full(peaks.size, AMPLITUDE), rel=1e-3)


def test_too_few_cycles_fail():
    t = uneven_time(10e-9)
    with pytest.raises(MeasureError):
        frequency_hz(t, sine(t), 1e-9, 1e-9 + 2 / F0)
    with pytest.raises(MeasureError):
        peak_amplitude_v(t, np.zeros_like(t), 1e-9, 9e-9)


def test_window_outside_the_data_fails():
    t = uneven_time(10e-9)
    with pytest.raises(MeasureError):
        frequency_hz(t, sine(t), 5e-9, 12e-9)
    with pytest.raises(MeasureError):
        frequency_hz(t, sine(t), 6e-9, 4e-9)


# -----------------------------------------------------------------------------
# Envelope
# -----------------------------------------------------------------------------

def test_t90_of_an_exponential_start():
    t0, tau = 5e-9, 10e-9
    t = uneven_time(200e-9)
    envelope = AMPLITUDE * (1 - np.exp(-np.clip(t - t0, 0, None) / tau))
    v = np.where(t > t0, np.sin(2 * np.pi * F0 * (t - t0)), 0.0) * envelope
    assert t90_s(t, v, t0, 150e-9, 200e-9) == pytest.approx(tau * math.log(10), rel=1e-3)


def test_t90_waits_for_the_envelope_to_stay_up():
    t = uneven_time(120e-9)
    corners = [0, 10e-9, 20e-9, 30e-9, 40e-9, 120e-9]
    levels = [0.0, 0.57, 0.57, 0.45, 0.6, 0.6]
    v = sine(t, np.interp(t, corners, levels))
    # 90% of 0.6 V is 0.54 V, met again a tenth of the way from 30 ns to 40 ns
    assert t90_s(t, v, 0.0, 80e-9, 120e-9) == pytest.approx(36e-9, abs=0.05e-9)


def test_t90_of_a_decaying_envelope_fails():
    t = uneven_time(60e-9)
    v = sine(t, np.interp(t, [0, 40e-9, 60e-9], [0.6, 0.6, 0.1]))
    with pytest.raises(MeasureError):
        t90_s(t, v, 0.0, 20e-9, 60e-9)


@pytest.mark.parametrize("after", [0.63, 0.57])
def test_envelope_deviation_of_a_step(after):
    t = uneven_time(40e-9)
    v = sine(t, np.where(t < 20e-9, AMPLITUDE, after))
    assert envelope_deviation_pct(t, v, 5e-9, 38e-9, AMPLITUDE) == pytest.approx(5.0, abs=0.02)


def test_envelope_deviation_needs_a_positive_final():
    t = uneven_time(10e-9)
    with pytest.raises(MeasureError):
        envelope_deviation_pct(t, sine(t), 1e-9, 9e-9, 0.0)


def test_window_mean_of_a_ramp_on_uneven_steps():
    t = np.sort(np.concatenate(([0.0, 1.0], np.random.default_rng(3).uniform(0, 1, 400))))
    assert window_mean(t, 2.0 * t + 1.0, 0.25, 0.75) == pytest.approx(2.0, rel=1e-9)


def test_window_mean_of_a_square_wave_weights_time():
    t = np.array([0.0, 0.3, 0.3 + 1e-12, 1.0])
    v = np.array([1.0, 1.0, 0.0, 0.0])
    assert window_mean(t, v, 0.0, 1.0) == pytest.approx(0.3, rel=1e-6)


# -----------------------------------------------------------------------------
# Worst case and printing
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("values, sense, expected", [
    ([0.52, 0.71, 0.64], "max", (0.71, 1)),
    ([0.71, 0.52, 0.64], "max", (0.71, 0)),
    ([0.52, 0.71, 0.64], "min", (0.52, 0)),
    ([0.71, 0.52, 0.64], "min", (0.52, 1)),
])
def test_worst_in_both_orders(values, sense, expected):
    assert worst(values, sense) == expected


@pytest.mark.parametrize("values, sense", [
    ([], "max"), ([0.5, float("nan")], "min"), ([0.5, 0.6], "mean"),
])
def test_worst_refuses_bad_input(values, sense):
    with pytest.raises(MeasureError):
        worst(values, sense)


def test_emit_prints_six_digits(capsys):
    emit("f_ghz", 2.4412345678)
    emit("amp_diff_v", np.float64(1 / 3))
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].startswith("f_ghz = ")
    assert float(lines[0].split("=")[1]) == pytest.approx(2.4412345678, rel=1e-6)
    assert float(lines[1].split("=")[1]) == pytest.approx(1 / 3, rel=1e-6)


@pytest.mark.parametrize("name, value", [
    ("amp_diff_v", float("nan")), ("amp_diff_v", float("inf")),
    ("amp_diff_v", None), ("amp diff", 0.6),
])
def test_emit_refuses(name, value, capsys):
    with pytest.raises(MeasureError):
        emit(name, value)
    assert capsys.readouterr().out == ""


# -----------------------------------------------------------------------------
# Raw files
# -----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ngspice")
    run = subprocess.run(["ngspice", "-b", str(CASES / "sine_rc.sp")], cwd=folder,
                         capture_output=True, text=True, check=True)
    printed = [line for line in run.stdout.splitlines() if line.startswith("out_max = ")]
    assert printed, run.stdout
    return folder, float(printed[0].split("=")[1])


@pytest.mark.parametrize("kind", ["binary", "ascii"])
def test_ngspice_raw_file_reads_back(simulated, kind):
    folder, out_max = simulated
    t, vectors = read_raw(folder / f"sine_rc_{kind}.raw", ["v(in)", "V(OUT)"])
    assert t[0] == 0.0 and t[-1] == pytest.approx(6e-9, rel=1e-12)
    assert frequency_hz(t, vectors["v(in)"], 3e-9, 6e-9) == pytest.approx(F0, rel=1e-3)
    assert peak_amplitude_v(t, vectors["v(in)"], 3e-9, 6e-9) == pytest.approx(0.3, rel=1e-3)
    out = vectors["V(OUT)"]
    assert peak_amplitude_v(t, out, 3e-9, 6e-9) == pytest.approx(0.3 / math.sqrt(2), rel=2e-3)
    assert np.max(out[t >= 3e-9]) == pytest.approx(out_max, rel=1e-6)


def test_binary_and_ascii_agree(simulated):
    folder, _ = simulated
    t_binary, binary = read_raw(folder / "sine_rc_binary.raw", ["v(out)"])
    t_ascii, ascii_ = read_raw(folder / "sine_rc_ascii.raw", ["v(out)"])
    assert t_ascii == pytest.approx(t_binary, rel=1e-12)
    assert ascii_["v(out)"] == pytest.approx(binary["v(out)"], rel=1e-12, abs=1e-15)


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such raw file"):
        read_raw(tmp_path / "absent.raw", ["v(out)"])


def test_missing_vector_fails(simulated):
    folder, _ = simulated
    with pytest.raises(MeasureError, match="no vector"):
        read_raw(folder / "sine_rc_binary.raw", ["v(outp)"])


def damaged(tmp_path, source, change):
    data = change(source.read_bytes())
    path = tmp_path / f"damaged_{source.name}"
    path.write_bytes(data)
    return path


DAMAGES = {
    "text": lambda data: b"Simulation interrupted\n" * 20,
    "empty": lambda data: b"",
    "points": lambda data: data.replace(b"No. Points: ", b"No. Points: x", 1),
    "flags": lambda data: data.replace(b"Flags: real", b"Flags: complex", 1),
    "marker": lambda data: data.replace(b"Binary:\n", b"Data:\n").replace(b"Values:\n", b"Data:\n"),
    "half": lambda data: data[: len(data) // 2],
    "last_value": lambda data: data[:-5],
    "exponent": lambda data: data[:-3],
    "header": lambda data: data[: data.index(b"Variables:") + 4],
}


@pytest.mark.parametrize("kind", ["binary", "ascii"])
@pytest.mark.parametrize("damage", sorted(DAMAGES))
def test_damaged_raw_file_fails(simulated, tmp_path, kind, damage):
    folder, _ = simulated
    path = damaged(tmp_path, folder / f"sine_rc_{kind}.raw", DAMAGES[damage])
    with pytest.raises(MeasureError):
        read_raw(path, ["v(in)", "v(out)"])
