.subckt dco_amplitude_loop tp tn bias amp_low en pre pb vdd vss

* enable
xmei en_b en vdd vdd sg13_lv_pmos w=1u l=0.13u ; drives four small gates
xnei en_b en vss vss sg13_lv_nmos w=0.5u l=0.13u ; drives four small gates

* beta multiplier, 21 to 30 ua a unit over the corners, 6 to 9% more over 1.14 to 1.26 v
xnb1 nb nb vss vss sg13_lv_nmos w=1u l=0.5u ; unit of every nmos mirror here, 0.5 um so nb carries little gate and settles within the kick
xnb2 pb nb ns vss sg13_lv_nmos w=8u l=0.5u ng=8 ; eight units against the source resistor, a loop gain well below one, so it settles fast at ss and -40 c
xrs ns vss vss rppd w=0.5u l=12u ; about 6.3k sets the branch current
xpb1 pb pb vdd vdd sg13_lv_pmos w=2u l=0.5u ng=2 ; unit of every pmos mirror here
xpb2 nb pb vdd vdd sg13_lv_pmos w=2u l=0.5u ng=2 ; matches xpb1
xpboff pb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; holds pb at vdd when off
xnboff nb en_b vss vss sg13_lv_nmos w=0.5u l=0.13u ; holds nb at vss when off

* start-up, injects into nb while pb sits near vdd
xpsi run pb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ; trips once pb falls about 0.45 v; wide, so the injection stops as the reference starts and nb settles within about 10 ns at ss and -40 c
xnsi run pb vss vss sg13_lv_nmos w=0.3u l=4u ; weak pull-down, loses to xpsi when running
xpse sx en_b vdd vdd sg13_lv_pmos w=2u l=0.13u ; injection only while enabled
xpss nb run sx vdd sg13_lv_pmos w=2u l=0.13u ; tens of ua into nb, the reference settles within the kick

* set point across a floating pmos diode in its own well, so neither body effect nor the supply moves it
xrtop vdd vrep vss rppd w=0.5u l=15u ; 8k on two units, puts the replica gate near vdd - 0.35 v
xpref vx vx vrep vrep sg13_lv_pmos w=128u l=0.13u ng=32 ; deep weak inversion, so the set point moves 2 to 4 mv over 1.14 to 1.26 v and rises at cold, where the supply limits the swing
xnsink vx nb vss vss sg13_lv_nmos w=2u l=0.5u ng=2 ; two units for the diode and the divider
xrd2 vrep vmid vss rppd w=0.5u l=14.08u ; with xrd3, 0.51 of vsg is the set point
xrd3 vmid vdet vss rppd w=0.5u l=6.32u ; shorted by amp_low: 0.82 of the set point, with the followers' own drop 12.4% less amplitude at tt on the extracted core (amplitude_loop)
xrd4 vdet vx vss rppd w=0.5u l=19.6u ; rest of the divider
xmlow vmid amp_low vdet vss sg13_lv_nmos w=8u l=0.13u ng=4 ; about 150 ohm against the 3.3k it shorts, where vdet leaves it gate drive
xmlowp vmid amp_low_b vdet vmid sg13_lv_pmos w=32u l=0.13u ng=16 ; with xmlow a transmission gate: at ss and -40 c vdet sits too near vdd for the nmos alone
xnalb amp_low_b amp_low vss vss sg13_lv_nmos w=0.5u l=0.13u ; minimum logic
xpalb amp_low_b amp_low vdd vdd sg13_lv_pmos w=1u l=0.13u ; minimum logic
xcdet vdd vdet cap_cmim w=6u l=6u ; 54 ff, keeps the detector bias quiet
xcrep vdd vrep cap_cmim w=6u l=6u ; matches xcdet

* detector gates, coupled from the tank
xccd1 tp da cap_cmim w=6u l=6u ; 54 ff, about ten times the follower's gate
xccd2 tn db cap_cmim w=6u l=6u ; matches xccd1
xccr1 tp dr cap_cmim w=6u l=6u ; one xccd1 from each node for the replica's two gates, so it sees only the common mode
xccr2 tn dr cap_cmim w=6u l=6u ; matches xccr1
xrgd1 da vdet vss rppd w=0.5u l=40u ; 21k, 1.2 ns with the coupling cap
xrgd2 db vdet vss rppd w=0.5u l=40u ; matches xrgd1
xrgr1 dr vrep vss rppd w=0.5u l=40u ; matches xrgd1; with xrgr2 the replica's gate settles with the detectors' time constant
xrgr2 dr vrep vss rppd w=0.5u l=40u ; matches xrgd2

* peak followers and the replica at the common mode
xmd1 vdd da pk vss sg13_lv_nmos w=4u l=0.13u ng=2 ; weak inversion at 10 to 15 ua, so the loss at the peak depends little on the current
xmd2 vdd db pk vss sg13_lv_nmos w=4u l=0.13u ng=2 ; matches xmd1
xmr1 vdd dr rf vss sg13_lv_nmos w=4u l=0.13u ng=2 ; matches xmd1
xmr2 vdd dr rf vss sg13_lv_nmos w=4u l=0.13u ng=2 ; matches xmd2, so rf slews and settles as pk does
xnk1 pk nb vss vss sg13_lv_nmos w=0.5u l=0.5u ; half unit, 9 to 15 ua over the corners
xnk2 pk nb vss vss sg13_lv_nmos w=0.5u l=0.5u ; matches xnk1
xnkr1 rf nb vss vss sg13_lv_nmos w=0.5u l=0.5u ; matches xnk1
xnkr2 rf nb vss vss sg13_lv_nmos w=0.5u l=0.5u ; matches xnk2

