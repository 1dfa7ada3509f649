"""Tests of the pushing bench's measurements, on synthetic rings, supplies and logs."""
import csv
import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import pushing  # noqa: E402

F0 = 4e9
VDD = 0.7
OMEGA = 2 * math.pi * pushing.RIPPLE_FREQ


# Synthetic ring and supply

def ring(times, f0=F0, deviation=0.0):
    """ph0 and ph4 of a ring at f0 + deviation * sin(omega t)."""
    phase = 2 * math.pi * f0 * times - deviation / pushing.RIPPLE_FREQ * np.cos(OMEGA * times)
    half = 0.1 * np.sin(phase)
    return 0.45 + half, 0.45 - half


def ripple_wave(deviation, lag_deg=30.0, stop=pushing.RIPPLE_STOP):
    times = np.arange(0.0, stop + 50e-12, 0.9e-12)
    ph0, ph4 = ring(times, deviation=deviation)
    wave = {"time": times, "v(ph0)": ph0, "v(ph4)": ph4,
            "v(vdd)": VDD + pushing.RIPPLE * np.sin(OMEGA * times)}
    for _, vector, scale in pushing.BIAS_PROBES:
        mean, size = (0.35, 2e-3) if scale == 1e3 else (10e-6, 0.1e-6)
        wave[vector] = mean + size * np.sin(OMEGA * times - math.radians(lag_deg))
    return wave


def write_wrdata(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.10e}" for value in row) for row in rows]
    Path(path).write_text("\n".join(lines) + "\n")


# Sine fit

def test_fit_sine_finds_a_tone_over_a_drift():
    times = np.linspace(0.0, 30e-9, 3001)
    values = 0.2 + 3e6 * times + 1.5 * np.sin(OMEGA * times + 0.4)
    amplitude, phase, residual = pushing.fit_sine(times, values, pushing.RIPPLE_FREQ)
    assert amplitude == pytest.approx(1.5, rel=1e-9)
    assert phase == pytest.approx(0.4, abs=1e-9)
    assert residual < 1e-9


def test_fit_sine_phase_is_against_a_sine():
    times = np.linspace(0.0, 30e-9, 3001)
    _, phase, _ = pushing.fit_sine(times, np.cos(OMEGA * times), pushing.RIPPLE_FREQ, order=0)
    assert phase == pytest.approx(math.pi / 2, abs=1e-9)


def test_fit_sine_needs_enough_samples():
    times = np.linspace(0.0, 10e-9, 7)
    with pytest.raises(pushing.MeasureError, match="too few"):
        pushing.fit_sine(times, np.sin(OMEGA * times), pushing.RIPPLE_FREQ)


def test_fit_sine_refuses_nan():
    times = np.linspace(0.0, 30e-9, 301)
    values = np.sin(OMEGA * times)
    values[40] = math.nan
    with pytest.raises(pushing.MeasureError):
        pushing.fit_sine(times, values, pushing.RIPPLE_FREQ)


# Edges and excess phase

def test_output_rises_after_the_given_time():
    times = np.arange(0.0, 4e-9, 0.9e-12)
    ph0, ph4 = ring(times)
    rises = pushing.output_rises({"time": times, "v(ph0)": ph0, "v(ph4)": ph4}, 0.9e-9)
    assert rises[0] == pytest.approx(1e-9, abs=0.01e-12)
    assert np.diff(rises) == pytest.approx(np.full(len(rises) - 1, 1 / F0), abs=0.01e-12)


def test_output_rises_fail_when_the_ring_stops():
    times = np.arange(0.0, 4e-9, 0.9e-12)
    ph0, ph4 = ring(times)
    stopped = times > 1.5e-9
    ph0[stopped], ph4[stopped] = 0.46, 0.44
    with pytest.raises(pushing.MeasureError, match="rising crossings"):
        pushing.output_rises({"time": times, "v(ph0)": ph0, "v(ph4)": ph4}, 0.0)


def test_output_rises_fail_on_nan():
    times = np.arange(0.0, 4e-9, 0.9e-12)
    ph0, ph4 = ring(times)
    ph0[2000] = math.nan
    with pytest.raises(ValueError):
        pushing.output_rises({"time": times, "v(ph0)": ph0, "v(ph4)": ph4}, 0.0)


