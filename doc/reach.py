"""Trim reach in standard deviations of the untrimmed offset, and the residuals after trim.

    python3 doc/reach.py build/signoff/coife/spec
    python3 doc/reach.py --samples 30 build/records/offset/spec
"""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import numpy as np  # noqa: E402
import runs  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("root", help="spec folder of a signoff run, or of signoff sim --out")
    parser.add_argument("--corner", action="append", help="only these corners (default: all five)")
    parser.add_argument("--samples", type=int, default=runs.SAMPLES, help="mismatch samples of each corner and range")
    parser.add_argument("--limit", type=float, default=3.0, help="largest trimmed offset in mV")
    args = parser.parse_args(argv)

    print("corner   Mb/s  sigma_mv  side_mv  reach_sigma  lsb_mv        worst_mv  over_limit")
    failed = False
    for corner in args.corner or runs.CORNERS:
        for mbps in runs.RANGES:
            try:
                spans = runs.trim_spans(args.root, corner, mbps, args.samples)
                sigma, side, ratio, lsb_low, lsb_high = runs.reach(*spans)
                trimmed = runs.residuals(args.root, corner, mbps, args.samples)
            except runs.RunError as error:
                print(f"reach: {corner} {mbps}: {error}", file=sys.stderr)
                failed = True
                continue
            over = int(np.count_nonzero(trimmed > args.limit))
            print(f"{corner:8s} {mbps:4d}  {sigma:8.2f}  {side:7.2f}  {ratio:11.2f}  {lsb_low:.2f} to {lsb_high:.2f}"
                  f"  {trimmed.max():8.2f}  {over:10d}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
