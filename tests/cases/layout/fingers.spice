* four fingers of one nmos with shared diffusion, a pmos of two fingers, and a cap between them
.subckt pair a b g vdd vss
X0 a g b vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X1 b g a vss sg13_lv_nmos ad=0p pd=0u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X2 a g b vss sg13_lv_nmos ad=0.38p pd=2.38u as=0p ps=0u w=2u l=0.13u pre_layout=0
X3 b g a vss sg13_lv_nmos ad=0.68p pd=4.68u as=0p ps=0u w=2u l=0.13u pre_layout=0
X4 a g vdd vdd sg13_lv_pmos ad=0.2p pd=1.8u as=0.3p ps=2.9u
+ w=1u l=0.13u pre_layout=0
X5 vdd g a vdd sg13_lv_pmos ad=0.3p pd=2.9u as=0.2p ps=1.8u w=1u l=0.13u pre_layout=0
X6 a b cap_cmim l=10u w=10u
X7 a g b vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.3u pre_layout=0
C0 a vss 1.5e-15
.ends pair
