# Supply pushing

The dco level is built so that its frequency depends on the bias current alone. The load gate vbp is made against vdd and bypassed to vdd, the tail gates are made against vss and bypassed to vss, and every DAC current source that sits on vdd is cascoded with a gate that follows vdd. The architecture (section Budgets) allocates 0.5 GHz/V to the whole level, static and at 100 MHz: 0.1 GHz/V to the ring side, 0.2 GHz/V to the DACs and 0.2 GHz/V to the reference. With a 5 mV, 100 MHz ripple on vdd the specification's 4 ps peak-to-peak limit allows 1.0 GHz/V at 4 GHz, from jitter = 2 Kvdd Vp / (2 pi fm f0).

The pushing runs below predate the present reference and DAC cells and were not repeated on them, so their figures are those of earlier cells. The present supply-induced jitter is the model bench's supply_jitter row, closed loop at N = 16 on each corner's own parameters: 1.918 / 2.416 / 3.914 ps pp at ss / tt / ff in CI's run of 113b024 (`signoff sim signoff/naiphase.toml model --corner <corner>` runs it alone), so ff is within about 2 % of the 4 ps limit. Before the DAC cascodes and the reference change the level pushed by 1.9 to 2.1 GHz/V and carried 8.0 to 8.6 ps (see Before the change).

## How the supply is kept out

doc/dco.md (section Supply rejection) describes the circuit. In short, every PMOS source of band_dac and fine_dac, and the fixed copy that sets vbc, has a cascode on a gate made against vdd (vpc, vpf). The NMOS copy of iref into the band DAC's PMOS input is cascoded on vnc, made against vss, so its drain no longer follows pd. The copies take iref from the input diode, whose 1/gm with 1 pF is a low-pass near 200 MHz. On earlier cells, before the present reference and DAC cells, the level pushed 161 MHz/V static and 596 MHz/V at 100 MHz at tt, with 2.30 ps pp of open-loop supply-induced jitter (`NAIPHASE_CORNER=tt python3 bench/pushing.py dco`), because the 5 ns low-pass that gave 390 MHz/V was traded for bias noise (doc/failures/bias_noise.md). The band DAC's input diode sits near the CTAT diode voltage, so ctat_ref's output branch keeps its mirror ratio over the supply (doc/reference.md, section Supply). The bypass of vbn and vbc is 4 pF and that of vfp and vfn 200 fF, because the junctions of the PMOS drains on those nets couple the ripple in from the n-well.

## Testbench

bench/pushing.py runs every deck on the corner's header and the cells' netlist, with parallel instances merged. The dco level carries the fixture of the DCO bench on every phase line (24 fF of lane line, a sampler, a divider clock input and a converter input). The codes are the band and fine nearest 4 GHz at trim 8, found by the DCO bench's own search. Code pins are tied to the supply of the block that reads them. Every transient uses trap with 1 ps steps. `NAIPHASE_CORNER=<corner> python3 bench/pushing.py dco` runs the dco level, `... tdc` the reference path, and no argument runs both. NAIPHASE_RUN names the run folder (build/run by default).

| Run | Supply | Measured |
|---|---|---|
| Margins | Operating point at the codes (trim 8) and at band 31, fine 127, trim 15 | Drain-source voltage above vdsat of the DAC sources and cascodes |
| Static | vdd at nominal minus and plus 10 mV, 8 ns | Frequency from the rising crossings of ph0 - ph4 between 5 and 8 ns |
| Split | One group of the dco level stepped by 10 mV, the rest at nominal | The same, per group |
| Bias slopes | DC sweep of vdd over nominal plus and minus 10 mV, ring at its balanced point | Bias nets and currents |
| Ripple | vdd = nominal + 5 mV sin(2 pi 100 MHz t), 36 ns | Excess phase and bias nets from 6 to 36 ns (three ripple periods) |
| Reference path | tdc level, static plus and minus 10 mV, then the same ripple for 33 ns | Delay from the fref pin to the sampler clock xtdc.sclk |

