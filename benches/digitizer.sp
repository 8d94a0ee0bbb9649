dco digitizer: one inverter from a tank-like sine into one top's gate, its release from kick, a second start and its input admittance
xdut in out en kick vdd 0 dco_digitizer
vdd vdd 0 {vdd}

* kicked selects the release run, in which en rises at 0.2 ns and kick falls at trel. restart selects the
* second start, in which en falls at 0.3 ns and rises again at 1.3 ns, with kick high until 1.3 ns later
.param kicked = 0
.param restart = 0
.param trel = 1.5n
.param tkick = {trel + restart * 1.1n}
.param freq = 10.75g
.param amp = 0.33
.param cm = 0.5

* enable and kick through the drivers' impedance
ven en_src 0 pwl(0 {vdd * (1 - kicked)} 0.2n {vdd * (1 - kicked)} 0.22n {vdd} 0.3n {vdd} 0.32n {vdd * (1 - restart)}
+ 1.3n {vdd * (1 - restart)} 1.32n {vdd})
ren en_src en 1k
vkick kick_src 0 pwl(0 {vdd * kicked} 0.3n {vdd * kicked} 0.32n {vdd * max(kicked, restart)}
+ {tkick} {vdd * max(kicked, restart)} {tkick + 20p} 0)
rkick kick_src kick 1k

* tank node: 0.33 v peak through the tank's impedance. while kick is high the tank sits at vss, and after
* the release the swing starts and the common mode rises to its running value within 1 ns
.param held = {max(kicked, restart)}
vcm cmn 0 pwl(0 {cm * (1 - kicked)} 0.3n {cm * (1 - kicked)} 0.32n {cm * (1 - held)} {tkick} {cm * (1 - held)}
+ {tkick + 1n} {cm})
venv envn 0 pwl(0 {1 - kicked} 0.3n {1 - kicked} 0.32n {1 - held} {tkick} {1 - held} {tkick + 10p} 1)
bin src 0 v = v(cmn) + amp * v(envn) * sin(2 * pi * freq * time)
rin src in 30

* load: one 64 um top on its own supply, 0.1 v across it
xmt s out vtop vtop sg13_lv_pmos w=64u l=0.13u ng=32
vtop vtop 0 {vdd}
vs s 0 {vdd - 0.1}

.tran 0.5p 5.2n
.control
save v(in) v(out) v(src) v(vdd) i(vdd) v(xdut.nref)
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
* the reference's diode voltage, against which both starts are judged
meas tran nref_run avg v(xdut.nref) from=2n to=$&tend
echo "nref_run_v = $&nref_run"
set nref_ref = "$&nref_run"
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
meas tran nref_start find v(xdut.nref) at=2.2n
let ref_start = (nref_start - $nref_ref) * 1000
echo "nref_start_mv = $&ref_start"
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

* second start: en low for 1 ns, then the reference 2 ns after en rises again
alterparam kicked = 0
alterparam restart = 1
reset
tran 0.5p 3.4n
meas tran nref_off find v(xdut.nref) at=1.3n
echo "nref_off_v = $&nref_off"
meas tran nref_restart find v(xdut.nref) at=3.3n
let ref_restart = (nref_restart - $nref_ref) * 1000
echo "nref_restart_mv = $&ref_restart"

* input admittance at the fundamental, from the current through the source resistor over 16 whole periods
alterparam restart = 0
foreach supply 1.14 1.20 1.26
  alterparam vdd = $supply
  reset
  tran 0.5p 3.5n
  let omega = 2 * pi * 10.75g
  let tadm = 2n + 16 / 10.75g
  let iin = (v(src) - v(in)) / 30
  let icos = iin * cos(omega * time)
  let isin = iin * sin(omega * time)
  let vcos = v(in) * cos(omega * time)
  let vsin = v(in) * sin(omega * time)
  meas tran icos_int integ icos from=2n to=$&tadm
  meas tran isin_int integ isin from=2n to=$&tadm
  meas tran vcos_int integ vcos from=2n to=$&tadm
  meas tran vsin_int integ vsin from=2n to=$&tadm
  let vsq = vcos_int * vcos_int + vsin_int * vsin_int
  let gin = (icos_int * vcos_int + isin_int * vsin_int) / vsq
  let bsus = (icos_int * vsin_int - isin_int * vcos_int) / vsq
  let cin = bsus / omega * 1e15
  let rin = 1 / gin
  if $supply = 1.14
    set cin_low = "$&cin"
    echo "cin_1p14_ff = $&cin"
    echo "rin_1p14_ohm = $&rin"
  end
  if $supply = 1.20
    echo "cin_1p20_ff = $&cin"
    echo "rin_1p20_ohm = $&rin"
  end
  if $supply = 1.26
    let cin_span = cin - $cin_low
    echo "cin_1p26_ff = $&cin"
    echo "rin_1p26_ohm = $&rin"
    echo "cin_span_ff = $&cin_span"
  end
end
.endc
.end
