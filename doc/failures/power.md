# Power bench failures

## Supply nodes left out of the preset start
The first run of the bench (`NAIPHASE_POWER_SETTLE=2 NAIPHASE_POWER_CYCLES=4 python3 bench/power.py` at tt, on the revision before the bench was committed) gave 2.0 to 3.5 mW in all and a ring at 32 GHz. The ring had not started. With uic every node left out of the .ic cards starts at zero, and the new supply nodes of the split levels were among them, while the loop deck presets its single vdd node. The supplies then stepped to vdd at the first time point, and the 1 pF bypass of vbp to the load replica's supply lifted vbp from 0.429 V to 1.12 V. The bias collapsed, and the ring did not start until about 23 ns. The bench now gives every supply node the operating point's vdd, and the same codes gave 5.78 mW with the ring at 4.739 GHz.

## Phase buffer tail slip as a power fault
A phase buffer tail written at its total fins per instance (768 in place of 64 in the size table of spice/make_dco_cells.py, twelve times the design's tail) was tried as a planted fault for the power row on a scratch copy. At the codes above (trim 6, band 25, fine 74) the buffers then drew 16.2 mW and the total was 20.5 mW, under the 32 mW limit, with the ring at 4.10 GHz (a scratch script around the bench's own deck and measurement). The bench on that copy failed in its code search instead, because the buffers' outputs no longer crossed within the 2.6 ns frequency decks (`signoff sim signoff/naiphase.toml power --corner tt` on the copy). Twelve times the tail gives only 4.8 times the buffers' power, and the buffers already stop working there, so a ratio slip of this tail does not take the total past the limit with the phases running. The slip was not kept as a fault.
