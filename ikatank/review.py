# =============================================================================
# review.py    Figures of the whole-circuit review benches
# =============================================================================

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from ikatank.measure import (MeasureError, crossings, emit, envelope_deviation_pct, frequency_hz,
                             peak_amplitude_v, read_raw, t90_s, window_mean)

SETTLE = 60e-9
GUARD = 2e-9
CODE_DELAY = 5e-9
AMPLITUDE_LIMITS = (0.48, 0.72)
ALL_ONES = 31
CODE_BITS = [f"v(code{bit})" for bit in range(5)]
BANDS = (0, 7)
BAND_NAMES = ["v(outp)", "v(outn)", "v(en)", "v(done)"] + CODE_BITS
TUNE_NAMES = ["v(vtune)", "v(xdut.xana.tune)"]

# t90 is judged against the full-code amplitude of the 30 ns that end 5 ns
# before the first trial code.
FULL_WINDOW = 30e-9
TRIAL_GUARD = 5e-9


# -----------------------------------------------------------------------------
# Records
# -----------------------------------------------------------------------------

def read_case(path, names):
    """Time, the named vectors and half the supply of one review record."""
    time, vectors = read_raw(path, list(names) + ["v(vdd)"])
    half = float(np.median(vectors["v(vdd)"])) / 2
    if not half > 0.5:
        raise MeasureError(f"{path}: supply of {2 * half:g} V")
    return time, vectors, half


def edges(time, vectors, name, half, count, rising=True):
    """Crossings of half the supply, which must number exactly count."""
    found = crossings(time, vectors[name], half, rising)
    if found.size != count:
        sense = "rising" if rising else "falling"
        raise MeasureError(f"{name}: {found.size} {sense} edges, expected {count}")
    return found


def code_trace(vectors, half):
    return sum((vectors[bit] > half).astype(int) << index for index, bit in enumerate(CODE_BITS))


def code_at(time, vectors, instant, half):
    """Tail code read from the five bits at one instant."""
    if not time[0] <= instant <= time[-1]:
        raise MeasureError(f"code read at {instant:g} s, outside the record")
    return sum(1 << index for index, bit in enumerate(CODE_BITS)
               if np.interp(instant, time, vectors[bit]) > half)


def settled(time, vectors, start, stop):
    """Amplitude and frequency of the tank in a window."""
    vd = vectors["v(outp)"] - vectors["v(outn)"]
    return peak_amplitude_v(time, vd, start, stop), frequency_hz(time, vd, start, stop)


def in_order(*instants):
    if not all(np.diff(instants) > 0):
        shown = ", ".join(f"{instant * 1e9:.2f}" for instant in instants)
        raise MeasureError(f"edges out of order ({shown} ns)")


def in_limits(amplitude):
    return AMPLITUDE_LIMITS[0] <= amplitude <= AMPLITUDE_LIMITS[1]


def first_trial(time, v, half, after):
    """Instant of the first code off 31 after the given instant."""
    trials = np.flatnonzero((time > after) & (code_trace(v, half) != ALL_ONES))
    if trials.size == 0:
        raise MeasureError("no trial code after EN")
    return time[trials[0]]


# -----------------------------------------------------------------------------
# Cases
# -----------------------------------------------------------------------------

def band_calibrations(time, v, half):
    """Figures of both calibrations around the EN pulse, and their instants."""
    rises = edges(time, v, "v(en)", half, 2)
    fall = edges(time, v, "v(en)", half, 1, rising=False)[0]
    dones = edges(time, v, "v(done)", half, 2)
    in_order(rises[0], dones[0], fall, rises[1], dones[1])

    windows = [(dones[0] + SETTLE, fall - GUARD), (dones[1] + SETTLE, time[-1])]
    amplitudes = []
    for band, rise, done, (start, stop) in zip(BANDS, rises, dones, windows):
        amplitude, frequency = settled(time, v, start, stop)
        amplitudes.append(amplitude)
        emit(f"t_done_band{band}_ns", (done - rise) * 1e9)
        emit(f"code_band{band}", code_at(time, v, done + CODE_DELAY, half))
        emit(f"amp_band{band}_v", amplitude)
        emit(f"f_band{band}_ghz", frequency / 1e9)
    emit("amp_in_limits", all(in_limits(amplitude) for amplitude in amplitudes))
    return rises, dones, windows


def bandchange(folder):
    time, v, half = read_case(folder / "bandchange.raw", BAND_NAMES)
    band_calibrations(time, v, half)


def railband(folder):
    time, v, half = read_case(folder / "railband.raw", BAND_NAMES + TUNE_NAMES)
    rises, dones, windows = band_calibrations(time, v, half)
    tune = v["v(xdut.xana.tune)"]

    # The pin is read before the first DONE, since the tuning node pulls it
    # through the loop-filter resistor when the two are joined.
    emit("vtune_pin_v", window_mean(time, v["v(vtune)"], rises[0], dones[0]))
    for band, rise, done, window in zip(BANDS, rises, dones, windows):
        emit(f"tune_en_band{band}_v", float(np.interp(rise, time, tune)))
        emit(f"tune_search_band{band}_v", window_mean(time, tune, rise, done))
        emit(f"tune_band{band}_v", window_mean(time, tune, *window))


