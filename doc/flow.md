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

## Synthesis check

`flow/synth_check.sh RUN_FOLDER` runs the flow's synthesis only and then OpenSTA at the slow corner on the synthesised netlist, with no wires and an ideal clock. It prints the worst path and the slack of every violating end in a few minutes, against about 40 for the whole flow, and is how the RTL changes of the flow failure notes were judged before a full run. Its worst slack can be the recovery check of the falling-edge capture flops, because one cell drives the whole reset net before the flow buffers it (-0.655 ns on the datapath branch), so the data paths are read from the clk group of the report.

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

## Equivalence with the earlier RTL

The loop datapath (Control logic, Between the two edges) must behave exactly as the one of 75a3c87 at every port. bench/ctrl_compare.py takes the RTL of a given revision from git, renames its modules with the suffix _reference and checks the two designs against each other.

Calibration is not the same cycle for cycle, because it now reads the copy of the read registered on the rising edge and each trial ends a cycle later. The bench therefore gives the reference the same copy before it renames the modules: naiphase_ctrl gets the register (trial_phase) and feeds band_search and gain_norm from it, and their windows move by one cycle (START_CYCLE 2, LAST_READ 18 and LAST_COUNT 34). Each of these edits must match the reference's text exactly once, or the bench stops. `--reference-as-is` skips them for a reference that already has the copy. Without the edits (`--reference-as-is`), seed 1 with 20 scenarios of 3000 cycles gave 23266 mismatches, the first of them in the band and its read-back while the band search ran.

The formal check reads both designs with read_slang, matches their registers by name (equiv_make) and proves each match with equiv_simple:

    python3 bench/ctrl_compare.py --reference 75a3c87 --folder build/equivalence --formal

On 4394ea3, before the copy, it proved 2243 of the 2275 $equiv cells in 46 s, every register of the decode, the phase detector, the gear shift, lock detection, calibration, the sequencer and the register file. The 32 bits of filter.integrator, modulator.fine and modulator.residue stay unproven. Their next values depend on kp_step, which has no counterpart in the old design, so it is free in the check although it always holds -16 kp, and on the product of kp and the offset. The check therefore fails (exit 1), and it is not a proof of equivalence. The proven cells also assume the unproven ones equal where they read them (lock detection reads the fine code).

On 1bdc840, with the copy in both designs, it proves 2241 of the 2279 cells in 32 s. The 32 bits above stay unproven, and so do the 6 bits of decode.fraction and decode.ones, because the reference captures s and the restructured design captures the fraction, so no register of one design matches one of the other by name.

The random-stimulus comparison runs both designs side by side in Verilator (tb/ctrl_compare_tb.sv) and compares every output before every clock edge:

    python3 bench/ctrl_compare.py --reference 75a3c87 --folder build/compare --seed 1 --scenarios 1000 --cycles 5000

Each scenario resets both designs, sets up the behavioural DCO of the testbenches (N, lock code, gain and wrap chance drawn at random, half of them on the calibration law), writes DIV, sometimes GAIN, and a CTRL mode, and then runs 5000 cycles of random bus traffic, rare resets and phase jumps. The DCO follows the reference design's codes, and per scenario 0, 1, 10 or 50 % of the reads are replaced by random ones. This is a comparison, not a proof. On the datapath branch, with calibration on the registered copy in both designs:

| Seed | Cycles | Compared edges | Mismatches | Tracking / locked / calibrating cycles | CPU, build included |
|---|---|---|---|---|---|
| 1 | 5,000,000 | 10,006,007 | 0 | 1,340,220 / 406,457 / 405,931 | 31 s |
| 2 | 5,000,000 | 10,005,947 | 0 | 1,294,770 / 329,287 / 395,252 | 32 s |

Every one of the filter's nine candidates was picked in both runs, the rarest being the corrections of 16 on the step (2032 to 2292 cycles each). On 4394ea3, before the copy, the same seeds gave 0 mismatches over 394,074 and 383,759 calibrating cycles, and with the integral step's +4 in lock changed to +3 in the filter (a scratch edit, undone), seed 1 with 20 scenarios of 3000 cycles found 134 mismatches.

On 1bdc840 the RTL tests (`build/venv/bin/python -m pytest -q tests/test_rtl.py tests/test_cosim.py`) pass, 22 tests in 186 s on two cores, and the logic bench gives failures 1 (Control logic, Bench around the model), the same case lines as the straight datapath of 75a3c87 with the same copy.

Neither the formal check nor the comparison is part of CI.

## Results

The figures come from `signoff sim signoff/naiphase.toml flow` on the RTL and flow/config.mk of 1bdc840, run before flow/run.sh gave the steps other than the route one thread, so with two threads in every step. The loop path forms its update for each reading ahead of the capture, the thermometer decode sits before the capture flops, and calibration reads the registered copy of the read (Control logic, Between the two edges).

