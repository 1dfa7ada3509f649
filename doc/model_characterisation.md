# Model characterisation

The real-number model of the loop takes its parameters from the transistor blocks at the same corner. bench/model.py measures them on the dco level and the tdc level, with the corner's header and cells (through `SIGNOFF_HEADER` and `SIGNOFF_NETLIST` under signoff, else written by bench/spice.py from `NAIPHASE_CORNER`), and parallel instances merged because these runs have no mismatch. It writes the parameter file of the run into the run folder, and with `--write-params FILE` also the committed set under model/params. It then builds the model in the run folder and runs it on that file (`run_model()`), which prints the model rows. The bench never reads model/params, whose sets are for `make model` only.

Every deck of the dco level carries the phase-line loads of the DCO bench (24 fF of lane line, a sampler, a divider clock input and a converter input on each pair). `NAIPHASE_WORKERS` (2 by default) sets how many ngspice runs go at once, each on one thread. The trim step, temperature, ISF and pushing runs are queued together, since none needs another, so the long ISF and ripple runs overlap.

## What is run

| Part | Runs | Parameters |
|---|---|---|
| Trim search | The DCO bench's search, from the functions of bench/dco.py | trim |
| Band curves | f at fine 0, 64 and 127 for every band at that trim, 2.6 ns runs as in the DCO bench | f_bBB_fineF_hz |
| Codes near 4 GHz | The band whose curve (straight between the three points) meets 4 GHz nearest fine 64, and that fine | |
| Fine step | No run: the slope at that fine of the quadratic through the band's three points, as the model reads the curve | (printed as fine_step_mhz) |
| Trim step | f at that band, fine 64 and the next trim code | trim_step_frac |
| Temperature | f at the 4 GHz codes at -20 and 110 C (`.temp` in the deck) | temp_coeff_frac_per_k |
| ISF | One transient with 40 charge kicks into r0p | |
| Bias line gains | f with each bias line held 3 mV either side of its balanced level | |
| Noise | .noise at 16 bias points of the cycle, and at the balanced point for the bias lines | dco_jitter_ring_s, line_fm_white_hz2_per_hz, line_fm_corner_hz |
| Noise terms | The bias lines' noise deck once more at 1 MHz with every device's own term, the eight largest printed | |
| Pushing | bench/pushing.py's static runs (vdd plus and minus 10 mV), its 5 mV, 100 MHz ripple run over two ripple periods (26 ns), and its reference-path static runs up to 5.25 ns with both fref edges, at this corner's trim and the 4 GHz codes | kvdd_dc_hz_per_v, kvdd_100m_hz_per_v, tdc_delay_s_per_v |

The trim search is rebuilt in `corner_trim()` from `dco.balance`, `dco.trim_score` and `dco.frequency`, because dco.py keeps its search inside its main(). That function is the one place to change once dco.py exposes the search. The pushing runs use pushing.py's functions, with its module constant `TRIM` set to the corner's trim. Two of them are shorter than in the pushing bench, to save CPU. The ripple run is fitted over two periods instead of three, which moved kvdd_100m_hz_per_v by -0.4, +0.2 and -0.7 % at tt, ss and ff on the same waveforms. The reference-path runs stop after the second fref edge and keep the first one, which the pushing bench drops after its zero start. At every corner that edge's delay is within 1.2 fs of the later ones, and the third edge at 9 ns repeats the second to 0.001 fs.

The sign of kvdd_100m_hz_per_v is that of the static pushing when the frequency moves within 90 degrees of the supply, which it does (11 degrees at tt).

## Impulse sensitivity function

The ring starts from its balanced point with the DCO bench's start kick. From 15 ns on, when the bias lines of the cascoded DACs have settled, 40 triangular current pulses of 2 ps and 0.3 fC go into r0p, alternately positive and negative, 2.618 periods apart, so their phases walk the cycle without repeating. The step is a two-hundredth of the period and the method is trap.

The rising and the falling crossings of r2p - r2n are each fitted by least squares to

t_n = P(n) + sum_k D_k u(t_n - t_k)

