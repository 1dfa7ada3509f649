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

RESULTS_TABLE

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
