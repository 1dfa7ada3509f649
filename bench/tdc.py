#!/usr/bin/env python3
"""TDC level on transistors against behavioural phases: decode sweep and interface timing."""
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import spice  # noqa: E402

FREF = 250e6
CYCLES = int(os.environ.get("TDC_CYCLES", 32))
WORKERS = int(os.environ.get("TDC_WORKERS", 4))
SKIP = 2
WRAP_CODES = {6, 7, 0, 1}

# Capture of count_reg in the logic: falling edge of clk at 45% duty, less a 5% derate.
# count_q carries an asynchronous reset, and DFFASRHQNx1_ASAP7_75t_L is the one flop with a reset
# in the LVT library, so the flow will fit it with an inverter on its clock. Setup is its worst
# (rising D) entry of the slow library (0.63 V, 100 C) at 20 ps on both D and CLK.
CAPTURE_NS = 1.8
DERATE = 0.95
SETUP_NS = 0.0192

# s0 s1 s2 s3 to fraction
THERMOMETER = {
    (0, 1, 1, 1): 0, (0, 0, 1, 1): 1, (0, 0, 0, 1): 2, (0, 0, 0, 0): 3,
    (1, 0, 0, 0): 4, (1, 1, 0, 0): 5, (1, 1, 1, 0): 6, (1, 1, 1, 1): 7,
}

# Steps of T/8 per reference cycle. The offset from a whole number walks fref slowly through the
# DCO period. 3g1 stands for band 0 at fine 0, where calibration counts. Below 3.5 GHz the count
# only has to meet the logic's capture edge.
CASES = {"3g1": 99 + 0.3, "3g5": 112 + 0.3, "4g0": 128 + 0.3, "5g4": 172 + 0.3}
LOW_BAND_STEPS = 8 * 3.5e9 / 250e6

OUTPUTS = ["s0", "s1", "s2", "s3", "c0", "c1", "c2", "c3", "c4", "clk", "ckr"]


def deck_text(header, netlist, steps, data):
    dco = steps / 8 * FREF
    stop = (CYCLES + 1) / FREF
    period = 1 / FREF
    loads = "\n".join(f"Cload_{name} {name} 0 0.5f" for name in OUTPUTS)
    vectors = " ".join(["v(xtdc.sclk)", "v(ph0)", "v(ph4)"] + [f"v({name})" for name in OUTPUTS])
    return f"""* tdc bench, {dco / 1e9:.6f} GHz against {FREF / 1e6:.0f} MHz
.include {header}
.include {netlist}
.include {spice.ROOT / 'spice' / 'tdc.sp'}
.include {spice.ROOT / 'bench' / 'behav' / 'cml_phases.sp'}

Vdd vdd 0 {{vdd}}
Xphases ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd 0 cml_phases freq={dco} delay=0
Vref fref_source 0 pulse(0 {{vdd}} {period / 4} 20p 20p {period / 2 - 20e-12} {period})
Rref fref_source fref 100
Xtdc fref ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 s0 s1 s2 s3 c0 c1 c2 c3 c4 clk ckr vdd 0 tdc

* logic inputs
{loads}

* The deck powers up from zero, because the operating point failed once the retimer or count_reg
* changed. The first two reference cycles are not read.
* Keep the step at 2 ps. At 3 ps the sclk edge came 0.4 ps late and a sampler decision at 5.4 GHz flipped.
.options method=trap
.tran 1p {stop} 0 2p uic
.control
set wr_singlescale
set wr_vecnames
run
wrdata {data} {vectors}
.endc
.end
"""


