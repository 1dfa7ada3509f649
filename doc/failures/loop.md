# Loop bench failures

## Waveform time not increasing
The first behavioural loop run (`NAIPHASE_LOOP_BEHAV=dco,tdc NAIPHASE_LOOP_FIT=design NAIPHASE_CORNER=tt python3 bench/loop.py`)
stopped in read_wrdata with "time does not increase". After an event break point of the bridges ngspice takes steps a
few fs apart, and wrdata prints eight digits, so neighbouring time points came out equal at 295 ns. The deck now sets
`numdgt=15` before wrdata.

## d_cosim output delay and bit order
A one-gate Verilator test in the run folder showed two surprises of d_cosim. Its outputs lag by 1 ns unless `delay` is
set on the model, which would have moved the code launch a quarter of a reference cycle. The first net in each bracket
is the vector's MSB, so din[9:0] is listed c4 first and clk last. The deck sets the delay (21.3 ps) and lists the
brackets from the MSB.

## Timestep too small at a reference corner
The first run with the transistor DCO and the stand-in TDC (`NAIPHASE_LOOP_BEHAV=tdc NAIPHASE_CORNER=tt python3 bench/loop.py`) aborted
at 243.15 ns with "timestep too small, timestep = 6.25e-24" on a dac_bridge branch, exactly on a corner of the
reference PWL. Every delay in the deck (bridges, d_cosim, stand-in flops) and the reference corners were multiples of
the 5 ps maximum step, so two break points could land one rounding apart. The delays and the reference start are now
off that lattice (for example 21.3 ps, 19.3 ps, 1.00137 ns). The rerun of the same command went to 500 ns, but the
same stall came back later at ff (next entry), so this was not the whole cause.

## Codes at zero after the wrapper changed
A behavioural run (`NAIPHASE_LOOP_BEHAV=dco,tdc NAIPHASE_CORNER=tt python3 bench/loop.py`) showed tracking high while band, fine and dco_en stayed at zero. The
co-simulation wrapper had begun to send dout XORed with the preset codes, which the deck must invert back. The deck now
puts a ~ on the d_cosim output ports whose bits are set in `cosim.start_pattern()`.

## Behavioural phase integrator at 2e15 cycles
With dco_en high from the operating point, the stand-in DCO's phase node came out at 2e15 V (the same command), and
the phases were noise. The operating point of an integrator with a 1e15 ohm leak sits at I times R, and the time gate
`u(time)` gives 0.5 at time 0 in ngspice. The gate is now `u(time - 1e-15)`, so the phase starts at 0.

## Transient operating point fails with the tdc level and a ring initial condition
The first all-transistor run (`NAIPHASE_CORNER=tt python3 bench/loop.py`) failed in the transient operating point (gmin and source stepping
both failed), and a plain `op` of the same deck converged. Without `.ic v(xtop.xdco.r0p)` the point converges, and so
it does with the node held at 0.50 V, but not at 0.45 V or 0.40 V. Without any initial condition the ring ran at full
swing from 1 ns on, started by the uneven loads of the samplers and dividers, so the initial condition was dropped
with the tdc level.

## Operating point fails at ff with the tdc level
At ff (`NAIPHASE_CORNER=ff python3 bench/loop.py`) the operating point failed with or without the ring initial condition, with nodesets or
initial conditions on the sampler outputs, and with `.optran`. The dco level with the stand-in TDC converged, and so
did the stand-in DCO with the tdc level. On the balanced ring every sampler, the divide-by-2 loop and the converter see
zero input, so their only DC solutions are metastable. With the tdc level the deck now skips the operating point
(`uic`) and ramps the supply from 0 in 1 ns. At ff the bias came up by 10 ns and the ring ran at full swing by 15 ns
(a copy of the deck with the supply ramp).

## Ring stayed balanced after power-up at tt
The first signoff run with the power-up start (`signoff sim signoff/naiphase.toml loop --corner tt`) had no ring
output at all in its 20 ns slice, whose CPU fell from 96 s to 51 s. At ff the ring had started by 15 ns, but at tt the
bias settles near 20 ns and nothing pushed the ring off its balanced state. A copy of the deck with one kick at 10 ns
showed the kick dying before the bias was up. The deck now gives five 30 ps, 100 uA
kicks into r0p from 15 to 55 ns, and the slice is taken from 40 to 60 ns inside the loop run, read from ngspice's
progress lines, rather than from a separate run starting at time 0.

