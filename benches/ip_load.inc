* supply through its package and rail resistance
vdd vdd_src 0 {vdd}
rsup vdd_src vdd 0.05

* next stage on the divider outputs
cdivp divp 0 10f
cdivn divn 0 10f
xlp ldp divp vdd vdd sg13_lv_pmos w=2u l=0.13u
xln ldp divp 0 0 sg13_lv_nmos w=1u l=0.13u
xlp2 ldn divn vdd vdd sg13_lv_pmos w=2u l=0.13u
xln2 ldn divn 0 0 sg13_lv_nmos w=1u l=0.13u
