import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

import model_sim
from model_sim import ModelError

FREF = 250e6
N = 16
T_REF = 1 / FREF
DESIGN = Path(__file__).resolve().parent / "cases" / "model_design.params"


# synthetic runs

def make_run(theta, x_in=None, locked=None, tracking=None, edges4=None, samples=None,
             step_edge=None, options=None):
    count = len(theta)
    k = np.arange(count)
    records = {
        "k": k, "t": (k + 0.5) * T_REF, "x_in": np.zeros(count) if x_in is None else x_in,
        "theta": np.asarray(theta, dtype=float), "period": np.full(count, T_REF / N),
        "band": np.full(count, 13), "fine": np.full(count, 64), "trim": np.full(count, 8),
        "tracking": np.ones(count, int) if tracking is None else tracking,
        "locked": np.zeros(count, int) if locked is None else locked,
        "edges4": np.full(count, N) if edges4 is None else edges4,
        "lock_ratio": np.full(count, 13),
    }
    given = {"case": "mode3", "n": N, "seed": 1, "sim_s": count * T_REF, "ref_pm_s": 0.0,
             "ref_pm_hz": 0.0, "vdd_sine_v": 0.0, "vdd_sine_hz": 100e6}
    given.update(options or {})
    return model_sim.Run(params={"fref_hz": FREF}, options=given, release_s=0.0,
                         end_s=count * T_REF, records=records, samples=samples or {},
                         step_edge=step_edge)


def locked_theta(count, error_cycles=0.0):
    return N * np.arange(count) + 0.5 + error_cycles


# fit and transfer

def test_fit_sine_known_amplitude_and_phase():
    t = np.arange(0, 2e-6, 1e-9)
    values = 3e-12 * np.cos(2 * math.pi * 5e6 * t - 0.7) + 1e-12 + 1e-6 * t
    amplitude = model_sim.fit_sine(t, values, 5e6)
    assert abs(amplitude) == pytest.approx(3e-12, rel=1e-6)
    assert np.angle(amplitude) == pytest.approx(-0.7, abs=1e-6)


def test_fit_sine_needs_whole_periods():
    t = np.arange(0, 1e-6, 1e-9)
    with pytest.raises(ModelError):
        model_sim.fit_sine(t, np.zeros_like(t), 1e6)
    with pytest.raises(ModelError):
        model_sim.fit_sine(t, np.full_like(t, np.nan), 10e6)


def test_transfer_half_gain_and_lag():
    count = 5000
    freq = 10e6
    t = (np.arange(count) + 0.5) * T_REF
    x_in = 2e-12 * np.sin(2 * math.pi * freq * t)
    x_out = 1e-12 * np.sin(2 * math.pi * freq * t - math.pi / 4)
    # x_out = t - theta / (N fref)
    theta = (t - x_out) * N * FREF
    run = make_run(theta, x_in=x_in, options={"ref_pm_s": 2e-12, "ref_pm_hz": freq})
    gain = model_sim.transfer(run, 0.0)
    assert abs(gain) == pytest.approx(0.5, rel=1e-4)
    assert math.degrees(np.angle(gain)) == pytest.approx(-45, abs=0.1)


def test_transfer_refuses_a_run_without_modulation_or_tracking():
    run = make_run(locked_theta(2000))
    with pytest.raises(ModelError):
        model_sim.transfer(run, 0.0)
    tracking = np.ones(2000, int)
    tracking[1500] = 0
    run = make_run(locked_theta(2000), tracking=tracking,
                   options={"ref_pm_s": 2e-12, "ref_pm_hz": 10e6})
    with pytest.raises(ModelError):
        model_sim.transfer(run, 0.0)


# bandwidth and peaking

def second_order(freqs, natural, damping):
    s = 1j * np.asarray(freqs) / natural
    return (1 + 2 * damping * s) / (s * s + 2 * damping * s + 1)


def test_bandwidth_of_a_first_order_lowpass():
    freqs = np.geomspace(1e6, 200e6, 60)
    for corner in (20e6, 40e6):
        gains = 1 / (1 + 1j * freqs / corner)
        assert model_sim.bandwidth_mhz(freqs, gains) == pytest.approx(corner / 1e6, rel=0.01)


