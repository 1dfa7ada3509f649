# Flow failures

## Half-cycle path from the TDC capture to the fine code

The logic captures the TDC read on the falling edge of clk and launches the fine code on the next rising edge, so the decode, the phase detector, the loop filter's multiply and sum and the modulator must all fit in half a reference cycle, 1.8 ns at the short end of the duty cycle. On the synthesised netlist at the slow corner (before any repair, wires from the platform's RC per micron) the worst paths all start at decode.s_q and end as follows:

| Endpoint | Slack |
|---|---|
| decode.phase_prev | 0.270 ns |
| decode.average (wrap correction) | -0.740 ns |
| detector.phase_error | -0.517 ns |
| filter.integrator | -2.353 ns |
| modulator.residue | -2.518 ns |
| modulator.fine | -2.779 ns |

The path to modulator.fine is about 150 cells deep, mostly ripple-carry full adders. The flow's repair moved the worst slack only from -2.6 to -2.1 ns (after the clock tree) and the routed figure is in the flow notes. The fix belongs in the RTL: the wrap correction, the multiply by kp and the two saturations each take a large share of the half cycle on their own, so the datapath needs fewer levels between the two edges (for example terms that can be formed from registered values on the rising edge before the capture). The constraint itself follows the interface timing of the architecture and is not eased. The RTL was not changed in that run, and setup_slack stayed pending. The datapath was restructured afterwards (next section).

## Loop datapath restructured

