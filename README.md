# naiphase

naiphase is an all-digital PLL for ASAP7 (predictive low-threshold FinFET models). It multiplies a 250 MHz reference
by N = 14 to 19 and gives eight CML phases, 45 degrees apart, at 3.5 to 4.75 GHz for the samplers of four receive
lanes. It runs from one 0.7 V supply (plus or minus 5%) over -20 to 110 C. The lanes sit beside busy logic, so the
oscillator is biased against the supply that each of its devices sits on: loads from vdd, tails from vss. The loop
locks on a TDC threshold and drives the fine DAC through a first-order sigma-delta modulator.

This revision is the first closed loop. Every analog block is on transistors, the tracking logic is SystemVerilog
co-simulated in ngspice through d_cosim and Verilator, and the loop locks at the typical corner from preset codes.
Band search, gain normalisation, lock detection, the model, the noise budget and the flow come later
(`signoff/pending` lists every part that is not built and every row that is not met).

## Block diagram

```
fref ─► fref_buf ─┬──────────────────────────────► clk of the logic (250 MHz)
                  ├─► saff x4 ◄── phases 0..7 ───► s[3:0]
                  └─► retimer ◄── dco_clk ───────► ckr
 phase 0/4 ─► div2_latch x2 ─► counter ─► count_reg (on ckr) ─► count[4:0]

                 naiphase_ctrl (SystemVerilog, clk = fref)
        decode, phase accumulator, PI filter, sigma-delta, registers,
              sequencer (run from preset codes, hold, power-down)
                 │ band[4:0]  fine[6:0]  trim[3:0]  dco_en
ctat_ref ─► band_dac ─► vbn, vbc (bypassed to vss) ─┐
            fine_dac ─► vfp, vfn                    ├─► dco_ring (4 x dco_cell)
            load_bias ─► vbp (bypassed to vdd) ─────┘         │ 8 ring nodes
                                          phase_buf x4 ◄──────┘
                                          phases 0..7 ─► lanes, saff, div2, cml2cmos
```

## Results

Every figure below comes from transistors (schematic with estimated wire loads, parallel instances merged) or from
the RTL, never from a model, since the model is not built yet. Each names the run that made it. `signoff run` in CI
reprints all of them at every corner. Corners: tt (0.70 V, 25 C), ss (0.665 V, 110 C, passives 1.2), ff (0.735 V,
-20 C, passives 0.8).

| Row | Limit | tt | ss | ff | Source and run |
|---|---|---|---|---|---|
| range_low, band 0 at fine 0 | at most 3.5 GHz | 3.116 | 3.168 | 3.163 | transistors, DCO bench (1) |
| range_high, band 31 at fine 127 | at least 4.75 GHz | 5.274 | 5.136 | 5.480 | transistors, DCO bench (1) |
| band_overlap | at least 3.5% | 6.82 | 7.18 | 7.16 | transistors, DCO bench (1) |
| drift over -20 to 110 C, after trim | at most 1.5% | 0.42 | 0.34 | 0.44 | transistors, DCO bench (1) |
| trim code chosen | | 6 | 11 | 0 | transistors, DCO bench (1) |
| fine_rises, bands where f falls with fine code | 0 | 0 | 0 | 0 | transistors, DCO bench (1) |
| tail / cascode margin at the crossing, band 31, fine 127 | at least 0 mV | 20.0 / 32.2 | 14.5 / 19.6 | 21.8 / 62.9 | transistors, DCO bench (1) |
| lock_typical and lock, settle time from the start of tracking | at most 250 ns | 36.1 | 52.1 | not run whole (2) | transistors with the logic co-simulated, loop bench (3) |
| lock_boundary, mean phase error in lock | within 15.6 ps | -4.2 | -7.6 | | loop bench (3) |
| lock_counts, cycles after settling without N phase-4 edges | 0 | 0 | 0 | | loop bench (3) |
| Wander after settling, peak to peak (noiseless run, not random jitter) | | 46.2 ps | 43.4 ps | | loop bench (3) |
| CPU of the 500 ns loop run, one thread (20 ns slice projected 1229 and 1232 s) | | 1165 s | 1079 s | | loop bench (3) |
| tdc_decode, decode errors with fref swept over DCO periods | 0 | 0 | 0 | 0 | transistors, TDC bench (4) |
| saff_delay | at most 60 ps | 39.3 | 44.1 | 24.1 | transistors, TDC bench (4) |
| ckr_delay / count_valid | 0.65 / 0.70 ns | 0.563 / 0.608 | 0.599 / 0.662 | 0.539 / 0.573 | transistors, TDC bench (4) |
| Supply-induced jitter, 5 mV at 100 MHz, open loop | at most 4 ps | 8.2 | 8.6 | 8.0 | transistors, pushing bench (5); not met |
| logic_reset, unknown output bits after reset | 0 | 0 | | | RTL in Icarus, logic bench (6) |
| entry_boundary, RTL entries from the eight fractions not ending on the 3/4 boundary | 0 | 0 | | | RTL in Icarus, logic bench (6) |

