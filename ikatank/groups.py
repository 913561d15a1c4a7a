# =============================================================================
# groups.py    Search of the varactor groups and their well shifts
# =============================================================================

import argparse
import csv
import itertools
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from ikatank.measure import MeasureError, read_raw

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/ikatank.toml"
OUT = ROOT / "build" / "groups"
SIGNOFF = os.environ.get("SIGNOFF", "signoff")

CORNERS = ("tt", "ss_cold", "ff_hot")

# -----------------------------------------------------------------------------
# Drive of the varactor bench
# -----------------------------------------------------------------------------
F_TANK = 2.44e9
SWING_V = 0.3
FINGERS = 10
SETTLE_S = 10e-9
SAMPLES_PER_CYCLE = 128

# -----------------------------------------------------------------------------
# Tank
# -----------------------------------------------------------------------------
# Differential coil of the bench. Each case fixes the tank's other capacitance
# from its frequency with the tuning node at the middle, so that only the
# varactors' capacitance moves along the tuning range.
COIL_H = 3e-9
TUNE_RANGE = (0.2, 1.6)
TUNE_MIDDLE = 0.95
GRID_STEP_V = 0.01

# Band ends of the bank at the corners that bound the search, with the tuning
# node at the middle: band code 7 at ss_cold and band code 0 at ff_hot
SS_COLD_LOW_HZ = 2.239e9
FF_HOT_HIGH_HZ = 2.657e9
TT_MIDDLE_HZ = 2.44e9

# The tune bench fits a parabola over 0.08 V either side of each point
FIT_HALF_SPAN_V = 0.08

# Every arrangement is scaled to this ss_cold fine range at band code 7, the
# ss_cold step there (about 36 MHz) plus the 15 MHz overlap and some margin
FINE_RANGE_HZ = 55e6

# Well followers: the follower bench's column and the device. TUNE itself
# has no follower. The first build's follower is listed for comparison only.
FOLLOWERS = {
    "TUNE": (None, "none"),
    "N": ("v(wn)", "nfet_01v8 W=40 L=1"),
    "NL": ("v(wnl)", "nfet_01v8_lvt W=40 L=1"),
    "NI": ("v(wni)", "nfet_01v8_lvt W=40 L=1, body on source"),
    "PL": ("v(wpl)", "pfet_01v8_lvt W=80 L=1, upward"),
}
FIRST_COLUMN = ("N40_L05", "v(wo)", "nfet_01v8 W=40 L=0.5, first build")
FIRST_BUILD = {"TUNE": 21, "N40_L05": 25}
CHOSEN = {"TUNE": 17, "N": 13, "NI": 8}
FRACTION_STEP = 0.05


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

def run_bench(out, bench, corner):
    folder = out / bench / corner
    command = [SIGNOFF, "sim", CONFIG, bench, "--corner", corner, "--samples", "0", "-j", "1",
               "--out", str(folder)]
    print("==", " ".join(command), flush=True)
    subprocess.run(command, cwd=ROOT, check=True, stdout=subprocess.DEVNULL)
    return folder / "spec" / bench / corner


def varactor_curve(folder):
    """Well voltage, capacitance and parallel conductance of one finger."""
    time, v = read_raw(folder / "varactor.raw", ["v(well)", "i(vg)"])
    current = -v["i(vg)"]
    period = 1 / F_TANK
    omega = 2 * np.pi * F_TANK
    count = int((time[-1] - SETTLE_S) / period)
    wells, capacitances, conductances = [], [], []
    for cycle in range(count):
        start = SETTLE_S + cycle * period
        t = start + np.arange(SAMPLES_PER_CYCLE) * period / SAMPLES_PER_CYCLE
        i = np.interp(t, time, current)
        in_phase = 2 * np.mean(i * np.sin(omega * t))
        quadrature = 2 * np.mean(i * np.cos(omega * t))
        wells.append(np.mean(np.interp(t, time, v["v(well)"])))
        capacitances.append(quadrature / (omega * SWING_V) / FINGERS)
        conductances.append(in_phase / SWING_V / FINGERS)
    order = np.argsort(wells)
    return (np.array(wells)[order], np.array(capacitances)[order],
            np.array(conductances)[order])


def follower_shifts(folder):
    """Well voltage of every follower against the tuning node."""
    path = folder / "follower.txt"
    if not path.is_file():
        raise MeasureError(f"{path}: no such table")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    table = np.loadtxt(lines[1:], ndmin=2)
    columns = {name.lower(): table[:, index] for index, name in enumerate(names)}
    tune = table[:, 0]
    wells = {label: tune if column is None else columns[column]
             for label, (column, _) in FOLLOWERS.items()}
    wells[FIRST_COLUMN[0]] = columns[FIRST_COLUMN[1]]
    return tune, wells


def follower_noise(folder):
    """Noise density at 1 MHz on every candidate's well, by column."""
    path = folder / "follower_noise.txt"
    if not path.is_file():
        raise MeasureError(f"{path}: no such table")
    densities = {}
    for line in path.read_text().splitlines()[1:]:
        node, value = line.split()
        densities[f"v({node})"] = float(value)
    return densities


