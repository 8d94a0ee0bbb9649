# dco_range_bank: irregular fine steps after the band switch

The tuning bench (schematic) gave regular fine steps in band 0, but irregular ones over the first codes of band 1, which follow the band switch after a wait of only 1.0 ns a state. With the range bank's plate resistors at 40 um, ff_1v32_m40c gave 37.2, 85.9, 56.9 and 39.7 MHz for the first band 1 codes, against 54 to 63 MHz further up (build/int1/tuning_ff_1v32_m40c), and after the trim cap was cut to 15.2 um the second of them read 91.1 MHz, which misses fine_step (build/corners/tuning-ff_1v32_m40c). At tt_1v20_27c the same steps read 44.4, 59.6, 56.8 and 51.1 MHz, and at ss_1v08_85c they are nearly regular.

Two causes fit, and neither was isolated in its own run. Each plate charges to vdd through its rppd when the switch opens, and with 40 um (about 24 kohm) and about 0.4 pF on the plate that takes about 10 ns, while the switch's junction capacitance falls with it. The amplitude loop also re-settles after the band switch, slowly at tt and with its 8 to 10 ns ring at ff ("dco_amplitude_loop: slow settling at typical and fast"), and the frequency moves by about -460 MHz per volt of amplitude.

The plate resistors are now 8 um (about 5 kohm, about 2 ns). With the switch open each plate follows about 0.8 of the tank's swing, so 5 kohm to vdd costs under 1% of the loaded tank resistance. The loop's ring at ff is not mended yet. The varactors were cut to 11.5 um for one run on the reading that the unit had grown at ff, and were put back to 12 um once the step profile showed the large step to sit right after the band switch.

With the 8 um plate resistors, 12 um varactors and the 15.2 um trim cap, CI's `signoff run` gives 52.3, 83.7, 53.8 and 42.3 MHz for the first band 1 steps at ff_1v32_m40c and 52.7, 64.4, 59.2 and 52.1 MHz at tt_1v20_27c, with 56 to 67 MHz further up at ff. fine_step is met at every corner (83.7 MHz at ff), but the irregular pattern after the band switch remains, so the loop's re-settling is the larger of the two causes, and it stays open with the loop's ring at ff.
