# naiphase

naiphase is an all-digital PLL for ASAP7 (predictive low-threshold FinFET models). It multiplies a 250 MHz reference
by N = 14 to 19 and gives eight CML phases, 45 degrees apart, at 3.5 to 4.75 GHz for the samplers of four receive
lanes. It runs from one 0.7 V supply (plus or minus 5%) over -20 to 110 C. The lanes sit beside busy logic, so the
oscillator is biased against the supply that each of its devices sits on: loads from vdd, tails from vss. The loop
locks on a TDC threshold and drives the fine DAC through a first-order sigma-delta modulator.

This revision calibrates itself. The logic searches the band by counting, normalises the fine DAC step, detects
lock and loss of lock, and switches to lock-state gains in lock. A real-number SystemVerilog model of the analog blocks
wraps the real logic for top-level simulation (`make model`). Every analog block is on transistors, and the closed loop
on transistors co-simulates the logic through d_cosim and Verilator. The logic goes through the stock OpenROAD
flow (`make syn`). The noise budget estimates the integrated jitter from the DCO's measured noise and the model
in lock. The mismatch bench runs outside CI's sign-off run, and so does `make wire2x`, which
reruns every bench that carries wire loads with those loads doubled. `signoff/pending` lists every part that is not
built and every row that is not met, each with its reason.

## Block diagram

```
fref ─► fref_buf ─┬──────────────────────────────► clk of the logic (250 MHz)
                  ├─► saff x4 ◄── phases 0..7 ───► s[3:0]
                  └─► retimer ◄── dco_clk ───────► ckr
 phase 0/4 ─► div2_latch x2 ─► counter ─► count_reg (on ckr) ─► count[4:0]

                 naiphase_ctrl (SystemVerilog, clk = fref)
   decode, phase accumulator, PI filter with gear shift, sigma-delta,
   band search, gain normalisation, lock detection, sequencer, registers
                 │ band[4:0]  fine[6:0]  trim[3:0]  dco_en
ctat_ref ─► band_dac ─► vbn, vbc (bypassed to vss) ─┐
            fine_dac ─► vfp, vfn                    ├─► dco_ring (4 x dco_cell)
            load_bias ─► vbp (bypassed to vdd) ─────┘         │ 8 ring nodes
                                          phase_buf x4 ◄──────┘
                                          phases 0..7 ─► lanes, saff, div2, cml2cmos
```

## Results

Each figure names its source (transistors as a schematic with estimated wire loads and parallel instances merged, the
RTL, or the model) and the run that made it. `signoff run signoff/naiphase.toml` in CI reprints every row at every
corner. Corners: tt (0.70 V, 25 C), ss (0.665 V, 110 C, passives 1.2), ff (0.735 V, -20 C, passives 0.8).