The decode, detector, filter and modulator were rearranged so that the read meets registered values as late as possible (Control logic, Between the two edges). The filter works out its update for each of the nine readings it can take, with the modulator's sum, and the reading picks one. On the synthesised netlist at the slow corner, with the platform's full-adder map still in place (the synthesis and timing check of flow/synth_check.sh, 4394ea3 with ADDER_MAP_FILE at the platform's setting), the loop's worst ends moved as follows:

| Endpoint | 75a3c87 | 4394ea3, platform adder map |
|---|---|---|
| modulator.fine (loop path) | -2.779 ns | met |
| filter.integrator | -2.353 ns | -0.824 ns |
| decode.average | -0.740 ns | -0.669 ns |
| detector.phase_error | -0.517 ns | -0.028 ns |

What was left of the integrator's path was a ripple chain of about 16 FA cells, the carry-propagate add of a candidate (next section but one).

## SAT sweeping on the candidates

The first version of the restructured filter formed the candidates' correction terms (plus or minus 16 kp and 32 kp) from kp, next to the product of kp and the detector's offset. Yosys's `synth`, as the RTL test test_yosys_slang_synthesises runs it, then spent more than 7 minutes in ABC (the whole test file took 459 s and the run was stopped), where the old RTL takes 14 s. The time went into ABC's SAT sweeping (&fraig -x): without the product, or without the terms, it took 16 to 19 s. Narrowing every sum to its exact width (23 bits), so that no redundant sign bits were left to prove equal, did not help. Keeping the multiplier in a block of its own with keep_hierarchy did not help either, because read_slang flattens the design. The terms now come from kp_step, a register loaded with -16 kp whenever kp is loaded, which ABC can't relate to the product. The same `synth` then takes 64 s, and tests/test_rtl.py passes in 298 s.

## Full-adder extraction

The asap7 platform sets ADDER_MAP_FILE, so the flow extracts full adders (extract_fa) and maps them to FA cells. The carry trees that yosys builds for every add become ripple chains of FAx1 cells, at 40 to 60 ps a bit at the slow corner, and ABC can't restructure them. flow/config.mk now leaves ADDER_MAP_FILE empty. On 4394ea3 the synthesised netlist then misses by 0.645 ns at worst, the loop's own ends by 0.092 ns (decode.average) and 0.043 ns (filter.integrator), where the platform's map left 2.269 ns. The cell area grew from 1625 to 2157 um^2 (1159 um^2 on 75a3c87).

## Calibration count on the half-cycle path

With the loop datapath rearranged, the worst paths are those of calibration. They also start at decode.s_q and run through trial_count (the raw step and the running sum), trial_span (the span's spread, a product of the count and the span) and the end correction to the trial's total, then to gain_norm's range check and GAIN write, the fine preset (modulator.fine, modulator.residue), and band_search's comparisons and band code. On the synthesised netlist of 4394ea3 they miss by up to 0.645 ns (modulator.residue through gain_norm, band at -0.619 ns). In `make syn` on 4394ea3 the flow's repair left -0.604 ns after the clock tree and -0.669 ns after global routing (band[0]), and the run's detailed routing did not finish in the time there was (Logic flow, Results). These modules were not restructured here. The same method applies: the trial's total for each end correction as a registered sum plus the raw step, the spans' products of the count taken ahead, and the range checks and band comparisons as thresholds on the raw step.

## Wrapped arithmetic operators

Synthesis with the flow's SWAP_ARITH_OPERATORS = 1, which lets the flow pick faster adder and multiplier structures, ran for 9 min 19 s and then stopped because the option also needs OPENROAD_HIERARCHICAL. It was dropped, since synthesis alone would then cost more than the rest of the flow.

## Repair of every violating end

The first run left TNS_END_PERCENT at its default of 100. The repair after floorplanning made about 460 moves in three minutes without moving the worst slack (-2597 ps) and was stopped. The flow now repairs the worst path and 5 % of the violating ends, which the flow's own documentation suggests for run time. The worst slack, which is the row, is repaired in full either way.

## Restructured datapath taken out again
The restructured datapath above reached -0.612 ns at slow and +0.551 ns at fast on the routed block (`make syn` on
a94a07e: period 4.0 ns, derate 5%, hold 0.022 ns, no route violations, 2465 um^2 at 46% after global routing, power in
lock 1.82 mW). CI's run of 4123c3f, which also carried a wider stage 2 in the retimer's flops (TDC failure notes),
then failed lock_counts at ff, because the loop's transistor check entered 132.9 ps early and counted 17 phase-4 edges
in one cycle. In the same run the loop bench's transistor runs took 1.6 to 1.8 times the CPU of CI's run of d66b225
and the logic bench 14 minutes instead of about 5, which was not traced either. Both changes were taken out, and rtl/
and flow/config.mk are again those of da3c782, whose routed figures stand in the flow notes.

## Lower placement density for a quicker router

The detailed router takes about 60 % of the flow's CPU (Logic flow, Run time). PLACE_DENSITY was lowered from 0.60 to 0.50, so that the cells spread over more of the core and the router meets fewer pin access conflicts. The first pass did leave fewer violations (1689 instead of 2023), but passes 0 and 1 each reroute the whole block and cost the same as before (9:03 and 10:09 CPU against 8:55 and 10:06). Five violations then held on until a sixth pass on stubborn tiles, which took 4:18 of CPU and 6.2 GB. The router took 1961 CPU-seconds instead of 1743, the bench 3278 s of CPU and 2098 s of wall instead of 2936 s and 1691 s, the global route grew from 46.1 to 48.9 mm and setup_slack at slow moved from -2.120 to -2.148 ns. The cost of a pass follows the netlist, not the spacing of the cells, so the density stays at 0.60.

## Signal routing up to M5

M6 and M7 carry 23 um of the 30 mm of routed signal wire, so MAX_ROUTING_LAYER was set to M5 (on top of the one-thread steps) to give the router two layers less to search. The passes cost 8:49, 9:09 and 4:23 of CPU against 8:55, 10:06 and 4:47, within what the load of the shared machine moves, and the router took 1717 CPU-seconds against 1743 (the bench 2854 s of CPU and 1768 s of wall). Pass 3 left five violations for a fifth pass, setup_slack at slow moved to -2.123 ns and hold_slack stayed at 0.021 ns. It gains nothing measurable, and it was not kept.

## Loop ends a few ps short with calibration on the copy
With calibration on the registered copy of the read (Control logic, Between the two edges), the
synthesis check (`flow/synth_check.sh` on the RTL of 1bdc840) left every data path met at the
slow corner. The loop's own ends were the worst, decode.average at +11 ps and filter.integrator
at +20 ps, while calibration's ends had 1.72 ns (GAIN) and more. The check's worst slack,
-0.655 ns, is the recovery check of the falling-edge capture flops on the reset net, which one
INVx1 drives unbuffered in the synthesised netlist and which the flow buffers.

The first flow run (`signoff sim signoff/naiphase.toml flow` on the same RTL, with
TNS_END_PERCENT 5 and last gasp skipped) repaired to -8.64 ps after the clock tree
(filter.integrator[12], 15 ends still short) and to -4.90 ps after global routing, which the
antenna repair and the reroute left at -8.08 ps (filter.integrator[15]). Only the worst path is
repaired at 5 %, and with about 30 ends each a few ps short it keeps finding a new worst one. A
second run repaired every violating end with a 20 ps margin and last gasp (TNS_END_PERCENT 100,
SETUP_SLACK_MARGIN 20). It reached +19.3 ps after the clock tree, but the global route's wires
took it to -34.7 ps, the repair stopped at -8.8 ps and the report after global routing read
-13.51 ps. Both runs were stopped in detailed routing to free the cores, and flow/config.mk
kept its repair settings.

The thermometer decode (the count of ones and the fraction) then moved ahead of the
falling-edge capture, where the samplers' outputs have about a nanosecond to spare, and the
capture flops now hold the fraction. The synthesis check gave +53 ps at worst
(filter.integrator[5]), 42 ps more than before. The third run read -6.88 ps after global
routing (filter.integrator[0]) and +42.4 ps on the routed block (Logic flow, Results). The
figure after global routing was 49 ps pessimistic there, so the first two runs may well have met
once routed, and whether the decode's move was needed is not known. It is kept, because it takes
gates out of the half cycle, and the samplers' outputs, valid within 60 ps of fref, leave the
input path the time for it.
