.subckt dco_amplitude_loop tp tn bias amp_low en pre pb vdd vss

* enable
xmei en_b en vdd vdd sg13_lv_pmos w=1u l=0.13u ; drives four small gates
xnei en_b en vss vss sg13_lv_nmos w=0.5u l=0.13u ; drives four small gates

* beta multiplier, 18 to 29 ua a unit over the corners, so the set point does not follow the supply
xnb1 nb nb vss vss sg13_lv_nmos w=1u l=0.5u ; unit of every nmos mirror here, 0.5 um so nb carries little gate and settles within the kick
xnb2 pb nb ns vss sg13_lv_nmos w=8u l=0.5u ng=8 ; eight units against the source resistor, a loop gain well below one, so it settles fast at ss and -40 c
xrs ns vss vss rppd w=0.5u l=12u ; about 6.3k sets the branch current
xpb1 pb pb vdd vdd sg13_lv_pmos w=2u l=0.5u ng=2 ; unit of every pmos mirror here
xpb2 nb pb vdd vdd sg13_lv_pmos w=2u l=0.5u ng=2 ; matches xpb1
xpboff pb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; holds pb at vdd when off
xnboff nb en_b vss vss sg13_lv_nmos w=0.5u l=0.13u ; holds nb at vss when off

* start-up, injects into nb while pb sits near vdd
xpsi run pb vdd vdd sg13_lv_pmos w=1u l=0.13u ; trips once pb falls about 0.45 v
xnsi run pb vss vss sg13_lv_nmos w=0.3u l=4u ; weak pull-down, loses to xpsi when running
xpse sx en_b vdd vdd sg13_lv_pmos w=2u l=0.13u ; injection only while enabled
xpss nb run sx vdd sg13_lv_pmos w=2u l=0.13u ; tens of ua into nb, the reference settles within the kick

* set point across a floating pmos diode in its own well, so neither body effect nor the supply moves it
xrtop vdd vrep vss rppd w=0.5u l=10u ; 5.3k, puts the replica gate near vdd - 0.35 v
xpref vx vx vrep vrep sg13_lv_pmos w=32u l=0.5u ng=8 ; weak inversion, vsg falls with temperature as the detector's loss rises
xnsink vx nb vss vss sg13_lv_nmos w=3u l=0.5u ng=3 ; three units for the diode and the divider
xrd2 vrep vmid vss rppd w=0.5u l=12.2u ; with xrd3, 0.42 of vsg is the set point
xrd3 vmid vdet vss rppd w=0.5u l=4.4u ; shorted by amp_low: 0.82 of the set point, about 10% less amplitude with the followers' own drop
xrd4 vdet vx vss rppd w=0.5u l=23.4u ; rest of the divider
xmlow vmid amp_low vdet vss sg13_lv_nmos w=8u l=0.13u ng=4 ; about 150 ohm against the 2.3k it shorts, where vdet leaves it gate drive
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

* error amplifier, output rises with the swing
xpt tail pb vdd vdd sg13_lv_pmos w=20u l=0.5u ng=10 ; ten units, 0.18 to 0.29 ma over the corners, slews the pair's gates within the start-up budget
xpa1 ld pk tail tail sg13_lv_pmos w=24u l=0.5u ng=6 ; pmos inputs, so the output reaches vss
xpa2 bias rf tail tail sg13_lv_pmos w=24u l=0.5u ng=6 ; matches xpa1
xnl1 ld ld vss vss sg13_lv_nmos w=32u l=0.5u ng=16 ; low overdrive, so the output pulls bias close to vss
xnl2 bias ld vss vss sg13_lv_nmos w=32u l=0.5u ng=16 ; matches xnl1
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

.ends dco_amplitude_loop
