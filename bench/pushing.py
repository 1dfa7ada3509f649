#!/usr/bin/env python3
"""Supply pushing of the dco level and the reference path, static and with a 100 MHz ripple on vdd."""
import csv
import math
import shutil
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import dco  # noqa: E402
import measure  # noqa: E402
import spice  # noqa: E402

F_TARGET = 4e9
TRIM = 8
STATIC_STEP = 10e-3
RIPPLE = 5e-3
RIPPLE_FREQ = 100e6
ALLOWANCE_HZ_PER_V = 1.0e9
JITTER_LIMIT = 4e-12

STEP = 1e-12
# The period settles with a time constant near 1.3 ns after the kick (the bias nets move once the
# ring swings), so the static runs are measured from 5 ns on.
STATIC_STOP = 8e-9
STATIC_SETTLE = 5e-9

# The sine starts with the run, so the bias nets see a step in dV/dt at t = 0. The first 6 ns
# are dropped and the fit covers exactly three ripple periods after that.
RIPPLE_START = 6e-9
RIPPLE_PERIODS = 3
RIPPLE_STOP = RIPPLE_START + RIPPLE_PERIODS / RIPPLE_FREQ

FREF = 250e6
FREF_EDGE = 20e-12
FREF_SOURCE_R = 50
# Edges every 4 ns meet the 10 ns ripple at five phases 72 degrees apart, which seven edges cover.
TDC_STOP = 33e-9
TDC_SKIP = 1
TDC_STATIC_STOP = 10e-9

# Instances of the dco level on the stepped supply in the split runs. The load replica stays with
# the ring, because vbp is meant to track the ring's vdd.
SIDES = {
    "ring": ("xring", "xbuf0", "xbuf1", "xbuf2", "xbuf3", "xload"),
    "reference": ("xref",),
    "dacs": ("xband", "xfine"),
    "band_dac": ("xband",),
    "fine_dac": ("xfine",),
}
INSTANCES = sorted({name for names in SIDES.values() for name in names})

# new cascodes: (label, device, drain, source, PMOS); margin is |vds| - vdsat at the operating point
CASCODES = [
    ("band_unit_bit4", "xband.nu4", "xband.u4", "vdd", True),
    ("band_cascode_bit4", "xband.nc4", "vbn", "xband.s4", True),
    ("band_offset_unit", "xband.n4", "xband.a4", "vdd", True),
    ("band_offset_cascode", "xband.nco", "vbn", "xband.a4", True),
    ("band_input_unit", "xband.n3", "xband.a3", "vdd", True),
    ("band_input_cascode", "xband.nca", "xband.pd", "xband.a3", True),
    ("band_vbc_unit", "xband.n7", "xband.a7", "vdd", True),
    ("band_vbc_cascode", "xband.ncf", "vbc", "xband.a7", True),
    ("band_vnc_unit", "xband.nv", "xband.av", "vdd", True),
    ("band_vnc_cascode", "xband.ncv", "xband.vnc", "xband.av", True),
    ("band_copy", "xband.n2", "xband.q", "0", False),
    ("band_copy_cascode", "xband.nk2", "xband.pd", "xband.q", False),
    ("fine_unit_bit6", "xfine.nu6", "xfine.a6", "vdd", True),
    ("fine_cascode_bit6", "xfine.nc6", "xfine.u6", "xfine.a6", True),
    ("fine_offset_unit", "xfine.n4", "xfine.op", "vdd", True),
    ("fine_offset_cascode", "xfine.ncp", "vfp", "xfine.op", True),
]

# bias probes of the dynamic run: (name, vector, scale to the printed unit)
BIAS_PROBES = [
    ("vbp", "v(xdco.vbp)", 1e3),
    ("vbn", "v(xdco.vbn)", 1e3),
    ("vbc", "v(xdco.vbc)", 1e3),
    ("vfp", "v(xdco.vfp)", 1e3),
    ("vfn", "v(xdco.vfn)", 1e3),
    ("pg", "v(xdco.xref.pg)", 1e3),
    ("iref", "@n.xdco.xband.n1[ids]", 1e6),
    ("input_copy", "@n.xdco.xband.n2[ids]", 1e6),
    ("vpc", "v(xdco.xband.vpc)", 1e3),
    ("vnc", "v(xdco.xband.vnc)", 1e3),
    ("vpf", "v(xdco.xfine.vpf)", 1e3),
    ("ring_tail", "@n.xdco.xring.x1.nt_1[ids]", 1e6),
    ("ring_ct", "v(xdco.xring.x1.ct)", 1e3),
    ("ring_cs", "v(xdco.xring.x1.cs)", 1e3),
]
UNITS = {1e3: "mv", 1e6: "ua"}


