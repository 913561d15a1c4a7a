# =============================================================================
# test_tuning.py    Tests of the tuning-curve measurements
# =============================================================================

import numpy as np
import pytest

from ikatank import post
from ikatank.measure import MeasureError
from ikatank.tuning import (coverage_margin, cycle_frequencies, fit_curve, kvco_worst, overlaps,
                            tuning_curve)

F_START = 2.40e9
KVCO = 80e6
RAMP_V = (0.15, 1.65)
RAMP_S = (10e-9, 90e-9)


def ramp(time):
    share = np.clip((time - RAMP_S[0]) / (RAMP_S[1] - RAMP_S[0]), 0, 1)
    return RAMP_V[0] + share * (RAMP_V[1] - RAMP_V[0])


def tuned_sine(time, kvco=KVCO):
    # frequency F_START + kvco (v - 0.15 V), integrated into phase
    frequency = F_START + kvco * (ramp(time) - RAMP_V[0])
    phase = 2 * np.pi * np.concatenate(([0.0], np.cumsum(np.diff(time) * (frequency[1:] + frequency[:-1]) / 2)))
    return 0.6 * np.sin(phase + 0.3)


def fine_time(stop):
    steps = np.random.default_rng(3).uniform(1e-12, 4e-12, int(2 * stop / 2.5e-12))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < stop - 1e-12], stop)


# -----------------------------------------------------------------------------
# Tuning curve and slope
# -----------------------------------------------------------------------------

def test_cycle_frequencies_of_a_steady_sine():
    t = fine_time(10e-9)
    v = 0.6 * np.sin(2 * np.pi * 2.44e9 * t)
    _, frequencies = cycle_frequencies(t, v, 1e-9, 9e-9)
    assert frequencies == pytest.approx(2.44e9, rel=1e-4)


def test_tuning_curve_returns_the_known_slope_and_ends():
    t = fine_time(95e-9)
    volts, frequencies = tuning_curve(t, tuned_sine(t), ramp(t), 12e-9, 88e-9)
    grid = np.array([0.2, 0.9, 1.6])
    values, slopes = fit_curve(volts, frequencies, grid)
    assert values == pytest.approx(F_START + KVCO * (grid - RAMP_V[0]), rel=2e-4)
    assert slopes == pytest.approx(KVCO, rel=0.03)


def test_a_falling_curve_gives_the_magnitude_of_its_slope():
    t = fine_time(95e-9)
    volts, frequencies = tuning_curve(t, tuned_sine(t, kvco=-KVCO), ramp(t), 12e-9, 88e-9)
    _, slopes = fit_curve(volts, frequencies, np.array([0.5, 1.0]))
    assert kvco_worst(slopes)[0] == pytest.approx(KVCO, rel=0.03)


def test_a_record_short_of_the_range_fails():
    t = fine_time(60e-9)
    volts, frequencies = tuning_curve(t, tuned_sine(t), ramp(t), 12e-9, 58e-9)
    with pytest.raises(MeasureError):
        fit_curve(volts, frequencies, np.array([0.2, 1.6]))


# -----------------------------------------------------------------------------
# Overlap, coverage and worst KVCO
# -----------------------------------------------------------------------------

def test_overlaps_of_adjacent_ranges_in_both_orders():
    ranges = [(2.50e9, 2.60e9), (2.45e9, 2.52e9), (2.40e9, 2.44e9)]
    assert overlaps(ranges) == pytest.approx([20e6, -10e6])
    assert overlaps(ranges[::-1]) == pytest.approx([-10e6, 20e6])


def test_overlaps_refuse_a_single_or_inverted_range():
    with pytest.raises(MeasureError):
        overlaps([(2.4e9, 2.5e9)])
    with pytest.raises(MeasureError):
        overlaps([(2.5e9, 2.4e9), (2.3e9, 2.45e9)])


def test_coverage_margin_of_a_gap_free_and_of_a_broken_union():
    joined = [(2.45e9, 2.52e9), (2.37e9, 2.46e9)]
    assert coverage_margin(joined, 2.39e9, 2.49e9) == pytest.approx(20e6)
    short = [(2.45e9, 2.485e9), (2.37e9, 2.46e9)]
    assert coverage_margin(short, 2.39e9, 2.49e9) == pytest.approx(-5e6)
    broken = [(2.45e9, 2.52e9), (2.30e9, 2.43e9)]
    assert coverage_margin(broken, 2.39e9, 2.49e9) < 0


def test_worst_kvco_in_both_orders():
    assert kvco_worst([50e6, -140e6, 90e6]) == (140e6, 1)
    assert kvco_worst([90e6, -140e6, 50e6]) == (140e6, 1)


# -----------------------------------------------------------------------------
# Bench post-processing
# -----------------------------------------------------------------------------

def test_tune_fails_without_its_raw_files(tmp_path):
    with pytest.raises(MeasureError):
        post.tune(tmp_path)


def test_tune_fails_on_a_garbled_raw_file(tmp_path):
    (tmp_path / "tune.raw").write_bytes(b"Title: tune\nNo. Variables: x\n\x00\x01")
    with pytest.raises(MeasureError):
        post.tune(tmp_path)
