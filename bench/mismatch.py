#!/usr/bin/env python3
"""Phase spacing of the DCO at 4 GHz with a threshold offset on every device, over fixed seeds."""
import argparse
import os
import random
import re
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import dco  # noqa: E402
import spice  # noqa: E402
from dco import MeasureError  # noqa: E402
from merge import logical_lines  # noqa: E402

SEEDS = (1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 17, 18, 19, 20)
SIGMA_V = 0.010
TARGET_HZ = 4e9
PHASES = 8
STEPS_PER_CYCLE = 50
SETTLE_CYCLES = 6
MEASURE_CYCLES = 6
SEARCH_TRIMS = 16
CURVE_BANDS = (0, 8, 16, 24, 31)
FREQUENCY_CYCLES = 4
ATTEMPTS = 3
TOLERANCE = 0.01
WORKERS = int(os.environ.get("NAIPHASE_WORKERS", "3"))

# the tdc level's cells that may sit on a phase line
LOAD_CELLS = ("saff", "div2_latch", "div2_clock_input", "cml2cmos", "cml2cmos_input")
KEPT_NETS = re.compile(r"ph[0-7]|vdd")
PHASE_NET = re.compile(r"ph[0-7]")
RING_NODE = re.compile(r"xdco\.(r[0-3][pn]|xring\.x[0-3]\.(cs|ct|ls))")


# Netlist

def subcircuits(text):
    """Subcircuit name -> (.subckt line, body lines)."""
    found = {}
    current = None
    for line in logical_lines(text):
        words = line.split()
        if not words:
            continue
        key = words[0].lower()
        if key == ".subckt":
            current = words[1].lower()
            found[current] = (line, [])
        elif key == ".ends":
            current = None
        elif current is not None:
            found[current][1].append(line)
    return found


def code_part(line):
    return line.split("$", 1)[0].rstrip()


def instance_cell(words):
    """Index of the subcircuit name in an X line's words."""
    return max(index for index, word in enumerate(words) if "=" not in word)


def phase_loads():
    """The lane loads, and the tdc level's instances on the phase lines.

    The instances keep their names and phase nets. Their other nets are made local, the sampler
    clock is held low and vss is ground."""
    tdc = subcircuits(Path(spice.ROOT, "spice", "tdc.sp").read_text())
    if "tdc" not in tdc:
        raise MeasureError("spice/tdc.sp holds no tdc subcircuit")
    lines = ["* lane lines"]
    lines += [f"Clane{k} ph{k} 0 {dco.LANE_LOAD}" for k in range(PHASES)]
    lines.append("* the tdc level's inputs on the phase lines")
    for line in tdc["tdc"][1]:
        words = code_part(line).split()
        if not words or words[0][0] not in "xX":
            continue
        cut = instance_cell(words)
        nets = [net.lower() for net in words[1:cut]]
        if not any(PHASE_NET.fullmatch(net) for net in nets):
            continue
        cell = words[cut].lower()
        if cell not in LOAD_CELLS:
            raise MeasureError(f"tdc level: {words[0]} ({cell}) sits on a phase line but is no known load")
        mapped = []
        for net in nets:
            if KEPT_NETS.fullmatch(net):
                mapped.append(net)
            elif net in ("vss", "sclk"):
                mapped.append("0")
            else:
                mapped.append(f"tdc_{net}")
        lines.append(" ".join([words[0]] + mapped + words[cut:]))
    return "\n".join(lines)


def offset(seed, path):
    """Threshold offset of one device, drawn from a generator seeded by the seed and the device's path.

    Drawing by path keeps every other device's offset when a device is added or removed."""
    return random.Random(f"{seed}/{path}").gauss(0.0, SIGMA_V)


