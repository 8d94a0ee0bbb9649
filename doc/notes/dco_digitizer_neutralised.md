# dco_digitizer: tank loss and its neutralisation

With the biased-gate digitizer in the core, the states bench at ss_1v08_85c gave 0.430 to 0.653 V of differential amplitude (row amplitude: at least 0.6 V) and a lag of 22.8 ps, with the pair already at full current. The digitizer's input looks like about 150 fF in parallel with about 210 ohm at 10.75 GHz, and each tank node carries one of them, against a loaded tank of about 123 ohm differential.

Most of that conductance is the Miller current through the inverter's gate-drain capacitance. The output lags the input by about 70 degrees, so with g1 = -A exp(-j phi) tp the current through Cgd into tp has the real part omega Cgd A sin(phi) tp, which is a loss. The rest comes from the two gate-bias resistors, each 1.2 kohm behind a coupling of about 0.8.

## Fix

A cap_cmim from each tank node to the opposite digitizer's output (xcn1 from tp to g2, xcn2 from tn to g1, in dco_core) cancels the Miller loss. Because g2 lags -tn = tp by the same phase, the current through it has the real part -omega Cn A sin(phi) tp. The lag in the core falls with it, mostly because the larger swing gives faster edges. The gate-bias resistors were lengthened from 1.2 to 6.3 kohm (rppd 0.5/12 um), which the boost window still shorts after kick. The longer resistors raised the bench's lag and its kick shift at ss 85 C, which was mended by more current and a wider inverter NMOS (see dco_digitizer_lag_after_long_gate_resistors.md).

All rows are states-bench runs of `signoff sim` on copies of the cells under `build/h2c/VARIANT/`, in `build/h2c/VARIANT_states_ss85` and `build/h2c/VARIANT_states_tt`. Amplitude is the worst of the four states, lag the worst edge.

| Variant | Cn | Gate resistors | Amplitude ss 85 C, V | Lag ss 85 C, ps | Power ss 85 C, mW | Amplitude tt, V | Lag tt, ps | Power tt, mW |
|---|---|---|---|---|---|---|---|---|
| base | none | 1.2k | 0.430 | 22.81 | 16.83 | 0.697 | 16.87 | 24.10 |
| cn | 25 fF | 1.2k | 0.543 | 21.92 | 16.55 | | | |
| cn40 | 40 fF | 1.2k | 0.592 | 21.25 | 16.38 | | | |
| cn60 | 60 fF | 1.2k | 0.637 | 20.33 | 16.18 | | | |
| cnr | 25 fF | 6.3k | 0.575 | 20.95 | 16.43 | | | |
| cn40r | 40 fF | 6.3k | 0.622 | 20.22 | 16.25 | | | |
| cn60r | 60 fF | 6.3k | 0.664 | 19.44 | 16.01 | 0.693 | 16.82 | 22.21 |
| dig | none | 6.3k, more current, 29 um NMOS | 0.463 | 20.82 | 17.22 | | | |
| final | 60 fF | 6.3k, more current, 29 um NMOS | 0.662 | 18.90 | 16.45 | 0.698 | 16.16 | 23.01 |

The amplitude still rose between 40 and 60 fF, above the 15 to 25 fF first estimate of the inverter's Cgd, so part of the cap's negative conductance offsets the rest of the input's loss. Values above 60 fF were not tried. At tt the amplitude loop holds the swing, so the lower loss shows up as 1.9 mW less power (cn60r). The frequency falls by up to 85 MHz in the highest state at ss 85 C (10.267 to 10.182 GHz in state b1 c15) and by about 26 MHz at tt (10.404 to 10.378 GHz).

The final states at ss_1v08_85c:

| State | f, GHz | Amplitude, V | Lag, ps | Power, mW |
|---|---|---|---|---|
| band 0, code 0 | 8.933 | 0.662 | 18.90 | 16.45 |
| band 0, code 15 | 9.544 | 0.715 | 18.01 | 15.93 |
| band 1, code 0 | 9.451 | 0.730 | 18.01 | 15.33 |
| band 1, code 15 | 10.182 | 0.763 | 17.48 | 14.58 |

At the other two corners (`build/h2c/base_states_CORNER`, `build/h2c/final_states_CORNER`):

| Corner | Amplitude, base / final, V | Lag, base / final, ps | Power, base / final, mW |
|---|---|---|---|
| ss_1v08_m40c | 0.484 / 0.671 | 21.76 / 18.77 | 16.08 / 15.89 |
| ff_1v32_m40c | 0.599 / 0.629 | 15.70 / 14.94 | 32.50 / 32.96 |

The digitizer bench drives one digitizer alone and has no Cn, so its lag is the digitizer's own, without the forward feed that the core gives it.