# -----------------------------------------------------------------------------
# Tank model
# -----------------------------------------------------------------------------

def total_capacitance(frequency):
    """Capacitance a side that resonates with the coil at this frequency."""
    return 2 / ((2 * np.pi * frequency) ** 2 * COIL_H)


def kvco_of(grid, frequencies):
    """Slope of a local parabola at every grid point, as the tune bench has it."""
    slopes = np.empty_like(frequencies)
    for index, point in enumerate(grid):
        near = np.abs(grid - point) <= FIT_HALF_SPAN_V + 1e-9
        slopes[..., index] = np.polyfit(grid[near] - point, frequencies[..., near].T, 2)[1]
    return slopes


class Corner:
    """Unit capacitance of every follower's group along the tuning grid."""

    def __init__(self, name, grid, varactor, shifts):
        self.name = name
        wells, capacitance, conductance = varactor
        tune, follower_wells = shifts
        self.units = {}
        self.losses = {}
        for label, well in follower_wells.items():
            on_grid = np.interp(grid, tune, well)
            self.units[label] = np.interp(on_grid, wells, capacitance)
            self.losses[label] = np.interp(on_grid, wells, conductance)
        self.middle = int(np.argmin(np.abs(grid - TUNE_MIDDLE)))

    def frequencies(self, varactor, f_middle):
        """Tuning curve of a tank whose frequency at the middle is f_middle."""
        total = total_capacitance(f_middle)
        delta = varactor - varactor[..., self.middle:self.middle + 1]
        return f_middle * np.sqrt(total / (total + delta))


def arrangement_capacitance(corner, labels, counts):
    return sum(count * corner.units[label] for label, count in zip(labels, counts))


def scale_to_range(corner, labels, fractions, f_middle, target):
    """Units a side of every group for the target fine range, by bisection."""
    per_unit = sum(np.asarray(fractions)[:, None] * corner.units[label][None, :]
                   for label, fractions in zip(labels, np.asarray(fractions).T))
    low = np.zeros(per_unit.shape[0])
    high = np.full(per_unit.shape[0], 400.0)
    for _ in range(40):
        middle = (low + high) / 2
        curve = corner.frequencies(middle[:, None] * per_unit, f_middle)
        short = (curve[:, -1] - curve[:, 0]) < target
        low = np.where(short, middle, low)
        high = np.where(short, high, middle)
    return high


def fraction_grid(groups):
    steps = int(round(1 / FRACTION_STEP))
    rows = [row for row in itertools.product(range(1, steps), repeat=groups - 1)
            if sum(row) < steps]
    return np.array([list(row) + [steps - sum(row)] for row in rows], dtype=float) / steps


def evaluate(corners, grid, labels, counts):
    """Fine range at ss_cold and KVCO peak and mean at ff_hot and tt."""
    counts = np.asarray(counts, dtype=float)
    figures = {}
    cases = (("ss_cold", SS_COLD_LOW_HZ), ("ff_hot", FF_HOT_HIGH_HZ), ("tt", TT_MIDDLE_HZ))
    for name, f_middle in cases:
        corner = corners[name]
        curve = corner.frequencies(arrangement_capacitance(corner, labels, counts), f_middle)
        slopes = kvco_of(grid, curve)
        figures[f"{name}_range_mhz"] = (curve[-1] - curve[0]) / 1e6
        figures[f"{name}_peak_mhz_per_v"] = np.max(np.abs(slopes)) / 1e6
        figures[f"{name}_mean_mhz_per_v"] = (curve[-1] - curve[0]) / (grid[-1] - grid[0]) / 1e6
        figures[f"{name}_middle_loss_us"] = sum(
            count * corner.losses[label][corner.middle] for label, count in zip(labels, counts)) * 1e6
    return figures


def search(corners, grid, sizes=(2, 3, 4)):
    """Best fractions of every set of followers, each scaled to the fine range."""
    ss, ff = corners["ss_cold"], corners["ff_hot"]
    best = []
    for size in sizes:
        fractions = fraction_grid(size)
        for labels in itertools.combinations(FOLLOWERS, size):
            totals = scale_to_range(ss, labels, fractions, SS_COLD_LOW_HZ, FINE_RANGE_HZ)
            counts = totals[:, None] * fractions
            ff_capacitance = sum(counts[:, [index]] * ff.units[label][None, :]
                                 for index, label in enumerate(labels))
            curve = ff.frequencies(ff_capacitance, FF_HOT_HIGH_HZ)
            peaks = np.max(np.abs(kvco_of(grid, curve)), axis=1)
            choice = int(np.argmin(peaks))
            best.append((labels, np.round(counts[choice])))
    return best


# -----------------------------------------------------------------------------
# Report
# -----------------------------------------------------------------------------

def describe(labels, counts):
    return " + ".join(f"{count:.0f} {label}" for label, count in zip(labels, counts) if count > 0)


