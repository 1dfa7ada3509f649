# Real-number model

The model puts real-number SystemVerilog stand-ins for the DCO and the TDC around the real tracking logic
(naiphase_ctrl from rtl/, unchanged), so that the loop can be run for tens of microseconds in a second of CPU. It is
what an integrator drops into a top-level simulation, and it is where the loop figures that no transistor run can
reach (bandwidth, peaking, lock time, supply-induced jitter in closed loop) are measured. Every analog number in it
comes from a parameter file, which the characterisation writes for each corner from transistor runs.

| File | Contents |
|---|---|
| model/model_params.sv | Package model_params: the parameter file reader and the seeded Gaussian noise source |
| model/dco.sv | dco: phase integrator with band curves, trim, temperature, pushing, the ring's period jitter and the bias lines' frequency noise |
| model/tdc.sv | tdc: reference path, four samplers, phase-0 counter, retimer and count register |
| model/naiphase.sv | naiphase: the IP's ports, the operating conditions, dco, tdc and naiphase_ctrl |
| tb/model_tb.sv | Testbench: reference source, register set-up, records and assertions |
| bench/model_sim.py | Build, runs and measurements, importable by other benches |
| tests/cases/model_design.params | Design parameter set (not a corner) |

## Building and running

Verilator 5 builds the model, the logic and the testbench into one executable. bench/model_sim.py runs this command
from the top of the repository, with one build job and the compiler's default flags (no -march):

```
verilator --binary --timing -j 1 --timescale 1s/1fs -Wno-fatal --top-module model_tb --Mdir OUT/obj -o model_tb \
    model/model_params.sv model/dco.sv model/tdc.sv model/naiphase.sv rtl/*.sv tb/model_tb.sv
```

The time unit is one second, so every delay and `$realtime` in the model is in SI units, and the precision is 1 fs.
The build takes about 70 s of CPU. `make model N=16 CORNER=ss` builds into build/model and runs the figures below on
model/params/ss.params. It stops with an error if that file is missing, and `PARAMS=tests/cases/model_design.params`
runs the design set instead. A run is

```
build/model/obj/model_tb +params=FILE +out=RECORDS +case=mode3 +n=16 +seed=1 +sim_s=3e-6 [options]
```

## DCO

The DCO is a phase integrator. Its phase theta is counted in cycles with the rising edges of phase 4 on the integers,
and it advances in eighths of a cycle. At every eighth exactly one phase pair toggles: phase k rises at theta = (k + 4)/8
modulo 1 and falls half a cycle later, so the eight outputs are 45 degrees apart with phase k + 4 the complement of
phase k. The length of each eighth is 1/8 over the trapezoidal mean of the frequency at its two ends, and every eighth
carries an eighth of the ring's white period jitter:

    dt = 0.25 / (f(t) + f(t + dt)) + (sigma_ring / sqrt(8)) n_k,   n_k ~ N(0, 1)

so a whole cycle keeps the variance sigma_ring^2 of dco_jitter_ring_s. The frequency is

    f(t) = f_curve(band, fine) (1 + s_trim (trim - trim_ref)) (1 + tc (T - T_ref))
           + Kdc v_slow(t) + Khf (v(t) - v_slow(t)) + y(t) + f_offset

where f_curve is the quadratic through the band's three measured points at fine codes 0, 64 and 127, and v(t) is the
supply's excess over the measurement's vdd (a DC offset plus a sine). The code term f_curve (1 + s_trim (trim - trim_ref))
does not jump when a code is launched. It follows every code change through one pole of time constant dac_tau_s from
the change's launch:

    f_code(t) = f(c_0) + sum_i (f(c_i) - f(c_i-1)) (1 - e^(-(t - t_i) / tau_dac))

where c_i is the code word (band, fine and trim) launched at t_i. On transistors the DCO follows a fine code step this
way, because the fine DAC's output nodes vfp and vfn settle slowly. The loop bench measured 5.46 ns at ss (dac_tau_ns of
`signoff sim signoff/naiphase.toml loop --corner ss`), more than a reference cycle, so the loop sees only about half of a new code's step by the next read. Band and trim changes take the
same pole, although no measurement covers them. A change older than 25 time constants counts as settled, and the code
before it is dropped. With dac_tau_s = 0 a code takes effect at its launch.

The pushing is known at DC and at 100 MHz only. Between them we use a shelf with a single pole at 10 MHz: v_slow is v
through a first-order low-pass with that pole, Kdc is kvdd_dc_hz_per_v, and Khf is solved so that the magnitude of
Kdc / (1 + j f / 10 MHz) + Khf (j f / 10 MHz) / (1 + j f / 10 MHz) equals kvdd_100m_hz_per_v at 100 MHz. With equal
figures (as in the design set) the pushing is flat. The shelf can't represent a 100 MHz figure below a tenth of the DC
one, and the model stops if it is given one.

