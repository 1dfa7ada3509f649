"""Tests of the dco bench's measurements and code searches, on synthetic waves and sweeps."""
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import dco  # noqa: E402


def sine(frequency, stop=3e-9, step=1e-12, phase=0.3):
    times = [k * step for k in range(int(stop / step))]
    return times, [math.sin(2 * math.pi * frequency * t + phase) for t in times]


# Synthetic DCO: each band 60 MHz above the last, 0.5 MHz a fine code, trim scales the whole range

def linear_dco(band, fine, trim, base=3.3e9):
    return (base + 60e6 * band + 0.5e6 * fine) * (1 + 0.01 * (trim - 8))


def sweeper(model, log=None):
    def sweep(points):
        if log is not None:
            log.extend(points)
        return [model(*point) for point in points]
    return sweep


# Code bits

def test_bits_are_lsb_first():
    assert dco.bits(5, 5) == [1, 0, 1, 0, 0]
    assert dco.bits(127, 7) == [1] * 7
    assert dco.bits(0, 4) == [0] * 4


@pytest.mark.parametrize("value, count", [(32, 5), (-1, 5), (128, 7), (16, 4)])
def test_bits_refuse_a_code_too_wide(value, count):
    with pytest.raises(dco.MeasureError):
        dco.bits(value, count)


def test_instance_drives_each_pin_from_its_bit():
    text = dco.dco_instance(3, 64, 8)
    high = {line.split()[0] for line in text.splitlines() if line.endswith("{vdd}")}
    assert high == {"Vb0", "Vb1", "Vf6", "Vt3", "Ven"}
    assert "Ven en 0 {0}" in dco.dco_instance(3, 64, 8, enable=False)


# Crossings and frequency

def test_rising_crossings_after_the_given_time():
    times, values = sine(2e9, phase=0.0)
    crossings = dco.rising_crossings(times, values, 1.2e-9)
    assert crossings[0] == pytest.approx(1.5e-9, abs=1e-15)
    assert len(crossings) == 3


def test_frequency_ignores_the_start_up():
    fast_times, fast = sine(5e9, stop=0.5e-9)
    slow_times, slow = sine(4e9, stop=2.6e-9)
    times = fast_times + [t for t in slow_times if t >= 0.5e-9]
    values = fast + [v for t, v in zip(slow_times, slow) if t >= 0.5e-9]
    assert dco.frequency_from_wave(times, values, 0.5e-9) == pytest.approx(4e9, rel=1e-4)


def test_too_few_cycles_fail():
    times, values = sine(1.5e9, stop=2.6e-9)
    with pytest.raises(dco.MeasureError, match="rising crossings"):
        dco.frequency_from_wave(times, values, 0.5e-9)


def test_nan_sample_fails():
    times, values = sine(4e9)
    values[700] = math.nan
    with pytest.raises(dco.MeasureError):
        dco.frequency_from_wave(times, values, 0.5e-9)


def test_time_going_back_fails():
    times, values = sine(4e9)
    times[900], times[901] = times[901], times[900]
    with pytest.raises(dco.MeasureError):
        dco.rising_crossings(times, values, 0.0)


def slow_ring_run(frequency, stops):
    """A fake ngspice run that writes a sine of the deck's own length into its data file."""
    def run(deck, folder):
        text = Path(deck).read_text()
        stop_ns = float(text.split("tran 4p ")[1].split("n")[0])
        stops.append(stop_ns)
        times, values = sine(frequency, stop=stop_ns * 1e-9)
        data = text.split("wrdata ")[1].split()[0]
        Path(folder, data).write_text("".join(f"{a:.6e} {b:.6e}\n" for a, b in zip(times, values)))
        return ""
    return run


