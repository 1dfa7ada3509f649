"""Tests of the model bench's measurements, on synthetic edges, ISFs and noise with known answers."""
import contextlib
import math
import sys
from concurrent.futures import ThreadPoolExecutor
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


# the lines' spectrum of the tt run as it was fitted: white FM through a 21 MHz pole plus flicker FM
LINE_FREQUENCIES = np.logspace(4, 9, 21)
LINE_WHITE, LINE_CORNER, LINE_FLICKER = 1.6e7, 21e6, 2e11


def line_psd(frequencies=LINE_FREQUENCIES, white=LINE_WHITE, corner=LINE_CORNER, flicker=LINE_FLICKER):
    return white / (1 + (frequencies / corner) ** 2) + flicker / frequencies


def test_pole_flicker_known_answer():
    white, corner, flicker, top, miss = model.pole_flicker(LINE_FREQUENCIES, line_psd())
    assert white == pytest.approx(LINE_WHITE, rel=1e-4)
    assert corner == pytest.approx(LINE_CORNER, rel=1e-4)
    assert flicker == pytest.approx(LINE_FLICKER, rel=1e-3)
    assert miss < 1e-4
    # the psd falls to a tenth of its 1 MHz level near 3 fc, so the fit stops at 56 MHz
    assert top == pytest.approx(10 ** 7.75, rel=1e-6)


def test_pole_flicker_factor_of_two_in_white():
    white, corner, _, _, _ = model.pole_flicker(LINE_FREQUENCIES, line_psd(white=2 * LINE_WHITE))
    assert white == pytest.approx(2 * LINE_WHITE, rel=1e-4)
    assert corner == pytest.approx(LINE_CORNER, rel=1e-4)
    _, corner, _, _, _ = model.pole_flicker(LINE_FREQUENCIES, line_psd(corner=2 * LINE_CORNER))
    assert corner == pytest.approx(2 * LINE_CORNER, rel=1e-4)


def test_pole_flicker_leaves_out_a_second_pole():
    # a second pole at 100 MHz is beyond the fitted span's reach only in part, so the miss is
    # seen but the pole near the first corner is kept
    psd = line_psd() / (1 + (LINE_FREQUENCIES / 100e6) ** 2)
    white, corner, _, top, miss = model.pole_flicker(LINE_FREQUENCIES, psd)
    assert white == pytest.approx(LINE_WHITE, rel=0.05)
    assert 0.7 * LINE_CORNER < corner < LINE_CORNER
    assert top < 100e6 and 0.01 < miss < model.FIT_TOLERANCE


@pytest.mark.parametrize("psd", [
    # a shelf from 100 kHz, which no pole and 1/f follow
    LINE_WHITE * (1 + 9 / (1 + (LINE_FREQUENCIES / 1e5) ** 2)) / (1 + (LINE_FREQUENCIES / LINE_CORNER) ** 2),
    # white with no roll-off in the band: the corner lands at the edge
    np.full(21, LINE_WHITE),
    np.append(line_psd()[:-1], np.nan),
    np.append(line_psd()[:-1], -1.0),
    np.append(line_psd()[:-1], 0.0),
    line_psd()[:-1],
    line_psd()[:4],
])
def test_pole_flicker_garbled(psd):
    frequencies = LINE_FREQUENCIES[:len(psd)] if len(psd) == 4 else LINE_FREQUENCIES
    with pytest.raises(model.MeasureError):
        model.pole_flicker(frequencies, psd)


def test_pole_flicker_refuses_falling_frequencies():
    with pytest.raises(model.MeasureError):
        model.pole_flicker(LINE_FREQUENCIES[::-1], line_psd())


def test_line_jitter_limits():
    # a corner far above f0 is white FM, a corner far below it gives W pi fc / 2 of frequency variance
    high = model.line_jitter_variance(F0, LINE_WHITE, 1e15)
    assert high == pytest.approx(model.bias_jitter_variance(F0, LINE_WHITE), rel=1e-5)
    low = model.line_jitter_variance(F0, LINE_WHITE, 1e3)
    assert low == pytest.approx(LINE_WHITE * math.pi * 1e3 / 2 / F0 ** 4, rel=1e-5)
    # and 16 cycles far below the corner are 16^2 times one in variance, far above it 16 times
    assert model.line_jitter_variance(F0, LINE_WHITE, 1e3, 16) == pytest.approx(256 * low, rel=1e-3)
    assert model.line_jitter_variance(F0, LINE_WHITE, 1e15, 16) == pytest.approx(16 * high, rel=1e-5)


