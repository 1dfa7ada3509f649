# TDC and counter

The TDC measures the DCO phase at every rising edge of fref in steps of one eighth of a DCO period. Four StrongARM samplers (saff) compare each phase with its complement at the edge and give a thermometer code for the fraction. A divide-by-2 on phase 0 and a four-bit counter above it count DCO cycles, and a five-bit register (count_reg) captures the count on ckr, a copy of fref retimed onto the full-rate clock. The logic reads both on the falling edge of clk.

Every block is on transistors. The eight phases each see the same load: pair k carries its sampler, one divide-by-2 clock input and one cml2cmos input stage, and pairs 1 to 3 carry dummies of the last two (div2_clock_dummy and cml2cmos_input).

## Cells

| Cell | Ports | Devices | Contents |
|---|---|---|---|
| fref_buf | fref sclk rclk clk | 28 | Inverter chain to the sampler clock (sclk), the logic clock (clk) and the retimer input (rclk, delayed to match cml2cmos) |
| saff | clk inp inn q qb | 25 | StrongARM latch, output inverters and a NOR SR latch. q is 1 when inp is above inn at the clock edge |
| cml2cmos | inp inn out | 9 | NMOS pair with a mirror load (cml2cmos_input, 5 devices) and two inverters |
| div2_latch | ck ckb d db q qb | 10 | Saturated-type latch, clock AC coupled onto gates biased just above threshold |
| counter | dp dn b0 b1 b2 b3 b4 | 98 | Divider output buffers (b0 and the counter clock) and a synchronous counter of static flops that steps when b0 falls |
| retimer | ck d q | 22 | Two true single-phase flops on dco_clk |
| count_reg | ck d0..d4 q0..q4 | 84 | Five static master-slave flops with a shared clock buffer |

The tdc level holds 394 devices (printed by the bench as device_count).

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

TDC_CYCLES sets the number of reference cycles (32 by default). A run at one corner takes about 11 minutes of wall time on two processes at tt.

## Results

All figures are from transistors (the tdc level) against the behavioural phases, with the interface limits of the architecture, section Interface timing.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| decode_errors | 0 | 0 | 0 | 0 |
| saff_delay_ps | 56.8 | 89.7 | 41.7 | 60 |
| ckr_delay_ns | 0.564 | 0.601 | 0.540 | 0.65 |
| count_valid_ns | 0.609 | 0.664 | 0.574 | 0.70 |
| sclk_edge_ps | 6.4 | 8.7 | 5.1 | 20 |
| device_count | 394 | 394 | 394 | |

Commands: `NAIPHASE_RUN=/work/runs/tdc/tt python3 bench/tdc.py` at tt, and the same with `NAIPHASE_CORNER=ss` or `ff` and the run folder named after the corner. At tt the reads that needed the wrap correction fell 0.4 steps before the phase-4 crossing at 4.009 GHz and 0.76 to 0.86 steps before it at 5.384 GHz. In the first tt run, with the earlier sampler, the samplers wrapped about 0.3 steps before that crossing, because they decide a little after the sclk edge.

The sampler delay misses its 60 ps limit at ss, where the median over all output changes is 72 to 77 ps (against 46 to 53 ps at tt). The NOR SR latch and its input inverters are the slow part and have not been resized yet. The logic reads the samplers 2 ns after the edge, so the decode is not affected. At ss the corrected reads spread from 1.78 to 0.48 steps before the phase-4 crossing, still within the two steps that the decoder corrects. At ff no read needed correction.

The sampler delay is the worst over every edge of the sweep, including edges that land within a fraction of a ps of a crossing, where the StrongARM latch takes longest to resolve. ckr can come two DCO periods after fref, so ckr_delay_ns grows with the period. At 3.5 GHz it will be about 70 ps above the 4 GHz figure, which was not run.

## Sampler offset

The offset was found from the sensitivity of one saff to a 10 mV threshold shift (delvtrand) on each of its devices in turn, with the input difference ramped through 80 clock edges at tt. The input pair (two parallel instances a side, so each instance moves the threshold by half its shift) and the NMOS cross-coupled pair each contribute 5.0 mV, the PMOS pair 0.5 mV, and the rest nothing measurable. The root sum of squares is 12.3 mV. The behavioural phases cross at 8.0 mV/ps at 4 GHz (measured at the pins in the tt run), so the offset sigma is 1.5 ps against the 3 ps budget. Ramping the input down instead of up moved the threshold by no more than the 0.5 mV resolution, so the sampler has no measurable hysteresis. This analysis is a linear sensitivity sum from transistor runs, not a Monte Carlo run, and it was run at tt only.

## Not run

The divider was checked from 2.0 to 5.4 GHz at ss and tt and from 3.0 to 5.4 GHz at ff in a scratch deck (two div2_latch and one cml2cmos), and fails at 2.0 GHz at ff. The tdc level was run at 4.009 and 5.384 GHz only. Nothing was run against the transistor DCO, at doubled wire load, with mismatch on every device, or at the crossed corners.