def test_slow_ring_runs_again_for_longer(tmp_path, monkeypatch):
    stops = []
    monkeypatch.setattr(dco, "merged_netlist", lambda folder, netlist: Path(netlist))
    monkeypatch.setattr(dco, "fixture_includes", lambda netlist: "")
    monkeypatch.setattr(dco.spice, "run", slow_ring_run(2.2e9, stops))
    assert dco.frequency(tmp_path, "header", "cells", 0, 0, 0) == pytest.approx(2.2e9, rel=1e-3)
    assert stops[0] == dco.STOP_NS and stops[1] > dco.STOP_NS


def test_ring_in_range_runs_once(tmp_path, monkeypatch):
    stops = []
    monkeypatch.setattr(dco, "merged_netlist", lambda folder, netlist: Path(netlist))
    monkeypatch.setattr(dco, "fixture_includes", lambda netlist: "")
    monkeypatch.setattr(dco.spice, "run", slow_ring_run(4.0e9, stops))
    assert dco.frequency(tmp_path, "header", "cells", 0, 0, 0) == pytest.approx(4.0e9, rel=1e-3)
    assert stops == [dco.STOP_NS]


def test_failed_source_stepping_runs_again_with_gmin_stepping(tmp_path, monkeypatch):
    deck = tmp_path / "f.sp"
    deck.write_text(dco.deck("header", "cells", "* body", "", "title"))
    texts = []

    def run(path, folder):
        texts.append(Path(path).read_text())
        if len(texts) == 1:
            (tmp_path / "f.log").write_text("Warning: source stepping failed\nError: Transient op failed\n")
            raise dco.spice.SimError("f.sp: ngspice exited 1")
        return "ok"

    monkeypatch.setattr(dco.spice, "run", run)
    assert dco.run_stepped(deck, tmp_path) == "ok"
    assert dco.GMIN_SKIP in texts[0] and dco.GMIN_SKIP not in texts[1]


def test_other_failures_are_not_run_again(tmp_path, monkeypatch):
    deck = tmp_path / "f.sp"
    deck.write_text(dco.deck("header", "cells", "* body", "", "title"))
    calls = []

    def run(path, folder):
        calls.append(path)
        (tmp_path / "f.log").write_text("Error: no such vector ph0\n")
        raise dco.spice.SimError("f.sp: ngspice exited 1")

    monkeypatch.setattr(dco.spice, "run", run)
    with pytest.raises(dco.spice.SimError):
        dco.run_stepped(deck, tmp_path)
    assert len(calls) == 1


def test_wave_file_reads_two_columns(tmp_path):
    path = tmp_path / "wave.dat"
    path.write_text(" 0.00000000e+00 -1.00000000e-01 \n 4.00000000e-12  2.00000000e-02 \n\n")
    assert dco.read_wave(path) == ([0.0, 4e-12], [-0.1, 0.02])


def test_truncated_wave_file_fails(tmp_path):
    path = tmp_path / "wave.dat"
    path.write_text(" 0.00000000e+00 -1.00000000e-01 \n 4.00000000e-12\n")
    with pytest.raises(dco.MeasureError, match="short line"):
        dco.read_wave(path)


def test_nan_in_wave_file_fails(tmp_path):
    times, values = sine(4e9)
    values[1500] = math.nan
    path = tmp_path / "wave.dat"
    path.write_text("".join(f"{t:.8e} {v:.8e}\n" for t, v in zip(times, values)))
    with pytest.raises(dco.MeasureError):
        dco.frequency_from_wave(*dco.read_wave(path), 0.5e-9)


# Band and fine code search

def test_codes_for_picks_the_band_nearest_fine_64():
    # at trim 8, band 9 puts 3.924 GHz at fine 168 and band 10 at fine 48
    log = []
    band, fine, step = dco.codes_for(3.924e9, None, None, None, 8, sweep=sweeper(linear_dco, log))
    assert (band, fine) == (10, 48)
    assert step == pytest.approx(0.5e6)
    assert all(point[2] == 8 for point in log)


