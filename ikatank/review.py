# =============================================================================
# review.py    Figures of the whole-circuit review benches
# =============================================================================

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from ikatank.measure import MeasureError, crossings, emit, frequency_hz, peak_amplitude_v, read_raw

SETTLE = 60e-9
GUARD = 2e-9
CODE_DELAY = 5e-9
AMPLITUDE_LIMITS = (0.48, 0.72)
ALL_ONES = 31
CODE_BITS = [f"v(code{bit})" for bit in range(5)]
BANDS = (0, 7)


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


# -----------------------------------------------------------------------------
# Cases
# -----------------------------------------------------------------------------

def bandchange(folder):
    names = ["v(outp)", "v(outn)", "v(en)", "v(done)"] + CODE_BITS
    time, v, half = read_case(folder / "bandchange.raw", names)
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
    code = code_trace(v, half)
    trials = np.flatnonzero((time > rises[1]) & (code != ALL_ONES))
    if trials.size == 0:
        raise MeasureError("no trial code after EN")
    trial = time[trials[0]]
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


CASES = {"bandchange": bandchange, "bandmisuse": bandmisuse, "enpulse": enpulse,
         "enphase": enphase}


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
