# dco_div2: bias settling delayed the start of division in the cml bench

At ss_1v08_85c the start-up kick at 2 ns was applied before the clock devices had their full bias. It decayed, and the divider started only from numerical noise near 5 ns. At ss_1v08_m40c the 10 GHz ratio read 0.50026, because the divider delay was still drifting while vbn settled. With dco_div2 connected, vbn approaches its final value with a time constant of about 1 ns, against well under 1 ns for dco_bias alone. The slow tail remained when the clock gate resistors were reduced and when the clock gates were tied straight to vbn, so its cause was not located. The clock bias resistors went from 10k to 1.2k and the buffer gate bias from 10k to 5.2k and 2.7k, which brought vbn to within 10 mV by about 2.5 ns. The kick was moved to 3 ns, and the first measuring window to 5 ns. The worst ratio at any corner is now 0.50008.
