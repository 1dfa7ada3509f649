# Bias-line noise failures

Every figure below is the bias lines' frequency noise at 1 MHz at tt, band 13, fine 51, trim 6 (4.00 GHz), taken the
way the model bench takes it: the ring nodes held at their balanced levels, each line weighted by its df/dv, .noise
from 10 kHz to 10 MHz, and the device terms at 1 MHz. The runs were a scratch script that calls line_noise and
line_contributors of bench/model.py on the cells of the worktree. The line gains are those of CI's model run at tt
(vbn 65.2, vbp -22.0, vfp 3.16, vfn -1.37, vbc 0.09 MHz/mV), because every change here keeps the DC point: the
balanced levels of the ring nodes and of the five lines moved by less than 0.5 uV. L(1 MHz) is the white FM level
S/(2 f^2) of the lines alone, and the plan allows the whole DCO -91 dBc/Hz.

## Band DAC input low-pass resistor
The model bench at tt (`signoff sim signoff/naiphase.toml model --corner tt`, CI's run of the revision before this
note) gave 10.9 ps of white period jitter a cycle from the lines, L(1 MHz) = -51.2 dBc/Hz, with 3.91 kHz/rtHz of
frequency noise. The 50k input low-pass resistor Rf of band_dac gave 3.64 kHz/rtHz of it, 83.5 % of the power. Rf
sits in series with the gate of the copy N2, so its 29 nV/rtHz goes onto the band current unfiltered below the
32 MHz corner of the 5 ns low-pass, and vbn turns every nV into 65 Hz.

Rf went to 2k with 2.5 pF, keeping 5 ns. The lines then gave 1.77 kHz/rtHz, L(1 MHz) = -58.0 dBc/Hz, with Rf at
0.73 kHz/rtHz (17 %) and the copy N2, the input diode N1, ctat_ref's output mirror N21 and N25 and the band DAC's PMOS
input N3 at 0.48 to 0.64 kHz/rtHz each. 5k with 1 pF gave -57.5 dBc/Hz (fit) and 1k with 5 pF -58.5 dBc/Hz (density at 1 MHz).

At 2k the spectrum rolls off by 19 % between 1 and 10 MHz, so the model bench's white plus 1/f fit misses by 28 %
against its 25 % tolerance and the bench would stop there. The figures of this note take the density at 1 MHz
wherever the fit fails. The roll-off belongs to the devices' noise, which the reference's loop and the line bypasses
shape, and it grows as Rf's white share falls.

## Mirror chain at 10 uA
With Rf small every device from the reference to the band DAC's PMOS input gave a few percent, because they all run
at iref, 9.4 uA at trim 6: N1 and N2 at gm/I = 34 (48 fins, weak inversion), N3 at 17 and the reference's mirror at 11.
The relative current noise of a stage goes as (gm/I)/I, so the chain was scaled by four at equal density: ctat_ref's
mirror, CTAT diode, cascode bias and trim switches four times the fins with the resistors a quarter, and band_dac's
N1, N2, NK2, N3 and NCA four times the fins. The units, the vpc and vnc generators and the fixed copy are unchanged,
since they see the same gate voltages. iref is then 40.4 uA at trim 8 (reference bench), and the band current and
every line level stay where they were.

With Rf at 2k the lines gave 1.28 kHz/rtHz, -60.9 dBc/Hz. Rf's share did not fall with the current, because its
voltage acts on a gate whose gm/I is unchanged, so Rf went to 1k with 5 pF (still 5 ns). That gave 1.16 kHz/rtHz,
-61.7 dBc/Hz (3.2 ps a cycle), and the fit holds there. The largest terms are now Rf (0.52 kHz/rtHz, 17 %), the
reference amplifier's input pair N31 and N32 and followers N20 to N23 and load N33, N34 (0.26 to 0.33 kHz/rtHz each,
about 45 % together), N1 and N2 (0.32 each), and the replica diode N6 (0.25).

