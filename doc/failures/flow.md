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

The path to modulator.fine is about 150 cells deep, mostly ripple-carry full adders. The flow's repair moved the worst slack only from -2.6 to -2.1 ns (after the clock tree) and the routed figure is in the flow notes. The fix belongs in the RTL: the wrap correction, the multiply by kp and the two saturations each take a large share of the half cycle on their own, so the datapath needs fewer levels between the two edges (for example terms that can be formed from registered values on the rising edge before the capture). The constraint itself follows the interface timing of the architecture and is not eased. The RTL was not changed here, and setup_slack stays pending.

## Wrapped arithmetic operators

Synthesis with the flow's SWAP_ARITH_OPERATORS = 1, which lets the flow pick faster adder and multiplier structures, ran for 9 min 19 s and then stopped because the option also needs OPENROAD_HIERARCHICAL. It was dropped, since synthesis alone would then cost more than the rest of the flow.

## Repair of every violating end

The first run left TNS_END_PERCENT at its default of 100. The repair after floorplanning made about 460 moves in three minutes without moving the worst slack (-2597 ps) and was stopped. The flow now repairs the worst path and 5 % of the violating ends, which the flow's own documentation suggests for run time. The worst slack, which is the row, is repaired in full either way.
