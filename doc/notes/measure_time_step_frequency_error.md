# measure: the 1 ps time step reads the frequency about 0.1% low

To find CPU time for CI, the states bench was run at tt_1v20_27c with `.tran 2p` in place of `.tran 1p` (schematic, `signoff sim` on a copy of the deck, build/T/s_1p and build/T/s_2p). ngspice takes the smaller of the step and a fiftieth of the run as its largest step, so 1p holds every bench to 1 ps. The 2 ps run took 92 s against 167 s, but every frequency came out lower:

| State | 1 ps | 2 ps | Difference |
|---|---|---|---|
| b0_c00 | 9.2478 GHz | 9.2174 GHz | -0.33% |
| b0_c15 | 9.9314 GHz | 9.8945 GHz | -0.37% |
| b1_c00 | 9.7666 GHz | 9.7313 GHz | -0.36% |
| b1_c15 | 10.6065 GHz | 10.5629 GHz | -0.41% |

The lag (16.17 against 16.20 ps), the amplitude (0.7188 against 0.7170 V) and the power (22.73 against 22.78 mW) moved much less. Gear integration of second order shifts the phase of a sine by an error that grows with the square of the step, so the 1 ps runs carry about a third of the difference, about -0.1% (-10 MHz at 10 GHz), if the error follows that law; this was not checked with a third, shorter step. The benches that measure a frequency stay at 1 ps: the rows cover_high and cover_low keep margins of 60 MHz and more (10.46 GHz at both ss corners, 9.378 GHz at ff, build/corners of b256ab4), and the fine steps scale with the frequency, so they change by about 0.1% of their size.

## Where 2 ps serves

The benches whose figures are envelopes, a lag or a power were run at 2 ps against 1 ps on the cells of b256ab4 (`signoff sim`, build/T2 against build/corners):

| Figure | Corner | 1 ps | 2 ps | CPU, 1 ps and 2 ps |
|---|---|---|---|---|
| states lag_max_ps | tt_1v20_27c | 15.93 | 15.96 | 187 s, 121 s |
| states vdiff_min_v | tt_1v20_27c | 0.8091 | 0.8082 | |
| states power_mw | tt_1v20_27c | 23.459 | 23.501 | |
| states lag_max_ps | ss_1v08_m40c | 18.42 | 18.46 | 240 s, 153 s |
| states vdiff_min_v | ss_1v08_m40c | 0.6989 | 0.6975 | |
| startup startup_ns | tt_1v20_27c | 4.469 | 4.478 | 329 s, 198 s |
| startup startup_ns | ss_1v08_m40c | 6.980 | 6.990 | 337 s, 197 s |
| amplitude_loop overshoot_pct | tt_1v20_27c | 0.396 | 0.425 | 278 s, 147 s |
| pushing push_max_mhz_per_v | tt_1v20_27c | 161.0 | 148.9 | 544 s, 329 s |
| pushing push_max_mhz_per_v | ss_1v08_m40c | 83.3 | 102.4 | 562 s, 338 s |

Each envelope, lag and power figure moves towards its limit, by at most 0.3% (0.03 points of overshoot), so states, startup and amplitude_loop run at 2 ps. The pushing moves by up to 19 MHz/V and in both directions, because it is a difference of frequencies that each carry the step's error, so pushing stays at 1 ps with tuning, system and noise.

A run of the same bench with reltol=1e-3 in place of 1e-4 (build/T/r_1p3) saved only 4% of the CPU time (193 s against 202 s, with other runs on the machine), so the options stay as the kit notes give them.
