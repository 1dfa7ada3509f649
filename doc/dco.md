# DCO

The DCO is a four-stage differential ring of delay cells, followed by four phase buffers of the same cell. Its frequency is set by the cell current, which comes from the CTAT reference through the band DAC, and by a fine DAC that moves part of a fixed current from each cell's latch to its input pair. Every bias line is referenced to the supply that its devices sit on: the load gate vbp is generated against vdd and bypassed to vdd, and the tail gates vbn, vbc, vfp and vfn are generated against vss and bypassed to vss.

## Delay cell

Each dco_cell contains an NMOS pair on a cascoded tail, a symmetric PMOS load on each side (a diode-connected device in parallel with one biased by vbp, both at twice the minimum length), a cross-coupled NMOS latch with its own tail on vfn, and a fine source on vfp beside the tail. The load gives a swing of vdd minus vbp, and load_bias sets vbp with a diode-connected replica of one side carrying an eighth of the cell's whole current (tail, fine source and latch tail). The swing therefore follows the current and not the supply.

The devices that set the crossings (pair, loads, latch, latch tail and tail) are written as 12 parallel instances. With 10 mV of threshold sigma per device, this cuts a pair's offset from 14 mV to 4 mV and the sigma of an adjacent phase spacing from about 3.7 ps to about 1.1 ps. bench/merge.py fuses each group into one device of the summed fins and junctions for runs without mismatch.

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

ctat_ref sources iref (10 uA at trim code 8, tt) into the input diode of band_dac. band_dac mirrors it into 1.25 uA PMOS units, with 39 units always on and five binary bits of 1 to 16 units, into a cascoded diode that is an eighth of a ring tail. A ring tail therefore carries 8 x 1.25 uA x (39 + band), which is 390 uA at band 0 and 700 uA at band 31 at trim code 8. The bits switch their units with PMOS switches, and every bit goes through a CMOS inverter first.

The cascode gate vbc comes from a fixed 20-unit copy of iref into a cascode-type diode stacked on a triode device. The triode drop sets the tail's drain voltage, and its size was chosen so that the tail and the cascode keep a positive margin at band 31, fine 127, at the three corners (see Results).

fine_dac copies 4/48 of the band current into a PMOS diode of 169 fins, and steers 127 one-fin units (binary, 1 to 64 fins) between the vfp and vfn diodes, plus 4 units that always go to each side. Since the sum of the two currents is fixed, a higher code moves current from the latch tail to the fine source, and the frequency rises while the load current and the swing stay put. vfp and vfn carry 50 fF of bypass so that a code change settles within 1 ns.

The enable goes through an inverter in dco_ring that pulls vbn, vbc, vfp and vfn to vss and holds r0n low. With en low, ctat_ref also gives no current. Nothing is switched in the ring's stack.

| Bias line | Set by | Bypass |
|---|---|---|
| vbn | band_dac cascoded diode | 1 pF to vss |
| vbc | band_dac stacked diode | 1 pF to vss |
| vbp | load_bias replica load | 1 pF to vdd |
| vfp, vfn | fine_dac diodes | 50 fF to vss |

## Bench

bench/dco.py drives the dco level with DC CMOS levels on every code input. Each phase line carries 24 fF of lane load, and each pair carries one saff, one div2_latch and one cml2cmos_input, as in the tdc level. The ring starts from its balanced DC point with a 30 ps, 100 uA current pulse into r0p, and the frequency is measured from the rising crossings of ph0 against ph4 over the last four periods of a 2.6 ns run, which must agree within 1 %. The margins are taken from the operating point, which is the balanced state of the ring and therefore the crossing.

The trim search first runs trim codes 0, 5, 10 and 15 at band 0, fine 0 and band 31, fine 127, then every code in the bracket where the margin below 3.5 GHz and the margin above 4.75 GHz cross. It keeps the code with the larger of the two lesser margins.

## Results

Figures are from transistors (schematic, estimated wire loads, parallel instances merged) and were made by `NAIPHASE_CORNER=<corner> NAIPHASE_RUN=<folder> python3 bench/dco.py`.

| Figure | tt | ss | ff |
|---|---|---|---|
| trim_code | 6 | 11 | 0 |
| f_low_ghz (band 0, fine 0) | 3.119 | 3.232 | 3.138 |
| f_high_ghz (band 31, fine 127) | 5.281 | 5.231 | 5.438 |
| overlap_pct | 6.81 | 7.12 | 7.15 |
| fine_falling_bands | 0 | 0 | 0 |
| tail_margin_mv | 33.2 | 29.0 | 34.1 |
| cascode_margin_mv | 18.5 | 1.1 | 51.6 |

At trim code 8 and tt the bench gave 3.29 to 5.55 GHz (band 0, fine 0 to band 31, fine 127). At band 16, fine 64, trim 8 and tt the merged and plain netlists ran at 4.477544 and 4.477578 GHz (tests/test_merge.py). At ff the search ends on trim code 0, because even code 0 leaves more room above 4.75 GHz than below 3.5 GHz. The cascode margin at ss (1.1 mV) is the thinnest figure, so moving current into the cascode-gate branch or shrinking its triode device will take it negative.

Drift over temperature at fixed codes is not measured yet.
