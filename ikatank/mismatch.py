# =============================================================================
# mismatch.py    Trip and calibrated amplitude under mismatch
# =============================================================================

import argparse
import csv
import sys
from pathlib import Path

import numpy as np

from ikatank.measure import MeasureError, emit, worst
from ikatank.runs import (finish, figure, run_folders, simulate,
                            spread)

CONFIG = "signoff/ikatank.toml"
MISMATCH_CONFIG = "review/mismatch.toml"
CORNERS = ("tt", "ss_cold")
FIRST_CODES = (4, 8, 12, 16)
LAST_CODE = 31
ROUNDS = 5
SAMPLES_FILE = "samples.csv"


# -----------------------------------------------------------------------------
# Calibration against a ladder of held codes
# -----------------------------------------------------------------------------

def calibrated(trip, ladder):
    """Lowest code whose amplitude reaches the trip, and that amplitude.

    The ladder maps held codes to amplitudes. The code below the answer must
    be in the ladder too (unless the answer is code 0), since otherwise a
    lower code might also reach the trip.
    """
    codes = _checked(ladder)
    for code in codes:
        if ladder[code] >= trip:
            if code != 0 and code - 1 not in ladder:
                raise MeasureError(f"trip {trip:.4f} V: code {code - 1}, below the "
                                   f"lowest code that reaches it, is not in the ladder")
            return code, ladder[code]
    raise MeasureError(f"trip {trip:.4f} V lies above the ladder, whose highest code "
                       f"{codes[-1]} gives {ladder[codes[-1]]:.4f} V")


def codes_needed(trips, ladder):
    """Codes still to simulate so that every trip finds its calibrated code."""
    codes = _checked(ladder)
    amplitudes = [ladder[code] for code in codes]
    ends = []
    for trip in (min(trips), max(trips)):
        if trip > amplitudes[-1]:
            # Extrapolate with the top step, at least one code further
            slope = 1e-6
            if len(codes) > 1:
                slope = max((amplitudes[-1] - amplitudes[-2]) / (codes[-1] - codes[-2]), slope)
            further = max(1, int(np.ceil((trip - amplitudes[-1]) / slope)))
            ends.append(min(LAST_CODE, codes[-1] + further))
        elif trip <= amplitudes[0]:
            ends.append(max(0, codes[0] - 1))
        else:
            ends.append(int(np.ceil(np.interp(trip, amplitudes, codes))))
    low, high = max(0, ends[0] - 1), ends[1]
    return [code for code in range(low, high + 1) if code not in ladder]


def _checked(ladder):
    codes = sorted(ladder)
    if not codes:
        raise MeasureError("empty ladder")
    amplitudes = [ladder[code] for code in codes]
    if any(high <= low for low, high in zip(amplitudes, amplitudes[1:])):
        raise MeasureError("ladder amplitude does not rise with code")
    return codes


def step_v(ladder, codes):
    """Mean amplitude step per LSB over adjacent codes of the ladder in a range."""
    steps = [ladder[code] - ladder[code - 1] for code in codes if code - 1 in ladder]
    if not steps:
        raise MeasureError("no adjacent codes in the ladder for a step")
    return float(np.mean(steps))


def widest(spreads):
    """Lowest three-sigma low end and highest high end over the corners."""
    corners = list(spreads)
    low, low_index = worst([spreads[corner][2] for corner in corners], "min")
    high, high_index = worst([spreads[corner][3] for corner in corners], "max")
    return (corners[low_index], low), (corners[high_index], high)


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

def trips(out, corner, samples):
    folders = run_folders(out, "threshold", corner)
    if len(folders) != samples:
        raise MeasureError(f"{len(folders)} runs of threshold at {corner}, {samples} expected")
    return np.array([figure(folder / "run.log", "trip_v") for folder in folders])


def sample_names(out, corner):
    """Run folder of each trip, in the order that trips() reads them."""
    return [folder.name for folder in run_folders(out, "threshold", corner)]


