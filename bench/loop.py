#!/usr/bin/env python3
"""Closed-loop bench: the analog top level on transistors with the logic co-simulated in d_cosim."""
import argparse
import contextlib
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import cosim  # noqa: E402
import dco  # noqa: E402
import measure  # noqa: E402
import merge  # noqa: E402
import model_sim  # noqa: E402
import spice  # noqa: E402
import tdc_timing  # noqa: E402

FREF = 250e6
FREF_EDGE = 20.7e-12
# Bridge delays and the reference corners are kept off the 5 ps step lattice and off each other.
# A run that still stalls with "timestep too small" is run again once with the reference
# 1.74 ps later, which moves every event against the analog steps and leaves the test alone.
FREF_FIRSTS = (1.00137e-9, 1.00311e-9)
STEP_DELAY = 150e-12
# supply ramp of the bring-up decks that have no preset voltages
SUPPLY_RAMP = 1.0137e-9
LANE_LOAD = 24e-15
# Trim for the design-value fit, which has no transistor DCO to search
TRIM_DESIGN = 8
WORKERS = int(os.environ.get("NAIPHASE_WORKERS", "3"))
GAIN_UNIT = FREF / 8192
GAIN_DESIGN = 82
RUN_NS = 316
SLICE_NS = (40, 60)
# The ring starts from its balanced operating point, and a square current into r0p at N fref
# drives it for its first 14 cycles. The fine bias sags for about 2 ns as the logic starts
# (vfp from 236 to 227 mV at tt), and the ring stops in it. After one 30 ps kick it then
# restarted from whatever the first reference edge left, so its phase followed the reference
# and the entry could not be placed (doc/failures/loop.md).
KICK_S = 13.7e-12
KICK_AMPLITUDE = 200e-6
KICK_CYCLES = 14
MAX_STEP = 5e-12
# The entry placement delays the reference by whole maximum steps, which keeps its edges where
# FREF_FIRSTS put them against the step lattice.
PLACEMENT_GRID = MAX_STEP
# ngspice's default charge tolerance (1e-14 C) is far above the charge that the samplers and the
# reference buffer move (under 1 fC), so its truncation check lets 4 to 5 ps steps through the
# sampler firing at ff. A Newton iterate of such a step can turn NaN, and ngspice retries OSDI
# devices from that iterate, so the run stalls. 1e-16 C keeps those steps short. It does not remove
# the mechanism, it only made the NaN miss from both reference starts of the ff clock window.
CHARGE_TOLERANCE = 1e-16
CODE_EDGE = 19.3e-12
# Fine code step that times the DCO's response to a new code: up by DAC_STEP_CODES at the
# first time, back at the second. Each half is fitted from 3 ns before its step.
DAC_STEP_CODES = 8
DAC_STEP_TIMES = (5e-9, 35e-9)
DAC_STEP_STOP = 65e-9
DAC_STEP_MAX = 2e-12
DAC_FIT_BEFORE = 3e-9
# Corners that take the specification's two-run form in place of the whole run: a settling run
# with the stand-in DCO and TDC fitted at the corner, and a run on transistors entered in lock.
# The whole runs from the preset start took 5259 s (tt) and 3908 s (ss) of CPU, over the
# 30 minutes a corner at which the specification allows the two runs.
TWO_RUN_CORNERS = ("tt", "ss", "ff")
SETTLE_WAVES = "settle_waves.dat"
ENTRY_WAVES = "entry_waves.dat"
# Transistor run of the two-run form: the step comes on the third reference edge after the
# entry, and the run ends 100 ns after it. The error must fall by half the step within ten
# cycles, and the counts of the two cycles before the step are held to N.
STEP_AFTER_ENTRY = 3
STEP_WINDOW_S = 100e-9
CORRECTION_CYCLES = 10
COUNTED_BEFORE_STEP = 2
# The whole run's step comes on the edge after the entry and is compared over 200 ns.
WHOLE_STEP_AFTER_ENTRY = 1
WHOLE_WINDOW_S = 200e-9
PHASES = [f"ph{k}" for k in range(8)]
CODE_PINS = ([f"b{k}" for k in range(5)] + [f"f{k}" for k in range(7)]
             + [f"t{k}" for k in range(4)] + ["en"])
WAVES = "loop_waves.dat"

# The logic enters tracking on edge 20 of its clock: the wrapper's two reset cycles, six register
# writes, the sequencer's bias wait and the three entry reads. A burst of 16 edges on the
# wrapper's boot input, before the first reference edge, clocks all but the reads and the edge
# before them, so tracking begins on reference edge 4, counted from 0. The run checks it.
LOGIC_TRACKING_EDGE = 20
BOOT_EDGES = 16
BOOT_START = 0.1e-9
BOOT_PERIOD = 50e-12
BOOT_EDGE = 5e-12
TRACKING_EDGE = LOGIC_TRACKING_EDGE - BOOT_EDGES
# Reference cycles over which the ring's frequency at the preset codes is printed, the last
# ending on the first entry read
PRESET_WINDOWS = ((0, 1),)

# Reference at the SAFF clocks, inside the tdc level and its stand-in
SAFF_CLOCK = "xtop.xtdc.sclk"

# Model side of the step comparison: the edge after tracking starts carries the step, as in the
# deck, and the run is long enough for the whole-cycle offset to be taken in lock.
MODEL_SIM_S = 2e-6
MODEL_SEED = 1
# RESTART, DISCARD and ALIGN read the three edges before the one on which tracking rises, and
# ALIGN's read is the entry fraction.
ENTRY_READS = 3


def fail(message):
    print(f"loop: {message}", file=sys.stderr)
    sys.exit(1)


def settings():
    behav = {name.strip() for name in os.environ.get("NAIPHASE_LOOP_BEHAV", "").split(",")
             if name.strip()}
    if behav - {"dco", "tdc"}:
        fail(f"NAIPHASE_LOOP_BEHAV takes dco and tdc, not {sorted(behav)}")
    if behav and "SIGNOFF_CORNER" in os.environ:
        fail("behavioural blocks are for bring-up only, never under signoff")
    fit = os.environ.get("NAIPHASE_LOOP_FIT", "measured")
    if fit not in ("measured", "design") or (fit == "design" and "dco" not in behav):
        fail("NAIPHASE_LOOP_FIT=design is allowed only with a behavioural DCO")
    run_ns = float(os.environ.get("NAIPHASE_LOOP_NS", RUN_NS))
    if run_ns != RUN_NS and "SIGNOFF_CORNER" in os.environ:
        fail("the run length is fixed under signoff")
    corner_name, _ = spice.corner_values()
    form = os.environ.get("NAIPHASE_LOOP_FORM",
                          "two-run" if corner_name in TWO_RUN_CORNERS else "whole")
    if form not in ("whole", "two-run"):
        fail(f"NAIPHASE_LOOP_FORM takes whole or two-run, not {form}")
    if "NAIPHASE_LOOP_FORM" in os.environ and "SIGNOFF_CORNER" in os.environ:
        fail("the form of the run is fixed by the corner under signoff")
    if form == "two-run" and (behav or fit != "measured" or run_ns != RUN_NS):
        fail("the two-run form runs its own stand-ins and lengths")
    return dict(n=int(os.environ.get("NAIPHASE_N", 16)), behav=behav, fit=fit, run_ns=run_ns,
                form=form)


# Codes and gain