def test_excess_phase_of_a_modulated_edge_train():
    index = np.arange(200)
    clean = 1e-9 + index / F0
    # even about the middle edge, so the straight line takes only its mean
    error = 2e-12 * np.cos(OMEGA * (clean - clean.mean()))
    found, period = pushing.excess_phase(clean + error)
    assert period == pytest.approx(1 / F0, rel=1e-9)
    assert found == pytest.approx(error - error.mean(), abs=1e-18)


@pytest.mark.parametrize("rises", [[1e-9, 1.25e-9], [1e-9, 1.25e-9, math.nan, 1.75e-9],
                                   [1e-9, 1.5e-9, 1.25e-9, 1.75e-9]])
def test_excess_phase_refuses_bad_edges(rises):
    with pytest.raises(pushing.MeasureError):
        pushing.excess_phase(np.array(rises))


# Static frequency

def fake_ring(f_of_supply, start=None):
    def run_dco(folder, header, cells, fixtures, band, fine, supply, stop, vectors, name, split=None):
        times = np.arange(0.0, stop, 0.9e-12)
        ph0, ph4 = ring(times, f0=f_of_supply(supply))
        if start is not None:
            # a different ring before 5 ns, as after the kick
            early = times < start
            ph0[early], ph4[early] = ring(times[early], f0=3e9)
        return {"time": times, "v(ph0)": ph0, "v(ph4)": ph4}
    return run_dco


def test_static_frequency_after_settling(monkeypatch):
    monkeypatch.setattr(pushing, "run_dco", fake_ring(lambda supply: 4e9 + 300e6 * (supply - VDD), 4e-9))
    low = pushing.static_frequency(None, None, None, None, 10, 64, VDD - 0.01, "low")
    high = pushing.static_frequency(None, None, None, None, 10, 64, VDD + 0.01, "high")
    assert (high - low) / 0.02 == pytest.approx(300e6, rel=1e-3)


def test_static_frequency_refuses_unsettled_periods(monkeypatch):
    def chirp(folder, header, cells, fixtures, band, fine, supply, stop, vectors, name, split=None):
        times = np.arange(0.0, stop, 0.9e-12)
        half = 0.1 * np.sin(2 * math.pi * (4e9 + 2e16 * times) * times)
        return {"time": times, "v(ph0)": 0.45 + half, "v(ph4)": 0.45 - half}
    monkeypatch.setattr(pushing, "run_dco", chirp)
    with pytest.raises(pushing.MeasureError, match="not settled"):
        pushing.static_frequency(None, None, None, None, 10, 64, VDD, "chirp")


# Ripple run

def test_dynamic_pushing_on_a_modulated_ring(tmp_path, monkeypatch):
    # 1 GHz/V on a 5 mV ripple moves the ring by 5 MHz, so the edges wander 1.99 ps either way
    deviation = 1e9 * pushing.RIPPLE
    monkeypatch.setattr(pushing, "run_dco", lambda *args, **kwargs: ripple_wave(deviation))
    result = pushing.dynamic_pushing(tmp_path, None, None, None, 10, 64, VDD)

    assert result["f0"] == pytest.approx(F0, rel=1e-4)
    assert result["deviation"] == pytest.approx(deviation, rel=3e-3)
    assert result["amplitude"] == pytest.approx(deviation / (OMEGA * F0), rel=3e-3)
    assert result["supply_phase"] == pytest.approx(0.0, abs=1e-6)
    assert result["edges"] == pytest.approx(pushing.RIPPLE_PERIODS / pushing.RIPPLE_FREQ * F0, abs=2)
    size, mean, lag, scale = result["bias"]["vbp"]
    assert (size, mean, lag) == pytest.approx((2.0, 350.0, 30.0), rel=1e-4)
    size, mean, lag, scale = result["bias"]["iref"]
    assert (size, mean, lag) == pytest.approx((0.1, 10.0, 30.0), rel=1e-4)

    with open(tmp_path / "excess_phase.csv") as handle:
        rows = list(csv.DictReader(handle))
    assert len(rows) == result["edges"]
    assert all(abs(float(row["vdd_mv"]) - 700) <= 5.0 for row in rows)


def test_dynamic_pushing_over_two_periods(tmp_path, monkeypatch):
    deviation = 1e9 * pushing.RIPPLE
    stops = []

    def run_dco(folder, header, cells, fixtures, band, fine, supply, stop, *args, **kwargs):
        stops.append(stop)
        return ripple_wave(deviation, stop=stop)
    monkeypatch.setattr(pushing, "run_dco", run_dco)
    result = pushing.dynamic_pushing(tmp_path, None, None, None, 10, 64, VDD, periods=2)
    assert stops == [pytest.approx(pushing.RIPPLE_START + 2 / pushing.RIPPLE_FREQ)]
    assert result["deviation"] == pytest.approx(deviation, rel=3e-3)
    assert result["edges"] == pytest.approx(2 / pushing.RIPPLE_FREQ * F0, abs=2)