def test_line_jitter_known_answer():
    # sinc^2 against the pole, summed numerically at 4 GHz with a 21 MHz corner
    frequencies = np.linspace(0, 2e11, 2_000_001)[1:]
    weight = np.sinc(frequencies / F0) ** 2
    mean_variance = np.trapezoid(line_psd(frequencies, flicker=0.0) * weight, frequencies)
    expected = mean_variance / F0 ** 4
    variance = model.line_jitter_variance(F0, LINE_WHITE, LINE_CORNER)
    assert variance == pytest.approx(expected, rel=2e-3)
    assert model.line_jitter_variance(F0, 2 * LINE_WHITE, LINE_CORNER) == pytest.approx(2 * variance, rel=1e-12)


def test_line_jitter_garbled():
    for args in ((0.0, LINE_WHITE, LINE_CORNER), (F0, -1.0, LINE_CORNER), (F0, LINE_WHITE, 0.0),
                 (F0, LINE_WHITE, LINE_CORNER, 0)):
        with pytest.raises(model.MeasureError):
            model.line_jitter_variance(*args)


# operating point of the bias network

RAW = """Title: * dco bias point
Plotname: Operating Point
Flags: real
No. Variables: 4
No. Points: 1
Variables:
	0	v(vdd)	voltage
	1	v(xdco.xref.rm)	voltage
	2	v(xdco.xref.n21#dnode)	voltage
	3	i(vdd)	current
Values:
 0	7.000000000000000e-01
	3.500000000000000e-01
	6.900000000000000e-01
	-1.000000000000000e-04
"""


def test_operating_point(tmp_path):
    path = tmp_path / "op.raw"
    path.write_text(RAW)
    assert model.operating_point(path) == {"vdd": 0.7, "xdco.xref.rm": 0.35}


@pytest.mark.parametrize("text", [
    "",
    RAW.replace("No. Variables: 4", "No. Variables: 5"),
    RAW.replace("No. Points: 1", "No. Points: 2"),
    RAW.replace("3.500000000000000e-01", "nan"),
    RAW.replace("3.500000000000000e-01", "x"),
    RAW.replace("Values:", "Value:"),
])
def test_operating_point_garbled(tmp_path, text):
    path = tmp_path / "op.raw"
    path.write_text(text)
    with pytest.raises(model.MeasureError):
        model.operating_point(path)
    with pytest.raises(model.MeasureError):
        model.operating_point(tmp_path / "missing.raw")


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
    del values["line_fm_corner_hz"]
    with pytest.raises(model.MeasureError):
        model.write_params(tmp_path / "tt.params", values, "tt", conditions, "python3 bench/model.py")


# Fine step from the band curve

def test_curve_slope_of_a_known_quadratic():
    # f = 4e9 + 2.5e6 fine + 4e3 fine^2
    points = [4e9 + 2.5e6 * f + 4e3 * f * f for f in model.CURVE_FINES]
    assert model.curve_slope(points, 0) == pytest.approx(2.5e6, rel=1e-6)
    assert model.curve_slope(points, 60) == pytest.approx(2.5e6 + 8e3 * 60, rel=1e-6)
    assert model.curve_slope(points[::-1], 60) < 0


def test_curve_slope_garbled():
    with pytest.raises(model.MeasureError):
        model.curve_slope([4e9, 4.1e9], 60)
    with pytest.raises(model.MeasureError):
        model.curve_slope([4e9, np.nan, 4.2e9], 60)
    with pytest.raises(model.MeasureError):
        model.curve_slope([4e9, 4.1e9, 4.2e9], 128)


# Worst of the model's figures

def test_worst_bandwidth_furthest_outside_in_both_orders():
    assert model.worst_bandwidth({14: 16.0, 16: 3.0, 19: 10.0}) == 16
    assert model.worst_bandwidth({14: 3.0, 16: 16.0, 19: 10.0}) == 14
    assert model.worst_bandwidth({14: 15.0, 16: 5.5}) == 14
    assert model.worst_bandwidth({14: 5.5, 16: 15.0}) == 16


def test_worst_bandwidth_nearest_an_edge_when_all_inside():
    assert model.worst_bandwidth({14: 7.0, 16: 10.0, 19: 13.5}) == 19
    assert model.worst_bandwidth({14: 13.5, 16: 10.0, 19: 7.0}) == 14
    assert model.worst_bandwidth({14: 6.2, 16: 13.5}) == 14
    assert model.worst_bandwidth({14: 13.5, 16: 6.2}) == 16


