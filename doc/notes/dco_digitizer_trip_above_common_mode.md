# dco_digitizer: core did not start with a skewed inverter

To shorten the lag, the digitizer was resized to a 40 um PMOS over a 16 um NMOS with 32 um tops. At typical the core then never started from enable. The stronger PMOS raised the trip point above the quiescent tank common mode (0.61 V), so at DC both digitizer outputs sat low only while the tank was high, and with the tank resting near its common mode both outputs were high and both tops were off. The bridges alone gave too little loop gain. The digitizer went back to equal 24 um widths, whose trip point lies below the common mode, so the tops are on at DC once en is high. The startup bench prints the DC state of g1 and g2 for this reason.
