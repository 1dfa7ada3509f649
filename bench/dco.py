#!/usr/bin/env python3
"""DCO bench on transistors, one corner a run."""
import csv
import math
import os
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import spice  # noqa: E402
from merge import merge_text  # noqa: E402

LANE_LOAD = "24f"
LOAD_CELLS = ("saff", "div2_latch", "cml2cmos")
WORKERS = int(os.environ.get("NAIPHASE_WORKERS", "3"))
STOP_NS = 2.6
# The frequency measure needs five rising crossings after SETTLE_NS
LEAST_CROSSINGS = 5
SETTLE_NS = 0.5
BANDS = 32
FINES = 128
F_LOW, F_HIGH = 3.5e9, 4.75e9
DRIFT_TARGET = 4e9
DRIFT_TEMPS = (-20, 25, 110)


class MeasureError(RuntimeError):
    pass


def bits(value, count):
    if not 0 <= value < 1 << count:
        raise MeasureError(f"code {value} does not fit in {count} bits")
    return [(value >> k) & 1 for k in range(count)]


MERGE_LOCK = threading.Lock()


def merged_netlist(folder, netlist):
    """A copy of the netlist with parallel instances fused, made once per run folder."""
    path = Path(folder, "cells_merged.spice")
    # Worker threads ask for it together, and ngspice must never read a half-written copy, so
    # one thread writes it beside the target and renames it into place.
    with MERGE_LOCK:
        if not path.exists() or path.stat().st_mtime < Path(netlist).stat().st_mtime:
            partial = path.with_name(path.name + ".partial")
            partial.write_text(merge_text(Path(netlist).read_text()))
            os.replace(partial, path)
    return path


def fixture_includes(netlist):
    """The dco level, and the TDC input cells that load the phase lines when the netlist lacks them."""
    text = Path(netlist).read_text().lower()
    lines = [f".include {spice.ROOT / 'spice' / 'dco.sp'}"]
    for cell in LOAD_CELLS:
        if f".subckt {cell} " not in text:
            path = spice.ROOT / "spice" / f"{cell}.sp"
            if not path.exists():
                raise MeasureError(f"phase-line load cell {cell} is missing")
            lines.append(f".include {path}")
    return "\n".join(lines)


def dco_instance(band, fine, trim, enable=True):
    code = bits(band, 5) + bits(fine, 7) + bits(trim, 4) + [1 if enable else 0]
    names = [f"b{k}" for k in range(5)] + [f"f{k}" for k in range(7)] + [f"t{k}" for k in range(4)] + ["en"]
    sources = "\n".join(f"V{name} {name} 0 {{{'vdd' if level else 0}}}" for name, level in zip(names, code))
    phases = " ".join(f"ph{k}" for k in range(8))
    return f"""* codes
{sources}

* dco
Xdco {' '.join(names)} {phases} vdd 0 dco
"""


def phase_loads():
    lines = ["* lane lines"]
    lines += [f"Clane{k} ph{k} 0 {LANE_LOAD}" for k in range(8)]
    lines.append("* sampler, divider clock and converter input on every pair, as in the tdc level")
    for k in range(4):
        p, n = f"ph{k}", f"ph{k + 4}"
        lines.append(f"Xsaff{k} 0 {p} {n} sq{k} sqb{k} vdd 0 saff")
        lines.append(f"Xdiv{k} {p} {n} 0 vdd dq{k} dqb{k} vdd 0 div2_latch")
        lines.append(f"Xc2c{k} {n} {p} co{k} vdd 0 cml2cmos_input")
    return "\n".join(lines)


GMIN_SKIP = ".options gminsteps=0"
# ngspice's words when source stepping alone could not find the operating point
SOURCE_STEPPING_FAILED = "source stepping failed"


def deck(header, netlist, body, fixtures, title):
    return f"""* {title}
.include {header}
.include {netlist}
{fixtures}

* Gmin stepping never finds the ring's balanced point, at any corner, and ngspice then falls
* back to source stepping, which does. Going there at once saves about 5 s of CPU a deck.
{GMIN_SKIP}

Vdd vdd 0 {{vdd}}

{body}

{phase_loads()}
.end
"""


def frequency_deck(header, netlist, band, fine, trim, fixtures, data, temp=None, stop_ns=STOP_NS):
    control = f"""
.options method=trap
{'.temp ' + str(temp) if temp is not None else ''}
* The DC point is the ring's balanced state, so a 30 ps current pulse into one ring node starts it.
* A .ic on that node made the operating point fail at ff.
Ikick xdco.r0p 0 pulse(0 100u 0 5p 5p 30p 1)
.control
tran 4p {stop_ns:.4g}n
rusage time
wrdata {data} v(ph0)-v(ph4)
.endc
"""
    return deck(header, netlist, dco_instance(band, fine, trim) + control, fixtures,
                f"dco frequency band {band} fine {fine} trim {trim}")


