# dco_core: on the extracted core the envelope still creeps 28 ns after enable at ss_1v08_m40c

On the extracted core the startup row has no figure at ss_1v08_m40c, and amplitude_loop none there either: the first start's envelope spans 2.29% of its mean over the 5 ns before enable falls at 30 ns (the measure allows 2%), and in the amplitude_loop bench it still moves 5.2 mV in the 2 ns before the first step. The schematic met both rows there (start-up 6.70 ns, overshoot 0.50%, note "dco_core: power at typical above 22.5 mW"). Runs: `signoff run` of bcab87e (build/signoff/pre), then `signoff sim` of startup and amplitude_loop one bench at one corner (build/exp, build/var).

## Cause

Probing the loop on a copy of the startup bench (build/exp/px and ps, ss_1v08_m40c) gives two differences from the schematic:

| | Schematic | Extracted |
|---|---|---|
| kick released | 3.67 ns | 6.13 ns |
| envelope, peak after the start | 0.83 V at 8 to 10 ns | 0.85 V at 14 to 16 ns |
| pk - rf at that peak | +34 mV | -8 mV |
| bias at 14 ns, 20 ns, 28 ns | 0.18, 0.26, 0.27 V | 0.03, 0.12, 0.18 V |
| envelope at 28 to 30 ns | 0.699 V, settled | 0.807 V, falling 4 mV a ns |

The amplifier's balance sits near pk - rf = -16 mV, so the error that drives `bias` up after the start is about 50 mV on the schematic and under 10 mV on the extraction. The extracted detector reads less of the swing (note "dco_amplitude_loop: the extracted detector reads less of the swing"), so the loop's target at this corner is about 0.79 V (states bench, build/signoff/pre), only 7% under the 0.85 V that the core reaches at full current, and `bias` climbs towards its running value at less than half the schematic's rate. The kick was also released 2.5 ns later, because the level detector's 0.5 um pull-up charged 13 fF of extracted wire on `det`, and `bias` ran beside pre, en and kick (90 fF to them).

## Attempts

| Attempt | Change | Startup at ss_1v08_m40c | amplitude_loop at ss_1v08_m40c |
|---|---|---|---|
| 1 | bias lanes and column between vss and vdd (coupling to pre, en and kick from 90 to 5 fF) | envelope spans 2.28% (no value) | moves 5.18 mV before the step (no value) |
| 2 | as 1, and the level detector's pull-up 1 um by 0.5 um (four times the current) | release at 4.95 ns at ss_1v08_85c (6.49 before); spans 2.20% (no value) | moves 4.89 mV (no value) |
| 3 | as 2, and the set point 5% lower (xrd2, xrd3, xrd4 at 11.6, 4.2 and 24.2 um, schematic and extraction edited alike, build/var/sp395) | spans 3.32% (no value) | moves 5.88 mV (no value) |
| 4 | as 2, and twice the amplifier's tail (xpt 40 um, build/var/tail2) | spans 2.72% (no value) | moves 2.45 mV (no value) |

Attempts 1 and 2 are kept: they cut the coupling and bring the release back to within about 1 ns of the schematic's. Attempts 3 and 4 were not kept. Before attempt 2, with amp_low held high (a 10% lower set point, build/exp/su_low), the envelope falls from 0.853 to 0.706 V between 14 and 30 ns, as the schematic's does, but starts 6 ns later and is still moving at 30 ns.

## Next

The error at the start has to grow again on the extracted core: shorter and narrower detector gate wires (da and db carry 7.2 fF to the rails against 54 fF of coupling), or a detector that is referred to the replica through matched wiring, would restore the schematic's set point and its settling. Both lower the amplitude at ff and take coverage margin, so the trim has to be sized again with them. startup and amplitude_loop at ss_1v08_m40c stay in signoff/pending until then.
