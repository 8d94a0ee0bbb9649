# dco_core: band 0 code 0 above 9.6 GHz with fast transistors at 85 C

The locked corners have no fast and hot corner. With ff transistors, res, cap and hbt at bcs and 85 C, the tuning bench (signoff/dco_crossings.toml, `signoff sim` at each corner, build/exp/t23_*) read band 0 code 0 at 9.6005 GHz at 1.08 V (ff_1v08_85c) and 9.5938 GHz at 1.20 V (ff_1v20_85c) on the extracted core of 313a8a1, against cover_low's at most 9.6 GHz.

## Cause

The folded-cascode loop's set point is 0.51 of the VSG of a PMOS diode in deep weak inversion, which falls at hot. With band 0 code 0 held from the start at ff, res, cap and hbt at bcs and 1.20 V (scratch deck build/exp/hold.sp, a copy of the states bench with the word held, read from 36 to 41 ns), the loop held 0.720 V at 85 C and 0.822 V at -40 C, 12% less at hot, and band 0 code 0 read 9.5936 GHz at 85 C against 9.5594 GHz at -40 C. The frequency falls about 360 MHz per volt of amplitude at ff (doc/notes, "dco_core: the trim cap sized on the extracted core"), which accounts for the 34 MHz. The trim was sized with the margin at ff read at ff_1v32_m40c, which is cold.

## Why the tank and not the set point

A set point flat over temperature would have to be held either at the cold value or at the hot one. At the cold value, tt and the hot corners run a higher amplitude and more of the pair's current, and at ss_1v08_85c the loop already regulates near the supply's limit. At the hot value, the cold corners lose about 0.1 V of amplitude at ff, which from the slope above lifts band 0 code 0 at ff_1v32_m40c by about 36 MHz, from 9.551 to about 9.587 GHz. Neither was run; the second is an estimate from the measured slope. The coverage at the MIM spread also needs a wider tuning range against the fixed capacitance, at the same low end, so the banks were grown and the trim set again, which moves only the frequencies and fine steps.

## Trials

The row "before" takes f_max and range_overlap from the signoff run of 313a8a1 (build/signoff/dco, 2026-12-26), and f_min at ff_1v08_85c and the pushing from runs of the same netlist in build/exp/t23_ff_1v08_85c and build/exp/v0. Each trial set the sizes in the merged extracted netlist of 313a8a1 and in the schematics of a copy of the project together (build/exp/v1 to v4, a1, a2), with `signoff sim` of the tuning bench at the corners below, and the pushing bench at ss_1v08_m40c where named. Fine unit: the coupling cap's side and the varactor's width; range: the cap's side and the switch.

| Trial | Fine unit | Range | Trim | f_min ff_1v08_85c, GHz | f_max ss_1v08_85c / ss_1v08_m40c, GHz | range_overlap ss_1v08_85c | pushing ss_1v08_m40c, MHz/V |
|---|---|---|---|---|---|---|---|
| before (313a8a1) | 10 um, 12 um | 14 um, 100 um | 12.9 um | 9.6005 | 10.530 / 10.520 | 1.687 | 214.5 |
| v1 | 10.32, 12.78 | 14.62, 108 | 12.9 | 9.4836 | 10.493 / 10.483 | 1.365 | |
| v2 | 10.4, 12.98 | 14.5, 108 | 12.64 | 9.5151 | 10.549 / 10.539 | 1.819 | |
| v3 | 10.4, 12.98 | 14.62, 108 | 12.62 | 9.5082 | 10.554 / 10.543 | 1.581 | |
| v4 | 10.4, 12.98 | 14.5, 100 | 12.64 | 9.5159 | 10.555 / 10.545 | 1.753 | |
| a1 | 10.2, 12.48 | 14.35, 100 | 12.85 | 9.5387 | 10.523 / 10.513 | 1.514 | 229.7 |
| a2 | 10.27, 12.66 | 14.41, 100 | 12.82 | 9.5235 | 10.524 / — | 1.590 | 234.7 |

