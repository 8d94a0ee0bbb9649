.subckt dco_digitizer in out vdd vss
* equal widths put the trip point just below the tank common mode
xmp out in vdd vdd sg13_lv_pmos w=24u l=0.13u ng=12
xmn out in vss vss sg13_lv_nmos w=24u l=0.13u ng=12

* estimated wire load to the top gate
cw out vss 4f
.ends dco_digitizer