def test_bandwidth_and_peaking_of_a_second_order_loop_in_both_orders():
    freqs = np.geomspace(1e6, 300e6, 200)
    gains = second_order(freqs, 20e6, 0.5)
    dense = np.geomspace(1e5, 1e9, 200000)
    exact = 20 * np.log10(np.abs(second_order(dense, 20e6, 0.5)))
    peak = exact.max()
    above = dense[(dense > dense[np.argmax(exact)]) & (exact < -3)][0]
    for order in (slice(None), slice(None, None, -1)):
        assert model_sim.peaking_db(freqs[order], gains[order]) == pytest.approx(peak, abs=0.02)
        assert model_sim.bandwidth_mhz(freqs[order], gains[order]) == pytest.approx(
            above / 1e6, rel=0.01)
    assert peak > 1.0


def test_peaking_takes_the_larger_of_two_unequal_points():
    assert model_sim.peaking_db([1e6, 2e6], [1.0, 2.0]) == pytest.approx(20 * math.log10(2))
    assert model_sim.peaking_db([2e6, 1e6], [2.0, 1.0]) == pytest.approx(20 * math.log10(2))


def test_bandwidth_raises_when_the_gain_never_falls():
    with pytest.raises(ModelError):
        model_sim.bandwidth_mhz([1e6, 10e6, 50e6], [1.0, 0.9, 0.8])


@pytest.mark.parametrize("freqs, gains", [
    ([1e6], [1.0]),
    ([1e6, 2e6], [1.0]),
    ([1e6, math.nan], [1.0, 0.5]),
    ([1e6, 1e6], [1.0, 0.5]),
    ([1e6, 2e6], [1.0, 0.0]),
    ([-1e6, 2e6], [1.0, 0.5]),
])
def test_transfer_lists_garbled(freqs, gains):
    with pytest.raises(ModelError):
        model_sim.bandwidth_mhz(freqs, gains)
    with pytest.raises(ModelError):
        model_sim.peaking_db(freqs, gains)


# supply-induced jitter

def supply_run(amplitude_s, freq=100e6, spacing=1e-10, length=2e-6):
    t = np.arange(0, length, spacing) + 1e-6
    x = amplitude_s * np.sin(2 * math.pi * freq * t + 0.3) + 1e-13 * (t / length)
    samples = {"t": t, "theta": (t - x) * N * FREF}
    count = int((length + 1e-6) / T_REF) + 1
    return make_run(locked_theta(count), samples=samples, locked=np.ones(count, int),
                    options={"vdd_sine_v": 5e-3, "vdd_sine_hz": freq})


def test_supply_jitter_known_answer():
    assert model_sim.supply_jitter_pp_ps(supply_run(2e-12)) == pytest.approx(4.0, rel=1e-4)
    assert model_sim.supply_jitter_pp_ps(supply_run(4e-12)) == pytest.approx(8.0, rel=1e-4)


def test_supply_jitter_refuses_missing_or_sparse_samples():
    run = supply_run(2e-12)
    run.samples = {}
    with pytest.raises(ModelError):
        model_sim.supply_jitter_pp_ps(run)
    with pytest.raises(ModelError):
        model_sim.supply_jitter_pp_ps(supply_run(2e-12, spacing=4e-9))
    run = supply_run(2e-12)
    run.options["vdd_sine_v"] = 0.0
    with pytest.raises(ModelError):
        model_sim.supply_jitter_pp_ps(run)


def test_supply_jitter_refuses_a_loop_out_of_lock():
    run = supply_run(2e-12)
    run.records["locked"][int(2e-6 / T_REF)] = 0
    with pytest.raises(ModelError, match="not locked"):
        model_sim.supply_jitter_pp_ps(run)
    # locked low only before the window is no matter
    run = supply_run(2e-12)
    run.records["locked"][:int(0.9e-6 / T_REF)] = 0
    assert model_sim.supply_jitter_pp_ps(run) == pytest.approx(4.0, rel=1e-4)


# phase error, step response and its integral

