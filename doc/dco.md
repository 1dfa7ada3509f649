# DCO

The DCO is a four-stage differential ring of delay cells, followed by four phase buffers of the same cell. Its frequency is set by the cell current, which comes from the CTAT reference through the band DAC, and by a fine DAC that moves part of a fixed current from each cell's latch to its input pair. Every bias line is referenced to the supply that its devices sit on: the load gate vbp is generated against vdd and bypassed to vdd, and the tail gates vbn, vbc, vfp and vfn are generated against vss and bypassed to vss.

## Delay cell

Each dco_cell contains an NMOS pair on a cascoded tail, a symmetric PMOS load on each side (a diode-connected device in parallel with one biased by vbp, both at twice the minimum length), a cross-coupled NMOS latch with its own tail on vfn, and a fine source on vfp beside the tail. The load gives a swing of vdd minus vbp, and load_bias sets vbp with a diode-connected replica of one side carrying an eighth of the cell's whole current (tail, fine source and latch tail). The swing therefore follows the current and not the supply.

The devices that set the crossings (pair, loads, latch, latch tail and tail) are written as 12 parallel instances. With 10 mV of threshold sigma per device, this cuts a pair's offset from 14 mV to 4 mV and the sigma of an adjacent phase spacing from about 3.7 ps to about 1.1 ps. bench/merge.py fuses each group into one device of the summed fins and junctions for runs without mismatch.

The bias chain's current-setting devices are arrays of parallel instances too (band_dac's input diode, its copy, the PMOS input, offset and units and the tail replica, ctat_ref's mirror, cascodes and CTAT diode, the reference amplifier's followers, pair and mirror load, fine_dac's copy and diodes, and load_bias's replica). A single device there carried the whole offset of 10 mV, and the input diode's copy alone moved the frequency by 29%. These arrays share out the single device's junction areas and perimeters, so they merge back into exactly the device they replace (doc/failures/mismatch.md).

| Device (per cell) | Fins | Length |
|---|---|---|
| Pair, each side | 12 x 18 | 20 nm |
| Load diode and biased half, each side | 12 x 45 each | 40 nm |
| Latch, each side | 12 x 2 | 20 nm |
| Latch tail | 12 x 2 | 20 nm |
| Tail | 12 x 32 | 40 nm |
| Cascode | 288 | 20 nm |
| Fine source | 48 | 40 nm |

The phase buffer is the same cell at twice the size, without latch or fine source. Every ring node sees one pair of the next stage, one buffer pair and one dummy NMOS drain, so all eight nodes carry the same load.

## Bias and DACs

ctat_ref sources iref (40 uA at trim code 8, tt) into the input diode of band_dac. band_dac mirrors it through a PMOS input of 32 fins into one-fin PMOS units of 1.25 uA, with 39 units always on and five binary bits of 1 to 16 units, into a cascoded diode that is an eighth of a ring tail. A ring tail therefore carries 8 x 1.25 uA x (39 + band), which is 390 uA at band 0 and 700 uA at band 31 at trim code 8. The bits switch their units with PMOS switches between the unit and its cascode, where the switch's gate drive is full, and every bit goes through a CMOS inverter first.

The cascode gate vbc comes from a fixed 20-unit copy of iref into a cascode-type diode stacked on a triode device. The triode drop sets the tail's drain voltage, and its size was chosen so that the tail and the cascode keep a positive margin at band 31, fine 127, at the three corners (see Results).

fine_dac copies 4/48 of the band current into a PMOS diode of 169 fins, and steers 127 one-fin units (binary, 1 to 64 fins) between the vfp and vfn diodes, plus 4 units that always go to each side. Since the sum of the two currents is fixed, a higher code moves current from the latch tail to the fine source, and the frequency rises while the load current and the swing stay put.

### Supply rejection

Every PMOS source in the two DACs is cascoded: the band units and offset, the fixed copy that sets vbc and the band DAC's PMOS input (40 nm cascodes with two fins a unit fin), and the fine units and offsets (20 nm, one fin a unit fin). The cascode gates vpc (band_dac) and vpf (fine_dac) are made against vdd by a diode-connected PMOS stacked on a one-fin triode device, whose drop sets the sources' drain-source voltage, and are bypassed to vdd with 0.5 pF. The source drains then follow vdd, so the current no longer rises with the supply through the sources' output conductance. The band DAC's PMOS input N3 takes its gate from below its cascode, so it works at the units' drain voltage and the mirror ratio holds.