def rising_crossings(times, values, after):
    # a NaN sample compares false and would hide a crossing
    if len(times) != len(values) or not all(map(math.isfinite, values)) or not all(map(math.isfinite, times)):
        raise MeasureError("wave: ragged or non-finite samples")
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise MeasureError("wave: time goes back")
    crossings = []
    for i in range(1, len(times)):
        if times[i] <= after:
            continue
        if values[i - 1] < 0 <= values[i]:
            span = values[i] - values[i - 1]
            crossings.append(times[i - 1] + (times[i] - times[i - 1]) * (-values[i - 1]) / span)
    return crossings


def frequency_from_wave(times, values, after):
    """Mean frequency of the last four periods, which must agree with each other within 1%."""
    crossings = rising_crossings(times, values, after)
    if len(crossings) < LEAST_CROSSINGS:
        raise MeasureError(f"only {len(crossings)} rising crossings after {after:.3g} s")
    periods = [b - a for a, b in zip(crossings[-5:-1], crossings[-4:])]
    if max(periods) - min(periods) > 0.01 * min(periods):
        raise MeasureError(f"periods not settled: {min(periods):.4g} to {max(periods):.4g} s")
    return len(periods) / (crossings[-1] - crossings[-5])


def read_wave(path):
    times, values = [], []
    for line in Path(path).read_text().split("\n"):
        fields = line.split()
        if not fields:
            continue
        if len(fields) < 2:
            raise MeasureError(f"{path}: short line {line!r}")
        try:
            times.append(float(fields[0]))
            values.append(float(fields[1]))
        except ValueError as error:
            raise MeasureError(f"{path}: unparsed line {line!r}") from error
    if not times:
        raise MeasureError(f"{path}: no data")
    return times, values


def run_stepped(path, folder):
    """Run a deck of deck(); where source stepping alone fails, run it again with gmin stepping first.

    At ss and -20 C the operating point of band 31, fine 127, trim 0 failed in the reference's
    amplifier with source stepping alone, and was found when the failed gmin steps came first.
    """
    try:
        return spice.run(path, folder)
    except spice.SimError:
        log = Path(folder, Path(path).with_suffix(".log").name)
        if not log.exists() or SOURCE_STEPPING_FAILED not in log.read_text():
            raise
    text = Path(path).read_text()
    if GMIN_SKIP not in text:
        raise spice.SimError(f"{Path(path).name}: source stepping failed with gmin stepping on")
    Path(path).write_text(text.replace(GMIN_SKIP, "* gmin stepping on: source stepping alone failed"))
    return spice.run(path, folder)


def frequency(folder, header, netlist, band, fine, trim, merged=True, temp=None, tag=None):
    """Free-running frequency in Hz at DC codes, from phase 0 rising crossings after start-up."""
    folder = Path(folder)
    cells = merged_netlist(folder, netlist) if merged else Path(netlist)
    name = tag or f"f_b{band}_f{fine}_t{trim}{'' if merged else '_plain'}{'' if temp is None else f'_T{temp}'}"
    data = folder / f"{name}.dat"
    if data.exists():
        data.unlink()
    path = folder / f"{name}.sp"
    path.write_text(frequency_deck(header, cells, band, fine, trim, fixture_includes(netlist), data.name, temp))
    run_stepped(path, folder)
    times, values = read_wave(data)

    # A ring under about 2.4 GHz (slow and cold at the lowest trim) leaves too few crossings in
    # the window, so the deck runs again for seven of its periods after SETTLE_NS.
    crossings = rising_crossings(times, values, SETTLE_NS * 1e-9)
    if 2 <= len(crossings) < LEAST_CROSSINGS:
        stop_ns = SETTLE_NS + 7e9 * (crossings[-1] - crossings[-2])
        data.unlink()
        path.write_text(frequency_deck(header, cells, band, fine, trim, fixture_includes(netlist), data.name, temp,
                                       stop_ns))
        run_stepped(path, folder)
        times, values = read_wave(data)
    return frequency_from_wave(times, values, SETTLE_NS * 1e-9)


def frequency_sweep(pool, folder, header, netlist, cache=None):
    """sweep(points) for the code searches: the frequency at each (band, fine, trim) point, new
    points run side by side on pool, each point run once and kept in cache."""
    cache = {} if cache is None else cache

    def sweep(points):
        todo = [point for point in dict.fromkeys(points) if point not in cache]
        jobs = [pool.submit(frequency, folder, header, netlist, *point) for point in todo]
        for point, job in zip(todo, jobs):
            cache[point] = job.result()
        return [cache[point] for point in points]
    return sweep


