#!/usr/bin/env python3
"""Power of the analog top level on transistors at 4.75 GHz, each block on its own supply."""
import os
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import dco  # noqa: E402
import loop  # noqa: E402
import measure  # noqa: E402
import merge  # noqa: E402
import spice  # noqa: E402

F_TARGET = 4.75e9
FREF = loop.FREF
FIRST_EDGE = loop.FREF_FIRSTS[0]
LANE_LOAD = loop.LANE_LOAD
WORKERS = int(os.environ.get("NAIPHASE_WORKERS", "2"))

# The window starts on the reference edge SETTLE_EDGES after the first and spans MEASURE_CYCLES
# whole reference cycles. The doubled window is for the convergence check by hand only.
SETTLE_EDGES = 2
MEASURE_CYCLES = 2
MAX_STEP = loop.MAX_STEP
# A ring more than 1% off the target in the run would no longer give the figure at 4.75 GHz.
FREQUENCY_TOLERANCE = 0.01
WAVES = "power_waves.dat"

# Stated, not measured here: the logic is not in this bench. This is the flow's power in lock at
# the typical corner (flow/lock_power.sh on the routed run of the flow bench on the revision that
# lands the restructured loop datapath, whose RTL is this one), since benches share no results.
LOGIC_MW = 1.58

# Block of each instance in the dco and tdc levels. Every block gets its own supply pin.
DCO_BLOCKS = {
    "xref": "ctat_ref", "xband": "band_dac", "xfine": "fine_dac", "xload": "load_bias",
    "xring": "dco_ring",
    "xbuf0": "phase_buf", "xbuf1": "phase_buf", "xbuf2": "phase_buf", "xbuf3": "phase_buf",
}
TDC_BLOCKS = {
    "xref": "fref_buf",
    "xs0": "saff", "xs1": "saff", "xs2": "saff", "xs3": "saff",
    "xconv": "cml2cmos", "xconv1": "cml2cmos", "xconv2": "cml2cmos", "xconv3": "cml2cmos",
    "xdiv1m": "div2_latch", "xdiv1s": "div2_latch", "xdiv2m": "div2_latch",
    "xdiv2s": "div2_latch", "xdiv3m": "div2_latch", "xdiv3s": "div2_latch",
    "xmaster": "div2_latch", "xslave": "div2_latch",
    "xcount": "counter", "xretime": "retimer", "xreg": "count_reg",
}

# The plan's power allocation at 4.75 GHz, tt, in mW
ALLOCATION = (
    ("ring", 8.0, ("dco_ring",)),
    ("phase buffers, lanes loaded", 8.0, ("phase_buf",)),
    ("TDC, counter, retimer, converters", 4.0,
     ("fref_buf", "saff", "cml2cmos", "div2_latch", "counter", "retimer", "count_reg")),
    ("references, DACs, bias", 2.0, ("ctat_ref", "band_dac", "fine_dac", "load_bias")),
)
RESERVE_MW = 8.0


class PowerError(RuntimeError):
    pass


def fail(message):
    print(f"power: {message}", file=sys.stderr)
    sys.exit(1)


# Measurement

def cycle_average(times, values, start, stop, period, least_cycles=2):
    """Mean of values over [start, stop], which must hold a whole number of periods, at least
    least_cycles of them. The ends are interpolated and the waveform integrated by trapezoids."""
    t, v = measure._series(times, values)
    if not (np.isfinite(start) and np.isfinite(stop) and np.isfinite(period) and period > 0):
        raise ValueError("window and period must be finite, and the period positive")
    cycles = (stop - start) / period
    whole = round(cycles)
    if abs(cycles - whole) > 1e-3:
        raise ValueError(f"the window holds {cycles:.4f} periods, not a whole number")
    if whole < least_cycles:
        raise ValueError(f"the window holds {whole} periods, at least {least_cycles} are needed")
    if start < t[0] or stop > t[-1]:
        raise ValueError(f"the window {start:.6g} to {stop:.6g} s lies outside the waveform "
                         f"({t[0]:.6g} to {t[-1]:.6g} s)")
    inside = (t > start) & (t < stop)
    grid = np.concatenate(([start], t[inside], [stop]))
    level = np.interp(grid, t, v)
    return float(np.sum(0.5 * (level[1:] + level[:-1]) * np.diff(grid)) / (stop - start))


