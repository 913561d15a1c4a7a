# =============================================================================
# datasheet.py    Datasheet and its plots from the sign-off run
# =============================================================================

import argparse
import csv
import json
import math
import subprocess
import sys
import textwrap
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt
import numpy as np

from ikatank import model
from ikatank.measure import MeasureError, crossings, cycle_peaks, finite_number, read_raw
from ikatank.post import BAND_CODES, CHANNELS_HZ
from ikatank.post import tune_grid, tuning_curves
from ikatank.runs import CURVES_HEADER, check_printed, config_entries, figure, read_figures, tuning_summary
from ikatank.tuning import FIT_HALF_SPAN_V

ROOT = Path(__file__).resolve().parent.parent
GENERATOR = "ikatank/datasheet.py"
RUN = "build/signoff/ikatank"
MC_SAMPLES = "build/mc/samples.csv"
CURVES = "build/tune/curves.csv"
README = "README.md"
CONFIG = "signoff/ikatank.toml"
DOC = "doc"
DATASHEET = "datasheet.rst"
LAYOUT_PNG = "osc_core_layout.png"
TYPICAL = "tt"

FIGURE_SIZE = (6, 3.5)
DPI = 100
PN_OFFSETS = np.logspace(4, 7, 61)
PN_LIMIT_OFFSET = 1e6
SHORTEST_CODE_S = 0.5e-9
WIDTH = 78
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
SAMPLES_HEADER = ["corner", "sample", "trip_v", "code", "amp_v"]
CONDUCTION = ("angle_n_deg", "angle_p_deg", "i1_i0_n", "i1_i0_p")
TUNE_ROWS = ("tune_overlap", "tune_coverage", "kvco_max", "amplitude_tuned_low", "amplitude_tuned_high")
FM_PREFIX, FM_SUFFIX = "pn_fm_", "_dbc"

# Bench conditions that the run does not record
REFERENCE_CURRENT = ("20 uA in parallel with 1 MOhm from a supply held at VDD, 20.8 uA to 21.2 uA "
                     "into IREF over the corners (standby bench's operating point)")
COIL = "3 nH differential, Q of 8, off chip"
LO_LOAD = "50 fF on LOP and on LON"
CLOCK = "32 MHz on CLK"

# Pin state while EN is low, by the pin names of the README's port table
STANDBY = {
    "VDD, VSS":   "supplied, standby current only",
    "EN":         "low",
    "CLK":        "may keep running",
    "B[2:0]":     "may change",
    "VTUNE":      "leakage only, the tuning node is held at VCM_REF",
    "VCM_REF":    "must stay driven",
    "VPK_REF":    "must stay driven",
    "IREF":       "20 uA, keeps NBIAS up",
    "OUTP, OUTN": "at VDD, no current",
    "LOP, LON":   "at VDD through the buffer loads",
    "CODE[4:0]":  "31",
    "DONE":       "low",
}

UNITS = {
    "_hz": "Hz", "_ohm": "Ohm", "_a": "A", "_v": "V", "_deg": "deg", "_a2hz": "A^2/Hz", "_c": "C",
}


# -----------------------------------------------------------------------------
# Inputs
# -----------------------------------------------------------------------------

def need_file(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    return path


def row_named(rows, name):
    found = [row for row in rows if row.get("name") == name]
    if len(found) != 1:
        raise MeasureError(f"configuration: {len(found)} rows named {name}, expected one")
    return found[0]


def verdict(run):
    path = need_file(Path(run) / "report.json")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise MeasureError(f"{path}: {error}") from error
    if not isinstance(report, dict) or not isinstance(report.get("verdict"), str):
        raise MeasureError(f"{path}: no verdict")
    return report["verdict"]


def read_values(run, rows, corners):
    """Values of each row at each corner, from the run's values.csv."""
    path = need_file(Path(run) / "spec" / "values.csv")
    by_name = {row["name"]: row for row in rows}
    values = {}
    with open(path, newline="") as table:
        lines = list(csv.reader(table))
    if not lines or lines[0] != VALUES_HEADER:
        raise MeasureError(f"{path}: header is not {','.join(VALUES_HEADER)}")
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != len(VALUES_HEADER):
            raise MeasureError(f"{path}:{number}: {len(line)} fields, expected {len(VALUES_HEADER)}")
        name, where, text, unit, _ = line
        if name not in by_name:
            raise MeasureError(f"{path}:{number}: no row named {name!r} in the configuration")
        corner = where.split(",")[0].strip()
        if corner not in corners:
            raise MeasureError(f"{path}:{number}: {where!r} names no corner of the configuration")
        if unit != by_name[name].get("unit", ""):
            raise MeasureError(f"{path}:{number}: unit {unit!r} of {name}, "
                               f"configuration has {by_name[name].get('unit', '')!r}")
        value = finite_number(text, f"{path}:{number}")
        values.setdefault((name, corner), []).append(value)
    return values


def read_statuses(run, rows):
    """Status of each row as the run's table.md states it, matched in order."""
    path = need_file(Path(run) / "spec" / "table.md")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip().startswith("|")]
    cells = [[cell.strip() for cell in line.strip("|").split("|")] for line in lines[2:]]
    if len(cells) != len(rows):
        raise MeasureError(f"{path}: {len(cells)} rows, the configuration has {len(rows)}")
    statuses = {}
    for row, line in zip(rows, cells):
        if len(line) != 8 or line[0] != row.get("about", row["name"]):
            raise MeasureError(f"{path}: line {line[:1]} does not match row {row['name']}")
        status = line[7].removesuffix(" (stretch)")
        if status.startswith("met"):
            statuses[row["name"]] = "met"
        elif status.startswith("missed"):
            statuses[row["name"]] = "**unmet**"
        elif status.startswith("not measured"):
            statuses[row["name"]] = "**unmet**, not measured"
        else:
            raise MeasureError(f"{path}: status {line[7]!r} of {row['name']} not understood")
    return statuses


