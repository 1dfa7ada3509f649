# Supply pushing failures

## Static frequency read before the period settled
The first static runs measured the ring from 1 ns to 3.2 ns after the start kick and gave 1821 MHz/V at tt. The period was still falling by 0.1 to 0.5 ps per cycle there (static_low.dat and static_high.dat of that run), with a time constant near 1.3 ns, because the bias nets move once the ring swings. The static runs now last 8 ns and are measured from 5 ns, which gave 1882 MHz/V on the same codes (`NAIPHASE_CORNER=tt python3 bench/pushing.py dco`).

## DCO pushing twice the allowance
With 5 mV at 100 MHz on the whole dco level the output carried 8.0 to 8.6 ps pp of supply-induced phase at tt, ss and ff, against a 4 ps limit, from 2.1 to 2.2 GHz/V at 100 MHz and 1.9 to 2.1 GHz/V static (`NAIPHASE_CORNER=<corner> python3 bench/pushing.py`). The ring, buffers and load replica alone pushed by less than 0.06 GHz/V. The DACs gave 1.5 to 1.6 GHz/V, because their PMOS sources sat on vdd with drains near 0.3 V, so a rise of vdd raised their drain-source voltage one for one. The NMOS copy of iref into the band DAC's PMOS diode had the same fault, with its drain on pd, which follows vdd. The reference gave 0.17 to 0.59 GHz/V. The fix is in the next notes and in doc/pushing.md.

## Operating point of the tdc level failed at ss
The reference-path deck with vdd at 0.675 V failed its operating point at ss (gmin and source stepping, "trouble with node ph0" in tdc_high.log of `NAIPHASE_CORNER=ss python3 bench/pushing.py tdc`), while 0.655 V converged. The reference-path runs now start with uic and drop the first fref edge. The first edge then gives the same delay as the edge 20 ns later, to 0.01 ps.

## Level file changed during a run
The tt run that made the dco figures failed in its reference-path part with "unknown subckt ... div2_clock_input" (tdc_low.log of `NAIPHASE_CORNER=tt python3 bench/pushing.py`). The cells' netlist had been written at the start of the run, and tdc.sp was read from the sources later, after both had been changed. The bench now copies dco.sp and tdc.sp into the run folder next to the cells' netlist, and takes the part to run (dco, tdc or both) as an argument.

