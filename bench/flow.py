"""Flow bench: naiphase_ctrl through the stock OpenROAD flow on asap7, then its timing, power and routing figures."""
import argparse
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RUN_SCRIPT = ROOT / "flow" / "run.sh"
PLACE = Path("results") / "asap7" / "naiphase" / "base"
LOGS = Path("logs") / "asap7" / "naiphase" / "base"
REPORTS = Path("reports") / "asap7" / "naiphase" / "base"
REPORT_LOG = "naiphase_report.log"
LOCK_LOG = "naiphase_lock_power.log"
ROUTE_LOG = "5_2_route.log"
TIMING_CORNERS = ("slow", "fast")
POWER_CORNERS = ("slow", "fast", "typical")
SECTIONS = (["units", "clock", "constraints"]
            + [f"{check} {corner}" for corner in TIMING_CORNERS for check in ("setup", "hold")]
            + [f"power {corner}" for corner in POWER_CORNERS] + ["end"])
LOCK_SECTIONS = ["activity", "power lock", "end"]
# the VCD must reach every pin but a few, or the power rests on propagated guesses
LEAST_ANNOTATED = 0.99
UNITS = {"fs": 1e-15, "ps": 1e-12, "ns": 1e-9, "us": 1e-6}


class FlowError(RuntimeError):
    pass


def one_match(pattern, lines, what):
    """The one line of lines that matches pattern, and its groups."""
    found = [match for match in (re.fullmatch(pattern, line.strip()) for line in lines) if match]
    if len(found) != 1:
        raise FlowError(f"{what}: {len(found)} lines match, one expected")
    return found[0]


# Report of flow/report.tcl

def sections(text, required=SECTIONS):
    """Lines of each '== name' section, every required section present exactly once."""
    found = {}
    name = None
    for line in text.splitlines():
        if line.startswith("== "):
            name = line[3:].strip()
            if name in found:
                raise FlowError(f"section {name} appears twice")
            found[name] = []
        elif name is not None and line.strip():
            found[name].append(line)
    missing = [name for name in required if name not in found]
    if missing:
        raise FlowError(f"report sections missing: {', '.join(missing)}")
    return found


def time_unit(lines):
    match = one_match(r"time 1(fs|ps|ns|us)", lines, "time unit")
    return UNITS[match.group(1)]


def period_ns(lines, unit):
    match = one_match(r"clk period ([0-9.eE+-]+)", lines, "clock clk")
    return float(match.group(1)) * unit / 1e-9


def derate_pct(lines):
    """Weakest early or late derate as a percentage; every line must be a plain derate."""
    early, late = [], []
    for line in lines:
        match = re.fullmatch(r"set_timing_derate((?: -[a-z_]+)*) ([0-9.]+)", line.strip())
        if not match:
            raise FlowError(f"constraints: unparsed line {line.strip()!r}")
        flags = match.group(1).split()
        if ("-early" in flags) == ("-late" in flags):
            raise FlowError(f"constraints: neither early nor late in {line.strip()!r}")
        (early if "-early" in flags else late).append(float(match.group(2)))
    if not early or not late:
        raise FlowError("constraints: early and late derates are both needed")
    return round(100 * min(min(1 - value for value in early), min(value - 1 for value in late)), 6)


def slack_ns(lines, unit, what):
    match = one_match(r"worst slack ([0-9.eE+-]+)", lines, what)
    return float(match.group(1)) * unit / 1e-9


def power_w(lines, what):
    """Total of report_power's Total row, in W."""
    number = r"([0-9.eE+-]+)"
    match = one_match(rf"Total\s+{number}\s+{number}\s+{number}\s+{number}\s+100\.0%", lines, what)
    return float(match.group(4))


def report_figures(text):
    part = sections(text)
    unit = time_unit(part["units"])
    figures = {"period_ns": period_ns(part["clock"], unit),
               "derate_pct": derate_pct(part["constraints"])}
    for check in ("setup", "hold"):
        slacks = {corner: slack_ns(part[f"{check} {corner}"], unit, f"{check} {corner}")
                  for corner in TIMING_CORNERS}
        for corner, value in slacks.items():
            figures[f"{check}_slack_{corner}_ns"] = value
        figures[f"{check}_slack_ns"] = min(slacks.values())
    for corner in POWER_CORNERS:
        figures[f"power_{corner}_mw"] = 1e3 * power_w(part[f"power {corner}"], f"power {corner}")
    figures["power_mw"] = figures["power_typical_mw"]
    return figures


def lock_power_figures(text):
    """Power in lock at the typical corner from flow/lock_power.tcl, with the VCD's coverage."""
    part = sections(text, LOCK_SECTIONS)
    pins = int(one_match(r"pins (\d+)", part["activity"], "activity pins").group(1))
    annotated = int(one_match(r"Annotated (\d+) pin activities\.", part["activity"],
                              "activity annotation").group(1))
    if pins == 0 or annotated < LEAST_ANNOTATED * pins:
        raise FlowError(f"activity: the VCD annotated {annotated} of {pins} pins")
    return {"power_lock_mw": 1e3 * power_w(part["power lock"], "power lock"),
            "activity_pins": pins, "activity_annotated": annotated}


# Detailed router and antenna check

def route_figures(log):
    """Violations the detailed router left at its last pass, and the antenna check's nets."""
    passes = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$", log, re.M)
    if not passes:
        raise FlowError("route log: no violation count of the detailed router")
    antenna = re.findall(r"^\[INFO ANT-0002\] Found (\d+) net violations\.\s*$", log, re.M)
    if not antenna:
        raise FlowError("route log: no antenna check")
    router = int(passes[-1])
    nets = int(antenna[-1])
    return {"router_violations": router, "antenna_violations": nets,
            "route_violations": router + nets}


# Bench

def cpu_children():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main(folder):
    if not os.environ.get("FLOW_HOME"):
        raise FlowError("FLOW_HOME is not set")
    # The flow's steps run one after another for about 40 minutes, a chain as long as the loop
    # bench's transistor run, so it keeps the loop bench's priority and the other benches run below both.

    start = time.monotonic()
    with open(folder / "flow.log", "w") as log:
        proc = subprocess.run([str(RUN_SCRIPT), str(folder)], stdout=log, stderr=subprocess.STDOUT,
                              timeout=5400)
    if proc.returncode != 0:
        raise FlowError(f"flow/run.sh failed (exit {proc.returncode}), see {folder / 'flow.log'}")

    figures = report_figures((folder / LOGS / REPORT_LOG).read_text())
    figures.update(route_figures((folder / LOGS / ROUTE_LOG).read_text()))
    figures.update(lock_power_figures((folder / LOGS / LOCK_LOG).read_text()))
    for key, value in figures.items():
        print(f"{key} = {value:.4f}" if isinstance(value, float) else f"{key} = {value}")
    print(f"cpu_s = {cpu_children():.0f}")
    print(f"wall_s = {time.monotonic() - start:.0f}")


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", help="run folder (default $SIGNOFF_DIR, else build/flow)")
    arguments = parser.parse_args()
    run = Path(arguments.folder or os.environ.get("SIGNOFF_DIR") or "build/flow").resolve()
    run.mkdir(parents=True, exist_ok=True)
    try:
        main(run)
    except (FlowError, OSError, subprocess.TimeoutExpired) as error:
        print(f"flow bench: {error}", file=sys.stderr)
        sys.exit(1)
