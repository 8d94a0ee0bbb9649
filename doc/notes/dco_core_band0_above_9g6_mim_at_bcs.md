# dco_core: band 0 code 0 above 9.6 GHz with slow transistors and the MIM at bcs

The locked corners pair slow transistors with res, cap and hbt at wcs and fast transistors with them at bcs, so each end of the range is read only where the MIM spread helps it. signoff/dco_crossings.toml now runs the tuning bench with the passives against the transistors: ss transistors with res, cap and hbt at bcs at 1.08 V, 85 C and -40 C (ss_1v08_85c_bcs, ss_1v08_m40c_bcs) for cover_low, and ff transistors with them at wcs at 1.32 V, 85 C and -40 C (ff_1v32_85c_wcs, ff_1v32_m40c_wcs) for cover_high. On the extracted core of 8ef8bf4 (`signoff sim` of the tuning bench at each corner, build/x19/base_*), band 0 code 0 read 9.640 GHz at ss_1v08_85c_bcs and 9.619 GHz at ss_1v08_m40c_bcs, against cover_low's at most 9.6 GHz; band 1 code 15 read 10.513 and 10.492 GHz at the two wcs crossings, met.

## Cause

The kit spreads cap_cmim by 10% either way, and MIM caps make up much of the tank: the trim cap, the range bank's caps and the fine units' coupling caps. At ss, 1.08 V and 85 C, moving res, cap and hbt from wcs to bcs lifts band 0 code 0 by 4.8%, from 9.202 to 9.640 GHz (signoff run of 8ef8bf4 and build/x19/base_ss_1v08_85c_bcs). The trim had been set for margins of about 1.1% at both ends of the locked corners, so band 0 code 0 at ss and bcs sat 0.42% above 9.6 GHz, while band 1 code 15 at ff and wcs kept 0.88% over 10.4 GHz. The ratio of the highest to the lowest frequency across the two crossings, 10.492 / 9.640 = 1.0884, already exceeded 10.4 / 9.6 = 1.0833: retuning the trim alone meets both rows, but with under 0.2% to spare at each end (trial t1 below). A wider range against the fixed capacitance buys the margin.

## Trials

Each trial set the sizes in the merged extracted netlist of 8ef8bf4 and in the schematics of a copy of the project together (build/x19/t1 to t5, scratch scripts build/x19/trial.sh and scale_tank.py), with `signoff sim` of the tuning bench at the corners below and of the pushing bench at ss_1v08_m40c. Fine unit: the coupling cap's side and the varactor's width (six fingers); range: the cap's side, the switch kept at 100 um; trim: its side.

| Trial | Fine unit, um | Range cap, um | Trim, um | f_min ss_1v08_85c_bcs, GHz | f_max ff_1v32_m40c_wcs, GHz | f_max ss_1v08_m40c, GHz | range_overlap ss_1v08_85c, steps | pushing ss_1v08_m40c, MHz/V |
|---|---|---|---|---|---|---|---|---|
| 8ef8bf4 | 10.2, 12.48 | 14.35 | 12.85 | 9.640 | 10.492 | 10.511 | 1.510 | 229.2 |
| t1 | 10.2, 12.48 | 14.35 | 13.15 | 9.5936 | 10.418 | 10.438 | 1.502 | 225.0 |
| t2 | 10.2, 12.48 | 14.6 | 13.05 | 9.5885 | 10.441 | 10.461 | 1.006 | 226.5 |
| t3 | 10.35, 12.84 | 14.7 | 12.98 | 9.5618 | 10.445 | 10.465 | 1.204 | 236.5 |
| t4 | 10.43, 13.02 | 14.85 | 12.92 | 9.5437 | 10.452 | 10.472 | 1.106 | 243.1 |
| t5 | 10.3, 12.72 | 14.65 | 13.03 | 9.568 | 10.437 | 10.457 | 1.169 | 232.7 |