def codes_for(f_target, folder, header, netlist, trim, merged=True, sweep=None):
    """(band, fine) with the target nearest fine 64, and the step per fine LSB from fines 32 and 96.

    sweep(points), where given, gives the frequency at each (band, fine, trim) and may run them
    side by side."""
    if sweep is None:
        def sweep(points):
            return [frequency(folder, header, netlist, *point, merged) for point in points]

    def measured(points):
        values = sweep(points)
        if len(values) != len(points) or not all(map(math.isfinite, values)):
            raise MeasureError(f"code search: no finite frequency at every one of {points}")
        return values

    low, high = 0, BANDS - 1
    while low < high:
        middle = (low + high + 1) // 2
        if measured([(middle, 64, trim)])[0] <= f_target:
            low = middle
        else:
            high = middle - 1
    candidates = [band for band in (low, low + 1) if band < BANDS]
    values = measured([(band, fine, trim) for band in candidates for fine in (32, 64, 96)])
    best = None
    for index, band in enumerate(candidates):
        f32, f64, f96 = values[3 * index:3 * index + 3]
        step = (f96 - f32) / 64
        if step <= 0:
            raise MeasureError(f"band {band}: fine step {step:.3g} Hz is not positive")
        fine = 64 + (f_target - f64) / step
        if best is None or abs(fine - 64) < abs(best[1] - 64):
            best = (band, fine, step)
    band, fine, step = best
    return band, int(min(max(round(fine), 0), FINES - 1)), step


def margin_deck(header, netlist, band, fine, trim, fixtures):
    control = """
.control
op
let vds_t = v(xdco.xring.x1.ct)
let vds_c = v(xdco.xring.x1.cs) - v(xdco.xring.x1.ct)
let sat_t = @n.xdco.xring.x1.nt_1[vdssat]
let sat_c = @n.xdco.xring.x1.nc[vdssat]
echo "MARGIN $&vds_t $&sat_t $&vds_c $&sat_c"
.endc
"""
    return deck(header, netlist, dco_instance(band, fine, trim) + control, fixtures,
                f"dco margins band {band} fine {fine} trim {trim}")


def margins(folder, header, netlist, trim):
    """Tail and cascode vds above vdsat in mV at band 31, fine 127, at the ring's balanced point."""
    path = Path(folder, "margins.sp")
    path.write_text(margin_deck(header, merged_netlist(folder, netlist), BANDS - 1, FINES - 1, trim,
                                fixture_includes(netlist)))
    out = spice.run(path, folder)
    for line in out.splitlines():
        if line.startswith("MARGIN"):
            vds_t, sat_t, vds_c, sat_c = (float(x) for x in line.split()[1:5])
            if not all(map(math.isfinite, (vds_t, sat_t, vds_c, sat_c))):
                raise MeasureError(f"margin line not finite: {line.strip()}")
            return 1e3 * (vds_t - sat_t), 1e3 * (vds_c - sat_c)
    raise MeasureError("margin line missing from the operating point")


def overlap_pct(low_curve, high_curve):
    """Least overlap of adjacent bands inside the output range, as a share of frequency.

    low_curve[b] and high_curve[b] are band b at fine 0 and fine 127.
    """
    try:
        return measure.band_overlap(low_curve, high_curve, F_LOW, F_HIGH)
    except ValueError as error:
        raise MeasureError(str(error)) from error


def drift_codes(low_curve, high_curve, target=DRIFT_TARGET):
    """The band whose fine line (straight from fine 0 to fine 127) meets the target nearest fine 64, and that fine."""
    if not all(map(math.isfinite, list(low_curve) + list(high_curve))):
        raise MeasureError("drift codes: non-finite frequency in the band curves")
    best = None
    for band, (low, high) in enumerate(zip(low_curve, high_curve)):
        if high <= low:
            continue
        fine = (FINES - 1) * (target - low) / (high - low)
        if best is None or abs(fine - 64) < abs(best[1] - 64):
            best = (band, fine)
    if best is None or not 0 <= best[1] <= FINES - 1:
        raise MeasureError(f"no band holds {target / 1e9:.2f} GHz inside its fine range")
    return best[0], int(round(best[1]))


def range_margins(f_low, f_high):
    """Margin below 3.5 GHz and margin above 4.75 GHz, in log frequency."""
    if not (math.isfinite(f_low) and math.isfinite(f_high) and f_low > 0 and f_high > 0):
        raise MeasureError(f"range ends {f_low:.4g} and {f_high:.4g} Hz are not positive frequencies")
    return math.log(F_LOW / f_low), math.log(f_high / F_HIGH)


