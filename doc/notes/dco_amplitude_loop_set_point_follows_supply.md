# dco_amplitude_loop: set point moved with the supply

The first set point was a fraction of the VGS of an NMOS diode fed through rppd from vdd, with PMOS valley followers as the detector. On its own testbench (the loop driven by two ideal 10 GHz sines of slowly rising amplitude about a 0.55 V common mode, build/h1/loop/gen.py) the amplitude at which the detector balanced the set point was 0.657 V at 1.14 V and 0.697 V at 1.26 V at tt (folders a_tt114 and a_tt126), which is about 330 MHz/V of pushing at -460 MHz per volt of amplitude. The diode's current changed by 22% over that span, and the followers' bias current with it, so the diode moved 16 mV and the followers' loss at the peak moved as well.

Fix: every current of the loop comes from a beta multiplier with 1 um devices, and the set point is 0.42 of the VSG of a PMOS diode in its own well, hung from vdd through rppd, so that the body effect does not follow the supply. The set point then moves 5 mV over 1.14 to 1.26 V at tt (q_tt114, q_tt126), still above the 4 mV aimed at, and the detector balances 16 mV higher in differential amplitude at 1.26 V than at 1.14 V. The remaining slope comes from the beta multiplier, whose current moves about 2% over that span because its devices have no cascode. With an NMOS diode in place of the PMOS one the detector balanced at 0.66 to 0.69 V at all four corners (p_tt, p_85, p_m40, p_ff). The final divider was scaled from q_tt and has not been run on the loop testbench at the other corners; in the core the states bench gives 0.70 to 0.74 V at tt_1v20_27c (build/h1/states_tt), and the pushing bench 188 MHz/V at tt (build/h1/push_tt).

A lower divider was tried to bring the power at typical down: xrd2 and xrd3 at 11.9 um and 3.6 um of 40 um, 0.39 of VSG. With the floor of "dco_amplitude_loop: slow settling at typical and fast" in place, the states bench gave 0.643 to 0.698 V and 23.46 mW at tt_1v20_27c (build/h1b/td_st_tt), against 0.692 to 0.733 V and 23.77 mW with 0.42 of VSG (build/h1b/ta_st_tt). At ff_1v32_m40c it made the loop ring harder, and the startup bench failed with the envelope spanning 4.41% over the last 5 ns before 30 ns (build/h1b/su_ff), so the divider stays at 0.42 of VSG until the fast corner is damped.
