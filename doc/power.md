# Power

Most of the power goes into the CML blocks. The ring and the four phase buffers draw their tail currents from vdd all the time, so their power is vdd times the band current that sets the frequency, and it barely depends on what the phases drive. Each buffer tail is twice a ring tail, so the buffers draw about twice the ring. The rest of the tdc level switches at 250 MHz (reference buffer, samplers, count register), at the DCO rate (cml2cmos, the divide-by-2 and the retimer's clock) or at DCO/2 and below (counter), and together it stays under a tenth of the CML blocks. The reference, the DACs and the load replica draw about 0.46 mA together.

The specification's limit is 32 mW at tt and 4.75 GHz with all eight phases loaded. The plan allocates it as below, and the figure is the analog top level on transistors plus the logic's allocation.

| Group | Blocks | Allocation |
|---|---|---|
| Ring | dco_ring | 8 mW |
| Phase buffers, lanes loaded | phase_buf x4 | 8 mW |
| TDC, counter, retimer, converters | fref_buf, saff, cml2cmos, div2_latch with the divider dummies, counter, retimer, count_reg | 4 mW |
| References, DACs, bias | ctat_ref with ref_opamp, band_dac, fine_dac, load_bias | 2 mW |
| Logic at 250 MHz | naiphase_ctrl | 2 mW |
| Reserve | | 8 mW |

## Testbench

bench/power.py runs on the corner's header and the cells' netlist with parallel instances merged. It finds its own codes first. The DCO bench's trim search (`dco.search_trim()`) runs on the corner's transistor DCO, and `dco.codes_for()` then gives the band and fine code nearest 4.75 GHz at that trim, 25 frequency decks in all at tt.

The deck is the loop bench's top level (spice/top.sp over spice/dco.sp and spice/tdc.sp) with one change. The bench rewrites the three levels so that every block has its own supply pin, named vdd_<block>, each driven by its own source at vdd. An instance that the bench's block table does not know, or a device sitting directly on vdd in a level, stops the run. The codes are held on DC sources, as the logic would hold them, and fref is the loop deck's 250 MHz source (20.7 ps edges through 50 ohm times rscale) into the reference buffer. Every phase line carries its 24 fF lane load besides the samplers, the divider and the converters of the tdc level.

The deck starts as the loop deck does. The dco level is at its operating point at the codes, the reference buffer at its own with fref low, every supply node at vdd, every other node at zero (uic), and a 30 ps current kick starts the ring. It runs to 17.1 ns with trap and steps of at most 5 ps.

The figure is taken over whole reference cycles. The rising crossings of the fref pin through vdd/2 mark them, and the window runs from edge 2 (9.01 ns) to edge 4. In that window each supply's current is integrated by trapezoids with interpolated ends, and its mean times vdd is the block's power (`power.cycle_average()`, tests in tests/test_power.py). The ring's frequency over the same window, from the phase 0 crossings, must lie within 1% of 4.75 GHz. The bench adds the logic's 2 mW to the analog sum and prints total_mw.

The log also prints the total of every reference cycle from the first edge on. At tt these were 5.916, 5.832, 5.783 and 5.778 mW, so the first two cycles still carry the bias lines settling after the ring starts, and the window leaves them out.

## Results

`signoff sim signoff/naiphase.toml power --corner tt` on revision 41390c1, trim 6, band 25, fine 74, the ring at 4.7387 GHz in the window:

| Block | Power (mW) |
|---|---|
| dco_ring | 1.807 |
| phase_buf, four with lanes | 3.377 |
| fref_buf | 0.002 |
| saff | 0.002 |
| cml2cmos | 0.128 |
| div2_latch | 0.116 |
| counter | 0.014 |
| retimer | 0.011 |
| count_reg | 0.002 |
| ctat_ref | 0.155 |
| band_dac | 0.101 |
| fine_dac | 0.009 |
| load_bias | 0.057 |

| Group | Measured | Allocation |
|---|---|---|
| Ring | 1.81 mW | 8 mW |
| Phase buffers, lanes loaded | 3.38 mW | 8 mW |
| TDC, counter, retimer, converters | 0.28 mW | 4 mW |
| References, DACs, bias | 0.32 mW | 2 mW |
| Logic (stated, not measured) | 1.58 mW | 2 mW |
| Total | 7.36 mW | 32 mW (limit) |

The row is met with a quarter of the limit. Every group is well inside its allocation.

The bench adds the logic's power in lock from the flow (power_logic_stated in signoff/pending), in place of the 2 mW
allocation. It is 1.58 mW for the restructured datapath, and the bench gave 7.36 mW in all
(`signoff sim signoff/naiphase.toml power --corner tt` on the revision that lands it, 240 s of CPU), with every block as
before. With the straight datapath's 1.02 mW it gave 6.80 mW. The power bench of `make wire2x` on 282ae8f gave the same blocks to the last digit and a total of
6.800 mW at wire = 1, and 6.842 mW with the wire load doubled (trim 7, band 23, fine 70, 4.7405 GHz), 281 and 287 s
of CPU.

With twice the cycles (`NAIPHASE_POWER_CYCLES=4 python3 bench/power.py`, the window from edge 2 to edge 6, same revision) the total moves from 7.780 to 7.782 mW, 0.03%, so two cycles are enough. NAIPHASE_POWER_SETTLE moves the window's first edge in the same way. Both are fixed under signoff.

The bench's CPU under signoff on this machine was 335 s at tt (code search 232 s on one worker, the top-level run 101 s), with other benches running beside it. The search takes most of it.

## What the figure leaves out

- The logic's power is stated, not measured by this bench: 1.58 mW, the flow's power in lock at the typical corner on the routed logic of the restructured datapath (doc/flow.md). Benches share no results, so the power bench can't read the flow bench's figure of the same run, and signoff/pending lists it (power_logic_stated).
- The reference's driver, the sources that hold the codes (gate leakage only, printed in nW and not counted) and the logic's clock pin are outside the IP. The clock output of fref_buf is unloaded, as in the loop deck, since the clock tree's power belongs to the logic.
- The run is noiseless and at tt only, which is where the specification states the row. Wire loads are the estimated 0.15 fF a net.
