#!/usr/bin/env python3
"""Block characterisation on transistors for the real-number model, one corner a run."""
import argparse
import contextlib
import io
import math
import os
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import dco  # noqa: E402
import measure  # noqa: E402
import model_sim  # noqa: E402
import pushing  # noqa: E402
import spice  # noqa: E402

WORKERS = int(os.environ.get("NAIPHASE_WORKERS", "4"))
FREF = 250e6
F_TARGET = 4e9
CURVE_FINES = (0, 64, 127)
COLD, HOT = -20, 110

# model runs
MODEL_NS = (14, 16, 19)
MODEL_SEED = 1
BANDWIDTH_MHZ = (6.0, 14.0)

# impulse sensitivity run
KICKS = 40
KICK_CHARGE = 0.3e-15
KICK_WIDTH = 2e-12
# Kicks land 2.618 cycles apart, so their phases walk the cycle by the golden ratio and never
# repeat. Edges within 1.2 cycles after a kick carry its amplitude transient and are left out.
KICK_SPACING = 2.618
KICK_GUARD = 1.2
# The bias lines of the cascoded DACs settle behind their 4 pF for about 12 ns, faster than the
# drift polynomial can follow, so the first kick waits for them.
ISF_SETTLE = 15e-9
QUIET_CYCLES = 6
ISF_HARMONICS = 6
DRIFT_ORDER = 3
STEPS_PER_CYCLE = 200
LINEARITY_LIMIT_PCT = 10.0

# pushing runs
# Two ripple periods give the 100 MHz pushing within 0.7 % of three at every corner, for 10 ns less
# of the bench's second-longest run.
RIPPLE_PERIODS = 2
# The reference path's delay at the first fref edge (1 ns, right after the zero start) is within
# 1.2 fs of the later edges at every corner, and the edge at 9 ns repeats the one at 5 ns, so the
# supply-step runs stop just after the second edge's sampler clock and keep both edges.
TDC_STOP = 5.25e-9
TDC_SKIP = 0

# noise at the cycle's bias points
INSTANTS = 16
RING_NODES = [f"r{stage}{side}" for stage in range(4) for side in "pn"]
LINES = ("vbn", "vbc", "vbp", "vfp", "vfn")
LINE_STEP = 3e-3
RING_NOISE_BAND = (1e6, 1e9)
# The lines' spectrum falls faster than one pole above a few times its corner (a second pole
# near 100 MHz at tt), so the fit stops where it is down to a tenth of its level at OFFSET and
# the deck runs on to 1 GHz to show the rest.
LINE_NOISE_BAND = (1e4, 1e9)
LINE_FIT_DROP = 0.1
NOISE_POINTS = 4
FIT_TOLERANCE = 0.25
OFFSET = 1e6
CONTRIBUTORS = 8
BIAS_BLOCKS = ("xdco.xref.", "xdco.xband.", "xdco.xfine.", "xdco.xload.")

# Design values where a run would cost more than the figure is worth; the file marks them stated.
STATED = {
    "ring_start_s": (512e-9, "the 128 reference cycles that the plan allows for bias and ring start"),
    "dac_tau_s": (0.2e-9, "the plan's DAC outputs and ring settled within 1 ns of a launch, as five time "
                  "constants; the loop bench measures the DCO's own at its corner"),
    "retimer_window_s": (62.5e-12, "two TDC steps at 4 GHz, the span around the wrap that the decoder corrects"),
    "ref_jitter_s": (0.2e-12, "the plan's reference jitter"),
}

PARAMETERS = (["fref_hz", "trim", "vdd_v", "temp_c"]
              + [f"f_b{band:02d}_fine{fine}_hz" for band in range(dco.BANDS) for fine in CURVE_FINES]
              + ["trim_step_frac", "temp_coeff_frac_per_k", "kvdd_dc_hz_per_v", "kvdd_100m_hz_per_v",
                 "tdc_delay_s_per_v", "dco_jitter_ring_s", "line_fm_white_hz2_per_hz", "line_fm_corner_hz",
                 "ref_jitter_s", "ring_start_s", "dac_tau_s", "retimer_window_s"])


# pools whose queued runs are dropped when the bench fails
POOLS = []


class MeasureError(RuntimeError):
    pass


# Measurements

def codes_near(curves, target=F_TARGET):
    """(band, fine) whose curve meets target nearest fine 64.

    curves[band] holds f at CURVE_FINES, and the curve is taken as straight between them.
    """
    best = None
    for band, points in enumerate(curves):
        points = np.asarray(points, dtype=float)
        if points.shape != (len(CURVE_FINES),) or not np.all(np.isfinite(points)):
            raise MeasureError(f"band {band}: curve {points.tolist()} is not {len(CURVE_FINES)} finite values")
        if np.any(np.diff(points) <= 0):
            continue
        if not points[0] <= target <= points[-1]:
            continue
        fine = float(np.interp(target, points, CURVE_FINES))
        if best is None or abs(fine - 64) < abs(best[1] - 64):
            best = (band, fine)
    if best is None:
        raise MeasureError(f"no band reaches {target / 1e9:.3f} GHz within its fine range")
    return best[0], int(round(best[1]))


def curve_slope(points, fine):
    """df/dfine (Hz per code) at fine of the quadratic through f at CURVE_FINES, as the model reads a band."""
    points = np.asarray(points, dtype=float)
    if points.shape != (len(CURVE_FINES),) or not np.all(np.isfinite(points)):
        raise MeasureError(f"curve {points.tolist()} is not {len(CURVE_FINES)} finite values")
    if not 0 <= fine <= dco.FINES - 1:
        raise MeasureError(f"fine code {fine} is off the curve")
    return float(np.polyval(np.polyder(np.polyfit(CURVE_FINES, points, 2)), fine))


def kick_phases(kicks, rises):
    """Phase (0 to 1) at which each kick lands, from the two undisturbed rises before it."""
    kicks = np.asarray(kicks, dtype=float)
    rises = np.asarray(rises, dtype=float)
    if rises.ndim != 1 or len(rises) < 2 or np.any(np.diff(rises) <= 0):
        raise MeasureError("reference rises must be at least two increasing times")
    position = np.searchsorted(rises, kicks, side="right")
    if np.any(position < 2):
        raise MeasureError("a kick lands before two reference rises")
    last, before = rises[position - 1], rises[position - 2]
    return (kicks - last) / (last - before)