The input diode N1 (192 fins at 40 nm) sits near the voltage of the CTAT diode in ctat_ref, so the reference's output cascode works at the same drain voltage as its diode branch (see the reference note). The copies of iref (N2 into the PMOS input, NS into the vpc generator) take their gates straight from the diode, and 1 pF on that node with the diode's own 1/gm (about 0.8 kohm) is the low-pass that keeps some of what the reference's amplifier can't hold at 100 MHz off the band current. A series resistor to the copies' gates would add its thermal noise to the band current (see Noise of the bias lines), and a larger capacitor is charged by iref alone at power-up. N2 is cascoded by NK2 on vnc, a stack of two NMOS diodes at the densities of N1 and NK2 fed by a cascoded two-unit copy, so its drain stays at the input diode's voltage while pd follows vdd. With NK2 off and pd high the stack could rest at zero, so a 500 kohm resistor from vdd into vnc is its start-up (doc/failures/pushing.md).

The bypass of vbn and vbc is 4 pF and that of vfp and vfn 200 fF. The PMOS drains on these nets have their bulk on vdd, and their junction capacitance injects the 100 MHz ripple. With 1 pF and 50 fF the level pushed by 684 MHz/V at 100 MHz at tt, against 176 MHz/V static (doc/pushing.md). A code step from 63 to 64 now kicks vfp by 0.9 mV (2.3 mV with 50 fF) and is within 1 % of its final value after 9.4 ns (6.7 ns with 50 fF), in a scratch transient of the bias blocks at tt.

The enable goes through an inverter in dco_ring that pulls vbn, vbc, vfp and vfn to vss and holds r0n low. With en low, ctat_ref also gives no current. Nothing is switched in the ring's stack.

| Bias line | Set by | Bypass |
|---|---|---|
| vbn | band_dac cascoded diode | 4 pF to vss |
| vbc | band_dac stacked diode | 4 pF to vss |
| vbp | load_bias replica load | 1 pF to vdd |
| vfp, vfn | fine_dac diodes | 200 fF to vss |
| vpc | band_dac, PMOS diode on a triode device | 0.5 pF to vdd |
| vnc | band_dac, two stacked NMOS diodes | 0.2 pF to vss |
| vpf | fine_dac, PMOS diode on a triode device | 0.5 pF to vdd |

### Noise of the bias lines

Every device from the reference to the ring's tails adds its relative current noise to the tail current, and vbn turns
it into frequency at 65 MHz per mV. The relative noise of a mirror stage goes as its gm/I over its current, so the
reference core and its amplifier and the band DAC's input copy run at four times the current the units need (iref 40 uA),
with the fin counts scaled and the resistors divided to keep every node voltage where it was. No resistor sits in series
with a gate in that chain. At tt, band 13, fine 51, trim 6 the lines give 0.83 kHz/rtHz of white frequency noise at
1 MHz, -64.6 dBc/Hz and 2.3 ps of period jitter a cycle (doc/failures/bias_noise.md, which also lists the largest terms).
That is far above the plan's -91 dBc/Hz, and sizing can't close the gap within the bias power.

## Bench

bench/dco.py drives the dco level with DC CMOS levels on every code input. Each phase line carries 24 fF of lane load, and each pair carries one saff, one div2_latch and one cml2cmos_input, as in the tdc level. The ring starts from its balanced DC point with a 30 ps, 100 uA current pulse into r0p, and the frequency is measured from the rising crossings of ph0 against ph4 over the last four periods of a 2.6 ns run, which must agree within 1 %. The margins are taken from the operating point, which is the balanced state of the ring and therefore the crossing.

The trim search first runs trim codes 0, 5, 10 and 15 at band 0, fine 0 and band 31, fine 127, then every code in the bracket where the margin below 3.5 GHz and the margin above 4.75 GHz cross. It keeps the code with the larger of the two lesser margins.

