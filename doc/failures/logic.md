# Logic failures

## Wrap correction against the previous step
The first decoder compared each step with the one before it. After a 150 ps reference step the
step falls by 4.8 TDC steps for one cycle, and the return to normal then looked like a count one
cycle off, so phase_step_150ps_early_ref failed with four wrong steps (`vvp` of tb/loop_tb.sv).
The step is now compared with an average that moves half-way to each new step, and only changes
within two TDC steps of plus or minus 8 are corrected.

## Continuity with a wrong first read
With a correction of one sign on each side of the wrap, a restart read that carried a wrong
count became the reference, every later read near the wrap was bent to match it, and the error
came out as an 8-step jump when the fraction left the wrap. A 40-variant copy of the wrap_reads
case (run with iverilog outside the repository) showed it. Reads with fraction 2 to 5 now set
the stored phase directly, and both signs are corrected on both sides.

## First step seeding the average one cycle off
When the restart or discard read was wrong, the first step seeded the average 8 steps off and
correct reads were then corrected. The same sweep showed it at entry. The first step is now
judged against 8N, and the first step with both reads clear of the wrap re-seeds the average.
A 150-variant sweep still gave one to three wrong steps at entry in 6 variants, all with the DCO
3.4 to 4.9 TDC steps a cycle from its target, and every variant locked. Entry offsets up to
2.9 steps a cycle gave none in 150 variants.

## d_cosim output delay and start state
The first smoke deck showed tracking 1 ns late (99.03 ns against 98 ns), because d_cosim's delay
parameter defaults to 1 ns. The card now sets 20 ps. The same deck's operating point had every
code and dco_en at zero, because d_cosim starts its outputs at zero. The wrapper now sends dout
XORed with the presets and the card inverts those bits, so the deck starts at the preset codes.

## Declaration initialiser in the wrapper
Verilator -Wall rejected the wrapper's cycle counter, initialised in its declaration and written
in always_ff (PROCASSINIT). The counter now starts in an initial block and is written in a plain
always block, which Verilator and Icarus both accept.

## Lock-state gains on the tail of a step in lock
With the gear shift in place, phase_step_150ps_late_ref and _early_ref settled after 61 and 70
cycles against their 60, and wrap_sweep variant 42 showed a run of 9 equal reads against 8
(`vvp` of tb/loop_tb.sv). The step is taken 400 cycles after entry, so lock is declared and the
tail of the pull-in runs at 13/64 of the acquisition gains. The same bench with LOCK_GAIN = 64
passes all three (35 and 40 cycles), and with 16/64 the early step still takes 70 cycles. With
the lock-state ratio set from the sign changes and its floor at 13/64, the two steps still take
61 and 70 cycles, and wrap_sweep now fails on variant 29 with a run of 9. The three cases stay in
as listed misses.

## Lock-state ratio without a floor
The first servo let the ratio fall to 4/64. On the noiseless behavioural DCO the phase steps
then took 68 and 90 cycles with runs of 56 and 34 equal reads, and six wrap_sweep variants
failed on runs of 10 to 13. The floor is now LOCK_GAIN.

## Large-jump rule during acquisition
The first version of the rule that takes a step onto the wrap the long way round applied after
any read of 3 or 4. During acquisition the reads pass the boundary while the DCO moves several
steps a cycle, and the model's transfer runs showed wrong steps at entry. The rule now needs 7
reads of 3 or 4 in a row.

## Stored phase after a correction of the earlier read
wrap_sweep variant 14 decoded one step 8 too large at entry. The first step after a restart was
corrected for a count one low on the raw restart read, but the stored phase was the old one plus
the corrected step, so it kept the restart read's error and the next clean read came out one
cycle off. The stored phase is now the new read with its own correction only.

## Two raw reads one low
The model's transfer runs entered tracking with reads on both sides of fraction 0 and 1, and
three of 48 runs decoded one step 8 too large right after entry. Both the restart read and the
next one had a count one low, so the first step looked right and the stored phase stayed one
cycle low, and the decoder, which no longer corrected a step for the read before it, passed the
jump to the phase detector. The read before may now explain a correction again (one high on the
6/7 side, one low on the 0/1 side), which keeps the steps continuous.

