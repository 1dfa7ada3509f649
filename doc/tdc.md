# TDC and counter

The TDC measures the DCO phase at every rising edge of fref in steps of one eighth of a DCO period. Four StrongARM samplers (saff) compare each phase with its complement at the edge and give a thermometer code for the fraction. A divide-by-2 on phase 0 and a four-bit counter above it count DCO cycles, and a five-bit register (count_reg) captures the count on ckr, a copy of fref retimed onto the full-rate clock. The logic reads both on the falling edge of clk.

Every block is on transistors. The eight phases each see the same load: every pair carries its sampler, pair 0 also carries the divider's two clock inputs and one cml2cmos input stage, and pairs 1 to 3 carry dummies of these (two div2_clock_input with grounded drains, and one cml2cmos_input).

## Cells

| Cell | Ports | Devices | Contents |
|---|---|---|---|
| fref_buf | fref sclk rclk clk | 28 | Inverter chain to the sampler clock (sclk), the logic clock (clk) and the retimer input (rclk, delayed to match cml2cmos) |
| saff | clk inp inn q qb | 23 | StrongARM latch and a NAND SR latch on its output nodes. q is 1 when inp is above inn at the clock edge |
| cml2cmos | inp inn out | 9 | NMOS pair with a mirror load (cml2cmos_input, 5 devices) and two inverters |
| div2_latch | ck ckb d db q qb | 10 | Saturated-type latch, clock AC coupled onto gates biased just above threshold |
| counter | dp dn b0 b1 b2 b3 b4 | 98 | Divider output buffers (b0 and the counter clock) and a synchronous counter of static flops that steps when b0 falls |
| retimer | ck d q | 30 | Two true single-phase flops, the first on dco_clk through four inverters, the second on dco_clk with a wider output stage for ckr. In both, stage 2 is wider than stage 3 |
| count_reg | ck d0..d4 q0..q4 | 94 | Five static master-slave flops with a shared clock buffer. Each slave is a clocked inverter straight onto the output, with a clocked keeper |

The tdc level holds 410 devices (printed by the bench as device_count).

## Operation

The fraction is counted from the last rising edge of phase 4. With fref a time tau after it and a DCO period T, the samplers give

| f = floor(8 tau / T) | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| s0 s1 s2 s3 | 0111 | 0011 | 0001 | 0000 | 1000 | 1100 | 1110 | 1111 |

The divider counts rising edges of phase 0, so c0 toggles on each of them and c4..c1 step when c0 falls. The retimer samples rclk on the rising edge of dco_clk, which follows phase 4, and its second flop raises ckr one DCO period later. ckr therefore rises between one and two periods after fref, half a period away from the counter's edges, so the register never catches a counter bit in transition. With these conventions the phase read as P = 8 count + f is the DCO phase at the edge plus a constant, for example 12 steps when the retimer decides exactly at the wrap.

fref reaches the retimer through a delay chain in fref_buf, set to the sampler clock delay plus the cml2cmos delay and the flop's setup. The retimer's ambiguous window must sit at the fraction wrap (between f = 7 and f = 0), where a read can be one count off, and the decoder corrects a read with f in 6, 7, 0 or 1 from the previous increment. At ss the chain came out about 84 ps behind sclk, and against dco_clk alone the first flop decided 25 ps (3.5 GHz) to 35 ps (5.4 GHz) before the wrap. The first flop therefore takes its clock through four inverters, which brings its decision back onto the wrap. The second flop stays on dco_clk, so ckr keeps its place against the counter's edges.

The latest ckr comes when fref just misses the first flop's decision, and it is then

ckr = 2 T + (sclk to rclk) - (latest rclk after a dco_clk edge that the first flop still catches) + (dco_clk to ckr)

after the sclk edge. At 3.5 GHz the two periods take 0.571 ns, so the rest must stay within 79 ps. At ss the three terms were 84, 17 and 27 ps before the change (0.665 ns in all). The clock delay of the first flop adds to the middle term one for one. The clock-to-output delay of the second flop was cut from 27 to 18 ps at ss by a three-fin third stage and a four-fin output PMOS, which drives the 23 clock fins of count_reg. count_reg's slave is a clocked inverter on the output, its NMOS on ckr itself and its PMOS on the first clock inverter, so a count bit follows ckr by one or two gates (34 ps at ss, against 63 ps for the earlier slave of a transmission gate and an inverter). These delays at ss come from the scratch deck described under Results. The master still closes on the buffered clock, as before.

