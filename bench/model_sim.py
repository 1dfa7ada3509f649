#!/usr/bin/env python3
"""Verilator build and runs of the naiphase model, and the figures measured from them."""
import argparse
import hashlib
import math
import os
import resource
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
MODEL_SOURCES = ["model/model_params.sv", "model/dco.sv", "model/tdc.sv", "model/naiphase.sv"]
TESTBENCH = "tb/model_tb.sv"
EXECUTABLE = "model_tb"
FORMAT = "naiphase_model 2"

FIXED_NAMES = [
    "fref_hz", "trim", "vdd_v", "temp_c", "trim_step_frac", "temp_coeff_frac_per_k",
    "kvdd_dc_hz_per_v", "kvdd_100m_hz_per_v", "tdc_delay_s_per_v", "dco_jitter_ring_s",
    "line_fm_white_hz2_per_hz", "line_fm_corner_hz", "ref_jitter_s", "ring_start_s", "dac_tau_s", "retimer_window_s",
]
PARAM_NAMES = FIXED_NAMES + [f"f_b{band:02d}_fine{code}_hz" for band in range(32)
                             for code in (0, 64, 127)]

# run options of the testbench and the model's conditions, all plusargs of the same name
OPTIONS = ["ref_pm_s", "ref_pm_hz", "ref_step_s", "ref_step_at_s", "sample_s", "sample_from_s",
           "temp_c", "vdd_offset_v", "vdd_sine_v", "vdd_sine_hz", "dco_offset_hz", "vdd_step_v",
           "vdd_step_at_s", "entry_fraction", "entry_eighths", "ref_step_delay_edges",
           "band_preset", "fine_preset", "gain_preset"]
INTEGER_OPTIONS = {"entry_fraction", "ref_step_delay_edges", "band_preset", "fine_preset",
                   "gain_preset"}

RECORD_COLUMNS = ["k", "t", "x_in", "theta", "period", "band", "fine", "trim", "tracking",
                  "locked", "edges4", "lock_ratio"]
INTEGER_COLUMNS = {"k", "band", "fine", "trim", "tracking", "locked", "edges4", "lock_ratio"}

TRANSFER_FREQS_HZ = [1e6, 2e6, 5e6, 10e6, 15e6, 20e6, 25e6, 30e6, 35e6, 40e6, 50e6, 60e6, 80e6,
                     100e6]
IAE_WINDOW_NS = 200.0
# lock, then the lock-state ratio settling from its start value
TRANSFER_SETTLE_S = 10e-6
# The low end of the 1 to 2 ps that the bandwidth is measured with. At 2 ps and low DCO jitter
# the modulation itself holds the detector's sign, and the lock-state ratio follows it.
TRANSFER_AMP_S = 1e-12
BOUNDARY_N = 14


class ModelError(Exception):
    """A model run or its output that can't give the figure asked for."""


# build

def sources():
    rtl = sorted((ROOT / "rtl").glob("*.sv"))
    if not rtl:
        raise ModelError("no logic sources in rtl/")
    return [ROOT / name for name in MODEL_SOURCES] + rtl + [ROOT / TESTBENCH]


def verilator_command(folder):
    """The build command: one job, 1 s time unit with 1 fs precision, no -march."""
    folder = Path(folder)
    return (["verilator", "--binary", "--timing", "-j", "1", "--timescale", "1s/1fs",
             "-Wno-fatal", "--top-module", "model_tb", "--Mdir", str(folder / "obj"),
             "-o", EXECUTABLE] + [str(path.relative_to(ROOT)) for path in sources()])


