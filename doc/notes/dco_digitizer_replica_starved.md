# dco_digitizer: replicas starved, PMOS side too strong

The first biased digitizer on the digitizer bench, at ss_1v08_85c, never pulled its output below 0.45 V and lagged 35 ps on the falling edge against 3 ps on the rising one (standalone decks under `build/h2/sweep/r_*`). Its operating point showed three causes. The header that switched the replicas off with en dropped 70 mV, so the PMOS replica sat on a lower source than the inverter's PMOS, which then ran much harder than intended. Moved into the drain, the switch was a PMOS that had to pass vbp at 0.1 to 0.3 V, where it barely conducts, so the PMOS replica was starved. The PMOS mirror that fed the NMOS replica had only vdd - vbn, about 0.26 V, across it and sat in triode, so the NMOS replica carried 83 uA instead of 175 uA.

Every switch in a replica's path now sits in its drain and is an NMOS on the PMOS replica (gate en), so its drop leaves VGS alone. The mirrors across the gap between vbp and vbn run from low-density references (an 8 um NMOS diode and a 16 um PMOS diode) and are wide enough to stay saturated. The inverter's NMOS was widened from 20 to 28 um at the same current to lower vbn and leave the PMOS mirror more headroom. Both edges then lagged 18.8 ps at ss 85 C.
