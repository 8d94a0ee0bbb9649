# dco_digitizer: output never reaches half the supply at the slow corners

The digitizer bench drives one digitizer with a 10 GHz sine of 0.4 V peak at the core's common mode through 30 ohm, loaded by the gate of one 48 um top. At typical its output swings from 0 to 0.76 V, but at ss_1v08_85c it reaches only 0.45 V and at ss_1v08_m40c 0.40 V, so it never crosses half the supply and the lag has no edge to measure. The 24 um PMOS of the inverter cannot charge the top's gate within a half period at those corners, and the top is never switched off. The bench first failed for a different reason: it multiplied by a parameter that the control language cannot read, and its load was still the 32 um top. Both are fixed, and the bench now takes its common mode as 0.51 of the supply, as the startup bench's operating point gives at every corner. The digitizer is resized together with the pair when the corners are closed.

The biased digitizer that replaced this inverter swings from 0.09 to 1.00 V at ss_1v08_85c and from 0.07 to 1.05 V at ss_1v08_m40c on the digitizer bench with a 64 um top (dco_digitizer_biased_gates.md).
