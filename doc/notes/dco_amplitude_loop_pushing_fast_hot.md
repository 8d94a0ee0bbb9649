# dco_amplitude_loop: pushing 381 MHz/V with fast transistors at 85 C

The locked corners have no fast and hot corner. The pushing bench at ff, 85 C with res, cap and hbt at bcs (signoff/dco_crossings.toml, corner ff_1v20_85c) gave 381.1 MHz/V against the row's 250 MHz/V on the extracted core of 945c0e0 (`signoff run signoff/dco_crossings.toml`, SIGNOFF FAIL). With band 0 and fine code 0 held from the start and the frequency read from 35 to 40 ns (scratch deck build/exp/hold.sp), the slope was -274 MHz/V, and the differential peak rose from 0.870 to 0.963 V over 1.14 to 1.26 V, 0.77 V per volt of supply.

## Cause

The frequency falls by about 360 MHz per volt of amplitude, so the amplitude's rise is the whole of the pushing. Probing `bias`, pk, rf, vrep and vdet in the same runs showed three contributions, none of them in the pair:

| Contribution at ff, 85 C, over 1.14 to 1.26 V | Measured |
|---|---|
| error amplifier's input (pk - rf) | 17.1 mV, for 124 mV of `bias` |
| set point (vrep - vdet) | 7.5 mV |
| detector, pk per volt of differential amplitude | about 0.25 |

So (17.1 + 7.5) mV / 0.25 is about 98 mV of amplitude, against 93 mV seen.

- The amplifier's DC gain was 5 to 9 (DC sweep of the cell with pk driven from a source, build/exp/dc/o_base_*). Its mirror load's output resistance is that of two 0.5 um devices in parallel, so `bias` could only follow the supply with an error of 10 to 20 mV.
- The floor's follower conducted in weak inversion up to 0.2 V above its floor at ff, 85 C, where both thresholds are low. There the gain fell to 1 to 5 between 0.3 and 0.5 V of `bias`, which is where `bias` runs (0.37 to 0.50 V).
- xnsink sat at 0.25 V of drain voltage at ff, 85 C, at the edge of triode, and the beta multiplier's current rose 9% over the span. With an ideal sink the set point did not move.

## Attempts

Each was tried by editing the merged extracted netlist in a scratch copy (build/exp/v2, build/exp/v3), with `signoff sim` of the pushing, startup and amplitude_loop benches one corner at a time.

| Attempt | Change | Result |
|---|---|---|
| 1 | PMOS cascodes with their gates on vss and NMOS cascodes in the amplifier, a 2 um floor follower, xpref 128 um by 0.5 um | held state at ff, 85 C -155 MHz/V, tt -51 MHz/V. The PMOS cascodes cap the output near the inputs' level plus a threshold, so at ff, 85 C the gain falls to 5 to 20 between 0.5 and 0.6 V, where `bias` runs. |
| 2 | a folded cascode with a cascoded PMOS mirror in place of the mirror load, with attempt 1's floor and set point | pushing bench 81 MHz/V at ff, 85 C and 138 MHz/V at tt. Start-up at tt not settled (2.94% over the last 5 ns), because xpref's 0.6 pF on vx made the set point settle only 20 ns after enable. |
| 3 | the folded cascode with twice the input transconductance (48 um by 0.25 um), 0.6 kohm gate resistors in dco_pair, the floor as before, xpref 32 um by 0.13 um | startup and amplitude_loop met at tt and ff, pushing 94 MHz/V at ff, 85 C, but 276 MHz/V at ss_1v08_m40c on the drawn core. |

On the way, attempt 3's inputs with the 1.2 kohm gate resistors, and attempt 3 with a tail of 16 units, both rang at ff_1v32_m40c (start-up spread 2.99% and 2.14% over the last 5 ns). A 32 um NMOS in amp_low's switch in place of 8 um, to cancel the PMOS's charge injection, sharpened the set point's step enough to show 26.5% overshoot at ff_1v32_m40c.

Attempt 3 at ss_1v08_m40c: the reference overshot to about twice its current while the start-up injector ran (until 5.8 ns) and relaxed over 20 ns. The set point rose with it, and at 1.20 and 1.26 V the loop was still lowering the amplitude from 21 to 33 ns, while the pushing bench steps its states. Held at code 0, the settled slopes there were -25 and -15 MHz/V.

## Fix

Attempt 3, with three more changes:
- xpsi is four times wider, so the injection stops as soon as pb falls, and nb settles within 5 mV by 12 ns at ss_1v08_m40c (scratch deck build/exp/ref2.sp).
- The set point is 0.51 of the VSG of a 128 um by 0.13 um PMOS diode on two units. With the tank held still it moves 2.3 to 3.9 mV over 1.14 to 1.26 V (DC runs of the cell at the four corners and at ff, 85 C), and it rises at cold. With attempt 3's inputs and the wider xpsi, this set point took the pushing bench at ss_1v08_m40c from 222 to 186 MHz/V (scratch runs, build/exp/t_pushing_*).
- The input pair is back at 24 um by 0.5 um. With twice its transconductance the drawn core met every row, but the schematic, whose detector reads more of the swing and so holds the amplitude about 10% lower, where it follows `bias` more steeply, went into a limit cycle between 0.2 and 1.0 V at ff_1v32_m40c (make corners VIEW=schematic). With the narrower pair the faster set point keeps start-up at tt within its budget (6.79 ns), and the schematic's loop rings at ff_1v32_m40c but settles.

The amplifier's DC gain is now 40 to 120 where `bias` runs at the locked corners and 30 to 45 at ff, 85 C (DC sweep of the cell with pk driven from a source). In the `signoff run` of the drawn core with these changes (build/signoff/dco and build/signoff/dco_crossings, 2026-12-26) the pushing row is 101.0 MHz/V at ff_1v20_85c, and 103.5, 92.4, 214.5 and 131.7 MHz/V at tt_1v20_27c, ss_1v08_85c, ss_1v08_m40c and ff_1v32_m40c, against 213.2, 160.7, 83.5 and 228.5 MHz/V before. ss_1v08_m40c rose because the loop now regulates over part of the span there. startup is now met at ss_1v08_m40c (10.92 ns), and every row that was met is still met.
