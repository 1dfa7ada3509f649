"""Tests of the noise budget's equations on sources and loops with known answers."""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "budget"))
import noise_budget as nb  # noqa: E402

FREF = 250e6
F0 = 4e9


def proportional_loop(gain, f):
    """Loop of proportional gain only and no latency: H = g z^-1 / (1 - (1 - g) z^-1)."""
    return nb.transfers(nb.open_loop(f, FREF, gain, 1.0, latency=1, integral_ratio=0.0))


SOURCES = dict(ring_jitter_s=0.3e-12, line_white=7e5, line_corner=46e6, line_flicker=6e10, ref_jitter_s=0.2e-12,
               fine_step_hz=2.4e6)


def budget_terms(f, **changes):
    low, high = nb.transfers(nb.open_loop(f, FREF, 0.05e12, 2.4e-12, latency=2))
    sources = dict(SOURCES, detector_psd=np.full(len(f), 2e-24))
    sources.update(changes)
    output = nb.output_spectra(f, F0, FREF, low, high, sources)
    return {name: nb.integrated_rms(f, psd) for name, psd in output.items()}


# Loop and integration

def test_white_source_through_known_loop_gives_its_noise_bandwidth():
    gain = 0.2
    f = np.linspace(1.0, FREF / 2, 200001)
    low, _ = proportional_loop(gain, f)
    level = 1e-24
    # one-sided noise bandwidth of a one-pole sampled loop: (fref / 2) g / (2 - g)
    expected = math.sqrt(level * FREF / 2 * gain / (2 - gain))
    assert nb.integrated_rms(f, level * np.abs(low) ** 2) == pytest.approx(expected, rel=1e-4)


def test_noise_bandwidth_catches_a_factor_of_two_in_gain():
    f = np.linspace(1.0, FREF / 2, 200001)
    low, _ = proportional_loop(0.4, f)
    once = nb.integrated_rms(f, np.abs(low) ** 2)
    assert once ** 2 == pytest.approx(FREF / 2 * 0.4 / 1.6, rel=1e-4)
    assert once ** 2 / (FREF / 2 * 0.2 / 1.8) > 2.2


def test_transfers_add_to_one():
    f = nb.grid()
    low, high = nb.transfers(nb.open_loop(f, FREF, 0.05e12, 2.4e-12, latency=2, dac_tau_s=0.2e-9))
    assert np.allclose(low + high, 1)
    assert abs(low[0]) == pytest.approx(1, abs=1e-3)
    assert abs(high[0]) < 1e-3


def test_bandwidth_of_a_known_loop():
    # g = 0.2: |H|^2 = g^2 / (1 + p^2 - 2 p cos w) with p = 0.8 falls to -3 dB where
    # cos w = (1 + p^2 - g^2 / 10^-0.3) / (2 p), at 8.9 MHz
    f = np.geomspace(1e5, FREF / 2, 20001)
    low, _ = proportional_loop(0.2, f)
    expected = math.acos((1 + 0.64 - 0.04 / 10 ** -0.3) / 1.6) * FREF / (2 * math.pi)
    assert nb.bandwidth_hz(f, low) == pytest.approx(expected, rel=1e-3)


def test_welch_of_white_noise_gives_its_level():
    sigma = 3e-12
    series = np.random.default_rng(5).normal(0, sigma, 400000)
    f, psd = nb.welch(series, FREF, 4000)
    inside = (f > 1e6) & (f < 100e6)
    assert np.mean(psd[inside]) == pytest.approx(2 * sigma ** 2 / FREF, rel=0.03)


def test_flicker_fm_integrates_to_its_closed_form():
    # F / f FM at timing F / ((2 pi f0)^2 f^3), integrated from f1 to f2 with no loop
    f = np.geomspace(1e4, 1e8, 200001)
    psd = nb.timing_from_fm(f, F0, nb.line_flicker_fm(f, 6e10))
    expected = math.sqrt(6e10 / (2 * math.pi * F0) ** 2 / 2 * (1e4 ** -2 - 1e8 ** -2))
    assert nb.integrated_rms(f, psd) == pytest.approx(expected, rel=1e-4)


def test_ring_fm_matches_the_period_jitter():
    # white FM of 2 f0^3 sigma^2 gives a period variance of S_fm / (2 f0^3)
    assert nb.ring_fm(F0, 0.3e-12) / (2 * F0 ** 3) == pytest.approx(0.09e-24)