## Hold read one edge early
With the integral gain at kp/16 before lock, div_change_in_hold of the calibration bench failed
with the code held reported as moved (`vvp` of tb/cal_tb.sv). The same bench with kp/32 passes,
and the case alone passes with kp/16 (the code stays at 70 over the first three edges of hold).
The case reads the fine code right after the CTRL write, on the edge before the sequencer enters
HOLD, where the modulator still runs once, so the verdict depends on the dither phase that the
earlier cases leave. The case is listed as a miss in tests/test_rtl.py until it reads the code
once HOLD is entered.

## Icarus crash on the calibration bench
The first tb/cal_tb.sv made vvp end with a segmentation fault before its first line: once from
a queue of packed structs for the mode-change origins, once from an unpacked array declared
inside an automatic task. The origins are now parallel queues of int and the array is a module
variable. In the same bench `$isunknown` marked every mode change as failed in Icarus, so the
check became a reduction XOR compared with X.

## Testbench slips in the first calibration run
Three cases failed for reasons of the bench, not the design. gain_bounds wrote GAIN before the
reset synchroniser had released, so the write was lost (power_up now waits two edges).
div_change_in_hold read the state half a cycle after the CTRL write, before the sequencer had
seen the new mode. The failing-DCO origin of mode_changes ran at N = 16, where its band 0 is
still below the target (it now runs at N = 14).

## Count errors in the calibration trials on the model
The first run of the bench around the model (`python3 bench/logic.py`) chose band 22 at N = 19,
where band 23 lies nearer the target (0.4% against 1.2% away), and four calibrations at N = 16
in later cases wrote GAIN 78, 79, 86 and 87 against the model's 83. The model's retimer takes either phase-4
edge within 46 ps of the sampler clock, so a read near the wrap carries a count one DCO cycle
off about half the time. A trace of the band search at N = 19 showed the cause. The first
step after a restart is taken as read while calibration counts, and when the restart read is
one count off that step seeds the average 8 TDC steps off. At 3 or 5 TDC steps of fraction a
cycle the reads alternate between the wrap and its clear side, so no step has both reads clear
and the average is never re-seeded. Correct steps are then bent toward it. In the band 24 trial
the sum came out 15 steps short, and the neighbour trial of band 22 read 1217 for 1201, so band
22 was kept. At the band edge the band 7 trial read 873 for about 897 against a target of 896,
so band 7 was taken as below the target and band 8 (916) was kept as the nearer of the two.
One count off in either normalisation trial moves GAIN by exactly 4, which is what the failing
runs show.

The sum of the steps of a trial telescopes to the difference of its last read and its first
read, so no correction is needed for the reads in between. The calibration now counts that way,
in a block of its own (trial_count), from the raw phase read that the decoder passes on, and it
judges the two end reads against the span between the first and the last read clear of the
wrap (Control logic, Trial count). With it the same bench found band 23 at N = 19 and band 7 at
the band edge, and every calibration wrote a GAIN within 2 of the model's step (within 1 in the
three calibrate cases).

## End reads of a trial with few exact reads
The first trial_count judged the end reads only from the exact reads inside the count. A sweep
of 20,000 trials of random step and start phase, with every read within two TDC steps of the
wrap one count off half the time (an Icarus testbench run outside the repository), left 5.3% of
the 8-step counts and 0.9% of the 32-step counts wrong. Steps of 8 f/fref with about 1.4 TDC
steps of fraction a cycle leave only two or three exact reads in 9, too close together to judge
the ends, and a fraction that creeps by less than a step a cycle can leave none. The band search
now watches 8 more reads after its count, which brought the 8-step counts down to 1.3% wrong.
The 32-step counts of the normalisation, which have no extra reads, stayed at 0.9%. Every
remaining wrong count in the sweep had a fraction that moved by less than 0.4 TDC steps a
cycle, so nearly all of its reads sat near the wrap (the DCO within about 12 MHz of a multiple
of fref). Such a count is kept raw and can be 8 or 16 off. Band 13 of the design set lies exactly at
16 fref at fine 64, so at N = 16 its trials fall there whenever the fraction sits near the
wrap. In the traces of the bench they
read 1016 to 1039 against 1024, and band 13 was kept every time, because band 12 and band 14
lie 20 counts away.

