# CTAT current reference

The band DAC takes its unit current from ctat_ref, a reference whose current falls as the die heats so that the DCO bands stay put (the architecture, section Analog blocks). The gate-source voltage of a wide diode-connected NMOS (N28, nfin 64, about 0.24 V at 40 uA and tt) is the CTAT voltage. ref_opamp forces the top of a trimmed resistor string (node x) to that voltage, so the string carries I = Vgs/R. Three cascoded PMOS branches share the mirror gate pg: one feeds the string, one feeds the diode and one is the output iref. The diode is fed from the same mirror, so the cell is self-biased and needs a start-up leg.

The core and the amplifier run at four times the current of the first revision, at equal density, because the relative current noise of each stage falls with its current (doc/failures/bias_noise.md). iref is 40.4 uA at trim 8 and tt. On the scaled cell the reference bench at tt (`NAIPHASE_CORNER=tt python3 bench/ref.py`) gave a phase margin of 78 degrees and start-up in 6.7 ns. It was not rerun at ss and ff, and the tables below are from the 10 uA revision, so their currents are a quarter of today's.

Vgs falls by about 0.4 mV/K in weak inversion and the resistors rise by 200 ppm/K, which gives about -2100 ppm/K of current. Because the diode current is the output current, a change of R moves Vgs a little in the same direction, and the trim and temperature ranges come out about 15 % wider in log terms than the resistor alone would give.

## Ports

