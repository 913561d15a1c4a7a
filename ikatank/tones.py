# =============================================================================
# tones.py    FM sidebands of the tone runs against the model
# =============================================================================

import argparse
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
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
SOURCES = {1: "vtune", 2: "vcm_ref", 3: "vbn"}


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

def single_run(out, bench, corner):
    folders = run_folders(out, bench, corner)
    if len(folders) != 1:
        raise MeasureError(f"{out}: {len(folders)} runs of {bench} at {corner}, expected one")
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


def held_sideband(parameters, source):
    """The model's sideband of a tone on one source at the held run's own point.

    There the model's slopes are the held run's, with no carry to another
    band code, tuning voltage or tail code.
    """
    point, _, amplitude, capacitance = model.held_point(parameters)
    sensitivities = model.node_sensitivities(parameters, point, amplitude, capacitance)
    deviation = model.tone_deviation(parameters["tuning"], sensitivities, source)[0]
    return sideband_dbc(float(deviation) * TONE_V, TONE_HZ)


def tone_runs(out, corner, options, band, code, tune_v, nodes):
    """Sideband of each tone source's run at one point, by source name."""
    bits = [f"b{bit}={(band >> bit) & 1}" for bit in range(3)]
    missed = simulate(CONFIG, "tones", [corner], out, *options, "-j", str(len(nodes)),
                      "--at", f"code_b={code}", "--at", f"vtune={tune_v:g}",
                      *(option for bit in bits for option in ("--at", bit)),
                      "--at", f"tone_node={','.join(map(str, nodes))}")
    found = {}
    for folder in run_folders(out, "tones", corner):
        node = int(read_figures(folder / "run.log").get("tone_node", 0))
        if node not in SOURCES:
            raise MeasureError(f"{folder}: no tone_node figure")
        figures = read_figures(folder / "post.log")
        found[SOURCES[node]] = figures.get("sideband_dbc")
        if found[SOURCES[node]] is None or "carrier_ghz" not in figures:
            raise MeasureError(f"{folder}: no sideband_dbc or carrier_ghz figure")
        print(f"{SOURCES[node]}: carrier {figures['carrier_ghz']:.4f} GHz")
    return missed, found


def table(title, rows, label):
    print(f"\n{title}, {1e3 * TONE_V:g} mV at {TONE_HZ / 1e6:g} MHz, sideband 20 log(beta / 2)")
    print(f"  {'source':<10} {'model':>10} {'transistors':>12} {'difference':>11}")
    for name, value, measured, difference in rows:
        print(f"  {name:<10} {value:>10.2f} {measured:>12.2f} {difference:>+11.2f} dB")
        emit(f"{name}_{label}_difference_db", difference)


def review(build, schematic, corner=CORNER):
    """Tones on every source at the model's worst point, and on VBN at the held run's point.

    VBN's slope is measured at the held run's band code, tuning voltage and
    tail code and carried to other points as the pairs' dC/dVBN, so its tone
    is compared at both.
    """
    options = ["--samples", "0"] + (["--schematic"] if schematic else [])
    missed = simulate(CONFIG, "model", [corner], build / "model", *options, "-j", "1")
    try:
        parameters = model.load_parameters(single_run(build / "model", "model", corner) / "parameters.json")
        estimate = model.evaluate(parameters)
        held_dbc = {"vbn": held_sideband(parameters, "vbn")}
    except model.ModelError as error:
        raise MeasureError(str(error)) from error
    point, model_dbc = model_sidebands(estimate)
    band, code = int(point["band"]), int(point["code"])
    print(f"model: carrier {point['f_hz'] / 1e9:.4f} GHz at the worst point")

    # the two points' runs at once
    t = parameters["tuning"]
    with ThreadPoolExecutor(max_workers=2) as pool:
        worst_runs = pool.submit(tone_runs, build / "tones", corner, options, band, code, point["tune_v"],
                                 list(SOURCES))
        held_runs = pool.submit(tone_runs, build / "held", corner, options, int(t["tank_band"]),
                                int(parameters["held_code"]), t["tune_point_v"],
                                [node for node, name in SOURCES.items() if name in held_dbc])
        (more, worst_dbc), (held_missed, held_found) = worst_runs.result(), held_runs.result()
    missed += more + held_missed

    rows, agreed = comparison(model_dbc, worst_dbc)
    table(f"{corner}, worst point: VTUNE {point['tune_v']:.2f} V, band code {band}, tail code {code}", rows, "worst")
    held_rows, held_agreed = comparison(held_dbc, held_found)
    table(f"{corner}, held run's point: VTUNE {t['tune_point_v']:.2f} V, band code {int(t['tank_band'])}, "
          f"tail code {int(parameters['held_code'])}", held_rows, "held")
    if not (agreed and held_agreed):
        emit("cpu_s", child_cpu_s())
        raise MeasureError(f"model and transistors differ by more than {AGREEMENT_DB:g} dB")
    return binding(missed, spec_rows(CONFIG))


def main(argv=None):
    parser = argparse.ArgumentParser(description="FM sidebands of 1 MHz tones on VTUNE, VCM_REF and VBN")
    parser.add_argument("step", nargs="?", choices=["review", "post"], default="review")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--build", default="build/tones")
    parser.add_argument("--schematic", action="store_true", help="simulate the core from its schematic")
    parser.add_argument("--corner", default=CORNER, help=f"corner of the model and the tones, {CORNER} unless given")
    args = parser.parse_args(argv)
    if args.step == "review":
        return finish(lambda: review(Path(args.build), args.schematic, args.corner))
    try:
        post(args.folder)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
