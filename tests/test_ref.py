"""Tests of the reference bench's loop gain, settling and log readers, on synthetic data."""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import ref  # noqa: E402

FREQ = np.logspace(3, 11, 321)


def two_pole(freq, gain=1e3, first=1e4, second=1e8):
    s = 1j * np.asarray(freq)
    return gain / (1 + s / first) / (1 + s / second)


def two_pole_crossing(gain=1e3, first=1e4, second=1e8):
    low, high = 1e3, 1e11
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(two_pole(middle, gain, first, second)) > 1:
            low = middle
        else:
            high = middle
    return low


# Phase margin

def test_two_pole_margin_and_crossover():
    crossing = two_pole_crossing()
    expected = 180 - math.degrees(math.atan(crossing / 1e4) + math.atan(crossing / 1e8))
    margin, found = ref.phase_margin(FREQ, two_pole(FREQ))
    assert margin == pytest.approx(expected, abs=0.2)
    assert found == pytest.approx(crossing, rel=0.01)


def test_worst_of_three_crossings():
    # log10 |T| = -(x - 1)(x - 2)(x - 3) with x = log10(f / 1 MHz) crosses 1 at 10 MHz, 100 MHz
    # and 1 GHz, where the phase gives margins of 70, 50 and 30 degrees
    x = np.arange(-1.0, 4.0, 0.037)
    freq = 1e6 * 10 ** x
    magnitude = 10 ** (-(x - 1) * (x - 2) * (x - 3))
    phase = np.radians(-90 - 20 * x)
    margin, crossing = ref.phase_margin(freq, magnitude * np.exp(1j * phase))
    assert margin == pytest.approx(30.0, abs=0.5)
    assert crossing == pytest.approx(1e9, rel=0.02)


def test_gain_below_one_at_the_start_fails():
    with pytest.raises(ref.MeasureError, match="first point"):
        ref.phase_margin(FREQ, two_pole(FREQ, gain=0.5))


def test_gain_still_above_one_at_the_end_fails():
    with pytest.raises(ref.MeasureError, match="last point"):
        ref.phase_margin(FREQ[:120], two_pole(FREQ[:120]))


def test_positive_feedback_fails():
    with pytest.raises(ref.MeasureError, match="positive feedback"):
        ref.phase_margin(FREQ, -two_pole(FREQ))


@pytest.mark.parametrize("bad", ["nan", "ragged", "short", "descending"])
def test_bad_sweep_fails(bad):
    freq, gain = FREQ.copy(), two_pole(FREQ)
    if bad == "nan":
        gain[150] = complex(math.nan, 0)
    elif bad == "ragged":
        gain = gain[:-1]
    elif bad == "short":
        freq, gain = freq[:1], gain[:1]
    else:
        freq[150], freq[151] = freq[151], freq[150]
    with pytest.raises(ref.MeasureError):
        ref.phase_margin(freq, gain)


# Start-up settling

def test_settle_time_of_an_exponential():
    time = np.arange(0.0, 60e-9, 5e-12)
    tau = 2e-9
    current = np.where(time < 1e-9, 0.0, 10e-6 * (1 - np.exp(-(time - 1e-9) / tau)))
    expected = tau * math.log(100)
    assert ref.settle_time(time, current, 10e-6, 0.01, 1e-9) == pytest.approx(expected, abs=6e-12)


def test_settle_time_is_zero_when_always_inside():
    time = np.linspace(0.0, 10e-9, 11)
    assert ref.settle_time(time, np.full(11, 10.05e-6), 10e-6, 0.01, 1e-9) == 0.0


def test_settle_time_fails_when_outside_at_the_end():
    time = np.linspace(0.0, 10e-9, 11)
    with pytest.raises(ref.MeasureError, match="end of the run"):
        ref.settle_time(time, np.linspace(0.0, 9e-6, 11), 10e-6, 0.01, 1e-9)


@pytest.mark.parametrize("bad", ["nan", "final", "ragged", "time"])
def test_settle_time_refuses_bad_traces(bad):
    time = np.linspace(0.0, 10e-9, 11)
    value, final = np.full(11, 10e-6), 10e-6
    value[:3] = 0.0
    if bad == "nan":
        value[1] = math.nan
    elif bad == "final":
        final = 0.0
    elif bad == "ragged":
        value = value[:-1]
    else:
        time[5] = time[2]
    with pytest.raises(ref.MeasureError):
        ref.settle_time(time, value, final, 0.01, 0.0)


