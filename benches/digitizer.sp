dco digitizer: one inverter from a tank-like sine into one top's gate, then its release from kick
xdut in out en kick vdd 0 dco_digitizer
vdd vdd 0 {vdd}

* kicked selects the release run, in which en rises at 0.2 ns and kick falls at trel
.param kicked = 0
.param trel = 1.5n
.param freq = 10.75g
.param amp = 0.33
.param cm = 0.5

* enable and kick through the drivers' impedance
ven en_src 0 pwl(0 {vdd * (1 - kicked)} 0.2n {vdd * (1 - kicked)} 0.22n {vdd})
ren en_src en 1k
vkick kick_src 0 pwl(0 {vdd * kicked} {trel} {vdd * kicked} {trel + 20p} 0)
rkick kick_src kick 1k

* tank node: 0.33 v peak through the tank's impedance. after a kick the swing starts at the release
* and the common mode rises from vss to its running value within 1 ns
vcm cmn 0 pwl(0 {cm * (1 - kicked)} {trel} {cm * (1 - kicked)} {trel + 1n} {cm})
venv envn 0 pwl(0 {1 - kicked} {trel} {1 - kicked} {trel + 10p} 1)
bin src 0 v = v(cmn) + amp * v(envn) * sin(2 * pi * freq * time)
rin src in 30

* load: one 64 um top on its own supply, 0.1 v across it
xmt s out vtop vtop sg13_lv_pmos w=64u l=0.13u ng=32
vtop vtop 0 {vdd}
vs s 0 {vdd - 0.1}

.tran 0.5p 5.2n
.control
save v(in) v(out) v(vdd) i(vdd)
run
let in = v(in)
let out = v(out)
let tend = 2n + 32 / 10.75g
meas tran idig avg i(vdd) from=2n to=$&tend
meas tran vsupply avg v(vdd) from=2n to=$&tend
meas tran out_max max v(out) from=2n to=$&tend
meas tran out_min min v(out) from=2n to=$&tend
let pdig = -idig * vsupply * 1000
echo "power_mw = $&pdig"
let half = vsupply / 2
set half_ref = "$&half"
meas tran rise_run when v(out)=$&half rise=1 td=3n
meas tran fall_run when v(out)=$&half fall=1 td=3n
set rise_ref = "$&rise_run"
set fall_ref = "$&fall_run"
set wr_singlescale
set wr_vecnames
wrdata digitizer.dat in out

* release from kick: the edges 1.5 ns after kick falls, against the running edges at the same time
alterparam kicked = 1
reset
run
meas tran ioff avg i(vdd) from=0.05n to=0.2n
let off_ua = -ioff * 1e6
echo "off_current_ua = $&off_ua"
meas tran rise_kick when v(out)=$half_ref rise=1 td=3n
meas tran fall_kick when v(out)=$half_ref fall=1 td=3n
* an edge that crosses the window's start is taken as the same edge, a period away
let period = 1 / 10.75g
let shift_rise = rise_kick - $rise_ref
let shift_fall = fall_kick - $fall_ref
let shift_rise = (shift_rise - period * floor(shift_rise / period + 0.5)) * 1e12
let shift_fall = (shift_fall - period * floor(shift_fall / period + 0.5)) * 1e12
echo "kick_shift_rise_ps = $&shift_rise"
echo "kick_shift_fall_ps = $&shift_fall"
.endc
.end
