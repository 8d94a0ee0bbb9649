dco tuning: 32 states stepped through the bank drivers
.include cells/dco_top.spice
.include benches/ip_load.inc

xdut en band t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 0 divp divn vdd 0 dco_top

* enable at 1 ns, first state at 21 ns
ven ens 0 pwl(0 0 1n 0 1.05n {vdd})
ren ens en 100

* band 0 codes 0..15, then band 1 codes 0..15, 2.5 ns each
vband bands 0 pwl(0 0 61n 0 61.05n {vdd})
rband bands band 100
vt0 s0 0 pulse(0 {vdd} 23.5n 50p 50p 37.45n 40n)
vt1 s1 0 pulse(0 {vdd} 26n 50p 50p 34.95n 40n)
vt2 s2 0 pulse(0 {vdd} 28.5n 50p 50p 32.45n 40n)
vt3 s3 0 pulse(0 {vdd} 31n 50p 50p 29.95n 40n)
vt4 s4 0 pulse(0 {vdd} 33.5n 50p 50p 27.45n 40n)
vt5 s5 0 pulse(0 {vdd} 36n 50p 50p 24.95n 40n)
vt6 s6 0 pulse(0 {vdd} 38.5n 50p 50p 22.45n 40n)
vt7 s7 0 pulse(0 {vdd} 41n 50p 50p 19.95n 40n)
vt8 s8 0 pulse(0 {vdd} 43.5n 50p 50p 17.45n 40n)
vt9 s9 0 pulse(0 {vdd} 46n 50p 50p 14.95n 40n)
vt10 s10 0 pulse(0 {vdd} 48.5n 50p 50p 12.45n 40n)
vt11 s11 0 pulse(0 {vdd} 51n 50p 50p 9.95n 40n)
vt12 s12 0 pulse(0 {vdd} 53.5n 50p 50p 7.45n 40n)
vt13 s13 0 pulse(0 {vdd} 56n 50p 50p 4.95n 40n)
vt14 s14 0 pulse(0 {vdd} 58.5n 50p 50p 2.45n 40n)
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

.tran 1p 101n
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