| Figure | Slow | Fast | Row | Limit |
|---|---|---|---|---|
| period_ns | | | 4.0 | at most 4.0 |
| derate_pct | | | 5.0 | at least 5 |
| setup_slack_ns | 0.042 | 0.816 | 0.042 | at least 0 |
| hold_slack_ns | 0.044 | 0.022 | 0.022 | at least 0 |
| route_violations | | | 0 | 0 |
| power_mw, default activities | 78.6 | 122.1 | 93.8 (typical) | |
| power in lock, typical | | | 1.58 | |

Every row is met. The worst setup path is still the loop's half cycle, from the captured fraction (decode.fraction[0], falling edge) through the step, the filter's candidates and the pick to filter.integrator[7], with 42.4 ps to spare at slow. After global routing the timer gave -6.88 ps on filter.integrator[0], and the routed block with its extracted parasitics gave +42.4 ps, so the figure after global routing is a pessimistic guide here. Calibration's paths have a whole cycle, and in the synthesis check their worst end kept 1.72 ns.

On da3c782, with the straight datapath, the same bench gave -2.120 ns at slow and -0.196 ns at fast, 0.044 and 0.021 ns of hold and 1.02 mW in lock. The restructured logic is larger. The design area grew from 1368 to 2200 um^2 (40 % utilisation), the lock power from 1.02 to 1.58 mW, and the run took 4046 s of CPU and 2402 s of wall (cpu_s and wall_s) against 2771 s and 1696 s on 36a6b87. Most of the difference is in the detailed router, which took 24:14 of wall and 2840 s of CPU against 876 s and 1708 s, with 4401, 463, 241, 5 and 0 violations after its five passes (2023, 233, 98 and 0 before).

## Power in lock

OpenSTA's default activities (0.1 toggles a cycle at each input, propagated through the logic) make the deep adders toggle far more than a locked loop does, so that figure is an upper bound and is not used. flow/lock_power.sh runs the routed netlist (the platform's cell models, the RVT names mapped to the LVT cells, which have the same functions) in tb/lock_power_tb.sv under Icarus, with zero delay. The testbench puts the logic in lock at N = 16 around the behavioural DCO, adds a white FM step each reference cycle for the bias lines' noise (7.4e5 Hz^2/Hz, the noise budget's figure at tt), and dumps every net over 2000 reference cycles in lock. OpenSTA then reads that activity on every pin. On a copy of da3c782's routed run it annotated 40033 pins against 39983 (the ports counted as well) and reported 1.02 mW at the typical corner. Zero delay leaves out glitches, so the figure is low by their share. The power bench adds it, as a stated value, to the analog power. `make syn` now runs this step after the flow.

The block is about 56 um square (design area 1368 um^2 at 47 % utilisation after repair). The run took 2440 s of wall time and 4273 s of CPU (wall_s and cpu_s), of which the detailed router took 21 min and 2465 s, on a machine shared with other runs. The router needed four passes to reach zero violations from 2023 after its first.

![Routed naiphase_ctrl](plots/flow_routed.png)

The plot is bench/plot_flow.py (KLayout, run with `$PYTHON_EXE`) on the flow's final GDS of the same run.

## Run time

Most of the flow's time goes to the detailed router, and most of the router's to its first three passes. Passes 0, 1 and 2 each reroute every net of the block, however few violations the pass before left, and on naiphase_ctrl after repair (13,341 instances, 14,273 nets and 39,365 cell pins) each costs 4 to 10 CPU-minutes. Only the later passes work on the violations alone, and this block is clean after pass 3. Pin access is worked out twice, before global routing and again in the detailed router, at about 4 CPU-minutes each time. Together this is about 60 % of the flow's CPU, and it follows the size of the netlist, not congestion.

The block is not congested, so neither the floorplan nor the pins hold the router up. The global router uses 28 % of the capacity of M2, 24 % of M3, 4 % of M4 and almost nothing above, with no overflow. Of the 2023 violations after the first pass, 1582 are on M1 and M2 where the cells' pins are reached (end-of-line keep-outs, spacing and shorts), as usual with the asap7 cells, and three passes clear them. The flow's pin placer puts the 50 I/O pins on M4 and M5, 38 of them on the bottom edge between 14 and 32 um. Their nets come to about 1 mm (half-perimeter) of the 46 mm that the global router lays, so a pin constraint has almost nothing to shorten. Spreading the cells and taking M6 and M7 from the signal layers left the cost of a pass where it was (flow failure notes).

What can be cut is the CPU spent around the router. Pin access and the router's passes keep both threads busy (1.9 to 2.0 CPU-seconds a second in the whole passes). The other steps are mostly the timer and the repair, which are no faster with a second thread and spend about half as much CPU again in it. For example, a short script that reads the block after CTS, updates the placement parasitics and the worst slack five times and runs repair_design took 19.4 s of wall and 19.0 s of CPU with `openroad -threads 1`, and 23.1 s and 27.7 s with `-threads 2`. flow/run.sh therefore gives the route step (`make route`, global and detailed routing) NUM_CORES threads, two unless set, and every other step one. The thread count does not change the result: the placement and CTS repair summaries, the router's violations after every pass and every figure of the bench are the same as with two threads everywhere. More threads should cut the router's wall time about in proportion at the same CPU, but only two were measured.

