# dco_digitizer: VGS-over-rppd reference, not yet ready

A trial digitizer replaces the rppd-from-vdd reference of dco_digitizer_biased_gates.md by a self-biased VGS-over-rppd loop, so that the replica currents hold over the supply and the corners. At its operating point the trial meets every figure of the digitizer bench, but its loop does not settle in time after en rises, so cells/dco_digitizer.spice stays as it is. Two versions were simulated, and both are kept under build/h2b.

| Version | File | Operating point | Start |
|---|---|---|---|
| A | build/h2b/dco_digitizer_v2.spice | all targets met | never settles, rings through the start-up |
| B | build/h2b/dco_digitizer.spice | misses lag at ss 85 C and capacitance span at ff | settles in about 5 ns, release shift about 20 ps |

## Design

An NMOS (xmra) holds its own VGS across an rppd (xrra, about 26k). A PMOS mirror from the diode xmrd feeds xrra (xmrp) and biases xmra (xmrq), and xmrn, gated from the drain of xmra, sinks the diode's current and closes the loop. Four units (xmro) feed the NMOS diode xmnref, from which the replica currents are distributed as before. A start-up device (xmst) pulls the PMOS gate low while ra is below threshold, and every loop node is held with en low, so that no path from vdd remains. Version A uses a 2/2 um xmra and 4/1 um PMOS units with a cmim on the drain of xmra. Version B uses a 0.5/0.5 um xmra, 2/0.5 um PMOS units and a diode load (xmr4) on the drain of xmra, with xmrq at 1.5 units, so that xmra carries a third of the resistor's current.

Both versions also change the rest of the bias. The distribution mirrors run at L = 0.5 um (dco_digitizer_mirror_conductance.md), the series switch xmsm is gone (xmpm turns off with pref high), the PMOS replica takes 2.15 times the reference and the NMOS replica 1.85 times, which balances the two edges at ss 85 C, and the gate resistors are 3.5 um long (about 1.9k, 1.2 ns with the PMOS gate node), which halves their share of the input conductance.

The reference current depends little on the corner, because the threshold rises where the devices are slow. DC solutions with the input at its mean (build/h2b/sweep/d7_*):

| Current into xmnref, uA | ss_1v08_85c | tt_1v20_27c | ss_1v08_m40c | ff_1v32_m40c |
|---|---|---|---|---|
| Version A, corner supply | 102 | 97 | 90 | 95 |
| Version A, 1.14 / 1.26 V | 100.3 / 99.0 | 97.1 / 96.7 | 89.9 / 89.7 | 95.1 / 95.0 |
| Version B, corner supply | 77 | 84 | 81 | 90 |
| Version B, 1.14 / 1.26 V | 79.8 / 83.7 | 82.3 / 85.7 | 83.4 / 86.8 | 85.5 / 88.5 |

Version B's shorter PMOS units and denser xmra move its current by about 4% over the span, against under 1% for version A.

## Results on the digitizer bench

The bench now prints the input admittance at 1.14, 1.20 and 1.26 V and the reference's start figures (see below). Runs are `signoff sim` of the digitizer bench with a scratch configuration that points dco_digitizer at the trial, in build/h2b/c_CORNER (version A) and build/h2b/i_CORNER (version B). Version A's run at ss 85 C lost its lag figures because its release run never switched, so that lag comes from a standalone copy of the bench's running part (build/h2b/sweep/t2_v2f05_ss85). The present design's figures come from the same bench with cells/dco_digitizer.spice, in build/h2b/p_tt and build/h2b/p_ff.

| Version A | ss_1v08_85c | tt_1v20_27c | ss_1v08_m40c | ff_1v32_m40c |
|---|---|---|---|---|
| lag_rise_ps / lag_fall_ps | 17.14 / 17.38 | 16.59 / 16.55 | 17.21 / 16.59 | 14.98 / 16.44 |
| power_mw | 3.45 | 4.32 | 3.03 | 5.44 |
| cin_ff at 1.14 / 1.20 / 1.26 V | 153.0 / 152.6 / 152.2 | 159.6 / 159.7 / 159.7 | 159.0 / 159.3 / 159.5 | 167.3 / 168.0 / 168.5 |
| rin_ohm at 1.14 / 1.20 / 1.26 V | 227 / 220 / 214 | 218 / 211 / 205 | 208 / 202 / 196 | 214 / 207 / 201 |
| cin_span_ff | -0.78 | 0.13 | 0.45 | 1.18 |
| nref_start_mv / nref_restart_mv | -93 / 18 | 76 / 95 | -36 / 38 | 147 / 160 |
| kick_shift_rise_ps / kick_shift_fall_ps | no edge | -26.4 / 15.3 | -23.9 / 17.1 | -23.1 / 10.4 |