def device_count(texts):
    subckts = {}
    name = None
    for text in texts:
        for line in text.splitlines():
            words = line.split()
            if not words:
                continue
            key = words[0].lower()
            if key == ".subckt":
                name = words[1].lower()
                subckts[name] = []
            elif key == ".ends":
                name = None
            elif name is not None and key[0] in "nx":
                subckts[name].append(line)

    def count(cell, depth=0):
        if cell not in subckts or depth > 20:
            raise spice.SimError(f"device count: no subcircuit {cell}")
        total = 0
        for line in subckts[cell]:
            words = line.split()
            if words[0][0] in "nN":
                total += 1
            else:
                target = [word for word in words[1:] if "=" not in word][-1].lower()
                total += count(target, depth + 1)
        return total

    return count("tdc")


def level_at(t, v, when):
    return float(np.interp(when, t, v))


def analyse(data, steps, vdd):
    columns = ["v(xtdc.sclk)", "v(ph0)", "v(ph4)"] + [f"v({name})" for name in OUTPUTS]
    waves = measure.read_wrdata(data, columns)
    t = waves["time"]
    half = vdd / 2
    sclk = measure.crossings(t, waves["v(xtdc.sclk)"], half, "rise")
    clk_fall = measure.crossings(t, waves["v(clk)"], half, "fall")
    ckr = measure.crossings(t, waves["v(ckr)"], half, "rise")
    ph4 = measure.differential_crossings(t, waves["v(ph4)"], waves["v(ph0)"], "rise")
    if len(sclk) < CYCLES - 1 or len(ph4) < 10:
        raise spice.SimError(f"{data}: {len(sclk)} sampler clock edges, {len(ph4)} phase-4 edges")
    dco_period = float(np.mean(np.diff(ph4)))
    edges = []
    for low, high, direction in ((0.1, 0.9, "rise"), (0.9, 0.1, "fall")):
        start = measure.crossings(t, waves["v(xtdc.sclk)"], low * vdd, direction)
        end = measure.crossings(t, waves["v(xtdc.sclk)"], high * vdd, direction)
        for moment in start[start > SKIP / FREF]:
            later = end[end > moment]
            if len(later):
                edges.append(later[0] - moment)
    if not edges:
        raise spice.SimError(f"{data}: no sampler clock edge to time")

    result = dict(decode_errors=0, wrap_corrections=0, saff_delay_ps=0.0, ckr_delay_ns=0.0,
                  count_valid_ns=0.0, sclk_edge_ps=max(edges) * 1e12)
    window = []
    previous = None
    for index, edge in enumerate(sclk[SKIP:], start=SKIP):
        fall = clk_fall[(clk_fall > edge) & (clk_fall < edge + 0.8 / FREF)]
        if len(fall) != 1:
            raise spice.SimError(f"{data}: no clk fall after the edge at {edge:.4e}")
        read = fall[0]
        bits = {name: int(level_at(t, waves[f"v({name})"], read) > half) for name in OUTPUTS[:9]}

        # timing
        for name in OUTPUTS[:4]:
            moves = measure.crossings(t, waves[f"v({name})"], half, "rise")
            moves = np.concatenate([moves, measure.crossings(t, waves[f"v({name})"], half, "fall")])
            moves = moves[(moves > edge) & (moves < read)]
            if len(moves):
                result["saff_delay_ps"] = max(result["saff_delay_ps"], (moves.max() - edge) * 1e12)
        late = ckr[(ckr > edge) & (ckr < read)]
        if len(late) != 1:
            raise spice.SimError(f"{data}: {len(late)} ckr edges after the edge at {edge:.4e}")
        result["ckr_delay_ns"] = max(result["ckr_delay_ns"], (late[0] - edge) * 1e9)
        for name in OUTPUTS[4:9]:
            moves = np.concatenate([measure.crossings(t, waves[f"v({name})"], half, d)
                                    for d in ("rise", "fall")])
            moves = moves[(moves > edge) & (moves < read)]
            if len(moves):
                result["count_valid_ns"] = max(result["count_valid_ns"], (moves.max() - edge) * 1e9)

        # decode
        code = tuple(bits[f"s{k}"] for k in range(4))
        if code not in THERMOMETER:
            result["decode_errors"] += 1
            previous = None
            continue
        fraction = THERMOMETER[code]
        count = sum(bits[f"c{k}"] << k for k in range(5))
        last_ph4 = ph4[ph4 < edge]
        tau = (edge - last_ph4[-1]) / dco_period if len(last_ph4) else math.nan
        if previous is None:
            previous = (count, 8 * count + fraction, round(steps))
            continue
        count_before, phase_before, step_before = previous
        unwrapped = count_before + (count - count_before) % 32
        phase = 8 * unwrapped + fraction
        predicted = phase_before + step_before
        if fraction in WRAP_CODES and abs(phase - predicted) > 4:
            shift = int(np.clip(round((predicted - phase) / 8), -1, 1))
            phase += 8 * shift
            unwrapped += shift
            result["wrap_corrections"] += 1
            window.append((tau * 8 + 4) % 8 - 4)
        step = phase - phase_before
        if step not in (math.floor(steps), math.ceil(steps)):
            result["decode_errors"] += 1
        previous = (unwrapped, phase, step)
    # span of corrected reads around the wrap, in steps (negative is before phase 4 rises)
    if window:
        result["wrap_first_steps"] = round(min(window), 2)
        result["wrap_last_steps"] = round(max(window), 2)
    return result


