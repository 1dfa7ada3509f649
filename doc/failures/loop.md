# Loop bench failures

## Waveform time not increasing
The first behavioural loop run (`NAIPHASE_LOOP_BEHAV=dco,tdc NAIPHASE_LOOP_FIT=design NAIPHASE_CORNER=tt python3 bench/loop.py`)
stopped in read_wrdata with "time does not increase". After an event breakpoint of the bridges ngspice takes steps a few fs
apart, and wrdata prints eight digits, so neighbouring time points came out equal at 295 ns. The deck now sets
`numdgt=15` before wrdata.

## d_cosim output delay and bit order
A one-gate Verilator test in the run folder showed two surprises of d_cosim. Its outputs lag by 1 ns unless `delay` is
set on the model, which would have moved the code launch a quarter of a reference cycle. The first net in each bracket
is the vector's MSB, so din[9:0] is listed c4 first and clk last. The deck sets `delay=50e-12` and lists the brackets
from the MSB.
