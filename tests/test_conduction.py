# =============================================================================
# test_conduction.py    Tests of the pair conduction measurement
# =============================================================================

import math

import numpy as np
import pytest

from ikatank.conduction import conduction, pair_devices, subckt_lines
from ikatank.measure import MeasureError

F0 = 2.44e9
CASES = "tests/cases"


def pulses(level, cycles=12, points=4000):
    """Cosine clipped at level (a share of its peak), and its rising zero crossings."""
    time = np.linspace(0, cycles / F0, cycles * points + 1)
    current = np.clip(np.cos(2 * np.pi * F0 * time) - level, 0, None)
    edges = (np.arange(cycles) + 0.75) / F0
    return time, current, edges


# -----------------------------------------------------------------------------
# Angle and harmonic ratio
# -----------------------------------------------------------------------------

def test_half_sine():
    angle, ratio = conduction(*pulses(0.0))
    assert angle == pytest.approx(2 * math.degrees(math.acos(0.1)), abs=1.0)
    assert ratio == pytest.approx(math.pi / 2, rel=1e-3)


def test_clipped_cosine():
    # Above 10 % of its peak where cos > 0.5 + 0.1 * 0.5
    angle, ratio = conduction(*pulses(0.5))
    assert angle == pytest.approx(2 * math.degrees(math.acos(0.55)), abs=1.0)
    theta = math.acos(0.5)
    mean = (math.sin(theta) - 0.5 * theta) / math.pi
    first = (theta - math.sin(2 * theta) / 2) / math.pi
    assert ratio == pytest.approx(first / mean, rel=1e-3)


def test_narrower_pulses_give_smaller_angle_and_larger_ratio():
    wide = conduction(*pulses(0.0))
    narrow = conduction(*pulses(0.6))
    assert narrow[0] < wide[0] - 30
    assert narrow[1] > wide[1]


def test_too_few_cycles_fail():
    time, current, edges = pulses(0.0)
    with pytest.raises(MeasureError):
        conduction(time, current, edges[:3])


def test_no_current_fails():
    time, current, edges = pulses(0.0)
    with pytest.raises(MeasureError):
        conduction(time, -current, edges)


# -----------------------------------------------------------------------------
# Pair devices in a netlist
# -----------------------------------------------------------------------------

def test_devices_in_either_orientation():
    lines = subckt_lines(f"{CASES}/pair_netlist.spice", "osc_core")
    assert pair_devices(lines, "nfet", "TAIL", "OUTP") == ["xa", "x7"]
    assert pair_devices(lines, "pfet", "VDD", "OUTP") == ["x3"]


def test_missing_device_fails():
    lines = subckt_lines(f"{CASES}/pair_netlist.spice", "osc_core")
    with pytest.raises(MeasureError):
        pair_devices(lines, "pfet", "VDD", "OUTX")


def test_missing_subcircuit_fails():
    with pytest.raises(MeasureError):
        subckt_lines(f"{CASES}/pair_netlist.spice", "nothing")
