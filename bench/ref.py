#!/usr/bin/env python3
"""CTAT reference bench: trim range, temperature, supply, loop phase margin and start-up."""
import math
import re
import sys
from pathlib import Path

import numpy as np

import spice

TEMPERATURES = (-20, 25, 110)
TRIMS = (0, 8, 15)
SUPPLY_STEP = 0.02
SUPPLY_RIPPLE = 100e6
EN_EDGE = 1e-9
TRAN_STOP = 60e-9
SETTLE_BAND = 0.01


class MeasureError(RuntimeError):
    pass


def phase_margin(freq, loop_gain):
    """Worst phase margin in degrees over every crossing of |T| = 1, and its frequency.

    A hump in |T| above the first crossing can cross 1 again, so every crossing is checked.
    """
    freq = np.asarray(freq, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if freq.size < 2 or freq.size != loop_gain.size:
        raise MeasureError("loop gain: empty or ragged sweep")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(loop_gain))):
        raise MeasureError("loop gain: non-finite point in the sweep")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise MeasureError("loop gain: frequencies not positive and increasing")
    magnitude = np.abs(loop_gain)
    if magnitude[0] <= 1.0:
        raise MeasureError(f"loop gain: {magnitude[0]:.3g} at the first point, not above 1")
    if magnitude[-1] >= 1.0:
        raise MeasureError("loop gain: |T| still at or above 1 at the last point")
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    if abs(phase[0]) > 90.0:
        raise MeasureError(f"loop gain: phase {phase[0]:.0f} degrees at the first point, positive feedback")
    level = np.log(magnitude)
    crossings = np.nonzero(np.sign(level[:-1]) != np.sign(level[1:]))[0]
    worst = None
    for k in crossings:
        # interpolate on log |T| against log f
        share = level[k] / (level[k] - level[k + 1])
        margin = 180.0 + phase[k] + share * (phase[k + 1] - phase[k])
        crossing = math.exp(math.log(freq[k]) + share * (math.log(freq[k + 1]) - math.log(freq[k])))
        if worst is None or margin < worst[0]:
            worst = (margin, crossing)
    return worst


def settle_time(time, value, final, band, start):
    """Time from start until value last leaves final +/- band*final."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.size < 2 or time.size != value.size or final <= 0:
        raise MeasureError("settle: empty trace or non-positive final value")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))) or np.any(np.diff(time) < 0):
        raise MeasureError("settle: non-finite sample or time going back")
    outside = np.nonzero(np.abs(value - final) > band * final)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == time.size - 1:
        raise MeasureError("settle: still outside the band at the end of the run")
    return max(time[last + 1] - start, 0.0)


def read_values(text, names):
    found = {}
    for line in text.splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError("missing from the log: " + ", ".join(missing))
    return found


def read_columns(path, count):
    rows = np.loadtxt(path, ndmin=2)
    if rows.shape[0] < 2 or rows.shape[1] < count:
        raise MeasureError(f"{path}: expected {count} columns of data")
    if not np.all(np.isfinite(rows)):
        raise MeasureError(f"{path}: non-finite value")
    return rows


def trim_sources(code, level="{vdd}"):
    lines = []
    for bit in range(4):
        value = level if code >> bit & 1 else "0"
        lines.append(f"Vt{bit} t{bit}_src 0 {value}\nRt{bit} t{bit}_src t{bit} 1k")
    return "\n".join(lines)


def fixture(code, enable):
    return f"""Vdd vdd 0 dc {{vdd}} ac 1
{trim_sources(code)}
{enable}
Ren en_src en 1k
{load("X1", "ctat_ref", "")}
"""


def load(instance, cell, suffix):
    # the band DAC's input diode
    return f"""{instance} t0 t1 t2 t3 en iref{suffix} vdd 0 {cell}