# Levels are copied into the run folder at the start, so every deck of a run sees the same version
# as the cells' netlist even while the sources change.
LEVELS = ("dco.sp", "tdc.sp")
level_dir = spice.ROOT / "spice"


class MeasureError(RuntimeError):
    pass


def snapshot_levels(folder):
    global level_dir
    for name in LEVELS:
        shutil.copyfile(spice.ROOT / "spice" / name, Path(folder, name))
    level_dir = Path(folder)


def fit_sine(times, values, frequency, order=2):
    """Amplitude and phase (rad, sine reference) of one tone over a polynomial drift of the given order."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if len(times) < order + 6:
        raise MeasureError(f"{len(times)} samples are too few for a sine fit")
    if times.shape != values.shape or not (np.all(np.isfinite(times)) and np.all(np.isfinite(values))):
        raise MeasureError("sine fit: ragged or non-finite samples")
    centre = times.mean()
    span = max(times.max() - times.min(), 1e-30)
    scaled = (times - centre) / span
    columns = [scaled ** k for k in range(order + 1)]
    columns += [np.sin(2 * math.pi * frequency * times), np.cos(2 * math.pi * frequency * times)]
    matrix = np.column_stack(columns)
    solution, *_ = np.linalg.lstsq(matrix, values, rcond=None)
    residual = values - matrix @ solution
    sine, cosine = solution[-2], solution[-1]
    return math.hypot(sine, cosine), math.atan2(cosine, sine), float(np.sqrt(np.mean(residual ** 2)))


def split_level(moving):
    """The dco level as a bench subcircuit dco_split with a second supply pin, vdd_quiet.

    The instances named in moving stay on vdd and every other one goes to vdd_quiet.
    """
    lines, found = [], set()
    for line in (level_dir / "dco.sp").read_text().splitlines():
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            line = line.replace(" dco ", " dco_split ", 1) + " vdd_quiet"
        elif fields and fields[0].lower() == ".ends":
            line = ".ends dco_split"
        elif fields and fields[0][0] in "xX":
            name = fields[0].lower()
            found.add(name)
            if name not in moving:
                line = " ".join("vdd_quiet" if field == "vdd" else field for field in fields)
        lines.append(line)
    missing = set(moving) - found
    if missing or found != set(INSTANCES):
        raise MeasureError(f"dco level instances differ from the split table: {sorted(found ^ set(INSTANCES))}")
    return "\n".join(lines)


def code_pins(band, fine, trim):
    code = dco.bits(band, 5) + dco.bits(fine, 7) + dco.bits(trim, 4) + [1]
    return " ".join("vdd" if level else "0" for level in code)


def dco_deck(header, cells, fixtures, band, fine, supply, stop, vectors, data, title, split=None):
    # The code pins sit on the dco's own vdd, as they would behind the logic's level drivers.
    phases = " ".join(f"ph{k}" for k in range(8))
    saves = " ".join(vectors)
    loads = dco.phase_loads()
    if split is None:
        level = f"Xdco {code_pins(band, fine, TRIM)} {phases} vdd 0 dco"
    else:
        moving, quiet = split
        level = (f"{split_level(moving)}\n\nVdd_quiet vdd_quiet 0 {quiet}\n"
                 f"Xdco {code_pins(band, fine, TRIM).replace('vdd', 'vdd_quiet')} {phases} vdd 0 vdd_quiet dco_split")
        # the phase-line loads step with the ring, so the three split runs add up to the whole
        if "xring" not in moving:
            loads = "\n".join(" ".join("vdd_quiet" if field == "vdd" else field for field in line.split())
                               for line in loads.splitlines())
    return f"""* {title}
.include {header}
.include {cells}
{fixtures}

