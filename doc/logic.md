# Control logic

naiphase_ctrl is the digital half of the loop. It runs on fref (250 MHz), captures the fraction
of the TDC's thermometer code s[3:0] and the edge count count[4:0] on the falling edge of clk,
and launches new band and fine codes on the next rising edge, so the loop has one reference
cycle of latency. Between the two edges the read is turned into a DCO phase step, compared
with the reference phase, filtered by a proportional-integral filter and turned into a 7-bit
fine code by a first-order sigma-delta modulator.

In run (mode 0) the logic calibrates itself from reset. It waits for the bias and the ring,
finds the band by counting the DCO against fref, measures the fine DAC step, writes it to GAIN
and only then enters tracking. Lock is declared by a detector on the phase error, and the
filter then drops to lock-state gains for the smallest readings. Mode 3 skips calibration and
tracks from the BAND, FINE and GAIN registers, which is how the transistor loop deck runs it.

Every module is a file of its own in rtl/:

| Module | Function |
|---|---|
| naiphase_ctrl | Top level, reset synchroniser, code registers, calibration's copy of the read |
| regs | Register file |
| sequencer | Start-up, calibration order, tracking entry, hold, power-down, failure |
| tdc_decode | Thermometer to fraction, count unwrap, wrap correction |
| phase_detector | Reference phase against DCO phase, in half TDC steps |
| loop_filter | PI filter normalised by GAIN, with the gear shift |
| fine_modulator | Registers of the first-order sigma-delta to the fine DAC |
| band_search | Successive approximation over the 32 bands, then the neighbour trial |
| gain_norm | Fine step measured at fine 32 and 96 |
| trial_count | Phase count of one calibration trial from the raw TDC reads |
| trial_span | End errors of a trial count that one span of its reads allows |
| lock_detect | Lock, loss of lock and the acquisition timeout |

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
| locked | out | Lock declared, high only while tracking |
| tracking | out | High while the loop runs |

| Parameter | Default | Meaning |
|---|---|---|
| BIAS_WAIT | 8 | Bias wait in reference cycles, at every entry that goes through WAIT |
| RING_START | 120 | Ring-start wait in run, after the bias wait and before the band search |
| LOCK_GAIN | 13 | Start and floor of the lock-state ratio, in 64ths of the acquisition gains (13/64 = 0.20) |
| SIGN_TARGET | 22 | Sign changes in 128 lock-state readings that the lock-state ratio is set to |

BIAS_WAIT and RING_START together give the 128 reference cycles that the start-up budget
allows for the bias and the ring. Mode 3 waits for BIAS_WAIT alone, because it is entered from
a ring that already runs. LOCK_GAIN and SIGN_TARGET set the gear shift, and their values come
from the model (doc/model.md).

## Registers

| Address | Register | Fields | Reset | Notes |
|---|---|---|---|---|
| 0 | CTRL | mode[1:0], relock[2] | 0x04 | Modes: 0 run, 1 hold codes, 2 power-down, 3 run from preset codes |
| 1 | DIV | n[4:0] | 16 | Values outside 14 to 19 are refused and set cfg_error |
| 2 | TRIM | rtrim[3:0] | 8 | |
| 3 | BAND | band[4:0] | 16 | Preset on write, present band on read |
| 4 | FINE | fine[6:0] | 64 | Preset on write, present fine code on read |
| 5 | STATUS | see below | 0 | A write of any value clears lost and cfg_error, and retries after a failure |
| 6 | GAIN | gain[7:0] | 82 | Step per fine LSB in units of fref/8192, written by the normalisation or by software, clamped to 41 to 164 on a software write |

| STATUS bit | Field |
|---|---|
| 0 | locked |
| 1 | lost, set by a loss of lock and held until STATUS is written |
| 2 | cal_fail, high while the sequencer sits in its failure state |
| 3 | cfg_error, set by a refused DIV write |
| 6:4 | state: 0 bias or ring wait, 1 band search, 2 gain normalisation, 3 entry into tracking, 4 tracking, 5 hold, 6 power-down, 7 failed |

A write of the value a register already holds changes nothing. A refused DIV write sets
cfg_error and changes nothing else, so the loop keeps its N and its lock. A BAND or FINE write
that changes the code loads it at once, and while the loop runs it restarts the entry into
tracking so that the integrator picks up the new code. While the band search or the
normalisation counts, the codes belong to calibration and BAND and FINE writes are ignored.

## Operation

### Start-up and calibration

From reset in run the sequencer passes through these steps, with the cycle counts of the
default parameters:

| Step | Cycles | What happens |
|---|---|---|
| Bias wait | 8 | References settle, ring enabled |
| Ring start | 120 | Ring runs at the reset codes (band 16, fine 64) |
| Band search | 114 | Six trials of 19 cycles |
| Gain normalisation | 71 | Two trials of 35 cycles and the GAIN write |
| kp division | 0 or 10 | Only when GAIN has changed |
| Entry | 3 | Restart read, discarded step, alignment |
| Acquisition and lock detection | 64 upwards | Lock after 64 readings within 2 TDC steps |

In the calibration testbench this gives lock 392 to 418 cycles after reset release at N = 14,
16 and 19, against 750 cycles (3 us) in the specification.

### Band search

Each trial launches a band at fine 64 and counts. The codes leave on the edge that ends cycle 0
of the trial, the DAC and the ring settle within 1 ns, and the step read across the next edge
still spans that settling. The count therefore runs from the read of cycle 1 to the read of
cycle 9, which gives count x 8 + fraction over 8 reference cycles. The target is 64N. The reads
of cycles 10 to 17 only help to judge the end reads (see below), and the decision is taken with
the read of cycle 17.

