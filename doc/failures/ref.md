# CTAT reference failures

## Loop gain read at the amplifier input was meaningless
The first loop bench broke the loop with a 0 V source at the amplifier's non-inverting input and read |T| = 7.2 at -180 degrees down to DC (`NAIPHASE_CORNER=tt python3 bench/ref.py`). Both amplifier inputs are driven from the mirror gates, so the break left the nd path closed as a positive inner loop. The break now sits at the amplifier output, the only point common to both paths, and the return ratio comes from Middlebrook's voltage and current injections there.

## Start-up stalled behind the cascodes
At tt the output stayed below 1 nA for 25 ns after en rose and then overshot to 49 uA (startup_ns = 34.7, same command). The cascode bias vbc needs diode current to exist, so with no current it sat near vdd and held every cascode off while the kick pulled the mirror gates down. N39 now pulls vbc low while the start-up node is high, and start-up fell to 7.8 ns.

## Trim switches put the supply into the current
iref moved by 9.1 %/V of vdd at tt with switches at a quarter of their segments. Their gates sit at vdd, so Ron followed the supply. The switches were widened to about 6 % of each segment (nfin 12 to 96), which gave 4.3 %/V at tt and also cut their temperature drift.

## Start-up leg never released at trim 0
After the amplifier bias was doubled, the loop gain at trim 0 and tt was 9 instead of about 3000 (`NAIPHASE_CORNER=tt python3 bench/ref.py`, loop deck). The 1 uA pull-up only lost to N32 (nfin 2) above 8 uA of diode current, more than the 7.7 uA of trim 0, so the kick kept fighting the amplifier. N32 became nfin 8, which releases at about 2 uA.

## Oscillation at ff from the flat loop gain above the Rz zero
With Rz = 20k and Cc = 40 fF the ff start-up never settled, and with 10k the gain margin was 9 dB with |T| near 1 from 1 to 3 GHz (`NAIPHASE_CORNER=ff python3 bench/ref.py`). Above the zero the loop gain is gm1*Rz times the mirror's gm*R, about 1.2 at ff. The second stage now runs at 16 times the current of one input device with Rz = 3k and Cc = 35 fF, giving 19 dB of gain margin at ff, and the bench takes the phase margin at every crossing of |T| = 1.

## Supply ripple through the amplifier bias resistor
At 100 MHz iref moved by 57 %/V of supply ripple at tt (ac run on the bench's dc deck). The ripple current through Rb moved nb, and with it the 16 uA sink of the second stage and the mirror gates. Rb was split with 60 fF at its middle to vss, which gives 27 %/V at tt. A larger capacitor slowed start-up at ss toward 20 ns.

## Trapezoidal ringing on the load current
At ff the start-up check failed with the load current still outside its 1 % band at 60 ns, while every node voltage matched the DC point (`NAIPHASE_CORNER=ff python3 bench/ref.py`). Trap integration left an undamped step-to-step ringing of about 2 % on the current. The start-up transient now uses Gear integration.

## Operating point at ss, -20 C after the supply change
With the cascoded DACs, the load near v(nd), the wider trim switches and the 16-fin CTAT diode, the DCO bench at ss stopped in its -20 C drift run (band 11, fine 53, trim 11): gmin and source stepping failed, with the amplifier's node rm last (`signoff sim signoff/naiphase.toml dco --corner ss`). The same deck converged with the narrow switches or with Rc at 39k instead of 40k, so the cause is the thin convergence margin of the amplifier noted in the DCO note, not a second solution. Rc is 39k. This moves the cascode bias by about 2.5 mV and is not a cure.