def block_powers(waves, vdd, blocks, start, stop, period, least_cycles=2):
    """{block: mean power in W} over the window, from each block's supply current."""
    powers = {}
    for block in blocks:
        current = waves[branch(block)]
        powers[block] = -vdd * cycle_average(waves["time"], current, start, stop, period,
                                             least_cycles)
    return powers


# Deck

def branch(block):
    return f"vvdd_{block}#branch"


def join_continuations(text):
    return "\n".join(merge.logical_lines(text))


def split_supply(text, name, instances, children=None):
    """Subcircuit `name` of text as name_power, its vdd port replaced by one supply pin a block.

    instances gives the block of each leaf instance, whose vdd goes to vdd_<block>. children
    gives, for an instance of a level that was split itself, that level's own pins in order.
    Returns the text and the pins."""
    children = children or {}
    pins = []
    for block in list(instances.values()) + [pin for own in children.values() for pin in own]:
        pin = block if block.startswith("vdd_") else f"vdd_{block}"
        if pin not in pins:
            pins.append(pin)
    lines, found, inside = [], set(), False
    for line in join_continuations(text).splitlines():
        fields = line.split()
        head = fields[0].lower() if fields else ""
        if head == ".subckt" and fields[1] == name:
            if fields.count("vdd") != 1:
                raise PowerError(f"{name}: the port list holds vdd {fields.count('vdd')} times")
            fields[1] = f"{name}_power"
            fields[fields.index("vdd"):fields.index("vdd") + 1] = pins
            line, inside = " ".join(fields), True
        elif head == ".ends" and inside:
            line, inside = f".ends {name}_power", False
        elif inside and head and head[0] == "x":
            if fields.count("vdd") != 1:
                raise PowerError(f"{name}: instance {fields[0]} holds vdd {fields.count('vdd')} times")
            found.add(head)
            if head in children:
                supply = children[head]
                fields[-1] = fields[-1] + "_power"
            elif head in instances:
                supply = [f"vdd_{instances[head]}"]
            else:
                raise PowerError(f"{name}: instance {fields[0]} has no block")
            fields[fields.index("vdd"):fields.index("vdd") + 1] = supply
            line = " ".join(fields)
        elif inside and head and not head.startswith("*") and "vdd" in fields:
            raise PowerError(f"{name}: a line other than an instance holds vdd: {line.strip()}")
        lines.append(line)
    missing = set(instances) | set(children)
    missing -= found
    if missing:
        raise PowerError(f"{name}: no instance {sorted(missing)}")
    if inside or not any(line.startswith(f".subckt {name}_power ") for line in lines):
        raise PowerError(f"no whole subcircuit {name}")
    return "\n".join(lines) + "\n", pins


def top_levels():
    """The dco, tdc and top levels with each block on its own supply pin, and the top's pins."""
    level = spice.ROOT / "spice"
    dco_text, dco_pins = split_supply((level / "dco.sp").read_text(), "dco", DCO_BLOCKS)
    tdc_text, tdc_pins = split_supply((level / "tdc.sp").read_text(), "tdc", TDC_BLOCKS)
    top_text, top_pins = split_supply((level / "top.sp").read_text(), "naiphase_analog", {},
                                      {"xdco": dco_pins, "xtdc": tdc_pins})
    return "\n".join((dco_text, tdc_text, top_text)), top_pins


def blocks_of(pins):
    return [pin[len("vdd_"):] for pin in pins]


def code_bits(codes):
    return dco.bits(codes["band"], 5) + dco.bits(codes["fine"], 7) + dco.bits(codes["trim"], 4) + [1]


