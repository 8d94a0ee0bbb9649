.subckt dco_pair tp tn g1 g2 gp1 gp2 bias en_b vdd vss
* cross-coupled nmos, wide so the tank common mode (its vgs) stays near 0.53 v at ss and 1.08 v
xmn1 tp tn vss vss sg13_lv_nmos w=144u l=0.13u ng=72
xmn2 tn tp vss vss sg13_lv_nmos w=144u l=0.13u ng=72

* pmos pair, gates coupled from the opposite node and biased by the amplitude loop
xmp1 tp gp1 s1 vdd sg13_lv_pmos w=64u l=0.13u ng=32 ; full gate drive from bias, about 3.4 mA at ss 85 c
xmp2 tn gp2 s2 vdd sg13_lv_pmos w=64u l=0.13u ng=32 ; full gate drive from bias, about 3.4 mA at ss 85 c
xcc1 tn gp1 cap_cmim w=15u l=15u ; 0.34 pf, 4.4 times the 77 ff gate
xcc2 tp gp2 cap_cmim w=15u l=15u ; 0.34 pf, 4.4 times the 77 ff gate
xrg1 gp1 bias vss rppd w=1u l=2.2u ; 0.6k, 0.25 ns with cc and the gate, so the loop's pole here stays near 600 mhz
xrg2 gp2 bias vss rppd w=1u l=2.2u ; 0.6k, 0.25 ns with cc and the gate, so the loop's pole here stays near 600 mhz

* switched tops and bridges, drawn as one row per side sharing their s and vdd strips
xmt1 s1 g1 vdd vdd sg13_lv_pmos w=48u l=0.13u ng=24 as=9.12p ad=9.12p ps=57.12u pd=57.12u ; gated by xdig1 every cycle, so its gate sets the digitizer's load; 48 um lets the digitizer run 10% less current and still lag less at ss
xmt2 s2 g2 vdd vdd sg13_lv_pmos w=48u l=0.13u ng=24 as=9.12p ad=9.12p ps=57.12u pd=57.12u ; matches xmt1, gated by xdig2
xmb1 s1 en_b vdd vdd sg13_lv_pmos w=96u l=0.13u ng=48 as=18.84p ad=18.24p ps=118.84u pd=114.24u ; about 30 ohm, carries the start current while the tops sit near threshold
xmb2 s2 en_b vdd vdd sg13_lv_pmos w=96u l=0.13u ng=48 as=18.84p ad=18.24p ps=118.84u pd=114.24u ; about 30 ohm, carries the start current while the tops sit near threshold

* bypass, 1 pF a top (16 ohm at 10 GHz)
xcb1 vdd s1 cap_cmim w=26u l=26u
xcb2 vdd s2 cap_cmim w=26u l=26u

.ends dco_pair