y(t) is the bias lines' frequency noise. The characterisation measures it as white FM through one pole,
W / (1 + (f / fc)^2) Hz^2/Hz one-sided (line_fm_white_hz2_per_hz and line_fm_corner_hz), which is an
Ornstein-Uhlenbeck process with variance W pi fc / 2 and correlation time tau = 1 / (2 pi fc). It is stepped at the
end of every eighth,

    y_{k+1} = y_k e^(-dt / tau) + sqrt(W pi fc / 2) sqrt(1 - e^(-2 dt / tau)) m_k,   m_k ~ N(0, 1)

which is exact for any step, and it starts from its stationary spread when the ring starts. The step uses the
eighth's first estimate of its length, 1/(8 f), which is within a few parts in a thousand of the final one. The lines'
flicker FM is not in the model. The ring's jitter and the line noise have their own seeded streams, so a line noise of
zero (as in the design set) leaves the ring's sequence as it is.

For example, the tt characterisation of this revision gives W = 1.6e7 Hz^2/Hz and fc = 21 MHz, so y has 23 MHz rms
and a correlation time of 7.6 ns, about two reference cycles. That is 9 fine codes rms. In a 3 us mode 3 run on the design set with that line noise and 0.3 ps of ring jitter
the loop never locked.

The ring starts ring_start_s after dco_en rises, at a random eighth from the run's seed, and stops on the next eighth
after dco_en falls. While it is stopped the outputs hold their last levels.

## TDC and counter

| Part | Model |
|---|---|
| Reference path | The sampler clock follows fref by 24 ps plus tdc_delay_s_per_v times v(t) at the edge, and the logic clock by 36 ps |
| Samplers | Sampler k takes phase[k] at the sampler clock, which is phase k against phase k + 4, and drives s[k] 40 ps later |
| Counter | Five bits counting rising edges of phase 0 (c0 is the divide-by-2) |
| Retimer | The first rising edge of phase 4 after the sampler clock takes fref, and the next edge raises ckr |
| Ambiguous window | When the sampler clock falls within retimer_window_s of a phase-4 edge, either side of it, that edge takes fref or not with equal chance |
| Count register | Takes the counter on ckr and drives count 40 ps later |

The samplers give the thermometer code of the transistors without a table, because phase[k] as logic is the sign of
phase k minus phase k + 4. With fref a fraction tau/T after the last rising edge of phase 4 the code is

| f = floor(8 tau / T) | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| s0 s1 s2 s3 | 0111 | 0011 | 0001 | 0000 | 1000 | 1100 | 1110 | 1111 |

which is the table of the TDC bench (bench/tdc.py) and the decode of rtl/tdc_decode.sv. A read whose sampler clock
falls just before a phase-4 edge and misses it gives a count one high (f = 7 side), and one that falls just after an
edge and is taken by it gives a count one low (f = 0 side). The logic captures s and count on the falling edge of its
clock and launches the codes on the next rising edge, so the loop has one reference cycle of latency, as on
transistors. The 24, 36 and 40 ps delays are the tt figures of the TDC and pushing benches, rounded. They are fixed,
because everything they move lies well inside the half cycle before the capture.

## Top level and conditions

naiphase has the IP's ports (fref, rst_n, reg_addr[2:0], reg_wdata[7:0], reg_we, reg_rdata[7:0], locked,
phase_p[3:0], phase_n[3:0]) and nothing else. The phase outputs are logic levels, phase_p[k] for phase k and
phase_n[k] for phase k + 4. The operating conditions are real variables of the instance, which take plusargs of the
same name at time 0 and can be written by hierarchical reference (for example `dut.vdd_offset_v = 10e-3;`) at any
later time.

| Variable | Default | Meaning |
|---|---|---|
| temp_c | temp_c of the parameter file | Temperature (C) |
| vdd_offset_v | 0 | DC offset of vdd from the measurement's vdd_v (V) |
| vdd_sine_v, vdd_sine_hz | 0, 100e6 | Amplitude (V) and frequency (Hz) of a sine on vdd |
| dco_offset_hz | 0 | Frequency offset added to the DCO (Hz) |

The reference source is part of the testbench, with ref_jitter_s of white jitter on every edge, a sine of phase
(+ref_pm_s, +ref_pm_hz) and a step (+ref_step_s, on the edge after tracking starts, or on the first edge at or after
+ref_step_at_s). The testbench can also step vdd by +vdd_step_v at +vdd_step_at_s, which it does by writing
dut.vdd_offset_v, and a test checks that a 10 mV step in lock moves the fine code by the expected -7.9 codes.

## Parameter file

One `name value` pair a line in SI units, `#` starts a comment, blank lines are allowed. A missing file, a missing or
unknown name, a name given twice, or a line that does not read as exactly a name and a number stops the run with an
error (model/model_params.sv). The names are fixed, because the characterisation writes them.

