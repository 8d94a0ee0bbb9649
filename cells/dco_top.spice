.subckt dco_top en band therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7
+ therm8 therm9 therm10 therm11 therm12 therm13 therm14 amp_low divp divn vdd vss
xcore tp tn en band therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7
+ therm8 therm9 therm10 therm11 therm12 therm13 therm14 amp_low vdd vss dco_core
xind tp tn dco_inductor
xbias vbn en vdd vss dco_bias
xbuf tp tn bufp bufn vbn vdd vss dco_buffer
xdiv bufp bufn divp divn vbn vdd vss dco_div2

* route from the core's tank trunk to the inductor's leads and the buffer's inputs, estimated from the
* floor plan: about 40 um of topmetal2 and its via stack to the inductor, 50 um of metal5 to the buffer
cwtp tp vss 10f
cwtn tn vss 10f

* route from the buffer to the divider
cwbp bufp vss 5f
cwbn bufn vss 5f
.ends dco_top
