# =============================================================================
# runs.py    Review runs: ladder, settling, tuning, VTUNE at the rails
# =============================================================================

import argparse
import csv
import os
import re
import resource
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

from spicelib import RawRead

from ikatank.measure import (MeasureError, crossings, emit, finite_number, peak_amplitude_v, read_raw,
                             window_mean, worst)
from ikatank.post import CHANNELS_HZ, tuning_curves
from ikatank.tuning import coverage_margin, overlaps

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/ikatank.toml"

FIGURE_LINE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S.*)$")

# calibrate reads its amplitude from 60 ns to 100 ns after DONE
WINDOW_START = 60e-9
WINDOW_STOP = 100e-9
LATE_START = 1.95e-6
LATE_STOP = 2.0e-6
TIMELINE = (600e-9, 1000e-9, 1500e-9, 2000e-9)

# DONE of calibrate at tt, 418 ns after EN at 5 ns
LADDER_START = 5e-9 + 418e-9 + WINDOW_START
LADDER_STOP = 5e-9 + 418e-9 + WINDOW_STOP

# Segments of the tune record, one a band code, and the window read in each,
# as the tune bench's post has them in its command line. The curves are
# checked against the figures that the post printed, and a test runs both on
# one record, so timing changed there fails here.
TUNE_CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
CURVES_FILE = "curves.csv"
CURVES_HEADER = ["corner", "code", "tune_v", "f_ghz", "kvco_mhz_per_v"]
AGREEMENT_MHZ = 0.01

# VTUNE at the rails, with the middle level as reference
RAIL_CORNERS = ("ss_cold", "ff_hot")
MIDDLE_V = 0.95
PIN_TOLERANCE_V = 0.02
CODE_TOLERANCE = 1


# -----------------------------------------------------------------------------
# Figure logs
# -----------------------------------------------------------------------------

def read_figures(path):
    """Figures printed as 'name = number' in a run or post log."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such log")
    figures = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE_LINE.match(line.strip())
        if not match:
            continue
        name, text = match.groups()
        figures[name] = finite_number(text, f"{path}: {name}")
    return figures


def figure(path, name):
    figures = read_figures(path)
    if name not in figures:
        raise MeasureError(f"{path}: no figure {name}")
    return figures[name]


def config_entries(config, table, root=ROOT):
    """Entries of one table ("spec", "corner") in a configuration and its includes."""
    path = Path(root) / config
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise MeasureError(f"{path}: {error}") from error
    entries = []
    includes = data.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        entries += config_entries(include, table, root)
    return entries + data.get(table, [])


def run_folders(out, bench, corner):
    """Run folders of one bench at one corner under a signoff sim output."""
    folders = sorted(folder for folder in (Path(out) / "spec" / bench).glob(f"{corner}*")
                     if folder.name == corner or folder.name.startswith(corner + "_"))
    if not folders:
        raise MeasureError(f"{out}: no runs of {bench} at {corner}")
    return folders


def simulate(config, bench, corners, out, *options, unmeasured=False):
    """One signoff sim call, and the rows that it printed as missed.

    signoff sim also exits non-zero when a row is missed. The figures of such
    a run are still read and printed, and the caller fails at the end; any
    other failure raises here. With unmeasured, rows that a failed run left
    without a value count as missed too, for a caller that reads each run
    on its own.
    """
    command = [os.environ.get("SIGNOFF", "signoff"), "sim", config, bench,
               "--corner", ",".join(corners), "--out", str(out), *options]
    print("$ " + " ".join(command), flush=True)
    result = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log = Path(out).with_suffix(".log")
    log.parent.mkdir(parents=True, exist_ok=True)
    log.write_text(result.stdout)
    pattern = r"row \S+, (missed|not measured)" if unmeasured else r"row \S+, missed"
    missed = [line for line in result.stdout.splitlines() if re.match(pattern, line)]
    if result.returncode != 0 and not missed:
        raise MeasureError(f"signoff sim {bench} exited with {result.returncode}, see {log}")
    return missed


def corner_run(out, bench, corner):
    """The one run folder of a bench at a corner, without samples or sweeps."""
    folders = [folder for folder in run_folders(out, bench, corner) if folder.name == corner]
    if len(folders) != 1:
        raise MeasureError(f"{out}: no single run of {bench} at {corner}")
    return folders[0]


def binding(missed, rows):
    """The missed-row lines of rows that gate something; a stretch row is printed only."""
    stretch = {row["name"] for row in rows if row.get("stretch")}
    kept = []
    for line in missed:
        match = re.match(r"row (\S+), ", line)
        if not match:
            raise MeasureError(f"not a row line: {line!r}")
        if match.group(1) not in stretch:
            kept.append(line)
    return kept


def report_missed(missed):
    """Print the missed rows; the exit status of a review run."""
    if not missed:
        return 0
    print("\nRows missed:")
    for line in missed:
        print("  " + line)
    return 1


def finish(work):
    """Exit status of a review target whose work returns the rows that its runs missed."""
    try:
        missed = work()
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    emit("cpu_s", child_cpu_s())
    return report_missed(missed)


def report_failed(failed):
    """Print the review checks that failed; the exit status they give."""
    if not failed:
        return 0
    print("\nChecks failed:")
    for line in failed:
        print("  " + line)
    return 1


def child_cpu_s():
    """CPU time of every finished child process, simulators included."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# -----------------------------------------------------------------------------
