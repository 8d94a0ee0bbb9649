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

.tran 1p 70n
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

save v(xdut.tp) v(xdut.tn) v(en) v(xdut.xcore.g1) v(xdut.xcore.g2) i(vdd)
tran 1p 70n
let tp = v(xdut.tp)
let tn = v(xdut.tn)
meas tran g1_off_v find v(xdut.xcore.g1) at=1.9n
meas tran g2_off_v find v(xdut.xcore.g2) at=1.9n
set wr_singlescale
set wr_vecnames
wrdata startup.dat tp tn en i(vdd)
.endc
.end
