# Noise budget

The budget estimates the output jitter of the loop in lock at N = 16 (4 GHz), integrated from 10 kHz to 100 MHz, which the specification limits to 5 ps rms at the worst corner (4 ps as a stretch). ngspice has no periodic noise analysis and its devices are silent in transient, so the result is an estimate. The DCO's noise comes from the impulse sensitivity function (ISF) and .noise at the cycle's bias points, and the loop's response and its own quantisation come from one run of the real-number model in lock with that noise present. No noisy transient is run, and a noiseless run's wander is never counted as random jitter.

The budget itself is budget/noise_budget.py, and bench/budget.py is the testbench that measures its inputs at a corner and prints the figures (`signoff sim signoff/naiphase.toml budget --corner <corner>`, or `make budget CORNER=<corner>`).

## Equations

All spectra are one-sided timing PSDs S_x(f) in s^2/Hz at the output, where the phase noise is L(f) = (2 pi f0)^2 S_x(f) / 2 at f0 = 4 GHz. The DCO's frequency noise is

S_fm(f) = 2 f0^3 sigma_ring^2 + W / (1 + (f / fc)^2) + F / f

The first term is the white FM that gives the ring's white period jitter sigma_ring a cycle. W and fc are the bias lines' white FM and its pole, and F is their flicker FM. Every line (vbn, vbc, vbp, vfp and vfn) is in W and F, so the fine DAC's own devices are included through vfp and vfn. The timing PSD of the free-running DCO is S_fm / (2 pi f0 f)^2.

The loop is sampled at fref. A reading on reference edge k is captured on the falling edge of clk and launches its code on edge k + 1, and that code acts until edge k + 2. With the detector linearised, the open-loop gain is

L(z) = G (1 + z^-1 / (32 (1 - z^-1))) a ((1 - d) + d z^-1) z^-2 / (1 - z^-1)

where G is the detector's gain in fine codes per second of phase error, kp / 32 is the integral gain in lock, a = K_fine / (f0 fref) is the timing step that one fine code makes in a reference cycle (K_fine is the fine step in Hz per code), and d is the share of a code's first cycle that the fine DAC's pole defers to the next. H = L / (1 + L) carries the reference and the detector's noise to the output, and 1 - H carries the DCO's noise and the modulator's pattern.

In lock the TDC mostly reads plus or minus half a step, so it is a bang-bang detector whose gain is set by the noise. We take G as the Bussgang gain measured in the model run, G = cov(P, e) / var(e), where e is the phase error at the samplers and P the filter's proportional output for the reading (kp, or kp times the lock-state ratio for a reading of plus or minus half a step, with the logic's re-acquisition window). The rest, q = P / G - e, is the detector's own noise referred to its input. It is uncorrelated with e, and its PSD, measured from the run, is the TDC quantisation term. The modulator's phase pattern is the closed form below with the measured fine step. The model run carries both, and its own integrated output is the check on the sum (Testbench).

The output is the sum of six terms:

| Term | Output PSD |
|---|---|
| dco_ring | \|1 - H\|^2 2 f0^3 sigma_ring^2 / (2 pi f0 f)^2 |
| dco_lines_white | \|1 - H\|^2 W / (1 + (f / fc)^2) / (2 pi f0 f)^2 |
| dco_lines_flicker | \|1 - H\|^2 F / f / (2 pi f0 f)^2 |
| reference | \|H\|^2 2 sigma_ref^2 / fref |
| tdc | \|H\|^2 S_q(f), S_q measured in the model run |
| modulator | \|1 - H\|^2 2 (a^2 / 12) / fref, the first-order modulator's error of up to one fine step |

Each term is integrated from 10 kHz to 100 MHz on a log grid, and jitter_rms_ps is the root sum of squares. The model does not carry the lines' flicker FM, which the budget adds. For example, at tt the lines' white FM of 7.4e5 Hz^2/Hz alone is 0.86 kHz/rtHz, and through a loop of 7.9 MHz it leaves 20.5 ps, while the ring's own white jitter of 0.30 ps a cycle leaves 2.7 ps.

## Testbench

bench/budget.py runs on the dco level with the DCO bench's cells and phase-line loads, parallel instances merged, through `SIGNOFF_HEADER` and `SIGNOFF_NETLIST` (or the corner of `NAIPHASE_CORNER` outside signoff). It calls the functions of the model bench (bench/model.py) and the DCO bench (bench/dco.py) and copies none of them. Two ngspice runs go at once (`NAIPHASE_WORKERS`), one thread each.

| Step | Runs |
|---|---|
| Trim | The model bench's trim search (`model.corner_trim`), 2.6 ns frequency runs at the ends of the range |
| Codes near 4 GHz | `dco.codes_for` at that trim, a binary search over the bands at fine 64 and fines 32, 64 and 96 on two bands, which also give the fine step |
| ISF | The model bench's transient with 40 charge kicks into r0p |
| Line gains | f with each bias line held 3 mV either side of its level |
| Noise | .noise at 16 bias points of the cycle, and of the bias lines from 10 kHz to 1 GHz |
| Model run | Mode 3 from the preset codes at N = 16, seed 1, 800 us in lock after 10 us |

