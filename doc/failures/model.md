# Model failures

## `table` as a variable name
The first build of the parameter package stopped in Verilator's lexer on `table.exists(name)`. `table` is a keyword
(user-defined primitive tables), so the associative array is called `values`.

## $sscanf returns -1 on a clean line
Every line of the design set was refused as not reading `name value`. In Verilator `$sscanf(text, "%s %g %s", ...)`
returns -1 when the text ends before the format does, even after two fields were read, so the check for exactly two
fields could never pass. The reader now requires `%s %g` to give 2 and `%s %g %s` not to give 3.

## A comment read as a pragma
A comment that began with the word Verilator followed by an apostrophe stopped the build with BADVLTPRAGMA, because
Verilator takes `// verilator ...` comments as directives. The comment was reworded.

## $abs
Verilator 5.046 has no `$abs` for reals. The testbench writes the absolute value out.

## Decode check on the 1 fs grid
The first transfer sweep with the decode check reported about a hundred pairs of mismatches a run in lock (decoded 128,
DCO moved 127, then the reverse). In lock the sampler clock sits on the phase-0 crossing, and the DCO's edges are
placed on the 1 fs time grid while theta is interpolated from the exact edge times, so a clock within half a fs of an
edge saw the other level. The check now skips the two steps of a read within 2 fs of an edge. No mismatch was left in
six 100 us runs at 20 and 50 MHz.

## Transfer too noisy with one seed
The first sweep (12 frequencies, one seed each, 20 us windows, 1.5 ps) gave +1.19 dB at 2 MHz and +0.15 dB at
10 MHz, which is noise, since neighbouring points disagreed by more than the loop could. Three seeds at 100 us gave
spreads of about 0.05 dB at 1 MHz and 0.5 dB at 20 MHz. The sweep now uses 2 ps, 100 us windows and the mean of
three seeds at 14 frequencies.

## DIV written during the logic's reset
At N = 14 and 19 the loop ran the fine code to a rail and never locked, while N = 16 locked. The testbench wrote DIV
on the first rising edge after rst_n rose, but naiphase_ctrl leaves reset on the second rising edge, so the write was
lost and the logic tracked N = 16, the reset value. The testbench now waits three reference edges after the release,
and the model test runs N = 14, 16 and 19.

## Wrong counts after a reference step
With the design window (46 ps) the decode check failed after a 150 ps reference step. From lock at N = 16 the step
moves the read from the 3/4 boundary by 4.8 steps to just past the wrap, inside the retimer's window. A count one
cycle off then reached the decoder together with the 4.8-step jump, outside both of its correction windows, so the
phase detector took the wrong cycle. In four seeds (`model_tb +ref_step_s=150e-12 +ref_step_at_s=1e-6 +seed=1..4` on
the design set) every run had one to three uncorrected reads, and three of the four settled on the neighbouring DCO
cycle. The decoder now uses the side of the wrap that a read lies on and the run of boundary reads before it
(doc/logic.md, Decode), and the same four seeds at N = 14, 16 and 19 give no wrong read after the step.

## A fixed lock-state gain against the DCO jitter
With LOCK_GAIN fixed at 13/64 the bandwidth in lock fell from 8.0 MHz at 0.2 ps of DCO jitter a cycle to 2.4 and
2.5 MHz at 0.45 and 1 ps (N = 16, single-seed sweeps of 40 us on copies of the design set), because the bang-bang
gain falls as the noise at the samplers grows. No fixed value holds 6 to 14 MHz over 0.2 to 1 ps, so the lock-state
ratio is now set in lock from the sign changes of the readings.

## Lock-state ratio following the modulation
With 2 ps of reference modulation and 0.2 ps of DCO jitter the first sweeps with the servo gave 18.7 MHz, with the
ratio driven up to 34/64 in some windows. At that low noise the modulation's own error holds the detector's sign
for several cycles, and the servo reads that as noise. With 1 ps, the low end of the range the bandwidth is measured
with, the same case gave 8.9 MHz and a ratio of 13.4. The sweep uses 1 ps, and the 2 ps figures stay in the model
note.

## Entry fraction left to the seed
The first tail runs could not be compared with the transistor loop deck, whose entry fraction is fixed by its presets.
The testbench now takes +entry_fraction and shifts the reference during the bias wait of mode 3, so that the entry
reads land in the middle of that fraction.

## Phase-4 edge counts at a reference step
The step runs report lock_edges at the step and a few cycles later, because a 150 ps step of the reference itself
moves a phase-4 edge across a reference cycle while locked is high. The runner no longer counts lock_edges in the
200 ns after a step as a failure, and prints each of them. The check still applies everywhere else.

