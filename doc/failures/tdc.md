# TDC and counter failures

## Divider rang with a triode tail

The first div2_latch had its clock pair on a tail transistor with its gate at vdd. In a two-latch divider driven by the behavioural phases (a scratch deck of two div2_latch and one cml2cmos at ss, tt and ff, 3.0 and 5.4 GHz) the output toggled two to eight times per DCO period. The tail node sat near 0.06 V, so with the CML clock at about vdd - 0.15 V both clock transistors stayed on, both latches were transparent and the loop ran as a ring oscillator. A weaker triode tail did not cure it.

## Divider rang with a mirrored tail

A tail mirrored from a local diode still left the divider ringing in the same deck at every corner. With near rail-to-rail outputs the three-high stack holds the tail node below the output low level (about 0.15 V), which is too low for the low clock side to turn off. The clock was then AC coupled onto gates biased from a diode just above threshold, and the tail was removed.

## Coupling time constant too short

With 50 kOhm and 2 fF the coupled clock gates drooped visibly across each half period (time constant about 125 ps), and the divider failed at 3 GHz at every corner. 500 kOhm and 3 fF (about 1.5 ns) fixed it.

## Self-oscillation on slow clock edges

With the hold pair equal to the track pair the divider still failed at 3 GHz at tt and ff and at 2 GHz at ss, where the slow CML edges leave both latches partly transparent for tens of ps. Doubling the hold pair to 4 fins made it divide correctly from 2.0 to 5.4 GHz at ss and tt and from 3.0 to 5.4 GHz at ff (same scratch deck).

## Sampler hysteresis from the SR latch

The first saff drove a NAND SR latch straight from the StrongARM output nodes. A ramp of the input difference through 80 clock edges at tt (scratch offset deck, one saff) put the decision threshold at +8.45 mV when ramped upward and -8.45 mV when ramped downward, about 1 ps of hysteresis at 4 GHz. The NAND gates load the two output nodes unequally depending on the held state. An inverter on each output node and a NOR SR latch behind them brought it to within the 0.5 mV resolution of the ramp.

## Counter operating point at ss and ff

The first counter used true single-phase flops. `NAIPHASE_CORNER=ss python3 bench/tdc.py` stopped at "Transient op failed, timestep too small" with every node at nan, and the same deck failed at ff while tt ran. Removing instance groups from the tdc level one at a time showed the counter alone caused it. With the clock static, the output node of each true single-phase flop floats, and bit 1 feeds its own floating complement back to its input. The counter now uses static master-slave flops whose complement output is the driven slave node, and the operating point converges at all three corners.

## Retimer deciding a step late

In the first full tt run of bench/tdc.py, ckr moved from about 1.2 to 2.1 DCO periods after the reference edge between 0.46 and 0.76 steps after the phase-4 crossing at the pins, while the samplers wrapped at about -0.3 steps. The retimer therefore decided about one step after the fraction wrap, because the matched delay left out the flop's setup. Four more minimum stages, each loaded with 0.2 fF, raised the rclk-to-sampler-clock delay difference from 16 to about 46 ps at tt (fref_buf alone in a scratch deck).

## Sampler output late at ss

`NAIPHASE_CORNER=ss python3 bench/tdc.py` gave saff_delay_ps = 89.7 against the 60 ps of the interface timing, with a median of 72 to 77 ps over all output changes, so the excess is not only edges near a crossing. At tt the same figure is 56.8 ps. The output inverters and NOR SR latch added to remove the hysteresis put one more gate and a two-high PMOS stack in the path. The decode was unaffected, since the logic reads the samplers 2 ns after the edge. Fixed by a NAND SR latch straight on the StrongARM output nodes, with the node-driven NMOS at the bottom of each stack so the load does not follow the held state, and a wider tail, input pair and cross-coupled pairs. `NAIPHASE_CORNER=ss python3 bench/tdc.py` then gave 44.1 ps.

## Divider dummies missing under signoff

The first `signoff sim signoff/naiphase.toml tdc --corner tt` and the loop bench under signoff both stopped on
"unknown subckt ... div2_clock_dummy". Signoff's netlist carries each listed cell with the subcircuits that the cell
itself uses, and the dummy was used only by the tdc level. The clock input of div2_latch is now its own subcircuit
(div2_clock_input) inside the cell, and the tdc level puts two of them, drains grounded, on each of pairs 1 to 3.
The divider itself is unchanged when flattened.
With the dummies written after the divider, the operating point of the tdc bench's deck failed at tt (gmin and source
stepping both failed; a 20 ps transient of the deck that `signoff sim signoff/naiphase.toml tdc --corner tt` writes). Written ahead of the divider,
the same circuit converges at tt, ss and ff, so the dummies now come first in the tdc level.

