"""Tests of the model bench's measurements, on synthetic edges, ISFs and noise with known answers."""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import model  # noqa: E402

T = 250e-12
F0 = 1 / T


# Edges of a ring with kicks

def kicked_edges(steps, kicks, count=80, start=1e-9, drift=2e-16):
    """Edge times one period apart with a slow quadratic drift, each kick delaying every later edge."""
    index = np.arange(count)
    edges = start + index * T + drift * index ** 2
    for kick, step in zip(kicks, steps):
        edges = edges + np.where(edges > kick, step, 0.0)
    return edges


KICK_TIMES = 1e-9 + T * (10.3 + 2.618 * np.arange(12))
KICK_STEPS = 1e-13 * np.sin(np.arange(12))


def test_kick_steps_known_answer():
    steps, residual = model.kick_steps(kicked_edges(KICK_STEPS, KICK_TIMES), KICK_TIMES, 1.2 * T)
    assert steps == pytest.approx(KICK_STEPS, abs=1e-18)
    assert residual < 1e-18


def test_kick_steps_catch_a_factor_of_two():
    steps, _ = model.kick_steps(kicked_edges(2 * KICK_STEPS, KICK_TIMES), KICK_TIMES, 1.2 * T)
    assert not np.allclose(steps, KICK_STEPS, atol=1e-16)
    assert steps == pytest.approx(2 * KICK_STEPS, abs=1e-18)


def test_kick_steps_sign():
    steps, _ = model.kick_steps(kicked_edges(-KICK_STEPS, KICK_TIMES), KICK_TIMES, 1.2 * T)
    assert steps == pytest.approx(-KICK_STEPS, abs=1e-18)


def test_kick_steps_leave_out_the_guard():
    # an edge disturbed right after a kick must not move the answer
    edges = kicked_edges(KICK_STEPS, KICK_TIMES)
    after = np.searchsorted(edges, KICK_TIMES[3])
    edges[after] += 5e-13
    steps, _ = model.kick_steps(edges, KICK_TIMES, 1.2 * T)
    assert steps == pytest.approx(KICK_STEPS, abs=1e-18)


@pytest.mark.parametrize("edges, kicks", [
    (kicked_edges(KICK_STEPS, KICK_TIMES)[::-1], KICK_TIMES),
    (np.append(kicked_edges(KICK_STEPS, KICK_TIMES), np.nan), KICK_TIMES),
    (kicked_edges(KICK_STEPS, KICK_TIMES), []),
    (kicked_edges(KICK_STEPS, KICK_TIMES)[:40], KICK_TIMES),
    (kicked_edges(KICK_STEPS, KICK_TIMES), np.array([1.5e-9, 1.6e-9])),
    (kicked_edges(KICK_STEPS, KICK_TIMES)[8:], KICK_TIMES),
])
def test_kick_steps_garbled(edges, kicks):
    with pytest.raises(model.MeasureError):
        model.kick_steps(edges, kicks, 1.2 * T)


def test_kick_phases():
    rises = 1e-9 + T * np.arange(20)
    kicks = rises[[3, 7, 12]] + T * np.array([0.1, 0.5, 0.9])
    assert model.kick_phases(kicks, rises) == pytest.approx([0.1, 0.5, 0.9], abs=1e-9)


def test_kick_phases_garbled():
    rises = 1e-9 + T * np.arange(20)
    with pytest.raises(model.MeasureError):
        model.kick_phases([rises[0] + 0.5 * T], rises)
    with pytest.raises(model.MeasureError):
        model.kick_phases([2e-9], rises[::-1])


# ISF series

def test_fourier_fit_known_series():
    phases = (0.618 * np.arange(40)) % 1
    truth = [100.0, -800.0, 450.0, 30.0, -20.0]
    values = model.fourier_value(truth, phases)
    assert model.fourier_fit(phases, values, 2) == pytest.approx(truth, rel=1e-9)
    assert model.fourier_value(truth, [0.25])[0] == pytest.approx(100.0 + 450.0 - 30.0)


def test_fourier_fit_garbled():
    with pytest.raises(model.MeasureError):
        model.fourier_fit([0.1, 0.2, 0.3], [1.0, 2.0, 3.0], 2)
    with pytest.raises(model.MeasureError):
        model.fourier_fit(np.linspace(0, 1, 10), np.full(9, 1.0), 2)
    with pytest.raises(model.MeasureError):
        model.fourier_fit(np.linspace(0, 1, 10), np.append(np.ones(9), np.nan), 2)


def test_linearity():
    phases = (0.618 * np.arange(40)) % 1
    charges = np.where(np.arange(40) % 2 == 0, 1.0, -1.0)
    isf = model.fourier_value([0.0, 1000.0, 300.0, 50.0, 0.0], phases)
    assert model.linearity_pct(phases, isf, charges, 4) == pytest.approx(0.0, abs=1e-9)
    # positive kicks twice as sensitive: shared 1.5, sign term 0.5, a third of the ISF
    doubled = np.where(charges > 0, 2 * isf, isf)
    assert model.linearity_pct(phases, doubled, charges, 4) == pytest.approx(100 / 3, rel=1e-6)
    assert model.linearity_pct(phases, np.where(charges < 0, 2 * isf, isf), charges, 4) == pytest.approx(
        100 / 3, rel=1e-6)