# Log and data readers

LOG = """Circuit: ctat_ref trim, temperature and supply
Doing analysis at TEMP = 25.000000 and TNOM = 27.000000
iref_trim0 = 7.66012e-06
IREF_TRIM8 = 1.00345e-05
vload_trim8 =  3.1201e-01
No. of Data Rows : 1
"""


def test_read_values_by_lower_case_name():
    found = ref.read_values(LOG, ["iref_trim0", "iref_trim8", "vload_trim8"])
    assert found["iref_trim0"] == pytest.approx(7.66012e-06)
    assert found["iref_trim8"] == pytest.approx(1.00345e-05)
    assert found["vload_trim8"] == pytest.approx(0.31201)


def test_read_values_fail_on_a_missing_or_garbled_value():
    with pytest.raises(ref.MeasureError, match="iref_disabled"):
        ref.read_values(LOG, ["iref_trim0", "iref_disabled"])
    with pytest.raises(ref.MeasureError):
        ref.read_values(LOG.replace("7.66012e-06", "nan"), ["iref_trim0"])
    with pytest.raises(ValueError):
        ref.read_values(LOG.replace("7.66012e-06", "7.66.012e-06"), ["iref_trim0"])
    with pytest.raises(ref.MeasureError):
        ref.read_values("", ["iref_trim0"])


def test_read_columns(tmp_path):
    path = tmp_path / "loop.dat"
    path.write_text(" 1.0e+03  2.0e+02  1.0e+03 -1.0e+00 \n 2.0e+03  1.9e+02  2.0e+03 -3.0e+00 \n")
    rows = ref.read_columns(path, 4)
    assert rows.shape == (2, 4)
    assert rows[1, 3] == -3.0


@pytest.mark.parametrize("text", [" 1.0e+03  2.0e+02\n", " 1.0e+03 2.0e+02\n 2.0e+03 nan\n",
                                  " 1.0e+03 2.0e+02\n 2.0e+03\n", " 1.0e+03 2.0e+02\n 2.0e+03 x\n"])
def test_read_columns_refuse_short_or_garbled_files(tmp_path, text):
    path = tmp_path / "loop.dat"
    path.write_text(text)
    with pytest.raises((ref.MeasureError, ValueError)):
        ref.read_columns(path, 2)


def test_read_columns_refuse_an_empty_file(tmp_path):
    path = tmp_path / "loop.dat"
    path.write_text("")
    with pytest.warns(UserWarning), pytest.raises(ref.MeasureError):
        ref.read_columns(path, 2)


# Trim sources and the broken loop

def test_trim_code_sets_its_bits():
    assert ref.set_trim(5, 0.7).splitlines() == ["alter vt0 dc = 0.7", "alter vt1 dc = 0",
                                                 "alter vt2 dc = 0.7", "alter vt3 dc = 0"]
    sources = [line for line in ref.trim_sources(5).splitlines() if line.startswith("Vt")]
    assert [line.split()[-1] for line in sources] == ["{vdd}", "0", "{vdd}", "0"]


CELL = """.subckt ref_opamp inp inn out en enb pb vdd vss
R1 out vss 1k
.ends ref_opamp
.subckt ctat_ref t0 t1 t2 t3 en iref vdd vss
Xamp x nd pg ent enb pb vdd vss ref_opamp
N1 iref pg vdd vdd pmos_lvt l=20n nfin=4
.ends ctat_ref
"""


def test_loop_netlist_breaks_the_amplifier_output(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CELL)
    path, node = ref.loop_netlist(netlist, tmp_path)
    text = path.read_text()
    assert node == "pg"
    assert text.startswith(CELL)
    for suffix, volts, amps in (("v", 1, 0), ("i", 0, 1)):
        copy = text.split(f".subckt ctat_ref_{suffix} ")[1].split(f".ends ctat_ref_{suffix}")[0]
        assert "Xamp x nd pg_amp ent enb pb vdd vss ref_opamp" in copy
        assert "N1 iref pg vdd vdd" in copy
        assert f"Vloop pg pg_amp dc 0 ac {volts}" in copy
        assert f"Iloop 0 pg_amp dc 0 ac {amps}" in copy