The drift run keeps the chosen trim and takes the band whose line from fine 0 to fine 127 (a straight line between the two curve points) meets 4 GHz nearest fine 64, and that fine code. It runs the dco level at those codes at -20, 25 and 110 C with `.temp` in the deck, so the corner's process, supply and passive scale stay, and prints drift_pct = 100 (f_max - f_min) / f, where f is the frequency at the corner's own temperature. The run at the corner's own temperature is the plain deck. NAIPHASE_WORKERS sets how many ngspice runs the bench keeps going at once (3 by default).

## Results

With the cascoded DACs (section Supply rejection), the 16-fin CTAT diode and Rc at 39k, `signoff sim signoff/naiphase.toml dco --corner <corner>` gave the figures below.

| Figure | tt | ss | ff |
|---|---|---|---|
| trim_code | 7 | 11 | 1 |
| f_low_ghz (band 0, fine 0) | 3.177 | 3.2521 | 3.1256 |
| f_high_ghz (band 31, fine 127) | 5.3478 | 5.2536 | 5.3730 |
| overlap_pct | 5.692 | 6.371 | 5.574 |
| fine_falling_bands | 0 | 0 | 0 |
| tail_margin_mv | 25 | 19.1 | 24.3 |
| cascode_margin_mv | 24.6 | 9.9 | 62.5 |
| drift_f_cold_ghz (-20 C) | 4.0082 | 4.0576 | 4.0117 |
| drift_f_room_ghz (25 C) | 4.0107 | 4.0378 | 4.0219 |
| drift_f_hot_ghz (110 C) | 3.9929 | 4.0049 | 4.0163 |
| drift_pct | 0.444 | 1.318 | 0.255 |

The next table was made before the drift and cascode changes of the next sections, on the uncascoded DACs.

Figures are from transistors (schematic, estimated wire loads, parallel instances merged) and were made by `NAIPHASE_CORNER=<corner> python3 bench/dco.py`. `signoff sim signoff/naiphase.toml dco --corner tt` printed the same tt figures.

| Figure | tt | ss | ff |
|---|---|---|---|
| trim_code | 6 | 11 | 0 |
| f_low_ghz (band 0, fine 0) | 3.119 | 3.232 | 3.138 |
| f_high_ghz (band 31, fine 127) | 5.281 | 5.231 | 5.438 |
| overlap_pct | 6.81 | 7.12 | 7.15 |
| fine_falling_bands | 0 | 0 | 0 |
| tail_margin_mv | 33.2 | 29.0 | 34.1 |
| cascode_margin_mv | 18.5 | 1.2 | 51.6 |
| Drift codes (band, fine) | 12, 63 | 11, 60 | 11, 61 |
| drift_f_cold_ghz (-20 C) | 3.9701 | 3.9285 | 4.0157 |
| drift_f_room_ghz (25 C) | 4.0135 | 3.9437 | 4.0669 |
| drift_f_hot_ghz (110 C) | 4.0833 | 4.0050 | 4.1447 |
| drift_pct | 2.82 | 1.91 | 3.21 |

At trim code 8 and tt the bench gave 3.29 to 5.55 GHz (band 0, fine 0 to band 31, fine 127). At band 16, fine 64, trim 8 and tt the merged and plain netlists ran at 4.477544 and 4.477578 GHz (tests/test_merge.py). At ff the search ends on trim code 0, because even code 0 leaves more room above 4.75 GHz than below 3.5 GHz. The cascode margin at ss (1.2 mV) is the thinnest figure, so moving current into the cascode-gate branch or shrinking its triode device will take it negative.

## Drift over temperature

At fixed codes the frequency rises with temperature at every corner, by 1.9 % (ss) to 3.2 % (ff) over -20 to 110 C, against the 1.5 % allowed, so the reference current does not fall fast enough. We measured the ring's own slope on copies of the cells in which ctat_ref was replaced by a fixed current equal to its value at the corner's temperature, trim and codes (an experiment only, never a cell):