Calibration does not take the read straight from the capture register. It reads a copy that
naiphase_ctrl registers on the rising edge after the capture (trial_phase), so the read of
cycle k reaches the band search and the normalisation in cycle k + 1, and their sums and
comparisons get a whole reference cycle instead of the loop's half cycle (Between the two
edges). The windows start one cycle later to count the same reads, and each trial ends one
cycle later, on cycle 18.

Five trials of successive approximation keep a band bit when the count stays below the target.
This finds the highest band below the target, and the lock code in it can lie a whole band
step above 64. One more trial, of the band above (or of the result itself when the last bit was
refused), gives the counts on both sides of the target, and the band whose count lies nearer
the target is kept, so the lock code lies within half a band step of 64. For example at N = 16
with band 13 counting 1020 and band 14 counting 1040 against 1024, band 13 is kept.

A target beyond band 31 at fine 64, or below band 0 at fine 64, ends in cal_fail. The
frequency plan puts 3.5 GHz above band 0 and 4.75 GHz below band 31 at fine 64 with margin.

### Trial count

While calibration counts, the DCO can be anywhere in its range, so the decoder's running average
has nothing to go by. trial_count does not use the decoded steps. It sums the raw step between
successive reads, {count, fraction} modulo 256 with no correction. The true step, 8 f/fref, lies
between about 96 and 176 TDC steps at every code, so a raw step stays unambiguous even when both
of its reads are a cycle off. The sum telescopes to the last read less the first, so a wrong
count in any inner read cancels and only the two end reads matter.

The reads are classed as the decoder classes them. A read of 3 or 4 is exact, a read of 0 to 2
can carry a count one low and a read of 5 to 7 one high. Reads of 2 and 5 belong to the last two
groups because the retimer's window is a time, and 62.5 ps (the model's corner sets) covers
more than two TDC steps above 4 GHz. The raw count C over L steps is then off by
8 (e_last - e_first), and each end error e can only take the values that the fraction of its
read allows.

The ends are judged against spans of the trial. A span runs from the first to the last read of
a class, d steps apart, and its own count T can be off by 8 s in the same way, where s is the
difference of the errors of its two reads. Then

    E = C x d - T x L = 8 d (e_last - e_first) - 8 L s + q,    with |q| < d + L

from the quantisation of the four reads. trial_span keeps two spans, one over the reads of 3
and 4, where s is 0, and one over the reads of 2 to 5. When the span of 3s and 4s is long
enough (3 d > L), the multiple of 8 d nearest E gives e_last - e_first on its own, as in the
earlier block, and 8 times that is taken off C. The margin of 4 d against d + L leaves room
for the DCO's phase noise over the trial, which the fit below does not (Logic failures, Trial
counts kept raw under the DCO's phase noise).

When that span is shorter, each end error from -2 to 2 is tried against both spans. The
multiple of 8 L nearest what is left of E gives s, because q stays below 4 L, and the end error
fits the span when that s is one that the fractions of the span's two reads allow and the rest
lies within the bound on q. The count is corrected only when exactly one end error fits both
spans and the fractions of the two end reads.

For example, in start_two_low_search of tb/trial_tb.sv the DCO runs at 4.31 GHz (137.8 steps a
cycle) and the first read is a 2 at 2.05 steps with its count one low, so the raw 8-step count
is 1110. The reads of 3 and 4 run from read 1 to read 14 (d = 13), E lies nearest 8 d, and the
count is taken as 1102, which is right. The earlier block took the read of 2 as exact and as the
start of its span, and kept 1110.

When no end error or more than one fits, the raw count is kept, and it can be 8 or 16 off. That
needs a fraction that sits near the wrap for most of the trial (the DCO within about 12 MHz of
a multiple of fref), or reads that alternate between two fractions 4 apart and miss 3 and 4
(the DCO near an odd multiple of fref/2). Where only the fit decides, phase noise beyond the
bound on q can also leave a count raw. In the sweeps of tb/trial_tb.sv, 2000 random trials
for each counter from 3.0 to 5.5 GHz with every read inside a 62.5 ps window one off with even
odds, 67 of the 8-step counts and 57 of the 32-step counts were kept raw, 35 and 26 of them off,
and no judged count was off (`python3 -m pytest -q tests/test_rtl.py -k trial`). The earlier
block, which took reads of 2 to 5 as exact, judged 183 and 249 of the same counts wrongly.

A band that sits on 64N itself is still kept when its count is raw, because its neighbours lie
about 20 counts away and are counted exactly. Band 13 of the design set lies exactly on 16 fref
at fine 64, and calibrate_n16 of the bench around the model keeps it. A band on any other
multiple of fref lies 64 counts or more from the target. The normalisation codes lie about
160 MHz either side of the lock code, clear of any multiple of fref at the design step.

### Gain normalisation

Two trials count over 32 cycles each, at fine 32 and at fine 96, with the same settling as the
band search and the same trial count, without extra reads. Like the band search they read the
registered copy, so a trial counts the reads of cycles 1 to 33 and ends on cycle 34. Their
difference D is in TDC steps over 32 cycles for 64 LSB, so the step per LSB in units of
fref/8192 is exactly D/2:

    GAIN = round(D / 2)        (D = 164 at the design step of 2.5 MHz at 4 GHz, GAIN = 82)

A result outside 41 to 164, which includes every negative step, ends in cal_fail with GAIN left
as it was. Otherwise GAIN is written, the fine code returns to 64 and the sequencer waits for
the filter's divider before the entry into tracking.

### Decode

