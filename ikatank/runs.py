# =============================================================================
# runs.py    Review runs: held-code ladder, settling, figure logs
# =============================================================================

import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from spicelib import RawRead

from ikatank.measure import (MeasureError, crossings, emit, finite_number, peak_amplitude_v, read_raw,
                             window_mean)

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


def run_folders(out, bench, corner):
    """Run folders of one bench at one corner under a signoff sim output."""
    folders = sorted(folder for folder in (Path(out) / "spec" / bench).glob(f"{corner}*")
                     if folder.name == corner or folder.name.startswith(corner + "_"))
    if not folders:
        raise MeasureError(f"{out}: no runs of {bench} at {corner}")
    return folders


def simulate(config, bench, corners, out, *options):
    """One signoff sim call, and the rows that it printed as missed.

    signoff sim also exits non-zero when a row is missed. The figures of such
    a run are still read and printed, and the caller fails at the end; any
    other failure raises here.
    """
    command = [os.environ.get("SIGNOFF", "signoff"), "sim", config, bench,
               "--corner", ",".join(corners), "--out", str(out), *options]
    print("$ " + " ".join(command), flush=True)
    result = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log = Path(out).with_suffix(".log")
    log.parent.mkdir(parents=True, exist_ok=True)
    log.write_text(result.stdout)
    missed = [line for line in result.stdout.splitlines() if re.match(r"row \S+, missed", line)]
    if result.returncode != 0 and not missed:
        raise MeasureError(f"signoff sim {bench} exited with {result.returncode}, see {log}")
    return missed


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
    parser = argparse.ArgumentParser(description="Figures of one review bench run")
    parser.add_argument("bench", choices=["ladder", "settle"])
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    folder = Path(args.folder)

    try:
        if args.bench == "ladder":
            ladder(folder)
        else:
            settle(folder)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