## Held code sampled before the hold
div_change_in_hold failed on the model with the fine code changing in hold. A trace showed the
code read as 65 while the sequencer was still in TRACK, and 64 for all of the hold. The CTRL
write reaches the sequencer one edge after the register takes it, and the loop launches its
last code on the edge that enters HOLD, so the testbench took the held code one cycle early.
It now takes it one cycle after the write, in hold_10000 and power_down_1000 too, where the same
race had not yet struck.

## DC supply step in lock
supply_step_30mv drops lock on the model. The parameter file's DC pushing of 2 GHz/V turns the
30 mV step into 60 MHz (24 fine codes) at once, and the phase error passes 8 TDC steps for the
four readings that declare a loss before the integrator has moved that far. The case
supply_step_sizes (`python3 bench/logic.py supply-steps`) steps the supply from a fresh lock
each time. Lock is kept up to 17.5 mV (35 MHz, 14 fine codes) and lost from 20 mV (40 MHz, 16
fine codes) up. At the plan's allocation of 0.5 GHz/V the 30 mV step is 15 MHz, which keeps lock
with a wide margin, as frequency_step_6_codes also shows. The fix belongs to the DCO (the DAC
cascodes), not to the logic.

The DAC cascodes brought the dco level's DC pushing to 161 MHz/V at tt
(`NAIPHASE_CORNER=tt python3 bench/pushing.py dco`), and the design set now carries that figure
and 596 MHz/V at 100 MHz (`python3 bench/model_sim.py design-params`). The 30 mV step is then
4.8 MHz, and the case passes (`signoff sim signoff/naiphase.toml logic`).

## Testbench slips in the first run around the model
trim_after_lock read locked one cycle after the TRIM write, before the lock detector had seen
the loop leave tracking, so it counted a relock after 0 cycles. It now waits one cycle first,
as the calibration testbench does. At GAIN 255 the filter runs at half the loop gain, and the
200 reads straight after lock held 3 outside fractions 3 and 4. The gain_bounds case now takes
its reads 200 cycles after lock at that setting only (GAIN 0 is read straight after lock).

## Reads off the boundary straight after lock
In trim_after_lock the first calibration locked at N = 16 in band 13 with GAIN 83, as the
model's step gives, but 2 of the 200 reads that followed lock were outside fractions 3 and 4
(`python3 bench/logic.py`). Traces of the fraction and of error_half on every cycle showed
single reads of 2 or 5 (error_half plus or minus 3) tens to hundreds of cycles after lock, with no
decode error and no step of the DCO. In the first 260 cycles after every lock of 12 cases (the
6% step of loss_relock left out), the DCO's period jitter at 0, 0.45 ps (the design set) and
0.9 ps gave 0, 1 and 93 such reads, and with LOCK_GAIN = 64 (the gear shift off) 0 and 5 at the
last two. At 13/64 a reading of plus or minus 1 half step pulls the DCO phase back by about
0.4 ps a cycle (2 ps at the acquisition gains), while the 0.45 ps period jitter adds a random
walk of about 1.8 ps a reference cycle over its 16 DCO cycles, so the phase now and then
wanders past a TDC step. The cause lies in the lock-state gains of the loop filter, whose
LOCK_GAIN is still to be chosen on the model. trim_after_lock stays in as a listed miss until
then, and which case meets such a read depends on the noise sequence of the run.