The fraction comes from s0 and the number of ones in s[3:0]: with s0 low it is 3 minus the
ones, with s0 high 3 plus the ones. Every one of the 16 codes therefore maps to a fraction, and
a bubble lands next to the clean code (s3..s0 = 0101 reads as 5). This decode sits ahead of
the capture flops, which hold the fraction (3 in reset, as for s = 0000) and the count. The
samplers' outputs are valid within 60 ps of fref, so the decode has about a nanosecond there,
and the loop's half cycle starts from the fraction. The phase read is {count, fraction}, 8 bits,
and the step since the last read is taken modulo 256, which is enough for N up to 19 plus the
fine range.

A read with fraction 5, 6 or 7 on one side, or 0, 1 or 2 on the other, can carry a count one
DCO cycle off, because the retimer's ambiguous window sits on the wrap, and each side can only
be wrong one way. A read at 5 to 7 lies just before a phase-4 edge, and when the retimer misses
that edge the count is one high. A read at 0 to 2 lies just after one, and when the retimer
still takes it the count is one low. The window is a time, so its width in TDC steps grows with
the DCO frequency. The model's 62.5 ps is two steps at 4 GHz and 2.4 steps at 4.75 GHz, which is
why reads of 2 and 5 are judged as well. A step that ends on a read near the wrap is compared
with a running average of the recent steps, and if it lies within two TDC steps inside, or 5.5
steps outside, the average plus or minus 8 on the side that the read can explain, it is taken
as one cycle off and corrected. The average moves half-way to each new step, but by at most one
TDC step a cycle, because a reference step moves the read and not the DCO's rate. Only reads of
3 and 4 are exact, so the stored phase is re-taken from them, and a wrong cycle never survives
past the first clean read. A read near the wrap stores the corrected phase, so only the first
step after a restart can start from a wrong read, and only that step is also corrected for the
earlier read. When the new read and the read before can both explain a step one off, a new
read of 2 or 5 leaves the correction to the read before, which sits nearer the wrap or as near,
and the stored phase is then the raw read. Plus or minus 16 is corrected for two raw reads on
opposite sides of the wrap after a restart, and for a read one off on top of a stored phase
that was taken the other way.

In lock the DCO's own noise can walk the phase several steps from the 3/4 boundary, and it then
dwells on the wrap for tens of cycles while the count of every read there is a coin toss. Each
step of such a walk lies within a step or two of the average, so a read that is one cycle off
lies about 8 steps from it and is corrected. For example at N = 19 with the phase at 5.7
steps, a read of 5 with the count one high gives a step of 160 against an average of 152, and
it is taken back to 152.

A reference step from lock is the hard case. In lock the reads sit on the 3/4 boundary, and
150 ps (4.2 steps at N = 14, 4.8 at 16 and 5.7 at 19) lands past the wrap: a late reference on
fraction 0 or 1 of the next cycle, an early one on 6 or 7 of the cycle before. There the read
that is one cycle off lies only 2 to 4 steps from the average, on the other side. So after 7
reads of 3 or 4 in a row, a read at 6 or 7 reached by a move forward is taken as a count one
high after a move back, and a read at 0 or 1 reached by a move back as a count one low after a
move forward. This rule is kept to reads of 6, 7, 0 and 1, because a move from 4 to 5 or from 3
to 2 is ordinary lock noise. For example at N = 16, from a read of 4, a late 150 ps step reads 0 with the
count one low, a step of 124 instead of 132, and is corrected to 132. The price is that a real
move of 2 to 4 steps toward the wrap from lock (60 to 125 ps at 4 GHz) is taken one cycle off
until the next clean read, since a single read can't tell the two apart. During acquisition
the reads cross the boundary without stopping, so the run of 7 keeps this rule out of it. The
run is kept over a restart, because a ring that runs at fixed codes beside its target reads the
same fraction for many cycles before an entry into tracking.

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

The proportional gain kp is held with 8 fraction bits in fine LSB per half step. The integral
gain is kp/16 until lock is declared and kp/32 after it. Both are normalised by GAIN:

    kp = round((16794 + GAIN/2) / GAIN)    (kp/256 fine LSB per half step)

| GAIN | kp | Proportional, fine LSB per TDC step | Integral before lock / in lock, fine LSB per TDC step |
|---|---|---|---|
| 41 (clamp of 0) | 410 | 3.20 | 0.200 / 0.100 |
| 82 (design) | 205 | 1.60 | 0.100 / 0.050 |
| 164 (clamp of 255) | 102 | 0.80 | 0.050 / 0.025 |

kp is worked out by a shift-and-subtract divider, one bit a cycle, which takes 10 cycles after
a GAIN change. The sequencer waits for it before leaving the bias wait and before leaving the
normalisation. The integrator holds the fine code with 10 fraction bits, two more than the
code, so that the small lock-state integral step is not rounded away. It is held while the
output sits at 0 or 127 and the error pushes further out.

The integral gain before lock is twice the one in lock to shorten the settling tail. After a
pull-in the integrator holds the charge of the large errors, and the last 30 to 50 ps drain
only through the bang-bang readings of plus or minus 1 half step at the integral rate. With
kp/32 the model took 252 to 284 ns to half a TDC step from five of the eight entry fractions
(doc/model.md), and with kp/16 it takes at most 176 ns. In lock the integral gain is back at
kp/32, so the bandwidth in lock does not move.

Once lock is declared, a reading of plus or minus 1 half step (fraction 3 or 4) uses the
lock-state gains, kp_lock = round(kp x ratio / 64) for both paths. Any larger reading uses kp,
because outside plus or minus half a step the TDC is linear again and the weaker gains would
let a small frequency step drop lock. Before lock, and from every entry into tracking until
lock is declared again, only kp is used.

