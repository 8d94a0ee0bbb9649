# dco_core: the extracted core counts shared junctions twice, and its wiring lowers the tuning range

The whole core drawn by layout/dco_core.py was extracted with capacitance only by `signoff extract` (build/extracted/dco_core.spice) and simulated in place of the schematic core. The runs gave the extracted netlist as the schematic of dco_core in scratch configurations (build/exp), with the core_lag deck (the states bench cut to four states of 2.25 ns from 21 ns) and the tuning bench, one bench at one corner with `signoff sim`. core_lag at tt_1v20_27c gave:

| Core in the bench | CPU s | lag_max_ps | b0_c00 GHz | b1_c15 GHz | power mW |
|---|---|---|---|---|---|
| schematic | 108 | 15.92 | 9.247 | 10.543 | 23.44 |
| extracted, one device a finger (signoff's netlist) | 593 | 16.07 | 8.673 | 9.571 | 25.49 |
| extracted, fingers merged (layout/merge_fingers.py) | 135 | 13.88 | 9.080 | 10.179 | 23.78 |

## Fingers

Magic writes each finger as its own transistor, 1,413 in the core against 288 devices in the schematic. It gives a diffusion that two fingers share to one of them and writes as=0 or ad=0 on the other (171 fingers). The kit's MOS subcircuit takes as=0 to mean that no layout data is given and computes every junction area and perimeter itself, so each shared diffusion is counted a second time. The finger-by-finger netlist therefore ran 5.5 times slower than the schematic and read 4.5 to 6.0% lower in frequency than the merged netlist, which has the same wiring.

layout/merge_fingers.py merges the fingers of each transistor back into one device with ng fingers, sums the drain and source areas and perimeters on their nets, and gives a token area where Magic gave a whole source to a neighbour, so the kit never recomputes a junction. Two pairs of parallel devices of the schematic become one device each. The merged core is 25% slower than the schematic on core_lag, from the 748 wiring capacitors, and is the netlist that the benches will simulate through the `extracted` key. signoff's own extracted netlist is not used for any figure.

## Tank load

The extracted wiring on tp and tn is 246.3 and 250.4 fF, against the 20 fF a node of the schematic's estimate (the centre 126 fF, the bank row 74 fF, start-up 7 fF, each digitizer's input 7 fF, the loop 3.5 fF, the assembly 28 fF). At tt the frequency falls by 1.8% at b0_c00 and 3.5% at b1_c15. Tuning at ss_1v08_85c on the merged core gave f_max 10.067 GHz, below the 10.4 GHz of cover_high, with f_min 8.935 GHz, overlap 1.64 steps and fine steps of 33.5 to 46.5 MHz. At ff_1v32_m40c it gave f_min 9.213 GHz and f_max 10.375 GHz (overlap 4.28 steps, fine steps 38.2 to 54.1 MHz). The ratio of highest to lowest frequency at ss fell from 1.149 to 1.127. Raising every frequency by one factor would meet cover_high at ss only from 1.033 and cover_low at ff only up to 1.042, so less than 1% of margin is left either side. The trim cap (329 fF differential) has to shrink by about 90 fF, which raises the high band more than the low one, and the wiring on the tank has to come down, for example the bank row's 5 um TopMetal1 lines, which carry 44 fF a node to vss.

The lag on the merged core is 13.9 ps at tt against 15.9 ps on the schematic, at a lower frequency.
