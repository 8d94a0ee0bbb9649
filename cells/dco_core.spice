.subckt dco_core tp tn en band therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7
+ therm8 therm9 therm10 therm11 therm12 therm13 therm14 amp_low vdd vss
xpair tp tn g1 g2 gp1 gp2 bias en_b vdd vss dco_pair
xdig1 tp g1 en kick vdd vss dco_digitizer
xdig2 tn g2 en kick vdd vss dco_digitizer
xstart en tp tn bias gp1 gp2 kick en_b pre vdd vss dco_startup
xloop tp tn bias amp_low en pre loop_ref vdd vss dco_amplitude_loop
xfine tp tn therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7
+ therm8 therm9 therm10 therm11 therm12 therm13 therm14 vdd vss dco_fine_bank
xrange tp tn band vdd vss dco_range_bank

* neutralisation of the digitizers' gate-drain capacitance, bottom plate on the tank node
xcn1 g2 tp cap_cmim w=6.3u l=6.3u ; 60 ff from tp to xdig2's output, cancels the miller loss of xdig1
xcn2 g1 tn cap_cmim w=6.3u l=6.3u ; matches xcn1

* fixed tank trim, differential, 253 ff, sized on the extracted core for about equal margins at both ends of
* the range with the passives against the transistors: band 0 code 0 with slow transistors and the MIM at bcs,
* band 1 code 15 with fast transistors and the MIM at wcs
xctrim tp tn cap_cmim w=12.98u l=12.98u

.ends dco_core
