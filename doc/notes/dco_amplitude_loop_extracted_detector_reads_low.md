# dco_amplitude_loop: the extracted detector reads less of the swing

On the extracted core the loop holds the amplitude about 10% higher than on the schematic where it regulates. The states bench at tt_1v20_27c gave 0.807 V on the schematic and 0.896 V on the extraction (same cells, 12.8 um trim, build/h2 and build/exp/gates), and the pair drew 6.8 mW against 5.5 mW (`make power-split`, both netlists).

## Cause

Each detector's gate (da, db) is fed from the tank through a 54 fF coupling cap and carries the wire to the follower. The extraction puts 10.8 fF on each, 7.2 fF of it to the rails, against 54 fF, so the follower sees about 13% less of the swing than the schematic's bare gate. The replica's gate (dr) is fed by two coupling caps and carries 9.2 fF to the rails against 108 fF, so it loses less, and the set point, which is the difference, asks for more swing. The schematic has no estimate left for these wires, because LVS refuses ideal elements in a drawn cell.

The amplitude also follows the supply more on the extraction: in the pushing bench at tt, b0_c00 goes 0.860, 0.902 and 0.937 V at 1.14, 1.20 and 1.26 V, against 0.775, 0.808 and 0.836 V on the schematic (build/trim/w12.8), and the frequency falls by about -360 MHz per volt of amplitude. The pushing at tt rose from 171 to 219 MHz/V on the first drawing (with the 12.8 um trim), within the row's 250 MHz/V but above the architecture's budget of 200 MHz/V.

## Fix

None in this round. A shorter or narrower da and db would bring the extracted amplitude back to the schematic's and take about 0.6 mW off at tt, but it lowers the amplitude at ff as well, and there each 10% of amplitude moves the frequency up by 0.36% (states at ff_1v32_m40c with amp_low high, build/exp/lowamp_ff), which is more than a third of cover_low's margin. The power row is met without it (D2 of the design review). The pushing stays within its row at every corner, and its margin is recorded in the README.
