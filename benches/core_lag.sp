dco core lag: band and code at 0 and 15, 2.25 ns each
.include cells/dco_top.spice

* the inductor, buffer, divider and bias are never drawn, so this configuration does not list them and the
* deck takes their schematics as the core's load
.include cells/dco_inductor.spice
.include cells/dco_buffer.spice
.include cells/dco_div2.spice
.include cells/dco_bias.spice
.include benches/ip_load.inc

xdut en band t0 t0 t0 t0 t0 t0 t0 t0 t0 t0 t0 t0 t0 t0 t0 0 divp divn vdd 0 dco_top

* enable at 1 ns, states (0,0) (0,15) (1,0) (1,15) from 21 ns, 2.25 ns each
ven ens 0 pwl(0 0 1n 0 1.05n {vdd})
ren ens en 100
vband bands 0 pwl(0 0 25.5n 0 25.55n {vdd})
rband bands band 100
vcode codes 0 pulse(0 {vdd} 23.25n 50p 50p 2.2n 4.5n)
rcode codes t0 20

* 2 ps steps with the trapezoidal method set in signoff/dco_core.toml, which reads a frequency as gear does at
* 1 ps (doc/notes, "measure: the time step reads the frequency low, and trapezoidal integration at 2 ps reads it as gear does at 1 ps")
* sparse lu: about 9% faster on a transient of the whole ip, with equal figures
.options klu
.tran 2p 30n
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