The split runs use a copy of the dco level, made by the bench, with a second supply pin. The groups are the ring side (ring, phase buffers and load_bias, with the phase-line loads), the reference (ctat_ref), the DACs (band_dac and fine_dac), and band_dac and fine_dac each alone. load_bias stays with the ring because vbp is meant to follow the ring's vdd. The band DAC's input copy can't be split off the same way, because it is NMOS on vss and sees vdd only through its drain on pd, the gate of every PMOS unit (doc/failures/pushing.md). The bench prints its current (input_copy) with the other bias nets instead.

In the ripple run the excess phase of each ph0 - ph4 rising crossing is its time less a straight line through all of them (the mean period). A 100 MHz sine plus a quadratic drift is fitted to it, and the supply-induced jitter is twice the fitted amplitude. The same fit on the period-by-period frequency gives the peak deviation, and the 100 MHz pushing is that deviation over 5 mV. The excess phase is saved as excess_phase.csv in the run folder. This is open-loop phase at the DCO output. At 100 MHz the loop (about 8 MHz of bandwidth) removes little of it.

The margin is |vds| - vdsat with the model's own vdsat, which in moderate and weak inversion is 0.1 to 0.17 V, more than the voltage at which the output conductance actually flattens. It is the measure the DCO bench uses for the ring's tail and cascode.

Every figure here comes from transistors in noiseless transients, so the jitter is deterministic supply-induced jitter and not random jitter.

## Results

From `NAIPHASE_CORNER=<corner> python3 bench/pushing.py dco` at each corner. These runs were made with the CTAT diode of ctat_ref at 24 fins, before it went back to 16 fins to hold the drift (doc/failures/dco.md). They were not repeated after it, nor after Rc of ctat_ref went from 40k to 39k (doc/failures/ref.md). The DCO bench figures in doc/dco.md are from the final cells.

| Figure | tt | ss | ff |
|---|---|---|---|
| Codes (band, fine, trim) | 9, 65, 8 | 19, 65, 8 | 0, 71, 8 |
| Frequency (GHz) | 4.095 | 4.070 | 4.101 |
| Static pushing, whole level (MHz/V) | 139 | 337 | 248 |
| Static, ring side only (MHz/V) | -25 | 74 | 135 |
| Static, reference only (MHz/V) | 47 | 65 | 31 |
| Static, DACs only (MHz/V) | 117 | 198 | 75 |
| Static, band_dac only (MHz/V) | 115 | 196 | 77 |
| Static, fine_dac only (MHz/V) | 2.5 | 2.1 | 4.5 |
| Pushing at 100 MHz, whole level (MHz/V) | 297 | 246 | 561 |
| 100 MHz over static | 2.13 | 0.73 | 2.26 |
| DCO supply-induced jitter, open loop (ps pp) | 1.19 | 0.94 | 2.20 |
| The same from the 100 MHz pushing (ps pp) | 1.15 | 0.96 | 2.18 |
| Fit residual of the excess phase (ps rms) | 0.07 | 0.10 | 0.02 |

On these cells, static, every corner met the level's 0.5 GHz/V, and at 100 MHz tt and ss met it and ff missed it with 561 MHz/V. By group, the reference was inside its 0.2 GHz/V at every corner and the DACs inside theirs (198 MHz/V at ss, nearly all in band_dac). The ring side was inside its 0.1 GHz/V at tt and ss but took 135 MHz/V at ff, against 50 MHz/V before the change at band 0, fine 53. The ring cells did not change, so the difference came from the operating point they then saw, which was not traced further. The split runs added up to the whole level within 1 % at tt and ss and within 3 % at ff.

The split runs are static only. At 100 MHz tt and ff pushed more than twice their static figure, because the PMOS drain junctions on vbn, vbc, vfp and vfn still coupled some ripple in (below), and ss pushed less than static, which we take to be the bypass filtering part of the band DAC's share. At ff the passives are 0.8 of nominal, so the bypass is smallest there.

## Bias nets

As the ripple amplitude over the 5 mV ripple next to the DC slope, both per mV of vdd.

