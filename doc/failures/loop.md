# Loop bench failures

## Waveform time not increasing
The first behavioural loop run (`NAIPHASE_LOOP_BEHAV=dco,tdc NAIPHASE_LOOP_FIT=design NAIPHASE_CORNER=tt python3 bench/loop.py`)
stopped in read_wrdata with "time does not increase". After an event break point of the bridges ngspice takes steps a
few fs apart, and wrdata prints eight digits, so neighbouring time points came out equal at 295 ns. The deck now sets
`numdgt=15` before wrdata.

## d_cosim output delay and bit order
A one-gate Verilator test in the run folder showed two surprises of d_cosim. Its outputs lag by 1 ns unless `delay` is
set on the model, which would have moved the code launch a quarter of a reference cycle. The first net in each bracket
is the vector's MSB, so din[9:0] is listed c4 first and clk last. The deck sets the delay (21.3 ps) and lists the
brackets from the MSB.

## Timestep too small at a reference corner
The first run with the transistor DCO and the stand-in TDC (`NAIPHASE_LOOP_BEHAV=tdc`, tt, /work/runs/loop/d1) aborted
at 243.15 ns with "timestep too small, timestep = 6.25e-24" on a dac_bridge branch, exactly on a corner of the
reference PWL. Every delay in the deck (bridges, d_cosim, stand-in flops) and the reference corners were multiples of
the 5 ps maximum step, so two break points could land one rounding apart. The delays and the reference start are now
off that lattice (for example 21.3 ps, 19.3 ps, 1.00137 ns). The rerun (/work/runs/loop/d2) went to 500 ns, but the
same stall came back later at ff (next entry), so this was not the whole cause.

## Codes at zero after the wrapper changed
A behavioural run (/work/runs/loop/b3) showed tracking high while band, fine and dco_en stayed at zero. The
co-simulation wrapper had begun to send dout XORed with the preset codes, which the deck must invert back. The deck now
puts a ~ on the d_cosim output ports whose bits are set in `cosim.start_pattern()`.

## Behavioural phase integrator at 2e15 cycles
With dco_en high from the operating point, the stand-in DCO's phase node came out at 2e15 V (/work/runs/loop/b4), and
the phases were noise. The operating point of an integrator with a 1e15 ohm leak sits at I times R, and the time gate
`u(time)` gives 0.5 at time 0 in ngspice. The gate is now `u(time - 1e-15)`, so the phase starts at 0.

## Transient operating point fails with the tdc level and a ring initial condition
The first all-transistor run (/work/runs/loop/t1) failed in the transient operating point (gmin and source stepping
both failed), and a plain `op` of the same deck converged. Without `.ic v(xtop.xdco.r0p)` the point converges, and so
it does with the node held at 0.50 V, but not at 0.45 V or 0.40 V. Without any initial condition the ring ran at full
swing from 1 ns on, started by the uneven loads of the samplers and dividers, so the initial condition was dropped
with the tdc level.

## Operating point fails at ff with the tdc level
At ff (/work/runs/loop/ff1) the operating point failed with or without the ring initial condition, with nodesets or
initial conditions on the sampler outputs, and with `.optran`. The dco level with the stand-in TDC converged, and so
did the stand-in DCO with the tdc level. On the balanced ring every sampler, the divide-by-2 loop and the converter see
zero input, so their only DC solutions are metastable. With the tdc level the deck now skips the operating point
(`uic`) and ramps the supply from 0 in 1 ns. At ff the bias came up by 10 ns and the ring ran at full swing by 15 ns
(upU.cir in the same folder).

## Ring stayed balanced after power-up at tt
The first signoff run with the power-up start (`signoff sim signoff/naiphase.toml loop --corner tt`) had no ring
output at all in its 20 ns slice, whose CPU fell from 96 s to 51 s. At ff the ring had started by 15 ns, but at tt the
bias settles near 20 ns and nothing pushed the ring off its balanced state. A test deck with one kick at 10 ns
(/work/runs/loop/kick/k10.cir) showed the kick dying before the bias was up. The deck now gives five 30 ps, 100 uA
kicks into r0p from 15 to 55 ns, and the slice is taken from 40 to 60 ns inside the loop run, read from ngspice's
progress lines, rather than from a separate run starting at time 0.

## Timestep too small at a clock edge at ff (open)
The ff run with the revised DCO and tdc level (/work/runs/loop/ff4) stalled at 57.03 ns with a 6.25e-24 s step, about
32 ps after a reference edge, as the buffered reference clock rises and the samplers fire. A second attempt with the
reference 1.74 ps later (/work/runs/loop/ff5) stalled at the same point of a later cycle (81.04 ns). Copies of the first
deck (v0 to v6.cir in /work/runs/loop/ff5) stalled at the same instant with d_cosim's delay at 97.3 ps, with the bridge
delays at 10.3 ps, with gmin at 1e-11, and with the clock input of the logic tied low, and stalled at 9.05 ns with
method=gear. With `rshunt=1e12` the copy ran through 57 ns, but the full run (/work/runs/loop/ff6) then stalled at
165.18 ns and its second attempt at 157.19 ns, both at the same point of a cycle. The stall is therefore in the analog
deck at ff and not in the co-simulation. The shunt only moved the stall, so the deck does not carry it. The single
rerun stays, and ff is open. An earlier revision of the DCO and tdc level ran the whole 500 ns at ff (/work/runs/loop/ff3).