In lock the TDC is a bang-bang detector whose gain is set by the noise at the samplers, so a
fixed ratio gives a bandwidth that falls with the DCO's jitter (13/64 gave about 8 MHz at
0.2 ps a cycle and 2.4 MHz at 0.45 ps on the model). The ratio is therefore set from the
readings in lock. Every 128 lock-state readings the filter counts how often the sign changed
from one to the next. A loop that is slow against its noise holds one sign for long runs and
changes rarely, and a fast one chases its own dither and changes often. With fewer than
SIGN_TARGET - 3 changes the ratio rises, with more than SIGN_TARGET + 3 it falls, by an eighth
(at least 2) each time, between its floor and 64. The ratio starts at LOCK_GAIN on every lock,
so at GAIN = 82 kp_lock starts at 42/256, and at the clamps at 83/256 and 21/256. The floor,
LOCK_GAIN at every lock, holds the loop at the plan's fifth of the acquisition gains where the
noise is low.

A disturbance in lock, such as a 150 ps reference step, is pulled in by the acquisition gains
within about 12 cycles, but in a trace of the late-reference step of tb/loop_tb.sv the pull-in
left about 1.4 fine LSB of charge in the integrator.
At 13/64 a reading of plus or minus 1 moves the integrator by only 5/1024 LSB, so that charge
drained in bursts of readings of plus or minus 3 for 60 to 70 cycles. We therefore keep a
re-acquisition window. Any reading beyond plus or minus 1 half step in lock restarts it at
REACQUIRE cycles (48, a parameter of loop_filter), and while it runs the lock-state gains equal
the acquisition gains. The gear shift itself does not change, since a reading of plus or minus
1 still takes the lock-state gains. With the window the step settles in 31 and 40 cycles on the
behavioural DCO. Note that the gear-shift monitors of the testbenches check which of kp and
kp_lock the filter selects, and inside the window the two are equal, so they can't see the
window itself. It is covered by the phase-step cases, which miss their 60 cycles without it.

Without noise the loop dithers on its own with runs of 2 to 4 equal readings. The sign changes
then run at 30 to 40 in 128 readings, far above SIGN_TARGET, so the ratio sits at its floor. At
13/64 the dither can beat with the modulator's pattern, and now and then the phase stays on one
side for 9 readings. The floor therefore lifts. While the changes run at 30 or more in 128
readings (over the last window, or over the present one from its 32nd reading on), a run of 7
equal readings raises the floor by 2, up to LOCK_GAIN + 4, and the ratio with it if it lies
below. The floor returns to LOCK_GAIN at every loss of lock. The cap keeps the lift out of the
servo's way where there is noise, because there the ratio settles above LOCK_GAIN + 4 anyway
(19 to 28/64 on the design set, Real-number model, Results with the design set). Without the cap the lift pumped the ratio to 64
on the model (Logic failures, Floor lift without a cap).

### Sigma-delta modulator

The 8 fraction bits of the filter output drive a first-order sigma-delta, and its carry is
added to the integer part. The result saturates at 127. The modulator only runs while the loop
runs, so a held code is a steady code.

### Between the two edges

Everything that depends on the read has the half cycle from the falling edge to the next rising
edge, 1.8 ns at the short end of fref's duty cycle, at the slow corner. The datapath is arranged
so that the read meets registered values as late as possible, and the work that needs no read
is done in the full cycle before. The thermometer decode is done before the capture (Decode), so
the half cycle starts from the fraction and the count.

The decoder gives the raw step (the read less the stored phase) and, one-hot, which of its five
corrections applies (none, -8, +8, -16 or +16 on the step). That choice is the slowest part of
the decode, so nothing downstream waits for the corrected step. The phase detector forms its
error for each of the five corrections from the raw step and picks one by the correction. It
also hands the filter the reading as an offset less twice the read, where the offset,
2 (ref) + 7 with ref clamped to plus or minus 1023 steps, comes from registers only. Where the
clamp acts the reading saturates for every read, so the clamp never changes a result.

The filter multiplies the offset by kp from registers and keeps kp times twice the read in
carry-save form, two rows after four levels of 3:2 compression. The update can then take one of
nine readings: five linear ones, one for each correction, plus or minus 511, and the two
lock-state readings of plus or minus 1. Each gets its three sums, the code, the code plus the
modulator's residue and the integrator's next value, each as one carry-propagate add. The last
is possible because base + floor((p + 4) / 8) = floor((8 base + p + 4) / 8) for the integral
step of a proportional term p in lock (and likewise with 4 and 2 before lock). The reading
picks one candidate with its saturations and its integrator hold already applied, and
fine_modulator only holds the fine code and the residue.

The correction terms (plus or minus 16 kp and 32 kp) come from kp_step, a register that is
loaded with -16 kp whenever kp is loaded. Formed from kp itself next to the offset's product,
they made ABC's SAT sweeping in synthesis run for minutes (Flow failures, SAT sweeping on the
candidates).

Calibration stays out of the half cycle. Its trial counts, the spans that judge their end reads,
the band comparisons and the GAIN range check missed by 0.6 ns when they read the captured
value directly (Flow failures, Calibration count on the half-cycle path). They now read
trial_phase, which takes the captured fraction and count on the rising edge with no logic
between, so everything after it has a whole cycle. The cost is one cycle a trial, 8 cycles of
the lock budget.

At every port the behaviour is the same, cycle by cycle, as that of the earlier datapath, which
worked out the step, the error, the product and the modulator's sum one after the other, once
the earlier RTL's calibration is given the same registered copy (Logic flow, Equivalence with
the earlier RTL).

### Lock detection

The detector watches error_half while the loop tracks:

| Event | Condition |
|---|---|
| Lock | 64 consecutive readings within 2 TDC steps (error_half within plus or minus 3) |
| Loss | While locked, 4 consecutive readings beyond 8 TDC steps (error_half beyond plus or minus 16), or 16 consecutive cycles with the fine code at 0 or 127 |
| Timeout | No lock within 512 cycles of the start of tracking |