v1 showed that the larger units add about 8 fF of fixed capacitance, which took the highest frequency down 0.35 to 0.40%; the trim gives it back. The switch stays at 100 um: at 108 um its off capacitance only lowered band 1.

## First drawing, and the pushing at ss_1v08_m40c

v4 was drawn (fine unit 10.4 um and 12.96 um, range cap 14.5 um, trim 12.64 um) and signed off (`make signoff`, build/signoff): cover_low held at 9.5154 and 9.5082 GHz at ff_1v08_85c and ff_1v20_85c, but the pushing row at ss_1v08_m40c rose from 214.5 to 252.0 MHz/V, against at most 250. The rise is in the code-15 states alone: b0_c15 from 215 to 252 MHz/V and b1_c15 from 170 to 213 MHz/V over 1.14 to 1.20 V, with b0_c00 unchanged. From the envelope in the same runs (build/exp/push_amp.py), the amplitude there follows the supply at about 1.1 V/V in both circuits, since the loop regulates only a little below the supply's limit at ss_1v08_m40c, and the frequency per volt of amplitude in b0_c15 grew from 209 to 234 MHz/V: with every unit in its low state, larger varactors turn more of the amplitude into frequency. So the fine bank's growth is bounded by that row, and the drawn mend is a1, with 4% larger fine units and 5% larger range caps.

## Fix

Fine unit: coupling cap 10.2 um (156 fF), varactor 12.48 um by 0.3 um in six fingers of 2.08 um. Range bank: caps 14.35 um (305 fF a node), switch unchanged. Trim: 12.85 um. Drawn in layout/dco_bank_row.py (COUPLING_CAP, VARACTOR_FINGER, RANGE_CAP, with the bank's decoupling cap kept at 10 um) and layout/dco_core.py (TRIM_W); DRC and LVS pass, the core's area is unchanged.

## Result

In the `signoff run` of the drawn fix (`make signoff`, build/signoff, 2026-12-26):

| Row | Corner | Before (313a8a1) | Now |
|---|---|---|---|
| cover_low | ff_1v08_85c | 9.6005 GHz | 9.538 GHz |
| cover_low | ff_1v20_85c | 9.5938 GHz | 9.531 GHz |
| cover_low | ff_1v32_m40c | 9.551 GHz | 9.489 GHz |
| cover_high | ss_1v08_85c, ss_1v08_m40c | 10.530, 10.520 GHz | 10.52, 10.51 GHz |
| range_overlap | ss_1v08_85c | 1.687 steps | 1.510 steps |
| fine_step | ff_1v32_m40c | 62.81 MHz | 65.03 MHz |
| fine_step_mismatch | tt_1v20_27c, worst of 10 | 58.63 MHz | 61.14 MHz |
| pushing | ss_1v08_m40c | 214.5 MHz/V | 229.2 MHz/V |
| pushing | ff_1v20_85c | 101.0 MHz/V | 105.4 MHz/V |

Every row that was met is still met at every corner, signoff/dco_crossings.toml ends SIGNOFF PASS and signoff/dco_core.toml SIGNOFF PASS (core_lag, drc, lvs, pex, its layout fault). With the hold deck, band 0 code 0 at ff and 1.20 V now reads 9.531 GHz at 85 C and 9.497 GHz at -40 C, with the same amplitudes as before (0.720 and 0.823 V). At ff, 85 C and 1.08 V with res, cap and hbt at wcs, the amplitude is 0.6255 V from 36 to 41 ns against 0.6265 V before; the same deck reads 0.592 V from 21 to 26 ns, because the envelope still rises there. The states bench, whose first state is read from 22 to 26 ns, read 0.593 V at that crossing on 313a8a1 (build/exp/v0/amp23); no configuration runs it.

With slow transistors and the MIM at bcs the lowest frequency of this fix was still above 9.6 GHz (9.620 GHz at ss, 1.08 V, 85 C in trial v4, 9.640 GHz in the drawn fix); the note "dco_core: band 0 code 0 above 9.6 GHz with slow transistors and the MIM at bcs" takes it from there.
