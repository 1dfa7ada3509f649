"""Phase noise budget of the loop in lock: the sources, the loop's transfer and the integrated jitter."""
import math

import numpy as np

# integration band of the specification's jitter row
BAND_HZ = (10e3, 100e6)
GRID_POINTS = 4001

# loop filter of the logic: integral gain kp / 32 in lock, 8 fraction bits on the code
INTEGRAL_RATIO = 1 / 32
KP_NUMERATOR = 16794
CODE_FRACTION = 256
REACQUIRE = 48


class BudgetError(ValueError):
    pass


def _positive(name, value):
    if value is None or not math.isfinite(value) or value <= 0:
        raise BudgetError(f"{name} must be a positive number, got {value!r}")
    return float(value)


def _not_negative(name, value):
    if value is None or not math.isfinite(value) or value < 0:
        raise BudgetError(f"{name} must be a number of at least 0, got {value!r}")
    return float(value)


def grid(band=BAND_HZ, points=GRID_POINTS):
    low, high = band
    if not 0 < low < high:
        raise BudgetError(f"band {band} is not two increasing positive frequencies")
    return np.geomspace(low, high, points)


# Sources, one-sided timing PSD in s^2/Hz

def ring_fm(f0, ring_jitter_s):
    """White FM (Hz^2/Hz) of a ring whose period jitter a cycle is ring_jitter_s: 2 f0^3 sigma^2."""
    return 2 * _positive("f0", f0) ** 3 * _not_negative("ring jitter", ring_jitter_s) ** 2


def line_fm(f, white, corner):
    """The bias lines' white FM through their pole: W / (1 + (f / fc)^2)."""
    return _not_negative("line white FM", white) / (1 + (np.asarray(f) / _positive("line corner", corner)) ** 2)


def line_flicker_fm(f, flicker):
    """The bias lines' flicker FM: F / f."""
    return _not_negative("line flicker FM", flicker) / np.asarray(f)


def timing_from_fm(f, f0, fm):
    """Timing PSD of the DCO's edges from its frequency noise: S_fm / (2 pi f0 f)^2 in s^2/Hz."""
    f = np.asarray(f, dtype=float)
    return np.asarray(fm, dtype=float) * np.ones_like(f) / (2 * math.pi * _positive("f0", f0) * f) ** 2


def white_timing(sigma_s, rate):
    """Timing PSD of white jitter sigma_s on edges at rate, spread over 0 to rate / 2: 2 sigma^2 / rate."""
    return 2 * _not_negative("jitter", sigma_s) ** 2 / _positive("rate", rate)


def fine_step_timing(fine_step_hz, f0, fref):
    """Timing step a reference cycle for one fine code (s): the fractional frequency step times T_ref."""
    return _positive("fine step", fine_step_hz) / (_positive("f0", f0) * _positive("fref", fref))


def modulator_timing(fine_step_hz, f0, fref):
    """Timing PSD of the first-order modulator's pattern on the DCO.

    The modulator's error E lies within one code and the DCO integrates its first difference,
    so the output carries a E, white with variance a^2 / 12 a reference cycle.
    """
    step = fine_step_timing(fine_step_hz, f0, fref)
    return white_timing(step / math.sqrt(12), fref)


# Loop

