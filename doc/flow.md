# Logic flow

naiphase_ctrl goes through the stock OpenROAD-flow-scripts of `$FLOW_HOME` on its asap7 platform with the LVT cells. flow/run.sh calls the flow's own Makefile with flow/config.mk as the design and a run folder outside the repository as WORK_HOME, so every result, log and report lands there and nothing is written into `$FLOW_HOME`. Yosys reads rtl/*.sv through its built-in read_slang. After `make finish` the same Makefile runs flow/report.tcl on the routed block (6_final.odb with the flow's extracted SPEF), which prints the figures in sections that bench/flow.py reads. The flow's LVS step fails as installed and is not run.

The flow is told to repair at both of its corners, slow (0.63 V, 100 C) and fast (0.77 V, 25 C), with synthesis mapped at the slow one (CORNER = WC) and a hold margin of 20 ps. Timing repair covers the worst path and 5 % of the violating ends (TNS_END_PERCENT), which bounds the run time and does not change how the worst slack is repaired.

## Constraints

flow/naiphase_ctrl.sdc is in ps and fF, as the platform's Liberty is.

| Item | Value | Reason |
|---|---|---|
| clk | 4000 ps period | fref at 250 MHz |
| Duty cycle | 200 ps of uncertainty between the rising and the falling edge, setup and hold | fref's duty cycle of 45 to 55 % shortens either half cycle to 1.8 ns |
| Derate | 0.95 early, 1.05 late, on every cell and net | on-chip variation |
| s[3:0], count[4:0] | input delay 729 ps (max), 0 (min) | count_reg valid after fref at band 0, fine 0 at ss (TDC notes, case 3g1), the latest read. The samplers are valid within 60 ps and are given the same delay |
| reg_addr, reg_wdata, reg_we, rst_n | input delay 1000 ps (max), 0 (min) | register bus on fref's rising edge, a quarter of the period |
| band, fine, trim, dco_en | output delay 3000 ps (max), 0 (min) | the codes reach the DACs within 1 ns of the launching edge, the fine DAC's settling budget |
| reg_rdata, locked, tracking | output delay 1000 ps (max), 0 (min) | sampled on the next rising edge outside |
| Inputs | driven by BUFx2_ASAP7_75t_L | |
| Outputs | 2 fF load | |

The capture registers of s and count sit on the falling edge, so the TDC's read has 1.8 ns less the input delay to arrive, which is the check that the TDC bench's count_slack_low makes with the capture flop's setup. The clock tree's latency is part of the routed timing here.

## Figures

bench/flow.py prints the figures of flow/report.tcl and of the router's log:

| Figure | Meaning |
|---|---|
| period_ns | Period of clk as the timer holds it |
| derate_pct | Weakest early or late derate of the SDC as the timer holds it |
| setup_slack_ns, hold_slack_ns | Worst of the slow and fast corners (also setup_slack_slow_ns and so on) |
| router_violations | Violations left after the detailed router's last pass |
| antenna_violations | Nets that fail the antenna check after routing |
| route_violations | The two together |
| power_mw | Total power at the typical Liberty (0.7 V), with OpenSTA's default activities at 250 MHz; power_slow_mw and power_fast_mw at the two flow corners |
| cpu_s, wall_s | CPU of the flow and its report, and wall time |

A missing section, a line that does not parse or a failed flow step stops the bench with an error.

## Results

The figures come from `signoff sim signoff/naiphase.toml flow` on da3c782, with the flow on two cores.

| Figure | Slow | Fast | Row | Limit |
|---|---|---|---|---|
| period_ns | | | 4.0 | at most 4.0 |
| derate_pct | | | 5.0 | at least 5 |
| setup_slack_ns | -2.120 | -0.196 | -2.120 | at least 0 |
| hold_slack_ns | 0.044 | 0.021 | 0.021 | at least 0 |
| route_violations | | | 0 | 0 |
| power_mw (typical) | 51.9 | 81.3 | 62.2 | |

setup_slack is not met. The worst path runs from the TDC capture register (decode.s_q, falling edge) through the decode, the phase detector, the loop filter's multiply and the modulator to modulator.fine on the next rising edge, so it has half a cycle, and the routed path needs about 2.1 ns more than that at the slow corner. The cause and what was tried are in the flow failure notes. The power figure rests on OpenSTA's default activities (0.1 toggles a cycle at each input, propagated through the logic), which make the deep adders toggle far more than a locked loop would, so it is an upper estimate for the power bench and not a measurement of the loop in lock.

The block is about 56 um square (design area 1368 um^2 at 47 % utilisation after repair). The run took 2440 s of wall time and 4273 s of CPU (wall_s and cpu_s), of which the detailed router took 21 min and 2465 s, on a machine shared with other runs. The router needed four passes to reach zero violations from 2023 after its first.

![Routed naiphase_ctrl](plots/flow_routed.png)

The plot is bench/plot_flow.py (KLayout, run with `$PYTHON_EXE`) on the flow's final GDS of the same run.