Runs:
1. The dco bench of CI's `signoff run signoff/naiphase.toml` on a clean clone of this revision (also
   `signoff sim signoff/naiphase.toml dco --corner tt` before it, with the same figures).
2. At ff the loop deck stops in ngspice on a 6e-24 s time step before tracking begins, at 57 ns and, with the reference
   started 1.7 ps later, at 81 ns (doc/failures/loop.md). An earlier ff netlist, before the last reference and sampler
   changes, settled in 192.1 ns (doc/loop.md). The row is open in `signoff/pending`.
3. The loop bench of the same CI run (the tt figures also came from `signoff sim signoff/naiphase.toml loop --corner tt`).
4. The tdc bench of the same CI run.
5. `NAIPHASE_CORNER=<corner> python3 bench/pushing.py`, before the drift change to the reference (doc/pushing.md).
6. The logic bench of the same CI run.

Not built or not met yet: the model (bandwidth, peaking, lock time, supply-induced jitter, model agreement), the noise
budget, the mismatch and power benches, the flow of the logic, band search, gain normalisation, lock detection and
the rest of the sequencer, and the faults. `signoff/pending` gives each with its reason.

![Tuning curves](doc/plots/tuning_tt.png)
![Lock transient](doc/plots/lock_tt.png)

The two plots are generated by bench/plot_tuning.py and bench/plot_lock.py from the tt runs of notes 1 and 3.

## Set-up and use

The project needs the sign-off command `signoff`, which is installed on the design machines together with ngspice,
Verilator, Icarus Verilog, Yosys and the ASAP7 kit under `$PDK_ROOT`. Only a run whose last line reads SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

On a fresh machine two commands do all the set-up and run the work:

```
make loop            # installs what is missing, then the closed loop at tt (make loop N=16 CORNER=ss)
make test            # installs what is missing, then the tests
```

Other targets: `make dco CORNER=ff` (tuning curves, trim search, drift and margins), `make build` (logic lint and
compile, co-simulation library), `make signoff` (the whole sign-off run, as CI does it), `make pending`. The targets
`model`, `budget`, `syn` and `wire2x` are not built yet and say so.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | The fifteen cells, one a file, and the dco, tdc and top levels. The DCO cells are written by spice/make_dco_cells.py |
| rtl/ | naiphase_ctrl and its modules |
| bench/ | Bench scripts run by signoff (dco, tdc, loop, logic), the pushing and reference benches, measurement code, plot scripts, the co-simulation wrapper and behavioural bring-up stand-ins (bench/behav, never cells) |
| tb/ | SystemVerilog testbenches of the logic |
| tests/ | pytest tests of the measurement code, the merge of parallel instances, the logic and the co-simulation |
| signoff/ | Configuration, the locked limits copy, the pending list |
| doc/ | Design notes of each block, the design review table, the failure notes (doc/failures) and plots |
