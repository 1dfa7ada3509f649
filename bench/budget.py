#!/usr/bin/env python3
"""Integrated jitter of the loop in lock at N = 16, an estimate from the DCO's measured noise and a model run."""
import argparse
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "budget"))
import dco  # noqa: E402
import model  # noqa: E402
import model_sim  # noqa: E402
import noise_budget as nb  # noqa: E402
import spice  # noqa: E402

WORKERS = int(os.environ.get("NAIPHASE_WORKERS", "2"))
FREF = 250e6
N = 16
F_TARGET = N * FREF

# Stated, not measured: the plan's reference jitter (Loop dynamics), as the model bench states it.
REF_JITTER_S = model.STATED["ref_jitter_s"][0]

# lock-state model run
SEED = 1
SETTLE_S = model_sim.TRANSFER_SETTLE_S
WINDOW_S = 800e-6
SEGMENT = 50000
# A reading on edge k launches its code on edge k + 1, and the code acts until edge k + 2.
LATENCY = 2
# the logic's lock point, the boundary between fraction codes 3 and 4
LOCK_POINT = 0.5
# every 20th point of the budget's grid goes into the spectra file
SPECTRA_STRIDE = 20


class MeasureError(RuntimeError):
    pass


# Characterisation

def characterise(folder, header, netlist, pool):
    """The DCO's noise at the 4 GHz codes of the corner's trim, by the model bench's functions.

    Returns the codes, the fine step and the band's three curve points, the ring's white period
    jitter, and the bias lines' white FM, pole and flicker FM.
    """
    cells = dco.merged_netlist(folder, netlist)
    fixtures = dco.fixture_includes(netlist)
    cache = {}

    def sweep(points):
        todo = [point for point in dict.fromkeys(points) if point not in cache]
        jobs = [pool.submit(dco.frequency, folder, header, netlist, *point) for point in todo]
        for point, job in zip(todo, jobs):
            cache[point] = job.result()
        return [cache[point] for point in points]

    # codes near 4 GHz
    trim = model.corner_trim(sweep)
    band, fine, fine_step = dco.codes_for(F_TARGET, folder, header, netlist, trim, sweep=sweep)
    curve = sweep([(band, code, trim) for code in (32, 64, 96)])
    f_codes = sweep([(band, fine, trim)])[0]

    # impulse sensitivity function
    wave, kicks, charges = model.run_isf(folder, header, cells, fixtures, band, fine, trim, 1 / f_codes)
    isf = model.isf_from_wave(wave, kicks, charges, 1 / f_codes)
    if isf["linearity"] > model.LINEARITY_LIMIT_PCT:
        raise MeasureError(f"positive and negative kicks differ by {isf['linearity']:.1f}% of the ISF")
    period, points = model.bias_points(wave, kicks, isf["coefficients"])
    balanced = {name: float(wave[f"v(xdco.{name})"][0]) for name in model.RING_NODES + list(model.LINES)}

    # line gains, each line held either side of its balanced level
    nodesets_job = pool.submit(model.bias_nodesets, folder, header, cells, fixtures, band, fine, trim, balanced)
    jobs = {}
    for line in model.LINES:
        for sign in (-1, 1):
            jobs[(line, sign)] = pool.submit(model.frequency_forced, folder, header, cells, fixtures, band, fine,
                                             trim, line, balanced[line] + sign * model.LINE_STEP,
                                             f"force_{line}_{'high' if sign > 0 else 'low'}")
    gains = {line: (jobs[(line, 1)].result() - jobs[(line, -1)].result()) / (2 * model.LINE_STEP)
             for line in model.LINES}

    # .noise at the cycle's bias points and of the lines
    nodesets = nodesets_job.result()
    ring_jobs = [pool.submit(model.ring_noise, folder, header, cells, fixtures, band, fine, trim, point,
                             f"noise_{j:02d}", nodesets) for j, point in enumerate(points)]
    line_job = pool.submit(model.line_noise, folder, header, cells, fixtures, band, fine, trim, balanced, gains,
                           nodesets)
    ring_whites = [job.result()[0] for job in ring_jobs]
    white, corner, flicker, fit_top, fit_miss = line_job.result()

    return dict(trim=trim, band=band, fine=fine, fine_step_hz=fine_step, curve=curve, f_codes=f_codes,
                f0=1 / period, isf=isf, gains=gains,
                ring_jitter_s=math.sqrt(model.ring_jitter_variance(period, ring_whites)),
                line_white=white, line_corner=corner, line_flicker=flicker, line_fit_top=fit_top,
                line_fit_miss=fit_miss)


# Model run