Each retimer flop precharges its node y high while the clock is low, and on every rising clock its third stage conducts until the second stage has pulled y down. The second stage is therefore wider than the third (4 fins in the first flop, 6 in the second), so y falls before the third stage can pull qb down and ckr stays low. With the earlier 2-fin second stage, ckr carried a pulse of 0.29 to 0.31 V on every DCO rise at ss, and with the wire load doubled the pulse crossed half of vdd and the bench saw two ckr edges after one reference edge (TDC and counter failures, section Runt on ckr at every DCO rise).

The divide-by-2 latches are clocked directly by the CML phases. At the phases' common mode (about vdd - 0.15 V) a grounded clock pair never turns off, so each latch couples its clock through 3 fF onto gates held by 500 kOhm at a diode voltage just above threshold. The time constant (about 1.5 ns) is long against any DCO period. The hold pair has twice the fins of the track pair, which stops the pair of latches from ringing while the slow CML edges leave both partly transparent.

## Testbench

bench/tdc.py drives the tdc level with bench/behav/cml_phases.sp (eight phases, 0.25 V swing from vdd - 0.02 V, 200 Ohm source resistance) and fref from a pulse source with 20 ps edges through 100 Ohm. The DCO runs 0.3 steps a reference cycle faster than a whole number of steps, so fref walks through about nine fractions in the 32 reference cycles of each run. There are four cases:

| Case | Steps a cycle | DCO | Use |
|---|---|---|---|
| 3g1 | 99.3 | 3.103 GHz | Band 0 at fine 0, where calibration counts. Decode and count slack |
| 3g5 | 112.3 | 3.509 GHz | Bottom of the range. Decode, ckr and count timing |
| 4g0 | 128.3 | 4.009 GHz | Decode, ckr and count timing |
| 5g4 | 172.3 | 5.384 GHz | Decode, ckr and count timing |

Each phase is a sine squashed by tanh, so phase k is

v = vdd - 0.02 - 0.125 + 0.125 tanh(0.93 sin(2 pi f t - k pi/4)) / tanh(0.93)

in volts, behind its 200 Ohm. It crosses upward at k/(8 f) and whole periods after, from time zero. The factor 0.93 gives the crossing the slope of a linear edge a quarter period long (pi 0.93 / tanh(0.93) = 4), and the phases cross at 8.0 mV/ps differentially at the pins at 4 GHz. Earlier runs used trapezoids with those edges. Their corners put 16 breakpoints in every DCO period, and ngspice cut its step back at each one. The smooth source has no breakpoints, which took the CPU of a case at tt from 19 to 21 minutes down to 11 to 12 (both sets of four decks run side by side on the same shared machine).

The maximum step is 2 ps and the output step 1 ps. A 3 ps step moved the sampler clock edge (TDC and counter failures, section Sampler decision moved by a 3 ps step), and a 5 ps step moved count_valid_ns by 10 ps in a 24 ns copy of the 3g5 deck.

Each output carries 0.5 fF for the logic input. The deck powers up from zero (uic) instead of from an operating point, because the operating point failed when the retimer and count_reg were changed. Nothing is read in the first two reference cycles.

The bench reads s3..s0 and c4..c0 at every falling edge of clk after the first two, unwraps the count modulo 32, corrects reads near the wrap as above, and counts a decode error for every increment of P that is not the floor or the ceiling of the expected 8 f_dco / f_ref, and for every code outside the table. It prints

| Figure | Meaning |
|---|---|
| decode_errors | Decode errors over all four cases |
| saff_delay_ps | Latest sampler output change after the sclk edge (vdd/2 to vdd/2), worst over all edges of all cases |
| ckr_delay_ns | ckr rise after the sclk edge, worst over 3g5, 4g0 and 5g4 |
| count_valid_ns | Last count_reg output change after the sclk edge, worst over 3g5, 4g0 and 5g4 |
| count_slack_low_ns | Slack of the count at the logic's capture edge, least over the cases below 3.5 GHz (3g1) |
| sclk_edge_ps | 10 to 90 % edge time of sclk |
| device_count | Transistors in the tdc level |
| wrap_corrections, wrap_first_steps, wrap_last_steps | Corrected reads per frequency and where they fell, in steps from the phase-4 crossing at the pins |

Every figure is also printed for each case, with the case as a suffix (count_slack_ns_3g1, ckr_delay_ns_5g4).

The count slack is the time left between count_reg valid and the logic's capture edge, less the capture flop's setup and a 5% derate:

count_slack_ns = 0.95 x 1.8 ns - setup - count_valid_ns