## Reference pushing from its output branch
ctat_ref moved iref by 10.1 %/V at tt and 20.3 %/V at ss (trim 8, DC sweep of vdd by 20 mV, ctat_ref alone into the band DAC's old input diode, a scratch deck). Moving parts of the cell to a quiet supply showed that most of it came from the mirror and its cascodes. The string and diode branches held their current, while the output branch moved by 12 %/V. Its cascode N26 works into the band DAC's input diode at 0.35 V, where the other two branches work into 0.22 V, so its output conductance differs and the mirror ratio changes with vdd. Three changes that missed the cause did not help at tt: the cascode-bias resistor Rc at 20k, 60k, 80k or shorted (10.1 to 13.3 %/V), the bias copy N29 at 40 nm or self-cascoded (9.6 and 10.7 %/V), and an ideal vdd-tracking cascode gate in place of N30 and Rc (9.0 %/V). An input diode at the CTAT diode's own size (24 fins at 20 nm), so that the output branch sees the diode branch's drain voltage, gave 3.1 %/V at tt and 3.8 %/V at ss. The trim switches, whose gates sit at vdd, gave most of the rest (2.1 and 3.2 %/V), and doubling them to about 3 % of each segment left 1.6 and 2.3 %/V. The final input diode (48 fins at 40 nm, see DAC share over its allocation at ss) gives 1.6 and 2.2 %/V.

## Band sources in triode under the first cascode gate
With a 6-fin sink and a 2-fin diode in the vpc generator and 20 nm cascodes, vpc sat at 321 mV at tt, which left the band sources 35 to 40 mV under their saturation voltage, and the DAC group still moved the ring tail current by 14.9 %/V (DC split at tt, scratch deck). A 12-fin sink and 40 nm cascodes with twice the fins brought the sources to about +30 mV at tt.

## Fine DAC input cascode in triode
The fine DAC's PMOS diode works in weak inversion, with a source-gate voltage of only 0.17 V, less than the unit drop plus the cascode's saturation voltage. With a cascode in its drain like the band DAC's input, that cascode sat 46 mV in triode at tt. The fine input is a plain diode again, whose drain-source voltage (its Vsg) is close to the units' drop under their cascodes.

## The input copy has no supply pin of its own
A split run with the band DAC's input copy alone on the stepped supply can't be made from the dco level. The copy is NMOS on vss, and it sees vdd only through its drain on pd, the gate of every PMOS unit. Putting its PMOS diode on a supply of its own moves pd against the units, which then see the step on their gate-source voltage, so the run would measure the mirror and not the copy. bench/pushing.py instead splits band_dac and fine_dac apart, and prints the DC slope of the copy's current (input_copy) with the other bias nets.

## 100 MHz pushing from the junctions of the PMOS drains
With the cascodes in and the old bypass (1 pF on vbn and vbc, 50 fF on vfp and vfn), tt pushed by 176 MHz/V static but 684 MHz/V at 100 MHz, 2.57 ps pp (`NAIPHASE_CORNER=tt python3 bench/pushing.py dco`). vbn moved by 0.007 mV and vfp by 0.10 mV per mV of ripple, against 0.002 and 0.003 at DC, with the phase lead of a capacitive path. The PMOS drains on those nets have their bulk on vdd, and the 40 nm cascodes with twice the fins had doubled that junction area on vbn. A small-signal run of the level at its balanced point gave the same ratios, and 4 pF on vbn and vbc took the 100 MHz figure to 372 MHz/V, and 200 fF on vfp and vfn to 292 MHz/V (ripple runs only, scratch script around the bench's own ripple function).

## DAC share over its allocation at ss
The first cascoded DACs gave 225 MHz/V at ss against the 200 allocated (same command, ss). A DC split showed the ss share split between the unit sources, whose cascodes have little room there, and the NMOS copy of iref, whose drain moved by 0.03 mV per mV through the finite gain of its cascode. The input diode and the copy went from 24 fins at 20 nm to 48 fins at 40 nm, and the cascode of the vpc generator's sink from 1 to 2 fins, which gave 198 MHz/V at ss and 117 MHz/V at tt.

## Sources with high drains below vdsat at ss
Open. The fixed copy that sets vbc and the feed of vnc work into 0.42 to 0.45 V. At ss they have 0.24 and 0.28 V from vdd, and a source with its cascode needs about 0.33 V by the model's vdsat, so their cascodes run 75 and 41 mV below it at the pushing codes, and 141 and 94 mV at band 31, fine 127, trim 15 (margins printed by `NAIPHASE_CORNER=ss python3 bench/pushing.py dco`). They still shield enough for the ss figures above. A fix needs a lower vbc, which belongs to the ring's tail headroom, or a current into those nodes that does not come from vdd.

## Bias that did not start in the loop deck
The loop runs at tt and ss on the cascoded DACs (`signoff sim signoff/naiphase.toml loop --corner tt`, and ss) ended
with "the run never settles": phase 0 and phase 4 sat at vdd for the whole 500 ns. The dco bench starts from an
operating point, so it never saw it, but the loop deck powers up from zero. A power-up run of the dco level alone at
tt (band 11, fine 59, trim 7, supply ramped in 1 ns, no initial conditions) showed vnc, the gate of the cascode on the
NMOS copy of iref, creeping up at 0.3 mV/ns through its 10 Mohm start-up resistor into 0.2 pF, so the copy stayed off
and vbn was still at 1 mV after 400 ns. With vnc mended the next limits were vpc and pd, slewed through their 0.5 and
0.2 pF bypasses, the 25 ns input low-pass, and vbc, whose 4 pF is charged by the fixed copy's 25 uA alone.

The band DAC now has a 500 kohm start-up on vnc with 20 fF of bypass, 0.1 pF on vpc, 0.05 pF on pd, 1 pF on vbc (the
ring's frequency moves by 0.1 MHz per mV of vbc, against 65 MHz per mV of vbn) and a 5 ns input low-pass. The same
power-up runs put the bias up and the ring running by about 50 ns at tt, 60 ns at ss and 30 ns at ff. The ss dco bench
on the mended cell met every row (`signoff sim signoff/naiphase.toml dco --corner ss`: trim 10, 3.164 to 5.123 GHz,
overlap 6.47 %, drift 0.777 %, tail and cascode margins 18.2 and 16.0 mV). The pushing figures above were made before
this change. At tt on the mended cell (`NAIPHASE_CORNER=tt python3 bench/pushing.py dco`) the level pushes 161 MHz/V static and 390 MHz/V at
100 MHz, and the open-loop supply-induced jitter is 1.51 ps, against 139, 297 and 1.19 before, because the smaller
bypasses follow vdd less at 100 MHz. ss and ff were not remade.
