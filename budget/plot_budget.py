#!/usr/bin/env python3
"""Phase noise by source at the worst corner, from the spectra that bench/budget.py writes."""
import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import noise_budget as nb  # noqa: E402

F_OUT = 4e9
GROUPS = {
    "DCO (ring and bias lines)": ("dco_ring", "dco_lines_white", "dco_lines_flicker"),
    "Reference": ("reference",),
    "TDC and modulator": ("tdc", "modulator"),
    "Total": ("total",),
}


def read_spectra(path):
    """Columns of a spectra file, and its corner and command lines."""
    path = Path(path)
    if not path.exists():
        raise nb.BudgetError(f"{path}: no spectra file")
    notes, rows, names = {}, [], None
    for line in path.read_text().splitlines():
        if line.startswith("# corner:"):
            notes["corner"] = line.split(":", 1)[1].strip()
        elif line.startswith("# command:"):
            notes["command"] = line.split(":", 1)[1].strip()
        elif line.startswith("#") or not line.strip():
            continue
        elif names is None:
            names = line.split()
        else:
            rows.append(line.split())
    if names is None or not rows or any(len(row) != len(names) for row in rows) or "corner" not in notes:
        raise nb.BudgetError(f"{path}: not a spectra table with its corner")
    try:
        table = np.array(rows, dtype=float)
    except ValueError:
        raise nb.BudgetError(f"{path}: not a number in the table") from None
    columns = {name: table[:, index] for index, name in enumerate(names)}
    missing = [name for group in GROUPS.values() for name in group if name not in columns]
    if missing:
        raise nb.BudgetError(f"{path}: no column {missing[0]}")
    return columns, notes


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spectra", nargs="+", help="spectra files, one a corner")
    parser.add_argument("--out", required=True, help="PNG to write")
    args = parser.parse_args(argv)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    tables = {}
    for path in args.spectra:
        columns, notes = read_spectra(path)
        tables[notes["corner"]] = (columns, notes)
    totals = {corner: nb.integrated_rms(columns["frequency_hz"], columns["total"])
              for corner, (columns, _) in tables.items()}
    worst = nb.worst_corner(totals)
    columns, notes = tables[worst]
    f = columns["frequency_hz"]

    figure, axes = plt.subplots(figsize=(6.4, 4.0))
    for label, names in GROUPS.items():
        psd = sum(columns[name] for name in names)
        axes.semilogx(f, nb.phase_noise_dbc(f, psd, F_OUT), label=label, linewidth=2 if label == "Total" else 1.2)
    axes.set_xlabel("Offset from 4 GHz (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(f"Output phase noise by source, {worst} (estimate, {1e12 * totals[worst]:.1f} ps rms)",
                   fontsize=10)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    figure.text(0.01, 0.01, f"{notes.get('command', '')}; bench/budget.py spectra, budget/plot_budget.py",
                fontsize=6)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(args.out, dpi=90)
    print(f"worst corner {worst}: {1e12 * totals[worst]:.3f} ps; wrote {args.out}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except nb.BudgetError as error:
        print(f"plot_budget: {error}", file=sys.stderr)
        sys.exit(1)