# Statistics
# -----------------------------------------------------------------------------

def spread(values):
    """Mean, sample sigma and the three-sigma interval of the values."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2:
        raise MeasureError("at least two values are needed for a spread")
    if not np.all(np.isfinite(values)):
        raise MeasureError("values that are not finite")
    mean = float(np.mean(values))
    sigma = float(np.std(values, ddof=1))
    return mean, sigma, mean - 3 * sigma, mean + 3 * sigma


# -----------------------------------------------------------------------------
# Tuning curves
# -----------------------------------------------------------------------------

def tuning_summary(grid, curves):
    """Overlap, coverage and KVCO of one corner's curves, with where each is worst."""
    codes = list(curves)
    ranges = [(values.min(), values.max()) for values, _ in curves.values()]
    overlap, pair = worst(overlaps(ranges), "min")
    peaks = [np.max(np.abs(slopes)) for _, slopes in curves.values()]
    kvco, index = worst(peaks, "max")
    steepest = np.abs(curves[codes[index]][1])
    return {
        "overlap_min_mhz": overlap / 1e6,
        "overlap_codes": (codes[pair], codes[pair + 1]),
        "cover_margin_mhz": float(coverage_margin(ranges, *CHANNELS_HZ)) / 1e6,
        "f_lowest_ghz": float(min(low for low, _ in ranges)) / 1e9,
        "f_highest_ghz": float(max(high for _, high in ranges)) / 1e9,
        "kvco_max_mhz_per_v": kvco / 1e6,
        "kvco_code": codes[index],
        "kvco_at_v": float(grid[np.argmax(steepest)]),
        "kvco_min_mhz_per_v": float(min(np.min(np.abs(slopes)) for _, slopes in curves.values())) / 1e6,
    }


def check_printed(summary, curves, printed, where):
    """The curves must give the figures that the tune bench's post printed."""
    expected = {name: summary[name] for name in ("overlap_min_mhz", "cover_margin_mhz",
                                                    "kvco_max_mhz_per_v")}
    for code, (values, slopes) in curves.items():
        expected[f"f{code}_low_ghz"] = values[0] / 1e9
        expected[f"f{code}_high_ghz"] = values[-1] / 1e9
        expected[f"kvco{code}_max_mhz_per_v"] = np.max(np.abs(slopes)) / 1e6
    for name, value in expected.items():
        if name not in printed:
            raise MeasureError(f"{where}: no figure {name}")
        scale = 1e3 if name.endswith("_ghz") else 1
        if abs(printed[name] - value) * scale > AGREEMENT_MHZ:
            raise MeasureError(f"{where}: {name} is {printed[name]:.6g} in the post and {value:.6g} "
                               "from the curves; the segments or windows are not the post's")