| Version B | ss_1v08_85c | tt_1v20_27c | ss_1v08_m40c | ff_1v32_m40c |
|---|---|---|---|---|
| lag_rise_ps / lag_fall_ps | 18.68 / 18.58 | 17.26 / 17.28 | 17.77 / 17.12 | 15.17 / 16.75 |
| power_mw | 2.94 | 3.99 | 2.88 | 5.28 |
| cin_ff at 1.14 / 1.20 / 1.26 V | 146.9 / 147.3 / 147.5 | 155.0 / 155.7 / 156.3 | 156.7 / 157.7 / 158.4 | 164.5 / 165.6 / 166.6 |
| rin_ohm at 1.14 / 1.20 / 1.26 V | 225 / 219 / 214 | 216 / 209 / 204 | 208 / 201 / 196 | 211 / 205 / 199 |
| cin_span_ff | 0.67 | 1.24 | 1.69 | 2.08 |
| nref_start_mv / nref_restart_mv | 11 / 37 | 11 / 19 | -1 / 16 | -6 / -1 |
| kick_shift_rise_ps / kick_shift_fall_ps | -22.3 / 20.1 | -19.7 / 17.9 | -23.5 / 22.6 | -3.6 / 4.0 |

| Present design, same bench | tt_1v20_27c | ff_1v32_m40c |
|---|---|---|
| cin_ff at 1.14 / 1.20 / 1.26 V | 161.5 / 164.8 / 167.8 | 174.0 / 177.4 / 180.4 |
| rin_ohm at 1.14 / 1.20 / 1.26 V | 201 / 198 / 195 | 203 / 201 / 199 |
| cin_span_ff | 6.21 | 6.37 |
| nref_start_mv / nref_restart_mv | 0.5 / 11.7 | -2.8 / 11.0 |
| kick_shift_rise_ps / kick_shift_fall_ps | 0.35 / -0.66 | -2.35 / 1.76 |

The admittance is taken from the fundamental of the current through the bench's 30 ohm over 16 periods from 2 ns, with the supply stepped by alterparam. With ideal currents into the replicas, the present design's capacitance falls by 1.5 fF over the span at tt, and with an ideal reference into its short mirrors it rises by 2.4 fF (build/h2b/sweep/e2*), so a small rise of the replica currents with the supply (about 5% over the span) keeps the capacitance flat. With ideal sources into the present design's replicas, 210 uA each met the lag at every corner (17.35 ps at ss 85 C) with 4.40 mW at tt (build/h2b/sweep/e3_*).

## Start

The start figures are the voltage of the reference's diode (xmnref) against its running value, 2 ns after en rises in the release run (nref_start_mv) and 2 ns after en rises again following 1 ns off (nref_restart_mv). A change of 10 mV there is roughly 5% of the reference current.

Version A's loop has three inverting stages (ra with its 26k resistor, the drain of xmra and the PMOS gate) and a gain of about ten, and it is unstable even at its operating point. A 2 uA pulse of 0.2 ns into the drain of xmra had moved ra by 0.18 V 10 ns later (build/h2b/k2/r_v2). It stays at its operating point only when the transient starts from the DC solution (build/h2b/sweep/t3_v2f05_tt, ra within 0.1 mV over 5 ns). After en rises it rings with a period of 4 to 5 ns and falls below threshold, so the start-up fires again (build/h2b/k1, build/h2b/k2/v2*, v3*).

Version B's diode load lowers the gain to about one, and the same step decays (build/h2b/k2/r_v4). Its start still overshoots, because the inner loop through xmrq and xmr4 has a gain of 1.5 while xmra is off, so the current races until ra reaches about 0.95 V, and the PMOS gate then recovers slowly through its diode near cutoff. At tt ra is 74% high 1 ns after en rises, 34% low at 2.8 ns and within 6% from 5 ns on (build/h2b/k2/cI_tt). A weaker or stronger start-up device, a cmim on the PMOS gate or from ra to the PMOS gate, and four times the loop current (overshoot to 0.73 V) did not remove the ringing (build/h2b/loop, build/h2b/k2/E*, F*, G*, H*, X*). The distribution at L = 0.5 um adds about 1.2 pF on pref, most of it the boost mirror xmpms, and pref is still 50 mV above its value at 8 ns when 3 ns have passed since en rose.

The reference therefore needs a loop that settles within about 1 ns of en without overshoot, for example a loop whose gain stays below one during the growth, or a fast open-loop start path that sets ra and the PMOS gate near their running values during kick, together with a smaller boost mirror on pref.