All counters, and locked itself, restart whenever the loop leaves tracking, so every entry
starts from acquisition. A loss sets the sticky lost bit. With relock on, the sequencer then
recalibrates from the band search in run, or re-enters tracking from the present codes in
mode 3. With relock off the loop keeps tracking and may declare lock again, and lost stays set
until STATUS is written. The timeout applies only until the first lock after an entry.

### Sequencer

| State | STATUS state | dco_en | What happens |
|---|---|---|---|
| WAIT | 0 | 1 | Bias wait of BIAS_WAIT cycles, then until kp is ready |
| RING | 0 | 1 | Ring-start wait of RING_START cycles (run only) |
| SEARCH | 1 | 1 | Band search |
| NORM | 2 | 1 | Gain normalisation, then until kp is ready |
| RESTART | 3 | 1 | The decoder takes a fresh reference read |
| DISCARD | 3 | 1 | The first step is thrown away and seeds the average |
| ALIGN | 3 | 1 | Phase detector aligned, integrator loaded with the present fine code, first loop code launched |
| TRACK | 4 | 1 | Loop runs, `tracking` high |
| HOLD | 5 | 1 | Codes held |
| DOWN | 6 | 0 | Power-down |
| FAIL | 7 | 1 | Codes held, locked low, cal_fail high |

Reset enters WAIT. In run, WAIT is followed by RING and then by SEARCH, or by RESTART when a
valid calibration is kept (after power-down). In mode 3, WAIT is followed by RESTART. From the
rising edge that takes a CTRL write of mode 3, tracking rises 12 rising edges later with the
default BIAS_WAIT. The align uses the read of the fref edge one cycle before that.

Mode changes:

| New mode | From | Goes to |
|---|---|---|
| 2 (power-down) | any state | DOWN at once, and WAIT when power-down ends, because the ring restarts |
| 1 (hold) | WAIT | WAIT, then HOLD after the bias wait |
| 1 (hold) | any other state but DOWN | HOLD at once |
| 0 or 3 | HOLD | RESTART, because the ring kept running (in run, SEARCH or WAIT instead if the calibration is stale) |
| 0 or 3 | any other state | WAIT, since a change between modes 0 and 3 is a new entry |

The calibration is valid once the normalisation has succeeded in run. A change of DIV or TRIM
makes it stale, and so does mode 3, which owns the codes. In run a TRIM change restarts at once
from the bias wait, because the bias current moves, and a DIV change restarts at once from the
band search. In hold, power-down or mode 3 the change is remembered, and the next entry into run
starts from the bias wait (TRIM) or the band search (DIV). In mode 3 a DIV or TRIM change
never restarts tracking.

The sequencer fails, holds its codes and shows cal_fail when the band search finds the target
beyond the bands, when the normalisation measures a step outside 41 to 164, or when tracking
times out. FAIL is left by a mode change or by a write that changes a setting (DIV, TRIM, BAND,
FINE or GAIN) or any STATUS write. In run the retry starts from the bias wait after a TRIM
change and from the band search otherwise. In mode 3 it starts from WAIT.

## Co-simulation wrapper

bench/cosim/loop_cosim.sv wraps naiphase_ctrl for ngspice d_cosim with one input vector
din[9:0] = {c4..c0, s3..s0, clk} and one output vector
dout[18:0] = {tracking, locked, dco_en, trim[3:0], fine[6:0], band[4:0]}, because vlnggen
reorders ports. It sets BIAS_WAIT to 8 and leaves the other parameters at their defaults. It
holds rst_n low until the fourth rising edge of clk, and then writes DIV, GAIN, TRIM, BAND and
FINE from its parameters N, BAND, FINE, GAIN and TRIM, and CTRL = 0x07 (mode 3, relock on),
one register a cycle on rising edges 8 to 13. The sequencer is in run during the first writes,
but it is still in its bias wait when the CTRL write arrives, so no calibration code ever
leaves before tracking.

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
by a ratio set by the band, fine and trim codes. It gives the TDC's fraction and a count modulo
32, and near the wrap it can make a count one cycle off with a chosen probability (from a
fixed-seed LFSR). Two band laws are modelled. The loop cases use a fixed 2% step around band 16
with a fixed fine step. The calibration cases use a band current of 39 + band units, a fine
step that scales with the frequency (GAIN 72 at 3.5 GHz, 82 at 4 GHz, 97 at 4.75 GHz), one
trim code as 4% of frequency, and an offset for frequency steps and drift. Their default curve
puts band 16 at fine 64 at 4.216 GHz, 5.4% above 4 GHz, and band 0 at fine 0 at 2.87 GHz.

tb/loop_tb.sv holds the mode 3 cases. Every loop case checks that the last 200 reads are all 3
or 4, with each at least 40 times and no run of one value longer than 8, and most compare every
decoded step with the model's own phase.

| Test | Covers |
|---|---|
| entry_fraction_0 to 7 | Entry into tracking at N = 16 from each fraction, lock code 70.3 |
| divider_14, divider_19 | DIV written, lock at N = 14 and 19 |
| gain_written | GAIN = 120 with a DCO of that gain, kp = 140 |
| gain_zero | GAIN 255 reads 164 (kp 102), GAIN 0 reads 41 (kp 410), lock with a DCO of gain 82 |
| phase_step_150ps_late_ref, _early_ref | 0.6 DCO cycle step after lock, settling within 60 cycles and the first correction of the right sign |
| wrap_reads | Half the reads near the wrap one cycle off during acquisition |
| wrap_sweep | 48 variants of N, entry offset up to 2.9 TDC steps a cycle, DCO gain 0.8 to 1.2 of GAIN and 10 to 90% wrong reads |
| hold, power_down | Mode 1 holds the code, mode 2 drops dco_en, and after either the code stays within 8 LSB of the held one |