The capture edge is the falling edge of clk, 1.8 ns after the rising edge at the 45% end of its duty cycle. The capture register of the count (count_q in tdc_decode) has an asynchronous reset, and the one flop with a reset in the ASAP7 LVT library is DFFASRHQNx1_ASAP7_75t_L, which the flow will fit with an inverter on its clock. Its setup in the slow Liberty of the OpenROAD flow's ASAP7 platform (asap7sc7p5t_SEQ_LVT_SS_nldm_220123, 0.63 V, 100 C) is 19.2 ps for a rising D at 20 ps transitions on both D and CLK, the larger of its rising and falling entries there. The bench holds it as a constant. The latency of the logic's clock tree is not known before the flow is built. It would only delay the capture edge, and it is left out.

TDC_CYCLES sets the number of reference cycles (32 by default) and TDC_WORKERS the number of ngspice runs at once (4 by default, so the four cases run side by side). The tt run of the table below took 13 minutes of wall time and 46 CPU minutes, on a machine shared with other runs.

## Results

All figures are from transistors (the tdc level) against the behavioural phases, with the interface limits of the architecture, section Interface timing. The tt column comes from `signoff sim signoff/naiphase.toml tdc --corner tt` with the smooth phases and four workers. The ss and ff columns come from the same command with `--corner ss` and `--corner ff` on the earlier trapezoidal phases, and have not been rerun.

The bench's four tt decks were also run with the trapezoidal phases on this revision (ngspice alone on each deck, read by the bench's own analysis). Against them the smooth phases put ckr and the count 0.9 to 1.3 ps later in every case, moved the worst sampler delay from 39.9 to 39.0 ps (an edge at 5g4 that lands on a crossing) and the sclk edge from 10.62 to 10.58 ps. The sampler delays of the other cases moved by 0.1 to 0.25 ps, the slacks followed the count, and the corrected reads moved by up to 0.1 step. Decode errors, the number of corrected reads and the device count did not change. The ss and ff columns should be read with these shifts in mind.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| decode_errors | 0 | 0 | 0 | 0 |
| saff_delay_ps | 39.0 | 44.7 | 26.2 | 60 |
| ckr_delay_ns | 0.599 | 0.624 | 0.584 | 0.65 |
| count_valid_ns | 0.612 | 0.647 | 0.601 | 0.70 |
| count_slack_low_ns | 0.996 | 0.961 | 1.007 | at least 0 |
| sclk_edge_ps | 10.6 | 14.4 | 8.7 | 20 |
| device_count | 410 | 410 | 410 |  |

The figures of each case, as tt / ss / ff (ckr and the count are held to their limits from 3.5 GHz up, the slack below it):

| Case | ckr_delay_ns | count_valid_ns | count_slack_ns | Corrected reads, steps from the phase-4 crossing |
|---|---|---|---|---|
| 3g1 (3.103 GHz) | 0.671 / 0.695 / 0.667 | 0.695 / 0.729 / 0.684 | 0.996 / 0.962 / 1.007 | tt 2 from 0.09 to 0.19, ss 1 at -0.04, ff 2 from 0.07 to 0.14 |
| 3g5 (3.509 GHz) | 0.599 / 0.624 / 0.584 | 0.612 / 0.647 / 0.601 | 1.079 / 1.043 / 1.090 | tt 2 from -0.05 to 0.25, ss 1 at -0.07, ff 2 from 0.12 to 0.43 |
| 4g0 (4.009 GHz) | 0.530 / 0.552 / 0.517 | 0.554 / 0.587 / 0.527 | 1.137 / 1.104 / 1.164 | tt 2 from -0.11 to 0.19, ss 1 at -0.12, ff 2 from 0.04 to 0.35 |
| 5g4 (5.384 GHz) | 0.406 / 0.424 / 0.388 | 0.430 / 0.458 / 0.406 | 1.261 / 1.233 / 1.285 | tt 1 at -0.12, ss none, ff 2 from 0.18 to 0.28 |

The figures above come from the retimer with a 2-fin second stage. Against CI's run of d66b225, the wider second stage moved the worst ckr and count (3.5 GHz and up) by at most 1 ps at every corner and the 3.1 GHz slack by up to 5 ps (ff), and left the sampler figures and decode errors as they were (`signoff sim signoff/naiphase.toml tdc --corner <corner>` on 066d768, whose tdc level is that of the revision that lands the wider stage 2, TDC and counter failures, section Runt on ckr at every DCO rise).

Every corrected read fell within half a step of the phase-4 crossing, well inside the two steps that the decoder corrects, so the retimer now decides on the wrap. At ss and 5.384 GHz no read needed correction, so the sweep does not place the decision there. Before the change the corrected reads at ss lay 0.41 to 1.71 steps before the crossing.

