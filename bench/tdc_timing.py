"""Delays of the stand-in TDC, measured on the tdc level at the corner."""
import re
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure as waveforms  # noqa: E402
import merge  # noqa: E402
import spice  # noqa: E402

FREF = 250e6
N = 16
F_DCO = N * FREF
T_DCO = 1 / F_DCO
FREF_EDGE = 20.7e-12
LANE_LOAD = 24e-15
MAX_STEP = 2e-12
PHASES = [f"ph{k}" for k in range(8)]
SAMPLERS = [f"s{k}" for k in range(4)]
COUNT = [f"c{k}" for k in range(5)]
STAND_IN = spice.ROOT / "bench" / "behav" / "tdc_behav.sp"

# Reads alternate between the middle of fraction 0 and the middle of fraction 4, so every sampler
# flips on every read. The reference periods alternate between 17.5 and 14.5 DCO cycles, so the
# count steps by 17 and 15 and c0 and c4 change on every capture. The first edge is placed from
# the stand-in's stated buffer delay, half the source's edge and the lane loads' lag at the pins
# (5 ps at tt). The buffer delay moves by several ps between corners, so the reads after the
# first are moved by -8, 0 and +8 ps, and at least one of them lies near the middle of its
# fraction at every corner.
READS = 4
SHIFTS = (0.0, -8e-12, 0.0, 8e-12)
STATED_TBUF = 24.3e-12
PIN_LAG = 5e-12
FIRST_REF = 4.5 * T_DCO + T_DCO / 16 + PIN_LAG - STATED_TBUF - FREF_EDGE / 2
STOP_AFTER_LAST = 0.8e-9

# A sampler read counts only when the sampler clock lies this far from every crossing of a pair.
# Half a step (15.6 ps) is the most that any read can have. At ss a read 7.4 ps from a crossing
# took 58 ps against 33 ps in the middle of the fraction.
READ_MARGIN = 10e-12
# The tdc level starts from zero, so the first read and the edges of the first nanosecond are left out
SETTLE = 1e-9
DELAY_RANGE = (1e-12, 200e-12)

# Fixed delays of the stand-in's own bridges and flop outputs on each path, as (model, field,
# weight). A dac_bridge ramps over t_rise from its event, so its output crosses vdd/2 at half of it.
OVERHEAD = {
    "tbuf": (("bridge_in", "rise_delay", 1.0), ("bridge_probe", "t_rise", 0.5)),
    "tsaff": (("saff", "rise_delay", 1.0), ("bridge_out", "t_rise", 0.5),
              ("bridge_probe", "t_rise", -0.5)),
    "tclk": (("bridge_in", "rise_delay", 1.0), ("bridge_out", "t_rise", 0.5)),
    "tconv": (("comparator", "rise_delay", 1.0),),
    "tret": (("retimer", "rise_delay", 1.0), ("bridge_out", "t_rise", 0.5)),
    "treg": (("register", "rise_delay", 1.0),),
}
NAMES = tuple(OVERHEAD)


class TimingError(RuntimeError):
    pass


# Deck

def fref_rises(reads=READS):
    return [FIRST_REF + k / FREF + (1.5 * T_DCO if k % 2 else 0.0) + SHIFTS[k % len(SHIFTS)]
            for k in range(reads)]


def fref_pwl(rises):
    points = [(0.0, "0")]
    for rise in rises:
        fall = rise + 0.5 / FREF
        points += [(rise, "0"), (rise + FREF_EDGE, "{vdd}"), (fall, "{vdd}"),
                   (fall + FREF_EDGE, "0")]
    return " ".join(f"{t:.9e} {v}" for t, v in points)


def probes():
    return (["fref", "xtdc.sclk", "clk", "xtdc.dco_clk", "ckr"] + PHASES + SAMPLERS + COUNT)


def deck_text(header, cells, data, reads=READS):
    rises = fref_rises(reads)
    stop = rises[-1] + STOP_AFTER_LAST
    pins = " ".join(["fref"] + PHASES + SAMPLERS + COUNT + ["clk", "ckr"])
    loads = "\n".join(f"Clane_{phase} {phase} 0 {LANE_LOAD:.3e}" for phase in PHASES)
    vectors = " ".join(f"v({name})" for name in probes())
    return f"""* tdc timing for the stand-in, {F_DCO / 1e9:g} GHz phases against {FREF / 1e6:g} MHz
.include {header}
.include {cells}
.include {spice.ROOT / 'spice' / 'tdc.sp'}
.include {spice.ROOT / 'bench' / 'behav' / 'cml_phases.sp'}

Vdd vdd 0 {{vdd}}
Xphases {' '.join(PHASES)} vdd 0 cml_phases freq={F_DCO:.6e} delay=0
Vref fref_src 0 pwl({fref_pwl(rises)})
Rref fref_src fref {{50*rscale}}
Xtdc {pins} vdd 0 tdc

* lane loads
{loads}

* The tdc level has no operating point on balanced phases, so it starts from zero.
.options method=trap
.tran 1p {stop:.6e} 0 {MAX_STEP:.1e} uic
.control
run
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata {data} {vectors}
.endc
.end
"""