tb/cal_tb.sv holds the calibration, lock and sequencer cases, each a task:

| Test | Covers |
|---|---|
| calibrate_n14, _n16, _n19 | Calibration from reset in run: lock within 750 cycles, the band nearest fine 64, GAIN within 2 of the DCO's step, lock code within 64 plus or minus 21, reads on the 3/4 boundary |
| calibrate_wrap_reads | The same at N = 16 with 20% of the reads near the wrap one cycle off |
| band0_above_3g5 | A DCO whose band 0 lies at 3.63 GHz at N = 14 ends in cal_fail with its codes held |
| negative_gain | A DCO whose frequency falls with fine code ends in cal_fail, GAIN untouched |
| mode3_presets_n14, _n16 | Mode 3 from the reset presets reaches a rail and fails exactly 512 cycles after tracking began, fine code held |
| trim_after_lock | A TRIM write after lock restarts from the bias wait, searches again and relocks |
| div_change_in_hold | DIV changed in hold, codes held, the return to run starts at the band search and locks at N = 19 |
| reset_during_norm | Reset in the normalisation returns every output and register to its reset value, then a clean calibration |
| div_same_value | DIV rewritten with 16 keeps lock for 300 cycles |
| div_refused | DIV written 0, 13, 20 and 31: each refused, cfg_error set, every other register and the lock unchanged, cfg_error cleared by a STATUS write |
| gain_bounds | GAIN written 0 and 255 gives kp 410 and 102 and lock-state kp 83 and 21 |
| hold_10000, power_down_1000 | Hold for 10,000 cycles and power-down for 1,000 cycles after lock: no new search, code within 8 LSB afterwards, no loss, lock again |
| band_edge_drift | Target 0.1% below band 7 at N = 14 (band 7 chosen, lock code 62), then a 1.5% frequency ramp over 4000 cycles with lock kept |
| frequency_step_6_codes | A 6-code frequency step while locked keeps lock |
| loss_relock, loss_no_relock | A 6% frequency step after lock: with relock on, loss flagged and recalibration into a new band; with relock off, loss flagged and tracking kept; lost cleared by a STATUS write |
| mode_changes | Every mode change from 17 origins (each state in run, locked and not, HOLD, DOWN, FAIL in run and in mode 3, and WAIT, RESTART, TRACK and FAIL in mode 3): the state it goes to, the outcome and no unknown output bit |
| gear_shift | On every tracking cycle of every case, the filter uses the lock-state gain exactly when lock is declared and the reading is plus or minus 1 half step |

Further benches run the RTL alone:

| Test | Runs | Covers |
|---|---|---|
| reset | tb/reset_tb.sv | Icarus: no X or Z on any output from reset assertion on, with the TDC inputs unknown in reset, and a reset asserted in each of the 11 sequencer states returns every output and register to its reset value |
| decode | tb/decode_tb.sv | All 16 thermometer codes, and read sequences: a 150 ps step from lock at N = 16 (5 steps from a 3 and 4 from a 4, late and early) and at N = 19 (6 steps), each with the counts right and with every read near the wrap after the step one cycle off on its side (two in three), the DCO 2 steps a cycle fast and slow drifting across the wrap with every other read there one off, and 400 reads of lock noise (dwell_at_wrap) that walk by at most one step a cycle between fraction 3 and fraction 4 of the next cycle, with a window three steps either side of the wrap and each read in it one cycle off with even odds (fixed seed), and a restart read of 0 with the count one low followed by a right read of 5 (restart_low_then_five) |
| trial | tb/trial_tb.sv | Icarus: both calibration counters (8 steps with 8 more reads, and 32 steps) fed from a straight phase line. At 4.31 and 4.32 GHz a single read of 2 one low or of 5 one high, as the first read, the last read of the count or an extra read, must leave the count exact. Then 2000 random trials for each counter from 3.0 to 5.5 GHz with a 62.5 ps window (step / 64 TDC steps) and each read in it one off with even odds (fixed seeds), where every count the block judges must be exact and the counts kept raw are reported |
| lint, readers | tests/test_rtl.py | Verilator -Wall, Icarus -g2012, Yosys read_slang with synth |
| co-simulation | tests/test_cosim.py | Library build and card, d_cosim smoke deck: preset codes in the operating point and without a step until tracking, tracking edge, fine code rising to 127 when the count never moves |

`python3 -m pytest -q tests/test_rtl.py tests/test_cosim.py` runs all of them, the loop and
calibration benches in both Icarus and Verilator (--binary --timing), which print the same
lines. The logic bench (`signoff sim signoff/naiphase.toml logic`) runs the reset test and both
benches in Icarus and prints reset_unknown_bits, entry_failures, and rtl_case_failures over
the loop and calibration cases together. It then runs the bench around the model (below) and
prints its failures.

No case of either bench fails on this revision, so tests/test_rtl.py lists no miss. The two
phase steps and wrap_sweep missed before the re-acquisition window and the floor lift (Logic
failures, Re-acquisition window alone, and the entries after it).

| Result (behavioural DCO, `vvp` of tb/cal_tb.sv and tb/loop_tb.sv) | Value |
|---|---|
| Lock from reset release at N = 14 / 16 / 19 | 418 / 401 / 392 cycles |
| GAIN measured at N = 14 / 16 / 19 (DCO 72 / 82 / 97) | 73 / 82 / 97 |
| Settling after a 150 ps step in lock, reference late / early | 31 / 40 cycles |

