# dco_amplitude_loop: detector and reference still settling 20 ns after enable

On the cell as it stood (3fd6981), the amplitude_loop bench gave no figure at any corner: the envelope still moved 29.7 mV (tt_1v20_27c), 11.7 mV (ss_1v08_85c), 4.65 mV (ss_1v08_m40c) and 30.1 mV (ff_1v32_m40c) in the 2 ns before amp_low steps at 22 ns, against 2% of the step. The startup bench gave no figure at both ss corners for the same reason. Probing the loop's nodes on the amplitude_loop bench (schematic, build/L/a0_*) showed three causes, none of them in the pair:

1. The detector's hold pk carried two 5 uA sinks and the replica's hold rf one, on equal 96 fF caps. Both holds start near vdd - VGS and slew down after enable, pk twice as fast, so pk - rf read 30 to 130 mV low for the first 10 to 20 ns, the amplifier held `bias` on its floor and the core overshot to its supply limit (0.96 V at tt).
2. The tank's common mode steps from 0 to about 0.55 V at enable. Through the coupling caps it took the detector and replica gates (da, db, dr) to 1.3 to 1.56 V, and their 21 kohm resistors then dumped that charge into vdet and vrep for several 1.2 ns time constants, so the set point (vrep - vdet) was 25% low at 5 ns.
3. The beta multiplier itself settled over about 20 ns after the start-up's injection, with 1 um long mirrors whose gates carried about 0.2 pF on nb. In a run of the loop alone on a static tank (build/L/ref_*), nb fell from 0.576 V at 5 ns to 0.541 V at 25 ns at tt and from 0.582 V to 0.529 V at ss_1v08_m40c, and vrep, which is vdd less 5.3 kohm times that current, rose by 50 to 80 mV with it.

With those, the amplifier (24 um inputs, 0.5 um long, DC gain about 10) followed a drifting common mode, and at ff the loop rang with an 8 to 10 ns period through the 3.4 kohm gate resistors of the pair (pole near 110 MHz).

## Trials

Amplitude_loop bench, schematic, one run a corner with `signoff sim`, folders build/L/vN/a_CORNER. "Step" is the settled change of the envelope at the 22 ns step and at the 36 ns step, "overshoot" the measure's overshoot_pct; where the 2% settling band of the measure refuses the run, the figure is read with a 10% band and marked (10%).