def power_deck(header, cells, codes, presets, stop):
    levels, pins = top_levels()
    code = code_bits(codes)
    lines = [f"* naiphase power at band {codes['band']}, fine {codes['fine']}, trim {codes['trim']}",
             f".include {header}", f".include {cells}", "", levels, "* supplies, one a block"]
    lines += [f"V{pin} {pin} 0 {{vdd}}" for pin in pins]
    lines += ["", "* codes, held"]
    lines += [f"V{pin} {pin} 0 {{vdd}}" if level else f"V{pin} {pin} 0 0"
              for pin, level in zip(loop.CODE_PINS, code)]
    lines += ["", "* reference",
              f"Vref fref_src 0 pwl({loop.fref_pwl('{vdd}', stop, 10**6, FIRST_EDGE)})",
              "Rref fref_src fref {50*rscale}", "",
              "* analog top level and lane loads",
              "xtop " + " ".join(loop.CODE_PINS) + " fref s0 s1 s2 s3 c0 c1 c2 c3 c4 clk ckr "
              + " ".join(loop.PHASES) + " " + " ".join(pins) + " 0 naiphase_analog_power"]
    lines += [f"Clane_{phase} {phase} 0 {LANE_LOAD:.3e}" for phase in loop.PHASES]

    # The tdc level has no operating point of its own (its samplers sit at a metastable point
    # on the balanced ring), so the deck starts as the loop deck does: the dco level and the
    # reference buffer at their own operating points, every other node at zero, and a kick.
    lines += ["", "* preset voltages"] + loop.ic_lines(presets)
    kick = loop.KICK_S
    lines += [f"Ikick xtop.xdco.r0p 0 pwl(0 0 {kick:.6e} 0 {kick + 5.3e-12:.6e} 100u "
              f"{kick + 36e-12:.6e} 100u {kick + 41.3e-12:.6e} 0)"]
    saved = (["fref", "ph0", "ph4"] + [f"v{pin}#branch" for pin in pins]
             + [f"v{pin}#branch" for pin in loop.CODE_PINS])
    lines += [".options method=trap",
              f".tran 1e-12 {stop:.6e} 0 {MAX_STEP:.1e} uic",
              ".control",
              "save " + " ".join(saved),
              "run",
              "rusage time",
              "set wr_singlescale",
              "set wr_vecnames",
              "set numdgt=15",
              f"wrdata {WAVES} " + " ".join(saved),
              ".endc", ".end"]
    return "\n".join(lines) + "\n", blocks_of(pins)


# Codes and start

def search_codes(folder, header, netlist):
    """The trim search of the dco bench at this corner, then the band and fine code of 4.75 GHz."""
    work = folder / "codes"
    work.mkdir(exist_ok=True)
    spice.write_spiceinit(work)
    cache = {}
    with ThreadPoolExecutor(WORKERS) as pool:
        sweep = dco.frequency_sweep(pool, work, header, netlist, cache)
        trim, found = dco.search_trim(sweep)
        band, fine, step = dco.codes_for(F_TARGET, work, header, netlist, trim, sweep=sweep)
    for code in sorted(found):
        print(f"# trim {code}: {found[code][0] / 1e9:.4f} to {found[code][1] / 1e9:.4f} GHz")
    print(f"# {len(cache)} frequency decks in the code search")
    return dict(trim=trim, band=band, fine=fine, step=step)


def presets(folder, header, netlist, codes, pins):
    """The dco level at its operating point at the codes and the reference buffer at its own
    with fref low, under the top level's node names."""
    work = folder / "codes"
    cells = dco.merged_netlist(work, netlist)
    found = {}
    for name, text, where in (
            ("preset_op", loop.preset_deck(header, cells, dco.fixture_includes(netlist),
                                           codes["band"], codes["fine"], codes["trim"]),
             loop.DCO_NODES),
            ("preset_buffer_op", loop.buffer_deck(header, cells), loop.BUFFER_NODES)):
        deck = work / f"{name}.sp"
        deck.write_text(text)
        try:
            nodes = loop.preset_nodes(spice.run(deck, work), **where)
        except ValueError as error:
            raise PowerError(f"{deck.name}: {error}") from None
        found.update(loop.deck_names(nodes, **where))
    # Each block has its own supply node in the top level. With uic a node left out of the .ic
    # starts at zero, and the bypass capacitors to vdd (vbp) would then take the supply's step.
    supply = found.pop("vdd")
    found.update({pin: supply for pin in pins})
    return found


# Bench

