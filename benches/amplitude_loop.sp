dco amplitude_loop: amp_low steps the set point down at 34 ns and back at 56 ns
.include cells/dco_top.spice
.include benches/ip_load.inc

xdut en band t8 t8 t8 t8 t8 t8 t8 t8 t0 t0 t0 t0 t0 t0 t0 amp_low divp divn vdd 0 dco_top

* code 8, low band
vband band 0 0
vt8 t8 0 {vdd}
vt0 t0 0 0

* enable at 1 ns
ven ens 0 pwl(0 0 1n 0 1.05n {vdd})
ren ens en 100

* amp_low from a kit inverter, its input falling at 34 ns and rising at 56 ns
vstep steps 0 pwl(0 {vdd} 34n {vdd} 34.05n 0 56n 0 56.05n {vdd})
rstep steps step_in 200
cstep step_in 0 2f
xstep amp_low step_in vdd 0 sg13g2_inv_1
cwamp amp_low 0 5f

* 2 ps steps with the trapezoidal method set in signoff/dco.toml, which reads a frequency as gear does at
* 1 ps (doc/notes, "measure: the time step reads the frequency low, and trapezoidal integration at 2 ps reads it as gear does at 1 ps")
* sparse lu: about 9% faster on a transient of the whole ip, with equal figures
.options klu
.tran 2p 78n
.control
save v(xdut.tp) v(xdut.tn) v(amp_low)
run
let tp = v(xdut.tp)
let tn = v(xdut.tn)
let amp_low = v(amp_low)
set wr_singlescale
set wr_vecnames
wrdata amplitude_loop.dat tp tn amp_low
.endc
.end