The reference bench (`NAIPHASE_CORNER=tt python3 bench/ref.py`) on the scaled cell gave a phase margin of 76 degrees,
start-up in 6.8 ns, 2.7 %/V of DC supply sensitivity and 25 %/V at 100 MHz. Its load on iref is a 48-fin diode,
which now runs at four times its old density (0.273 V against 0.225 V in the band DAC at trim 8), so these figures are
those of a slightly higher output voltage than the real one.

## Low-pass of vbn into the ring
A 1k resistor between the band DAC's diode and the vbn line, with the 4 pF bypass on the line side (4 ns), gave
1.28 kHz/rtHz against 1.16 without it, -60.8 dBc/Hz. At 1 MHz a 40 MHz pole filters nothing, and the resistor's own
noise (0.35 kHz/rtHz, 7 %) adds. A pole low enough to act at 1 MHz would need a time constant of microseconds, which
a band-search trial of 32 ns can't wait for, so it was not kept.

## Reference amplifier at 2 uA
With the core at 40 uA the reference's amplifier gave about 45 % of the power (input pair N31 and N32, followers N20
to N23, load N33 and N34), because its input noise over the trim string is a relative noise that the core's current
does not change. The amplifier was scaled by four at equal density (every device four times the fins, Rb1, Rb2 and
Rz a quarter, Cm and Cc four times), which keeps every pole of the reference's loop where it was. The lines then gave
0.95 kHz/rtHz, -63.4 dBc/Hz. The reference bench gave a phase margin of 78 degrees and start-up in 6.7 ns at tt.

## Series resistor at the copies' gates
Rf at 1k was still 26 % of the power. Rf went out, and the copies' gates now sit on the input diode's node with
1 pF to vss, so the diode's own 1/gm (about 0.8 kohm) is the low-pass. The lines gave 0.83 kHz/rtHz, L(1 MHz) =
-64.6 dBc/Hz, 2.32 ps a cycle. 6 pF on that node, for the old 5 ns, gave the same noise, but iref alone charges it at
power-up, and 5 pF behind the 1k resistor had already held vbn off until 73 ns at tt (power-up run of the dco level,
supply ramped in 1 ns, band 13, fine 51, trim 6, no initial conditions). With 1 pF the same run has vbn within 1 % of
its balanced level at 43 ns at tt (48.5 ns on the cells before this note) and the ring within 1 % of its final
frequency at 51 ns. At ss vbn is within 4 % at 60 ns and within 1 % at about 70 ns. ff was not run.

The price is the 100 MHz pushing. The pushing bench at tt (`NAIPHASE_CORNER=tt python3 bench/pushing.py dco`) gives
161 MHz/V static, as before, but 596 MHz/V at 100 MHz against 390, and 2.30 ps pp of open-loop supply-induced jitter
against 1.51, because the pole at the copies' gates moved from 32 MHz to about 200 MHz. That is over the plan's
0.5 GHz/V for the level. A larger capacitor there needs a start-up current into it that stops once iref is up.

## Fine DAC start
The power-up runs also show that vfp and vfn reach their levels only after about 120 ns at tt, on the cells before this
note as well (vfp 0.206 V at 119 ns against 0.236 V). vpf starts at vdd behind its 0.5 pF bypass to vdd and is pulled
down by the 1.3 uA of NS alone. The ring runs meanwhile, a few percent low. This is not fixed.

## What the remaining gap needs
-91 dBc/Hz is 40 Hz/rtHz of frequency noise, and the lines give 0.83 kHz/rtHz, about 26 dB below the figure above. With vbn at 65 MHz/mV that is
0.6 nV/rtHz on vbn, or a relative noise of the ring's tail current near 1e-8 /rtHz. One device at gm/I = 10 meets
that alone only above about 1 mA, and the chain has some ten such devices in series. Sizing and current therefore
can't close the gap within the bias allocation of 2 mW. What can is a low-pass in the band current with a corner
well below 1 MHz (for example in the PMOS units' gate pd, or at the copy's gate ig, with a resistor of hundreds of
kohm whose noise is itself filtered above the corner), together with a bypass of that resistor while the bias starts
and while the band search runs. That bypass needs a control from the sequencer (a fast-settle signal), which the
cell has no pin for yet.
