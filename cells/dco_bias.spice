.subckt dco_bias vbn en vdd vss

* enable inverter
xmpi en_b en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; drives two small gates only
xmni en_b en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; drives two small gates only

* reference branch
xmps ref_top en_b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ; wide so its drop stays a few mv
xrref ref_top vbn vss rppd w=1u l=8.5u ; 2.25k for 0.185 ma at typical
xmnref vbn vbn vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ; unit of every tail and clock mirror
xmnoff vbn en_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; only holds vbn at vss when off

* vbn decoupling
xcdec vbn vss cap_cmim w=8u l=8u ; 96 ff against tail and clock kickback

* estimated wire loads
cwen en_b vss 2f
cwtop ref_top vss 2f
cwvbn vbn vss 10f
.ends dco_bias