| Corner | Fixed current (uA) | f at -20 / 25 / 110 C (GHz) | Ring slope (ppm/K) | Reference slope (ppm/K) |
|---|---|---|---|---|
| tt | 9.226 | 3.7057 / 4.0135 / 4.7200 | +1860 | -2380 |
| ss | 7.893 | 3.1624 / 3.4163 / 4.0054 | +1820 | -2100 |
| ff | 10.203 | 4.0157 / 4.3655 / 5.1714 | +1950 | -2580 |

The slopes are log slopes between -20 and 110 C. The frequency goes roughly as the 0.7th power of the current, but the exponent falls as the die heats (0.77 at -20 C and 0.67 at 110 C at tt, from pairs of fixed-current runs 5 % apart). A straight power law from the exponent at one temperature therefore underestimates the slope needed. At tt we found the current that holds 4.0135 GHz at each temperature from two fixed-current runs: 10.235, 9.226 and 7.218 uA, a slope of -2690 ppm/K where the reference gives -2380 ppm/K.

The fix steepens the CTAT voltage by moving the diode N28 of ctat_ref further into weak inversion. N29 (the quarter copy that biases the cascodes) and N32 (the start-up release) keep their ratios to the diode, and the five string resistors are scaled by 0.946 to hold the current at a given trim code, because the diode's Vgs falls from 239 to 226 mV at tt. The DCO bench of the CI run with it gave a drift of 0.42, 0.34 and 0.44 % at tt, ss and ff on the uncascoded DACs.

| ctat_ref device | Before | After |
|---|---|---|
| N28, CTAT diode | nfin 16 | nfin 24 |
| N29, cascode bias copy | nfin 4 | nfin 6 |
| N32, start-up release | nfin 8 | nfin 12 |
| R0, R3, R2, R1, R4 (times rscale) | 17.86k, 6.62k, 3.31k, 1.656k, 0.828k | 16.896k, 6.2625k, 3.1313k, 1.5666k, 0.78329k |

The cells no longer carry this change. Once the DACs were cascoded (section Supply rejection) the 24-fin diode overshot, and the CTAT diode is back at 16 fins with the string at its first values (doc/failures/dco.md). The figures below are those of the change on the uncascoded DACs.

With it the reference gives 10.196, 9.218 and 7.163 uA at tt, trim 6 (-2716 ppm/K), and 10.471, 9.564 and 7.676 uA at ss, trim 11 (-2388 ppm/K). A 32-fin diode went too far (-3091 ppm/K at tt). The drift after the trim search, on copies of the cells, came out as follows. Every figure is from transistors.

| Corner | Copy | Trim | Codes (band, fine) | f at -20 / 25 / 110 C (GHz) | Drift (%) |
|---|---|---|---|---|---|
| tt | reference change, N8 at 32 fins, whole bench | 6 | 12, 64 | 4.0003 / 4.0115 / 3.9947 | 0.42 |
| tt | reference change, N8 at 28 fins | 6 | 12, 63 | 3.9981 / 4.0090 / 3.9919 | 0.43 |
| ss | reference change | 11 | 11, 60 | 3.9575 / 3.9418 / 3.9323 | 0.64 |
| ss | reference change, N8 at 28 fins, whole bench | 11 | 12, 69 | 4.0190 / 4.0108 / 4.0059 | 0.33 |
| ff | reference change, N8 at 32 fins | 0 | 11, 61 | 4.0479 / 4.0624 / 4.0396 | 0.56 |
| ff | reference change, N8 at 28 fins | 0 | 11, 61 | 4.0479 / 4.0623 / 4.0395 | 0.56 |

The trim codes did not move. At tt the whole bench with a 32-fin N8 gave 3.115 to 5.274 GHz, 6.82 % overlap and no falling band. With a 28-fin N8 the trim search gave 3.115 to 5.274 GHz at tt, trim 6, and 3.163 to 5.480 GHz at ff, trim 0, and the ss figures are in the next section. The rows not marked whole bench ran the trim search and the three temperatures only, at the codes that the bench chose on the unchanged cells. N8 is the cascode-gate diode of band_dac (see the next section), and it moved the ss range ends by about 0.1 % (3.171 to 5.139 GHz without it, 3.168 to 5.136 GHz with 28 fins).

## Cascode margin at ss

