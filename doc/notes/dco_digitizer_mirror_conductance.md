# dco_digitizer: replica currents follow the supply through short mirrors

With the VGS-over-rppd reference holding its current to under 1% from 1.08 to 1.32 V, the replica currents still rose by 10% (PMOS replica) and 19% (NMOS replica) from 1.14 to 1.26 V at ss -40 C (DC solutions, build/h2b/sweep/d1_* and d2_a13f1_*). The sink into vbp sees vbp = vdd - VSG, and the source into vbn sees vdd - vbn, so both drains move with the supply. At L = 0.13 um their output conductance alone made the capacitance of the input rise by 2.4 fF over the span at tt with an ideal reference (build/h2b/sweep/e2a_*). Lower density at the same length made it worse (d2_a13f3_*), because the drain-induced threshold shift acts exponentially in weak inversion.

In the trial cells the mirrors (xmnref, xmns, xmns2, xmpref, xmpm and the boost mirrors) run at L = 0.5 um with half the former W/L, which leaves the replica currents rising about 5% over the span. With a held reference the capacitance of the input then moved by 0.5 fF at tt (build/h2b/sweep/t1_a50f05_tt_*), against 1.4 fF at L = 0.26 um and 0.2 fF at L = 1 um. The committed cell keeps its 0.13 um mirrors and its rppd-from-vdd reference until a reference that settles after en is found (dco_digitizer_vgs_reference.md), so its input capacitance still rises by 6.2 fF over the span at tt.
