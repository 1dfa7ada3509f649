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

## Wrong counts after a reference step (open, logic)
With the design window (46 ps) the decode check fails after a 150 ps reference step. From lock at N = 16 the step
moves the read from the 3/4 boundary by 4.8 steps to just past the wrap, inside the retimer's window. A count one
cycle off then reaches the decoder together with the 4.8-step jump, which lies outside both of its correction windows
(8 plus or minus 2 steps, and the jump itself is let through on purpose), so the phase detector takes the wrong cycle.
In four seeds (`model_tb +ref_step_s=150e-12 +ref_step_at_s=1e-6 +seed=1..4` on the design set) every run had one to
three uncorrected reads, and three of the four settled on the neighbouring DCO cycle (about -100 ps instead of
+150 ps) with an integrated error of 5700 to 8000 ps ns against 3500 ps ns for the fourth. The step on the first edge
of tracking (the loop bench's experiment) hit the same at seed 1. It is the logic's decode that must handle it, or the
characterised window must show that it can't happen, so it is written down here and in the model note and not changed
in the model.

## Characterisation in the model bench

### ISF fit took in the ring's start-up
The first fit of the kick steps used every edge of the transient from t = 0, where the ring is still growing from its balanced point. The polynomial could not follow the start-up, so the fit left 50 to 60 ps rms and gave steps of about 100 ps for 0.1 fC kicks, all along one ramp. The fit now starts six cycles before the first kick, and the same run gave steps of 0.02 to 0.13 ps with about 1 fs rms left. The run was an 8-kick copy of the ISF deck at band 12, fine 64, trim 6, tt.

### Kicks too small against the numerical noise
With 0.1 fC kicks the rising and falling edge fits disagreed by 3 fs rms on steps of 10 to 130 fs, a few percent of the ISF. The kicks were raised to 0.3 fC. The largest step is then still under 0.2 % of the period, and the bench checks that the positive and negative kicks give the same ISF.

### .noise needs an input source with an AC value
The first noise deck named the supply Vdd as its input, and ngspice stopped with "ac input not found". The deck now has its own input source with an AC value of 1, tied to nothing else, because the output noise does not depend on it.

### Linearity check that measured the fit, not the ring
The first linearity check fitted a series of three harmonics to the 20 positive and to the 20 negative kicks separately and compared the two. At tt it gave 16 %, and the series to the fourth harmonic missed the points by 13 % rms, while kicks of either sign at nearly the same phase agreed within a few percent (for example -1.5955 and -1.5960 ps/fC at phases 0.965 and 0.970). The ISF has narrow peaks at the node's crossings, which the short series and the sparse half-sets could not follow. The bench now fits the ISF to the sixth harmonic (5 % rms left on the same run) and takes the linearity from one joint fit of a shared series plus a sign-dependent series of two harmonics, which gives 3.5 % on the same data. The limit went from 20 % to 10 % with it.