| Synthesis (`yosys -p 'read_slang rtl/*.sv --top naiphase_ctrl; synth -top naiphase_ctrl; stat'`) | Value |
|---|---|
| Generic cells | 16125 |
| Flip-flops among them | 601 |

These are the figures of 1bdc840 (51 s for the command). The straight datapath of
75a3c87 gave 10544 cells and 585 flip-flops, and the same command gave 6290 cells and 469
flip-flops on the revision before the trial count took
only reads of 3 and 4 as exact, and 6013 and 450 on the revision before the re-acquisition
window and the floor lift.

The two trial_count blocks take about 6500 of these cells. On its own
(`yosys -p 'read_slang rtl/trial_*.sv --top trial_count -G LENGTH=8 -G EXTRA=8; synth -flatten
-top trial_count; stat'`, and LENGTH=32 with EXTRA=0) the 8-step one with its 8 extra reads
gives 3113 cells and the 32-step one 3459, against 1074 and 1198 for the earlier block with one
span. Most of it lies in the two spans, each with its product C x d and five end errors to try.
The band search and the normalisation never count at once, so one block could serve both.

tb/ctrl_compare_tb.sv runs naiphase_ctrl beside the RTL of an earlier revision on random stimulus and
compares every output before every clock edge. bench/ctrl_compare.py builds it (Logic flow,
Equivalence with the earlier RTL). It is not part of the test suite.

## Bench around the model

tb/logic_model_tb.sv closes the loops of naiphase_ctrl through the real-number model of the
DCO and the TDC (model/), so the logic sees the reads of a ring with jitter, pushing, drift,
DAC settling and the retimer's ambiguous window instead of the behavioural DCO above. It is
built by Verilator (`--binary --timing -j 1 --timescale 1s/1fs`) and run once for each
parameter file with `+params=FILE +cases=NAME,...`. Each case is a task of the testbench,
prints one PASS or FAIL line, and the run ends with a DONE line. bench/logic.py lists the runs,
and a case line or DONE line that is missing, or a case that was not asked for, is an error.

The bench checks the logic, so it runs on the design parameter set
(tests/cases/model_design.params) and not on a corner. The calibration at each corner, at
N = 14, 16 and 19, is measured by the model bench as its lock_time row. Three cases need a DCO other than the design's, and
their files are derived from the design values by `python3 bench/logic.py params`:

| File | DCO |
|---|---|
| band0_above_3g5.params | Every band curve 1.26 times the design's, band 0 at fine 0 at 3.63 GHz |
| negative_gain.params | Fine codes 0 and 127 swapped in every band, so frequency falls with fine code |
| band_edge.params | Curves at -20 C, band 7 at fine 64 lies 0.1% above 3.5 GHz, temperature coefficient at the 1.5% drift limit over -20 to 110 C |

Two monitors run through every case. On every tracking cycle the filter must use the lock-state
gain exactly when lock is declared and the reading is plus or minus one half step, and a case
with any cycle that breaks this fails. The phase-4 edges of every reference cycle in lock are
counted against N.

| Case | Covers |
|---|---|
| calibrate_n14, _n16, _n19 | Calibration from reset in run: lock within 3 us of reset release, the band whose fine-64 frequency lies nearest the target (within one count of 8 cycles), GAIN within 2 of the model's step, mean lock code within 64 plus or minus 21, 200 reads of 3 and 4 only, exactly N phase-4 edges in every cycle of them |
| band0_above_3g5 | band0_above_3g5.params at N = 14: cal_fail, codes held for 200 cycles |
| negative_gain | negative_gain.params: cal_fail in the normalisation, GAIN left at 82 |
| mode3_presets_n14, _n16 | Mode 3 from the reset presets: cal_fail exactly 512 cycles after tracking began, fine code held at the rail |
| mode3_written_presets | Mode 3 from the band, fine code and GAIN that the model's curve gives for N = 16: lock within 512 cycles |
| band_edge_drift | band_edge.params at N = 14: band 7 chosen, then a ramp from -20 to 110 C over 20,000 cycles with lock kept, every cycle counting N edges |
| trim_after_lock | TRIM written with trim + 1 after lock: bias wait, band search, relock in the nearest band with the lock code in range |
| div_change_in_hold | DIV changed to 19 in hold: codes held for 100 cycles, the return to run starts at the band search and locks in the nearest band |
| reset_during_norm | Reset in the normalisation returns every output and register to its reset value, then a clean calibration |
| hold_10000, power_down_1000 | Hold for 10,000 cycles and power-down for 1,000 cycles after lock: no new search, code within 8 LSB of the held one for 800 cycles, no loss, reads on the 3/4 boundary |
| div_same_value | DIV rewritten with 16 keeps lock and tracking for 300 cycles |
| div_refused | DIV written 0, 13, 20 and 31: each refused with cfg_error set, every other register, N and the lock unchanged, cfg_error cleared by a STATUS write |
| gain_bounds | Mode 3 with GAIN written 0 (reads 41, kp 410/256) and 255 (reads 164, kp 102/256), lock-state gain below a quarter of kp, lock in both (at 255 the reads are taken 200 cycles after lock, because the loop gain is half) |
| frequency_step_6_codes | A DCO step of 6 fine codes after lock: lock kept for 1000 cycles, no loss |
| supply_step_30mv | A 30 mV DC supply step after lock, through the parameter file's DC pushing (161 MHz/V in the design set, 4.8 MHz): lock kept for 1000 cycles, no loss |
| loss_relock, loss_no_relock | A 6% DCO step after lock: with relock on, loss flagged and a new calibration into the nearest band; with relock off, loss flagged and tracking kept; lost cleared by a STATUS write |
| mode_changes | Every mode change from 17 origins (each state in run, locked and not, HOLD, DOWN, FAIL in run with the DCO offset 0.8 GHz up, and WAIT, RESTART, TRACK and FAIL in mode 3): the state it goes to and the outcome |
| gear_shift | Both gain sets used in lock over the run |