def test_linearity_garbled():
    phases = (0.618 * np.arange(40)) % 1
    isf = model.fourier_value([0.0, 1000.0, 300.0], phases)
    with pytest.raises(model.MeasureError):
        model.linearity_pct(phases, isf, np.ones(40), 4)
    with pytest.raises(model.MeasureError):
        model.linearity_pct(phases[:12], isf[:12], np.where(np.arange(12) % 2 == 0, 1.0, -1.0), 4)
    with pytest.raises(model.MeasureError):
        model.linearity_pct(phases, isf, np.zeros(40), 4)


# Noise and jitter

def test_white_flicker_known_answer():
    frequencies = np.logspace(6, 9, 13)
    white, flicker = model.white_flicker(frequencies, 4e-16 + 3e-10 / frequencies)
    assert white == pytest.approx(4e-16, rel=1e-9)
    assert flicker == pytest.approx(3e-10, rel=1e-9)


@pytest.mark.parametrize("psd", [
    4e-16 / (1 + (np.logspace(6, 9, 13) / 1e8) ** 2),
    np.append(np.full(12, 4e-16), np.nan),
    np.append(np.full(12, 4e-16), -1e-16),
    np.full(12, 4e-16),
])
def test_white_flicker_garbled(psd):
    with pytest.raises(model.MeasureError):
        model.white_flicker(np.logspace(6, 9, 13), psd)


def test_ring_jitter_known_answer():
    # one node, ISF H cos(2 pi phase), white noise current N: sigma^2 = T H^2 N / 4 by hand
    height, current_psd = 1e3, 4e-22
    phases = (np.arange(16) + 0.5) / 16
    levels = (height * np.cos(2 * np.pi * phases)) ** 2 * current_psd
    variance = model.ring_jitter_variance(T, levels)
    assert variance == pytest.approx(2.5e-26, rel=1e-9)
    assert model.ring_jitter_variance(T, 2 * levels) == pytest.approx(5e-26, rel=1e-9)
    assert model.phase_noise_dbc(F0, variance, 1e6) == pytest.approx(10 * math.log10(1.6e-9), abs=1e-9)


def test_bias_jitter_matches_white_fm():
    # white FM of S Hz^2/Hz gives L = S / (2 f^2) at an offset f
    fm = 1e4
    variance = model.bias_jitter_variance(F0, fm)
    assert variance == pytest.approx(fm / F0 ** 3 / 2, rel=1e-12)
    assert model.phase_noise_dbc(F0, variance, 1e6) == pytest.approx(10 * math.log10(fm / 2e12), abs=1e-9)


@pytest.mark.parametrize("levels", [[], [1e-16, np.nan], [1e-16, -1e-16]])
def test_ring_jitter_garbled(levels):
    with pytest.raises(model.MeasureError):
        model.ring_jitter_variance(T, levels)


def test_jitter_garbled_inputs():
    with pytest.raises(model.MeasureError):
        model.ring_jitter_variance(0.0, [1e-16])
    with pytest.raises(model.MeasureError):
        model.bias_jitter_variance(F0, -1.0)
    with pytest.raises(model.MeasureError):
        model.phase_noise_dbc(F0, 0.0, 1e6)


# Codes near 4 GHz

def band_curve(at_64):
    return [at_64 * 0.9, at_64, at_64 * 1.1]


def test_codes_near_picks_nearest_fine_64_in_both_orders():
    near, far = band_curve(3.99e9), band_curve(4.2e9)
    curves = [band_curve(3.0e9), near, far]
    band, fine = model.codes_near(curves)
    assert band == 1 and 64 < fine < 70
    curves = [band_curve(3.0e9), far, near]
    band, fine = model.codes_near(curves)
    assert band == 2 and 64 < fine < 70


def test_codes_near_interpolates_each_half():
    band, fine = model.codes_near([[3.8e9, 3.9e9, 4.2e9]])
    assert (band, fine) == (0, 64 + round(63 / 3))


def test_codes_near_garbled():
    with pytest.raises(model.MeasureError):
        model.codes_near([[3.0e9, 3.1e9, 3.2e9]])
    with pytest.raises(model.MeasureError):
        model.codes_near([[3.9e9, 4.0e9]])
    with pytest.raises(model.MeasureError):
        model.codes_near([[3.9e9, np.nan, 4.1e9]])


# Parameter file

def full_params():
    values = {name: 1.0 for name in model.PARAMETERS}
    values["trim"] = 6
    return values


def test_write_params(tmp_path):
    conditions = dict(process="tt", vdd=0.7, temp=25, rscale=1.0, cscale=1.0, wire=1.0)
    path = tmp_path / "tt.params"
    model.write_params(path, full_params(), "tt", conditions, "NAIPHASE_CORNER=tt python3 bench/model.py")
    lines = path.read_text().splitlines()
    assert lines[0].startswith("# Generated by bench/model.py")
    assert "NAIPHASE_CORNER=tt python3 bench/model.py" in lines[1] and "tt" in lines[2]
    pairs = [line.split() for line in lines if not line.startswith("#")]
    assert [name for name, _ in pairs] == model.PARAMETERS
    assert all(len(pair) == 2 for pair in pairs)
    assert dict(pairs)["trim"] == "6"
    stated = [lines[k + 1].split()[0] for k, line in enumerate(lines) if line.startswith("# stated")]
    assert sorted(stated) == sorted(model.STATED)


def test_write_params_missing(tmp_path):
    conditions = dict(process="tt", vdd=0.7, temp=25, rscale=1.0, cscale=1.0, wire=1.0)
    values = full_params()
    del values["dco_jitter_cycle_s"]
    with pytest.raises(model.MeasureError):
        model.write_params(tmp_path / "tt.params", values, "tt", conditions, "python3 bench/model.py")
