.subckt dco_range_bank tp tn band vdd vss
* local driver: gate high and plates low in the low band
xd1p gate band vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xd1n gate band vss vss sg13_lv_nmos w=2u l=0.13u
xd2p bias gate vdd vdd sg13_lv_pmos w=1u l=0.13u
xd2n bias gate vss vss sg13_lv_nmos w=0.5u l=0.13u

* 324 fF a node, 163 fF differential with the switch on (scratch ac run of the bank, tt, 10 GHz); grown with
* the fine bank, so that band 0 reaches under 9.6 GHz with slow transistors and the MIM at bcs while the
* ranges still overlap by more than a fine step at ss_1v08_85c
xcp tp xp cap_cmim w=14.7u l=14.7u
xcn tn xn cap_cmim w=14.7u l=14.7u

* differential switch, 6.7 ohm with the plate resistors: a branch q of 12.4 at 10 GHz in the same run, against 10 for the inductor
xms xp gate xn vss sg13_lv_nmos w=100u l=0.13u ng=50

* plate bias: vss when on, vdd when off to keep the junctions reversed
xrp xp bias vss rppd w=0.5u l=8u ; about 5k, settles the plate within about 2 ns of a band switch
xrn xn bias vss rppd w=0.5u l=8u ; matches xrp

.ends dco_range_bank