def kick_steps(edges, kicks, guard, order=DRIFT_ORDER):
    """Time shift that each kick leaves on every later edge, from one least-squares fit.

    The undisturbed edges follow a polynomial of the given order in the edge count (period and
    slow drift), and each kick adds a step to the edges after it. Edges from a kick to guard
    after it are left out. Returns the steps and the rms residual of the fit.
    """
    edges = np.asarray(edges, dtype=float)
    kicks = np.asarray(kicks, dtype=float)
    if edges.ndim != 1 or kicks.ndim != 1 or len(kicks) == 0:
        raise MeasureError("edges and kicks must be lists of times")
    if not (np.all(np.isfinite(edges)) and np.all(np.isfinite(kicks))):
        raise MeasureError("non-finite time")
    if np.any(np.diff(edges) <= 0) or np.any(np.diff(kicks) <= 0):
        raise MeasureError("edges and kicks must increase")
    if np.any(np.diff(kicks) <= guard):
        raise MeasureError("kicks closer together than the guard")

    keep = np.ones(len(edges), dtype=bool)
    for kick in kicks:
        keep &= ~((edges > kick) & (edges <= kick + guard))
    ends = np.append(kicks[1:], np.inf)
    for kick, end in zip(kicks, ends):
        if not np.any(keep & (edges > kick + guard) & (edges < end)):
            raise MeasureError(f"no clean edge after the kick at {kick:.4g} s")
    if np.count_nonzero(keep & (edges < kicks[0])) < order + 1:
        raise MeasureError(f"fewer than {order + 1} edges before the first kick")

    index = np.arange(len(edges), dtype=float)[keep]
    times = edges[keep]
    scaled = (index - index.mean()) / max(index.max() - index.min(), 1.0)
    columns = [scaled ** power for power in range(order + 1)]
    columns += [(times > kick).astype(float) for kick in kicks]
    matrix = np.column_stack(columns)
    solution, *_ = np.linalg.lstsq(matrix, times, rcond=None)
    residual = times - matrix @ solution
    return solution[order + 1:], float(np.sqrt(np.mean(residual ** 2)))


def fourier_fit(phases, values, harmonics):
    """Coefficients (a0, a1, b1, a2, b2, ...) of a Fourier series in phase fitted to the samples."""
    phases = np.asarray(phases, dtype=float)
    values = np.asarray(values, dtype=float)
    if phases.ndim != 1 or phases.shape != values.shape:
        raise MeasureError("phases and values differ in shape")
    if len(phases) < 2 * harmonics + 2:
        raise MeasureError(f"{len(phases)} samples are too few for {harmonics} harmonics")
    if not (np.all(np.isfinite(phases)) and np.all(np.isfinite(values))):
        raise MeasureError("non-finite sample")
    solution, *_ = np.linalg.lstsq(fourier_matrix(phases, harmonics), values, rcond=None)
    return solution


def fourier_matrix(phases, harmonics):
    angle = 2 * math.pi * np.asarray(phases, dtype=float)
    columns = [np.ones_like(angle)]
    for k in range(1, harmonics + 1):
        columns += [np.cos(k * angle), np.sin(k * angle)]
    return np.column_stack(columns)