### Runs

Each run is `signoff sim signoff/naiphase.toml flow --out build/RUN` on 36a6b87, with the flow bench entry of da3c782 back in signoff/naiphase.toml and the change of its row. The machine has 8 cores and was shared with other work at a load between about 1 and 9. The router's passes, which were identical in base and threads, cost up to 9 % more CPU in one run than in the other, so differences of that size between runs are noise.

| Run | Change | cpu_s | wall_s | Violations after each router pass |
|---|---|---|---|---|
| base | flow/run.sh and flow/config.mk of 36a6b87, two threads in every step | 2936 | 1691 | 2023, 233, 98, 0 |
| threads | one thread outside the route step | 3037 | 2006 | 2023, 233, 98, 0 |
| final | as threads, on a quieter machine | 2771 | 1696 | 2023, 233, 98, 0 |
| density | PLACE_DENSITY 0.50, two threads in every step | 3278 | 2098 | 1689, 183, 82, 5, 5, 0 |
| layers | as threads, with MAX_ROUTING_LAYER M5 | 2854 | 1768 | 1970, 235, 143, 5, 0 |

Every run gave a period of 4.0 ns, a derate of 5 %, and no router or antenna violation (route_violations 0). The slacks, in ns:

| Run | setup_slack slow | setup_slack fast | hold_slack slow | hold_slack fast |
|---|---|---|---|---|
| base, threads, final | -2.120 | -0.196 | 0.044 | 0.021 |
| density | -2.148 | -0.212 | 0.045 | 0.022 |
| layers | -2.123 | -0.202 | 0.042 | 0.021 |

Wall and CPU of each step in seconds, from the flow's logs. Report and power in lock is the bench's total less the flow's steps, which is mostly flow/report.tcl and the simulation in lock.

| Step | base | threads | final | density | layers |
|---|---|---|---|---|---|
| Synthesis | 44 / 46 | 50 / 45 | 43 / 45 | 48 / 42 | 54 / 52 |
| Floorplan | 49 / 77 | 59 / 53 | 52 / 52 | 64 / 73 | 64 / 64 |
| Placement | 123 / 169 | 138 / 124 | 115 / 115 | 130 / 166 | 157 / 156 |
| CTS | 94 / 192 | 142 / 125 | 126 / 126 | 142 / 278 | 141 / 140 |
| Global route | 215 / 436 | 289 / 477 | 228 / 469 | 306 / 435 | 245 / 497 |
| Detailed route | 902 / 1743 | 1000 / 1895 | 876 / 1708 | 1087 / 1961 | 877 / 1717 |
| Fill and final report | 65 / 69 | 84 / 84 | 61 / 61 | 80 / 89 | 58 / 58 |
| Report and power in lock | 200 / 204 | 242 / 234 | 195 / 196 | 242 / 234 | 173 / 172 |
| Whole bench | 1691 / 2936 | 2006 / 3037 | 1696 / 2771 | 2098 / 3278 | 1768 / 2854 |

The router's passes in base, as the router reports them:

| Pass | Violations after it | CPU | Wall |
|---|---|---|---|
| pin access | | 3:48 | 1:54 |
| 0 | 2023 | 8:55 | 4:32 |
| 1 | 233 | 10:06 | 5:09 |
| 2 | 98 | 4:47 | 2:28 |
| 3 | 0 | 0:54 | 0:35 |

Against base, final spends 146 CPU-seconds less before routing (338 against 484) and 26 s more wall there, because CTS itself gains from a second thread. The whole bench takes 2771 s of CPU and 1696 s of wall (46 CPU-minutes and 28 minutes), of which the route step is 2177 s of CPU. Its time is therefore bounded by the router's three whole passes and the two pin access runs, which grow with the netlist and not with anything the floorplan sets.

In CI's `.ci/run` of 67a8a8d the bench took 2551 s of CPU and 76 minutes of wall time, at the same low priority as
every bench but the loop's, beside the whole sign-off run and two to three cores of other work. It finished last, and
its wall time there is set by its share of the cores, not by the router. The bench now keeps the loop bench's priority, because
its chain of steps is as long as the loop bench's transistor run or longer. On 1bdc840, with the route step on two
threads and every other step on one, it gave every figure of the results above again (setup 0.0424 / 0.8159 ns, hold
0.0444 / 0.0223 ns, 0 route violations, 1.58 mW in lock) in 4881 s of CPU and 2954 s of wall, with four to seven other
runs on the machine's eight cores (`signoff sim signoff/naiphase.toml flow`). In CI's `.ci/run` of 113b024, at that priority
beside the whole sign-off run, it took 3886 s of CPU and 43 minutes of wall, and the run ended after 52 minutes with
the model bench last.