def build(folder):
    """Build the model into folder once and return the executable.

    The build is reused while the sources and the command are unchanged (a stamp holds their
    hash), so several benches can share one folder.
    """
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    command = verilator_command(folder)
    digest = hashlib.sha256(" ".join(command).encode())
    for path in sources():
        digest.update(path.read_bytes())
    stamp = folder / "build.stamp"
    executable = folder / "obj" / EXECUTABLE
    if executable.exists() and stamp.exists() and stamp.read_text() == digest.hexdigest():
        return executable
    log = folder / "build.log"
    with open(log, "w") as handle:
        result = subprocess.run(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0 or not executable.exists():
        raise ModelError(f"verilator failed (exit {result.returncode}), see {log}")
    stamp.write_text(digest.hexdigest())
    return executable


# run and read

@dataclass
class Run:
    params: dict
    options: dict
    release_s: float
    end_s: float
    records: dict
    samples: dict = field(default_factory=dict)
    presets: tuple = None
    step_edge: int = None
    locked_s: float = None
    entry_fraction: int = None
    assertions: list = field(default_factory=list)
    cpu_s: float = math.nan

    @property
    def n(self):
        return int(self.options["n"])

    @property
    def fref_hz(self):
        return self.params["fref_hz"]

    @property
    def cpu_per_us(self):
        return self.cpu_s / (self.end_s * 1e6)


def _number(text, where, integer=False):
    try:
        value = int(text) if integer else float(text)
    except ValueError:
        raise ModelError(f"{where}: not a number: {text!r}") from None
    if not math.isfinite(value):
        raise ModelError(f"{where}: non-finite value {text!r}")
    return value


def _fields(words, count, where):
    if len(words) != count:
        raise ModelError(f"{where}: {len(words)} fields, expected {count}")


def read_run(path):
    """Read a testbench output strictly. Anything missing, repeated, unknown or garbled raises."""
    path = Path(path)
    if not path.exists():
        raise ModelError(f"{path}: no model output")
    lines = path.read_text().splitlines()
    if not lines or lines[0] != FORMAT:
        raise ModelError(f"{path}: first line is not {FORMAT!r}")

    params, options = {}, {}
    rows, samples, assertions = [], [], []
    release = end = presets = step = locked = entry = None
    failures = None
    for number, line in enumerate(lines[1:], start=2):
        where = f"{path}:{number}"
        if end is not None:
            raise ModelError(f"{where}: text after the end line")
        words = line.split()
        if not words:
            raise ModelError(f"{where}: empty line")
        tag = words[0]
        if tag == "R":
            _fields(words, 1 + len(RECORD_COLUMNS), where)
            rows.append([_number(text, where, name in INTEGER_COLUMNS)
                         for name, text in zip(RECORD_COLUMNS, words[1:])])
        elif tag == "P":
            _fields(words, 3, where)
            samples.append((_number(words[1], where), _number(words[2], where)))
        elif tag == "param":
            _fields(words, 3, where)
            if words[1] in params:
                raise ModelError(f"{where}: parameter {words[1]} repeated")
            params[words[1]] = _number(words[2], where)
        elif tag == "option":
            _fields(words, 3, where)
            if words[1] in options:
                raise ModelError(f"{where}: option {words[1]} repeated")
            options[words[1]] = (words[2] if words[1] == "case" else
                                 _number(words[2], where, words[1] in INTEGER_OPTIONS))
        elif tag == "release":
            _fields(words, 2, where)
            release = _number(words[1], where)
        elif tag == "presets":
            _fields(words, 4, where)
            presets = tuple(_number(text, where, True) for text in words[1:])
        elif tag == "step":
            _fields(words, 2, where)
            step = _number(words[1], where, True)
        elif tag == "entry":
            _fields(words, 2, where)
            entry = _number(words[1], where, True)
        elif tag == "locked":
            _fields(words, 2, where)
            locked = _number(words[1], where)
        elif tag == "A":
            if len(words) < 3:
                raise ModelError(f"{where}: assertion line without name and time")
            assertions.append((words[1], _number(words[2], where), " ".join(words[3:])))
        elif tag == "end":
            _fields(words, 3, where)
            end = _number(words[1], where)
            failures = _number(words[2], where, True)
        else:
            raise ModelError(f"{where}: unknown line {tag!r}")

    if end is None:
        raise ModelError(f"{path}: no end line, the run did not finish")
    if failures != len(assertions):
        raise ModelError(f"{path}: end line counts {failures} assertion failures, "
                         f"{len(assertions)} listed")
    missing = [name for name in PARAM_NAMES if name not in params]
    extra = [name for name in params if name not in PARAM_NAMES]
    if missing or extra:
        raise ModelError(f"{path}: parameters missing {missing[:3]} or unknown {extra[:3]}")
    for name in ["case", "n", "seed", "sim_s"] + [o for o in OPTIONS if o != "sample_from_s"]:
        if name not in options:
            raise ModelError(f"{path}: no option {name}")
    if release is None:
        raise ModelError(f"{path}: no release line")
    if len(rows) < 2:
        raise ModelError(f"{path}: {len(rows)} records")

    table = np.array(rows, dtype=float)
    records = {name: table[:, index] for index, name in enumerate(RECORD_COLUMNS)}
    for name in INTEGER_COLUMNS:
        records[name] = records[name].astype(int)
    if not np.all(np.diff(records["k"]) == 1):
        raise ModelError(f"{path}: reference edges are not consecutive")
    if not np.all(np.diff(records["t"]) > 0):
        raise ModelError(f"{path}: record times do not increase")
    if samples:
        array = np.array(samples)
        samples = {"t": array[:, 0], "theta": array[:, 1]}
        if not np.all(np.diff(samples["t"]) > 0):
            raise ModelError(f"{path}: sample times do not increase")
    else:
        samples = {}
    return Run(params=params, options=options, release_s=release, end_s=end, records=records,
               samples=samples, presets=presets, step_edge=step, locked_s=locked,
               entry_fraction=entry, assertions=assertions)


def run(executable, params, out, case="mode3", n=16, seed=1, sim_s=3e-6, **options):
    """Run the model once and read its output. Options are plusargs of OPTIONS, in SI units."""
    unknown = [name for name in options if name not in OPTIONS]
    if unknown:
        raise ModelError(f"unknown run options {unknown}")
    params = Path(params)
    if not params.exists():
        raise ModelError(f"parameter file {params} is missing")
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    if out.exists():
        out.unlink()
    command = [str(executable), f"+params={params.resolve()}", f"+out={out.resolve()}",
               f"+case={case}", f"+n={n}", f"+seed={seed}", f"+sim_s={sim_s:.15e}"]
    command += [f"+{name}={value}" if name in INTEGER_OPTIONS else f"+{name}={value:.15e}"
                for name, value in options.items()]
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    if result.returncode != 0:
        raise ModelError(f"model run failed (exit {result.returncode}):\n{result.stdout[-2000:]}")
    outcome = read_run(out)
    outcome.cpu_s = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    print(f"  model run {out.name}: {outcome.end_s * 1e6:.2f} us simulated, "
          f"cpu_per_us_s = {outcome.cpu_per_us:.4f}")
    return outcome


# measurements

def excess_phase_s(times, theta, n, fref_hz):
    """DCO timing against an ideal clock at n fref (s, positive when the DCO edges are late)."""
    times = np.asarray(times, dtype=float)
    theta = np.asarray(theta, dtype=float)
    if times.shape != theta.shape or times.ndim != 1 or len(times) < 2:
        raise ModelError("excess phase: times and phases must be equal 1-D series")
    return times - theta / (n * fref_hz)


def phase_error_s(run_result):
    """Reference edge at the samplers minus the rising crossing of phase 0, unwrapped (s).

    The whole cycles come from the edge count, so a step larger than half a DCO period reads as
    itself. The cycle offset is the one that puts the last quarter of the run nearest zero.
    """
    records = run_result.records
    n = run_result.n
    cycles = records["theta"] - 0.5 - n * records["k"]
    tail = cycles[len(cycles) * 3 // 4:]
    offset = np.round(np.median(tail))
    return (cycles - offset) / (n * run_result.fref_hz)


def lock_time_us(run_result):
    """Time from reset release to the first reference edge with locked high (us)."""
    records = run_result.records
    high = np.flatnonzero((records["locked"] == 1) & (records["t"] > run_result.release_s))
    if len(high) == 0:
        raise ModelError("locked never rose in the run")
    return (records["t"][high[0]] - run_result.release_s) * 1e6


def settle_time_us(run_result, start="release"):
    """First edge from which the loop stays settled (the loop bench's rule), from release or
    from the start of tracking (us).

    Settled means within one TDC step (T/8) of the final error and n phase-4 edges every cycle.
    """
    records = run_result.records
    tracking = np.flatnonzero(records["tracking"] == 1)
    if len(tracking) == 0:
        raise ModelError("the loop never tracked")
    begin = records["t"][tracking[0]]
    counts = records["edges4"][1:]
    step = 1.0 / (8 * run_result.n * run_result.fref_hz)
    try:
        settled = measure.settle_time(records["t"], phase_error_s(run_result), counts,
                                      run_result.n, step, start=begin)
    except ValueError as error:
        raise ModelError(f"settle time: {error}") from None
    origin = run_result.release_s if start == "release" else begin
    return (settled - origin) * 1e6


def fit_sine(times, values, freq_hz, trend=1):
    """Complex amplitude of the component at freq_hz, least squares with a polynomial trend.

    The series is cut to whole periods from its end. values = Re(A exp(j w t)) + trend.
    """
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.shape != values.shape or times.ndim != 1:
        raise ModelError("fit: times and values must be equal 1-D series")
    if not (freq_hz > 0 and np.all(np.isfinite(times)) and np.all(np.isfinite(values))):
        raise ModelError("fit: non-finite input or frequency")
    periods = math.floor((times[-1] - times[0]) * freq_hz + 1e-9)
    if periods < 2:
        raise ModelError(f"fit: {periods} whole periods of {freq_hz:g} Hz, need 2")
    keep = times >= times[-1] - periods / freq_hz - 1e-15
    t = times[keep] - times[keep][0]
    if len(t) < 2 * trend + 6:
        raise ModelError("fit: too few samples")
    omega = 2 * math.pi * freq_hz
    span = t[-1] if t[-1] > 0 else 1.0
    columns = [np.cos(omega * t), np.sin(omega * t)] + [(t / span) ** power
                                                        for power in range(trend + 1)]
    solution, *_ = np.linalg.lstsq(np.column_stack(columns), values[keep], rcond=None)
    start = times[keep][0]
    return complex(solution[0], -solution[1]) * np.exp(-1j * omega * start)


def transfer(run_result, start_s):
    """Output over input phase at the run's modulation frequency, from start_s to the end."""
    freq = run_result.options["ref_pm_hz"]
    if not run_result.options["ref_pm_s"] > 0 or not freq > 0:
        raise ModelError("transfer: the run has no reference phase modulation")
    records = run_result.records
    keep = records["t"] >= start_s
    if np.any(records["tracking"][keep] != 1):
        raise ModelError("transfer: the loop is not tracking over the whole window")
    t = records["t"][keep]
    x_out = excess_phase_s(t, records["theta"][keep], run_result.n, run_result.fref_hz)
    x_in = records["x_in"][keep]
    given = fit_sine(t, x_in, freq)
    if abs(given) < 1e-3 * run_result.options["ref_pm_s"]:
        raise ModelError("transfer: no input modulation found in the window")
    return fit_sine(t, x_out, freq) / given


def _check_transfer(freqs_hz, gains):
    freqs = np.asarray(freqs_hz, dtype=float)
    values = np.abs(np.asarray(gains, dtype=complex))
    if freqs.ndim != 1 or freqs.shape != values.shape or len(freqs) < 2:
        raise ModelError("transfer: need equal lists of at least 2 frequencies and gains")
    if not (np.all(np.isfinite(freqs)) and np.all(np.isfinite(values))):
        raise ModelError("transfer: non-finite frequency or gain")
    if np.any(freqs <= 0) or np.any(values <= 0) or len(set(freqs)) != len(freqs):
        raise ModelError("transfer: frequencies must be distinct and positive, gains non-zero")
    order = np.argsort(freqs)
    return freqs[order], 20 * np.log10(values[order])


def bandwidth_mhz(freqs_hz, gains):
    """-3 dB frequency of the transfer (MHz).

    It is the first crossing of -3 dB above the frequency of the largest gain, interpolated
    linearly in dB against log frequency. A transfer that never falls to -3 dB raises.
    """
    freqs, decibels = _check_transfer(freqs_hz, gains)
    peak = int(np.argmax(decibels))
    for index in range(peak, len(freqs) - 1):
        high, low = decibels[index], decibels[index + 1]
        if high >= -3.0 > low:
            fraction = (high + 3.0) / (high - low)
            log_f = math.log(freqs[index]) + fraction * math.log(freqs[index + 1] / freqs[index])
            return math.exp(log_f) / 1e6
    raise ModelError(f"transfer never falls to -3 dB up to {freqs[-1] / 1e6:g} MHz")


def peaking_db(freqs_hz, gains):
    """Largest gain of the transfer (dB)."""
    return float(np.max(_check_transfer(freqs_hz, gains)[1]))


def supply_jitter_pp_ps(run_result):
    """Twice the amplitude of the supply sine's component of the output phase (ps).

    The phase samples of the run are fitted with a sine at the supply frequency over whole
    periods, with a quadratic trend.
    """
    samples = run_result.samples
    freq = run_result.options["vdd_sine_hz"]
    if not samples:
        raise ModelError("supply jitter: the run has no phase samples")
    if run_result.options["vdd_sine_v"] == 0 or not freq > 0:
        raise ModelError("supply jitter: the run has no supply sine")
    spacing = np.median(np.diff(samples["t"]))
    if spacing * freq > 0.25:
        raise ModelError("supply jitter: fewer than 4 phase samples a supply period")
    # The figure is the closed loop's in lock, so a window with the loop out of lock has none.
    records = run_result.records
    window = (records["t"] >= samples["t"][0]) & (records["t"] <= samples["t"][-1])
    if not np.any(window) or np.any(records["locked"][window] != 1):
        raise ModelError("supply jitter: the loop is not locked over the whole window")
    x = excess_phase_s(samples["t"], samples["theta"], run_result.n, run_result.fref_hz)
    return 2 * abs(fit_sine(samples["t"], x, freq, trend=2)) * 1e12


def step_response(run_result, before=5):
    """Phase error against time around the reference step: (time from the step in ns, ps)."""
    if run_result.step_edge is None:
        raise ModelError("step response: the run has no reference step")
    records = run_result.records
    index = np.flatnonzero(records["k"] == run_result.step_edge)
    if len(index) == 0:
        raise ModelError("step response: no record of the step edge")
    first = max(int(index[0]) - before, 0)
    t_step = records["t"][index[0]]
    return ((records["t"][first:] - t_step) * 1e9, phase_error_s(run_result)[first:] * 1e12)


def iae_ps_ns(times_ns, errors_ps, window_ns=IAE_WINDOW_NS):
    """Integrated absolute phase error from time 0 to window_ns, trapezoidal (ps ns)."""
    t = np.asarray(times_ns, dtype=float)
    e = np.abs(np.asarray(errors_ps, dtype=float))
    if t.ndim != 1 or t.shape != e.shape or len(t) < 2:
        raise ModelError("iae: times and errors must be equal 1-D series")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(e)) and np.all(np.diff(t) > 0)):
        raise ModelError("iae: non-finite or unordered samples")
    if t[-1] < window_ns or t[0] > 0:
        raise ModelError(f"iae: samples span {t[0]:g} to {t[-1]:g} ns, need 0 to {window_ns:g}")
    grid = np.concatenate(([0.0], t[(t > 0) & (t < window_ns)], [window_ns]))
    values = np.interp(grid, t, e)
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(grid)))


