# dco_div2: stopped at 85 C and 1.08 V

With 300 ohm loads the divider divided at typical, at both -40 C corners and at ss 1.32 V, but not at ss_1v08_85c or at ff 85 C and 1.08 V. At ss_1v08_85c the differential output was 25 nV, and at ff 85 C and 1.08 V a kick grew to 0.06 V and then died. The lower mobility at 85 C cuts gm/I, and the 1.08 V supply cuts the current from dco_bias, so the latch loop gain fell below 1. Three single changes were tried at both hot corners. Cross-coupled pairs of 24 um and a buffer load of 210 ohm each fixed only the ff case. Loads of 390 ohm fixed both. The loads are now rppd 2 um by 2.8 um (400 ohm at typical), and the clock devices went from 20 um to 18 um to keep the typical current at 3.5 mA. The smallest differential output swing is now 0.20 V peak, at ss 1.08 V 85 C with passives at bcs and a 10.75 GHz input.