def dco_codes(folder, header, netlist, n, fit):
    """Trim for the corner, band and fine codes for N, the step per fine LSB, and f at fine 64."""
    target = n * FREF
    if fit == "design":
        step = GAIN_DESIGN * GAIN_UNIT
        # Put the lock code 0.4 LSB above 64 so the modulator has work to do.
        f64 = target - 0.4 * step
        curve = {code: f64 + (code - 64) * step for code in (0, 64, 127)}
        return dict(trim=TRIM_DESIGN, band=16, fine=64, step=step, f64=f64, curve=curve,
                    curve_measured=False)

    work = folder / "codes"
    work.mkdir(exist_ok=True)
    spice.write_spiceinit(work)

    # the dco bench's trim search, run here on this corner's transistors
    cache = {}
    with ThreadPoolExecutor(WORKERS) as pool:
        sweep = dco.frequency_sweep(pool, work, header, netlist, cache)
        trim, found = dco.search_trim(sweep)
        for code in sorted(found):
            print(f"# trim {code}: {found[code][0] / 1e9:.4f} to {found[code][1] / 1e9:.4f} GHz")

        band, fine, step = dco.codes_for(target, work, header, netlist, trim, sweep=sweep)
        if step <= 0:
            fail(f"fine step {step:g} Hz is not positive")
        codes = dict(trim=trim, band=band, fine=fine, step=step)
        codes.update(band_curve(work, header, netlist, band, trim, sweep))
    return codes


def band_curve(work, header, netlist, band, trim, sweep=None):
    """The preset band at fine 0, 64 and 127 at the trim, for the model's parameter file."""
    points = [(band, code, trim) for code in (0, 64, 127)]
    if sweep is None:
        values = [dco.frequency(work, header, netlist, *point) for point in points]
    else:
        values = sweep(points)
    curve = dict(zip((0, 64, 127), values))
    return dict(f64=curve[64], curve=curve, curve_measured=True)


def stepped_fine(fine):
    """The fine code of the step: DAC_STEP_CODES above the preset, or below it near the top."""
    return fine + DAC_STEP_CODES if fine + DAC_STEP_CODES <= 127 else fine - DAC_STEP_CODES


def dac_step_deck(header, cells, fixtures, band, fine, trim, data):
    """The DCO level at the preset codes with the fine code stepped and stepped back, its
    code pins driven with the loop deck's bridge edges."""
    other = stepped_fine(fine)
    up, down = DAC_STEP_TIMES
    preset = dco.bits(band, 5) + dco.bits(fine, 7) + dco.bits(trim, 4) + [1]
    stepped = dco.bits(band, 5) + dco.bits(other, 7) + dco.bits(trim, 4) + [1]
    lines = ["* codes"]
    for pin, held, moved in zip(CODE_PINS, preset, stepped):
        first, second = ("{vdd}" if held else "0"), ("{vdd}" if moved else "0")
        if held == moved:
            lines.append(f"V{pin} {pin} 0 {first}")
        else:
            lines.append(f"V{pin} {pin} 0 pwl(0 {first} {up:.5e} {first} {up + CODE_EDGE:.5e} "
                         f"{second} {down:.5e} {second} {down + CODE_EDGE:.5e} {first})")
    lines += ["", "* dco", f"Xdco {' '.join(CODE_PINS)} {' '.join(PHASES)} vdd 0 dco", ""]
    lines += [".options method=trap",
              "* the frequency deck's start: a 30 ps current pulse off the balanced state",
              "Ikick xdco.r0p 0 pulse(0 100u 0 5p 5p 30p 1)",
              ".control",
              f"tran 1p {DAC_STEP_STOP:.5e} 0 {DAC_STEP_MAX:.1e}",
              "set wr_singlescale",
              "set numdgt=15",
              f"wrdata {data} v(ph0)-v(ph4)",
              ".endc"]
    return dco.deck(header, cells, "\n".join(lines), fixtures,
                    f"dco fine step {fine} to {other} and back, band {band}, trim {trim}")


def pole_fit(starts, ends, t_step, t_stop):
    """One pole from the code launch through the frequency of every whole cycle from
    DAC_FIT_BEFORE ahead of the step to t_stop: (time constant, f before, f after).

    Each cycle's frequency is fitted as the mean of the response over that cycle."""
    keep = (starts >= t_step - DAC_FIT_BEFORE) & (ends <= t_stop)
    t1, t2 = np.asarray(starts)[keep], np.asarray(ends)[keep]
    if np.count_nonzero(t1 < t_step) < 4 or np.count_nonzero(t1 > t_step) < 20:
        raise ValueError(f"too few cycles around the code step at {t_step * 1e9:.1f} ns")
    frequency = 1 / (t2 - t1)

    def fit(tau):
        def integral(t):
            age = np.maximum(t - t_step, 0.0)
            return age - tau * -np.expm1(-age / tau)
        columns = np.column_stack([np.ones_like(t1), (integral(t2) - integral(t1)) / (t2 - t1)])
        solution, *_ = np.linalg.lstsq(columns, frequency, rcond=None)
        return float(np.sum((columns @ solution - frequency) ** 2)), solution

    grid = np.geomspace(1e-12, 1e-6, 241)
    index = int(np.argmin([fit(tau)[0] for tau in grid]))
    if index in (0, len(grid) - 1):
        raise ValueError(f"the code step fits no time constant between {grid[0]:g} and "
                         f"{grid[-1]:g} s")
    low, high = grid[index - 1], grid[index + 1]
    for _ in range(60):
        first, second = low + 0.382 * (high - low), high - 0.382 * (high - low)
        if fit(first)[0] < fit(second)[0]:
            high = second
        else:
            low = first
    tau = 0.5 * (low + high)
    before, change = fit(tau)[1]
    return tau, before, before + change


def dac_response(work, header, netlist, band, fine, trim):
    """Time constant of the DCO's frequency after a fine code step at the preset codes, the
    mean of the step up and the step back, with both halves."""
    cells = dco.merged_netlist(work, netlist)
    data = work / "dac_step.dat"
    data.unlink(missing_ok=True)
    deck = work / "dac_step.sp"
    deck.write_text(dac_step_deck(header, cells, dco.fixture_includes(netlist), band, fine, trim,
                                  data.name))
    spice.run(deck, work)
    times, values = dco.read_wave(data)
    crossings = np.asarray(dco.rising_crossings(times, values, 0.0))
    starts, ends = crossings[:-1], crossings[1:]
    up, down = DAC_STEP_TIMES
    rise = pole_fit(starts, ends, up, down)
    fall = pole_fit(starts, ends, down, DAC_STEP_STOP)
    direction = 1 if stepped_fine(fine) > fine else -1
    for name, (_, before, after), sign in (("step", rise, direction),
                                           ("step back", fall, -direction)):
        if (after - before) * sign <= 0:
            raise ValueError(f"the fine code's {name} moved the frequency the wrong way "
                             f"({before / 1e9:.5f} to {after / 1e9:.5f} GHz)")
    return dict(dac_tau=0.5 * (rise[0] + fall[0]), dac_tau_step=rise[0], dac_tau_back=fall[0],
                dac_tau_measured=True)


def dac_codes(folder, header, netlist, codes, behav):
    """The DCO's time constant for the model: measured on the transistor DCO, or none for the
    stand-in, which reads its codes at once."""
    if "dco" in behav:
        return dict(dac_tau=0.0, dac_tau_measured=False)
    work = folder / "codes"
    work.mkdir(exist_ok=True)
    spice.write_spiceinit(work)
    try:
        response = dac_response(work, header, netlist, codes["band"], codes["fine"], codes["trim"])
    except (ValueError, dco.MeasureError) as error:
        fail(f"fine code step: {error}")
    print(f"# fine code step of {DAC_STEP_CODES}: {response['dac_tau_step'] * 1e9:.3f} ns, "
          f"back {response['dac_tau_back'] * 1e9:.3f} ns")
    print(f"dac_tau_ns = {response['dac_tau'] * 1e9:.3f}")
    return response