Vdd vdd 0 {supply}

* dco
{level}

{loads}

* start kick
Ikick xdco.r0p 0 pulse(0 100u 0 5p 5p 30p 1)

.options method=trap
.control
set wr_singlescale
set wr_vecnames
save {saves}
tran {STEP} {stop} 0 {STEP}
wrdata {data} {saves}
.endc
.end
"""


def run_dco(folder, header, cells, fixtures, band, fine, supply, stop, vectors, name, split=None):
    data = Path(folder, f"{name}.dat")
    if data.exists():
        data.unlink()
    deck = Path(folder, f"{name}.sp")
    deck.write_text(dco_deck(header, cells, fixtures, band, fine, supply, stop, vectors, data.name,
                             f"dco pushing, {name}", split))
    spice.run(deck, folder)
    return measure.read_wrdata(data, vectors)


def output_rises(wave, after):
    rises = measure.differential_crossings(wave["time"], wave["v(ph0)"], wave["v(ph4)"], "rise")
    rises = rises[rises >= after]
    if len(rises) < 8:
        raise MeasureError(f"only {len(rises)} rising crossings of ph0 - ph4 after {after:.3g} s")
    return rises


def static_frequency(folder, header, cells, fixtures, band, fine, supply, name, split=None):
    wave = run_dco(folder, header, cells, fixtures, band, fine, supply, STATIC_STOP,
                   ["v(ph0)", "v(ph4)"], name, split)
    rises = output_rises(wave, STATIC_SETTLE)
    periods = np.diff(rises)
    if periods.max() - periods.min() > 0.01 * periods.min():
        raise MeasureError(f"{name}: periods not settled, {periods.min():.4g} to {periods.max():.4g} s")
    return (len(rises) - 1) / (rises[-1] - rises[0])


def excess_phase(rises):
    """Time error of every edge against the straight line of the mean period."""
    rises = np.asarray(rises, dtype=float)
    if len(rises) < 3 or not np.all(np.isfinite(rises)) or np.any(np.diff(rises) <= 0):
        raise MeasureError(f"excess phase: {len(rises)} edges, need 3 or more, finite and increasing")
    index = np.arange(len(rises))
    slope, offset = np.polyfit(index, rises, 1)
    return rises - (offset + slope * index), slope


def dynamic_pushing(folder, header, cells, fixtures, band, fine, vdd, periods=RIPPLE_PERIODS):
    vectors = ["v(ph0)", "v(ph4)", "v(vdd)"] + [vector for _, vector, _ in BIAS_PROBES]
    supply = f"sin({vdd} {RIPPLE} {RIPPLE_FREQ} 0 0)"
    stop = RIPPLE_START + periods / RIPPLE_FREQ
    wave = run_dco(folder, header, cells, fixtures, band, fine, supply, stop, vectors, "ripple")
    rises = output_rises(wave, RIPPLE_START)
    if rises[-1] < stop - 1e-9:
        raise MeasureError(f"the ring stopped at {rises[-1]:.3g} s")
    error, period = excess_phase(rises)

    # instantaneous frequency at the middle of each period
    middles = 0.5 * (rises[1:] + rises[:-1])
    frequencies = 1 / np.diff(rises)
    deviation, freq_phase, freq_residual = fit_sine(middles, frequencies, RIPPLE_FREQ)
    amplitude, time_phase, time_residual = fit_sine(rises, error, RIPPLE_FREQ)

    with open(Path(folder, "excess_phase.csv"), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["edge", "time_ns", "excess_ps", "vdd_mv"])
        supply_at = np.interp(rises, wave["time"], wave["v(vdd)"])
        for k, (time, value, level) in enumerate(zip(rises, error, supply_at)):
            writer.writerow([k, f"{time * 1e9:.6f}", f"{value * 1e12:.5f}", f"{level * 1e3:.4f}"])

    # bias nets on a uniform grid over the same window
    grid = np.arange(RIPPLE_START, stop, 1e-12)
    _, supply_phase, _ = fit_sine(grid, np.interp(grid, wave["time"], wave["v(vdd)"]), RIPPLE_FREQ)
    bias = {}
    for name, vector, scale in BIAS_PROBES:
        series = np.interp(grid, wave["time"], wave[vector]) * scale
        size, phase, _ = fit_sine(grid, series, RIPPLE_FREQ)
        mean = float(series.mean())
        lag = math.degrees((supply_phase - phase + math.pi) % (2 * math.pi) - math.pi)
        bias[name] = (size, mean, lag, scale)
    return dict(f0=1 / period, deviation=deviation, amplitude=amplitude, freq_phase=freq_phase,
                freq_residual=freq_residual, time_residual=time_residual, edges=len(rises),
                supply_phase=supply_phase, bias=bias)


def static_bias(folder, header, cells, band, fine, vdd):
    """DC slopes of the bias nets against vdd, with the ring at its balanced point."""
    vectors = [vector for _, vector, _ in BIAS_PROBES]
    data = Path(folder, "bias_dc.dat")
    if data.exists():
        data.unlink()
    low, high = vdd - STATIC_STEP, vdd + STATIC_STEP
    phases = " ".join(f"ph{k}" for k in range(8))
    deck = Path(folder, "bias_dc.sp")
    deck.write_text(f"""* dco bias nets against a dc supply step
