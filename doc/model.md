# Real-number model

The model puts real-number SystemVerilog stand-ins for the DCO and the TDC around the real tracking logic
(naiphase_ctrl from rtl/, unchanged), so that the loop can be run for tens of microseconds in a second of CPU. It is
what an integrator drops into a top-level simulation, and it is where the loop figures that no transistor run can
reach (bandwidth, peaking, lock time, supply-induced jitter in closed loop) are measured. Every analog number in it
comes from a parameter file, which the characterisation writes for each corner from transistor runs.

| File | Contents |
|---|---|
| model/model_params.sv | Package model_params: the parameter file reader and the seeded Gaussian noise source |
| model/dco.sv | dco: phase integrator with band curves, trim, temperature, pushing and period jitter |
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
phase k. The length of each eighth is 1/8 over the trapezoidal mean of the frequency at its two ends, and once a cycle
a white period jitter is added to it:

    dt = 0.25 / (f(t) + f(t + dt)),   plus sigma_j * n_k on the first eighth of every cycle (n_k ~ N(0, 1))

The frequency is

    f(t) = f_curve(band, fine) (1 + s_trim (trim - trim_ref)) (1 + tc (T - T_ref))
           + Kdc v_slow(t) + Khf (v(t) - v_slow(t)) + f_offset

where f_curve is the quadratic through the band's three measured points at fine codes 0, 64 and 127, and v(t) is the
supply's excess over the measurement's vdd (a DC offset plus a sine). The codes in f(t) are those launched at least
dac_settle_s before t, so a new code reaches the frequency 1 ns after its launching edge in the design set.

The pushing is known at DC and at 100 MHz only. Between them we use a shelf with a single pole at 10 MHz: v_slow is v
through a first-order low-pass with that pole, Kdc is kvdd_dc_hz_per_v, and Khf is solved so that the magnitude of
Kdc / (1 + j f / 10 MHz) + Khf (j f / 10 MHz) / (1 + j f / 10 MHz) equals kvdd_100m_hz_per_v at 100 MHz. With equal
figures (as in the design set) the pushing is flat. The shelf can't represent a 100 MHz figure below a tenth of the DC
one, and the model stops if it is given one.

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
| dco_jitter_cycle_s | rms white period jitter per DCO cycle | 0.45e-12 |
| ref_jitter_s | rms jitter of the reference, per edge | 0.2e-12 |
| ring_start_s | From dco_en to a running ring | 20e-9 |
| dac_settle_s | From a code launch to the new frequency | 1e-9 |
| retimer_window_s | Half-width of the retimer's ambiguous window | 46e-12 |

The design set is written by `python3 bench/model_sim.py design-params`, and a test holds the committed file to it.
Its values come from the architecture (frequency plan, jitter and pushing figures, DAC settling) and from the
measured figures of the README and the block notes: the trim step from the tt range at trim 6 against trim 8, the
temperature coefficient from the 0.42% tt drift, the reference path slope of the tt pushing run, the ring start from
the bias settling of the tt loop run. The retimer window is two TDC steps at 5.4 GHz, the widest window that the
decoder corrects at every frequency in range. The TDC bench's tt and ss runs put their corrected reads up to 0.4 and
1.7 steps before the crossing, so the characterisation must measure it.

## Testbench and records

tb/model_tb.sv resets the IP for four reference cycles, releases rst_n between edges and writes DIV and TRIM. In case
mode3 it then writes GAIN, BAND and FINE and CTRL = 0x07. The presets are those of the loop bench: the band whose
target N fref lies nearest fine 64 on the model's curve, and GAIN from the curve's step between fine 32 and 96 in units
of fref/8192 (13, 64 and 83 for N = 16 in the design set). In case run it writes CTRL = 0x04 and leaves calibration to
the logic, which in this revision tracks from the register defaults.