def curve_lines(corner, grid, curves):
    return [[corner, code, f"{volts:.3f}", f"{value / 1e9:.6f}", f"{slope / 1e6:.3f}"]
            for code, (values, slopes) in curves.items()
            for volts, value, slope in zip(grid, values, slopes)]


def write_curves(path, lines):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as table:
        writer = csv.writer(table, lineterminator="\n")
        writer.writerow(CURVES_HEADER)
        writer.writerows(lines)


def print_tuning(table):
    print("\nTune bench, whole analog part at a held tail code, tuning node 0.2 V to 1.6 V")
    print(f"{'corner':<8} {'overlap MHz':>11} {'codes':>6} {'cover MHz':>10} {'union GHz':>13} "
          f"{'KVCO MHz/V':>11} {'code':>5} {'at V':>5} {'least':>6}")
    for corner, row in table.items():
        codes = "{}-{}".format(*row["overlap_codes"])
        union = f"{row['f_lowest_ghz']:.3f}-{row['f_highest_ghz']:.3f}"
        print(f"{corner:<8} {row['overlap_min_mhz']:>11.1f} {codes:>6} {row['cover_margin_mhz']:>10.1f} "
              f"{union:>13} {row['kvco_max_mhz_per_v']:>11.1f} {row['kvco_code']:>5} "
              f"{row['kvco_at_v']:>5.2f} {row['kvco_min_mhz_per_v']:>6.1f}")
    print()
    corners = list(table)
    for name, sense, shown in (("overlap_min_mhz", "min", "overlap_worst_mhz"),
                               ("cover_margin_mhz", "min", "cover_worst_mhz"),
                               ("kvco_max_mhz_per_v", "max", "kvco_worst_mhz_per_v")):
        value, index = worst([table[corner][name] for corner in corners], sense)
        emit(shown, value)
        print(f"  at {corners[index]}")


def tune_review(corners, build, *options):
    """make tune: the tune bench at every corner, its table and the curves file.

    A corner that fails to measure is reported and fails the target, and
    the others are still tabled.
    """
    failed = []

    def work():
        missed = simulate(CONFIG, "tune", corners, build, "-j", "2", *options, unmeasured=True)
        table, lines = {}, []
        for corner in corners:
            try:
                folder = corner_run(build, "tune", corner)
                grid, curves = tuning_curves(folder)
                summary = tuning_summary(grid, curves)
                check_printed(summary, curves, read_figures(folder / "post.log"), f"tune at {corner}")
            except MeasureError as error:
                failed.append(f"{corner}: {error}")
                continue
            table[corner] = summary
            lines += curve_lines(corner, grid, curves)
        if not table:
            raise MeasureError("no corner measured")
        write_curves(build / CURVES_FILE, lines)
        print_tuning(table)
        print(f"  curves in {build / CURVES_FILE}")
        return missed

    status = finish(work)
    return max(status, report_failed(failed))


# -----------------------------------------------------------------------------
# VTUNE at the rails
# -----------------------------------------------------------------------------

RAILTUNE = ("vtune_pin_v", "t90_ns", "amp_full_v", "t_done_ns", "code", "tune_search_v",
            "amp_after_v", "f_after_ghz", "envelope_after_pct", "tune_after_v", "tuned_after_v")
RAILBAND = ("vtune_pin_v",) + tuple(f"{name}_band{band}{unit}" for band in (0, 7)
                                    for name, unit in (("code", ""), ("t_done", "_ns"), ("amp", "_v"),
                                                       ("f", "_ghz"), ("tune_en", "_v"),
                                                       ("tune_search", "_v"), ("tune", "_v")))