| Net | tt mean | tt 100 MHz | tt DC | ss mean | ss 100 MHz | ss DC |
|---|---|---|---|---|---|---|
| vbp | 434 mV | 0.99 mV | 1.00 mV | 443 mV | 0.99 mV | 0.99 mV |
| vpc | 258 mV | 0.99 mV | 0.99 mV | 254 mV | 0.99 mV | 0.98 mV |
| vpf | 387 mV | 1.00 mV | 1.00 mV | 384 mV | 1.00 mV | 0.99 mV |
| vnc | 455 mV | 0.007 mV | 0.013 mV | 385 mV | 0.005 mV | 0.016 mV |
| vbn | 293 mV | 0.003 mV | 0.002 mV | 280 mV | 0.003 mV | 0.002 mV |
| vbc | 443 mV | 0.011 mV | 0.019 mV | 423 mV | 0.009 mV | 0.047 mV |
| vfp | 243 mV | 0.051 mV | 0.003 mV | 222 mV | 0.045 mV | 0.004 mV |
| vfn | 243 mV | 0.046 mV | 0.003 mV | 224 mV | 0.040 mV | 0.004 mV |
| pg (reference mirror gate) | 335 mV | 1.02 mV | 1.03 mV | 331 mV | 1.00 mV | 1.04 mV |
| iref | 10.13 uA | 0.0024 uA | 0.0001 uA | 7.05 uA | 0.0039 uA | 0.0002 uA |
| input_copy, the NMOS copy of iref | 10.13 uA | 0.0003 uA | 0.0003 uA | 7.06 uA | 0.0002 uA | 0.0003 uA |
| ct, ring cell 1 tail drain | 162 mV | 0.038 mV | 0.078 mV | 157 mV | 0.046 mV | 0.100 mV |
| Ring cell 1 tail current | 487 uA | 0.050 uA | 0.048 uA | 413 uA | 0.039 uA | 0.061 uA |

