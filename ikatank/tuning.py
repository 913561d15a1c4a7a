# =============================================================================
# tuning.py    Tuning curves, KVCO, overlap and coverage of the band codes
# =============================================================================

import numpy as np

from ikatank.measure import MeasureError, _window, crossings, worst

# KVCO is the slope at each point of a parabola fitted to the cycles within
# this distance of it, so that single-cycle jitter of the period read from
# the crossings does not show as slope, and the curvature of a KVCO peak
# does not flatten it.
FIT_HALF_SPAN_V = 0.08
MIN_FIT_CYCLES = 5


def cycle_frequencies(t, v, start, stop):
    """Middle time and frequency of each cycle between rising zero crossings."""
    t, v = _window(t, v, start, stop)
    edges = crossings(t, v)
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < MIN_FIT_CYCLES + 1:
        raise MeasureError(f"{max(edges.size - 1, 0)} cycles between {start:g} s and {stop:g} s")
    periods = np.diff(edges)
    return (edges[:-1] + edges[1:]) / 2, 1 / periods


def tuning_curve(t, vd, vtune, start, stop):
    """Tuning voltage and frequency of each cycle, sorted by voltage."""
    times, frequencies = cycle_frequencies(t, vd, start, stop)
    volts = np.interp(times, t, vtune)
    order = np.argsort(volts)
    return volts[order], frequencies[order]


def fit_curve(volts, frequencies, grid):
    """Frequency and slope at each grid voltage from a local parabola."""
    volts = np.asarray(volts, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    grid = np.asarray(grid, dtype=float)
    if volts.size == 0 or grid[0] < volts.min() or grid[-1] > volts.max():
        span = f"{volts.min():.3f} V to {volts.max():.3f} V" if volts.size else "nothing"
        raise MeasureError(f"the record covers {span}, not {grid[0]:.3f} V to {grid[-1]:.3f} V")
    values, slopes = [], []
    for point in grid:
        near = np.abs(volts - point) <= FIT_HALF_SPAN_V
        if np.count_nonzero(near) < MIN_FIT_CYCLES:
            raise MeasureError(f"{np.count_nonzero(near)} cycles within {FIT_HALF_SPAN_V} V "
                               f"of {point:.3f} V, at least {MIN_FIT_CYCLES} needed")
        _, slope, offset = np.polyfit(volts[near] - point, frequencies[near], 2)
        values.append(offset)
        slopes.append(slope)
    return np.array(values), np.array(slopes)


def overlaps(ranges):
    """Overlap of each pair of adjacent fine ranges, negative for a gap."""
    ranges = np.asarray(ranges, dtype=float)
    if ranges.ndim != 2 or ranges.shape[1] != 2 or ranges.shape[0] < 2:
        raise MeasureError("overlap needs two or more (low, high) ranges")
    if np.any(ranges[:, 1] < ranges[:, 0]):
        raise MeasureError("a range ends below its start")
    low = np.maximum(ranges[:-1, 0], ranges[1:, 0])
    high = np.minimum(ranges[:-1, 1], ranges[1:, 1])
    return high - low


def coverage_margin(ranges, band_low, band_high):
    """How far the gap-free union of the ranges reaches past both band edges.

    The union is taken around the middle of the band; a negative margin is
    the shortfall at the worse edge, and a gap at the middle gives minus
    half the band."""
    ranges = sorted(tuple(pair) for pair in np.asarray(ranges, dtype=float))
    middle = (band_low + band_high) / 2
    merged = []
    for low, high in ranges:
        if merged and low <= merged[-1][1]:
            merged[-1][1] = max(merged[-1][1], high)
        else:
            merged.append([low, high])
    for low, high in merged:
        if low <= middle <= high:
            return min(band_low - low, high - band_high)
    return -(band_high - band_low) / 2


def kvco_worst(slopes):
    """Largest KVCO magnitude over the grid, with its index."""
    return worst(np.abs(np.asarray(slopes, dtype=float)), "max")