def pin_levels(corner, config=CONFIG):
    """0 V, the middle level and VDD of a corner."""
    supplies = {entry["name"]: entry["vdd"] for entry in config_entries(config, "corner")}
    if corner not in supplies:
        raise MeasureError(f"{config}: no corner {corner}")
    return (0.0, MIDDLE_V, float(supplies[corner]))


def by_level(folders, levels, names):
    """Figures of each run, keyed by the pin level that the run measured."""
    runs = {}
    for folder in folders:
        figures = read_figures(folder / "post.log")
        missing = [name for name in names if name not in figures]
        if missing:
            raise MeasureError(f"{folder}: no {', '.join(missing)}")
        near = [level for level in levels if abs(figures["vtune_pin_v"] - level) <= PIN_TOLERANCE_V]
        if len(near) != 1 or near[0] in runs:
            raise MeasureError(f"{folder}: pin at {figures['vtune_pin_v']:.3f} V matches no "
                               f"single level of {levels}")
        runs[near[0]] = figures
    if len(runs) != len(levels):
        found = ", ".join(f"{level:g}" for level in runs)
        raise MeasureError(f"runs at VTUNE {found} V only, expected {levels}")
    return runs


def rail_runs(bench, corners, build, names, *options):
    """One sweep of the pin a corner, and the figures by corner and level."""
    missed, found = [], {}
    for corner in corners:
        levels = pin_levels(corner)
        sweep = "vtune=" + ",".join(f"{level:g}" for level in levels)
        out = build / corner
        missed += simulate(CONFIG, bench, [corner], out, "--at", sweep, "-j", "2", *options)
        found[corner] = by_level(run_folders(out, bench, corner), levels, names)
    return missed, found


def code_shifts(runs, names):
    """Codes of each rail run less those of the middle level, by name."""
    reference = runs[MIDDLE_V]
    return {level: {name: figures[name] - reference[name] for name in names}
            for level, figures in runs.items() if level != MIDDLE_V}


def rail_failures(corner, runs, names):
    failed = []
    for level, shifts in code_shifts(runs, names).items():
        for name, shift in shifts.items():
            if abs(shift) > CODE_TOLERANCE:
                failed.append(f"{corner}, VTUNE {level:g} V: {name} {runs[level][name]:.0f} against "
                              f"{runs[MIDDLE_V][name]:.0f} at {MIDDLE_V:g} V")
    return failed


def print_railtune(found):
    for corner, runs in found.items():
        print(f"\n{corner}, whole circuit, no mismatch, VTUNE held from t = 0")
        print(f"{'':>8} {'':>7} {'code 31':>9} {'':>8} {'':>5} {'search':>7} {'---- after DONE ----':>38}")
        print(f"{'VTUNE V':>8} {'t90 ns':>7} {'amp V':>9} {'DONE ns':>8} {'code':>5} {'TUNE V':>7} "
              f"{'amp V':>7} {'f GHz':>7} {'env %':>6} {'TUNE V':>7} {'TUNED V':>8}")
        for level in sorted(runs):
            row = runs[level]
            print(f"{level:>8.2f} {row['t90_ns']:>7.1f} {row['amp_full_v']:>9.3f} {row['t_done_ns']:>8.1f} "
                  f"{row['code']:>5.0f} {row['tune_search_v']:>7.3f} {row['amp_after_v']:>7.3f} "
                  f"{row['f_after_ghz']:>7.3f} {row['envelope_after_pct']:>6.2f} "
                  f"{row['tune_after_v']:>7.3f} {row['tuned_after_v']:>8.3f}")
    print("\nAfter DONE: 60 ns after DONE to the end of the record, with calibrate's 20 ps step,")
    print("which reads the frequency about 0.6 % low")


