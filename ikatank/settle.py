# =============================================================================
# settle.py    Calibrated amplitude and bias nodes over 2 us
# =============================================================================

import argparse
import sys
from pathlib import Path

from ikatank.measure import MeasureError, emit, worst
from ikatank.runs import finish, read_figures, run_folders, simulate

CONFIG = "signoff/ikatank.toml"
CORNERS = ("ss_cold", "ff_hot")
AMPLITUDES = ("code", "t_done_ns", "amp_window_v", "amp_600ns_v", "amp_1000ns_v", "amp_1500ns_v",
              "amp_late_v", "amp_rise_pct", "i_supply_window_ma", "i_supply_late_ma")
LARGEST_MOVES = 12


def largest_moves(figures, count=LARGEST_MOVES):
    """Node moves in mV and block current moves in uA, largest first."""
    moves = [(name, value) for name, value in figures.items()
             if name.endswith(("_move_mv", "_move_ua"))]
    return sorted(moves, key=lambda item: abs(item[1]), reverse=True)[:count]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Settling of the calibrated amplitude")
    parser.add_argument("--corners", default=" ".join(CORNERS))
    parser.add_argument("--build", default="build/settle")
    args = parser.parse_args(argv)
    corners = args.corners.split()
    build = Path(args.build)

    def work():
        missed = simulate(CONFIG, "settle", corners, build, "--samples", "0", "-j", "2")
        rises = []
        for corner in corners:
            folders = [folder for folder in run_folders(build, "settle", corner)
                       if folder.name == corner]
            if len(folders) != 1:
                raise MeasureError(f"{build}: no single run of settle at {corner}")
            figures = read_figures(folders[0] / "post.log")
            missing = [name for name in AMPLITUDES if name not in figures]
            if missing:
                raise MeasureError(f"settle at {corner}: no {', '.join(missing)}")

            print(f"\n{corner}: window 60 ns to 100 ns after DONE, and 1.95 us to 2.00 us")
            for name in AMPLITUDES:
                emit(f"{corner}_{name}", figures[name])
            print("  largest moves between the two windows:")
            for name, value in largest_moves(figures):
                start = figures.get(name.replace("_move_mv", "_v").replace("_move_ua", "_ua"))
                unit = "mV" if name.endswith("_mv") else "uA"
                start_text = "" if start is None else f"  (from {start:.4g})"
                print(f"  {name[:-8]:<22} {value:>+9.2f} {unit}{start_text}")
            rises.append(figures["amp_rise_pct"])

        print()
        # The drift is judged on its size, whichever way it goes.
        _, index = worst([abs(rise) for rise in rises], "max")
        emit("amp_drift_worst_pct", rises[index])
        print(f"  at {corners[index]}")
        return missed

    return finish(work)


if __name__ == "__main__":
    sys.exit(main())
