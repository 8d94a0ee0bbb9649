# dco_amplitude_loop: slow settling at typical and fast

The startup bench fails at tt_1v20_27c and ff_1v32_m40c because the envelope is still moving in its last 5 ns before 30 ns. The core starts at full current with `bias` precharged to vss, overshoots to 0.86 V (tt) and 1.11 V (ff) by 8 ns, and the loop must then move `bias` by about 0.35 V (tt) and 0.6 V (ff). The error is only 30 to 50 mV at the amplifier's input, so it works in its linear range and moves `bias` at 20 to 40 mV/ns.

| Amplifier (input pair, mirror, decoupling cap), pair coupling | tt_1v20_27c | ff_1v32_m40c | Folders (build/h1/) |
|---|---|---|---|
| 24 um, 8 um, 0.1 pF, CC 0.34 pF | spans 9.6% | spans 5.1%, rings | su6_* |
| 48 um, 32 um, 0.29 pF, CC 0.34 pF | spans 8.4% | relaxation between 0.4 and 1.1 V | su7_* |
| 24 um, 32 um, 0.29 pF, CC 0.34 pF | spans 3.8% | spans 3.0% | su8_* |

More transconductance speeds typical but makes the fast corner unstable, because the loop's unity gain then reaches the pole of the pair's gate network (R(CC + Cg), about 110 MHz). A linear single-stage loop cannot cover both while the start value is the same 0 V at every corner. The next step is a start value from a PMOS replica of the pair that tracks the corner (the core then starts at about 1.5 times its running current, and the loop moves `bias` by less than 0.1 V), or a slew boost in the amplifier that acts only on large errors.
