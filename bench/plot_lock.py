"""Generates the lock plot of a loop run from its wrdata file."""
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.ticker import MaxNLocator  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("waves")
    parser.add_argument("out")
    parser.add_argument("--label", required=True, help="run name, shown in the title")
    parser.add_argument("--time", default="time")
    parser.add_argument("--fref", default="fclk", help="reference clock at the SAFF clock input")
    parser.add_argument("--ph0", default="ph0")
    parser.add_argument("--ph4", default="ph4")
    parser.add_argument("--fref-level", type=float,
                        help="fref threshold in V (default: midway between its extremes)")
    parser.add_argument("--n", type=int, help="division ratio, drawn on the count plot")
    args = parser.parse_args()

    data = measure.read_wrdata(args.waves, [args.time, args.fref, args.ph0, args.ph4])
    t, fref = data[args.time], data[args.fref]
    level = args.fref_level
    if level is None:
        level = 0.5 * (fref.min() + fref.max())
    edges, errors, counts = measure.reference_cycles(t, fref, data[args.ph0], data[args.ph4], level)

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4), dpi=100)
    top.plot(edges * 1e9, errors * 1e12, ".-", markersize=3)
    top.axhline(0.0, color="gray", linewidth=0.6)
    top.set_ylabel("phase error (ps)")
    top.set_title(f"Loop lock, {args.label}")
    top.grid(True, linewidth=0.3)

    bottom.step(edges[:-1] * 1e9, counts, where="post")
    if args.n is not None:
        bottom.axhline(args.n, color="gray", linestyle="--", linewidth=0.8)
    bottom.yaxis.set_major_locator(MaxNLocator(integer=True))
    bottom.set_xlabel("time (ns)")
    bottom.set_ylabel("ph4 edges / cycle")
    bottom.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