## Wrong reads after an entry step at N = 14 and 19 (open, logic)
make model fails at N = 14 and 19 on decode_step in two of the eight tail runs each, where the 150 ps step comes on the
first edge of tracking from an entry read in the middle of a fraction. At N = 14 the step is 4.2 steps: from the
middle of fraction 3 it lands at 7.7, on the near side of the wrap, and the decoder, after the run of reads of 3,
takes it the long way round (decoded 108 for a true 116 at 8N = 112). From fraction 7 it lands on a clean 3 after a
stored read of 7 whose count may have been one high. At N = 19 the step is 5.7 steps, and from fractions 0 and 1 it
lands on 6 or 7 of the same cycle. In each case a single read fits a step of more than half a cycle one way or less
than half a cycle the other way, so the decoder's rule for steps from the 3/4 boundary, which is what a step from
lock meets, is wrong for them. The steps in lock at all three N and the tails at N = 16 give no wrong read.

## Mode 3 entered before the ring ran
The first make model on the characterised tt set never settled in any mode 3 run: the DCO moved 133 steps a cycle
against 128 and the phase error ramped. That set's ring start is 512 ns, and the testbench wrote CTRL = 0x07 about
40 ns after reset release, so the logic tracked a stopped ring, ran the fine code to its end and met the ring 4% fast
when it started. The design set's 20 ns ring start had hidden it. The testbench now waits for the ring before the
CTRL write, as the transistor loop deck enters mode 3 from a running ring.


## Characterisation in the model bench

### ISF fit took in the ring's start-up
The first fit of the kick steps used every edge of the transient from t = 0, where the ring is still growing from its balanced point. The polynomial could not follow the start-up, so the fit left 50 to 60 ps rms and gave steps of about 100 ps for 0.1 fC kicks, all along one ramp. The fit now starts six cycles before the first kick, and the same run gave steps of 0.02 to 0.13 ps with about 1 fs rms left. The run was an 8-kick copy of the ISF deck at band 12, fine 64, trim 6, tt.

### Kicks too small against the numerical noise
With 0.1 fC kicks the rising and falling edge fits disagreed by 3 fs rms on steps of 10 to 130 fs, a few percent of the ISF. The kicks were raised to 0.3 fC. The largest step is then still under 0.2 % of the period, and the bench checks that the positive and negative kicks give the same ISF.

### .noise needs an input source with an AC value
The first noise deck named the supply Vdd as its input, and ngspice stopped with "ac input not found". The deck now has its own input source with an AC value of 1, tied to nothing else, because the output noise does not depend on it.

### Linearity check that measured the fit, not the ring
The first linearity check fitted a series of three harmonics to the 20 positive and to the 20 negative kicks separately and compared the two. At tt it gave 16 %, and the series to the fourth harmonic missed the points by 13 % rms, while kicks of either sign at nearly the same phase agreed within a few percent (for example -1.5955 and -1.5960 ps/fC at phases 0.965 and 0.970). The ISF has narrow peaks at the node's crossings, which the short series and the sparse half-sets could not follow. The bench now fits the ISF to the sixth harmonic (5 % rms left on the same run) and takes the linearity from one joint fit of a shared series plus a sign-dependent series of two harmonics, which gives 3.5 % on the same data. The limit went from 20 % to 10 % with it.