| Variant | tt_1v20_27c | ff_1v32_m40c | ss_1v08_85c | ss_1v08_m40c |
|---|---|---|---|---|
| v0, the cell at 3fd6981 | not settled, 29.7 mV | not settled, 30.1 mV, rings | not settled, 11.7 mV | not settled, 4.65 mV |
| v1, replica matched by doubling its followers and sinks on one hold each, holds emptied during the precharge, pair gate resistors 3.4 k to 1.2 k | not settled, 6.19 mV | not settled, 11 mV | not settled, 9.45 mV | no step (-0.85%) |
| v3, as v1 but the replica a true double (two followers on 2 x 54 fF and two 21 k resistors in parallel, so its gate settles with the detectors'), and da, db and dr held on vdet and vrep by transmission gates during the precharge instead of emptying the holds | -6.9% / +6.0%, overshoot 6.0% (10%) | -5.9% / +5.0%, overshoot 34% (10%) | -4.4% / +3.5% (10%) | not settled, 15.3 mV |
| v5, v3 with a 1 um long amplifier | rings | rings | creeps | creeps |
| v8, v3 with the four sinks at 20 uA | -6.2% / +4.4% (10%), envelope 0.87 V | overshoot 11.8% (30%), envelope 0.92 V | -2.0% / +1.7% | not settled |
| v10, v3 with the sinks at 10 uA and the amp_low divider at 0.80 of the set point | -8.6% / +7.5% (10%) | -7.0% / +5.9%, overshoot 12.8% (10%) | -4.3% / +3.3% (10%) | not settled, 8.74 mV |
| v9, v10 with a 0.5 pF decoupling cap instead of 0.29 pF | as v10 | as v10 | as v10 | as v10 |
| v11, v10 with the reference and its mirrors 0.5 um long | -6.7% / +7.0%, overshoot 0.4%, settled in 9.7 ns | -6.7% / +6.9%, overshoot 8.3%, settled in 9.6 ns | -2.9% / +2.8% (10%) | not settled, 11.1 mV |
| v12, v11 with the beta multiplier at a ratio of 8 and 6.3 kohm | -7.0% / +7.4%, overshoot 0.4%, settled in 9.9 ns | -6.7% / +6.9%, overshoot 8.2%, settled in 9.6 ns | -3.3% / +3.0% (10%) | not settled, 10.4 mV |
| v13, v12 with the bias floor raised (16 um replica diode, 48 um follower) | 1.55 mV before the step | -6.6% / +6.9%, overshoot 8.1% | -1.9% / +2.7%, envelope 0.64 V, the floor above the running bias | not settled, 6.64 mV |
| v14, v12 with PMOS cascodes (gates on vss) in both amplifier legs | -7.2% / +7.6%, overshoot 0.4% | -6.8% / +6.9%, overshoot 8.9% | -3.1% / +2.8% (10%) | not settled, 9.24 mV |
| v15, v14 with the amplifier's NMOS mirror 1 um long | -7.8% / +8.2%, overshoot 0.7% | -7.2% / +7.5%, overshoot 13.5% | -2.2% / +2.3% (10%) | not settled, 6.17 mV |
| v16, v12 with the set point 12% lower (divider 10.5, 4.1 and 25.4 um) | -5.9% / +6.0%, overshoot 2.9% | overshoot 24.4% (10%) | 3.24 mV before the step | not settled, 17.1 mV |
| v17, v12 with the amp_low divider at 0.70 of the set point (9.6 and 7 um), 2 ps steps | | -9.7% / +10.4%, overshoot 4.0% | -5.1% / +4.6% (10%), 2.75 mV before 36 ns | |
| v17 on the bench with the steps at 34 and 52 ns (70 ns), 2 ps steps | -10.6% / +11.6%, overshoot 0.3%, settled in 8.7 and 12.9 ns | -9.5% / +10.5%, overshoot 4.2% | -5.6% / +5.6% (10%), 0.98 mV before 52 ns against 0.77 mV | -0.5% / +0.5% |

In the loop-alone run of v12 (build/L/ref12_*), nb settles within 1 mV by 5 ns at tt and within 3 mV by 8 ns at ss_1v08_m40c. The 0.5 pF decoupling cap (v9) moved nothing, so the bias node's own capacitance no longer sets the response; the 2.2 pF of the pair's coupling caps behind 1.2 kohm does.

## Fix

v12 is the cell, with v17's amp_low divider, so that amp_low lowers the amplitude by about 10% as the architecture asks, and the amplitude_loop bench steps at 34 and 52 ns, because at tt the step back up takes 12.9 ns to settle within 2%: the replica a true double of one detector, the detector and replica gates held on their bias during the precharge, the beta multiplier and mirrors 0.5 um long with a ratio of 8, half-unit sinks, the amp_low divider at 0.80 of the set point, and 1.2 kohm gate resistors in dco_pair. Its larger replica coupling caps take about 18 fF more from the tank (each tank node now sees 54 fF into the replica's gate node, which the differential swing holds still), so the trim cap went from 15.2 to 14.8 um, which put cover_high back at 10.46 GHz at both ss corners (it had fallen to 10.349 GHz in the tuning runs of a design run of 50e7d40, whose folders were not kept).

## What stayed open at both ss corners, before amp_low's switch was mended

At ss and 1.08 V the envelope with `bias` at its floor reaches only 0.70 V (85 C) and 0.78 V (-40 C), and the loop's set point sits at 0.68 to 0.69 V, so the amplitude there is limited by the supply more than by the pair's current. The loop then moves the amplitude by only 3% for its 10% step of set point (the measure asks for 3%), and at ss_1v08_m40c the envelope creeps from 0.78 V at 10 ns to 0.69 V at 30 ns, as `bias` climbs from the floor with an error of a few mV. A higher floor (v13) stops the creep only by taking the loop's control away at ss_1v08_85c, a higher amplifier gain (v14, v15) does not change the ss step, which the supply limits, and a lower set point (v16) takes the amplitude on the states bench at ss_1v08_m40c to 0.593 V, below its row of 0.6 V, with the lag there at 19.6 ps (build/L/v16/st_ss_1v08_m40c). Part of this small step was amp_low's switch, which did not close at ss (next section); with it mended, ss_1v08_m40c is met and ss_1v08_85c stays pending.

## Operating point with enable low

Every bench starts from the operating point with enable low, and the new cell makes it harder to find. With an `op` alone on the amplitude_loop bench (build/L/opx), dynamic gmin stepping succeeds at tt, ss_1v08_85c and ff, but at ss_1v08_m40c gmin and source stepping fail and ngspice falls back to its transient operating point, which succeeds (the design runs there then give their figures). At the crossing ss_1v32_m40c the fallback failed too on the cell of 115d89e (make crossings), while the cell of ab7f755 found the same point by dynamic gmin stepping (build/L/xold); the final cell, with the amp_low transmission gate, finds it there by dynamic gmin stepping again (build/L/opx/fin_x), and still needs the fallback at ss_1v08_m40c (build/L/opx/fin_c). Three mixed cells at ss_1v32_m40c all needed the fallback and all found the point with it: the new cell without the detector holds, the new cell with the old reference, and the old cell with the new reference. So neither change alone was the cause.

