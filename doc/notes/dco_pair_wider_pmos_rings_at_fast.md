# dco_pair: a wider PMOS pair breaks the loop's settling

At ss_1v08_85c the amplitude loop sits at its floor and the pair cannot reach the set point, so a wider PMOS pair was tried (80 um a side instead of 64 um, with the new floor of `bias` and the trial divider at 0.39 of VSG). It gives more amplitude at the slow corner, but it raises the loop gain at the fast corner and deepens the supply-limited overshoot at typical, so it was not adopted.

| Bench, corner | 64 um | 80 um | Folders (build/h1b/) |
|---|---|---|---|
| states, tt_1v20_27c, f at band 0 code 0 | 9.098 GHz | 9.047 GHz | td_st_tt, tf_st_tt |
| states, tt_1v20_27c, f at band 1 code 15 | 10.412 GHz | 10.336 GHz | td_st_tt, tf_st_tt |
| states, tt_1v20_27c, power | 23.46 mW | 23.34 mW | td_st_tt, tf_st_tt |
| states, ss_1v08_85c, amplitude (band 0 code 0) | 0.43 V (build/h1/states_ss85, earlier loop) | 0.470 V | tc_st_ss_1v08_85c |
| amplitude_loop, tt_1v20_27c | see dco_amplitude_loop notes | not settled before 22 ns (31 mV in 2 ns) | tf_al_tt |
| amplitude_loop, ff_1v32_m40c | see dco_amplitude_loop notes | rings between 0.60 and 0.84 V, no step seen | tf_al_ff |

The frequency shift is about 28 fF a tank node (1.1 to 1.5% of the node's capacitance at both ends of the range), from the wider drains and from the larger gate seen through the coupling cap. With the neutralising caps of the digitizer trial in build/h2c/cn40 the 80 um pair reaches 0.627 V at band 0 code 0 at ss_1v08_85c (te_st_ss85), still 3 mV short of 0.63 V. A wider pair will need a loop that is stable with the higher gain at ff_1v32_m40c before it can be used.
