* a few devices of an extracted core, flat, nets named as in the schematic
.subckt core tp tn en g1 bias vdd vss
X0 vdd xdig1_en_b xdig1_hdr vdd sg13_lv_pmos w=8u ng=4 ad=2.12p pd=14.12u as=1.52p ps=9.52u l=0.13u pre_layout=0
X1 vdd g1 xpair_s1 vdd sg13_lv_pmos w=64u ng=32 ad=12.46p pd=78.46u
+ as=12.16p ps=76.16u l=0.13u pre_layout=0
X2 g1 xdig1_gp vdd vdd sg13_lv_pmos w=64u ng=24 l=0.13u pre_layout=0
X3 xloop_vrep vdd vss rppd l=10u w=0.5u
X4 bias en vdd vdd sg13_lv_pmos w=2u ng=1 l=0.13u pre_layout=0
X5 en_b en vdd vdd sg13_lv_pmos w=4u ng=2 l=0.13u pre_layout=0
X6 vdd xpair_s1 cap_cmim l=26u w=26u
X7 vdd vdd vdd vdd sg13_lv_pmos w=8u ng=4 l=0.13u pre_layout=0
X8 xloop_vrep xloop_pre_b xloop_dr vdd sg13_lv_pmos w=8u ng=4 l=0.13u pre_layout=0
X9 tp tn vss vss sg13_lv_nmos w=144u ng=72 l=0.13u pre_layout=0
Cw0 vdd tp 1.2e-15
Rfloat0 net_1_2 0 1e15
.ends core