CI's run of b5c6de2 then found no operating point for the pushing bench at ss_1v08_m40c at 1.26 V, and an `op` alone at ss, 1.26 V and -40 C failed in the same way for the cell of b5c6de2, for the same cell with the amp_low PMOS's body on vdd, and for the cell of ee1cf16 (build/op2/r_A, r_B, r_C). With enable low, four nodes of the loop had no DC path but leakage: the detector's and the replica's holds (pk, rf), whose sinks are off, the amplifier's tail, whose source is off, and the start-up injector's source sx. Each now has a 0.5 um switch that holds it at a rail while enable is low and is off while the core runs. With them, dynamic gmin stepping finds the operating point at every locked corner, at the crossing ss_1v32_m40c, and at ss and -40 C at 1.14, 1.20 and 1.26 V (build/op2), so no bench needs the transient fallback any more.

## amp_low's switch did not conduct at ss and -40 C

make crossings showed amp_low moving the envelope by only 1.2% at ss transistors, 1.32 V and -40 C (build/crossings_al), where the supply does not limit the swing. The switch that shorts xrd3 was one NMOS with its gate at vdd, and vdet sits about 0.45 to 0.5 V below vdd, so at ss and -40 C its VGS stays near the threshold: the switch never closed there, and at the other corners it closed only partly, which is why the 0.80 and 0.70 dividers gave 7% and 10% at tt. It is now a transmission gate (a 32 um PMOS on amp_low's complement beside the 8 um NMOS), and the divider steps to 0.82 of the set point (12.2 and 4.4 um):

| Bench steps | tt_1v20_27c | ff_1v32_m40c | ss_1v08_85c | ss_1v08_m40c | ss_1v32_m40c (crossing) |
|---|---|---|---|---|---|
| 0.70 divider, transmission gate, steps at 34 and 52 ns (build/L/v18) | -17.2% / +20.0% | -16.6% / +19.5% | -15.8% / +17.2% (10%) | -20.9% / +25.2% (10%) | rings between 0.59 and 0.70 V after the step |
| 0.82 divider, transmission gate, steps at 34 and 52 ns (build/L/v19) | -9.4% / +9.8%, 1.87 mV in the last 2 ns | -9.5% / +10.2%, overshoot 0.6% | -6.8% / +6.1% (10%) | -11.3% / +11.7%, 1.98 mV in the last 2 ns | -11.9% / +12.8%, 2.32 mV in the last 2 ns |

With the switch closing, the loop settles within 2% in 12 to 18 ns, so the bench now steps at 34 and 56 ns (78 ns run, build/L/v20):

| Corner | Steps | Overshoot | Settling within 2% |
|---|---|---|---|
| tt_1v20_27c | -9.7% / +10.5% | 0.50% | 17.8 and 18.4 ns |
| ff_1v32_m40c | -9.6% / +10.6% | 0.20% | 16.1 and 16.4 ns |
| ss_1v08_m40c | -11.5% / +12.5% | 0.55% | 17.1 and 18.4 ns |
| ss_1v32_m40c (crossing) | -11.5% / +12.6% | 3.9% | 18.6 and 16.9 ns |
| ss_1v08_85c | -7.6% / +7.8% (10% band) | 1.6% | still 1.8 mV in the last 2 ns, against about 1.0 mV |

So ss_1v08_m40c is met after all, and ss_1v08_85c, where the supply limits the amplitude, stays open.

## Reading of the waveforms at ss_1v08_85c, for the next attempt

A reading of the schematic's amplitude_loop waveforms at ss_1v08_85c from CI's run of 2a29ddd gave the following. Before the step, `bias` sits at 0.188 V with pk - rf at -26 mV, so the loop is on its floor and the supply, not the loop, holds the amplitude. When amp_low rises at 34 ns the set point (vrep - vdet) itself falls from 205 to 175 mV with a tail of several ns, and the envelope falls from 0.687 to 0.634 V over about 20 ns without overshoot. After the step back at 56 ns the envelope is still rising at 78 ns. A fix has to make the set point step cleanly (the divider's own settling through xcdet and xcrep) and take the loop off its floor at that corner before the step.
