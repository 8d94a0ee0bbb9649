# measure: frequency taken from a decaying ring

At ss_1v08_m40c the tuning post printed frequencies near 9.33 GHz for all 32 states, and a negative smallest step, although the core never started. The tank still crossed zero at 20 to 50 microvolts long after the kick, and the frequency measure counted those crossings. The frequency measure now fails unless the window's peak is at least 50 mV, naming the peak it found, and a 20 microvolt sine is a test case that must fail.