# Preset voltages

OP_PRINT = "\n".join([".control", "op", "set width=256", "print all", ".endc", ""])

# Where the nodes of each operating point sit in the loop deck
DCO_NODES = dict(inside="xdco", level="xtop.xdco", outside=tuple(PHASES) + tuple(CODE_PINS) + ("vdd",))
BUFFER_NODES = dict(inside="xref", level="xtop.xtdc.xref", outside=("fref", "sclk", "rclk", "clk"),
                    moved={"sclk": "xtop.xtdc.sclk", "rclk": "xtop.xtdc.rclk"})


def preset_deck(header, cells, fixtures, band, fine, trim):
    """The dco level at the preset codes, its operating point printed node by node."""
    return dco.deck(header, cells, dco.dco_instance(band, fine, trim) + OP_PRINT, fixtures,
                    f"dco operating point at band {band}, fine {fine}, trim {trim}")


def buffer_deck(header, cells):
    """The reference buffer with fref low, its operating point printed node by node."""
    return "\n".join(["* reference buffer operating point with fref low", f".include {header}",
                       f".include {cells}", "Vdd vdd 0 {vdd}", "Vref fref 0 0",
                       "Xref fref sclk rclk clk vdd 0 fref_buf", OP_PRINT, ".end", ""])


def preset_nodes(text, inside="xdco", outside=DCO_NODES["outside"], **_):
    """{node: volts} from an operating point's print: the nodes inside instance `inside` and
    the outside nodes named. Device-internal nodes, branch currents and every other node of
    the fixture are left out."""
    wanted = set(outside)
    nodes = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*([a-z0-9_.]+)\s+=\s+(\S+)\s*", line.lower())
        if not match:
            continue
        name, value = match.groups()
        if not (name.startswith(inside + ".") or name in wanted):
            continue
        try:
            nodes[name] = float(value)
        except ValueError:
            raise ValueError(f"operating point: unparsed value in {line.strip()!r}") from None
    if not wanted <= set(nodes) or not any(name.startswith(inside + ".") for name in nodes):
        missing = sorted(wanted - set(nodes)) or [f"nodes inside {inside}"]
        raise ValueError(f"operating point: no {', '.join(missing)}")
    return nodes


def deck_names(nodes, inside, level, outside=(), moved=None):
    """The same voltages under the loop deck's node names."""
    moved = moved or {}
    named = {}
    for name, value in nodes.items():
        if name.startswith(inside + "."):
            named[level + name[len(inside):]] = value
        else:
            named[moved.get(name, name)] = value
    return named


def preset_voltages(folder, header, netlist, codes):
    """The loop deck's start: the dco level at its operating point at the preset codes, and the
    reference buffer at its operating point with fref low, so that the logic's clock starts low
    and counts no edge before the first reference edge."""
    work = folder / "codes"
    work.mkdir(exist_ok=True)
    spice.write_spiceinit(work)
    cells = dco.merged_netlist(work, netlist)
    presets = {}
    for name, text, where in (
            ("preset_op", preset_deck(header, cells, dco.fixture_includes(netlist), codes["band"],
                                      codes["fine"], codes["trim"]), DCO_NODES),
            ("preset_buffer_op", buffer_deck(header, cells), BUFFER_NODES)):
        deck = work / f"{name}.sp"
        deck.write_text(text)
        try:
            presets.update(deck_names(preset_nodes(spice.run(deck, work), **where), **where))
        except ValueError as error:
            fail(f"{deck.name}: {error}")
    return presets


def ic_lines(presets):
    """.ic cards for the preset voltages."""
    return [f".ic v({node})={value:.6e}" for node, value in sorted(presets.items())]


# Deck

def fref_pwl(vdd_expr, run_s, step_edge, first):
    """Reference source points, with every edge from step_edge on 150 ps later."""
    period = 1 / FREF
    points = [(0.0, "0")]
    edge = 0
    while True:
        shift = STEP_DELAY if edge >= step_edge else 0.0
        rise = first + edge * period + shift
        fall = rise + period / 2
        if rise > run_s:
            break
        points += [(rise, "0"), (rise + FREF_EDGE, vdd_expr),
                   (fall, vdd_expr), (fall + FREF_EDGE, "0")]
        edge += 1
    return " ".join(f"{t:.9e} {v}" for t, v in points)


def kick_pwl(ring_hz):
    """Square current at the ring's target frequency for its first KICK_CYCLES cycles."""
    half = 0.5 / ring_hz
    points = [(0.0, 0.0), (KICK_S, 0.0)]
    for index in range(2 * KICK_CYCLES):
        level = KICK_AMPLITUDE if index % 2 == 0 else -KICK_AMPLITUDE
        start = KICK_S + index * half
        points += [(start + 5.3e-12, level), (start + half, level)]
    points.append((points[-1][0] + 5.3e-12, 0.0))
    return " ".join(f"{t:.6e} {value:.6g}" for t, value in points)


def boot_pwl(vdd_expr):
    """The burst of the logic's boot clock, which ends before the first reference edge."""
    points = [(0.0, "0")]
    for edge in range(BOOT_EDGES):
        rise = BOOT_START + edge * BOOT_PERIOD
        fall = rise + BOOT_PERIOD / 2
        points += [(rise, "0"), (rise + BOOT_EDGE, vdd_expr), (fall, vdd_expr), (fall + BOOT_EDGE, "0")]
    if points[-1][0] >= min(FREF_FIRSTS) - BOOT_PERIOD:
        raise ValueError("the boot burst runs into the first reference edge")
    return " ".join(f"{t:.9e} {v}" for t, v in points)


def top_text(behav, fcenter, fstep, band, tau=0.0, tdc_params=""):
    """spice/top.sp, with the behavioural stand-ins swapped in."""
    text = (spice.ROOT / "spice" / "top.sp").read_text()
    if "dco" in behav:
        text, count = re.subn(r"(vdd vss) dco$", rf"\1 dco_behav fcenter={fcenter:.6e} "
                              rf"fstep={fstep:.6e} bandc={band} tau={max(tau, 1e-15):.6e}",
                              text, flags=re.M)
        if count != 1:
            fail("spice/top.sp: no single dco instance to swap")
    if "tdc" in behav:
        text, count = re.subn(r"(vdd vss) tdc$", rf"\1 tdc_behav {tdc_params}".rstrip(), text,
                              flags=re.M)
        if count != 1:
            fail("spice/top.sp: no single tdc instance to swap")
    return text


