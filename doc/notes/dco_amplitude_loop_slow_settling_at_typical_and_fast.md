# dco_amplitude_loop: slow settling at typical and fast

The startup bench failed at tt_1v20_27c and ff_1v32_m40c because the envelope was still moving in its last 5 ns before 30 ns. The core started at full current with `bias` precharged to vss, overshot to 0.86 V (tt) and 1.11 V (ff) by 8 ns, and the loop then had to move `bias` by about 0.35 V (tt) and 0.6 V (ff). Over most of that travel the swing is limited by the supply rather than by the pair's current, so the envelope stays near 0.86 V at tt from 8 to 14 ns while `bias` climbs, and the detector sees an error of only 30 to 50 mV, which moves `bias` at 20 to 40 mV/ns.

| Amplifier (input pair, mirror, decoupling cap), pair coupling | tt_1v20_27c | ff_1v32_m40c | Folders (build/h1/) |
|---|---|---|---|
| 24 um, 8 um, 0.1 pF, CC 0.34 pF | spans 9.6% | spans 5.1%, rings | su6_* |
| 48 um, 32 um, 0.29 pF, CC 0.34 pF | spans 8.4% | relaxation between 0.4 and 1.1 V | su7_* |
| 24 um, 32 um, 0.29 pF, CC 0.34 pF | spans 3.8% | spans 3.0% | su8_* |

More transconductance sped up typical but made the fast corner unstable, so a linear single-stage loop could not cover both while the start value was the same 0 V at every corner.

## Fix

The amplifier's output now has a floor that follows the corner. A 4 um PMOS diode on one mirror unit (about 30 uA) sits at vdd - VSG, and an NMOS follower (16 um) from that node onto `bias` holds `bias` one VGS below it against the amplifier's full tail. Both thresholds add, so the floor is about 0.18 V at tt, 0.35 V at ff and close to vss at both slow corners, where the pair needs all of its gate drive. The follower's drain is switched off by `pre` from dco_startup, so the precharge still takes `bias` to vss and the level detector still trips. After the gate hold the pair therefore starts from the floor instead of from full current, and the loop moves `bias` by about 0.17 V at tt and 0.27 V at ff.

Startup bench, schematic, folders under build/h1b/. The ta_* runs are the cell as it stands (set point at 0.42 of VSG). td_su_tt and su_ff had the trial divider at 0.39 of VSG (see "dco_amplitude_loop: set point moved with the supply").

| Corner | First start | Second start | Envelope at 29 ns | `bias` at 8 ns | `bias` running | Folder |
|---|---|---|---|---|---|---|
| tt_1v20_27c | 3.36 ns | 3.09 ns | 0.713 V | 0.18 V | 0.353 V | ta_su_tt |
| tt_1v20_27c, divider 0.39 | 3.15 ns | 2.99 ns | 0.685 V | 0.18 V | 0.366 V | td_su_tt |
| ff_1v32_m40c | 1.14 ns | 1.12 ns | 0.762 V | 0.41 V | 0.614 V | ta_su_ff |
| ss_1v08_85c | 12.9 ns | 10.4 ns | 0.453 V | 0.083 V | 0.094 V | ta_su_ss85 |
| ss_1v08_m40c | 9.50 ns | 7.89 ns | 0.524 V | 0.009 V | 0.041 V | ta_su_ssm40 |
| ff_1v32_m40c, divider 0.39 | not settled, spans 4.41% | | | | | su_ff |

At ss_1v08_85c the floor sits 27 mV above the amplifier's own lowest output (0.067 V in build/h1/su10_ss_1v08_85c), which costs 3% of amplitude there (0.453 V against 0.467 V). At ff the envelope still rings once after the first dip (0.747 V at 14 ns, 0.798 V at 20 ns), and it is flat to 1.5% only from about 23 ns on.

## Still open

The amplitude_loop bench needs the envelope flat to 2% of the step (about 1.4 mV) over the 2 ns before 22 ns, 21 ns after enable, and neither typical nor fast gets there (schematic, run with the trial divider at 0.39 of VSG). At tt_1v20_27c the core still overshoots to 0.84 V and the envelope creeps down to 0.633 V by 30 ns, moving 15.9 mV in the 2 ns before the step (build/h1b/td_al_tt), because `bias` must still climb from the floor at 0.18 V to about 0.37 V. At ff_1v32_m40c the envelope rings between about 0.68 and 0.74 V with a period of 8 to 10 ns through the whole run, so the 10% step down at 22 ns is lost in it (2.63% seen, build/h1b/td_al_ff). Halving the pair's gate resistors to 1.7 kohm, which doubles the frequency of the gate network's pole, left that ring as it was (build/h1b/th_al_ff), so the ring at ff does not come from that pole alone.

At both slow corners amp_low moves nothing (-1.08% at ss_1v08_85c, +0.93% at ss_1v08_m40c, build/h1b/al_ss_1v08_85c and al_ss_1v08_m40c), because the envelope is below the set point and `bias` sits at its floor. The amplitude_loop row can only be measured there once the pair reaches the set point.