def figures(run, bench, corner, names, log="post.log"):
    path = need_file(Path(run) / "spec" / bench / corner / log)
    return {name: figure(path, name) for name in names}


def model_parameters(run, corner):
    return model.load_parameters(need_file(Path(run) / "spec" / "model" / corner / "parameters.json"))


def mismatch_samples(path):
    """Calibrated amplitudes of the mismatch samples, by corner."""
    path = need_file(path)
    with open(path, newline="") as table:
        lines = list(csv.reader(table))
    if not lines or lines[0] != SAMPLES_HEADER:
        raise MeasureError(f"{path}: header is not {','.join(SAMPLES_HEADER)}")
    amplitudes = {}
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != len(SAMPLES_HEADER):
            raise MeasureError(f"{path}:{number}: {len(line)} fields, expected {len(SAMPLES_HEADER)}")
        try:
            value = float(line[4])
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {line[4]!r} is not a number") from error
        if not math.isfinite(value):
            raise MeasureError(f"{path}:{number}: {line[4]} is not finite")
        amplitudes.setdefault(line[0], []).append(value)
    if not amplitudes:
        raise MeasureError(f"{path}: no samples")
    return {corner: np.array(values) for corner, values in amplitudes.items()}


def readme_section(heading, readme):
    path = need_file(readme)
    lines = path.read_text().splitlines()
    if heading not in lines:
        raise MeasureError(f"{path}: no heading {heading!r}")
    start = lines.index(heading) + 1
    stop = next((index for index in range(start, len(lines)) if lines[index].startswith("## ")),
                len(lines))
    return lines[start:stop]


def block_diagram(readme):
    lines = readme_section("## 1. Block diagram", readme)
    fences = [index for index, line in enumerate(lines) if line.startswith("```")]
    if len(fences) < 2:
        raise MeasureError(f"{readme}: the block diagram has no fenced block")
    return lines[fences[0] + 1:fences[1]]


def pins(readme):
    """Pin, direction and description from the README's port table."""
    section = readme_section("## 4. Ports", readme)
    start = next((index for index, line in enumerate(section) if line.startswith("|")), len(section))
    stop = next((index for index in range(start, len(section)) if not section[index].startswith("|")),
                len(section))
    table = [[cell.strip() for cell in line.strip("|").split("|")] for line in section[start + 2:stop]]
    if [line[0] for line in table] != list(STANDBY):
        raise MeasureError(f"{readme}: pins {[line[0] for line in table]} differ from "
                           f"the standby table's {list(STANDBY)}")
    return table


def commit(root=ROOT):
    """Short commit and whether the tree differs from it, outputs of this script aside."""
    def git(*arguments):
        result = subprocess.run(["git", *arguments], cwd=root, capture_output=True, text=True)
        if result.returncode != 0:
            raise MeasureError(f"git {' '.join(arguments)}: {result.stderr.strip()}")
        return result.stdout.strip()

    head = git("rev-parse", "--short", "HEAD")
    changes = git("status", "--porcelain", "--", ".", f":(exclude){DOC}/{DATASHEET}",
                  f":(exclude,glob){DOC}/datasheet_*.png")
    return head, bool(changes)


def settled_code(time, code):
    """Code with the glitches of bit skew merged into the code that follows.

    The bits switch a few ps apart, so a code change can read as a one-sample
    code in between (16 to 24 to 8). Runs shorter than SHORTEST_CODE_S take
    the next run's code.
    """
    code = np.array(code)
    changes = np.flatnonzero(np.diff(code)) + 1
    starts = np.concatenate(([0], changes))
    stops = np.concatenate((changes, [code.size]))
    for start, stop in reversed(list(zip(starts, stops))):
        if stop < code.size and time[stop] - time[start] < SHORTEST_CODE_S:
            code[start:stop] = code[stop]
    return code


def calibration_trace(run):
    """Envelope and tail code at tt from EN on, and the time of DONE, in ns after EN."""
    raw = need_file(Path(run) / "spec" / "calibrate" / TYPICAL / "calibrate.raw")
    bits = [f"v(code{bit})" for bit in range(model.CODE_BITS)]
    time, v = read_raw(raw, ["v(outp)", "v(outn)", "v(done)", "v(en)", "v(vdd)", *bits])
    vdd = float(np.median(v["v(vdd)"]))
    enable = crossings(time, v["v(en)"] - vdd / 2)
    done = crossings(time, v["v(done)"] - vdd / 2)
    if enable.size == 0 or done.size == 0:
        raise MeasureError(f"{raw}: EN or DONE never rises")
    times, peaks = cycle_peaks(time, v["v(outp)"] - v["v(outn)"], enable[0], time[-1])
    after = time >= enable[0]
    code = sum((v[name][after] > vdd / 2) * 2 ** bit for bit, name in enumerate(bits))
    return {
        "envelope_ns": (times - enable[0]) * 1e9, "envelope_v": peaks,
        "code_ns": (time[after] - enable[0]) * 1e9, "code": settled_code(time[after], code),
        "done_ns": (done[0] - enable[0]) * 1e9,
    }


def amplitude_points(run):
    """Model curve at tt and the transistor points of the same run."""
    names = ("held_code", "held_amp_v", "transistor_code", "transistor_amp_v", "model_code",
             "model_amp_v", "trip_v")
    return {
        "curve": model.amplitude_curve(model_parameters(run, TYPICAL)),
        **figures(run, "model", TYPICAL, names, log="command.log"),
        "code0_v": figures(run, "code0", TYPICAL, ("amp_diff_v",))["amp_diff_v"],
        "full_v": figures(run, "startup", TYPICAL, ("amp31_v",))["amp31_v"],
    }


def band_frequencies(run, corners):
    names = [f"f{code}_ghz" for code in BAND_CODES]
    return {corner: [figures(run, "band", corner, names)[name] for name in names]
            for corner in corners}