Vm{suffix} iref{suffix} load{suffix} 0
Nload{suffix} load{suffix} load{suffix} 0 0 nmos_lvt l=40n nfin=48 asej=5.7e-14 adej=5.7e-14 psej=2.68e-06 pdej=2.68e-06"""


def set_trim(code, vdd):
    return "\n".join(f"alter vt{bit} dc = {vdd if code >> bit & 1 else 0}" for bit in range(4))


def main_deck(folder, header, netlist, corner):
    vdd, temp = corner["vdd"], corner["temp"]
    steps = []
    for code in range(16):
        steps += [set_trim(code, vdd), "op",
                  f"let iref_trim{code} = i(vm)", f"let vload_trim{code} = v(load)",
                  f"print iref_trim{code} vload_trim{code}"]
    steps.append(set_trim(8, vdd))
    for t in TEMPERATURES:
        tag = f"m{-t}" if t < 0 else str(t)
        steps += [f"set temp = {t}", "op", f"let iref_temp{tag} = i(vm)", f"print iref_temp{tag}"]
    steps.append(f"set temp = {temp}")
    for tag, level in (("low", vdd - SUPPLY_STEP), ("high", vdd + SUPPLY_STEP)):
        steps += [f"alter vdd dc = {level}", f"alter ven dc = {level}", set_trim(8, level), "op",
                  f"let iref_vdd{tag} = i(vm)", f"print iref_vdd{tag}"]
    steps += [f"alter vdd dc = {vdd}", f"alter ven dc = {vdd}", set_trim(8, vdd),
              f"ac lin 1 {SUPPLY_RIPPLE} {SUPPLY_RIPPLE}", "let iref_ripple = mag(i(vm))", "print iref_ripple",
              "alter ven dc = 0", "op", "let iref_disabled = i(vm)", "print iref_disabled"]

    # en rises at 1 ns through the fixture's 1k. Gear integration is used because trap left an
    # undamped step-to-step ringing of about 2 % on the load current at ff.
    tran = folder / "ref_tran.sp"
    edge = f"Ven en_src 0 pwl(0 0 {EN_EDGE - 10e-12} 0 {EN_EDGE + 10e-12} {{vdd}})"
    tran.write_text(f"""ctat_ref start-up
.include {header}
.include {netlist}
{fixture(8, edge)}
.options method=gear
.control
tran 5p {TRAN_STOP}
wrdata {folder / 'ref_tran.dat'} i(vm)
.endc
.end
""")

    deck = folder / "ref_dc.sp"
    body = "\n".join(steps)
    deck.write_text(f"""ctat_ref trim, temperature and supply
.include {header}
.include {netlist}
{fixture(8, 'Ven en_src 0 {vdd}')}
.control
{body}
.endc
.end
""")
    return deck, tran


def loop_netlist(netlist, folder):
    """Two copies of ctat_ref with the amplifier output broken by a 0 V source.

    ctat_ref_v injects a voltage in series and ctat_ref_i a current into the amplifier side. The
    break must sit at the amplifier output because both inputs are driven from the mirror gates.
    """
    text = Path(netlist).read_text()
    cell = re.search(r"^\.subckt\s+ctat_ref\b.*?^\.ends[^\n]*", text, re.I | re.M | re.S)
    if not cell:
        raise MeasureError("ctat_ref not found in the netlist")
    body = cell.group(0)
    amp = re.compile(r"^(X\w+(?:\s+\S+){2}\s+)(\S+)(\s+.*\bref_opamp\s*)$", re.I | re.M)
    hits = amp.findall(body)
    if len(hits) != 1:
        raise MeasureError(f"expected one ref_opamp instance in ctat_ref, found {len(hits)}")
    node = hits[0][1]
    broken = amp.sub(lambda m: m.group(1) + node + "_amp" + m.group(3), body)
    copies = []
    for suffix, volts, amps in (("v", 1, 0), ("i", 0, 1)):
        copy = re.sub(r"^(\.subckt\s+)ctat_ref\b", rf"\1ctat_ref_{suffix}", broken, flags=re.I | re.M)
        copy = re.sub(r"^\.ends[^\n]*", f"Vloop {node} {node}_amp dc 0 ac {volts}\n"
                      f"Iloop 0 {node}_amp dc 0 ac {amps}\n.ends ctat_ref_{suffix}", copy,
                      flags=re.I | re.M)
        copies.append(copy)
    path = folder / "cells_loop.spice"
    path.write_text(text + "\n" + "\n".join(copies) + "\n")
    return path, node


def loop_deck(folder, header, netlist, vdd):
    path, node = loop_netlist(netlist, folder)
    steps = []
    for code in TRIMS:
        data = folder / f"ref_loop{code}.dat"
        steps += [set_trim(code, vdd), "ac dec 40 1k 100G",
                  f"let gain_v = -v(xv.{node}_amp)/v(xv.{node})",
                  "let forward = -i(v.xi.vloop)",
                  "let gain_i = (1 - forward)/forward",
                  "let gain = (gain_v*gain_i - 1)/(gain_v + gain_i + 2)",
                  "let gain_re = real(gain)", "let gain_im = imag(gain)",
                  f"wrdata {data} gain_re gain_im"]
    deck = folder / "ref_loop.sp"
    body = "\n".join(steps)
    deck.write_text(f"""ctat_ref loop gain by Middlebrook double injection
