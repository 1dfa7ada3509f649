"""Tests of the tdc bench's measurements, on a synthetic TDC with known delays."""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import spice  # noqa: E402
import tdc  # noqa: E402

VDD = 0.7
FREF = 250e6
STEPS = 128.3
F_DCO = STEPS / 8 * FREF
T_DCO = 1 / F_DCO
CYCLES = 12
SCLK_EDGE = 10e-12
SAFF_DELAY = 40e-12
CKR_AFTER_CLOCK = 30e-12
COUNT_DELAY = 60e-12
PHASE_DELAY = 7e-12
CODES = {fraction: code for code, fraction in tdc.THERMOMETER.items()}


# Synthetic waveforms

def ramp_levels(t, times, levels, edge=8e-12):
    """Logic level stepping to levels[k] at times[k], crossing VDD/2 exactly there."""
    v = np.full_like(t, float(levels[0]))
    for when, before, after in zip(times[1:], levels[:-1], levels[1:]):
        share = np.clip((t - when) / edge + 0.5, 0.0, 1.0)
        v = np.where(t > when - edge, before + (after - before) * share, v)
    return VDD * v


def pulses(t, rises, width, edge):
    v = np.zeros_like(t)
    for rise in rises:
        up = np.clip((t - rise) / edge + 0.5, 0.0, 1.0)
        down = np.clip((t - rise - width) / edge + 0.5, 0.0, 1.0)
        v = np.maximum(v, up - down)
    return VDD * v


def synthetic(cycles=CYCLES, count_error_at=None, bubble_at=None, ckr_extra=0.0):
    """Waveforms of a clean TDC, and the delays that the bench must find in them.

    Phase 4 rises through phase 0 at PHASE_DELAY + (k + 1/2) T. The count is the number of
    phase-4 rises before the sampler edge and reaches the pins COUNT_DELAY after ckr, which rises
    CKR_AFTER_CLOCK after the second phase-4 rise following the edge.
    """
    stop = (cycles + 1) / FREF
    t = np.arange(0.0, stop, 0.5e-12)
    edges = 1.045e-9 + np.arange(cycles + 1) / FREF
    edges = edges[edges < stop - 2.2e-9]
    ph4_rises = PHASE_DELAY + (np.arange(int(stop * F_DCO) + 3) + 0.5) * T_DCO

    fractions, counts, ckr = [], [], []
    for index, edge in enumerate(edges):
        last = ph4_rises[ph4_rises < edge][-1]
        fraction = int(math.floor(8 * (edge - last) / T_DCO))
        count = int(np.sum(ph4_rises < edge)) % 32
        if index == count_error_at:
            count = (count + 3) % 32
        fractions.append(fraction)
        counts.append(count)
        ckr.append(ph4_rises[ph4_rises > edge][1] + CKR_AFTER_CLOCK + ckr_extra)
    ckr = np.array(ckr)

    waves = {"time": t}
    waves["v(xtdc.sclk)"] = pulses(t, edges, 2e-9, SCLK_EDGE)
    waves["v(clk)"] = pulses(t, edges + 30e-12, 2e-9 - 30e-12, SCLK_EDGE)
    waves["v(ckr)"] = pulses(t, ckr, 1e-9, SCLK_EDGE)
    arg = 2 * np.pi * F_DCO * (t - PHASE_DELAY)
    waves["v(ph0)"] = 0.55 + 0.1 * np.sin(arg)
    waves["v(ph4)"] = 0.55 - 0.1 * np.sin(arg)

    sampler_times = np.concatenate([[0.0], edges + SAFF_DELAY])
    for bit in range(4):
        levels = [CODES[0][bit]] + [CODES[f][bit] for f in fractions]
        if bubble_at is not None and bit == 1:
            levels[bubble_at + 1] = 1 - CODES[fractions[bubble_at]][1]
        waves[f"v(s{bit})"] = ramp_levels(t, sampler_times, levels)
    count_times = np.concatenate([[0.0], ckr + COUNT_DELAY])
    for bit in range(5):
        levels = [0] + [(count >> bit) & 1 for count in counts]
        waves[f"v(c{bit})"] = ramp_levels(t, count_times, levels)

    changed = [k for k in range(1, len(counts)) if counts[k] != counts[k - 1]]
    expected = dict(
        saff_delay_ps=SAFF_DELAY * 1e12,
        ckr_delay_ns=max(ckr[tdc.SKIP:] - edges[tdc.SKIP:]) * 1e9,
        count_valid_ns=max(ckr[k] + COUNT_DELAY - edges[k] for k in changed if k >= tdc.SKIP) * 1e9,
        sclk_edge_ps=0.8 * SCLK_EDGE * 1e12,
    )
    return waves, expected