def write_deck(path, header, cells, behav, codes, library, run_s, step_edge, first, presets=None,
               waves=WAVES):
    lines = []
    add = lines.append
    add(f"naiphase closed loop, {'behavioural ' + '+'.join(sorted(behav)) if behav else 'transistors'}")
    add(f".include {header}")
    if cells is not None:
        add(f".include {cells}")
    if "dco" in behav:
        add(f".include {spice.ROOT / 'bench/behav/dco_behav.sp'}")
    else:
        add(f".include {spice.ROOT / 'spice/dco.sp'}")
    if "tdc" in behav:
        add(f".include {spice.ROOT / 'bench/behav/tdc_behav.sp'}")
    else:
        add(f".include {spice.ROOT / 'spice/tdc.sp'}")
    add(top_text(behav, codes["f64"], codes["step"], codes["band"], codes.get("dac_tau", 0.0),
                 codes.get("tdc_params", "")))
    add("")

    add("* supply and reference")
    if "tdc" in behav or presets is not None:
        add("Vdd vdd 0 {vdd}")
    else:
        add(f"Vdd vdd 0 pwl(0 0 {SUPPLY_RAMP:.5e} {{vdd}})")
    add(f"Vref fref_src 0 pwl({fref_pwl('{vdd}', run_s, step_edge, first)})")
    add("Rref fref_src fref {50*rscale}")
    add(f"Vboot boot 0 pwl({boot_pwl('{vdd}')})")
    add("")

    add("* analog top level and lane loads")
    add("xtop " + " ".join(CODE_PINS) + " fref s0 s1 s2 s3 c0 c1 c2 c3 c4 clk ckr "
        + " ".join(PHASES) + " vdd 0 naiphase_analog")
    for phase in PHASES:
        add(f"Clane_{phase} {phase} 0 {LANE_LOAD:.3e}")
    add("")

    # d_cosim lists each vector MSB first. The wrapper sends dout XORed with the presets, so the
    # bits set in them are inverted back on the ports.
    add("* logic")
    add("Ain [boot clk s3 s2 s1 s0 c4 c3 c2 c1 c0]"
        " [d_boot d_clk d_s3 d_s2 d_s1 d_s0 d_c4 d_c3 d_c2 d_c1 d_c0] to_logic")
    ports = ["tracking", "locked", "en"] + [f"t{k}" for k in range(3, -1, -1)] + \
        [f"f{k}" for k in range(6, -1, -1)] + [f"b{k}" for k in range(4, -1, -1)]
    start = cosim.start_pattern(codes["band"], codes["fine"], codes["trim"])
    add("Actrl [d_boot d_c4 d_c3 d_c2 d_c1 d_c0 d_s3 d_s2 d_s1 d_s0 d_clk] ["
        + " ".join(("~" if bit else "") + "d_" + port for bit, port in zip(start, ports))
        + "] ctrl")
    pins = CODE_PINS + ["tracking", "locked"]
    add("Aout [" + " ".join("d_" + pin for pin in pins) + "] [" + " ".join(pins) + "] to_analog")
    add(".model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1.13e-12"
        " fall_delay=1.13e-12)")
    add(f".model to_analog dac_bridge(out_low=0 out_high={{vdd}} out_undef=0 t_rise={CODE_EDGE:.3e}"
        f" t_fall={CODE_EDGE:.3e})")
    add(f'.model ctrl d_cosim(simulation="{library}" delay=21.3e-12)')
    add("")

    probe = SAFF_CLOCK
    if "dco" not in behav and "tdc" in behav:
        # The operating point is the ring's balanced state, and the stand-in TDC does not load
        # the phase lines unevenly, so one ring node starts off it.
        add(".ic v(xtop.xdco.r0p)=0.4")
    if presets is not None:
        # The tdc level has no operating point of its own: on the balanced ring every sampler
        # and the divide-by-2 sit at a metastable point, and the deck's operating point failed
        # at ff. So the deck skips it (uic). The dco level starts at its own operating point
        # at the preset codes and the reference buffer at its own with fref low, every other
        # node at zero, and the square kick starts the ring.
        add("* preset voltages")
        lines.extend(ic_lines(presets))
        add(f"Ikick xtop.xdco.r0p 0 pwl({kick_pwl(codes['target'])})")
    add(f".options method=trap chgtol={CHARGE_TOLERANCE:.0e}")
    if "tdc" in behav:
        add(f".tran 1e-12 {run_s:.6e} 0 {MAX_STEP:.1e}")
    else:
        add(f".tran 1e-12 {run_s:.6e} 0 {MAX_STEP:.1e} uic")
    add(".control")
    add(f"save ph0 ph4 tracking v({probe})")
    add("run")
    add("set wr_singlescale")
    add("set wr_vecnames")
    # Steps after an event breakpoint can be a few fs apart, so print every digit of time.
    add("set numdgt=15")
    add(f"let fclk = v({probe})")
    add(f"wrdata {waves} fclk ph0 ph4 tracking")
    add(".endc")
    add(".end")
    Path(path).write_text("\n".join(lines) + "\n")


# Measurement

def lock_figures(path, n, vdd, run_s, first):
    waves = measure.read_wrdata(path, ("time", "fclk", "ph0", "ph4", "tracking"))
    t = waves["time"]
    if t[-1] < 0.999 * run_s:
        raise ValueError(f"waveforms end at {t[-1] * 1e9:.2f} ns, the run was {run_s * 1e9:.0f} ns")
    tracking = measure.crossings(t, waves["tracking"], vdd / 2, "rise")
    if len(tracking) == 0:
        raise ValueError("the logic never entered tracking")
    start = tracking[0]
    expected = first + TRACKING_EDGE / FREF
    if not expected < start < expected + 1 / FREF:
        raise ValueError(f"tracking began at {start * 1e9:.2f} ns, the deck expects the cycle after "
                         f"{expected * 1e9:.2f} ns")

    edges, errors, counts = measure.reference_cycles(t, waves["fclk"], waves["ph0"], waves["ph4"],
                                                      vdd / 2)
    tdc_step = 1 / (8 * n * FREF)
    settled = measure.settle_time(edges, errors, counts, n, tdc_step, start=start)
    # Within half a step is a figure to watch, not a row, so a run that never gets there says so.
    try:
        settled_half = measure.settle_half_time(edges, errors, counts, n, tdc_step, start=start)
        settle_half = (settled_half - start) * 1e9
    except ValueError as error:
        if "never settles" not in str(error):
            raise
        settle_half = None
    drift = measure.mean_drift(edges, errors, start=start)
    rises = measure.differential_crossings(t, waves["ph0"], waves["ph4"], "rise")
    before = [ring_frequency(rises, first + low / FREF, first + high / FREF)
              for low, high in PRESET_WINDOWS]
    wander = measure.wander_pp(edges, errors, settled)
    after = edges[:-1] >= settled
    bad = int(np.count_nonzero(counts[after] != n))
    final = errors[-measure.SETTLE_TAIL:].mean()
    return dict(tracking_ns=start * 1e9, settle_ns=(settled - start) * 1e9,
                settle_half_ns=settle_half, mean_drift_ps=drift * 1e12, wander_pp_ps=wander * 1e12,
                edges_bad_cycles=bad, final_error_ps=final * 1e12, ring_before=before)


def ring_frequency(rises, low, high):
    """Mean frequency of the phase-0 rises from time low to time high."""
    inside = rises[(rises >= low) & (rises <= high)]
    if len(inside) < 2:
        raise ValueError(f"the ring does not run from {low * 1e9:.1f} to {high * 1e9:.1f} ns")
    return (len(inside) - 1) / (inside[-1] - inside[0])


# Step comparison with the model

def transistor_step(path, n, vdd, first, step_after=WHOLE_STEP_AFTER_ENTRY,
                    window_s=WHOLE_WINDOW_S):
    """The transistor run's step response and entry reads from its own waveforms. The error is
    held by the phase-4 count to the last edge before the step, where it lies nearest zero."""
    waves = measure.read_wrdata(path, ("time", "fclk", "ph0", "ph4"))
    t = waves["time"]
    edges = measure.crossings(t, waves["fclk"], vdd / 2, "rise")
    phase0 = measure.differential_crossings(t, waves["ph0"], waves["ph4"], "rise")
    phase4 = measure.differential_crossings(t, waves["ph4"], waves["ph0"], "rise")

    # from the entry reads on, where the ring already runs at the preset codes
    entry = edges[edges < first + TRACKING_EDGE / FREF][-ENTRY_READS:]
    if len(entry) < ENTRY_READS:
        raise ValueError("no reference edges before tracking")
    edges = edges[edges >= entry[0]]
    swing = np.ptp((waves["ph0"] - waves["ph4"])[t >= entry[0]])
    if swing < 0.1 * vdd:
        raise ValueError(f"the ring does not run: phase 0 against phase 4 spans "
                         f"{swing * 1e3:.1f} mV from the entry reads on")
    positions = measure.read_positions(entry, phase4)
    step_at = first + (TRACKING_EDGE + step_after) / FREF
    errors = measure.unwrapped_phase_error(edges, phase0, n, FREF)
    errors = measure.held_to_edge(errors, int(np.searchsorted(edges, step_at)) - 1, 1 / (n * FREF))
    times, errors_ps = measure.step_response(edges, errors, step_at)
    try:
        iae = model_sim.iae_ps_ns(times, errors_ps, window_s * 1e9)
    except model_sim.ModelError as error:
        raise ValueError(str(error)) from None
    return dict(positions=positions, fraction=int(math.floor(positions[-1])), iae=iae,
                times=times, errors=errors_ps)


