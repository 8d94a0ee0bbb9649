# dco_core: power at typical above 22.5 mW

After the core's wire estimates were removed, the states bench gave 23.19 mW at tt_1v20_27c on the schematic, in state b0_c00, where the loop asks the pair for the most current. The extracted core adds about 0.35 mW, so the schematic must stay at or below 22.5 mW to leave the drawn core under 23.0 mW. No row may lose margin on the way: the amplitude at ss_1v08_85c must stay at or above 0.661 V, the digitizer lag there at or below 18.99 ps, start-up under 8 ns at every corner, amplitude_loop met at tt_1v20_27c, ss_1v08_m40c and ff_1v32_m40c, and pushing under 200 MHz/V at tt_1v20_27c and ff_1v32_m40c.

## Cause

`make power-split` puts the power of b0_c00 as follows (schematic, build/h2/split_s):

| Block | tt_1v20_27c, mW | ff_1v32_m40c, mW |
|---|---|---|
| Pair, tops and bridges | 5.99 | 6.55 |
| Digitizer 1 | 4.69 | 7.11 |
| Digitizer 2 | 4.66 | 7.17 |
| Start-up | 0.01 | 0.00 |
| Amplitude loop | 0.55 | 0.65 |
| Fine and range banks | 0.04 | 0.06 |
| Buffer | 2.82 | 4.46 |
| Divider | 4.19 | 6.78 |
| Bias | 0.22 | 0.34 |
| Next stage and supply resistor | 0.02 | 0.07 |
| Total | 23.19 | 33.20 |

The digitizers take 40%. A second split with each inverter's PMOS on its own meter (build/h2/split_d) gave 3.79 mW for each inverter and 0.89 mW for the rest of each digitizer. The inverter is biased at its trip point, where it draws 3.94 mA (operating point with the input held at 0.5 V, build/h2/digop_base), and over a cycle it draws 3.16 mA on average. Of the 0.74 mA that the rest draws at tt, the reference branch (118 uA) and the PMOS diode branch (125 uA) only set up the mirrors. The digitizer's current is set for its lag at ss_1v08_85c (18.77 ps), and the inverter drives the gate of the 64 um top.

## Attempts

States bench, schematic with the 14.8 um trim cap of edaa872, `signoff sim` with a configuration that points the cells at a copy in build/h2/v/NAME. Each figure is the worst of the four states (amplitude in V, lag in ps), power in mW.

| Attempt | Change | tt_1v20_27c power / amplitude / lag | ss_1v08_85c amplitude / lag | ss_1v08_m40c amplitude / lag | ff_1v32_m40c power / amplitude / lag |
|---|---|---|---|---|---|
| 0 | cells as committed in edaa872 | 23.19 / 0.801 / 15.75 | 0.664 / 18.77 | 0.693 / 18.24 | 33.20 / 0.847 / 12.82 |
| 1 | set point 0.375 of VSG in place of 0.415 (xrd2, xrd3, xrd4 at 11, 4 and 25 um) | 22.80 / 0.751 / 16.09 | 0.637 / 18.80 | 0.596 / 19.21 | 33.03 / 0.797 / 13.25 |
| 2 | 48 um tops, the digitizer's reference and PMOS diode branches halved and its mirrors 10% lower | 21.80 / 0.801 / 15.10 | 0.665 / 18.32 | 0.693 / 17.76 | 30.92 / 0.848 / 12.15 |

Attempt 1 took 0.39 mW off at typical but lowered the amplitude at both slow corners as well (ss_1v08_m40c fell below the amplitude row in state b1_c00, with 19.21 ps of lag), because the loop regulates there too: the pair's bias sat at 0.17 V in state b0_c00 at ss_1v08_85c, above its floor (build/h2/stb_base_ss85). The set point itself (vrep - vdet with the tank held still, build/h2/sp_base) is flat over the corners, 0.207, 0.206, 0.215 and 0.199 V at tt_1v20_27c, ss_1v08_85c, ss_1v08_m40c and ff_1v32_m40c, while the amplitude per volt of set point is 3.87 at typical, 3.23 and 3.25 at the slow corners and 4.29 at ff. A PMOS diode in strong inversion in place of xpref widens that spread, because the beta multiplier's current is highest at tt and ff (VSG of a 1/1 um diode 0.830, 0.757, 0.745 and 0.884 V, build/h2/spsweep1). A set point that falls at tt and ff alone needs a reference that follows process and not temperature, which is not in the cell, so the set point stays at 0.415 of VSG.