where P is a cubic in the edge count (the period and the bias nets' slow settling), u is the unit step and D_k is the time shift left by kick k. The edges within 1.2 periods after each kick carry its amplitude transient and are left out. The ISF at the kick's phase is h = D_k / q_k in s/C, with D_k the mean of the rising and falling fits. The phase of a kick is its time after the last rising crossing of r0p - r0n, over the period before it. A Fourier series to the sixth harmonic is fitted to the 40 points, because the ISF has narrow peaks where the node crosses. For linearity the same points are fitted once more with a shared series plus a series of two harmonics that changes sign with the kick, and the bench fails when that sign-dependent part exceeds 10 % of the rms ISF.

The ring's four stages are equal, so every ring node has the same ISF against the phase of its own pair, which is how the ISF of r0p is carried to the other seven nodes.

## Jitter from the ISF and the noise

ngspice's devices are silent in transient, so the jitter is an estimate from the simulated sensitivities and the devices' noise, never from a noisy run.

At each of 16 instants t_j evenly spread over the cycle before the first kick, a noise deck holds every ring node at its voltage from the transient with a DC source, through a zero-volt sense source, and holds the five bias lines as well. An H source on each sense source scales the node's noise current i_k by that node's ISF h_k(t_j), and the H sources are summed in series, so .noise gives the PSD of w_j = sum_k h_k(t_j) i_k with every correlation between nodes included. A fit of W_j + F_j / f over 1 MHz to 1 GHz gives its white level W_j (one-sided, 1/Hz). The white part of the ring's period variance per cycle is then

sigma_ring^2 = (T / 2) mean_j(W_j)

which is the two-sided density W_j / 2 integrated over one period T.

sigma_ring is written to the parameter file as dco_jitter_ring_s.

The bias lines are filtered by their bypass and act on every cell at once, so their noise is slow against a cycle and works through the static gain of each line, df/dv_l, taken from the held-line runs. A noise deck at the balanced point, with the ring nodes held, sums v_l times df/dv_l with E sources, which gives the DCO's frequency noise S_fm(f) in Hz^2/Hz from 10 kHz to 1 GHz. It is white up to a corner near the low-pass of the band DAC's input (rf with Cf, 32 MHz at tt) and falls beyond it, so it is fitted in relative error as

S_fm(f) = W / (1 + (f / fc)^2) + F / f

At tt on this revision the fit gives about W = 1.6e7 Hz^2/Hz (4 kHz/rtHz), fc = 21 MHz and F = 2e11 Hz^2. Above a few times fc the spectrum falls faster than one pole, as if a second pole sat near 100 MHz (not traced), so the fit takes the points up to the last one above a tenth of the level at 1 MHz, which keeps the corner well inside the fitted span. The fit fails when the corner lands at an end of the span, when W or F comes out negative, or when a point misses by more than 25 %. W goes into the parameter file as line_fm_white_hz2_per_hz and fc as line_fm_corner_hz. The flicker term is printed (line_fm_flicker_hz2) but left out of the model, because its corner (F / W, about 12 kHz at tt) lies far below the loop's bandwidth, where the loop removes it.

The printed jitter takes the lines' pole into account. The length of m cycles sees the mean frequency over m / f0, which filters S_fm by sinc^2(pi f m / f0), and with the pole the integral is closed:

sigma_lines^2(m) = (m^2 / f0^4) W pi / (4 a^2 fc) (2 a fc - 1 + exp(-2 a fc)),   a = pi m / f0

For a corner far above f0 this is m W / (2 f0^3), the white FM of a whole cycle, and far below it m^2 W pi fc / (2 f0^4). dco_jitter_cycle_ps is sqrt(sigma_ring^2 + sigma_lines^2(1)) and dco_jitter_16_cycles_ps the same over 16 cycles. Taking the lines as white over the whole cycle, as the bench did before, gave 10.9 ps at tt, while with the 21 MHz pole the lines give about 1.4 ps. The phase noise at df = 1 MHz is

L(df) = 10 log10((2 f0^3 sigma_ring^2 + S_fm(df)) / (2 df^2))

without F in l1m_dbc_hz and with it in l1m_with_line_flicker_dbc_hz. For example, 0.11 ps per cycle of white ring jitter at 4 GHz alone gives -92 dBc/Hz at 1 MHz. The noise analyses use the default sparse solver (`.options sparse`), since KLU breaks .noise.

The flicker noise of the ring's own devices is converted through the cycle average of each device's signed sensitivity, and .noise gives magnitudes only, so no 1/f^3 corner of the DCO is derived and none is printed.

### Operating point of the noise decks

No deck of the dco level finds its operating point by Newton or by gmin stepping. ngspice gets there by source stepping, at every corner. With the ring held at one of the instants at ff (noise_05) source stepping failed too. A deck at the balanced point (noise_op.sp, ring nodes held, lines free) now runs first, and every noise deck starts the nodes of the reference, the DACs and the load bias from its solution with `.nodeset`. The bias network does not depend on the ring's levels once the lines are held, so these are its own solution at each instant. The ff instant converged with them, and three other ff instants gave the same spectra as without them.

## Stated values

These were not measured, because each would need a long run. The parameter file marks each one as stated on the line above it.

| Parameter | Value | Basis |
|---|---|---|
| ring_start_s | 512 ns | The plan's allowance of 128 reference cycles for bias and ring start |
| dac_tau_s | 0.2 ns | The plan's DAC outputs settled within 1 ns of a launch, taken as five time constants. The DCO on transistors is far slower (5.46 ns at ss in the loop bench), and this bench does not measure it yet |
| retimer_window_s | 62.5 ps | Two TDC steps at 4 GHz, the span around the wrap that the decoder corrects |
| ref_jitter_s | 0.2 ps | The plan's reference jitter |

## Model run

After the parameter file is written, `run_model()` builds the model once in the run folder with `model_sim.build` and runs it on that file with the functions of bench/model_sim.py. It runs the lock from reset release in case run at N = 14, 16 and 19 and in the band-boundary case (`lock_case`, `boundary_offset_hz`), the transfer sweep in lock at each N (`transfer_sweep`, with the runner's 1 ps of reference modulation and the file's DCO and reference jitter) and the 5 mV, 100 MHz supply sine at N = 16 (`supply_case`). Each N's figures are printed under their own names (bandwidth_n14_mhz, peaking_n16_db, lock_time_boundary_us and so on), followed by the rows:

| Figure | Worst of |
|---|---|
| bandwidth_mhz | N = 14, 16, 19: the one furthest outside 6 to 14 MHz, or when all are inside, the one nearest an edge |
| peaking_db | N = 14, 16, 19: the largest |
| lock_time_us | N = 14, 16, 19 and the band-boundary case: the longest |
| supply_jitter_pp_ps | N = 16 only |

The bench also prints the model's CPU per simulated microsecond, the CPU of the model runs and of the build, and the total (cpu_s). Every case is run even when one fails, and a case that fails or a figure that can't be measured is named in a comment line, and the bench then exits with an error, so a row is never given a zero. A worst figure is printed only when every case behind it was measured. The runner's progress lines are printed as comments, so that none of them reads as a figure.

`python3 bench/model.py --model-only FILE` runs only this part on a copy of FILE in the run folder, for work on the model. The bench under signoff never uses it.

## Results

Every figure below is from transistors (schematic with estimated wire loads, parallel instances merged) on the cascoded DACs and the bias chain at four times the current. Each column is one run of `NAIPHASE_WORKERS=2 signoff sim signoff/naiphase.toml model --corner <corner>`, and the parameter file that each run wrote is committed as model/params/<corner>.params, with the command in its second line.

| Figure | tt | ss | ff |
|---|---|---|---|
| Trim code | 6 | 10 | 1 |
| Codes near 4 GHz (band, fine), f (GHz) | 13, 51, 4.0014 | 12, 72, 3.9998 | 11, 65, 4.0004 |
| Band 0, fine 0 / band 31, fine 127 (GHz) | 3.0962 / 5.2213 | 3.1645 / 5.1227 | 3.1380 / 5.3925 |
| Fine step (MHz per code) | 2.387 | 2.423 | 2.291 |
| Trim step (% per code) | 2.89 | 3.18 | 2.52 |
| Temperature coefficient (ppm/K) | -19.1 | -61.2 | 56.0 |
| ISF rms / peak (ps/fC) | 0.816 / 1.839 | 1.092 / 2.060 | 0.792 / 1.813 |
| ISF linearity, positive against negative kicks (%) | 2.2 | 3.3 | 9.3 |
| Period jitter a cycle, ring / bias lines / both (ps rms) | 0.304 / 0.439 / 0.534 | 0.377 / 0.402 / 0.551 | 0.297 / 0.509 / 0.590 |
| The same over 16 cycles (ps rms) | 6.10 | 6.03 | 6.53 |
| Lines' white FM W (Hz^2/Hz), pole fc (MHz), flicker F (Hz^2) | 7.05e5, 45.9, 6.1e10 | 1.04e6, 26.1, 8.5e10 | 6.23e5, 70.7, 4.3e10 |
| L(1 MHz), white / with the lines' flicker (dBc/Hz) | -64.5 / -64.1 | -62.8 / -62.4 | -65.0 / -64.7 |
| df/dv of vbn, vbp, vfp (MHz/mV) | 65.2, -22.0, 3.16 | 49.4, -17.8, 3.17 | 79.8, -26.0, 4.52 |
| Static / 100 MHz pushing (MHz/V) | 169 / 601 | 371 / 470 | 300 / 977 |
| Reference path delay (ps/V) | -14.8 | -23.2 | -6.2 |
| Characterisation CPU / whole bench CPU (s) | 1646 / 1852 | 1637 / 1828 | 1702 / 1965 |

The lines' noise at 1 MHz is spread over the mirror chain. At tt the largest terms are the band DAC's input mirror n1 and n2 (13 % of the power each), the reference's mirror n21 (10 %), the band DAC's n3 and replica diode n6 (10 and 9 %) and the reference's output copy n25 (8 %), and ss and ff have the same order. The lines' period jitter a cycle is now about that of the ring, but their white FM acts over many cycles, so L(1 MHz) stays 26 to 28 dB above the plan's -91 dBc/Hz (doc/failures/bias_noise.md). The 100 MHz pushing at ff, 977 MHz/V, is nearly twice the plan's 0.5 GHz/V.

The model part of the bench, in CI's run of this revision with the decoder that judges reads of 2 and 5 against its
average and the DAC pole of the model, gave:

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Lock from reset release, worst of N = 14, 16, 19 and the band boundary (us) | 1.670 | 1.774 | 1.690 | at most 3 |
| Supply-induced jitter, N = 16 (ps pp) | 2.402 | 1.914 | 3.909 | at most 4 |
| Bandwidth in lock, N = 14 / 16 / 19 (MHz) | 4.41 / 10.91 / 4.64 | 4.88 / 11.26 / 4.30 | 4.06 / 10.71 / 4.86 | 6 to 14 |
| Peaking in lock, N = 14 / 16 / 19 (dB) | 5.06 / 5.40 / 2.97 | 5.87 / 5.72 / 3.53 | 5.21 / 4.45 / 3.13 | at most 2 |
| decode_step assertions | 0 | 0 | 0 | 0 |

The runs in the table above, before the decoder change, raised 8, 6 and 5 decode_step assertions, in which a read of
2 with the count one low or of 5 with the count one high was taken as exact, and the transfer runs at N = 16 and 19
then lost tracking (doc/failures/logic.md). Now every figure is measured. The lines' white FM, about 7 MHz rms at tt,
lowers the bang-bang gain, so the lock-state ratio rises to its ceiling (the acquisition gains) and the loop still has
only 4.1 to 4.9 MHz at N = 14 and 19, with 3 to 6 dB of peaking. Both rows wait for the DCO's noise to come down
toward the plan.

On 1bdc840, where calibration reads a registered copy of the read and each of its trials ends a cycle later, the
bench (`signoff sim signoff/naiphase.toml model --corner <corner>`) gave lock times of 1.754 / 1.774 / 1.714 us at
tt / ss / ff, and bandwidth, peaking and supply-induced jitter equal to those of the README's table, which come from
CI's later runs. The bench took 2304 / 2284 / 2364 s of CPU on one worker, 1551 / 1529 / 1605 s of it in the
characterisation.

The band curves come from the DCO bench's deck, whose code pins are driven by their own sources at {vdd}, while the pushing decks tie the pins to the vdd node. Before the DAC cascodes, at band 12, fine 60, trim 6, tt, the two disagreed by 1.6 to 2.2 % (4.005 against 4.092 GHz), and the ripple run's 4.0923 GHz against the ISF run's 4.0046 GHz above shows the same split on this revision. The cause has not been found, so the band curves and the pushing figures of one parameter file come from two decks that differ by about 2 % in frequency.