## Held code read before HOLD took effect
After the adaptive lock-state ratio and the trial count were merged, hold_10000 of tb/cal_tb.sv failed with the code
held at 69 and read as 70 at the end of the hold (`python3 -m pytest -q tests/test_rtl.py`). The case read the fine
code one edge after the CTRL write, but the sequencer enters HOLD on the edge after that and the loop launches its
last code there. The case now reads the held code one edge after the state is HOLD (or DOWN for power-down), as the
bench around the model already did, and div_change_in_hold, which had the same slip, is no longer a listed miss. All
22 calibration cases pass in Icarus.

## Re-acquisition window alone
With a window of acquisition gains for 48 cycles after any reading beyond plus or minus 1 half
step in lock, phase_step_150ps_late_ref and _early_ref settled in 31 and 40 cycles, but
wrap_sweep still failed on variant 29 with a run of 9 (`vvp` of tb/loop_tb.sv). A trace of
error_half on every cycle of that variant showed no reading beyond plus or minus 1 after lock.
The runs of 9 recur about every 100 cycles in steady lock, 400 cycles and more after it, where
the noiseless loop dithers with runs of 3 and its pattern beats with the modulator's. So the
cause of that miss is the floor of the ratio, not the tail of the pull-in.

## Higher floor of the lock-state ratio
With the window, a 240-variant copy of wrap_sweep (the case's own formula for k = 0 to 239, run
with iverilog outside the repository) failed 8 variants at LOCK_GAIN = 13, 3 at 15 and none at
16 or 20, and the case's own 48 variants still failed at 14 and 15. A floor of 16/64 is a
quarter of kp, and gain_bounds of the bench around the model requires the lock-state gain below
a quarter of kp, so LOCK_GAIN stays at 13.

## Ratio raised at the end of a window
A servo that raised the ratio at the end of its 128 readings when the window held both many
sign changes and a run of 9 made wrap_sweep fail on variants 29 and 42. The window ends too late
after lock, and a run of 9 had already happened when the ratio rose.

## Floor lift thresholds
The floor lift (Control logic, Loop filter) was tried on the 240-variant sweep with a run of 9
and 36 changes in 128 readings (4 variants failed), a run of 8 and 30 changes (1 failed), and a
run of 7 and 30 changes (none failed). These thresholds were chosen on that sweep, so it is not
a held-out check of them.

## Floor lift without a cap
The first floor lift raised the floor and the ratio by a step on every run of 7 while the
changes ran high, with no limit but 64. The logic bench passed every case
(`signoff sim signoff/naiphase.toml logic`), but on the model the ratio climbed to 64 within a
few microseconds of lock, in the transfer runs once the 1 ps modulation had settled and in the
supply run from the start. `make model N=<n> PARAMS=tests/cases/model_design.params` gave a
bandwidth of 37.13 / 41.32 / 31.02 MHz and peaking of 2.33 / 3.71 / 1.37 dB at N = 16 / 14 / 19,
against 8.01 / 8.13 / 7.45 MHz and 1.95 / 1.15 / 1.89 dB on the revision before. With noise the
changes reach 30 in a partial window often enough, and each lift raised the ratio further, so
the lift now raises the floor by at most two steps (to LOCK_GAIN + 4) and lifts the ratio only
up to the new floor.

## Sign-change count paused in the re-acquisition window
The first window also paused the sign-change count while it ran, so that the ratio would be set
from quiet lock alone. With the capped floor lift the RTL benches passed, but gain_bounds of the
bench around the model failed (`signoff sim signoff/naiphase.toml logic`). At GAIN 255, where
the loop runs at half its gain, 2 of the 200 reads taken 200 cycles after lock lay outside
fractions 3 and 4. The cause was not traced. A likely one is that the jitter's reads of plus or
minus 3, which come more often at that gain, kept restarting the window, so that the paused
count held the ratio near its start of 13/64 for longer. The count now runs through the window,
and the same bench passes every case. A window
armed only by readings beyond plus or minus 3 was tried as well. It left the jitter's single
reads out of it, but the two 150 ps steps of tb/loop_tb.sv then settled in 81 and 76 cycles,
because the tail's readings of plus or minus 3 no longer renewed the window.