## Sampler still slow with only a faster SR latch

With the NAND SR latch on the StrongARM nodes but the old latch sizes, a scratch delay deck at ss (one fref_buf, four saff, fixed input differences) gave 67.8 ps from sclk to q at 3 mV. The output nodes fall together to about half of vdd before they split and regenerate slowly from there, so the StrongARM latch itself took most of the time. A 16-fin tail, two 3-fin instances a side in the input pair and in the NMOS cross-coupled pair, and a 3-fin PMOS pair brought it to 50.1 ps.

## Sampler toggling without the pair precharge

Removing the two PMOS that precharge the input pair drains saved about 2 ps at ss in the same delay deck. The input ramp through 80 clock edges at ss (scratch offset deck) then gave alternating decisions over the 1.5 mV around zero in both ramp directions, where the sampler with the precharge flips once, on a single 0.5 mV step. The precharge was kept.

## ckr and count late at 3.5 GHz at ss

bench/tdc.py with its cases replaced by one at 112.3 steps a cycle (3.509 GHz), run with `NAIPHASE_CORNER=ss`, gave ckr_delay_ns = 0.667 and count_valid_ns = 0.730 against 0.65 and 0.70, with no decode error. With the present sampler the same run gave 0.665 and 0.728. Two DCO periods take 0.571 ns there, which leaves 79 ps for the rest. A scratch deck (the bench's deck at 112.1 steps a cycle for 8 reference cycles, with the retimer's internal clocks written out) split the 94 ps at ss into 84 ps from sclk to rclk, a decision of the first flop 17 ps after rclk crossed half of vdd, and 27 ps from dco_clk to ckr. count_reg added 63 ps after ckr (a buffered clock, a transmission-gate slave and an output inverter). The same deck at 172.15 steps a cycle (5.38 GHz) put the first flop's decision about 35 ps before the phase-4 crossing, against 25 ps at 3.5 GHz, so rclk was late for the wrap and ckr came that much later.

Fixed in the retimer and count_reg only. The first flop now decides on dco_clk delayed by four inverters, which puts its decision on the wrap and takes the same time off the latest ckr. The second flop has a three-fin third stage and a four-fin output PMOS (27 to 18 ps). count_reg's slave is a clocked inverter straight onto the output, its NMOS clocked by ckr itself (63 to 34 ps after ckr). The figures after the fix are in the TDC note.

## First retimer fix decided short of the wrap

With only two inverters ahead of the first flop's clock, the scratch deck at ss (112.15 steps a cycle, 14 reference cycles, reads from fraction 6.9) still put the decision between fractions 7.52 and 7.67, 0.4 steps before the wrap. ckr came 0.642 ns after sclk on the read just after the decision, and about 0.648 ns at the decision itself, too close to 0.65 ns. Four inverters moved the decision to between 7.97 and 0.12 in the same deck (reads from fraction 7.2), with ckr at 0.626 ns and the count valid at 0.660 ns on the read just after it.

## Operating point lost with the new retimer and count_reg

The first run of the changed retimer and count_reg in the tdc bench's deck stopped at "Transient op failed, timestep too small" after gmin and source stepping failed at ss. 30 ps decks of the whole tdc level showed the same failure with either new cell alone, while the earlier pair converged, and only through source stepping. At time zero every behavioural phase sits at the same level, so every sampler and both divider latches sit at a balanced point, and any change in the cells could tip the Newton iteration. More gmin and source steps did not help. The bench's deck now powers up from zero (uic), as the loop deck does, and the first two reference cycles are not read.

## Sampler decision moved by a 3 ps step

With the smooth phases we tried a 3 ps maximum step instead of 2 ps, on 24 ns copies of the bench's 3g5 and 5g4 decks at tt (`ngspice -b`, read by the bench's analysis). At 3g5 every figure stayed within 0.4 ps of the 2 ps run. At 5g4 the sampler delay fell from 31.3 to 28.0 ps. The sclk edge came 0.4 ps later against the phases in both cases, and at 5g4 one edge landed that close to a crossing, so the s2 sampler kept its state where the 2 ps run saw it toggle after 31 ps. The step stays at 2 ps.

