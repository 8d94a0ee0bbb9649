# dco_amplitude_loop: bias could not reach full current at ss 85 C

With the PMOS pair's gates decoupled, full current means `bias` at vss, and at ss_1v08_85c the pair reaches the set point only there. The first error amplifier had NMOS inputs, whose output cannot fall below the tail node, 0.27 V at that corner. After the kick the core grew to 0.46 V and then decayed to 0.24 V while the loop held `bias` at its floor (startup bench, schematic, build/h1/su3_ss_1v08_85c).

PMOS inputs with an NMOS mirror removed that limit, but with 8 um mirror devices at about 0.2 mA the output device sat in triode at 0.1 V and could not pull lower (loop testbench at 0.44 V differential, build/h1/loop/r_85). The mirror is now 32 um wide, so that its overdrive is small, and the startup bench gives `bias` at 0.055 V at ss_1v08_85c and 0.041 V at ss_1v08_m40c while the detector still asks for more current (bias_run_v, build/h1/su7_ss_1v08_85c and su8_ss_1v08_m40c).

The amplitude at both slow corners is still below the set point with `bias` at its floor: 0.47 V at ss_1v08_85c and 0.52 V at ss_1v08_m40c in those runs. Before the digitizer was replaced by its biased-gate form, the same pair reached 0.67 V and 0.73 V (build/h1/su2_ss_1v08_85c and su1_ss_1v08_m40c, stand-in digitizer, the earlier loop). A trial deck with the pair's bias fixed at 0 V confirms it: at ss_1v08_85c the core reached 0.681 V with the stand-in digitizer and 0.515 V with the biased-gate digitizer, and its supply current rose from 11.4 to 15.8 mA (build/h1/trial/p4_85_b0 and p4_85_b0_newdig). Each digitizer gate sits on about 1.2 kohm to its bias behind a coupling cap several times its gate, so each tank node sees roughly 600 ohm of extra loss (an estimate from the two 1.2 kohm resistors, since the coupling caps are near 30 ohm at 10 GHz) against a loaded tank resistance near 123 ohm. The shortfall is therefore taken up with the digitizer's gate bias resistors and the top's width, and is not yet mended.

The corner-tracking floor of `bias` (see "dco_amplitude_loop: slow settling at typical and fast") sits at 0.094 V at ss_1v08_85c, 27 mV above the amplifier's own lowest output, and the startup bench gives 0.453 V there against 0.467 V without it (build/h1b/ta_su_ss85, build/h1/su10_ss_1v08_85c). At ss_1v08_m40c the floor is below the amplifier's output and changes nothing (0.524 V, build/h1b/ta_su_ssm40).

On the states bench at ss_1v08_85c the amplitude is 0.414 to 0.630 V with the floor, against 0.430 to 0.653 V before it (build/h1b/st_ss85, build/h1/states_ss85), and 0.480 to 0.687 V at ss_1v08_m40c (build/h1b/st_ssm40). Both build/h1b runs had the trial divider at 0.39 of VSG, which does not enter while the loop sits at its floor. With the neutralising caps of the digitizer trial in build/h2c/cn40 added to the core, ss_1v08_85c gives 0.570 to 0.715 V (build/h1b/tg_st_ss85), still below the 0.63 V aimed at in band 0.