| Cell | Port | Direction | Function |
|---|---|---|---|
| ctat_ref | t0 to t3 | in | Resistor trim, CMOS levels, t0 is the LSB. Code 8 is nominal |
| ctat_ref | en | in | 1 runs, 0 gives zero current |
| ctat_ref | iref | out | Current sourced from vdd into a diode-connected NMOS near v(nd), 0.2 to 0.25 V (the band DAC's input) |
| ref_opamp | inp, inn | in | Non-inverting and inverting inputs, common mode 0.2 to 0.3 V |
| ref_opamp | out | out | Drives the mirror gates |
| ref_opamp | en, enb | in | Buffered enable, both polarities, from ctat_ref's drivers |
| ref_opamp | pb | out | PMOS bias (2 uA diode), used by the start-up pull-up |

## Trim

The string is a fixed 17.86k above four binary segments (0.828k to 6.62k times rscale). Segment k is shorted by an NMOS switch when bit k is 1, so the current rises with the code. Each switch has about 3 % of its segment's resistance (nfin 192 for bit 0 down to nfin 24 for bit 3). The weights then stay binary and the switches, whose gates sit at vdd, add little supply or temperature drift. At 6 % they gave about 2 %/V of the current's supply sensitivity at tt and 3 %/V at ss. Every trim bit and the enable pass through two inverters inside the cell before reaching a switch.

## Amplifier

The inputs sit at 0.2 to 0.3 V, too low for an NMOS pair at 0.665 V. PMOS source followers lift both inputs by one Vsg, into an NMOS pair with a PMOS mirror load, and a PMOS common-source second stage drives pg. With a PMOS output stage the mirror gates follow vdd above the loop bandwidth. The amplifier has its own bias from a resistor into an NMOS diode (about 2 uA), so it runs as soon as en is high, whatever the state of the core.

The loop through the mirror has an extra gain of gm*R (about 5 to 9) after the amplifier, and the positive path through the diode to inn is closed through the same mirror gates. Compensation is Miller (Cc = 35 fF with Rz = 3k). Above the Rz zero the loop gain flattens at gm1*Rz*gm*R, so the second stage runs at 16 times the current of one input device to keep that shelf well below 1 at ff. The bias resistor is split with 60 fF at its middle to vss because 100 MHz supply ripple through a plain resistor reached the mirror gates through the second-stage sink.

## Supply

The three mirror branches keep their ratio over the supply only while their drains sit at about the same voltage. Their cascodes work into x, nd and the load on iref, and a cascode's output conductance depends on its drain voltage. With the load at 0.35 V, where x and nd sit at 0.22 V, the output branch moved by about 12 %/V of vdd while the other two held, and iref moved by 10 %/V at tt and 20 %/V at ss (trim 8). The band DAC's input diode is therefore sized to sit near v(nd), which, with the wider trim switches, leaves 1.6 %/V at tt and 2.3 %/V at ss (DC sweep of vdd by 20 mV, ctat_ref alone into that diode, scratch deck). doc/failures/pushing.md lists what else was tried.

## Start-up and enable

With en low the mirror gates and the amplifier's PMOS bias are pulled to vdd, the NMOS bias to vss, and the start-up node to vss. Nothing is switched in series with the output. When en rises, a 1 uA pull-up (N31) raises the start-up node st, which pulls pg low through N33 and pulls vbc low through N39. The cascodes need that second pull, because their bias is made from a copy of the diode current and would hold them off with no current flowing. N32 takes st back to vss once the diode carries about 2 uA, below the lowest trim-0 current of any corner run (5.4 uA at ss), and the amplifier settles the rest.

## Results

These figures were taken before the supply change above (the load on iref, the trim switches) and before the drift change of the DCO note (N28 from 16 to 24 fins, N29 and N32 scaled with it, the string resistors scaled by 0.946), which holds the current at a given trim code within 0.1 % at tt and makes it fall faster with temperature (-2716 ppm/K at tt). The reference bench was not run again after it.

All figures are from transistors: the schematic netlist with junction areas and wire loads, in ngspice with the kit's BSIM-CMG models. The bench loads iref with a diode-connected NMOS (nfin 4). Phase margin is the worst over every crossing of |T| = 1 for trims 0, 8 and 15. The return ratio is taken at the amplifier output by Middlebrook's double injection (a 0 V series source and a current source, each in its own copy of the cell). Start-up is the time from the en edge at 1 ns until iref last leaves 1 % of its DC value. Supply sensitivity is the DC change of iref over vdd plus and minus 20 mV, divided by the nominal current, and the 100 MHz figure is the small-signal ratio of iref ripple to vdd ripple.

| Figure | tt | ss | ff |
|---|---|---|---|
| iref at trim 0 (uA) | 7.66 | 5.38 | 10.26 |
| iref at trim 8 (uA) | 9.98 | 7.10 | 13.29 |
| iref at trim 15 (uA) | 13.43 | 9.67 | 17.78 |
| Load voltage at trim 8 (V) | 0.297 | 0.274 | 0.305 |
| Smallest / largest trim step (% of trim 8) | 2.34 / 6.24 | 2.44 / 6.54 | 2.30 / 6.10 |
| iref at trim 8, -20 / 25 / 110 C (uA) | 10.89 / 9.98 / 8.06 | 9.39 / 8.66 / 7.10 | 13.29 / 12.15 / 9.77 |
| Temperature coefficient (ppm/K) | -2177 | -2027 | -2226 |
| Phase margin, worst trim (degrees) | 76.2 | 79.9 | 72.9 |
| Crossover at trim 8 (MHz) | 355 | 126 | 837 |
| Start-up (ns) | 6.7 | 14.6 | 3.1 |
| Supply sensitivity, DC (%/V) | 4.7 | 7.8 | 3.4 |
| Supply sensitivity, 100 MHz (%/V) | 27 | 63 | 14 |
| iref with en low (nA) | 0.16 | 4.8 | 0.01 |

The corner's process, supply, temperature and passive scale come from the corner table in bench/spice.py, and the temperature row changes only the temperature. The runs were

    NAIPHASE_CORNER=tt python3 bench/ref.py
    NAIPHASE_CORNER=ss python3 bench/ref.py
    NAIPHASE_CORNER=ff python3 bench/ref.py

At tt the 10 uA revision drew 58 uA from vdd including its output (an operating point of the tt run). The scaled cell was not measured for power.

Trim 0 to 15 spans 0.77 to 1.35 times the trim-8 current at tt. All 16 codes were run at tt, ss and ff, and the current rises with every code in steps of 2.3 to 6.5 % of the trim-8 current. The crossing runs below measured codes 0, 8 and 15 only. The trim is meant to bring each corner back toward the band plan. At 110 C and ss, trim 15 gives 9.7 uA, and at -20 C and ff, trim 0 gives 10.3 uA.

## Crossings

The same bench was run once outside CI at the crossings that the specification's ranges allow, by setting the corner through the SIGNOFF_PROCESS, SIGNOFF_VDD, SIGNOFF_TEMP, SIGNOFF_RSCALE, SIGNOFF_CSCALE and SIGNOFF_WIRE variables that bench/spice.py reads, with SIGNOFF_DIR set to a folder of its own for each case.

| Case | Process, vdd, temperature, passives | iref trim 0 / 8 / 15 (uA) | Phase margin (degrees) | Start-up (ns) | DC sensitivity (%/V) | 100 MHz sensitivity (%/V) |
|---|---|---|---|---|---|---|
| Slow and cold | ss, 0.665 V, -20 C, 1.2 | 7.27 / 9.39 / 12.52 | 76.7 | 8.5 | 8.1 | 37 |
| Fast and hot at low supply | ff, 0.665 V, 110 C, 0.8 | 7.34 / 9.74 / 13.33 | 78.4 | 6.7 | 6.0 | 46 |
| Typical, passives high | tt, 0.70 V, 25 C, 1.2 | 6.21 / 8.12 / 10.97 | 78.7 | 9.2 | 3.6 | 26 |
| Typical, passives low | tt, 0.70 V, 25 C, 0.8 | 9.91 / 12.84 / 17.16 | 73.1 | 4.7 | 8.0 | 30 |
| Slow with doubled wire load | ss, 0.665 V, 110 C, 1.2, wire 2 | 5.38 / 7.10 / 9.67 | 78.2 | 14.6 | 7.8 | 63 |

Every case met 60 degrees of phase margin and started within 20 ns.

## Limits and what was not run

The 100 MHz supply sensitivity (63 %/V at ss, so 0.3 % of iref for a 5 mV ripple) is the weakest figure of the cell. It must be filtered by the band DAC's bypass capacitors, and the DCO pushing bench is where its effect on frequency is seen. Most of what remains comes through the amplifier, whose loop gain at 100 MHz is only about 1 to 10.

No mismatch run was made on this cell. The mirror and the diode work in weak inversion, where 10 mV of threshold offset moves a current by about 30 %, and the amplifier's followers and pair add their own offsets to the forced voltage. Each device is a single instance. The output current of a given die can therefore sit some tens of percent from these figures, which the trim and the band search must absorb. No noise analysis was run.
