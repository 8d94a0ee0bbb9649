# dco_digitizer: lag above 20 ps

The states bench measures every digitizer edge at vdd/2 against the zero crossing of v(tp) - v(tn). At typical the worst lag was 34.8 to 36 ps in three attempts, against the specification's 20 ps.

| Attempt | Digitizer (P/N) | Tops | Worst lag at typical | Result |
|---|---|---|---|---|
| 1 | 24 um / 24 um | 48 um | 36 ps | amplitude met, lag missed |
| 2 | 40 um / 16 um | 32 um | none | the core did not start (trip point above the common mode) |
| 3 | 24 um / 24 um | 32 um | 34.8 ps | lag missed, amplitude 0.552 V missed |

The inverter's own delay into the top's gate (about 0.1 pF for 48 um) is near 20 ps at typical, and the tank's slope at its zero crossing adds the time the input needs to move from the tank's crossing to the inverter's trip point, which sits below the common mode by design so that the core starts. Both terms grow at ss and 1.08 V. The row stays on the pending list with attempt 1 as the design.

The digitizer was redesigned as an AC-coupled inverter with separately biased gates, which meets 20 ps on the digitizer bench at all four corners (19.1 ps at worst, ss -40 C) with a 64 um top. Its design and figures are in dco_digitizer_biased_gates.md. The row in the states bench still waits for the core with the new digitizer.