| Row | Limit | tt | ss | ff | Source and run |
|---|---|---|---|---|---|
| range_low, band 0 at fine 0 | at most 3.5 GHz | 3.096 | 3.165 | 3.138 | transistors, DCO bench (1) |
| range_high, band 31 at fine 127 | at least 4.75 GHz | 5.221 | 5.123 | 5.393 | transistors, DCO bench (1) |
| band_overlap | at least 3.5% | 5.73 | 6.47 | 5.56 | transistors, DCO bench (1) |
| drift over -20 to 110 C, after trim | at most 1.5% | 0.29 | 0.78 | 0.78 | transistors, DCO bench (1) |
| trim code chosen | | 6 | 10 | 1 | transistors, DCO bench (1) |
| fine_rises, bands where f falls with fine code | 0 | 0 | 0 | 0 | transistors, DCO bench (1) |
| tail / cascode margin at the crossing, band 31, fine 127 | at least 0 mV | 23.7 / 29.8 | 18.2 / 16.0 | 24.4 / 62.0 | transistors, DCO bench (1) |
| Supply pushing of the dco level on earlier cells, static / at 100 MHz (plan 500 MHz/V) | | 161 / 596 MHz/V (earlier cells) | 337 / 246 (earlier cells) | 248 / 561 (earlier cells) | transistors, pushing bench (2), every column on cells that predate the present reference and DAC cells and not rerun on them |
| Supply-induced jitter, 5 mV at 100 MHz, open loop, on the same earlier cells | | 2.30 (earlier cells) | 0.94 (earlier cells) | 2.20 (earlier cells) | transistors, pushing bench (2), not rerun on the present cells; the specification's supply row is the model bench's supply_jitter on the present cells, in the model bench's table below |
| Bias-line noise of the DCO, L(1 MHz) / white FM (plan -91 dBc/Hz) | | -64.5 dBc/Hz / 0.84 kHz/rtHz | -62.8 / 1.02 | -65.0 / 0.79 | transistors, .noise of the lines at the 4 GHz codes, model bench (7); not met against the plan |
| rms_jitter, integrated jitter 10 kHz to 100 MHz at N = 16 (estimate) | at most 5 ps | 21.2 | 24.1 | 19.8 | transistors (ISF and .noise of the DCO) and the model in lock, budget bench (9); not met, the bias lines leave 19.2 to 23.3 ps of it |
| tdc_decode, decode errors, fref swept over DCO periods at 3.1, 3.5, 4.0 and 5.4 GHz | 0 | 0 | 0 | 0 | transistors, TDC bench (3) |
| saff_delay | at most 60 ps | 39.0 | 44.7 | 26.1 | transistors, TDC bench (3) |
| ckr_delay / count_valid, 3.5 to 5.4 GHz | 0.65 / 0.70 ns | 0.599 / 0.612 | 0.626 / 0.659 | 0.585 / 0.602 | transistors, TDC bench (3) |
| count_slack_low, count at the capture edge less setup and 5% derate, 3.1 GHz | at least 0 ns | 0.996 | 0.960 | 1.010 | transistors, TDC bench (3) |
| phase_spacing, worst adjacent spacing error at 4 GHz over 20 seeds, 10 mV a device | at most 3.0 ps | 8.755 | 8.006 | 10.803 | transistors, every parallel instance a device, mismatch bench (10), outside CI; not met, the ring's and buffers' loads, tails and pairs set the error (doc/mismatch.md) |
| lock_typical and lock, settle time from the start of tracking | at most 250 ns | 136.1 | 136.1 | 144.1 | loop bench (4), settling run of the two-run form (stand-in DCO and TDC fitted at the corner, logic co-simulated) |
| Time to half a TDC step of the final value (printed) | | 164.1 | 152.1 | 168.1 | loop bench (4), settling run |
| settle_drift, mean error of the last 16 edges against the 16 before | within 2 ps | 1.84 | -1.67 | 2.27 (not met) | loop bench (4), settling run with the stand-in TDC's delays measured at the corner (-0.87 at ff with the stated delays) |
| lock_counts, cycles without N phase-4 edges: two before the step, every one after the error is within a TDC step of a lock point | 0 | 0 (18 counted) | 7 of 22 (not met) | 0 (14 counted) | loop bench (4), transistor run; at ss the step read past the wrap with the count one low and the loop ran seven DCO cycles away (doc/failures/loop.md) |
| lock_boundary, mean phase error in lock | within 15.6 ps | 5.83 | 4.91 | 3.32 | loop bench (4), settling run |
| check_entry, transistor run's error at the first tracking read, placed by an entry run | within 15.6 ps | -0.2 | 9.4 | -5.0 | loop bench (4), transistor run |
| check_correction, fall of the error held by the count within ten cycles of the 150 ps step | at least 75 ps | 129.4 (step read 137.7) | 15.0 (not met, step read 136.2) | 109.0 (step read 171.9) | loop bench (4), transistor run |
| Wander after settling, peak to peak (noiseless run, not random jitter) | | 35.2 ps | 36.1 ps | 35.4 ps | loop bench (4), settling run |
| model_agreement, step IAE over 100 ns of the model against the transistors | at most 20% | 5.6 (5346 against 5648 ps ns) | 93.8 (not met, 97379 against 6005) | 19.6 (6526 against 5244) | loop bench with the model at the transistor's entry read and the measured DAC pole (4), transistor run |
| CPU of the loop's transistor runs, one thread each: entry run, transistor run (134 ns), whole bench | | 172, 1141, 1916 s | 135, 863, 1638 s | 225, 1323, 2182 s | loop bench (4) on this machine, the three corners side by side with other work |
| power at 4.75 GHz, all eight phases loaded: ring 1.81, phase buffers 3.38, TDC, counter, retimer and converters 0.28, references, DACs and bias 0.32 mW, plus the logic's 1.58 mW, the flow's power in lock on the routed logic of the restructured datapath (stated in the bench; OpenSTA's default activities give 93.8 mW, an upper bound, not used) | at most 32 mW | 7.36 | | | transistors, power bench (8) on the revision that lands the restructured datapath, trim 6, band 25, fine 74, ring at 4.739 GHz; CPU 240 s |
| Doubled wire load (wire = 2): the rows of the dco, tdc, loop, model, power and budget benches at every corner | the rows' limits | tdc rows give no figure | tdc rows give no figure; model_agreement 29.9 % | settle_drift 2.31 ps | `make wire2x` (12), each row from the same source as its row above, the whole table in doc/wire2x.md; every other row holds |
| logic_reset, unknown output bits after reset in each of the 11 sequencer states | 0 | 0 | | | RTL in Icarus, logic bench (5) |
| entry_boundary, RTL entries from the eight fractions off the 3/4 boundary | 0 | 0 | | | RTL in Icarus, logic bench (5) |
| rtl_cases, failed RTL loop and calibration cases around the behavioural DCO | 0 | 0 | | | RTL in Icarus, logic bench (5) |
| logic_bench, failed cases of the bench around the model | 0 | 0 | | | model with the RTL in Verilator, logic bench (5) |
| lock_time from reset release, N = 14 / 16 / 19 (band-boundary case 1.55) | at most 3 us | 1.67 / 1.56 / 1.62 | | | model, design parameter set (6) |
| bandwidth in lock, 1 ps of modulation, N = 14 / 16 / 19 | 6 to 14 MHz | 9.16 / 7.86 / 7.37 | | | model, design parameter set (6) |
| peaking in lock, N = 14 / 16 / 19 | at most 2 dB | 0.75 / 1.60 / 1.68 | | | model, design parameter set (6) |
| supply-induced jitter, closed loop, N = 16, at 596 MHz/V | at most 4 ps | 2.21 | | | model, design parameter set (6), not a corner |
| Settling to half a TDC step over the eight entry fractions, N = 16, noise off | | at most 176 ns | | | model, design parameter set (6) |
| Model CPU per simulated microsecond | | 0.023 to 0.033 s | | | model (6), against about 3900 s for the transistor loop |
| flow_period / flow_derate, clk period and on-chip derate of the routed logic | at most 4.0 ns / at least 5% | 4.0 / 5.0 | | | flow bench (11), asap7 LVT, slow and fast corners in one run |
| setup_slack, worst of slow / fast | at least 0 ns | 0.042 (0.042 / 0.816) | | | flow bench (11) on 1bdc840, restructured loop datapath with calibration on a registered copy of the read; -2.120 on da3c782's straight datapath |
| hold_slack, worst of slow / fast | at least 0 ns | 0.022 (0.044 / 0.022) | | | flow bench (11) on 1bdc840 |
| route_violations, router and antenna | 0 | 0 | | | flow bench (11) |
| Power of the logic at 250 MHz, typical Liberty: in lock at N = 16 (gate-level activity of the routed netlist), and with OpenSTA's default activities | | 1.58 mW in lock; 93.8 mW default | | | flow bench (11) and flow/lock_power.sh on its routed run, on 1bdc840; the default activities are an upper bound, not used |

The model rows of the specification (bandwidth, peaking, lock_time, supply_jitter) are measured by the model bench at
each corner, on parameters that it characterises afresh from the transistors (7). On each corner's own parameters, in
CI's run of 113b024:

| Model bench, own corner parameters | Limit | tt | ss | ff |
|---|---|---|---|---|
| lock_time, worst over N = 14, 16, 19 and the band-boundary case | at most 3 us | 1.754 | 1.774 | 1.714 |
| supply_jitter, N = 16 | at most 4 ps | 2.416 | 1.918 | 3.914 |
| bandwidth, N = 14 / 16 / 19 | 6 to 14 MHz | 4.42 / 10.91 / 4.64 | 4.30 / 11.22 / 4.43 | 4.06 / 10.73 / 4.86 |
| peaking, N = 14 / 16 / 19 | at most 2 dB | 5.22 / 5.40 / 2.97 | 5.82 / 5.98 / 3.18 | 5.21 / 4.44 / 2.90 |
| decode_step assertions over the bench's model runs | 0 | 0 | 0 | 0 |
| L(1 MHz) of the DCO, from the bias lines' white FM (plan -91 dBc/Hz) | | -64.5 | -62.8 | -65.0 |

lock_time and supply_jitter are met at every corner, supply_jitter at ff within about 2 % of the 4 ps limit, and
bandwidth and peaking are not. The bias lines' noise, 26 to 28 dB above the plan, lowers the bang-bang gain, so the
lock-state ratio sits at its ceiling and the loop still falls short of 6 MHz at N = 14 and 19 with 3 to 6 dB of
peaking (doc/model_characterisation.md, Results). The design-set figures above are not a corner, and they are not the
rows.

The datasheet (doc/datasheet.md) gathers every row with its source and run, the interface timing, the power
breakdown, the noise budget, the logic flow and the crossings. The crossings of the specification's ranges (slow and
cold, fast and hot at low supply, passives against transistors) ran once outside CI on the dco and tdc benches, and
every row held there but the ring's tail cascode margin at band 31, fine 127 (signoff/pending,
crossing_cascode_margin).

