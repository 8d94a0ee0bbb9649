.subckt dco_pair tp tn g1 g2 en_b vdd vss
* cross-coupled nmos, 3 mA a side near 0.6 V gate drive
xmn1 tp tn vss vss sg13_lv_nmos w=48u l=0.13u ng=24
xmn2 tn tp vss vss sg13_lv_nmos w=48u l=0.13u ng=24

* cross-coupled pmos, twice the nmos width for equal gm
xmp1 tp tn s1 vdd sg13_lv_pmos w=160u l=0.13u ng=80
xmp2 tn tp s2 vdd sg13_lv_pmos w=160u l=0.13u ng=80

* switched tops, about 40 ohm in triode: 32u left the swing at 0.55 V, 48u gives 0.66 V (doc/notes)
xmt1 s1 g1 vdd vdd sg13_lv_pmos w=48u l=0.13u ng=24
xmt2 s2 g2 vdd vdd sg13_lv_pmos w=48u l=0.13u ng=24

* bridges, about 200 ohm at ss and 1.08 V
xmb1 s1 en_b vdd vdd sg13_lv_pmos w=24u l=0.13u ng=12
xmb2 s2 en_b vdd vdd sg13_lv_pmos w=24u l=0.13u ng=12

* bypass, 1 pF a top (16 ohm at 10 GHz)
xcb1 vdd s1 cap_cmim w=26u l=26u
xcb2 vdd s2 cap_cmim w=26u l=26u

* estimated wire loads
cw1 s1 vss 5f
cw2 s2 vss 5f
.ends dco_pair