def params_text(found, conditions, command):
    """Parameter file of the lock-state run.

    The band's curve comes from its points at fines 32, 64 and 96 through the quadratic that the
    model reads. The run holds the preset band, so the other bands are the same curve scaled by
    the band current (39 + band units) and are never used; a run that leaves the band fails.
    Supply, temperature and trim stay at the corner's, so their sensitivities are zero.
    """
    f32, f64, f96 = found["curve"]
    quadratic = np.polyfit([32, 64, 96], [f32, f64, f96], 2)
    own = [float(np.polyval(quadratic, code)) for code in (0, 64, 127)]
    lines = ["# Generated by bench/budget.py for its lock-state model run; do not edit.",
             f"# command: {command}",
             "fref_hz 2.5e8",
             f"trim {found['trim']:d}",
             f"vdd_v {conditions['vdd']:.6e}",
             f"temp_c {conditions['temp']:.6e}",
             f"# band {found['band']} measured at fines 32, 64 and 96; the other bands are scaled copies, never used"]
    for band in range(dco.BANDS):
        scale = (39 + band) / (39 + found["band"])
        for code, value in zip((0, 64, 127), own):
            lines.append(f"f_b{band:02d}_fine{code}_hz {value * scale:.6e}")
    lines += ["# no supply, temperature or trim change in the run",
              "trim_step_frac 0", "temp_coeff_frac_per_k 0", "kvdd_dc_hz_per_v 0", "kvdd_100m_hz_per_v 0",
              "tdc_delay_s_per_v 0",
              "# estimates from the impulse sensitivity function and .noise",
              f"dco_jitter_ring_s {found['ring_jitter_s']:.6e}",
              f"line_fm_white_hz2_per_hz {found['line_white']:.6e}",
              f"line_fm_corner_hz {found['line_corner']:.6e}"]
    for name, (value, why) in model.STATED.items():
        lines += [f"# stated, not measured: {why}", f"{name} {value:.6e}"]
    return "\n".join(lines) + "\n"


def lock_run(folder, params):
    executable = model_sim.build(Path(folder) / "model" / "build")
    result = model_sim.run(executable, params, Path(folder) / "model" / "lock_state.txt", case="mode3", n=N,
                           seed=SEED, sim_s=SETTLE_S + WINDOW_S)
    records = result.records
    window = records["t"] >= SETTLE_S
    if np.count_nonzero(window) < 2 * SEGMENT:
        raise MeasureError(f"the run has {np.count_nonzero(window)} records in its window")
    if np.any(records["tracking"][window] != 1) or np.any(records["locked"][window] != 1):
        raise MeasureError("the loop is not tracking and locked over the whole window")
    if result.assertions:
        raise MeasureError(f"the run raised {len(result.assertions)} assertions, the first {result.assertions[0]}")
    return result, window


def run_measurements(result, window):
    """Phase error, TDC readings and output timing of the run's window, one value a reference edge."""
    records = result.records
    n, fref = result.n, result.fref_hz
    cycles = records["theta"] - LOCK_POINT - n * records["k"]
    cycles = cycles - np.round(np.median(cycles[window]))
    errors = cycles[window] / (n * fref)
    readings = 2 * np.floor(8 * cycles[window]).astype(int) + 1
    timing = model_sim.excess_phase_s(records["t"], records["theta"], n, fref)[window]
    return errors, readings, timing, records["lock_ratio"][window]


# Output

def command_line():
    if "SIGNOFF_CORNER" in os.environ:
        return f"signoff sim signoff/naiphase.toml budget --corner {os.environ['SIGNOFF_CORNER']}"
    return f"NAIPHASE_CORNER={os.environ.get('NAIPHASE_CORNER', 'tt')} python3 bench/budget.py"