# experiments

def lock_case(executable, params, folder, case="run", n=16, seed=1, sim_s=4e-6, **options):
    """Lock from reset release: the run, its lock time (None while locked never rises) and its
    settle time from release (None when it never settles). Case run goes through the whole
    calibration."""
    name = f"lock_{case}_n{n}_s{seed}" + ("_boundary" if "dco_offset_hz" in options else "")
    result = run(executable, params, Path(folder) / f"{name}.txt", case=case, n=n, seed=seed,
                 sim_s=sim_s, **options)
    try:
        lock = lock_time_us(result)
    except ModelError:
        lock = None
    try:
        settle = settle_time_us(result, "release")
    except ModelError:
        settle = None
    return result, lock, settle


def read_params(path):
    """Parameter file as a dict of floats, read as strictly as the model reads it."""
    path = Path(path)
    if not path.exists():
        raise ModelError(f"parameter file {path} is missing")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        where = f"{path}:{number}"
        if len(words) != 2:
            raise ModelError(f"{where}: does not read as a name and a number")
        if words[0] in values:
            raise ModelError(f"{where}: {words[0]} given twice")
        if words[0] not in PARAM_NAMES:
            raise ModelError(f"{where}: unknown parameter {words[0]}")
        values[words[0]] = _number(words[1], where)
    missing = [name for name in PARAM_NAMES if name not in values]
    if missing:
        raise ModelError(f"{path}: has no {missing[0]}")
    return values


