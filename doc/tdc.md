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
| retimer | ck d q | 22 | Two true single-phase flops on dco_clk |
| count_reg | ck d0..d4 q0..q4 | 84 | Five static master-slave flops with a shared clock buffer |

The tdc level holds 392 devices (printed by the bench as device_count).

## Operation

The fraction is counted from the last rising edge of phase 4. With fref a time tau after it and a DCO period T, the samplers give

| f = floor(8 tau / T) | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| s0 s1 s2 s3 | 0111 | 0011 | 0001 | 0000 | 1000 | 1100 | 1110 | 1111 |

The divider counts rising edges of phase 0, so c0 toggles on each of them and c4..c1 step when c0 falls. The retimer samples rclk on the rising edge of dco_clk, which follows phase 4, and its second flop raises ckr one DCO period later. ckr therefore rises between one and two periods after fref, half a period away from the counter's edges, so the register never catches a counter bit in transition. With these conventions the phase read as P = 8 count + f is the DCO phase at the edge plus a constant, for example 12 steps when the retimer decides exactly at the wrap.

fref reaches the retimer through a delay chain set to the sampler clock delay plus the cml2cmos delay and the flop's setup. Its ambiguous window then sits at the fraction wrap (between f = 7 and f = 0), where a read can be one count off. The decoder corrects a read with f in 6, 7, 0 or 1 from the previous increment.

The divide-by-2 latches are clocked directly by the CML phases. At the phases' common mode (about vdd - 0.15 V) a grounded clock pair never turns off, so each latch couples its clock through 3 fF onto gates held by 500 kOhm at a diode voltage just above threshold. The time constant (about 1.5 ns) is long against any DCO period. The hold pair has twice the fins of the track pair, which stops the pair of latches from ringing while the slow CML edges leave both partly transparent.

## Testbench

bench/tdc.py drives the tdc level with bench/behav/cml_phases.sp (eight trapezoidal phases, 0.25 V swing from vdd - 0.02 V, edges a quarter period long, 200 Ohm source resistance) and fref from a pulse source with 20 ps edges through 100 Ohm. The DCO runs 0.3 steps a reference cycle faster than a whole number of steps (128.3 and 172.3 steps a cycle, that is 4.009 and 5.384 GHz), so fref walks through about nine fractions in the 32 reference cycles of each run. Each output carries 0.5 fF for the logic input.

The bench reads s3..s0 and c4..c0 at every falling edge of clk after the first two, unwraps the count modulo 32, corrects reads near the wrap as above, and counts a decode error for every increment of P that is not the floor or the ceiling of the expected 8 f_dco / f_ref, and for every code outside the table. It prints

| Figure | Meaning |
|---|---|
| decode_errors | Decode errors over both frequencies |
| saff_delay_ps | Latest sampler output change after the sclk edge (vdd/2 to vdd/2), worst over all edges |
| ckr_delay_ns | ckr rise after the sclk edge |
| count_valid_ns | Last count_reg output change after the sclk edge |
| sclk_edge_ps | 10 to 90 % edge time of sclk |
| device_count | Transistors in the tdc level |
| wrap_corrections, wrap_first_steps, wrap_last_steps | Corrected reads per frequency and where they fell, in steps from the phase-4 crossing at the pins |

TDC_CYCLES sets the number of reference cycles (32 by default). A run at one corner takes about 9 minutes of wall time on two processes at tt, 12 at ss and 7 at ff.

## Results

All figures are from transistors (the tdc level) against the behavioural phases, with the interface limits of the architecture, section Interface timing.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| decode_errors | 0 | 0 | 0 | 0 |
| saff_delay_ps | 39.3 | 44.1 | 24.1 | 60 |
| ckr_delay_ns | 0.563 | 0.599 | 0.539 | 0.65 |
| count_valid_ns | 0.608 | 0.662 | 0.573 | 0.70 |
| sclk_edge_ps | 10.6 | 14.3 | 8.7 | 20 |
| device_count | 392 | 392 | 392 | |

Commands: `NAIPHASE_RUN=/work/runs/tdc2/tt python3 bench/tdc.py` at tt, and the same with `NAIPHASE_CORNER=ss` or `ff` and the run folder named after the corner. Those runs had the earlier divider dummies in the tdc level. Each case was then run again on its own against the present level (the bench with one entry left in its cases, run folders under /work/runs/tdc2/v2), and every figure matched the table to its printed digits. At tt the reads that needed the wrap correction fell 0.39 steps before the phase-4 crossing at 4.009 GHz and 0.22 to 0.82 steps before it at 5.384 GHz. At ss they spread from 1.71 to 0.41 steps before that crossing, still within the two steps that the decoder corrects. At ff no read needed correction.

The sampler delay is the worst over every edge of the sweep, including edges that land within a fraction of a ps of a crossing, where the StrongARM latch takes longest to resolve. The earlier sampler (inverters and a NOR SR latch behind the StrongARM latch) gave 56.8, 89.7 and 41.7 ps at tt, ss and ff in the same bench. The wider sampler tail loads sclk more, which slowed its edge from 8.7 to 14.3 ps at ss and moved the sclk edge about 1.5 ps later against fref (scratch deck below).

ckr can come two DCO periods after fref, so ckr_delay_ns grows with the period. At 3.5 GHz, the slowest DCO in range, ckr and the count are late at ss, as the table below shows. These runs used the bench with its cases replaced by one at 112.3 steps a cycle (3.509 GHz), with `NAIPHASE_CORNER=ss`, on the level with the earlier divider dummies.

| Figure at 3.509 GHz, ss | Earlier sampler | Present sampler | Limit |
|---|---|---|---|
| decode_errors | 0 | 0 | 0 |
| saff_delay_ps | 91.9 | 44.0 | 60 |
| ckr_delay_ns | 0.667 | 0.665 | 0.65 |
| count_valid_ns | 0.730 | 0.728 | 0.70 |

ckr comes at most about two periods plus the retimer's offset from the sampler clock (its matched delay and setup) plus its clock-to-output delay. At 3.5 GHz two periods take 0.571 ns, which leaves 79 ps for the rest against the 0.65 ns limit, and the retimer uses more than that at ss. The sampler does not set this figure.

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

## Not run

The divider was checked from 2.0 to 5.4 GHz at ss and tt and from 3.0 to 5.4 GHz at ff in a scratch deck (two div2_latch and one cml2cmos), and fails at 2.0 GHz at ff. The tdc level was run at 4.009 and 5.384 GHz at every corner and at 3.509 GHz at ss only. Nothing was run against the transistor DCO, at doubled wire load, with mismatch on every device, or at the crossed corners.