`make wire2x` (12) writes doc/wire2x.md, every row at wire 1 and 2 with both margins, and each row's worst case into
the datasheet. CI does not run it, because it takes about twice CI's time. With the wire load doubled the tdc bench
gave no figure at tt and ss on 282ae8f, where the retimer's runt on ckr became a second edge, settle_drift
missed at ff (2.31 ps against 2) and model_agreement at ss (29.9 % against 20), and every other row held. The
retimer's wider stage 2 has since landed, and the tdc bench alone with wire = 2 then met every row at every corner
but the sampler delay at ss (67.95 ps against 60, doc/tdc.md); `make wire2x` was not rerun. The misses are listed in
signoff/pending.

Runs:
1. The dco bench of CI's `.ci/run` on a clean clone of d66b225 (doc/dco.md); `signoff sim signoff/naiphase.toml dco
   --corner <corner>` runs it alone.
2. `NAIPHASE_CORNER=<corner> python3 bench/pushing.py dco` (doc/pushing.md) on cells that predate the present
   reference and DAC cells, and not rerun on them: the tt column after the bias chain at four times the current, ss
   and ff before it and before the start-up change of the band DAC. The bias chain change took tt from 161 / 390 MHz/V
   and 1.51 ps (doc/failures/bias_noise.md).
3. The tdc bench of CI's run of d66b225 on the smooth phase source (doc/tdc.md); `signoff sim
   signoff/naiphase.toml tdc --corner <corner>` runs it alone.
4. `signoff sim signoff/naiphase.toml loop --corner <corner>` on 712b724, one corner at a time in a clone (CI's
   `signoff run` reprints it), N = 16, codes from the bench's own trim search (tt trim 6, band 12, fine 76, GAIN 74;
   ss trim 10, band 12, fine 72, GAIN 79; ff trim 1, band 11, fine 65, GAIN 74). Every corner takes the two-run form:
   a settling run of 316 ns on the stand-in DCO and TDC fitted at the corner, and a transistor run from preset codes
   and voltages (the dco level and the reference buffer at their operating points), with a charge tolerance of
   1e-16 C. An entry run of the same deck sets the transistor run's fine code (76, 68 and 69) and the reference's
   delay so that its first tracking read falls on the lock point; the run takes the 150 ps step on the third
   reference edge after the entry and ends 100 ns after it. A burst on the co-simulation wrapper's boot input clocks
   the logic's reset, writes and bias wait before the first reference edge, so tracking begins on reference edge 4
   (doc/loop.md, doc/failures/loop.md).
5. `signoff sim signoff/naiphase.toml logic` (doc/logic.md).
6. `make model N=<n> PARAMS=tests/cases/model_design.params` (doc/model.md).
7. The model bench of `.ci/run` on a clean clone of d66b225 (`signoff sim signoff/naiphase.toml model --corner
   <corner>` runs it alone; doc/model_characterisation.md). model/params/<corner>.params are the files that the bench
   wrote in an earlier CI run of the same circuits and model, and `make model CORNER=<corner>` runs them.
8. The power bench of `make wire2x` on 282ae8f at wire = 1 (doc/power.md); `signoff sim signoff/naiphase.toml power
   --corner tt` runs it alone. The row is at tt only, and the logic's share is stated (signoff/pending,
   power_logic_stated).
9. `signoff sim signoff/naiphase.toml budget --corner <corner>` on 0c068c5 (doc/budget.md), about 900 s of CPU a
   corner on two cores. The phase noise by source at the worst corner is doc/plots/budget_worst.png.
10. `make mismatch CORNER=<corner>` on 15beb33 at tt and ss and on ddc21b6 at ff (doc/mismatch.md), three seeds at
    a time; CPU 1721 / 1351 / 2098 s at tt / ss / ff. The bench is not in CI's sign-off run (signoff/pending,
    phase_spacing).
11. `signoff sim signoff/naiphase.toml flow` on 36a6b87 with the bench listed and flow/run.sh's thread counts of
    this revision, whose RTL is the same (doc/flow.md, Run time), the stock OpenROAD flow of `$FLOW_HOME` on asap7 with
    two threads for routing and one for every other step; 1696 s wall and 2771 s CPU. The flow bench is part of
    CI's sign-off run. The power in lock is flow/lock_power.sh on the routed results, 1.017 mW.
12. `make wire2x` on 282ae8f (doc/wire2x.md): both sign-off runs of every bench at every corner, about an hour each on
    eight cores, 26496 s of the benches' CPU at wire 1.

![Tuning curves](doc/plots/tuning_tt.png)
![Closed-loop transfer in lock, model](doc/plots/model_transfer_design_set.png)
![Lock from reset release, model](doc/plots/model_lock_design_set.png)

The tuning curves (bench/plot_tuning.py) come from an earlier tt run of the DCO bench, before the DAC cascodes, and
the model plots from bench/plot_model.py on the design parameter set. The transistor lock transient of the first
loop is in doc/plots/lock_tt.png (bench/plot_lock.py).

## CI time

CI's `.ci/run` of 113b024 on a clean clone took 52 minutes 22 s on this machine's eight cores with nothing else
running. Every bench at every corner starts at once, the loop and flow benches at normal priority and every other
bench below them, so the wall time of a bench below is its time beside all the others, from its run folder's first
and last write. The spec check took 2917 s, the faults 201 s after it, and the tests (529) ran beside the sign-off run
at a lower priority in 38 minutes. The benches' CPU came to 22744 s (379 minutes), so eight cores need at least 47
minutes for them. That run ended SIGNOFF FAIL on the faults alone (sticky_gear_shift, now pending with the logic
bench's miss). CI's run of 67a8a8d, with the flow at the lower priority and other work beside it, took 82 minutes. CI's run of 1dcdca4,
with the fault listed, ended SIGNOFF OPEN (exit 0) in 59 minutes 28 s and 463 user CPU-minutes, with the same loop
and flow figures. Its spec check took 3356 s, the benches 9 to 25 % more CPU than in the table, and the flow 4406 s.

| Bench | Corners | CPU a corner (s) | Wall a corner (min) |
|---|---|---|---|
| dco | tt, ss, ff | 425, 425, 448 | 25, 25, 26 |
| tdc | tt, ss, ff | 1969, 1918, 1999 | 45, 41, 29 (ff started when a slot of `-j 16` freed) |
| model | tt, ss, ff | 1691, 1680, 1732 | 49 |
| budget | tt, ss, ff | 536, 529, 546 | 43 |
| power | tt | 186 | 23 |
| logic | tt | 186 | 4 |
| loop, entry run and the transistor run with the step | tt, ss, ff | 1536, 1265, 1787 | 24, 19, 28 |
| flow | one run | 3886 | 43 |

## Set-up and use

The project needs the sign-off command `signoff`, which is installed on the design machines together with ngspice,
Verilator, Icarus Verilog, Yosys and the ASAP7 kit under `$PDK_ROOT`. Only a run whose last line reads SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

On a fresh machine two commands do all the set-up and run the work:

```
make loop            # installs what is missing, then the closed loop at tt (make loop N=16 CORNER=ss)
make test            # installs what is missing, then the tests
```

Other targets: `make dco CORNER=ff` (tuning curves, trim search, drift and margins), `make model N=16 CORNER=ss`
(the real-number model around the logic on model/params/ss.params, or on another set with PARAMS=FILE), `make build`
(logic lint and compile, co-simulation library), `make signoff` (the whole sign-off run, as CI does it),
`make pending`, `make budget CORNER=ss` (the noise budget at one corner through signoff, an estimate,
doc/budget.md), `make mismatch CORNER=ss` (the phase spacing over 20 seeds, outside the sign-off run,
doc/mismatch.md), `make syn` (the logic through the stock OpenROAD flow of `$FLOW_HOME` on asap7, with the
flow bench's figures; about 45 minutes on two cores, results in build/syn) and `make wire2x` (every bench with
wire loads at every corner with wire 1 and 2, about twice CI's time, doc/wire2x.md).

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | The fifteen cells, one a file, and the dco, tdc and top levels. The ring cells, load_bias and the dco level are written by spice/make_dco_cells.py |
| rtl/ | naiphase_ctrl and its modules |
| flow/ | The OpenROAD flow's design configuration, SDC and report script for naiphase_ctrl, flow/run.sh and the synthesis-only timing check flow/synth_check.sh |
| model/ | Real-number SystemVerilog model of the analog blocks, and the characterised parameter sets (model/params) |
| budget/ | The noise budget's equations and its plot script |
| bench/ | Bench scripts run by signoff (dco, tdc, model, loop, logic, power, budget), the pushing and reference benches, measurement code, plot scripts, the co-simulation wrapper, the logic's comparison with an earlier revision (bench/ctrl_compare.py) and behavioural bring-up stand-ins (bench/behav, never cells) |
| tb/ | SystemVerilog testbenches of the logic and the model |
| tests/ | pytest tests of the measurement code, the merge of parallel instances, the logic, the model and the co-simulation; test inputs in tests/cases, planted faults in tests/faults |
| signoff/ | Configuration, the locked limits copy, the pending list |
| doc/ | Design notes of each block, the design review table, the failure notes (doc/failures) and plots |