def balance(f_low, f_high):
    """Margin below 3.5 GHz less margin above 4.75 GHz, in log frequency. It falls as trim rises."""
    below, above = range_margins(f_low, f_high)
    return below - above


def trim_score(f_low, f_high):
    """Centring of the range: the lesser of the two margins, in log frequency."""
    return min(range_margins(f_low, f_high))


def search_trim(sweep):
    """The trim code that centres the range, and the range ends of every trim tried.

    sweep(points) gives the frequency at each (band, fine, trim). The coarse trims come first,
    then every code in the bracket where the two margins cross.
    """
    def ends(trims):
        values = sweep([(0, 0, t) for t in trims] + [(BANDS - 1, FINES - 1, t) for t in trims])
        return {t: (values[i], values[len(trims) + i]) for i, t in enumerate(trims)}

    found = ends([0, 5, 10, 15])
    coarse = sorted(found)
    # the bracket below only holds if the balance falls with trim
    levels = [balance(*found[t]) for t in coarse]
    if any(later >= earlier for earlier, later in zip(levels, levels[1:])):
        raise MeasureError("trim search: the range does not rise with trim at trims 0, 5, 10 and 15")
    for lower, upper in zip(coarse, coarse[1:]):
        if balance(*found[lower]) >= 0 > balance(*found[upper]):
            found.update(ends(list(range(lower + 1, upper))))
            break
    trim = max(found, key=lambda t: trim_score(*found[t]))
    return trim, found


def main():
    spice.beside_loop()
    folder = spice.run_folder()
    header, netlist = spice.header_and_netlist(folder)
    corner, conditions = spice.corner_values()
    pool = ThreadPoolExecutor(WORKERS)
    cache = {}
    sweep = frequency_sweep(pool, folder, header, netlist, cache)

    trim, found = search_trim(sweep)
    for t in sorted(found):
        print(f"# trim {t}: {found[t][0] / 1e9:.4f} to {found[t][1] / 1e9:.4f} GHz")

    points = [(band, fine, trim) for band in range(BANDS) for fine in (0, FINES - 1)]
    values = sweep(points)
    low_curve = values[0::2]
    high_curve = values[1::2]
    falling = sum(1 for band in range(BANDS) if high_curve[band] <= low_curve[band])
    tail_margin, cascode_margin = margins(folder, header, netlist, trim)

    # drift at fixed codes, the corner's process, supply and passives at each temperature
    drift_band, drift_fine = drift_codes(low_curve, high_curve)
    own_temp = conditions["temp"]
    other_temps = [t for t in DRIFT_TEMPS if t != own_temp]
    drift_points = [(drift_band, drift_fine, trim)] + [(drift_band, drift_fine, trim, True, t) for t in other_temps]
    drift_values = sweep(drift_points)
    f_own = drift_values[0]
    f_at = dict(zip(other_temps, drift_values[1:]))
    f_at.update({t: f_own for t in DRIFT_TEMPS if t == own_temp})
    drift = 100.0 * (max(f_at.values()) - min(f_at.values())) / f_own

    with open(Path(folder, "dco_curves.csv"), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "fine", "f_hz"])
        for (band, fine, _), value in zip(points, values):
            writer.writerow([band, fine, f"{value:.6e}"])

    print(f"# corner {corner}, transistors, parallel instances merged")
    print(f"trim_code = {trim}")
    print(f"f_low_ghz = {low_curve[0] / 1e9:.4f}")
    print(f"f_high_ghz = {high_curve[-1] / 1e9:.4f}")
    print(f"overlap_pct = {overlap_pct(low_curve, high_curve):.3f}")
    print(f"fine_falling_bands = {falling}")
    print(f"tail_margin_mv = {tail_margin:.1f}")
    print(f"cascode_margin_mv = {cascode_margin:.1f}")
    print(f"# drift at band {drift_band}, fine {drift_fine}, trim {trim}, {f_own / 1e9:.4f} GHz at {own_temp:g} C")
    print(f"drift_pct = {drift:.3f}")
    print(f"drift_f_cold_ghz = {f_at[-20] / 1e9:.4f}")
    print(f"drift_f_room_ghz = {f_at[25] / 1e9:.4f}")
    print(f"drift_f_hot_ghz = {f_at[110] / 1e9:.4f}")
    print(f"cpu_s = {spice.cpu_seconds():.0f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimError, MeasureError) as error:
        print(f"dco bench failed: {error}", file=sys.stderr)
        sys.exit(1)