## Timestep too small after a reference edge at ff
The ff loop run stalled on a 6.25e-24 s step about 32 ps after a reference edge, as the samplers fire: at 57.03 ns in
CI's run and at 81.04 ns with the reference 1.74 ps later. Copies of the deck stalled at the same instant with other
d_cosim and bridge delays, with gmin at 1e-11 and with the logic's clock input tied low, and a 1 Tohm shunt on every
node (`rshunt=1e12`) only moved the stall to 165.18 and 157.19 ns. So the stall lay in the analog deck.

The short case bench/clock_window.py reproduces it in a few minutes. It runs the dco and tdc levels on transistors
with the codes held at DC (band 0, fine 44, trim 8, the loop's old ff codes), the same reference source, power-up and
kicks as the loop deck, and no logic. With ngspice's default charge tolerance (1e-14 C) and the cells as they were, it
stalled at 37.03 ns, 33 ps after an edge. On the present cells
`NAIPHASE_CORNER=ff python3 bench/clock_window.py --chgtol 1e-14 --first 1.00311` (the reference 1.74 ps later)
stalls at 41.03 ns, and the same command with `--chgtol 1e-17` runs to 62 ns. In every stall the last
accepted steps were the same. After the break point at the end of the
reference rise ngspice doubled its step (0.5, 1, 2, then 4 ps) straight through the sclk edge and the sampler
firing, accepted that step, and could take no step from there. The trouble node it names is fref, the first free
node of the deck, and some runs warned of a singular matrix at an internal node of divider dummy xdiv1s. Neither is
where the failure starts.

We bisected on the short case, one change at a time, each on the cells without the reference wire load unless the
table says otherwise.

| Change | Result |
|---|---|
| None | Stalled at 37.03 ns |
| Six divider clock dummies removed | Ran to 39 ns, the end of that run |
| Dummy drains on their own nodes, each pulled up by a 1-fin PMOS, so no dummy sits at Vds = 0 | Stalled at 25.03 ns |
| Wire load on the reference input net | Ran to 62 ns, but stalled at 41.03 ns with the reference 1.74 ps later |
| Charge tolerance 1e-17 C | Ran to 62 ns, on the old cells at the first start and with the wire load at the second |

Every change of the circuit only moved the stall, as the shunt had. We first put the cause in the step control
(the stall itself is a NaN carried into every retry, see the section on it below). The
truncation-error check is scaled by chgtol, and 1e-14 C is far above the charge that the samplers, the reference
buffer and their wire loads move (well under 1 fC), so the check passed every step the doubling asked for. Only the
5 ps maximum step and Newton failures bounded it. At ff the sclk edge and the StrongARM regeneration are the fastest
events of the deck, a few ps long, and a 4 ps step across them left the trapezoidal rule at a point from which it
could not go on. The stall came in with the faster sampler because its 16-fin tails made the firing sharper and the
sclk load heavier.

The loop deck and the short case then set `chgtol=1e-17` with method=trap kept. At that tolerance a 0.1 fF node
moving 0.7 V is resolved, and the steps through the sclk edge fall to 0.6 to 0.9 ps. The short case takes about
1.7 times the time points. The ff loop with its searched codes (trim 0, band 10, fine 67) and the old tolerance
still stalled, at 177.18 ns and at 29.04 ns on the second attempt, so the codes did not remove it. With the new
tolerance neither ff loop run (N = 16 and N = 14) had stalled after 71 min of CPU, when they were stopped unfinished, so the
cost of the tolerance over the whole run is still open.

The wire-load check of the cells found one net without its load, the reference input of fref_buf, which now carries
its 0.15 fF. The internal nets of saff (tail, x1, x2, o1, o2, m1, m2, q, qb), div2_latch (t1, t2, q, qb) and
div2_clock_input (vb, g1, g2) already had theirs.

## Charge tolerance too tight for the ff loop run
With `chgtol=1e-17` neither whole ff loop run (N = 16 and N = 14) had finished after 71 min of CPU, when they were
stopped. We swept the tolerance on the short case of this revision, each run with
`NAIPHASE_CORNER=ff python3 bench/clock_window.py --chgtol X --first F --stop 62`:

| Charge tolerance (C) | Reference start F (ns) | Result | CPU (s) |
|---|---|---|---|
| 1e-14 (ngspice's default) | 1.00137 | Stalled at 17.03 ns | |
| 1e-15 | 1.00311 | Ran to 62 ns | 164 |
| 1e-16 | 1.00137 | Ran to 62 ns | 191 |
| 1e-16 | 1.00311 | Ran to 62 ns | 194 |
| 1e-17 | | Ran to 62 ns | 399 |

The 1e-17 C row does not record its start. 1e-15 C was run from one start only, so the loop deck now sets
`chgtol=1e-16`, the loosest tolerance that ran through from both of the starts the bench can use, at about half the
CPU of 1e-17 C. The short case takes its default
from the loop deck, so `--chgtol` must be given to repeat the other rows.

## Stall at ff was a NaN carried into every retry
The stall after a reference edge at ff does not come from a state that no step can leave. One Newton iterate of a
rejected step turns NaN, and ngspice then retries from that NaN at every smaller step until it reaches its minimum
(6.25e-24 s). In transient ngspice evaluates an OSDI device at the previous Newton iterate, also in the first
iteration of a retried step, and a rejected step does not put the last accepted solution back. The built-in models
predict their first iterate from their own states, so they never see the rejected iterate. bench/nan_retry.py shows
this on two elements, a diode compiled with openvaf that returns NaN above 0.75 V and the same diode without that
term. `python3 bench/nan_retry.py` gives nan_stalled_ns 1.0007 for the first, while the second runs to 3 ns and never
accepts a point above 0.6924 V. The two take the same steps up to the failure, so only a rejected iterate reached
0.75 V.

The short case shows the same signature. Each run was `NAIPHASE_CORNER=ff python3 bench/clock_window.py --trim 1
--band 11 --fine 65 --stop 62 --chgtol 1e-14 --first 1.00311` with the options in the table. `--debug` sets ngdebug,
which names the node of a NaN solution, and `--options` passes more solver options, to locate a failure only.

| Added options | Result |
|---|---|
| None | Stalled at 45.0336 ns, "trouble with node fref" |
| `--debug` | Stalled at 45.0336 ns, the solution NaN at fref |
| `--options itl4=40 --debug` | Stalled at 45.0336 ns, NaN at fref |
| `--options klu --debug` | Stalled at 45.0336 ns, KLU singular at an internal node of N3 in xdiv1m on every retry |
| `--method gear --options klu --debug` | Stalled at 2.0307 ns, KLU singular at the same node |

fref is node 1 of the deck and the first node the convergence check reads, so a NaN solution always names it. The KLU
runs reported one failed refactorization and then a singular matrix on each of the 14 attempts, so the NaN came in the
first attempt after the last accepted point (45.03361 ns), and an iteration limit of 40 did not change that. The point
follows a 5 ps step across the sclk edge. The accepted state itself is not a NaN point of the model. A copy of the
deck with every circuit node held by a source at its 45.03361 ns value (the models' internal nodes solved again) ran
its operating point and a 5 ps transient without a NaN. Single nmos_lvt and pmos_lvt devices swept from -20 to 20 V on
the gate (DC, and a 1 ns transient ramp) at drain and bulk voltages from -20 to 20 V gave no NaN either. Which
evaluation returns the NaN was not found. Copies of the kit's Verilog-A compiled here, with or without NaN checks and
at -O0 or the default optimization, took other steps. On the Gear case the plain copy at the default optimization
stalled at 1.0513 ns instead of 2.0307 ns, and the other copies did not stall in the first 2.1 ns, so they could not
locate it.

The divider clock dummies are not the cause. With the two switch drains of every dummy joined on a node of their own,
with a 0.15 fF wire load, so no dummy has drain and source on vss, the same command still stalled at 45.0336 ns, NaN
at fref with `--debug` and with `--options klu`. With KLU that netlist no longer reported a singular matrix. The
dummies had only been where KLU's elimination first met the NaN. Gear stalls the same way, so trapezoidal ringing is
not the cause either.

So every earlier change of the circuit moved the stall because it changed the steps and with them whether an iterate
of a rejected step landed on a NaN. A tighter charge tolerance works in the same way. It keeps the steps through the
sampler firing short enough that Newton does not stray. No change of the circuit or of its parasitics removes the
mechanism, because it lies in how ngspice retries a step of OSDI devices. On the cells of this revision the tolerance
also costs less than the earlier table suggests.

| Charge tolerance (C) | Start 1.00137 ns | Start 1.00311 ns |
|---|---|---|
| 1e-14 | Ran to 62 ns, 366 s | Stalled at 45.0336 ns |
| 1e-15 | Ran to 62 ns, 372 s | Ran to 62 ns, 364 s |
| 1e-16 | Ran to 62 ns, 398 s | Ran to 62 ns, 393 s |

Each row was `NAIPHASE_CORNER=ff python3 bench/clock_window.py --trim 1 --band 11 --fine 65 --stop 62 --chgtol X
--first F`, CPU as the bench prints it. The loop deck keeps `chgtol=1e-16`. 1e-15 C ran from both starts at about the
CPU of the default's completed run, but it avoids the NaN by chance as 1e-16 C does, and the whole ff loop run was not
repeated with it.

## Bias did not start at tt after power-up
The tt loop run of the 1e-16 C revision (`signoff sim signoff/naiphase.toml loop --corner tt --out
build/signoff/loop_tt`, trim 7, band 11, fine 59, GAIN 74) ran its 500 ns in 1950 s of CPU, but the ring never
oscillated. Phase 0 against phase 4 stayed within 6 mV for the whole run, and the bench stopped on "the run never
settles". The logic entered tracking on time (97.07 ns), so the codes and the logic were not the cause. The short case
with the same codes, `NAIPHASE_CORNER=tt python3 bench/clock_window.py --band 11 --fine 59 --trim 7 --stop 62 --save
"v(xtop.xtdc.sclk)" "v(ph0)" "v(ph4)" "v(xtop.xdco.vbn)"`, shows the same in 273 s of CPU: the tail bias vbn stays at
1 mV from power-up to 62 ns, so the five kicks land on a ring without tail current and die. The DCO bench, which
starts from an operating point, runs the same codes (band 11 at fine 0, 64 and 127 gave 3.852, 4.011 and 4.146 GHz).
The same short case with `--chgtol 1e-14 --stop 30 --save "v(ph0)" "v(ph4)" "v(xtop.xdco.vbn)"` also kept vbn at 1 mV
(113 s of CPU), so the charge tolerance is not the cause. At ff with the ff run's codes,
`NAIPHASE_CORNER=ff python3 bench/clock_window.py --band 11 --fine 71 --trim 1 --stop 30 --save "v(ph0)" "v(ph4)"
"v(xtop.xdco.vbn)"` kept vbn at 1 mV to 30 ns as well (105 s of CPU), where the cells before the cascoded DACs had the
bias up by 10 ns. So the bias chain (ctat_ref, band_dac) can rest in a zero-current state when the supply ramps from zero, and it needs
a start-up circuit. This is not fixed yet.

## Step comparison at ss measured the DCO's start-up
The ss loop run with tracking on reference edge 24 (`signoff sim signoff/naiphase.toml loop --corner ss`,
trim 10, band 12, fine 72, GAIN 79) gave step_mismatch_pct 88.7, a transistor IAE of 21159 ps ns against 2398 for the
model. Edge by edge the two disagreed before the step already. Over the four reference cycles before it the
transistor error fell by about 72 ps a cycle (+34.6, -39.4, -111.3, -179.6 ps), while the model's stood at -109 ps.
After the step the transistor error went on falling to -239 ps at 20 ns, crossed zero at 62 ns, overshot to +139 ps at
108 ns and was back within 11 ps at 200 ns. The model's rose from +50 to +67 ps and was within 10 ps by 48 ns.

The DCO's frequency in the run's own waveforms (phase 0 against phase 4) showed why. The ring started at about 58 ns,
after the last kick, and ran at 3.913, 3.924 and 3.929 GHz at 74, 82 and 90 ns, 1.8% below the 4.0 GHz of the preset
codes and still climbing. A copy of the loop deck's power-up (supply ramp and kicks) on the dco level alone, with the
codes held at the presets for 300 ns, gave the same frequencies. In that copy vbn, vbc and vbp had settled by 74 ns,
but vfp and vfn rose from 0.05 V at 58 ns to 0.16 V at 98 ns and reached 0.225 V only near 250 ns. The frequency was
1.64% low at 98 ns, 0.10% at 170 ns, 0.043% at 202 ns and 0.02% at 226 ns. So mode 3 was entered from a ring that
still climbed by about 2 MHz a nanosecond, and the loop spent its first 200 ns tracking that climb. The model starts
from a settled ring, as mode 3 requires.

The co-simulation wrapper now starts its register writes on cycle 33 instead of 7, so tracking rises on reference
edge 50 (about 201 ns) and the step comes on edge 51. The run length stays 500 ns.

## Model took a new code after 1 ns, the DCO through a 5.4 ns pole
The comparison's parameter file stated dac_settle_s = 1 ns, a pure delay from a code's launch, with the reason of a
50 fF bypass that the fine DAC no longer has (200 fF on vfp and vfn, 240 fF at ss). A copy of the DCO bench's frequency
deck at ss with the fine code stepped from 72 to 88 at 5 ns and back at 45 ns (2 ps maximum step) showed the frequency
following one pole: 50% of the step after 4 ns, 76% after 8 ns, 89% after 12 ns and 97% after 20 ns, with fitted time
constants of 5.38 ns up and 5.67 ns back. A new code therefore reaches only about half its step by the next read. With
that pole in place of the 1 ns delay, the model's IAE on the same ss parameter file at entry fraction 0 rose from 2398
to 3569 ps ns (a scratch copy of the model).

The model's DCO now follows every code change through one pole of dac_tau_s from its launch (doc/model.md). The loop
bench measures the time constant on the transistor DCO at the corner and the preset codes (dac_tau_ns) and writes it
into the comparison's parameter file, and dac_settle_s is gone from every parameter file. The design set states
0.2 ns, the plan's 1 ns settling taken as five time constants.

With both changes the ss run (`signoff sim signoff/naiphase.toml loop --corner ss`, tracking from 201.07 ns, entry
fraction 4, dac_tau_ns 5.459) gave step_mismatch_pct 11.3, 8286 ps ns on transistors against 9223 for the model, and
settle_ns 124.1 instead of 196.1. The comparison's table in doc/loop.md lists both ss runs edge by edge.

An ff run with tracking on edge 24 and the 1 ns delay (`signoff sim signoff/naiphase.toml loop --corner ff`, trim 1,
band 11, fine 65, GAIN 74) gave 38.7%, 9580 against 5870 ps ns, with the transistor error at -174.7 ps on the step
edge where the model's was +108.7 ps. In its waveforms the DCO ran at 3.910 GHz from 42 to 82 ns, 2.2% below the
4.0 GHz of the preset codes, and climbed to 3.994 GHz by 98 ns, so it too entered tracking from an unsettled ring.
Why the ff frequency held 2.2% low for 40 ns and then rose was not traced, and ff has not been run with the later
entry yet.

## Half-written merged netlist in the code search
CI's loop bench stopped at tt before its transient: one deck of the trim search (band 0, fine 0, trim 5) found no
ctat_ref subcircuit, while the same decks at other trims ran. The search runs its decks on worker threads, and each
thread asked dco.merged_netlist() for the merged copy of the cells, so a second thread could truncate and rewrite the
file while an ngspice of the first was reading it. The copy is now written under a lock beside its target and
renamed into place, and tests/test_merge.py reads it while four threads rewrite it.

## CI over its time with the whole run at every corner
A clean clone's `.ci/run` of 332568a took 128 minutes on a slower machine against the 120 at which a landing stops,
and the ff loop bench was its longest path (its transistor run took 4990 s of CPU there, tt 4056 s and ss 2737 s).
Three things added up.

- The deck powered up from zero and waited until reference edge 50 (201 ns) before tracking, because the fine DAC's
  outputs took about 250 ns to settle after power-up at ss. Those 200 ns held 38 to 39% of each run's time steps.
- `signoff run` takes its (bench, corner) pairs in the order of the rows and runs as many at once as it has cores
  (read in its spec check, where -j defaults to the machine's cores).
  The ff loop came ninth of the thirteen on 8 cores, after the dco and model benches and the tt and ss loops, so it
  waited for the first of them to end before its own code search began.
- Every bench runs two or three ngspice workers, so up to 22 simulators shared the 8 cores, and the loop's code
  search and run got a fraction of a core. On this machine a 2.6 ns frequency deck took 16.6 s of CPU alone and
  25.6 s while eight other simulators ran, so even the CPU figures grow with the load.

The fixes are in the loop bench and in how the run is started. The loop deck starts from preset voltages (the dco
level and the reference buffer at their operating points), enters tracking on edge 20 and runs 380 ns, with the
same 299 ns after tracking as before. The fine code step, which only the model's side needs, runs beside the loop
deck. The code search runs the two candidate bands and the band curve side by side. CI starts every bench at every
corner at once (`signoff run -j 16`), and the dco, tdc and model benches lower their own priority (nice 10) below the
loop bench's.

These were not enough on their own. Most of a run's cost lies where the ring runs, before tracking as well as after
it, so removing the power-up saved less than its 38% of the steps. On this machine the 20 ns slice from 40 to 60 ns
took 251 s at tt and 207 s at ss, and the whole 380 ns runs 5259 s (partly beside a CI run) and 3908 s
(`signoff sim signoff/naiphase.toml loop --corner <corner>`). A 20 ns copy of the tt deck from the preset start,
alone on the machine but for two other simulators, took 10,634 time points (27% of them rejected) and 34,325 Newton
iterations, and 91% of its 253 s went into loading the devices, about 10 us for each of some 670 devices and
iteration. A 3 ps or 2.5 ps maximum step cut the iterations by 3 and 5% only. The whole ff run would have been the
longest again, so ff takes the two-run form (doc/loop.md), whose transistor check took 2098 s.

The charge tolerance is not a lever here. On the short case at ff, 1e-15 C costs about 7% less CPU than 1e-16 C, and
the default stalls (the section on the NaN above).

A clean CI run of 20a90ed (`.ci/run` with an empty HOME, ff on the two-run form, tt and ss whole) ended SIGNOFF FAIL
after 6609 s. The tt loop run took about 100 minutes of wall time on a near-full core, and the tdc and model
benches, at their lower priority, had not finished when their 80-minute time-outs ended them. So tt takes the
two-run form as well, ss keeps the whole run, and the dco, tdc and model benches get 110 minutes.

## CI still over its time after the preset start
A clean CI run of a8e4629 landed in 6561 s, against the 90 minutes on a slower machine that CI must keep, which at the
ratio of the earlier runs (128 minutes there against 93 here) leaves about 65 minutes here. The loop was no longer the
only cost. A profile of each bench alone at tt on this machine (`signoff sim signoff/naiphase.toml <bench> --corner
tt` under `/usr/bin/time`) gave the CPU of every corner's run:

| Bench | CPU a corner | Where it goes |
|---|---|---|
| tdc | 4734 s | four 132 ns transient decks at a 2 ps maximum step, each phase a pulse source with 16 breakpoints a DCO cycle |
| model | 3790 s before its model runs | 96 band-curve decks of about 20 s, the ISF transient (440 s), the pushing decks (790 s), .noise and line decks |
| dco | 1443 s | about 80 frequency decks of 13 s, of which 6 s went into the operating point |
| loop | 2800 to 4900 s | the code search and the transistor runs |

ngspice's "Total analysis time" is wall time, so under CI's load the decks' logs show four to five times their CPU,
which is why the CI logs seemed to put most of the time into the dco bench.

Three changes cut the CPU without moving a figure of the circuits.

- The operating point of every deck of the dco level spent 6.1 of its 13.4 s in gmin stepping, which fails at every
  corner on the ring's balanced point, before source stepping found it. The decks now skip gmin stepping
  (`.options gminsteps=0` in dco.deck()). The operating point then took 0.8 s, and the frequency of the tt deck at
  band 13, fine 55, trim 6 moved by 4 parts in 10^9. The decks tried this way at tt, ss and ff all found their
  operating point: band 0 at fine 0 and trim 0, band 31 at fine 127 and trim 15, the margins, the loop's preset and
  fine-step decks, and every deck of the model bench but the band curves, each with that corner's header.
- The tdc bench's phases are smooth sources without breakpoints at the same 2 ps step, which took its tt run from 4734
  to 2748 s with no figure moving by more than 1.3 ps (doc/tdc.md, doc/failures/tdc.md).
- The logic's reset, register writes and bias wait are clocked by a burst of 16 edges on the wrapper's boot input
  before the first reference edge, so tracking begins on reference edge 4 instead of 20 and every transistor run is
  64 ns shorter (doc/loop.md). The tt check run took 678 s of CPU alone against 1740 s before, and 965 s in CI's run
  of 8174bcd beside the other benches.

The model bench then set CI's end. Alone at tt it took 3544 s of wall time for 4677 s of CPU, because its
characterisation ran on two workers and its eight model cases (four lock cases, three transfer sweeps, the supply
case, 700 s of CPU) one after another. It now runs both on four workers, and a model-only run on the tt parameter
file (`python3 bench/model.py --model-only model/params/tt.params`) printed the same figures as before, to the last
digit.

ss took the two-run form as well, with a step run of 200 ns after the 150 ps step for the model comparison. The whole
ss run of 316 ns would have taken about 3300 s of CPU, the step run took 2190 s.

Two things were tried and dropped. A 5 ps or 8 ps maximum step in the frequency deck moved the frequency by 0.11% and
0.28%, and a 2.0 ns deck instead of 2.6 ns by 0.08%, because the ring has not quite settled by then. A 3 ps step in
the tdc bench moved the sampler clock's edge by 0.4 ps and flipped one sampler decision at 5.4 GHz.

The first step run ended one reference cycle too early: its last edge fell exactly 200 ns after the step and the
comparison's window refused it (`iae: samples span -16.15 to 200 ns`). The run now ends a cycle later.

A clean CI run of 8174bcd ended SIGNOFF FAIL after 7316 s, because its model bench at ff hit its 110-minute time-out.
That run shared the machine for its last 40 minutes with a second clean CI run, of b3e1d2b (the model bench on four
workers), so its time says little. The loop benches of that run took 40 minutes, and their figures are in
doc/loop.md. The tdc decks took 15 to 16 minutes of CPU each in the second run, against 11 to 12 alone, since twelve
of them and the model benches shared the eight cores. The second run had not ended when these notes were written.

## CI's time with the power bench and the noise budget
The power bench (tt, 294 s of CPU in CI) and the noise budget (every corner, 877 to 926 s) joined CI's sign-off run.
The mismatch bench (1291 to 2534 s of CPU a corner) and the logic flow (4273 s of CPU and 41 minutes of wall time on
two cores) did not, because together they would have added about 20 minutes to a run that had landed in 85; `make
mismatch` and `make syn` run them, and their rows stand in signoff/pending with the figures of their own runs.

The logic bench's model testbench spent 390 to 445 s compiling at the default optimisation and about 10 s running.
It now compiles unoptimised on four jobs (about 116 s of wall time, 75 s of runs), with the same verdicts, and since
a sign-off fault reruns that bench alone after the spec check, CI's faults step fell from 489 s to 218 s.

A clean CI run of d66b225 (`.ci/run` with a copy of shared/ beside it, an empty HOME and CI=true, alone on this
machine) ended SIGNOFF OPEN (exit 0) after 4153 s, with 30764 s of user CPU. The spec check took 3895 s, the faults
check 218 s, and the tests (482) passed beside the sign-off run.

## Fine-step deck read an empty .spiceinit
CI's run of 76760a0 on a slower machine ended SIGNOFF FAIL after 4463 s. The loop bench at tt stopped with
"dac_step.sp: ngspice exited 1", and every row that reads the tt loop gave no value. In the two-run form the settling
run's thread measures the fine-step pole in the folder codes/ while the main thread finds the preset voltages in the
same folder, and both wrote codes/.spiceinit on their way in. Writing a file truncates it first, so an ngspice that
started in that moment read it empty, loaded no BSIM-CMG models ("Unknown model type bsimcmg_va") and exited 1. A copy
of that run's dac_step.sp with an empty .spiceinit beside it exits 1 the same way. On this machine the two threads had
never met there.

spice.write_spiceinit() now leaves a file that already holds its text alone, and writes a new one under a name of the
thread's own before renaming it into place, so a reader sees the whole file or none. tests/test_merge.py reads the
file while four threads replace and rewrite it; the earlier write_spiceinit() fails that test.

The same run's noise budget gave no value at any corner, because it had not finished when its 60-minute time-out
ended it. It takes 877 to 926 s of CPU a corner, but at its lower priority in a loaded run it needed 57 minutes of wall
time on this machine (CI's run of d66b225). It now has the 110 minutes of the other characterising benches. The run
itself took 74 minutes there against 69 here.

## Stand-in TDC delays from a short run of the tdc level

The settling run's stand-in TDC now takes the tdc level's delays measured at the corner (bench/tdc_timing.py). Four
things went wrong on the way, each in a run of `measure()` by hand at the corner:

- The first deck placed its reads 3.3 ps from s1's crossing at tt (0.89 eighths), because half of the reference's
  edge was left out of the placement. The placement now counts it.
- With one fixed placement the reads came 7.4 ps from a crossing at ss, and s1 then took 44 and 58 ps against about
  33 ps in the middle of a fraction. The reference buffer's delay moves too much between corners for one placement,
  so the second to fourth reads are moved by -8, 0 and +8 ps, and only reads at least 10 ps from every phase crossing
  count for the sampler's delay. At ss one read meets that margin, at tt and ff two. A wider spread of the buffer's
  delay, for example with the wire load doubled (not run), could leave none, and the measurement then fails.
- The 1 ps floor on each delay was first applied to the stand-in's parameter, which is the transistor delay less the
  stand-in's own bridge delays. The retimer flop's parameter came out at 0.60 ps at ff (9.3 ps pin to pin), and the
  measurement refused it. The floor now applies to the transistor delay, and a parameter at or below zero fails.
- The CPU of the short run was first counted in a multiprocessing worker, which crashed under a caller without a
  main guard. The CPU is now that of the short run's own ngspice process, read by the same runner
  as the loop decks' (bench/spice.py, run_timed), so the bench's other threads are not counted.

## Entry placement that the ring followed

The first placement of the transistor run's entry (bench/loop.py on the revision that brings the placement, run
with `signoff sim signoff/naiphase.toml loop --corner <corner>` in a clone) worked at ff and not at tt or ss. The ff
run asked for -1.5 ps at the entry and got -4.4 ps. The tt run asked for -1.7 ps and got +69.4 ps, the ss run for
+1.1 ps and got -44.9 ps, what the entry run had measured without any delay. At tt the ring's rises at 2 ns moved by
191 ps when the reference was delayed by 180 ps, so the ring's phase followed the reference.

The ring did not run when the first reference edge came. A copy of the tt entry deck, run to 4 ns with its nodes
written out, showed the kick's 14.5 mV dying within 0.5 ns, and the ring's swing at 0.1 mV or less until 3 ns, when it
grew to full swing within 0.5 ns. Over the same time vfp, preset at its operating point, fell from about 236 mV to
227 mV near the first reference edge and came back to 238 mV by 3.75 ns. The ring stops while the fine bias is low,
and it restarts from whatever is left on its nodes, at tt from what the first reference edge put there through the
samplers. Why vfp sags as the logic starts was not traced.

A square current of 200 uA at N fref into r0p for the first 14 DCO cycles holds the ring through the sag. In copies of
the tt and ff entry decks with the reference delayed by 0, 90 and 180 ps the ring's rises after 5.5 ns then agreed to
0.1 ps, against 14 to 60 ps apart with the single kick. A square current for 4 cycles alone did not hold it: the
swing fell from 68 mV to nothing by 1.5 ns, as with the kick.

The first runs also ended exactly 100 ns after the step, and the edge at 100 ns lay 0.1 fs short of the window, so
the comparison gave no figure at ss. The run now ends one reference cycle later.

## The step at ss from a placed entry

With the entry placed at the lock point, the ss transistor run (`signoff sim signoff/naiphase.toml loop --corner ss`
on the revision that places the entry) took the 150 ps step two cycles the right way and then ran the other way, seven
DCO cycles over by the end of its 100 ns (check_correction 15.0 ps, lock_counts 7, step_mismatch_pct 93.8 %). tt and
ff took the same step back. A copy of the ss transistor deck with the TDC's outputs, ckr, clk, the fine code and
locked written out gave the reads that the logic captured:

| Reference edge | 0 | 1 to 6 | 7 (stepped) | 8 | 9 | 10 | 11 |
|---|---|---|---|---|---|---|---|
| Fraction | 7 | 4 | 0 | 0 | 0 | 0 | 1 |
| Phase step 8 count + fraction less 128 | | 0 | -4 | 0 | 0 | 0 | +9 |
| Fine code after the edge | 68 | 68, then 67 | 67 | 73 | 88 | 102 | 117 |

The step read 0.36 TDC steps past the wrap, where the retimer decides the count (doc/tdc.md), and at ss it took the
count one low, so the read moved 4 steps back instead of 4.4 forward. The decoder takes such a read one cycle off only
after seven reads of 3 or 4 in a row (its boundary rule). The deck gives six: edge 0 is read while the square kick
still drives the ring, and the boot burst clocks the logic's bias wait, so the entry reads are edges 1 to 3 and the
step comes on edge 7. The decoder therefore took the step as a move of 4 steps back, the loop sped the ring up (the
fine code went from 67 to 127 within seven cycles), and every later read came from a ring far off N fref. The model
enters from a ring that it has read for its whole bias wait, so its decoder had the seven reads and took the step
forward.

So a step of more than half a DCO cycle that comes within seven reads of the loop reaching the boundary, and that the
retimer reads one count low, sends the loop away. In the chip that is a step in the first cycles after the entry. The
case is kept as it is: the step stays on the third edge after the entry, and the rows it misses at ss stand in
signoff/pending. The decoder's rules are to come from the retimer's measured window (the TDC read and the decoder's
rules are the next work on the logic), and not from more reads before the step here.

## The step at ss with calibration on the registered copy

The loop bench on 1bdc840, where the loop path forms its update ahead of the capture and calibration reads a
registered copy of the read (`signoff sim signoff/naiphase.toml loop --corner <corner>`), gave every figure of the
revision before it to the last digit at tt, ss and ff: at ss check_entry_error_ps 9.4, check_correction_ps 15.0,
edges_bad_cycles 7 and step_mismatch_pct 93.8. The restructured path behaves as the straight one at the ports, and
the entry and step come after calibration, so the ss slip does not depend on either. This is the third recorded attempt
at the ss comparison, after the later entry with the DAC's pole in the model (11.3 %) and the placed entry (93.8 %),
and the miss stays with the decoder's boundary rule.
