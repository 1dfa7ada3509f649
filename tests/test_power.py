"""Tests of the power bench's cycle average and supply split, on waveforms with known answers."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import power  # noqa: E402

T_REF = 4e-9
VDD = 0.7


def pulsed(t, start, charge, width=50e-12, base=1e-3):
    """A current of base amps plus a square pulse of the given charge at each reference edge."""
    phase = np.mod(t - start, T_REF)
    return base + np.where(phase < width, charge / width, 0.0)


# Known answers

def test_pulsed_current_averages_to_base_plus_charge_rate():
    # 0.37 ps samples do not divide the period, so the window ends fall between samples
    t = np.arange(0.0, 30e-9, 0.37e-12)
    start = 1.3e-9
    current = pulsed(t, start - 10e-12, 2e-12)
    mean = power.cycle_average(t, current, start + 2 * T_REF, start + 5 * T_REF, T_REF)
    assert mean == pytest.approx(1e-3 + 2e-12 / T_REF, rel=2e-3)


def test_sine_over_whole_cycles_leaves_its_offset():
    t = np.linspace(0.0, 20e-9, 40001)
    values = 5e-3 + 4e-3 * np.sin(2 * np.pi * t / T_REF + 0.3)
    mean = power.cycle_average(t, values, 1.1e-9, 1.1e-9 + 3 * T_REF, T_REF)
    assert mean == pytest.approx(5e-3, rel=1e-4)


def test_block_power_is_positive_for_a_sourced_current():
    t = np.linspace(0.0, 12e-9, 2001)
    waves = {"time": t, power.branch("saff"): np.full_like(t, -2e-3),
             power.branch("counter"): np.full_like(t, -1e-3)}
    powers = power.block_powers(waves, VDD, ["saff", "counter"], 1e-9, 1e-9 + 2 * T_REF, T_REF)
    assert powers["saff"] == pytest.approx(1.4e-3)
    assert powers["counter"] == pytest.approx(0.7e-3)


# Windows that must fail

def test_window_of_a_part_cycle_fails():
    t = np.linspace(0.0, 20e-9, 4001)
    with pytest.raises(ValueError, match="not a whole number"):
        power.cycle_average(t, np.ones_like(t), 1e-9, 1e-9 + 2.5 * T_REF, T_REF)


def test_window_of_one_cycle_fails():
    t = np.linspace(0.0, 20e-9, 4001)
    with pytest.raises(ValueError, match="at least 2"):
        power.cycle_average(t, np.ones_like(t), 1e-9, 1e-9 + T_REF, T_REF)


def test_window_past_the_waveform_fails():
    t = np.linspace(0.0, 8e-9, 4001)
    with pytest.raises(ValueError, match="outside"):
        power.cycle_average(t, np.ones_like(t), 1e-9, 1e-9 + 2 * T_REF, T_REF)


# Garbled input

@pytest.mark.parametrize("garble", ["nan", "backwards", "short"])
def test_garbled_waveform_fails(garble):
    t = np.linspace(0.0, 20e-9, 4001)
    values = np.ones_like(t)
    if garble == "nan":
        values[100] = np.nan
    elif garble == "backwards":
        t[200], t[201] = t[201], t[200]
    else:
        values = values[:-1]
    with pytest.raises(ValueError):
        power.cycle_average(t, values, 1e-9, 1e-9 + 2 * T_REF, T_REF)


def test_garbled_wrdata_fails(tmp_path):
    path = tmp_path / "power_waves.dat"
    path.write_text("time fref ph0 ph4 vdd_saff#branch\n0 0 0 0 0\n1e-12 0 0 x 0\n")
    with pytest.raises(ValueError):
        power.figures(path, ["saff"], VDD, 0, 2)


# Supply split

LEVEL = """* two blocks
.subckt pair a b vdd vss
X1 a m vdd vss first
X2 m b vdd vss second
.ends pair
"""


def test_split_puts_each_block_on_its_own_pin():
    text, pins = power.split_supply(LEVEL, "pair", {"x1": "one", "x2": "two"})
    assert pins == ["vdd_one", "vdd_two"]
    assert ".subckt pair_power a b vdd_one vdd_two vss" in text
    assert "X1 a m vdd_one vss first" in text
    assert "X2 m b vdd_two vss second" in text


def test_split_refuses_an_instance_without_a_block():
    with pytest.raises(power.PowerError, match="no block"):
        power.split_supply(LEVEL, "pair", {"x1": "one"})


def test_split_refuses_a_device_on_vdd():
    text = LEVEL.replace("X2 m b vdd vss second", "N1 m b vdd vdd pmos_lvt l=20n nfin=2")
    with pytest.raises(power.PowerError, match="other than an instance"):
        power.split_supply(text, "pair", {"x1": "one"})
