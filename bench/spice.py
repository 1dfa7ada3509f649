"""Shared ngspice plumbing for the benches: run folder set-up, corner header and log checks."""
import os
import re
import resource
import subprocess
import tempfile
import threading
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
OSDI = PDK_ROOT / "asap7/models/osdi/bsimcmg.osdi"

# tt, ss, ff as the specification's corners; used only when a bench is run outside signoff
CORNERS = {
    "tt": dict(process="tt", vdd=0.70, temp=25, rscale=1.0, cscale=1.0, wire=1.0),
    "ss": dict(process="ss", vdd=0.665, temp=110, rscale=1.2, cscale=1.2, wire=1.0),
    "ff": dict(process="ff", vdd=0.735, temp=-20, rscale=0.8, cscale=0.8, wire=1.0),
}

CELLS = [
    "dco_cell", "dco_ring", "phase_buf", "load_bias", "band_dac", "fine_dac",
    "ctat_ref", "ref_opamp", "fref_buf", "saff", "cml2cmos", "div2_latch",
    "counter", "retimer", "count_reg",
]

FATAL = re.compile(r"(^|\s)(error|aborted|timestep too small|singular matrix.*abort|"
                   r"simulation\(s\) aborted|doAnalyses|no such vector|cannot open)", re.I)
PAUSE = re.compile(r"^\s*doAnalyses: pause requested\s*$")
PROGRESS = re.compile(r"Reference value\s*:\s*([0-9.eE+-]+)")
CPU_LINE = "ngspice cpu_s = {:.2f}\n"


# The loop and flow benches are the longest chains of a sign-off run, so the others run below
# their priority and take the cores that they leave.
BESIDE_LOOP_NICE = 10


class SimError(RuntimeError):
    pass


def beside_loop():
    """Lower this bench's CPU priority, and its simulators', below the loop bench's."""
    os.nice(BESIDE_LOOP_NICE)


def corner_values():
    """The corner under signoff, else the one named by NAIPHASE_CORNER (tt by default)."""
    name = os.environ.get("SIGNOFF_CORNER") or os.environ.get("NAIPHASE_CORNER", "tt")
    if "SIGNOFF_CORNER" in os.environ:
        values = dict(process=os.environ["SIGNOFF_PROCESS"],
                      vdd=float(os.environ["SIGNOFF_VDD"]),
                      temp=float(os.environ["SIGNOFF_TEMP"]))
        for key in ("rscale", "cscale", "wire"):
            values[key] = float(os.environ["SIGNOFF_" + key.upper()])
        return name, values
    if name not in CORNERS:
        raise SimError(f"unknown corner {name}")
    return name, dict(CORNERS[name])


def cpu_seconds():
    """CPU of this process and of its finished children, user and system."""
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    return total


def run_folder():
    folder = Path(os.environ.get("SIGNOFF_DIR") or os.environ.get("NAIPHASE_RUN", "build/run"))
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    return folder.resolve()


def write_spiceinit(folder):
    """ngspice's start-up file: one thread and the kit's OSDI models.

    A bench's worker threads share run folders, and an ngspice that starts while another thread
    rewrites the file reads it empty, loads no models and exits 1 (CI's loop bench at tt on a
    slower machine). So a file that already holds the text stays as it is, and a new one is
    written under a name of this thread's own and renamed into place."""
    path = Path(folder, ".spiceinit")
    text = "set num_threads=1\nosdi " + str(OSDI) + "\n"
    try:
        if path.read_text() == text:
            return
    except FileNotFoundError:
        pass
    partial = path.with_name(f".spiceinit.{os.getpid()}.{threading.get_ident()}.partial")
    partial.write_text(text)
    os.replace(partial, path)


def header_and_netlist(folder):
    """Paths of the corner header and the cells' netlist.

    Under signoff these are its own files. Outside it (while designing) the same two files are
    written into the run folder from the corner table and spice/<cell>.sp.
    """
    if "SIGNOFF_HEADER" in os.environ:
        return Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
    name, c = corner_values()
    header = Path(folder, "header.spice")
    models = PDK_ROOT / f"asap7/models/ngspice/7nm_{c['process'].upper()}.pm"
    header.write_text(
        f"* {name}\n.include {models}\n.temp {c['temp']}\n.param vdd={c['vdd']}\n"
        f".param rscale={c['rscale']}\n.param cscale={c['cscale']}\n.param wire={c['wire']}\n")
    netlist = Path(folder, "cells.spice")
    netlist.write_text("\n".join((ROOT / "spice" / f"{cell}.sp").read_text() for cell in CELLS
                                 if (ROOT / "spice" / f"{cell}.sp").exists()))
    return header, netlist


def check_log(text, what="ngspice"):
    for line in text.splitlines():
        # a stop condition pauses the analysis, and resume carries on with it
        if PAUSE.search(line):
            continue
        if FATAL.search(line) and "warning" not in line.lower():
            raise SimError(f"{what}: {line.strip()}")


def reap(process):
    """Wait for a simulator, set its return code, and give its own CPU time, user and system."""
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    return usage.ru_utime + usage.ru_stime


def run(deck, folder, log_name=None):
    """Run one deck in batch mode, one thread, and fail on any error in its log.

    The log ends with a line of ngspice's own CPU time (CPU_LINE), which bench/run_cpu.py sums.
    stderr goes to a file, so that a full stderr pipe can't stall the run while stdout is read.
    """
    deck = Path(deck)
    log = Path(folder, log_name or deck.with_suffix(".log").name)
    with tempfile.TemporaryFile(mode="w+") as errors:
        process = subprocess.Popen(["ngspice", "-b", str(deck)], cwd=folder, stdout=subprocess.PIPE,
                                   stderr=errors, text=True)
        out = process.stdout.read()
        process.stdout.close()
        cpu = reap(process)
        errors.seek(0)
        text = out + errors.read()
    log.write_text(text + CPU_LINE.format(cpu))
    if process.returncode != 0:
        raise SimError(f"{deck.name}: ngspice exited {process.returncode}, see {log}")
    check_log(text, deck.name)
    return out


def process_cpu(pid):
    fields = Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()
    return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")


def run_timed(deck, folder, marks_s=()):
    """Run a deck as run() does, and return its CPU time and the CPU time at each mark.

    The marks are read from ngspice's progress lines while it runs, so a slice of the run is
    timed without a second simulation. The CPU is this ngspice process's own, so a deck that
    runs beside it in another thread is not counted.
    """
    process = subprocess.Popen(["ngspice", "-b", str(deck)], cwd=folder, stdout=subprocess.PIPE,
                               stderr=subprocess.STDOUT, text=True)
    text, at_marks = [], []
    for line in process.stdout:
        text.append(line)
        match = PROGRESS.search(line)
        if match and len(at_marks) < len(marks_s) and float(match.group(1)) >= marks_s[len(at_marks)]:
            at_marks.append(process_cpu(process.pid))
    cpu = reap(process)
    log = "".join(text)
    Path(folder, deck.with_suffix(".log").name).write_text(log + CPU_LINE.format(cpu))
    check_log(log, deck.name)
    if process.returncode != 0:
        raise SimError(f"{deck.name}: ngspice exited {process.returncode}")
    return cpu, at_marks