def boundary_offset_hz(params, n, below=1e-3):
    """DCO offset that puts the target n fref a fraction `below` under the fine-64 frequency of
    the band that lies nearest above it: (offset in Hz, that band).

    The band search then keeps the band under the target, and its neighbour trial must choose
    the band above, where the lock code lies just under 64.
    """
    target = n * params["fref_hz"]
    above = [band for band in range(32) if params[f"f_b{band:02d}_fine64_hz"] > target]
    if not above:
        raise ModelError(f"no band lies above {target:g} Hz at fine 64")
    band = min(above, key=lambda b: params[f"f_b{b:02d}_fine64_hz"])
    return target / (1 - below) - params[f"f_b{band:02d}_fine64_hz"], band


def transfer_sweep(executable, params, folder, n=16, seed=1, freqs_hz=TRANSFER_FREQS_HZ,
                   amp_s=TRANSFER_AMP_S, settle_s=TRANSFER_SETTLE_S, window_s=100e-6, repeats=3):
    """Closed-loop transfer from the reference phase to the output phase, with the DCO and
    reference noise present. Each frequency is run with `repeats` seeds and the complex gains
    are averaged. Returns (freqs_hz, gains, runs)."""
    gains, runs = [], []
    for index, freq in enumerate(freqs_hz):
        length = settle_s + max(window_s, 8 / freq)
        values = []
        for repeat in range(repeats):
            result = run(executable, params,
                         Path(folder) / f"transfer_n{n}_{freq / 1e6:g}mhz_{repeat}.txt", n=n,
                         seed=seed + 1000 * repeat + index, sim_s=length, ref_pm_s=amp_s,
                         ref_pm_hz=freq)
            values.append(transfer(result, settle_s))
            runs.append(result)
        gains.append(complex(np.mean(values)))
    return list(freqs_hz), gains, runs