def test_dynamic_pushing_fails_when_the_ring_stops(tmp_path, monkeypatch):
    def stopping(*args, **kwargs):
        wave = ripple_wave(5e6)
        stopped = wave["time"] > 20e-9
        wave["v(ph0)"][stopped], wave["v(ph4)"][stopped] = 0.46, 0.44
        return wave
    monkeypatch.setattr(pushing, "run_dco", stopping)
    with pytest.raises(pushing.MeasureError, match="stopped"):
        pushing.dynamic_pushing(tmp_path, None, None, None, 10, 64, VDD)


# Bias slopes from the DC sweep

def fake_sweep(supplies):
    def run(deck, folder):
        data = re.search(r"^wrdata (\S+)", Path(deck).read_text(), re.M).group(1)
        columns = {"v-sweep": np.asarray(supplies)}
        for k, (_, vector, scale) in enumerate(pushing.BIAS_PROBES):
            # slope of k + 1 printed units a volt
            columns[vector] = 0.3 + (k + 1) / scale * (np.asarray(supplies) - VDD)
        write_wrdata(Path(folder, data), columns)
        return ""
    return run


def test_static_bias_slopes(tmp_path, monkeypatch):
    monkeypatch.setattr(pushing.spice, "run", fake_sweep([0.69, 0.70, 0.71]))
    slopes = pushing.static_bias(tmp_path, "header", "cells", 10, 64, VDD)
    assert [slopes[name] for name, _, _ in pushing.BIAS_PROBES] == \
        pytest.approx([k + 1 for k in range(len(pushing.BIAS_PROBES))], rel=1e-6)


def test_static_bias_refuses_a_non_monotonic_sweep(tmp_path, monkeypatch):
    monkeypatch.setattr(pushing.spice, "run", fake_sweep([0.69, 0.71, 0.70]))
    with pytest.raises(ValueError, match="does not increase"):
        pushing.static_bias(tmp_path, "header", "cells", 10, 64, VDD)


def test_static_bias_refuses_a_short_sweep(tmp_path, monkeypatch):
    monkeypatch.setattr(pushing.spice, "run", fake_sweep([0.695, 0.700]))
    with pytest.raises(pushing.MeasureError, match="spans only"):
        pushing.static_bias(tmp_path, "header", "cells", 10, 64, VDD)


# Cascode margins

def margin_log(value="0.125"):
    return "\n".join(["Circuit: dco cascode margins"]
                     + [f"MARGIN {label} {value}" for label, *_ in pushing.CASCODES]) + "\n"


def test_cascode_margins_in_millivolts(tmp_path, monkeypatch):
    monkeypatch.setattr(pushing.spice, "run", lambda deck, folder: margin_log())
    found = pushing.cascode_margins(tmp_path, "header", "cells", 10, 64, 8, VDD, "margins")
    assert found == pytest.approx({label: 125.0 for label, *_ in pushing.CASCODES})


def test_cascode_margins_refuse_a_missing_or_nan_line(tmp_path, monkeypatch):
    short = "\n".join(margin_log().splitlines()[:-1])
    monkeypatch.setattr(pushing.spice, "run", lambda deck, folder: short)
    with pytest.raises(pushing.MeasureError, match="missing"):
        pushing.cascode_margins(tmp_path, "header", "cells", 10, 64, 8, VDD, "margins")
    monkeypatch.setattr(pushing.spice, "run", lambda deck, folder: margin_log("nan"))
    with pytest.raises(pushing.MeasureError):
        pushing.cascode_margins(tmp_path, "header", "cells", 10, 64, 8, VDD, "margins")


# Reference path delay