## Runt on ckr at every DCO rise
The tdc bench at ss with the wire load doubled (`signoff sim signoff/naiphase.toml tdc --corner ss --at wire=2` on
75a3c87) stopped on its first read at 3.1 GHz with "2 ckr edges after the edge". ckr carried a pulse on every rising
edge of dco_clk while it should have stayed low, peaking at 0.36 V with wire = 2 and at 0.29 to 0.31 V with wire = 1
(CI's run of d66b225, every case at ss), just under the bench's threshold of half of vdd. count_reg takes ckr as its
clock, so the pulse reached 23 clock fins every DCO cycle.

Both retimer flops are true single-phase flops. While ck is low, stage 2 precharges y high, and when ck rises with a
low input the stage-3 stack (ck and y) conducts until stage 2 has pulled y down. The stage-2 stack had 2 fins and the
drive flop's stage 3 had 3, so y fell slower than qb. A scratch deck of the retimer alone, with count_reg on ckr and
a 3.1 GHz clock through two inverters, showed qb falling to 0.17 V and ckr rising to 0.39 V at ss (0.45 V with wire =
2), and the first flop's output r1 carrying 0.30 V at the second flop's input.

Stage 2 is now 6 fins in the drive flop and 4 in the first flop. In the scratch deck the runts fell below 0.1 V at tt,
ss and ff with either wire load, and the clock-to-ckr delay did not move at the deck's 1 ps resolution (17 ps at ss).
The wider stack adds gate load to x and to the clock, so the tdc bench was run again at every corner:

| Row | tt | ss | ff | Before, CI's run of d66b225 (tt / ss / ff) |
|---|---|---|---|---|
| tdc_decode | 0 | 0 | 0 | 0 / 0 / 0 |
| saff_delay (ps) | 39.0 | 44.7 | 26.1 | 39.0 / 44.7 / 26.1 |
| ckr_delay (ns) | 0.600 | 0.626 | 0.585 | 0.599 / 0.626 / 0.585 |
| count_valid (ns) | 0.613 | 0.660 | 0.603 | 0.612 / 0.659 / 0.602 |
| count_slack_low (ns) | 0.995 | 0.959 | 1.005 | 0.996 / 0.960 / 1.010 |

Each column is `signoff sim signoff/naiphase.toml tdc --corner <corner>` on 066d768. In the ss decks the largest
pulse on ckr between captures fell from 0.29 to 0.31 V to 0.054 to 0.060 V. With wire = 2 at ss the bench now reads
every edge, and its figures are in the wire2x notes.

The change was taken out again. CI's run of 4123c3f, which carried it together with the restructured loop datapath
(flow failure notes), failed lock_counts at ff: the ten-cycle transistor check entered 132.9 ps early, more than half
a DCO period, and counted 17 phase-4 edges in its first cycle, where CI's run of d66b225 had entered 111.7 ps late
with 16 in every cycle. The loop's entry error at tt moved from 44.4 to 59.1 ps as well. Which of the two changes
moved the entry was not found, and there was no time for a second CI run, so both went out and the runt stands in
signoff/pending (retimer_ckr_runt).

The revision that lands the wider stage 2 brings it back, and the bench was run on it with the wire load doubled at
every corner (`TDC_WORKERS=1 signoff sim signoff/naiphase.toml tdc --corner <corner> --at wire=2`). Every edge was
read at tt, ss and ff, and the largest pulse on ckr between its edges was 0.041 to 0.044 V at tt, 0.049 to 0.058 V at
ss and 0.039 to 0.043 V at ff over the four cases. The bench prints no figure for the pulse, so it was read from the
waveforms that the bench keeps: the highest local peak of ckr while it is low, more than 10 ps from its crossings of
half of vdd, from the third reference cycle on. Read the same way, `make wire2x` on 282ae8f (the 2-fin stage 2, wire =
2) gave 0.35 to 0.36 V at ff, just under half of vdd (0.37 V) there. The figures of these runs are in the TDC note
(TDC and counter, section Doubled wire load). The loop bench, whose ff check failed in CI's run of 4123c3f, was not
part of these runs, so whether that check holds with the wider stage 2 alone is not known.

## Sampler late at ss with the wire load doubled

`signoff sim signoff/naiphase.toml tdc --corner ss --at wire=2` gave saff_delay_ps = 67.95 at 4.0 GHz and 61.56 at 5.4
GHz against 60, first on 066d768 and again, with the same figures to the last digit, on the revision that lands the
wider stage 2. At wire = 1 the same cases give 44.1 and 43.1 ps. The 3.1 and 3.5 GHz cases gave 50.4 and 48.9 ps.

We read the bench's waveforms edge by edge and placed each sclk edge against the crossing of its sampler's pair at the
pins. The 67.95 ps is s2 falling after an edge 8.46 ps ahead of the crossing, and two other reads at the same offset
gave 55.6 ps for s1 and s3 rising. The 61.56 ps at 5.4 GHz also followed an edge 8.66 ps ahead. At wire = 1 the read
8.5 ps ahead still kept the earlier state, and the latest change at 4.0 GHz came after an edge 5.47 ps ahead (44.1
ps). The sampler therefore takes the phases about 8 ps after sclk crosses half of vdd, and the worst figure is set by
how close a read lands to that balance point.

A scratch deck at ss traced the time. One fref_buf drives four saff against the behavioural phases at 4.009 GHz, with
0.5 fF on each q and one ngspice thread. Every reference cycle is 16.5 DCO periods plus 0.4 ps, so the sclk edge walks
across a crossing of pair 2 in 0.4 ps steps and q toggles on every read. Two of the saff sit on pair 2 with their
inputs swapped, so each read gives one q rising and one q falling. The wire load was doubled on one group of nets at a
time. The last three columns come from a fit of the q-falling delays within 2.6 ps of the balance point to a - tau
ln(dx), which every run followed within 0.3 ps rms.

| Wire = 2 on | q falling 15.7 ps ahead, ps | sclk to o2 / o2 to q, ps | Balance, ps after sclk | q falling 1 ps from balance, ps | tau, ps | Over 60 ps within, ps |
|---|---|---|---|---|---|---|
| no net | 39.3 | 16.4 / 22.9 | 7.5 | 47.0 | 3.9 | 0.04 |
| sclk nets (fref_buf) | 39.4 | 16.5 / 22.9 | 7.4 | 47.1 | 3.9 | 0.04 |
| latch nodes (tail, x1, x2, o1, o2, m1, m2) | 42.9 | 19.0 / 23.9 | 8.5 | 51.0 | 4.4 | 0.13 |
| q and qb | 41.7 | 16.4 / 25.3 | 7.5 | 49.4 | 3.9 | 0.07 |
| every net | 45.5 | 19.1 / 26.4 | 8.6 | 53.5 | 4.5 | 0.24 |

The doubled load adds about 6 ps to every decision. About 4 ps of it sit in the latch's own nodes, which also slow
regeneration and move the balance point 1 ps later, and 2.4 ps in the wire load of q and qb. Inside the tdc level the
s outputs drive nothing but their own wire, so the bench's 0.5 fF for the logic input is their only other load. The
sclk nets add nothing measurable, because the figure starts at sclk itself, but in the bench they move sclk 3.2 ps
later against the phases and every read of the sweep with it. A read then has to land within 0.24 ps of the balance
point to exceed 60 ps, against 0.04 ps at wire = 1, and going by the fit the bench's read at 4.0 GHz lands within
about 0.04 ps of it. Note that at wire = 1 the row passes only because no read of the sweep, whose reads at a crossing
are 0.1 step (3.1 ps at 4 GHz) apart, lands that close.

Two sizings of the SR latch were tried in the same deck, with every net at wire = 2:

| Sampler | q falling 15.7 ps ahead, ps | q rising, ps | q falling 1 ps from balance, ps | tau, ps | Over 60 ps within, ps |
|---|---|---|---|---|---|
| as drawn | 45.5 | 34.0 | 53.5 | 4.5 | 0.24 |
| q pull-down wider (N19, N23 4 to 6 fins, N18, N22 3 to 5) | 45.7 | 36.5 | 54.3 | 4.9 | 0.31 |
| q pull-down and set PMOS wider (also N16, N20 4 to 6 fins) | 42.8 | 33.3 | 51.9 | 5.7 | 0.24 |

Both put more gate load on o1 and o2, which slows regeneration, and neither narrows the window around the balance
point, so neither went to the bench and the sampler is unchanged. A lighter load on o1 and o2 is the direction left,
at the cost of a slower SR latch away from the balance point, and it was not tried.