def test_modulator_pattern_of_one_code():
    step = nb.fine_step_timing(2.4e6, F0, FREF)
    assert step == pytest.approx(2.4e-12)
    assert nb.modulator_timing(2.4e6, F0, FREF) == pytest.approx(2 * step ** 2 / 12 / FREF)


# Sources

def test_factor_of_two_in_a_source_moves_the_total_as_it_must():
    f = nb.grid()
    base = budget_terms(f)
    doubled = budget_terms(f, line_white=2 * SOURCES["line_white"])
    assert doubled["dco_lines_white"] == pytest.approx(math.sqrt(2) * base["dco_lines_white"], rel=1e-9)
    for name in base:
        if name != "dco_lines_white":
            assert doubled[name] == pytest.approx(base[name], rel=1e-12)
    expected = math.sqrt(nb.root_sum_square(base) ** 2 + base["dco_lines_white"] ** 2)
    assert nb.root_sum_square(doubled) == pytest.approx(expected, rel=1e-9)


def test_factor_of_two_in_ring_jitter_and_reference():
    f = nb.grid()
    base = budget_terms(f)
    changed = budget_terms(f, ring_jitter_s=2 * SOURCES["ring_jitter_s"], ref_jitter_s=2 * SOURCES["ref_jitter_s"])
    assert changed["dco_ring"] == pytest.approx(2 * base["dco_ring"], rel=1e-9)
    assert changed["reference"] == pytest.approx(2 * base["reference"], rel=1e-9)


def test_missing_source_fails():
    f = nb.grid()
    with pytest.raises(nb.BudgetError, match="line_flicker"):
        budget_terms(f, line_flicker=None)
    with pytest.raises(nb.BudgetError):
        budget_terms(f, detector_psd=np.full(len(f) - 1, 1e-24))
    with pytest.raises(nb.BudgetError):
        budget_terms(f, ring_jitter_s=float("nan"))


def test_short_or_garbled_series_fails():
    with pytest.raises(nb.BudgetError):
        nb.welch(np.zeros(100), FREF, 4000)
    with pytest.raises(nb.BudgetError):
        nb.welch(np.array([0.0, np.nan] * 5000), FREF, 4000)
    with pytest.raises(nb.BudgetError):
        nb.on_grid(nb.grid(), np.array([0.0, 1e5, 1e9]), np.array([1.0, 1.0, 1.0]))


# Detector

def test_detector_gain_of_linear_and_sign_detectors():
    errors = np.random.default_rng(2).normal(0, 10e-12, 200000)
    assert nb.detector_gain(errors, 3e12 * errors) == pytest.approx(3e12)
    # a sign detector on Gaussian error has gain sqrt(2 / pi) / sigma
    assert nb.detector_gain(errors, np.sign(errors)) == pytest.approx(math.sqrt(2 / math.pi) / 10e-12, rel=0.01)
    with pytest.raises(nb.BudgetError):
        nb.detector_gain(errors, -np.sign(errors))
    with pytest.raises(nb.BudgetError):
        nb.detector_gain(np.zeros(100), np.zeros(100))


def test_proportional_codes_follow_the_logic():
    # GAIN 82: kp = 205 / 256 codes per half step, lock-state gain at ratio 32 is 103 / 256
    assert nb.kp_codes(82) == pytest.approx(205 / 256)
    readings = np.array([1, -1, 3, -1, 1] + [1] * 48 + [-1])
    ratios = np.full(len(readings), 32)
    codes = nb.proportional_codes(readings, ratios, 82) * 256
    assert codes[:3].tolist() == [103, -103, 615]
    # after a larger reading, REACQUIRE cycles of kp
    assert codes[3] == -205 and codes[3 + nb.REACQUIRE - 1] == 205
    assert codes[3 + nb.REACQUIRE] == 103 and codes[-1] == -103
    with pytest.raises(nb.BudgetError):
        nb.proportional_codes(np.array([0, 1]), np.array([64, 64]), 82)
    with pytest.raises(nb.BudgetError):
        nb.kp_codes(0)


# Worst corner

def test_worst_corner_in_both_orders():
    assert nb.worst_corner({"tt": 20.1, "ss": 24.3, "ff": 18.0}) == "ss"
    assert nb.worst_corner({"ff": 18.0, "ss": 24.3, "tt": 20.1}) == "ss"
    assert nb.worst_corner({"tt": 24.3, "ss": 20.1}) == "tt"
    assert nb.worst_corner({"ss": 20.1, "tt": 24.3}) == "tt"
    with pytest.raises(nb.BudgetError):
        nb.worst_corner({"tt": 20.1, "ss": None})
    with pytest.raises(nb.BudgetError):
        nb.worst_corner({})
