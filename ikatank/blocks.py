# =============================================================================
# blocks.py    Review benches of the blocks at ss_cold and ff_hot
# =============================================================================

import argparse
import sys
from pathlib import Path

from ikatank.crossings import review
from ikatank.measure import MeasureError

CONFIG = "signoff/ikatank.toml"
CORNERS = ("ss_cold", "ff_hot")
STEPS = ("3116", "1624", "1608", "1314")

BENCHES = (
    ("threshold", ("trip_v", "resolution_v"), ()),
    ("held",      ("amp16_v", "envelope_dev16_pct", "amp13_v", "envelope_dev13_pct"), ()),
    ("codestep",  tuple(f"{kind}_{step}_{unit}"
                        for step in STEPS
                        for kind, unit in (("cm_settled", "v"), ("cm_release", "mv"),
                                           ("cm_strobe", "mv"), ("hold_strobe", "mv"))), ()),
)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Review benches of the blocks")
    parser.add_argument("--corners", default=" ".join(CORNERS))
    parser.add_argument("--build", default="build/blocks")
    args = parser.parse_args(argv)
    try:
        return review(CONFIG, BENCHES, args.corners.split(), Path(args.build),
                      "Review benches of the blocks, no mismatch (codestep: "
                      "step from code a to code b written as a * 100 + b)",
                      limits=False)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