def fm_terms(run, corner, parameters):
    """FM terms at 1 MHz that the model bench printed, by source group.

    The model prints them exactly when its parameters hold the fine-tuning
    table, so one without the other is an error.
    """
    path = need_file(Path(run) / "spec" / "model" / corner / "command.log")
    terms = {name.removeprefix(FM_PREFIX).removesuffix(FM_SUFFIX): value
             for name, value in read_figures(path).items()
             if name.startswith(FM_PREFIX) and name.endswith(FM_SUFFIX)}
    if "tuning" in parameters and not terms:
        raise MeasureError(f"{path}: no {FM_PREFIX}*{FM_SUFFIX} figure, although the model's "
                           "parameters hold a fine-tuning table")
    if terms and "tuning" not in parameters:
        raise MeasureError(f"{path}: FM terms printed, but the model's parameters hold no "
                           "fine-tuning table")
    return terms


def fm_curve(terms, offsets=PN_OFFSETS):
    """Sum of the FM terms against offset; each falls as 1/df^2 from its 1 MHz value."""
    total = sum(10 ** (value / 10) for value in terms.values())
    return 10 * np.log10(total) - 20 * np.log10(np.asarray(offsets) / PN_LIMIT_OFFSET)


def phase_noise_curves(run, corners):
    """Estimate at 1 MHz at every corner, the FM terms, and the curves at tt and at the worst corner."""
    estimates = {corner: figures(run, "model", corner, ("pn_1mhz_dbc",), log="command.log")["pn_1mhz_dbc"]
                 for corner in corners}
    worst = max(estimates, key=estimates.get)
    parameters = {corner: model_parameters(run, corner) for corner in corners}
    fm = {corner: fm_terms(run, corner, parameters[corner]) for corner in corners}
    shown = dict.fromkeys((TYPICAL, worst))
    return {
        "worst": worst, "estimates": estimates, "fm": fm,
        "parameters": {corner: parameters[corner] for corner in shown},
        "curves": {corner: model.phase_noise_curve(parameters[corner], PN_OFFSETS) for corner in shown},
        "fm_curves": {corner: fm_curve(fm[corner]) for corner in shown if fm[corner]},
    }


def read_curves(path):
    """Tuning curves of make tune, by corner: the grid, and frequency and KVCO by band code."""
    path = need_file(path)
    with open(path, newline="") as table:
        lines = list(csv.reader(table))
    if not lines or lines[0] != CURVES_HEADER:
        raise MeasureError(f"{path}: header is not {','.join(CURVES_HEADER)}")
    points = {}
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != len(CURVES_HEADER):
            raise MeasureError(f"{path}:{number}: {len(line)} fields, expected {len(CURVES_HEADER)}")
        corner, code, *values = line
        if code not in {str(band) for band in BAND_CODES}:
            raise MeasureError(f"{path}:{number}: band code {code!r}")
        volts, frequency, kvco = (finite_number(text, f"{path}:{number}") for text in values)
        points.setdefault(corner, {}).setdefault(int(code), []).append((volts, frequency * 1e9, kvco * 1e6))
    grid = tune_grid()
    curves = {}
    for corner, codes in points.items():
        if sorted(codes) != list(BAND_CODES):
            raise MeasureError(f"{path}: band codes {sorted(codes)} at {corner}, expected all eight")
        curves[corner] = {}
        for code in BAND_CODES:
            volts, values, slopes = np.array(codes[code]).T
            if volts.size != grid.size or not np.allclose(volts, grid, atol=1e-6):
                raise MeasureError(f"{path}: code {code} at {corner} is not on the "
                                   f"{grid[0]:g} V to {grid[-1]:g} V grid")
            curves[corner][code] = (values, slopes)
    return grid, curves


def worst_corner(values, name, corners, sense):
    """Corner of the worst value of a row, over the corners that have one."""
    found = [(values[(name, corner)][0], corner) for corner in corners if (name, corner) in values]
    if not found:
        raise MeasureError(f"values.csv: no value of {name}")
    return (min if sense == "min" else max)(found)[1]


def tuning_inputs(run, curves_path, rows, values, corners):
    """Tune rows, and the curves at tt and at the worst corners of overlap and KVCO."""
    chosen = [row_named(rows, name) for name in TUNE_ROWS]
    overlap = worst_corner(values, "tune_overlap", corners, "min")
    kvco = worst_corner(values, "kvco_max", corners, "max")
    stored = None
    curves, sources = {}, {}
    for corner in dict.fromkeys((TYPICAL, overlap, kvco)):
        folder = Path(run) / "spec" / "tune" / corner
        if folder.is_dir():
            grid, curves[corner] = tuning_curves(folder)
            check_printed(tuning_summary(grid, curves[corner]), curves[corner],
                          read_figures(need_file(folder / "post.log")), str(folder))
            sources[corner] = f"the tune bench of the run in {shown_path(run)}"
        else:
            if stored is None:
                stored = read_curves(curves_path)
            _, table = stored
            if corner not in table:
                raise MeasureError(f"no tuning curves at {corner}: the run has no {folder} and "
                                   f"{curves_path} lacks the corner")
            curves[corner] = table[corner]
            sources[corner] = f"make tune's curves in {shown_path(curves_path)}"
    return {
        "rows": chosen, "grid": tune_grid(), "curves": curves, "sources": sources,
        "overlap_corner": overlap, "kvco_corner": kvco,
        "kvco_limit": row_named(rows, "kvco_max")["max"],
    }


# -----------------------------------------------------------------------------
# Plots
# -----------------------------------------------------------------------------

def new_figure(rows=1):
    canvas, axes = plt.subplots(rows, 1, figsize=FIGURE_SIZE, sharex=True, squeeze=False)
    return canvas, axes[:, 0]


def save(canvas, path, run):
    canvas.text(0.995, 0.005, GENERATOR, ha="right", va="bottom", fontsize=6, color="0.5")
    canvas.tight_layout(rect=(0, 0.03, 1, 1))
    canvas.savefig(path, dpi=DPI, metadata={"Software": GENERATOR, "Source": str(run)})
    plt.close(canvas)


