# dco_digitizer: lag and kick shift after longer gate resistors

Lengthening the gate-bias resistors from 1.2 to 6.3 kohm (rppd 0.5/2 um to 0.5/12 um) raised the input resistance on the digitizer bench from 211 to 244 ohm at ss 85 C, but the lag rose from 18.95 to 19.10 ps at ss 85 C and from 19.14 to 19.52 ps at ss -40 C, and the falling edge's kick shift at 1.5 ns after the release grew from -2.86 to -3.27 ps at ss 85 C (`build/h2c/r_digitizer_ss85`, `build/h2c/r_digitizer_ssm40`, against `build/h2/cell_*`). The longer rppd adds its own capacitance to the gate node, which takes a little of the coupling.

More reference current alone (xrref 0.5/10 um, about 1.19 times the current) sped up only the rising edge (17.93 ps rise, 19.04 ps fall at ss 85 C, `build/h2c/r10_digitizer_ss85`). The NMOS replica is fed through the PMOS mirror xmpm, which has little headroom, so the NMOS side did not follow. The inverter's NMOS was therefore widened at the same replica, which raises its current at the crossing without touching the mirror.

| Variant, ss 85 C | xrref | xmn | Rise, ps | Fall, ps | Run |
|---|---|---|---|---|---|
| r | 0.5/12 um | 28 um | 19.10 | 18.99 | `build/h2c/r_digitizer_ss85` |
| r11 | 0.5/11 um | 28 um | 18.55 | 18.99 | `build/h2c/r11_digitizer_ss85` |
| r10 | 0.5/10 um | 28 um | 17.93 | 19.04 | `build/h2c/r10_digitizer_ss85` |
| r10n29 | 0.5/10 um | 29 um | 18.30 | 18.45 | `build/h2c/r10n29_digitizer_ss85` |
| r10n30 | 0.5/10 um | 30 um | 18.64 | 17.87 | `build/h2c/r10n30_digitizer_ss85` |
| r10n32 | 0.5/10 um | 32 um | 19.10 | 17.15 | `build/h2c/r10n32_digitizer_ss85` |

The 29 um NMOS with xrref at 0.5/10 um was kept. Digitizer bench, `build/h2c/r10n29_digitizer_CORNER`, against the committed cell in `build/h2/cell_CORNER`:

| Figure | tt_1v20_27c | ss_1v08_85c | ss_1v08_m40c | ff_1v32_m40c |
|---|---|---|---|---|
| lag_rise_ps | 16.08 (16.59) | 18.30 (18.95) | 17.48 (18.01) | 13.78 (14.02) |
| lag_fall_ps | 14.55 (14.88) | 18.45 (18.67) | 18.50 (19.14) | 11.99 (12.43) |
| power_mw | 5.00 (4.60) | 2.98 (2.78) | 2.67 (2.47) | 8.10 (7.35) |
| kick_shift_rise_ps | -0.05 (0.35) | 2.27 (2.74) | 0.70 (-0.42) | -2.47 (-2.35) |
| kick_shift_fall_ps | -0.79 (-0.66) | -2.78 (-2.86) | -0.23 (1.07) | 1.17 (1.76) |
| Input at 1.20 V, fF and ohm | 167, 241 | 155, 243 | 163, 221 | 178, 248 |

The figures in parentheses are the committed cell's. The ss -40 C fall edge sits exactly at 18.5 ps, so a wider NMOS would move the limit to the rising edge at ss 85 C.
