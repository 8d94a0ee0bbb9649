# dco_pair: slow start at typical and 1.14 V

CI's `signoff run` of 2026-12-24 gave no pushing figure at tt_1v20_27c. The pushing bench runs the core at 1.14, 1.20 and 1.26 V, and at 1.14 V the ring of the kick decays to 3 mV by 10 ns and then grows slowly: 9 mV peak in the first window (21.8 to 24 ns), 0.13 V at 28 ns and 0.8 V only by 31 ns. The measurement refuses a window whose peak is below 0.05 V, so the row has no value at tt. At 1.20 V the same core starts in 6.9 ns, and at 1.26 V in under 5 ns.

Cause: the same as at the slow corners (see "dco_pair: no start-up at either slow corner"). The complementary pair shares the supply between the gate drives of the NMOS and the PMOS, each only 0.1 to 0.15 V above the threshold at typical and 1.2 V, so 60 mV less supply cuts the start-up transconductance sharply and leaves the loop gain close to 1 at 1.14 V. Earlier runs read the tt pushing figure of 680 MHz/V from the 1.20 and 1.26 V runs; the 1.14 V run had never started in its window.

Fix: none yet. The pair and its headroom budget are reworked together with the slow corners, and the pushing row stays on the pending list with the slope from 1.20 to 1.26 V.