def plot_calibration(trace, path, source):
    canvas, (upper, lower) = new_figure(2)
    upper.plot(trace["envelope_ns"], trace["envelope_v"], color="C0", linewidth=1)
    upper.set_ylabel("amplitude (V)")
    lower.step(trace["code_ns"], trace["code"], where="post", color="C1", linewidth=1)
    lower.set_ylabel("tail code")
    lower.set_xlabel("time after EN (ns)")
    lower.set_ylim(-1, model.FULL_CODE + 2)
    lower.set_yticks([0, 8, 16, 24, 31])
    for axis in (upper, lower):
        axis.axvline(trace["done_ns"], color="0.3", linestyle="--", linewidth=0.8)
        axis.grid(alpha=0.3)
    lower.annotate(f"DONE {trace['done_ns']:.0f} ns", (trace["done_ns"], 20), xytext=(-4, 0),
                   textcoords="offset points", ha="right", fontsize=8)
    upper.set_title("Calibration at tt, differential peak amplitude and tail code", fontsize=9)
    save(canvas, path, source)


def plot_amplitude(points, path, source):
    canvas, (axis,) = new_figure()
    axis.plot(range(model.FULL_CODE + 1), points["curve"], color="C0", linewidth=1, label="model")
    axis.plot([points["model_code"]], [points["model_amp_v"]], "o", color="C0", fillstyle="none",
              markersize=10, label="model, calibrated")
    axis.plot([0, model.FULL_CODE], [points["code0_v"], points["full_v"]], "s", color="C2",
              label="code0 and startup benches")
    axis.plot([points["held_code"]], [points["held_amp_v"]], "D", color="C3", label="held code")
    axis.plot([points["transistor_code"]], [points["transistor_amp_v"]], "^", color="C1",
              label="whole circuit, calibrated")
    axis.axhline(points["trip_v"], color="0.3", linestyle="--", linewidth=0.8)
    axis.annotate(f"trip {points['trip_v']:.3f} V", (model.FULL_CODE, points["trip_v"]),
                  xytext=(0, -10), textcoords="offset points", ha="right", fontsize=8)
    axis.set_xlabel("tail code")
    axis.set_ylabel("differential peak (V)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, loc="upper left")
    axis.set_title("Amplitude against tail code at tt", fontsize=9)
    save(canvas, path, source)


def plot_band(frequencies, path, source, low, high):
    markers = "os^vD<>p"
    canvas, (axis,) = new_figure()
    for index, (corner, values) in enumerate(frequencies.items()):
        axis.plot(list(BAND_CODES), values, marker=markers[index % len(markers)], markersize=4,
                  fillstyle="none", linewidth=1, label=corner)
    axis.axhline(high, color="0.3", linestyle="--", linewidth=0.8,
                 label=f"at least {high:.2f} at code 0")
    axis.axhline(low, color="0.3", linestyle=":", linewidth=0.8,
                 label=f"at most {low:.2f} at code {BAND_CODES[-1]}")
    axis.set_xlabel("band code B[2:0]")
    axis.set_ylabel("frequency (GHz)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, loc="upper right")
    axis.set_title("Frequency against band code, full tail code", fontsize=9)
    save(canvas, path, source)


def plot_phase_noise(noise, path, source, limit):
    canvas, (axis,) = new_figure()
    for index, (corner, curve) in enumerate(noise["curves"].items()):
        axis.semilogx(PN_OFFSETS, curve, linewidth=1, color=f"C{index}",
                      label=f"{corner}, {noise['estimates'][corner]:.1f} dBc/Hz at 1 MHz")
        if corner in noise["fm_curves"]:
            axis.semilogx(PN_OFFSETS, noise["fm_curves"][corner], linewidth=0.8, linestyle=":",
                          color=f"C{index}", label=f"{corner}, FM terms")
    axis.plot([PN_LIMIT_OFFSET], [limit], "v", color="C3", label=f"limit {limit:g} dBc/Hz")
    axis.set_xlabel("offset (Hz)")
    axis.set_ylabel("phase noise (dBc/Hz)")
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=7, loc="upper right")
    axis.set_title("Phase noise, model estimate", fontsize=9)
    save(canvas, path, source)


def plot_pn_tuning(noise, path, source, limit):
    """L(1 MHz) against the tuning node at tt and at the worst corner, every band code in the lock range."""
    canvas, (axis,) = new_figure()
    swept = {corner: parameters for corner, parameters in noise["parameters"].items() if "tuning" in parameters}
    if not swept:
        axis.text(0.5, 0.5, "no fine-tuning table in the model bench's parameters",
                  ha="center", transform=axis.transAxes, fontsize=8)
    for index, (corner, parameters) in enumerate(swept.items()):
        rows = model.phase_noise_sweep(parameters)
        bands = sorted({row["band"] for row in rows})
        for band in bands:
            points = [row for row in rows if row["band"] == band]
            axis.plot([row["tune_v"] for row in points], [row["pn_1mhz_dbc"] for row in points],
                      color=f"C{index}", linewidth=0.8, label=corner if band == bands[0] else None)
        point = model.worst(rows)
        axis.plot([point["tune_v"]], [point["pn_1mhz_dbc"]], "o", color=f"C{index}", markersize=4,
                  label=f"{corner} worst, {point['pn_1mhz_dbc']:.1f} dBc/Hz (band code {point['band']})")
    axis.axhline(limit, color="C3", linestyle=":", linewidth=0.8, label=f"limit {limit:g} dBc/Hz")
    axis.set_xlabel("tuning node (V)")
    axis.set_ylabel("phase noise at 1 MHz (dBc/Hz)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, loc="lower left")
    axis.set_title("Phase noise against tuning, model estimate", fontsize=9)
    save(canvas, path, source)


def plot_tuning(tuning, path, source):
    canvas, (axis,) = new_figure()
    grid = tuning["grid"]
    corners = list(dict.fromkeys((TYPICAL, tuning["overlap_corner"])))
    # Solid lines in two colours, since dashes add a fifth to the file.
    for index, corner in enumerate(corners):
        for code, (values, _) in tuning["curves"][corner].items():
            axis.plot(grid, values / 1e9, color=f"C{index}", linewidth=0.8,
                      label=corner if code == 0 else None)
            if index == 0:
                axis.annotate(str(code), (grid[-1], values[-1] / 1e9), xytext=(3, 0),
                              textcoords="offset points", va="center", fontsize=6)
    for edge in CHANNELS_HZ:
        axis.axhline(edge / 1e9, color="C3", linestyle=":", linewidth=0.8)
    axis.plot([], [], ":", color="C3", linewidth=0.8,
              label=f"{CHANNELS_HZ[0] / 1e9:.2f} and {CHANNELS_HZ[1] / 1e9:.2f} GHz")
    axis.set_xlabel("tuning node (V)")
    axis.set_ylabel("frequency (GHz)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, loc="upper left")
    axis.set_title("Tuning curves of band codes 0 (top) to 7", fontsize=9)
    save(canvas, path, source)


def plot_kvco(tuning, path, source):
    # A band for the eight codes and one line for the steepest, since sixteen
    # wavy lines make a PNG of 100 kB.
    canvas, (axis,) = new_figure()
    grid, limit = tuning["grid"], tuning["kvco_limit"]
    corners = list(dict.fromkeys((TYPICAL, tuning["kvco_corner"])))
    highest = limit
    for index, corner in enumerate(corners):
        kvco = np.array([np.abs(slopes) / 1e6 for _, slopes in tuning["curves"][corner].values()])
        steepest = int(np.argmax(kvco.max(axis=1)))
        highest = max(highest, kvco.max())
        axis.fill_between(grid, kvco.min(axis=0), kvco.max(axis=0), color=f"C{index}", alpha=0.25,
                          linewidth=0, label=f"{corner}, codes 0 to 7")
        axis.plot(grid, kvco[steepest], color=f"C{index}", linewidth=0.8,
                  label=f"{corner}, code {list(tuning['curves'][corner])[steepest]}")
    axis.axhline(limit, color="C3", linestyle=":", linewidth=0.8, label=f"at most {limit:g} MHz/V")
    axis.set_xlabel("tuning node (V)")
    axis.set_ylabel("KVCO (MHz/V)")
    axis.set_ylim(0, highest * 1.3)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, loc="upper left", ncol=3)
    axis.set_title("KVCO against the tuning node", fontsize=9)
    save(canvas, path, source)


def plot_mismatch(amplitudes, path, source, low, high):
    everything = np.concatenate(list(amplitudes.values()))
    edges = np.arange(everything.min() - 0.0025, everything.max() + 0.005, 0.005)
    canvas, (axis,) = new_figure()
    for corner, values in amplitudes.items():
        axis.hist(values, bins=edges, alpha=0.6, label=f"{corner}, {values.size} samples")
    for limit in (low, high):
        axis.axvline(limit, color="0.3", linestyle="--", linewidth=0.8)
    axis.set_xlim(min(low, edges[0]) - 0.02, max(high, edges[-1]) + 0.02)
    axis.set_xlabel("calibrated differential peak (V)")
    axis.set_ylabel("samples")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, loc="upper right")
    axis.set_title("Calibrated amplitude under mismatch", fontsize=9)
    save(canvas, path, source)


# -----------------------------------------------------------------------------
# Text
# -----------------------------------------------------------------------------

def number(value, unit=""):
    if not unit and value == round(value) and abs(value) < 1e6:
        return str(int(value))
    return f"{value:#.4g}".rstrip(".")


def limit_text(row):
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}"
    if "min" in row:
        return f"at least {row['min']:g}"
    return f"at most {row['max']:g}"


