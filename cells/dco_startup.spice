.subckt dco_startup en tn en_b vdd vss
* bridge gate driver
xmpb en_b en vdd vdd sg13_lv_pmos w=2u l=0.13u
xmnb en_b en vss vss sg13_lv_nmos w=1u l=0.13u

* one-shot delay, about 1 ns from 20 kohm and 60 fF
xmp1 d1 en vdd vdd sg13_lv_pmos w=1u l=0.13u
xmn1 d1 en vss vss sg13_lv_nmos w=0.5u l=0.13u
xr1 d1 d2 vss rppd w=0.5u l=38u
xc1 d2 vss cap_cmim w=6.3u l=6.3u
xmp2 d3 d2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xmn2 d3 d2 vss vss sg13_lv_nmos w=0.5u l=0.13u

* kick = not (en and delayed en)
xmpk1 k0 en vdd vdd sg13_lv_pmos w=1u l=0.13u
xmpk2 k0 d3 vdd vdd sg13_lv_pmos w=1u l=0.13u
xmnk1 k0 en kx vss sg13_lv_nmos w=1u l=0.13u
xmnk2 kx d3 vss vss sg13_lv_nmos w=1u l=0.13u

* buffer to the kick gate
xmp3 k1 k0 vdd vdd sg13_lv_pmos w=2u l=0.13u
xmn3 k1 k0 vss vss sg13_lv_nmos w=1u l=0.13u
xmp4 kick k1 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4
xmn4 kick k1 vss vss sg13_lv_nmos w=4u l=0.13u ng=2

* kick nmos, holds the tank low against the bridges
xmk tn kick vss vss sg13_lv_nmos w=40u l=0.13u ng=20

* estimated wire loads
cw1 en_b vss 3f
cw2 d3 vss 1f
cw3 kick vss 3f
.ends dco_startup
