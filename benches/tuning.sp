dco tuning: 32 states stepped through the bank drivers
.include cells/dco_top.spice
.include benches/ip_load.inc

xdut en band t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 0 divp divn vdd 0 dco_top

* state timing, shared with the post line in signoff/dco.toml
* each state waits for the amplitude loop to settle after its code step, then is measured
.param first_state=21n loop_wait=1.0n window=1.25n
.param hold={loop_wait + window}

* enable at 1 ns
ven ens 0 pwl(0 0 1n 0 1.05n {vdd})
ren ens en 100

* band 0 codes 0 to 15, then band 1 codes 0 to 15
vband bands 0 pwl(0 0 {first_state + 16 * hold} 0 {first_state + 16 * hold + 50p} {vdd})
rband bands band 100
vt0 s0 0 pulse(0 {vdd} {first_state + 1 * hold} 50p 50p {15 * hold - 50p} {16 * hold})
vt1 s1 0 pulse(0 {vdd} {first_state + 2 * hold} 50p 50p {14 * hold - 50p} {16 * hold})
vt2 s2 0 pulse(0 {vdd} {first_state + 3 * hold} 50p 50p {13 * hold - 50p} {16 * hold})
vt3 s3 0 pulse(0 {vdd} {first_state + 4 * hold} 50p 50p {12 * hold - 50p} {16 * hold})
vt4 s4 0 pulse(0 {vdd} {first_state + 5 * hold} 50p 50p {11 * hold - 50p} {16 * hold})
vt5 s5 0 pulse(0 {vdd} {first_state + 6 * hold} 50p 50p {10 * hold - 50p} {16 * hold})
vt6 s6 0 pulse(0 {vdd} {first_state + 7 * hold} 50p 50p {9 * hold - 50p} {16 * hold})
vt7 s7 0 pulse(0 {vdd} {first_state + 8 * hold} 50p 50p {8 * hold - 50p} {16 * hold})
vt8 s8 0 pulse(0 {vdd} {first_state + 9 * hold} 50p 50p {7 * hold - 50p} {16 * hold})
vt9 s9 0 pulse(0 {vdd} {first_state + 10 * hold} 50p 50p {6 * hold - 50p} {16 * hold})
vt10 s10 0 pulse(0 {vdd} {first_state + 11 * hold} 50p 50p {5 * hold - 50p} {16 * hold})
vt11 s11 0 pulse(0 {vdd} {first_state + 12 * hold} 50p 50p {4 * hold - 50p} {16 * hold})
vt12 s12 0 pulse(0 {vdd} {first_state + 13 * hold} 50p 50p {3 * hold - 50p} {16 * hold})
vt13 s13 0 pulse(0 {vdd} {first_state + 14 * hold} 50p 50p {2 * hold - 50p} {16 * hold})
vt14 s14 0 pulse(0 {vdd} {first_state + 15 * hold} 50p 50p {1 * hold - 50p} {16 * hold})
rt0 s0 t0 100
rt1 s1 t1 100
rt2 s2 t2 100
rt3 s3 t3 100
rt4 s4 t4 100
rt5 s5 t5 100
rt6 s6 t6 100
rt7 s7 t7 100
rt8 s8 t8 100
rt9 s9 t9 100
rt10 s10 t10 100
rt11 s11 t11 100
rt12 s12 t12 100
rt13 s13 t13 100
rt14 s14 t14 100

* 2 ps steps with the trapezoidal method set in signoff/dco.toml, which reads a frequency as gear does at
* 1 ps (doc/notes, "measure: the time step reads the frequency low, and trapezoidal integration at 2 ps reads it as gear does at 1 ps")
* sparse lu: about 9% faster on a transient of the whole ip, with equal figures
.options klu
.tran 2p {first_state + 32 * hold}
.control
save v(xdut.tp) v(xdut.tn)
run
let tp = v(xdut.tp)
let tn = v(xdut.tn)
set wr_singlescale
set wr_vecnames
wrdata tuning.dat tp tn
.endc
.end