def print_railband(found):
    for corner, runs in found.items():
        print(f"\n{corner}, band code 0, EN low for 100 ns, then band code 7, VTUNE held from t = 0")
        print(f"{'VTUNE V':>8} {'code 0':>7} {'amp V':>6} {'TUNE V':>7} {'TUNE at EN':>11} "
              f"{'code 7':>7} {'amp V':>6} {'TUNE V':>7}")
        for level in sorted(runs):
            row = runs[level]
            print(f"{level:>8.2f} {row['code_band0']:>7.0f} {row['amp_band0_v']:>6.3f} "
                  f"{row['tune_band0_v']:>7.3f} {row['tune_en_band7_v']:>11.3f} {row['code_band7']:>7.0f} "
                  f"{row['amp_band7_v']:>6.3f} {row['tune_band7_v']:>7.3f}")
    print("\nTUNE V: the tuning node in each amplitude window; TUNE at EN: when EN rises again")


def rail_review(bench, corners, build, *options):
    """make railtune and make railband: the pin at 0 V, 0.95 V and VDD at each corner."""
    names, codes, show = {
        "railtune": (RAILTUNE, ("code",), print_railtune),
        "railband": (RAILBAND, ("code_band0", "code_band7"), print_railband),
    }[bench]
    failed = []

    def work():
        missed, found = rail_runs(bench, corners, build, names, *options)
        show(found)
        shifts = [abs(shift) for runs in found.values()
                  for level in code_shifts(runs, codes).values() for shift in level.values()]
        print()
        emit("code_shift_max", max(shifts))
        for corner, runs in found.items():
            failed.extend(rail_failures(corner, runs, codes))
        return missed

    status = finish(work)
    return max(status, report_failed(failed))


# -----------------------------------------------------------------------------
# Bench posts
# -----------------------------------------------------------------------------

def ladder(folder):
    time, v = read_raw(folder / "ladder.raw", ["v(outp)", "v(outn)", "i(vdd)"])
    differential = v["v(outp)"] - v["v(outn)"]
    emit("amp_diff_v", peak_amplitude_v(time, differential, LADDER_START, LADDER_STOP))
    emit("i_supply_ma", -window_mean(time, v["i(vdd)"], LADDER_START, LADDER_STOP) * 1e3)