The trim alone (t1) meets both crossings with 0.07% under 9.6 GHz and 0.17% over 10.4 GHz: a larger trim lowers the high end more than the low end (0.24% against 0.16% for each 0.1 um), so it narrows the range. Larger range caps (t2) lower band 0 and cost range_overlap at ss_1v08_85c about 0.5 steps for 0.25 um. Larger fine units widen both bands and give the overlap back, but raise the pushing at ss_1v08_m40c, where the amplitude follows the supply at about 1.1 V/V and the varactors turn it into frequency (doc/notes, "dco_core: band 0 code 0 above 9.6 GHz with fast transistors at 85 C"): units 3% larger than those of 8ef8bf4 give 236.5 MHz/V and 4.5% larger give 243.1 MHz/V, against at most 250. t3 balances the two coverage margins at about 0.4% with 0.2 steps of overlap and 5% of the pushing row to spare, and is the drawn fix.

## Fix

Fine unit: coupling cap 10.35 um (161 fF), varactor 12.84 um by 0.3 um in six fingers of 2.14 um. Range bank: caps 14.7 um (324 fF a node, 163 fF differential with the switch on and a branch Q of 12.4, scratch ac run of the bank at tt, 10 GHz, build/exp/rq). Trim: 12.98 um. Drawn in layout/dco_bank_row.py (COUPLING_CAP, VARACTOR_FINGER, RANGE_CAP) and layout/dco_core.py (TRIM_W); DRC and LVS pass and the core's area is unchanged.

## Result

In the `signoff run` of the drawn fix (`make signoff`, build/signoff, 2026-12-26), every row is met at every corner where it was met before. signoff/dco_core.toml ends SIGNOFF PASS and signoff/dco.toml SIGNOFF OPEN with the same pending rows. signoff/dco_crossings.toml meets all its rows; its one failure was that nothing failed any more under its pending row for cover_low, which is now removed:

| Row | Corner | 8ef8bf4 | Now |
|---|---|---|---|
| cover_low | ss_1v08_85c_bcs | 9.640 GHz | 9.561 GHz |
| cover_low | ss_1v08_m40c_bcs | 9.619 GHz | 9.541 GHz |
| cover_high | ff_1v32_85c_wcs | 10.513 GHz | 10.464 GHz |
| cover_high | ff_1v32_m40c_wcs | 10.492 GHz | 10.443 GHz |
| cover_low | ff_1v32_m40c, ff_1v08_85c | 9.489, 9.538 GHz | 9.410, 9.459 GHz |
| cover_high | ss_1v08_85c, ss_1v08_m40c | 10.520, 10.511 GHz | 10.472, 10.463 GHz |
| range_overlap | ss_1v08_85c | 1.510 steps | 1.202 steps |
| fine_step | ff_1v32_m40c | 65.03 MHz | 66.49 MHz |
| fine_step_mismatch | tt_1v20_27c, worst of 10 | 61.14 MHz | 62.24 MHz |
| pushing | ss_1v08_m40c | 229.2 MHz/V | 236.1 MHz/V |
| pushing | ff_1v32_m40c | 124.3 MHz/V | 144.1 MHz/V |
| pushing | ff_1v20_85c | 105.4 MHz/V | 107.0 MHz/V |
| amplitude | ss_1v08_85c | 0.687 V | 0.674 V |
| power | tt_1v20_27c | 21.88 mW | 22.03 mW |
| digitizer_lag, core_lag | ss_1v08_85c | 17.64 ps | 17.91 ps |

The coverage margins with the passives against the transistors are now 0.40% under 9.6 GHz (ss_1v08_85c_bcs) and 0.41% over 10.4 GHz (ff_1v32_m40c_wcs); at the locked corners the narrowest are 0.61% over 10.4 GHz at ss_1v08_m40c and 1.98% under 9.6 GHz at ff_1v32_m40c. The pushing at ss_1v08_m40c keeps 5.6% of its row, and is the bound on any further growth of the fine units.