def write_spectra(path, corner, command, f, columns):
    names = list(columns)
    lines = ["# Generated by bench/budget.py; do not edit. Output timing PSD by source, one-sided, s^2/Hz",
             f"# command: {command}", f"# corner: {corner}", "frequency_hz " + " ".join(names)]
    for index in range(0, len(f), SPECTRA_STRIDE):
        value = f[index]
        lines.append(f"{value:.6e} " + " ".join(f"{columns[name][index]:.6e}" for name in names))
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--spectra", metavar="FILE", help="also write the spectra by source to FILE")
    args = parser.parse_args(argv)

    spice.beside_loop()
    folder = spice.run_folder()
    header, netlist = spice.header_and_netlist(folder)
    corner, conditions = spice.corner_values()
    command = command_line()
    print(f"# corner {corner}, transistors, parallel instances merged, vdd {conditions['vdd']:g} V, "
          f"{conditions['temp']:g} C")
    print("# an estimate: ngspice's devices are silent in transient, so the DCO's noise comes from the impulse")
    print("# sensitivity function and .noise, and the loop's own terms from the real-number model with that noise")

    try:
        with ThreadPoolExecutor(WORKERS) as pool:
            found = characterise(folder, header, netlist, pool)
        characterisation_cpu = model.cpu_seconds()
        params = Path(folder, "budget.params")
        params.write_text(params_text(found, conditions, command))
        result, window = lock_run(folder, params)
    except Exception:
        print(f"cpu_s = {model.cpu_seconds():.0f}")
        raise

    f0, fref = found["f0"], FREF
    errors, readings, timing, ratios = run_measurements(result, window)
    gain_code = result.presets[2]
    proportional = nb.proportional_codes(readings, ratios, gain_code)
    detector = nb.detector_gain(errors, proportional)
    detector_noise = proportional / detector - errors
    step = nb.fine_step_timing(found["fine_step_hz"], f0, fref)
    dac_tau = model.STATED["dac_tau_s"][0]

    # loop
    f = nb.grid()
    low_pass, high_pass = nb.transfers(nb.open_loop(f, fref, detector, step, LATENCY, dac_tau_s=dac_tau))
    wide = np.geomspace(1e5, fref / 2, 2000)
    wide_low, _ = nb.transfers(nb.open_loop(wide, fref, detector, step, LATENCY, dac_tau_s=dac_tau))
    bandwidth = nb.bandwidth_hz(wide, wide_low)
    peaking = 20 * math.log10(float(np.max(np.abs(wide_low))))

    # sources at the output
    measured_f, measured_psd = nb.welch(detector_noise, fref, SEGMENT)
    sources = dict(ring_jitter_s=found["ring_jitter_s"], line_white=found["line_white"],
                   line_corner=found["line_corner"], line_flicker=found["line_flicker"], ref_jitter_s=REF_JITTER_S,
                   fine_step_hz=found["fine_step_hz"], detector_psd=nb.on_grid(f, measured_f, measured_psd))
    output = nb.output_spectra(f, f0, fref, low_pass, high_pass, sources)
    terms = {name: nb.integrated_rms(f, psd) for name, psd in output.items()}
    total = nb.root_sum_square(terms)

    # the model run's own output, which carries every term but the lines' flicker
    run_f, run_psd = nb.welch(timing, fref, SEGMENT)
    run_total = nb.integrated_rms(f, nb.on_grid(f, run_f, run_psd))
    in_model = nb.root_sum_square({name: value for name, value in terms.items() if name != "dco_lines_flicker"})

    print(f"trim_code = {found['trim']}")
    print(f"band_4g = {found['band']}")
    print(f"fine_4g = {found['fine']}")
    print(f"f_4g_ghz = {found['f_codes'] / 1e9:.4f}")
    print(f"isf_f0_ghz = {f0 / 1e9:.4f}")
    print(f"isf_linearity_pct = {found['isf']['linearity']:.2f}")
    print(f"fine_step_mhz = {found['fine_step_hz'] / 1e6:.3f}")
    print(f"fine_step_timing_ps = {1e12 * step:.3f}")
    print(f"dco_jitter_ring_ps = {1e12 * found['ring_jitter_s']:.4f}")
    print(f"line_fm_white_hz2_per_hz = {found['line_white']:.4g}")
    print(f"line_fm_corner_mhz = {found['line_corner'] / 1e6:.3f}")
    print(f"line_fm_flicker_hz2 = {found['line_flicker']:.4g}")
    for line, value in found["gains"].items():
        print(f"gain_{line}_mhz_per_mv = {value / 1e9:.4f}")
    print(f"ref_jitter_ps = {1e12 * REF_JITTER_S:.3f}")
    print(f"# stated, not measured: ref_jitter_s {REF_JITTER_S:.3g} ({model.STATED['ref_jitter_s'][1]})")
    print(f"# stated, not measured: dac_tau_s {dac_tau:.3g} ({model.STATED['dac_tau_s'][1]})")
    print(f"# model run: mode 3 at N = {N}, presets band {result.presets[0]}, fine {result.presets[1]}, "
          f"GAIN {gain_code}, seed {SEED}, {WINDOW_S * 1e6:g} us window after {SETTLE_S * 1e6:g} us")
    print(f"lock_ratio_mean = {float(np.mean(ratios)):.1f}")
    print(f"phase_error_rms_ps = {1e12 * float(np.std(errors)):.3f}")
    print(f"readings_beyond_half_step_pct = {100 * float(np.mean(np.abs(readings) != 1)):.2f}")
    print(f"detector_gain_codes_per_ps = {1e-12 * detector:.4f}")
    print(f"loop_bandwidth_mhz = {bandwidth / 1e6:.2f}" if bandwidth else "# the loop's |H| never falls to -3 dB")
    print(f"loop_peaking_db = {peaking:.2f}")
    for name, value in terms.items():
        print(f"jitter_{name}_ps = {1e12 * value:.3f}")
    print(f"jitter_model_run_ps = {1e12 * run_total:.3f}")
    print(f"jitter_model_terms_ps = {1e12 * in_model:.3f}")
    print(f"jitter_rms_ps = {1e12 * total:.3f}")
    print(f"# jitter_rms_ps: root sum of squares of the terms above, 10 kHz to 100 MHz at N = {N}, an estimate")
    print(f"model_run_cpu_s = {result.cpu_s:.1f}")
    print(f"characterisation_cpu_s = {characterisation_cpu:.0f}")

    columns = dict(output)
    columns["total"] = sum(output.values())
    spectra = Path(folder, "budget_spectra.txt")
    write_spectra(spectra, corner, command, f, columns)
    if args.spectra:
        write_spectra(args.spectra, corner, command, f, columns)
    print(f"cpu_s = {model.cpu_seconds():.0f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (spice.SimError, dco.MeasureError, model.MeasureError, model_sim.ModelError, nb.BudgetError,
            MeasureError, ValueError) as error:
        print(f"budget bench failed: {error}", file=sys.stderr)
        sys.exit(1)