def test_phase_error_sign_and_size():
    # The DCO a tenth of a cycle ahead puts fref after the phase-0 crossing.
    run = make_run(locked_theta(400, 0.1))
    errors = model_sim.phase_error_s(run)
    assert np.allclose(errors, 0.0)
    theta = locked_theta(400)
    theta[:100] += 0.1
    errors = model_sim.phase_error_s(make_run(theta))
    assert errors[0] == pytest.approx(0.1 / (N * FREF))
    assert np.allclose(errors[100:], 0.0)


def test_step_response_unwraps_a_step_beyond_half_a_period():
    # 150 ps is 0.6 of a cycle at 4 GHz, and a late reference reads a positive error.
    count = 200
    k = np.arange(count)
    error_s = np.where(k >= 50, 150e-12 * np.exp(-(k - 50) * T_REF / 20e-9), 0.0)
    theta = locked_theta(count) + error_s * N * FREF
    run = make_run(theta, step_edge=50)
    times, errors = model_sim.step_response(run)
    assert times[5] == 0.0
    assert errors[5] == pytest.approx(150.0)
    assert errors[4] == pytest.approx(0.0, abs=1e-6)


def test_iae_known_answer():
    times = np.arange(-20.0, 400.0, 4.0)
    decay = np.where(times >= 0, 150.0 * np.exp(-times / 20.0), 0.0)
    exact = 150.0 * 20.0 * (1 - math.exp(-10))
    assert model_sim.iae_ps_ns(times, decay) == pytest.approx(exact, rel=0.01)
    assert model_sim.iae_ps_ns(times, -decay) == pytest.approx(exact, rel=0.01)
    assert model_sim.iae_ps_ns(times, 2 * decay) == pytest.approx(2 * exact, rel=0.01)
    assert model_sim.iae_ps_ns(times, np.full_like(times, 1.0)) == pytest.approx(200.0)


def test_iae_refuses_short_or_garbled_series():
    with pytest.raises(ModelError):
        model_sim.iae_ps_ns(np.arange(0.0, 100.0, 4.0), np.ones(25))
    with pytest.raises(ModelError):
        model_sim.iae_ps_ns(np.arange(0.0, 400.0, 4.0), np.full(100, np.nan))
    with pytest.raises(ModelError):
        model_sim.iae_ps_ns(np.arange(0.0, 400.0, 4.0)[::-1], np.ones(100))


# lock and settle times

def test_lock_time_known_answer_and_never():
    locked = np.zeros(1000, int)
    locked[500:] = 1
    run = make_run(locked_theta(1000), locked=locked)
    run.release_s = 100e-9
    assert model_sim.lock_time_us(run) == pytest.approx((500.5 * T_REF - 100e-9) * 1e6)
    with pytest.raises(ModelError):
        model_sim.lock_time_us(make_run(locked_theta(1000)))


def test_settle_time_from_release_and_from_tracking():
    count = 400
    k = np.arange(count)
    theta = locked_theta(count) + np.where(k < 100, 0.5 * (100 - k) / 100, 0.0)
    tracking = np.where(k >= 20, 1, 0)
    run = make_run(theta, tracking=tracking)
    run.release_s = 10.5 * T_REF
    # within T/8 of the final value from the edge where the error falls to an eighth of a cycle
    first = int(np.flatnonzero(0.5 * (100 - k) / 100 <= 0.125)[0])
    assert model_sim.settle_time_us(run) == pytest.approx((first - 10) * T_REF * 1e6)
    assert model_sim.settle_time_us(run, "tracking") == pytest.approx((first - 20) * T_REF * 1e6)
    edges = np.full(count, N)
    edges[300] = N + 1
    run = make_run(theta, tracking=tracking, edges4=edges)
    assert model_sim.settle_time_us(run, "tracking") == pytest.approx((300 - 20) * T_REF * 1e6)


# strict reader

def output_text(records=3, end=True):
    lines = [model_sim.FORMAT]
    lines += [f"param {name} 1.0" for name in model_sim.PARAM_NAMES]
    lines += ["option case mode3", "option n 16", "option seed 1", "option sim_s 1e-6"]
    lines += [f"option {name} {'-1' if name in model_sim.INTEGER_OPTIONS else '0.0'}"
              for name in model_sim.OPTIONS if name != "sample_from_s"]
    lines += ["release 1.6e-08"]
    for k in range(records):
        lines.append(f"R {k} {(k + 0.5) * 4e-9:.15e} 0 {16 * k + 0.5:.10f} 2.5e-10 13 64 8 1 0 16 13")
    if end:
        lines.append("end 1e-06 0")
    return "\n".join(lines) + "\n"


