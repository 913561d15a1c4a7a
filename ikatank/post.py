# =============================================================================
# post.py    Figures of the oscillator benches from their raw files
# =============================================================================

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from ikatank.measure import (MeasureError, crossings, emit, envelope_deviation_pct, frequency_hz,
                             half_swing_v, peak_amplitude_v, read_raw, t90_s, window_mean, worst)
from ikatank.tuning import coverage_margin, fit_curve, kvco_worst, overlaps, tuning_curve

EN_DELAY = 0.1e-9
BAND_CODES = range(8)
TUNE_RANGE = (0.2, 1.6)
TUNE_STEP_V = 0.01
TUNE_MIDDLE = 0.95
CHANNELS_HZ = (2.390e9, 2.490e9)

# Reading window of each band code in the band record, the last 20 ns of
# its 40 ns segment; code 0 is read in the last segment, after the start-up
BAND_WINDOWS = [(400e-9, 420e-9)] + [(100e-9 + 40e-9 * k - 20e-9, 100e-9 + 40e-9 * k)
                                     for k in range(1, 8)]

# Segments of the tune record, one a band code, and the part of each that
# holds the ramp
TUNE_FIRST = 185e-9
TUNE_SEGMENT = 62e-9
TUNE_WINDOW = (16e-9, 60e-9)


def differential(path, plus="v(outp)", minus="v(outn)"):
    time, vectors = read_raw(path, [plus, minus])
    return time, vectors[plus] - vectors[minus]


# -----------------------------------------------------------------------------
# Benches
# -----------------------------------------------------------------------------

def calibrate(folder, t_en, settle, stop, tuned=(), report=True):
    names = ["v(outp)", "v(outn)", "v(lop)", "v(lon)", "v(done)", "v(vdd)", "i(vdd)"]
    names += [f"v(code{bit})" for bit in range(5)]
    time, v = read_raw(folder / "calibrate.raw", names)
    vdd = float(np.median(v["v(vdd)"]))

    done = crossings(time, v["v(done)"] - vdd / 2)
    if done.size == 0:
        raise MeasureError("DONE never rose")
    start = done[0] + settle
    if start >= stop:
        raise MeasureError(f"DONE at {done[0] * 1e9:.1f} ns leaves no settled window")

    vd = v["v(outp)"] - v["v(outn)"]
    vlo = v["v(lop)"] - v["v(lon)"]
    amplitude = peak_amplitude_v(time, vd, start, stop)
    figures = {
        "t_done_ns": (done[0] - t_en - EN_DELAY) * 1e9,
        "code": sum(2 ** bit for bit in range(5) if v[f"v(code{bit})"][-1] > vdd / 2),
        "f_ghz": frequency_hz(time, vd, start, stop) / 1e9,
        "amp_diff_v": amplitude,
        "envelope_dev_pct": envelope_deviation_pct(time, vd, start, stop, amplitude),
        "i_supply_ma": -window_mean(time, v["i(vdd)"], start, stop) * 1e3,
        "power_mw": -window_mean(time, v["i(vdd)"] * v["v(vdd)"], start, stop) * 1e3,
        "lo_swing_v": peak_amplitude_v(time, vlo, start, stop),
        "lo_f_ghz": frequency_hz(time, vlo, start, stop) / 1e9,
    }
    for name, (first, last) in tuned:
        figures[f"amp_tuned_{name}_v"] = peak_amplitude_v(time, vd, first, last)
    if report:
        for name, value in figures.items():
            emit(name, value)
    return figures


def startup(folder, t_en, stop, codes=(31,), allowance=100e-9):
    # The envelope is judged from the end of the start-up allowance on, since
    # at t90 itself it is still 10% short by definition.
    final_start = stop - 40e-9
    for code in codes:
        time, vd = differential(folder / f"startup_{code}.raw")
        start = t_en + EN_DELAY
        final = peak_amplitude_v(time, vd, final_start, stop)
        deviation = envelope_deviation_pct(time, vd, start + allowance, stop, final)
        if code == 31:
            emit("t90_ns", t90_s(time, vd, start, final_start, stop) * 1e9)
            emit("envelope_dev_pct", deviation)
        else:
            emit(f"envelope_dev{code}_pct", deviation)
        emit(f"amp{code}_v", final)


def codestep(folder, t_step, t_settled, period):
    # Instants of one decision: RST released one period after the step, and
    # the strobe half a period after that.
    for step in ("3116", "1624", "1608", "1314"):
        time, v = read_raw(folder / f"codestep_{step}.raw", ["v(outp)", "v(outn)", "v(xdut.hold)"])
        common = (v["v(outp)"] + v["v(outn)"]) / 2
        settled_cm = window_mean(time, common, t_settled - 40e-9, t_settled)
        settled_hold = float(np.interp(t_settled + 1.5 * period, time, v["v(xdut.hold)"]))
        for instant, label in ((t_step + period, "release"), (t_step + 1.5 * period, "strobe")):
            cm = window_mean(time, common, instant - 2e-9, instant + 2e-9)
            emit(f"cm_{label}_{step}_mv", (cm - settled_cm) * 1e3)
            if label == "strobe":
                hold = float(np.interp(instant, time, v["v(xdut.hold)"]))
                emit(f"hold_{label}_{step}_mv", (hold - settled_hold) * 1e3)
        emit(f"cm_settled_{step}_v", settled_cm)


