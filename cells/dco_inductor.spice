.subckt dco_inductor tp tn
* 250 pH differential, series loss for Q = 10 at 10 GHz (15.7 ohm / 10)
l1 tp mid 250p
r1 mid tn 1.571
.ends dco_inductor
