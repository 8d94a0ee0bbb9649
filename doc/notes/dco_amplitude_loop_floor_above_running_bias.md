# dco_amplitude_loop: first floor sat above the running bias

The first floor of `bias` was a 2 um PMOS replica diode on eight mirror units with an NMOS level shift, 1 um wide on one unit, that drove the gate of a 6 um follower onto `bias`. It was meant to put the floor at the replica's own level, 0.19 V at tt and 0.13 V at ss_1v08_m40c by the DC operating point. In the startup bench (schematic, build/h1b/t1_su_*) the floor was 0.39 V at tt and 0.22 V at ss_1v08_m40c instead. The follower runs at 0.6 to 0.9 V of drain voltage against the level shift's 0.45 V, and at 0.13 um its drain-induced barrier lowering lets it carry the amplifier's tail at a VGS about 0.2 V lower. The floor then regulated the core by itself: the envelope settled at 0.62 V at tt (the set point is 0.71 V), and at ss_1v08_m40c it decayed from 0.44 V to 0.30 V and failed the settling check with 2.39% over the last 5 ns.

The level shift was also the wrong sign for tracking. The replica alone moves by only 60 mV between tt and ss_1v08_m40c, because the cold corner makes the PMOS stronger and the beta multiplier's current lower (19 uA against 31 uA a unit).

Fix: the follower's gate is the replica node itself, so the floor is vdd - VSG(PMOS) - VGS(NMOS). The cold and slow corners raise both thresholds and the floor falls to about vss there. A DC sweep of replica width, mirror units and follower width at all four corners (build/h1b/dc/gen3.py) chose a 4 um replica on one unit and a 16 um follower. Its figures in the core are in "dco_amplitude_loop: slow settling at typical and fast".