The cascode gate comes from N8 (a diode, 8 fins) stacked on N9 (a triode device, 2 fins). At ss, band 31, fine 127 the pair's common source sits at 277 mV, and the tail and the cascode share about 30 mV of margin between them whatever vbc is. The generator can only move margin from the tail to the cascode. The table gives both margins at ss, trim 11 from the dco level's operating point, for sizes of the two devices (N8 and N9 of band_dac).

| N8 fins | N9 fins, length | Tail margin (mV) | Cascode margin (mV) | vbc (mV) |
|---|---|---|---|---|
| 8 | 2, 20 nm | 29.0 | 1.2 | 452.2 |
| 12 | 2, 20 nm | 22.9 | 7.4 | 445.4 |
| 16 | 2, 20 nm | 19.7 | 10.7 | 441.9 |
| 24 | 2, 20 nm | 16.2 | 14.2 | 438.1 |
| 28 | 2, 20 nm | 15.1 | 15.3 | 436.9 |
| 32 | 2, 20 nm | 14.3 | 16.2 | 436.0 |
| 8 | 3, 20 nm | -9.9 | 40.4 | 410.7 |
| 8 | 3, 30 nm | 7.8 | 22.8 | 429.0 |
| 8 | 3, 40 nm | 22.6 | 7.8 | 445.0 |
| 8 | 4, 40 nm | -3.0 | 33.5 | 417.7 |

One more fin on N9 is too coarse a step at either length, and splitting the step needs a 30 nm gate that no other device uses. N8 was therefore widened from 8 to 28 fins, the smallest width that reaches 15 mV at ss. The margins at band 31, fine 127 are then as follows.

| Corner, trim | Tail / cascode margin, N8 at 28 fins (mV) | The same with the reference change (mV) |
|---|---|---|
| tt, 6 | 20.0 / 32.0 | 20.0 / 32.2 |
| ss, 11 | 15.1 / 15.3 | 14.5 / 19.6 (whole bench) |
| ff, 0 | 21.5 / 64.5 | 21.8 / 63.1 |

The reference change lowers the ss current at 110 C by about 3 % at the same code (7.893 to 7.676 uA at trim 11), which is where the extra cascode margin at ss comes from. With both changes the whole ss bench gave 3.168 to 5.136 GHz at trim 11, 7.18 % overlap and no falling band, against 3.232 to 5.230 GHz and 7.12 % now. A 32-fin N8 gives 16.2 mV on the cascode at ss and was the first choice, and the whole tt bench with it and the reference change moved the range by less than 0.2 % (3.115 to 5.274 GHz against 3.119 to 5.281 GHz).

Note that the whole bench on the copy with the reference change and a 32-fin N8 stopped at ss. The operating point of its -20 C drift run (band 12, fine 69, trim 11) failed in the reference's amplifier (node rm), and so did an op at band 11, fine 60. Each change alone, the reference change with a 28-fin N8 (whose whole ss bench passed), and the pair at trim 12 all converged at -20 C. More gmin and source steps (100 each) did not help. The same amplifier failed the ff operating point when a ring node had an initial condition, Both changes went into the cells with the 28-fin N8, and every operating point of the DCO bench converged at the three corners in the CI run, but the amplifier's convergence margin is thin.

The experiments were run with scratch scripts on copies of the cells (fixed-current runs, the reference's slope, the trim search and drift, and the margins), which were not kept, and the tt whole-bench run used `SIGNOFF_HEADER` and `SIGNOFF_NETLIST` pointed at the copy.

## Planted fault

tests/faults/vbc_diode_narrow.patch draws N8 of band_dac, the diode that sets the cascode gate, with 2 fins (the
count of N9 below it) in place of 28. Sign-off plants it in a copy of the project and reruns the cascode_margin row at
every corner. At ss the bench on the patched copy (`signoff sim signoff/naiphase.toml dco --corner ss`, on 282ae8f
with the patch) gave a cascode margin of -46.4 mV against 16.0 mV without it, and the tail margin rose from 18.2 to
76.7 mV, as the table above predicts for a narrow N8. The same run also missed the drift row (2.72 % against 0.78 %)
and left the range, overlap and fine rows met. The bench took 559 s of CPU there, beside the runs of `make wire2x`.
