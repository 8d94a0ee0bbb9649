dco startup: enable at 2 ns, off at 30 ns, on again at 40 ns
.include cells/dco_top.spice
.include benches/ip_load.inc

xdut en band t8 t8 t8 t8 t8 t8 t8 t8 t0 t0 t0 t0 t0 t0 t0 0 divp divn vdd 0 dco_top

* code 8, low band
vband band 0 0
vt8 t8 0 {vdd}
vt0 t0 0 0

* enable pin through its driver impedance; dc value for the quiescent point
ven ens 0 dc {vdd} pwl(0 0 2n 0 2.05n {vdd} 30n {vdd} 30.05n 0 40n 0 40.05n {vdd})
ren ens en 100

* 2 ps steps with the trapezoidal method set in signoff/dco.toml, which reads a frequency as gear does at
* 1 ps (doc/notes, "measure: the time step reads the frequency low, and trapezoidal integration at 2 ps reads it as gear does at 1 ps")
* sparse lu: about 9% faster on a transient of the whole ip, with equal figures
.options klu
.tran 2p 70n
.control
* quiescent state with enable high, before any swing
op
let g1_dc = v(xdut.xcore.g1)
let g2_dc = v(xdut.xcore.g2)
let cm_dc = v(xdut.tp)
echo "g1_dc_v = $&g1_dc"
echo "g2_dc_v = $&g2_dc"
echo "tank_cm_dc_v = $&cm_dc"
destroy all

save v(xdut.tp) v(xdut.tn) v(en) v(xdut.xcore.g1) v(xdut.xcore.g2) i(vdd) v(xdut.xcore.kick)
+ v(xdut.xcore.bias) v(xdut.xcore.gp1) v(xdut.xcore.gp2) v(xdut.xcore.loop_ref) v(vdd)
tran 2p 70n
let tp = v(xdut.tp)
let tn = v(xdut.tn)
meas tran g1_off_v find v(xdut.xcore.g1) at=1.9n
meas tran g2_off_v find v(xdut.xcore.g2) at=1.9n

* kick release, pair gate bias and loop reference
meas tran release_s when v(xdut.xcore.kick)=0.5 fall=1
meas tran bias_release_v find v(xdut.xcore.bias) when v(xdut.xcore.kick)=0.5 fall=1
meas tran gp1_release_v find v(xdut.xcore.gp1) when v(xdut.xcore.kick)=0.5 fall=1
meas tran gp2_release_v find v(xdut.xcore.gp2) when v(xdut.xcore.kick)=0.5 fall=1
meas tran bias_run_v avg v(xdut.xcore.bias) from=25n to=29n
meas tran bias_run2_v avg v(xdut.xcore.bias) from=65n to=69n
let ref_vsg = v(vdd) - v(xdut.xcore.loop_ref)
meas tran loop_ref_vsg_v find ref_vsg at=25n
meas tran loop_ref2_vsg_v find ref_vsg at=65n
set wr_singlescale
set wr_vecnames
wrdata startup.dat tp tn en i(vdd)
.endc
.end