def test_codes_for_rejects_a_falling_fine_line():
    def falling(band, fine, trim):
        return 3.3e9 + 60e6 * band - 0.5e6 * fine
    with pytest.raises(dco.MeasureError, match="not positive"):
        dco.codes_for(4e9, None, None, None, 8, sweep=sweeper(falling))


def test_codes_for_rejects_a_nan_frequency():
    def broken(band, fine, trim):
        return math.nan if band == 16 else linear_dco(band, fine, trim)
    with pytest.raises(dco.MeasureError):
        dco.codes_for(4e9, None, None, None, 8, sweep=sweeper(broken))


def test_codes_for_clamps_fine_at_the_top_of_the_range():
    # The 4.75 GHz searches sit at band 31, where the straight line can run past fine 127.
    top = linear_dco(31, 127, 8)
    assert dco.codes_for(top + 2e6, None, None, None, 8, sweep=sweeper(linear_dco))[:2] == (31, 127)


# Margins from the operating point

def test_margins_from_the_margin_line(tmp_path, monkeypatch):
    monkeypatch.setattr(dco, "merged_netlist", lambda folder, netlist: Path(netlist))
    monkeypatch.setattr(dco, "fixture_includes", lambda netlist: "")
    monkeypatch.setattr(dco.spice, "run", lambda deck, folder: "note\nMARGIN 0.21 0.15 0.12 0.05\n")
    assert dco.margins(tmp_path, "header", "cells", 8) == pytest.approx((60.0, 70.0))

    monkeypatch.setattr(dco.spice, "run", lambda deck, folder: "MARGIN 0.21 nan 0.12 0.05\n")
    with pytest.raises(dco.MeasureError):
        dco.margins(tmp_path, "header", "cells", 8)

    monkeypatch.setattr(dco.spice, "run", lambda deck, folder: "doAnalyses: TRAN\n")
    with pytest.raises(dco.MeasureError, match="missing"):
        dco.margins(tmp_path, "header", "cells", 8)


# Band curves

def test_overlap_failure_is_a_measure_error():
    with pytest.raises(dco.MeasureError):
        dco.overlap_pct([3.5e9, 3.4e9], [3.7e9, 3.6e9])


def test_drift_codes_meet_4ghz_nearest_fine_64():
    low = [3.0e9 + 100e6 * band for band in range(32)]
    high = [f + 150e6 for f in low]
    # band 9 meets 4 GHz at fine 84.7, band 10 at fine 0
    assert dco.drift_codes(low, high) == (9, 85)


def test_drift_codes_skip_a_falling_band():
    # band 1 falls and would otherwise meet 4 GHz at fine 63.5
    low = [3.90e9, 4.10e9, 4.15e9]
    high = [4.154e9, 3.90e9, 4.35e9]
    assert dco.drift_codes(low, high) == (0, 50)


def test_drift_codes_fail_when_no_band_holds_the_target():
    with pytest.raises(dco.MeasureError):
        dco.drift_codes([3.0e9, 3.1e9], [3.2e9, 3.3e9])


def test_drift_codes_fail_on_nan():
    low = [3.90e9, math.nan, 4.05e9]
    high = [4.10e9, 4.15e9, 4.25e9]
    with pytest.raises(dco.MeasureError):
        dco.drift_codes(low, high)


# Trim centring

def test_balance_and_score_in_log_frequency():
    assert dco.balance(3.0e9, 5.0e9) == pytest.approx(math.log(3.5 / 3.0) - math.log(5.0 / 4.75))
    assert dco.trim_score(3.0e9, 5.0e9) == pytest.approx(math.log(5.0 / 4.75))
    assert dco.trim_score(3.4e9, 5.6e9) == pytest.approx(math.log(3.5 / 3.4))


