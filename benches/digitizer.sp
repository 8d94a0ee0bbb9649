dco digitizer: one inverter from a 10 GHz tank-like sine into its top gate
xdut in out vdd 0 vdd 0 dco_digitizer
vdd vdd 0 {vdd}

* tank node: the core's quiescent common mode (0.51 vdd at every corner), 0.4 V peak, through the tank's own impedance
vin src 0 sin({0.51 * vdd} 0.4 10g 0 0 0)
rin src in 30

* load: the gate of one switched top with its bypassed source
xmt s out vdd vdd sg13_lv_pmos w=48u l=0.13u ng=24
vs s 0 {vdd - 0.1}

.tran 0.5p 6n
.control
save v(in) v(out) v(vdd) i(vdd)
run
let in = v(in)
let out = v(out)
meas tran idig avg i(vdd) from=2n to=6n
meas tran vsupply avg v(vdd) from=2n to=6n
let pdig = -idig * vsupply * 1000
echo "power_mw = $&pdig"
set wr_singlescale
set wr_vecnames
wrdata digitizer.dat in out
.endc
.end