### ISF linearity at tt after the DAC cascodes
The first tt run of the bench with the model run (`signoff sim signoff/naiphase.toml model --corner tt`, one worker)
stopped after 34 min on the linearity check: positive and negative kicks differed by 35.0 % of the ISF against the
limit of 10 %, so no parameter file was written and no model row printed. The trim is now 7 and the 4 GHz codes band
11, fine 60. The edge fit left 10.0 fs rms (1.5 fs on the circuit before the cascodes), the rising and falling fits
disagreed by 10.7 fs rms and the sixth-order series missed the points by 16 %. The sensitivities are smooth within each
run of equal-sign kicks and jump by up to 0.5 ps/fC where the sign changes, which is what an error of the slow drift
fit does, since neighbouring kicks in time have opposite signs. In the saved transient vfp and vfn still move by
0.4 and 0.2 mV between 2 and 12 ns and vbc falls by 0.4 mV over the whole 30 ns, while the kicks start at 4 ns, so the
cubic in the edge count does not follow the start of the run. The first kick now comes at 15 ns. The ISF deck alone at
the same codes with that start (the bench's run_isf and isf_from_wave, tt) gave 4.3 % with 0.90 fs left on the edge
fit, 1.25 fs between the rising and falling fits and 3.9 % against the series. The whole bench has not been run with
it.

### Line noise no longer white plus 1/f
With the ISF fixed, the line noise deck at the same codes (run outside the bench with its functions) stopped the fit:
the bias lines' frequency noise falls from 4.0 kHz/rtHz at 1 MHz to 2.3 kHz/rtHz at 10 MHz, a pole the white plus 1/f
form does not have, and the fit missed by 82 %. 84 % of the noise power at 1 MHz comes from the band DAC's input
low-pass resistor rf. In CI's run of this revision the same fit stopped the ss run (a miss of 25 %), and at tt it
passed with 11 % and took the lines as 10.9 ps of white period jitter a cycle. The spectrum is now fitted as
W / (1 + (f / fc)^2) + F / f over 10 kHz up to a tenth of its 1 MHz level, and the jitter is taken from that shape.
On CI's tt and ss decks run from 1 kHz to 10 GHz (`noise_lines.sp` with its band widened) the fit gives fc = 21 and
14 MHz with misses of 13 and 12 %, and the tt lines' jitter a cycle falls from 10.9 to 1.4 ps.

### A whole cycle's jitter on one eighth
In CI's tt run every model run stopped on the model's own check, "dco: step of ... s", a negative eighth. The
characterisation had put the lines' noise into the white period jitter (10.9 ps a cycle), and the model added the
whole cycle's jitter to the first eighth of each cycle, about 31 ps long, which goes negative at -3 sigma. The bias
lines' noise is white FM through a pole, not a white period jitter, so it now enters the model as a frequency noise
(an Ornstein-Uhlenbeck process stepped every eighth), and the ring's own jitter is spread over the eighths at
jitter / sqrt(8) each. The check on a step that is not positive stays.

### Operating point of a ring noise deck at ff
In CI's ff run noise_05.sp stopped with "no such plot named noise1". Its operating point failed, with
"trouble with node xdco.xref.xamp.rm" after dynamic and true gmin stepping, source stepping and the transient
operating point had failed. Its circuit is that of the 15 other instants, which converged, with other held
levels, so no node is left floating. Every deck of the dco level, at every corner, fails Newton and
both gmin steppings and gets its operating point by source stepping alone, and with the ring held at the levels of
instant 5 at ff that failed too. The levels are those of the ring in motion, which were held as they should be.
The bench now runs one operating point at the balanced point (ring nodes held, lines free) and gives every noise deck
`.nodeset` values for the nodes of the reference, the DACs and the load bias from it. The ff deck of instant 5 then
converged, and instants 0, 4 and 10 gave the same spectra as without the nodesets. A solver option (itl1 = 1000, or
gminsteps and srcsteps of 50) did not help.

### Supply-induced jitter out of lock
With the ss and ff parameter files the loop never locked, yet the bench printed supply_jitter_pp_ps (1.75 and
3.37 ps), fitted to a window in which the loop was not locked. That figure is the closed loop's in lock, so
supply_jitter_pp_ps() now fails unless locked is high at every record of the window. The design set still gives it
(7.85 ps at N = 16, seed 1), and the ss file now gives none.

### Coarser steps and shorter runs tried for CPU
Before the ripple and reference-path runs were shortened (doc/model.md, Run time), coarser steps and shorter windows
were tried on the other long runs of the bench, each against the uncut run of `signoff sim signoff/naiphase.toml model
--corner <corner>` on d774c9a at band 13, fine 51, trim 6 (tt) and band 11, fine 65, trim 1 (ff). None was kept.

| Cut | What moved | CPU of the run |
|---|---|---|
| Pushing runs at 2 ps instead of 1 ps (tt) | kvdd_dc 465 against 168 MHz/V, kvdd_100m 787 against 601 MHz/V, reference path -13.85 against -14.29 ps/V | 40 to 45 s against 52 to 60 s a static run |
| ISF step a hundredth of the period (tt) | ISF peak -4.5 %, rms +1.3 %, ring jitter -0.1 % | 122 s against 253 s |
| ISF step a 150th of the period (tt / ff) | tt within 0.6 %; ff linearity 12.97 % against 9.30 % (limit 10 %), peak -5.5 % | 200 s against 238 s at ff |
| First ISF kick at 10 ns instead of 15 ns (tt) | linearity 4.79 against 2.16 %, edge fit 2.46 against 1.43 fs, peak -3.5 % | no saving seen on the loaded machine |
| Frequency decks stopped at 2.4 ns instead of 2.6 ns (every corner, from the uncut runs' waveforms up to 2.4 ns) | band curves within 0.032 % and the same codes, but the temperature coefficient +3.3 % at tt and +3.6 % at ss, and the line gains up to 17 % (vbc at ff) | about 7 % of each deck |
| KLU for the frequency deck (tt) | the operating point went NaN in source stepping and the run stopped | |

The steps of the pushing runs matter because kvdd_dc and the reference-path slope are differences of two runs of
0.08 % and 0.3 ps, and the numerical error of a 2 ps step does not repeat between them. The ISF at ff has the least
margin to its linearity limit and takes any coarser step badly. Stopping the frequency decks early moves each
frequency by less than 0.05 %, but the temperature coefficient and the line gains are differences of frequencies that
are still settling at 2.6 ns, so they move far more. The ISF, frequency and forced-line runs are therefore left as they
were. These are the runs that the budget bench shares, so its characterisation is unchanged.