def curve_at(curve, fine):
    """The model's band curve, the quadratic through fine 0, 64 and 127, at a fine code."""
    codes = (0, 64, 127)
    return float(np.polyval(np.polyfit(codes, [curve[code] for code in codes], 2), fine))


def model_params_text(corner_name, conditions, codes, n):
    """Parameter file of the model for this corner: the preset band as this bench measured it,
    every other value stated with its reason. With a ring_scale in codes the band is scaled to
    the loop deck's own ring, measured at the search's fine code in the entry run."""
    band = codes["band"]
    scale_band = codes.get("ring_scale", 1.0)
    source = ("measured: DCO level on transistors at the trim" if codes["curve_measured"] else
              "stated, not measured: the design fit of the behavioural DCO")
    if "ring_scale" in codes:
        source += (f", scaled by {scale_band:.6f} to the loop deck's ring at fine "
                   f"{codes['search_fine']} (measured over the entry run's reference cycles 1 to "
                   f"{TRACKING_EDGE})")
    lines = [
        "# Generated by bench/loop.py for the model side of the step comparison; do not edit.",
        f"# corner: {corner_name} (vdd {conditions['vdd']} V, {conditions['temp']} C)",
        "# the deck's reference",
        f"fref_hz {FREF:.6e}",
        "# the trim of the search at this corner",
        f"trim {codes['trim']}",
        "# the corner's conditions, at which the band was measured",
        f"vdd_v {conditions['vdd']:.6e}",
        f"temp_c {conditions['temp']:g}",
    ]
    for other in range(32):
        if other == band:
            lines.append(f"# {source}")
            scale = scale_band
        else:
            lines.append(f"# stated, not measured: band {other} is never entered in mode 3, so it "
                         "is the preset band scaled by the design's (39 + band)")
            scale = scale_band * (39 + other) / (39 + band)
        for code in (0, 64, 127):
            lines.append(f"f_b{other:02d}_fine{code}_hz {codes['curve'][code] * scale:.6e}")
    if codes["dac_tau_measured"]:
        lines += [f"# measured: DCO level on transistors at the preset codes, one pole through a fine "
                  f"code step of {DAC_STEP_CODES} and back", f"dac_tau_s {codes['dac_tau']:.6e}"]
    else:
        lines += ["# stated, not measured: the stand-in DCO reads its codes at once",
                  f"dac_tau_s {codes['dac_tau']:.6e}"]
    stated = [
        ("the trim stays at the measured code, so the slope never enters", "trim_step_frac", 0.027),
        ("the run stays at the measurement's temperature", "temp_coeff_frac_per_k", 3.2e-5),
        ("the deck's supply is ideal and at the corner's vdd, so pushing never enters",
         "kvdd_dc_hz_per_v", 2e9),
        ("the deck's supply is ideal, so pushing at 100 MHz never enters", "kvdd_100m_hz_per_v",
         2e9),
        ("the deck's supply is ideal, so the reference path delay never moves",
         "tdc_delay_s_per_v", -1.4e-11),
        ("ngspice's devices are silent in transient, so the transistor run has no DCO noise",
         "dco_jitter_ring_s", 0.0),
        ("ngspice's devices are silent in transient, so the transistor run has no bias-line noise",
         "line_fm_white_hz2_per_hz", 0.0),
        ("the line noise is zero, so its corner never enters", "line_fm_corner_hz", 10e6),
        ("the deck's reference is a noiseless PWL", "ref_jitter_s", 0.0),
        ("mode 3 waits for the ring and the entry fraction is placed, so the start moves no "
         "figure", "ring_start_s", 20e-9),
        ("two TDC steps at N fref, the span around the wrap that the decoder corrects",
         "retimer_window_s", 2 / (8 * n * FREF)),
    ]
    for reason, name, value in stated:
        lines += [f"# stated, not measured: {reason}", f"{name} {value:.6e}"]
    return "\n".join(lines) + "\n"


def model_step(folder, params, n, position, presets, step_after=WHOLE_STEP_AFTER_ENTRY,
               window_s=WHOLE_WINDOW_S):
    """The model's response to the same step from the same entry read and preset band, fine
    code and GAIN. The entry read is placed at the transistor run's position, kept a fiftieth
    of a step inside its fraction. The presets come back with the figures, and compare()
    checks them."""
    fraction = int(math.floor(position))
    eighths = min(max(position, fraction + 0.02), fraction + 0.98)
    executable = model_sim.build(folder)
    # The runner's progress line holds a name = value pair, which is not a figure of this bench.
    with contextlib.redirect_stdout(sys.stderr):
        result = model_sim.run(executable, params, folder / f"step_n{n}_f{fraction}.txt", n=n,
                               seed=MODEL_SEED, sim_s=MODEL_SIM_S, ref_step_s=STEP_DELAY,
                               ref_step_delay_edges=step_after - 1, entry_fraction=fraction,
                               entry_eighths=eighths, band_preset=presets[0],
                               fine_preset=presets[1], gain_preset=presets[2])
    if result.entry_fraction != fraction:
        raise model_sim.ModelError(f"the model entered from fraction {result.entry_fraction}, "
                                   f"asked for {fraction}")
    for name, when, detail in result.assertions:
        if name == "lock_edges" and model_sim.stepped_edges(result, when):
            continue
        raise model_sim.ModelError(f"model assertion {name} at {when * 1e6:.3f} us: {detail}")
    times, errors = model_sim.step_response(result)
    before = np.flatnonzero(times < 0)
    if len(before) == 0:
        raise model_sim.ModelError("no model edge before the step")
    period_ps = 1e12 / (n * FREF)
    errors = measure.held_to_edge(errors, int(before[-1]), period_ps)
    return dict(iae=model_sim.iae_ps_ns(times, errors, window_s * 1e9), times=times,
                errors=errors, cpu_per_us=result.cpu_per_us, presets=result.presets)


