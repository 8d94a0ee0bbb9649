dco states: band and code at 0 and 15, 5 ns each
.include cells/dco_top.spice
.include benches/ip_load.inc

xdut en band t0 t0 t0 t0 t0 t0 t0 t0 t0 t0 t0 t0 t0 t0 t0 0 divp divn vdd 0 dco_top

* enable at 1 ns, states (0,0) (0,15) (1,0) (1,15) from 21 ns
ven ens 0 pwl(0 0 1n 0 1.05n {vdd})
ren ens en 100
vband bands 0 pwl(0 0 31n 0 31.05n {vdd})
rband bands band 100
vcode codes 0 pulse(0 {vdd} 26n 50p 50p 4.95n 10n)
rcode codes t0 20

* 2 ps steps with the trapezoidal method set in signoff/dco.toml, which reads a frequency as gear does at
* 1 ps (doc/notes, "measure: the time step reads the frequency low, and trapezoidal integration at 2 ps reads it as gear does at 1 ps")
* sparse lu: about 9% faster on a transient of the whole ip, with equal figures
.options klu
.tran 2p 41n
.control
save v(xdut.tp) v(xdut.tn) v(xdut.xcore.g1) v(xdut.xcore.g2) i(vdd)
run
let tp = v(xdut.tp)
let tn = v(xdut.tn)
let g1 = v(xdut.xcore.g1)
let g2 = v(xdut.xcore.g2)
set wr_singlescale
set wr_vecnames
wrdata states.dat tp tn g1 g2 i(vdd)
.endc
.end
