.subckt dco_digitizer in out en kick vdd vss
* input coupling, about four times the inverter's gate
xcc in gate cap_cmim w=12u l=12u

* self bias at the switching threshold
xrf out gate vss rppd w=0.5u l=20u

* inverter
xmp out gate vdd vdd sg13_lv_pmos w=48u l=0.13u ng=24
xmn out gate vss vss sg13_lv_nmos w=20u l=0.13u ng=10

* hold = kick or not en, which pulls the gate low so the output and the top's gate sit high
xmie en_b en vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xnie en_b en vss vss sg13_lv_nmos w=0.3u l=0.13u
xmr1 run_p en_b vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xmr2 run kick run_p vdd sg13_lv_pmos w=1.2u l=0.13u
xnr1 run en_b vss vss sg13_lv_nmos w=0.3u l=0.13u
xnr2 run kick vss vss sg13_lv_nmos w=0.3u l=0.13u
xmih hold run vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xnih hold run vss vss sg13_lv_nmos w=0.6u l=0.13u
xmhold gate hold vss vss sg13_lv_nmos w=4u l=0.13u ng=2

* estimated wire loads
cwg gate vss 2f
cw out vss 4f
.ends dco_digitizer
