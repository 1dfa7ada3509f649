# Tracking logic

naiphase_ctrl is the loop's digital half. It runs on fref (250 MHz), captures the TDC's
thermometer code s[3:0] and the edge count count[4:0] on the falling edge of clk, and launches
new band and fine codes on the next rising edge, so the loop has one reference cycle of latency.
Between the two edges the read is decoded to a DCO phase step, compared with the reference
phase, filtered by a proportional-integral filter and turned into a 7-bit fine code by a
first-order sigma-delta modulator.

This revision tracks from preset codes only. Band search, gain normalisation, lock detection,
the acquisition timeout and cal_fail are not built yet, `locked` is tied low, and mode 0 (run)
behaves as mode 3 (run from preset codes) from the present registers until calibration exists.

## Ports

| Port | Direction | Description |
|---|---|---|
| clk | in | fref, 250 MHz |
| rst_n | in | Reset, asserted asynchronously, released on the second rising edge of clk after it goes high |
| s[3:0] | in | SAFF thermometer code, s0 at bit 0 |
| count[4:0] | in | Phase-0 edge count, c0 (the divide-by-2) at bit 0 |
| reg_addr[2:0], reg_wdata[7:0], reg_we | in | Register write, sampled on the rising edge of clk |
| reg_rdata[7:0] | out | Read data of reg_addr, combinational |
| band[4:0], fine[6:0], trim[3:0] | out | DCO codes, launched on the rising edge of clk |
| dco_en | out | DCO enable, low only in power-down |
| locked | out | Low in this revision |
| tracking | out | High while the loop runs |

The module takes one parameter, BIAS_WAIT (8), the bias wait in reference cycles.

## Registers

| Address | Register | Fields | Reset | Notes |
|---|---|---|---|---|
| 0 | CTRL | mode[1:0], relock[2] | 0x04 | Modes: 0 run, 1 hold codes, 2 power-down, 3 run from preset codes. relock has no effect yet |
| 1 | DIV | n[4:0] | 16 | Values outside 14 to 19 are refused and set cfg_error |
| 2 | TRIM | rtrim[3:0] | 8 | |
| 3 | BAND | band[4:0] | 16 | Preset on write, present band on read |
| 4 | FINE | fine[6:0] | 64 | Preset on write, present fine code on read |
| 5 | STATUS | see below | 0 | A write of any value clears cfg_error |
| 6 | GAIN | gain[7:0] | 82 | Step per fine LSB in units of fref/8192, clamped to 41 to 164 on write |

| STATUS bit | Field |
|---|---|
| 0 | locked (0 in this revision) |
| 1 | lost (0 in this revision) |
| 2 | cal_fail (0 in this revision) |
| 3 | cfg_error |
| 6:4 | sequencer state, see below |

A write of the value a register already holds changes nothing. A BAND or FINE write that changes
the code loads it at once, and while the loop runs it also restarts the entry into tracking so
that the integrator picks up the new code. In mode 0 a change of DIV or TRIM restarts the bias
wait, as calibration will later. In mode 3 it does not, because mode 3 never calibrates.

## Operation

### Decode

The fraction comes from s0 and the number of ones in s[3:0]: with s0 low it is 3 minus the
ones, with s0 high 3 plus the ones. Every one of the 16 codes therefore maps to a fraction, and
a bubble lands next to the clean code (s3..s0 = 0101 reads as 5). The phase read is
{count, fraction}, 8 bits, and the step since the last read is taken modulo 256, which is
enough for N up to 19 plus the fine range.

A read with fraction 6, 7, 0 or 1 can carry a count one DCO cycle off, because the retimer's
ambiguous window sits on the wrap. A step that touches such a read is compared with a running
average of the recent steps (each new step moves the average half-way). If it lies within two
TDC steps of the average plus or minus 8, it is taken as one cycle off and corrected. When both
reads are near the wrap, plus or minus 16 is corrected too, since two reads on opposite sides of
the wrap can be wrong in opposite directions. A read with fraction 2 to 5 is exact, so the
stored phase is re-taken from it, and a wrong reference never survives past the first clean
read.