def test_reader_reads_a_clean_output(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text(output_text())
    run = model_sim.read_run(path)
    assert run.n == 16
    assert list(run.records["k"]) == [0, 1, 2]
    assert run.records["theta"][2] == pytest.approx(32.5)


@pytest.mark.parametrize("change", [
    lambda text: text.replace("end 1e-06 0\n", ""),
    lambda text: text.replace("R 1 ", "R 1 junk "),
    lambda text: text.replace("R 2 ", "R 3 "),
    lambda text: text.replace(" 13 64 8 1 0 16 13\nR 2", " 13 6x 8 1 0 16 13\nR 2"),
    lambda text: text.replace(" 13 64 8 1 0 16 13\nR 2", " 13 64 8 1 0 16\nR 2"),
    lambda text: text.replace("release", "relaese"),
    lambda text: text.replace("param fref_hz 1.0\n", ""),
    lambda text: text.replace("param fref_hz 1.0\n", "param fref_hz 1.0\nparam fref_hz 1.0\n"),
    lambda text: text.replace("end 1e-06 0", "end 1e-06 1"),
    lambda text: text.replace("option n 16\n", ""),
    lambda text: text + "R 9 1 0 1 1 1 1 1 1 0 16\n",
    lambda text: text.replace("naiphase_model 2", "naiphase_model 1"),
    lambda text: text.replace("0.5000000000", "nan"),
    lambda text: "",
])
def test_reader_refuses_garbled_output(tmp_path, change):
    path = tmp_path / "run.txt"
    path.write_text(change(output_text()))
    with pytest.raises(ModelError):
        model_sim.read_run(path)


def test_reader_refuses_a_missing_file(tmp_path):
    with pytest.raises(ModelError):
        model_sim.read_run(tmp_path / "none.txt")


def test_read_params_reads_the_design_set_and_refuses_garbage(tmp_path):
    values = model_sim.read_params(DESIGN)
    assert values["fref_hz"] == 250e6 and values["f_b13_fine64_hz"] == pytest.approx(4.0e9)
    for change in (lambda text: text.replace("trim 8\n", "trim 8 9\n"),
                   lambda text: text + "trim 8\n",
                   lambda text: text + "nokit_hz 1\n",
                   lambda text: text.replace("dac_tau_s 0.2e-9\n", "")):
        with pytest.raises(ModelError):
            model_sim.read_params(write_params(tmp_path / "bad.params", change))
    with pytest.raises(ModelError):
        model_sim.read_params(tmp_path / "nokit.params")


def test_boundary_offset_puts_the_target_just_under_a_band():
    values = model_sim.read_params(DESIGN)
    offset, band = model_sim.boundary_offset_hz(values, 14)
    # band 7 is 3.0 GHz x 46/39 at fine 64, the first above 3.5 GHz
    assert band == 7
    assert values["f_b07_fine64_hz"] + offset == pytest.approx(3.5e9 / 0.999)
    assert offset == pytest.approx(3.5e9 / 0.999 - 3.0e9 * 46 / 39, rel=1e-4)
    offset, band = model_sim.boundary_offset_hz(values, 16)
    assert band == 14 and offset < 0


def test_quiet_params_zero_only_the_jitter(tmp_path):
    path = model_sim.quiet_params(DESIGN, tmp_path)
    quiet, design = model_sim.read_params(path), model_sim.read_params(DESIGN)
    assert quiet["dco_jitter_ring_s"] == 0 and quiet["ref_jitter_s"] == 0
    assert quiet["line_fm_white_hz2_per_hz"] == 0
    noise = ("dco_jitter_ring_s", "line_fm_white_hz2_per_hz", "ref_jitter_s")
    assert {k: v for k, v in quiet.items() if k not in noise} == \
        {k: v for k, v in design.items() if k not in noise}


def test_quiet_params_zero_a_line_noise(tmp_path):
    noisy = model_sim.with_params(DESIGN, tmp_path, {"line_fm_white_hz2_per_hz": 1e5}, "noisy")
    quiet = model_sim.read_params(model_sim.quiet_params(noisy, tmp_path))
    assert quiet["line_fm_white_hz2_per_hz"] == 0
    assert quiet["line_fm_corner_hz"] == model_sim.read_params(DESIGN)["line_fm_corner_hz"]


def test_half_step_time_known_answer():
    count = 400
    k = np.arange(count)
    # error of 0.3 cycles at the step on edge 50, decaying linearly to zero over 100 edges
    error = np.where(k < 50, 0.0, np.clip(0.3 * (150 - k) / 100, 0.0, None))
    run = make_run(locked_theta(count, error), step_edge=50)
    # half a TDC step is 1/16 of a cycle, reached where 0.3 (150 - k) / 100 <= 1/16
    first = int(np.flatnonzero((k >= 50) & (0.3 * (150 - k) / 100 <= 1 / 16))[0])
    assert model_sim.half_step_time_ns(run) == pytest.approx((first - 50) * T_REF * 1e9)
    # a band of one step is reached 21 edges earlier
    one_step_ns = model_sim.settle_time_us(run, "tracking") * 1e3 - 50 * T_REF * 1e9
    assert model_sim.half_step_time_ns(run) - one_step_ns == pytest.approx(21 * T_REF * 1e9)
    edges = np.full(count, N)
    edges[200] = N - 1
    late = make_run(locked_theta(count, error), step_edge=50, edges4=edges)
    assert model_sim.half_step_time_ns(late) == pytest.approx((200 - 50) * T_REF * 1e9)
    with pytest.raises(ModelError):
        model_sim.half_step_time_ns(make_run(locked_theta(count, error)))


def test_stepped_edges_only_in_the_window_after_the_step():
    run = make_run(locked_theta(400), step_edge=100)
    step_time = (100 + 0.5) * T_REF
    assert model_sim.stepped_edges(run, step_time + 2 * T_REF)
    assert model_sim.stepped_edges(run, step_time + 199e-9)
    assert not model_sim.stepped_edges(run, step_time + 201e-9)
    assert not model_sim.stepped_edges(run, step_time - T_REF)
    assert not model_sim.stepped_edges(make_run(locked_theta(400)), step_time)


def test_design_params_match_the_committed_case():
    assert DESIGN.read_text() == model_sim.design_params()


# the model itself

@pytest.fixture(scope="module")
def executable(tmp_path_factory):
    if shutil.which("verilator") is None:
        pytest.fail("verilator is not installed")
    return model_sim.build(tmp_path_factory.mktemp("model"))


@pytest.mark.parametrize("n, presets", [(14, (7, 47, 73)), (16, (13, 64, 83)),
                                        (19, (23, 58, 98))])
def test_design_run_locks_and_decodes_every_step(executable, tmp_path, n, presets):
    run = model_sim.run(executable, DESIGN, tmp_path / "lock.txt", n=n, sim_s=2e-6)
    assert run.presets == presets
    assert run.assertions == []
    assert run.records["locked"][-200:].all()
    # The settle rule of the loop bench is one TDC step around the final error, and in lock at
    # the lock-state gains the noise alone crosses it now and then at N = 19, so it is checked
    # without noise, as the transistor loop runs.
    quiet = model_sim.run(executable, model_sim.quiet_params(DESIGN, tmp_path),
                          tmp_path / "quiet.txt", n=n, sim_s=2e-6)
    assert quiet.assertions == []
    assert model_sim.settle_time_us(quiet, "tracking") < 0.25
    errors = model_sim.phase_error_s(run)[-200:] * 1e12
    assert abs(errors.mean()) < 1e12 / (16 * n * FREF)
    assert np.all(run.records["edges4"][-200:] == n)
    # the DCO runs at n fref in lock
    cycles = run.records["theta"][-1] - run.records["theta"][-201]
    assert cycles == pytest.approx(200 * n, abs=0.5)


def pushed_params(folder):
    """The design set with 2 GHz/V of DC pushing, so that 10 mV moves the lock code by 8 LSB."""
    return model_sim.with_params(DESIGN, folder, {"kvdd_dc_hz_per_v": 2e9}, "pushed")


@pytest.mark.parametrize("condition, fine_shift", [
    ({"dco_offset_hz": 25e6}, -25e6 / 2.52e6),
    ({"vdd_offset_v": 10e-3}, -20e6 / 2.52e6),
    ({"temp_c": 125.0}, -4e9 * 3.2e-5 * 100 / 2.52e6),
])
def test_conditions_move_the_lock_code(executable, tmp_path, condition, fine_shift):
    params = pushed_params(tmp_path)
    plain = model_sim.run(executable, params, tmp_path / "plain.txt", sim_s=2e-6)
    moved = model_sim.run(executable, params, tmp_path / "moved.txt", sim_s=2e-6, **condition)
    shift = moved.records["fine"][-250:].mean() - plain.records["fine"][-250:].mean()
    assert shift == pytest.approx(fine_shift, abs=0.8)


def test_supply_step_written_by_hierarchical_reference(executable, tmp_path):
    run = model_sim.run(executable, pushed_params(tmp_path), tmp_path / "step.txt", sim_s=3e-6,
                        vdd_step_v=10e-3, vdd_step_at_s=1.5e-6)
    fine, t = run.records["fine"], run.records["t"]
    before = fine[(t > 1.0e-6) & (t < 1.5e-6)].mean()
    after = fine[t > 2.5e-6].mean()
    assert after - before == pytest.approx(-20e6 / 2.52e6, abs=0.8)


def frequency_deviation(run, params):
    """1/period of the eighth in progress at each sampler clock, less the frequency of its codes.

    The codes of a record were launched a reference cycle earlier, 25 time constants of dac_tau_s, and
    the runs are at the trim, temperature and supply of the measurement, so the rest is noise.
    """
    # records before the ring starts have no period and come out as NaN
    period = run.records["period"]
    frequency = np.full(len(period), np.nan)
    np.divide(1.0, period, out=frequency, where=period > 0)
    return frequency - code_frequency(run, params)


def code_frequency(run, params):
    """Frequency of each record's codes on the band curve."""
    records = run.records
    return np.array([np.polyval(np.polyfit([0, 64, 127], [params[f"f_b{band:02d}_fine{code}_hz"]
                                                         for code in (0, 64, 127)], 2), fine)
                     for band, fine in zip(records["band"], records["fine"])])


def test_codes_reach_the_frequency_through_the_dac_pole(executable, tmp_path):
    """With a slow DAC the frequency at each sampler clock is every code change of the run
    through one pole from its launch, on the logic clock 12 ps after the sampler clock."""
    tau = 5e-9
    params = model_sim.with_params(model_sim.quiet_params(DESIGN, tmp_path), tmp_path,
                                   {"dac_tau_s": tau}, "slow_dac")
    run = model_sim.run(executable, params, tmp_path / "slow_dac.txt", sim_s=2e-6)
    values = model_sim.read_params(params)
    records = run.records
    code_hz = code_frequency(run, values)
    launch = np.concatenate(([0.0], records["t"][:-1] + 12e-12))
    changes = np.diff(code_hz, prepend=code_hz[0])
    keep = np.flatnonzero(records["tracking"] == 1)
    predicted = np.array([code_hz[0] + np.sum(changes[:k + 1] * -np.expm1(
        -np.maximum(records["t"][k] - launch[:k + 1], 0) / tau)) for k in keep])
    measured = 1 / records["period"][keep]
    assert np.ptp(code_hz[keep]) > 10e6
    assert np.max(np.abs(measured - predicted)) < 30e3
    assert np.std(measured - code_hz[keep]) > 10 * np.std(measured - predicted)


LINE_RMS_HZ, LINE_CORNER_HZ = 2e6, 20e6


def line_noise_run(executable, tmp_path, rms_hz=LINE_RMS_HZ, corner_hz=LINE_CORNER_HZ, name="lines"):
    changes = {"dco_jitter_ring_s": 0.0, "ref_jitter_s": 0.0, "line_fm_corner_hz": corner_hz,
               "line_fm_white_hz2_per_hz": rms_hz ** 2 / (math.pi * corner_hz / 2)}
    params = model_sim.with_params(DESIGN, tmp_path, changes, name)
    run = model_sim.run(executable, params, tmp_path / f"{name}.txt", sim_s=12e-6)
    keep = run.records["t"] > 2e-6
    return frequency_deviation(run, model_sim.read_params(params))[keep]


def test_line_noise_has_its_variance_and_correlation(executable, tmp_path):
    deviation = line_noise_run(executable, tmp_path)
    assert np.std(deviation) == pytest.approx(LINE_RMS_HZ, rel=0.15)
    # an Ornstein-Uhlenbeck process a reference cycle apart correlates by exp(-2 pi fc T)
    correlation = np.corrcoef(deviation[:-1], deviation[1:])[0, 1]
    assert correlation == pytest.approx(math.exp(-2 * math.pi * LINE_CORNER_HZ * T_REF), abs=0.08)


def test_line_noise_follows_its_corner_and_level(executable, tmp_path):
    doubled = line_noise_run(executable, tmp_path, rms_hz=2 * LINE_RMS_HZ, name="doubled")
    assert np.std(doubled) == pytest.approx(2 * LINE_RMS_HZ, rel=0.15)
    slow = line_noise_run(executable, tmp_path, corner_hz=LINE_CORNER_HZ / 2, name="slow")
    correlation = np.corrcoef(slow[:-1], slow[1:])[0, 1]
    assert correlation == pytest.approx(math.exp(-math.pi * LINE_CORNER_HZ * T_REF), abs=0.08)


def test_ring_jitter_spread_over_the_eighths(executable, tmp_path):
    # Each eighth carries jitter / sqrt(8), so the recorded period, eight times one eighth, moves
    # by sqrt(8) times the cycle's jitter at whatever eighth the sampler clock falls in.
    jitter = 0.45e-12
    params = model_sim.with_params(DESIGN, tmp_path, {"ref_jitter_s": 0.0}, "ring")
    run = model_sim.run(executable, params, tmp_path / "ring.txt", sim_s=8e-6)
    keep = run.records["t"] > 2e-6
    values = model_sim.read_params(params)
    frequency = 1 / run.records["period"][keep]
    period_error = 1 / (frequency - frequency_deviation(run, values)[keep]) - 1 / frequency
    assert np.std(period_error) == pytest.approx(math.sqrt(8) * jitter, rel=0.1)


@pytest.mark.parametrize("change, message", [
    ({"line_fm_corner_hz": 0.0}, "line_fm_corner_hz"),
    ({"line_fm_white_hz2_per_hz": -1.0}, "line_fm_white_hz2_per_hz"),
    ({"dco_jitter_ring_s": -1e-12}, "dco_jitter_ring_s"),
])
def test_bad_noise_parameters_stop_the_run(executable, tmp_path, change, message):
    params = model_sim.with_params(DESIGN, tmp_path, change, "bad")
    with pytest.raises(ModelError, match=message):
        model_sim.run(executable, params, tmp_path / "out.txt", sim_s=1e-7)


def write_params(path, change):
    path.write_text(change(DESIGN.read_text()))
    return path


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("dac_tau_s 0.2e-9\n", ""), "has no dac_tau_s"),
    (lambda text: text.replace("trim 8\n", "trim eight\n"), "does not read"),
    (lambda text: text.replace("trim 8\n", "trim 8 9\n"), "does not read"),
    (lambda text: text + "nokit_hz 1\n", "unknown parameter"),
    (lambda text: text + "trim 8\n", "given twice"),
])
def test_bad_parameter_file_stops_the_run(executable, tmp_path, change, message):
    params = write_params(tmp_path / "bad.params", change)
    with pytest.raises(ModelError, match=message):
        model_sim.run(executable, params, tmp_path / "out.txt", sim_s=1e-7)


def test_missing_parameter_file_stops_the_run(executable, tmp_path):
    with pytest.raises(ModelError):
        model_sim.run(executable, tmp_path / "nokit.params", tmp_path / "out.txt")
    result = subprocess.run([str(executable), f"+params={tmp_path / 'nokit.params'}",
                             f"+out={tmp_path / 'out.txt'}"], capture_output=True, text=True)
    assert result.returncode != 0
    assert "can't open parameter file" in result.stdout + result.stderr
    assert model_sim.main(["--params", str(tmp_path / "nokit.params")]) == 1