def _delay(start, end, what):
    delay = end - start
    if not DELAY_RANGE[0] <= delay <= DELAY_RANGE[1]:
        raise TimingError(f"{what}: {delay * 1e12:.2f} ps at {start * 1e9:.4f} ns, "
                          f"outside {DELAY_RANGE[0] * 1e12:g} to {DELAY_RANGE[1] * 1e12:g} ps")
    return delay


def _next(edges, after, what):
    later = edges[edges > after]
    if not len(later):
        raise TimingError(f"{what}: no edge after {after * 1e9:.4f} ns")
    return later[0]


def _last(edges, before, what):
    earlier = edges[edges < before]
    if not len(earlier):
        raise TimingError(f"{what}: no edge before {before * 1e9:.4f} ns")
    return earlier[-1]


def _edges(t, v, level, name, direction=None):
    try:
        if direction:
            return waveforms.crossings(t, v, level, direction)
        both = np.concatenate([waveforms.crossings(t, v, level, "rise"),
                               waveforms.crossings(t, v, level, "fall")])
    except ValueError as error:
        raise TimingError(f"{name}: {error}") from None
    return np.sort(both)


def _column(waves, name):
    if name not in waves:
        raise TimingError(f"no waveform {name}")
    values = np.asarray(waves[name], dtype=float)
    if values.shape != np.shape(waves["time"]) or not np.all(np.isfinite(values)):
        raise TimingError(f"{name}: garbled waveform")
    return values


def pin_delays(waves, vdd):
    """Delays of the tdc level between its pins and named nodes, vdd/2 to vdd/2, in seconds."""
    if "time" not in waves:
        raise TimingError("no time column")
    t = np.asarray(waves["time"], dtype=float)
    if t.ndim != 1 or len(t) < 2 or not np.all(np.isfinite(t)) or not np.all(np.diff(t) > 0):
        raise TimingError("time is not finite and increasing")
    v = {name: _column(waves, f"v({name})") for name in probes()}
    half = vdd / 2
    end = t[-1]

    def rises(name):
        return _edges(t, v[name], half, name, "rise")

    def falls(name):
        return _edges(t, v[name], half, name, "fall")

    # reference and its buffers
    fref_up, fref_down = rises("fref"), falls("fref")
    sclk = rises("xtdc.sclk")
    clk_up, clk_down = rises("clk"), falls("clk")
    if not len(fref_up):
        raise TimingError("fref never rises")
    if len(sclk) != len(fref_up):
        raise TimingError(f"{len(fref_up)} fref rises against {len(sclk)} sampler clock rises")
    tbuf = [_delay(edge, _next(sclk, edge, "sclk"), "fref to sclk") for edge in fref_up]
    clk_rise = [_delay(edge, _next(clk_up, edge, "clk rise"), "fref to clk") for edge in fref_up]
    clk_fall = [_delay(edge, _next(clk_down, edge, "clk fall"), "fref to clk")
                for edge in fref_down if edge < end - DELAY_RANGE[1]]

    # phase pairs at the pins
    pairs, wrap = [], None
    for k in range(4):
        difference = v[f"ph{k}"] - v[f"ph{k + 4}"]
        up = _edges(t, difference, 0.0, f"ph{k}-ph{k + 4}", "rise")
        down = _edges(t, difference, 0.0, f"ph{k}-ph{k + 4}", "fall")
        pairs += [up, down]
        if k == 0:
            wrap = down
    crossings = np.sort(np.concatenate(pairs))
    if len(crossings) < 16:
        raise TimingError(f"{len(crossings)} phase crossings at the pins")

    # converter
    dco_clk = rises("xtdc.dco_clk")
    tconv = [_delay(edge, _next(dco_clk, edge, "dco_clk"), "ph4-ph0 to dco_clk")
             for edge in wrap if SETTLE < edge < end - DELAY_RANGE[1]]
    if not tconv:
        raise TimingError("no ph4-ph0 crossing to time the converter")

    # Samplers, on the reads after the first that lie clear of every crossing. A sampler whose
    # pair has the other sign from its output before the read must change.
    saff_rise, saff_fall = [], []
    for edge in sclk[1:]:
        if np.min(np.abs(crossings - edge)) < READ_MARGIN:
            continue
        for k, name in enumerate(SAMPLERS):
            decision = np.interp(edge, t, v[f"ph{k}"] - v[f"ph{k + 4}"]) > 0
            held = np.interp(edge, t, v[name]) > half
            if decision == held:
                continue
            change = _next(_edges(t, v[name], half, name, "rise" if decision else "fall"), edge,
                           f"{name} after the read at {edge * 1e9:.4f} ns")
            (saff_rise if decision else saff_fall).append(_delay(edge, change, f"sclk to {name}"))
    if not saff_rise and not saff_fall:
        raise TimingError("no sampler read clear of the phase crossings that changes an output")

    # retimer and count register, one ckr rise for every reference edge
    ckr = rises("ckr")
    if not len(ckr):
        raise TimingError("ckr never rises")
    tret, reg_rise, reg_fall = [], [], []
    for index, edge in enumerate(fref_up):
        after = ckr[(ckr > edge) & (ckr < edge + 0.5 / FREF)]
        if len(after) != 1:
            raise TimingError(f"{len(after)} ckr rises after the reference edge at {edge * 1e9:.4f} ns")
        tret.append(_delay(_last(dco_clk, after[0], "dco_clk"), after[0], "dco_clk to ckr"))
        if index == 0:
            continue
        for name in COUNT:
            for direction, found in (("rise", reg_rise), ("fall", reg_fall)):
                change = _edges(t, v[name], half, name, direction)
                change = change[(change > after[0]) & (change < after[0] + DELAY_RANGE[1])]
                found += [_delay(after[0], moment, f"ckr to {name}") for moment in change]
    for name in COUNT:
        stray = _edges(t, v[name], half, name)
        stray = stray[stray > ckr[0] + DELAY_RANGE[1]]
        loose = [moment for moment in stray
                 if not np.any((moment > ckr) & (moment - ckr < DELAY_RANGE[1]))]
        if loose:
            raise TimingError(f"{name} changes at {loose[0] * 1e9:.4f} ns, away from any ckr rise")

    # The stand-in gives both edges one delay, so a rise and a fall count alike.
    return dict(tbuf=float(np.mean(tbuf)),
                tsaff=_both_edges(saff_rise, saff_fall, "sampler output"),
                tclk=_both_edges(clk_rise, clk_fall, "clk"),
                tconv=float(np.mean(tconv)),
                tret=float(np.mean(tret)),
                treg=_both_edges(reg_rise, reg_fall, "count bit"))