The window deliberately leaves out steps of 5 TDC steps or less. A 150 ps reference step at
4 GHz moves the phase by 4.8 steps, and it must reach the phase detector unchanged. Because the
average only moves half-way toward such a jump, the return to the normal step afterwards is
not corrected either.

After a restart there is no average yet. The first step is judged against 8N with a window of
four steps, and the first step whose two reads are both clear of the wrap then replaces that
seed. This is exact while the DCO is within about 3 TDC steps a cycle (2.3% at N = 16) of its
target at entry. Beyond that a restart read near the wrap can still give one to three wrong
steps right after alignment, and the loop then recovers from a one-cycle error kick.

### Phase detector

We keep the difference between the reference accumulator and the DCO phase rather than the two
accumulators. Each cycle it grows by 8N less the decoded step, and it saturates at plus or
minus 16383 TDC steps instead of wrapping. The error passed on is in half steps about the
boundary between fractions 3 and 4:

    error_half = 2 * (ref - P) + 7

saturated to plus or minus 511. A positive error means the DCO is late, so the fine code rises.

On entry to tracking the reference is aligned to the whole-cycle part of the measured phase
only, so the first error is 7 - 2 * fraction half steps. Entering at fraction 6 gives -5 (the
DCO is early and slows down), entering at fraction 1 gives +5. The loop always pulls to the 3/4
boundary and dithers there, with the fraction reading 3 and 4 in turn.

### Loop filter

The proportional gain kp is held with 8 fraction bits in fine LSB per half step, and the
integral gain is kp/32. Both are normalised by GAIN:

    kp = round((16794 + GAIN/2) / GAIN)    (kp/256 fine LSB per half step)

| GAIN | kp | Proportional, fine LSB per TDC step | Integral, fine LSB per TDC step |
|---|---|---|---|
| 41 (clamp of 0) | 410 | 3.20 | 0.100 |
| 82 (design) | 205 | 1.60 | 0.050 |
| 164 (clamp of 255) | 102 | 0.80 | 0.025 |

kp is worked out by a shift-and-subtract divider, one bit a cycle, which takes 10 cycles after
a GAIN change. The sequencer waits for it before leaving the bias wait. The integrator holds
the fine code with 8 fraction bits, and it is held while the output sits at 0 or 127 and the
error pushes further out.

### Sigma-delta modulator

The 8 fraction bits of the filter output drive a first-order sigma-delta, and its carry is
added to the integer part. The result saturates at 127. The modulator only runs while the loop
runs, so a held code is a steady code.

### Sequencer

| State | Code | dco_en | What happens |
|---|---|---|---|
| WAIT | 0 | 1 | Bias wait of BIAS_WAIT cycles, then until kp is ready |
| RESTART | 1 | 1 | The decoder takes a fresh reference read |
| DISCARD | 2 | 1 | The first step is thrown away and seeds the average |
| ALIGN | 3 | 1 | Phase detector aligned, integrator loaded with the present fine code, first loop code launched |
| TRACK | 4 | 1 | Loop runs, `tracking` high |
| HOLD | 5 | 1 | Codes held |
| DOWN | 6 | 0 | Power-down |

Reset enters WAIT. Power-down returns through WAIT, because the ring restarts. Hold returns
through RESTART, because the ring kept running. A change between modes 0 and 3 is a new entry
and goes back to WAIT. From the rising edge that takes a CTRL write of mode 3, tracking rises
12 rising edges later, when kp is ready. The align uses the read of the fref edge one cycle
before that.

## Co-simulation wrapper

bench/cosim/loop_cosim.sv wraps naiphase_ctrl for ngspice d_cosim with one input vector
din[9:0] = {c4..c0, s3..s0, clk} and one output vector
dout[18:0] = {tracking, locked, dco_en, trim[3:0], fine[6:0], band[4:0]}, because vlnggen
reorders ports. It holds rst_n low until the fourth rising edge of clk, and then writes DIV,
GAIN, TRIM, BAND and FINE from its parameters N, BAND, FINE, GAIN and TRIM, and CTRL = 0x07
(mode 3, relock on), one register a cycle on rising edges 8 to 13.