def fake_tdc(delay, slope_s_per_v, stop_edge=None):
    """fref through a buffer whose delay moves with the instantaneous vdd of the deck."""
    def run(deck, folder):
        text = Path(deck).read_text()
        data = re.search(r"^wrdata (\S+)", text, re.M).group(1)
        supply = re.search(r"^Vdd vdd 0 (.+)$", text, re.M).group(1)
        stop = float(re.search(r"^tran \S+ (\S+)", text, re.M).group(1))
        times = np.arange(0.0, stop, 0.7e-12)
        if supply.startswith("sin("):
            vdd = VDD + pushing.RIPPLE * np.sin(OMEGA * times)
        else:
            vdd = np.full_like(times, float(supply))
        rises = pushing.FREF_EDGE / 2 + 1 / (4 * pushing.FREF) + np.arange(10) / pushing.FREF
        rises = rises[rises < stop - 0.2e-9]
        fref = np.zeros_like(times)
        sclk = np.zeros_like(times)
        for rise in rises:
            fref = np.maximum(fref, np.clip((times - rise) / 20e-12 + 0.5, 0, 1)
                              - np.clip((times - rise - 2e-9) / 20e-12 + 0.5, 0, 1))
            if stop_edge is not None and rise > stop_edge:
                continue
            late = rise + delay + slope_s_per_v * (np.interp(rise, times, vdd) - VDD)
            sclk = np.maximum(sclk, np.clip((times - late) / 15e-12 + 0.5, 0, 1)
                              - np.clip((times - late - 1e-9) / 15e-12 + 0.5, 0, 1))
        write_wrdata(Path(folder, data), {"time": times, "v(fref)": VDD * fref,
                                          "v(xtdc.sclk)": vdd * sclk, "v(vdd)": vdd})
        return ""
    return run


def test_tdc_delays_from_pin_to_sampler_clock(tmp_path, monkeypatch):
    monkeypatch.setattr(pushing.spice, "run", fake_tdc(40e-12, 0.0))
    edges, delays = pushing.tdc_delays(tmp_path, "header", "cells", VDD, VDD, pushing.TDC_STATIC_STOP, "tdc")
    # fref rises at 1, 5 and 9 ns, and the first edge is dropped
    assert len(edges) == 3 - pushing.TDC_SKIP
    assert delays == pytest.approx(np.full(len(delays), 40e-12), abs=0.01e-12)


def test_tdc_delays_of_a_short_run_keep_the_first_edge(tmp_path, monkeypatch):
    monkeypatch.setattr(pushing.spice, "run", fake_tdc(40e-12, 0.0))
    edges, delays = pushing.tdc_delays(tmp_path, "header", "cells", VDD, VDD, 5.25e-9, "tdc", skip=0)
    assert edges == pytest.approx([1e-9, 5e-9], abs=0.05e-9)
    assert delays == pytest.approx([40e-12, 40e-12], abs=0.01e-12)


def test_tdc_delays_fail_without_a_sampler_edge(tmp_path, monkeypatch):
    monkeypatch.setattr(pushing.spice, "run", fake_tdc(40e-12, 0.0, stop_edge=5e-9))
    with pytest.raises(pushing.MeasureError, match="no sampler clock edge"):
        pushing.tdc_delays(tmp_path, "header", "cells", VDD, VDD, pushing.TDC_STATIC_STOP, "tdc")


def test_tdc_part_prints_the_delay_pushing(tmp_path, monkeypatch, capsys):
    # 2 ps/mV on the buffer gives 2 * 5 mV * 2 ps/mV = 20 ps peak to peak at 100 MHz
    monkeypatch.setattr(pushing.spice, "run", fake_tdc(40e-12, 2e-9))
    pushing.tdc_part(tmp_path, "header", "cells", VDD)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["tdc_delay_static_ps_per_mv"]) == pytest.approx(2.0, abs=1e-3)
    assert float(printed["tdc_delay_100mhz_pp_ps"]) == pytest.approx(20.0, abs=0.01)
    assert float(printed["tdc_delay_mean_ps"]) == pytest.approx(40.0, abs=10.0)


# Code pins and the split level

def test_code_pins_lsb_first_with_enable():
    pins = pushing.code_pins(5, 64, 8).split()
    assert len(pins) == 17
    high = [k for k, pin in enumerate(pins) if pin == "vdd"]
    assert high == [0, 2, 5 + 6, 12 + 3, 16]
    assert set(pins) == {"vdd", "0"}


def test_split_level_moves_only_the_named_instances():
    text = pushing.split_level(pushing.SIDES["reference"])
    lines = {line.split()[0].lower(): line for line in text.splitlines() if line.split()}
    assert lines[".subckt"].split()[1] == "dco_split"
    assert lines[".subckt"].split()[-1] == "vdd_quiet"
    assert "vdd" in lines["xref"].split() and "vdd_quiet" not in lines["xref"].split()
    for name in ("xring", "xband", "xfine", "xload", "xbuf0"):
        assert "vdd_quiet" in lines[name].split()
        assert "vdd" not in lines[name].split()
    assert lines[".ends"] == ".ends dco_split"


