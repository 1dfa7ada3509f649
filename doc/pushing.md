# Supply pushing

The dco level is built so that its frequency depends on the bias current alone. The load gate vbp is made against vdd and bypassed to vdd, and the tail gates are made against vss and bypassed to vss. The jitter budget in the architecture (section Budgets) rests on that, with a static pushing of 0.4 GHz/V allocated to the ring and buffers and the reference path treated as negligible. With a 5 mV, 100 MHz ripple on vdd the 4 ps peak-to-peak limit allows 1.0 GHz/V at 4 GHz, from jitter = 2 Kvdd Vp / (2 pi fm f0).

We measured the pushing on transistors, static and at 100 MHz, and the delay of the reference path to the samplers. The dco level pushes about 2 GHz/V, static and at 100 MHz alike, which gives about 8 ps of supply-induced jitter, twice the limit. The ring and buffers are clean. Nearly all of the pushing comes from the band and fine DACs, with a smaller share from the CTAT reference.

## Testbench

bench/pushing.py runs every deck on the corner's header and the cells' netlist, with parallel instances merged. The dco level carries the fixture of the DCO bench on every phase line (24 fF of lane line, a sampler, a divider clock input and a converter input). The codes are the band and fine nearest 4 GHz at trim 8, found by the DCO bench's own search. The ripple run at tt settled at 4.091 GHz where the search had predicted 3.998 GHz. The search's own frequency measurement (2.6 ns with 4 ps steps) was later checked against an 8 ns run with 1 ps steps at band 8, fine 73, trim 8, tt and agreed within 0.1 % (3.9923 against 3.9963 GHz, /work/runs/coord/fexp), so the 2 % lies in the search's linear interpolation over the fine code and in the netlist, which changed between those runs, and not in the frequency measurement. Code pins are tied to the supply of the block that reads them. Every transient uses trap with 1 ps steps.

| Run | Supply | Measured |
|---|---|---|
| Static | vdd at nominal minus and plus 10 mV, 8 ns | Frequency from the rising crossings of ph0 - ph4 between 5 and 8 ns |
| Split | One group of the dco level stepped by 10 mV, the rest at nominal | The same, per group |
| Bias slopes | DC sweep of vdd over nominal plus and minus 10 mV, ring at its balanced point | Bias nets and currents |
| Ripple | vdd = nominal + 5 mV sin(2 pi 100 MHz t), 36 ns | Excess phase and bias nets from 6 to 36 ns (three ripple periods) |
| Reference path | tdc level, static plus and minus 10 mV, then the same ripple for 33 ns | Delay from the fref pin to the sampler clock xtdc.sclk |

The split runs use a copy of the dco level, made by the bench, with a second supply pin. The groups are the ring side (ring, phase buffers and load_bias, with the phase-line loads), the reference (ctat_ref) and the DACs (band_dac and fine_dac). load_bias stays with the ring because vbp is meant to follow the ring's vdd.

In the ripple run the excess phase of each ph0 - ph4 rising crossing is its time less a straight line through all of them (the mean period). A 100 MHz sine plus a quadratic drift is fitted to it, and the supply-induced jitter is twice the fitted amplitude. The same fit on the period-by-period frequency gives the peak deviation, and the 100 MHz pushing is that deviation over 5 mV. The two fits agree with the formula above to 0.5 %. The excess phase is saved as excess_phase.csv in the run folder. This is open-loop phase at the DCO output. At 100 MHz the loop (about 8 MHz of bandwidth) removes little of it.

In the reference-path runs the tdc level is driven by the behavioural eight-phase source at 4 GHz and by a 250 MHz fref from 0 to vdd with 20 ps edges through 50 ohm. The delay runs from the fref pin crossing vdd/2 to xtdc.sclk crossing half the instantaneous vdd, on rising edges. The fref edges land on the ripple at five phases 72 degrees apart, so the delay pp over the run is the pp of those samples, and the fitted sine gives the full 100 MHz pp. The first fref edge is dropped. These runs start from zero (uic), because the tdc level's operating point failed at ss with vdd 10 mV high.

Every figure here comes from transistors in noiseless transients, so the jitter is deterministic supply-induced jitter and not random jitter.

## Results

| Figure | tt | ss | ff |
|---|---|---|---|
| Codes (band, fine, trim) | 8, 73, 8 | 17, 60, 8 | 0, 53, 8 |
| Frequency (GHz) | 4.091 | 4.069 | 4.099 |
| Static pushing, whole level (MHz/V) | 1882 | 2074 | 1867 |
| Static pushing, ring side only (MHz/V) | -55 | 24 | 50 |
| Static pushing, reference only (MHz/V) | 314 | 587 | 171 |
| Static pushing, DACs only (MHz/V) | 1623 | 1476 | 1633 |
| Pushing at 100 MHz (MHz/V) | 2115 | 2204 | 2063 |
| 100 MHz over static | 1.12 | 1.06 | 1.11 |
| DCO supply-induced jitter (ps pp) | 8.19 | 8.62 | 7.98 |
| Fit residual of the excess phase (ps rms) | 0.11 | 0.18 | 0.10 |
| Reference path delay (ps) | 23.79 | 30.64 | 19.26 |
| Reference path delay pp over the run (ps) | 0.135 | 0.203 | 0.061 |
| Reference path delay, 100 MHz fit (ps pp) | 0.142 | 0.213 | 0.064 |
| Reference path static slope (ps/mV) | -0.0140 | -0.0217 | -0.0064 |

