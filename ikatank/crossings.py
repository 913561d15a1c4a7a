# =============================================================================
# crossings.py    Benches with a row at the crossed corners
# =============================================================================

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
import tomllib
from pathlib import Path

from ikatank.measure import MeasureError, emit
from ikatank.runs import child_cpu_s, read_figures, report_missed, run_folders, simulate

CONFIG = "review/crossings.toml"
CROSSINGS = ("ss_1v98_cold", "ff_1v62_hot", "ss_rclow_1v62_hot", "ff_rchigh_1v98_cold")

# Bench, figures and extra options, shortest first
BENCHES = (
    ("standby",   ("i_standby_ua",), ()),
    ("buffer",    ("lo_swing_v", "gain_db"), ()),
    ("cmloop",    ("pm_deg", "loop_dc_sign", "ugb_mhz"), ()),
    ("threshold", ("trip_v", "resolution_v"), ()),
    ("startup",   ("t90_ns", "envelope_dev_pct"), ()),
    ("code0",     ("amp_diff_v",), ()),
    ("conduction", ("angle_n_deg", "angle_p_deg"), ()),
    ("calibrate", ("code", "amp_diff_v", "t_done_ns", "lo_swing_v", "envelope_dev_pct", "f_ghz",
                   "power_mw", "amp_tuned_low_v", "amp_tuned_high_v"),
     ("--samples", "0")),
    ("tune",      ("overlap_min_mhz", "cover_margin_mhz", "kvco_max_mhz_per_v"), ()),
    ("band",      ("f_low_ghz", "f_high_ghz", "step_max_mhz"), ()),
    ("model",     ("pn_1mhz_dbc", "amp_error_pct"), ()),
    ("pushing",   ("pushing_mhz_per_v",), ()),
)

# The buffer bench drives 0.6 V differential, near the calibrated amplitude,
# so its swing is held to the whole circuit's row.
BORROWED = {"buffer.lo_swing_v": "lo_swing"}


# -----------------------------------------------------------------------------
# Limits of the configuration
# -----------------------------------------------------------------------------

def spec_rows(config, root="."):
    """Every [[spec]] of a configuration and the files it includes."""
    path = Path(root) / config
    if not path.is_file():
        raise MeasureError(f"{path}: no such configuration")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise MeasureError(f"{path}: {error}") from error
    rows = []
    includes = data.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        rows += spec_rows(include, root)
    return rows + data.get("spec", [])


def limit_of(rows, figure):
    """The row that holds a figure at every corner without samples, or None.

    Where only rows limited to some corners exist, the first of them is taken,
    so that a crossing is held to the specification's single limit.
    """
    borrowed = BORROWED.get(figure)
    plain = [row for row in rows
             if not row.get("stretch") and not row.get("samples")
             and (row.get("name") == borrowed if borrowed else row.get("figure") == figure)]
    if not plain:
        return None
    everywhere = [row for row in plain if "corners" not in row]
    return (everywhere or plain)[0]


def misses(row, value):
    if row is None or value is None:
        return False
    return ("min" in row and value < row["min"]) or ("max" in row and value > row["max"])


def limit_text(row):
    if row is None:
        return "no row"
    unit = " " + row["unit"] if row.get("unit") else ""
    if "min" in row and "max" in row:
        bound = f"{row['min']:g} to {row['max']:g}{unit}"
    elif "min" in row:
        bound = f"at least {row['min']:g}{unit}"
    else:
        bound = f"at most {row['max']:g}{unit}"
    return f"{bound} ({row['name']})"


# -----------------------------------------------------------------------------
# Figures of the runs
# -----------------------------------------------------------------------------

def run_figures(out, bench, corner):
    """Figures of the single run of a bench at one corner, deck and post."""
    folders = [folder for folder in run_folders(out, bench, corner) if folder.name == corner]
    if len(folders) != 1:
        raise MeasureError(f"{out}: no single run of {bench} at {corner}")
    # a deck's run writes run.log, a command bench's command.log
    log = folders[0] / "run.log"
    if not log.exists() and (folders[0] / "command.log").exists():
        log = folders[0] / "command.log"
    figures = read_figures(log)
    if (folders[0] / "post.log").exists():
        figures.update(read_figures(folders[0] / "post.log"))
    return figures