* detector gates held on their bias during the precharge, so the tank's common-mode step at enable
* does not charge the coupling caps and leave their 1.2 ns tails in pk, rf and the set point
xnpi pre_b pre vss vss sg13_lv_nmos w=0.5u l=0.13u ; minimum logic
xppi pre_b pre vdd vdd sg13_lv_pmos w=1u l=0.13u ; minimum logic
xnh1 da pre vdet vss sg13_lv_nmos w=2u l=0.13u ; with xph1 about 1k, 0.06 ns with the coupling cap
xph1 da pre_b vdet vdd sg13_lv_pmos w=4u l=0.13u ng=2 ; carries the hold where vdet is too high for the nmos
xnh2 db pre vdet vss sg13_lv_nmos w=2u l=0.13u ; matches xnh1
xph2 db pre_b vdet vdd sg13_lv_pmos w=4u l=0.13u ng=2 ; matches xph1
xnh3 dr pre vrep vss sg13_lv_nmos w=4u l=0.13u ng=2 ; twice xnh1 for the replica's two gates
xph3 dr pre_b vrep vdd sg13_lv_pmos w=8u l=0.13u ng=4 ; twice xph1
xchold pk vss cap_cmim w=8u l=8u ; 96 ff, with the amplifier's gate about 12 mv of droop a cycle at 25 ua
xchr rf vss cap_cmim w=8u l=8u ; matches xchold

* error amplifier, a folded cascode whose output rises with the swing; its dc gain of 30 to 120 keeps the
* amplitude from following the supply, which bias must track at 1.2 to 1.7 v per volt
xpt tail pb vdd vdd sg13_lv_pmos w=20u l=0.5u ng=10 ; ten units, 0.18 to 0.29 ma over the corners
xpa1 f1 pk tail tail sg13_lv_pmos w=24u l=0.5u ng=6 ; pmos inputs at the detectors' level near 0.3 v
xpa2 f2 rf tail tail sg13_lv_pmos w=24u l=0.5u ng=6 ; matches xpa1
xpfd fd pb vdd vdd sg13_lv_pmos w=2u l=0.5u ng=2 ; one unit into the sinks' reference
xnfd fd fd vss vss sg13_lv_nmos w=4u l=0.5u ng=2 ; a quarter of the unit's density, so the sinks need little headroom
xnf1 f1 fd vss vss sg13_lv_nmos w=32u l=0.5u ng=16 ; eight units, three of them through the cascode when balanced
xnf2 f2 fd vss vss sg13_lv_nmos w=32u l=0.5u ng=16 ; matches xnf1
xnc1 ld vcn f1 vss sg13_lv_nmos w=24u l=0.5u ng=12
xnc2 bias vcn f2 vss sg13_lv_nmos w=24u l=0.5u ng=12 ; matches xnc1
xpm1 m1 ld vdd vdd sg13_lv_pmos w=24u l=0.5u ng=12 ; mirror on its own cascode's drain, so bias reaches vdd - 0.35 v
xpm2 m2 ld vdd vdd sg13_lv_pmos w=24u l=0.5u ng=12 ; matches xpm1
xpmc1 ld vcp m1 vdd sg13_lv_pmos w=24u l=0.5u ng=12
xpmc2 bias vcp m2 vdd sg13_lv_pmos w=24u l=0.5u ng=12 ; matches xpmc1
xpvcn vcn pb vdd vdd sg13_lv_pmos w=2u l=0.5u ng=2 ; one unit
xnvcn vcn vcn vss vss sg13_lv_nmos w=2u l=1u ; cascode gates about one overdrive above the sinks' vgs
xnvcp vcp nb vss vss sg13_lv_nmos w=1u l=0.5u ; one unit
xpvcp vcp vcp vdd vdd sg13_lv_pmos w=4u l=1u
xcdec vdd bias cap_cmim w=14u l=14u ; 0.29 pf, with the pair's gates sets the dominant pole

* floor of bias, a pmos replica less an nmos vgs, so the core starts near its running current
xrep vr vr vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ; puts the floor near 0.18 v at typical and near vss at both slow corners
xnrep vr nb vss vss sg13_lv_nmos w=1u l=0.5u ; one unit
xncl cfl vr bias vss sg13_lv_nmos w=16u l=0.13u ng=8 ; holds bias against the amplifier's full tail
xpcfl cfl pre vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8 ; off during the precharge, so bias still reaches the detector's trip point

* off: bias at vdd, pair gates off
xmoff bias en vdd vdd sg13_lv_pmos w=2u l=0.13u ; charges bias and the pair's gates within the off time
xnpkoff pk en_b vss vss sg13_lv_nmos w=0.5u l=0.13u ; holds the detector's hold at vss when off, so no node floats at the operating point
xnrfoff rf en_b vss vss sg13_lv_nmos w=0.5u l=0.13u ; matches xnpkoff
xptoff tail en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; holds the amplifier's tail at vdd when off
xnsxoff sx en_b vss vss sg13_lv_nmos w=0.5u l=0.13u ; holds the start-up injector's source at vss when off

* amplifier's inner nodes at the rails when off
xldoff ld en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xm1off m1 en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xm2off m2 en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xvcpoff vcp en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xfdoff fd en_b vss vss sg13_lv_nmos w=0.5u l=0.13u
xvcnoff vcn en_b vss vss sg13_lv_nmos w=0.5u l=0.13u

.ends dco_amplitude_loop
