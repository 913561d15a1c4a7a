# =============================================================================
# test_tones.py    Known answers of the FM demodulation
# =============================================================================

import math
from pathlib import Path

import numpy as np
import pytest

from ikatank.measure import MeasureError
from ikatank.modelbench import definitions, spice_lines
from ikatank.tones import comparison, model_sidebands, post, sideband_dbc, tone_fit

CARRIER = 2.55e9
TONE = 1e6
DEVIATION = 0.4e6
START, STOP = 0.195e-6, 2.195e-6


def fm_sine(deviation=DEVIATION, drift=0.0, stop=2.2e-6, step=5e-12, seed=3):
    """Sine whose frequency is carrier + drift t + deviation sin(2 pi fm t + 0.7), on an uneven grid."""
    steps = np.random.default_rng(seed).uniform(0.5 * step, 1.5 * step, int(1.1 * stop / step))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = np.append(time[time < stop - step / 2], stop)
    phase = (2 * np.pi * CARRIER * time + np.pi * drift * time ** 2
             - deviation / TONE * np.cos(2 * np.pi * TONE * time + 0.7))
    return time, 0.3 * np.sin(phase)


# -----------------------------------------------------------------------------
# Demodulation
# -----------------------------------------------------------------------------

def test_deviation_and_carrier_of_a_known_fm_sine():
    time, v = fm_sine()
    carrier, deviation, residual = tone_fit(time, v, START, STOP, TONE)
    assert carrier == pytest.approx(CARRIER, rel=1e-5)
    assert deviation == pytest.approx(DEVIATION, rel=0.01)
    assert residual < 0.05 * DEVIATION


def test_deviation_survives_a_drifting_carrier():
    time, v = fm_sine(deviation=0.1e6, drift=5e12)
    assert tone_fit(time, v, START, STOP, TONE)[1] == pytest.approx(0.1e6, rel=0.02)


def test_unmodulated_sine_has_no_deviation():
    time, v = fm_sine(deviation=0.0)
    assert tone_fit(time, v, START, STOP, TONE)[1] < 2e3


def test_sideband_of_beta_one_and_of_half_the_deviation():
    # beta = 1 puts each sideband 6.02 dB below the carrier; half the
    # deviation is 6.02 dB lower still
    assert sideband_dbc(1e6, 1e6) == pytest.approx(-6.02, abs=0.01)
    assert sideband_dbc(0.5e6, 1e6) == pytest.approx(-12.04, abs=0.01)


def test_window_shorter_than_two_tone_periods_fails():
    time, v = fm_sine()
    with pytest.raises(MeasureError):
        tone_fit(time, v, START, START + 1.5 / TONE, TONE)


def test_flat_or_missing_record_fails(tmp_path):
    time = np.linspace(0, STOP, 1000)
    with pytest.raises(MeasureError):
        tone_fit(time, np.zeros_like(time), START, STOP, TONE)
    with pytest.raises(MeasureError):
        post(tmp_path)
    (tmp_path / "tones.raw").write_text("Title: tones\nPlotname: Transient Analysis\nNo. Variables: 3\n")
    with pytest.raises(MeasureError):
        post(tmp_path)


def test_zero_deviation_has_no_sideband():
    with pytest.raises(MeasureError):
        sideband_dbc(0.0, TONE)


# -----------------------------------------------------------------------------
# Comparison with the model
# -----------------------------------------------------------------------------

def test_model_sidebands_at_the_worst_point():
    estimate = {"worst_tune_v": 1.45, "worst_band": 0, "worst_code": 10, "worst_f_hz": 2.43e9,
                "tone_vtune_hz_per_v": 100e6, "tone_vcm_ref_hz_per_v": 50e6, "tone_vbn_hz_per_v": 20e6}
    point, sidebands = model_sidebands(estimate)
    assert (point["tune_v"], point["band"], point["code"]) == (1.45, 0, 10)
    assert sidebands["vtune"] == pytest.approx(20 * math.log10(0.5), abs=1e-9)
    assert sidebands["vtune"] - sidebands["vcm_ref"] == pytest.approx(6.02, abs=0.01)
    assert sidebands["vbn"] == pytest.approx(20 * math.log10(0.1), abs=1e-9)
    with pytest.raises(MeasureError):
        model_sidebands({})
    del estimate["tone_vcm_ref_hz_per_v"]
    with pytest.raises(MeasureError):
        model_sidebands(estimate)


def test_comparison_judges_the_difference_either_way():
    assert comparison({"vtune": -8.0}, {"vtune": -8.9})[1]
    assert not comparison({"vtune": -8.0}, {"vtune": -9.1})[1]
    assert not comparison({"vtune": -9.1}, {"vtune": -8.0})[1]
    rows = comparison({"vtune": -8.0, "vcm_ref": -6.0}, {"vcm_ref": -6.5})[0]
    assert rows == [("vcm_ref", -6.0, -6.5, pytest.approx(-0.5))]
    with pytest.raises(MeasureError):
        comparison({"vtune": -8.0}, {"vcm_ref": -6.5})
    with pytest.raises(MeasureError):
        comparison({"vtune": -8.0}, {})


# -----------------------------------------------------------------------------
# The bench's blocks against the top level
# -----------------------------------------------------------------------------

def test_tone_bench_wires_the_blocks_as_the_top_level_does():
    """The tones bench instantiates the analog part's blocks itself, so that a tone
    can sit in series with the core's VBN port. Its blocks must be the top level's,
    with only the three tone nets moved."""
    root = Path(__file__).resolve().parent.parent
    top = definitions(root / "circuits/ikatank.sp")["ikatank_analog"][1]
    bench = [line for line in spice_lines(root / "benches/tones.sp")
             if line.split()[0].upper() in {line.split()[0].upper() for line in top}]
    assert len(bench) == len(top)
    moved = {"VTUNE": "VTUNEP", "VCM_REF": "VCM_REFP", "VSS": "0"}
    for wanted, found in zip(top, bench):
        words = wanted.split()
        nets = [moved.get(net.upper(), net) for net in words[1:-1]]
        if words[-1].lower() == "osc_core":
            nets[words[1:-1].index("VBN")] = "VBNP"
        assert found.split() == [words[0], *nets, words[-1]]