The records file is plain text. Its first line is `naiphase_model 1`, then every parameter (`param`), every run option
and condition (`option`), the release time (`release`) and the presets. Each sampler clock edge writes one `R` line:
reference edge index, time, the reference's intended phase deviation, theta, DCO period, band, fine, trim, tracking,
locked and the count of phase-4 rising edges since the previous record. With +sample_s a `P` line gives time and theta
every sample_s from +sample_from_s. Assertion failures are `A` lines, and the last line is `end` with the simulated
time and the number of failures. bench/model_sim.py reads the file strictly and raises on any missing, repeated,
unknown or garbled line.

| Assertion | Checked |
|---|---|
| lock_edges | Exactly N phase-4 edges every reference cycle while locked |
| unknown_output | No unknown bit on the outputs or the codes after reset release (only a four-state simulator can see one, Verilator is two-state) |
| thermometer | s is one of the eight codes whenever the ring runs |
| fine_rail | The fine code is off both rails while locked |
| lock_3us | locked is high 3 us after reset release (runs of at least that length) |
| decode_step | While tracking, the logic's decoded step equals the DCO's own phase step in TDC steps. A read within 2 fs of a phase edge is skipped, because the edges sit on the 1 fs grid |

The testbench reads the logic's tracking output and one signal inside it, control.decode.step, by hierarchical
reference, and the dco's phase_at() and period_s(). A rename of decode or step in rtl/ must be made here too.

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
| `lock_case`, `transfer_sweep`, `supply_case`, `step_case` | The experiments below, each returning its figure and runs |

The output phase is the DCO's timing against an ideal clock at N fref, x = t - theta / (N fref), positive when the DCO
edges are late. The transfer is measured in lock with 2 ps of sinusoidal reference phase modulation at 1, 2, 5, 10, 15,
20, 25, 30, 35, 40, 50, 60, 80 and 100 MHz, with the DCO and reference noise present. Each frequency is run with three
fixed seeds for 1.5 us plus 100 us (or eight periods), a sine with a linear trend is fitted at the modulation frequency
over whole periods of the last 100 us to both the input and the output phase, and the complex ratios are averaged. The
bandwidth is the first -3 dB crossing above the peak, interpolated in dB against log frequency, and the peaking is the
largest gain in dB. The supply-induced jitter is fitted in the same way to theta sampled every 100 ps over 4 us of lock
(a sine and a quadratic trend over whole 100 MHz periods), with 5 mV at 100 MHz on vdd and N = 16. The step response
is the phase error from the step on, and its integral is trapezoidal over the first 200 ns after the step. The phase
error is unwrapped by the edge count, so a 150 ps step (0.6 of a cycle at 4 GHz) reads as +150 ps and not -100 ps. The
transistor loop bench must take its own error the same way to compare.

Lock time is measured from reset release to locked. The logic of this revision ties locked low, so the figure is not
available yet and make model says so and fails. Until then settle_time_us gives the loop bench's settle rule from
reset release. With band search, gain normalisation and lock detection in the logic, case run measures the whole
sequence.

## Results with the design set

Every figure here comes from `make model N=<n> PARAMS=tests/cases/model_design.params` with N = 14, 16 and 19
(seed 1), so from the design set and not from a corner. The logic runs in mode 3 on its acquisition gains, because it
has no lock-state gains yet.

| Figure | N = 14 | N = 16 | N = 19 | Limit |
|---|---|---|---|---|
| Presets (band, fine, GAIN) | 7, 47, 73 | 13, 64, 83 | 23, 58, 98 | |
| lock_time_us | not available (locked tied low) | not available | not available | at most 3 |
| Settle time from reset release, loop bench rule (us) | 0.134 | 0.126 | 0.106 | |
| bandwidth_mhz | 39.78 | 35.22 | 27.98 | 6 to 14 |
| peaking_db | 2.84 | 1.57 | 1.01 | at most 2 |
| supply_jitter_pp_ps (N = 16 only) | | 7.04 | | at most 4 |
| Step IAE, 150 ps on the first edge of tracking (ps ns) | 1350 | 12817 | 6240 | |
| Step IAE, 150 ps in lock at 1 us (ps ns) | 6290 | 8023 | 6919 | |
| CPU per simulated us (s) | 0.0139 | 0.0157 | 0.0187 | |