def _both_edges(rise, fall, what):
    if not rise or not fall:
        raise TimingError(f"{what}: {len(rise)} rising and {len(fall)} falling edges, need both")
    return (float(np.mean(rise)) + float(np.mean(fall))) / 2


def model_fields(text):
    """Numeric fields of every .model card, by model name."""
    models = {}
    for line in merge.logical_lines(text):
        match = re.match(r"\s*\.model\s+(\S+)\s+\w+\s*\((.*)\)", line, re.I)
        if not match:
            continue
        fields = {}
        for key, value in re.findall(r"(\w+)\s*=\s*([^\s{}()]+)", match.group(2)):
            try:
                fields[key.lower()] = merge.number(value)
            except merge.MergeError:
                pass
        models[match.group(1).lower()] = fields
    return models


def overheads(text=None):
    """The stand-in's fixed delay on each path, read from its models."""
    models = model_fields(STAND_IN.read_text() if text is None else text)
    result = {}
    for name, terms in OVERHEAD.items():
        total = 0.0
        for model, field, weight in terms:
            if field not in models.get(model, {}):
                raise TimingError(f"stand-in TDC: no {field} in model {model}")
            total += weight * models[model][field]
        result[name] = total
    return result


def stand_in_delays(pins, fixed):
    """Stand-in parameters that give the measured delays at the pins.

    The stand-in's own bridges add a fixed delay on every path (8.7 ps from dco_clk to ckr), so
    a parameter can come out under a ps where the pin delay is well inside its range (the
    retimer at ff)."""
    params = {}
    for name in NAMES:
        value = pins[name] - fixed[name]
        if value <= 0:
            raise TimingError(f"{name}: {pins[name] * 1e12:.2f} ps at the pins, under the "
                              f"stand-in's own {fixed[name] * 1e12:.2f} ps on that path")
        params[name] = value
    return params


def measure_waves(path, vdd):
    try:
        waves = waveforms.read_wrdata(path, ["time"] + [f"v({name})" for name in probes()])
    except (OSError, ValueError) as error:
        raise TimingError(str(error)) from None
    return pin_delays(waves, vdd)


def measure(folder, header, netlist, vdd):
    """Run the tdc level at the corner and return the stand-in's delays in seconds, and cpu_s."""
    started = time.thread_time()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cells = folder / "tdc_timing_cells.spice"
    cells.write_text(merge.merge_text(Path(netlist).read_text()))
    deck = folder / "tdc_timing.cir"
    data = "tdc_timing.dat"
    deck.write_text(deck_text(header, cells, data))

    spice.write_spiceinit(folder)
    try:
        cpu_ngspice, _ = spice.run_timed(deck, folder)
    except spice.SimError as error:
        raise TimingError(str(error)) from None

    delays = stand_in_delays(measure_waves(folder / data, vdd), overheads())
    delays["cpu_s"] = cpu_ngspice + time.thread_time() - started
    return delays


def stand_in_params(delays):
    """Parameter text for the stand-in's instance line."""
    missing = [name for name in NAMES if name not in delays]
    if missing:
        raise TimingError(f"no {', '.join(missing)} among the delays")
    return " ".join(f"{name}={delays[name]:.4e}" for name in NAMES)