def kp_codes(gain_code):
    """Proportional gain of the logic in fine codes per half TDC step, for the GAIN register's value."""
    if gain_code is None or int(gain_code) != gain_code or not 1 <= gain_code <= 255:
        raise BudgetError(f"GAIN {gain_code!r} is not a register value of 1 to 255")
    gain_code = int(gain_code)
    return ((KP_NUMERATOR + gain_code // 2) // gain_code) / CODE_FRACTION


def proportional_codes(readings, ratios, gain_code):
    """The filter's proportional output (fine codes) for each reading in half steps.

    A reading of plus or minus one half step after lock takes the lock-state gain, kp times the
    ratio in 64ths, except for REACQUIRE cycles after a larger reading, which take kp as every
    larger reading does.
    """
    readings = np.asarray(readings)
    ratios = np.asarray(ratios)
    if readings.shape != ratios.shape or readings.ndim != 1 or len(readings) == 0:
        raise BudgetError("readings and ratios must be equal, non-empty series")
    if np.any(readings % 2 == 0):
        raise BudgetError("a reading in half steps is odd")
    kp = kp_codes(gain_code) * CODE_FRACTION
    used = np.empty(len(readings))
    left = 0
    for k, (reading, ratio) in enumerate(zip(readings, ratios)):
        if abs(reading) != 1:
            used[k] = kp
            left = REACQUIRE
            continue
        used[k] = kp if left else (int(kp) * int(ratio) + 32) // 64
        left = max(left - 1, 0)
    return used * readings / CODE_FRACTION


def detector_gain(errors_s, outputs):
    """Bussgang gain of a nonlinear detector, cov(output, error) / var(error).

    The rest, output / gain - error, is the detector's own noise referred to its input and is
    uncorrelated with the error.
    """
    errors_s = np.asarray(errors_s, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    if errors_s.shape != outputs.shape or errors_s.ndim != 1 or len(errors_s) < 16:
        raise BudgetError("errors and outputs must be equal series of at least 16 values")
    if not (np.all(np.isfinite(errors_s)) and np.all(np.isfinite(outputs))):
        raise BudgetError("non-finite error or output")
    variance = np.var(errors_s)
    if not variance > 0:
        raise BudgetError("the error does not vary, so the detector's gain is undefined")
    gain = float(np.mean((errors_s - errors_s.mean()) * (outputs - outputs.mean())) / variance)
    if not gain > 0:
        raise BudgetError(f"detector gain {gain:.3g} is not positive")
    return gain


def dac_share(dac_tau_s, fref):
    """Part of a code's first cycle that a DAC pole of dac_tau_s defers to the next cycle."""
    period = 1 / _positive("fref", fref)
    tau = _not_negative("DAC time constant", dac_tau_s)
    return 0.0 if tau == 0 else tau / period * (1 - math.exp(-period / tau))


def open_loop(f, fref, detector, step_s, latency=1, integral_ratio=INTEGRAL_RATIO, dac_tau_s=0.0):
    """Open-loop gain L of the sampled loop at frequencies f.

    L(z) = G (1 + r z^-1 / (1 - z^-1)) a ((1 - d) + d z^-1) z^-latency / (1 - z^-1), with G the
    detector's gain in codes per second of error, r the integral ratio, a the timing step of
    one code a cycle and d the DAC pole's deferred share.
    """
    f = np.asarray(f, dtype=float)
    if latency < 0 or int(latency) != latency:
        raise BudgetError(f"latency {latency!r} is not a whole number of cycles")
    z = np.exp(2j * math.pi * f / _positive("fref", fref))
    share = dac_share(dac_tau_s, fref)
    loop_filter = _positive("detector gain", detector) * (1 + integral_ratio * z ** -1 / (1 - z ** -1))
    oscillator = _positive("fine timing step", step_s) * ((1 - share) + share * z ** -1) * z ** -int(latency) / (1 - z ** -1)
    return loop_filter * oscillator


def transfers(open_gain):
    """(H, 1 - H): the reference's and detector's transfer to the output, and the DCO's."""
    open_gain = np.asarray(open_gain, dtype=complex)
    return open_gain / (1 + open_gain), 1 / (1 + open_gain)


def bandwidth_hz(f, low_pass):
    """First frequency where |H| falls below -3 dB, from the top of its peak (None when it never does)."""
    f = np.asarray(f, dtype=float)
    decibels = 20 * np.log10(np.abs(np.asarray(low_pass)))
    peak = int(np.argmax(decibels))
    below = np.flatnonzero(decibels[peak:] < -3.0)
    if len(below) == 0:
        return None
    index = peak + int(below[0])
    if index == 0:
        return float(f[0])
    fraction = (decibels[index - 1] + 3.0) / (decibels[index - 1] - decibels[index])
    return float(math.exp(math.log(f[index - 1]) + fraction * math.log(f[index] / f[index - 1])))


# Output by source

def output_spectra(f, f0, fref, low_pass, high_pass, sources):
    """Timing PSD at the output for each source (s^2/Hz on the grid f).

    The DCO's own terms and the modulator's pattern act on the oscillator and see 1 - H; the
    reference and the detector's noise enter with the reference phase and see H. sources holds
    ring_jitter_s, line_white, line_corner, line_flicker, ref_jitter_s, fine_step_hz and
    detector_psd (the detector's input-referred noise on the grid).
    """
    needed = ("ring_jitter_s", "line_white", "line_corner", "line_flicker", "ref_jitter_s", "fine_step_hz",
              "detector_psd")
    missing = [name for name in needed if sources.get(name) is None]
    if missing:
        raise BudgetError("no value for " + ", ".join(missing))
    detector_psd = np.asarray(sources["detector_psd"], dtype=float)
    if detector_psd.shape != np.shape(f) or not np.all(np.isfinite(detector_psd)) or np.any(detector_psd < 0):
        raise BudgetError("the detector's PSD is not a finite, non-negative value at every grid point")
    high = np.abs(np.asarray(high_pass)) ** 2
    low = np.abs(np.asarray(low_pass)) ** 2
    return {
        "dco_ring": high * timing_from_fm(f, f0, ring_fm(f0, sources["ring_jitter_s"])),
        "dco_lines_white": high * timing_from_fm(f, f0, line_fm(f, sources["line_white"], sources["line_corner"])),
        "dco_lines_flicker": high * timing_from_fm(f, f0, line_flicker_fm(f, sources["line_flicker"])),
        "reference": low * white_timing(sources["ref_jitter_s"], fref),
        "tdc": low * detector_psd,
        "modulator": high * modulator_timing(sources["fine_step_hz"], f0, fref),
    }


# Spectra and integration

def welch(series, rate, segment):
    """One-sided PSD of a series sampled at rate, Hann windows of `segment` samples overlapping by half."""
    series = np.asarray(series, dtype=float)
    segment = int(segment)
    if series.ndim != 1 or segment < 16 or len(series) < 2 * segment:
        raise BudgetError(f"a series of {series.size} samples is too short for segments of {segment}")
    if not np.all(np.isfinite(series)):
        raise BudgetError("non-finite sample in the series")
    window = np.hanning(segment)
    scale = 1 / (_positive("rate", rate) * np.sum(window ** 2))
    starts = range(0, len(series) - segment + 1, segment // 2)
    power = np.zeros(segment // 2 + 1)
    for start in starts:
        chunk = series[start:start + segment]
        chunk = chunk - chunk.mean()
        power += np.abs(np.fft.rfft(chunk * window)) ** 2
    psd = power * scale / len(starts)
    psd[1:-1] *= 2
    return np.fft.rfftfreq(segment, 1 / rate), psd


def on_grid(f, frequencies, psd):
    """A measured PSD at the grid's frequencies, interpolated in log-log."""
    frequencies = np.asarray(frequencies, dtype=float)
    psd = np.asarray(psd, dtype=float)
    keep = frequencies > 0
    frequencies, psd = frequencies[keep], psd[keep]
    f = np.asarray(f, dtype=float)
    if len(frequencies) < 2 or f[0] < frequencies[0] or f[-1] > frequencies[-1]:
        raise BudgetError(f"the measured PSD spans {frequencies[:1]} to {frequencies[-1:]} Hz, not the grid's "
                          f"{f[0]:g} to {f[-1]:g} Hz")
    if np.any(psd <= 0) or not np.all(np.isfinite(psd)):
        raise BudgetError("the measured PSD has a point that is not positive")
    return np.exp(np.interp(np.log(f), np.log(frequencies), np.log(psd)))


def integrated_rms(f, psd):
    """Square root of the trapezoidal integral of a one-sided PSD over the grid f."""
    f = np.asarray(f, dtype=float)
    psd = np.asarray(psd, dtype=float) * np.ones_like(f)
    if f.ndim != 1 or len(f) < 2 or np.any(np.diff(f) <= 0):
        raise BudgetError("the grid must be increasing")
    if not np.all(np.isfinite(psd)) or np.any(psd < 0):
        raise BudgetError("the PSD has a point that is negative or not finite")
    return math.sqrt(float(np.sum(0.5 * (psd[1:] + psd[:-1]) * np.diff(f))))


def root_sum_square(terms):
    """Total of independent terms (name to rms)."""
    if not terms:
        raise BudgetError("no terms to add")
    for name, value in terms.items():
        _not_negative(name, value)
    return math.sqrt(sum(value ** 2 for value in terms.values()))


def worst_corner(figures):
    """Corner with the largest jitter (corner to ps); every corner must have a figure."""
    if not figures:
        raise BudgetError("no corner to pick from")
    for corner, value in figures.items():
        _positive(f"jitter at {corner}", value)
    return max(figures, key=lambda corner: figures[corner])


def phase_noise_dbc(f, timing_psd, f0):
    """L(f) in dBc/Hz of a one-sided timing PSD at carrier f0: (2 pi f0)^2 S_x / 2."""
    return 10 * np.log10((2 * math.pi * _positive("f0", f0)) ** 2 * np.asarray(timing_psd) / 2)