| Name | Meaning | Design value |
|---|---|---|
| fref_hz | Reference frequency | 250e6 |
| trim | Trim code of the corner, at which the band curves are measured | 8 |
| vdd_v, temp_c | Conditions of the measurement | 0.7, 25 |
| f_bBB_fine0_hz, f_bBB_fine64_hz, f_bBB_fine127_hz | DCO frequency of band BB (00 to 31) at the trim | 3.0 GHz (39 + BB)/39 at fine 64, fine range 8% of f |
| trim_step_frac | Fractional frequency change per trim code | 0.027 |
| temp_coeff_frac_per_k | Fractional change per kelvin at fixed codes after trim | 3.2e-5 |
| kvdd_dc_hz_per_v | Static pushing of the dco level | 2e9 |
| kvdd_100m_hz_per_v | Pushing at 100 MHz | 2e9 |
| tdc_delay_s_per_v | Change of the reference path delay per volt of vdd | -1.4e-11 |
| dco_jitter_ring_s | rms white period jitter of the ring per DCO cycle, spread over its eighths | 0.45e-12 |
| line_fm_white_hz2_per_hz | White FM level of the bias lines below their corner (one-sided) | 0 |
| line_fm_corner_hz | Corner of the bias lines' FM noise | 10e6 (no effect at zero level) |
| ref_jitter_s | rms jitter of the reference, per edge | 0.2e-12 |
| ring_start_s | From dco_en to a running ring | 20e-9 |
| dac_tau_s | Time constant with which the frequency follows a code change from its launch | 0.2e-9 |
| retimer_window_s | Half-width of the retimer's ambiguous window | 46e-12 |

The design set is written by `python3 bench/model_sim.py design-params`, and a test holds the committed file to it.
Its values come from the architecture (frequency plan, jitter and pushing figures, and the DAC outputs settled within
1 ns of a launch, taken as five time constants) and from the
measured figures of the README and the block notes: the trim step from the tt range at trim 6 against trim 8, the
temperature coefficient from the 0.42% tt drift, the reference path slope of the tt pushing run, the ring start from
the bias settling of the tt loop run. The retimer window is two TDC steps at 5.4 GHz, the widest window that the
decoder corrects at every frequency in range. The TDC bench's tt and ss runs put their corrected reads up to 0.4 and
1.7 steps before the crossing, so the characterisation must measure it.

## Testbench and records

tb/model_tb.sv resets the IP for four reference cycles, releases rst_n between edges and writes DIV and TRIM. In case
run (the default of make model) it then writes CTRL = 0x04 and leaves the whole calibration to the logic: bias and
ring wait, band search, gain normalisation and the entry into tracking. In case mode3 it writes GAIN, BAND and FINE and
CTRL = 0x07. The presets are those of the loop bench: the band whose target N fref lies nearest fine 64 on the model's
curve, and GAIN from the curve's step between fine 32 and 96 in units of fref/8192 (13, 64 and 83 for N = 16 in the
design set). Mode 3 is entered from a running ring, so the CTRL write waits until the ring runs (ring_start_s after
reset release). With +entry_fraction=F (mode3 only) the reference takes an offset during the bias wait of mode 3, worked
out from the DCO's phase a cycle ahead, so that the entry reads land in the middle of fraction F. The ring runs at fixed
codes then, so the reads of the entry stay within that fraction.

The records file is plain text. Its first line is `naiphase_model 2`, then every parameter (`param`), every run option
and condition (`option`), the release time (`release`) and the presets. Each sampler clock edge writes one `R` line:
reference edge index, time, the reference's intended phase deviation, theta, DCO period, band, fine, trim, tracking,
locked, the count of phase-4 rising edges since the previous record, and the filter's lock-state ratio in 64ths. With
+sample_s a `P` line gives time and theta every sample_s from +sample_from_s. The fraction of the first align read is
an `entry` line. Assertion failures are `A` lines, and the last line is `end` with the simulated time and the number
of failures. bench/model_sim.py reads the file strictly and raises on any missing, repeated, unknown or garbled line.

| Assertion | Checked |
|---|---|
| lock_edges | Exactly N phase-4 edges every reference cycle while locked |
| unknown_output | No unknown bit on the outputs or the codes after reset release (only a four-state simulator can see one, Verilator is two-state) |
| thermometer | s is one of the eight codes whenever the ring runs |
| fine_rail | The fine code is off both rails while locked |
| lock_3us | locked is high 3 us after reset release (runs of at least that length) |
| decode_step | While tracking, the logic's decoded step equals the DCO's own phase step in TDC steps. A read within 2 fs of a phase edge is skipped, because the edges sit on the 1 fs grid |

