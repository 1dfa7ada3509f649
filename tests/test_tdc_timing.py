"""Tests of the stand-in TDC's timing deck and measurement, on synthetic waveforms."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import tdc_timing  # noqa: E402

VDD = 0.7
T = tdc_timing.T_DCO
EDGE = 8e-12
DELAYS = dict(tbuf=25e-12, tclk=31e-12, tconv=34e-12, tsaff=22e-12, tret=14e-12, treg=12e-12)
STOP = tdc_timing.fref_rises()[-1] + 0.9e-9
STEP = 0.25e-12


# Synthetic waveforms

def levels(t, times, start):
    """Logic level toggling at each of times, crossing VDD/2 exactly there."""
    v = np.full_like(t, float(start))
    level = float(start)
    for when in times:
        after = 1.0 - level
        share = np.clip((t - when) / EDGE + 0.5, 0.0, 1.0)
        v = np.where(t > when - EDGE / 2, level + (after - level) * share, v)
        level = after
    return VDD * v


def pulses(t, rises, width):
    times = []
    for rise in rises:
        times += [rise, rise + width]
    return levels(t, times, 0)


def synthetic():
    t = np.arange(0.0, STOP, STEP)
    waves = {"time": t}
    for k in range(8):
        waves[f"v(ph{k})"] = VDD - 0.145 + 0.125 * np.sin(2 * np.pi * (t / T - k / 8))
    wraps = np.arange(0.5 * T, STOP, T)

    rises = np.array(tdc_timing.fref_rises()) + 10e-12
    half = 0.5 / tdc_timing.FREF
    waves["v(fref)"] = pulses(t, rises, half)
    sclk = rises + DELAYS["tbuf"]
    waves["v(xtdc.sclk)"] = pulses(t, sclk, half)
    waves["v(clk)"] = pulses(t, rises + DELAYS["tclk"], half)
    dco_clk = wraps + DELAYS["tconv"]
    waves["v(xtdc.dco_clk)"] = pulses(t, dco_clk, T / 2)

    # samplers follow the sign of their pair at each sampler clock edge
    for k in range(4):
        times, state = [], 0
        for edge in sclk:
            now = int(np.sin(2 * np.pi * (edge / T - k / 8)) > 0)
            if now != state:
                times.append(edge + DELAYS["tsaff"])
                state = now
        waves[f"v(s{k})"] = levels(t, times, 0)

    # retimer two DCO cycles after each reference edge, and a count that steps by 17 and 15
    ckr = np.array([dco_clk[dco_clk > edge][1] for edge in sclk]) + DELAYS["tret"]
    waves["v(ckr)"] = pulses(t, ckr, half)
    counts = [3, 20, 3, 20]
    for bit in range(5):
        times, state = [], 0
        for moment, count in zip(ckr, counts):
            now = (count >> bit) & 1
            if now != state:
                times.append(moment + DELAYS["treg"])
                state = now
        waves[f"v(c{bit})"] = levels(t, times, 0)
    return waves


# Deck

def test_deck_has_sources_instance_and_tran():
    text = tdc_timing.deck_text("/h/header.spice", "/h/cells.spice", "out.dat")
    lines = text.splitlines()
    assert lines[0].startswith("*")
    assert any(line.startswith("Xphases ") and "cml_phases freq=4.000000e+09" in line for line in lines)
    assert any(line.startswith("Vref fref_src 0 pwl(") for line in lines)
    assert "Rref fref_src fref {50*rscale}" in lines
    assert "Vdd vdd 0 {vdd}" in lines
    tdc = [line for line in lines if line.startswith("Xtdc ")]
    assert tdc == ["Xtdc fref ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 s0 s1 s2 s3 c0 c1 c2 c3 c4 clk ckr "
                   "vdd 0 tdc"]
    for k in range(8):
        assert f"Clane_ph{k} ph{k} 0 2.400e-14" in lines
    tran = [line for line in lines if line.startswith(".tran")]
    assert len(tran) == 1 and tran[0].endswith("2.0e-12 uic")
    assert float(tran[0].split()[2]) > tdc_timing.fref_rises()[-1]
    assert any(line.startswith("wrdata out.dat") and "v(xtdc.dco_clk)" in line for line in lines)
    assert ".include /h/header.spice" in lines and ".include /h/cells.spice" in lines


def test_reads_fall_in_the_middle_of_fractions_zero_and_four():
    rises = np.array(tdc_timing.fref_rises()) - np.array(tdc_timing.SHIFTS)
    sclk = rises + tdc_timing.FREF_EDGE / 2 + tdc_timing.STATED_TBUF - tdc_timing.PIN_LAG
    eighths = ((sclk - T / 2) % T) / T * 8
    assert np.allclose(eighths, [0.5, 4.5, 0.5, 4.5])
    assert np.allclose(np.diff(rises) * tdc_timing.F_DCO, [17.5, 14.5, 17.5])


# Measurement

def test_synthetic_delays_come_back():
    pins = tdc_timing.pin_delays(synthetic(), VDD)
    for name, value in DELAYS.items():
        assert pins[name] == pytest.approx(value, abs=0.3e-12), name


def test_stand_in_parameters_take_off_its_own_bridges():
    text = (".model bridge_in adc_bridge(in_low=0 rise_delay=1e-12 fall_delay=1e-12)\n"
            ".model comparator adc_bridge(rise_delay=2e-12)\n"
            ".model bridge_out dac_bridge(out_high={vdd} t_rise=10e-12 t_fall=10e-12)\n"
            ".model bridge_probe dac_bridge(t_rise=2e-12)\n"
            ".model saff d_dff(clk_delay={tsaff} rise_delay=1e-12)\n"
            ".model retimer d_dff(clk_delay={tret} rise_delay=1e-12)\n"
            ".model register d_dff(clk_delay={treg} rise_delay=1e-12)\n")
    fixed = tdc_timing.overheads(text)
    assert fixed["tbuf"] == pytest.approx(2e-12)
    assert fixed["tsaff"] == pytest.approx(5e-12)
    assert fixed["tclk"] == pytest.approx(6e-12)
    assert fixed["tconv"] == pytest.approx(2e-12)
    assert fixed["tret"] == pytest.approx(6e-12)
    assert fixed["treg"] == pytest.approx(1e-12)
    params = tdc_timing.stand_in_delays(DELAYS, fixed)
    assert params["tclk"] == pytest.approx(25e-12)
    text_line = tdc_timing.stand_in_params(params)
    assert text_line.split()[0] == "tbuf=2.3000e-11"
    assert [word.split("=")[0] for word in text_line.split()] == list(tdc_timing.NAMES)


def test_stand_in_file_has_every_model():
    fixed = tdc_timing.overheads()
    assert set(fixed) == set(tdc_timing.NAMES)
    text = tdc_timing.STAND_IN.read_text()
    for name in tdc_timing.NAMES:
        assert f"{name}=" in text and f"{{{name}}}" in text


def test_missing_stand_in_model_raises():
    with pytest.raises(tdc_timing.TimingError):
        tdc_timing.overheads(".model saff d_dff(clk_delay={tsaff} rise_delay=1e-12)\n")


def test_parameter_under_the_bridges_raises():
    fixed = dict.fromkeys(tdc_timing.NAMES, 0.0)
    fixed["tret"] = 14.5e-12
    with pytest.raises(tdc_timing.TimingError, match="tret"):
        tdc_timing.stand_in_delays(DELAYS, fixed)


def test_missing_parameter_raises():
    with pytest.raises(tdc_timing.TimingError):
        tdc_timing.stand_in_params({"tbuf": 2e-11})


def test_missing_crossing_raises():
    waves = synthetic()
    waves["v(xtdc.dco_clk)"] = np.zeros_like(waves["time"])
    with pytest.raises(tdc_timing.TimingError):
        tdc_timing.pin_delays(waves, VDD)


def test_edge_that_never_comes_raises():
    waves = synthetic()
    t = waves["time"]
    late = t > tdc_timing.fref_rises()[1] + 5e-12
    waves["v(s0)"] = np.where(late, waves["v(s0)"][np.argmax(late)], waves["v(s0)"])
    with pytest.raises(tdc_timing.TimingError, match="s0"):
        tdc_timing.pin_delays(waves, VDD)


def test_missing_ckr_edge_raises():
    waves = synthetic()
    t = waves["time"]
    waves["v(ckr)"] = np.where(t > tdc_timing.fref_rises()[-1], 0.0, waves["v(ckr)"])
    with pytest.raises(tdc_timing.TimingError, match="ckr"):
        tdc_timing.pin_delays(waves, VDD)


def test_delay_out_of_range_raises():
    waves = synthetic()
    t = waves["time"]
    waves["v(clk)"] = np.interp(t - 250e-12, t, waves["v(clk)"], left=0.0)
    with pytest.raises(tdc_timing.TimingError, match="clk"):
        tdc_timing.pin_delays(waves, VDD)


def test_garbled_value_raises():
    waves = synthetic()
    waves["v(ckr)"] = waves["v(ckr)"].copy()
    waves["v(ckr)"][100] = np.nan
    with pytest.raises(tdc_timing.TimingError, match="ckr"):
        tdc_timing.pin_delays(waves, VDD)


def test_missing_waveform_raises():
    waves = synthetic()
    del waves["v(c3)"]
    with pytest.raises(tdc_timing.TimingError, match="c3"):
        tdc_timing.pin_delays(waves, VDD)


def test_unparsed_line_in_the_data_raises(tmp_path):
    names = ["time"] + [f"v({name})" for name in tdc_timing.probes()]
    rows = [" ".join(names), " ".join(["0"] * len(names)), " ".join(["1e-12"] * (len(names) - 1))]
    path = tmp_path / "tdc_timing.dat"
    path.write_text("\n".join(rows) + "\n")
    with pytest.raises(tdc_timing.TimingError):
        tdc_timing.measure_waves(path, VDD)
