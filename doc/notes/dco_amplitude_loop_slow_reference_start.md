# dco_amplitude_loop: reference still settling 25 ns after enable

In the first integrated runs of the startup bench (schematic, build/h1/su2_ss_1v08_85c and su3_tt_1v20_27c) the PMOS gate node pb of the beta multiplier fell from vdd over more than 60 ns, so the error amplifier's tail current and the set point were still moving when the first window closed. The pb node carried about 1.9 pF of gate (2 um long mirrors, and later a 40 um tail), and the branch current of about 20 uA could move it by only a few mV/ns.

Fix: the PMOS mirrors are 1 um long and half as wide, the amplifier's tail is 20 um wide and 0.5 um long, and the start-up injects through 2 um devices. The reference now settles within the kick: the startup bench prints its VSG at 25 ns and 65 ns (loop_ref_vsg_v, loop_ref2_vsg_v), 0.799 V and 0.798 V at ss_1v08_85c (build/h1/su7_ss_1v08_85c), which also shows that it starts again after the 10 ns off time.
