# =============================================================================
# corners.py    Calibrate and band at the specification's corners
# =============================================================================

import argparse
import sys
from pathlib import Path

from ikatank.measure import MeasureError, emit, worst
from ikatank.runs import finish, read_figures, run_folders, simulate

CONFIG = "signoff/ikatank.toml"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
BAND_CODES = range(8)
CALIBRATE = ("code", "amp_diff_v", "i_supply_ma", "f_ghz", "t_done_ns")
BAND = tuple(f"f{code}_ghz" for code in BAND_CODES) + ("step_max_mhz",)


def corner_figures(out, bench, corners, names):
    """The named figures of one run a corner, from its post log."""
    table = {}
    for corner in corners:
        folders = [folder for folder in run_folders(out, bench, corner) if folder.name == corner]
        if len(folders) != 1:
            raise MeasureError(f"{out}: no single run of {bench} at {corner}")
        figures = read_figures(folders[0] / "post.log")
        missing = [name for name in names if name not in figures]
        if missing:
            raise MeasureError(f"{bench} at {corner}: no {', '.join(missing)}")
        table[corner] = {name: figures[name] for name in names}
    return table


def band_edges(band):
    """Worst band edges and step over the corners, with the corner of each."""
    corners = list(band)
    high, high_index = worst([band[corner]["f0_ghz"] for corner in corners], "min")
    low, low_index = worst([band[corner][f"f{BAND_CODES[-1]}_ghz"] for corner in corners], "max")
    step, step_index = worst([band[corner]["step_max_mhz"] for corner in corners], "max")
    return {"f_high_worst_ghz": (high, corners[high_index]),
            "f_low_worst_ghz": (low, corners[low_index]),
            "step_worst_mhz": (step, corners[step_index])}


# -----------------------------------------------------------------------------
# Report
# -----------------------------------------------------------------------------

def print_tables(calibrate, band):
    print("\nWhole circuit, calibrate bench, band code 3, no mismatch")
    print(f"{'corner':<8} {'code':>5} {'amp V':>7} {'I mA':>7} {'f GHz':>7} {'done ns':>8}")
    for corner, row in calibrate.items():
        print(f"{corner:<8} {row['code']:>5.0f} {row['amp_diff_v']:>7.3f} "
              f"{row['i_supply_ma']:>7.3f} {row['f_ghz']:>7.3f} {row['t_done_ns']:>8.1f}")
    print("(calibrate's 20 ps step reads frequency about 0.6 % low)")

    print("\nCore free-running at full tail code, band bench, frequency in GHz by band code")
    header = " ".join(f"{code:>6}" for code in BAND_CODES)
    print(f"{'corner':<8} {header} {'step MHz':>9}")
    for corner, row in band.items():
        frequencies = " ".join(f"{row[f'f{code}_ghz']:>6.3f}" for code in BAND_CODES)
        print(f"{corner:<8} {frequencies} {row['step_max_mhz']:>9.1f}")

    print()
    for name, (value, corner) in band_edges(band).items():
        emit(name, value)
        print(f"  at {corner}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Calibrate and band at every corner")
    parser.add_argument("--corners", default=" ".join(CORNERS))
    parser.add_argument("--build", default="build/corners")
    args = parser.parse_args(argv)
    corners = args.corners.split()
    build = Path(args.build)

    def work():
        missed = []
        missed += simulate(CONFIG, "calibrate", corners, build / "calibrate",
                           "--samples", "0", "-j", "2")
        missed += simulate(CONFIG, "band", corners, build / "band", "-j", "2")
        calibrate = corner_figures(build / "calibrate", "calibrate", corners, CALIBRATE)
        band = corner_figures(build / "band", "band", corners, BAND)
        print_tables(calibrate, band)
        return missed

    return finish(work)


if __name__ == "__main__":
    sys.exit(main())