## Counts one off on reads of 2 and 5
With the corners' measured DCO noise the model bench (`python3 bench/model.py --model-only
model/params/tt.params`, and ss and ff) raised decode_step in 21 of its runs, 6 at tt, 4 at ss
and 11 at ff, at N = 16 and 19. After the first wrong step the filter jumped and lock dropped,
and at N = 19 the slip repeated hundreds of times. Each run was repeated alone on the model
with its own options (case, n, seed, sim_s, ref_pm_s, ref_pm_hz) and gave the same assertions at
the same times. A scratch copy of the model's testbench then printed, on every tracking cycle,
the decoder's internals and the count error, which is the count read less the count of the
first phase-4 edge after the sampler clock. In all 21 runs the first wrong step ended on a read
of 2 with the count one low or a read of 5 with the count one high, which the decoder took as
exact. The model's retimer window is 62.5 ps, two TDC steps at 4 GHz. It is fixed in time, so
at N = 19 (4.75 GHz) it covers 2.4 steps, and at N = 16 a read within a hundredth of a step of
6 or 2 falls inside it whenever the period is a little short. Over every tracking read of the 21
runs on the old decoder, 321 of about 34,200 reads of 2 and 279 of about 34,500 reads of 5
carried such a count. The lock noise walks the phase
onto these reads for tens of cycles at a time, so one of them sooner or later carries a wrong
count. The decoder now takes reads of 5 to 7 as possibly one high and reads of 0 to 2 as
possibly one low. Only reads of 3 and 4 set the stored phase directly and seed the average. The
tight rule for a step out of a run on the 3/4 boundary stays with reads of 6, 7, 0 and 1,
because a move from 4 to 5 is ordinary lock noise. The new decode case dwell_at_wrap
(tb/decode_tb.sv) walks the phase through the wrap with a window of three steps either side.
It failed with 63 wrong steps in 400 on the old decoder and passes on the new one. The 21
runs gave no decode_step after the change.

## Stored phase after a read of 5 that the read before explains
The first version of that change took every corrected step onto the new read whenever the new
read was on the matching side. The tail runs of the model's figures (a 150 ps reference step on
the first edge of tracking, noise off, `python3 bench/model_sim.py --params
tests/cases/model_design.params --n 14`, whose tail_case runs were repeated alone for N = 14,
16 and 19) then decoded a step of 119 for 111 at N = 14 from entry fraction 0. The read before,
at 0, had the count one low and the new read at 5 was right, but the stored phase was taken 8
low, and every read of 5 after it was bent down until the phase reached 4. When both reads can
explain the step, a new read of 2 or 5 now leaves it to the read before. The N = 14 tail runs
then fail from entry fractions 3 and 7 only, as they did before the change, and N = 16 has none.
At N = 19 the entry from fraction 2 fails (decoded 150 for 158) next to fractions 0 and 1, which
failed before the change too. The 150 ps step lands 5.7 steps past the average, its raw step of
6 sits on the inner edge of the correction window, and the restart read of 2, which can now
carry a count one low, explains it. This is the reference step of the decoder section, which a
single read can't tell from a count one off, and it stays open.

## Stored phase two off after a first step taken one off
A decode case for the same pattern (restart_low_then_five in tb/decode_tb.sv: a restart read of
0 with the count one low, then a right read of 5 five steps on) still failed with 7 wrong steps
of 136 for 128 after the fix above. The first step has the wide window of four steps, so its
change of 13 steps counted both as one off and as two off. The step took the one-off branch and
the stored phase the two-off branch, so the phase was stored 8 low. The stored phase now follows
the step's order of the four cases, and the case passes. The mismatch came with the fix above,
because before it a new read that allowed the two-off branch always took the one-off correction
onto itself as well.

## Trial counts one off on reads of 2 and 5
trial_count took reads of fractions 2 to 5 as exact, like the decoder before its change (Counts
one off on reads of 2 and 5, above). The new testbench tb/trial_tb.sv drives both counters of
the calibration with reads from a straight phase line and puts a count one off on reads inside
a retimer window of 62.5 ps (step / 64 TDC steps at 250 MHz). On that revision all six
cases failed (Icarus, `iverilog -g2012 -s trial_tb tb/trial_tb.sv rtl/trial_count.sv` and
`vvp`, the run that `python3 -m pytest -q tests/test_rtl.py -k trial` makes). A single read of
2 one low or of 5 one high at 4.31 GHz gave counts 8 high in both counters, whether the read was an end of the count (start_two_low_search, 1110
for 1102) or only an end of the span of exact reads (extra_five_high_search, read 15, 1113
for 1105). Over 2000 random trials from 3.0 to 5.5 GHz each, 183 of the 8-step counts and 249
of the 32-step counts that the block judged came out 8 off, and 33 and 20 of those it kept raw.

The block now classes reads as the decoder does, with only reads of 3 and 4 exact, reads of 0
to 2 possibly one low and reads of 5 to 7 possibly one high. Taking only reads of 3 and 4 as
exact was not enough on its own. A copy of the block's arithmetic in Python, run outside the
repository on 20,000 random trials with the same window, kept 9.5% of the 8-step counts raw for
want of a long enough span of 3s and 4s, and 4.2% came out off. The block now also keeps the
span of reads of 2 to 5, lets each span's count be off as its two reads allow, and corrects
only when exactly one end error fits both spans and the end reads. In that copy this left about 1.5%
of the 8-step and 1.3% of the 32-step counts off. On the RTL the six
cases pass, with no judged count off and 35 and 26 counts off among the 67 and 57 kept raw.
All 15 tests of `python3 -m pytest -q tests/test_rtl.py` pass, and the logic bench
(`signoff sim signoff/naiphase.toml logic`) gives 0 RTL case failures and 0 failures around the
model. The price is area: the logic grew from 6290 to 10010 generic cells in Yosys, and to 10544
with the change below (Control logic, Tests).

## Trial counts kept raw under the DCO's phase noise
The first version of the change above corrected a count only when exactly one end error fitted
both spans within the quantisation bound, even when the span of reads of 3 and 4 was long. The
logic bench passed, but on the ss corner set
(`python3 bench/model.py --model-only model/params/ss.params`) lock at N = 16 took 1.794 us
against 1.638 us on the revision before. A scratch copy of the RTL that printed every trial's
count showed the band 13 trial kept raw at 1026, where the earlier block judged it as 1034, so
band 13 (lock code 50) was kept instead of band 12 (lock code 71). The reads themselves were not
printed. The likely cause is the ss set's bias noise (the open item dco_bias_noise). As white FM
at -62.8 dBc/Hz at 1 MHz it gives about 46 ps (1.5 TDC steps) rms of phase over the 64 ns of a
band trial, which is more than the fit's bound allows, so no end error fitted and the count was
kept raw. A span of 3s and 4s with 3 d > L now decides alone, as the nearest multiple of
8 d, which has a margin of 4 d against d + L. The same run then locked at 1.638 us in band 12 at
fine 71, as before. The sweeps of tb/trial_tb.sv give the same counts as with the first version.
With this version all 15 tests of `python3 -m pytest -q tests/test_rtl.py` pass, and the logic
bench (`signoff sim signoff/naiphase.toml logic`) gives 0 RTL case failures and 0 failures
around the model. On the corner sets
(`python3 bench/model.py --model-only model/params/<corner>.params`) the model gives lock_time
1.670 / 1.774 / 1.690 us at tt / ss / ff, bandwidth 4.41 / 4.30 / 4.06 MHz, peaking 5.40 / 5.87 /
5.21 dB and no assertion, the same figures as CI's model runs of the revision before.

## Seeds other than the bench's own
The logic bench runs the design set at seed 1 and meets 0 failures there. The same testbench
built as the bench builds it, with the bench's 20 cases and +seed=7 to 20 on the revision before
the trial count's wrap fix, failed cases in 8 of the 14 seeds (one to three cases a seed, among
them calibrate_n16, calibrate_n19, trim_after_lock and power_down_1000). The failing cases were not
traced one by one, so it is not known whether each is a read off the 3/4 boundary after lock,
which the lock-state gains let through now and then (Reads off the boundary straight after
lock). The weakness is open and stands in the pending list.


## Boundary reads with calibration a cycle later
With calibration on the registered copy of the read, every trial ends a cycle later and every
lock from calibration comes 8 cycles later against the DCO's noise sequence. The logic bench
(`signoff sim signoff/naiphase.toml logic` on c73fde7) then gave
failures = 1: div_change_in_hold relocked at N = 19 in band 23 after 290 cycles, but 2 of the
200 reads after lock were off the 3/4 boundary (77 / 121 / 2). Every other case passed, with lock
times 24 to 48 ns later than before the copy. The same bench on the straight datapath of 75a3c87
with the same copy added (`python3 bench/logic.py` in a scratch clone) printed the same line for
every case of every run, so the restructured datapath is not the cause.

A scratch copy of tb/logic_model_tb.sv and model/dco.sv, built as the bench builds it and run on
the design set at +seed=1, printed on every tracking cycle of the case the fraction, error_half,
the ratio, its floor, kp_lock, the window count, the fine code, the integrator, the DCO phase at
the sampler clock and the sum of the DCO's jitter draws over the cycle. The copy draws no extra
random numbers, and it gave the same verdicts. At N = 19 the DCO period is 210.5 ps, so a TDC
step is 26.3 ps, and band 23 moves 2.99 MHz a fine code, so one fine code held for one cycle
moves the phase by 0.096 steps. kp is 170/256 and the lock-state kp 35/256 (13/64).

| Cycles after the return to run | Readings | Integrator (fine codes) | Phase (steps past the 3/4 boundary) |
|---|---|---|---|
| 278 to 286, before lock | nine of +1 at the acquisition gains | 57.56 to 57.94 | -0.31 to 0.00 |
| 292, lock declared | -1 | 57.98 | 0.06 |
| 292 to 366 | 75 of -1, no sign change | 57.98 to 57.69 | 0.06 to 0.99 |
| 367 and 368 | -3, -3 (fraction 5) | 57.69, 57.63 | 1.02, 1.03 |
| 369 to 377 | re-acquisition window | 57.57 to 57.40 | back to -0.14 |

The two reads are one excursion, and the cause is the integrator's charge at the gear shift,
not the jitter, a decode slip or a code step. The run of nine readings of +1 just before lock
raised the integrator by 0.38 codes at kp/16 (43/1024 code a reading), and lock was declared
with it there. The loop needed about 57.6 (the mean code while the phase stood still, cycles
331 to 367), so the DCO ran about 0.38 codes (1.1 MHz, 0.036 steps a cycle) fast, against a
lock-state pull of 0.137 codes (0.013 steps or 0.35 ps a cycle) and a lock-state integral
step of 4/1024 code a reading. The integrator took about 60 cycles to come down to the
loop's need. Over the 76 cycles from lock to the first read the phase walked 1.13 steps
(29.7 ps), 1.00 of them from the code and 0.13 (3.6 ps) from the jitter, whose sum over a
cycle has an rms of 1.94 ps (0.074 steps). The phase then hovered 0.57 to 0.99 steps past the
boundary for 35 cycles, and a cycle whose periods came out 0.95 ps short took it 0.5 ps past
the 4/5 edge (cycle 367). The second read is the same excursion, because the code that answers a read
leaves on the next rising edge, after the sampler has already taken the next read. Each read
agrees with the model's phase, the fine code only dithered between 57 and 58, and the ratio and
its floor stayed at 13 (the 128-reading window held only 75 readings, so the servo had not
acted).

The one attempt opened the re-acquisition window on the first cycle of lock, so that
acquisition's charge drains at the acquisition gains for REACQUIRE (48) cycles, at kp/32 as in
lock. kp_lock equals kp only once lock is declared, so gain_bounds still reads the lock-state
gain before lock. bench/ctrl_compare.py gives its reference the same change, since the window
is behaviour that both designs share.

| Check | c73fde7 | Window opened at lock |
|---|---|---|
| Logic bench, design set, seed 1 (failures) | 1 (div_change_in_hold) | 0 |
| Same testbench, seeds 2 to 6 (failures a seed) | 1 / 1 / 1 / 2 / 0 | 0 / 0 / 0 / 0 / 0 |
| Same testbench, seeds 7 to 20 (failures in all) | 13 | 1 (seed 14, calibrate_n19, 97 / 100 / 3) |
| RTL cases, the bench's other runs, gain_bounds | pass | pass (lock-state kp 83/256 and 21/256) |
| `python3 -m pytest -q tests/test_rtl.py` | not rerun | 16 passed |
| ctrl_compare, seeds 1 and 2 (mismatches) | 0 and 0 (Logic flow) | 0 and 0 |

The seed figures come from the bench's testbench built as bench/logic.py builds it, run as
`logic_model_tb +params=tests/cases/model_design.params` with the design run's 20 cases and
+seed=N, and every failure on c73fde7 had a window of 200 reads with reads off the boundary.
The logic bench was run as `python3 bench/logic.py`, with the Verilator build on one job, and it
gave 0 RTL case failures and failures = 0 (phase_step_150ps_late_ref and _early_ref settle in
31 and 40 cycles, as Control logic, Loop filter gives). The comparison was `python3
bench/ctrl_compare.py --reference 75a3c87 --folder build/compare --seed N --scenarios 1000
--cycles 5000`. Without the change in the reference it gave 384,949 mismatches at seed 1, the
first ten of them in the fine code in lock. In the traced case the integrator was again about
0.35 codes high at lock, and the window took it down to 57.72 codes by its end, while the phase
stayed within 0.57 steps of the boundary over the 200 reads.

The read left on seed 14 is the other kind. The window had ended with five readings of +1, so
the integrator was slightly high, but over the 38 readings of -1 that followed, the phase
walked 1.14 steps, 0.94 of them (24.8 ps) from the jitter, against a lock-state pull of 40/256
(0.015 steps a cycle). That is the random walk of Reads off the boundary straight after lock,
which the lock-state gains, held below a quarter of kp by gain_bounds, let through now and
then.

The model's figures at N = 16 moved with the change, and the cause was not traced. `python3
bench/model_sim.py --params tests/cases/model_design.params --n 16 --seed N` on c73fde7 and with
the window at lock gave these (lock times unchanged, the mean lock-state ratio 20.1 to 20.3 in
both):

| Seed | bandwidth (MHz), c73fde7 / window | peaking (dB), c73fde7 / window | supply-induced jitter (ps pp), c73fde7 / window |
|---|---|---|---|
| 1 | 6.34 / 6.18 | 2.17 / 1.79 | 2.166 / 2.231 |
| 2 | 5.93 / 5.36 | 2.52 / 2.39 | 2.348 / 2.365 |
| 3 | 5.95 / 5.68 | 1.26 / 1.21 | 2.231 / 2.242 |

The bandwidth came out 0.16 to 0.57 MHz lower on all three seeds, further below the 6 MHz
minimum, and the peaking 0.05 to 0.38 dB lower. The window only acts in the first 48 cycles of
each lock, so the shift may come from the noise sequence that follows, but three seeds can't
tell that from a real loss of loop gain. Whether the window at lock costs loop gain is open
until the transfer runs are compared on the same noise sequence.

The change was not kept, and the revision that lands the restructured datapath carries the miss
(logic_bench in the pending list). A loss of bandwidth at the limit's edge can't be traded for
the bench's read, and its cause belongs to the loop's gain and damping, which are next on the
logic with the retimer's measured window.