def offset_netlist(library, top, seed, scale=1.0):
    """The top lines and a copy of every subcircuit for each instance path, every device with its own delvtrand.

    ngspice gives one set of parameters to a subcircuit, so parallel and repeated instances would share
    an offset. Each instance therefore gets its own copy. The copies keep the instance names, so
    nodes such as xdco.r0p keep their names too."""
    copies = []

    def device(line, path):
        text = code_part(line)
        words = text.split()
        if len(words) < 6 or not re.match(r"[np]mos", words[5].lower()):
            raise MeasureError(f"unparsed device line: {line.strip()}")
        return f"{text} delvtrand={scale * offset(seed, path + words[0].lower()):.4e}"

    def instance(line, path):
        words = code_part(line).split()
        cut = instance_cell(words)
        words[cut] = copy(words[cut].lower(), path + words[0].lower())
        return " ".join(words)

    def copy(name, path):
        if name not in library:
            raise MeasureError(f"subcircuit {name} is not defined")
        head, body = library[name]
        own = f"{name}__{path.replace('.', '_')}"
        words = head.split()
        lines = [" ".join([words[0], own] + words[2:])]
        for line in body:
            first = line.lstrip()[:1]
            if first in ("n", "N"):
                lines.append(device(line, path + "."))
            elif first in ("x", "X"):
                lines.append(instance(line, path + "."))
            else:
                lines.append(line)
        lines.append(f".ends {own}")
        copies.append("\n".join(lines))
        return own

    out = []
    for line in top.splitlines():
        first = line.lstrip()[:1]
        if first in ("n", "N"):
            out.append(device(line, ""))
        elif first in ("x", "X"):
            out.append(instance(line, ""))
        else:
            out.append(line)
    return "\n\n".join(copies), "\n".join(out)


def library_of(netlist):
    text = Path(netlist).read_text()
    library = subcircuits(text)
    library.update(subcircuits(Path(spice.ROOT, "spice", "dco.sp").read_text()))
    for cell, source in (("saff", "saff"), ("div2_latch", "div2_latch"), ("cml2cmos", "cml2cmos")):
        if cell not in library:
            path = Path(spice.ROOT, "spice", f"{source}.sp")
            if not path.exists():
                raise MeasureError(f"phase-line load cell {cell} is missing")
            library.update(subcircuits(path.read_text()))
    return library


# Decks