The sweep reads every 0.3 steps, so its worst ckr can fall short of the value right at the decision by up to 0.3 steps (11 ps at 3.5 GHz). A scratch deck at ss (the bench's deck at 112.15 steps a cycle for 14 reference cycles, with the phases delayed so that the first read falls at fraction 7.2) read every 0.15 steps through the decision. It gave ckr at 0.626 ns and the count valid at 0.660 ns on the read just after the decision, and about 0.631 and 0.665 ns extrapolated to the decision itself, 19 and 35 ps inside the limits.

Before this change the bench with its cases replaced by one at 112.3 steps a cycle (3.509 GHz), run with `NAIPHASE_CORNER=ss python3 bench/tdc.py`, gave ckr at 0.665 ns and the count valid at 0.728 ns, over both limits, with no decode error (TDC and counter failures, section ckr and count late at 3.5 GHz at ss). At 4.009 and 5.384 GHz the earlier cells gave 0.563, 0.599 and 0.539 ns for ckr and 0.608, 0.662 and 0.573 ns for the count at tt, ss and ff.

The sampler delay is the worst over every edge of the sweep, including edges that land within a fraction of a ps of a crossing, where the StrongARM latch takes longest to resolve. The earlier sampler (inverters and a NOR SR latch behind the StrongARM latch) gave 56.8, 89.7 and 41.7 ps at tt, ss and ff in the bench's two cases of the time. The wider sampler tail loads sclk more, which slowed its edge from 8.7 to 14.3 ps at ss and moved the sclk edge about 1.5 ps later against fref (scratch deck below).

## Sampler

The sampler is a StrongARM latch with a NAND SR latch straight on its output nodes (o1 and o2). Both nodes precharge to vdd while sclk is low, and the SR latch holds q through the precharge. When o1 falls, q rises through one PMOS. When o2 falls, qb rises first and then pulls q down through the NMOS stack, so the falling edge of q is one gate later.

At ss the two output nodes fall together to about half of vdd before they split, and regeneration from there is slow. The tail (16 fins), the input pair (two instances of 3 fins a side) and the cross-coupled pairs (two NMOS instances of 3 fins and one PMOS of 3 fins a side) are therefore sized for regeneration speed rather than for a small clock load. The sampler clock carries 80 gate fins (four tails and sixteen precharge devices).

In the NAND stacks the NMOS driven by o1 (or o2) sits at the bottom. Its channel is then at 0 V whichever state the latch holds, so the SR latch loads o1 and o2 alike. A scratch deck (one fref_buf driving four saff, fixed input differences through 200 Ohm, 0.5 fF on q) gave these delays from sclk to q at ss:

| Input difference | 0.5 mV | 3 mV | 20 mV | 80 mV |
|---|---|---|---|---|
| q falling, ps | 56.4 | 50.1 | 42.6 | 37.9 |
| q rising, ps | 45.6 | 39.6 | 32.2 | 27.8 |
| Earlier sampler, later edge, ps | 99.5 | 89.7 | 80.3 | 74.9 |

The bench's worst edge at ss (44.1 ps) is shorter than the 3 mV figure. The scratch deck holds its inputs still through the decision, while in the bench the phases keep moving apart.

## Sampler offset

The offset was found from the sensitivity of one saff to a 10 mV threshold shift (delvtrand) on each of its devices in turn, with the input difference ramped through 80 clock edges at tt. Each input pair instance contributes 5.0 mV (two parallel instances a side, so each moves the threshold by half its shift), each NMOS cross-coupled instance 3.5 mV, each PMOS of the cross-coupled pair 1.0 mV, one SR latch device 0.5 mV, and the rest nothing measurable. The root sum of squares is 12.3 mV, as for the earlier sampler. The behavioural phases cross at 8.0 mV/ps at 4 GHz (measured at the pins in the tt run), so the offset sigma is 1.5 ps against the 3 ps budget. This analysis is a linear sensitivity sum from transistor runs, not a Monte Carlo run, and it was run at tt only.

The same ramp run upward and downward put the threshold at -0.05 and +0.05 mV at tt and at ss, that is on the same 0.5 mV step of the ramp both ways, so the sampler has no measurable hysteresis.

## Doubled wire load

With every net's wire load doubled, tt and ff meet every row, and ss misses the sampler delay. The figures come from `TDC_WORKERS=1 signoff sim signoff/naiphase.toml tdc --corner <corner> --at wire=2` on the revision that lands the wider stage 2 (36a6b87 with the retimer of 066d768). TDC_WORKERS=1 runs the four cases one after another, which changes the wall time only. The three corners ran side by side on the shared machine in 35 to 38 minutes each.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| decode_errors | 0 | 0 | 0 | 0 |
| saff_delay_ps | 36.8 | 68.0 | 28.9 | 60 |
| ckr_delay_ns | 0.614 | 0.644 | 0.599 | 0.65 |
| count_valid_ns | 0.641 | 0.683 | 0.618 | 0.70 |
| count_slack_low_ns | 0.983 | 0.930 | 1.000 | at least 0 |
| sclk_edge_ps | 10.8 | 14.7 | 8.7 | 20 |
| device_count | 410 | 410 | 410 |  |
| cpu_s | 2094 | 1978 | 2152 |  |

The figures of each case, as tt / ss / ff:

| Case | saff_delay_ps | ckr_delay_ns | count_valid_ns | count_slack_ns | Corrected reads, steps from the phase-4 crossing |
|---|---|---|---|---|---|
| 3g1 (3.103 GHz) | 34.56 / 50.38 / 24.82 | 0.6921 / 0.7204 / 0.6707 | 0.7076 / 0.7603 / 0.6903 | 0.9832 / 0.9305 / 1.000 | tt 1 at 0.14, ss 1 at -0.15, ff 2 from 0 to 0.1 |
| 3g5 (3.509 GHz) | 35.04 / 48.88 / 25.83 | 0.6143 / 0.6439 / 0.5986 | 0.6412 / 0.6835 / 0.6177 | 1.050 / 1.007 / 1.073 | tt 1 at 0.01, ss none, ff 1 at 0.16 |
| 4g0 (4.009 GHz) | 36.79 / 67.95 / 24.73 | 0.5445 / 0.5714 / 0.5208 | 0.5714 / 0.6108 / 0.5400 | 1.119 / 1.080 / 1.151 | tt 1 at -0.04, ss none, ff 2 from 0.08 to 0.38 |
| 5g4 (5.384 GHz) | 34.38 / 61.56 / 28.94 | 0.4109 / 0.4469 / 0.3921 | 0.4380 / 0.4867 / 0.4114 | 1.253 / 1.204 / 1.279 | tt 2 from -0.14 to -0.04, ss 1 at -0.37, ff 2 from 0.23 to 0.33 |

At ss the five rows and the two sampler figures that miss are those that 066d768 gave with wire = 2, to the last digit (Doubled wire load, section Runs at one corner). The latest ckr at ss is 6 ps inside its limit and the count 17 ps. At ff the worst ckr (3.5 GHz) is 11 ps later than with the 2-fin second stage at wire = 2 (0.587 ns, `make wire2x` on 282ae8f), and the other cases moved by less than 1 ps. The sweep's worst ckr can fall up to 0.3 steps (11 ps at 3.5 GHz) short of the value at the first flop's decision (Results), and the corrected reads at 3.5 GHz, one where there were two, suggest that the wider second stage moved the decision against the reads.

ckr stays low between its edges at every corner. The bench prints no figure for this, so we read the largest pulse from the waveforms that it keeps (the highest local peak of ckr while it is low, more than 10 ps from its crossings of half of vdd, from the third reference cycle on). Over the four cases it was 0.041 to 0.044 V at tt, 0.049 to 0.058 V at ss and 0.039 to 0.043 V at ff. With the 2-fin second stage the same reading of `make wire2x` on 282ae8f gave 0.35 to 0.36 V at ff, and at tt and ss the pulse crossed half of vdd.

The sampler misses at ss in two cases, 67.95 ps at 4.0 GHz and 61.56 ps at 5.4 GHz. The doubled load adds about 6 ps to every decision (4 ps in the latch's own nodes, 2.4 ps in the wire load of q and qb), and at 4.0 GHz one read of the sweep lands within a small fraction of a ps of the point where the StrongARM latch is balanced, so it starts regenerating from almost nothing. The trace and two sizings of the SR latch that did not help are in the TDC and counter failures, section Sampler late at ss with the wire load doubled. The sampler is unchanged.

## Not run

The divider was checked from 2.0 to 5.4 GHz at ss and tt and from 3.0 to 5.4 GHz at ff in a scratch deck (two div2_latch and one cml2cmos), and fails at 2.0 GHz at ff. The tdc level was run at 3.103, 3.509, 4.009 and 5.384 GHz at every corner, and between 3.1 and 3.5 GHz at 3.103 GHz only, where the count comes latest. Nothing was run against the transistor DCO, with mismatch on every device, or at the crossed corners. The doubled wire load was run at tt, ss and ff only.