Counting the rising edges of clk from 1, tracking rises and the first loop code leaves on edge
25. The alignment uses the read of fref edge 24. With the first edge at 2 ns and a 4 ns period
that is 98 ns, plus the d_cosim output delay. The loop deck's reference step goes after that
edge.

d_cosim starts every output at zero, in the operating point too, and Verilator applies no reset
before the first clock edge. To start the deck at its preset codes we send dout XORed with the
preset pattern {0, 0, 1, TRIM, FINE, BAND}, and the instance line inverts exactly the bits that
are set in it with a ~ on the port. Until rising edge 13, when the written presets are in place,
the wrapper sends the presets themselves, so the codes and dco_en hold the preset values from
the operating point on without a step.

The library is built by `python3 bench/cosim.py OUTDIR --n 16 --band 16 --fine 64 --gain 82
--trim 8` (or `cosim.build()` from Python). It runs `ngspice vlnggen` in OUTDIR with HOME set
to OUTDIR, and leaves OUTDIR/loop_cosim.so and OUTDIR/loop_cosim.cir, which holds the instance
and the model card for those presets. d_cosim takes each vector most significant bit first. For
the defaults the card reads:

    actrl [ c4 c3 c2 c1 c0 s3 s2 s1 s0 clk ] [ tracking locked ~dco_en ~trim3 trim2 trim1
    + trim0 ~fine6 fine5 fine4 fine3 fine2 fine1 fine0 ~band4 band3 band2 band1 band0 ] ctrl_model
    .model ctrl_model d_cosim simulation="OUTDIR/loop_cosim.so" delay=2e-11

The default output delay of d_cosim is 1 ns, so the card sets 20 ps.

## Tests

The testbenches close the loop around tb/dco_model.sv, a behavioural DCO whose phase advances
by a frequency set by the band and fine codes. It gives the TDC's fraction and a count modulo
32, and near the wrap it can make a count one cycle off with a chosen probability (from a
fixed-seed LFSR). Every loop case checks that the last 200 reads are all 3 or 4, with each
at least 40 times and no run of one value longer than 8. Most cases also compare every decoded
step with the model's own phase.

| Test | Runs | Covers |
|---|---|---|
| entry_fraction_0 to 7 | tb/loop_tb.sv | Entry into tracking at N = 16 from each fraction, lock code 70.3 |
| divider_14, divider_19 | tb/loop_tb.sv | DIV written, lock at N = 14 and 19 |
| gain_written | tb/loop_tb.sv | GAIN = 120 with a DCO of that gain, kp = 140 |
| gain_zero | tb/loop_tb.sv | GAIN 255 reads 164 (kp 102), GAIN 0 reads 41 (kp 410), lock with a DCO of gain 82 |
| phase_step_150ps_late_ref, _early_ref | tb/loop_tb.sv | 0.6 DCO cycle step after lock, settling within 60 cycles and the first correction of the right sign |
| wrap_reads | tb/loop_tb.sv | Half the reads near the wrap one cycle off during acquisition |
| wrap_sweep | tb/loop_tb.sv | 48 variants of N, entry offset up to 2.9 TDC steps a cycle, DCO gain 0.8 to 1.2 of GAIN and 10 to 90% wrong reads |
| hold, power_down | tb/loop_tb.sv | Mode 1 holds the code, mode 2 drops dco_en, and after either the code stays within 8 LSB of the held one |
| reset | tb/reset_tb.sv | Icarus: no X or Z on any output from reset assertion on, with the TDC inputs unknown in reset |
| decode | tb/decode_tb.sv | All 16 thermometer codes |
| lint, readers | tests/test_rtl.py | Verilator -Wall, Icarus -g2012, Yosys read_slang with synth |
| co-simulation | tests/test_cosim.py | Library build and card, d_cosim smoke deck: preset codes in the operating point and without a step until tracking, tracking edge, fine code rising to 127 when the count never moves |

`python3 -m pytest -q tests/test_rtl.py tests/test_cosim.py` runs all of them. The loop bench
runs in both Icarus and Verilator (--binary --timing), and both print the same lines.

| Result (behavioural DCO, `vvp` of tb/loop_tb.sv) | Value |
|---|---|
| Settling after a 150 ps step, reference late | 35 cycles |
| Settling after a 150 ps step, reference early | 40 cycles |