def compare(folder, waves, corner_name, conditions, codes, gain, n, first, cpu_run, run_s,
            step_after=WHOLE_STEP_AFTER_ENTRY, window_s=WHOLE_WINDOW_S):
    """Print the step comparison, and return whether it gave its figure.

    A comparison without a figure leaves step_mismatch_pct unprinted, so that its row fails
    while the lock figures of the same run stand."""
    try:
        transistor = transistor_step(waves, n, conditions["vdd"], first, step_after, window_s)
    except ValueError as error:
        fail(f"{waves}: {error}")
    reads = " ".join(f"{position:.2f}" for position in transistor["positions"])
    print(f"# entry reads in eighths (restart, discard, align): {reads}")
    print(f"entry_fraction = {transistor['fraction']}")
    print(f"step_iae_transistor_ps_ns = {transistor['iae']:.1f}")

    work = folder / "model"
    work.mkdir(exist_ok=True)
    params = work / f"loop_{corner_name}.params"
    params.write_text(model_params_text(corner_name, conditions, codes, n))
    try:
        model = model_step(work, params, n, transistor["positions"][-1],
                           (codes["band"], codes["fine"], gain), step_after, window_s)
    except model_sim.ModelError as error:
        print(f"# step_mismatch_pct: no figure, the model run failed ({error})")
        print(f"loop: model: {error}", file=sys.stderr)
        return False
    mismatch = measure.mismatch_pct(model["iae"], transistor["iae"])
    wanted = (codes["band"], codes["fine"], gain)
    same = model["presets"] == wanted
    if same:
        print(f"step_iae_model_ps_ns = {model['iae']:.1f}")
        print(f"step_mismatch_pct = {mismatch:.1f}")
    else:
        message = (f"the model's testbench ran band, fine and GAIN {model['presets']}, "
                   f"the transistor run {wanted}")
        print(f"# step_mismatch_pct: no figure, {message}")
        print(f"# at the model's own presets: step IAE {model['iae']:.1f} ps ns, "
              f"{mismatch:.1f} % from the transistors")
        print(f"loop: {message}", file=sys.stderr)
    print(f"# step comparison over {window_s * 1e9:.0f} ns from the step on the "
          f"reference edge {step_after} after the entry")
    for when in [when for when in (0, 20, 40, 60, 100, 200) if when <= window_s * 1e9]:
        shown = []
        for side in (transistor, model):
            index = int(np.argmin(np.abs(side["times"] - when)))
            shown.append(f"{side['errors'][index]:+.1f}")
        print(f"# step error at {when} ns, transistors / model: {shown[0]} / {shown[1]} ps")

    # a benchmark only, on a shared machine
    transistor_per_us = cpu_run / (run_s * 1e6)
    print(f"model_cpu_per_us_s = {model['cpu_per_us']:.4f}")
    print(f"transistor_cpu_per_us_s = {transistor_per_us:.0f}")
    print(f"model_speed_ratio = {transistor_per_us / model['cpu_per_us']:.3g}")
    return same


def logged_figures(path):
    """name = value lines of an earlier run's log, the last of each name."""
    values = {}
    for line in Path(path).read_text().splitlines():
        match = re.fullmatch(r"\s*([a-z_0-9]+) = (\S+)\s*", line)
        if match:
            values[match.group(1)] = match.group(2)
    return values


def replay(source, log):
    """The step comparison on an earlier transistor run's waveforms and printed codes. The band
    curve is measured again at this corner, and nothing is written into the source folder."""
    if "SIGNOFF_CORNER" in os.environ:
        fail("--from is for runs by hand, never under signoff")
    source = Path(source).resolve()
    logged = logged_figures(log or source / "command.log")
    names = ("trim_code", "band_code", "fine_code", "gain_code", "run_attempts", "cpu_run_s")
    missing = [name for name in names if name not in logged]
    if missing:
        fail(f"{log or source / 'command.log'}: no {', '.join(missing)}")
    config = settings()
    n = config["n"]
    folder = spice.run_folder()
    if folder == source or source in folder.parents:
        fail("the run folder must lie outside the source run")
    header, netlist = spice.header_and_netlist(folder)
    corner_name, corner = spice.corner_values()
    codes = dict(trim=int(logged["trim_code"]), band=int(logged["band_code"]),
                 fine=int(logged["fine_code"]))
    gain = int(logged["gain_code"])
    work = folder / "codes"
    work.mkdir(exist_ok=True)
    spice.write_spiceinit(work)
    codes.update(band_curve(work, header, netlist, codes["band"], codes["trim"]))
    print(f"# source run: band {codes['band']}, fine {codes['fine']}, trim {codes['trim']}, "
          f"GAIN {gain}, cpu_run_s {logged['cpu_run_s']}")
    for code in (0, 64, 127):
        print(f"f_fine{code}_ghz = {codes['curve'][code] / 1e9:.5f}")
    # the same corner and trim give the same fine-64 frequency to the printed digits
    if "f_fine64_ghz" not in logged:
        fail("the source run printed no f_fine64_ghz")
    if abs(codes["curve"][64] / 1e9 - float(logged["f_fine64_ghz"])) > 1e-5:
        fail(f"fine 64 runs at {codes['curve'][64] / 1e9:.5f} GHz here and "
             f"{logged['f_fine64_ghz']} GHz in the source run, another corner or revision")
    codes.update(dac_codes(folder, header, netlist, codes, set()))
    first = FREF_FIRSTS[int(logged["run_attempts"]) - 1]
    try:
        figures = lock_figures(source / WAVES, n, corner["vdd"], RUN_NS * 1e-9, first)
        for name in ("tracking_ns", "settle_ns", "settle_half_ns", "wander_pp_ps",
                     "edges_bad_cycles", "final_error_ps"):
            print(f"# source run {name} = {figures[name]}")
    except ValueError as error:
        print(f"# source run lock figures: none ({error})")
    return compare(folder, source / WAVES, corner_name, corner, codes, gain, n, first,
                   float(logged["cpu_run_s"]), RUN_NS * 1e-9)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--from", dest="source", type=Path,
                        help="compare an earlier run's waveforms with the model instead of "
                             "running the deck")
    parser.add_argument("--log", type=Path, help="that run's printed figures (its command.log)")
    args = parser.parse_args()
    if args.source is not None:
        if not replay(args.source, args.log):
            sys.exit(1)
        return

    config = settings()
    n = config["n"]
    behav = config["behav"]
    run_s = config["run_ns"] * 1e-9
    folder = spice.run_folder()
    header, netlist = spice.header_and_netlist(folder)
    corner_name, corner = spice.corner_values()

    # codes and gain
    codes = dco_codes(folder, header, netlist, n, config["fit"])
    codes["target"] = n * FREF
    gain = int(round(codes["step"] / GAIN_UNIT))
    print(f"trim_code = {codes['trim']}")
    print(f"band_code = {codes['band']}")
    print(f"fine_code = {codes['fine']}")
    print(f"gain_code = {gain}")
    print(f"fine_step_mhz = {codes['step'] / 1e6:.4f}")
    print(f"f_fine64_ghz = {codes['f64'] / 1e9:.5f}")
    print(f"# form: {config['form']}")
    sys.stdout.flush()
    if config["form"] == "two-run":
        two_runs(folder, header, netlist, codes, gain, n, corner_name, corner)
        return

    # The fine code step is only for the model's side, so it runs beside the loop deck.
    with ThreadPoolExecutor(1) as side:
        response = side.submit(dac_codes, folder, header, netlist, codes, behav)
        library = cosim.build(folder / "cosim", n=n, band=codes["band"], fine=codes["fine"],
                              gain=gain, trim=codes["trim"])
        cells = None
        if behav != {"dco", "tdc"}:
            cells = merged_cells(folder, netlist)
        presets = preset_voltages(folder, header, netlist, codes) if not behav else None
        print_presets(presets)
        deck = folder / "loop.cir"
        cpu_run, marks, first = run_loop(deck, folder, header, cells, behav, codes, library,
                                         run_s, presets)
        codes.update(response.result())
    print_cpu(deck, cpu_run, marks)

    # lock figures
    try:
        figures = lock_figures(folder / WAVES, n, corner["vdd"], run_s, first)
    except ValueError as error:
        fail(f"{folder / WAVES}: {error}")
    print_lock(figures)

    # the same step on the model
    compare(folder, folder / WAVES, corner_name, corner, codes, gain, n, first, cpu_run, run_s)


def merged_cells(folder, netlist):
    cells = folder / "cells_merged.spice"
    cells.write_text(merge.merge_text(Path(netlist).read_text()))
    return cells