.include {header}
.include {cells}
.include {level_dir / 'dco.sp'}

Vdd vdd 0 {vdd}
Xdco {code_pins(band, fine, TRIM)} {phases} vdd 0 dco
.control
set wr_singlescale
set wr_vecnames
save {' '.join(vectors)}
dc Vdd {low} {high} {STATIC_STEP}
wrdata {data.name} {' '.join(vectors)}
.endc
.end
""")
    spice.run(deck, folder)
    wave = measure.read_wrdata(data, vectors)
    supply = wave[list(wave)[0]]
    span = supply[-1] - supply[0]
    if span < STATIC_STEP:
        raise MeasureError(f"bias_dc: the sweep spans only {span:.3g} V")
    return {name: (wave[vector][-1] - wave[vector][0]) * scale / span for name, vector, scale in BIAS_PROBES}


def cascode_margins(folder, header, cells, band, fine, trim, vdd, name):
    """|vds| - vdsat in mV of the DAC sources and cascodes, from the level's operating point."""
    phases = " ".join(f"ph{k}" for k in range(8))
    code = dco.bits(band, 5) + dco.bits(fine, 7) + dco.bits(trim, 4) + [1]
    pins = " ".join("vdd" if level else "0" for level in code)

    def node(net):
        return "v(vdd)" if net == "vdd" else "0" if net == "0" else f"v(xdco.{net})"

    lets = []
    for k, (label, device, drain, source, pmos) in enumerate(CASCODES):
        high, low = (source, drain) if pmos else (drain, source)
        lets.append(f"let m{k} = {node(high)} - {node(low)} - @n.xdco.{device}[vdssat]")
        lets.append(f'echo "MARGIN {label} $&m{k}"')
    deck = Path(folder, f"{name}.sp")
    deck.write_text(f"""* dco cascode margins, band {band} fine {fine} trim {trim}
.include {header}
.include {cells}
.include {level_dir / 'dco.sp'}

Vdd vdd 0 {vdd}
Xdco {pins} {phases} vdd 0 dco
.control
op
{chr(10).join(lets)}
.endc
.end
""")
    out = spice.run(deck, folder)
    found = {}
    for line in out.splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[0] == "MARGIN":
            found[fields[1]] = 1e3 * float(fields[2])
            if not math.isfinite(found[fields[1]]):
                raise MeasureError(f"{name}: margin of {fields[1]} is {fields[2]}")
    missing = [label for label, *_ in CASCODES if label not in found]
    if missing:
        raise MeasureError(f"{name}: margins missing for {', '.join(missing)}")
    return found