def bandmisuse(folder):
    names = ["v(outp)", "v(outn)", "v(en)", "v(done)", "v(b0)"] + CODE_BITS
    time, v, half = read_case(folder / "bandmisuse.raw", names)
    rise = edges(time, v, "v(en)", half, 1)[0]
    edges(time, v, "v(en)", half, 0, rising=False)
    done = edges(time, v, "v(done)", half, 1)[0]
    step = edges(time, v, "v(b0)", half, 1)[0]
    in_order(rise, done, step)

    before = settled(time, v, done + SETTLE, step - GUARD)
    after = settled(time, v, step + SETTLE, time[-1])
    code_before = code_at(time, v, done + CODE_DELAY, half)
    code_after = code_at(time, v, time[-1], half)

    emit("t_done_ns", (done - rise) * 1e9)
    emit("code_before", code_before)
    emit("code_after", code_after)
    emit("amp_before_v", before[0])
    emit("amp_after_v", after[0])
    emit("amp_change_pct", 100 * (after[0] / before[0] - 1))
    emit("f_before_ghz", before[1] / 1e9)
    emit("f_after_ghz", after[1] / 1e9)
    emit("code_kept", code_after == code_before)
    emit("amp_after_in_limits", in_limits(after[0]))


def enpulse(folder):
    names = ["v(outp)", "v(outn)", "v(en)", "v(clk)", "v(done)"] + CODE_BITS
    time, v, half = read_case(folder / "enpulse.raw", names)
    rises = edges(time, v, "v(en)", half, 3)
    falls = edges(time, v, "v(en)", half, 2, rising=False)
    dones = edges(time, v, "v(done)", half, 2)
    in_order(rises[0], dones[0], falls[0], rises[1], falls[1], rises[2], dones[1])
    reference = code_at(time, v, dones[0] + CODE_DELAY, half)

    # The first trial is the first code off 31 after the second rise of EN,
    # and the MSB is sampled on the second clock edge after it.
    trial = first_trial(time, v, half, rises[1])
    clock = crossings(time, v["v(clk)"], half)
    clock = clock[clock > trial]
    if clock.size < 2:
        raise MeasureError("no MSB sample in the record")
    sample = clock[1]
    in_window = trial < falls[1] and rises[2] < sample

    amplitude, frequency = settled(time, v, dones[1] + SETTLE, time[-1])
    final = code_at(time, v, dones[1] + CODE_DELAY, half)

    emit("pulse_ns", (rises[2] - falls[1]) * 1e9)
    emit("fall_after_trial_ns", (falls[1] - trial) * 1e9)
    emit("rise_before_sample_ns", (sample - rises[2]) * 1e9)
    emit("code_in_pulse", code_at(time, v, (falls[1] + rises[2]) / 2, half))
    emit("t_done_ns", (dones[1] - rises[2]) * 1e9)
    emit("code_reference", reference)
    emit("code", final)
    emit("amp_diff_v", amplitude)
    emit("f_ghz", frequency / 1e9)
    emit("pulse_in_window", in_window)
    emit("code_matches", final == reference)


def enphase(folder):
    names = ["v(en)", "v(clk)", "v(done)"] + CODE_BITS
    time, v, half = read_case(folder / "enphase.raw", names)
    rises = edges(time, v, "v(en)", half, 2)
    fall = edges(time, v, "v(en)", half, 1, rising=False)[0]
    dones = edges(time, v, "v(done)", half, 2)
    in_order(rises[0], dones[0], fall, rises[1], dones[1])
    clock = crossings(time, v["v(clk)"], half)
    if clock.size == 0:
        raise MeasureError("no clock edge")

    codes = []
    for label, rise, done in zip(("early", "late"), rises, dones):
        # lead of the nearest clock edge over EN, positive when EN comes first
        nearest = clock[np.argmin(np.abs(clock - rise))]
        codes.append(code_at(time, v, done + CODE_DELAY, half))
        emit(f"lead_{label}_ns", (nearest - rise) * 1e9)
        emit(f"code_{label}", codes[-1])
        emit(f"t_done_{label}_ns", (done - rise) * 1e9)
    emit("codes_equal", codes[0] == codes[1])


def railtune(folder):
    names = BAND_NAMES + TUNE_NAMES + ["v(xdut.xana.tuned)"]
    time, v, half = read_case(folder / "railtune.raw", names)
    rise = edges(time, v, "v(en)", half, 1)[0]
    edges(time, v, "v(en)", half, 0, rising=False)
    done = edges(time, v, "v(done)", half, 1)[0]
    trial = first_trial(time, v, half, rise)
    full = (trial - TRIAL_GUARD - FULL_WINDOW, trial - TRIAL_GUARD)
    in_order(rise, full[0], trial, done)

    differential = v["v(outp)"] - v["v(outn)"]
    tune = v["v(xdut.xana.tune)"]
    emit("vtune_pin_v", window_mean(time, v["v(vtune)"], rise, trial))
    emit("t90_ns", t90_s(time, differential, rise, *full) * 1e9)
    emit("amp_full_v", peak_amplitude_v(time, differential, *full))
    emit("t_done_ns", (done - rise) * 1e9)
    emit("code", code_at(time, v, done + CODE_DELAY, half))
    emit("tune_search_v", window_mean(time, tune, rise, done))

    # After DONE the tuning node follows the pin, and the amplitude is read
    # from calibrate's settling time on to the end of the record.
    start, stop = done + SETTLE, time[-1]
    amplitude, frequency = settled(time, v, start, stop)
    emit("amp_after_v", amplitude)
    emit("f_after_ghz", frequency / 1e9)
    emit("envelope_after_pct", envelope_deviation_pct(time, differential, start, stop, amplitude))
    emit("tune_after_v", window_mean(time, tune, start, stop))
    emit("tuned_after_v", window_mean(time, v["v(xdut.xana.tuned)"], start, stop))
    emit("amp_in_limits", in_limits(amplitude))


CASES = {"bandchange": bandchange, "bandmisuse": bandmisuse, "enpulse": enpulse,
         "enphase": enphase, "railtune": railtune, "railband": railband}


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures of one review bench run")
    parser.add_argument("bench", choices=sorted(CASES))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)

    try:
        CASES[args.bench](Path(args.folder))
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