The limit is 4 ps pp and the allowance 1000 MHz/V, so every corner misses both by about a factor of two. At ff and trim 8 only band 0 reaches 4 GHz.

## Is the 100 MHz case real

Partly. The supply-induced jitter is over the limit at every corner, but the 100 MHz pushing is only 6 to 12 % above the static one. The static figure is already five times the 0.4 GHz/V allocation and twice the allowance, so the budget fails on the static number alone. The loss of amplifier gain at 100 MHz is visible in the reference current, but it adds little.

## Where the pushing comes from

The split runs add up to the whole level within 1 % at every corner and show that the ring, the phase buffers and the load replica together push by less than 0.06 GHz/V. The supply-referenced biasing of the cell works. At tt the DACs give 86 % of the pushing and the reference 17 %.

Bias nets at tt, as the ripple amplitude over the 5 mV ripple next to the DC slope:

| Net | Mean | 100 MHz (per mV of vdd) | DC (per mV of vdd) | Lag behind vdd |
|---|---|---|---|---|
| vbp | 434 mV | 0.97 mV | 0.97 mV | -1 deg |
| pg (reference mirror gate) | 335 mV | 1.02 mV | 1.03 mV | 1 deg |
| vbn | 292 mV | 0.030 mV | 0.024 mV | 7 deg |
| vbc | 453 mV | 0.049 mV | 0.100 mV | 21 deg |
| vfp | 250 mV | 0.10 mV | 0.032 mV | -42 deg |
| vfn | 243 mV | 0.10 mV | 0.032 mV | -38 deg |
| ct, ring cell 1 tail drain | 173 mV | 0.049 mV | 0.148 mV | 16 deg |
| cs, ring cell 1 pair source | 357 mV | 0.95 mV | 0.94 mV | 1 deg |
| iref | 9.90 uA | 0.0031 uA | 0.0010 uA | -38 deg |
| Ring cell 1 tail current | 481 uA | 0.34 uA | 0.30 uA | 7 deg |

The mirror gate pg does not stand still. It follows vdd within 3 % at 100 MHz and at DC, so the reference's PMOS mirror keeps its gate-source voltage. iref still moves three times as much at 100 MHz as at DC (0.16 % against 0.05 % for 5 mV), which is the amplifier running out of gain. vbp follows vdd as intended.

The ring tail current moves 0.35 % for 5 mV at 100 MHz (0.31 % at DC), and the frequency 0.26 % (0.23 %). That current is set by vbn and, through the cascode gate vbc, by the tail's drain ct. Both nets rise with vdd. In the band DAC the currents into vbn (the offset and unit sources) and into vbc (the fixed copy) come from PMOS sources on vdd whose gates follow vdd through the pd diode and whose drains sit near 0.3 and 0.45 V. A rise of vdd raises their source-drain voltage one for one, and their output conductance turns that into current. The fine DAC feeds vfp and vfn the same way. The runs do not separate vbn from vbc, or the band DAC from the fine DAC. The fine lines move three times more at 100 MHz than at DC, because their 50 fF bypass is small.

At ss and ff the picture is the same. The reference's share is larger at ss (587 MHz/V, with iref moving 0.36 % for 5 mV at 100 MHz) and smaller at ff (171 MHz/V), and the DACs give 1.5 to 1.6 GHz/V at every corner.

## Reference path

The delay from the fref pin to the sampler clock falls as vdd rises, by 0.014 ps/mV at tt, 0.022 ps/mV at ss and 0.006 ps/mV at ff. The 100 MHz ripple moves it by 0.14, 0.21 and 0.06 ps pp, which is the static slope times 10 mV, so the buffer chain has no dynamic effect of its own at 100 MHz. Even if the loop passed all of it to the output, it would be a twentieth of the 4 ps limit, so treating the reference path as negligible holds.

## What was not run

The crossings of the corners, other bands and trims, and other ripple frequencies were not run. Mismatch is not part of these runs. The closed loop was not run with the ripple, so the jitter above is the open-loop DCO figure.

## Runs

Every run was made from /work/main with the command below, at the corner named. The netlists are those of the sources when each run started (cells.spice in the run folder), and they changed between runs while the blocks were being finished. The tt and ss runs of the whole bench came before it copied dco.sp and tdc.sp into the run folder, so they read those two from the sources. The tt one failed in its reference-path part for that reason (see the failure log), after it had printed the dco figures, and its folder was renamed to tt_dco.

| Corner | Command | Run folder | Figures |
|---|---|---|---|
| tt | `NAIPHASE_CORNER=tt NAIPHASE_RUN=/work/runs/pushing/tt python3 bench/pushing.py` | /work/runs/pushing/tt_dco | dco level |
| tt | `NAIPHASE_CORNER=tt NAIPHASE_RUN=/work/runs/pushing/tt_tdc python3 bench/pushing.py tdc` | /work/runs/pushing/tt_tdc | Reference path |
| ss | `NAIPHASE_CORNER=ss NAIPHASE_RUN=/work/runs/pushing/ss python3 bench/pushing.py` | /work/runs/pushing/ss | All |
| ff | `NAIPHASE_CORNER=ff NAIPHASE_RUN=/work/runs/pushing/ff python3 bench/pushing.py` | /work/runs/pushing/ff | All |