def supply_case(executable, params, folder, n=16, seed=1, amplitude_v=5e-3, freq_hz=100e6,
                settle_s=1.5e-6, window_s=4e-6, sample_s=1e-10):
    """Supply-induced jitter in lock with a supply sine: (figure in ps pp, run)."""
    result = run(executable, params, Path(folder) / f"supply_n{n}.txt", n=n, seed=seed,
                 sim_s=settle_s + window_s, vdd_sine_v=amplitude_v, vdd_sine_hz=freq_hz,
                 sample_s=sample_s, sample_from_s=settle_s)
    return supply_jitter_pp_ps(result), result


def step_case(executable, params, folder, n=16, seed=1, step_s=150e-12, at_s=0.0, sim_s=2e-6):
    """Reference phase step, on the edge after tracking starts as the loop bench applies it
    (at_s = 0) or on the first edge at or after at_s: (times ns, errors ps, IAE over 200 ns in
    ps ns, run)."""
    name = "entry" if at_s == 0 else f"{at_s * 1e6:g}us"
    result = run(executable, params, Path(folder) / f"step_{name}_n{n}.txt", n=n, seed=seed,
                 sim_s=max(sim_s, at_s + 1e-6), ref_step_s=step_s, ref_step_at_s=at_s)
    times, errors = step_response(result)
    return times, errors, iae_ps_ns(times, errors), result