def tdc_deck(header, cells, supply, stop, data, title):
    period = 1 / FREF
    return f"""* {title}
.include {header}
.include {cells}
.include {level_dir / 'tdc.sp'}
.include {spice.ROOT / 'bench' / 'behav' / 'cml_phases.sp'}

Vdd vdd 0 {supply}

* phases and reference
Xphases ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd 0 cml_phases freq={F_TARGET} delay=0
Vref fref_source 0 pulse(0 {{vdd}} {period / 4} {FREF_EDGE} {FREF_EDGE} {period / 2 - FREF_EDGE} {period})
Rref fref_source fref {FREF_SOURCE_R}
Xtdc fref ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 s0 s1 s2 s3 c0 c1 c2 c3 c4 clk ckr vdd 0 tdc

* logic inputs
{chr(10).join(f'Cload_{name} {name} 0 0.5f' for name in ('s0', 's1', 's2', 's3', 'c0', 'c1', 'c2', 'c3', 'c4', 'clk', 'ckr'))}

.options method=trap
.control
set wr_singlescale
set wr_vecnames
save v(fref) v(xtdc.sclk) v(vdd)
* The tdc level's operating point failed at ss with vdd 10 mV high, so the run starts from zero
* and the first reference edge is dropped.
tran {STEP} {stop} 0 {STEP} uic
wrdata {data} v(fref) v(xtdc.sclk) v(vdd)
.endc
.end
"""


def tdc_delays(folder, header, cells, vdd, supply, stop, name, skip=TDC_SKIP):
    """Rising fref pin crossing to rising sampler clock crossing, both at half of the local vdd."""
    data = Path(folder, f"{name}.dat")
    if data.exists():
        data.unlink()
    deck = Path(folder, f"{name}.sp")
    deck.write_text(tdc_deck(header, cells, supply, stop, data.name, f"reference path pushing, {name}"))
    spice.run(deck, folder)
    wave = measure.read_wrdata(data, ["v(fref)", "v(xtdc.sclk)", "v(vdd)"])
    time = wave["time"]
    pins = measure.crossings(time, wave["v(fref)"], vdd / 2, "rise")
    clocks = measure.crossings(time, wave["v(xtdc.sclk)"] - wave["v(vdd)"] / 2, 0.0, "rise")
    delays, edges = [], []
    for pin in pins[skip:]:
        after = clocks[(clocks > pin) & (clocks < pin + 0.5 / FREF)]
        if len(after) == 0:
            raise MeasureError(f"{name}: no sampler clock edge after the fref edge at {pin:.4g} s")
        delays.append(after[0] - pin)
        edges.append(pin)
    if len(delays) < 2:
        raise MeasureError(f"{name}: {len(delays)} delays measured")
    return np.array(edges), np.array(delays)


def dco_part(folder, header, netlist, cells, vdd):
    fixtures = dco.fixture_includes(netlist).replace(str(spice.ROOT / "spice" / "dco.sp"), str(level_dir / "dco.sp"))
    figures = []

    # codes near 4 GHz
    band, fine, _ = dco.codes_for(F_TARGET, folder, header, netlist, TRIM)

    # The highest band and fine codes at the highest trim leave the cascodes the least room.
    margins = []
    for tag, codes in (("at_codes", (band, fine, TRIM)), ("at_top", (31, 127, 15))):
        for label, value in cascode_margins(folder, header, cells, *codes, vdd, f"margins_{tag}").items():
            # a band bit that is off carries no current, so its margin means nothing
            if tag == "at_top" or not label.startswith("band_") or "bit" not in label:
                margins.append((f"margin_{label}_{tag}_mv", f"{value:.1f}"))

    # static pushing
    f_low = static_frequency(folder, header, cells, fixtures, band, fine, vdd - STATIC_STEP, "static_low")
    f_high = static_frequency(folder, header, cells, fixtures, band, fine, vdd + STATIC_STEP, "static_high")
    static = (f_high - f_low) / (2 * STATIC_STEP)

    # one side of the level stepped, the rest at nominal
    split = {}
    for side, moving in SIDES.items():
        runs = [static_frequency(folder, header, cells, fixtures, band, fine, vdd + sign * STATIC_STEP,
                                 f"static_{side}_{tag}", (moving, vdd))
                for sign, tag in ((-1, "low"), (1, "high"))]
        split[side] = (runs[1] - runs[0]) / (2 * STATIC_STEP)
    slopes = static_bias(folder, header, cells, band, fine, vdd)

    # 100 MHz ripple on the dco
    ripple = dynamic_pushing(folder, header, cells, fixtures, band, fine, vdd)
    dynamic = ripple["deviation"] / RIPPLE
    jitter = 2 * ripple["amplitude"]
    predicted = 2 * ripple["deviation"] / (2 * math.pi * RIPPLE_FREQ * ripple["f0"])

    figures += [
        ("band", band), ("fine", fine), ("trim", TRIM),
        ("f0_ghz", f"{ripple['f0'] / 1e9:.4f}"),
        ("pushing_static_mhz_per_v", f"{static / 1e6:.1f}"),
        ("pushing_100mhz_mhz_per_v", f"{dynamic / 1e6:.1f}"),
        *[(f"pushing_static_{side}_only_mhz_per_v", f"{value / 1e6:.1f}") for side, value in split.items()],
        ("pushing_ratio_100mhz_to_static", f"{dynamic / static:.3f}" if static else "inf"),
        ("dco_supply_jitter_pp_ps", f"{jitter * 1e12:.3f}"),
        ("dco_supply_jitter_from_pushing_pp_ps", f"{predicted * 1e12:.3f}"),
        ("excess_phase_fit_residual_rms_ps", f"{ripple['time_residual'] * 1e12:.3f}"),
        ("frequency_fit_residual_rms_mhz", f"{ripple['freq_residual'] / 1e6:.2f}"),
        ("ripple_edges", ripple["edges"]),
    ]
    figures += margins
    for name, (size, mean, lag, scale) in ripple["bias"].items():
        unit = UNITS[scale]
        figures += [(f"{name}_mean_{unit}", f"{mean:.3f}"),
                    (f"{name}_100mhz_amplitude_{unit}", f"{size:.4f}"),
                    (f"{name}_100mhz_lag_deg", f"{lag:.1f}"),
                    (f"{name}_static_{unit}_per_mv", f"{slopes[name] / 1e3:.4f}")]

    print("# noiseless transients: the jitter below is deterministic supply-induced jitter")
    for name, value in figures:
        print(f"{name} = {value}", flush=True)


