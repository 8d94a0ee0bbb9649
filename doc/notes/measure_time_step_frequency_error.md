# measure: the time step reads the frequency low, and trapezoidal integration at 2 ps reads it as gear does at 1 ps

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

## Trapezoidal integration at 2 ps

CI still took 37 to 42 minutes with the frequency benches at 1 ps. The first 30 ns of the tuning bench at tt_1v20_27c (enable, then four fine states; schematic, the deck of `signoff sim` with only its options and step changed, build/speed) was run with each method and step, and the frequency read from the rising zero crossings of tp - tn in each state's 1.25 ns window:

| Method, step | b0_c00 | b0_c01 | b0_c02 | b0_c03 | Timepoints | Newton iterations |
|---|---|---|---|---|---|---|
| gear, 0.5 ps | 9.25427 GHz | 9.29549 | 9.33849 | 9.38236 | 60,032 | |
| trap, 1 ps | 9.25427 | 9.29550 | 9.33849 | 9.38236 | 30,032 | 90,056 |
| gear, 1 ps (the benches until now) | 9.24647 | 9.28761 | 9.33043 | 9.37419 | 30,032 | 89,922 |
| trap, 2 ps | 9.24646 | 9.28760 | 9.33041 | 9.37417 | 15,032 | 47,392 |
| gear, 2 ps | 9.21662 | 9.25736 | 9.29987 | 9.34313 | 15,715 (479 rejected) | 49,280 |
| gear, 1 ps, reltol=1e-3 | 9.24647 | 9.28761 | 9.33043 | 9.37419 | 30,032 | 89,126 |

The error follows the square of the step, and the trapezoidal rule's is a quarter of second-order gear's: a lossless resonance at ω comes out low by about (ωh)²/12 with trap and (ωh)²/3 with gear, so trap at 2h reads as gear at h. That law puts the gear 1 ps figures 0.113% low at 9.25 GHz, and the 0.5 ps ones 0.028% low, which matches their measured difference of 0.084%. Every frequency figure of the project has therefore read about 0.11% low (11 MHz at 10 GHz), and still does.

The first 12 ns of the same deck, four runs at a time, took 23.6 s with trap at 2 ps against 43.9 s with gear at 1 ps (27.4 s with gear at 2 ps). These decks ran outside signoff, whose .spiceinit sets one thread, so each ngspice kept two busy threads; the runs under `signoff sim` below use one. All benches now run with method=trap, the frequency benches (tuning, pushing, system, noise) at 2 ps in place of 1 ps and the envelope benches at 2 ps as before. `signoff sim` of every bench at every corner and of the ten mismatch samples (build/trap) ran without a time-step failure and gave the figures of the gear runs at 1 ps within 0.1% for tuning (cover_low 9.3778 GHz at ff, cover_high 10.460 GHz at ss_1v08_85c, fine_step 73.7 MHz at ff), and pushing at 163.5, 134.1, 72.1 and 174.1 MHz/V against 163, 135, 71.5 and 164.5.

One run broke: the system bench wrote repeated time points where the logic's events fall (system.dat, several rows at 20.975 ns), and the measure stops on a time that does not increase. Its deck now puts the four waves on a 2 ps grid with `linearize` before writing them.