def fourier_value(coefficients, phases):
    coefficients = np.asarray(coefficients, dtype=float)
    return fourier_matrix(phases, (len(coefficients) - 1) // 2) @ coefficients


def linearity_pct(phases, sensitivities, charges, harmonics, sign_harmonics=2):
    """Part of the ISF that follows the kick's sign, in % of the rms ISF.

    One least-squares fit of A(phase) + sign B(phase), with A to the given harmonics and B to
    sign_harmonics, so the sharp ISF is shared and only the slow sign term is separate.
    """
    charges = np.asarray(charges, dtype=float)
    phases = np.asarray(phases, dtype=float)
    sensitivities = np.asarray(sensitivities, dtype=float)
    if charges.shape != phases.shape or not np.all(np.abs(np.sign(charges)) == 1):
        raise MeasureError("every kick needs a charge of either sign")
    if len(set(np.sign(charges))) < 2:
        raise MeasureError("kicks of both signs are needed")
    unknowns = 2 * harmonics + 2 * sign_harmonics + 2
    if len(phases) < unknowns + 2 or not np.all(np.isfinite(sensitivities)):
        raise MeasureError(f"{len(phases)} kicks are too few for {unknowns} unknowns, or not finite")
    shared = fourier_matrix(phases, harmonics)
    signed = fourier_matrix(phases, sign_harmonics) * np.sign(charges)[:, None]
    solution, *_ = np.linalg.lstsq(np.column_stack([shared, signed]), sensitivities, rcond=None)
    grid = np.linspace(0, 1, 256, endpoint=False)
    both = fourier_value(solution[:shared.shape[1]], grid)
    sign_part = fourier_value(solution[shared.shape[1]:], grid)
    scale = np.sqrt(np.mean(both ** 2))
    if scale <= 0:
        raise MeasureError("the ISF is zero")
    return 100.0 * float(np.sqrt(np.mean(sign_part ** 2)) / scale)


def white_flicker(frequencies, psd):
    """White level W and flicker coefficient F of psd = W + F / f, fitted in relative error.

    Fails when either is negative or a point misses the fit by more than FIT_TOLERANCE.
    """
    frequencies = np.asarray(frequencies, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if frequencies.ndim != 1 or frequencies.shape != psd.shape or len(psd) < 3:
        raise MeasureError("need at least three noise points of equal length")
    if not (np.all(np.isfinite(psd)) and np.all(np.isfinite(frequencies))):
        raise MeasureError("non-finite noise point")
    if np.any(psd <= 0) or np.any(frequencies <= 0):
        raise MeasureError("noise and frequency must be positive")
    matrix = np.column_stack([1 / psd, 1 / (frequencies * psd)])
    (white, flicker), *_ = np.linalg.lstsq(matrix, np.ones_like(psd), rcond=None)
    if white <= 0 or flicker < 0:
        raise MeasureError(f"noise fit gave white {white:.3g}, flicker {flicker:.3g}")
    miss = np.max(np.abs((white + flicker / frequencies) / psd - 1))
    if miss > FIT_TOLERANCE:
        raise MeasureError(f"noise spectrum is not white plus 1/f (misses by {100 * miss:.0f}%)")
    return float(white), float(flicker)


def noise_points(frequencies, psd, least):
    frequencies = np.asarray(frequencies, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if frequencies.ndim != 1 or frequencies.shape != psd.shape or len(psd) < least:
        raise MeasureError(f"need at least {least} noise points of equal length")
    if not (np.all(np.isfinite(psd)) and np.all(np.isfinite(frequencies))):
        raise MeasureError("non-finite noise point")
    if np.any(psd <= 0) or np.any(frequencies <= 0) or np.any(np.diff(frequencies) <= 0):
        raise MeasureError("noise must be positive at positive, increasing frequencies")
    return frequencies, psd


def pole_flicker_at(frequencies, psd, corner):
    """Best W and F of psd = W / (1 + (f / corner)^2) + F / f in relative error, and its rms miss."""
    matrix = np.column_stack([1 / (1 + (frequencies / corner) ** 2), 1 / frequencies]) / psd[:, None]
    solution, *_ = np.linalg.lstsq(matrix, np.ones_like(psd), rcond=None)
    return solution, float(np.sqrt(np.mean((matrix @ solution - 1) ** 2)))


def pole_flicker(frequencies, psd, drop=LINE_FIT_DROP, reference=OFFSET):
    """White level W, corner fc and flicker F of psd = W / (1 + (f / fc)^2) + F / f.

    The fit takes the points up to the last one above drop times the psd at reference (the
    point nearest it), so the corner lies inside and the steeper fall beyond is left out. It is
    linear in W and F for a given fc, which is found on a log grid over the points' span and then
    refined by golden section. Fails on negative values, a corner at the edge of the span or a
    point that misses by more than FIT_TOLERANCE. Returns (W, fc, F, top frequency of the fit, miss).
    """
    frequencies, psd = noise_points(frequencies, psd, 6)
    level = psd[np.argmin(np.abs(np.log(frequencies / reference)))]
    below = np.flatnonzero(psd < drop * level)
    below = below[frequencies[below] > reference]
    end = below[0] if len(below) else len(psd)
    frequencies, psd = frequencies[:end], psd[:end]
    if len(psd) < 5:
        raise MeasureError(f"only {len(psd)} noise points above {drop:g} of the level at {reference:g} Hz")

    low, high = math.log(frequencies[0]), math.log(frequencies[-1])
    grid = np.linspace(low, high, 121)
    misses = [pole_flicker_at(frequencies, psd, math.exp(x))[1] for x in grid]
    best = int(np.argmin(misses))
    if best in (0, len(grid) - 1):
        raise MeasureError(f"noise corner not inside {frequencies[0]:.3g} to {frequencies[-1]:.3g} Hz")
    a, b = grid[best - 1], grid[best + 1]
    golden = (math.sqrt(5) - 1) / 2
    for _ in range(60):
        c, d = b - golden * (b - a), a + golden * (b - a)
        if pole_flicker_at(frequencies, psd, math.exp(c))[1] < pole_flicker_at(frequencies, psd, math.exp(d))[1]:
            b = d
        else:
            a = c
    corner = math.exp(0.5 * (a + b))
    (white, flicker), _ = pole_flicker_at(frequencies, psd, corner)
    if not (white > 0 and flicker >= 0):
        raise MeasureError(f"noise fit gave white {white:.3g}, flicker {flicker:.3g}")
    miss = float(np.max(np.abs((white / (1 + (frequencies / corner) ** 2) + flicker / frequencies) / psd - 1)))
    if miss > FIT_TOLERANCE:
        raise MeasureError(f"noise spectrum is not one pole plus 1/f (misses by {100 * miss:.0f}%)")
    return float(white), float(corner), float(flicker), float(frequencies[-1]), miss


def line_jitter_variance(f0, white, corner, cycles=1):
    """Variance of the length of `cycles` DCO cycles from FM noise white / (1 + (f / corner)^2).

    The mean frequency over the span sees the noise through sinc^2(pi f span), whose integral
    with the pole is closed: W pi / (4 a^2 fc) (2 a fc - 1 + exp(-2 a fc)) with a = pi span,
    which is W / (2 span) for a corner far above 1 / span and W pi fc / 2 far below.
    """
    if not (f0 > 0 and white >= 0 and corner > 0 and cycles >= 1):
        raise MeasureError("f0, corner and cycles must be positive and the FM noise not negative")
    span = cycles / f0
    a = math.pi * span
    x = 2 * a * corner
    # 2 a fc - 1 + exp(-2 a fc) loses its digits for a small argument, so the series is used there
    shaped = x * x / 2 - x ** 3 / 6 + x ** 4 / 24 if x < 1e-3 else x - 1 + math.exp(-x)
    mean_variance = white * math.pi / (4 * a * a * corner) * shaped
    return mean_variance * span ** 2 / f0 ** 2


def ring_jitter_variance(period, white_levels):
    """Period variance per cycle from the weighted node noise at evenly spaced instants.

    white_levels[j] is the one-sided PSD (1/Hz) of sum_k h_k(t_j) i_k, where h_k is node k's ISF
    in s/C and i_k its noise current. Its two-sided half integrated over one period gives the
    variance.
    """
    white_levels = np.asarray(white_levels, dtype=float)
    if white_levels.ndim != 1 or len(white_levels) == 0 or not np.all(np.isfinite(white_levels)):
        raise MeasureError("white levels must be a non-empty list of numbers")
    if np.any(white_levels < 0) or not period > 0:
        raise MeasureError("white levels must not be negative and the period must be positive")
    return float(period * np.mean(white_levels) / 2)


def bias_jitter_variance(f0, fm_white):
    """Period variance per cycle from white frequency noise fm_white (one-sided, Hz^2/Hz)."""
    if not (f0 > 0 and fm_white >= 0):
        raise MeasureError("f0 must be positive and the FM noise not negative")
    return fm_white / f0 ** 2 / (2 * f0)


def phase_noise_dbc(f0, variance, offset):
    """L(offset) of white FM with the given period variance per cycle: f0^3 sigma^2 / offset^2."""
    if not (f0 > 0 and offset > 0 and variance > 0):
        raise MeasureError("f0, offset and variance must be positive")
    return 10 * math.log10(f0 ** 3 * variance / offset ** 2)




# Runs

def frequency_forced(folder, header, cells, fixtures, band, fine, trim, node, level, tag):
    """Frequency with one bias line of the dco level held by a source, on the dco bench's own deck."""
    data = Path(folder, f"{tag}.dat")
    if data.exists():
        data.unlink()
    text = dco.frequency_deck(header, cells, band, fine, trim, fixtures, data.name)
    text = text.replace(".control", f"Vforce xdco.{node} 0 {level:.6f}\n.control", 1)
    deck = Path(folder, f"{tag}.sp")
    deck.write_text(text)
    spice.run(deck, folder)
    times, values = dco.read_wave(data)
    return dco.frequency_from_wave(times, values, dco.SETTLE_NS * 1e-9)


def isf_deck(header, cells, fixtures, band, fine, trim, kicks, charges, step, stop, vectors, data):
    points = ["0 0"]
    for time, charge in zip(kicks, charges):
        peak = 2 * charge / KICK_WIDTH
        points += [f"{time:.6e} 0", f"{time + KICK_WIDTH / 2:.6e} {peak:.6e}", f"{time + KICK_WIDTH:.6e} 0"]
    pwl = "\n".join("+ " + " ".join(points[k:k + 6]) for k in range(0, len(points), 6))
    body = f"""{dco.dco_instance(band, fine, trim)}
* start kick, as in the dco bench
Ikick xdco.r0p 0 pulse(0 100u 0 5p 5p 30p 1)

* charge kicks into r0p, positive into the node
Iisf 0 xdco.r0p pwl(
{pwl}
+ )

.options method=trap
.control
set wr_singlescale
set wr_vecnames
save {' '.join(vectors)}
tran {step:.4e} {stop:.4e} 0 {step:.4e}
wrdata {data} {' '.join(vectors)}
.endc
"""
    return dco.deck(header, cells, body, fixtures, f"dco impulse sensitivity, band {band} fine {fine} trim {trim}")


def run_isf(folder, header, cells, fixtures, band, fine, trim, period_guess):
    kicks = ISF_SETTLE + KICK_SPACING * period_guess * np.arange(KICKS)
    charges = KICK_CHARGE * np.where(np.arange(KICKS) % 2 == 0, 1.0, -1.0)
    stop = kicks[-1] + 3 * period_guess
    vectors = [f"v(xdco.{node})" for node in RING_NODES + list(LINES)]
    data = Path(folder, "isf.dat")
    if data.exists():
        data.unlink()
    deck = Path(folder, "isf.sp")
    deck.write_text(isf_deck(header, cells, fixtures, band, fine, trim, kicks, charges,
                             period_guess / STEPS_PER_CYCLE, stop, vectors, data.name))
    spice.run(deck, folder)
    try:
        wave = measure.read_wrdata(data, vectors)
    except (ValueError, FileNotFoundError) as error:
        raise MeasureError(str(error)) from error
    return wave, kicks, charges


def node_rises(wave, node):
    """Rising crossings of a ring node against its partner."""
    stage, side = node[:-1], node[-1]
    other = stage + ("n" if side == "p" else "p")
    return measure.differential_crossings(wave["time"], wave[f"v(xdco.{node})"], wave[f"v(xdco.{other})"], "rise")


def isf_from_wave(wave, kicks, charges, period_guess):
    """ISF of r0p (s/C) against the phase of r0p - r0n, from the steps that the kicks leave on stage 2."""
    time = wave["time"]
    ring = wave["v(xdco.r2p)"] - wave["v(xdco.r2n)"]
    guard = KICK_GUARD * period_guess
    since = kicks[0] - QUIET_CYCLES * period_guess
    rises, falls = (measure.crossings(time, ring, 0, direction) for direction in ("rise", "fall"))
    rise_steps, rise_residual = kick_steps(rises[rises > since], kicks, guard)
    fall_steps, fall_residual = kick_steps(falls[falls > since], kicks, guard)
    steps = 0.5 * (rise_steps + fall_steps)
    phases = kick_phases(kicks, node_rises(wave, "r0p"))
    sensitivities = steps / charges
    coefficients = fourier_fit(phases, sensitivities, ISF_HARMONICS)
    fitted = fourier_value(coefficients, phases)
    return dict(phases=phases, sensitivities=sensitivities, coefficients=coefficients,
                edge_residual=max(rise_residual, fall_residual),
                rise_fall_rms=float(np.sqrt(np.mean((rise_steps - fall_steps) ** 2))),
                series_residual=float(np.sqrt(np.mean((sensitivities - fitted) ** 2))),
                linearity=linearity_pct(phases, sensitivities, charges, ISF_HARMONICS))


def bias_points(wave, kicks, coefficients):
    """Node and line voltages at INSTANTS evenly spaced instants of the last cycle before the kicks,
    and each ring node's ISF at that instant."""
    rises = node_rises(wave, "r0p")
    quiet = rises[rises < kicks[0]]
    if len(quiet) < 3:
        raise MeasureError("fewer than three rises before the first kick")
    start, period = quiet[-2], quiet[-1] - quiet[-2]
    instants = start + period * (np.arange(INSTANTS) + 0.5) / INSTANTS
    node_phase = {}
    for node in RING_NODES:
        node_phase[node] = kick_phases(instants, node_rises(wave, node)) % 1.0
    points = []
    for j, instant in enumerate(instants):
        levels = {name: float(np.interp(instant, wave["time"], wave[f"v(xdco.{name})"]))
                  for name in RING_NODES + list(LINES)}
        weights = {node: float(fourier_value(coefficients, [node_phase[node][j]])[0]) for node in RING_NODES}
        points.append(dict(instant=instant, levels=levels, weights=weights))
    return period, points


def noise_deck(header, cells, fixtures, band, fine, trim, held, output, band_limits, data, terms=False,
               nodesets=()):
    start, stop = band_limits
    # with terms, one point a decade and every device's own term in the table
    analysis = f"dec 1 {start:.4g} {stop:.4g} 1" if terms else f"dec {NOISE_POINTS} {start:.4g} {stop:.4g}"
    written = "all" if terms else "onoise_spectrum"
    body = f"""{dco.dco_instance(band, fine, trim)}
* held nodes
{chr(10).join(held)}

* weighted sum, noiseless controlled sources
{chr(10).join(output)}

* input of the noise analysis, which needs one and is not part of the output
Vnoise_in noise_in 0 0 ac 1
Rnoise_in noise_in 0 1k

* bias network from the balanced operating point
{chr(10).join(nodesets)}

* KLU breaks .noise, so the default sparse solver is used
.options sparse
.control
set wr_singlescale
set wr_vecnames
noise v(wsum) Vnoise_in {analysis}
setplot noise1
wrdata {data} {written}
.endc
"""
    return dco.deck(header, cells, body, fixtures, f"dco noise at a bias point, band {band} fine {fine} trim {trim}")


def run_noise(folder, header, cells, fixtures, band, fine, trim, held, output, band_limits, tag, fit=None,
              nodesets=()):
    data = Path(folder, f"{tag}.dat")
    if data.exists():
        data.unlink()
    deck = Path(folder, f"{tag}.sp")
    deck.write_text(noise_deck(header, cells, fixtures, band, fine, trim, held, output, band_limits, data.name,
                               nodesets=nodesets))
    spice.run(deck, folder)
    try:
        table = measure.read_wrdata(data, ["onoise_spectrum"])
    except (ValueError, FileNotFoundError) as error:
        raise MeasureError(str(error)) from error
    return (fit or white_flicker)(table["frequency"], table["onoise_spectrum"] ** 2)


def ring_noise(folder, header, cells, fixtures, band, fine, trim, point, tag, nodesets=()):
    """White PSD of sum_k h_k i_k, with every ring node and bias line held at the instant's voltage.

    The sense source of each node carries its noise current, and an H source turns it into a
    voltage scaled by the node's ISF. The bias lines are held so that their slow noise, which
    acts on the whole cycle at once, is left to the line term.
    """
    held, output = [], []
    previous = "0"
    for k, node in enumerate(RING_NODES):
        held += [f"Vhold_{node} hold_{node} 0 {point['levels'][node]:.6f}",
                 f"Vsense_{node} hold_{node} xdco.{node} 0"]
        here = "wsum" if k == len(RING_NODES) - 1 else f"w{k}"
        output.append(f"Hweight_{node} {here} {previous} Vsense_{node} {point['weights'][node]:.6e}")
        previous = here
    held += [f"Vhold_{line} xdco.{line} 0 {point['levels'][line]:.6f}" for line in LINES]
    return run_noise(folder, header, cells, fixtures, band, fine, trim, held, output, RING_NOISE_BAND, tag,
                     nodesets=nodesets)


def line_noise(folder, header, cells, fixtures, band, fine, trim, balanced, gains, nodesets=()):
    """Frequency noise (Hz^2/Hz) from the bias lines, sum of each line's noise times its df/dv.

    The ring nodes are held at the balanced point, so the ring's own gain stays out of the lines.
    """
    held, output = line_weights(balanced, gains)
    return run_noise(folder, header, cells, fixtures, band, fine, trim, held, output, LINE_NOISE_BAND, "noise_lines",
                     fit=pole_flicker, nodesets=nodesets)


def operating_point(path):
    """Node voltages of an ASCII raw file of one operating point, without device-internal nodes."""
    path = Path(path)
    if not path.exists():
        raise MeasureError(f"{path.name}: no operating point")
    lines = path.read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start, values_at = lines.index("Variables:") + 1, lines.index("Values:") + 1
        names = [lines[start + k].split()[1] for k in range(count)]
        values = [float(line.split()[-1]) for line in lines[values_at:] if line.strip()]
    except (StopIteration, ValueError, IndexError):
        raise MeasureError(f"{path.name}: not an ASCII raw file") from None
    if points != 1 or len(values) != count or not all(math.isfinite(value) for value in values):
        raise MeasureError(f"{path.name}: not one operating point of {count} finite values")
    return {name[2:-1]: value for name, value in zip(names, values)
            if name.startswith("v(") and name.endswith(")") and "#" not in name}


def bias_nodesets(folder, header, cells, fixtures, band, fine, trim, balanced):
    """Nodesets of the bias network (reference, DACs, load bias) at the balanced point.

    Every deck of the dco level gets its operating point only by source stepping, and with
    the ring held at some instants at ff that failed too. Starting the bias network at its
    own solution takes it through.
    """
    held, _ = line_weights(balanced, {line: 0.0 for line in LINES})
    raw = Path(folder, "noise_op.raw")
    if raw.exists():
        raw.unlink()
    body = f"""{dco.dco_instance(band, fine, trim)}
* held ring nodes
{chr(10).join(held)}

.options sparse
.control
op
set filetype=ascii
write {raw.name}
.endc
"""
    deck = Path(folder, "noise_op.sp")
    deck.write_text(dco.deck(header, cells, body, fixtures, f"dco bias point, band {band} fine {fine} trim {trim}"))
    spice.run(deck, folder)
    levels = operating_point(raw)
    chosen = sorted(node for node in levels if node.startswith(BIAS_BLOCKS))
    if not chosen:
        raise MeasureError(f"{raw.name}: no node of the bias network")
    return [f".nodeset v({node})={levels[node]:.6f}" for node in chosen]


def noise_table(path):
    """Columns of a wrdata file of every vector of a noise plot (the scale comes twice)."""
    path = Path(path)
    if not path.exists():
        raise MeasureError(f"{path.name}: no noise table")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(rows) < 2 or any(len(row) != len(rows[0]) for row in rows):
        raise MeasureError(f"{path.name}: not one table")
    try:
        values = np.array(rows[1:], dtype=float)
    except ValueError:
        raise MeasureError(f"{path.name}: not a number in the table") from None
    return {name: values[:, index] for index, name in enumerate(rows[0])}


def contributors(table, count=CONTRIBUTORS):
    """The largest device terms (name, density at the first frequency, share of the total power)."""
    if "onoise_spectrum" not in table:
        raise MeasureError("noise table has no onoise_spectrum")
    total = table["onoise_spectrum"][0] ** 2
    if not total > 0:
        raise MeasureError("the total noise is zero")
    named = [name for name in table if name.startswith("onoise_") and name != "onoise_spectrum"]
    # a device's own parts (r1_thermal beside r1) are left out, so each device counts once
    terms = [(name[len("onoise_"):], float(table[name][0])) for name in named
             if not any(name.startswith(other + "_") for other in named if other != name)]
    if not terms:
        raise MeasureError("noise table has no device terms")
    terms.sort(key=lambda term: -term[1])
    return [(name, value, value ** 2 / total) for name, value in terms[:count]]


def line_weights(balanced, gains):
    """Held ring nodes and the E sources that sum each bias line times its df/dv."""
    held = [f"Vhold_{node} xdco.{node} 0 {balanced[node]:.6f}" for node in RING_NODES]
    output, previous = [], "0"
    for k, line in enumerate(LINES):
        here = "wsum" if k == len(LINES) - 1 else f"u{k}"
        output.append(f"Eweight_{line} {here} {previous} xdco.{line} 0 {gains[line]:.6e}")
        previous = here
    return held, output


def line_contributors(folder, header, cells, fixtures, band, fine, trim, balanced, gains, nodesets=()):
    """Device terms of the bias lines' frequency noise at 1 MHz (Hz/rtHz), on the line noise deck."""
    held, output = line_weights(balanced, gains)
    data = Path(folder, "noise_terms.dat")
    if data.exists():
        data.unlink()
    deck = Path(folder, "noise_terms.sp")
    deck.write_text(noise_deck(header, cells, fixtures, band, fine, trim, held, output, (OFFSET, 10 * OFFSET),
                               data.name, terms=True, nodesets=nodesets))
    spice.run(deck, folder)
    return contributors(noise_table(data))


# Trim search

def corner_trim(sweep):
    """The dco bench's trim search, rebuilt from the functions of bench/dco.py.

    dco.py keeps this search inside its main(); once it exposes the search as a function, this
    is the one call to replace. sweep maps a list of (band, fine, trim) to frequencies.
    """
    def ends(trims):
        values = sweep([(0, 0, t) for t in trims] + [(dco.BANDS - 1, dco.FINES - 1, t) for t in trims])
        return {t: (values[i], values[len(trims) + i]) for i, t in enumerate(trims)}

    found = ends([0, 5, 10, 15])
    coarse = sorted(found)
    for lower, upper in zip(coarse, coarse[1:]):
        if dco.balance(*found[lower]) >= 0 > dco.balance(*found[upper]):
            found.update(ends(list(range(lower + 1, upper))))
            break
    return max(found, key=lambda t: dco.trim_score(*found[t]))


# Model

def worst_bandwidth(figures, low=BANDWIDTH_MHZ[0], high=BANDWIDTH_MHZ[1]):
    """Key of the worst bandwidth in figures (key to MHz).

    The worst lies furthest outside low to high, or when every one is inside, nearest an edge.
    Both are the largest of (low - f, f - high), which is the distance outside the range and
    minus the distance to the nearer edge inside it.
    """
    if not figures:
        raise MeasureError("no bandwidth to pick from")
    for key, value in figures.items():
        if value is None or not math.isfinite(value) or value <= 0:
            raise MeasureError(f"bandwidth {value!r} of {key} is not a positive number")
    return max(figures, key=lambda key: max(low - figures[key], figures[key] - high))


def worst_largest(figures, what):
    """Key of the largest figure, for peaking and lock time."""
    if not figures:
        raise MeasureError(f"no {what} to pick from")
    for key, value in figures.items():
        if value is None or not math.isfinite(value):
            raise MeasureError(f"{what} of {key} was not measured")
    return max(figures, key=lambda key: figures[key])


def model_runs_cpu(runs):
    """CPU per simulated microsecond over a list of model runs (s)."""
    simulated = sum(result.end_s for result in runs) * 1e6
    cpu = sum(result.cpu_s for result in runs)
    if not (simulated > 0 and math.isfinite(cpu) and cpu > 0):
        raise MeasureError(f"model runs give {cpu!r} s of CPU over {simulated!r} us")
    return cpu / simulated, cpu, simulated


class ThreadOutput(io.TextIOBase):
    """stdout that keeps what each worker thread prints apart, so that its case's progress
    lines come out together and in the cases' order."""

    def __init__(self, real):
        super().__init__()
        self.real = real
        self.local = threading.local()

    def write(self, text):
        buffer = getattr(self.local, "buffer", None)
        return (buffer if buffer is not None else self.real).write(text)

    def flush(self):
        self.real.flush()


def quietly(output, function, *args, **options):
    """Run one model case on a worker thread: (result or the ModelError it raised, its print)."""
    output.local.buffer = io.StringIO()
    try:
        return function(*args, **options), output.local.buffer.getvalue()
    except model_sim.ModelError as error:
        return error, output.local.buffer.getvalue()
    finally:
        output.local.buffer = None


def commented_text(text):
    for line in text.splitlines():
        print("# " + line.strip())


def run_model(params_path):
    """Build the model in the run folder and run it on this run's parameter file.

    Prints the model rows: bandwidth and peaking in lock (worst over MODEL_NS), lock time from
    reset release (worst over MODEL_NS and the band-boundary case) and the supply-induced jitter
    at N = 16. Every case is run, and any run or figure that fails is named and raised at the end.
    """
    params_path = Path(params_path)
    folder = params_path.parent / "model"
    before = spice.cpu_seconds()
    executable = model_sim.build(folder / "build")
    build_cpu = spice.cpu_seconds() - before
    runs, failed = [], []
    assertions = {}

    def account(*results):
        for result in results:
            runs.append(result)
            for name, _, _ in result.assertions:
                assertions[name] = assertions.get(name, 0) + 1

    def unmeasured(name, why):
        print(f"# {name}: not measured, {why}")
        failed.append(name)

    # lock from reset release, band search included
    params = model_sim.read_params(params_path)
    locks = {}
    offset, boundary_band = model_sim.boundary_offset_hz(params, model_sim.BOUNDARY_N)
    cases = [(f"n{n}", n, {}) for n in MODEL_NS]
    cases.append(("boundary", model_sim.BOUNDARY_N, {"dco_offset_hz": offset}))
    print(f"# boundary case: N = {model_sim.BOUNDARY_N}, target 0.1% under band {boundary_band} at fine 64, "
          f"DCO offset {offset / 1e6:+.2f} MHz")

    # Every case runs on its own thread, and the figures are printed in the cases' order.
    output = ThreadOutput(sys.stdout)
    with contextlib.redirect_stdout(output), ThreadPoolExecutor(WORKERS) as pool:
        lock_jobs = [pool.submit(quietly, output, model_sim.lock_case, executable, params_path, folder, "run",
                                 n, MODEL_SEED, **options) for _, n, options in cases]
        sweep_jobs = [pool.submit(quietly, output, model_sim.transfer_sweep, executable, params_path, folder,
                                  n, MODEL_SEED) for n in MODEL_NS]
        supply_job = pool.submit(quietly, output, model_sim.supply_case, executable, params_path, folder, 16,
                                 MODEL_SEED)
        lock_results = [job.result() for job in lock_jobs]
        sweep_results = [job.result() for job in sweep_jobs]
        supply_result = supply_job.result()

    for (label, n, options), (outcome, text) in zip(cases, lock_results):
        commented_text(text)
        if isinstance(outcome, model_sim.ModelError):
            unmeasured(f"lock_time_{label}_us", str(outcome).splitlines()[0])
            continue
        result, lock, _ = outcome
        account(result)
        if lock is None:
            unmeasured(f"lock_time_{label}_us", f"locked never rose in {result.end_s * 1e6:g} us")
            continue
        locks[label] = lock
        print(f"lock_time_{label}_us = {lock:.3f}")

    # transfer in lock with reference modulation and the parameter file's noise
    bandwidths, peakings = {}, {}
    for n, (outcome, text) in zip(MODEL_NS, sweep_results):
        commented_text(text)
        if isinstance(outcome, model_sim.ModelError):
            unmeasured(f"bandwidth_n{n}_mhz and peaking_n{n}_db", str(outcome).splitlines()[0])
            continue
        freqs, gains, sweep_runs = outcome
        account(*sweep_runs)
        for freq, gain in zip(freqs, gains):
            print(f"#   N = {n}: |H({freq / 1e6:g} MHz)| = {20 * math.log10(abs(gain)):+.2f} dB, "
                  f"phase {math.degrees(np.angle(gain)):+.1f} deg")
        bandwidth, peaking, ratio = model_sim.sweep_figures(freqs, gains, sweep_runs)
        peakings[n] = peaking
        print(f"peaking_n{n}_db = {peaking:.2f}")
        print(f"lock_ratio_n{n} = {ratio:.1f}")
        if bandwidth is None:
            unmeasured(f"bandwidth_n{n}_mhz", f"the transfer never falls to -3 dB up to {freqs[-1] / 1e6:g} MHz")
            continue
        bandwidths[n] = bandwidth
        print(f"bandwidth_n{n}_mhz = {bandwidth:.2f}")

    # supply sine on vdd at N = 16
    jitter = None
    outcome, text = supply_result
    commented_text(text)
    if isinstance(outcome, model_sim.ModelError):
        unmeasured("supply_jitter_pp_ps", str(outcome).splitlines()[0])
    else:
        jitter, supply_run = outcome
        account(supply_run)

    print(f"# model: {len(runs)} runs, seed {MODEL_SEED} and the seeds of transfer_sweep(), transfer with "
          f"{model_sim.TRANSFER_AMP_S * 1e12:g} ps of reference phase modulation, the estimated DCO jitter and "
          "the stated reference jitter of the parameter file")
    # A worst figure is printed only when every case behind it was measured.
    if len(bandwidths) == len(MODEL_NS):
        print("# worst bandwidth: furthest outside 6 to 14 MHz, or when all are inside, nearest an edge")
        print(f"bandwidth_mhz = {bandwidths[worst_bandwidth(bandwidths)]:.2f}")
    if len(peakings) == len(MODEL_NS):
        print(f"peaking_db = {peakings[worst_largest(peakings, 'peaking')]:.2f}")
    if len(locks) == len(cases):
        print(f"lock_time_us = {locks[worst_largest(locks, 'lock time')]:.3f}")
    if jitter is not None:
        print(f"supply_jitter_pp_ps = {jitter:.3f}")
    print(f"model_assertion_failures = {sum(assertions.values())}")
    for name, count in sorted(assertions.items()):
        print(f"# model assertion {name}: {count}")
    if runs:
        per_us, model_cpu, simulated = model_runs_cpu(runs)
        print(f"model_cpu_per_us_s = {per_us:.4f}")
        print(f"model_run_cpu_s = {model_cpu:.1f}")
        print(f"# {simulated:.1f} us simulated")
    print(f"model_build_cpu_s = {build_cpu:.1f}")
    if failed:
        raise MeasureError("model figures not measured: " + ", ".join(failed))


# Output

def write_params(path, values, corner, conditions, command):
    lines = ["# Generated by bench/model.py; do not edit.",
             f"# command: {command}",
             f"# corner: {corner} (process {conditions['process']}, vdd {conditions['vdd']:g} V, "
             f"{conditions['temp']:g} C, rscale {conditions['rscale']:g}, cscale {conditions['cscale']:g}, "
             f"wire {conditions['wire']:g})",
             "# transistors, parallel instances merged; SI units",
             "# dco_jitter_ring_s is an estimate from the impulse sensitivity function and .noise,",
             "# because ngspice's devices are silent in transient. line_fm_white_hz2_per_hz and",
             "# line_fm_corner_hz are the bias lines' white FM and its pole from .noise; their flicker FM",
             "# is printed by the bench but left out of the model"]
    for name in PARAMETERS:
        if name not in values:
            raise MeasureError(f"parameter {name} was not measured")
        if name in STATED:
            lines.append(f"# stated, not measured: {STATED[name][1]}")
        value = values[name]
        lines.append(f"{name} {value:d}" if isinstance(value, int) else f"{name} {value:.6e}")
    Path(path).write_text("\n".join(lines) + "\n")


def command_line(argv):
    if "SIGNOFF_CORNER" in os.environ:
        return f"signoff sim signoff/naiphase.toml model --corner {os.environ['SIGNOFF_CORNER']}"
    corner = os.environ.get("NAIPHASE_CORNER", "tt")
    return f"NAIPHASE_CORNER={corner} python3 bench/model.py" + "".join(" " + arg for arg in argv)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--write-params", metavar="FILE", help="also write the parameter set to FILE")
    parser.add_argument("--model-only", metavar="PARAMS",
                        help="skip the characterisation and run the model on PARAMS, copied into the run folder")
    args = parser.parse_args(argv)

    spice.beside_loop()
    folder = spice.run_folder()
    if args.model_only:
        source = Path(args.model_only)
        if not source.exists():
            raise MeasureError(f"parameter file {source} is missing")
        own_params = Path(folder, "model.params")
        own_params.write_text(source.read_text())
        try:
            run_model(own_params)
        finally:
            print(f"cpu_s = {spice.cpu_seconds():.0f}")
        return 0
    header, netlist = spice.header_and_netlist(folder)
    corner, conditions = spice.corner_values()
    vdd = conditions["vdd"]
    cells = dco.merged_netlist(folder, netlist)
    fixtures = dco.fixture_includes(netlist)
    pool = ThreadPoolExecutor(WORKERS)
    POOLS.append(pool)
    cache = {}
    sweep = dco.frequency_sweep(pool, folder, header, netlist, cache)

    print(f"# corner {corner}, transistors, parallel instances merged, vdd {vdd:g} V, {conditions['temp']:g} C")

    # trim and band curves
    trim = corner_trim(sweep)
    curve_points = [(band, fine, trim) for band in range(dco.BANDS) for fine in CURVE_FINES]
    values = sweep(curve_points)
    curves = [values[k:k + len(CURVE_FINES)] for k in range(0, len(values), len(CURVE_FINES))]
    band, fine = codes_near(curves)

    # Trim step, temperature, the ISF transient and the pushing runs all go on the pool at once,
    # because none depends on another and the ISF and ripple runs are the longest of the bench.
    neighbour = trim + 1 if trim < 15 else trim - 1
    own = conditions["temp"]
    extra = [(band, 64, neighbour), (band, fine, trim)]
    extra += [(band, fine, trim, True, t) for t in (COLD, HOT) if t != own]
    extra_jobs = {point: pool.submit(dco.frequency, folder, header, netlist, *point)
                  for point in extra if point not in cache}
    if (band, fine, trim) in extra_jobs:
        cache[(band, fine, trim)] = extra_jobs.pop((band, fine, trim)).result()
    f_codes = cache[(band, fine, trim)]
    isf_job = pool.submit(run_isf, folder, header, cells, fixtures, band, fine, trim, 1 / f_codes)

    pushing.snapshot_levels(folder)
    pushing.TRIM = trim  # pushing.py keeps its trim as a module constant read by its decks
    push_fixtures = fixtures.replace(str(spice.ROOT / "spice" / "dco.sp"), str(pushing.level_dir / "dco.sp"))
    ripple_job = pool.submit(pushing.dynamic_pushing, folder, header, cells, push_fixtures, band, fine, vdd,
                             RIPPLE_PERIODS)
    static = [pool.submit(pushing.static_frequency, folder, header, cells, push_fixtures, band, fine,
                          vdd + sign * pushing.STATIC_STEP, name)
              for sign, name in ((-1, "static_low"), (1, "static_high"))]
    tdc = [pool.submit(pushing.tdc_delays, folder, header, cells, vdd, vdd + sign * pushing.STATIC_STEP,
                       TDC_STOP, name, TDC_SKIP)
           for sign, name in ((-1, "tdc_low"), (1, "tdc_high"))]

    for point, job in extra_jobs.items():
        cache[point] = job.result()
    f_band64 = cache[(band, 64, trim)]
    trim_step = (cache[(band, 64, neighbour)] / f_band64 - 1) / (neighbour - trim)
    f_temp = {t: cache[(band, fine, trim)] if t == own else cache[(band, fine, trim, True, t)] for t in (COLD, HOT)}
    temp_coeff = (f_temp[HOT] - f_temp[COLD]) / (HOT - COLD) / f_codes
    fine_step = curve_slope(curves[band], fine)
    if fine_step <= 0:
        raise MeasureError(f"fine step {fine_step:.4g} Hz at band {band} is not positive")

    # impulse sensitivity function
    wave, kicks, charges = isf_job.result()
    isf = isf_from_wave(wave, kicks, charges, 1 / f_codes)
    if isf["linearity"] > LINEARITY_LIMIT_PCT:
        raise MeasureError(f"positive and negative kicks differ by {isf['linearity']:.1f}% of the ISF")
    period, points = bias_points(wave, kicks, isf["coefficients"])
    f0 = 1 / period
    balanced = {name: float(wave[f"v(xdco.{name})"][0]) for name in RING_NODES + list(LINES)}

    nodesets_job = pool.submit(bias_nodesets, folder, header, cells, fixtures, band, fine, trim, balanced)

    # bias line gains, each line held 3 mV either side of its balanced level
    jobs = {}
    for line in LINES:
        for sign in (-1, 1):
            level = balanced[line] + sign * LINE_STEP
            jobs[(line, sign)] = pool.submit(frequency_forced, folder, header, cells, fixtures, band, fine, trim,
                                             line, level, f"force_{line}_{'high' if sign > 0 else 'low'}")
    gains = {line: (jobs[(line, 1)].result() - jobs[(line, -1)].result()) / (2 * LINE_STEP) for line in LINES}

    # noise at the bias points and from the lines
    nodesets = nodesets_job.result()
    noise_jobs = [pool.submit(ring_noise, folder, header, cells, fixtures, band, fine, trim, point, f"noise_{j:02d}",
                              nodesets)
                  for j, point in enumerate(points)]
    terms_job = pool.submit(line_contributors, folder, header, cells, fixtures, band, fine, trim, balanced, gains,
                            nodesets)
    ring_fits = [job.result() for job in noise_jobs]
    fm_white, fm_corner, fm_flicker, fit_top, fit_miss = line_noise(folder, header, cells, fixtures, band, fine,
                                                                    trim, balanced, gains, nodesets)
    terms = terms_job.result()
    ring_var = ring_jitter_variance(period, [white for white, _ in ring_fits])
    bias_var = line_jitter_variance(f0, fm_white, fm_corner)
    jitter_var = ring_var + bias_var
    jitter_16 = 16 * ring_var + line_jitter_variance(f0, fm_white, fm_corner, cycles=16)
    # L(1 MHz) takes the lines' level there as a white FM of the same density
    fm_offset = fm_white / (1 + (OFFSET / fm_corner) ** 2)
    l1m = phase_noise_dbc(f0, ring_var + bias_jitter_variance(f0, fm_offset), OFFSET)
    l1m_lines_flicker = phase_noise_dbc(f0, ring_var + bias_jitter_variance(f0, fm_offset + fm_flicker / OFFSET),
                                        OFFSET)

    # pushing, by the pushing bench's functions at this corner's trim and codes
    ripple = ripple_job.result()
    f_low, f_high = (job.result() for job in static)
    kvdd_dc = (f_high - f_low) / (2 * pushing.STATIC_STEP)
    lag = (ripple["supply_phase"] - ripple["freq_phase"] + math.pi) % (2 * math.pi) - math.pi
    kvdd_100m = math.copysign(ripple["deviation"] / pushing.RIPPLE, math.cos(lag))
    (_, tdc_low), (_, tdc_high) = (job.result() for job in tdc)
    tdc_slope = (tdc_high.mean() - tdc_low.mean()) / (2 * pushing.STATIC_STEP)
    pool.shutdown()

    # figures
    print("# trim search and band curves as in the dco bench")
    for b, points_of_band in enumerate(curves):
        print(f"# band {b:2d}: " + ", ".join(f"{f / 1e9:.4f}" for f in points_of_band) + " GHz at fine 0, 64, 127")
    print("# ngspice's devices are silent in transient: the jitter and phase noise below are estimates from the")
    print("# impulse sensitivity function of charge kicks and .noise at the cycle's bias points, not random jitter")
    print("# of a noisy run. The ISF of r0p is carried to the other ring nodes by the ring's symmetry.")
    print("# The flicker noise of the ring's own devices acts through the cycle average of each device's")
    print("# signed sensitivity, which .noise (magnitudes only) does not give, so no 1/f^3 corner is printed and")
    print("# L(1 MHz) holds the ring's white noise and the bias lines' noise (white and flicker) only.")
    print("# The lines' FM noise is fitted as W / (1 + (f / fc)^2) + F / f up to line_fit_top_mhz. The jitter")
    print("# of one and of 16 cycles takes the ring's white period jitter and the lines' pole term, without F.")
    figures = [
        ("trim_code", trim),
        ("band_4g", band), ("fine_4g", fine),
        ("f_4g_ghz", f"{f_codes / 1e9:.4f}"),
        ("f_low_ghz", f"{curves[0][0] / 1e9:.4f}"),
        ("f_high_ghz", f"{curves[-1][-1] / 1e9:.4f}"),
        ("fine_step_mhz", f"{fine_step / 1e6:.3f}"),
        ("trim_step_pct", f"{100 * trim_step:.3f}"),
        ("temp_coeff_ppm_per_k", f"{1e6 * temp_coeff:.1f}"),
        ("f_cold_ghz", f"{f_temp[COLD] / 1e9:.4f}"),
        ("f_hot_ghz", f"{f_temp[HOT] / 1e9:.4f}"),
        ("isf_f0_ghz", f"{f0 / 1e9:.4f}"),
        ("isf_kicks", KICKS),
        ("isf_rms_ps_per_fc", f"{1e-3 * float(np.sqrt(np.mean(isf['sensitivities'] ** 2))):.4f}"),
        ("isf_peak_ps_per_fc", f"{1e-3 * float(np.max(np.abs(isf['sensitivities']))):.4f}"),
        ("isf_linearity_pct", f"{isf['linearity']:.2f}"),
        ("isf_series_residual_pct", f"{100 * isf['series_residual'] / np.sqrt(np.mean(isf['sensitivities'] ** 2)):.2f}"),
        ("isf_edge_residual_fs", f"{1e15 * isf['edge_residual']:.2f}"),
        ("isf_rise_fall_rms_fs", f"{1e15 * isf['rise_fall_rms']:.2f}"),
        ("noise_instants", INSTANTS),
        ("dco_jitter_ring_ps", f"{1e12 * math.sqrt(ring_var):.4f}"),
        ("dco_jitter_lines_ps", f"{1e12 * math.sqrt(bias_var):.4f}"),
        ("dco_jitter_cycle_ps", f"{1e12 * math.sqrt(jitter_var):.4f}"),
        ("dco_jitter_16_cycles_ps", f"{1e12 * math.sqrt(jitter_16):.4f}"),
        ("line_fm_white_hz2_per_hz", f"{fm_white:.4g}"),
        ("line_fm_corner_mhz", f"{fm_corner / 1e6:.3f}"),
        ("line_fm_flicker_hz2", f"{fm_flicker:.4g}"),
        ("line_fit_top_mhz", f"{fit_top / 1e6:.2f}"),
        ("line_fit_miss_pct", f"{100 * fit_miss:.1f}"),
        ("l1m_dbc_hz", f"{l1m:.2f}"),
        ("l1m_with_line_flicker_dbc_hz", f"{l1m_lines_flicker:.2f}"),
        *[(f"gain_{line}_mhz_per_mv", f"{gains[line] / 1e9:.4f}") for line in LINES],
        ("kvdd_dc_mhz_per_v", f"{kvdd_dc / 1e6:.1f}"),
        ("kvdd_100m_mhz_per_v", f"{kvdd_100m / 1e6:.1f}"),
        ("kvdd_100m_lag_deg", f"{math.degrees(lag):.1f}"),
        ("ripple_f0_ghz", f"{ripple['f0'] / 1e9:.4f}"),
        ("tdc_delay_ps_per_v", f"{1e12 * tdc_slope:.3f}"),
    ]
    for name, value in figures:
        print(f"{name} = {value}")
    print(f"# largest device terms of the bias lines' frequency noise at {OFFSET / 1e6:g} MHz:")
    for name, value, share in terms:
        print(f"#   {name}: {value / 1e3:.3f} kHz/rtHz, {100 * share:.1f}% of the power")
    for name, (value, why) in STATED.items():
        print(f"# stated, not measured: {name} {value:.4g} ({why})")

    params = dict(fref_hz=FREF, trim=trim, vdd_v=vdd, temp_c=conditions["temp"],
                  trim_step_frac=trim_step, temp_coeff_frac_per_k=temp_coeff, kvdd_dc_hz_per_v=kvdd_dc,
                  kvdd_100m_hz_per_v=kvdd_100m, tdc_delay_s_per_v=tdc_slope,
                  dco_jitter_ring_s=math.sqrt(ring_var), line_fm_white_hz2_per_hz=fm_white,
                  line_fm_corner_hz=fm_corner)
    params.update({name: value for name, (value, _) in STATED.items()})
    for b, points_of_band in enumerate(curves):
        for f, value in zip(CURVE_FINES, points_of_band):
            params[f"f_b{b:02d}_fine{f}_hz"] = value
    own_params = Path(folder, "model.params")
    write_params(own_params, params, corner, conditions, command_line(argv))
    if args.write_params:
        write_params(args.write_params, params, corner, conditions, command_line(argv))

    print(f"characterisation_cpu_s = {spice.cpu_seconds():.0f}")
    try:
        run_model(own_params)
    finally:
        print(f"cpu_s = {spice.cpu_seconds():.0f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (spice.SimError, dco.MeasureError, pushing.MeasureError, MeasureError, model_sim.ModelError,
            ValueError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        for pool in POOLS:
            pool.shutdown(wait=False, cancel_futures=True)
        sys.exit(1)