The testbench reads the logic's tracking output and some signals inside it by hierarchical reference
(control.decode.step, control.filter.lock_ratio, control.align, control.fraction and the sequencer's state), and the
dco's phase_at() and period_s(). A rename of any of them in rtl/ must be made here too.

## Measurements

bench/model_sim.py has these functions for other benches:

| Function | Returns |
|---|---|
| `build(folder)` | Path of the executable, built once per set of sources |
| `run(executable, params, out, case="mode3", n=16, seed=1, sim_s=3e-6, **options)` | A `Run` (records, samples, presets, assertions, cpu_s, cpu_per_us). Options are the plusargs above |
| `read_run(path)` | The same from a records file |
| `lock_time_us(run)` | Reset release to the first edge with locked high |
| `settle_time_us(run, start="release")` | The loop bench's settle rule, from release or from the start of tracking |
| `phase_error_s(run)` | Reference edge at the samplers minus the rising crossing of phase 0, unwrapped by the count |
| `transfer(run, start_s)` | Complex output over input phase at the run's modulation frequency |
| `bandwidth_mhz(freqs_hz, gains)`, `peaking_db(freqs_hz, gains)` | -3 dB frequency above the peak, and the largest gain in dB |
| `supply_jitter_pp_ps(run)` | Twice the amplitude of the output phase at the supply sine's frequency |
| `step_response(run)`, `iae_ps_ns(times_ns, errors_ps, window_ns=200)` | Phase error against time from the step, and its integrated absolute value |
| `half_step_time_ns(run)` | From the reference step to the edge from which the error stays within half a TDC step of its final value |
| `read_params(path)`, `with_params(path, folder, changes, name)`, `quiet_params(path, folder)` | A parameter file as a dict, a copy with values replaced, a copy with both jitters zero |
| `boundary_offset_hz(params, n)` | DCO offset that puts N fref 0.1% under the fine-64 frequency of the band nearest above it |
| `lock_case`, `transfer_sweep`, `supply_case`, `step_case`, `tail_case` | The experiments below, each returning its figure and runs |

The output phase is the DCO's timing against an ideal clock at N fref, x = t - theta / (N fref), positive when the DCO
edges are late. The transfer is measured in lock with 1 ps of sinusoidal reference phase modulation at 1, 2, 5, 10, 15,
20, 25, 30, 35, 40, 50, 60, 80 and 100 MHz, with the DCO and reference noise present. Each frequency is run with three
fixed seeds for 10 us plus 100 us (or eight periods), so that the lock-state ratio has settled from its start value
before the window, and a sine with a linear trend is fitted at the modulation frequency
over whole periods of the last 100 us to both the input and the output phase, and the complex ratios are averaged. The
bandwidth is the first -3 dB crossing above the peak, interpolated in dB against log frequency, and the peaking is the
largest gain in dB. The supply-induced jitter is fitted in the same way to theta sampled every 100 ps over 4 us of lock
(a sine and a quadratic trend over whole 100 MHz periods), with 5 mV at 100 MHz on vdd and N = 16. The step response
is the phase error from the step on, and its integral is trapezoidal over the first 200 ns after the step. The phase
error is unwrapped by the edge count, so a 150 ps step (0.6 of a cycle at 4 GHz) reads as +150 ps and not -100 ps. The
transistor loop bench must take its own error the same way to compare.

Lock time is measured in case run from reset release to the first edge with locked high, so it contains the bias and
ring wait, the band search, the gain normalisation, the entry and the lock detection. make model measures it at the N
asked for and once more at N = 14 with the target 0.1% under a band boundary: a DCO offset puts N fref 0.1% below the
fine-64 frequency of the band nearest above it (band 7 in the design set, -34.96 MHz), so that the successive
approximation keeps the band below and the neighbour trial must move to the band above. It prints both and the worse
as lock_time_us. The step runs do not count lock_edges in the 200 ns after the step as a failure, because the step
itself moves a phase-4 edge across a reference cycle, and print each one.

The settling tail is the loop bench's experiment on the model: mode 3 from the presets, entered from each of the eight
fractions with +entry_fraction, the 150 ps step on the first edge of tracking, and the DCO and reference jitter set to
zero as in the transistor deck (`quiet_params`). half_step_time_ns takes the settle rule with half a TDC step (T/16)
around the mean of the last 16 errors, from the step.

## Results with the design set

Every figure here comes from `make model N=<n> PARAMS=tests/cases/model_design.params` with N = 14, 16 and 19
(seed 1), so from the design set and not from a corner. Lock time is taken in case run from reset release, and the
transfer in lock with the lock-state ratio set from the sign changes (SIGN_TARGET = 22, floor LOCK_GAIN = 13, with the
re-acquisition window and the floor lift of Control logic, Loop filter). The design set carries the dco level's
measured pushing at tt, 161 MHz/V at DC and 596 MHz/V at 100 MHz. These runs were made
while the model took a new code after a pure 1 ns delay, and they were not repeated with the 0.2 ns pole that the design
set now states.

| Figure | N = 14 | N = 16 | N = 19 | Limit |
|---|---|---|---|---|
| Lock time from reset release, case run (us) | 1.674 | 1.558 | 1.618 | at most 3 |
| Band and fine code at the end of the lock run | 6, 81 | 13, 64 | 23, 58 | |
| Lock time, N = 14 with the target 0.1% under band 7 (us) | 1.550 (band 7, fine 62) | | | at most 3 |
| bandwidth_mhz | 9.16 | 7.86 | 7.37 | 6 to 14 |
| peaking_db | 0.75 | 1.60 | 1.68 | at most 2 |
| Lock-state ratio, mean over the transfer windows (64ths) | 19.2 | 22.2 | 28.3 | |
| supply_jitter_pp_ps (N = 16 only) | | 2.21 | | at most 4 |
| Step IAE, 150 ps on the first edge of tracking (ps ns) | 12730 | 2635 | 7529 | |
| Step IAE, 150 ps in lock at 1 us (ps ns) | 7552 | 7344 | 5747 | |
| Longest time to half a TDC step over the eight entry fractions, noise off (ns) | 192 | 176 | 200 | |
| Wrong reads in the runs | 2, in the tails from fractions 3 and 7 | 0 | 2, in the tails from fractions 0 and 1 | 0 |

The same runs on the revision before the re-acquisition window and the floor lift, and before the design set's
pushing was updated (2 GHz/V), gave a bandwidth of 8.13 / 8.01 / 7.45 MHz, peaking of 1.15 / 1.95 / 1.89 dB, a mean
ratio of 18.2 / 21.9 / 28.4 and a step IAE in lock of 7880 / 7566 / 6850 ps ns at N = 14 / 16 / 19, and 7.85 ps of
supply-induced jitter at N = 16. The lock times, the entry steps and the tails were the same, since both changes act
only once lock is declared or through the supply. The transfer runs do not move the supply, so the change of their
figures comes from the logic.

The lock times sit well inside the lock budget of the architecture (Budgets), at most 662 cycles or 2.65 us: 128
cycles of bias and ring start, at most 246 of band search, 74 of gain normalisation, at most 150 of acquisition and
64 of lock detection. Calibration reads a copy of the read registered on the next rising edge, so each of its eight
trials ends a cycle later than the read itself, and the budget carries those 8 cycles. In the band-boundary case the successive approximation keeps band 6, the neighbour trial
moves to band 7, and the loop locks at fine 62.

At N = 16 the transfer is +0.6 dB at 1 MHz and +1.6 dB at 2 MHz, -1.4 dB at 5 MHz, crosses -3 dB at 7.9 MHz and falls to
-34 dB at 100 MHz. The low-frequency gain above one is measured with 1 ps of modulation against the DCO's random walk,
which is largest there, so the peaking figure carries that noise too. The supply-induced jitter is close to the
open-loop figure, 2 Kvdd Vp / (2 pi fm f0) = 2.37 ps at 596 MHz/V, because at 100 MHz the loop's gain is far down.
One make model run simulates 4654 us in 109 to 153 s of CPU on one thread (the machine was shared), after a build of
about 70 s.

The step in lock gave no wrong read at any N. The same step in four seeds (`model_tb +ref_step_s=150e-12
+ref_step_at_s=1e-6 +seed=1..4` on the design set at N = 14, 16 and 19) gave 0 wrong reads in all twelve runs, where
the earlier decoder gave one to three in each of the four at N = 16. The wrong reads left are in the tail runs, where
the step comes on the first edge of tracking from an entry read in the middle of a fraction instead of on the 3/4
boundary. At N = 14 a 150 ps step is 4.2 steps, only 0.2 of a step past half a cycle, so from the middle of fraction
3 it lands at 7.7, on the near side of the wrap, where the decoder takes it the long way round. At N = 19 it is 5.7
steps, and from fraction 0 or 1 it lands on 6 or 7 of the same cycle after a stored read that could be one low. A
single read can't tell these from the other way round, and make model fails on them at N = 14 and 19 (doc/failures/model.md).

![Closed loop in lock](plots/model_transfer_design_set.png)
![Lock from reset release](plots/model_lock_design_set.png)

The two plots are made by `python3 bench/plot_model.py --params tests/cases/model_design.params --label "design set"`,
which runs the N = 16 transfer sweep and the case run lock of seed 1 on the design set, the same runs as make model at
N = 16.

## Settling tail

The tail runs are the loop bench's experiment: mode 3 from the presets, the reads of the entry placed in the middle
of each fraction with +entry_fraction, the 150 ps step on the first edge of tracking and no noise (`make model`,
listed per fraction). The figure is the time from the step to half a TDC step of the final error.

| Entry fraction | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| N = 16, integral kp/32 before lock (ns) | 40 | 28 | 44 | 252 | 252 | 264 | 256 | 284 |
| N = 16, integral kp/16 before lock (ns) | 40 | 148 | 172 | 168 | 176 | 172 | 172 | 176 |
| N = 14, kp/16 (ns) | 40 | 40 | 160 | 188 | 192 | 168 | 168 | 160 |
| N = 19, kp/16 (ns) | 160 | 168 | 200 | 192 | 188 | 164 | 176 | 180 |

With kp/32 the five slow entries spent about 200 ns with the error at -25 to -33 ps and the reading at -1 half step,
draining the integrator at its own rate. Doubling the integral gain until lock halves that drain, and in lock the gain
is back at kp/32, so the bandwidth in lock does not move. The kp/32 row comes from the same tail runs on a copy of the logic
with the old integral step, taken while the decoder was still changing. Two such copies with different decoders
differed by at most 8 ns in any fraction. The cycle-level model of the review gave 216 to 268 ns against 250 with the old gains,
and the transistor loop run is still to be compared.

## Lock-state gain against the DCO jitter

| DCO jitter a cycle (ps) | Ratio | bandwidth_mhz | peaking_db | Locked over the windows |
|---|---|---|---|---|
| 0.20 | 13.2 | 10.42 | 1.17 | every run |
| 0.45 (design set) | 21.8 | 6.77 | 1.64 | every run |
| 1.00 | 50.9 | 8.13 | 2.14 | every run |
| 3.95 (the tt file's figure) | | no figure | | the loop drops out of tracking in the transfer runs |

These are N = 16 transfer sweeps, `python3 bench/model_sim.py jitter --params tests/cases/model_design.params --n 16
--jitter 0.2e-12 1e-12 3.95e-12`, each on a copy of the design set with only the DCO's jitter changed, and the
0.45 ps row is the design-set run above. They were run on the model before the ring's jitter was spread over the
eighths, when the whole cycle's jitter went on its first eighth (dco_jitter_cycle_s), and have not been run again. The ratio follows the noise by a factor of about 4 and holds the bandwidth
within the 6 to 14 MHz of the specification over 0.2 to 1 ps. A fixed ratio of 13/64 gave 8.0 MHz at 0.2 ps and
2.4 MHz at 0.45 ps (`model_sim.transfer_sweep` at 2, 4, 6, 8, 10, 12, 15, 20, 30 and 50 MHz, one seed, 40 us windows,
2 ps of modulation, on the logic before the lock-state ratio). The peaking is within its 2 dB at 0.2 and 0.45 ps but
2.14 dB at 1 ps, where the ratio (51/64 on average) comes close to its top of 64, so at the top of the plausible
range that row is not met. The bandwidth does not fall in step with the jitter (6.77 MHz at 0.45 ps against 8.13 at
1 ps). The spread of a three-seed sweep at 1 ps of modulation has not been measured, and at 2 ps it was about 0.5 dB
at 20 MHz. At 3.95 ps a cycle the phase moves about 16 ps rms a reference cycle, beyond the reach of the bang-bang
gain, and lock is lost and taken again during the windows.

With 2 ps of modulation instead of 1 ps, quick sweeps (`model_sim.transfer_sweep` at 3, 5, 7, 9, 11, 14, 18 and
25 MHz, two seeds, 60 us windows after 10 us, this logic) gave 18.7, 8.1 and 8.2 MHz at 0.2, 0.45 and 1 ps, and the
same sweeps with 1 ps gave 8.9 and 8.0 MHz at 0.2 and 0.45 ps. At 0.2 ps the modulation's own error holds the detector's sign for several cycles, the
servo takes it for noise and raises the ratio (up to 34/64 in some windows), so at that end of the 1 to 2 ps range the
row is not met.

## The characterised corner sets

model/params/tt.params, ss.params and ff.params are the files that the model bench wrote in a CI run of this
revision's circuits and model (`signoff sim signoff/naiphase.toml model --corner <corner>` runs the same bench). That
run was stopped after the files were written, because another bench had failed on a fault of its own run folder
(doc/failures/loop.md, Half-written merged netlist in the code search). `make model N=16
CORNER=ss` on the ss file gave:

| Figure (N = 16, ss file) | |
|---|---|
| Lock time from reset release (us) | 1.638 (band 12, fine 71) |
| Lock time, N = 14 with the target 0.1% under band 4 (us) | 1.570 (band 4, fine 62) |
| bandwidth_mhz / peaking_db | 11.26 / 5.72 |
| Lock-state ratio, mean over the transfer windows (64ths) | 63.7 |
| supply_jitter_pp_ps | 1.914 |
| IAE of the 150 ps step at entry / in lock (ps ns) | 4711 / 7154 |
| Longest time to half a TDC step over the eight entry fractions, noise off (ns) | 184 (44, 128, 176, 172, 184, 180, 176, 176) |

The run ends without an error, and the decoder takes no read a cycle off. The DCO's jitter is 0.55 ps a cycle,
inside the plan's range, but the bias lines' white FM wanders by about 7 MHz rms over tens of cycles, so the
lock-state ratio sits at its ceiling and the loop has the acquisition gains in lock. The transfer itself is ragged
(+5.7 dB at 2 MHz, -2.3 dB at 5 MHz, -0.8 dB at 10 MHz), because 1 ps of modulation is small against the error that
the line noise leaves, so the peaking figure carries the scatter of the estimate as well as the loop's own peaking.
Within the 200 ns after the step taken in lock, two reference cycles count 17 and 15 phase-4 edges, as a step of
0.6 DCO cycles must.

## Model rows of the model bench

The model bench (`signoff sim signoff/naiphase.toml model --corner <corner>`, bench/model.py) characterises the
transistor blocks at the corner, writes its own parameter file and then runs the model on it, so the rows bandwidth,
peaking, lock_time and supply_jitter come from the corner's own figures (doc/model_characterisation.md, Model run).
bandwidth_mhz is the worst over N = 14, 16 and 19, taken as the one furthest outside 6 to 14 MHz or, when all three are
inside, the one nearest an edge. peaking_db is the largest of the three, lock_time_us the longest of the three lock
runs and the band-boundary case, and supply_jitter_pp_ps is measured at N = 16 only.

At every corner the bench now gives lock_time (at most 1.774 us) and supply_jitter (at most 3.909 ps) within their
limits, and bandwidth and peaking outside them (doc/model_characterisation.md, Results).
The model part itself was run on the design set with `python3 bench/model.py --model-only tests/cases/model_design.params`, which
runs exactly what the bench runs after its characterisation:

| Figure (design set, seed 1) | N = 14 | N = 16 | N = 19 | Band boundary | Row |
|---|---|---|---|---|---|
| Lock time from reset release (us) | 1.470 | 1.358 | 1.470 | 1.322 | lock_time_us = 1.470 |
| bandwidth (MHz) | 8.05 | 6.77 | 7.02 | | bandwidth_mhz = 6.77 (N = 16, nearest the 6 MHz edge) |
| peaking (dB) | 1.43 | 1.64 | 1.61 | | peaking_db = 1.64 |
| supply-induced jitter (ps pp) | | 7.82 | | | supply_jitter_pp_ps = 7.82 |

On 1bdc840, where calibration reads a copy of the read registered on the rising edge and every trial
ends a cycle later (8 cycles of the lock budget, 662 in all), the same command gave lock times of 1.706 / 1.594 /
1.678 us at N = 14 / 16 / 19 and 1.582 us in the band-boundary case (lock_time_us = 1.706, limit 3 us), bandwidth
6.98 / 6.34 / 6.08 MHz, peaking 0.73 / 2.17 / 2.45 dB, 2.166 ps of supply-induced jitter and no assertion failure, in
514 s of wall and 690 s of CPU on two workers (NAIPHASE_WORKERS=2).

These equalled the design-set figures of make model on the same revision, since the runs and seeds are the same. That
revision came before the re-acquisition window, the floor lift and the design set's new pushing, and the command was
not rerun after them, so the table no longer matches the make model figures above. The
131 model runs simulated 13,882 us in 414 s of CPU (0.030 s per simulated us on the shared machine), after a build of
118 s, so the model part of the bench costs about 9 minutes of CPU, more than the few minutes aimed at. Nearly all of
it is the three transfer sweeps (42 runs of 110 us each per N).

## Run time

Nearly all of the model bench's CPU goes into ngspice, and most of that into the characterisation. Every ngspice
run's log now ends with the run's own CPU time, and `python3 bench/run_cpu.py <run folder>` sums the logs of one bench
run by kind of run. The table gives one corner's characterisation before and after the two cuts below. "Before" is
`signoff sim signoff/naiphase.toml model --corner <corner>` with d774c9a's characterisation, read from each ngspice
process while it ran, because those logs had no CPU line yet. "After" is the same command on this revision with
`NAIPHASE_WORKERS=1`, from bench/run_cpu.py. Both ran beside other work on the shared eight cores.

| Kind of run | Runs | Simulated (ns), before / after | CPU (s) tt, before / after | ss | ff |
|---|---|---|---|---|---|
| Frequency (trim search, band curves, trim step, 4 GHz codes) | 112 | 291 | 650 / 718 | 669 / 649 | 711 / 691 |
| ISF (40 kicks) | 1 | 41.3 | 253 / 230 | 236 / 203 | 238 / 206 |
| Supply ripple | 1 | 36.0 / 26.0 | 210 / 118 | 209 / 120 | 215 / 125 |
| Reference path at vdd plus and minus 10 mV | 2 | 20.0 / 10.5 | 175 / 69 | 167 / 80 | 182 / 79 |
| Supply step (static pushing) | 2 | 16.0 | 112 / 91 | 106 / 87 | 101 / 86 |
| Bias line held (line gains) | 10 | 26.0 | 77 / 56 | 73 / 54 | 85 / 56 |
| Other temperatures | 2, 1, 1 | 5.2, 2.6, 2.6 | 14 / 14 | 9 / 7 | 6 / 8 |
| .noise and its operating point | 19 | | 23 / 18 | 27 / 16 | 29 / 19 |
| characterisation_cpu_s | | | 1551 / 1318 | 1529 / 1219 | 1605 / 1273 |
| cpu_s, whole bench | | | 2304 / 1936 | 2284 / 1738 | 2364 / 1788 |

The first 12 to 14 frequency runs of each "before" run started before the reading began, and they are counted at the
mean of the others. The same run takes 10 to 20 % more or less CPU with the load of the machine, as the ISF and
frequency rows show, so only the ripple and reference-path rows measure the cuts. Together they save about 190 s a
corner, 12 % of the characterisation:

- The ripple run's sine fit covers two ripple periods (6 to 26 ns) instead of three. On the same waveforms, and then in
  the runs above, kvdd_100m_hz_per_v moved by -0.4, +0.2 and -0.7 % at tt, ss and ff, the lag by at most 0.7 degrees
  and ripple_f0_ghz by 0.005 %.
- The reference-path runs stop at 5.25 ns and keep the first fref edge, at 1 ns, which the pushing bench drops after
  its zero start. Its delay is within 1.2 fs of the later edges at every corner, and the edge at 9 ns repeated the one
  at 5 ns to 0.001 fs, so tdc_delay_s_per_v moved by 0.05 % at most.

Every other figure of the parameter files and every other printed row of the characterisation came out the same to
the last digit at all three corners. We held each figure to a tolerance from its own meaning: 0.05 % for a frequency,
3 % for a slope, a gain or a noise level, 2 degrees for the ripple's lag and nothing for a code. The coarser steps and
shorter windows that did not hold for the ISF, frequency and pushing runs are in doc/failures/model.md
(Coarser steps and shorter runs tried for CPU), and the budget bench shares only those runs, so its characterisation
is unchanged. The 112 frequency runs are now the bench's largest share (about 55 %). Each needs its own operating
point and 2.6 ns of ring start-up, and none is a repeat of another. The model runs on the logic after the
characterisation took 420 to 610 s of CPU a corner in these runs, after a build of 70 to 120 s, and were not cut.
Their rows came out the same as those of `python3 bench/model.py --model-only` on the uncut parameter file, except
supply_jitter_pp_ps, which follows kvdd_100m_hz_per_v and moved by +0.6, +0.2 and +0.1 % at tt, ss and ff.

## Loop dynamics against the plan

The architecture (Loop dynamics) expects about 50 MHz of bandwidth and 4 to 5 dB of peaking in lock on the
acquisition gains, with 0.45 ps of DCO jitter a cycle and 0.2 ps of reference jitter. On the acquisition gains alone
(the logic before the gear shift, 2 ps of modulation) the model with the same noise gave 39.8, 35.2 and 28.0 MHz and
2.84, 1.57 and 1.01 dB at N = 14, 16 and 19, so it does not reproduce that figure. It does confirm that the
acquisition gains alone are far from the 6 to 14 MHz the specification asks for, and at N = 14 the peaking is over its
2 dB. A fixed fifth of the acquisition gains brought the bandwidth down far more than the plan expected (8.0 MHz at
0.2 ps, 2.4 MHz at 0.45 ps), which is why the lock-state ratio is now set from a measurement in lock, as the plan
proposes for a wide spread. The bang-bang gain falls as the noise at the samplers grows, and with less DCO jitter the
model moves toward the plan's figures:

| DCO jitter a cycle (ps) | bandwidth_mhz | peaking_db |
|---|---|---|
| 0.45 (design set) | 35.22 | 1.57 |
| 0.25 | 44.18 | 3.56 |
| 0.10 | 50.62 | 4.59 |

These are N = 16 sweeps of `model_sim.transfer_sweep()` of that revision on copies of the design set with only
the DCO's jitter a cycle changed (seed 1, reference jitter 0.2 ps, 2 ps of modulation). So the model reproduces the
plan's 50 MHz and 4 to 5 dB at about 0.1 ps a cycle rather than at 0.45 ps. We have not found which assumption of the plan's cycle-level model accounts for the
difference. Because the bandwidth follows the noise this closely, the corner's measured jitter matters as much as the
gains.

## Limits

The model has no flicker noise. The ring's white period jitter gives a random walk of phase with a -20 dB/decade
slope everywhere, and the bias lines add white FM that rolls off above their corner with one pole, where the
transistor spectrum falls faster (doc/model_characterisation.md). The DCO noise of a corner enters through
dco_jitter_ring_s, line_fm_white_hz2_per_hz and line_fm_corner_hz alone. The band curves are exact at three
fine codes and quadratic between them. Pushing is one shelf fitted to two frequencies, and the supply reaches the DCO
and the reference path but not the samplers' decisions or the logic. The samplers have no offset, no hysteresis and no
metastability (the 2 fs skip in the decode check is a time-grid effect, not a model of it), and the retimer's window is
a fair coin. The phases carry no mismatch, so the eight phases are exactly 45 degrees apart apart from the jitter of
each eighth and the line noise. The interface delays are fixed at their tt values. Nothing in the model depends on the
wire load or the lane load.