The cascode gates vpc and vpf follow vdd within 2 %, and vnc and vbn stand still. iref moves more than ten times as much at 100 MHz as at DC (the reference's amplifier runs out of gain), but the low-pass keeps it off the copy, which moves as little at 100 MHz as at DC. The fine lines move ten to twenty times as much at 100 MHz as at DC. That is the junction coupling, which the 200 fF bypass halved (a 50 fF bypass gave 0.10 mV per mV and 372 MHz/V at 100 MHz at tt, doc/failures/pushing.md). At ff vbn moves by 0.004 mV and vfp by 0.059 mV per mV at 100 MHz, against 0.001 and 0.002 mV at DC. The ring's own tail drain ct rises with vdd by 0.08 to 0.10 mV per mV at DC, through the ring's cascode, and that is the ring side's share.

## Cascode margins

From the same runs, in mV. A band bit that is off carries no current, so bit 4 is given at band 31 only.

| Device | tt codes | tt top | ss codes | ss top | ff codes | ff top |
|---|---|---|---|---|---|---|
| band unit, bit 4 | | 28.5 | | 11.0 | | 35.4 |
| band cascode, bit 4 | | 64.0 | | -4.1 | | 129.6 |
| band offset unit | 36.0 | 44.5 | 24.2 | 30.0 | 40.2 | 49.4 |
| band offset cascode | 129.7 | 64.3 | 60.9 | -3.7 | 197.5 | 129.8 |
| band input unit (N3) | 33.6 | 42.8 | 14.5 | 20.8 | 38.6 | 48.3 |
| band input cascode | 36.0 | 23.6 | -53.0 | -65.2 | 89.4 | 77.7 |
| vbc copy unit (N7) | 29.9 | 19.1 | 8.4 | -19.5 | 37.3 | 40.9 |
| vbc copy cascode | -16.7 | -84.0 | -74.7 | -141.2 | 43.7 | -25.9 |
| vnc feed unit | 28.3 | 24.9 | 16.8 | 10.4 | 35.6 | 39.5 |
| vnc feed cascode | -28.5 | -72.8 | -41.0 | -94.3 | 8.5 | -32.6 |
| NMOS copy of iref (N2) | 144.9 | 150.6 | 94.0 | 102.0 | 169.9 | 175.1 |
| its cascode (NK2) | 79.5 | 51.3 | 105.5 | 70.6 | 89.0 | 64.0 |
| fine unit, bit 6 | 87.7 | 109.7 | 101.5 | 120.6 | 78.2 | 102.9 |
| fine cascode, bit 6 | 218.0 | 143.1 | 146.3 | 72.6 | 277.1 | 201.4 |
| fine offset unit | 87.8 | 109.8 | 101.6 | 120.7 | 78.3 | 103.0 |
| fine offset cascode | 220.1 | 145.2 | 148.3 | 74.5 | 279.5 | 203.6 |

Codes are the pushing codes at trim 8, and top is band 31, fine 127, trim 15, which carries the most current the DAC can be set to and leaves the cascodes the least room.

The band units and their cascodes hold a positive margin at the codes at every corner. At ss, top, the band cascodes are 4 mV under the model's vdsat. The vbc copy's and the vnc feed's cascodes are under it at every corner at top, and at tt and ss at the codes. The branches whose drains sit high have no room for a source and a cascode both above vdsat. The vbc copy works into vbc at 0.42 to 0.44 V and the vnc feed into vnc at 0.39 to 0.45 V, so at ss (0.665 V) they have 0.24 and 0.28 V from vdd, where a source and a cascode need about 0.33 V by the model's vdsat. Their cascodes run below vdsat and still shield: the vbc copy moves vbc by 0.047 mV per mV at ss, and vbc alone moves the ring tail current little (an ideal vbc took the band DAC's DC share at ss from 6.2 to 5.9 %/V of tail current, a scratch DC split). The input cascode's drain is pd, which follows vdd with its source, so its margin sets the mirror ratio and not the supply rejection.

## Reference path

The tdc part was not run again, since none of its cells changed. Its figures (delay 23.79, 30.64 and 19.26 ps at tt, ss and ff, 100 MHz fit 0.142, 0.213 and 0.064 ps pp, static slope -0.014, -0.022 and -0.006 ps/mV) are those of the earlier `NAIPHASE_CORNER=<corner> python3 bench/pushing.py tdc` runs. The fref edges land on the ripple at five phases 72 degrees apart, the delay runs from the fref pin crossing vdd/2 to xtdc.sclk crossing half the instantaneous vdd, and the runs start from zero (uic). Even if the loop passed all of it to the output, it would be a twentieth of the 4 ps limit.

## Before the change

The first transistor runs (`NAIPHASE_CORNER=<corner> python3 bench/pushing.py`, before the drift change to the reference) gave the following. The split runs added up to the whole level within 1 %, and the DACs gave 86 % of it at tt.

| Figure | tt | ss | ff |
|---|---|---|---|
| Static pushing, whole level (MHz/V) | 1882 | 2074 | 1867 |
| Static, ring side only (MHz/V) | -55 | 24 | 50 |
| Static, reference only (MHz/V) | 314 | 587 | 171 |
| Static, DACs only (MHz/V) | 1623 | 1476 | 1633 |
| Pushing at 100 MHz (MHz/V) | 2115 | 2204 | 2063 |
| DCO supply-induced jitter (ps pp) | 8.19 | 8.62 | 7.98 |

The PMOS sources of the DACs sat on vdd with their drains near 0.3 and 0.45 V, and the NMOS copy of iref had its drain on pd, so a rise of vdd raised their drain-source voltage one for one.

## What was not run

The crossings of the corners, other bands and trims, and other ripple frequencies were not run. Mismatch is not part of these runs, and the cascode margins are those of the nominal devices. The closed loop was not run with the ripple, so the jitter above is the open-loop DCO figure, and the specification's row, which the model must give, stays open. The start-up of the new bias (the vnc stack with its 10 Mohm start-up resistor) was not simulated from a supply ramp or an enable edge.
