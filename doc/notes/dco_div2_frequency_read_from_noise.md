# dco_div2: frequency read from noise while the divider was stopped

When the divider had stopped at ss_1v08_85c, the cml bench still reported f_div_ghz = 5.0129 and ratio = 0.5013. The zero crossings of a 25 nV residue on divp - divn followed the clock feedthrough. The ratio failed the 0.1% bound only by chance. The bench now times upward crossings of divp - divn through +50 mV, and likewise for the input. A stopped divider then fails its measure, which voids the run. The case was checked with divider loads cut to 165 ohm at ss_1v08_85c. The output measure failed with "out of interval", and no frequency or ratio was printed.
