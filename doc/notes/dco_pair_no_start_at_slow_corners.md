# dco_pair: no start-up at either slow corner

The corner runs of every bench showed that the core never starts at ss_1v08_85c or ss_1v08_m40c. After the kick the tank rings at about 11 mV and decays to tens of microvolts, so tuning, states, pushing, startup, noise and system have no oscillation to measure there.

The operating point with enable high explains it. The digitizers hold both tops on (g1 and g2 at 0.10 to 0.15 V), and s1 and s2 sit within 20 mV of the supply, so the pair has the whole 1.06 to 1.08 V. The kit's lv devices have threshold voltages of 0.52 V (NMOS) and 0.52 V (PMOS) at ss and -40 C in this bias, which leaves the pair in weak inversion with 0.12 mA a side. The table gives the small-signal loop gain, (gm(MN) + gm(MP)) / 2 times the loaded tank resistance of 123 ohm from the noise bench.

| Corner | Tank common mode | Pair current a side | gm(MN) + gm(MP) | Loop gain |
|---|---|---|---|---|
| tt_1v20_27c | 0.613 V | 1.17 mA | 24.5 mS | 1.51 |
| ss_1v08_85c | 0.552 V | 0.42 mA | 11.5 mS | 0.71 |
| ss_1v08_m40c | 0.547 V | 0.12 mA | 5.8 mS | 0.36 |

A transient at ss_1v08_m40c started from 0.5 V of differential swing also decayed within 2 ns, with the tops held on as well as switched, so the core has no large-signal oscillation to fall into either. Sweeps of the operating point showed that doubling both pair devices gives a loop gain of 0.67 and tripling them 0.95 at ss_1v08_m40c, while a forward bias of 0.47 V on the PMOS wells adds only 70%, because the body effect of the lv PMOS is weak. A loop gain of about 1.2 would start the core within the 20 ns limit from the kick's ring.

The plan's headroom budget assumed that 0.5 V of gate drive on each device gives the start-up transconductance, but at ss and -40 C that is below the threshold voltage. The pair and its tank budget are therefore reworked when the corners are closed. Until then the rows that need an oscillation at the slow corners stay on the pending list.