def collect(build, benches, corners):
    """Values of each bench's figures at each corner; None where a run failed.

    A bench whose runs can't be read leaves its cells empty and its error in
    the list, so that the other benches still reach the table.
    """
    values = {}
    errors = []
    for bench, names, _ in benches:
        for corner in corners:
            try:
                figures = run_figures(build / bench, bench, corner)
                missing = [name for name in names if name not in figures]
                if missing:
                    raise MeasureError(f"{bench} at {corner}: no {', '.join(missing)}")
            except MeasureError as error:
                errors.append(str(error))
                figures = {}
            for name in names:
                values[(bench, name, corner)] = figures.get(name)
    return values, errors


# -----------------------------------------------------------------------------
# Table
# -----------------------------------------------------------------------------

def table(values, benches, corners, rows=None):
    """Text table of every figure, a mark on each miss; and the misses."""
    width = max(11, *(len(corner) for corner in corners))
    column = max(len(name) for _, names, _ in benches for name in names)
    header = f"{'bench':<10} {'figure':<{column}} " + " ".join(f"{c:>{width}}" for c in corners)
    lines = [header + ("  limit" if rows is not None else "")]
    missed = []
    for bench, names, _ in benches:
        for name in names:
            row = limit_of(rows, f"{bench}.{name}") if rows is not None else None
            cells = []
            for corner in corners:
                value = values.get((bench, name, corner))
                if value is None:
                    cells.append(f"{'failed':>{width}}")
                    continue
                mark = "*" if misses(row, value) else " "
                cells.append(f"{value:>{width - 1}.4g}{mark}")
                if mark == "*":
                    missed.append(f"{bench}.{name} = {value:.4g} at {corner}, "
                                  f"{limit_text(row)}")
            line = f"{bench:<10} {name:<{column}} " + " ".join(cells)
            lines.append(line + ("  " + limit_text(row) if rows is not None else ""))
    return "\n".join(lines), missed


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

def run_benches(config, benches, corners, build, parallel=1):
    """Each bench at every corner, two runs a bench at a time and parallel
    benches at once; missed rows and errors."""
    def one(bench, options):
        try:
            return simulate(config, bench, corners, build / bench, "-j", "2", *options), []
        except MeasureError as error:
            return [], [str(error)]

    missed = []
    errors = []
    with ThreadPoolExecutor(max_workers=parallel) as pool:
        results = [pool.submit(one, bench, options) for bench, _, options in benches]
        for result in results:
            bench_missed, bench_errors = result.result()
            missed += bench_missed
            errors += bench_errors
    return missed, errors


def review(config, benches, corners, build, title, limits=True, parallel=1, simulated=None):
    """Run the benches named in simulated (every bench when None), then table them all."""
    chosen = [entry for entry in benches if simulated is None or entry[0] in simulated]
    missed, errors = run_benches(config, chosen, corners, build, parallel)
    values, read_errors = collect(build, benches, corners)
    rows = spec_rows(config) if limits else None
    text, misses_seen = table(values, benches, corners, rows)

    print(f"\n{title}\n")
    print(text)
    if rows is not None:
        print("(* misses its limit)")
    for error in errors + read_errors:
        print(f"error: {error}", file=sys.stderr)
    if misses_seen:
        print("\nFigures beyond their limit:")
        for line in misses_seen:
            print("  " + line)
    print()
    emit("cpu_s", child_cpu_s())
    status = report_missed(missed)
    return 1 if errors or read_errors or misses_seen else status


def main(argv=None):
    parser = argparse.ArgumentParser(description="Shortest block benches at the crossed corners")
    parser.add_argument("--corners", default=" ".join(CROSSINGS))
    parser.add_argument("--build", default="build/crossings")
    parser.add_argument("--parallel", type=int, default=1, help="benches run at once, two runs each")
    parser.add_argument("--benches", help="benches to run again, with commas; the table reads every bench")
    args = parser.parse_args(argv)
    names = [bench for bench, _, _ in BENCHES]
    simulated = args.benches.split(",") if args.benches else None
    unknown = [bench for bench in simulated or () if bench not in names]
    if unknown:
        print(f"error: no bench {', '.join(unknown)} in the crossings", file=sys.stderr)
        return 1
    try:
        return review(CONFIG, BENCHES, args.corners.split(), Path(args.build),
                      "Benches with a row at the crossed corners, no mismatch",
                      parallel=args.parallel, simulated=simulated)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