The supply step is 30 mV because the plan sizes the DC step that the loop must ride as 6 fine
codes (15 MHz) at its pushing allocation of 0.5 GHz/V. The design set carries the dco level's
measured pushing at tt with the DAC cascodes, 161 MHz/V at DC and 596 MHz/V at 100 MHz
(`NAIPHASE_CORNER=tt python3 bench/pushing.py dco`, Supply pushing), so the same step is now
4.8 MHz. frequency_step_6_codes covers the plan's 15 MHz directly.

Results of `signoff sim signoff/naiphase.toml logic` (which runs `python3 bench/logic.py`) on
1bdc840, with calibration on the registered copy and the seed fixed at 1 in every
run:

| Case | Result |
|---|---|
| calibrate_n14 | Pass: lock 1.703 us after release in band 6, lock code 81.6, GAIN 72 (model 71) |
| calibrate_n16 | Pass: lock 1.583 us after release in band 13, lock code 64.0, GAIN 83 (model 83) |
| calibrate_n19 | Pass: lock 1.675 us after release in band 23, lock code 57.5, GAIN 99 (model 98) |
| band0_above_3g5 | Pass: cal_fail 243 cycles after release |
| negative_gain | Pass: cal_fail 317 cycles after release, GAIN left at 82 |
| mode3_presets_n14, _n16 | Pass: cal_fail 512 cycles after tracking began, fine code held at 0 |
| mode3_written_presets | Pass: lock 64 cycles after tracking began, 200 reads of 3 and 4 |
| band_edge_drift | Pass: band 7 chosen, fine 38 to 63 over the ramp with lock kept |
| trim_after_lock | Pass: relock in band 12 after 413 cycles, lock code 52.6 |
| div_change_in_hold | Fail: relock at N = 19 in band 23 after 290 cycles, but 2 of the 200 reads after lock off the 3/4 boundary (77 / 121 / 2) |
| reset_during_norm | Pass |
| hold_10000 | Pass: held at 63, 57 to 66 afterwards |
| power_down_1000 | Pass: held at 64, 62 to 69 afterwards, no loss |
| div_same_value | Pass |
| div_refused | Pass: all four values refused with the lock kept |
| gain_bounds | Pass: kp 410 and 102, lock-state kp 83 and 21 |
| frequency_step_6_codes | Pass: lock kept through the 15.1 MHz step |
| supply_step_30mv | Pass: lock kept through the 4.8 MHz step (1.9 fine codes) |
| loss_relock, loss_no_relock | Pass |
| mode_changes | Pass: 51 changes from 17 origins |
| gear_shift | Pass: 9338 lock-state readings, 82 wider, no cycle with the wrong gain set |

failures = 1. div_change_in_hold meets two single reads off the boundary after its relock at
N = 19, the weakness of the lock-state gains that made trim_after_lock and
mode3_written_presets miss on an earlier revision (Logic failures, Reads off the boundary
straight after lock, and Boundary reads with calibration a cycle later). The straight datapath
of 75a3c87 with the same registered copy gives the same line for every case, div_change_in_hold
included, so the restructured datapath plays no part in it. The copy moves every lock 8 cycles
later against the DCO's noise sequence, and the two reads fall in this case instead of another.
Before the copy the same seed gave failures = 0. A reading of plus or minus 3 in lock opens the
re-acquisition window, which pulls the phase back at the acquisition gains, but such reads come
from the DCO's jitter, so which case meets one depends on the noise sequence of the run.

supply_step_sizes is not one of the bench's cases. It steps the supply after a fresh lock at
N = 16 each time and holds the step for 1000 cycles (`python3 bench/logic.py supply-steps`).
The table comes from the design set before its pushing was updated, at 2 GHz/V, and was not
rerun:

| Supply step | DCO step at 2 GHz/V | Fine codes | Lock |
|---|---|---|---|
| 7.5 mV | 15 MHz | 6.0 | kept |
| 10 to 17.5 mV | 20 to 35 MHz | 7.9 to 13.9 | kept |
| 20 to 30 mV | 40 to 60 MHz | 16.2 to 24.3 | lost |

So the loop keeps lock at the plan's 15 MHz with more than twice the margin, and drops it between
35 and 40 MHz.

Planted in a copy, tests/faults/sticky_gear_shift.patch (the gear shift keeps the lock-state
gains after a loss of lock) raises failures from 0 to 7 (`signoff sim signoff/naiphase.toml
logic` in the copy). The gear-shift monitor finds it in trim_after_lock, div_change_in_hold,
hold_10000, power_down_1000, loss_relock, mode_changes and gear_shift, and in the calibration
testbench's gear_shift, so rtl_case_failures rises from 0 to 1 as well. loss_no_relock does not
find it, because after its 6% step the readings never come back to plus or minus one half step.

On 1bdc840 the bench took 180 s of wall time and 189 s of CPU (cpu_s) on two
cores, 113 s of it in the bench around the model (model_bench_cpu_s): 70 s for the Verilator
build and 33 s for its runs. The Icarus runs of tb/loop_tb.sv and tb/cal_tb.sv took 41 and 34 s,
against 8 and 7 s for the straight datapath of 75a3c87 with the same copy on the same machine,
whose bench took 133 s of wall time and 145 s of CPU. The restructured filter works out nine
candidates from every read, and Icarus, which evaluates each assignment again whenever one of its
inputs changes, takes about five times as long over them. This was not profiled further. The
Verilator build and runs cost the same on both. The 14 minutes that the bench took in
CI's run of 4123c3f were not seen here.