def level_without(tmp_path, instance):
    text = (pushing.spice.ROOT / "spice" / "dco.sp").read_text()
    kept = [line for line in text.splitlines() if not line.lower().startswith(instance + " ")]
    (tmp_path / "dco.sp").write_text("\n".join(kept) + "\n")
    return tmp_path


@pytest.mark.parametrize("side", ["ring", "reference"])
def test_split_level_refuses_a_level_that_lost_an_instance(tmp_path, monkeypatch, side):
    monkeypatch.setattr(pushing, "level_dir", level_without(tmp_path, "xload"))
    with pytest.raises(pushing.MeasureError, match="split table"):
        pushing.split_level(pushing.SIDES[side])


def test_split_level_refuses_an_empty_level(tmp_path, monkeypatch):
    (tmp_path / "dco.sp").write_text("")
    monkeypatch.setattr(pushing, "level_dir", tmp_path)
    with pytest.raises(pushing.MeasureError):
        pushing.split_level(pushing.SIDES["ring"])


def test_split_deck_puts_the_lane_loads_with_the_ring():
    def loads(moving):
        deck = pushing.dco_deck("header", "cells", "", 10, 64, VDD, 1e-9, ["v(ph0)"], "run.dat", "split",
                                (moving, VDD))
        return [line for line in deck.splitlines() if line.startswith(("Xsaff", "Xdiv", "Xc2c"))]
    assert all("vdd_quiet" in line.split() for line in loads(pushing.SIDES["reference"]))
    assert all("vdd_quiet" not in line.split() for line in loads(pushing.SIDES["ring"]))


# Figures of the dco part

SPLIT_SLOPES = {"ring": 250e6, "reference": 30e6, "dacs": 20e6, "band_dac": 15e6, "fine_dac": 5e6}


def test_dco_part_prints_the_pushing_figures(monkeypatch, capsys):
    def static_frequency(folder, header, cells, fixtures, band, fine, supply, name, split=None):
        if split is None:
            slope = 300e6
        else:
            slope = next(SPLIT_SLOPES[side] for side, moving in pushing.SIDES.items() if moving == split[0])
        return 4e9 + slope * (supply - VDD)

    ripple = dict(f0=4e9, deviation=2e6, amplitude=1e-12, freq_phase=0.0, freq_residual=1e5,
                  time_residual=1e-14, edges=120, supply_phase=0.0,
                  bias={name: (2.0, 350.0, 30.0, scale) for name, _, scale in pushing.BIAS_PROBES})
    margins = {label: 100.0 for label, *_ in pushing.CASCODES}
    monkeypatch.setattr(pushing.dco, "fixture_includes", lambda netlist: "")
    monkeypatch.setattr(pushing.dco, "codes_for", lambda *args, **kwargs: (10, 64, 0.5e6))
    monkeypatch.setattr(pushing, "cascode_margins", lambda *args: dict(margins))
    monkeypatch.setattr(pushing, "static_frequency", static_frequency)
    monkeypatch.setattr(pushing, "static_bias", lambda *args: {name: 2.5 for name, _, _ in pushing.BIAS_PROBES})
    monkeypatch.setattr(pushing, "dynamic_pushing", lambda *args: ripple)
    pushing.dco_part(None, None, "cells", None, VDD)

    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert printed["pushing_static_mhz_per_v"] == "300.0"
    assert printed["pushing_100mhz_mhz_per_v"] == "400.0"
    assert printed["pushing_ratio_100mhz_to_static"] == "1.333"
    for side, slope in SPLIT_SLOPES.items():
        assert printed[f"pushing_static_{side}_only_mhz_per_v"] == f"{slope / 1e6:.1f}"
    assert printed["dco_supply_jitter_pp_ps"] == "2.000"
    # 2 MHz at 100 MHz on a 4 GHz ring moves the edges 0.796 ps either way
    assert printed["dco_supply_jitter_from_pushing_pp_ps"] == "1.592"
    assert printed["vbp_100mhz_lag_deg"] == "30.0"
    assert printed["vbp_static_mv_per_mv"] == "0.0025"
    assert printed["margin_band_unit_bit4_at_top_mv"] == "100.0"
    assert "margin_band_unit_bit4_at_codes_mv" not in printed
    assert printed["margin_fine_unit_bit6_at_codes_mv"] == "100.0"
