#!/usr/bin/env python3
"""ngspice CPU and simulated time of a bench's run folder, grouped by kind of run."""
import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import merge  # noqa: E402
import spice  # noqa: E402

CPU = re.compile(re.escape(spice.CPU_LINE.split("{")[0]) + r"([0-9.]+)\s*$")

# kinds of the model and budget benches, first match wins
KINDS = [
    ("frequency, temperature", re.compile(r"^f_b\d+_f\d+_t\d+_T-?\d+$")),
    ("frequency", re.compile(r"^f_b\d+_f\d+_t\d+$")),
    ("line held", re.compile(r"^force_")),
    ("impulse sensitivity", re.compile(r"^isf$")),
    ("noise at a bias point", re.compile(r"^noise_\d+$")),
    ("noise of the lines", re.compile(r"^noise_(lines|terms)$")),
    ("bias point", re.compile(r"^noise_op$")),
    ("supply ripple", re.compile(r"^ripple$")),
    ("supply step", re.compile(r"^static_")),
    ("tdc at a supply step", re.compile(r"^tdc_")),
]


class RunCpuError(RuntimeError):
    pass


def kind_of(stem):
    for kind, pattern in KINDS:
        if pattern.search(stem):
            return kind
    return stem


TRAN = re.compile(r"^\s*tran\s+(\S+)\s+(\S+)", re.I | re.M)


def stop_time(text):
    try:
        return merge.number(text)
    except merge.MergeError as error:
        raise RunCpuError(str(error)) from error


def read_log(path):
    """CPU (s) of one log from its CPU line, and the transient's stop time (s) from its deck, or None."""
    lines = path.read_text().rstrip("\n").splitlines()
    match = CPU.search(lines[-1]) if lines else None
    if not match:
        raise RunCpuError(f"{path.name}: no CPU line at the end")
    deck = path.with_suffix(".sp")
    tran = TRAN.search(deck.read_text()) if deck.exists() else None
    return float(match.group(1)), stop_time(tran.group(2)) if tran else None


def table(folder):
    rows = {}
    for log in sorted(Path(folder).glob("*.log")):
        if log.name == "command.log":
            continue
        cpu, simulated = read_log(log)
        row = rows.setdefault(kind_of(log.stem), dict(runs=0, cpu=0.0, simulated=0.0))
        row["runs"] += 1
        row["cpu"] += cpu
        row["simulated"] += simulated or 0.0
    if not rows:
        raise RunCpuError(f"{folder}: no ngspice log")
    return rows


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="run folder of one bench at one corner (spec/<bench>/<corner> under --out)")
    args = parser.parse_args(argv)
    rows = table(args.folder)
    total = sum(row["cpu"] for row in rows.values())
    print("| Kind | Runs | CPU (s) | Share | Simulated (ns) | CPU per run (s) |")
    print("|---|---|---|---|---|---|")
    for kind, row in sorted(rows.items(), key=lambda item: -item[1]["cpu"]):
        simulated = f"{row['simulated'] * 1e9:.1f}" if row["simulated"] else ""
        print(f"| {kind} | {row['runs']} | {row['cpu']:.0f} | {100 * row['cpu'] / total:.1f}% | {simulated} | "
              f"{row['cpu'] / row['runs']:.1f} |")
    print(f"| all | {sum(row['runs'] for row in rows.values())} | {total:.0f} | | | |")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except RunCpuError as error:
        print(f"run_cpu: {error}", file=sys.stderr)
        sys.exit(1)