def simple_table(header, lines):
    """RST simple table, one line a row; the first column must never be empty."""
    widths = [max(len(str(line[column])) for line in [header, *lines]) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    text = lambda line: "  ".join(str(cell).ljust(width) for cell, width in zip(line, widths)).rstrip()
    return [rule, text(header), rule, *(text(line) for line in lines), rule]


def list_table(header, lines, widths):
    text = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for line in [header, *lines]:
        text += [f"   * - {line[0]}", *(f"     - {cell}" for cell in line[1:])]
    return text


def spec_table(rows, corners, values, statuses):
    header = ["Row", "Parameter", "Limit", "Unit", *corners, "Status"]
    lines = []
    for row in rows:
        cells = []
        for corner in corners:
            found = values.get((row["name"], corner), [])
            unit = row.get("unit", "")
            if len(found) > 1:
                cells.append(f"{number(min(found), unit)} to {number(max(found), unit)}")
            else:
                cells.append(number(found[0], unit) if found else "")
        status = statuses[row["name"]] + (", stretch" if row.get("stretch") else "")
        lines.append([row["name"], row.get("about", ""), limit_text(row), row.get("unit", ""),
                      *cells, status])
    return simple_table(header, lines)


def quantity_unit(name):
    for suffix, unit in UNITS.items():
        if name.endswith(suffix):
            return unit
    return ""


def parameter_table(parameters, result):
    lines = []
    for name, meaning in model.PARAMETERS.items():
        value = parameters[name]
        shown = ", ".join(f"{item:.4g}" for item in value) if isinstance(value, list) else f"{value:.4g}"
        lines.append([name, shown, quantity_unit(name), meaning])
    lines += [
        ["noise_factor", f"{result['noise_factor']:.4g}", "", "excess noise factor F, derived"],
        ["corner_hz", f"{result['corner_hz']:.4g}", "Hz", "1/f^3 corner, derived"],
        ["power_dbm", f"{result['power_dbm']:.4g}", "dBm", "tank signal power, derived"],
        ["pn_1mhz_dbc", f"{result['pn_1mhz_dbc']:.4g}", "dBc/Hz", "estimate at 1 MHz offset"],
    ]
    return simple_table(["Input", "Value", "Unit", "Meaning"], lines)


def shown_path(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


# -----------------------------------------------------------------------------
# Datasheet
# -----------------------------------------------------------------------------

def row_corners(rows, name, corners):
    """The corners that the row of this name runs at, in the configuration's order; every
    corner where the configuration has no such row."""
    chosen = next((row.get("corners", corners) for row in rows if row["name"] == name), corners)
    unknown = [corner for corner in chosen if corner not in corners]
    if unknown:
        raise MeasureError(f"row {name}: no corner {', '.join(unknown)}")
    return [corner for corner in corners if corner in chosen]


def gather(run, samples, config, curves=CURVES, readme=ROOT / README):
    """Every input, read and checked ahead of any output."""
    rows = config_entries(config, "spec")
    corner_table = config_entries(config, "corner")
    corners = [corner["name"] for corner in corner_table]
    if TYPICAL not in corners:
        raise MeasureError(f"{config}: no corner {TYPICAL}")
    mismatch = row_named(rows, "amplitude_mismatch")
    values = read_values(run, rows, corners)
    return {
        "run": shown_path(run), "samples": shown_path(samples), "config": config,
        "rows": rows, "corners": corner_table,
        "verdict": verdict(run),
        "values": values,
        "statuses": read_statuses(run, rows),
        "pins": pins(readme), "diagram": block_diagram(readme), "commit": commit(),
        "typical": model_parameters(run, TYPICAL),
        "calibration": calibration_trace(run),
        "amplitude": amplitude_points(run),
        "band": band_frequencies(run, corners),
        "band_limits": (row_named(rows, "band_low")["max"], row_named(rows, "band_high")["min"]),
        "noise": phase_noise_curves(run, corners),
        "noise_limit": row_named(rows, "phase_noise")["max"],
        "mismatch": mismatch_samples(samples),
        "mismatch_limits": (mismatch["min"], mismatch["max"]),
        "tuning": tuning_inputs(run, Path(curves), rows, values, corners),
        # the conduction rows run at the corners of their own rows only
        "conduction": {corner: figures(run, "conduction", corner, CONDUCTION, "command.log")
                       for corner in row_corners(rows, "conduction_nmos", corners)},
    }


def draw(found, doc):
    doc = Path(doc)
    doc.mkdir(parents=True, exist_ok=True)
    run, samples = found["run"], found["samples"]
    plot_calibration(found["calibration"], doc / "datasheet_calibration.png", run)
    plot_amplitude(found["amplitude"], doc / "datasheet_amplitude.png", run)
    plot_band(found["band"], doc / "datasheet_band.png", run, *found["band_limits"])
    plot_phase_noise(found["noise"], doc / "datasheet_phase_noise.png", run, found["noise_limit"])
    plot_mismatch(found["mismatch"], doc / "datasheet_mismatch.png", samples, *found["mismatch_limits"])
    plot_tuning(found["tuning"], doc / "datasheet_tuning.png", run)
    plot_kvco(found["tuning"], doc / "datasheet_kvco.png", run)
    plot_pn_tuning(found["noise"], doc / "datasheet_pn_tuning.png", run, found["noise_limit"])


def conduction_text(conduction):
    """What the conduction bench measured, pair by pair."""
    typical = conduction[TYPICAL]
    widest = {side: max(conduction, key=lambda corner: conduction[corner][f"angle_{side}_deg"])
              for side in "np"}
    parts = []
    for side, name in (("n", "NMOS"), ("p", "PMOS")):
        corner = widest[side]
        parts.append(f"the {name} pair for {typical[f'angle_{side}_deg']:.0f} deg at {TYPICAL} "
                     f"(I1/I0 {typical[f'i1_i0_{side}']:.2f}) and up to "
                     f"{conduction[corner][f'angle_{side}_deg']:.0f} deg at {corner}")
    return ("At the calibrated code of tt, measured on the extracted core, each pair stays above "
            "10 % of its peak drain current for part of the period: " + ", and ".join(parts) +
            ". A half sine is 168.5 deg, so the NMOS pair runs near class C at tt and the PMOS "
            "pair in class B.")


def paragraph(text, indent=""):
    return textwrap.wrap(text, WIDTH, initial_indent=indent, subsequent_indent=indent) + [""]


def description(found):
    return [
        *paragraph(
            "ikatank is the 2.44 GHz local oscillator of a Bluetooth Low Energy radio on SKY130. "
            "It is a complementary cross-coupled LC oscillator whose pairs' gates are AC-coupled "
            "through MIM capacitors and biased through resistors. A 3.6 pF MIM holds the NMOS "
            "common source."),
        *paragraph(conduction_text(found["conduction"])),
        *paragraph(
            "The amplitude is calibrated at every rising edge of EN. The core starts at full tail "
            "code, and a binary search over the 5-bit tail DAC then finds the lowest code whose "
            "differential peak amplitude reaches the trip set by VPK_REF. A peak detector, a "
            "replica follower and a StrongARM comparator give each decision, and a common-mode "
            "loop holds the outputs at VCM_REF. DONE is asserted when the code is final, and the "
            "code then stays fixed until EN falls. The NMOS pair's gate bias VBN reaches the core "
            "through a low-pass near 47 kHz, which a switch bypasses until DONE, so that VBN "
            "follows the search's code steps and its reference noise is filtered afterwards. A "
            "resistor-loaded buffer drives the LO outputs. While EN is low every bias branch is "
            "off."),
        *paragraph(
            "B[2:0] selects one of eight bands of the tank's switched capacitance, and VTUNE then "
            "tunes the frequency within the band through varactors (section 5)."),
        *paragraph("The block diagram is shown below."),
        "::",
        "",
        *("   " + line if line.strip() else "" for line in found["diagram"]),
    ]


def pin_section(found):
    lines = [[pin, direction, text, STANDBY[pin]] for pin, direction, text in found["pins"]]
    return [*paragraph("The pins of ikatank are listed below with the state of each while EN is low."),
            *list_table(["Pin", "Direction", "Description", "While EN is low"], lines, (12, 10, 58, 20))]


def conditions(found):
    corners = found["corners"]
    nominal = next(corner for corner in corners if corner["name"] == TYPICAL)
    supplies = [corner["vdd"] for corner in corners]
    temperatures = [corner["temp"] for corner in corners]
    typical = found["typical"]
    table = simple_table(["Parameter", "Value"], [
        ["VDD", f"{min(supplies):g} V to {max(supplies):g} V, {nominal['vdd']:g} V nominal"],
        ["Temperature", f"{min(temperatures):g} C to {max(temperatures):g} C, "
                        f"{nominal['temp']:g} C nominal"],
        ["IREF", REFERENCE_CURRENT],
        ["VCM_REF", f"{typical['vcm_ref_v']:g} V"],
        ["VPK_REF", f"{typical['vpk_ref_v']:g} V"],
        ["Coil", COIL],
        ["LO load", LO_LOAD],
        ["Clock", CLOCK],
    ])
    corner_lines = [[corner["name"], corner["process"], f"{corner['vdd']:g}", f"{corner['temp']:g}",
                     corner.get("res", "typical"), corner.get("cap", "typical")] for corner in corners]
    return [*paragraph("The IP is specified under the conditions below."), *table, "",
            *paragraph(f"Every row is judged at the corners below, from {found['config']}."),
            *simple_table(["Corner", "Process", "VDD (V)", "Temperature (C)", "Resistors",
                           "Capacitors"], corner_lines)]


def specification(found):
    head, dirty = found["commit"]
    tree = "with uncommitted changes in the working tree" if dirty else "with a clean working tree"
    unmet = [row["name"] for row in found["rows"] if found["statuses"][row["name"]] != "met"]
    names = [corner["name"] for corner in found["corners"]]
    text = [
        *paragraph(f"The sign-off verdict is {found['verdict']}. This datasheet was generated from "
                   f"the run in {found['run']} at commit {head}, {tree}."),
        *paragraph(
            "The oscillator benches simulate the core from its extracted layout and the other "
            "blocks from their schematics, and each row's parameter names its source. A row held "
            "to fewer corners is blank at the others. A mismatch row gives the mean less and plus "
            "three sigma of its samples at each corner, and a stretch row is a goal beyond the "
            "specification."),
        *paragraph("The table below gives every row with its limit and its result at each corner."),
        *spec_table(found["rows"], names, found["values"], found["statuses"]),
    ]
    if unmet:
        text += ["", *paragraph(f"Unmet rows: {', '.join(unmet)}.")]
    return text


def sources(tuning, worst):
    """Where the curves of tt and of one worst corner come from, as a sentence."""
    by_source = {}
    for corner in dict.fromkeys((TYPICAL, tuning[worst])):
        by_source.setdefault(tuning["sources"][corner], []).append(corner)
    parts = [f"{' and '.join(corners)} from {source}" for source, corners in by_source.items()]
    return "Curves at " + "; at ".join(parts) + "."


def fine_tuning(found):
    tuning, names = found["tuning"], [corner["name"] for corner in found["corners"]]
    rows = tuning["rows"]
    low, high = (number(value / 1e9) for value in CHANNELS_HZ)
    return [
        *paragraph(
            "Three groups of accumulation-mode varactors (sky130_fd_pr__cap_var_lvt) on each output "
            "tune the frequency within a band code. The wells of the lower group sit on the "
            "tuning node, and those of the middle and upper groups on followers about 0.59 V and "
            "0.74 V below it, so the C-V steps of the three groups fall in turn across the tuning "
            "range and KVCO stays nearly flat. The tuning node is held at VCM_REF while DONE is "
            "low, so every calibration is made at the same tuning point, and VTUNE then carries leakage only. At DONE the node "
            "is switched to VTUNE, whose range is 0.2 V to 1.6 V."),
        *paragraph(
            f"The ranges of adjacent band codes must overlap, and together they must cover {low} GHz "
            f"to {high} GHz at every corner, so that a phase-locked loop can reach every channel. "
            "The amplitude is calibrated at the middle of the range and is judged again after "
            "VTUNE has moved to either end. The tuning rows are given below at each corner."),
        *spec_table(rows, names, found["values"], found["statuses"]),
        "",
        *figure_block("datasheet_tuning.png",
            f"Frequency against the tuning node at a held tail code for every band code, at tt "
            f"and at {tuning['overlap_corner']}, the corner of the least overlap, with the edges of "
            f"the range that the codes must cover together. {sources(tuning, 'overlap_corner')}"),
        *figure_block("datasheet_kvco.png",
            f"KVCO against the tuning node at tt and at {tuning['kvco_corner']}, the corner of the "
            "largest KVCO. Each band spans the eight band codes, and each line is the code with "
            f"the largest KVCO. The slope is fitted to the cycles within {FIT_HALF_SPAN_V:g} V of "
            f"each point. {sources(tuning, 'kvco_corner')}"),
        *figure_block("datasheet_pn_tuning.png",
            f"Phase noise at 1 MHz against the tuning node at tt and at {found['noise']['worst']}, "
            "the corner of the highest estimate, for every band code whose carrier lies between "
            f"{low} GHz and {high} GHz, where a loop locks a BLE channel. The frozen-code amplitude, "
            "the tank loss and each node's sensitivity are taken at every point. Model estimate "
            f"from the model bench of the run in {found['run']}."),
    ]


def figure_block(name, caption):
    return [f".. figure:: {name}", "   :width: 90%", "", *paragraph(caption, "   ")]


def plots(found):
    run, samples = found["run"], found["samples"]
    trace, bench, worst = found["calibration"], found["amplitude"], found["noise"]["worst"]
    return [
        *figure_block("datasheet_calibration.png",
            f"Calibration at tt from EN to DONE ({trace['done_ns']:.0f} ns) and after, ending at "
            f"code {trace['code'][-1]}. Calibrate bench of the run in {run}, simulating the extracted core and the "
            "other blocks from their schematics."),
        *figure_block("datasheet_amplitude.png",
            "Differential peak amplitude against tail code at tt. The line is the model's "
            f"estimate from the model bench of the run in {run}. The points are transistor "
            "runs of the same run on the extracted core: code 0 (code0 bench), code 31 (startup "
            f"bench), the held code {number(bench['held_code'])} and the whole circuit's "
            f"calibrated code {number(bench['transistor_code'])} (model bench). The dashed line "
            "is the trip amplitude of the detector and comparator, from their schematics."),
        *figure_block("datasheet_band.png",
            "Frequency at each band code at full tail code and every corner, with the band "
            f"limits. Band bench of the run in {run}, extracted core."),
        *figure_block("datasheet_phase_noise.png",
            f"Phase noise against offset at tt and at {worst}, the corner of the "
            "highest estimate at 1 MHz, with the limit at 1 MHz. Model estimate from the model "
            f"bench of the run in {run} (section 7). Dotted lines give the FM terms, where the "
            "model prints them."),
        *figure_block("datasheet_mismatch.png",
            "Calibrated amplitude of each mismatch sample, with the amplitude limits dashed. "
            f"make mc run in {Path(samples).parent}. The trips come from the threshold bench "
            "with mismatch in the detector, replica and comparator (schematics), and each is "
            "mapped to the lowest held code that reaches it in the whole circuit on the "
            "extracted core."),
        *figure_block(LAYOUT_PNG,
            "Layout of osc_core, drawn by the Magic script and plotted from its GDS by "
            "make layout-png."),
    ]


def phase_noise(found):
    worst = found["noise"]["worst"]
    parameters = found["noise"]["parameters"][worst]
    return [
        *paragraph(
            "ngspice has no periodic steady-state or periodic noise analysis, so the phase noise "
            "is an estimate. Leeson's equation is evaluated at the calibrated amplitude A across "
            "the tank resistance R (signal power Ps = A^2 / 2R):"),
        "::",
        "",
        "   L(df) = 10 log[ 2FkT/Ps (1 + (f0 / 2 Q df)^2) (1 + fc / df) ]",
        "",
        *paragraph(
            "The noise factor F adds to the tank's own noise the drain noise of the pairs, "
            "weighted by their effective impulse sensitivity functions, the tail DAC's noise "
            "near twice the carrier and the excess noise of the bias resistors. The densities "
            "come from .noise runs of the devices at their conduction points, and the waveforms "
            "from a transient at a held tail code. The 1/f^3 corner fc follows from the flicker "
            "corners and the DC coefficients of the sensitivity functions."),
        *paragraph(
            f"The inputs at {worst}, the corner of the highest estimate at 1 MHz, are given below "
            f"from {found['run']}/spec/model/{worst}/parameters.json."),
        *parameter_table(parameters, model.evaluate(parameters)),
        *fm_section(found),
    ]


def fm_section(found):
    """FM terms of every corner, where the model prints them."""
    fm, names = found["noise"]["fm"], [corner["name"] for corner in found["corners"]]
    groups = list(dict.fromkeys(group for corner in names for group in fm[corner]))
    if not groups:
        return ["", *paragraph("The model bench of this run printed no FM terms.")]
    lines = [[group, *(number(fm[corner][group], "dBc/Hz") if group in fm[corner] else "" for corner in names)]
             for group in groups]
    lines.append(["total", *(number(found["noise"]["estimates"][corner], "dBc/Hz") for corner in names)])
    return [
        "",
        *paragraph(
            "Noise on the varactors' terminals and on the NMOS pair's gate bias VBN moves the "
            "frequency through their sensitivity, and a frequency-noise density S_f adds "
            "S_f / (2 df^2) to the estimate. Each term is taken from .noise at 1 MHz on the "
            "corner's own operating point. The terms at 1 MHz are given below in dBc/Hz, by "
            "source group (vbn: the VBN generator, its mirror and the reference), with the total "
            "estimate."),
        *simple_table(["Source", *names], lines),
    ]


def datasheet(found):
    sections = [
        ("1. Description", description(found)),
        ("2. Pins", pin_section(found)),
        ("3. Operating conditions", conditions(found)),
        ("4. Specification", specification(found)),
        ("5. Fine tuning", fine_tuning(found)),
        ("6. Plots", plots(found)),
        ("7. Phase-noise estimate", phase_noise(found)),
    ]
    text = [
        ".. " + "=" * 74,
        f".. {DATASHEET}    Generated by {GENERATOR}, do not edit",
        ".. " + "=" * 74,
        f".. From the sign-off run in {found['run']}. Run make datasheet to write it again.",
        "",
        "=" * 17,
        "ikatank datasheet",
        "=" * 17,
        "",
        *paragraph("2.44 GHz LO of a Bluetooth Low Energy radio, class-C LC oscillator with "
                   "amplitude calibration, SKY130."),
    ]
    for title, body in sections:
        text += [title, "=" * len(title), "", *body]
        if text[-1] != "":
            text.append("")
    return "\n".join(text).rstrip() + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet of ikatank from the sign-off run")
    parser.add_argument("--run", default=RUN, help="signoff run folder")
    parser.add_argument("--samples", default=MC_SAMPLES, help="per-sample table of make mc")
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--curves", default=CURVES, help="tuning curves of make tune, where the run has none")
    parser.add_argument("--readme", default=str(ROOT / README), help="README with the block diagram and pins")
    parser.add_argument("--doc", default=DOC, help="folder of the datasheet and its plots")
    args = parser.parse_args(argv)
    try:
        run = Path(args.run)
        if not run.is_dir():
            raise MeasureError(f"{run}: no such run folder")
        found = gather(run, Path(args.samples), args.config, Path(args.curves), Path(args.readme))
        text = datasheet(found)
    except (MeasureError, model.ModelError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    draw(found, args.doc)
    (Path(args.doc) / DATASHEET).write_text(text)
    print(f"wrote {Path(args.doc) / DATASHEET}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
