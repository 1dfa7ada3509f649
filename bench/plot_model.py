"""Plots of the model: the closed-loop transfer in lock and the lock transient from reset.

The runs are made here, on the parameter file given, at N = 16 and seed 1: the transfer
sweep of `model_sim.transfer_sweep` (the one make model measures) and the case run lock
from reset release of `model_sim.lock_case`.
"""
import argparse
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_sim  # noqa: E402


def plot_transfer(freqs, gains, label, out):
    decibels = [20 * math.log10(abs(gain)) for gain in gains]
    figure, axis = plt.subplots(figsize=(6, 3.5), dpi=100)
    axis.semilogx(np.array(freqs) / 1e6, decibels, "o-", markersize=4)
    axis.axhline(-3.0, color="gray", linestyle="--", linewidth=0.8)
    for limit in (6, 14):
        axis.axvline(limit, color="gray", linestyle=":", linewidth=0.8)
    axis.set_xlabel("modulation frequency (MHz)")
    axis.set_ylabel("|H| (dB)")
    bandwidth = model_sim.bandwidth_mhz(freqs, gains)
    peaking = model_sim.peaking_db(freqs, gains)
    axis.set_title(f"Closed loop in lock, {label}: {bandwidth:.1f} MHz, peak {peaking:+.1f} dB",
                   fontsize=10)
    axis.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def plot_lock(result, label, out):
    records = result.records
    t_us = (records["t"] - result.release_s) * 1e6
    tracking = records["tracking"] == 1
    figure, (codes, error, flag) = plt.subplots(3, 1, sharex=True, figsize=(6, 5), dpi=100,
                                                gridspec_kw={"height_ratios": [2, 2, 1]})
    codes.step(t_us, records["fine"], where="post", label="fine")
    codes.step(t_us, 4 * records["band"], where="post", label="4 x band")
    codes.set_ylabel("code")
    codes.legend(fontsize=8, loc="lower right")
    codes.set_title(f"Lock from reset release, {label}", fontsize=10)
    errors = np.where(tracking, model_sim.phase_error_s(result) * 1e12, np.nan)
    error.plot(t_us, errors, linewidth=0.8)
    error.set_ylabel("phase error (ps)")
    error.set_ylim(-200, 200)
    flag.step(t_us, records["locked"], where="post", label="locked")
    flag.step(t_us, 0.5 * tracking, where="post", label="tracking / 2")
    flag.set_ylabel("state")
    flag.set_xlabel("time from reset release (us)")
    flag.legend(fontsize=8, loc="upper left")
    for axis in (codes, error, flag):
        axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", type=Path, required=True)
    parser.add_argument("--label", required=True, help="parameter set, shown in the titles")
    parser.add_argument("--folder", type=Path, default=model_sim.ROOT / "build" / "plot_model")
    parser.add_argument("--out", type=Path, default=model_sim.ROOT / "doc" / "plots")
    args = parser.parse_args(argv)
    if not args.params.exists():
        print(f"plot_model: parameter file {args.params} is missing", file=sys.stderr)
        return 1

    executable = model_sim.build(args.folder)
    runs = args.folder / "runs"
    args.out.mkdir(parents=True, exist_ok=True)
    name = args.label.replace(" ", "_")

    freqs, gains, _ = model_sim.transfer_sweep(executable, args.params, runs, n=16)
    plot_transfer(freqs, gains, f"N = 16, {args.label}", args.out / f"model_transfer_{name}.png")

    result, lock, _ = model_sim.lock_case(executable, args.params, runs, case="run", n=16)
    if lock is None:
        print("plot_model: locked never rose in the lock run", file=sys.stderr)
        return 1
    plot_lock(result, f"N = 16, {args.label}, locked at {lock:.2f} us",
              args.out / f"model_lock_{name}.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