def folders(out, name):
    return (out / "varactor" / name / "spec" / "varactor" / name,
            out / "follower" / name / "spec" / "follower" / name)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Search of the varactor groups and their well shifts")
    parser.add_argument("--reuse", action="store_true",
                        help="read the bench results of an earlier run instead of simulating")
    parser.add_argument("--rows", type=int, default=16)
    parser.add_argument("--out", type=Path, default=OUT, help="folder of the bench runs and the table")
    args = parser.parse_args(argv)
    out = args.out.resolve()

    grid = np.round(np.arange(TUNE_RANGE[0], TUNE_RANGE[1] + 1e-9, GRID_STEP_V), 3)
    corners, shifts, noise = {}, {}, {}
    for name in CORNERS:
        if not args.reuse:
            run_bench(out, "varactor", name)
            run_bench(out, "follower", name)
        varactor_folder, follower_folder = folders(out, name)
        shifts[name] = follower_shifts(follower_folder)
        noise[name] = follower_noise(follower_folder)
        corners[name] = Corner(name, grid, varactor_curve(varactor_folder), shifts[name])

    # Followers
    columns = {label: column for label, (column, _) in FOLLOWERS.items()}
    columns[FIRST_COLUMN[0]] = FIRST_COLUMN[1]
    devices = {label: device for label, (_, device) in FOLLOWERS.items()}
    devices[FIRST_COLUMN[0]] = FIRST_COLUMN[2]
    print(f"\nShift of the well below TUNE = {TUNE_MIDDLE} V (V), and its noise at 1 MHz with "
          f"TUNE = 1.45 V (nV/rtHz)")
    print(f"{'follower':<10}{'device':<42}" + "".join(f"{name:>9}" for name in CORNERS)
          + "".join(f"{name:>9}" for name in CORNERS))
    for label in list(FOLLOWERS)[1:] + [FIRST_COLUMN[0]]:
        row = [TUNE_MIDDLE - np.interp(TUNE_MIDDLE, shifts[name][0], shifts[name][1][label])
               for name in CORNERS]
        row += [noise[name][columns[label]] * 1e9 for name in CORNERS]
        print(f"{label:<10}{devices[label]:<42}" + "".join(f"{value:>9.3f}" for value in row[:3])
              + "".join(f"{value:>9.1f}" for value in row[3:]))

    # Arrangements
    first = evaluate(corners, grid, list(FIRST_BUILD), list(FIRST_BUILD.values()))
    scale = FINE_RANGE_HZ / 1e6 / first["ss_cold_range_mhz"]
    cases = [("first build, scaled", list(FIRST_BUILD), np.round([count * scale for count in FIRST_BUILD.values()])),
             ("chosen: " + describe(CHOSEN, CHOSEN.values()), list(CHOSEN), list(CHOSEN.values()))]
    cases += [(describe(labels, counts), labels, counts) for labels, counts in search(corners, grid)]
    table = []
    for label, labels, counts in cases:
        figures = evaluate(corners, grid, labels, counts)
        merit = figures["ss_cold_range_mhz"] / figures["ff_hot_peak_mhz_per_v"]
        followers = sum(1 for name, count in zip(labels, counts) if count > 0 and name != "TUNE")
        table.append([label, sum(counts), followers, figures["ss_cold_range_mhz"],
                      figures["ff_hot_peak_mhz_per_v"], figures["ff_hot_mean_mhz_per_v"],
                      figures["tt_peak_mhz_per_v"], figures["ff_hot_middle_loss_us"], merit])
    table = table[:2] + sorted(table[2:], key=lambda row: -row[-1])

    out.mkdir(parents=True, exist_ok=True)
    header = ["arrangement", "units", "followers", "ss_cold_range_mhz", "ff_hot_peak_mhz_per_v",
              "ff_hot_mean_mhz_per_v", "tt_peak_mhz_per_v", "ff_hot_middle_loss_us", "range_per_peak_v"]
    with open(out / "groups.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows(table)

    print(f"\nArrangements near {FINE_RANGE_HZ / 1e6:.0f} MHz of fine range at ss_cold, band code 7 "
          f"({SS_COLD_LOW_HZ / 1e9:.3f} GHz), with KVCO at ff_hot, band code 0 "
          f"({FF_HOT_HIGH_HZ / 1e9:.3f} GHz) and at tt, {TT_MIDDLE_HZ / 1e9:.2f} GHz; "
          f"units a side")
    print(f"{'arrangement':<38}{'units':>6}{'followers':>10}{'ss MHz':>8}{'ff peak':>9}{'ff mean':>9}"
          f"{'tt peak':>9}{'ff loss uS':>12}{'range/peak V':>14}")
    for row in table[:args.rows + 2]:
        print(f"{row[0]:<38}{row[1]:>6.0f}{row[2]:>10}{row[3]:>8.1f}{row[4]:>9.1f}{row[5]:>9.1f}"
              f"{row[6]:>9.1f}{row[7]:>12.0f}{row[8]:>14.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
