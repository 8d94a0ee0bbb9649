# dco_core: pushing split by supply group

`make pushing-split` runs the pushing bench with the supply of one group of blocks stepped through 1.14, 1.20 and 1.26 V while every other group stays at 1.20 V, in the four extreme states, at tt_1v20_27c and ff_1v32_m40c. The figure is the steepest slope between adjacent supply points, as in the pushing row, so the groups' figures do not add up to the row's and carry no sign. The run was made on the reworked core as committed with the 8 um range plate resistors (schematic, `signoff sim` of a generated configuration, folders build/split/run/spec/pushing_GROUP/CORNER).

| Group (own supply stepped) | tt_1v20_27c, MHz/V | ff_1v32_m40c, MHz/V | Budget at every corner, MHz/V |
|---|---|---|---|
| Pair, tops, bridges and start-up | 110 | 132 | 90 |
| Fine and range banks with their drivers and bias | 69 | 51 | 40 |
| Digitizers | 70 | 71 | 30 |
| Amplitude loop and its set point | 80 | 48 | 20 |
| Buffer, divider and their bias | not run | not run | 20 |

The buffer group's two runs were stopped before they finished, to free the cores for CI's run, so that group has no figure. Every group that was run is over its budget. The pair's share fell from 438 MHz/V in the trial without a loop to 110 MHz/V, so the loop holds the amplitude, but the loop's own group takes 80 MHz/V at tt against 20, which agrees with its set point moving 5 mV over the span (about 16 mV of amplitude at the detector, "dco_amplitude_loop: set point moved with the supply"). The digitizers' share agrees with their input capacitance rising 6.2 fF over the span at tt on the digitizer bench, because their reference current follows (vdd - VGS)/R ("dco_digitizer: VGS-over-rppd reference, not yet ready"). The banks' share comes from the varactor gate bias, a fixed fraction of vdd. The next steps are a set point and a digitizer reference that hold over the supply, and a varactor bias that does not follow vdd.