def run_power(folder, header, netlist, codes, settle_edges, cycles):
    cells = folder / "cells_merged.spice"
    cells.write_text(merge.merge_text(Path(netlist).read_text()))
    start = presets(folder, header, netlist, codes, top_levels()[1])
    stop = FIRST_EDGE + (settle_edges + cycles) / FREF + 0.1e-9
    text, blocks = power_deck(header, cells, codes, start, stop)
    deck = folder / "power.cir"
    deck.write_text(text)
    (folder / WAVES).unlink(missing_ok=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    spice.run(deck, folder)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    return blocks, cpu


def figures(path, blocks, vdd, settle_edges, cycles, code_levels=None):
    """Window, ring frequency and {block: W} of a run's waveforms, and the power of the code
    sources at code_levels {pin: volts}."""
    columns = ["time", "fref", "ph0", "ph4"] + [branch(block) for block in blocks]
    columns += [f"v{pin}#branch" for pin in code_levels or {}]
    waves = measure.read_wrdata(path, columns)
    edges = measure.crossings(waves["time"], waves["fref"], vdd / 2, "rise")
    if len(edges) < settle_edges + cycles + 1:
        raise PowerError(f"{len(edges)} reference edges, the window needs {settle_edges + cycles + 1}")
    start, stop = edges[settle_edges], edges[settle_edges + cycles]
    rises = measure.differential_crossings(waves["time"], waves["ph0"], waves["ph4"], "rise")
    f_ring = loop.ring_frequency(rises, start, stop)
    period = 1 / FREF
    powers = block_powers(waves, vdd, blocks, start, stop, period)
    code_pins = sum(-level * cycle_average(waves["time"], waves[f"v{pin}#branch"], start, stop,
                                           period)
                    for pin, level in (code_levels or {}).items())
    per_cycle = []
    for k in range(len(edges) - 1):
        if edges[k + 1] <= stop:
            per_cycle.append(sum(block_powers(waves, vdd, blocks, edges[k], edges[k + 1],
                                              period, 1).values()))
    return dict(start=start, stop=stop, f_ring=f_ring, powers=powers, code_pins=code_pins,
                per_cycle=per_cycle)


def main():
    spice.beside_loop()
    settle_edges = int(os.environ.get("NAIPHASE_POWER_SETTLE", SETTLE_EDGES))
    cycles = int(os.environ.get("NAIPHASE_POWER_CYCLES", MEASURE_CYCLES))
    if (settle_edges, cycles) != (SETTLE_EDGES, MEASURE_CYCLES) and "SIGNOFF_CORNER" in os.environ:
        fail("the window is fixed under signoff")
    folder = spice.run_folder()
    header, netlist = spice.header_and_netlist(folder)
    corner_name, corner = spice.corner_values()
    vdd = corner["vdd"]

    codes = search_codes(folder, header, netlist)
    cpu_search = cpu_children()
    print(f"trim_code = {codes['trim']}")
    print(f"band_code = {codes['band']}")
    print(f"fine_code = {codes['fine']}")
    print(f"cpu_search_s = {cpu_search:.0f}")
    sys.stdout.flush()

    blocks, cpu_run = run_power(folder, header, netlist, codes, settle_edges, cycles)
    print(f"cpu_run_s = {cpu_run:.0f}")
    try:
        levels = {pin: vdd * bit for pin, bit in zip(loop.CODE_PINS, code_bits(codes))}
        found = figures(folder / WAVES, blocks, vdd, settle_edges, cycles, levels)
    except ValueError as error:
        raise PowerError(f"{WAVES}: {error}") from None

    f_ring = found["f_ring"]
    print(f"f_run_ghz = {f_ring / 1e9:.5f}")
    if abs(f_ring / F_TARGET - 1) > FREQUENCY_TOLERANCE:
        raise PowerError(f"the ring runs at {f_ring / 1e9:.4f} GHz in the power run, more than "
                         f"{FREQUENCY_TOLERANCE:.0%} from {F_TARGET / 1e9:.2f} GHz")
    print(f"# window: reference edges {settle_edges} to {settle_edges + cycles}, "
          f"{found['start'] * 1e9:.3f} to {found['stop'] * 1e9:.3f} ns, corner {corner_name}")
    print("# total of each reference cycle up to the window's end (mW): "
          + " ".join(f"{value * 1e3:.3f}" for value in found["per_cycle"]))

    powers = found["powers"]
    for block in blocks:
        print(f"power_{block}_mw = {powers[block] * 1e3:.4f}")
    analog = sum(powers.values())
    for label, allocation, members in ALLOCATION:
        group = sum(powers[block] for block in members)
        print(f"# {label}: {group * 1e3:.3f} mW against an allocation of {allocation:g} mW")
    print(f"# logic: {LOGIC_MW:g} mW, stated, not measured here: the flow's power in lock at the "
          "typical corner (flow/lock_power.sh on the flow bench's routed run of this RTL)")
    print(f"# reserve: {RESERVE_MW:g} mW in the plan")
    print(f"# code pins: {found['code_pins'] * 1e9:.3g} nW from the held code sources, the logic's "
          "drivers, not counted")
    print(f"analog_mw = {analog * 1e3:.3f}")
    print(f"logic_stated_mw = {LOGIC_MW:.3f}")
    print(f"total_mw = {analog * 1e3 + LOGIC_MW:.3f}")
    print(f"cpu_s = {spice.cpu_seconds():.0f}")
    return 0


def cpu_children():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimError, dco.MeasureError, PowerError) as error:
        fail(str(error))