def band(folder, windows):
    time, vd = differential(folder / "band.raw")
    frequencies = []
    for code, (start, stop) in zip(BAND_CODES, windows, strict=True):
        frequencies.append(frequency_hz(time, vd, start, stop))
        emit(f"f{code}_ghz", frequencies[-1] / 1e9)
    steps = np.abs(np.diff(frequencies))
    emit("f_high_ghz", frequencies[0] / 1e9)
    emit("f_low_ghz", frequencies[-1] / 1e9)
    emit("step_max_mhz", worst(steps, "max")[0] / 1e6)


def tune_grid():
    return np.round(np.arange(TUNE_RANGE[0], TUNE_RANGE[1] + 1e-9, TUNE_STEP_V), 3)


def tuning_segments(folder, window=TUNE_WINDOW):
    """Tuning voltage and frequency of the cycles of each band code's ramp."""
    time, v = read_raw(Path(folder) / "tune.raw", ["v(outp)", "v(outn)", "v(xdut.tune)"])
    differential = v["v(outp)"] - v["v(outn)"]
    segments = {}
    for code in BAND_CODES:
        offset = TUNE_FIRST + code * TUNE_SEGMENT
        segments[code] = tuning_curve(time, differential, v["v(xdut.tune)"],
                                      offset + window[0], offset + window[1])
    return segments


def tuning_curves(folder, window=TUNE_WINDOW):
    """Grid, and fitted frequency and KVCO of each band code, from one tune run."""
    grid = tune_grid()
    curves = {code: fit_curve(volts, frequencies, grid)
              for code, (volts, frequencies) in tuning_segments(folder, window).items()}
    return grid, curves


def tune(folder):
    # A tuning node that does not cover the range gives no curve, but its
    # cycles still bound the fine range from above, so overlap and coverage
    # are judged on that bound and KVCO is not printed, which fails its row.
    grid = tune_grid()
    ranges, kvco, short = [], [], []
    for code, (volts, frequencies) in tuning_segments(folder).items():
        try:
            values, slopes = fit_curve(volts, frequencies, grid)
        except MeasureError as error:
            print(f"band code {code} gives no tuning curve: {error}", file=sys.stderr)
            short.append(code)
            ranges.append((frequencies.min(), frequencies.max()))
            emit(f"span{code}_v", volts.max() - volts.min())
            continue
        ranges.append((values.min(), values.max()))
        kvco.append(kvco_worst(slopes)[0])
        emit(f"f{code}_low_ghz", values[0] / 1e9)
        emit(f"f{code}_high_ghz", values[-1] / 1e9)
        emit(f"f{code}_middle_ghz", np.interp(TUNE_MIDDLE, grid, values) / 1e9)
        emit(f"kvco{code}_max_mhz_per_v", kvco[-1] / 1e6)
        emit(f"kvco{code}_min_mhz_per_v", np.min(np.abs(slopes)) / 1e6)
    emit("overlap_min_mhz", worst(overlaps(ranges), "min")[0] / 1e6)
    emit("cover_margin_mhz", coverage_margin(ranges, *CHANNELS_HZ) / 1e6)
    if short:
        print(f"band codes {short} do not cover the tuning range, so KVCO is not printed",
              file=sys.stderr)
    else:
        emit("kvco_max_mhz_per_v", worst(kvco, "max")[0] / 1e6)


def core(folder, start, stop):
    time, vd = differential(folder / "core.raw")
    emit("f_high_ghz", frequency_hz(time, vd, start, stop) / 1e9)


def code0(folder, start, stop):
    # Half the swing rather than the mean of cycle peaks, so an oscillation
    # that dies at code 0 reads as its residue instead of voiding the run.
    time, vd = differential(folder / "code0.raw")
    emit("amp_diff_v", half_swing_v(time, vd, start, stop))


def pushing(folder, codes, start, stop, span):
    slopes = []
    for code in codes:
        low = frequency_hz(*differential(folder / f"pushing_{code}_low.raw"), start, stop)
        high = frequency_hz(*differential(folder / f"pushing_{code}_high.raw"), start, stop)
        slopes.append(abs(high - low) / span / 1e6)
        emit(f"f{code}_ghz", (low + high) / 2e9)
        emit(f"pushing{code}_mhz_per_v", slopes[-1])
    emit("pushing_mhz_per_v", worst(slopes, "max")[0])


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures of one bench run")
    parser.add_argument("bench", choices=["calibrate", "startup", "held", "codestep", "band", "core",
                                          "code0", "pushing", "tune"])
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    folder = Path(args.folder)

    try:
        if args.bench == "calibrate":
            calibrate(folder, t_en=5e-9, settle=60e-9, stop=525e-9,
                      tuned=(("low", (550e-9, 565e-9)), ("high", (585e-9, 600e-9))))
        elif args.bench == "startup":
            startup(folder, t_en=2e-9, stop=250e-9)
        elif args.bench == "held":
            startup(folder, t_en=2e-9, stop=300e-9, codes=(16, 13))
        elif args.bench == "codestep":
            codestep(folder, t_step=150e-9, t_settled=400e-9, period=31.25e-9)
        elif args.bench == "band":
            band(folder, BAND_WINDOWS)
        elif args.bench == "tune":
            tune(folder)
        elif args.bench == "core":
            core(folder, start=80e-9, stop=120e-9)
        elif args.bench == "code0":
            code0(folder, start=210e-9, stop=260e-9)
        elif args.bench == "pushing":
            pushing(folder, codes=(0, 5, 31), start=130e-9, stop=200e-9, span=0.1)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
