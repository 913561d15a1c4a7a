# =============================================================================
# tones.py    FM sidebands of the tone runs against the model
# =============================================================================

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from ikatank import model
from ikatank.measure import MeasureError, emit, read_raw
from ikatank.crossings import spec_rows
from ikatank.runs import binding, child_cpu_s, finish, read_figures, run_folders, simulate
from ikatank.tuning import cycle_frequencies

CONFIG = "signoff/ikatank.toml"
CORNER = "ff_hot"
TONE_HZ = 1e6
TONE_V = 0.01
WINDOW = (195e-9, 2195e-9)
AGREEMENT_DB = 1.0
SOURCES = {1: "vtune", 2: "vcm_ref"}


# -----------------------------------------------------------------------------
# Demodulation
# -----------------------------------------------------------------------------

def tone_fit(t, v, start, stop, tone_hz):
    """Carrier, peak deviation at the tone and residual of the cycle-by-cycle frequency.

    The frequency of every cycle is fitted by a carrier with a linear drift
    and a sine and cosine at the tone, over whole tone periods or more.
    """
    if (stop - start) * tone_hz < 2:
        raise MeasureError(f"{(stop - start) * tone_hz:.2f} tone periods in the window, at least 2 needed")
    times, frequencies = cycle_frequencies(t, v, start, stop)
    if times.size < 8 * (stop - start) * tone_hz:
        raise MeasureError(f"{times.size} cycles are too few to resolve a {tone_hz:g} Hz tone")
    phase = 2 * np.pi * tone_hz * times
    basis = np.column_stack([np.ones_like(times), times - times.mean(), np.cos(phase), np.sin(phase)])
    coefficients, *_ = np.linalg.lstsq(basis, frequencies, rcond=None)
    residual = frequencies - basis @ coefficients
    return float(coefficients[0]), float(math.hypot(coefficients[2], coefficients[3])), float(np.std(residual))


def sideband_dbc(deviation_hz, tone_hz):
    """Narrow-band sideband 20 log(beta / 2), beta = deviation over tone frequency."""
    try:
        return model.tone_sideband_dbc(deviation_hz, tone_hz)
    except model.ModelError as error:
        raise MeasureError(str(error)) from error


def post(folder):
    time, v = read_raw(Path(folder) / "tones.raw", ["v(outp)", "v(outn)"])
    carrier, deviation, residual = tone_fit(time, v["v(outp)"] - v["v(outn)"], *WINDOW, TONE_HZ)
    emit("carrier_ghz", carrier / 1e9)
    emit("deviation_mhz", deviation / 1e6)
    emit("fit_residual_khz", residual / 1e3)
    emit("sideband_dbc", sideband_dbc(deviation, TONE_HZ))


# -----------------------------------------------------------------------------
# Review run
# -----------------------------------------------------------------------------

def single_run(out, bench):
    folders = run_folders(out, bench, CORNER)
    if len(folders) != 1:
        raise MeasureError(f"{out}: {len(folders)} runs of {bench} at {CORNER}, expected one")
    return folders[0]


def model_sidebands(estimate):
    """Worst point of the model's phase noise, and its sideband of the tone on each source there."""
    try:
        point = {name: estimate[f"worst_{name}"] for name in ("tune_v", "band", "code", "f_hz")}
    except KeyError as error:
        raise MeasureError(f"the model's estimate has no worst point ({error})") from error
    sidebands = {name: sideband_dbc(estimate[f"tone_{name}_hz_per_v"] * TONE_V, TONE_HZ)
                 for name in SOURCES.values() if f"tone_{name}_hz_per_v" in estimate}
    if len(sidebands) != len(SOURCES):
        raise MeasureError("the model's estimate lacks a tone source")
    return point, sidebands


def comparison(model_dbc, transistor_dbc):
    """Rows of source, model, transistors and difference, and whether all agree."""
    rows = []
    for name, value in transistor_dbc.items():
        if name not in model_dbc:
            raise MeasureError(f"the model has no tone on {name}")
        rows.append((name, model_dbc[name], value, value - model_dbc[name]))
    if not rows:
        raise MeasureError("no tone runs to compare")
    return rows, all(abs(row[3]) <= AGREEMENT_DB for row in rows)


def review(build, schematic):
    options = ["--samples", "0"] + (["--schematic"] if schematic else [])
    missed = simulate(CONFIG, "model", [CORNER], build / "model", *options, "-j", "1")
    try:
        estimate = model.evaluate(model.load_parameters(single_run(build / "model", "model") / "parameters.json"))
    except model.ModelError as error:
        raise MeasureError(str(error)) from error
    point, model_dbc = model_sidebands(estimate)
    band, code = int(point["band"]), int(point["code"])

    bits = [f"b{bit}={(band >> bit) & 1}" for bit in range(3)]
    missed += simulate(CONFIG, "tones", [CORNER], build / "tones", *options, "-j", "2",
                       "--at", f"code_b={code}", "--at", f"vtune={point['tune_v']:g}",
                       *(option for bit in bits for option in ("--at", bit)),
                       "--at", f"tone_node={','.join(map(str, SOURCES))}")
    transistor_dbc = {}
    for folder in run_folders(build / "tones", "tones", CORNER):
        node = int(read_figures(folder / "run.log").get("tone_node", 0))
        if node not in SOURCES:
            raise MeasureError(f"{folder}: no tone_node figure")
        figures = read_figures(folder / "post.log")
        transistor_dbc[SOURCES[node]] = figures.get("sideband_dbc")
        if transistor_dbc[SOURCES[node]] is None or "carrier_ghz" not in figures:
            raise MeasureError(f"{folder}: no sideband_dbc or carrier_ghz figure")
        print(f"{SOURCES[node]}: carrier {figures['carrier_ghz']:.4f} GHz, model {point['f_hz'] / 1e9:.4f} GHz")

    rows, agreed = comparison(model_dbc, transistor_dbc)
    print(f"\n{CORNER}, VTUNE {point['tune_v']:.2f} V, band code {band}, tail code {code}, "
          f"{1e3 * TONE_V:g} mV at {TONE_HZ / 1e6:g} MHz, sideband 20 log(beta / 2)")
    print(f"  {'source':<10} {'model':>10} {'transistors':>12} {'difference':>11}")
    for name, value, measured, difference in rows:
        print(f"  {name:<10} {value:>10.2f} {measured:>12.2f} {difference:>+11.2f} dB")
        emit(f"{name}_difference_db", difference)
    if not agreed:
        emit("cpu_s", child_cpu_s())
        raise MeasureError(f"model and transistors differ by more than {AGREEMENT_DB:g} dB")
    return binding(missed, spec_rows(CONFIG))


def main(argv=None):
    parser = argparse.ArgumentParser(description="FM sidebands of 1 MHz tones on VTUNE and VCM_REF")
    parser.add_argument("step", nargs="?", choices=["review", "post"], default="review")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--build", default="build/tones")
    parser.add_argument("--schematic", action="store_true", help="simulate the core from its schematic")
    args = parser.parse_args(argv)
    if args.step == "review":
        return finish(lambda: review(Path(args.build), args.schematic))
    try:
        post(args.folder)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