At N = 16 the transfer was +0.1 dB at 1 MHz, rose to its peak of +1.6 dB at 15 MHz, crossed -3 dB near 35 MHz and
fell to -19 dB at 100 MHz. One make model run simulates 4277 us in 60 to 80 s of CPU on one thread, after a build
of about 70 s, and the CPU row above is from the second of two identical runs (the first gave 0.0144, 0.0167 and
0.0193 s). The supply-induced jitter is close to the open-loop figure, 2 Kvdd Vp / (2 pi fm f0) = 7.96 ps at 2 GHz/V,
because at 100 MHz the loop's gain is already down by 19 dB and the error transfer is near one.

The step figures depend on the fraction at which the loop enters tracking, which follows from the ring's random start,
and on whether a read falls in the retimer's window. The 150 ps step moves the read by 4.8 steps at 4 GHz, which from
the 3/4 boundary lands on the wrap. In the runs above the decode check failed after both steps at N = 14 and 16, and
after neither at N = 19. After the step in lock at N = 14 the loop settled on the neighbouring DCO cycle, so its error
starts near -138 ps (150 ps less a period of 286 ps). doc/failures/model.md has the details. To compare with the transistor loop bench the model must enter
at the same fraction, which the testbench can't set yet.

## Loop dynamics against the plan

The architecture (Loop dynamics) expects about 50 MHz of bandwidth and 4 to 5 dB of peaking in lock on the
acquisition gains, with 0.45 ps of DCO jitter a cycle and 0.2 ps of reference jitter. The model with the same noise
gives 28 to 40 MHz and 1.0 to 2.8 dB over N = 14 to 19, so it does not reproduce that figure. It does confirm that the
acquisition gains alone are far from the 6 to 14 MHz the specification asks for, and at N = 14 the peaking is over its
2 dB. The lock-state gains must bring the bandwidth down by a factor of 2.5 to 3 more than the plan assumed, or be set
from a measurement in lock as the plan proposes for a wide corner spread. The bang-bang gain falls as the noise
at the samplers grows, and with less DCO jitter the model moves toward the plan's figures:

| DCO jitter a cycle (ps) | bandwidth_mhz | peaking_db |
|---|---|---|
| 0.45 (design set) | 35.22 | 1.57 |
| 0.25 | 44.18 | 3.56 |
| 0.10 | 50.62 | 4.59 |

These are N = 16 sweeps of `model_sim.transfer_sweep()` on copies of the design set with only dco_jitter_cycle_s
changed (seed 1, reference jitter 0.2 ps). So the model reproduces the plan's 50 MHz and 4 to 5 dB at about 0.1 ps a
cycle rather than at 0.45 ps. We have not found which assumption of the plan's cycle-level model accounts for the
difference. Because the bandwidth follows the noise this closely, the corner's measured jitter matters as much as the
gains.

## Limits

The model has no flicker noise, only white period jitter, so its phase noise is a random walk with a -20 dB/decade
slope everywhere. The DCO noise of a corner enters through dco_jitter_cycle_s alone. The band curves are exact at three
fine codes and quadratic between them. Pushing is one shelf fitted to two frequencies, and the supply reaches the DCO
and the reference path but not the samplers' decisions or the logic. The samplers have no offset, no hysteresis and no
metastability (the 2 fs skip in the decode check is a time-grid effect, not a model of it), and the retimer's window is
a fair coin. The phases carry no mismatch, so the eight phases are exactly 45 degrees apart apart from the jitter of
the cycle's first eighth. The interface delays are fixed at their tt values. Nothing in the model depends on the
wire load or the lane load.
