# =============================================================================
# measure.py    Waveform measurements on ngspice transient results
# =============================================================================

import math
import re
from pathlib import Path

import numpy as np
from spicelib import RawRead

MIN_CYCLES = 3
NAME_PATTERN = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")


class MeasureError(Exception):
    """A measurement that could not be made from the data it was given."""


# -----------------------------------------------------------------------------
# Raw files
# -----------------------------------------------------------------------------

def read_raw(path, names):
    """Time and the named vectors of the transient plot in an ngspice raw file."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such raw file")

    # spicelib raises many exception types on a damaged file, and reads an
    # empty one as a file without plots, so every failure is mapped here.
    try:
        raw = RawRead(path, traces_to_read="*", dialect="ngspice", verbose=False)
        plots = [plot for plot in raw.plots
                 if plot.get_plot_name().strip().lower() == "transient analysis"]
        if len(plots) != 1:
            raise MeasureError(f"{path}: {len(plots)} transient plots, expected one")
        plot = plots[0]
        if plot.raw_type == "values:" and not _ends_with_newline(path):
            raise MeasureError(f"{path}: ASCII raw file stops inside a value")
        available = {name.lower(): name for name in plot.get_trace_names()}
        time = np.array(plot.get_axis(), dtype=float)
        vectors = {}
        for name in names:
            if name.lower() not in available:
                raise MeasureError(f"{path}: no vector {name!r} "
                                   f"(has {', '.join(available.values())})")
            vectors[name] = np.array(plot.get_wave(available[name.lower()]), dtype=float)
    except MeasureError:
        raise
    except Exception as error:
        raise MeasureError(f"{path}: unreadable raw file ({error})") from error

    _check_trace(time, time, f"{path}: time")
    for name, values in vectors.items():
        _check_trace(time, values, f"{path}: {name}")
    return time, vectors


def _ends_with_newline(path):
    # A cut inside the last exponent ("e-0") still parses as a number.
    with open(path, "rb") as raw_file:
        raw_file.seek(-1, 2)
        return raw_file.read(1) == b"\n"


def _check_trace(t, v, what):
    if t.ndim != 1 or v.shape != t.shape:
        raise MeasureError(f"{what}: {v.shape} points against {t.shape} of time")
    if t.size < 2:
        raise MeasureError(f"{what}: fewer than two points")
    if not np.all(np.isfinite(v)):
        raise MeasureError(f"{what}: values that are not finite")
    if not np.all(np.diff(t) > 0):
        raise MeasureError(f"{what}: time does not increase")


def _window(t, v, start, stop):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    _check_trace(t, v, "waveform")
    if not start < stop:
        raise MeasureError(f"window {start:g} s to {stop:g} s is empty")
    if start < t[0] or stop > t[-1]:
        raise MeasureError(f"window {start:g} s to {stop:g} s lies outside the "
                           f"data ({t[0]:g} s to {t[-1]:g} s)")
    return t, v


# -----------------------------------------------------------------------------
# Crossings and cycles
# -----------------------------------------------------------------------------

def crossings(t, v, level=0.0, rising=True):
    """Interpolated times at which v passes level, upward or downward."""
    t = np.asarray(t, dtype=float)
    above = np.asarray(v, dtype=float) - level
    if rising:
        edges = np.flatnonzero((above[:-1] < 0) & (above[1:] >= 0))
    else:
        edges = np.flatnonzero((above[:-1] > 0) & (above[1:] <= 0))
    share = above[edges] / (above[edges] - above[edges + 1])
    return t[edges] + share * (t[edges + 1] - t[edges])


def _cycle_edges(t, v, start, stop):
    t, v = _window(t, v, start, stop)
    edges = crossings(t, v)
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < MIN_CYCLES + 1:
        raise MeasureError(f"{max(edges.size - 1, 0)} cycles between {start:g} s "
                           f"and {stop:g} s, at least {MIN_CYCLES} needed")
    return t, v, edges


def frequency_hz(t, v, start, stop):
    """Cycles between the first and last rising zero crossing, over their span."""
    _, _, edges = _cycle_edges(t, v, start, stop)
    return (edges.size - 1) / (edges[-1] - edges[0])


def _extreme(t, v, k):
    # Parabola through the extreme sample and its neighbours, so that the
    # peak does not depend on where the simulator happened to put its steps.
    if k == 0 or k == t.size - 1:
        return v[k]
    x0, x2 = t[k - 1] - t[k], t[k + 1] - t[k]
    y0, y2 = v[k - 1] - v[k], v[k + 1] - v[k]
    determinant = x0 * x2 * (x0 - x2)
    a = (y0 * x2 - y2 * x0) / determinant
    b = (y2 * x0 * x0 - y0 * x2 * x2) / determinant
    if a == 0 or not x0 <= -b / (2 * a) <= x2:
        return v[k]
    return v[k] - b * b / (4 * a)


def cycle_peaks(t, v, start, stop):
    """Half the peak-to-peak value of each cycle, and the middle time of it."""
    t, v, edges = _cycle_edges(t, v, start, stop)
    times, peaks = [], []
    for first, last in zip(edges[:-1], edges[1:]):
        inside = np.flatnonzero((t >= first) & (t <= last))
        if inside.size < 3:
            raise MeasureError(f"cycle at {first:g} s has {inside.size} samples")
        high = _extreme(t, v, inside[np.argmax(v[inside])])
        low = _extreme(t, v, inside[np.argmin(v[inside])])
        times.append((first + last) / 2)
        peaks.append((high - low) / 2)
    return np.array(times), np.array(peaks)


# -----------------------------------------------------------------------------
# Amplitude and envelope
# -----------------------------------------------------------------------------

def peak_amplitude_v(t, v, start, stop):
    """Mean peak amplitude of the cycles in the window."""
    return float(np.mean(cycle_peaks(t, v, start, stop)[1]))


def half_swing_v(t, v, start, stop):
    """Half the peak-to-peak value in the window; a stopped oscillator reads near 0."""
    t, v = _window(t, v, start, stop)
    inside = v[(t >= start) & (t <= stop)]
    if inside.size < 2:
        raise MeasureError(f"fewer than two points between {start:g} s and {stop:g} s")
    return float((inside.max() - inside.min()) / 2)


def t90_s(t, v, t0, final_start, final_stop):
    """Time from t0 until the envelope reaches and keeps 90% of its final value."""
    target = 0.9 * peak_amplitude_v(t, v, final_start, final_stop)
    times, peaks = cycle_peaks(t, v, t0, final_stop)
    below = np.flatnonzero(peaks < target)
    if below.size == 0:
        return float(times[0] - t0)
    last = below[-1]
    if last == peaks.size - 1:
        raise MeasureError(f"envelope ends below 90% of final at {times[-1]:g} s")
    share = (target - peaks[last]) / (peaks[last + 1] - peaks[last])
    return float(times[last] + share * (times[last + 1] - times[last]) - t0)


def envelope_deviation_pct(t, v, start, stop, final):
    """Largest departure of the envelope from final in the window, in percent."""
    if not final > 0:
        raise MeasureError(f"final amplitude {final!r} is not positive")
    peaks = cycle_peaks(t, v, start, stop)[1]
    return float(100 * np.max(np.abs(peaks - final)) / final)


def window_mean(t, v, start, stop):
    """Time average of v over the window, by the trapezoidal rule."""
    t, v = _window(t, v, start, stop)
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.interp(times, t, v)
    return float(np.trapezoid(values, times) / (stop - start))


# -----------------------------------------------------------------------------
# Reporting
# -----------------------------------------------------------------------------

def worst(values, sense):
    """The largest (sense "max") or smallest (sense "min") value, and its index."""
    values = np.asarray(values, dtype=float)
    if sense not in ("max", "min"):
        raise MeasureError(f"sense {sense!r} is neither 'max' nor 'min'")
    if values.ndim != 1 or values.size == 0:
        raise MeasureError("no values to choose the worst from")
    if not np.all(np.isfinite(values)):
        raise MeasureError("values that are not finite")
    index = int(np.argmax(values) if sense == "max" else np.argmin(values))
    return float(values[index]), index


def finite_number(text, what):
    """A printed figure as a finite float, or an error naming where it was read."""
    try:
        value = float(text)
    except ValueError as error:
        raise MeasureError(f"{what}: {text!r} is not a number") from error
    if not math.isfinite(value):
        raise MeasureError(f"{what}: {text} is not finite")
    return value


def emit(name, value):
    """Print one figure as 'name = value' for the signoff tool."""
    if not isinstance(name, str) or not NAME_PATTERN.fullmatch(name):
        raise MeasureError(f"figure name {name!r} is not a plain word")
    try:
        number = float(value)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name}: {value!r} is not a number") from error
    if not math.isfinite(number):
        raise MeasureError(f"{name}: {number} is not finite")
    print(f"{name} = {number:.10g}", flush=True)
