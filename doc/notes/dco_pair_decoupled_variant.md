# dco_pair: the PMOS pair is the decoupled one

The PMOS pair's gates (gp1, gp2) are coupled from the opposite tank node through cap_cmim and biased through rppd from `bias`, which dco_amplitude_loop drives. The NMOS pair stays cross-coupled at DC, so the tank common mode is VGS(MN) at the pair's current. With the NMOS gates decoupled instead, the common mode is vdd - VDS(MT) - VSG(MP), which is lowest where the PMOS threshold is highest and follows the supply one to one.

## Figures of both variants

Both variants were run in a trial deck of the whole IP (build/h1/trial/gen.py, folders named below under build/h1/trial/), with the kick, the gate hold and the pair's bias given by ideal sources in the testbench, 64 um tops, 96 um bridges and a fixed bias at full current: 0 V on the PMOS gates, 0.8 V on the NMOS gates. Start-up is the time to 90% of the envelope at 30 ns, counted from enable.

| Variant, sizes | Corner | Tank common mode | Differential amplitude | Start-up | Folder |
|---|---|---|---|---|---|
| PMOS decoupled, MN 144 um, MP 64 um, CC 0.6 pF | ss_1v08_m40c | 0.539 V | 0.746 V | 7.7 ns | p4_m40_b0 |
| PMOS decoupled, MN 144 um, MP 64 um, CC 0.6 pF | ss_1v08_85c | 0.523 V | 0.681 V | 7.1 ns | p4_85_b0 |
| NMOS decoupled, MN 64 um, MP 160 um, CC 0.38 pF | ss_1v08_m40c | 0.367 V | 0.726 V | 4.2 ns | n2_m40 |
| NMOS decoupled, MN 64 um, MP 160 um, CC 0.38 pF | ss_1v08_85c | 0.342 V | 0.648 V | 5.5 ns | n2_85 |

The NMOS-decoupled core starts faster, but its common mode sits 60 to 90 mV below the window of 0.43 to 0.59 V, so the NMOS pair reaches triode at the swing's lower end, and it would follow the supply into the tank's junction capacitance. The PMOS-decoupled core keeps the common mode inside the window at both slow corners with the same amplitude, so it was chosen. With the first circuit's 48 um NMOS (and 48 um PMOS at 0.2 V) the common mode at ss_1v08_m40c was 0.67 V and the core did not start (p_m40_b20), and 96 um still gave 0.62 V (p2_m40_b0), which is why the NMOS pair is 144 um wide.

The PMOS-decoupled core needs its gates held for a short time after the kick (see dco_startup). While the kick holds the tank low, the coupling caps charge to the full bias difference, and at the release the common mode rises to VGS(MN) and lifts the gates with it. dco_startup therefore keeps gp1 and gp2 on about 300 ohm to `bias`, with `bias` itself held at vss, until about 2 ns after the release, and the gates then rest on 3.4 kohm (1.4 ns with CC and the gate).

## In the core

With the loop and dco_startup in place, and the biased-gate digitizer, the startup bench (schematic) gives a tank common mode of 0.598 V at ss_1v08_m40c and 0.569 V at ss_1v08_85c while running, at the window's upper edge, and 0.48 V at tt_1v20_27c. Start-up (first and second start) is 9.4 ns and 7.8 ns at ss_1v08_m40c and 12.7 ns and 10.2 ns at ss_1v08_85c (build/h1/su8_ss_1v08_m40c, su10_ss_1v08_85c). With the floor of `bias` added to dco_amplitude_loop the same bench gives 9.50 ns and 7.89 ns at ss_1v08_m40c and 12.9 ns and 10.4 ns at ss_1v08_85c (build/h1b/ta_su_ssm40, ta_su_ss85). The swing at both slow corners stays near 0.5 V, most likely because of the digitizer's load on the tank (see "dco_amplitude_loop: bias could not reach full current at ss 85 C").

## Bridges

At DC the stand-in digitizer sits at its switching threshold, so at ss_1v08_m40c each top has only about 0.54 V of gate drive and carries 40 uA. Before the swing grows the bridges alone feed the pair. With 24 um bridges the pair got 1.6 mA a side at ss_1v08_m40c, s1 sank to 0.86 V and the core grew to only 0.32 V in 30 ns (p2_m40_b0). With 96 um bridges s1 stays within 0.1 V of the supply and the core starts in under 8 ns at both slow corners (p3_m40_b0, p4_85_b0).