@pytest.mark.parametrize("ends", [(math.nan, 5e9), (3e9, math.inf), (0.0, 5e9), (3e9, -5e9)])
def test_balance_and_score_refuse_bad_range_ends(ends):
    with pytest.raises(dco.MeasureError):
        dco.balance(*ends)
    with pytest.raises(dco.MeasureError):
        dco.trim_score(*ends)


def range_ends(trim, centre=7.6):
    # 3.2 to 5.2 GHz is centred at a scale of 0.99955, which is trim 7.555 for the default centre
    scale = 1 + 0.01 * (trim - centre)
    return 3.2e9 * scale, 5.2e9 * scale


def ends_model(band, fine, trim, centre=7.6):
    low, high = range_ends(trim, centre)
    return low if (band, fine) == (0, 0) else high


def test_search_trim_refines_inside_the_bracket():
    log = []
    trim, found = dco.search_trim(sweeper(ends_model, log))
    assert trim == 8
    assert sorted(found) == [0, 5, 6, 7, 8, 9, 10, 15]
    assert found[8] == pytest.approx(range_ends(8))
    assert {point[:2] for point in log} == {(0, 0), (31, 127)}


def test_search_trim_takes_the_end_when_no_code_centres_the_range():
    trim, found = dco.search_trim(sweeper(lambda b, f, t: ends_model(b, f, t, centre=40)))
    assert trim == 15
    assert sorted(found) == [0, 5, 10, 15]


def test_search_trim_rejects_a_range_that_falls_with_trim():
    def inverted(band, fine, trim):
        return ends_model(band, fine, 16 - trim)
    with pytest.raises(dco.MeasureError, match="does not rise"):
        dco.search_trim(sweeper(inverted))


def test_search_trim_rejects_a_nan_range_end():
    def broken(band, fine, trim):
        return math.nan if trim == 10 and band == 31 else ends_model(band, fine, trim)
    with pytest.raises(dco.MeasureError):
        dco.search_trim(sweeper(broken))


def test_repeated_time_point_is_kept():
    # a step far below the printed precision writes the same time twice
    times, values = sine(4e9)
    times[1200] = times[1199]
    assert dco.frequency_from_wave(times, values, 0.5e-9) == pytest.approx(4e9, rel=1e-3)


# Figures of the whole bench on a synthetic DCO

def test_bench_figures_from_a_synthetic_dco(tmp_path, monkeypatch, capsys):
    def frequency(folder, header, netlist, band, fine, trim, merged=True, temp=None):
        # 100 ppm/K about 25 C
        return linear_dco(band, fine, trim) * (1 + 1e-4 * ((25 if temp is None else temp) - 25))

    for name in ("SIGNOFF_CORNER", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    monkeypatch.setenv("NAIPHASE_CORNER", "tt")
    monkeypatch.setenv("NAIPHASE_RUN", str(tmp_path))
    monkeypatch.setattr(dco.spice, "beside_loop", lambda: None)
    monkeypatch.setattr(dco, "frequency", frequency)
    monkeypatch.setattr(dco, "margins", lambda folder, header, netlist, trim: (55.0, 66.0))
    assert dco.main() == 0
    out = capsys.readouterr().out
    printed = dict(line.split(" = ") for line in out.splitlines() if " = " in line)

    # the range is centred at trim 6.21, and at trim 6 runs 3.2340 to 5.1190 GHz
    assert printed["trim_code"] == "6"
    assert printed["f_low_ghz"] == "3.2340"
    assert printed["f_high_ghz"] == "5.1190"
    # bands overlap by 3.43 MHz, least against band 25's bottom at 4.704 GHz
    assert printed["overlap_pct"] == "0.073"
    assert printed["fine_falling_bands"] == "0"
    assert (printed["tail_margin_mv"], printed["cascode_margin_mv"]) == ("55.0", "66.0")
    assert "# drift at band 12, fine 123, trim 6" in out
    assert printed["drift_pct"] == "1.300"
    assert len((tmp_path / "dco_curves.csv").read_text().splitlines()) == 1 + 64