def with_params(params, folder, changes, name):
    """Copy of a parameter file with some values replaced, written to folder/name.params."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    read_params(params)
    unknown = [key for key in changes if key not in PARAM_NAMES]
    if unknown:
        raise ModelError(f"unknown parameters {unknown}")
    lines = []
    for line in Path(params).read_text().splitlines():
        words = line.split("#", 1)[0].split()
        if words and words[0] in changes:
            line = f"{words[0]} {changes[words[0]]:.6e}"
        lines.append(line)
    path = folder / f"{name}.params"
    path.write_text("\n".join(lines) + "\n")
    return path


def quiet_params(params, folder):
    """Copy of a parameter file with the DCO's and the reference's noise set to zero, for runs
    that compare with the noiseless transistor loop."""
    return with_params(params, folder, {"dco_jitter_ring_s": 0.0, "line_fm_white_hz2_per_hz": 0.0,
                                        "ref_jitter_s": 0.0},
                       Path(params).stem + "_quiet")


def half_step_time_ns(run_result):
    """Time from the reference step to the edge from which the phase error stays within half
    a TDC step (T/16) of its final value and every cycle counts n phase-4 edges (ns)."""
    if run_result.step_edge is None:
        raise ModelError("half-step time: the run has no reference step")
    records = run_result.records
    index = np.flatnonzero(records["k"] == run_result.step_edge)
    if len(index) == 0:
        raise ModelError("half-step time: no record of the step edge")
    t_step = records["t"][index[0]]
    half = 1.0 / (16 * run_result.n * run_result.fref_hz)
    try:
        settled = measure.settle_time(records["t"], phase_error_s(run_result),
                                      records["edges4"][1:], run_result.n, half, start=t_step)
    except ValueError as error:
        raise ModelError(f"half-step time: {error}") from None
    return (settled - t_step) * 1e9


def tail_case(executable, params, folder, fraction, n=16, seed=1, step_s=150e-12, sim_s=2e-6):
    """Mode 3 entry from a chosen fraction with the reference step on the first edge of
    tracking, as the transistor loop deck runs it: (time to half a step in ns, the run)."""
    result = run(executable, params, Path(folder) / f"tail_n{n}_f{fraction}.txt", n=n,
                 seed=seed, sim_s=sim_s, ref_step_s=step_s, entry_fraction=fraction)
    if result.entry_fraction != fraction:
        raise ModelError(f"tail: entry read {result.entry_fraction}, asked for {fraction}")
    return half_step_time_ns(result), result


def stepped_edges(run_result, when):
    """True for a time within the IAE window after the run's reference step, where the step
    itself moves phase-4 edges across a reference cycle."""
    if run_result.step_edge is None:
        return False
    records = run_result.records
    index = np.flatnonzero(records["k"] == run_result.step_edge)
    if len(index) == 0:
        raise ModelError("no record of the step edge")
    start = records["t"][index[0]]
    return start - 1e-12 <= when <= start + IAE_WINDOW_NS * 1e-9


def design_params():
    """Design parameter set from the architecture and the measured figures of the README."""
    lines = [
        "# Design values from the architecture and the README's measured figures, not a corner;"
        " written by `python3 bench/model_sim.py design-params`",
        "fref_hz 250e6",
        "# mid trim at the typical conditions",
        "trim 8", "vdd_v 0.7", "temp_c 25",
        "# band curves: 3.0 GHz x (39 + band) / 39 at fine 64, fine range 8% of f",
    ]
    for band in range(32):
        middle = 3.0e9 * (39 + band) / 39
        for code in (0, 64, 127):
            lines.append(f"f_b{band:02d}_fine{code}_hz {middle * (1 + 0.08 * (code - 64) / 127):.6e}")
    lines += [
        "# trim 6 against trim 8 at tt moved both range ends by about 2.7% a code",
        "trim_step_frac 0.027",
        "# 0.42% over -20 to 110 C after trim at tt",
        "temp_coeff_frac_per_k 3.2e-5",
        "# dco level with the DAC cascodes at tt, static and at 100 MHz",
        "# (`NAIPHASE_CORNER=tt python3 bench/pushing.py dco`)",
        "kvdd_dc_hz_per_v 161e6",
        "kvdd_100m_hz_per_v 596e6",
        "# delay falls as vdd rises, 0.014 ps/mV at tt",
        "tdc_delay_s_per_v -1.4e-11",
        "# the plan's white period jitter of the ring a cycle",
        "dco_jitter_ring_s 0.45e-12",
        "# The plan has no bias-line noise, so there is none here. The corner only matters when the",
        "# white level is not zero.",
        "line_fm_white_hz2_per_hz 0",
        "line_fm_corner_hz 10e6",
        "ref_jitter_s 0.2e-12",
        "# bias settled about 20 ns after power-up at tt",
        "ring_start_s 20e-9",
        "# the plan's DAC outputs and ring settled within 1 ns of a launch, as five time constants",
        "dac_tau_s 0.2e-9",
        "# two TDC steps at 5.4 GHz, the widest window the decoder corrects at every frequency",
        "retimer_window_s 46e-12",
    ]
    return "\n".join(lines) + "\n"


def sweep_figures(freqs, gains, runs):
    """Bandwidth (None when the transfer never falls to -3 dB), peaking and the mean lock-state
    ratio over the windows of a transfer sweep."""
    try:
        bandwidth = bandwidth_mhz(freqs, gains)
    except ModelError:
        bandwidth = None
    ratios = np.concatenate([result.records["lock_ratio"][result.records["t"] >= TRANSFER_SETTLE_S]
                             for result in runs])
    return bandwidth, peaking_db(freqs, gains), float(ratios.mean())


def jitter_command(executable, args):
    """Transfer sweeps on copies of the parameter file with the ring's jitter replaced."""
    if not args.jitter:
        print("model_sim: the jitter command needs --jitter", file=sys.stderr)
        return 1
    failed = False
    for jitter in args.jitter:
        folder = args.folder / "jitter" / f"{jitter * 1e12:g}ps_n{args.n}"
        params = with_params(args.params, folder, {"dco_jitter_ring_s": jitter}, "params")
        try:
            freqs, gains, runs = transfer_sweep(executable, params, folder, args.n, args.seed)
        except ModelError as error:
            print(f"jitter {jitter * 1e12:.2f} ps, N = {args.n}: no figure ({error})")
            failed = True
            continue
        bandwidth, peaking, ratio = sweep_figures(freqs, gains, runs)
        lost = sum(1 for result in runs if np.any(result.records["locked"][
            result.records["t"] >= TRANSFER_SETTLE_S] == 0))
        shown = "none (never falls to -3 dB)" if bandwidth is None else f"{bandwidth:.2f}"
        print(f"jitter {jitter * 1e12:.2f} ps, N = {args.n}: bandwidth_mhz = {shown}, "
              f"peaking_db = {peaking:.2f}, lock ratio {ratio:.1f}/64, "
              f"runs with locked low in the window {lost} of {len(runs)}")
        failed = failed or bandwidth is None or lost > 0
    return 1 if failed else 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("command", nargs="?", default="figures",
                        choices=["figures", "design-params", "jitter"])
    parser.add_argument("--jitter", type=float, nargs="+",
                        help="DCO jitter a cycle (s) for the jitter command, one sweep each")
    parser.add_argument("--params", type=Path)
    parser.add_argument("--n", type=int, default=16)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--case", default="run", choices=["mode3", "run"])
    parser.add_argument("--folder", type=Path, default=ROOT / "build" / "model")
    args = parser.parse_args(argv)

    if args.command == "design-params":
        sys.stdout.write(design_params())
        return 0
    if args.params is None or not args.params.exists():
        print(f"model_sim: parameter file {args.params} is missing", file=sys.stderr)
        return 1

    executable = build(args.folder)
    if args.command == "jitter":
        return jitter_command(executable, args)
    shown = args.folder.resolve()
    if shown.is_relative_to(ROOT):
        shown = shown.relative_to(ROOT)
    print("verilator command: " + " ".join(verilator_command(shown)))
    runs = args.folder / "runs"
    missing = []
    cpu, simulated = 0.0, 0.0

    def account(*results, lock_check=False):
        nonlocal cpu, simulated
        shown = {}
        for result in results:
            cpu += result.cpu_s
            simulated += result.end_s * 1e6
            for name, when, detail in result.assertions:
                # Only the lock run is judged on lock within 3 us.
                if name == "lock_3us" and not lock_check:
                    continue
                if name == "lock_edges" and stepped_edges(result, when):
                    print(f"  lock_edges at {when * 1e6:.3f} us, within the step's 200 ns: {detail}")
                    continue
                shown[name] = shown.get(name, 0) + 1
                if shown[name] <= 4:
                    print(f"  assertion {name} at {when * 1e6:.3f} us: {detail}")
                missing.append(f"assertion {name}")

    # lock from reset release, at N and with the target just under a band at N = 14
    offset, band = boundary_offset_hz(read_params(args.params), BOUNDARY_N)
    locks = []
    for label, n, options in ((f"n{args.n}", args.n, {}),
                              ("boundary", BOUNDARY_N, {"dco_offset_hz": offset})):
        lock_run, lock, settle = lock_case(executable, args.params, runs, args.case, n,
                                           args.seed, **options)
        account(lock_run, lock_check=True)
        where = (f"N = {n}" if not options else
                 f"N = {n}, target 0.1% under band {band} at fine 64, offset {offset / 1e6:+.2f} MHz")
        if lock is None:
            print(f"lock_time_{label}_us = none (locked never rose; {where})")
            missing.append(f"lock_time_{label}_us")
        else:
            locks.append(lock)
            print(f"lock_time_{label}_us = {lock:.3f} ({where}, band {lock_run.records['band'][-1]}, "
                  f"fine {lock_run.records['fine'][-1]})")
        print(f"settle_from_release_{label}_us = " +
              ("none (never settles)" if settle is None else f"{settle:.3f}"))
    if len(locks) == 2:
        print(f"lock_time_us = {max(locks):.3f} (the worse of the two)")

    try:
        freqs, gains, transfer_runs = transfer_sweep(executable, args.params, runs, args.n,
                                                     args.seed)
    except ModelError as error:
        print(f"bandwidth_mhz = none ({error})")
        print(f"peaking_db = none ({error})")
        missing += ["bandwidth_mhz", "peaking_db"]
        freqs = None
    if freqs is not None:
        account(*transfer_runs)
    if freqs is not None:
        for freq, gain in zip(freqs, gains):
            print(f"  |H({freq / 1e6:g} MHz)| = {20 * math.log10(abs(gain)):+.2f} dB, "
                  f"phase {math.degrees(np.angle(gain)):+.1f} deg")
        bandwidth, peaking, ratio = sweep_figures(freqs, gains, transfer_runs)
        if bandwidth is None:
            print("bandwidth_mhz = none (the transfer never falls to -3 dB)")
            missing.append("bandwidth_mhz")
        else:
            print(f"bandwidth_mhz = {bandwidth:.2f}")
        print(f"peaking_db = {peaking:.2f}")
        print(f"lock_state_ratio = {ratio:.1f} (64ths of the acquisition gains, mean over the "
              "windows)")

    jitter, supply_run = supply_case(executable, args.params, runs, 16, args.seed)
    account(supply_run)
    print(f"supply_jitter_pp_ps = {jitter:.3f} (N = 16)")

    for label, at in (("entry", 0.0), ("lock", 1e-6)):
        times, errors, iae, step_run = step_case(executable, args.params, runs, args.n,
                                                 args.seed, at_s=at)
        account(step_run)
        where = "on the first edge of tracking" if at == 0 else f"at {at * 1e6:g} us, in lock"
        print(f"step_{label}_iae_ps_ns = {iae:.1f} (150 ps step {where}, first 200 ns)")
        for when in (0, 20, 40, 60, 100, 200):
            index = int(np.argmin(np.abs(times - when)))
            print(f"  step error at {times[index]:6.1f} ns = {errors[index]:+.1f} ps")

    # settling tail from each entry fraction, noise off as in the transistor loop deck
    quiet = quiet_params(args.params, runs)
    tails = []
    for fraction in range(8):
        try:
            time_ns, tail_run = tail_case(executable, quiet, runs, fraction, args.n, args.seed)
        except ModelError as error:
            print(f"  half-step time from entry fraction {fraction} = none ({error})")
            missing.append("half_step_max_ns")
            continue
        account(tail_run)
        tails.append(time_ns)
        print(f"  half-step time from entry fraction {fraction} = {time_ns:.1f} ns")
    if len(tails) == 8:
        print(f"half_step_max_ns = {max(tails):.1f} (150 ps step on the first edge of tracking, "
              "noise off)")

    print(f"cpu_per_simulated_us_s = {cpu / simulated:.4f} ({simulated:.1f} us in {cpu:.2f} s)")
    if missing:
        print("model_sim: not measured or failed: " + ", ".join(sorted(set(missing))),
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
