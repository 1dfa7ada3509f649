"""Tests of the mismatch bench's spacing measurement and its offset netlist, on synthetic inputs."""
import math

import pytest

import mismatch
from dco import MeasureError

F = 4e9
T = 1 / F
STEP = T / 8


def pairs_with(delays, cycles=12, dt=0.7e-12):
    """Time and four differential pairs, pair k a sine rising through zero at delays[k] + n T.

    The falling crossing of pair k is phase k + 4, so delays[k] + T / 2 is that phase's edge."""
    count = int(cycles * T / dt)
    times = [i * dt for i in range(count)]
    pairs = [[0.2 * math.sin(2 * math.pi * F * (t - delay)) for t in times] for delay in delays]
    return times, pairs


def ideal(k):
    return k * STEP


def measure(delays):
    times, pairs = pairs_with(delays)
    period, gaps = mismatch.spacings(mismatch.phase_edges(times, pairs, 2 * T))
    return period, gaps


# Spacing

def test_equal_phases_known_answer():
    period, gaps = measure([ideal(k) for k in range(4)])
    assert period == pytest.approx(T, rel=1e-6)
    error, _ = mismatch.spacing_error(period, gaps)
    assert error < 0.01e-12
    assert all(gap == pytest.approx(STEP, abs=0.01e-12) for gap in gaps)


@pytest.mark.parametrize("shift", [2e-12, -2e-12])
def test_one_late_or_early_phase(shift):
    # Phase 2 moves, and with it phase 6, its complement.
    delays = [ideal(k) for k in range(4)]
    delays[2] += shift
    period, gaps = measure(delays)
    error, pair = mismatch.spacing_error(period, gaps)
    assert error == pytest.approx(abs(shift), abs=0.01e-12)
    assert gaps[1] == pytest.approx(STEP + shift, abs=0.01e-12)
    assert gaps[2] == pytest.approx(STEP - shift, abs=0.01e-12)
    assert gaps[5] == pytest.approx(STEP + shift, abs=0.01e-12)
    assert gaps[6] == pytest.approx(STEP - shift, abs=0.01e-12)
    assert pair in (1, 2, 5, 6)


def test_unequal_spacings_in_both_orders():
    forward = [ideal(0), ideal(1) + 1e-12, ideal(2) + 3e-12, ideal(3)]
    backward = [ideal(0), ideal(1) - 1e-12, ideal(2) - 3e-12, ideal(3)]
    for delays in (forward, backward):
        period, gaps = measure(delays)
        error, pair = mismatch.spacing_error(period, gaps)
        assert error == pytest.approx(3e-12, abs=0.01e-12)
        assert pair in (2, 6)
        assert sum(gaps) == pytest.approx(period, rel=1e-6)


def test_swapped_phases_fail():
    delays = [ideal(0), ideal(2), ideal(1), ideal(3)]
    with pytest.raises(MeasureError, match="out of order"):
        measure(delays)


def test_too_few_cycles_fail():
    times, pairs = pairs_with([ideal(k) for k in range(4)], cycles=3)
    with pytest.raises(MeasureError, match="edges"):
        mismatch.spacings(mismatch.phase_edges(times, pairs, 2 * T))


def test_flat_pair_fails():
    times, pairs = pairs_with([ideal(k) for k in range(4)])
    pairs[3] = [0.0 for _ in times]
    with pytest.raises(MeasureError):
        mismatch.spacings(mismatch.phase_edges(times, pairs, 2 * T))


def test_garbled_wave_file_fails(tmp_path):
    path = tmp_path / "seed.dat"
    path.write_text("0 0.1 0.2 0.3 0.4\n1e-12 0.1 nan? 0.3 0.4\n")
    with pytest.raises(MeasureError, match="unparsed"):
        mismatch.read_waves(path)
    path.write_text("0 0.1 0.2 0.3\n")
    with pytest.raises(MeasureError, match="unparsed"):
        mismatch.read_waves(path)


def test_time_going_back_fails():
    times, pairs = pairs_with([ideal(k) for k in range(4)])
    times[len(times) // 2] = times[len(times) // 2 - 2]
    with pytest.raises(MeasureError, match="time"):
        mismatch.phase_edges(times, pairs, 0.0)


# Offsets

LIBRARY = mismatch.subcircuits("""
.subckt leaf a b vss
N1 a b vss vss nmos_lvt l=20n nfin=2   $ one
N2 a b vss vss nmos_lvt l=20n nfin=2   $ two
.ends leaf
.subckt pair a b vss
X1 a b vss leaf
X2 b a vss leaf
.ends pair
""")


def offsets_of(copies):
    return [float(line.split("delvtrand=")[1]) for line in copies.splitlines() if "delvtrand=" in line]


def test_every_device_gets_its_own_offset():
    copies, top = mismatch.offset_netlist(LIBRARY, "Xtop n1 n2 0 pair", seed=3)
    values = offsets_of(copies)
    assert len(values) == 4
    assert len(set(values)) == 4
    assert "$" not in copies
    assert top.split()[-1] != "pair"


def test_offsets_repeat_by_seed_and_path():
    first, _ = mismatch.offset_netlist(LIBRARY, "Xtop n1 n2 0 pair", seed=3)
    again, _ = mismatch.offset_netlist(LIBRARY, "Xtop n1 n2 0 pair", seed=3)
    other, _ = mismatch.offset_netlist(LIBRARY, "Xtop n1 n2 0 pair", seed=4)
    assert first == again
    assert offsets_of(first) != offsets_of(other)
    assert mismatch.offset(3, "xtop.x1.n1") == pytest.approx(offsets_of(first)[0], abs=1e-7)


def test_offset_sigma():
    values = [mismatch.offset(1, f"x.n{k}") for k in range(4000)]
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((v - mean) ** 2 for v in values) / len(values))
    assert abs(mean) < 0.001
    assert sigma == pytest.approx(mismatch.SIGMA_V, rel=0.05)


def test_unknown_subcircuit_fails():
    with pytest.raises(MeasureError, match="not defined"):
        mismatch.offset_netlist(LIBRARY, "Xtop n1 n2 0 nocell", seed=1)