def write(path, waves, drop=()):
    names = [name for name in waves if name not in drop]
    table = np.column_stack([waves[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in table]
    Path(path).write_text("\n".join(lines) + "\n")
    return path


@pytest.fixture
def short_run(monkeypatch):
    monkeypatch.setattr(tdc, "CYCLES", CYCLES)


# analyse

def test_known_delays(tmp_path, short_run):
    waves, expected = synthetic()
    result = tdc.analyse(write(tmp_path / "tdc.dat", waves), STEPS, VDD)
    assert result["decode_errors"] == 0
    assert result["saff_delay_ps"] == pytest.approx(expected["saff_delay_ps"], abs=0.5)
    assert result["ckr_delay_ns"] == pytest.approx(expected["ckr_delay_ns"], abs=1e-3)
    assert result["count_valid_ns"] == pytest.approx(expected["count_valid_ns"], abs=1e-3)
    assert result["sclk_edge_ps"] == pytest.approx(expected["sclk_edge_ps"], abs=0.5)


def test_ckr_timed_on_its_rising_edge(tmp_path, short_run):
    # ckr falls 1 ns after it rises, so a fall taken for the rise would read about 1.5 ns
    waves, expected = synthetic(ckr_extra=0.1e-9)
    result = tdc.analyse(write(tmp_path / "tdc.dat", waves), STEPS, VDD)
    assert expected["ckr_delay_ns"] < 0.7
    assert result["ckr_delay_ns"] == pytest.approx(expected["ckr_delay_ns"], abs=1e-3)
    assert result["count_valid_ns"] == pytest.approx(expected["count_valid_ns"], abs=1e-3)


def test_wrong_count_is_a_decode_error(tmp_path, short_run):
    waves, _ = synthetic(count_error_at=6)
    result = tdc.analyse(write(tmp_path / "tdc.dat", waves), STEPS, VDD)
    assert result["decode_errors"] >= 1


def test_bubble_is_a_decode_error(tmp_path, short_run):
    waves, _ = synthetic(bubble_at=5)
    result = tdc.analyse(write(tmp_path / "tdc.dat", waves), STEPS, VDD)
    assert result["decode_errors"] >= 1


def test_wrong_step_count_is_a_decode_error(tmp_path, short_run):
    # the same waveforms read as a DCO of half the frequency
    waves, _ = synthetic()
    result = tdc.analyse(write(tmp_path / "tdc.dat", waves), STEPS / 2, VDD)
    assert result["decode_errors"] >= CYCLES - tdc.SKIP - 2


def test_missing_column_fails(tmp_path, short_run):
    waves, _ = synthetic()
    with pytest.raises(ValueError):
        tdc.analyse(write(tmp_path / "tdc.dat", waves, drop=("v(ckr)",)), STEPS, VDD)


def test_garbled_file_fails(tmp_path, short_run):
    waves, _ = synthetic()
    path = write(tmp_path / "tdc.dat", waves)
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        tdc.analyse(path, STEPS, VDD)


def test_short_run_fails(tmp_path, short_run):
    waves, _ = synthetic(cycles=4)
    with pytest.raises(spice.SimError):
        tdc.analyse(write(tmp_path / "tdc.dat", waves), STEPS, VDD)


def test_missing_file_fails(tmp_path, short_run):
    with pytest.raises(FileNotFoundError):
        tdc.analyse(tmp_path / "none.dat", STEPS, VDD)


# slack and summary

def test_count_slack_known_answer():
    assert tdc.count_slack(0.8) == pytest.approx(0.95 * 1.8 - tdc.SETUP_NS - 0.8, abs=1e-12)
    assert tdc.count_slack(0.8) == pytest.approx(0.8908, abs=1e-4)


@pytest.mark.parametrize("valid", [0.0, -0.1, math.nan])
def test_count_slack_without_edge_fails(valid):
    with pytest.raises(spice.SimError):
        tdc.count_slack(valid)


def figures(ckr, valid, saff=40.0, errors=0):
    return dict(decode_errors=errors, saff_delay_ps=saff, ckr_delay_ns=ckr,
                count_valid_ns=valid, sclk_edge_ps=10.0)


@pytest.mark.parametrize("order", [1, -1])
def test_summary_picks_worst_in_both_orders(order):
    results = {
        "3g1": figures(0.80, 0.85, saff=41.0),
        "3g5": figures(0.62, 0.66, saff=38.0, errors=1),
        "4g0": figures(0.55, 0.60, saff=45.0),
        "5g4": figures(0.50, 0.55, saff=39.0, errors=2),
    }
    results = dict(list(results.items())[::order])
    figure = tdc.summary(results)
    assert figure["decode_errors"] == 3
    assert figure["saff_delay_ps"] == "45.0"
    assert figure["ckr_delay_ns"] == "0.620"
    assert figure["count_valid_ns"] == "0.660"
    assert figure["count_slack_low_ns"] == f"{0.95 * 1.8 - tdc.SETUP_NS - 0.85:.3f}"


@pytest.mark.parametrize("order", [1, -1])
def test_summary_slack_is_least_of_low_cases(order, monkeypatch):
    monkeypatch.setitem(tdc.CASES, "3g3", 105.3)
    results = {"3g1": figures(0.80, 0.85), "3g3": figures(0.70, 0.90), "4g0": figures(0.5, 0.6)}
    results = dict(list(results.items())[::order])
    assert tdc.summary(results)["count_slack_low_ns"] == f"{0.95 * 1.8 - tdc.SETUP_NS - 0.90:.3f}"


def test_summary_without_low_case_fails():
    with pytest.raises(spice.SimError):
        tdc.summary({"4g0": figures(0.5, 0.6), "5g4": figures(0.4, 0.5)})


def test_summary_without_edge_fails():
    with pytest.raises(spice.SimError):
        tdc.summary({"3g1": figures(0.8, 0.85), "4g0": figures(0.0, 0.6)})


# device count

NETLIST = """.subckt inv a y vdd vss
N1 y a vss vss nmos_lvt l=20n nfin=1
N2 y a vdd vdd pmos_lvt l=20n nfin=1
.ends inv
.subckt buf a y vdd vss
X1 a m vdd vss inv
X2 m y vdd vss inv
.ends buf
"""


def test_device_count_known_answer():
    level = (".subckt tdc a y vdd vss\nX1 a m vdd vss buf\nX2 m y vdd vss inv\n"
             "N9 y a vss vss nmos_lvt\n.ends tdc\n")
    assert tdc.device_count([NETLIST, level]) == 7


def test_device_count_missing_cell_fails():
    level = ".subckt tdc a y vdd vss\nX1 a y vdd vss nokit_cell\n.ends tdc\n"
    with pytest.raises(spice.SimError):
        tdc.device_count([NETLIST, level])
