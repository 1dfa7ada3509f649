# Supply pushing failures

## Static frequency read before the period settled
The first static runs measured the ring from 1 ns to 3.2 ns after the start kick and gave 1821 MHz/V at tt. The period was still falling by 0.1 to 0.5 ps per cycle there (/work/runs/pushing/tt_first, static_low.dat and static_high.dat), with a time constant near 1.3 ns, because the bias nets move once the ring swings. The static runs now last 8 ns and are measured from 5 ns, which gave 1882 MHz/V on the same codes.

## DCO pushing twice the allowance
With 5 mV at 100 MHz on the whole dco level the output carries 8.0 to 8.6 ps pp of supply-induced phase (tt, ss and ff), against a 4 ps limit. The pushing is 2.1 to 2.2 GHz/V at 100 MHz and 1.9 to 2.1 GHz/V static (`python3 bench/pushing.py` at each corner, transistors, noiseless transients). The ring, buffers and load replica alone push by less than 0.06 GHz/V. The rest comes from the DACs and the reference, whose PMOS current sources sit on vdd and raise vbn and vbc with it. Not fixed here, because no circuit was to change. The bias blocks need a quiet supply, or the DAC sources need cascodes.

## Operating point of the tdc level failed at ss
The reference-path deck with vdd at 0.675 V failed its operating point at ss (gmin and source stepping, "trouble with node ph0", /work/runs/pushing/ss_first/tdc_high.log), while 0.655 V converged. The reference-path runs now start with uic and drop the first fref edge. The first edge then gives the same delay as the edge 20 ns later, to 0.01 ps.

## Level file changed during a run
The tt run that made the dco figures failed in its reference-path part with "unknown subckt ... div2_clock_input" (/work/runs/pushing/tt_dco/tdc_low.log). The cells' netlist had been written at the start of the run, and tdc.sp was read from the sources later, after both had been changed. The bench now copies dco.sp and tdc.sp into the run folder next to the cells' netlist, and takes the part to run (dco, tdc or both) as an argument.