.include {header}
.include {path}
Vdd vdd 0 {{vdd}}
{trim_sources(8)}
Ven en_src 0 {{vdd}}
Ren en_src en 1k
{load("Xv", "ctat_ref_v", "v")}
{load("Xi", "ctat_ref_i", "i")}
.control
{body}
.endc
.end
""")
    return deck


def main():
    name, corner = spice.corner_values()
    folder = spice.run_folder()
    header, netlist = spice.header_and_netlist(folder)
    for cell in ("ctat_ref", "ref_opamp"):
        if not re.search(rf"^\.subckt\s+{cell}\b", Path(netlist).read_text(), re.I | re.M):
            raise MeasureError(f"{cell} missing from {netlist}")

    deck, tran = main_deck(folder, header, netlist, corner)
    names = [f"iref_trim{c}" for c in range(16)] + [f"vload_trim{c}" for c in range(16)]
    names += ["iref_tempm20", "iref_temp25", "iref_temp110", "iref_vddlow", "iref_vddhigh",
              "iref_ripple", "iref_disabled"]
    dc = read_values(spice.run(deck, folder), names)

    spice.run(loop_deck(folder, header, netlist, corner["vdd"]), folder)
    margins = []
    for code in TRIMS:
        rows = read_columns(folder / f"ref_loop{code}.dat", 4)
        margin, crossing = phase_margin(rows[:, 0], rows[:, 1] + 1j * rows[:, 3])
        margins.append((margin, crossing, code))

    spice.run(tran, folder)
    rows = read_columns(folder / "ref_tran.dat", 2)
    time, current = rows[:, 0], rows[:, 1]
    final = dc["iref_trim8"]
    tail = current[time > TRAN_STOP - 2e-9]
    if abs(tail.mean() - final) > SETTLE_BAND * final:
        raise MeasureError(f"start-up ends at {tail.mean() * 1e6:.3f} uA, DC point {final * 1e6:.3f} uA")
    startup = settle_time(time, current, final, SETTLE_BAND, EN_EDGE)

    iref = {key: value for key, value in dc.items() if key.startswith("iref")}
    if abs(dc["iref_disabled"]) > 0.01 * iref["iref_trim8"]:
        raise MeasureError(f"{dc['iref_disabled'] * 1e9:.1f} nA left with en low")
    nominal = iref["iref_temp25"]
    worst = min(margins)
    print(f"corner = {name}")
    for code in TRIMS:
        print(f"iref_ua_trim{code} = {iref[f'iref_trim{code}'] * 1e6:.4f}")
        print(f"vload_v_trim{code} = {dc[f'vload_trim{code}']:.4f}")
    ladder = np.array([iref[f"iref_trim{code}"] for code in range(16)])
    steps = np.diff(ladder) / ladder[8] * 100
    print(f"trim_monotonic = {int(bool(np.all(steps > 0)))}")
    print(f"trim_step_min_pct = {steps.min():.3f}")
    print(f"trim_step_max_pct = {steps.max():.3f}")
    print(f"iref_ua_m20c = {iref['iref_tempm20'] * 1e6:.4f}")
    print(f"iref_ua_25c = {iref['iref_temp25'] * 1e6:.4f}")
    print(f"iref_ua_110c = {iref['iref_temp110'] * 1e6:.4f}")
    print(f"iref_tc_ppm_per_k = {(iref['iref_temp110'] - iref['iref_tempm20']) / nominal / 130 * 1e6:.1f}")
    for margin, crossing, code in margins:
        print(f"phase_margin_deg_trim{code} = {margin:.2f}")
        print(f"crossover_mhz_trim{code} = {crossing / 1e6:.1f}")
    print(f"phase_margin_deg = {worst[0]:.2f}")
    print(f"startup_ns = {startup * 1e9:.3f}")
    sensitivity = (iref["iref_vddhigh"] - iref["iref_vddlow"]) / iref["iref_trim8"] / (2 * SUPPLY_STEP) * 100
    print(f"iref_vdd_sens_pct_per_v = {sensitivity:.3f}")
    print(f"iref_vdd_sens_100mhz_pct_per_v = {dc['iref_ripple'] / iref['iref_trim8'] * 100:.2f}")
    print(f"iref_na_disabled = {dc['iref_disabled'] * 1e9:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimError, MeasureError, OSError, ValueError) as error:
        print(f"ref: {error}", file=sys.stderr)
        sys.exit(1)