def trace_names(path):
    """Names of the vectors in a raw file, time excepted."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such raw file")
    try:
        raw = RawRead(path, traces_to_read=None, dialect="ngspice", verbose=False)
        names = raw.get_trace_names()
    except Exception as error:
        raise MeasureError(f"{path}: unreadable raw file ({error})") from error
    return [name for name in names if name.lower() != "time"]


def label(name):
    """Figure name, kind and parameter of a saved node or device quantity."""
    text = name.lower()
    device = re.fullmatch(r"(?:[iv]\()?@m\.xdut\.xana\.x(\w+)\.x(\w+)\.msky130_fd_pr__[np]fet_01v8"
                          r"\[(\w+)\]\)?", text)
    if device:
        block, instance, parameter = device.groups()
        return f"{block}_{instance}", parameter
    node = re.fullmatch(r"v\(xdut\.xana\.(?:x(\w+)\.)?(\w+)\)", text)
    if node:
        block, net = node.groups()
        return (f"{block}_{net}" if block else net), "node"
    return None, None


def settle(folder):
    path = folder / "settle.raw"
    names = trace_names(path)
    time, v = read_raw(path, names)
    vdd = float(np.median(v[_find(v, "v(vdd)")]))

    done = crossings(time, v[_find(v, "v(done)")] - vdd / 2)
    if done.size == 0:
        raise MeasureError("DONE never rose")
    early = (done[0] + WINDOW_START, done[0] + WINDOW_STOP)
    late = (LATE_START, LATE_STOP)

    differential = v[_find(v, "v(outp)")] - v[_find(v, "v(outn)")]
    amplitude_early = peak_amplitude_v(time, differential, *early)
    amplitude_late = peak_amplitude_v(time, differential, *late)
    supply = v[_find(v, "i(vdd)")]
    code = sum(2 ** bit for bit in range(5) if v[_find(v, f"v(code{bit})")][-1] > vdd / 2)

    emit("t_done_ns", done[0] * 1e9)
    emit("code", code)
    emit("amp_window_v", amplitude_early)
    emit("amp_late_v", amplitude_late)
    emit("amp_rise_pct", 100 * (amplitude_late - amplitude_early) / amplitude_early)
    emit("i_supply_window_ma", -window_mean(time, supply, *early) * 1e3)
    emit("i_supply_late_ma", -window_mean(time, supply, *late) * 1e3)

    # Amplitude along the record
    for instant in TIMELINE:
        emit(f"amp_{instant * 1e9:.0f}ns_v",
             peak_amplitude_v(time, differential, instant - 50e-9, instant))

    # Node means and their moves between the two windows
    blocks = {}
    segments = {}
    parameters = {}
    for name in names:
        figure_name, kind = label(name)
        if kind is None:
            continue
        start = window_mean(time, v[name], *early)
        stop = window_mean(time, v[name], *late)
        if kind == "node":
            emit(f"{figure_name}_v", start)
            emit(f"{figure_name}_move_mv", (stop - start) * 1e3)
        elif kind != "id":
            emit(f"{figure_name}_{kind}_v", start)
            emit(f"{figure_name}_{kind}_move_mv", (stop - start) * 1e3)
            parameters.setdefault(figure_name, {})[kind] = start
        elif figure_name.startswith("dac_mc"):
            segments[figure_name] = (start, stop)
        elif figure_name.startswith("dac_mg"):
            emit(f"{figure_name}_id_na", start * 1e9)
            emit(f"{figure_name}_id_late_na", stop * 1e9)
        else:
            # ngspice gives [id] of a conducting PFET as a positive number too,
            # so every device saved adds its drain current to its block's supply
            block = figure_name.split("_")[0]
            total = blocks.get(block, (0.0, 0.0))
            blocks[block] = (total[0] + start, total[1] + stop)

    # Gate overdrive of the switches, negative in subthreshold
    for name, values in sorted(parameters.items()):
        if "vgs" in values and "vth" in values:
            emit(f"{name}_overdrive_mv", (values["vgs"] - values["vth"]) * 1e3)

    # Supply current of each block, and tail current of each DAC segment
    for name, (start, stop) in sorted(blocks.items()) + sorted(segments.items()):
        emit(f"i_{name}_ua", start * 1e6)
        emit(f"i_{name}_move_ua", (stop - start) * 1e6)


def _find(vectors, name):
    for key in vectors:
        if key.lower() == name:
            return key
    raise MeasureError(f"no vector {name}")


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Review benches and review runs")
    commands = parser.add_subparsers(dest="command", required=True)
    for bench in ("ladder", "settle"):
        post = commands.add_parser(bench, help=f"figures of one {bench} run")
        post.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    for target, corners in (("tune", TUNE_CORNERS), ("railtune", RAIL_CORNERS),
                            ("railband", RAIL_CORNERS)):
        review = commands.add_parser(target, help=f"make {target}")
        review.add_argument("--corners", default=" ".join(corners))
        review.add_argument("--build", default=f"build/{target}")
        review.add_argument("--schematic", action="store_true", help="the core from its schematic")
    args = parser.parse_args(argv)

    if args.command in ("tune", "railtune", "railband"):
        options = ["--schematic"] if args.schematic else []
        if args.command == "tune":
            return tune_review(args.corners.split(), Path(args.build), *options)
        return rail_review(args.command, args.corners.split(), Path(args.build), *options)

    folder = Path(args.folder)
    try:
        if args.command == "ladder":
            ladder(folder)
        else:
            settle(folder)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
