"""Tests of the waveform measurements, on synthetic waveforms with known answers."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import measure  # noqa: E402
import model_sim  # noqa: E402

F_DCO = 4e9
T_DCO = 1 / F_DCO
T_REF = 4e-9
N = 16
STEP = T_DCO / 8
VDD = 0.7


# Synthetic waveforms

def sample_times(stop, dt=0.7e-12):
    # 0.7 ps does not divide the DCO period, so samples never sit on a crossing
    return np.arange(0.0, stop, dt)


def cml_pair(t, delay=0.0, swing=0.2, common=0.45):
    """ph0 and ph4 as a differential sine, phase 0 rising through zero at delay + k*T_DCO."""
    half = 0.5 * swing * np.sin(2 * np.pi * F_DCO * (t - delay))
    return common + half, common - half


def square(t, rises, width, edge=15e-12):
    """CMOS clock rising through VDD/2 at each of rises, high for width, with linear edges."""
    v = np.zeros_like(t)
    for rise in rises:
        up = np.clip((t - rise) / edge + 0.5, 0.0, 1.0)
        down = np.clip((t - rise - width) / edge + 0.5, 0.0, 1.0)
        v = np.maximum(v, up - down)
    return VDD * v


def locked_run(offsets, cycles=12):
    """fref one reference period apart, each rise offset from a phase 0 edge by offsets[k]."""
    offsets = np.resize(np.asarray(offsets, dtype=float), cycles)
    rises = 1e-9 + T_REF * np.arange(cycles) + offsets
    t = sample_times(rises[-1] + 2e-9)
    ph0, ph4 = cml_pair(t, delay=1e-9)
    return t, square(t, rises, T_REF / 2), ph0, ph4, rises


def write(path, text):
    path.write_text(text)
    return path


WRDATA = (" time            v(fclk)         v(ph0)          v(ph4)\n"
          " 0.00000000e+00  0.00000000e+00  4.50000000e-01  4.50000000e-01 \n"
          " 1.00000000e-12  1.00000000e-01  4.60000000e-01  4.40000000e-01 \n"
          " 2.00000000e-12  2.00000000e-01  4.70000000e-01  4.30000000e-01 \n")


# Locked waveform: counting phase 4

@pytest.mark.parametrize("offsets", [[2e-12], [-2e-12], [2e-12, -2e-12], [-2e-12, 2e-12]])
def test_locked_run_counts_n_phase4_edges(offsets):
    t, fref, ph0, ph4, rises = locked_run(offsets)
    edges, errors, counts = measure.reference_cycles(t, fref, ph0, ph4, VDD / 2)

    assert np.allclose(edges, rises, atol=1e-15)
    assert np.all(counts == N)
    assert np.allclose(errors, np.resize(offsets, len(rises)), atol=0.05e-12)


def test_phase0_count_flips_at_lock():
    # Counted on phase 0, the same run reads N-1 and N+1. This is why phase 4 is counted.
    t, fref, ph0, ph4, _ = locked_run([2e-12, -2e-12])
    edges = measure.crossings(t, fref, VDD / 2, "rise")
    counts = measure.edges_per_cycle(edges, measure.differential_crossings(t, ph0, ph4))
    assert set(counts.tolist()) == {N - 1, N + 1}


def test_phase_error_sign_away_from_lock():
    # fref 40 ps late reads +40 ps, 40 ps early reads -40 ps
    t, fref, ph0, ph4, _ = locked_run([40e-12, -40e-12], cycles=6)
    _, errors, counts = measure.reference_cycles(t, fref, ph0, ph4, VDD / 2)
    assert np.allclose(errors, [40e-12, -40e-12] * 3, atol=0.05e-12)
    assert np.all(counts == N)


def test_reference_cycles_swapped_pair_reads_half_period():
    t, fref, ph0, ph4, _ = locked_run([2e-12], cycles=6)
    _, errors, _ = measure.reference_cycles(t, fref, ph4, ph0, VDD / 2)
    assert np.allclose(np.abs(errors), T_DCO / 2 - 2e-12, atol=0.05e-12)


# Crossings and frequency

def test_crossings_rise_and_fall():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert np.allclose(measure.crossings(t, v, 0.25, "rise"), [0.25, 2.25])
    assert np.allclose(measure.crossings(t, v, 0.25, "fall"), [1.75, 3.75])


def test_crossings_sample_on_level_counts_once():
    t = np.arange(5.0)
    v = np.array([0.0, 0.5, 1.0, 0.5, 0.0])
    assert np.allclose(measure.crossings(t, v, 0.5, "rise"), [1.0])
    assert np.allclose(measure.crossings(t, v, 0.5, "fall"), [3.0])


def test_differential_crossings_order():
    t = sample_times(2e-9)
    ph0, ph4 = cml_pair(t, delay=0.1e-9)
    rises0 = measure.differential_crossings(t, ph0, ph4, "rise")
    rises4 = measure.differential_crossings(t, ph4, ph0, "rise")
    assert np.allclose(rises0[:3], 0.1e-9 + T_DCO * np.arange(3), atol=0.05e-12)
    assert np.allclose(rises4[:3], 0.1e-9 + T_DCO * (np.arange(3) + 0.5), atol=0.05e-12)


def test_frequency_of_sine():
    t = sample_times(5e-9)
    ph0, ph4 = cml_pair(t)
    assert measure.frequency(t, ph0 - ph4, 0.0) == pytest.approx(F_DCO, rel=1e-5)
    assert measure.frequency(t, ph0, 0.45) == pytest.approx(F_DCO, rel=1e-5)


@pytest.mark.parametrize("bad", [
    dict(t=[0.0, 1.0, 2.0], v=[0.0, 1.0], level=0.5, direction="rise"),
    dict(t=[0.0, 2.0, 1.0], v=[0.0, 1.0, 0.0], level=0.5, direction="rise"),
    dict(t=[0.0, 1.0, 1.0], v=[0.0, 1.0, 0.0], level=0.5, direction="rise"),
    dict(t=[0.0, 1.0, 2.0], v=[0.0, np.nan, 0.0], level=0.5, direction="rise"),
    dict(t=[0.0], v=[0.0], level=0.5, direction="rise"),
    dict(t=[0.0, 1.0, 2.0], v=[0.0, 1.0, 0.0], level=0.5, direction="up"),
])
def test_crossings_rejects_bad_input(bad):
    with pytest.raises(ValueError):
        measure.crossings(**bad)


def test_frequency_needs_two_rises():
    with pytest.raises(ValueError):
        measure.frequency([0.0, 1.0, 2.0], [0.0, 1.0, 1.0], 0.5)


# Edges per cycle and phase error

def test_edges_per_cycle_half_open():
    ref = [0.0, 10.0, 20.0, 30.0]
    edges = [0.0, 1.0, 9.9, 10.0, 25.0, 29.0, 30.0, 31.0]
    assert measure.edges_per_cycle(ref, edges).tolist() == [3, 1, 2]


def test_edges_per_cycle_rejects_bad_input():
    with pytest.raises(ValueError):
        measure.edges_per_cycle([0.0], [0.5])
    with pytest.raises(ValueError):
        measure.edges_per_cycle([0.0, 1.0], [0.6, 0.5])
    with pytest.raises(ValueError):
        measure.edges_per_cycle([1.0, 0.0], [0.5])


def test_phase_error_nearest_edge_and_sign():
    rises = [0.0, 100.0, 200.0, 300.0]
    ref = [-5.0, 103.0, 160.0, 290.0, 330.0]
    assert measure.phase_error(ref, rises).tolist() == [-5.0, 3.0, -40.0, -10.0, 30.0]


def test_phase_error_rejects_bad_input():
    with pytest.raises(ValueError):
        measure.phase_error([1.0, 2.0], [])
    with pytest.raises(ValueError):
        measure.phase_error([2.0, 1.0], [0.0])


# Settling

def settle_case(errors, counts):
    times = T_REF * np.arange(len(errors))
    return times, np.asarray(errors, dtype=float), np.asarray(counts)


def dither(count, centre=5e-12, amplitude=3e-12):
    return centre + amplitude * np.resize([1.0, -1.0], count)


def test_settle_time_error_decides():
    errors = np.concatenate([[150e-12, 80e-12, 40e-12, 40e-12], dither(30)])
    counts = np.full(len(errors) - 1, N)
    counts[1] = N + 1
    times, errors, counts = settle_case(errors, counts)
    # 40 ps is 35 ps from the final 5 ps, just outside one 31.25 ps step
    assert measure.settle_time(times, errors, counts, N, STEP) == pytest.approx(4 * T_REF)


def test_settle_time_count_decides():
    errors = np.concatenate([[150e-12, 30e-12], dither(30)])
    counts = np.full(len(errors) - 1, N)
    counts[6] = N - 1
    times, errors, counts = settle_case(errors, counts)
    assert measure.settle_time(times, errors, counts, N, STEP) == pytest.approx(7 * T_REF)


def test_settle_time_within_one_step_only():
    # 20 ps from the final value is inside one step and outside half a step
    errors = np.concatenate([[25e-12] * 3, dither(20)])
    times, errors, counts = settle_case(errors, np.full(len(errors) - 1, N))
    assert measure.settle_time(times, errors, counts, N, STEP) == 0.0
    assert measure.settle_time(times, errors, counts, N, STEP / 2) == pytest.approx(3 * T_REF)


def test_settle_time_about_final_value_not_zero():
    errors = np.concatenate([[0.0, 0.0], dither(30, centre=-60e-12)])
    times, errors, counts = settle_case(errors, np.full(len(errors) - 1, N))
    assert measure.settle_time(times, errors, counts, N, STEP) == pytest.approx(2 * T_REF)


def test_settle_time_respects_start():
    errors = dither(24)
    times, errors, counts = settle_case(errors, np.full(len(errors) - 1, N))
    assert measure.settle_time(times, errors, counts, N, STEP, start=2.5 * T_REF) == \
        pytest.approx(3 * T_REF)


def test_settle_time_never_settles_on_count():
    errors = dither(40)
    counts = np.resize([N, N + 1], len(errors) - 1)
    times, errors, counts = settle_case(errors, counts)
    with pytest.raises(ValueError, match="never settles"):
        measure.settle_time(times, errors, counts, N, STEP)


def test_settle_time_never_settles_on_drift():
    errors = 6e-12 * np.arange(40)
    times, errors, counts = settle_case(errors, np.full(len(errors) - 1, N))
    with pytest.raises(ValueError, match="never settles"):
        measure.settle_time(times, errors, counts, N, STEP)


def test_settle_time_late_settling_is_not_settled():
    # settled only over the last 10 edges, fewer than the 16 the final value needs
    errors = np.concatenate([np.full(30, 100e-12), dither(10)])
    times, errors, counts = settle_case(errors, np.full(len(errors) - 1, N))
    with pytest.raises(ValueError, match="never settles"):
        measure.settle_time(times, errors, counts, N, STEP)


def test_settle_time_run_too_short():
    errors = dither(15)
    times, errors, counts = settle_case(errors, np.full(len(errors) - 1, N))
    with pytest.raises(ValueError):
        measure.settle_time(times, errors, counts, N, STEP)
    errors = dither(20)
    times, errors, counts = settle_case(errors, np.full(len(errors) - 1, N))
    with pytest.raises(ValueError):
        measure.settle_time(times, errors, counts, N, STEP, start=5.5 * T_REF)


def test_settle_time_rejects_wrong_lengths():
    times, errors, counts = settle_case(dither(20), np.full(20, N))
    with pytest.raises(ValueError):
        measure.settle_time(times, errors, counts, N, STEP)


def test_settle_half_time_needs_half_a_step():
    # 20 ps off the final value is inside T/8 and outside T/16; 10 ps is inside both
    errors = np.concatenate([[150e-12, 25e-12, 25e-12, 15e-12, 15e-12], dither(20)])
    times, errors, counts = settle_case(errors, np.full(len(errors) - 1, N))
    assert measure.settle_time(times, errors, counts, N, STEP) == pytest.approx(1 * T_REF)
    assert measure.settle_half_time(times, errors, counts, N, STEP) == pytest.approx(3 * T_REF)


def test_settle_half_time_count_still_decides():
    errors = dither(30)
    counts = np.full(len(errors) - 1, N)
    counts[4] = N + 1
    times, errors, counts = settle_case(errors, counts)
    assert measure.settle_half_time(times, errors, counts, N, STEP) == pytest.approx(5 * T_REF)


def test_settle_half_time_never_within_half_a_step():
    # 20 ps peak-to-peak dither about 5 ps stays within T/8 but never within T/16
    errors = dither(40, amplitude=17e-12)
    times, errors, counts = settle_case(errors, np.full(len(errors) - 1, N))
    assert measure.settle_time(times, errors, counts, N, STEP) == 0.0
    with pytest.raises(ValueError, match="never settles"):
        measure.settle_half_time(times, errors, counts, N, STEP)


@pytest.mark.parametrize("before, after", [(2e-12, 5e-12), (5e-12, 2e-12), (-4e-12, 1e-12)])
def test_mean_drift_known_answer_and_sign(before, after):
    errors = np.concatenate([np.full(10, 90e-12), dither(16, centre=before),
                             dither(16, centre=after)])
    times = T_REF * np.arange(len(errors))
    assert measure.mean_drift(times, errors) == pytest.approx(after - before, abs=1e-15)


def test_mean_drift_still_moving():
    # 0.2 ps an edge is 3.2 ps between the two means of 16
    errors = -40e-12 + 0.2e-12 * np.arange(60) + dither(60, centre=0.0)
    times = T_REF * np.arange(len(errors))
    drift = measure.mean_drift(times, errors)
    assert drift == pytest.approx(3.2e-12, abs=1e-15)
    assert drift > 2e-12


def test_mean_drift_only_last_32_edges():
    errors = np.concatenate([[300e-12, -300e-12], dither(32)])
    times = T_REF * np.arange(len(errors))
    assert measure.mean_drift(times, errors) == pytest.approx(0.0, abs=1e-15)


@pytest.mark.parametrize("garble", ["short", "before start", "nan", "lengths", "time back"])
def test_mean_drift_rejects_bad_input(garble):
    errors = dither(40)
    times = T_REF * np.arange(len(errors))
    start = 0.0
    if garble == "short":
        errors, times = errors[:31], times[:31]
    elif garble == "before start":
        start = 8.5 * T_REF
    elif garble == "nan":
        errors[-3] = np.nan
    elif garble == "lengths":
        errors = errors[:-1]
    elif garble == "time back":
        times[20], times[21] = times[21], times[20]
    with pytest.raises(ValueError):
        measure.mean_drift(times, errors, start)


def test_wander_pp():
    errors = np.concatenate([[150e-12, -90e-12], dither(20)])
    times = T_REF * np.arange(len(errors))
    assert measure.wander_pp(times, errors, 2 * T_REF) == pytest.approx(6e-12)
    assert measure.wander_pp(times, errors, 1 * T_REF) == pytest.approx(98e-12)
    with pytest.raises(ValueError):
        measure.wander_pp(times, errors, 100 * T_REF)


# Band overlap and fine direction

def test_band_overlap_least_in_either_order():
    f_low = np.array([3.4e9, 3.6e9, 3.8e9, 4.0e9])

    # least pair first: 50/3600, 150/3800, 200/4000
    f_high = np.array([3.65e9, 3.95e9, 4.2e9, 4.4e9])
    assert measure.band_overlap(f_low, f_high) == pytest.approx(100 * 0.05 / 3.6)

    # least pair last: 200/3600, 150/3800, 50/4000
    f_high = np.array([3.8e9, 3.95e9, 4.05e9, 4.4e9])
    assert measure.band_overlap(f_low, f_high) == pytest.approx(100 * 0.05 / 4.0)


def test_band_overlap_gap_is_negative():
    f_low = np.array([3.4e9, 3.6e9, 4.0e9])
    f_high = np.array([3.7e9, 3.9e9, 4.3e9])
    assert measure.band_overlap(f_low, f_high) == pytest.approx(-100 * 0.1 / 4.0)


def test_band_overlap_ignores_pairs_outside_range():
    f_low = np.array([2.0e9, 2.5e9, 3.4e9, 3.6e9, 5.0e9, 5.4e9])
    f_high = np.array([2.2e9, 3.5e9, 3.7e9, 4.8e9, 5.2e9, 5.6e9])
    # 2.0-2.2 to 2.5 and 5.2 to 5.4 are gaps, but outside 3.5 to 4.75 GHz
    assert measure.band_overlap(f_low, f_high) == pytest.approx(100 * 0.1 / 3.6)


def test_band_overlap_gap_straddling_range_edge_counts():
    f_low = np.array([3.2e9, 3.55e9, 3.9e9, 4.3e9])
    f_high = np.array([3.45e9, 4.0e9, 4.4e9, 4.9e9])
    assert measure.band_overlap(f_low, f_high) == pytest.approx(-100 * 0.1 / 3.55)


@pytest.mark.parametrize("f_low, f_high", [
    ([3.4e9, 3.6e9], [3.7e9]),
    ([3.4e9], [3.7e9]),
    ([3.4e9, 3.6e9], [3.7e9, 3.5e9]),
    ([3.6e9, 3.4e9], [3.9e9, 3.7e9]),
    ([3.4e9, np.nan], [3.7e9, 3.9e9]),
    ([6.0e9, 6.2e9], [6.3e9, 6.5e9]),
])
def test_band_overlap_rejects_bad_input(f_low, f_high):
    with pytest.raises(ValueError):
        measure.band_overlap(f_low, f_high)


def test_fine_falling():
    assert measure.fine_falling([3.5e9, 3.7e9, 3.9e9], [3.6e9, 3.8e9, 4.0e9]) == 0
    assert measure.fine_falling([3.5e9, 3.7e9, 3.9e9], [3.6e9, 3.6e9, 3.9e9]) == 2
    assert measure.fine_falling([3.6e9, 3.6e9, 3.9e9], [3.5e9, 3.7e9, 3.9e9]) == 2
    with pytest.raises(ValueError):
        measure.fine_falling([3.5e9, 3.7e9], [3.6e9])
    with pytest.raises(ValueError):
        measure.fine_falling([], [])


# wrdata files

def test_read_wrdata(tmp_path):
    data = measure.read_wrdata(write(tmp_path / "w.dat", WRDATA), ["v(ph0)", "v(ph4)"])
    assert list(data) == ["time", "v(fclk)", "v(ph0)", "v(ph4)"]
    assert data["time"].tolist() == [0.0, 1e-12, 2e-12]
    assert data["v(ph4)"].tolist() == [0.45, 0.44, 0.43]


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        measure.read_wrdata(tmp_path / "none.dat")


def test_read_wrdata_missing_column(tmp_path):
    with pytest.raises(ValueError, match="ph1"):
        measure.read_wrdata(write(tmp_path / "w.dat", WRDATA), ["v(ph0)", "v(ph1)"])


@pytest.mark.parametrize("garble", [
    lambda text: "",
    lambda text: text.splitlines()[0] + "\n",
    lambda text: "\n".join(text.splitlines()[:2]) + "\n",
    lambda text: text.replace(" 4.60000000e-01 ", " 4.6000000Oe-01 "),
    lambda text: text.replace(" 4.60000000e-01 ", " nan "),
    lambda text: text.replace(" 4.60000000e-01 ", " "),
    lambda text: text.replace(" 2.00000000e-12 ", " 0.50000000e-12 "),
    lambda text: text.replace(" 2.00000000e-12 ", " 1.00000000e-12 "),
    lambda text: text.replace("v(ph4)", "v(ph0)"),
    lambda text: text + text,
], ids=["empty", "header only", "one row", "letter", "nan", "short row", "time back",
        "time repeated", "repeated name", "two tables"])
def test_read_wrdata_garbled(tmp_path, garble):
    with pytest.raises(ValueError):
        measure.read_wrdata(write(tmp_path / "w.dat", garble(WRDATA)))


# Step comparison: unwrapped phase error, entry reads, step window, mismatch

def step_edges(offsets):
    """Phase 0 rises every DCO period and reference edges N periods apart, each offset[k] late."""
    offsets = np.asarray(offsets, dtype=float)
    rises = 1e-9 + T_DCO * np.arange(-4, N * (len(offsets) + 2))
    return 1e-9 + T_REF * np.arange(len(offsets)) + offsets, rises


def recovering_step(cycles=40, size=150e-12):
    """Zero error, then a step at edge 5 that decays back to zero."""
    k = np.arange(cycles)
    return np.where(k >= 5, size * np.exp(-(k - 5) / 4.0), 0.0)


def test_unwrapped_error_reads_a_step_past_half_a_period():
    offsets = recovering_step()
    edges, rises = step_edges(offsets)
    errors = measure.unwrapped_phase_error(edges, rises, N, 1 / T_REF)
    assert np.allclose(errors, offsets, atol=1e-16)
    assert errors[5] == pytest.approx(150e-12, abs=1e-16)
    # the nearest rise takes the same step as -100 ps
    assert measure.phase_error(edges, rises)[5] == pytest.approx(-100e-12, abs=1e-16)


@pytest.mark.parametrize("sign", [1, -1])
def test_unwrapped_error_sign(sign):
    offsets = sign * np.full(12, 40e-12)
    edges, rises = step_edges(offsets)
    assert np.allclose(measure.unwrapped_phase_error(edges, rises, N, 1 / T_REF), offsets,
                       atol=1e-16)


def test_unwrapped_error_counts_n_edges_a_cycle():
    # Held against every eighth rise (N/2), the same edges drift by half a reference period.
    edges, rises = step_edges(np.zeros(12))
    errors = measure.unwrapped_phase_error(edges, rises, N // 2, 1 / T_REF)
    assert np.ptp(errors) > T_REF / 4


def test_unwrapped_error_missing_rise_fails():
    edges, rises = step_edges(recovering_step(12))
    with pytest.raises(ValueError, match="missing or extra"):
        measure.unwrapped_phase_error(edges, np.delete(rises, 40), N, 1 / T_REF)


@pytest.mark.parametrize("garble", ["outside", "unsorted", "n", "short"])
def test_unwrapped_error_garbled(garble):
    edges, rises = step_edges(np.zeros(12))
    n = N
    if garble == "outside":
        rises = rises[rises > edges[2]]
    elif garble == "unsorted":
        edges = edges[::-1]
    elif garble == "n":
        n = 0
    else:
        edges = edges[:3]
    with pytest.raises(ValueError):
        measure.unwrapped_phase_error(edges, rises, n, 1 / T_REF)


@pytest.mark.parametrize("eighths", [0.5, 3.5, 6.25])
def test_read_positions(eighths):
    phase4 = 1e-9 + T_DCO * np.arange(100)
    edges = 1e-9 + T_REF * np.arange(1, 4) + eighths * T_DCO / 8
    assert np.allclose(measure.read_positions(edges, phase4), eighths, atol=1e-9)
    # against phase 0, half a cycle on, the read is four eighths away
    assert np.allclose(measure.read_positions(edges, phase4 + T_DCO / 2), (eighths + 4) % 8,
                       atol=1e-9)


def test_read_positions_without_rises_fails():
    with pytest.raises(ValueError):
        measure.read_positions([1e-9, 5e-9], [2e-9, 2.25e-9])


def test_step_response_iae_known_answer():
    # 10 ps on the 25 edges from the step (96 ns) and 0 after, so 960 ps ns and a ramp of 20
    # down to the next edge
    times = 1e-9 + T_REF * np.arange(80)
    errors = np.where((times >= times[10]) & (times < times[10] + 100e-9), 10e-12, 0.0)
    window_ns, errors_ps = measure.step_response(times, errors, times[10] - 1e-12)
    assert window_ns[5] == 0.0 and window_ns[0] == pytest.approx(-20.0)
    assert model_sim.iae_ps_ns(window_ns, errors_ps) == pytest.approx(960.0 + 20.0)


def test_step_response_starts_at_the_step_edge():
    # An error of 2 ps before the step and 0 from it: a window starting an edge early would
    # read 4 ps ns more.
    times = 1e-9 + T_REF * np.arange(80)
    errors = np.where(times < times[10], 2e-12, 0.0)
    window_ns, errors_ps = measure.step_response(times, errors, times[10])
    assert model_sim.iae_ps_ns(window_ns, errors_ps) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("garble", ["late_step", "nan", "length"])
def test_step_response_garbled(garble):
    times = 1e-9 + T_REF * np.arange(80)
    errors = np.zeros(80)
    step = times[10]
    if garble == "late_step":
        step = times[-1] + 1e-9
    elif garble == "nan":
        errors[3] = np.nan
    else:
        errors = errors[:-1]
    with pytest.raises(ValueError):
        measure.step_response(times, errors, step)


def test_step_window_shorter_than_200_ns_fails():
    times = 1e-9 + T_REF * np.arange(40)
    window_ns, errors_ps = measure.step_response(times, np.zeros(40), times[10])
    with pytest.raises(model_sim.ModelError):
        model_sim.iae_ps_ns(window_ns, errors_ps)


@pytest.mark.parametrize("value, reference, expected", [
    (150.0, 100.0, 50.0), (100.0, 150.0, 100.0 / 3), (200.0, 100.0, 100.0), (50.0, 100.0, 50.0),
    (100.0, 100.0, 0.0)])
def test_mismatch_pct(value, reference, expected):
    assert measure.mismatch_pct(value, reference) == pytest.approx(expected)


@pytest.mark.parametrize("value, reference", [(1.0, 0.0), (1.0, -5.0), (np.nan, 1.0),
                                              (1.0, np.inf)])
def test_mismatch_pct_garbled(value, reference):
    with pytest.raises(ValueError):
        measure.mismatch_pct(value, reference)
