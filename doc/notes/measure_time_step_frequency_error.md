# measure: the 1 ps time step reads the frequency about 0.1% low

To find CPU time for CI, the states bench was run at tt_1v20_27c with `.tran 2p` in place of `.tran 1p` (schematic, `signoff sim` on a copy of the deck, build/T/s_1p and build/T/s_2p). ngspice takes the smaller of the step and a fiftieth of the run as its largest step, so 1p holds every bench to 1 ps. The 2 ps run took 92 s against 167 s, but every frequency came out lower:

| State | 1 ps | 2 ps | Difference |
|---|---|---|---|
| b0_c00 | 9.2478 GHz | 9.2174 GHz | -0.33% |
| b0_c15 | 9.9314 GHz | 9.8945 GHz | -0.37% |
| b1_c00 | 9.7666 GHz | 9.7313 GHz | -0.36% |
| b1_c15 | 10.6065 GHz | 10.5629 GHz | -0.41% |

The lag (16.17 against 16.20 ps), the amplitude (0.7188 against 0.7170 V) and the power (22.73 against 22.78 mW) moved much less. Gear integration of second order shifts the phase of a sine by an error that grows with the square of the step, so the 1 ps runs carry about a third of the difference, about -0.1% (-10 MHz at 10 GHz), if the error follows that law; this was not checked with a third, shorter step. The benches stay at 1 ps: the rows cover_high and cover_low keep margins of about 30 MHz and more, and the fine steps scale with the frequency, so they change by about 0.1% of their size.

A run of the same bench with reltol=1e-3 in place of 1e-4 (build/T/r_1p3) saved only 4% of the CPU time (193 s against 202 s, with other runs on the machine), so the options stay as the kit notes give them.
