"""Waveform measurements shared by the benches and the plot scripts."""
from pathlib import Path

import numpy as np

SETTLE_TAIL = 16


def read_wrdata(path, columns=()):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    The first column is the scale (time). Raises ValueError on anything that is not one clean
    table, and FileNotFoundError if the file is missing.
    """
    path = Path(path)
    lines = [line.split() for line in path.read_text().splitlines()]
    while lines and not lines[-1]:
        lines.pop()
    if not lines:
        raise ValueError(f"{path}: empty file")

    names = lines[0]
    if len(set(names)) != len(names):
        raise ValueError(f"{path}: repeated column name in {names}")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise ValueError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number in {fields}") from None
    if len(rows) < 2:
        raise ValueError(f"{path}: {len(rows)} data rows, need at least 2")

    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: non-finite value")
    if not np.all(np.diff(table[:, 0]) > 0):
        raise ValueError(f"{path}: {names[0]} does not increase")
    missing = [name for name in columns if name not in names]
    if missing:
        raise ValueError(f"{path}: no column {missing}, has {names}")
    return {name: table[:, index] for index, name in enumerate(names)}


def _series(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise ValueError(f"time and value shapes differ: {t.shape}, {v.shape}")
    if len(t) < 2:
        raise ValueError("need at least 2 samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("non-finite sample")
    if not np.all(np.diff(t) > 0):
        raise ValueError("time does not increase")
    return t, v


def _sorted_times(edges, name, least=1):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or len(edges) < least:
        raise ValueError(f"{name}: need at least {least} times")
    if not np.all(np.isfinite(edges)) or not np.all(np.diff(edges) > 0):
        raise ValueError(f"{name}: times must be finite and increasing")
    return edges


def crossings(t, v, level, direction):
    """Times where v crosses level in the given direction ('rise' or 'fall'), interpolated."""
    t, v = _series(t, v)
    above = v >= level
    if direction == "rise":
        index = np.flatnonzero(~above[:-1] & above[1:])
    elif direction == "fall":
        index = np.flatnonzero(above[:-1] & ~above[1:])
    else:
        raise ValueError(f"direction must be 'rise' or 'fall', not {direction!r}")
    v0, v1 = v[index], v[index + 1]
    return t[index] + (level - v0) * (t[index + 1] - t[index]) / (v1 - v0)


def differential_crossings(t, v_p, v_n, direction="rise"):
    """Times where v_p - v_n goes through zero."""
    return crossings(t, np.asarray(v_p, dtype=float) - np.asarray(v_n, dtype=float), 0.0, direction)


def frequency(t, v, level):
    """Mean frequency over the complete cycles between the first and last rising crossings."""
    rises = crossings(t, v, level, "rise")
    if len(rises) < 2:
        raise ValueError(f"{len(rises)} rising crossings of {level}, need at least 2")
    return (len(rises) - 1) / (rises[-1] - rises[0])


def edges_per_cycle(ref_edges, edges):
    """Edges in each reference interval [ref_edges[k], ref_edges[k+1])."""
    ref_edges = _sorted_times(ref_edges, "reference edges", least=2)
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)) or not np.all(np.diff(edges) > 0):
        raise ValueError("edges must be finite and increasing")
    position = np.searchsorted(edges, ref_edges, side="left")
    return np.diff(position)


def phase_error(ref_edges, phase0_rises):
    """Reference edge minus the nearest rising crossing of phase 0, for every reference edge (s)."""
    ref_edges = _sorted_times(ref_edges, "reference edges")
    rises = _sorted_times(phase0_rises, "phase 0 rises")
    after = np.clip(np.searchsorted(rises, ref_edges), 0, len(rises) - 1)
    before = np.clip(after - 1, 0, len(rises) - 1)
    to_after = ref_edges - rises[after]
    to_before = ref_edges - rises[before]
    return np.where(np.abs(to_before) <= np.abs(to_after), to_before, to_after)


def reference_cycles(t, fref, ph0, ph4, fref_level):
    """Reference edges, phase error per edge, and phase 4 rising edges per reference cycle.

    Phase 4 is counted rather than phase 0 because in lock fref meets a phase 0 edge, and a
    few ps either way would flip the count between N-1 and N+1.
    """
    ref_edges = crossings(t, fref, fref_level, "rise")
    errors = phase_error(ref_edges, differential_crossings(t, ph0, ph4, "rise"))
    counts = edges_per_cycle(ref_edges, differential_crossings(t, ph4, ph0, "rise"))
    return ref_edges, errors, counts


def settle_time(times, errors, counts, n, step, start=0.0):
    """First reference edge at or after start from which the loop stays settled to the end.

    times and errors have one entry a reference edge, and counts[k] is the count of the cycle
    that begins at times[k] (one fewer entry). Settled means every later error lies within step
    of the final value, the mean of the last 16 errors, and every later cycle counts exactly n.
    The settled stretch must hold at least the last 16 edges, else the run never settled.
    """
    times = _sorted_times(times, "times")
    errors = np.asarray(errors, dtype=float)
    counts = np.asarray(counts)
    if errors.shape != times.shape or counts.shape != (len(times) - 1,):
        raise ValueError(f"lengths: times {len(times)}, errors {errors.size}, counts {counts.size}"
                         " (counts needs one fewer)")
    if not np.all(np.isfinite(errors)) or step <= 0:
        raise ValueError("errors must be finite and step positive")
    first = int(np.searchsorted(times, start, side="left"))
    if len(times) - first < SETTLE_TAIL:
        raise ValueError(f"{len(times) - first} reference edges after start, need {SETTLE_TAIL}")

    final = errors[-SETTLE_TAIL:].mean()
    good = np.abs(errors - final) <= step
    good[:-1] &= counts == n
    bad = np.flatnonzero(~good[first:])
    settled = first if len(bad) == 0 else first + bad[-1] + 1
    if settled > len(times) - SETTLE_TAIL:
        raise ValueError("the run never settles")
    return times[settled]


def settle_half_time(times, errors, counts, n, step, start=0.0):
    """As settle_time, to within half a TDC step (step / 2) of the final value."""
    return settle_time(times, errors, counts, n, step / 2, start)


def mean_drift(times, errors, start=0.0):
    """Mean error of the last 16 edges less the mean of the 16 before them.

    All 32 edges must lie at or after start. A loop still pulling in shows a drift with the
    sign of its motion.
    """
    times = _sorted_times(times, "times")
    errors = np.asarray(errors, dtype=float)
    if errors.shape != times.shape:
        raise ValueError("times and errors differ in length")
    if not np.all(np.isfinite(errors)):
        raise ValueError("errors must be finite")
    span = 2 * SETTLE_TAIL
    if np.count_nonzero(times >= start) < span:
        raise ValueError(f"{np.count_nonzero(times >= start)} reference edges after start, "
                         f"need {span}")
    return errors[-SETTLE_TAIL:].mean() - errors[-span:-SETTLE_TAIL].mean()


def wander_pp(times, errors, since):
    """Peak-to-peak error over the edges at or after since."""
    times = _sorted_times(times, "times")
    errors = np.asarray(errors, dtype=float)
    if errors.shape != times.shape:
        raise ValueError("times and errors differ in length")
    tail = errors[times >= since]
    if len(tail) == 0:
        raise ValueError("no edges after the settle time")
    return tail.max() - tail.min()


def band_overlap(f_low, f_high, lo=3.5e9, hi=4.75e9):
    """Least overlap of adjacent bands, in percent of the frequency where they meet.

    A pair counts when the span between f_low[b+1] and f_high[b] touches [lo, hi], so a gap
    that straddles lo or hi counts even though one of its bands lies wholly outside. Negative
    is a gap.
    """
    f_low = np.asarray(f_low, dtype=float)
    f_high = np.asarray(f_high, dtype=float)
    if f_low.ndim != 1 or f_low.shape != f_high.shape:
        raise ValueError("f_low and f_high differ in length")
    if len(f_low) < 2:
        raise ValueError("need at least two bands")
    if not (np.all(np.isfinite(f_low)) and np.all(np.isfinite(f_high))):
        raise ValueError("non-finite frequency")
    if np.any(f_high < f_low):
        raise ValueError(f"f_high below f_low in bands {np.flatnonzero(f_high < f_low).tolist()}")

    overlaps = []
    for band in range(len(f_low) - 1):
        meet_low = min(f_high[band], f_low[band + 1])
        meet_high = max(f_high[band], f_low[band + 1])
        if meet_high < lo or meet_low > hi:
            continue
        if f_low[band + 1] <= f_low[band] or f_high[band + 1] <= f_high[band]:
            raise ValueError(f"band {band + 1} does not lie above band {band}")
        overlaps.append(100.0 * (f_high[band] - f_low[band + 1]) / f_low[band + 1])
    if not overlaps:
        raise ValueError(f"no adjacent bands meet between {lo:g} and {hi:g} Hz")
    return min(overlaps)


def fine_falling(f_fine0, f_fine127):
    """Number of bands whose frequency does not rise from fine code 0 to 127."""
    f_fine0 = np.asarray(f_fine0, dtype=float)
    f_fine127 = np.asarray(f_fine127, dtype=float)
    if f_fine0.ndim != 1 or f_fine0.shape != f_fine127.shape or len(f_fine0) == 0:
        raise ValueError("fine 0 and fine 127 curves must be equal, non-empty lists")
    if not (np.all(np.isfinite(f_fine0)) and np.all(np.isfinite(f_fine127))):
        raise ValueError("non-finite frequency")
    return int(np.count_nonzero(f_fine127 <= f_fine0))


def dco_phase(ref_edges, rises):
    """DCO phase in cycles at each reference edge: rises counted from rises[0], plus the part of
    the current period, interpolated between its two rises.

    Every edge must lie between two rises, and no period between the first and the last rise used
    may be under 3/4 or over 4/3 of the median, which a missing or extra crossing would give.
    """
    ref_edges = _sorted_times(ref_edges, "reference edges")
    rises = _sorted_times(rises, "rises", least=2)
    index = np.searchsorted(rises, ref_edges, side="right") - 1
    if index[0] < 0 or index[-1] > len(rises) - 2:
        raise ValueError("reference edges lie outside the rises")
    periods = np.diff(rises[index[0]:index[-1] + 2])
    middle = np.median(periods)
    if np.any(periods < 0.75 * middle) or np.any(periods > middle / 0.75):
        raise ValueError(f"DCO periods from {periods.min():.4g} to {periods.max():.4g} s around a "
                         f"median of {middle:.4g} s, a crossing is missing or extra")
    return index + (ref_edges - rises[index]) / (rises[index + 1] - rises[index])


def unwrapped_phase_error(ref_edges, phase0_rises, n, fref):
    """Reference edge minus the phase-0 rise that the edge count holds it against, in units of
    1 / (n fref), one value a reference edge (s).

    Edge k is held against the rise n k edges on from the rise of edge 0, so a step larger than
    half a DCO period reads as itself and not against the neighbouring rise. The whole-cycle
    offset is the one that puts the last quarter of the edges nearest zero.
    """
    if n <= 0 or fref <= 0:
        raise ValueError("n and fref must be positive")
    theta = dco_phase(ref_edges, phase0_rises)
    if len(theta) < 4:
        raise ValueError(f"{len(theta)} reference edges, need at least 4")
    cycles = theta - n * np.arange(len(theta))
    offset = np.round(np.median(cycles[len(cycles) * 3 // 4:]))
    return (cycles - offset) / (n * fref)


def read_positions(ref_edges, phase4_rises):
    """Position of each reference edge in the DCO cycle after the last rise of phase 4, in
    eighths (0 to 8). Its whole part is the fraction that ideal samplers read."""
    theta = dco_phase(ref_edges, phase4_rises)
    return 8 * (theta - np.floor(theta))


def step_response(times, errors, step_at, before=5):
    """Error against time from the first reference edge at or after step_at: (ns, ps), from
    `before` edges earlier."""
    times = _sorted_times(times, "times")
    errors = np.asarray(errors, dtype=float)
    if errors.shape != times.shape or not np.all(np.isfinite(errors)):
        raise ValueError("errors must be finite, one a reference edge")
    index = int(np.searchsorted(times, step_at, side="left"))
    if index == len(times):
        raise ValueError(f"no reference edge after the step at {step_at * 1e9:.3f} ns")
    first = max(index - before, 0)
    return (times[first:] - times[index]) * 1e9, errors[first:] * 1e12


def mismatch_pct(value, reference):
    """100 |value - reference| / reference, against a positive reference."""
    if not (np.isfinite(value) and np.isfinite(reference)):
        raise ValueError(f"non-finite value {value!r} or reference {reference!r}")
    if reference <= 0:
        raise ValueError(f"reference {reference!r} must be positive")
    return 100.0 * abs(value - reference) / reference


def held_to_edge(errors, index, period):
    """errors less the whole periods that put errors[index] nearest zero."""
    errors = np.asarray(errors, dtype=float)
    return errors - np.round(errors[index] / period) * period
