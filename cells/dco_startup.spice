.subckt dco_startup en tp tn bias gp1 gp2 kick en_b pre vdd vss
* bridge gate driver
xmpb en_b en vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ; 0.2 pf of bridge gate in about 50 ps
xmnb en_b en vss vss sg13_lv_nmos w=2u l=0.13u ; matches xmpb

* level detector on bias, trips low so that the kick ends only near the start value
xmpl det bias vdd vdd sg13_lv_pmos w=1u l=0.5u ; weak, puts the trip point near the nmos threshold; four times the former 0.5u/1u, so det and its 13 ff of wire charge within 1 ns at ss
xmnl det bias vss vss sg13_lv_nmos w=2u l=0.13u ; strong against xmpl
xmpl2 det_b det vdd vdd sg13_lv_pmos w=1u l=0.13u ; minimum logic
xmnl2 det_b det vss vss sg13_lv_nmos w=0.5u l=0.13u ; minimum logic

* released = detected or past the hold, so a later rise of bias cannot restart the kick
xmpy1 rel det_b vdd vdd sg13_lv_pmos w=1u l=0.13u ; minimum logic
xmpy2 rel hold_b vdd vdd sg13_lv_pmos w=1u l=0.13u ; minimum logic
xmny1 rel det_b ry vss sg13_lv_nmos w=1u l=0.13u ; minimum logic, stacked
xmny2 ry hold_b vss vss sg13_lv_nmos w=1u l=0.13u ; minimum logic, stacked

* kick = not (en and released), also high while en is low
xmpk1 k0 en vdd vdd sg13_lv_pmos w=1u l=0.13u ; minimum logic
xmpk2 k0 rel vdd vdd sg13_lv_pmos w=1u l=0.13u ; minimum logic
xmnk1 k0 en kx vss sg13_lv_nmos w=1u l=0.13u ; minimum logic, stacked
xmnk2 kx rel vss vss sg13_lv_nmos w=1u l=0.13u ; minimum logic, stacked

* buffer to the kick gate and the digitizers' hold
xmp3 k1 k0 vdd vdd sg13_lv_pmos w=2u l=0.13u ; fan-out of four
xmn3 k1 k0 vss vss sg13_lv_nmos w=1u l=0.13u ; fan-out of four
xmp4 kick k1 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 ; about 60 ff of kick gate and digitizer inputs
xmn4 kick k1 vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ; releases the kick in about 30 ps

* gate hold after the release, about 2 ns at ss; cleared at once while the kick is on
xmph dtop k0 vdd vdd sg13_lv_pmos w=1u l=0.13u ; charges the delay only after the release
xrh dtop dh vss rppd w=0.5u l=20u ; 10k
xch dh vss cap_cmim w=9u l=9u ; 120 ff, 1.2 ns to the inverter's threshold at typical
xmnh dh k0 vss vss sg13_lv_nmos w=2u l=0.13u ; empties the delay within 0.1 ns, so a second start is timed like the first
xmpi hold_b dh vdd vdd sg13_lv_pmos w=1u l=0.13u ; minimum logic
xmni hold_b dh vss vss sg13_lv_nmos w=0.5u l=0.13u ; minimum logic

* precharge = en and not past the hold
xmpp1 p0 en vdd vdd sg13_lv_pmos w=1u l=0.13u ; minimum logic
xmpp2 p0 hold_b vdd vdd sg13_lv_pmos w=1u l=0.13u ; minimum logic
xmnp1 p0 en px vss sg13_lv_nmos w=1u l=0.13u ; minimum logic, stacked
xmnp2 px hold_b vss vss sg13_lv_nmos w=1u l=0.13u ; minimum logic, stacked
xmpp3 pre p0 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ; drives 16 um of switch gate here and the floor's 16 um switch in the loop
xmnp3 pre p0 vss vss sg13_lv_nmos w=2u l=0.13u ; matches xmpp3

* precharge of bias to vss (full pair current) and of the pair's gates to bias
xmnpre bias pre vss vss sg13_lv_nmos w=8u l=0.13u ng=4 ; about 150 ohm, empties bias and the gates within 1 ns
xmnh1 gp1 pre bias vss sg13_lv_nmos w=4u l=0.13u ng=2 ; about 300 ohm, 0.12 ns with cc and the gate
xmnh2 gp2 pre bias vss sg13_lv_nmos w=4u l=0.13u ng=2 ; matches xmnh1

* kick nmos on tn and its twin on tp, held off, for equal loads
xmk tn kick vss vss sg13_lv_nmos w=40u l=0.13u ng=20 ; sinks the bridge current with the tank below the nmos threshold
xmkt tp vss vss vss sg13_lv_nmos w=40u l=0.13u ng=20 ; matches xmk on tp

.ends dco_startup