def print_presets(presets):
    if presets is None:
        return
    level = DCO_NODES["level"]
    print(f"# preset voltages: {len(presets)} nodes, vbn {presets[level + '.vbn'] * 1e3:.1f} mV, "
          f"vfp {presets[level + '.vfp'] * 1e3:.1f} mV, vfn {presets[level + '.vfn'] * 1e3:.1f} mV, "
          f"vbp {presets[level + '.vbp'] * 1e3:.1f} mV")


def run_loop(deck, folder, header, cells, behav, codes, library, run_s, presets, waves=WAVES,
             marks_s=tuple(t * 1e-9 for t in SLICE_NS), step_edge=TRACKING_EDGE + 1,
             firsts=FREF_FIRSTS):
    """Write and run a loop deck, once more with the later reference if it stalls, and return
    its CPU, the CPU at each mark and the reference start that ran. run_s may be a function of
    the reference start."""
    for attempt, first in enumerate(firsts, start=1):
        (folder / waves).unlink(missing_ok=True)
        length = run_s(first) if callable(run_s) else run_s
        write_deck(deck, header, cells, behav, codes, library, length,
                   10**6 if step_edge is None else step_edge, first, presets, waves)
        try:
            cpu_run, marks = spice.run_timed(deck, folder, marks_s)
            break
        except spice.SimError as error:
            stalled = "timestep too small" in str(error).lower()
            if not stalled or attempt == len(firsts):
                raise
            print(f"loop: {deck.name} attempt {attempt} stalled ({error}), running again",
                  file=sys.stderr)
            Path(folder, f"{deck.stem}_attempt{attempt}.log").write_text(
                Path(folder, deck.with_suffix(".log").name).read_text())
    print(f"# {deck.name}: attempt {attempt}")
    if waves == WAVES:
        print(f"run_attempts = {attempt}")
    return cpu_run, marks, first


def print_cpu(deck, cpu_run, marks):
    if len(marks) != 2:
        fail(f"{deck.name}: the run never reached {SLICE_NS[1]} ns")
    cpu_slice = marks[1] - marks[0]
    print(f"cpu_slice_s = {cpu_slice:.1f}")
    print(f"cpu_projected_s = {cpu_slice * RUN_NS / (SLICE_NS[1] - SLICE_NS[0]):.0f}")
    print(f"cpu_run_s = {cpu_run:.0f}")
    sys.stdout.flush()


def print_lock(figures, which=""):
    """The lock figures of a run; `which` names a run other than the whole transistor run."""
    run = f" of the {which}" if which else ""
    shown = ", ".join(f"{value / 1e9:.5f} GHz over {low} to {high}"
                      for value, (low, high) in zip(figures["ring_before"], PRESET_WINDOWS))
    print(f"# ring at the preset codes{run}, reference cycles: {shown}")
    if which:
        print(f"# the lock figures below are those of the {which}")
    print(f"tracking_start_ns = {figures['tracking_ns']:.2f}")
    print(f"settle_ns = {figures['settle_ns']:.1f}")
    if figures["settle_half_ns"] is None:
        print("# settle_half_ns: never within half a TDC step of the final value")
    else:
        print(f"settle_half_ns = {figures['settle_half_ns']:.1f}")
    print(f"mean_drift_ps = {figures['mean_drift_ps']:.2f}")
    print(f"wander_pp_ps = {figures['wander_pp_ps']:.2f}")
    if which:
        print(f"# edges_bad_cycles of the {which}: {figures['edges_bad_cycles']}")
    else:
        print(f"edges_bad_cycles = {figures['edges_bad_cycles']}")
    print(f"final_error_ps = {figures['final_error_ps']:.2f}")
    print(f"final_fraction_ps = {figures['final_error_ps']:.2f}")
    sys.stdout.flush()


# Two-run form

def settling_run(folder, header, netlist, codes, library, n, vdd):
    """The whole run with the stand-in DCO and TDC fitted at the corner: the DCO's band curve,
    step and fine path's pole measured on the transistor DCO, and the TDC's delays on the
    transistor tdc level."""
    codes = dict(codes)
    codes.update(dac_codes(folder, header, netlist, codes, set()))
    try:
        delays = tdc_timing.measure(folder / "tdc_timing", header, netlist, vdd)
    except (ValueError, spice.SimError, tdc_timing.TimingError) as error:
        fail(f"tdc level delays: {error}")
    print("# stand-in TDC, delays of the tdc level at this corner: "
          + ", ".join(f"{name} {value * 1e12:.1f} ps" for name, value in delays.items()
                      if name != "cpu_s") + f" (CPU {delays['cpu_s']:.0f} s)")
    codes["tdc_params"] = tdc_timing.stand_in_params(delays)
    deck = folder / "settle.cir"
    run_s = RUN_NS * 1e-9
    cpu, _, first = run_loop(deck, folder, header, None, {"dco", "tdc"}, codes, library, run_s,
                             None, SETTLE_WAVES, ())
    return lock_figures(folder / SETTLE_WAVES, n, vdd, run_s, first), cpu, codes


def entry_run_s(first):
    """End of the entry run: the edge on which tracking rises, and half a ns more."""
    return first + TRACKING_EDGE / FREF + 0.5e-9


def entry_figures(path, vdd, first):
    """The ring's frequency from reference edge 1 to the entry edge, the phase error at the
    entry edge and the edge's time."""
    waves = measure.read_wrdata(path, ("time", "fclk", "ph0", "ph4"))
    t = waves["time"]
    if t[-1] < 0.999 * entry_run_s(first):
        raise ValueError(f"waveforms end at {t[-1] * 1e9:.2f} ns")
    edges = measure.crossings(t, waves["fclk"], vdd / 2, "rise")
    entry = int(np.searchsorted(edges, first + TRACKING_EDGE / FREF))
    if entry != TRACKING_EDGE or len(edges) <= entry:
        raise ValueError(f"{len(edges)} reference edges, the entry edge is {TRACKING_EDGE}")
    rises = measure.differential_crossings(t, waves["ph0"], waves["ph4"], "rise")
    ring = ring_frequency(rises, edges[1], edges[entry])
    error = measure.phase_error(edges[entry:entry + 1], rises)[0]
    return dict(ring_hz=ring, error_s=float(error), time_s=float(edges[entry]))


def placement(codes, n, ring_hz, error_s, entry_s):
    """Fine code for N fref from the entry run's ring, and the reference delay that puts the
    entry edge on the lock point. The new code moves the ring's phase at the entry edge by its
    frequency change over the time from the start."""
    fine = codes["fine"] + int(round((n * FREF - ring_hz) / codes["step"]))
    if not 0 <= fine <= 127:
        raise ValueError(f"fine code {fine} for N fref from a ring at {ring_hz / 1e9:.5f} GHz")
    moved_hz = (fine - codes["fine"]) * codes["step"]
    expected = error_s + entry_s * moved_hz / ring_hz
    period = 1 / (ring_hz + moved_hz)
    delay = round(((-expected) % period) / PLACEMENT_GRID) * PLACEMENT_GRID
    return dict(fine=fine, delay_s=delay, expected_s=expected,
                placed_s=(expected + delay + period / 2) % period - period / 2)


def check_run_s(first):
    """End of the transistor run: 100 ns after the step, one reference cycle more, so that an
    edge lies past the comparison's window, and half a ns for the phase-0 rise after it."""
    return (first + (TRACKING_EDGE + STEP_AFTER_ENTRY + 1) / FREF + STEP_DELAY + STEP_WINDOW_S
            + 0.5e-9)


