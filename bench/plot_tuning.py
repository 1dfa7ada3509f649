"""Generates the DCO band tuning plot (fine codes 0 and 127) from the DCO bench's curves file."""
import argparse
import csv
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

RANGE_HZ = (3.5e9, 4.75e9)


def read_curves(path):
    """{fine code: (bands, frequencies)} from a csv with columns band, fine, f_hz."""
    curves = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        missing = {"band", "fine", "f_hz"} - set(reader.fieldnames or ())
        if missing:
            raise ValueError(f"{path}: no column {sorted(missing)}")
        for row in reader:
            if None in row:
                raise ValueError(f"{path}:{reader.line_num}: extra fields {row[None]}")
            try:
                band, fine, f_hz = int(row["band"]), int(row["fine"]), float(row["f_hz"])
            except (TypeError, ValueError):
                raise ValueError(f"{path}:{reader.line_num}: bad row {row}") from None
            curves.setdefault(fine, {})
            if band in curves[fine]:
                raise ValueError(f"{path}:{reader.line_num}: band {band} fine {fine} repeated")
            curves[fine][band] = f_hz
    for fine in (0, 127):
        if fine not in curves:
            raise ValueError(f"{path}: no points at fine code {fine}")
    return {fine: tuple(zip(*sorted(points.items()))) for fine, points in curves.items()}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("curves")
    parser.add_argument("out")
    parser.add_argument("--label", required=True, help="corner and run, shown in the title")
    args = parser.parse_args()

    curves = read_curves(args.curves)

    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for fine, style in ((0, "o-"), (127, "s-")):
        bands, f_hz = curves[fine]
        axes.plot(bands, [f / 1e9 for f in f_hz], style, markersize=3, label=f"fine {fine}")
    for limit in RANGE_HZ:
        axes.axhline(limit / 1e9, color="gray", linestyle="--", linewidth=0.8)
    axes.set_xlabel("band code")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(f"DCO tuning, {args.label}")
    axes.grid(True, linewidth=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