def test_worst_bandwidth_outside_beats_inside():
    assert model.worst_bandwidth({14: 6.01, 16: 14.5}) == 16
    assert model.worst_bandwidth({14: 14.5, 16: 6.01}) == 14


@pytest.mark.parametrize("figures", [{}, {14: None}, {14: 10.0, 16: math.nan}, {14: 0.0}, {14: -3.0}])
def test_worst_bandwidth_garbled(figures):
    with pytest.raises(model.MeasureError):
        model.worst_bandwidth(figures)


def test_worst_largest_in_both_orders():
    assert model.worst_largest({"n14": 1.2, "boundary": 2.9}, "lock time") == "boundary"
    assert model.worst_largest({"n14": 2.9, "boundary": 1.2}, "lock time") == "n14"


@pytest.mark.parametrize("figures", [{}, {"n14": None}, {"n14": 1.0, "n16": math.inf}])
def test_worst_largest_garbled(figures):
    with pytest.raises(model.MeasureError):
        model.worst_largest(figures, "peaking")


class FakeRun:
    def __init__(self, end_s, cpu_s):
        self.end_s, self.cpu_s = end_s, cpu_s


def test_model_runs_cpu():
    per_us, cpu, simulated = model.model_runs_cpu([FakeRun(10e-6, 0.2), FakeRun(30e-6, 0.6)])
    assert per_us == pytest.approx(0.02)
    assert cpu == pytest.approx(0.8) and simulated == pytest.approx(40)
    with pytest.raises(model.MeasureError):
        model.model_runs_cpu([])
    with pytest.raises(model.MeasureError):
        model.model_runs_cpu([FakeRun(10e-6, math.nan)])


# Device terms of the line noise

NOISE_TABLE = """ frequency       frequency       inoise_spectrum onoise_r1       onoise_r1_1overf onoise_r1_thermal onoise_m2 onoise_r2_a onoise_spectrum
 1.0e+06  1.0e+06  5.0e-09  3.0e+02  0.0e+00  3.0e+02  4.0e+02  1.0e+02  5.1e+02
 1.0e+07  1.0e+07  5.0e-09  3.0e+02  0.0e+00  3.0e+02  4.0e+02  1.0e+02  5.1e+02
"""


def test_contributors_largest_first_each_device_once(tmp_path):
    path = tmp_path / "terms.dat"
    path.write_text(NOISE_TABLE)
    terms = model.contributors(model.noise_table(path), count=3)
    assert [name for name, _, _ in terms] == ["m2", "r1", "r2_a"]
    assert terms[0][1] == pytest.approx(400.0)
    assert terms[0][2] == pytest.approx(400.0 ** 2 / 510.0 ** 2)
    assert model.contributors(model.noise_table(path), count=1)[0][0] == "m2"


@pytest.mark.parametrize("text", [
    "",
    NOISE_TABLE.replace("5.1e+02\n", "\n", 1),
    NOISE_TABLE.replace("4.0e+02", "four", 1),
    NOISE_TABLE.replace("onoise_spectrum", "onoise_total"),
])
def test_contributors_garbled(tmp_path, text):
    path = tmp_path / "terms.dat"
    path.write_text(text)
    with pytest.raises(model.MeasureError):
        model.contributors(model.noise_table(path))


def test_contributors_missing_file(tmp_path):
    with pytest.raises(model.MeasureError):
        model.noise_table(tmp_path / "nokit.dat")


def test_cases_on_threads_keep_their_own_lines(capsys):
    output = model.ThreadOutput(sys.stdout)

    def case(name, count):
        for index in range(count):
            print(f"  model run {name}_{index}.txt: 4.00 us simulated")
        return name

    with contextlib.redirect_stdout(output), ThreadPoolExecutor(2) as pool:
        jobs = [pool.submit(model.quietly, output, case, name, 50) for name in ("a", "b")]
        results = [job.result() for job in jobs]
    assert capsys.readouterr().out == ""
    for (result, text), name in zip(results, ("a", "b")):
        assert result == name
        assert text.splitlines() == [f"  model run {name}_{index}.txt: 4.00 us simulated" for index in range(50)]
    model.commented_text(results[0][1])
    assert capsys.readouterr().out.splitlines()[0] == "# model run a_0.txt: 4.00 us simulated"


def test_a_failed_case_comes_back_with_its_lines():
    output = model.ThreadOutput(sys.stdout)

    def case():
        print("before the error")
        raise model.model_sim.ModelError("no lock")

    with contextlib.redirect_stdout(output):
        outcome, text = model.quietly(output, case)
    assert isinstance(outcome, model.model_sim.ModelError) and text == "before the error\n"