def step_check(edges, phase0, phase4, entry, n):
    """Figures of the transistor run from the edges on: the error at each edge held by the
    phase-4 count to the last edge before the step, the correction within ten cycles of the
    step, and the counts of the two cycles before the step and of every cycle from the edge at
    which the error has come within a TDC step of a lock point."""
    edges = np.asarray(edges)[entry:]
    stepped = STEP_AFTER_ENTRY
    cycles = int(round(STEP_WINDOW_S * FREF))
    if len(edges) < stepped + cycles + 1:
        raise ValueError(f"{len(edges)} reference edges from the entry, the run needs "
                         f"{stepped + cycles + 1}")
    edges = edges[:stepped + cycles + 1]
    period = 1 / (n * FREF)
    errors = measure.unwrapped_phase_error(edges, phase0, n, FREF)
    errors = measure.held_to_edge(errors, stepped - 1, period)
    counts = measure.edges_per_cycle(edges, phase4)
    correction = errors[stepped] - errors[stepped + 1:stepped + 1 + CORRECTION_CYCLES].min()
    wrapped = errors - np.round(errors / period) * period
    within = np.flatnonzero(np.abs(wrapped[stepped:]) <= period / 8)
    counted = list(counts[:COUNTED_BEFORE_STEP])
    settled = None
    if len(within):
        settled = stepped + int(within[0])
        counted += list(counts[settled:])
    counted = np.array(counted)
    return dict(counts=counts, errors=errors, entry=errors[0], stepped=errors[stepped],
                correction=correction, settled=settled, counted=len(counted),
                bad=int(np.count_nonzero(counted != n)), times=edges - edges[stepped])


def check_figures(path, n, vdd, first):
    """step_check() on the transistor run's waveforms, from the edge on which tracking rose."""
    waves = measure.read_wrdata(path, ("time", "fclk", "ph0", "ph4", "tracking"))
    t = waves["time"]
    if t[-1] < 0.999 * check_run_s(first):
        raise ValueError(f"waveforms end at {t[-1] * 1e9:.2f} ns")
    tracking = measure.crossings(t, waves["tracking"], vdd / 2, "rise")
    expected = first + TRACKING_EDGE / FREF
    if len(tracking) == 0 or not expected < tracking[0] < expected + 1 / FREF:
        raise ValueError(f"tracking did not begin in the cycle after {expected * 1e9:.2f} ns")
    edges = measure.crossings(t, waves["fclk"], vdd / 2, "rise")
    phase0 = measure.differential_crossings(t, waves["ph0"], waves["ph4"], "rise")
    phase4 = measure.differential_crossings(t, waves["ph4"], waves["ph0"], "rise")
    entry = int(np.searchsorted(edges, tracking[0])) - 1
    if entry < 0:
        raise ValueError("no reference edge before tracking")
    return step_check(edges, phase0, phase4, entry, n)


def two_runs(folder, header, netlist, codes, gain, n, corner_name, corner):
    """The settling run on stand-ins beside the run on transistors, and the figures of each.

    The transistor run is entered in lock. An entry run of the same deck up to the entry edge
    measures the ring, which sets the fine code for N fref and the reference's delay that puts
    the entry edge on the lock point. The run then takes the 150 ps step on the third edge
    after the entry, and ends 100 ns after it."""
    library = cosim.build(folder / "cosim", n=n, band=codes["band"], fine=codes["fine"],
                          gain=gain, trim=codes["trim"])
    with ThreadPoolExecutor(1) as side:
        settling = side.submit(settling_run, folder, header, netlist, codes, library, n,
                               corner["vdd"])
        cells = merged_cells(folder, netlist)
        presets = preset_voltages(folder, header, netlist, codes)
        print_presets(presets)

        # entry run and placement
        cpu_entry, _, first = run_loop(folder / "entry.cir", folder, header, cells, set(), codes,
                                       library, entry_run_s, presets, ENTRY_WAVES, (),
                                       step_edge=None)
        try:
            entry = entry_figures(folder / ENTRY_WAVES, corner["vdd"], first)
            placed = placement(codes, n, entry["ring_hz"], entry["error_s"],
                               entry["time_s"] - first)
        except ValueError as error:
            fail(f"{ENTRY_WAVES}: {error}")
        print(f"# entry run: ring at {entry['ring_hz'] / 1e9:.5f} GHz over reference cycles 1 to "
              f"{TRACKING_EDGE}, error {entry['error_s'] * 1e12:+.1f} ps at the entry edge")
        print(f"cpu_entry_run_s = {cpu_entry:.0f}")
        print(f"# placement: fine {codes['fine']} to {placed['fine']}, entry error expected "
              f"{placed['expected_s'] * 1e12:+.1f} ps at that code, reference "
              f"{placed['delay_s'] * 1e12:.0f} ps later, {placed['placed_s'] * 1e12:+.1f} ps "
              "expected at the entry")
        print(f"check_fine_code = {placed['fine']}")
        sys.stdout.flush()
        check_codes = dict(codes, fine=placed["fine"])
        check_library, check_presets = library, presets
        if placed["fine"] != codes["fine"]:
            check_library = cosim.build(folder / "cosim_check", n=n, band=codes["band"],
                                        fine=placed["fine"], gain=gain, trim=codes["trim"])
            check_presets = preset_voltages(folder, header, netlist, check_codes)
            print_presets(check_presets)
        firsts = tuple(first + placed["delay_s"] + other - FREF_FIRSTS[0] for other in FREF_FIRSTS)

        # transistor run
        cpu_check, _, first_check = run_loop(folder / "check.cir", folder, header, cells, set(),
                                             check_codes, check_library, check_run_s,
                                             check_presets, WAVES, (),
                                             step_edge=TRACKING_EDGE + STEP_AFTER_ENTRY,
                                             firsts=firsts)
        try:
            figures, cpu_settle, fitted = settling.result()
        except ValueError as error:
            fail(f"{SETTLE_WAVES}: {error}")
    print(f"cpu_run_s = {cpu_check:.0f}")
    print(f"# settling run CPU: {cpu_settle:.0f} s")

    # settling run: the lock rows
    print_lock(figures, "settling run")

    # transistor run: entry, counts, correction
    try:
        check = check_figures(folder / WAVES, n, corner["vdd"], first_check)
    except ValueError as error:
        fail(f"{WAVES}: {error}")
    print("# transistor run, counts of each cycle from the entry: "
          + " ".join(str(count) for count in check["counts"]))
    print("# transistor run, error at each edge from the entry (ps): "
          + " ".join(f"{value * 1e12:+.1f}" for value in check["errors"]))
    print(f"check_entry_error_ps = {check['entry'] * 1e12:.1f}")
    print(f"check_step_error_ps = {check['stepped'] * 1e12:.1f}")
    print(f"check_correction_ps = {check['correction'] * 1e12:.1f}")
    if check["settled"] is None:
        print("# edges_bad_cycles: no figure, the error never came within a TDC step of a lock "
              "point after the step")
    else:
        print(f"# lock counts: {COUNTED_BEFORE_STEP} cycles before the step and every cycle from "
              f"{check['times'][check['settled']] * 1e9:.0f} ns after it, {check['counted']} in all")
        print(f"edges_bad_cycles = {check['bad']}")

    # the same step on the model
    model_codes = dict(fitted, fine=placed["fine"], search_fine=codes["fine"],
                       ring_scale=entry["ring_hz"] / curve_at(codes["curve"], codes["fine"]))
    compare(folder, folder / WAVES, corner_name, corner, model_codes, gain, n, first_check,
            cpu_check, check_run_s(first_check), STEP_AFTER_ENTRY, STEP_WINDOW_S)


if __name__ == "__main__":
    try:
        main()
    except spice.SimError as error:
        fail(str(error))
    print(f"cpu_s = {spice.cpu_seconds():.0f}")