DIFFERENCES = " ".join(f"v(ph{k})-v(ph{k + 4})" for k in range(PHASES // 2))


def body(band, fine, trim):
    return f"""{dco.dco_instance(band, fine, trim)}
{phase_loads()}
"""


def deck(header, cells, top, stop_s, step_s, data, title, start=""):
    return f"""* {title}
.include {header}
{cells}
{start}

* Gmin stepping never finds the ring's balanced point, so go to source stepping at once.
.options gminsteps=0
.options method=trap

Vdd vdd 0 {{vdd}}

{top}

* kick out of the balanced DC point
Ikick xdco.r0p 0 pulse(0 100u 0 5p 5p 30p 1)

.control
set wr_singlescale
tran {step_s:.4e} {stop_s:.4e} 0 {step_s:.4e}
wrdata {data} {DIFFERENCES}
.endc
.end
"""


def read_waves(path):
    """Time and the four differential phase pairs from a wrdata file."""
    rows = []
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 1 + PHASES // 2:
            raise MeasureError(f"{path}: unparsed line {line!r}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise MeasureError(f"{path}: unparsed line {line!r}") from error
    if not rows:
        raise MeasureError(f"{path}: no data")
    times = [row[0] for row in rows]
    pairs = [[row[1 + k] for row in rows] for k in range(PHASES // 2)]
    return times, pairs


# Measurement

def crossings(times, values, after, rising):
    """Interpolated zero crossings of one differential wave after a time, rising or falling."""
    found = []
    for i in range(1, len(times)):
        if times[i] <= after:
            continue
        if times[i] <= times[i - 1]:
            raise MeasureError(f"time does not advance at {times[i]:.6g} s")
        a, b = values[i - 1], values[i]
        if (a < 0 <= b) if rising else (a >= 0 > b):
            found.append(times[i - 1] + (times[i] - times[i - 1]) * a / (a - b))
    return found


def phase_edges(times, pairs, after):
    """Edge times of the eight phases: phase k rises where pair k rises, phase k+4 where it falls."""
    half = len(pairs)
    rising = [crossings(times, pairs[k], after, True) for k in range(half)]
    falling = [crossings(times, pairs[k], after, False) for k in range(half)]
    return rising + falling


def spacings(edges, min_cycles=3):
    """Mean period, and the mean time from each phase's edge to the next phase's edge.

    Phase k+1 must follow phase k by about an eighth of a period, so a spacing outside 0 to T/4, a
    phase whose period differs from phase 0's by more than 1%, or too few edges means the
    waves are garbled or the phases out of order."""
    count = len(edges)
    if count < 2:
        raise MeasureError("fewer than two phases")
    periods = []
    for k, times in enumerate(edges):
        if len(times) < min_cycles + 1:
            raise MeasureError(f"phase {k}: {len(times)} edges, fewer than {min_cycles + 1}")
        periods.append((times[-1] - times[0]) / (len(times) - 1))
    period = periods[0]
    for k, value in enumerate(periods):
        if abs(value - period) > 0.01 * period:
            raise MeasureError(f"phase {k}: period {value:.4g} s against {period:.4g} s of phase 0")

    result = []
    for k in range(count):
        following = edges[(k + 1) % count]
        gaps = []
        for t in edges[k]:
            later = [u for u in following if u > t]
            if later:
                gaps.append(later[0] - t)
        if len(gaps) < min_cycles:
            raise MeasureError(f"phases {k} and {(k + 1) % count}: {len(gaps)} spacings")
        gap = sum(gaps) / len(gaps)
        if not 0 < gap < period * 2 / count:
            raise MeasureError(f"phases {k} to {(k + 1) % count}: spacing {gap:.4g} s of a {period:.4g} s "
                               "period, phases out of order")
        result.append(gap)
    return period, result


def spacing_error(period, gaps):
    """Worst |spacing - T/n| and the index of the phase pair that sets it."""
    ideal = period / len(gaps)
    errors = [abs(gap - ideal) for gap in gaps]
    worst = max(range(len(gaps)), key=lambda k: errors[k])
    return errors[worst], worst


# Runs

def frequency(folder, header, cells, band, fine, trim):
    """Nominal frequency at the codes, parallel instances merged (exact without mismatch)."""
    name = f"nominal_b{band}_f{fine}_t{trim}"
    data = Path(folder, f"{name}.dat")
    if data.exists():
        data.unlink()
    path = Path(folder, f"{name}.sp")
    path.write_text(deck(header, f".include {cells}\n.include {spice.ROOT / 'spice' / 'dco.sp'}",
                         body(band, fine, trim), dco.STOP_NS * 1e-9, 4e-12, data.name,
                         f"dco nominal band {band} fine {fine} trim {trim}"))
    spice.run(path, folder)
    times, pairs = read_waves(data)
    return dco.frequency_from_wave(times, pairs[0], dco.SETTLE_NS * 1e-9)


def op_deck(header, cells, top, start, title):
    return f"""* {title}
.include {header}
{cells}
{start}
.options gminsteps=0
Vdd vdd 0 {{vdd}}
{top}
.control
op
print all
.endc
.end
"""


def start_lines(output):
    """.ic lines for the ring and .nodeset lines for every other node, from a printed operating point."""
    held, guessed = [], []
    for line in output.splitlines():
        words = line.split()
        if len(words) != 3 or words[1] != "=" or "#" in words[0]:
            continue
        node = words[0]
        if node.startswith("v(") and node.endswith(")"):
            node = node[2:-1]
        if RING_NODE.fullmatch(node):
            held.append(f".ic v({node})={float(words[2]):.6g}")
        else:
            guessed.append(f".nodeset v({node})={float(words[2]):.6g}")
    if len(held) != 20 or len(guessed) < 100:
        raise MeasureError(f"operating point gave {len(held)} ring and {len(guessed)} other node voltages")
    return "\n".join(held + guessed)


def nominal_start(folder, header, cells, band, fine, trim):
    """The start of every seed's operating point, from the nominal one at the codes.

    The ring's balanced point is unstable, and with offsets Newton lost it even from the nominal
    .nodeset, so the ring's nodes are held at their nominal values through the operating point
    and let go at time zero, where the kick starts the ring anyway."""
    path = Path(folder, f"nominal_op_b{band}_f{fine}_t{trim}.sp")
    path.write_text(op_deck(header, f".include {cells}\n.include {spice.ROOT / 'spice' / 'dco.sp'}",
                            body(band, fine, trim), "", f"dco nominal operating point, band {band} fine {fine} trim {trim}"))
    return start_lines(spice.run(path, folder))


class NominalStarts:
    """Nominal operating points at the codes that the seeds run at, each found once.

    Every run starts from the nominal point at its own codes. From the point at the nominal codes
    the operating point of seeds 9, 17 and 20 at ff failed at their steered codes (bands 14, 21
    and 0), even from half their offsets."""

    def __init__(self, folder, header, cells, trim):
        self.folder, self.header, self.cells, self.trim = folder, header, cells, trim
        self.found = {}
        self.lock = threading.Lock()

    def __call__(self, codes):
        with self.lock:
            if codes not in self.found:
                self.found[codes] = nominal_start(self.folder, self.header, self.cells, *codes, self.trim)
            return self.found[codes]


def run_seed(folder, header, library, start, seed, codes, trim, path):
    """Run a seed's deck, and the start that its operating point took.

    Where the operating point fails from the nominal start, the seed's operating point at half its
    offsets is found first and the deck is run again from there."""
    try:
        spice.run(path, folder)
        return start
    except spice.SimError:
        if "could not be simulated" not in path.with_suffix(".log").read_text():
            raise
    copies, top = offset_netlist(library, body(*codes, trim), seed, scale=0.5)
    halfway = path.with_name(path.stem + "_half.sp")
    halfway.write_text(op_deck(header, copies, top, start, f"dco mismatch seed {seed} at half its offsets"))
    nearer = start_lines(spice.run(halfway, folder))
    path.write_text(path.read_text().replace(start, nearer))
    spice.run(path, folder)
    return nearer


def corner_trim(measure_pair):
    """The corner's trim, as the dco bench's search picks it, by bisection on the range balance.

    The balance of the two range margins falls as trim rises, so the best code is one side or the
    other of the last code with a balance of zero or more."""
    found = {}

    def ends(trim):
        if trim not in found:
            found[trim] = measure_pair((0, 0, trim), (dco.BANDS - 1, dco.FINES - 1, trim))
        return found[trim]

    low, high = -1, SEARCH_TRIMS
    while high - low > 1:
        middle = (low + high) // 2
        if dco.balance(*ends(middle)) >= 0:
            low = middle
        else:
            high = middle
    candidates = [trim for trim in (low, high) if 0 <= trim < SEARCH_TRIMS]
    trim = max(candidates, key=lambda t: dco.trim_score(*ends(t)))
    return trim, found


def codes_near(target, trim, measure_one):
    """Band and fine nearest the target at the trim, and every nominal frequency measured on the way.

    Bisection on the bands at fine 64, then a straight line along fine between two measured codes."""
    found = {}

    def at(band, fine):
        if (band, fine) not in found:
            found[band, fine] = measure_one((band, fine, trim))
        return found[band, fine]

    low, high = 0, dco.BANDS - 1
    while low < high:
        middle = (low + high + 1) // 2
        if at(middle, 64) <= target:
            low = middle
        else:
            high = middle - 1
    band = low
    ends = (64, dco.FINES - 1) if at(band, 64) <= target else (0, 64)
    f_a, f_b = at(band, ends[0]), at(band, ends[1])
    if f_b <= f_a:
        raise MeasureError(f"band {band}: frequency does not rise from fine {ends[0]} to {ends[1]}")
    fine = ends[0] + (ends[1] - ends[0]) * (target - f_a) / (f_b - f_a)
    if not 0 <= fine <= dco.FINES - 1:
        band = band + 1 if fine > dco.FINES - 1 else band - 1
        if not 0 <= band < dco.BANDS:
            raise MeasureError(f"no band holds {target / 1e9:.2f} GHz at trim {trim}")
        f_a, f_b = at(band, 0), at(band, dco.FINES - 1)
        ends = (0, dco.FINES - 1)
        fine = (dco.FINES - 1) * (target - f_a) / (f_b - f_a)
    fine = int(min(max(round(fine), 0), dco.FINES - 1))
    gain = (f_b - f_a) / (ends[1] - ends[0]) / at(band, 64)
    return band, fine, gain, found


class NominalCurve:
    """Nominal frequency against the codes at the trim, for steering a seed onto the target.

    Fine 64 is interpolated between the measured bands, and the fine code scales it by the
    relative step per fine LSB of the band nearest the target."""

    def __init__(self, found, gain):
        self.bands = sorted((band, value) for (band, fine), value in found.items() if fine == 64)
        if self.bands[0][0] != 0 or self.bands[-1][0] != dco.BANDS - 1:
            raise MeasureError("the nominal curve needs bands 0 and 31 at fine 64")
        self.gain = gain

    def f64(self, band):
        for (b0, f0), (b1, f1) in zip(self.bands, self.bands[1:]):
            if b0 <= band <= b1:
                return f0 + (f1 - f0) * (band - b0) / (b1 - b0)
        raise MeasureError(f"band {band} outside the curve")

    def frequency(self, band, fine):
        return self.f64(band) * (1 + self.gain * (fine - 64))

    def codes(self, target):
        """(band, fine) with the target nearest fine 64, else the nearer end of the range."""
        best = None
        for band in range(dco.BANDS):
            fine = 64 + (target / self.f64(band) - 1) / self.gain
            if 0 <= fine <= dco.FINES - 1 and (best is None or abs(fine - 64) < abs(best[1] - 64)):
                best = (band, fine)
        if best is None:
            return (0, 0) if target < self.frequency(0, 0) else (dco.BANDS - 1, dco.FINES - 1)
        return best[0], int(round(best[1]))


def seed_deck(folder, header, library, start, seed, codes, trim, period, cycles, tag):
    """Deck of one seed at the codes, and the paths of the deck and its data.

    The period is the one expected at the codes. The time step takes a twentieth off it, so a seed
    that runs a little faster still gets 50 steps a cycle."""
    band, fine = codes
    copies, top = offset_netlist(library, body(band, fine, trim), seed)
    name = f"seed{seed:02d}_{tag}"
    data = Path(folder, f"{name}.dat")
    if data.exists():
        data.unlink()
    path = Path(folder, f"{name}.sp")
    path.write_text(deck(header, copies, top, (SETTLE_CYCLES + cycles) * period,
                         0.95 * period / STEPS_PER_CYCLE, data.name,
                         f"dco mismatch seed {seed}, {1e3 * SIGMA_V:g} mV, band {band} fine {fine} trim {trim}",
                         start))
    return path, data


def seed_run(folder, header, library, starts, curve, seed, codes, trim, cycles):
    """The seed steered onto the target by its own frequency, then its period and eight spacings.

    A short run at the nominal codes gives the seed's frequency there, and the nominal curve scaled
    by it gives the codes for the target. A full run follows at those codes, and one more where the
    full run lands outside the tolerance. The codes may end at a range end short of the target."""
    period = 1 / curve.frequency(*codes)
    start = starts(codes)
    path, data = seed_deck(folder, header, library, start, seed, codes, trim, period, FREQUENCY_CYCLES, "f")
    run_seed(folder, header, library, start, seed, codes, trim, path)
    times, pairs = read_waves(data)
    edges = dco.rising_crossings(times, pairs[0], SETTLE_CYCLES * period)
    if len(edges) < 2:
        raise MeasureError(f"seed {seed}: {len(edges)} rising edges of phase 0 in the frequency run")
    tried = [(codes, (len(edges) - 1) / (edges[-1] - edges[0]))]
    for attempt in range(1, ATTEMPTS + 1):
        scale = tried[-1][1] / curve.frequency(*tried[-1][0])
        codes = curve.codes(TARGET_HZ / scale)
        if attempt > 1 and codes == tried[-1][0]:
            break
        period = 1 / (scale * curve.frequency(*codes))
        start = starts(codes)
        path, data = seed_deck(folder, header, library, start, seed, codes, trim, period, cycles, f"s{attempt}")
        run_seed(folder, header, library, start, seed, codes, trim, path)
        times, pairs = read_waves(data)
        measured, gaps = spacings(phase_edges(times, pairs, SETTLE_CYCLES * period), min_cycles=cycles - 2)
        tried.append((codes, 1 / measured))
        if abs(1 / measured / TARGET_HZ - 1) <= TOLERANCE:
            break
    return dict(codes=codes, period=measured, gaps=gaps, tried=tried)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cycles", type=int, default=MEASURE_CYCLES,
                        help="DCO cycles measured after the settling cycles")
    parser.add_argument("--seeds", type=int, nargs="*", default=list(SEEDS),
                        help="seeds to run, all of the bench's list by default")
    args = parser.parse_args()
    if "SIGNOFF_CORNER" in os.environ and (args.cycles != MEASURE_CYCLES or args.seeds != list(SEEDS)):
        raise MeasureError("under signoff the bench runs its own cycles and seeds")
    unknown = [seed for seed in args.seeds if seed not in SEEDS]
    if unknown or not args.seeds:
        raise MeasureError(f"seeds must come from the bench's list, not {unknown or 'none'}")

    spice.beside_loop()
    folder = spice.run_folder()
    header, netlist = spice.header_and_netlist(folder)
    corner, _ = spice.corner_values()
    merged = dco.merged_netlist(folder, netlist)
    pool = ThreadPoolExecutor(WORKERS)

    # nominal search and curve at the corner, parallel instances merged
    def measure_one(point):
        return frequency(folder, header, merged, *point)

    def measure_pair(first, second):
        jobs = [pool.submit(measure_one, point) for point in (first, second)]
        return tuple(job.result() for job in jobs)

    trim, ends = corner_trim(measure_pair)
    for code in sorted(ends):
        print(f"# trim {code}: {ends[code][0] / 1e9:.4f} to {ends[code][1] / 1e9:.4f} GHz")
    band, fine, gain, found = codes_near(TARGET_HZ, trim, measure_one)
    extra = [point for point in CURVE_BANDS if (point, 64) not in found]
    for point, value in zip(extra, pool.map(measure_one, [(point, 64, trim) for point in extra])):
        found[point, 64] = value
    curve = NominalCurve(found, gain)
    starts = NominalStarts(folder, header, merged, trim)
    starts((band, fine))
    search_cpu = spice.cpu_seconds()
    print(f"# corner {corner}: trim {trim}, band {band}, fine {fine}, nominal "
          f"{curve.frequency(band, fine) / 1e9:.4f} GHz by the curve")
    print("# nominal at fine 64: " + ", ".join(f"band {b} {value / 1e9:.4f}" for b, value in curve.bands) +
          f" GHz, fine step {100 * gain:.4f} % an LSB")
    print(f"# search CPU {search_cpu:.0f} s")

    # seeds, every device with its own offset, each steered onto 4 GHz at the trim
    library = library_of(netlist)
    jobs = {seed: pool.submit(seed_run, folder, header, library, starts, curve, seed, (band, fine), trim,
                              args.cycles)
            for seed in args.seeds}
    worst = None
    off_target, failed = [], []
    for seed in args.seeds:
        try:
            result = jobs[seed].result()
        except (spice.SimError, MeasureError) as error:
            print(f"# seed {seed:2d}: FAILED, {error}")
            failed.append(seed)
            continue
        error, pair = spacing_error(result["period"], result["gaps"])
        f_seed = 1 / result["period"]
        steps = " then ".join(f"band {b} fine {f} {value / 1e9:.4f} GHz" for (b, f), value in result["tried"])
        print(f"# seed {seed:2d}: {steps}")
        spread = " ".join(f"{1e12 * gap:.2f}" for gap in result["gaps"])
        miss = abs(f_seed / TARGET_HZ - 1) > TOLERANCE
        print(f"# seed {seed:2d}: worst {1e12 * error:.3f} ps at ph{pair}-ph{(pair + 1) % PHASES}, spacings {spread} ps"
              + (f", OFF TARGET at {f_seed / 1e9:.4f} GHz" if miss else ""))
        if miss:
            off_target.append(seed)
        if worst is None or error > worst[0]:
            worst = (error, seed)
    pool.shutdown()

    print(f"# {len(args.seeds)} seeds, {1e3 * SIGMA_V:g} mV sigma on every device, {args.cycles} cycles measured "
          f"after {SETTLE_CYCLES}, at least {STEPS_PER_CYCLE} steps a cycle")
    print(f"# seeds more than {100 * TOLERANCE:g} % off 4 GHz at trim {trim}: "
          f"{' '.join(str(seed) for seed in off_target) or 'none'}")
    print(f"trim_code = {trim}")
    print(f"band_code = {band}")
    print(f"fine_code = {fine}")
    print(f"seeds_off_target = {len(off_target)}")
    print(f"seeds_failed = {len(failed)}")
    print(f"seeds_cpu_s = {spice.cpu_seconds() - search_cpu:.0f}")
    print(f"cpu_s = {spice.cpu_seconds():.0f}")
    if failed:
        raise MeasureError(f"seeds {' '.join(str(seed) for seed in failed)} gave no spacing, so the figure is not printed")
    print(f"worst_seed = {worst[1]}")
    print(f"spacing_error_ps = {1e12 * worst[0]:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimError, MeasureError) as error:
        print(f"mismatch bench failed: {error}", file=sys.stderr)
        sys.exit(1)