Attempt 2 was chosen on the digitizer bench, with its 64 um load replaced by 48 um in a copy of the bench (figures at ss_1v08_85c unless marked):

| Digitizer bench variant | Lag rise / fall, ps | Power, mW |
|---|---|---|
| cell, 64 um load | 18.03 / 18.09 | 2.95 (tt 4.95) |
| both replicas one thirty-second of the inverter, 64 um load | 20.65 / 16.08 | 2.69 |
| PMOS replica alone halved, 64 um load | 17.31 / 18.47 | 2.90 |
| reference and PMOS diode branches halved at equal density, 64 um load | 17.82 / 18.11 | 2.89 |
| cell, 48 um load | 16.62 / 16.84 | 2.81 |
| xrref 12 um, 48 um load | 17.71 / 16.83 | 2.63 |
| branches halved with 2 x 12 um reference, 48 um load | 17.55 / 16.82 | 2.57 (tt 4.29) |
| as above with xmpm 40 um | 16.93 / 18.14 | 2.49 |
| as above with xmpm 44 um (attempt 2) | 17.27 / 17.43 | 2.53 (tt 4.20) |

The replicas cannot be halved alone, because a one-finger replica does not match the inverter's fingers and moves the trip point (the edges split by 4.6 ps). Halving the two set-up branches at equal device density keeps every mirror's bias, and the narrower top gives back the lag that 10% less current costs.

## Fix

Attempt 2 is the cell. In dco_pair the tops xmt1 and xmt2 are 48 um (24 fingers), and the amplitude at ss_1v08_85c holds at 0.665 V: the startup bench (band 0, code 8) puts the pair's bias there at 0.202 V against 0.199 V before, well above its floor. In dco_digitizer the reference is two 12 um rppd in series into a 4 um diode, and the PMOS diode branch is 4 um into 8 um, so the reference carries 52 uA and the PMOS diode 56 uA at tt (118 and 125 uA before), and xmpm is 44 um so that both edges lag alike at ss_1v08_85c. The replicas then carry 226 and 216 uA at tt, 10 and 11% less, and the inverter 3.53 mA at its trip point (build/h2/digop_a2).

| Row, attempt 2 | tt_1v20_27c | ss_1v08_85c | ss_1v08_m40c | ff_1v32_m40c |
|---|---|---|---|---|
| power, mW | 21.80 | 15.09 | 13.76 | 30.92 |
| amplitude, V | 0.801 | 0.665 | 0.693 | 0.848 |
| digitizer_lag, ps | 15.10 | 18.32 | 17.76 | 12.15 |
| startup, ns | 4.28 (4.31 before) | 7.01 (7.23 before) | 6.70 | 1.12 |
| amplitude_loop overshoot, % | 0.46 | no figure, 1.56 mV in the 2 ns before the second step (1.57 before) | 0.50 | 0.31 |
| pushing, MHz/V | 144.7 (169.2 before) | not run | not run | 157.5 (169.3 before) |
| f in b0_c00, GHz | 9.324 (9.318 before) | 9.177 (9.172 before) | 9.157 (9.153 before) | 9.460 (9.452 before) |

Runs: build/h2/st_a2, st_a2_ff, su_a2, al_a2 and push_a2, with al_final_ss85 for the pending corner, against build/h2/split_s, base_states_klu, su_base, push_base and al_base_ss85 for the cells before. `make power-split` on the new cells gives 3.99 and 4.05 mW for the digitizers at tt_1v20_27c (6.03 and 6.00 mW at ff_1v32_m40c) and 5.92 mW for the pair, with every other block as before (build/h2/split_final). The frequency rises by 4 to 8 MHz in b0_c00. The tuning bench on the new cells meets every tuning row at ss_1v08_85c (f_max 10.587 GHz, overlap 1.89 steps) and at ff_1v32_m40c (f_min 9.460 GHz, largest fine step 79.0 MHz against 79.4 MHz before), and the noise bench gives -112.40 dBc/Hz at tt_1v20_27c against -112.37 before (build/h2/tu_final, tu_base, nz_final and nz_base). With the trim cap later sized to 12.9 um on the extracted core (1ec5bc2), the schematic gives 21.46 mW at tt_1v20_27c and 30.62 mW at ff_1v32_m40c, and 0.687 V and 17.60 ps at ss_1v08_85c (build/h2/split_trim and st_trim_ss85). The extracted core of that commit gives 22.11 mW at tt_1v20_27c (`make power-split NETLIST=extracted`, build/h2/split_x2), of which the pair takes 6.77 mW against 5.49 mW on the schematic, because the loop holds 0.896 V there against 0.807 V.