@pytest.mark.parametrize("text", [CELL.replace("ctat_ref", "other_ref"),
                                  CELL.replace("N1 iref", "Xamp2 y nd pg ent enb pb vdd vss ref_opamp\nN1 iref"),
                                  CELL.replace("Xamp x nd pg ent enb pb vdd vss ref_opamp\n", "")])
def test_loop_netlist_needs_one_amplifier_in_ctat_ref(tmp_path, text):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(text)
    with pytest.raises(ref.MeasureError):
        ref.loop_netlist(netlist, tmp_path)


# Figures of the whole bench on a synthetic reference

SECOND_POLES = {0: 1e8, 8: 5e7, 15: 2e8}
TAU = 2e-9


def synthetic_log():
    lines = [f"iref_trim{code} = {8e-6 + 0.4e-6 * code:.6e}" for code in range(16)]
    lines += [f"vload_trim{code} = 0.3" for code in range(16)]
    lines += ["iref_tempm20 = 11.0e-6", "iref_temp25 = 11.2e-6", "iref_temp110 = 11.6e-6",
              "iref_vddlow = 11.1e-6", "iref_vddhigh = 11.3e-6", "iref_ripple = 1.12e-8",
              "iref_disabled = 1e-12"]
    return "\n".join(lines) + "\n"


def fake_run(deck, folder):
    name = Path(deck).name
    if name == "ref_dc.sp":
        return synthetic_log()
    if name == "ref_loop.sp":
        for code, second in SECOND_POLES.items():
            gain = two_pole(FREQ, second=second)
            rows = np.column_stack([FREQ, gain.real, FREQ, gain.imag])
            np.savetxt(Path(folder, f"ref_loop{code}.dat"), rows)
        return ""
    time = np.arange(0.0, ref.TRAN_STOP, 5e-12)
    current = np.where(time < ref.EN_EDGE, 0.0, 11.2e-6 * (1 - np.exp(-(time - ref.EN_EDGE) / TAU)))
    np.savetxt(Path(folder, "ref_tran.dat"), np.column_stack([time, current]))
    return ""


def test_bench_figures_from_synthetic_runs(tmp_path, monkeypatch, capsys):
    for name in ("SIGNOFF_CORNER", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    monkeypatch.setenv("NAIPHASE_CORNER", "tt")
    monkeypatch.setenv("NAIPHASE_RUN", str(tmp_path))
    monkeypatch.setattr(ref.spice, "run", fake_run)
    assert ref.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())

    assert printed["iref_ua_trim8"] == "11.2000"
    assert printed["trim_monotonic"] == "1"
    assert printed["trim_step_min_pct"] == printed["trim_step_max_pct"] == "3.571"
    assert printed["iref_tc_ppm_per_k"] == "412.1"
    assert printed["iref_vdd_sens_pct_per_v"] == "44.643"
    assert printed["iref_vdd_sens_100mhz_pct_per_v"] == "0.10"
    assert printed["iref_na_disabled"] == "0.0010"
    assert float(printed["startup_ns"]) == pytest.approx(TAU * math.log(100) * 1e9, abs=0.01)

    margins = {}
    for code, second in SECOND_POLES.items():
        crossing = two_pole_crossing(second=second)
        margins[code] = 180 - math.degrees(math.atan(crossing / 1e4) + math.atan(crossing / second))
        assert float(printed[f"phase_margin_deg_trim{code}"]) == pytest.approx(margins[code], abs=0.2)
    assert float(printed["phase_margin_deg"]) == pytest.approx(margins[8], abs=0.2)


def test_bench_fails_when_the_start_up_ends_off_the_dc_point(tmp_path, monkeypatch):
    def low_start(deck, folder):
        out = fake_run(deck, folder)
        if Path(deck).name == "ref_tran.sp":
            rows = np.loadtxt(Path(folder, "ref_tran.dat"))
            rows[:, 1] *= 0.95
            np.savetxt(Path(folder, "ref_tran.dat"), rows)
        return out
    for name in ("SIGNOFF_CORNER", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    monkeypatch.setenv("NAIPHASE_CORNER", "tt")
    monkeypatch.setenv("NAIPHASE_RUN", str(tmp_path))
    monkeypatch.setattr(ref.spice, "run", low_start)
    with pytest.raises(ref.MeasureError, match="start-up ends"):
        ref.main()