def tdc_part(folder, header, cells, vdd):
    _, low_delays = tdc_delays(folder, header, cells, vdd, vdd - STATIC_STEP, TDC_STATIC_STOP, "tdc_low")
    _, high_delays = tdc_delays(folder, header, cells, vdd, vdd + STATIC_STEP, TDC_STATIC_STOP, "tdc_high")
    tdc_static = (high_delays.mean() - low_delays.mean()) / (2 * STATIC_STEP * 1e3)
    edges, delays = tdc_delays(folder, header, cells, vdd, f"sin({vdd} {RIPPLE} {RIPPLE_FREQ} 0 0)",
                               TDC_STOP, "tdc_ripple")
    tdc_size, _, _ = fit_sine(edges, delays, RIPPLE_FREQ, order=0)

    for name, value in [
        ("tdc_delay_mean_ps", f"{delays.mean() * 1e12:.2f}"),
        ("tdc_delay_pp_ps", f"{(delays.max() - delays.min()) * 1e12:.3f}"),
        ("tdc_delay_100mhz_pp_ps", f"{2 * tdc_size * 1e12:.3f}"),
        ("tdc_delay_static_ps_per_mv", f"{tdc_static * 1e12:.4f}"),
    ]:
        print(f"{name} = {value}")


def main(parts):
    unknown = set(parts) - {"dco", "tdc"}
    if unknown:
        raise MeasureError(f"unknown part {sorted(unknown)}, expected dco and/or tdc")
    parts = parts or ["dco", "tdc"]
    folder = spice.run_folder()
    header, netlist = spice.header_and_netlist(folder)
    snapshot_levels(folder)
    corner, values = spice.corner_values()
    vdd = values["vdd"]
    cells = dco.merged_netlist(folder, netlist)

    print(f"# corner {corner}, transistors, parallel instances merged, vdd {vdd} V")
    if "dco" in parts:
        dco_part(folder, header, netlist, cells, vdd)
    if "tdc" in parts:
        tdc_part(folder, header, cells, vdd)
    print(f"# allowance {ALLOWANCE_HZ_PER_V / 1e6:.0f} MHz/V, limit {JITTER_LIMIT * 1e12:.0f} ps pp")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (spice.SimError, dco.MeasureError, MeasureError, ValueError) as error:
        print(f"pushing bench failed: {error}", file=sys.stderr)
        sys.exit(1)