def ladder_runs(out, corner, codes):
    simulate(CONFIG, "ladder", [corner], out, "--samples", "0", "-j", "2",
             "--at", "code_b=" + ",".join(str(code) for code in codes))
    ladder = {}
    for folder in run_folders(out, "ladder", corner):
        code = round(float(folder.name.rsplit("_", 1)[1]))
        ladder[code] = figure(folder / "post.log", "amp_diff_v")
    if sorted(ladder) != sorted(codes):
        raise MeasureError(f"ladder at {corner} gave codes {sorted(ladder)}, not {codes}")
    return ladder


def corner_ladder(build, corner, trip_values):
    ladder = {}
    codes = list(FIRST_CODES)
    for round_number in range(ROUNDS):
        ladder.update(ladder_runs(build / f"ladder_{corner}_{round_number}", corner, codes))
        codes = codes_needed(trip_values, ladder)
        if not codes:
            return ladder
    raise MeasureError(f"ladder at {corner} still needs codes {codes} after {ROUNDS} rounds")


# -----------------------------------------------------------------------------
# Report
# -----------------------------------------------------------------------------

def report(corner, trip_values, ladder):
    results = [calibrated(trip, ladder) for trip in trip_values]
    codes = np.array([code for code, _ in results])
    amplitudes = np.array([amplitude for _, amplitude in results])
    nominal_code = calibrated(float(np.mean(trip_values)), ladder)[0]
    used = range(int(codes.min()), int(codes.max()) + 1)

    print(f"\n{corner}: {trip_values.size} mismatch samples of detector, replica and comparator")
    for name, values in (("trip", trip_values), ("amp", amplitudes)):
        mean, sigma, low, high = spread(values)
        emit(f"{corner}_{name}_mean_v", mean)
        emit(f"{corner}_{name}_sigma_v", sigma)
        emit(f"{corner}_{name}_3sigma_low_v", low)
        emit(f"{corner}_{name}_3sigma_high_v", high)
        emit(f"{corner}_{name}_least_v", values.min())
        emit(f"{corner}_{name}_greatest_v", values.max())
    emit(f"{corner}_code_at_mean_trip", nominal_code)
    emit(f"{corner}_step_v", step_v(ladder, used if len(used) > 1 else [nominal_code]))

    print(f"{'code':>6} {'amplitude V':>12} {'samples':>8}")
    for code in sorted(ladder):
        print(f"{code:>6} {ladder[code]:>12.4f} {int(np.sum(codes == code)):>8}")
    return spread(amplitudes)


def write_samples(path, samples):
    """One line a sample: corner, run folder, trip, calibrated code and amplitude."""
    with open(path, "w", newline="") as table:
        writer = csv.writer(table)
        writer.writerow(("corner", "sample", "trip_v", "code", "amp_v"))
        for corner, (names, trip_values, ladder) in samples.items():
            for name, trip in zip(names, trip_values):
                code, amplitude_v = calibrated(trip, ladder)
                writer.writerow((corner, name, f"{trip:.6g}", code, f"{amplitude_v:.6g}"))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Mismatch spread of trip and calibrated amplitude")
    parser.add_argument("--samples", type=int, default=100)
    parser.add_argument("--build", default="build/mc")
    args = parser.parse_args(argv)
    build = Path(args.build)

    def work():
        # A run that stops early must not leave the table of an older one
        (build / SAMPLES_FILE).unlink(missing_ok=True)
        missed = simulate(MISMATCH_CONFIG, "threshold", CORNERS, build / "threshold",
                           "--samples", str(args.samples), "-j", "2")
        spreads, samples = {}, {}
        for corner in CORNERS:
            trip_values = trips(build / "threshold", corner, args.samples)
            ladder = corner_ladder(build, corner, trip_values)
            spreads[corner] = report(corner, trip_values, ladder)
            samples[corner] = (sample_names(build / "threshold", corner), trip_values, ladder)
        write_samples(build / SAMPLES_FILE, samples)
        (low_corner, low), (high_corner, high) = widest(spreads)
        print()
        emit("amp_3sigma_lowest_v", low)
        emit("amp_3sigma_highest_v", high)
        print(f"lowest at {low_corner}, highest at {high_corner}")
        return missed

    return finish(work)


if __name__ == "__main__":
    sys.exit(main())