The 96 band-curve runs of the model bench are not run. The lock-state run holds the preset band, so its parameter file has the measured band's curve (the quadratic through fines 32, 64 and 96) and scaled copies for the other bands, which the run never uses. A run that is not tracking and locked over its whole window, or that raises an assertion, fails the bench. The supply, temperature and trim sensitivities are zero in that file, because the run holds all three at the corner's values.

As a check the bench also integrates the model run's own output timing over the same band (jitter_model_run_ps) and compares it with the root sum of squares of the terms that the model carries, which are all but the lines' flicker (jitter_model_terms_ps). The two agree within 1 % at every corner below, so the linearised loop describes the model in lock.

## Stated values

These are not measured by the budget and stand in signoff/pending.

| Value | Used | Basis |
|---|---|---|
| Reference jitter | 0.2 ps rms a reference edge, white | The plan's reference jitter (Loop dynamics), as in the model bench |
| Fine DAC pole | 0.2 ns | The model bench's stated dac_tau_s. The loop bench measures 5.46 ns at ss on the transistor DCO |
| Retimer window | 62.5 ps | The model bench's stated retimer_window_s |
| Ring start | 512 ns | The model bench's stated ring_start_s, only the wait before mode 3 |

The ring's own flicker noise is not in the budget. .noise gives magnitudes only, so the cycle average of each device's signed sensitivity, which sets the 1/f^3 region, is not available (doc/model_characterisation.md). The loop is taken as sampled at fref for the DCO's continuous noise as well, which is an approximation near fref / 2.

## Results

Each column is one run of `signoff sim signoff/naiphase.toml budget --corner <corner>` on revision 0c068c5. Figures are estimates from transistors (schematic, parallel instances merged) and the model.

| Figure | tt | ss | ff |
|---|---|---|---|
| Trim, band, fine at 4 GHz | 6, 12, 76 | 10, 12, 72 | 1, 11, 65 |
| Fine step (MHz per code) / timing step a (ps) | 2.266 / 2.265 | 2.414 / 2.406 | 2.265 / 2.262 |
| Ring's white period jitter (ps a cycle) | 0.304 | 0.378 | 0.297 |
| Lines' white FM W (Hz^2/Hz), pole fc (MHz), flicker F (Hz^2) | 7.40e5, 44.6, 6.36e10 | 1.04e6, 26.1, 8.54e10 | 6.23e5, 70.7, 4.31e10 |
| Model run: phase error at the samplers (ps rms), readings beyond half a step (%) | 21.27, 14.3 | 23.94, 19.3 | 19.67, 11.4 |
| Model run: mean lock-state ratio (64ths), detector gain G (codes/ps) | 63.9, 0.0568 | 64.0, 0.0533 | 63.4, 0.0568 |
| Linearised loop: bandwidth (MHz), peaking (dB) | 7.87, 1.48 | 7.85, 1.49 | 7.87, 1.48 |
| dco_ring (ps rms) | 2.707 | 3.367 | 2.644 |
| dco_lines_white | 20.517 | 23.322 | 19.192 |
| dco_lines_flicker | 3.033 | 3.510 | 2.496 |
| reference (stated 0.2 ps a reference edge) | 0.062 | 0.062 | 0.062 |
| tdc (detector's noise from the model run) | 3.372 | 3.337 | 3.323 |
| modulator | 0.626 | 0.665 | 0.625 |
| **jitter_rms_ps, total (limit 5, stretch 4)** | **21.196** | **24.066** | **19.824** |
| Check: the model run's own output / the terms that the model carries | 21.132 / 20.978 | 23.804 / 23.809 | 19.524 / 19.667 |
| CPU: characterisation / model build and run / whole bench (s) | 760 / 181 / 941 | 792 / 182 / 974 | 712 / 185 / 897 |

The worst corner is ss, at 24.1 ps, and the row rms_jitter is missed at every corner. Each bench took 12.5 to 13.5 minutes on two cores of this machine, beside other work.

![Output phase noise by source at the worst corner](plots/budget_worst.png)

The plot (budget/plot_budget.py) is drawn from the spectra files of the three runs, doc/plots/budget_spectra_<corner>.txt, which the bench writes into its run folder (and with `--spectra FILE` elsewhere).

The total misses the 5 ps limit at every corner by a factor of four to five. The bias lines' white FM is nearly all of it, and their flicker FM, the detector's noise and the ring add 2.5 to 3.5 ps each. The lines' noise is 26 to 28 dB above the plan at 1 MHz (dco_bias_noise in signoff/pending), and its cure, a low-pass far below the loop bandwidth on the lines with a bypass for calibration, is a separate piece of work. Without the lines' two terms the rest adds up to 4.4, 4.8 and 4.3 ps at tt, ss and ff. That is not a figure for a design with filtered lines, because the detector's gain and its own noise both follow the noise at the samplers, which the lines set today, so the budget must be rerun once the lines are filtered.