def main():
    spice.beside_loop()
    _, corner = spice.corner_values()
    folder = spice.run_folder()
    header, netlist = spice.header_and_netlist(folder)
    netlist_text = Path(netlist).read_text()
    level_text = (spice.ROOT / "spice" / "tdc.sp").read_text()
    devices = device_count([netlist_text, level_text])

    def one(case):
        steps = CASES[case]
        data = Path(folder, f"tdc_{case}.dat")
        if data.exists():
            data.unlink()
        deck = Path(folder, f"tdc_{case}.sp")
        deck.write_text(deck_text(header, netlist, steps, data.name))
        spice.run(deck, folder)
        return case, analyse(data, steps, corner["vdd"])

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = dict(pool.map(one, CASES))

    for case, result in results.items():
        result["count_slack_ns"] = count_slack(result["count_valid_ns"])
        for key, value in result.items():
            print(f"{key}_{case} = {value:.4g}")
    for key, value in summary(results).items():
        print(f"{key} = {value}")
    print(f"device_count = {devices}")
    print(f"cpu_s = {spice.cpu_seconds():.0f}")


def count_slack(count_valid_ns):
    """Time from count_reg valid to the logic's capture edge, less derate and setup."""
    if not count_valid_ns > 0:
        raise spice.SimError(f"count_valid_ns = {count_valid_ns}: no count edge measured")
    return DERATE * CAPTURE_NS - SETUP_NS - count_valid_ns


def summary(results):
    """Figures over the cases: ckr and count timing from 3.5 GHz up, the slack below it."""
    high = [case for case in results if CASES[case] >= LOW_BAND_STEPS]
    low = [case for case in results if CASES[case] < LOW_BAND_STEPS]
    if not high or not low:
        raise spice.SimError(f"cases {sorted(results)}: need cases both sides of 3.5 GHz")
    figures = dict(decode_errors=sum(results[case]["decode_errors"] for case in results))
    for key, digits, cases in (("saff_delay_ps", 1, results), ("ckr_delay_ns", 3, high),
                               ("count_valid_ns", 3, high), ("sclk_edge_ps", 1, results)):
        worst = max(results[case][key] for case in cases)
        if not worst > 0:
            raise spice.SimError(f"{key}: no edge measured")
        figures[key] = f"{worst:.{digits}f}"
    least = min(count_slack(results[case]["count_valid_ns"]) for case in low)
    figures["count_slack_low_ns"] = f"{least:.3f}"
    return figures


if __name__ == "__main__":
    try:
        main()
    except (spice.SimError, ValueError, FileNotFoundError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
