dco pushing: the four extreme states at 1.14, 1.20 and 1.26 V
.include cells/dco_top.spice
.include benches/ip_load.inc

xdut en band t0 t0 t0 t0 t0 t0 t0 t0 t0 t0 t0 t0 t0 t0 t0 0 divp divn vdd 0 dco_top

* enable at 1 ns, states (0,0) (0,15) (1,0) (1,15) from 21 ns, 3 ns each
ven ens 0 pwl(0 0 1n 0 1.05n {vdd})
ren ens en 100
vband bands 0 pwl(0 0 27n 0 27.05n {vdd})
rband bands band 100
vcode codes 0 pulse(0 {vdd} 24n 50p 50p 2.95n 6n)
rcode codes t0 20

* 2 ps steps with the trapezoidal method set in signoff/dco.toml, which reads a frequency as gear does at
* 1 ps (doc/notes, "measure: the time step reads the frequency low, and trapezoidal integration at 2 ps reads it as gear does at 1 ps")
* sparse lu: about 9% faster on a transient of the whole ip, with equal figures
.options klu
.tran 2p 33n
.control
save v(xdut.tp) v(xdut.tn)
set wr_singlescale
set wr_vecnames
foreach supply 1.14 1.20 1.26
  alterparam vdd = $supply
  reset
  run
  let tp = v(xdut.tp)
  let tn = v(xdut.tn)
  if $supply = 1.14
    wrdata pushing_1p14.dat tp tn
  end
  if $supply = 1.20
    wrdata pushing_1p20.dat tp tn
  end
  if $supply = 1.26
    wrdata pushing_1p26.dat tp tn
  end
  destroy all
end
.endc
.end
